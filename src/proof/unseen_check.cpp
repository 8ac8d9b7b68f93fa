// unseen-point check
#include "proof/unseen_check.hpp"

#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

namespace rageta::proof {

namespace {

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof(text), pattern, value);
    return text;
}

std::string point_text(const UnseenValue& value)
{
    return value.cell + " " + value.arc + " " + value.quantity + " at sweeps line " + std::to_string(value.line) +
           " (" + value.duties + ", " + format("%g", value.years) + " years, delta " +
           format("%.2f", value.delta * 1000) + " mV, " + format("%g", value.slew) + " ns, " +
           format("%g", value.load) + " pF)";
}

}

UnseenError unseen_error(const UnseenValue& value, const UnseenLimits& limits)
{
    for (double number : {value.fresh, value.aged, value.varied, value.table, value.predicted, value.predicted_increment})
        if (!std::isfinite(number))
            throw Error(point_text(value) + ": a simulated or predicted value is not finite");
    UnseenError error;
    error.error_ps = (value.predicted - value.varied) * 1000;
    error.bound_ps = std::max(limits.bound_pct / 100 * std::fabs(value.varied) * 1000, limits.bound_ps);
    error.pass = std::fabs(error.error_ps) <= error.bound_ps;
    error.increment_ps = (value.aged - value.fresh) * 1000;
    error.increment_error_ps = value.predicted_increment * 1000 - error.increment_ps;
    error.increment_bound_ps =
        std::max(limits.increment_pct / 100 * std::fabs(error.increment_ps), limits.increment_ps);
    error.increment_pass = std::fabs(error.increment_error_ps) <= error.increment_bound_ps;
    return error;
}

std::vector<ClassWorst> worst_by_class(const std::vector<UnseenValue>& values, const UnseenLimits& limits)
{
    std::vector<ClassWorst> classes;
    for (std::size_t k = 0; k < values.size(); ++k) {
        const UnseenValue& value = values[k];
        std::string kind = value.transition ? "transition" : "delay";
        UnseenError error = unseen_error(value, limits);
        double whole = std::fabs(error.error_ps) / error.bound_ps;
        double increment = std::fabs(error.increment_error_ps) / error.increment_bound_ps;
        auto found = std::find_if(classes.begin(), classes.end(), [&](const ClassWorst& entry) {
            return entry.arc_class == value.arc_class && entry.kind == kind;
        });
        if (found == classes.end()) {
            classes.push_back({value.arc_class, kind});
            found = classes.end() - 1;
        }
        if (value.gate_whole) {
            ++found->whole_count;
            if (whole > found->whole_ratio) {
                found->whole = k;
                found->whole_ratio = whole;
            }
        }
        if (value.gate_increment) {
            ++found->increment_count;
            if (increment > found->increment_ratio) {
                found->increment = k;
                found->increment_ratio = increment;
            }
        }
    }
    return classes;
}

std::vector<std::string> uncompared_arcs(const std::vector<std::string>& arcs, const std::vector<UnseenValue>& values)
{
    std::set<std::string> compared;
    for (const UnseenValue& value : values)
        compared.insert(value.cell + " " + value.arc);
    std::vector<std::string> missing;
    for (const std::string& arc : arcs)
        if (!compared.count(arc))
            missing.push_back(arc);
    return missing;
}

namespace {

std::vector<std::string> misses(const std::vector<UnseenValue>& values, const UnseenLimits& limits, bool gated)
{
    std::vector<std::string> found;
    for (const UnseenValue& value : values) {
        UnseenError error = unseen_error(value, limits);
        if (!error.pass && value.gate_whole == gated)
            found.push_back(point_text(value) + ": model " + format("%.3f", value.predicted * 1000) +
                            " ps against ngspice " + format("%.3f", value.varied * 1000) + " ps, " +
                            format("%+.3f", error.error_ps) + " ps past " + format("%.3f", error.bound_ps) + " ps");
        if (!error.increment_pass && value.gate_increment == gated)
            found.push_back(point_text(value) + ": ageing increment " +
                            format("%.3f", value.predicted_increment * 1000) + " ps against ngspice " +
                            format("%.3f", error.increment_ps) + " ps, " +
                            format("%+.3f", error.increment_error_ps) + " ps past " +
                            format("%.3f", error.increment_bound_ps) + " ps");
    }
    return found;
}

}

std::vector<std::string> unseen_problems(const std::vector<UnseenValue>& values, const UnseenLimits& limits,
                                         const std::vector<std::string>& uncompared)
{
    std::vector<std::string> problems;
    if (values.empty())
        problems.push_back("no unseen point was compared");
    for (const std::string& arc : uncompared)
        problems.push_back(arc + ": no unseen point compared");
    for (const std::string& miss : misses(values, limits, true))
        problems.push_back(miss);
    return problems;
}

std::vector<std::string> listed_misses(const std::vector<UnseenValue>& values, const UnseenLimits& limits)
{
    return misses(values, limits, false);
}

