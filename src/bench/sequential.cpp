// flip-flop arcs and constraints
#include "bench/sequential.hpp"

#include "util/error.hpp"
#include "util/template.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace rageta::bench {

namespace {

// Read an asynchronous input such as "!RESET_B": its pin and active level
void read_async(const liberty::Group& ff, const std::string& name, std::string& pin, bool& level)
{
    const liberty::Attribute* attribute = ff.attribute(name);
    if (!attribute)
        return;
    liberty::Expression expression = liberty::parse_function(attribute->values.at(0));
    if (expression.operation == liberty::Operation::variable) {
        pin = expression.name;
        level = true;
    } else if (expression.operation == liberty::Operation::negation &&
               expression.operands.at(0).operation == liberty::Operation::variable) {
        pin = expression.operands[0].name;
        level = false;
    } else {
        throw Error(ff.where() + ": " + name + " \"" + attribute->values.at(0) +
                    "\" is not one pin or its inversion, which the bench does not support");
    }
}

std::string pin_with_function(const liberty::Group& kit_cell, const std::string& function)
{
    for (const liberty::Group* pin : kit_cell.groups("pin"))
        if (pin->value("direction") == "output" && pin->value("function") == function)
            return pin->name();
    return "";
}

// Levels of the data inputs that make next_state equal to `state`, keeping
// the given levels where they already do and never moving a `fixed` pin
State data_for(const FlipFlop& flop, bool state, const State& preferred, const std::string& where,
               const std::set<std::string>& fixed = {})
{
    std::set<std::string> names = liberty::variables(flop.next_state);
    std::vector<std::string> data(names.begin(), names.end());
    State levels;
    for (const std::string& pin : data)
        levels[pin] = preferred.count(pin) ? preferred.at(pin) : false;
    if (liberty::evaluate(flop.next_state, levels) == state)
        return levels;
    State kept = levels;
    for (size_t code = 0; code < (size_t(1) << data.size()); ++code) {
        bool moves_fixed = false;
        for (size_t bit = 0; bit < data.size(); ++bit) {
            levels[data[bit]] = (code >> (data.size() - 1 - bit)) & 1;
            if (fixed.count(data[bit]) && levels[data[bit]] != kept.at(data[bit]))
                moves_fixed = true;
        }
        if (!moves_fixed && liberty::evaluate(flop.next_state, levels) == state)
            return levels;
    }
    throw Error(where + ": no data input levels give next_state " + std::to_string(state));
}

// Every level of the other data inputs at which `pin` moves next_state (or
// data_in), in the order of their codes with every other pin low first
std::vector<State> sensitising_levels(const FlipFlop& flop, const std::string& pin)
{
    std::set<std::string> names = liberty::variables(flop.next_state);
    std::vector<std::string> others;
    for (const std::string& name : names)
        if (name != pin)
            others.push_back(name);
    std::vector<State> states;
    for (size_t code = 0; code < (size_t(1) << others.size()); ++code) {
        State levels;
        for (size_t bit = 0; bit < others.size(); ++bit)
            levels[others[bit]] = (code >> (others.size() - 1 - bit)) & 1;
        State low = levels, high = levels;
        low[pin] = false;
        high[pin] = true;
        if (liberty::evaluate(flop.next_state, low) != liberty::evaluate(flop.next_state, high))
            states.push_back(levels);
    }
    return states;
}

// The first of those levels for each level that the pin's rising edge
// stores: one for a data pin, two for a select pin
std::vector<State> sensitising_states(const FlipFlop& flop, const std::string& pin)
{
    std::vector<State> states;
    std::set<bool> stored;
    for (const State& levels : sensitising_levels(flop, pin)) {
        State high = levels;
        high[pin] = true;
        if (stored.insert(liberty::evaluate(flop.next_state, high)).second)
            states.push_back(levels);
    }
    return states;
}

// The second output of a flip-flop does the opposite of the first
std::vector<std::pair<std::string, Expect>> watched_outputs(const FlipFlop& flop, Expect expect)
{
    if (flop.qn_pin.empty())
        return {};
    static const std::map<Expect, Expect> opposite = {{Expect::rise, Expect::fall},
                                                      {Expect::fall, Expect::rise},
                                                      {Expect::stay_high, Expect::stay_low},
                                                      {Expect::stay_low, Expect::stay_high}};
    return {{flop.qn_pin, opposite.at(expect)}};
}

// The output edge that asserting a clear or preset pin gives on `output`
bool asserting_drives_high(const FlipFlop& flop, const std::string& pin, const std::string& output)
{
    return (pin == flop.preset_pin) == (output == flop.q_pin);
}

// Events that take the flip-flop from its operating point, with the
// asynchronous input asserted, to stored state `state` and input levels
// `target`. The clock rises only while the data gives `state`.
Sequence reach_latch(const FlipFlop& flop, bool state, const State& target, const std::string& where);

// Stored state once `pin` has moved to `level`, with every input at `current`:
// clear and preset first, then a flip-flop's rising clock or an open latch
bool stored_after(const FlipFlop& flop, const State& current, const std::string& pin, bool level, bool stored)
{
    bool clearing = !flop.clear_pin.empty() && current.at(flop.clear_pin) == flop.clear_level;
    bool presetting = !flop.preset_pin.empty() && current.at(flop.preset_pin) == flop.preset_level;
    if (clearing && presetting)
        return flop.both_state == 1;
    if (clearing)
        return false;
    if (presetting)
        return true;
    bool takes_data = flop.latch ? current.at(flop.clock) == flop.clock_level : pin == flop.clock && level;
    return takes_data ? liberty::evaluate(flop.next_state, current) : stored;
}

// `clocked` reaches the state through a clock edge even where clear or
// preset gives it, as a flip-flop in operation holds it
Sequence reach(const FlipFlop& flop, bool state, const State& target, const std::string& where, bool clocked = false)
{
    if (flop.latch)
        return reach_latch(flop, state, target, where);
    Sequence sequence;
    if (flop.clear_pin.empty() && flop.preset_pin.empty())
        throw Error(where + ": a flip-flop without clear or preset has no known state at the operating point");
    // The operating point asserts the asynchronous input that the target
    // asserts (both where it asserts both), else the one that gives the
    // state, so that no clock edge is spent where none is needed
    bool has_clear = !flop.clear_pin.empty(), has_preset = !flop.preset_pin.empty();
    bool clear_wanted = has_clear && target.at(flop.clear_pin) == flop.clear_level;
    bool preset_wanted = has_preset && target.at(flop.preset_pin) == flop.preset_level;
    std::string async_pin;
    bool forced = false;
    if (clear_wanted && preset_wanted) {
        async_pin = flop.clear_pin;
        forced = flop.both_state == 1;
        sequence.start[flop.preset_pin] = flop.preset_level;
    } else if (clear_wanted || (!preset_wanted && (!state || !has_preset) && has_clear)) {
        async_pin = flop.clear_pin;
        forced = false;
    } else {
        async_pin = flop.preset_pin;
        forced = true;
    }
    sequence.start[async_pin] = async_pin == flop.clear_pin ? flop.clear_level : flop.preset_level;
    if (!(clear_wanted && preset_wanted)) {
        if (has_clear && async_pin != flop.clear_pin)
            sequence.start[flop.clear_pin] = !flop.clear_level;
        if (has_preset && async_pin != flop.preset_pin)
            sequence.start[flop.preset_pin] = !flop.preset_level;
    }
    for (const auto& [pin, level] : target)
        if (!sequence.start.count(pin))
            sequence.start[pin] = level;
    sequence.start[flop.clock] = false;

    bool capture = forced != state || target.at(flop.clock) || clocked;
    if (capture)
        for (const auto& [pin, level] : data_for(flop, state, target, where))
            sequence.start[pin] = level;

    State current = sequence.start;
    bool stored = forced;
    auto move = [&](const std::string& pin, bool level) {
        if (current.at(pin) == level)
            return;
        current[pin] = level;
        bool before = stored;
        stored = stored_after(flop, current, pin, level, stored);
        sequence.before.push_back({pin, level, stored != before});
    };
    move(async_pin, target.at(async_pin));
    if (capture) {
        move(flop.clock, true);
        if (!target.at(flop.clock))
            move(flop.clock, false);
    }
    for (const auto& [pin, level] : target)
        if (pin != flop.clock)
            move(pin, level);
    move(flop.clock, target.at(flop.clock));
    return sequence;
}

// A latch is transparent at its operating point with the enable open and
// clear and preset released, so it starts holding `state` there, closes, and
// then moves the other inputs. An enable that the target opens again makes
// the state follow the data, which must then still give `state`.
Sequence reach_latch(const FlipFlop& flop, bool state, const State& target, const std::string& where)
{
    Sequence sequence;
    sequence.start = target;
    if (!flop.clear_pin.empty())
        sequence.start[flop.clear_pin] = !flop.clear_level;
    if (!flop.preset_pin.empty())
        sequence.start[flop.preset_pin] = !flop.preset_level;
    sequence.start[flop.clock] = flop.clock_level;
    for (const auto& [pin, level] : data_for(flop, state, target, where))
        sequence.start[pin] = level;

    State current = sequence.start;
    bool stored = state;
    auto move = [&](const std::string& pin, bool level) {
        if (current.at(pin) == level)
            return;
        current[pin] = level;
        bool before = stored;
        stored = stored_after(flop, current, pin, level, stored);
        sequence.before.push_back({pin, level, stored != before});
    };
    if (target.at(flop.clock) != flop.clock_level)
        move(flop.clock, !flop.clock_level);
    for (const auto& [pin, level] : target)
        if (pin != flop.clock)
            move(pin, level);
    move(flop.clock, target.at(flop.clock));
    bool asserted = (!flop.clear_pin.empty() && current.at(flop.clear_pin) == flop.clear_level) ||
                    (!flop.preset_pin.empty() && current.at(flop.preset_pin) == flop.preset_level);
    if (stored != state && !asserted)
        throw Error(where + ": the latch is open at the target levels, whose data do not hold state " +
                    std::to_string(state));
    return sequence;
}

// Every input at its resting level: clock low, asynchronous inputs released
State resting(const FlipFlop& flop)
{
    State levels;
    for (const std::string& pin : flop.inputs)
        levels[pin] = false;
    levels[flop.clock] = !flop.clock_level;
    if (!flop.clear_pin.empty())
        levels[flop.clear_pin] = !flop.clear_level;
    if (!flop.preset_pin.empty())
        levels[flop.preset_pin] = !flop.preset_level;
    return levels;
}

std::vector<std::vector<double>> kit_rows(const liberty::Group& table)
{
    std::vector<std::vector<double>> rows;
    const liberty::Attribute* values = table.attribute("values");
    if (!values)
        throw Error(table.where() + ": kit table has no values");
    for (const std::string& row : values->values) {
        std::vector<double> numbers;
        size_t position = 0;
        while (position < row.size()) {
            size_t comma = row.find(',', position);
            std::string field = row.substr(position, comma == std::string::npos ? std::string::npos : comma - position);
            numbers.push_back(std::stod(field));
            if (comma == std::string::npos)
                break;
            position = comma + 1;
        }
        rows.push_back(numbers);
    }
    return rows;
}

}

