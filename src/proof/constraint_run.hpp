// runs of the own constraint check
#pragma once

#include "bench/flow.hpp"
#include "liberty/reader.hpp"
#include "proof/constraint_check.hpp"

#include <string>

namespace rageta::proof {

// One vector a row of a table's values, each row through the Liberty
// reader's number list; a table without values fails
std::vector<std::vector<double>> table_rows(const liberty::Group& table);

// The written library's driver waveform of one pin's edge: the pin's
// driver_waveform_rise or _fall names it, else the library's unnamed one
DriverWaveform pin_waveform(const liberty::Group& library, const liberty::Group& pin, bool rising);

// Every table of a type that own_constraint_type accepts, in the written
// library options.written_library, at one grid point, against ngspice on the
// netlists in options.netlist_dir; the report goes to
// BUILD/report/CORNER/constraint_check.md. Returns 1 when a table misses.
int run_constraint_check(const bench::FlowOptions& options);

}