std::string unseen_report(const std::vector<UnseenValue>& values, const UnseenLimits& limits,
                          const std::vector<std::string>& uncompared, const std::string& title,
                          const std::vector<std::string>& excluded)
{
    std::string text = "# " + title + "\n\n";
    text += "Each value is an ngspice run of the kit's subcircuit with every PMOS shifted by the reference at its "
            "group's duty and the lifetime, and every transistor offset by delta, against the fresh table plus the "
            "compact model. The whole value must agree within " + format("%g", limits.bound_pct) + " % or " +
            format("%g", limits.bound_ps) + " ps, and the ageing increment (aged minus fresh at delta = 0) within " +
            format("%g", limits.increment_pct) + " % of itself or " + format("%g", limits.increment_ps) + " ps.\n\n";

    text += "## Worst per arc class\n\nOnly values of arcs in the model count here; the others are listed below.\n\n";
    text += "| class | kind | values | worst whole | error / bound | values | worst increment | error / bound |\n";
    text += "|---|---|---|---|---|---|---|---|\n";
    for (const ClassWorst& entry : worst_by_class(values, limits)) {
        auto name = [&](std::size_t k) {
            return values[k].cell + " " + values[k].arc + " " + values[k].quantity + " line " +
                   std::to_string(values[k].line);
        };
        std::string whole = "none", whole_error = "";
        if (entry.whole_count > 0) {
            UnseenError error = unseen_error(values[entry.whole], limits);
            whole = name(entry.whole);
            whole_error = format("%+.3f", error.error_ps) + " / " + format("%.3f", error.bound_ps) + " ps";
        }
        std::string increment = "none", increment_error = "";
        if (entry.increment_count > 0) {
            UnseenError error = unseen_error(values[entry.increment], limits);
            increment = name(entry.increment);
            increment_error =
                format("%+.3f", error.increment_error_ps) + " / " + format("%.3f", error.increment_bound_ps) + " ps";
        }
        text += "| " + entry.arc_class + " | " + entry.kind + " | " + std::to_string(entry.whole_count) + " | " +
                whole + " | " + whole_error + " | " + std::to_string(entry.increment_count) + " | " + increment +
                " | " + increment_error + " |\n";
    }
    text += "\n## Worst per arc class, arcs left out included\n\n";
    text += "| class | kind | values | worst whole | error / bound | worst increment | error / bound |\n";
    text += "|---|---|---|---|---|---|---|\n";
    std::vector<UnseenValue> every = values;
    for (UnseenValue& value : every)
        value.gate_whole = value.gate_increment = true;
    for (const ClassWorst& entry : worst_by_class(every, limits)) {
        UnseenError whole = unseen_error(every[entry.whole], limits);
        UnseenError increment = unseen_error(every[entry.increment], limits);
        text += "| " + entry.arc_class + " | " + entry.kind + " | " + std::to_string(entry.whole_count) + " | " +
                every[entry.whole].cell + " " + every[entry.whole].arc + " " + every[entry.whole].quantity + " line " +
                std::to_string(every[entry.whole].line) + " | " + format("%+.3f", whole.error_ps) + " / " +
                format("%.3f", whole.bound_ps) + " ps | " + every[entry.increment].cell + " " +
                every[entry.increment].arc + " " + every[entry.increment].quantity + " line " +
                std::to_string(every[entry.increment].line) + " | " + format("%+.3f", increment.increment_error_ps) +
                " / " + format("%.3f", increment.increment_bound_ps) + " ps |\n";
    }

    text += "\n## Every value\n\n";
    text += "| cell | arc | quantity | line | fresh ps | aged ps | varied ps | model ps | error ps | bound ps | "
            "increment ps | model increment ps | error ps | bound ps |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const UnseenValue& value : values) {
        UnseenError error = unseen_error(value, limits);
        text += "| " + value.cell + " | " + value.arc + " | " + value.quantity + " | " + std::to_string(value.line) +
                " | " + format("%.2f", value.fresh * 1000) + " | " + format("%.2f", value.aged * 1000) + " | " +
                format("%.2f", value.varied * 1000) + " | " + format("%.2f", value.predicted * 1000) + " | " +
                format("%+.3f", error.error_ps) + (error.pass ? "" : value.gate_whole ? " MISS" : " listed") + " | " +
                format("%.3f", error.bound_ps) + " | " + format("%.3f", error.increment_ps) + " | " +
                format("%.3f", value.predicted_increment * 1000) + " | " + format("%+.3f", error.increment_error_ps) +
                (error.increment_pass ? "" : value.gate_increment ? " MISS" : " listed") + " | " +
                format("%.3f", error.increment_bound_ps) + " |\n";
    }
    if (!uncompared.empty()) {
        text += "\n## Arcs without a compared value\n\n";
        for (const std::string& arc : uncompared)
            text += "- " + arc + "\n";
    }
    if (!excluded.empty()) {
        text += "\n## Arcs left out of the model\n\nTheir coefficients missed a limit of the fit. They are compared all "
                "the same, and their misses, marked listed, stand on the pending list.\n\n";
        for (const std::string& arc : excluded)
            text += "- " + arc + "\n";
    }
    return text;
}

}
