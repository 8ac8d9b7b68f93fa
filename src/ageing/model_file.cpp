// model files
#include "ageing/model_file.hpp"

#include "util/error.hpp"
#include "util/files.hpp"

namespace rageta::ageing {

namespace {

nlohmann::json table_json(const Table2& table)
{
    return {{"slews", table.index_1}, {"loads", table.index_2}, {"values", table.values}};
}

Table2 table_from(const nlohmann::json& json, const std::string& where)
{
    Table2 table;
    table.index_1 = json.at("slews").get<std::vector<double>>();
    table.index_2 = json.at("loads").get<std::vector<double>>();
    table.values = json.at("values").get<std::vector<std::vector<double>>>();
    validate(table, where);
    return table;
}

}

std::string arc_name(const ArcModel& arc)
{
    std::string name = arc.related + "->" + arc.output;
    if (arc.timing_type != "combinational")
        name += " " + arc.timing_type;
    if (!arc.when.empty())
        name += " when " + arc.when;
    return name;
}

nlohmann::json to_json(const CellModel& model)
{
    nlohmann::json json;
    json["cell"] = model.cell;
    json["corner"] = model.corner;
    json["profile"] = model.profile;
    json["profile_sha256"] = model.profile_sha256;
    json["units"] = "A in V/s^n, gamma in 1/V, delta and shifts in V, S and beta in ns/V (ps/mV), times in ns, "
                    "loads in pF";
    json["exponent"] = model.exponent;
    json["vdd"] = model.vdd;
    json["tox_nm"] = model.tox_nm;
    json["lifetime_years"] = model.lifetime_years;
    json["sigma"] = model.sigma;
    for (const GroupModel& group : model.groups)
        json["groups"].push_back({{"gate", group.gate},
                                  {"devices", group.devices},
                                  {"device_vth", group.device_vth},
                                  {"vth", group.vth},
                                  {"a", group.shift.a},
                                  {"a_error", group.a_error},
                                  {"gamma", group.shift.gamma},
                                  {"gamma_error", group.gamma_error},
                                  {"rms", group.rms},
                                  {"worst", group.worst},
                                  {"points", group.points}});
    for (const ModelRun& run : model.runs)
        json["runs"].push_back({{"label", run.label}, {"shift", run.shift}, {"delta", run.delta}});
    json["added_point_runs"] = model.added_point_runs;
    json["arcs"] = nlohmann::json::array();
    for (const ArcModel& arc : model.arcs) {
        nlohmann::json entry = {{"related", arc.related},     {"output", arc.output},
                                {"timing_type", arc.timing_type}, {"when", arc.when},
                                {"timing_index", arc.timing_index}, {"slews", arc.slews},
                                {"loads", arc.loads},         {"excluded", arc.excluded},
                                {"misses", arc.misses},       {"transients", arc.transients},
                                {"added", arc.added},         {"unresolved", arc.unresolved},
                                {"variation_excluded", arc.variation_excluded},
                                {"variation_misses", arc.variation_misses},
                                {"worst_centre", arc.worst_centre}};
        for (const QuantityFit& quantity : arc.quantities) {
            nlohmann::json fit;
            fit["name"] = quantity.name;
            for (const auto& [gate, table] : quantity.model.sensitivity)
                fit["sensitivity"][gate] = table_json(table);
            for (const auto& [gate, table] : quantity.sensitivity_error)
                fit["sensitivity_error"][gate] = table_json(table);
            fit["beta"] = table_json(quantity.model.beta);
            fit["beta_error"] = table_json(quantity.beta_error);
            fit["rms"] = table_json(quantity.rms);
            fit["state"] = quantity.state;
            fit["runs"] = quantity.runs;
            fit["scalar_difference_ps"] = quantity.scalar_difference_ps;
            fit["scalar_difference_pct"] = quantity.scalar_difference_pct;
            entry["quantities"].push_back(fit);
        }
        json["arcs"].push_back(entry);
    }
    return json;
}

CellModel cell_model_from_json(const nlohmann::json& json, const std::string& where)
{
    CellModel model;
    try {
        model.cell = json.at("cell").get<std::string>();
        model.corner = json.at("corner").get<std::string>();
        model.profile = json.at("profile").get<std::string>();
        model.profile_sha256 = json.at("profile_sha256").get<std::string>();
        model.exponent = json.at("exponent").get<double>();
        model.vdd = json.at("vdd").get<double>();
        model.tox_nm = json.at("tox_nm").get<double>();
        model.lifetime_years = json.at("lifetime_years").get<double>();
        model.sigma = json.at("sigma").get<double>();
        for (const auto& entry : json.at("groups")) {
            GroupModel group;
            group.gate = entry.at("gate").get<std::string>();
            group.devices = entry.at("devices").get<std::vector<std::string>>();
            group.device_vth = entry.at("device_vth").get<std::vector<double>>();
            group.vth = entry.at("vth").get<double>();
            group.shift.a = entry.at("a").get<double>();
            group.a_error = entry.at("a_error").get<double>();
            group.shift.gamma = entry.at("gamma").get<double>();
            group.gamma_error = entry.at("gamma_error").get<double>();
            group.rms = entry.at("rms").get<double>();
            group.worst = entry.at("worst").get<double>();
            group.points = entry.at("points").get<std::size_t>();
            model.groups.push_back(group);
        }
        for (const auto& entry : json.at("runs"))
            model.runs.push_back({entry.at("label").get<std::string>(),
                                  entry.at("shift").get<std::map<std::string, double>>(),
                                  entry.at("delta").get<double>()});
        model.added_point_runs = json.at("added_point_runs").get<std::vector<std::size_t>>();
        for (const auto& entry : json.at("arcs")) {
            ArcModel arc;
            arc.related = entry.at("related").get<std::string>();
            arc.output = entry.at("output").get<std::string>();
            arc.timing_type = entry.at("timing_type").get<std::string>();
            arc.when = entry.at("when").get<std::string>();
            arc.timing_index = entry.at("timing_index").get<int>();
            arc.slews = entry.at("slews").get<std::vector<double>>();
            arc.loads = entry.at("loads").get<std::vector<double>>();
            arc.excluded = entry.at("excluded").get<bool>();
            arc.misses = entry.at("misses").get<std::vector<std::string>>();
            arc.transients = entry.at("transients").get<long>();
            arc.added = entry.at("added").get<std::vector<std::string>>();
            arc.unresolved = entry.at("unresolved").get<std::vector<std::string>>();
            arc.variation_excluded = entry.at("variation_excluded").get<bool>();
            arc.variation_misses = entry.at("variation_misses").get<std::vector<std::string>>();
            arc.worst_centre = entry.at("worst_centre").get<std::string>();
            std::string arc_where = where + ": " + arc_name(arc);
            for (const auto& fit : entry.at("quantities")) {
                QuantityFit quantity;
                quantity.name = fit.at("name").get<std::string>();
                std::string at = arc_where + " " + quantity.name;
                for (const auto& [gate, table] : fit.at("sensitivity").items())
                    quantity.model.sensitivity[gate] = table_from(table, at + " S of " + gate);
                for (const auto& [gate, table] : fit.at("sensitivity_error").items())
                    quantity.sensitivity_error[gate] = table_from(table, at + " error of S of " + gate);
                quantity.model.beta = table_from(fit.at("beta"), at + " beta");
                quantity.beta_error = table_from(fit.at("beta_error"), at + " error of beta");
                quantity.rms = table_from(fit.at("rms"), at + " rms");
                quantity.state = fit.at("state").get<std::vector<std::vector<int>>>();
                quantity.runs = fit.at("runs").get<std::vector<std::vector<std::vector<double>>>>();
                quantity.scalar_difference_ps = fit.at("scalar_difference_ps").get<double>();
                quantity.scalar_difference_pct = fit.at("scalar_difference_pct").get<double>();
                arc.quantities.push_back(quantity);
            }
            model.arcs.push_back(arc);
        }
    } catch (const nlohmann::json::exception& failure) {
        throw Error(where + ": not a model file: " + failure.what());
    }
    if (model.groups.empty())
        throw Error(where + ": a model file without PMOS groups");
    return model;
}

CellModel read_cell_model(const std::string& path)
{
    if (!file_exists(path))
        throw Error(path + ": missing; make model writes it");
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_text(path));
    } catch (const nlohmann::json::exception& failure) {
        throw Error(path + ": not JSON: " + failure.what());
    }
    return cell_model_from_json(json, path);
}

std::map<std::string, GroupShift> group_shifts(const CellModel& model)
{
    std::map<std::string, GroupShift> shifts;
    for (const GroupModel& group : model.groups)
        shifts[group.gate] = group.shift;
    return shifts;
}

}
