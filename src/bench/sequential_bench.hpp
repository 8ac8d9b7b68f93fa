// flip-flop bench jobs
#pragma once

#include "bench/characterise.hpp"
#include "bench/sequential.hpp"

#include <string>
#include <vector>

namespace rageta::bench {

// Deck and control of one delay arc at one side state, measured at points
Job sequence_job(const CellInput& cell, const ArcPlan& plan, const State& side, const std::vector<Sequence>& sequences,
                 const std::vector<std::pair<double, double>>& points, const BenchSetup& setup,
                 const std::string& deck_template, const std::string& control_template);

// Delay, transition, level before and level after of every sequence
Quantities sequence_quantities(const std::vector<double>& values, const ArcPlan& plan,
                               const std::vector<Sequence>& sequences, const Header& header, double settled_fraction,
                               const std::string& where);

// Deck and control of one constraint table, searched entry by entry
Job constraint_job(const CellInput& cell, const ConstraintPlan& plan, const BenchSetup& setup,
                   const std::string& deck_template, const std::string& control_template);

// Rebuild and check every entry's search from the job's echoed lines
results::ConstraintResult read_constraint(const ConstraintPlan& plan, const std::string& echoed, const Sweeps& sweeps,
                                          const std::string& where, long& transients);

// Ramp-window charge of one input, rising then falling, from a stored state
// with the other inputs at `side`
Job sequence_charge_job(const CellInput& cell, const FlipFlop& flop, const std::string& pin, const State& side,
                        bool stored, double slew, double load, double fast_slew, const BenchSetup& setup,
                        const std::string& deck_template, const std::string& control_template);
PinCapacitance sequence_charge_capacitance(const std::vector<double>& values, const Header& header,
                                           const std::string& where);

// reference_runs, when given, receives the number of rageta_reference lines
std::vector<SearchRecord> parse_search(const std::string& echoed, size_t entries, const std::string& where,
                                       size_t* reference_runs = nullptr);

}
