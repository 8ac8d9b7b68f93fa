// PMOS stress map
#include "bench/stress_map.hpp"

#include "util/error.hpp"
#include "util/template.hpp"
#include "util/files.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>

namespace rageta::bench {

namespace {

bool is_supply(const std::string& net)
{
    std::string lowered = lower_case(net);
    return lowered == "vdd" || lowered == "vss";
}

std::string port_node(const std::string& port)
{
    return is_supply(port) ? lower_case(port) : "p_" + lower_case(port);
}

// ngspice reads a probe such as v(xdut.NET) as an expression, so a net name
// is limited to characters that cannot start an operator.
void require_plain_name(const std::string& cell, const std::string& what, const std::string& name)
{
    bool plain = !name.empty();
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            plain = false;
    if (!plain)
        throw Error(cell + ": " + what + " '" + name + "' has characters that an ngspice probe cannot carry");
}

std::string vector_text(const std::map<std::string, bool>& vector, const std::vector<std::string>& inputs)
{
    std::string text;
    for (const std::string& input : inputs)
        text += (text.empty() ? "" : " ") + input + "=" + (vector.at(input) ? "1" : "0");
    return text.empty() ? "(no inputs)" : text;
}

const StressStorage* stored_state(const StressMap& map)
{
    if (map.flip_flop && map.latch)
        throw Error(map.cell + ": stress map holds both a flip-flop and a latch");
    if (map.flip_flop)
        return &*map.flip_flop;
    if (map.latch)
        return &*map.latch;
    return nullptr;
}

std::string point_text(const StressMap& map, const StressPoint& point)
{
    std::string text = "vector " + vector_text(map.vectors.at(point.vector), map.inputs);
    const StressStorage* storage = stored_state(map);
    if (point.state && storage)
        text += ", " + storage->state + "=" + (*point.state ? "1" : "0") + (point.forced ? " (forced)" : "");
    return text;
}

const std::string* find_net(const std::vector<std::string>& nets, const std::string& net)
{
    for (const std::string& candidate : nets)
        if (lower_case(candidate) == lower_case(net))
            return &candidate;
    return nullptr;
}

[[noreturn]] void refuse(const std::string& context, const std::string& reason)
{
    throw Error(context + ": " + reason);
}

std::string group_label(const liberty::Group& group)
{
    std::string names;
    for (const std::string& name : group.names)
        names += (names.empty() ? "" : ",") + name;
    return group.type + " (" + names + ")";
}

bool is_single_pin(const liberty::Expression& expression)
{
    return expression.operation == liberty::Operation::variable;
}

bool is_inverted_pin(const liberty::Expression& expression)
{
    return expression.operation == liberty::Operation::negation && expression.operands.size() == 1 &&
           is_single_pin(expression.operands.front());
}

void rename_pins(liberty::Expression& expression, const std::function<std::string(const std::string&)>& spelling)
{
    if (expression.operation == liberty::Operation::variable)
        expression.name = spelling(expression.name);
    for (liberty::Expression& operand : expression.operands)
        rename_pins(operand, spelling);
}

bool acting(const StressStorage& storage, const std::optional<StateControl>& control,
            const std::map<std::string, bool>& vector)
{
    if (!control)
        return false;
    auto level = vector.find(control->pin);
    if (level == vector.end())
        throw Error(storage.where + ": " + storage.group + " " + control->function +
                    ": the vector has no level for pin " + control->pin);
    return level->second == control->active;
}

std::optional<bool> control_state(const StressStorage& storage, const std::map<std::string, bool>& vector)
{
    bool clear = acting(storage, storage.clear, vector);
    bool preset = acting(storage, storage.preset, vector);
    if (clear && preset) {
        if (!storage.both_acting)
            throw Error(storage.where + ": " + storage.group + " gives no state for clear and preset acting together");
        return *storage.both_acting;
    }
    if (clear)
        return false;
    if (preset)
        return true;
    return std::nullopt;
}

// Refuse every stored state but a single ff or latch group
const liberty::Group* storage_group(const liberty::Group& kit_cell, const std::string& type)
{
    const std::string cell = kit_cell.name();
    for (const char* other : {"ff_bank", "latch_bank", "statetable"}) {
        std::vector<const liberty::Group*> found = kit_cell.groups(other);
        if (!found.empty())
            throw Error(found.front()->where() + ": " + cell + " holds its state in a " + group_label(*found.front()) +
                        " group, and the stress map handles only a single rising-edge ff or latch group");
    }
    std::vector<const liberty::Group*> flip_flops = kit_cell.groups("ff");
    std::vector<const liberty::Group*> latches = kit_cell.groups("latch");
    if (!flip_flops.empty() && !latches.empty())
        throw Error(latches.front()->where() + ": " + cell + " has both " + group_label(*flip_flops.front()) + " and " +
                    group_label(*latches.front()) + ", and the stress map handles only one stored state");
    std::vector<const liberty::Group*>& groups = type == "ff" ? flip_flops : latches;
    if (groups.empty())
        return nullptr;
    if (groups.size() > 1)
        throw Error(groups[1]->where() + ": " + cell + " has a second " + type + " group " + group_label(*groups[1]) +
                    ", and the stress map handles only one");
    return groups.front();
}

// Reads the parts that ff and latch groups share
class StorageReader {
public:
    StorageReader(const liberty::Group& kit_cell, const liberty::Group& group, StressStorage& storage)
        : kit_cell(kit_cell), group(group), storage(storage)
    {
        storage.group = group_label(group);
        storage.where = group.where();
        context = group.where() + ": " + kit_cell.name() + " " + storage.group;
        if (group.names.size() != 2)
            fail("names " + std::to_string(group.names.size()) + " variables, not the state and its inverse");
        storage.state = group.names[0];
        storage.inverted_state = group.names[1];
    }