Sequence reach_state(const FlipFlop& flop, bool state, const State& target, const std::string& where)
{
    State full = resting(flop);
    for (const auto& [pin, level] : target)
        full[pin] = level;
    return reach(flop, state, full, where);
}

std::vector<State> charge_states(const FlipFlop& flop, const std::string& pin)
{
    std::vector<std::string> free;
    for (const std::string& input : flop.inputs)
        if (input != pin && input != flop.clear_pin && input != flop.preset_pin)
            free.push_back(input);
    std::vector<State> states;
    for (size_t code = 0; code < (size_t(1) << free.size()); ++code) {
        State state;
        for (size_t bit = 0; bit < free.size(); ++bit)
            state[free[bit]] = (code >> (free.size() - 1 - bit)) & 1;
        states.push_back(state);
    }
    return states;
}

bool is_sequential(const liberty::Group& kit_cell)
{
    for (const char* type : {"ff", "latch", "ff_bank", "latch_bank", "statetable"})
        if (!kit_cell.groups(type).empty())
            return true;
    return false;
}

FlipFlop read_flip_flop(const liberty::Group& kit_cell)
{
    for (const char* type : {"ff_bank", "latch_bank", "statetable"})
        if (!kit_cell.groups(type).empty())
            throw Error(kit_cell.where() + ": " + kit_cell.name() + " has a " + type +
                        " group, which the bench does not build yet");
    std::vector<const liberty::Group*> groups = kit_cell.groups("ff");
    std::vector<const liberty::Group*> latches = kit_cell.groups("latch");
    if (groups.size() + latches.size() != 1)
        throw Error(kit_cell.where() + ": " + kit_cell.name() + " needs exactly one ff or latch group");
    bool latch = !latches.empty();
    const liberty::Group& ff = latch ? *latches[0] : *groups[0];
    if (ff.names.size() != 2)
        throw Error(ff.where() + ": " + ff.type + " group needs two state names");
    if (ff.attribute("clocked_on_also") || ff.attribute("enable_also"))
        throw Error(ff.where() + ": clocked_on_also and enable_also are not supported by the bench");

    FlipFlop flop;
    flop.latch = latch;
    const char* clock_name = latch ? "enable" : "clocked_on";
    liberty::Expression clock = liberty::parse_function(ff.value(clock_name));
    if (clock.operation == liberty::Operation::variable) {
        flop.clock = clock.name;
    } else if (latch && clock.operation == liberty::Operation::negation &&
               clock.operands.at(0).operation == liberty::Operation::variable) {
        flop.clock = clock.operands[0].name;
        flop.clock_level = false;
    } else {
        throw Error(ff.where() + ": " + clock_name + " \"" + ff.value(clock_name) + "\" is not " +
                    (latch ? "one pin or its inversion" : "one pin on its rising edge") +
                    ", which the bench does not support");
    }
    flop.next_state = liberty::parse_function(ff.value(latch ? "data_in" : "next_state"));
    read_async(ff, "clear", flop.clear_pin, flop.clear_level);
    read_async(ff, "preset", flop.preset_pin, flop.preset_level);
    if (!flop.clear_pin.empty() && !flop.preset_pin.empty()) {
        // Both acting: the state of clear_preset_var1, with the second output its opposite
        std::string first = ff.value("clear_preset_var1");
        std::string second = ff.value("clear_preset_var2");
        if (flop.clear_pin == flop.preset_pin)
            throw Error(ff.where() + ": clear and preset both read pin " + flop.clear_pin);
        if ((first == "H" && second == "L") || (first == "L" && second == "H"))
            flop.both_state = first == "H" ? 1 : 0;
        else
            throw Error(ff.where() + ": clear_preset_var1 \"" + first + "\" and clear_preset_var2 \"" + second +
                        "\" do not give two opposite states, which the bench needs with clear and preset together");
    }

    for (const liberty::Group* pin : kit_cell.groups("pin"))
        if (pin->value("direction") == "input")
            flop.inputs.push_back(pin->name());
    std::set<std::string> inputs(flop.inputs.begin(), flop.inputs.end());
    std::set<std::string> used = liberty::variables(flop.next_state);
    used.insert(flop.clock);
    if (!flop.clear_pin.empty())
        used.insert(flop.clear_pin);
    if (!flop.preset_pin.empty())
        used.insert(flop.preset_pin);
    for (const std::string& name : used)
        if (!inputs.count(name))
            throw Error(ff.where() + ": ff group names " + name + ", which is no input pin of " + kit_cell.name());
    if (liberty::variables(flop.next_state).count(flop.clock))
        throw Error(ff.where() + ": next_state names the clock");

    flop.q_pin = pin_with_function(kit_cell, ff.names[0]);
    flop.qn_pin = pin_with_function(kit_cell, ff.names[1]);
    if (flop.q_pin.empty())
        throw Error(kit_cell.where() + ": no output pin of " + kit_cell.name() + " has function " + ff.names[0]);
    return flop;
}

