// driver edge shape tests
#include "bench/edge_shape.hpp"
#include "util/error.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <string>

using namespace rageta::bench;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string source_dir = RAGETA_SOURCE_DIR;

std::string case_file(const std::string& name)
{
    return source_dir + "/tests/cases/edge/" + name;
}

// Crossing times of a straight ramp that starts at t0 and lasts full seconds
std::vector<double> ramp_crossings(const std::vector<double>& shares, double t0, double full)
{
    std::vector<double> times;
    for (double share : shares)
        times.push_back(t0 + share * full);
    return times;
}

}

TEST_CASE("the committed driver edges load with their own shapes", "[edge]")
{
    DriverEdges edges = load_driver_edges(source_dir + "/bench/edge_shape.toml");
    std::printf("edge: rising %zu points over %.4g threshold times, falling %zu over %.4g\n", edges.rising.points.size(),
                edges.rising.extent(), edges.falling.points.size(), edges.falling.extent());
    CHECK(edges.rising.points.size() == edges.falling.points.size());
    CHECK(edges.extent() == std::max(edges.rising.extent(), edges.falling.extent()));
    CHECK(&edges.edge(true) == &edges.rising);
    CHECK(&edges.edge(false) == &edges.falling);
}

TEST_CASE("a straight ramp shape places its thresholds at the table slew", "[edge]")
{
    // 100 ps between 20 and 80 % is a 166.7 ps ramp from 0 to 100 %
    EdgeShape shape = load_driver_edges(case_file("straight.toml")).rising;
    auto rising = edge_pwl(shape, 1e-9, 100e-12, 1.0, 1.2, true);
    REQUIRE(rising.size() == 5);
    CHECK(rising.front().first == Approx(1e-9));
    CHECK(rising.front().second == 0.0);
    CHECK(rising[1].first - rising.front().first == Approx(33.3333e-12));
    CHECK(rising[3].first - rising[1].first == Approx(100e-12));
    CHECK(rising.back().first - rising.front().first == Approx(166.6665e-12));
    CHECK(rising.back().second == Approx(1.2));

    auto falling = edge_pwl(shape, 1e-9, 100e-12, 1.0, 1.2, false);
    CHECK(falling.front().second == Approx(1.2));
    CHECK(falling[1].second == Approx(0.96));
    CHECK(falling[3].second == Approx(0.24));
    CHECK(falling.back().second == Approx(0.0));

    // A derate of 2 doubles the threshold time
    auto derated = edge_pwl(shape, 0, 100e-12, 2.0, 1.2, true);
    CHECK(derated[3].first - derated[1].first == Approx(200e-12));
    CHECK_THROWS_AS(edge_pwl(shape, 0, 0, 1.0, 1.2, true), rageta::Error);
}

TEST_CASE("broken edge shapes fail naming the file", "[edge]")
{
    struct Case {
        const char* file;
        const char* expected;
    };
    const Case cases[] = {
        {"time_backwards.toml", "(rising): edge shape point 2 does not rise in both time and share"},
        {"falling_backwards.toml", "(falling): edge shape point 2 does not rise in both time and share"},
        {"share_backwards.toml", "does not rise in both time and share"},
        {"no_start.toml", "must start at share 0"},
        {"no_lower.toml", "no point at share 0.2"},
        {"lower_off_zero.toml", "lower threshold at time 0"},
        {"string_point.toml", "every point of rising must be a pair of numbers"},
        {"unknown_key.toml", "unknown key 'shape'"},
        {"no_falling.toml", "needs slew_lower, slew_upper, rising and falling"},
        {"garbled.toml", "garbled.toml"},
        {"no_such_shape.toml", "no_such_shape.toml"},
    };
    for (const Case& item : cases) {
        INFO(item.file);
        CHECK_THROWS_WITH(load_driver_edges(case_file(item.file)), ContainsSubstring(item.expected));
    }
}

TEST_CASE("crossings of two straight ramps give the straight shape", "[edge]")
{
    EdgeCrossings crossings;
    crossings.shares = {0.05, 0.2, 0.5, 0.8, 0.95};
    crossings.rising = ramp_crossings(crossings.shares, 1e-9, 60e-12);
    crossings.falling = ramp_crossings(crossings.shares, 3e-9, 90e-12);
    DriverEdges edges = edges_from_crossings(crossings, 0.2, 0.8);
    REQUIRE(edges.rising.points.size() == edges.falling.points.size());
    for (size_t i = 0; i < edges.rising.points.size(); ++i) {
        CHECK(edges.rising.points[i].first == Approx(edges.falling.points[i].first));
        CHECK(edges.rising.points[i].second == edges.falling.points[i].second);
    }
    const EdgeShape& shape = edges.rising;
    REQUIRE(shape.points.size() == 7);
    CHECK(shape.points.front().first == Approx(-1.0 / 3));
    CHECK(shape.points.front().second == 0.0);
    CHECK(shape.points[3].first == Approx(0.5));
    CHECK(shape.points.back().first == Approx(4.0 / 3));
    CHECK(shape.points.back().second == 1.0);
}

TEST_CASE("unequal edges keep their own shapes, in either order", "[edge]")
{
    // A fast rise with a long tail against a plain ramp
    EdgeCrossings crossings;
    crossings.shares = {0.1, 0.2, 0.5, 0.8, 0.9};
    crossings.rising = {0.0, 1.0, 3.0, 5.0, 9.0};
    crossings.falling = ramp_crossings(crossings.shares, 0, 10);
    DriverEdges first = edges_from_crossings(crossings, 0.2, 0.8);
    std::swap(crossings.rising, crossings.falling);
    DriverEdges second = edges_from_crossings(crossings, 0.2, 0.8);
    CHECK(first.rising.points == second.falling.points);
    CHECK(first.falling.points == second.rising.points);

    // At 90 %: 8 / 4 threshold times past the 20 % crossing on the tailed edge, 0.7 / 0.6 on the ramp
    CHECK(first.rising.points[5].first == Approx(2.0));
    CHECK(first.falling.points[5].first == Approx(0.7 / 0.6));
}

TEST_CASE("crossings without a threshold, out of order or too few fail", "[edge]")
{
    EdgeCrossings crossings;
    crossings.shares = {0.1, 0.5, 0.9};
    crossings.rising = {1, 2, 3};
    crossings.falling = {1, 2, 3};
    CHECK_THROWS_WITH(edges_from_crossings(crossings, 0.2, 0.8), ContainsSubstring("no share 0.2"));

    crossings.shares = {0.1, 0.2, 0.8};
    crossings.rising = {1, 3, 2};
    crossings.falling = {1, 2, 3};
    CHECK_THROWS_WITH(edges_from_crossings(crossings, 0.2, 0.8), ContainsSubstring("rising edge does not cross the upper threshold after the lower one"));

    crossings.shares = {0.2, 0.8};
    crossings.rising = {1, 2};
    crossings.falling = {1, 2};
    CHECK_THROWS_WITH(edges_from_crossings(crossings, 0.2, 0.8), ContainsSubstring("at least three"));
}
