// rageta's cell and header groups
#include "liberty/cell_writer.hpp"

#include "liberty/writer.hpp"
#include "util/error.hpp"
#include "util/table.hpp"

#include <algorithm>
#include <cstdio>
#include <functional>
#include <iterator>
#include <set>

namespace rageta::liberty {

namespace {

const char* const constraint_tables[2] = {"rise_constraint", "fall_constraint"};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.6g", value);
    return text;
}

bool contains(const std::vector<std::string>& names, const std::string& name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

void remove_power(Group& group)
{
    group.remove_groups("internal_power");
    group.remove_groups("leakage_power");
    group.remove_attributes("cell_leakage_power");
    for (Node& child : group.children)
        if (Group* inner = child.group())
            remove_power(*inner);
}

// An absent timing_type means combinational
std::string timing_type(const Group& timing)
{
    return timing.attribute("timing_type") ? timing.value("timing_type") : "combinational";
}

std::string related_pin(const Group& timing)
{
    const Attribute* related = timing.attribute("related_pin");
    return related && related->values.size() == 1 ? related->values[0] : "";
}

// Name the cell, pin and timing group in front of a message
std::string timing_label(const Group& cell, const Group& pin, int index, const Group& timing)
{
    return timing.where() + ": " + cell.name() + " pin " + pin.name() + " timing group " + std::to_string(index) +
           " (" + timing_type(timing) + " from " + related_pin(timing) + ")";
}

std::vector<std::string> rows_of(const std::vector<std::vector<double>>& values)
{
    std::vector<std::string> rows;
    for (const std::vector<double>& row : values)
        rows.push_back(number_list(row));
    return rows;
}

void set_table(Group& table, const results::ArcResult& arc, const std::string& name, const std::string& label)
{
    auto values = arc.tables.find(name);
    if (values == arc.tables.end())
        throw Error(label + ": no measured " + name + " table");
    validate(Table2{arc.index_1, arc.index_2, values->second}, label + " " + name);

    // Yosys's ABC requires a table's size to match its template's, so a grid
    // that gained points refers to a template of its own size.
    std::string kit_template = table.name();
    if (kit_template.empty())
        throw Error(label + ": kit table " + name + " has no template");
    table.names = {derived_template_name(kit_template, arc.index_1.size(), arc.index_2.size())};
    table.names_quoted = {false};
    table.remove_attributes("index_1");
    table.remove_attributes("index_2");
    table.remove_attributes("values");
    table.set_complex("index_1", {number_list(arc.index_1)});
    table.set_complex("index_2", {number_list(arc.index_2)});
    table.set_complex("values", rows_of(values->second));
}

// Fill exactly the tables that the arc's timing type owns
void fill_arc(Group& timing, const results::ArcResult& arc, const std::string& label)
{
    if (arc.plan.related != related_pin(timing))
        throw Error(label + ": measured arc from " + arc.plan.related + " does not match related_pin");
    if (arc.plan.timing_type != timing_type(timing))
        throw Error(label + ": measured arc is " + arc.plan.timing_type + " but the kit group is " +
                    timing_type(timing));

    std::vector<std::string> wanted = results::arc_tables(arc.plan.timing_type);
    for (const Node& child : timing.children)
        if (const Group* table = child.group(); table && !contains(wanted, table->type))
            throw Error(label + ": kit table " + table->type + " is not measured for a " + arc.plan.timing_type +
                        " arc");
    for (const auto& [name, values] : arc.tables)
        if (!contains(wanted, name))
            throw Error(label + ": measured table " + name + " does not belong to a " + arc.plan.timing_type + " arc");
    for (const std::string& name : wanted) {
        std::vector<Group*> tables = timing.groups(name);
        if (tables.size() != 1)
            throw Error(label + ": kit group has " + std::to_string(tables.size()) + " " + name +
                        " tables, one expected");
        set_table(*tables[0], arc, name, label);
    }
}

// Constraint grids gain no points, so a measured index must be the kit
// table's as the file writes it, and the table keeps the kit's template.
void require_kit_index(const Group& table, const std::string& name, const std::vector<double>& measured,
                       const std::string& label)
{
    if (!table.attribute(name))
        throw Error(label + ": kit table has no " + name + " to check the measured grid against");
    std::string kit = number_list(table.numbers(name));
    if (number_list(measured) != kit)
        throw Error(label + ": measured " + name + " (" + number_list(measured) + ") differs from the kit's (" + kit +
                    "), and a constraint table keeps the kit's template");
}

void set_constraint(Group& table, const results::ConstraintResult& constraint, const std::string& label)
{
    std::string item = label + " " + constraint.table;

    // Check the measured shape
    bool pulse = constraint.index_2.empty();
    if (pulse) {
        if (constraint.values.size() != 1)
            throw Error(item + ": a 1-D result needs one row of values, it has " +
                        std::to_string(constraint.values.size()));
        validate(constraint.index_1, constraint.values[0], item);
    } else {
        validate(Table2{constraint.index_1, constraint.index_2, constraint.values}, item);
    }

    // Check it against the kit's grid
    if (table.name().empty())
        throw Error(item + ": kit table has no template");
    bool kit_pulse = table.attribute("index_2") == nullptr;
    if (pulse != kit_pulse)
        throw Error(item + ": measured a " + (pulse ? "1-D" : "2-D") + " table, the kit's is " +
                    (kit_pulse ? "1-D" : "2-D"));
    require_kit_index(table, "index_1", constraint.index_1, item);
    if (!pulse)
        require_kit_index(table, "index_2", constraint.index_2, item);

    table.remove_attributes("index_1");
    table.remove_attributes("index_2");
    table.remove_attributes("values");
    table.set_complex("index_1", {number_list(constraint.index_1)});
    if (!pulse)
        table.set_complex("index_2", {number_list(constraint.index_2)});
    table.set_complex("values", rows_of(constraint.values));
}

// Fill each constraint table of an input pin's timing group from its one result
void fill_constraints(Group& timing, const std::vector<const results::ConstraintResult*>& found,
                      const std::string& label)
{
    if (found.empty())
        throw Error(label + ": no measured constraint for this timing group");
    for (const results::ConstraintResult* constraint : found) {
        if (constraint->related != related_pin(timing))
            throw Error(label + ": measured " + constraint->table + " from " + constraint->related +
                        " does not match related_pin");
        if (constraint->timing_type != timing_type(timing))
            throw Error(label + ": measured " + constraint->table + " is " + constraint->timing_type +
                        " but the kit group is " + timing_type(timing));
        if (timing.groups(constraint->table).empty())
            throw Error(label + ": measured " + constraint->table + " that the kit group lacks");
    }

    std::vector<std::string> names(std::begin(constraint_tables), std::end(constraint_tables));
    std::set<std::string> filled;
    for (Node& child : timing.children) {
        Group* table = child.group();
        if (!table)
            continue;
        if (!contains(names, table->type))
            throw Error(label + ": kit table " + table->type + " is not a constraint table that rageta measures");
        if (!filled.insert(table->type).second)
            throw Error(label + ": kit group has two " + table->type + " tables");
        const results::ConstraintResult* match = nullptr;
        int count = 0;
        for (const results::ConstraintResult* constraint : found)
            if (constraint->table == table->type) {
                match = constraint;
                ++count;
            }
        if (count != 1)
            throw Error(label + ": " + (count == 0 ? "no measured " + table->type
                                                   : std::to_string(count) + " measured " + table->type +
                                                         " results, one expected"));
        set_constraint(*table, *match, label);
    }
}

Group pg_pin(const std::string& name, const std::string& type)
{
    Group pin;
    pin.type = "pg_pin";
    pin.names = {name};
    pin.names_quoted = {false};
    pin.set_simple("voltage_name", name, false);
    pin.set_simple("pg_type", type, false);
    return pin;
}

}

std::string derived_template_name(const std::string& kit_template, size_t size_1, size_t size_2)
{
    return kit_template + "_" + std::to_string(size_1) + "x" + std::to_string(size_2);
}

std::vector<Group> derived_templates(const Group& kit_library, const std::vector<Group>& cells)
{
    std::vector<Group> templates;
    std::set<std::string> done;
    std::function<void(const Group&)> visit = [&](const Group& group) {
        for (const Node& child : group.children) {
            const Group* inner = child.group();
            if (!inner)
                continue;
            // Derive only for 2-D tables, as a 1-D pulse width keeps the kit's template
            const Attribute* index_1 = inner->attribute("index_1");
            const Attribute* index_2 = inner->attribute("index_2");
            if (index_1 && index_2 && inner->attribute("values") && !inner->name().empty() &&
                !kit_library.group("lu_table_template", inner->name()) && !done.count(inner->name())) {
                std::string base = inner->name().substr(0, inner->name().rfind('_'));
                const Group* kit_template = kit_library.group("lu_table_template", base);
                if (!kit_template)
                    throw Error(inner->where() + ": template " + inner->name() + " derives from no kit template");
                Group derived = *kit_template;
                derived.names = {inner->name()};
                derived.names_quoted = {false};
                derived.set_complex("index_1", index_1->values);
                derived.set_complex("index_2", index_2->values);
                templates.push_back(derived);
                done.insert(inner->name());
            }
            visit(*inner);
        }
    };
    for (const Group& cell : cells)
        visit(cell);
    return templates;
}

// One template and a normalized_driver_waveform group for each edge
std::vector<Group> driver_waveform_groups(const DriverWaveform& rise, const DriverWaveform& fall)
{
    for (const DriverWaveform* waveform : {&rise, &fall}) {
        if (waveform->name.empty() || waveform->slews.size() < 2 || waveform->shares.size() < 2 ||
            waveform->times.size() != waveform->slews.size())
            throw Error("driver waveform '" + waveform->name + "' needs a name, two slews and a row of times each");
        for (const std::vector<double>& row : waveform->times)
            if (row.size() != waveform->shares.size())
                throw Error("driver waveform '" + waveform->name + "' has a row of the wrong length");
    }
    if (rise.slews != fall.slews || rise.shares != fall.shares)
        throw Error("the rising and falling driver waveforms must share their slews and shares");

    Group table_template;
    table_template.type = "lu_table_template";
    table_template.names = {driver_waveform_template};
    table_template.names_quoted = {false};
    table_template.set_simple("variable_1", "input_net_transition", false);
    table_template.set_simple("variable_2", "normalized_voltage", false);
    table_template.set_complex("index_1", {number_list(rise.slews)});
    table_template.set_complex("index_2", {number_list(rise.shares)});

    std::vector<Group> groups = {table_template};
    for (const DriverWaveform* waveform : {&rise, &fall}) {
        Group group;
        group.type = "normalized_driver_waveform";
        group.names = {driver_waveform_template};
        group.names_quoted = {false};
        group.set_simple("driver_waveform_name", waveform->name, true);
        group.set_complex("index_1", {number_list(waveform->slews)});
        group.set_complex("index_2", {number_list(waveform->shares)});
        std::vector<std::string> rows;
        for (const std::vector<double>& row : waveform->times)
            rows.push_back(number_list(row));
        group.set_complex("values", rows);
        groups.push_back(group);
    }
    return groups;
}

std::string number_list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

// Keep the kit's structure and replace every number that characterisation
// owns. Power and leakage are dropped until the bench measures them.
Group rageta_cell(const Group& kit_cell, const results::CellResult& result, const std::vector<results::PinInfo>& pininfo,
                  const DriverWaveform* rise, const DriverWaveform* fall)
{
    if ((rise == nullptr) != (fall == nullptr))
        throw Error(kit_cell.where() + ": a driver waveform needs both edges");
    Group cell = kit_cell;
    remove_power(cell);

    std::set<std::string> power_pins;
    for (const results::PinInfo& info : pininfo) {
        if (info.direction != results::PinDirection::bidirectional)
            continue;
        if (info.name == "VDD")
            cell.add_group(pg_pin("VDD", "primary_power"));
        else if (info.name == "VSS")
            cell.add_group(pg_pin("VSS", "primary_ground"));
        else
            throw Error(kit_cell.where() + ": supply pin " + info.name + " of " + kit_cell.name() +
                        " is neither VDD nor VSS");
        power_pins.insert(info.name);
    }
    if (!power_pins.count("VDD") || !power_pins.count("VSS"))
        throw Error(kit_cell.where() + ": the CDL gives " + kit_cell.name() + " no VDD and VSS pins");

    std::vector<bool> arc_used(result.arcs.size(), false);
    std::vector<bool> constraint_used(result.constraints.size(), false);
    for (Group* pin : cell.groups("pin")) {
        pin->set_simple("related_power_pin", "VDD", false);
        pin->set_simple("related_ground_pin", "VSS", false);
        bool input = pin->value("direction") == "input";
        bool released = !input && pin->attribute("three_state");
        if (!input && !released) {
            // An output that is never released is no load, so the kit's figure goes
            for (const char* name : {"capacitance", "rise_capacitance", "fall_capacitance",
                                     "rise_capacitance_range", "fall_capacitance_range"})
                pin->remove_attributes(name);
        }
        if (input || released) {
            auto found = result.pins.find(pin->name());
            if (found == result.pins.end())
                throw Error(pin->where() + ": no measured capacitance for pin " + pin->name() +
                            (released ? " with the driver released" : ""));
            // The bench sees only the sensitising side states, so it writes no
            // capacitance range, which would claim the others.
            const results::PinCapacitance& c = found->second;
            pin->remove_attributes("rise_capacitance_range");
            pin->remove_attributes("fall_capacitance_range");
            pin->set_simple("capacitance", number((c.rise + c.fall) / 2), false);
            pin->set_simple("rise_capacitance", number(c.rise), false);

            pin->set_simple("fall_capacitance", number(c.fall), false);

            // Name the edge that the tables were measured with
            if (rise && input) {
                pin->set_simple("driver_waveform_rise", rise->name, true);
                pin->set_simple("driver_waveform_fall", fall->name, true);
            }
        }

        // Fill each timing group from the results at its position on the pin
        int index = 0;
        for (Group* timing : pin->groups("timing")) {
            std::string label = timing_label(kit_cell, *pin, index, *timing);
            if (input) {
                std::vector<const results::ConstraintResult*> found;
                for (size_t i = 0; i < result.constraints.size(); ++i)
                    if (result.constraints[i].pin == pin->name() && result.constraints[i].timing_index == index) {
                        found.push_back(&result.constraints[i]);
                        constraint_used[i] = true;
                    }
                fill_constraints(*timing, found, label);
            } else {
                const results::ArcResult* arc = nullptr;
                for (size_t i = 0; i < result.arcs.size(); ++i)
                    if (result.arcs[i].plan.output == pin->name() && result.arcs[i].plan.timing_index == index) {
                        if (arc)
                            throw Error(label + ": two measured arcs for this timing group");
                        arc = &result.arcs[i];
                        arc_used[i] = true;
                    }
                if (!arc)
                    throw Error(label + ": no measured arc for this timing group");
                fill_arc(*timing, *arc, label);
            }
            ++index;
        }
    }

    // Refuse measurements that no kit timing group took
    for (size_t i = 0; i < result.arcs.size(); ++i)
        if (!arc_used[i]) {
            const results::ArcPlan& plan = result.arcs[i].plan;
            throw Error(kit_cell.where() + ": measured " + plan.timing_type + " arc " + plan.related + "->" +
                        plan.output + " of timing group " + std::to_string(plan.timing_index) +
                        " has no kit timing group in " + kit_cell.name());
        }
    for (size_t i = 0; i < result.constraints.size(); ++i)
        if (!constraint_used[i]) {
            const results::ConstraintResult& constraint = result.constraints[i];
            throw Error(kit_cell.where() + ": measured " + constraint.timing_type + " " + constraint.table +
                        " of pin " + constraint.pin + " from " + constraint.related + ", timing group " +
                        std::to_string(constraint.timing_index) + ", has no kit timing group on an input pin of " +
                        kit_cell.name());
        }
    return cell;
}

std::string rageta_header(const Group& kit_library, const std::string& library_name, double vdd,
                          const std::string& comment_block, const std::vector<Group>& templates)
{
    std::string text = comment_block;
    text += "library (" + library_name + ") {\n";
    Group header;
    header.type = "library";
    for (const Node& child : kit_library.children) {
        // Wire-load models are not characterised here, so none is carried over.
        if (const Group* group = child.group()) {
            if (group->type == "cell" || group->type == "wire_load" || group->type == "wire_load_selection")
                continue;
            text += write(*group, 1);
            continue;
        }
        const Attribute* attribute = child.attribute();
        if (attribute->name == "date" || attribute->name == "revision" ||
            attribute->name.rfind("default_wire_load", 0) == 0)
            continue;
        if (attribute->name == "comment") {
            text += "  comment : \"rageta " + library_name + ", characterised with ngspice on the kit's cell netlists\";\n";
            continue;
        }
        Group single;
        single.type = "library";
        single.children.push_back(child);
        std::string line = write(single, 0);
        size_t open = line.find('{');
        size_t close = line.rfind('}');
        std::string body = line.substr(open + 1, close - open - 1);
        while (!body.empty() && body.front() == '\n')
            body.erase(body.begin());
        text += body;
    }
    for (const Group& derived : templates)
        text += write(derived, 1);
    text += "  voltage_map (VDD, " + number(vdd) + ");\n";
    text += "  voltage_map (VSS, 0);\n";
    return text;
}

}