std::vector<results::ArcPlan> plan_flip_flop_arcs(const liberty::Group& kit_cell)
{
    FlipFlop flop = read_flip_flop(kit_cell);
    std::vector<results::ArcPlan> plans;
    for (const liberty::Group* pin : kit_cell.groups("pin")) {
        if (pin->value("direction") != "output")
            continue;
        int index = 0;
        for (const liberty::Group* timing : pin->groups("timing")) {
            results::ArcPlan plan;
            plan.output = pin->name();
            plan.related = timing->value("related_pin");
            plan.timing_index = index++;
            plan.timing_type = timing->value("timing_type");
            plan.timing_sense = timing->value("timing_sense");
            const liberty::Attribute* when = timing->attribute("when");
            plan.when = when ? when->values.at(0) : "";
            if (plan.output != flop.q_pin && plan.output != flop.qn_pin)
                throw Error(timing->where() + ": output " + plan.output + " is neither state of the ff group");

            // Inputs that the arc leaves free. An opening arc's side states
            // leave out the one data pin that switches next_state there.
            std::vector<std::string> free;
            std::set<std::string> data = liberty::variables(flop.next_state);
            std::string opening = flop.clock_level ? "rising_edge" : "falling_edge";
            bool is_async = plan.related == flop.clear_pin || plan.related == flop.preset_pin;
            // A latch's clear released while it is open lets data_in through:
            // the kit calls that arc preset (or clear) of the released pin
            bool release = flop.latch && is_async &&
                           (plan.timing_type == "clear" || plan.timing_type == "preset") &&
                           (plan.timing_type == "preset") != asserting_drives_high(flop, plan.related, plan.output);
            if (flop.latch && plan.timing_type == "combinational") {
                if (!data.count(plan.related))
                    throw Error(timing->where() + ": combinational arc of a latch from " + plan.related +
                                ", which is not in data_in");
                for (const std::string& input : flop.inputs)
                    if (input != plan.related && input != flop.clock && input != flop.clear_pin &&
                        input != flop.preset_pin)
                        free.push_back(input);
            } else if (plan.timing_type == opening) {
                if (plan.related != flop.clock)
                    throw Error(timing->where() + ": " + opening + " arc is not related to the clock " + flop.clock);
                for (const std::string& input : flop.inputs)
                    if (input != flop.clock && !data.count(input) && input != flop.clear_pin &&
                        input != flop.preset_pin)
                        free.push_back(input);
            } else if (plan.timing_type == "clear" || plan.timing_type == "preset") {
                if (!is_async)
                    throw Error(timing->where() + ": " + plan.timing_type + " arc is related to " + plan.related +
                                ", which is neither clear nor preset of the ff group");
                for (const std::string& input : flop.inputs)
                    if (input != plan.related && input != flop.clear_pin && input != flop.preset_pin &&
                        !(release && (input == flop.clock || data.count(input))))
                        free.push_back(input);
            } else {
                throw Error(timing->where() + ": timing_type " + plan.timing_type + " of " + kit_cell.name() +
                            " is not built in the bench yet");
            }

            // Side states that the when allows
            liberty::Expression when_expression;
            if (!plan.when.empty())
                when_expression = liberty::parse_function(plan.when);
            auto allowed = [&](const State& levels) {
                if (plan.when.empty())
                    return true;
                State all = resting(flop);
                if (plan.timing_type == "combinational")
                    all[flop.clock] = flop.clock_level;
                for (const auto& [name, level] : levels)
                    all[name] = level;
                return liberty::evaluate(when_expression, all);
            };
            for (size_t code = 0; code < (size_t(1) << free.size()); ++code) {
                State state;
                for (size_t bit = 0; bit < free.size(); ++bit)
                    state[free[bit]] = (code >> (free.size() - 1 - bit)) & 1;
                if (plan.timing_type == opening) {
                    // Each data pin in turn switches, at every level of the
                    // others that lets it; both edges must meet the when
                    for (const std::string& switching : data)
                        for (const State& others : sensitising_levels(flop, switching)) {
                            State side = state;
                            for (const auto& [name, level] : others)
                                side[name] = level;
                            State low = side, high = side;
                            low[switching] = false;
                            high[switching] = true;
                            if (allowed(low) && allowed(high) &&
                                std::find(plan.states.begin(), plan.states.end(), side) == plan.states.end())
                                plan.states.push_back(side);
                        }
                    continue;
                }
                if (!allowed(state))
                    continue;
                // A latch open at the side state must hold the state that the arc moves away from
                if (flop.latch && !release && is_async && state.count(flop.clock) &&
                    state.at(flop.clock) == flop.clock_level) {
                    State all = resting(flop);
                    for (const auto& [name, level] : state)
                        all[name] = level;
                    bool before = !asserting_drives_high(flop, plan.related, flop.q_pin);
                    if (liberty::evaluate(flop.next_state, all) != before)
                        continue;
                }
                plan.states.push_back(state);
            }
            if (plan.states.empty())
                throw Error(timing->where() + ": no side state of " + kit_cell.name() + " meets when \"" + plan.when +
                            "\"");

            std::vector<const liberty::Group*> tables = timing->groups("cell_rise");
            if (tables.empty())
                tables = timing->groups("cell_fall");
            if (tables.empty())
                throw Error(timing->where() + ": kit timing group has no cell_rise or cell_fall table");
            plan.index_1 = tables[0]->numbers("index_1");
            plan.index_2 = tables[0]->numbers("index_2");
            plans.push_back(plan);
        }
    }
    if (plans.empty())
        throw Error(kit_cell.where() + ": cell " + kit_cell.name() + " has no timing group");
    return plans;
}

