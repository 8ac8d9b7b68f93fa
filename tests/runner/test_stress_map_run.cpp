// stress maps measured in ngspice
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "liberty/reader.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::WithinAbs;

namespace {

// Measure one kit cell in a run folder of its own, one ngspice at a time
StressMap measure_kit_cell(const std::string& cell, const std::string& folder)
{
    const std::string root = RAGETA_SOURCE_DIR;
    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
    KitCorner corner = kit_corner(kit, root + "/bench/corners.toml", "typ");
    rageta::liberty::Group library = rageta::liberty::read_file(corner.liberty);
    const rageta::liberty::Group* kit_cell = library.group("cell", cell);
    REQUIRE(kit_cell != nullptr);

    StressPlan plan = plan_stress_map(read_subckt(kit.spice, cell), read_pininfo(kit.cdl, cell), *kit_cell, 1.2,
                                      corner.model_section, 25,
                                      rageta::read_text(root + "/bench/templates/stress_deck.sp"),
                                      rageta::read_text(root + "/bench/templates/stress_control.sp"));
    Runner runner(kit, folder, 600);
    runner.prepare(plan.job);
    runner.write_run_folder(plan.job);
    std::printf("runner: %s stress map, %d points in %zu steps, run folder %s\n", cell.c_str(), plan.job.points,
                plan.steps.size(), plan.job.run_dir.c_str());
    std::fflush(stdout);

    const auto started = std::chrono::steady_clock::now();
    REQUIRE(run_job(plan.job.run_dir) == 0);
    std::printf("runner: %s transient took %.1f s\n", cell.c_str(),
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
    return read_stress_map(plan, runner.results(plan.job));
}

std::string fresh_folder(const std::string& name)
{
    const std::string folder = std::string(RAGETA_TEST_WORK) + "/" + name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}

TEST_CASE("stress maps of the kit inverter, NAND2, NOR2 and buffer follow their inputs", "[runner]")
{
    const std::string folder = fresh_folder("stress-combinational");

    // Expected low columns, vectors counted with the first input as MSB
    std::map<std::string, std::map<std::string, std::vector<bool>>> expected = {
        {"sg13g2_inv_1", {{"A", {true, false}}}},
        {"sg13g2_nand2_1", {{"A", {true, true, false, false}}, {"B", {true, false, true, false}}}},
        {"sg13g2_nor2_1", {{"A", {true, true, false, false}}, {"B", {true, false, true, false}}}},
        {"sg13g2_buf_1", {{"A", {true, false}}, {"net1", {false, true}}}},
    };
    for (const auto& [cell, columns] : expected) {
        StressMap map = measure_kit_cell(cell, folder);
        std::printf("runner: %s\n", stress_map_json(map).dump().c_str());
        CHECK(map.low == columns);
        CHECK(map.points.size() == map.vectors.size());
    }
}

// The bench's own path: one job through GNU Parallel and the rageta executable
TEST_CASE("stress map of the kit flip-flop with reset walks every vector and stored state", "[runner]")
{
    if (rageta::environment("RAGETA_EXE").empty())
        ::setenv("RAGETA_EXE", RAGETA_TEST_EXE, 1);
    const std::string cell = "sg13g2_dfrbp_1";
    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
    KitCorner corner = kit_corner(kit, std::string(RAGETA_SOURCE_DIR) + "/bench/corners.toml", "typ");
    rageta::liberty::Group library = rageta::liberty::read_file(corner.liberty);
    Runner runner(kit, fresh_folder("stress-dfrbp"), 600);

    const auto started = std::chrono::steady_clock::now();
    StressMap map = measure_stress_map(read_subckt(kit.spice, cell), read_pininfo(kit.cdl, cell),
                                       *library.group("cell", cell), 1.2, corner.model_section, 25, runner);
    std::printf("runner: %s stress map took %.1f s\n%s\n", cell.c_str(),
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count(),
                stress_map_json(map).dump().c_str());
    CHECK(runner.started() == 1);

    // Four vectors hold RESET_B low and force IQ=0; the other four take both states
    REQUIRE(map.inputs == std::vector<std::string>{"CLK", "D", "RESET_B"});
    REQUIRE(map.points.size() == 12);
    REQUIRE(map.output_levels.at("Q").size() == 12);
    REQUIRE(map.output_levels.at("Q_N").size() == 12);

    // Print every group's duty at three p1 of D
    std::map<double, std::map<std::string, double>> duties;
    for (double data : {0.5, 0.1, 0.9}) {
        std::map<std::string, double> p1 = {{"CLK", 0.5}, {"D", data}, {"RESET_B", 0.5}};
        for (const std::string& net : map.gate_nets) {
            duties[data][net] = group_duty(map, net, p1);
            std::printf("runner: sg13g2_dfrbp_1 gate net %-8s duty %.4f at p1(D) = %.1f\n", net.c_str(),
                        duties[data][net], data);
        }
    }

    // Check that the clock nets ignore D
    for (const char* net : {"CLK", "clkneg", "clkpos"})
        for (double data : {0.5, 0.1, 0.9}) {
            INFO(net << " at p1(D) = " << data);
            CHECK_THAT(duties[data].at(net), WithinAbs(0.5, 1e-12));
        }

    // Check that the output stage follows the stored state: net1 is low while IQ=1
    for (double data : {0.5, 0.1, 0.9}) {
        INFO("net1 at p1(D) = " << data);
        CHECK_THAT(duties[data].at("net1"), WithinAbs(0.5 * data, 1e-12));
    }
    CHECK(duties[0.9].at("net1") > duties[0.1].at("net1"));
}

TEST_CASE("the kit flip-flops with Q only and with reset and set hold each walked state", "[runner]")
{
    const std::string folder = fresh_folder("stress-flip-flops");
    for (const char* cell : {"sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1"}) {
        StressMap map = measure_kit_cell(cell, folder);
        REQUIRE(map.flip_flop);
        for (const StateOutput& output : map.flip_flop->outputs)
            CHECK(map.output_levels.at(output.pin).size() == map.points.size());
    }
}

TEST_CASE("stress maps of the kit latches hold each walked state, and only the data path follows D", "[runner]")
{
    const std::string folder = fresh_folder("stress-latches");

    // Enable nets of each latch, and the share of time its clear is released
    struct Latch {
        const char* cell;
        std::vector<std::string> enable_nets;
        double released;
    };
    for (const Latch& latch : {Latch{"sg13g2_dlhq_1", {"GATE", "GATE_B", "GATE_BB"}, 1.0},
                               Latch{"sg13g2_dllrq_1", {"GATE_N", "gnb", "gnbb"}, 0.5}}) {
        const std::string cell = latch.cell;
        StressMap map = measure_kit_cell(cell, folder);
        std::printf("runner: %s\n", stress_map_json(map).dump().c_str());
        REQUIRE(map.latch);
        CHECK(map.output_levels.at("Q").size() == map.points.size());

        // Print every group's duty at three p1 of D, through each device as the aged bench asks
        std::map<double, std::map<std::string, double>> duties;
        for (double data : {0.5, 0.1, 0.9}) {
            std::map<std::string, double> p1;
            for (const std::string& input : map.inputs)
                p1[input] = input == "D" ? data : 0.5;
            for (const auto& [device, net] : map.device_gate)
                duties[data][net] = group_duty(map, net, p1);
            for (const auto& [net, duty] : duties[data])
                std::printf("runner: %s gate net %-8s duty %.4f at p1(D) = %.1f\n", cell.c_str(), net.c_str(), duty,
                            data);
        }
        REQUIRE(duties[0.5].size() == map.gate_nets.size());

        // Check that the enable and its inversions ignore D
        for (const std::string& net : latch.enable_nets)
            for (double data : {0.5, 0.1, 0.9}) {
                INFO(cell << " " << net << " at p1(D) = " << data);
                CHECK_THAT(duties[data].at(net), WithinAbs(0.5, 1e-12));
            }

        // Check that the data path and the stored state follow D
        for (double data : {0.5, 0.1, 0.9}) {
            INFO(cell << " at p1(D) = " << data);
            CHECK_THAT(duties[data].at("D"), WithinAbs(1 - data, 1e-12));
            CHECK_THAT(duties[data].at("Db"), WithinAbs(data, 1e-12));
            CHECK_THAT(duties[data].at("qint_b"), WithinAbs(latch.released * data, 1e-12));
        }
        CHECK(duties[0.9].at("Db") > duties[0.1].at("Db"));
        CHECK(duties[0.1].at("D") > duties[0.9].at("D"));
    }
}
