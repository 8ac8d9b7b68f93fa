// runs of the own three-state disable check
#pragma once

#include "bench/flow.hpp"

namespace rageta::proof {

// Every table of the timing groups that end on a three-state output of the
// written library options.written_library (data, three_state_enable and
// three_state_disable), at one grid point and one point between grid points,
// against ngspice on the netlists in options.netlist_dir, with the bench's
// pull resistor on a released output; the report goes to
// BUILD/report/CORNER/three_state_check.md. Returns 1 when an entry misses.
int run_three_state_check(const bench::FlowOptions& options);

}