std::vector<Sequence> arc_sequences(const FlipFlop& flop, const results::ArcPlan& plan, const State& side)
{
    std::string where = plan.related + "->" + plan.output;
    bool on_q = plan.output == flop.q_pin;
    std::vector<Sequence> sequences;

    // Transparent latch: the data edge passes with the enable open
    if (flop.latch && plan.timing_type == "combinational") {
        for (bool output_rises : {true, false}) {
            bool after = on_q == output_rises;
            State target = resting(flop);
            for (const auto& [pin, level] : side)
                target[pin] = level;
            target[flop.clock] = flop.clock_level;
            State moved = target;
            bool level = false;
            for (bool candidate : {true, false}) {
                moved[plan.related] = candidate;
                if (liberty::evaluate(flop.next_state, moved) == after)
                    level = candidate;
            }
            moved[plan.related] = level;
            target[plan.related] = !level;
            if (liberty::evaluate(flop.next_state, moved) != after ||
                liberty::evaluate(flop.next_state, target) == after)
                throw Error(where + ": " + plan.related + " does not reach data_in at the side state");
            Sequence sequence = reach(flop, !after, target, where);
            sequence.measured = {plan.related, level};
            sequence.output = plan.output;
            sequence.output_rises = output_rises;
            sequences.push_back(sequence);
        }
        return sequences;
    }

    if (plan.timing_type == "rising_edge" || plan.timing_type == "falling_edge") {
        for (bool output_rises : {true, false}) {
            bool after = on_q == output_rises;
            State target = resting(flop);
            std::set<std::string> fixed;
            for (const auto& [pin, level] : side) {
                target[pin] = level;
                fixed.insert(pin);
            }
            for (const auto& [pin, level] : data_for(flop, after, target, where, fixed))
                target[pin] = level;
            Sequence sequence = reach(flop, !after, target, where);
            sequence.measured = {flop.clock, flop.clock_level};
            sequence.output = plan.output;
            sequence.output_rises = output_rises;
            sequences.push_back(sequence);
        }
        return sequences;
    }

    bool is_clear = plan.related == flop.clear_pin;
    bool active = is_clear ? flop.clear_level : flop.preset_level;
    bool drives_high = asserting_drives_high(flop, plan.related, plan.output);
    if (plan.timing_type != "clear" && plan.timing_type != "preset")
        throw Error(where + ": timing_type " + plan.timing_type + " has no sequences in the bench");
    if (flop.latch && (plan.timing_type == "preset") != drives_high) {
        // Release of a latch's clear (or preset) while it is open, with
        // data_in at the other state, which the output then follows
        bool output_rises = plan.timing_type == "preset";
        bool after = on_q == output_rises;
        State target = resting(flop);
        for (const auto& [pin, level] : side)
            target[pin] = level;
        target[flop.clock] = flop.clock_level;
        target[plan.related] = active;
        for (const auto& [pin, level] : data_for(flop, after, target, where))
            target[pin] = level;
        if (!flop.clear_pin.empty() && !flop.preset_pin.empty() &&
            target.at(flop.clear_pin) == flop.clear_level && target.at(flop.preset_pin) == flop.preset_level)
            throw Error(where + ": the release arc starts with clear and preset both acting");
        Sequence sequence = reach(flop, !after, target, where);
        sequence.measured = {plan.related, !active};
        sequence.output = plan.output;
        sequence.output_rises = output_rises;
        sequences.push_back(sequence);
        return sequences;
    }

    // Clear or preset: assert the related pin with the output at its other rail
    bool after = !is_clear;
    bool output_rises = on_q == after;
    if ((plan.timing_type == "clear") == output_rises)
        throw Error(where + ": a " + plan.timing_type + " arc must drive its output " +
                    (plan.timing_type == "clear" ? "low" : "high"));
    State target = resting(flop);
    for (const auto& [pin, level] : side)
        target[pin] = level;
    Sequence sequence = reach(flop, !after, target, where);
    sequence.measured = {plan.related, is_clear ? flop.clear_level : flop.preset_level};
    sequence.output = plan.output;
    sequence.output_rises = output_rises;
    sequences.push_back(sequence);
    return sequences;
}

