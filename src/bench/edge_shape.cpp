// driver edge shape
#include "bench/edge_shape.hpp"

#include "util/error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <toml++/toml.hpp>

namespace rageta::bench {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.6g", value);
    return text;
}

double time_at(const EdgeShape& shape, double share)
{
    for (const auto& [time, level] : shape.points)
        if (level == share)
            return time;
    throw Error("edge shape has no point at share " + number(share));
}

}

double EdgeShape::extent() const
{
    return points.back().first - points.front().first;
}

double DriverEdges::extent() const
{
    return std::max(rising.extent(), falling.extent());
}

std::vector<double> EdgeShape::offsets() const
{
    std::vector<double> result;
    for (const auto& point : points)
        result.push_back(point.first - points.front().first);
    return result;
}

void validate(const EdgeShape& shape, const std::string& where)
{
    if (!(shape.lower > 0 && shape.upper > shape.lower && shape.upper < 1))
        throw Error(where + ": slew thresholds must satisfy 0 < lower < upper < 1");
    if (shape.points.size() < 4)
        throw Error(where + ": an edge shape needs at least four points");
    for (const auto& [time, share] : shape.points)
        if (!std::isfinite(time) || !std::isfinite(share))
            throw Error(where + ": edge shape holds a value that is not a finite number");
    if (shape.points.front().second != 0 || shape.points.back().second != 1)
        throw Error(where + ": an edge shape must start at share 0 and end at share 1");
    for (size_t i = 1; i < shape.points.size(); ++i)
        if (!(shape.points[i].first > shape.points[i - 1].first) || !(shape.points[i].second > shape.points[i - 1].second))
            throw Error(where + ": edge shape point " + std::to_string(i) + " does not rise in both time and share");
    double lower_time = time_at(shape, shape.lower);
    double upper_time = time_at(shape, shape.upper);
    if (lower_time != 0 || upper_time != 1)
        throw Error(where + ": the edge shape must cross the lower threshold at time 0 and the upper one at time 1");
}

DriverEdges load_driver_edges(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw Error(path + ":" + std::to_string(failure.source().begin.line) + ": " + std::string(failure.description()));
    }
    auto lower = root["slew_lower"].value<double>();
    auto upper = root["slew_upper"].value<double>();
    const toml::array* rising = root["rising"].as_array();
    const toml::array* falling = root["falling"].as_array();
    if (!lower || !upper || !rising || !falling)
        throw Error(path + ": needs slew_lower, slew_upper, rising and falling");
    for (const auto& [key, value] : root)
        if (key.str() != "slew_lower" && key.str() != "slew_upper" && key.str() != "rising" && key.str() != "falling")
            throw Error(path + ": unknown key '" + std::string(key.str()) + "'");

    auto read = [&](const toml::array& points, const std::string& name) {
        EdgeShape shape;
        shape.lower = *lower;
        shape.upper = *upper;
        for (const auto& entry : points) {
            const toml::array* pair = entry.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].is_number() || !(*pair)[1].is_number())
                throw Error(path + ": every point of " + name + " must be a pair of numbers [time, share]");
            shape.points.push_back({*(*pair)[0].value<double>(), *(*pair)[1].value<double>()});
        }
        validate(shape, path + " (" + name + ")");
        return shape;
    };
    return DriverEdges{read(*rising, "rising"), read(*falling, "falling")};
}

std::string driver_edges_toml(const DriverEdges& edges, const std::string& header_comment)
{
    validate(edges.rising, "rising edge");
    validate(edges.falling, "falling edge");
    std::ostringstream text;
    text << header_comment << "slew_lower = " << number(edges.rising.lower)
         << "\nslew_upper = " << number(edges.rising.upper) << "\n";
    for (const auto& [name, shape] : {std::make_pair("rising", &edges.rising), std::make_pair("falling", &edges.falling)}) {
        text << name << " = [\n";
        for (const auto& [time, share] : shape->points)
            text << "  [" << number(time) << ", " << number(share) << "],\n";
        text << "]\n";
    }
    return text.str();
}

std::vector<std::pair<double, double>> edge_pwl(const EdgeShape& shape, double start, double slew, double derate,
                                                double vdd, bool rising)
{
    if (!(slew > 0) || !(derate > 0) || !(vdd > 0))
        throw Error("edge_pwl: slew, derate and supply must be positive");
    double unit = slew * derate;
    std::vector<std::pair<double, double>> pwl;
    double first = shape.points.front().first;
    for (const auto& [time, share] : shape.points)
        pwl.push_back({start + (time - first) * unit, (rising ? share : 1 - share) * vdd});
    return pwl;
}

// Put each edge in units of its own threshold time, then stretch its ends
// linearly to share 0 and 1
DriverEdges edges_from_crossings(const EdgeCrossings& crossings, double lower, double upper)
{
    const auto& shares = crossings.shares;
    if (shares.size() < 3 || crossings.rising.size() != shares.size() || crossings.falling.size() != shares.size())
        throw Error("edge crossings: need at least three shares and one time per share for each edge");
    auto position = [&](double share) -> size_t {
        for (size_t i = 0; i < shares.size(); ++i)
            if (shares[i] == share)
                return i;
        throw Error("edge crossings hold no share " + number(share));
    };
    size_t low = position(lower), high = position(upper);
    for (double share : shares)
        if (!(share > 0 && share < 1))
            throw Error("edge crossings: shares must lie strictly between 0 and 1");

    auto shape_of = [&](const std::vector<double>& times, const std::string& name) {
        double span = times[high] - times[low];
        if (!(span > 0))
            throw Error("edge crossings: the " + name + " edge does not cross the upper threshold after the lower one");
        EdgeShape shape;
        shape.lower = lower;
        shape.upper = upper;
        for (size_t i = 0; i < shares.size(); ++i)
            shape.points.push_back({(times[i] - times[low]) / span, shares[i]});
        shape.points[low].first = 0;
        shape.points[high].first = 1;

        auto extend = [](const std::pair<double, double>& a, const std::pair<double, double>& b, double share) {
            double slope = (b.second - a.second) / (b.first - a.first);
            return std::make_pair(a.first + (share - a.second) / slope, share);
        };
        auto start = extend(shape.points[0], shape.points[1], 0.0);
        auto end = extend(shape.points[shape.points.size() - 2], shape.points.back(), 1.0);
        shape.points.insert(shape.points.begin(), start);
        shape.points.push_back(end);
        validate(shape, "edge crossings (" + name + ")");
        return shape;
    };
    return DriverEdges{shape_of(crossings.rising, "rising"), shape_of(crossings.falling, "falling")};
}

}
