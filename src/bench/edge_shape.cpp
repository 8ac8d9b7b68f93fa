// driver edge shape
#include "bench/edge_shape.hpp"

#include "util/error.hpp"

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

EdgeShape load_edge_shape(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw Error(path + ":" + std::to_string(failure.source().begin.line) + ": " + std::string(failure.description()));
    }
    EdgeShape shape;
    auto lower = root["slew_lower"].value<double>();
    auto upper = root["slew_upper"].value<double>();
    const toml::array* points = root["points"].as_array();
    if (!lower || !upper || !points)
        throw Error(path + ": needs slew_lower, slew_upper and points");
    shape.lower = *lower;
    shape.upper = *upper;
    for (const auto& entry : *points) {
        const toml::array* pair = entry.as_array();
        if (!pair || pair->size() != 2 || !(*pair)[0].is_number() || !(*pair)[1].is_number())
            throw Error(path + ": every point must be a pair of numbers [time, share]");
        shape.points.push_back({*(*pair)[0].value<double>(), *(*pair)[1].value<double>()});
    }
    for (const auto& [key, value] : root)
        if (key.str() != "slew_lower" && key.str() != "slew_upper" && key.str() != "points")
            throw Error(path + ": unknown key '" + std::string(key.str()) + "'");
    validate(shape, path);
    return shape;
}

std::string edge_shape_toml(const EdgeShape& shape, const std::string& header_comment)
{
    validate(shape, "edge shape");
    std::ostringstream text;
    text << header_comment << "slew_lower = " << number(shape.lower) << "\nslew_upper = " << number(shape.upper)
         << "\npoints = [\n";
    for (const auto& [time, share] : shape.points)
        text << "  [" << number(time) << ", " << number(share) << "],\n";
    text << "]\n";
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

// Average the two edges at each share, each in units of its own threshold
// time, then stretch the ends linearly to share 0 and 1.
EdgeShape shape_from_crossings(const EdgeCrossings& crossings, double lower, double upper)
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
    auto normalise = [&](const std::vector<double>& times) {
        double span = times[high] - times[low];
        if (!(span > 0))
            throw Error("edge crossings: the upper threshold is not crossed after the lower one");
        std::vector<double> result;
        for (double time : times)
            result.push_back((time - times[low]) / span);
        return result;
    };
    std::vector<double> rising = normalise(crossings.rising);
    std::vector<double> falling = normalise(crossings.falling);

    EdgeShape shape;
    shape.lower = lower;
    shape.upper = upper;
    for (size_t i = 0; i < shares.size(); ++i) {
        if (!(shares[i] > 0 && shares[i] < 1))
            throw Error("edge crossings: shares must lie strictly between 0 and 1");
        shape.points.push_back({(rising[i] + falling[i]) / 2, shares[i]});
    }
    shape.points[low].first = 0;
    shape.points[high].first = 1;

    auto extend = [](const std::pair<double, double>& a, const std::pair<double, double>& b, double share) {
        double slope = (b.second - a.second) / (b.first - a.first);
        return std::make_pair(a.first + (share - a.second) / slope, share);
    };
    const auto& points = shape.points;
    auto start = extend(points[0], points[1], 0.0);
    auto end = extend(points[points.size() - 2], points.back(), 1.0);
    shape.points.insert(shape.points.begin(), start);
    shape.points.push_back(end);
    validate(shape, "edge crossings");
    return shape;
}

}
