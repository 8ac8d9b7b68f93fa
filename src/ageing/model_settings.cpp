// model settings
#include "ageing/model_settings.hpp"

#include "util/error.hpp"
#include "util/files.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <toml++/toml.hpp>

namespace rageta::ageing {

namespace {

double number(const toml::node_view<const toml::node>& node, const std::string& key, const std::string& where)
{
    if (!node)
        throw Error(where + ": missing key " + key);
    if (!node.is_number())
        throw Error(where + ": key " + key + " must be a number");
    double value = *node.value<double>();
    if (!std::isfinite(value))
        throw Error(where + ": key " + key + " is not finite");
    return value;
}

std::vector<double> numbers(const toml::node_view<const toml::node>& node, const std::string& key,
                            const std::string& where)
{
    const toml::array* array = node.as_array();
    if (!array || array->empty())
        throw Error(where + ": key " + key + " must be a non-empty array of numbers");
    std::vector<double> values;
    for (const toml::node& entry : *array) {
        if (!entry.is_number())
            throw Error(where + ": every entry of " + key + " must be a number");
        values.push_back(*entry.value<double>());
    }
    return values;
}

bool contains(const std::vector<double>& values, double value)
{
    return std::find(values.begin(), values.end(), value) != values.end();
}

}

ModelSettings parse_model_settings(const std::string& text, const std::string& source_name)
{
    toml::table root;
    try {
        root = toml::parse(text, source_name);
    } catch (const toml::parse_error& failure) {
        throw Error(source_name + ":" + std::to_string(failure.source().begin.line) + ": " +
                    std::string(failure.description()));
    }
    const toml::table& const_root = root;
    auto model = const_root["model"];
    if (!model.as_table())
        throw Error(source_name + ": missing table [model]");

    ModelSettings settings;
    std::string where = source_name + " [model]";
    settings.variation_fraction = number(model["variation_fraction"], "variation_fraction", where);
    settings.train_duties = numbers(model["train_duties"], "train_duties", where);
    settings.train_years = numbers(model["train_years"], "train_years", where);
    settings.train_delta_sigmas = numbers(model["train_delta_sigmas"], "train_delta_sigmas", where);
    settings.shift_rms_mv = number(model["shift_rms_mv"], "shift_rms_mv", where);
    settings.shift_relative_error = number(model["shift_relative_error"], "shift_relative_error", where);
    settings.coefficient_residual_share = number(model["coefficient_residual_share"], "coefficient_residual_share", where);
    settings.coefficient_error_share = number(model["coefficient_error_share"], "coefficient_error_share", where);
    settings.unseen_bound_pct = number(model["unseen_bound_pct"], "unseen_bound_pct", where);
    settings.unseen_bound_ps = number(model["unseen_bound_ps"], "unseen_bound_ps", where);
    settings.increment_bound_pct = number(model["increment_bound_pct"], "increment_bound_pct", where);
    settings.increment_bound_ps = number(model["increment_bound_ps"], "increment_bound_ps", where);
    if (!(settings.variation_fraction > 0) || !(settings.shift_rms_mv > 0) || !(settings.shift_relative_error > 0) ||
        !(settings.coefficient_residual_share > 0) || !(settings.coefficient_error_share > 0) ||
        !(settings.unseen_bound_pct > 0) || !(settings.unseen_bound_ps > 0) || !(settings.increment_bound_pct > 0) ||
        !(settings.increment_bound_ps > 0))
        throw Error(where + ": every fraction, limit and bound must be positive");
    for (double duty : settings.train_duties)
        if (!(duty > 0 && duty <= 1))
            throw Error(where + ": training duty " + std::to_string(duty) + " is outside (0, 1]");
    for (double years : settings.train_years)
        if (!(years > 0))
            throw Error(where + ": training lifetime " + std::to_string(years) + " years is not positive");

    // Bench shift levels, each a point of the training list
    const toml::array* levels = model["levels"].as_array();
    if (!levels || levels->size() < 3)
        throw Error(where + ": levels needs three or more [duty, years] pairs");
    for (const toml::node& entry : *levels) {
        const toml::array* pair = entry.as_array();
        if (!pair || pair->size() != 2 || !(*pair)[0].is_number() || !(*pair)[1].is_number())
            throw Error(where + ": every entry of levels must be a [duty, years] pair of numbers");
        Level level{*(*pair)[0].value<double>(), *(*pair)[1].value<double>()};
        if (!contains(settings.train_duties, level.duty) || !contains(settings.train_years, level.years))
            throw Error(where + ": level [" + std::to_string(level.duty) + ", " + std::to_string(level.years) +
                        "] is not a point of the training list");
        settings.levels.push_back(level);
    }
    settings.refine_above = number(model["refine_above"], "refine_above", where);
    if (!(settings.refine_above > 0))
        throw Error(where + ": refine_above must be positive");
    auto added = model["max_added_per_axis"];
    if (!added.is_integer() || *added.value<int64_t>() < 0)
        throw Error(where + ": max_added_per_axis must be a non-negative integer");
    settings.max_added_per_axis = static_cast<int>(*added.value<int64_t>());
    auto cross = model["cross_level"];
    if (!cross.is_integer())
        throw Error(where + ": cross_level must be an integer");
    settings.cross_level = static_cast<int>(*cross.value<int64_t>());
    if (settings.cross_level < 0 || settings.cross_level >= static_cast<int>(settings.levels.size()))
        throw Error(where + ": cross_level " + std::to_string(settings.cross_level) + " names no level");

    // Transient bounds of the sensitivity runs and of the unseen points
    for (const char* name : {"transients", "unseen_transients"}) {
        const toml::table* bounds = model[name].as_table();
        if (!bounds)
            throw Error(where + ": missing table [model." + name + "]");
        auto& target = std::string(name) == "transients" ? settings.transient_bounds : settings.unseen_transient_bounds;
        for (const auto& [cell, value] : *bounds) {
            if (!value.is_integer() || *value.value<int64_t>() <= 0)
                throw Error(where + ": " + name + "." + std::string(cell.str()) + " must be a positive integer");
            target[std::string(cell.str())] = *value.value<int64_t>();
        }
    }

    // Unseen points
    const toml::array* unseen = const_root["unseen"].as_array();
    if (!unseen)
        throw Error(source_name + ": missing array of tables [[unseen]]");
    for (const toml::node& entry : *unseen) {
        const toml::table* table = entry.as_table();
        if (!table)
            throw Error(source_name + ": every [[unseen]] entry must be a table");
        UnseenPoint point;
        point.line = static_cast<int>(table->source().begin.line);
        std::string at = source_name + ":" + std::to_string(point.line);
        for (const auto& [key, value] : *table)
            if (key.str() != "cell" && key.str() != "duties" && key.str() != "years" && key.str() != "delta_sigmas" &&
                key.str() != "slew" && key.str() != "load")
                throw Error(at + ": unknown key " + std::string(key.str()) + " in [[unseen]]");
        auto cell = table->get("cell");
        if (!cell || !cell->is_string())
            throw Error(at + ": [[unseen]] needs a cell name");
        point.cell = *cell->value<std::string>();
        const toml::table* duties = table->get("duties") ? table->get("duties")->as_table() : nullptr;
        if (!duties || duties->empty())
            throw Error(at + ": [[unseen]] needs a table of duties, one for each PMOS group");
        for (const auto& [gate, value] : *duties) {
            if (!value.is_number() || !(*value.value<double>() >= 0 && *value.value<double>() <= 1))
                throw Error(at + ": duty of " + std::string(gate.str()) + " must be a number from 0 to 1");
            point.duties[std::string(gate.str())] = *value.value<double>();
        }
        toml::node_view<const toml::node> view(table);
        point.years = number(view["years"], "years", at);
        point.delta_sigmas = number(view["delta_sigmas"], "delta_sigmas", at);
        point.slew = number(view["slew"], "slew", at);
        point.load = number(view["load"], "load", at);
        if (!(point.years > 0) || contains(settings.train_years, point.years))
            throw Error(at + ": an unseen lifetime must be positive and not a training lifetime");
        if (point.delta_sigmas == 0)
            throw Error(at + ": an unseen point needs a delta other than zero");
        if (!(point.slew > 0) || !(point.load > 0))
            throw Error(at + ": slew and load must be positive");
        settings.unseen.push_back(point);
    }
    return settings;
}

ModelSettings load_model_settings(const std::string& path)
{
    if (!file_exists(path))
        throw Error(path + ": missing");
    return parse_model_settings(read_text(path), path);
}

long model_transient_bound(const ModelSettings& settings, const std::string& cell)
{
    auto found = settings.transient_bounds.find(cell);
    if (found == settings.transient_bounds.end())
        throw Error("bench/sweeps.toml: no [model.transients] bound for " + cell);
    return found->second;
}

}

namespace rageta::ageing {

long unseen_transient_bound(const ModelSettings& settings, const std::string& cell)
{
    auto found = settings.unseen_transient_bounds.find(cell);
    if (found == settings.unseen_transient_bounds.end())
        throw Error("bench/sweeps.toml: no [model.unseen_transients] bound for " + cell);
    return found->second;
}

}
