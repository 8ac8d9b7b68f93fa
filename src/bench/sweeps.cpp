// bench sweeps and limits
#include "bench/sweeps.hpp"

#include "util/error.hpp"
#include "util/sha256.hpp"

#include <cstdio>

#include <toml++/toml.hpp>

namespace rageta::bench {

namespace {

double number(const toml::table& root, const std::string& path, const std::string& file)
{
    auto node = root.at_path(path);
    if (!node)
        throw Error(file + ": missing key " + path);
    auto value = node.value<double>();
    if (!value || !node.is_number())
        throw Error(file + ": key " + path + " must be a number");
    return *value;
}

int count(const toml::table& root, const std::string& path, const std::string& file)
{
    auto node = root.at_path(path);
    if (!node)
        throw Error(file + ": missing key " + path);
    if (!node.is_integer())
        throw Error(file + ": key " + path + " must be an integer");
    return static_cast<int>(*node.value<int64_t>());
}

}

Sweeps load_sweeps(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw Error(path + ":" + std::to_string(failure.source().begin.line) + ": " + std::string(failure.description()));
    }

    Sweeps sweeps;
    sweeps.bound_pct = number(root, "grid.bound_pct", path);
    sweeps.bound_ps = number(root, "grid.bound_ps", path);
    sweeps.refine_above = number(root, "grid.refine_above", path);
    sweeps.max_added_per_axis = count(root, "grid.max_added_per_axis", path);
    sweeps.capacitance_slew_index = count(root, "capacitance.slew_index", path);
    sweeps.capacitance_load_index = count(root, "capacitance.load_index", path);
    sweeps.itl1 = count(root, "run.itl1", path);
    sweeps.itl4 = count(root, "run.itl4", path);
    sweeps.start_ns = number(root, "run.start_ns", path);
    sweeps.settle_ns = number(root, "run.settle_ns", path);
    sweeps.settle_ohms = number(root, "run.settle_ohms", path);
    sweeps.tstep_ps = number(root, "run.tstep_ps", path);
    sweeps.tstep_per_ramp = number(root, "run.tstep_per_ramp", path);
    sweeps.settled_fraction = number(root, "run.settled_fraction", path);
    sweeps.timeout_s = count(root, "run.timeout_s", path);
    sweeps.points_per_job = count(root, "run.points_per_job", path);
    sweeps.sequence_tmax_ps = number(root, "run.sequence_tmax_ps", path);
    sweeps.sequence_tmax_per_window = number(root, "run.sequence_tmax_per_window", path);
    sweeps.chgtol = number(root, "run.chgtol", path);
    sweeps.trtol = number(root, "run.trtol", path);
    if (!(sweeps.sequence_tmax_ps > 0) || !(sweeps.sequence_tmax_per_window > 0) || !(sweeps.chgtol > 0) ||
        !(sweeps.trtol > 0))
        throw Error(path + ": sequence_tmax_ps, sequence_tmax_per_window, chgtol and trtol must be positive");
    sweeps.constraint_load_index = count(root, "constraints.load_index", path);
    sweeps.constraint_half_ps = number(root, "constraints.half_ps", path);
    sweeps.constraint_doublings = count(root, "constraints.doublings", path);
    sweeps.constraint_bisections = count(root, "constraints.bisections", path);
    sweeps.constraint_pushout = number(root, "constraints.pushout", path);
    sweeps.constraint_rail_fraction = number(root, "constraints.rail_fraction", path);
    sweeps.screen_within = number(root, "states.screen_within", path);
    if (sweeps.constraint_half_ps <= 0 || sweeps.constraint_doublings < 0 || sweeps.constraint_bisections < 1 ||
        sweeps.constraint_pushout <= 0 || sweeps.constraint_rail_fraction <= 0 ||
        sweeps.constraint_rail_fraction >= 0.5 || sweeps.constraint_load_index < 0 || sweeps.screen_within < 0)
        throw Error(path + ": a [constraints] or [states] value is out of range");

