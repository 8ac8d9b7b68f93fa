// driver edge shape
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace rageta::bench {

// Input edge as (time, share of the swing). Time is in units of the time
// between the lower and the upper slew threshold, counted from the lower
// threshold's crossing, so the shape scales to any table slew.
struct EdgeShape {
    double lower = 0;
    double upper = 0;
    std::vector<std::pair<double, double>> points;

    double extent() const;
    std::vector<double> offsets() const;
};

// The driver's rising and falling edge, each with its own shape; a falling
// edge's share is the part of the swing that it has travelled.
struct DriverEdges {
    EdgeShape rising;
    EdgeShape falling;

    const EdgeShape& edge(bool rising_edge) const { return rising_edge ? rising : falling; }
    double extent() const;
};

void validate(const EdgeShape& shape, const std::string& where);
DriverEdges load_driver_edges(const std::string& path);
std::string driver_edges_toml(const DriverEdges& edges, const std::string& header_comment);

// PWL pairs of one edge that starts at `start` seconds, for a table slew in
// seconds, as (time, volts). rising picks the direction of the swing.
std::vector<std::pair<double, double>> edge_pwl(const EdgeShape& shape, double start, double slew, double derate,
                                                double vdd, bool rising);

// Crossing times of one edge at the given shares, in seconds, as measured.
struct EdgeCrossings {
    std::vector<double> shares;
    std::vector<double> rising;
    std::vector<double> falling;
};

DriverEdges edges_from_crossings(const EdgeCrossings& crossings, double lower, double upper);

}
