// flip-flop arcs and constraints
#pragma once

#include "bench/edge_shape.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "results/cell_result.hpp"

#include <string>
#include <vector>

namespace rageta::bench {

using results::State;

// A positive-edge flip-flop, or a latch, with an optional clear and preset,
// each on one pin. A latch keeps its enable in clock, transparent while the
// enable is at clock_level, and its data_in in next_state.
struct FlipFlop {
    bool latch = false;
    bool clock_level = true;
    std::string clock;
    liberty::Expression next_state;
    std::string clear_pin;
    bool clear_level = false;
    std::string preset_pin;
    bool preset_level = false;
    // Stored state while clear and preset act together (clear_preset_var1),
    // -1 where the cell has not both
    int both_state = -1;
    std::vector<std::string> inputs;
    std::string q_pin;
    std::string qn_pin;
};

bool is_sequential(const liberty::Group& kit_cell);
FlipFlop read_flip_flop(const liberty::Group& kit_cell);

// moves_state marks an event after which the stored state, and so the
// output, must settle under the load.
struct Event {
    std::string pin;
    bool level = false;
    bool moves_state = false;
};

// One transient: the levels at the operating point, events one slot apart at
// the template's fastest slew, then the measured edge at the table's slew.
struct Sequence {
    State start;
    std::vector<Event> before;
    Event measured;
    std::string output;
    bool output_rises = false;
};

// Events that take the flip-flop from its operating point, with clear (or
// preset) asserted, to stored state `state` and the input levels of `target`
Sequence reach_state(const FlipFlop& flop, bool state, const State& target, const std::string& where);

// Side states of an input's capacitance: every level of the other inputs,
// with clear and preset released unless they are the pin itself
std::vector<State> charge_states(const FlipFlop& flop, const std::string& pin);

// The delay arcs of a flip-flop's outputs, each with the side states that its
// own when allows (clear and preset take every level of the other inputs).
std::vector<results::ArcPlan> plan_flip_flop_arcs(const liberty::Group& kit_cell);

// The transients of one arc at one side state: rising_edge arcs get the output
// rising and then falling, clear and preset arcs their one edge.
std::vector<Sequence> arc_sequences(const FlipFlop& flop, const results::ArcPlan& plan, const State& side);

// What the output must do after the triggering edge of a constraint run
enum class Expect { rise, fall, stay_low, stay_high };

// One constraint table. The constrained edge lies at the related edge plus
// sign times the value (50 % to 50 %). A pulse width drives one pin with two
// edges, the second at the first plus the value, and trigger_second says that
// the output answers the second edge.
struct ConstraintPlan {
    std::string pin;
    std::string related;
    std::string timing_type;
    int timing_index = 0;
    std::string table;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> kit_values;
    State start;
    std::vector<Event> before;
    Event related_edge;
    Event constrained_edge;
    int sign = 1;
    bool pulse = false;
    bool trigger_second = false;
    std::string output;
    Expect expect = Expect::rise;
    // Other outputs, loaded as the checked one, and what each must do
    std::vector<std::pair<std::string, Expect>> watched;
    // Levels of the other data inputs where a data pin has more than one
    // sensitising state ("SCE=0 SCD=1"); such tables are searched at each
    // and written as the worst (see merge_worst)
    std::string variant;
};

std::vector<ConstraintPlan> plan_constraints(const liberty::Group& kit_cell);

// Entries of a constraint table in search order: along each row, turning at
// its end, so that every entry starts from its neighbour's result.
std::vector<std::pair<size_t, size_t>> search_order(size_t rows, size_t columns);

// Offset of a shape's crossing of `share` from its first point, in units of
// its slew threshold time
double crossing_offset(const EdgeShape& shape, double share);

// Search of one constraint entry, as the control script echoes it, in seconds
struct SearchRecord {
    double value = 0;
    double fail_value = 0;
    double reference_delay = 0;
    int brackets = 0;
    bool split = false;
    std::vector<results::SearchStep> steps;
};

// Check that the echoed steps are one search: reference, bracket ends in
// pairs until they split, then bisection steps that keep one passing and
// one failing end; returns the passing end.
results::ConstraintPoint check_search(const SearchRecord& record, double centre, double half, int doublings,
                                      int bisections, const std::string& where);

}