    [[noreturn]] void fail(const std::string& reason) const
    {
        refuse(context, reason);
    }

    void check_attributes(const std::set<std::string>& known, const std::string& second, const std::string& reason)
    {
        for (const liberty::Node& child : group.children) {
            if (const liberty::Group* inner = child.group())
                fail("holds a " + group_label(*inner) + " group, which the stress map does not read");
            const liberty::Attribute* attribute = child.attribute();
            if (attribute->name == second)
                fail("has " + second + ", " + reason);
            if (!known.count(attribute->name))
                fail("has attribute " + attribute->name + ", which the stress map does not read");
        }
    }

    std::pair<std::string, liberty::Expression> function(const std::string& name) const
    {
        if (!group.attribute(name))
            fail("has no " + name);
        std::string text = group.value(name);
        try {
            return std::make_pair(text, liberty::parse_function(text));
        } catch (const Error& failure) {
            fail(name + ": " + failure.what());
        }
    }

    bool is_state(const std::string& name) const
    {
        return name == storage.state || name == storage.inverted_state;
    }

    // Clear and preset may not read the clock or enable pin
    void read_controls(const std::string& timing)
    {
        auto control = [&](const std::string& name) -> std::optional<StateControl> {
            if (!group.attribute(name))
                return std::nullopt;
            auto [text, expression] = function(name);
            bool inverted = is_inverted_pin(expression);
            if (!inverted && !is_single_pin(expression))
                fail(name + " \"" + text + "\" is not a single pin or its inverse");
            const std::string& pin = inverted ? expression.operands.front().name : expression.name;
            if (is_state(pin) || pin == timing)
                fail(name + " \"" + text + "\" reads " + pin + ", which is not a data or control input");
            return StateControl{text, pin, !inverted};
        };
        storage.clear = control("clear");
        storage.preset = control("preset");
        if (storage.clear && storage.preset) {
            if (storage.clear->pin == storage.preset->pin)
                fail("clear and preset both read pin " + storage.clear->pin);
            if (!group.attribute("clear_preset_var1") || !group.attribute("clear_preset_var2"))
                fail("has clear and preset without clear_preset_var1 and clear_preset_var2");
            std::string first = group.value("clear_preset_var1");
            std::string second = group.value("clear_preset_var2");
            if (first == "H" && second == "L")
                storage.both_acting = true;
            else if (first == "L" && second == "H")
                storage.both_acting = false;
            else
                fail("clear_preset_var1 " + first + " and clear_preset_var2 " + second +
                     " leave no single state when clear and preset act together");
        }
    }

