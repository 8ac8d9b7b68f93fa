// own check of the three_state_disable tables
#include "proof/three_state_check.hpp"

#include "util/error.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace rageta::proof {

namespace {

const size_t grid_row = 1;
const size_t grid_column = 2;
// The bench refines at interval centres, so the point between grid points
// is taken elsewhere in the interval
const double between_share = 1.0 / 3;

std::string picoseconds(double ns)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.3f", ns * 1e3);
    return text;
}

double ratio(const DisableEntry& entry)
{
    if (!entry.problem.empty() || !(entry.limit_ns > 0))
        return INFINITY;
    return entry.error_ns() / entry.limit_ns;
}

}

double DisableEntry::error_ns() const
{
    return std::fabs(written_ns - simulated_ns);
}

bool DisableEntry::passes() const
{
    return problem.empty() && limit_ns > 0 && error_ns() <= limit_ns;
}

double disable_limit(double simulated_ns, double bound_pct, double bound_ps)
{
    if (!std::isfinite(simulated_ns))
        throw Error("three-state check: the simulated value is not finite");
    return std::max(bound_pct / 100 * std::fabs(simulated_ns), bound_ps / 1000);
}

std::vector<CheckPoint> disable_points(const Table2& table, const std::string& where)
{
    validate(table, where);
    if (table.index_1.size() < 2 || table.index_2.size() < 2)
        throw Error(where + ": a checked table needs two points on each axis");
    size_t row = std::min(grid_row, table.index_1.size() - 2);
    size_t column = std::min(grid_column, table.index_2.size() - 2);
    const auto& slews = table.index_1;
    const auto& loads = table.index_2;
    double slew = slews[row] + (slews[row + 1] - slews[row]) * between_share;
    double load = loads[column] + (loads[column + 1] - loads[column]) * between_share;

    // The slowest enable edge into the least load is where a released
    // output's tables bend most
    size_t last = slews.size() - 1;
    double slow_slew = slews[last - 1] + (slews[last] - slews[last - 1]) * (1 - between_share);
    double light_load = loads[0] + (loads[1] - loads[0]) * between_share;
    return {{"grid", slews[row], loads[column]},
            {"between", slew, load},
            {"slow grid", slews[last], loads[0]},
            {"slow between", slow_slew, light_load}};
}

double slowest_value(const std::vector<double>& values, const std::string& where)
{
    if (values.empty())
        throw Error(where + ": no side state measured");
    double slowest = values.front();
    for (double value : values) {
        if (!std::isfinite(value))
            throw Error(where + ": a side state gave a value that is not finite");
        slowest = std::max(slowest, value);
    }
    return slowest;
}

const DisableEntry& worst_entry(const std::vector<DisableEntry>& entries)
{
    if (entries.empty())
        throw Error("three-state check: no entry to pick the worst from");
    const DisableEntry* worst = &entries.front();
    for (const DisableEntry& entry : entries)
        if (ratio(entry) > ratio(*worst))
            worst = &entry;
    return *worst;
}

std::string disable_report(const std::vector<DisableEntry>& entries, const std::string& title)
{
    std::string text = "# " + title + "\n\n";
    text += "| cell | arc | timing type | table | side state | point | slew (ps) | load (fF) | written (ps) | ngspice (ps) | "
            "error (ps) | limit (ps) | result |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    int failed = 0;
    for (const DisableEntry& entry : entries) {
        bool pass = entry.passes();
        failed += pass ? 0 : 1;
        text += "| " + entry.cell + " | " + entry.related + "->" + entry.output + " | " + entry.timing_type + " | " +
                entry.table + " | " +
                entry.state + " | " + entry.point + " | " + picoseconds(entry.slew_ns) + " | " +
                spice_number(entry.load_pf * 1e3) + " | " + picoseconds(entry.written_ns) + " | " +
                (entry.problem.empty() ? picoseconds(entry.simulated_ns) : "not measured") + " | " +
                (entry.problem.empty() ? picoseconds(entry.error_ns()) : "") + " | " +
                picoseconds(entry.limit_ns) + " | " + (pass ? "pass" : "FAIL") +
                (entry.problem.empty() ? "" : " (" + entry.problem + ")") + " |\n";
    }
    if (!entries.empty()) {
        const DisableEntry& worst = worst_entry(entries);
        text += "\nWorst entry: " + worst.cell + " " + worst.timing_type + " " + worst.table + " at the " + worst.point + " point, " +
                (worst.problem.empty() ? picoseconds(worst.error_ns()) + " ps against a limit of " +
                                             picoseconds(worst.limit_ns) + " ps"
                                       : "not measured") +
                ". " + std::to_string(failed) + " of " + std::to_string(entries.size()) + " entries fail.\n";
    }
    return text;
}

}
