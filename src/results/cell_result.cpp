// characterised cell data
#include "results/cell_result.hpp"

#include "util/error.hpp"
#include "util/files.hpp"
#include "util/table.hpp"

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
        json["arcs"].push_back(item);
    }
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
            for (const char* name : table_names) {
                auto table = arc.tables.find(name);
                if (table == arc.tables.end())
                    throw Error(std::string("missing table ") + name);
                Table2 check{arc.index_1, arc.index_2, table->second};
                validate(check, result.cell + " " + arc.plan.related + "->" + arc.plan.output + " " + name);
            }
            result.arcs.push_back(arc);
        }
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