    void read_outputs()
    {
        const std::string cell = kit_cell.name();
        for (const liberty::Group* pin : kit_cell.groups("pin")) {
            const liberty::Attribute* direction = pin->attribute("direction");
            if (!direction || direction->values.size() != 1 || direction->values[0] != "output" ||
                !pin->attribute("function"))
                continue;
            std::string text = pin->value("function");
            liberty::Expression expression;
            try {
                expression = liberty::parse_function(text);
            } catch (const Error& failure) {
                throw Error(pin->where() + ": " + cell + " pin " + pin->name() + ": " + failure.what());
            }
            std::set<std::string> names = liberty::variables(expression);
            if (names.count(storage.state) || names.count(storage.inverted_state))
                storage.outputs.push_back({pin->name(), text, expression});
        }
        if (storage.outputs.empty())
            fail("no output pin's function reads " + storage.state + " or " + storage.inverted_state +
                 ", so the stored state cannot be checked");
    }

private:
    const liberty::Group& kit_cell;
    const liberty::Group& group;
    StressStorage& storage;
    std::string context;
};

std::string time_at(size_t step, bool after_edge)
{
    return "{" + std::to_string(step) + "*step" + (after_edge ? "+edge" : "") + "}";
}

}

std::optional<StressFlipFlop> read_stress_flip_flop(const liberty::Group& kit_cell)
{
    const liberty::Group* group = storage_group(kit_cell, "ff");
    if (!group)
        return std::nullopt;
    StressFlipFlop flip_flop;
    StorageReader reader(kit_cell, *group, flip_flop);
    reader.check_attributes({"clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                             "power_down_function"},
                            "clocked_on_also", "a second clock, and the stress map handles only one rising edge");

    // Read the clock
    auto [clock_text, clock] = reader.function("clocked_on");
    if (is_inverted_pin(clock))
        reader.fail("clocked_on \"" + clock_text + "\" is a falling edge, and the stress map handles only a rising edge");
    if (!is_single_pin(clock) || reader.is_state(clock.name))
        reader.fail("clocked_on \"" + clock_text + "\" is not a single input pin");
    flip_flop.clock = clock.name;

    // Read the next state
    auto [next_text, next_state] = reader.function("next_state");
    for (const std::string& name : liberty::variables(next_state)) {
        if (reader.is_state(name))
            reader.fail("next_state \"" + next_text + "\" reads the stored state " + name);
        if (name == flip_flop.clock)
            reader.fail("next_state \"" + next_text + "\" reads the clock " + name);
    }
    flip_flop.next_state_function = next_text;
    flip_flop.next_state = next_state;

    reader.read_controls(flip_flop.clock);
    reader.read_outputs();
    return flip_flop;
}

std::optional<StressLatch> read_stress_latch(const liberty::Group& kit_cell)
{
    const liberty::Group* group = storage_group(kit_cell, "latch");
    if (!group)
        return std::nullopt;
    StressLatch latch;
    StorageReader reader(kit_cell, *group, latch);
    reader.check_attributes({"enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                             "power_down_function"},
                            "enable_also", "a second enable, and the stress map handles only one");

    // Read the enable
    auto [enable_text, enable] = reader.function("enable");
    bool inverted = is_inverted_pin(enable);
    const liberty::Expression& pin = inverted ? enable.operands.front() : enable;
    if (!is_single_pin(pin) || reader.is_state(pin.name))
        reader.fail("enable \"" + enable_text + "\" is not a single input pin or its inverse");
    latch.enable = {enable_text, pin.name, !inverted};

    // Read the data
    auto [data_text, data_in] = reader.function("data_in");
    for (const std::string& name : liberty::variables(data_in)) {
        if (reader.is_state(name))
            reader.fail("data_in \"" + data_text + "\" reads the stored state " + name);
        if (name == latch.enable.pin)
            reader.fail("data_in \"" + data_text + "\" reads the enable " + name);
    }
    latch.data_in_function = data_text;
    latch.data_in = data_in;

    reader.read_controls(latch.enable.pin);
    reader.read_outputs();
    return latch;
}

std::vector<std::map<std::string, bool>> stress_vectors(const std::vector<std::string>& inputs)
{
    if (inputs.size() > max_stress_inputs)
        throw Error(std::to_string(inputs.size()) + " inputs, more than the stress map's limit of " +
                    std::to_string(max_stress_inputs));
    std::vector<std::map<std::string, bool>> vectors;
    size_t count = size_t(1) << inputs.size();
    for (size_t index = 0; index < count; ++index) {
        std::map<std::string, bool> vector;
        for (size_t bit = 0; bit < inputs.size(); ++bit)
            vector[inputs[bit]] = (index >> (inputs.size() - 1 - bit)) & 1;
        vectors.push_back(vector);
    }
    return vectors;
}

std::optional<bool> forced_state(const StressFlipFlop& flip_flop, const std::map<std::string, bool>& vector)
{
    return control_state(flip_flop, vector);
}

std::optional<bool> forced_state(const StressLatch& latch, const std::map<std::string, bool>& vector)
{
    if (std::optional<bool> state = control_state(latch, vector))
        return state;
    if (acting(latch, latch.enable, vector))
        return liberty::evaluate(latch.data_in, vector);
    return std::nullopt;
}

// A state is reached by capture where it can be: the data settle with the
// clock low, the clock rises, and only then do the data move to the vector,
// so that no edge sees data in motion. A state that no data give is set by
// its clear or preset. A rising clock edge never moves another input.
StressWalk plan_stress_walk(const std::string& cell, const std::vector<std::string>& inputs,
                            const std::optional<StressFlipFlop>& flip_flop)
{
    StressWalk walk;
    std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
    const std::string* clock = flip_flop ? &flip_flop->clock : nullptr;

    // Move the other inputs a step ahead of a rising clock edge
    auto lead = [&](const std::map<std::string, bool>& levels) {
        if (!clock || walk.steps.empty() || walk.steps.back().levels.at(*clock) || !levels.at(*clock))
            return;
        std::map<std::string, bool> ahead = levels;
        ahead[*clock] = false;
        if (walk.steps.back().levels != ahead)
            walk.steps.push_back({ahead, std::nullopt});
    };

    // Hold levels for a step unless the last step holds them already
    auto move = [&](const std::map<std::string, bool>& levels) {
        lead(levels);
        if (walk.steps.empty() || walk.steps.back().levels != levels)
            walk.steps.push_back({levels, std::nullopt});
    };

    // Sample a point at the end of a step that holds the vector
    auto sample = [&](const std::map<std::string, bool>& levels, const StressPoint& point) {
        lead(levels);
        walk.points.push_back(point);
        size_t index = walk.points.size() - 1;
        if (!walk.steps.empty() && walk.steps.back().levels == levels && !walk.steps.back().point)
            walk.steps.back().point = index;
        else
            walk.steps.push_back({levels, index});
    };

    if (!flip_flop) {
        for (size_t index = 0; index < vectors.size(); ++index)
            sample(vectors[index], {index, std::nullopt, false});
        return walk;
    }
    const StressFlipFlop& ff = *flip_flop;

    // Check that the ff group reads only inputs
    std::set<std::string> pins = liberty::variables(ff.next_state);
    pins.insert(ff.clock);
    for (const std::optional<StateControl>* control : {&ff.clear, &ff.preset})
        if (*control)
            pins.insert((*control)->pin);
    for (const std::string& pin : pins)
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            throw Error(cell + ": " + ff.group + " reads pin " + pin + ", which is not an input");

    // List the data levels that capture each state
    std::vector<std::string> data;
    for (const std::string& input : inputs)
        if (input != ff.clock)
            data.push_back(input);
    std::vector<std::map<std::string, bool>> captures[2];
    for (std::map<std::string, bool> levels : stress_vectors(data)) {
        levels[ff.clock] = false;
        if (forced_state(ff, levels))
            continue;
        captures[liberty::evaluate(ff.next_state, levels)].push_back(levels);
    }

    for (size_t index = 0; index < vectors.size(); ++index) {
        const std::map<std::string, bool>& vector = vectors[index];
        if (std::optional<bool> forced = forced_state(ff, vector)) {
            sample(vector, {index, forced, true});
            continue;
        }
        for (bool state : {false, true}) {
            // Pick the capture nearest the vector, the first in counting order on a tie
            const std::map<std::string, bool>* nearest = nullptr;
            size_t least = 0;
            for (const std::map<std::string, bool>& levels : captures[state]) {
                size_t distance = 0;
                for (const std::string& input : data)
                    distance += levels.at(input) != vector.at(input);
                if (!nearest || distance < least) {
                    nearest = &levels;
                    least = distance;
                }
            }

            if (nearest) {
                std::map<std::string, bool> levels = *nearest;
                move(levels);
                levels[ff.clock] = true;
                move(levels);
                if (!vector.at(ff.clock)) {
                    levels[ff.clock] = false;
                    move(levels);
                }
            } else {
                const std::optional<StateControl>& control = state ? ff.preset : ff.clear;
                std::map<std::string, bool> levels = vector;
                if (control)
                    levels[control->pin] = control->active;
                if (!control || forced_state(ff, levels) != state)
                    throw Error(cell + ": " + ff.group + " cannot reach " + ff.state + "=" + (state ? "1" : "0") +
                                " before vector " + vector_text(vector, inputs) + ": next_state \"" +
                                ff.next_state_function + "\" never gives it and no " + (state ? "preset" : "clear") +
                                " sets it");
                move(levels);
            }
            sample(vector, {index, state, false});
        }
    }
    return walk;
}

// A latch reaches a stored state by capture where it can be: the data settle
// with the enable closed, the enable opens and closes, and only then do the
// other inputs move to the vector. A state that no data give is set by its
// clear or preset. The enable never changes in a step that moves another
// input, so that no closing enable sees data in motion.
StressWalk plan_stress_walk(const std::string& cell, const std::vector<std::string>& inputs, const StressLatch& latch)
{
    StressWalk walk;
    std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
    const StateControl& enable = latch.enable;

    // Check that the latch group reads only inputs
    std::set<std::string> pins = liberty::variables(latch.data_in);
    pins.insert(enable.pin);
    for (const std::optional<StateControl>* control : {&latch.clear, &latch.preset})
        if (*control)
            pins.insert((*control)->pin);
    for (const std::string& pin : pins)
        if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
            throw Error(cell + ": " + latch.group + " reads pin " + pin + ", which is not an input");

    // Hold the enable closed while the other inputs move
    auto move = [&](const std::map<std::string, bool>& levels) {
        if (!walk.steps.empty()) {
            std::map<std::string, bool> last = walk.steps.back().levels;
            std::map<std::string, bool> others = last;
            others[enable.pin] = levels.at(enable.pin);
            if (last.at(enable.pin) != levels.at(enable.pin) && others != levels) {
                std::map<std::string, bool> closed = last.at(enable.pin) == enable.active ? last : levels;
                closed[enable.pin] = !enable.active;
                walk.steps.push_back({closed, std::nullopt});
            }
        }
        if (walk.steps.empty() || walk.steps.back().levels != levels)
            walk.steps.push_back({levels, std::nullopt});
    };

    // Sample a point at the end of a step that holds the vector
    auto sample = [&](const std::map<std::string, bool>& levels, const StressPoint& point) {
        move(levels);
        walk.points.push_back(point);
        if (walk.steps.back().point)
            walk.steps.push_back({levels, std::nullopt});
        walk.steps.back().point = walk.points.size() - 1;
    };

    // List the data levels that capture each state
    std::vector<std::string> data;
    for (const std::string& input : inputs)
        if (input != enable.pin)
            data.push_back(input);
    std::vector<std::map<std::string, bool>> captures[2];
    for (std::map<std::string, bool> levels : stress_vectors(data)) {
        levels[enable.pin] = !enable.active;
        if (control_state(latch, levels))
            continue;
        captures[liberty::evaluate(latch.data_in, levels)].push_back(levels);
    }

    for (size_t index = 0; index < vectors.size(); ++index) {
        const std::map<std::string, bool>& vector = vectors[index];
        if (std::optional<bool> forced = forced_state(latch, vector)) {
            sample(vector, {index, forced, true});
            continue;
        }
        for (bool state : {false, true}) {
            // Pick the capture nearest the vector, the first in counting order on a tie
            const std::map<std::string, bool>* nearest = nullptr;
            size_t least = 0;
            for (const std::map<std::string, bool>& levels : captures[state]) {
                size_t distance = 0;
                for (const std::string& input : data)
                    distance += levels.at(input) != vector.at(input);
                if (!nearest || distance < least) {
                    nearest = &levels;
                    least = distance;
                }
            }

            if (nearest) {
                std::map<std::string, bool> levels = *nearest;
                move(levels);
                levels[enable.pin] = enable.active;
                move(levels);
                levels[enable.pin] = !enable.active;
                move(levels);
            } else {
                const std::optional<StateControl>& control = state ? latch.preset : latch.clear;
                std::map<std::string, bool> levels = vector;
                if (control)
                    levels[control->pin] = control->active;
                if (!control || forced_state(latch, levels) != state)
                    throw Error(cell + ": " + latch.group + " cannot reach " + latch.state + "=" + (state ? "1" : "0") +
                                " before vector " + vector_text(vector, inputs) + ": data_in \"" +
                                latch.data_in_function + "\" never gives it and no " + (state ? "preset" : "clear") +
                                " sets it");
                move(levels);
            }
            sample(vector, {index, state, false});
        }
    }
    return walk;
}

StressPlan plan_stress_map(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                           double vdd, const std::string& model_section, double temperature,
                           const std::string& deck_template, const std::string& control_template)
{
    const std::string& name = cell.name;
    if (!std::isfinite(vdd) || vdd <= 0)
        throw Error(name + ": stress map needs a positive VDD, got " + spice_number(vdd));
    if (!std::isfinite(temperature))
        throw Error(name + ": stress map temperature is not a finite number");
    if (model_section.empty())
        throw Error(name + ": stress map needs a model section of cornerMOSlv.lib");
    if (lower_case(kit_cell.name()) != lower_case(name))
        throw Error(kit_cell.where() + ": Liberty cell " + kit_cell.name() + " is not subcircuit " + name);

    // Match every port to its PININFO direction
    std::map<std::string, const PinInfo*> directions;
    for (const PinInfo& pin : pins)
        if (!directions.emplace(lower_case(pin.name), &pin).second)
            throw Error(name + ": PININFO lists pin " + pin.name + " twice");
    std::set<std::string> seen_ports;
    for (const std::string& port : cell.ports) {
        if (!seen_ports.insert(lower_case(port)).second)
            throw Error(cell.file + ":" + std::to_string(cell.line) + ": " + name + " has port " + port + " twice");
        if (!directions.count(lower_case(port)))
            throw Error(name + ": port " + port + " has no PININFO direction");
    }
    for (const PinInfo& pin : pins)
        if (!seen_ports.count(lower_case(pin.name)))
            throw Error(name + ": PININFO pin " + pin.name + " is not a port of the subcircuit in " + cell.file);
    for (const char* supply : {"vdd", "vss"})
        if (!seen_ports.count(supply))
            throw Error(name + ": subcircuit has no " + std::string(supply) + " port");

    StressPlan plan;
    plan.vdd = vdd;
    StressMap& map = plan.map;
    map.cell = name;
    std::vector<std::string> outputs;
    for (const std::string& port : cell.ports) {
        PinDirection direction = directions.at(lower_case(port))->direction;
        if (is_supply(port))
            continue;
        require_plain_name(name, "port", port);
        if (direction == PinDirection::bidirectional)
            throw Error(name + ": pin " + port + " is bidirectional and not a supply, which the stress map cannot drive");
        if (direction == PinDirection::input)
            map.inputs.push_back(port);
        else
            outputs.push_back(port);
    }
    if (map.inputs.size() > max_stress_inputs)
        throw Error(name + ": " + std::to_string(map.inputs.size()) + " inputs, more than the stress map's limit of " +
                    std::to_string(max_stress_inputs));

    // Read the stored state in the netlist's spelling
    map.flip_flop = read_stress_flip_flop(kit_cell);
    map.latch = read_stress_latch(kit_cell);
    StressStorage* storage = nullptr;
    if (map.flip_flop)
        storage = &*map.flip_flop;
    if (map.latch)
        storage = &*map.latch;
    if (storage) {
        StressStorage& stored = *storage;
        auto input = [&](const std::string& pin) {
            const std::string* found = find_net(map.inputs, pin);
            if (!found)
                throw Error(stored.where + ": " + name + " " + stored.group + " reads pin " + pin +
                            ", which is not an input of the subcircuit");
            return *found;
        };
        if (map.flip_flop) {
            map.flip_flop->clock = input(map.flip_flop->clock);
            rename_pins(map.flip_flop->next_state, input);
        } else {
            map.latch->enable.pin = input(map.latch->enable.pin);
            rename_pins(map.latch->data_in, input);
        }
        for (std::optional<StateControl>* control : {&stored.clear, &stored.preset})
            if (*control)
                (*control)->pin = input((*control)->pin);
        for (StateOutput& output : stored.outputs) {
            const std::string* port = find_net(outputs, output.pin);
            if (!port)
                throw Error(stored.where + ": " + name + " output " + output.pin + " of " + stored.group +
                            " is not an output of the subcircuit");
            output.pin = *port;
            rename_pins(output.expression, [&](const std::string& pin) {
                return pin == stored.state || pin == stored.inverted_state ? pin : input(pin);
            });
        }
    }

    // Group PMOS devices by gate net
    for (const Device& device : cell.devices) {
        if (!is_pmos(device))
            continue;
        if (device.nodes.size() < 2)
            throw Error(device.file + ":" + std::to_string(device.line) + ": PMOS " + device.name + " has no gate node");
        const std::string& gate = device.nodes[1];
        const std::string* known = find_net(map.gate_nets, gate);
        if (!known) {
            require_plain_name(name, "gate net", gate);
            map.gate_nets.push_back(gate);
            known = &map.gate_nets.back();
        }
        map.device_gate[device.name] = *known;
    }
    if (map.gate_nets.empty())
        throw Error(name + ": no PMOS device, so there is no stress map to measure");

    // Sample ports at their deck nodes and internal nets inside the instance
    for (const std::string& net : map.gate_nets) {
        const std::string* port = find_net(cell.ports, net);
        plan.probes.push_back("v(" + (port ? port_node(*port) : "xdut." + lower_case(net)) + ")");
    }
    if (storage)
        for (const StateOutput& output : storage->outputs)
            plan.probes.push_back("v(" + port_node(output.pin) + ")");

    map.vectors = stress_vectors(map.inputs);
    StressWalk walk = map.latch ? plan_stress_walk(name, map.inputs, *map.latch)
                                : plan_stress_walk(name, map.inputs, map.flip_flop);
    map.points = walk.points;
    plan.steps = walk.steps;

    // Drive each input through its level changes
    std::string sources;
    for (const std::string& input : map.inputs) {
        auto level = [&](size_t step) { return plan.steps[step].levels.at(input) ? spice_number(vdd) : "0"; };
        sources += "v_" + lower_case(input) + " " + port_node(input) + " 0 pwl(0 " + level(0);
        for (size_t step = 1; step < plan.steps.size(); ++step)
            if (level(step) != level(step - 1))
                sources += "\n+ " + time_at(step, false) + " " + level(step - 1) + " " + time_at(step, true) + " " +
                           level(step);
        sources += ")\n";
    }
    std::string ports;
    for (const std::string& port : cell.ports)
        ports += (ports.empty() ? "" : " ") + port_node(port);

    // Sample every point at the end of its step
    std::string samples;
    for (size_t step = 0; step < plan.steps.size(); ++step) {
        if (!plan.steps[step].point)
            continue;
        size_t index = *plan.steps[step].point;
        samples += "* point " + std::to_string(index) + ": " + point_text(map, map.points[index]) + "\n";
        samples += "let at = " + std::to_string(step + 1) + " * step\n";
        std::string echo = "rageta_point " + std::to_string(index);
        for (size_t probe = 0; probe < plan.probes.size(); ++probe) {
            samples += "meas tran level_" + std::to_string(probe) + " find " + plan.probes[probe] + " at=$&at\n";
            echo += " $&level_" + std::to_string(probe);
        }
        samples += "echo \"" + echo + "\"\n";
    }

    std::map<std::string, std::string> fields = {
        {"cell", name},
        {"models", model_section},
        {"temperature", spice_number(temperature)},
        {"vdd", spice_number(vdd)},
        {"input_sources", sources.empty() ? sources : sources.substr(0, sources.size() - 1)},
        {"ports", ports},
        {"steps", std::to_string(plan.steps.size())},
        {"samples", samples.substr(0, samples.size() - 1)},
    };
    plan.job.name = name + " stress map (" + model_section + ")";
    plan.job.deck = render_template("stress_deck.sp", deck_template, fields);
    plan.job.control = render_template("stress_control.sp", control_template, fields);
    plan.job.netlist = cell.text;
    plan.job.points = static_cast<int>(map.points.size());
    plan.job.values = static_cast<int>(plan.probes.size());
    return plan;
}

StressMap read_stress_map(const StressPlan& plan, const std::vector<PointValues>& points)
{
    StressMap map = plan.map;
    std::string where = plan.job.cache_file.empty() ? map.cell : plan.job.cache_file + ": " + map.cell;
    if (points.size() != map.points.size())
        throw Error(where + ": stress map has " + std::to_string(points.size()) + " of " +
                    std::to_string(map.points.size()) + " points");
    const StressStorage* storage = stored_state(map);
    std::vector<StateOutput> outputs = storage ? storage->outputs : std::vector<StateOutput>();

    double band = stress_rail_fraction * plan.vdd;
    std::string rails = spice_number(stress_rail_fraction * 100) + " % of VDD " + spice_number(plan.vdd) + " V";
    for (size_t index = 0; index < points.size(); ++index) {
        const PointValues& point = points[index];
        const StressPoint& stress_point = map.points[index];
        size_t expected = map.gate_nets.size() + outputs.size();
        if (point.point != static_cast<int>(index) || point.values.size() != expected)
            throw Error(where + ": stress map point " + std::to_string(index) + " is garbled (index " +
                        std::to_string(point.point) + ", " + std::to_string(point.values.size()) + " of " +
                        std::to_string(expected) + " levels)");

        // Read each gate net as a rail
        for (size_t net = 0; net < map.gate_nets.size(); ++net) {
            const std::string& gate = map.gate_nets[net];
            double level = point.values[net];
            bool low = std::isfinite(level) && std::fabs(level) < band;
            bool high = std::isfinite(level) && std::fabs(level - plan.vdd) < band;
            if (!low && !high)
                throw Error(where + ": gate net " + gate + " sits at " + spice_number(level) + " V at " +
                            point_text(map, stress_point) + ", not within " + rails + " of either rail");
            map.low[gate].push_back(low);
            map.levels[gate].push_back(level);
        }

        // Check that the cell holds the intended state
        for (size_t output = 0; output < outputs.size(); ++output) {
            if (!stress_point.state)
                throw Error(where + ": stress map point " + std::to_string(index) + " of a " +
                            (map.latch ? "latch" : "flip-flop") + " has no state");
            std::map<std::string, bool> values = map.vectors.at(stress_point.vector);
            values[storage->state] = *stress_point.state;
            values[storage->inverted_state] = !*stress_point.state;
            bool high = liberty::evaluate(outputs[output].expression, values);
            double level = point.values[map.gate_nets.size() + output];
            double rail = high ? plan.vdd : 0;
            if (!std::isfinite(level) || std::fabs(level - rail) >= band)
                throw Error(where + ": " + map.cell + " does not hold " + point_text(map, stress_point) + ": output " +
                            outputs[output].pin + " (" + outputs[output].function + ") sits at " +
                            spice_number(level) + " V, not within " + rails + " of " + spice_number(rail) + " V");
            map.output_levels[outputs[output].pin].push_back(level);
        }
    }
    return map;
}

StressPlan stress_map_plan(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                           double vdd, const std::string& model_section, double temperature)
{
    std::string templates = project_root() + "/bench/templates/";
    return plan_stress_map(cell, pins, kit_cell, vdd, model_section, temperature,
                           read_text(templates + "stress_deck.sp"), read_text(templates + "stress_control.sp"));
}

StressMap measure_stress_map(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                             double vdd, const std::string& model_section, double temperature, Runner& runner)
{
    StressPlan plan = stress_map_plan(cell, pins, kit_cell, vdd, model_section, temperature);
    runner.prepare(plan.job);
    std::vector<Job> jobs = {plan.job};
    runner.run(jobs);
    return read_stress_map(plan, runner.results(plan.job));
}

double group_duty(const StressMap& map, const std::string& gate_net, const std::map<std::string, double>& p1)
{
    const std::string* net = find_net(map.gate_nets, gate_net);
    if (!net)
        throw Error(map.cell + ": no PMOS gate net " + gate_net + " in the stress map");
    auto low = map.low.find(*net);
    if (low == map.low.end() || low->second.size() != map.points.size())
        throw Error(map.cell + ": stress map of gate net " + *net + " does not cover every point");

    // Check that each vector has one point, or one a state
    const StressStorage* storage = stored_state(map);
    std::vector<std::vector<const StressPoint*>> by_vector(map.vectors.size());
    for (const StressPoint& point : map.points) {
        if (point.vector >= map.vectors.size())
            throw Error(map.cell + ": stress map point of vector " + std::to_string(point.vector) + " is past its " +
                        std::to_string(map.vectors.size()) + " vectors");
        by_vector[point.vector].push_back(&point);
    }
    for (size_t index = 0; index < map.vectors.size(); ++index) {
        const std::vector<const StressPoint*>& found = by_vector[index];
        bool complete = false;
        if (!storage)
            complete = found.size() == 1 && !found[0]->state;
        else if (found.size() == 1)
            complete = found[0]->forced && found[0]->state;
        else if (found.size() == 2)
            complete = !found[0]->forced && !found[1]->forced && found[0]->state && found[1]->state &&
                       *found[0]->state != *found[1]->state;
        if (!complete)
            throw Error(map.cell + ": stress map does not cover vector " + std::to_string(index) +
                        (storage ? " once with a forced state or once in each state" : " once"));
    }

    // Look up each input's p1
    std::map<std::string, double> probabilities;
    for (const std::string& input : map.inputs) {
        const double* found = nullptr;
        for (const auto& [pin, value] : p1) {
            if (lower_case(pin) != lower_case(input))
                continue;
            if (found)
                throw Error(map.cell + ": p1 of input " + input + " is given twice");
            found = &value;
        }
        if (!found)
            throw Error(map.cell + ": no p1 for input " + input);
        if (!std::isfinite(*found) || *found < 0 || *found > 1)
            throw Error(map.cell + ": p1 of input " + input + " is " + spice_number(*found) + ", outside 0 to 1");
        probabilities[input] = *found;
    }

    // The stored state is what the last edge or open enable captured, independent of the vector
    double state_high = 0;
    if (storage) {
        const liberty::Expression& data = map.latch ? map.latch->data_in : map.flip_flop->next_state;
        const std::string& text = map.latch ? map.latch->data_in_function : map.flip_flop->next_state_function;
        std::map<std::string, double> levels;
        for (const std::string& name : liberty::variables(data)) {
            auto found = probabilities.find(name);
            if (found == probabilities.end())
                throw Error(map.cell + ": " + (map.latch ? "data_in" : "next_state") + " \"" + text + "\" reads " +
                            name + ", which is not an input");
            levels[name] = found->second;
        }
        state_high = liberty::one_probability(data, levels);
    }

    double duty = 0;
    for (size_t index = 0; index < map.points.size(); ++index) {
        if (!low->second[index])
            continue;
        const StressPoint& point = map.points[index];
        double probability = 1;
        for (const std::string& input : map.inputs) {
            auto level = map.vectors[point.vector].find(input);
            if (level == map.vectors[point.vector].end())
                throw Error(map.cell + ": stress map vector " + std::to_string(point.vector) +
                            " has no level for input " + input);
            probability *= level->second ? probabilities.at(input) : 1 - probabilities.at(input);
        }
        if (point.state && !point.forced)
            probability *= *point.state ? state_high : 1 - state_high;
        duty += probability;
    }
    return duty;
}

nlohmann::json stress_map_json(const StressMap& map)
{
    nlohmann::json json;
    json["cell"] = map.cell;
    json["inputs"] = map.inputs;
    json["gate_nets"] = map.gate_nets;
    json["vectors"] = nlohmann::json::array();
    for (const auto& vector : map.vectors) {
        nlohmann::json levels = nlohmann::json::object();
        for (const auto& [pin, level] : vector)
            levels[pin] = level ? 1 : 0;
        json["vectors"].push_back(levels);
    }

    // Name the stored state and how it is set
    json["flip_flop"] = nullptr;
    if (map.flip_flop) {
        const StressFlipFlop& ff = *map.flip_flop;
        nlohmann::json outputs = nlohmann::json::object();
        for (const StateOutput& output : ff.outputs)
            outputs[output.pin] = output.function;
        json["flip_flop"] = {
            {"group", ff.group},
            {"state", ff.state},
            {"clocked_on", ff.clock},
            {"next_state", ff.next_state_function},
            {"clear", ff.clear ? nlohmann::json(ff.clear->function) : nlohmann::json(nullptr)},
            {"preset", ff.preset ? nlohmann::json(ff.preset->function) : nlohmann::json(nullptr)},
            {"outputs", outputs},
        };
    }
    json["latch"] = nullptr;
    if (map.latch) {
        const StressLatch& latch = *map.latch;
        nlohmann::json outputs = nlohmann::json::object();
        for (const StateOutput& output : latch.outputs)
            outputs[output.pin] = output.function;
        json["latch"] = {
            {"group", latch.group},
            {"state", latch.state},
            {"enable", latch.enable.function},
            {"data_in", latch.data_in_function},
            {"clear", latch.clear ? nlohmann::json(latch.clear->function) : nlohmann::json(nullptr)},
            {"preset", latch.preset ? nlohmann::json(latch.preset->function) : nlohmann::json(nullptr)},
            {"outputs", outputs},
        };
    }

    json["points"] = nlohmann::json::array();
    for (const StressPoint& point : map.points) {
        nlohmann::json state = point.state ? nlohmann::json(*point.state ? 1 : 0) : nlohmann::json(nullptr);
        json["points"].push_back({{"vector", point.vector}, {"state", state}, {"forced", point.forced}});
    }
    json["low"] = nlohmann::json::object();
    for (const auto& [net, low] : map.low)
        json["low"][net] = low;
    json["levels_v"] = nlohmann::json::object();
    for (const auto& [net, levels] : map.levels)
        json["levels_v"][net] = levels;
    json["output_levels_v"] = nlohmann::json::object();
    for (const auto& [pin, levels] : map.output_levels)
        json["output_levels_v"][pin] = levels;
    json["device_gate"] = map.device_gate;
    return json;
}

}
