// fresh against aged entries
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "report/ageing.hpp"
#include "results/cell_result.hpp"
#include "util/error.hpp"

using namespace rageta;

namespace {

results::CellResult cell(double rise_shift, double fall_shift)
{
    results::CellResult result;
    result.cell = "toy_inv";
    results::ArcResult arc;
    arc.plan.output = "Y";
    arc.plan.related = "A";
    arc.plan.index_1 = {0.1, 0.2};
    arc.plan.index_2 = {0.01, 0.03};
    arc.index_1 = {0.1, 0.2};
    arc.index_2 = {0.01, 0.02, 0.03};
    arc.tables["cell_rise"] = {{0.10 + rise_shift, 0.11 + rise_shift, 0.12 + rise_shift},
                               {0.13 + rise_shift, 0.14 + rise_shift, 0.15 + rise_shift}};
    arc.tables["cell_fall"] = {{0.20 + fall_shift, 0.21, 0.22}, {0.23, 0.24, 0.25 + fall_shift}};
    result.arcs.push_back(arc);
    return result;
}

}

TEST_CASE("entries are compared point by point", "[ageing-report]")
{
    auto changes = report::compare_entries(cell(0, 0), cell(0.005, -0.003));
    REQUIRE(changes.size() == 12);
    CHECK(report::rising_delay_violations(changes).empty());
    auto faster = report::faster_entries(changes);
    REQUIRE(faster.size() == 2);
    CHECK(faster[0].table == "cell_fall");
    CHECK(faster[0].slew == 0.1);
    CHECK(faster[0].load == 0.01);
    CHECK(faster[1].slew == 0.2);
    CHECK(faster[1].load == 0.03);
}

TEST_CASE("a cell_rise entry that falls with age is a violation, in either direction of comparison", "[ageing-report]")
{
    auto slower = report::compare_entries(cell(0, 0), cell(0.001, 0));
    CHECK(report::rising_delay_violations(slower).empty());
    auto faster = report::compare_entries(cell(0.001, 0), cell(0, 0));
    CHECK(report::rising_delay_violations(faster).size() == 6);
}

TEST_CASE("the summary lists the largest change of each table", "[ageing-report]")
{
    auto changes = report::compare_entries(cell(0, 0), cell(0.005, -0.003));
    std::string summary = report::faster_summary(changes, "typ_test");
    CHECK(summary.find("| toy_inv | A->Y | cell_fall | 2 | 6 | -3.000 |") != std::string::npos);
    CHECK(summary.find("cell_rise |") == std::string::npos);
    std::string none = report::faster_summary(report::compare_entries(cell(0, 0), cell(0, 0)), "typ_test");
    CHECK(none.find("| none |") != std::string::npos);
}

TEST_CASE("points that the aged grid added on top of the fresh one are not compared", "[ageing-report]")
{
    results::CellResult aged = cell(0.005, 0);
    aged.arcs[0].index_2 = {0.01, 0.015, 0.02, 0.03};
    aged.arcs[0].tables["cell_rise"] = {{0.105, 0.11, 0.115, 0.125}, {0.135, 0.14, 0.145, 0.155}};
    aged.arcs[0].tables["cell_fall"] = {{0.20, 0.205, 0.21, 0.22}, {0.23, 0.235, 0.24, 0.25}};
    auto changes = report::compare_entries(cell(0, 0), aged);
    CHECK(changes.size() == 12);
    for (const report::EntryChange& change : changes)
        CHECK(change.load != 0.015);
}

TEST_CASE("an aged grid that lacks a fresh point or an arc fails", "[ageing-report]")
{
    results::CellResult aged = cell(0, 0);
    aged.arcs[0].index_2 = {0.01, 0.025, 0.03};
    CHECK_THROWS_WITH(report::compare_entries(cell(0, 0), aged), Catch::Matchers::ContainsSubstring("not on the aged grid"));
    results::CellResult no_arc = cell(0, 0);
    no_arc.arcs.clear();
    CHECK_THROWS_AS(report::compare_entries(cell(0, 0), no_arc), Error);
    results::CellResult other = cell(0, 0);
    other.cell = "toy_nand";
    CHECK_THROWS_AS(report::compare_entries(cell(0, 0), other), Error);
}

TEST_CASE("a cell is single-stage when every PMOS gate is an input pin", "[ageing-report]")
{
    nlohmann::json inverter = {{"stress_map", {{"inputs", {"A"}}}},
                               {"devices", {{{"device", "XP0"}, {"gate", "A"}}}}};
    nlohmann::json buffer = {{"stress_map", {{"inputs", {"A"}}}},
                             {"devices", {{{"device", "XP1"}, {"gate", "net1"}}, {{"device", "XP0"}, {"gate", "A"}}}}};
    nlohmann::json buffer_reversed = {{"stress_map", {{"inputs", {"A"}}}},
                                      {"devices", {{{"device", "XP0"}, {"gate", "A"}}, {{"device", "XP1"}, {"gate", "net1"}}}}};
    CHECK(report::single_stage(inverter));
    CHECK_FALSE(report::single_stage(buffer));
    CHECK_FALSE(report::single_stage(buffer_reversed));
    CHECK_THROWS_AS(report::single_stage(nlohmann::json::object()), Error);
    CHECK_THROWS_AS(report::single_stage({{"stress_map", {{"inputs", {"A"}}}}, {"devices", nlohmann::json::array()}}), Error);
}

TEST_CASE("two groups on the same pins are told apart by their timing type", "[ageing-report]")
{
    results::CellResult fresh = cell(0, 0), aged = cell(0, -0.003);
    for (results::CellResult* result : {&fresh, &aged}) {
        results::ArcResult enable = result->arcs[0], disable = result->arcs[0];
        enable.plan.related = disable.plan.related = "TE_B";
        enable.plan.timing_type = "three_state_enable";
        disable.plan.timing_type = "three_state_disable";
        enable.plan.timing_index = 1;
        disable.plan.timing_index = 2;
        result->arcs.push_back(enable);
        result->arcs.push_back(disable);
    }
    std::string summary = report::faster_summary(report::compare_entries(fresh, aged), "typ_test");
    CHECK(summary.find("| toy_inv | A->Y | cell_fall |") != std::string::npos);
    CHECK(summary.find("| toy_inv | TE_B->Y three_state_enable | cell_fall |") != std::string::npos);
    CHECK(summary.find("| toy_inv | TE_B->Y three_state_disable | cell_fall |") != std::string::npos);
}
