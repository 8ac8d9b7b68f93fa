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
    DriverEdges fresh = edges_from_crossings(crossings, header.slew_lower, header.slew_upper);
    DriverEdges committed = load_driver_edges(root + "/bench/edge_shape.toml");

    // The file keeps six digits
    for (bool rising : {true, false}) {
        const EdgeShape& measured = fresh.edge(rising);
        const EdgeShape& kept = committed.edge(rising);
        REQUIRE(measured.points.size() == kept.points.size());
        for (size_t i = 0; i < measured.points.size(); ++i) {
            std::printf("runner: %s edge point %zu  share %.3f  time %.6g (committed %.6g)\n", rising ? "rising" : "falling",
                        i, measured.points[i].second, measured.points[i].first, kept.points[i].first);
            CHECK(measured.points[i].second == kept.points[i].second);
            CHECK(std::fabs(measured.points[i].first - kept.points[i].first) <= 1e-5 * (1 + std::fabs(measured.points[i].first)));
        }
    }
}
