// flip-flop bench jobs
#pragma once

#include "bench/characterise.hpp"
#include "bench/sequential.hpp"

#include <array>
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

// Entries of a constraint table split into jobs: one a related slew down
// its column, so that each job holds one reference, or the one row of a
// pulse width
std::vector<std::vector<std::pair<size_t, size_t>>> constraint_parts(const ConstraintPlan& plan);

// Deck and control of one part of a constraint table (part -1: the whole
// table in search order), searched entry by entry, the first entry from the
// kit's value
Job constraint_job(const CellInput& cell, const ConstraintPlan& plan, const BenchSetup& setup,
                   const std::string& deck_template, const std::string& control_template, int part = -1);

// The table from the echoed lines of every part's job, in part order
results::ConstraintResult read_constraint_parts(const ConstraintPlan& plan, const std::vector<std::string>& echoed,
                                                const Sweeps& sweeps, const std::vector<std::string>& where,
                                                long& transients);

// Rebuild and check every entry's search from the echoed lines of a
// whole-table job
results::ConstraintResult read_constraint(const ConstraintPlan& plan, const std::string& echoed, const Sweeps& sweeps,
                                          const std::string& where, long& transients);

// Charge of one input to its delay threshold, rising then falling, from a stored state
// with the other inputs at `side`
Job sequence_charge_job(const CellInput& cell, const FlipFlop& flop, const std::string& pin, const State& side,
                        bool stored, double slew, double load, double fast_slew, const BenchSetup& setup,
                        const std::string& deck_template, const std::string& control_template);
// Stored state before the rising and the falling ramp: the one asked for,
// unless the pin's level before the ramp asserts clear or preset
// An open latch holds what its data give at the side levels.
std::array<bool, 2> charge_stored_states(const FlipFlop& flop, const std::string& pin, const State& side, bool stored);
std::array<bool, 2> charge_stored_states(const FlipFlop& flop, const std::string& pin, bool stored);

// Charge and Q level before the ramp, rising then falling; Q must hold the
// stored state within settled_fraction of its rail
PinCapacitance sequence_charge_capacitance(const std::vector<double>& values, const Header& header,
                                           const std::array<bool, 2>& stored, double settled_fraction,
                                           const std::string& where);

// reference_columns, when given, receives the column of every
// rageta_reference line in the order echoed
std::vector<SearchRecord> parse_search(const std::string& echoed, size_t entries, const std::string& where,
                                       std::vector<size_t>* reference_columns = nullptr);

// Tables of one timing group and edge that were searched at several side
// states (plan.variant), as one table of the worst (largest) value entry by
// entry, keeping that search's record; tables are kept in first-seen order.
// Unequal indexes fail.
std::vector<results::ConstraintResult> merge_worst(const std::vector<results::ConstraintResult>& tables);

}
