// timed path check
#include "proof/path_check.hpp"

#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace rageta::proof {

namespace {

const char* const progress_tag = "path_check: ";
const char* const arrival_tag = "path_arrival";
const char* const closing_line = "path_check: done";

bool is_edge(const std::string& text)
{
    return text == "rise" || text == "fall";
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::string verdict(const PathTiming& path)
{
    return path_passes(path) ? "pass" : "fail";
}

std::string csv_number(double value)
{
    return std::isfinite(value) ? format("%.6g", value) : std::string();
}

}

double error_ps(double sta, double spice)
{
    return sta - spice;
}

double error_pct(double sta, double spice)
{
    return positive(spice) ? (sta - spice) / spice * 100 : no_value;
}

bool within_path_bound(double sta, double spice)
{
    if (!positive(sta) || !positive(spice))
        return false;
    return std::fabs(sta - spice) <= path_bound_pct / 100 * spice;
}

bool path_passes(const PathTiming& path)
{
    return path.problems.empty() && within_path_bound(path.sta, path.spice);
}

const PathTiming* worst_path(const std::vector<PathTiming>& paths)
{
    const PathTiming* worst = nullptr;
    for (const PathTiming& path : paths) {
        double error = std::fabs(error_pct(path.sta, path.spice));
        if (!positive(path.sta) || !std::isfinite(error))
            continue;
        if (!worst || error > std::fabs(error_pct(worst->sta, worst->spice)))
            worst = &path;
    }
    return worst;
}

std::map<std::string, StaArrival> parse_sta_arrivals(const std::string& output, const std::string& where)
{
    std::map<std::string, StaArrival> arrivals;
    bool closed = false;
    std::istringstream lines(output);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        line = trim(line);
        std::string at = where + ":" + std::to_string(number) + ": ";
        if (line.empty())
            continue;
        std::string lowered = lower_case(line);
        if (starts_with(lowered, "warning") || starts_with(lowered, "error"))
            throw Error(at + "OpenSTA reported: " + line);
        if (closed)
            throw Error(at + "output after the closing line: " + line);
        if (line == closing_line) {
            closed = true;
            continue;
        }
        if (starts_with(line, progress_tag))
            continue;

        std::istringstream fields(line);
        std::string tag, edge, input_edge, value, extra;
        fields >> tag >> edge >> input_edge >> value;
        if (tag != arrival_tag)
            throw Error(at + "line that tcl/path_check.tcl does not print: " + line);
        if (!is_edge(edge) || !is_edge(input_edge) || value.empty() || (fields >> extra))
            throw Error(at + "garbled arrival line: " + line);
        char* end = nullptr;
        double seconds = std::strtod(value.c_str(), &end);
        if (*end != '\0' || !positive(seconds))
            throw Error(at + "arrival '" + value + "' is not a positive number of seconds");
        if (arrivals.count(edge))
            throw Error(at + "a second arrival for the " + edge + " edge at out");
        arrivals[edge] = {input_edge, seconds * 1e12};
    }
    if (!closed)
        throw Error(where + ": OpenSTA output stops before '" + closing_line + "'");
    for (const char* edge : {"rise", "fall"})
        if (!arrivals.count(edge))
            throw Error(where + ": no arrival for the " + std::string(edge) + " edge at out");
    return arrivals;
}

SpiceDelays spice_delays(const std::vector<double>& values, bool inverting, const bench::Header& header,
                         double settled_fraction, const std::string& where)
{
    if (values.size() != path_value_count)
        throw Error(where + ": expected " + std::to_string(path_value_count) + " values, found " +
                    std::to_string(values.size()));
    for (double value : values)
        if (!std::isfinite(value))
            throw Error(where + ": ngspice value " + format("%g", value) + " is not a number");

    // Check the output rails around each input edge
    double vdd = header.vdd;
    double tolerance = settled_fraction * vdd;
    const double expected[4] = {inverting ? vdd : 0, inverting ? 0 : vdd, inverting ? 0 : vdd, inverting ? vdd : 0};
    const double measured[4] = {values[1], values[2], values[4], values[5]};
    for (int k = 0; k < 4; ++k)
        if (std::fabs(measured[k] - expected[k]) > tolerance)
            throw Error(where + ": out is at " + format("%.4g", measured[k]) + " V " +
                        (k % 2 == 0 ? "before" : "at the end of") + " the " + (k < 2 ? "rising" : "falling") +
                        " input edge, not within " + format("%g", settled_fraction * 100) + " % of " +
                        format("%g", expected[k]) + " V");

    double rising_input = values[0] * 1e12;
    double falling_input = values[3] * 1e12;
    if (!positive(rising_input) || !positive(falling_input))
        throw Error(where + ": path delay " + format("%g", rising_input) + " or " + format("%g", falling_input) +
                    " ps is not positive");
    SpiceDelays delays;
    delays.rise = inverting ? falling_input : rising_input;
    delays.fall = inverting ? rising_input : falling_input;
    return delays;
}