    sweeps.pull_ohms = number(root, "three_state.pull_ohms", path);
    sweeps.disable_change = number(root, "three_state.disable_change", path);
    sweeps.pull_time_constants = number(root, "three_state.pull_time_constants", path);
    sweeps.three_state_added_per_axis = count(root, "three_state.max_added_per_axis", path);
    if (!(sweeps.pull_ohms > 0) || !(sweeps.disable_change > 0) || !(sweeps.disable_change < 0.5) ||
        !(sweeps.pull_time_constants >= 0) || sweeps.three_state_added_per_axis < 0)
        throw Error(path + ": a [three_state] value is out of range");

    const toml::table* bounds = root["transients"].as_table();
    if (!bounds)
        throw Error(path + ": missing table [transients]");
    for (const auto& [cell, value] : *bounds) {
        if (!value.is_integer() || *value.value<int64_t>() <= 0)
            throw Error(path + ": transients." + std::string(cell.str()) + " must be a positive integer");
        sweeps.transient_bounds[std::string(cell.str())] = *value.value<int64_t>();
    }

    if (sweeps.bound_pct <= 0 || sweeps.bound_ps <= 0)
        throw Error(path + ": grid.bound_pct and grid.bound_ps must be positive");
    if (sweeps.refine_above <= 0 || sweeps.refine_above > 1)
        throw Error(path + ": grid.refine_above must lie in (0, 1]");
    if (sweeps.capacitance_slew_index < 0 || sweeps.capacitance_load_index < 0)
        throw Error(path + ": capacitance.slew_index and capacitance.load_index must not be negative");
    if (sweeps.max_added_per_axis < 0)
        throw Error(path + ": grid.max_added_per_axis must not be negative");
    if (sweeps.itl1 <= 0 || sweeps.itl4 <= 0 || sweeps.timeout_s <= 0 || sweeps.points_per_job <= 0)
        throw Error(path + ": run limits must be positive");
    return sweeps;
}

long transient_bound(const Sweeps& sweeps, const std::string& cell)
{
    auto found = sweeps.transient_bounds.find(cell);
    if (found == sweeps.transient_bounds.end())
        throw Error("bench/sweeps.toml: no transient bound for " + cell);
    return found->second;
}

// A field added to Sweeps must be added here too, or a change to it would
// not show in the samples' manifest.
std::string sweeps_digest(const Sweeps& s)
{
    std::string text;
    auto add = [&](const char* name, double value) {
        char line[96];
        std::snprintf(line, sizeof(line), "%s=%.17g\n", name, value);
        text += line;
    };
    add("bound_pct", s.bound_pct);
    add("bound_ps", s.bound_ps);
    add("refine_above", s.refine_above);
    add("max_added_per_axis", s.max_added_per_axis);
    add("capacitance_slew_index", s.capacitance_slew_index);
    add("capacitance_load_index", s.capacitance_load_index);
    add("itl1", s.itl1);
    add("itl4", s.itl4);
    add("start_ns", s.start_ns);
    add("settle_ns", s.settle_ns);
    add("settle_ohms", s.settle_ohms);
    add("tstep_ps", s.tstep_ps);
    add("tstep_per_ramp", s.tstep_per_ramp);
    add("settled_fraction", s.settled_fraction);
    add("pull_ohms", s.pull_ohms);
    add("disable_change", s.disable_change);
    add("pull_time_constants", s.pull_time_constants);
    add("three_state_added_per_axis", s.three_state_added_per_axis);
    add("points_per_job", s.points_per_job);
    add("sequence_tmax_ps", s.sequence_tmax_ps);
    add("sequence_tmax_per_window", s.sequence_tmax_per_window);
    add("chgtol", s.chgtol);
    add("trtol", s.trtol);
    add("constraint_load_index", s.constraint_load_index);
    add("constraint_half_ps", s.constraint_half_ps);
    add("constraint_doublings", s.constraint_doublings);
    add("constraint_bisections", s.constraint_bisections);
    add("constraint_pushout", s.constraint_pushout);
    add("constraint_rail_fraction", s.constraint_rail_fraction);
    add("screen_within", s.screen_within);
    return sha256_hex(text);
}

}
