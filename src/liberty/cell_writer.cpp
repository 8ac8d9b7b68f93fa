// rageta's cell and header groups
#include "liberty/cell_writer.hpp"

#include "liberty/writer.hpp"
#include "util/error.hpp"

#include <cstdio>
#include <functional>
#include <set>

namespace rageta::liberty {

namespace {

const char* table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.6g", value);
    return text;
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

void set_table(Group& table, const results::ArcResult& arc, const std::string& name)
{
    auto values = arc.tables.find(name);
    if (values == arc.tables.end())
        throw Error(table.where() + ": no measured " + name + " table");

    // Yosys's ABC requires a table's size to match its template's, so a grid
    // that gained points refers to a template of its own size.
    std::string kit_template = table.name();
    if (kit_template.empty())
        throw Error(table.where() + ": kit table has no template");
    table.names = {derived_template_name(kit_template, arc.index_1.size(), arc.index_2.size())};
    table.names_quoted = {false};
    table.remove_attributes("index_1");
    table.remove_attributes("index_2");
    table.remove_attributes("values");
    table.set_complex("index_1", {number_list(arc.index_1)});
    table.set_complex("index_2", {number_list(arc.index_2)});
    std::vector<std::string> rows;
    for (const std::vector<double>& row : values->second)
        rows.push_back(number_list(row));
    table.set_complex("values", rows);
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

    for (Group* pin : cell.groups("pin")) {
        pin->set_simple("related_power_pin", "VDD", false);
        pin->set_simple("related_ground_pin", "VSS", false);
        std::string direction = pin->value("direction");
        if (direction == "input") {
            auto found = result.pins.find(pin->name());
            if (found == result.pins.end())
                throw Error(pin->where() + ": no measured capacitance for pin " + pin->name());
            // The bench sees only the sensitising side states, so it writes no
            // capacitance range, which would claim the others.
            const results::PinCapacitance& c = found->second;
            pin->remove_attributes("rise_capacitance_range");
            pin->remove_attributes("fall_capacitance_range");
            pin->set_simple("capacitance", number((c.rise + c.fall) / 2), false);
            pin->set_simple("rise_capacitance", number(c.rise), false);

            pin->set_simple("fall_capacitance", number(c.fall), false);

            // Name the edge that the tables were measured with
            if (rise) {
                pin->set_simple("driver_waveform_rise", rise->name, true);
                pin->set_simple("driver_waveform_fall", fall->name, true);
            }
            continue;
        }

        int index = 0;
        for (Group* timing : pin->groups("timing")) {
            const results::ArcResult* arc = nullptr;
            for (const results::ArcResult& candidate : result.arcs)
                if (candidate.plan.output == pin->name() && candidate.plan.timing_index == index)
                    arc = &candidate;
            ++index;
            if (!arc)
                throw Error(timing->where() + ": no measured arc for this timing group of " + kit_cell.name());
            if (arc->plan.related != timing->value("related_pin"))
                throw Error(timing->where() + ": measured arc " + arc->plan.related + " does not match related_pin");
            for (const char* name : table_names) {
                std::vector<Group*> tables = timing->groups(name);
                if (tables.size() != 1)
                    throw Error(timing->where() + ": expected one " + name + " table");
                set_table(*tables[0], *arc, name);
            }
        }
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