std::string path_line(const PathTiming& path, const std::string& corner)
{
    std::string line = "path: " + corner + " " + path.design + " out " + path.edge + " (in " + path.input_edge +
                       ") | OpenSTA " + format("%.2f", path.sta) + " ps | ngspice " + format("%.2f", path.spice) +
                       " ps | error " + format("%+.2f", error_ps(path.sta, path.spice)) + " ps (" +
                       format("%+.2f", error_pct(path.sta, path.spice)) + " %) | " +
                       (path_passes(path) ? "pass" : "FAIL");
    if (std::isfinite(path.kit))
        line += " | kit Liberty " + format("%.2f", path.kit) + " ps (" +
                format("%+.2f", error_pct(path.kit, path.spice)) + " %, not gated)";
    for (const std::string& problem : path.problems)
        line += "\n  " + problem;
    return line;
}

std::string path_markdown(const std::vector<PathTiming>& paths, const std::string& corner, const std::string& setup,
                          bool kit_columns)
{
    std::string text = "# Timed path check at " + corner + "\n\n" + setup + "\n\n";
    text += "| design | edge at out | edge at in | OpenSTA | ngspice | error (ps) | error (%) | verdict |";
    text += kit_columns ? " kit Liberty | kit error (%) |\n" : "\n";
    text += kit_columns ? "|---|---|---|---|---|---|---|---|---|---|\n" : "|---|---|---|---|---|---|---|---|\n";
    for (const PathTiming& path : paths) {
        text += "| " + path.design + " | " + path.edge + " | " + path.input_edge + " | " + format("%.2f", path.sta) +
                " | " + format("%.2f", path.spice) + " | " + format("%+.2f", error_ps(path.sta, path.spice)) + " | " +
                format("%+.2f", error_pct(path.sta, path.spice)) + " | " + verdict(path) + " |";
        if (kit_columns)
            text += " " + format("%.2f", path.kit) + " | " + format("%+.2f", error_pct(path.kit, path.spice)) + " |";
        text += "\n";
    }
    if (paths.empty())
        text += kit_columns ? "| none | | | | | | | fail | | |\n" : "| none | | | | | | | fail |\n";

    text += "\n## Worst path\n\n";
    const PathTiming* worst = worst_path(paths);
    if (worst)
        text += worst->design + " with out " + worst->edge + ", " + format("%+.2f", error_pct(worst->sta, worst->spice)) +
                " % against ngspice.\n";
    else
        text += "No path has both figures.\n";

    text += "\n## Misses\n\n";
    bool missed = paths.empty();
    if (paths.empty())
        text += "- no path was timed\n";
    for (const PathTiming& path : paths) {
        if (path_passes(path))
            continue;
        missed = true;
        std::string name = path.design + " out " + path.edge;
        if (path.problems.empty())
            text += "- " + name + ": OpenSTA " + format("%.2f", path.sta) + " ps against ngspice " +
                    format("%.2f", path.spice) + " ps is " + format("%+.2f", error_pct(path.sta, path.spice)) +
                    " %, outside " + format("%g", path_bound_pct) + " %\n";
        for (const std::string& problem : path.problems)
            text += "- " + name + ": " + problem + "\n";
    }
    if (!missed)
        text += "None.\n";
    return text;
}

std::string path_csv(const std::vector<PathTiming>& paths)
{
    std::string text = "design,edge,input_edge,opensta_ps,ngspice_ps,error_ps,error_pct,verdict,kit_ps,kit_error_pct\n";
    for (const PathTiming& path : paths)
        text += path.design + "," + path.edge + "," + path.input_edge + "," + csv_number(path.sta) + "," +
                csv_number(path.spice) + "," + csv_number(error_ps(path.sta, path.spice)) + "," +
                csv_number(error_pct(path.sta, path.spice)) + "," + verdict(path) + "," + csv_number(path.kit) + "," +
                csv_number(error_pct(path.kit, path.spice)) + "\n";
    return text;
}

}
