// characterised cell data
#include "results/cell_result.hpp"

#include "util/error.hpp"
#include "util/files.hpp"
#include "util/table.hpp"

#include <algorithm>
#include <iterator>

namespace rageta::results {

namespace {

const char* const table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

nlohmann::json centre_json(const CentrePoint& centre)
{
    return {{"quantity", centre.quantity},
            {"slew_ns", centre.slew},
            {"load_pf", centre.load},
            {"simulated_ns", centre.simulated},
            {"interpolated_ns", centre.interpolated},
            {"error_ps", centre.error_ps},
            {"error_pct", centre.error_pct},
            {"ratio_to_bound", centre.ratio}};
}

CentrePoint centre_from_json(const nlohmann::json& json)
{
    CentrePoint centre;
    centre.quantity = json.at("quantity");
    centre.slew = json.at("slew_ns");
    centre.load = json.at("load_pf");
    centre.simulated = json.at("simulated_ns");
    centre.interpolated = json.at("interpolated_ns");
    centre.error_ps = json.at("error_ps");
    centre.error_pct = json.at("error_pct");
    centre.ratio = json.at("ratio_to_bound");
    return centre;
}

nlohmann::json constraint_json(const ConstraintResult& constraint)
{
    nlohmann::json item = {{"pin", constraint.pin},
                           {"related_pin", constraint.related},
                           {"timing_type", constraint.timing_type},
                           {"timing_index", constraint.timing_index},
                           {"table", constraint.table},
                           {"index_1", constraint.index_1},
                           {"index_2", constraint.index_2},
                           {"values", constraint.values}};
    item["points"] = nlohmann::json::array();
    for (const ConstraintPoint& point : constraint.points) {
        nlohmann::json steps = nlohmann::json::array();
        for (const SearchStep& step : point.steps)
            steps.push_back({step.value, step.pass ? 1 : 0});
        nlohmann::json point_json = {{"constrained_slew_ns", point.constrained_slew},
                                     {"related_slew_ns", point.related_slew},
                                     {"value_ns", point.value},
                                     {"fail_value_ns", point.fail_value},
                                     {"reference_delay_ns", point.reference_delay},
                                     {"brackets", point.brackets},
                                     {"steps", steps}};
        if (!point.side.empty())
            point_json["side"] = point.side;
        item["points"].push_back(point_json);
    }
    return item;
}

ConstraintResult constraint_from_json(const nlohmann::json& item, const std::string& cell)
{
    ConstraintResult constraint;
    constraint.pin = item.at("pin");
    constraint.related = item.at("related_pin");
    constraint.timing_type = item.at("timing_type");
    constraint.timing_index = item.at("timing_index");
    constraint.table = item.at("table");
    constraint.index_1 = item.at("index_1").get<std::vector<double>>();
    constraint.index_2 = item.at("index_2").get<std::vector<double>>();
    constraint.values = item.at("values").get<std::vector<std::vector<double>>>();
    for (const auto& point_json : item.at("points")) {
        ConstraintPoint point;
        point.constrained_slew = point_json.at("constrained_slew_ns");
        point.related_slew = point_json.at("related_slew_ns");
        point.value = point_json.at("value_ns");
        point.fail_value = point_json.at("fail_value_ns");
        point.reference_delay = point_json.at("reference_delay_ns");
        point.brackets = point_json.at("brackets");
        if (point_json.contains("side"))
            point.side = point_json.at("side").get<std::string>();
        for (const auto& step : point_json.at("steps"))
            point.steps.push_back({step.at(0).get<double>(), step.at(1).get<int>() != 0});
        constraint.points.push_back(point);
    }
    std::string name = cell + " " + constraint.pin + " " + constraint.timing_type + " " + constraint.table;
    if (constraint.table != "rise_constraint" && constraint.table != "fall_constraint")
        throw Error(name + ": table must be rise_constraint or fall_constraint");
    if (constraint.index_2.empty()) {
        if (constraint.values.size() != 1 || constraint.values[0].size() != constraint.index_1.size() ||
            constraint.index_1.empty())
            throw Error(name + ": a pulse width needs one row of index_1's length");
    } else {
        Table2 check{constraint.index_1, constraint.index_2, constraint.values};
        validate(check, name);
    }
    size_t entries = constraint.index_1.size() * std::max<size_t>(constraint.index_2.size(), 1);
    if (constraint.points.size() != entries)
        throw Error(name + ": " + std::to_string(constraint.points.size()) + " searched points for " +
                    std::to_string(entries) + " entries");
    return constraint;
}

}

// A clear arc only ever drives its output low and a preset arc high.
std::vector<std::string> arc_tables(const std::string& timing_type)
{
    if (timing_type == "clear")
        return {"cell_fall", "fall_transition"};
    if (timing_type == "preset")
        return {"cell_rise", "rise_transition"};
    return {std::begin(table_names), std::end(table_names)};
}

nlohmann::json to_json(const CellResult& result)
{
    nlohmann::json json;
    json["cell"] = result.cell;
    json["corner"] = result.corner;
    json["transients"] = result.transients;
    for (const ArcResult& arc : result.arcs) {
        nlohmann::json item;
        item["output"] = arc.plan.output;
        item["related_pin"] = arc.plan.related;
        item["when"] = arc.plan.when;
        item["timing_type"] = arc.plan.timing_type;
        item["timing_sense"] = arc.plan.timing_sense;
        item["timing_index"] = arc.plan.timing_index;
        item["states"] = arc.plan.states;
        item["template_index_1"] = arc.plan.index_1;
        item["template_index_2"] = arc.plan.index_2;
        item["index_1"] = arc.index_1;
        item["index_2"] = arc.index_2;
        item["tables"] = arc.tables;
        item["added"] = nlohmann::json::array();
        for (const AddedPoint& added : arc.added)
            item["added"].push_back({{"axis", added.axis}, {"value", added.value}, {"reason", added.reason}});
        item["unresolved"] = arc.unresolved;
        item["worst_centre"] = centre_json(arc.worst_centre);
        item["chunks"] = arc.chunks;
        json["arcs"].push_back(item);
    }
    json["constraints"] = nlohmann::json::array();
    for (const ConstraintResult& constraint : result.constraints)
        json["constraints"].push_back(constraint_json(constraint));
    json["pins"] = nlohmann::json::object();
    for (const auto& [pin, c] : result.pins)
        json["pins"][pin] = {{"rise_capacitance", c.rise}, {"fall_capacitance", c.fall}};
    json["ageing"] = result.ageing;
    return json;
}

CellResult cell_result_from_json(const nlohmann::json& json)
{
    CellResult result;
    try {
        result.cell = json.at("cell");
        result.corner = json.at("corner");
        result.transients = json.at("transients");
        for (const auto& item : json.at("arcs")) {
            ArcResult arc;
            arc.plan.output = item.at("output");
            arc.plan.related = item.at("related_pin");
            arc.plan.when = item.at("when");
            arc.plan.timing_type = item.at("timing_type");
            arc.plan.timing_sense = item.at("timing_sense");
            arc.plan.timing_index = item.at("timing_index");
            arc.plan.states = item.at("states").get<std::vector<State>>();
            arc.plan.index_1 = item.at("template_index_1").get<std::vector<double>>();
            arc.plan.index_2 = item.at("template_index_2").get<std::vector<double>>();
            arc.index_1 = item.at("index_1").get<std::vector<double>>();
            arc.index_2 = item.at("index_2").get<std::vector<double>>();
            arc.tables = item.at("tables").get<std::map<std::string, std::vector<std::vector<double>>>>();
            for (const auto& added : item.at("added"))
                arc.added.push_back({added.at("axis"), added.at("value"), added.at("reason")});
            arc.unresolved = item.at("unresolved").get<std::vector<std::string>>();
            arc.worst_centre = centre_from_json(item.at("worst_centre"));
            if (item.contains("chunks"))
                arc.chunks = item.at("chunks").get<std::vector<std::vector<std::vector<std::pair<double, double>>>>>();
            std::vector<std::string> required = arc_tables(arc.plan.timing_type);
            for (const auto& [name, values] : arc.tables)
                if (std::find(required.begin(), required.end(), name) == required.end())
                    throw Error("table " + name + " does not belong to a " + arc.plan.timing_type + " arc");
            for (const std::string& name : required) {
                auto table = arc.tables.find(name);
                if (table == arc.tables.end())
                    throw Error("missing table " + name);
                Table2 check{arc.index_1, arc.index_2, table->second};
                validate(check, result.cell + " " + arc.plan.related + "->" + arc.plan.output + " " + name);
            }
            result.arcs.push_back(arc);
        }
        if (json.contains("constraints"))
            for (const auto& item : json.at("constraints"))
                result.constraints.push_back(constraint_from_json(item, result.cell));
        for (const auto& [pin, c] : json.at("pins").items()) {
            PinCapacitance capacitance;
            capacitance.rise = c.at("rise_capacitance");
            capacitance.fall = c.at("fall_capacitance");
            result.pins[pin] = capacitance;
        }
        if (json.contains("ageing"))
            result.ageing = json.at("ageing");
    } catch (const nlohmann::json::exception& failure) {
        throw Error("bench result: " + std::string(failure.what()));
    }
    return result;
}

CellResult read_cell_result(const std::string& path)
{
    try {
        return cell_result_from_json(nlohmann::json::parse(read_text(path)));
    } catch (const nlohmann::json::exception& failure) {
        throw Error(path + ": " + failure.what());
    } catch (const Error& failure) {
        throw Error(path + ": " + failure.what());
    }
}

}
