// ageing sensitivity bench
#include "bench/sensitivity.hpp"

#include "ageing/fit.hpp"
#include "bench/shift.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>

namespace rageta::bench {

std::vector<PmosGroup> pmos_groups(const Subckt& subckt, const StressMap& map,
                                   const std::map<std::string, double>& device_vth)
{
    std::vector<PmosGroup> groups;
    for (const Device& device : subckt.devices) {
        if (!is_pmos(device))
            continue;
        auto gate = map.device_gate.find(device.name);
        if (gate == map.device_gate.end())
            throw Error(subckt.name + ": the stress map has no gate net of " + device.name);
        auto vth = device_vth.find(device.name);
        if (vth == device_vth.end() || !std::isfinite(vth->second) || !(vth->second > 0))
            throw Error(subckt.name + ": no measured threshold of " + device.name);
        PmosGroup* group = nullptr;
        for (PmosGroup& candidate : groups)
            if (candidate.gate == gate->second)
                group = &candidate;
        if (!group) {
            groups.push_back({gate->second, {}, 0});
            group = &groups.back();
        }
        group->devices.push_back(device.name);
        group->vth += vth->second;
    }
    if (groups.empty())
        throw Error(subckt.name + ": no PMOS device, so nothing ages");
    for (PmosGroup& group : groups)
        group.vth /= static_cast<double>(group.devices.size());
    return groups;
}

std::vector<SensitivityRun> plan_sensitivity_runs(const std::vector<PmosGroup>& groups,
                                                  const std::vector<std::map<std::string, double>>& level_shifts,
                                                  const std::map<std::string, double>& cross_minus,
                                                  const std::map<std::string, double>& cross_plus, double sigma)
{
    if (!(sigma > 0))
        throw Error("sensitivity runs: sigma must be positive");
    auto shift_of = [&](const std::map<std::string, double>& shifts, const std::string& gate) {
        auto found = shifts.find(gate);
        if (found == shifts.end() || !std::isfinite(found->second) || !(found->second > 0))
            throw Error("sensitivity runs: no positive shift for group " + gate);
        return found->second;
    };
    auto label_mv = [](double volts) {
        char text[32];
        std::snprintf(text, sizeof(text), "%.3f mV", volts * 1000);
        return std::string(text);
    };

    std::vector<SensitivityRun> runs;
    SensitivityRun fresh;
    fresh.label = "fresh";
    for (const PmosGroup& group : groups)
        fresh.shift[group.gate] = 0;
    runs.push_back(fresh);

    // All groups at every level, then each group alone at the top level
    for (size_t level = 0; level < level_shifts.size(); ++level) {
        SensitivityRun all = fresh;
        for (const PmosGroup& group : groups)
            all.shift[group.gate] = shift_of(level_shifts[level], group.gate);
        all.label = "all groups at level " + std::to_string(level);
        runs.push_back(all);
    }
    if (groups.size() > 1 && !level_shifts.empty()) {
        size_t top = level_shifts.size() - 1;
        for (const PmosGroup& alone : groups) {
            SensitivityRun run = fresh;
            run.shift[alone.gate] = shift_of(level_shifts[top], alone.gate);
            run.label = alone.gate + " alone at level " + std::to_string(top) + ", " + label_mv(run.shift[alone.gate]);
            runs.push_back(run);
        }
    }

    // Variation alone, then with the cross level's shifts
    for (double sign : {-1.0, 1.0}) {
        SensitivityRun run = fresh;
        run.delta = sign * sigma;
        run.label = "delta " + label_mv(run.delta);
        runs.push_back(run);
    }
    for (double sign : {-1.0, 1.0}) {
        SensitivityRun run = fresh;
        run.delta = sign * sigma;
        for (const PmosGroup& group : groups)
            run.shift[group.gate] = shift_of(sign < 0 ? cross_minus : cross_plus, group.gate);
        run.label = "all groups at the cross level and delta " + label_mv(run.delta);
        runs.push_back(run);
    }
    return runs;
}

std::map<std::string, double> run_offsets(const Subckt& subckt, const std::vector<PmosGroup>& groups,
                                          const SensitivityRun& run)
{
    std::map<std::string, double> gate_of;
    for (const PmosGroup& group : groups)
        for (const std::string& device : group.devices)
            gate_of[device] = run.shift.at(group.gate);
    std::map<std::string, double> offsets;
    for (const Device& device : subckt.devices) {
        if (is_pmos(device)) {
            auto found = gate_of.find(device.name);
            if (found == gate_of.end())
                throw Error(subckt.name + ": PMOS " + device.name + " belongs to no group");
            offsets[device.name] = found->second + run.delta;
        } else {
            offsets[device.name] = run.delta;
        }
    }
    return offsets;
}

CustomControl offset_control(const Subckt& subckt, const std::vector<std::map<std::string, double>>& runs,
                             const std::string& templates_dir)
{
    if (runs.empty())
        throw Error(subckt.name + ": no run to simulate");
    CustomControl control;
    control.two_edge_template = read_text(templates_dir + "/sensitivity_control.sp");
    control.three_state_template = read_text(templates_dir + "/sensitivity_three_state_control.sp");

    // One list of delvto values a device, indexed by the run. Each value
    // stands in parentheses, because compose reads "0 -0.04" as a difference.
    std::string lists, alters;
    for (size_t k = 0; k < subckt.devices.size(); ++k) {
        const Device& device = subckt.devices[k];
        std::string name = "offset_" + std::to_string(k);
        std::string values;
        for (const auto& run : runs) {
            auto found = run.find(device.name);
            if (found == run.end())
                throw Error(subckt.name + ": a run gives no offset of " + device.name);
            values += " (" + format_value(found->second) + ")";
        }
        lists += "compose " + name + " values" + values + " 0\n";
        alters += "  let offset = " + name + "[run]\n  alter " + delvto_path("xdut", device) + " = $&offset\n";
    }
    control.fields["offset_lists"] = lists;
    control.fields["offset_alters"] = alters;
    control.fields["run_count"] = std::to_string(runs.size());
    return control;
}

PointFit fit_point(const std::vector<PmosGroup>& groups, const std::vector<SensitivityRun>& runs,
                   const std::vector<double>& values, const std::string& where)
{
    if (runs.size() != values.size())
        throw Error(where + ": " + std::to_string(values.size()) + " values for " + std::to_string(runs.size()) +
                    " runs");
    if (runs.empty() || runs[0].delta != 0)
        throw Error(where + ": the first run must be the fresh one");
    for (const auto& [gate, shift] : runs[0].shift)
        if (shift != 0)
            throw Error(where + ": the first run must be the fresh one");
    for (double value : values)
        if (!std::isfinite(value))
            throw Error(where + ": a run's value is not finite");

    // Solve S on the runs without delta
    std::vector<std::vector<double>> rows;
    std::vector<double> changes;
    std::vector<size_t> aged, varied;
    for (size_t r = 1; r < runs.size(); ++r) {
        if (runs[r].delta != 0) {
            varied.push_back(r);
            continue;
        }
        aged.push_back(r);
        std::vector<double> row;
        for (const PmosGroup& group : groups)
            row.push_back(runs[r].shift.at(group.gate));
        rows.push_back(row);
        changes.push_back(values[r] - values[0]);
    }
    ageing::LinearFit shift_fit = ageing::fit_linear(rows, changes, where + " S");
    PointFit fit;
    fit.sensitivity = shift_fit.coefficients;
    fit.sensitivity_error = shift_fit.errors;
    fit.residuals.assign(runs.size(), 0.0);
    for (size_t k = 0; k < aged.size(); ++k)
        fit.residuals[aged[k]] = shift_fit.residuals[k];

    // Solve beta on the rest of the runs with delta
    auto shift_part = [&](size_t r) {
        double part = 0;
        for (size_t g = 0; g < groups.size(); ++g)
            part += fit.sensitivity[g] * runs[r].shift.at(groups[g].gate);
        return part;
    };
    if (varied.empty()) {
        fit.beta = fit.beta_error = std::numeric_limits<double>::quiet_NaN();
        return fit;
    }
    rows.clear();
    changes.clear();
    for (size_t r : varied) {
        rows.push_back({runs[r].delta});
        changes.push_back(values[r] - values[0] - shift_part(r));
    }
    ageing::LinearFit delta_fit = ageing::fit_linear(rows, changes, where + " beta");
    fit.beta = delta_fit.coefficients.at(0);
    fit.beta_error = delta_fit.errors.at(0);
    for (size_t k = 0; k < varied.size(); ++k)
        fit.residuals[varied[k]] = delta_fit.residuals[k];
    return fit;
}

PointMisses point_misses(const PointFit& fit, const std::vector<PmosGroup>& groups,
                         const std::vector<SensitivityRun>& runs, const std::vector<double>& values,
                         const CoefficientLimits& limits, const std::string& where)
{
    if (fit.residuals.size() != runs.size() || values.size() != runs.size() ||
        fit.sensitivity.size() != groups.size() || fit.sensitivity_error.size() != groups.size())
        throw Error(where + ": the fit does not match its runs");
    auto bound_of = [&](size_t r) {
        if (runs[r].delta == 0)
            return std::max(limits.increment_pct / 100 * std::fabs(values[r] - values[0]) * 1000, limits.increment_ps);
        return std::max(limits.value_pct / 100 * std::fabs(values[r]) * 1000, limits.value_ps);
    };
    auto text = [](const char* pattern, double a, double b, double share) {
        char line[160];
        std::snprintf(line, sizeof(line), pattern, a, b, share);
        return std::string(line);
    };

    PointMisses misses;
    for (size_t r = 1; r < runs.size(); ++r) {
        double residual = std::fabs(fit.residuals[r]) * 1000;
        double bound = limits.residual_share * bound_of(r);
        if (residual > bound)
            (runs[r].delta == 0 ? misses.ageing : misses.variation)
                .push_back(where + ": run " + runs[r].label + " leaves a residual of " +
                           text("%.3f ps over %.3f ps (%g of its bound)", residual, bound, limits.residual_share));
    }

    // Spread of each S over its group's top shift, against the bound of the
    // run that shifts that group alone there (the top run with one group)
    size_t top = top_run(runs);
    for (size_t g = 0; g < groups.size(); ++g) {
        double shift = runs[top].shift.at(groups[g].gate);
        size_t own = groups.size() > 1 ? alone_run(runs, groups[g].gate, top) : 0;
        if (own == 0)
            own = top;
        double spread = fit.sensitivity_error[g] * shift * 1000;
        double bound = limits.error_share * bound_of(own);
        if (spread > bound)
            misses.ageing.push_back(where + ": the standard error of S of " + groups[g].gate + " at run " +
                                    runs[own].label + " spreads " +
                                    text("%.3f ps over %.3f ps (%g of its bound)", spread, bound, limits.error_share));
    }

    // Spread of beta over the largest delta, where the point has delta runs
    double sigma = 0;
    for (const SensitivityRun& run : runs)
        sigma = std::max(sigma, std::fabs(run.delta));
    if (sigma == 0)
        return misses;
    double spread = fit.beta_error * sigma * 1000;
    double bound = limits.error_share * std::max(limits.value_pct / 100 * std::fabs(values[0]) * 1000, limits.value_ps);
    if (spread > bound)
        misses.variation.push_back(where + ": the standard error of beta spreads " +
                                   text("%.3f ps over %.3f ps (%g of its bound)", spread, bound, limits.error_share));
    return misses;
}

int slowest_state(const std::vector<double>& fresh_values)
{
    int chosen = -1;
    for (size_t state = 0; state < fresh_values.size(); ++state)
        if (std::isfinite(fresh_values[state]) && (chosen < 0 || fresh_values[state] > fresh_values[chosen]))
            chosen = static_cast<int>(state);
    return chosen;
}

size_t top_run(const std::vector<SensitivityRun>& runs)
{
    size_t top = 0;
    double largest = 0;
    for (size_t r = 1; r < runs.size(); ++r) {
        if (runs[r].delta != 0)
            continue;
        double sum = 0;
        bool all = true;
        for (const auto& [gate, shift] : runs[r].shift) {
            sum += shift;
            all = all && shift > 0;
        }
        if (all && sum > largest) {
            largest = sum;
            top = r;
        }
    }
    if (top == 0)
        throw Error("sensitivity runs: no run shifts every group");
    return top;
}

size_t alone_run(const std::vector<SensitivityRun>& runs, const std::string& gate, size_t top)
{
    size_t found = 0;
    for (size_t r = 1; r < runs.size(); ++r) {
        if (runs[r].delta != 0 || runs[r].shift.at(gate) != runs.at(top).shift.at(gate))
            continue;
        bool alone = true;
        for (const auto& [other, shift] : runs[r].shift)
            alone = alone && (other == gate || shift == 0);
        if (alone)
            found = r;
    }
    return found;
}

std::vector<double> sub_grid(const std::vector<double>& index, const std::string& where)
{
    if (index.size() < 3)
        throw Error(where + ": a template index of " + std::to_string(index.size()) +
                    " points has no first, middle and last point");
    return {index.front(), index[index.size() / 2], index.back()};
}

}
