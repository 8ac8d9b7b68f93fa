// edge shape regeneration
#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/edge_shape_run.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sweeps.hpp"
#include "liberty/reader.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>

using namespace rageta::bench;

TEST_CASE("the committed edge shape is what a fresh ngspice run of the kit inverter gives", "[runner]")
{
    if (rageta::environment("RAGETA_EXE").empty())
        ::setenv("RAGETA_EXE", RAGETA_TEST_EXE, 1);
    const std::string root = RAGETA_SOURCE_DIR;
    const std::string folder = std::string(RAGETA_TEST_WORK) + "/edge-shape";
    std::filesystem::remove_all(folder);

    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
    KitCorner corner = kit_corner(kit, root + "/bench/corners.toml", "typ");
    Header header = read_header(rageta::liberty::read_file(corner.liberty));
    Sweeps sweeps = load_sweeps(root + "/bench/sweeps.toml");
    Runner runner(kit, folder, sweeps.timeout_s);
    EdgeCrossings crossings =
        measure_edge_crossings(kit, corner.model_section, header, sweeps, root + "/bench/templates", runner);
    EdgeShape fresh = shape_from_crossings(crossings, header.slew_lower, header.slew_upper);
    EdgeShape committed = load_edge_shape(root + "/bench/edge_shape.toml");

    // The file keeps six digits
    REQUIRE(fresh.points.size() == committed.points.size());
    for (size_t i = 0; i < fresh.points.size(); ++i) {
        std::printf("runner: edge point %zu  share %.3f  time %.6g (committed %.6g)\n", i, fresh.points[i].second,
                    fresh.points[i].first, committed.points[i].first);
        CHECK(fresh.points[i].second == committed.points[i].second);
        CHECK(std::fabs(fresh.points[i].first - committed.points[i].first) <= 1e-5 * (1 + std::fabs(fresh.points[i].first)));
    }
}