std::vector<ConstraintPlan> plan_constraints(const liberty::Group& kit_cell)
{
    FlipFlop flop = read_flip_flop(kit_cell);
    std::set<std::string> data = liberty::variables(flop.next_state);
    std::string closing = flop.clock_level ? "_falling" : "_rising";
    std::vector<ConstraintPlan> plans;
    for (const liberty::Group* pin : kit_cell.groups("pin")) {
        if (pin->value("direction") != "input")
            continue;
        int index = 0;
        for (const liberty::Group* timing : pin->groups("timing")) {
            int timing_index = index++;
            for (const char* table_name : {"rise_constraint", "fall_constraint"}) {
                std::vector<const liberty::Group*> tables = timing->groups(table_name);
                if (tables.empty())
                    continue;
                ConstraintPlan base;
                base.pin = pin->name();
                base.related = timing->value("related_pin");
                base.timing_type = timing->value("timing_type");
                base.timing_index = timing_index;
                base.table = table_name;
                base.index_1 = tables[0]->numbers("index_1");
                if (tables[0]->attribute("index_2"))
                    base.index_2 = tables[0]->numbers("index_2");
                base.kit_values = kit_rows(*tables[0]);
                base.output = flop.q_pin;
                bool rises = base.table == "rise_constraint";
                std::string where = timing->where() + ": " + base.timing_type + " " + base.table + " of " + base.pin;
                if (timing->attribute("when"))
                    throw Error(where + ": a constraint with when is not built in the bench yet");
                size_t columns = base.index_2.empty() ? 1 : base.index_2.size();
                if (base.kit_values.size() != (base.index_2.empty() ? 1 : base.index_1.size()) ||
                    base.kit_values[0].size() != (base.index_2.empty() ? base.index_1.size() : columns))
                    throw Error(where + ": kit table does not match its indexes");

                bool latch_data = flop.latch && (base.timing_type == "setup" + closing ||
                                                 base.timing_type == "hold" + closing);
                bool flop_data = !flop.latch && (base.timing_type == "setup_rising" ||
                                                 base.timing_type == "hold_rising");
                if (latch_data || flop_data) {
                    // One search at each level of the other data pins that
                    // stores a different level: a select pin's table is the
                    // worse of two
                    if (!data.count(base.pin) || base.related != flop.clock)
                        throw Error(where + (flop.latch ? ": needs a data pin of data_in related to the enable"
                                                        : ": needs a data pin of next_state related to the clock"));
                    std::vector<State> variants = sensitising_states(flop, base.pin);
                    if (variants.empty())
                        throw Error(where + ": " + base.pin + " does not reach " +
                                    (flop.latch ? "data_in" : "next_state") + " at any level of the other data pins");
                    for (const State& variant : variants) {
                        ConstraintPlan plan = base;
                        State target = resting(flop);
                        for (const auto& [name, level] : variant) {
                            target[name] = level;
                            plan.variant += (plan.variant.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
                        }
                        target[plan.pin] = !rises;
                        bool old_state = liberty::evaluate(flop.next_state, target);
                        bool setup = plan.timing_type.rfind("setup", 0) == 0;
                        if (flop.latch) {
                            // A latch takes its data until the enable closes: setup
                            // must pass the new level through, hold must keep the old.
                            target[flop.clock] = flop.clock_level;
                            Sequence sequence = reach(flop, old_state, target, where);
                            plan.start = sequence.start;
                            plan.before = sequence.before;
                            plan.related_edge = {flop.clock, !flop.clock_level};
                            plan.trigger_second = setup;
                            if (setup)
                                plan.expect = old_state ? Expect::fall : Expect::rise;
                            else
                                plan.expect = old_state ? Expect::stay_high : Expect::stay_low;
                        } else {
                            // Setup captures the new level, hold the old one, and the
                            // output starts at the other state so that it must switch.
                            // The stored state comes through a clock edge, because the
                            // charge that one leaves in the stack nodes moves the result
                            bool captured = setup ? !old_state : old_state;
                            Sequence sequence = reach(flop, !captured, target, where, true);
                            plan.start = sequence.start;
                            plan.before = sequence.before;
                            plan.related_edge = {flop.clock, true};
                            plan.expect = captured ? Expect::rise : Expect::fall;
                        }
                        plan.constrained_edge = {plan.pin, rises};
                        plan.sign = setup ? -1 : 1;
                        plan.watched = watched_outputs(flop, plan.expect);
                        plans.push_back(plan);
                    }
                    continue;
                }

                ConstraintPlan plan = base;
                State target = resting(flop);
                std::string capturing = flop.latch ? closing : "_rising";
                if (plan.timing_type == "recovery" + capturing || plan.timing_type == "removal" + capturing) {
                    // Released before the capturing edge, the flip-flop takes
                    // its data, and the open latch passes data_in and holds
                    // it; released after it, the forced state stays
                    bool is_clear = plan.pin == flop.clear_pin;
                    if ((!is_clear && plan.pin != flop.preset_pin) || plan.related != flop.clock)
                        throw Error(where + (flop.latch ? ": needs clear or preset related to the enable"
                                                        : ": needs clear or preset related to the clock"));
                    bool active = is_clear ? flop.clear_level : flop.preset_level;
                    if (rises == active)
                        throw Error(where + ": the table's edge asserts " + plan.pin + " instead of releasing it");
                    bool forced = !is_clear;
                    if (flop.latch)
                        target[flop.clock] = flop.clock_level;
                    target[plan.pin] = active;
                    for (const auto& [name, level] : data_for(flop, !forced, target, where))
                        target[name] = level;
                    Sequence sequence = reach(flop, forced, target, where);
                    plan.start = sequence.start;
                    plan.start[plan.pin] = active;
                    for (const Event& event : sequence.before)
                        if (event.pin != plan.pin)
                            plan.before.push_back(event);
                    plan.related_edge = {flop.clock, flop.latch ? !flop.clock_level : true};
                    plan.constrained_edge = {plan.pin, !active};
                    if (plan.timing_type == "recovery" + capturing) {
                        // An open latch's output answers the release itself
                        plan.sign = -1;
                        plan.trigger_second = flop.latch;
                        plan.expect = forced ? Expect::fall : Expect::rise;
                    } else {
                        plan.sign = 1;
                        plan.expect = forced ? Expect::stay_high : Expect::stay_low;
                    }
                } else if (flop.latch && plan.timing_type != "min_pulse_width" &&
                           plan.timing_type.rfind("non_seq_", 0) != 0) {
                    throw Error(where + ": timing_type " + plan.timing_type + " of a latch is not built in the bench yet");
                } else if (plan.timing_type == "non_seq_setup_rising" || plan.timing_type == "non_seq_hold_rising" ||
                           plan.timing_type == "non_seq_setup_falling" ||
                           plan.timing_type == "non_seq_hold_falling") {
                    // Clear and preset both act from the operating point, in
                    // the state of clear_preset_var1, and both are released:
                    // the pin that is released first hands the state to the
                    // other for the time between. Setup asks the constrained
                    // pin out first, so that the related one sets the state;
                    // hold asks it out last, so that it keeps its own.
                    if (flop.both_state < 0)
                        throw Error(where + ": needs a cell with clear and preset");
                    std::set<std::string> pair = {flop.clear_pin, flop.preset_pin};
                    if (!pair.count(plan.pin) || !pair.count(plan.related) || plan.pin == plan.related)
                        throw Error(where + ": needs clear and preset, one constrained and one related");
                    bool related_rises = plan.timing_type.size() > 7 &&
                                         plan.timing_type.compare(plan.timing_type.size() - 7, 7, "_rising") == 0;
                    auto level_of = [&](const std::string& name) {
                        return name == flop.clear_pin ? flop.clear_level : flop.preset_level;
                    };
                    if (rises == level_of(plan.pin) || related_rises == level_of(plan.related))
                        throw Error(where + ": the table's edges assert clear or preset instead of releasing them");
                    bool both = flop.both_state == 1;
                    bool setup = plan.timing_type.find("setup") != std::string::npos;
                    bool handed = (setup ? plan.related : plan.pin) == flop.preset_pin;
                    target[flop.clear_pin] = flop.clear_level;
                    target[flop.preset_pin] = flop.preset_level;
                    plan.start = target;
                    plan.related_edge = {plan.related, related_rises};
                    plan.constrained_edge = {plan.pin, rises};
                    plan.sign = setup ? -1 : 1;
                    plan.trigger_second = setup;
                    if (handed == both)
                        plan.expect = both ? Expect::stay_high : Expect::stay_low;
                    else
                        plan.expect = handed ? Expect::rise : Expect::fall;
                    if (setup && handed == both)
                        throw Error(where + ": releasing " + plan.pin + " first leaves the state of both acting, "
                                    "so no setup can be seen");
                } else if (plan.timing_type == "min_pulse_width") {
                    if (plan.related != plan.pin)
                        throw Error(where + ": min_pulse_width must be related to its own pin");
                    if (!plan.index_2.empty())
                        throw Error(where + ": a pulse width table has one index");
                    plan.pulse = true;
                    plan.sign = 1;
                    if (plan.pin == flop.clock) {
                        // High pulse captures on its first edge, low pulse on its second
                        target[flop.clock] = !rises;
                        for (const auto& [name, level] : data_for(flop, true, target, where))
                            target[name] = level;
                        Sequence sequence = reach(flop, false, target, where);
                        plan.start = sequence.start;
                        plan.before = sequence.before;
                        if (flop.latch && rises != flop.clock_level)
                            throw Error(where + ": only a pulse that opens the latch is built in the bench");
                        plan.related_edge = {flop.clock, rises};
                        plan.constrained_edge = {flop.clock, !rises};
                        plan.trigger_second = flop.latch ? false : !rises;
                        plan.expect = Expect::rise;
                    } else if (plan.pin == flop.clear_pin || plan.pin == flop.preset_pin) {
                        bool is_clear = plan.pin == flop.clear_pin;
                        bool active = is_clear ? flop.clear_level : flop.preset_level;
                        if (rises != active)
                            throw Error(where + ": the pulse of " + plan.pin + " must assert it first");
                        bool before_state = is_clear;
                        for (const auto& [name, level] : data_for(flop, before_state, target, where))
                            target[name] = level;
                        Sequence sequence = reach(flop, before_state, target, where);
                        plan.start = sequence.start;
                        plan.before = sequence.before;
                        plan.related_edge = {plan.pin, active};
                        plan.constrained_edge = {plan.pin, !active};
                        plan.expect = is_clear ? Expect::fall : Expect::rise;
                    } else {
                        throw Error(where + ": min_pulse_width of a pin that is neither clock, clear nor preset");
                    }
                } else {
                    throw Error(where + ": timing_type " + plan.timing_type + " is not built in the bench yet");
                }
                plan.watched = watched_outputs(flop, plan.expect);
                plans.push_back(plan);
            }
        }
    }
    return plans;
}

std::vector<std::pair<size_t, size_t>> search_order(size_t rows, size_t columns)
{
    std::vector<std::pair<size_t, size_t>> order;
    for (size_t row = 0; row < rows; ++row)
        for (size_t step = 0; step < columns; ++step)
            order.push_back({row, row % 2 == 0 ? step : columns - 1 - step});
    return order;
}

double crossing_offset(const EdgeShape& shape, double share)
{
    const auto& points = shape.points;
    if (points.empty() || !(share > points.front().second) || !(share < points.back().second))
        throw Error("edge shape does not cross share " + std::to_string(share));
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].second >= share) {
            double fraction = (share - points[i - 1].second) / (points[i].second - points[i - 1].second);
            double time = points[i - 1].first + fraction * (points[i].first - points[i - 1].first);
            return time - points.front().first;
        }
    throw Error("edge shape does not cross share " + std::to_string(share));
}

