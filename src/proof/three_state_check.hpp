// own check of the three_state_disable tables
#pragma once

#include "util/table.hpp"

#include <string>
#include <vector>

namespace rageta::proof {

// One written table entry against ngspice. The limit is the larger of
// bound_pct of the ngspice value and bound_ps, as for the arcs that signoff
// simulates.
struct DisableEntry {
    std::string cell;
    std::string related;
    std::string output;
    std::string timing_type;
    std::string table;
    std::string state;
    std::string point;
    double slew_ns = 0;
    double load_pf = 0;
    double written_ns = 0;
    double simulated_ns = 0;
    double limit_ns = 0;
    std::string problem;

    double error_ns() const;
    bool passes() const;
};

double disable_limit(double simulated_ns, double bound_pct, double bound_ps);

// The points checked on a table: a grid point (second slew, third load), a
// point a third of the way into the interval that follows it on both axes,
// each clamped to the table's size, the grid point of the slowest slew and
// least load, and a point in the last slew interval (two thirds in) and the
// first load interval (a third in). A table needs two points on each axis.
struct CheckPoint {
    std::string name;
    double slew_ns = 0;
    double load_pf = 0;
};
std::vector<CheckPoint> disable_points(const Table2& table, const std::string& where);

// The slowest of the side states that give a table's edge; an empty or
// non-finite list fails
double slowest_value(const std::vector<double>& values, const std::string& where);

// The entry with the largest error over its limit; a failed measurement
// counts as the worst. Throws on an empty list.
const DisableEntry& worst_entry(const std::vector<DisableEntry>& entries);

std::string disable_report(const std::vector<DisableEntry>& entries, const std::string& title);

}
