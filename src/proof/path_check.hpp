// timed path check
#pragma once

#include "bench/characterise.hpp"
#include "proof/figures.hpp"

#include <map>
#include <string>
#include <vector>

namespace rageta::proof {

// Bound of the specification on a whole timed path, in percent of ngspice
inline constexpr double path_bound_pct = 10.0;

// One design and output edge. Arrivals are in ps, and a figure that was
// never obtained stays no_value.
struct PathTiming {
    std::string design;
    std::string edge;
    std::string input_edge;
    double sta = no_value;
    double spice = no_value;
    double kit = no_value;
    std::vector<std::string> problems;
};

double error_ps(double sta, double spice);
double error_pct(double sta, double spice);
bool within_path_bound(double sta, double spice);
bool path_passes(const PathTiming& path);

// The path with the largest error in percent, of either sign, among the
// paths that have both figures, or null when none has.
const PathTiming* worst_path(const std::vector<PathTiming>& paths);

// OpenSTA's arrival at out for one output edge, with the edge at in that
// starts the path
struct StaArrival {
    std::string input_edge;
    double arrival = no_value;
};

// Read what tcl/path_check.tcl printed. Throws on an OpenSTA warning or
// error, on any line that the script does not print itself, on a garbled,
// missing or repeated arrival, and when the closing line is missing.
std::map<std::string, StaArrival> parse_sta_arrivals(const std::string& output, const std::string& where);

// ngspice values of a path job: delay, output level before the edge and at
// the end, first for the rising input edge and then for the falling one.
inline constexpr int path_value_count = 6;

struct SpiceDelays {
    double rise = no_value;
    double fall = no_value;
};

// Delays in ps by output edge. inverting is true when the output falls on
// the rising input edge. Throws on a value that is not finite, a delay that
// is not positive, and an output that is not at its rail before or after.
SpiceDelays spice_delays(const std::vector<double>& values, bool inverting, const bench::Header& header,
                         double settled_fraction, const std::string& where);

std::string path_line(const PathTiming& path, const std::string& corner);
// kit_columns adds OpenSTA with the kit Liberty, which a fresh corner prints
std::string path_markdown(const std::vector<PathTiming>& paths, const std::string& corner, const std::string& setup,
                          bool kit_columns);
std::string path_csv(const std::vector<PathTiming>& paths);

}