results::ConstraintPoint check_search(const SearchRecord& record, double centre, double half, int doublings,
                                      int bisections, const std::string& where)
{
    auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-15 + 1e-5 * std::fabs(b); };
    if (!record.split)
        throw Error(where + ": the bracket around " + spice_number(centre * 1e12) + " ps never split into a pass " +
                    "and a fail, doubled " + std::to_string(doublings) + " times");
    if (record.brackets < 1 || record.brackets > doublings + 1)
        throw Error(where + ": " + std::to_string(record.brackets) + " brackets is out of range");
    size_t expected = 2 * static_cast<size_t>(record.brackets) + static_cast<size_t>(bisections);
    if (record.steps.size() != expected)
        throw Error(where + ": " + std::to_string(record.steps.size()) + " search steps, expected " +
                    std::to_string(expected));

    // Bracket ends in pairs, both ends alike until the last pair
    double width = half;
    for (int bracket = 0; bracket < record.brackets; ++bracket) {
        const results::SearchStep& low = record.steps[2 * bracket];
        const results::SearchStep& high = record.steps[2 * bracket + 1];
        if (!near(low.value, centre - width) || !near(high.value, centre + width))
            throw Error(where + ": bracket " + std::to_string(bracket) + " is not centre plus and minus " +
                        spice_number(width * 1e12) + " ps");
        bool last = bracket + 1 == record.brackets;
        if (last == (low.pass == high.pass))
            throw Error(where + ": bracket " + std::to_string(bracket) + (last ? " did not split" : " split early"));
        if (!last)
            width *= 2;
    }

    // Bisection keeps one passing and one failing end
    const results::SearchStep& low = record.steps[2 * record.brackets - 2];
    const results::SearchStep& high = record.steps[2 * record.brackets - 1];
    double good = low.pass ? low.value : high.value;
    double bad = low.pass ? high.value : low.value;
    for (size_t k = 2 * static_cast<size_t>(record.brackets); k < record.steps.size(); ++k) {
        const results::SearchStep& step = record.steps[k];
        if (!near(step.value, (good + bad) / 2))
            throw Error(where + ": bisection step " + std::to_string(k) + " is not the middle of its interval");
        (step.pass ? good : bad) = step.value;
    }
    if (!near(record.value, good) || !near(record.fail_value, bad))
        throw Error(where + ": echoed result does not match its steps");
    if (!(record.reference_delay > 0))
        throw Error(where + ": reference delay " + spice_number(record.reference_delay * 1e9) + " ns is not positive");

    results::ConstraintPoint point;
    point.value = good;
    point.fail_value = bad;
    point.reference_delay = record.reference_delay;
    point.brackets = record.brackets;
    point.steps = record.steps;
    return point;
}

}
