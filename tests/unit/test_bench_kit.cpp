// bench kit, sweeps and cell list tests
#include "bench/flow.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sweeps.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <toml++/toml.hpp>

#include <cstdio>
#include <functional>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string source_dir = RAGETA_SOURCE_DIR;

std::string case_file(const std::string& name)
{
    return source_dir + "/tests/cases/bench/" + name;
}

void require_failure(const std::function<void()>& load, const std::string& path, const std::string& expected)
{
    REQUIRE_THROWS_AS(load(), rageta::Error);
    REQUIRE_THROWS_WITH(load(), ContainsSubstring(path) && ContainsSubstring(expected));
}

}

TEST_CASE("shipped bench sweeps load", "[bench]")
{
    Sweeps sweeps = load_sweeps(source_dir + "/bench/sweeps.toml");
    CHECK(sweeps.bound_pct == 5.0);
    CHECK(sweeps.bound_ps == 2.0);
    CHECK(sweeps.refine_above == 0.5);
    CHECK(sweeps.max_added_per_axis >= 0);
    CHECK(sweeps.itl1 > 0);
    CHECK(sweeps.itl4 > 0);
    CHECK(sweeps.timeout_s > 0);
    for (const std::string cell : {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"}) {
        INFO("cell " << cell);
        CHECK(transient_bound(sweeps, cell) > 0);
    }
}

TEST_CASE("broken bench sweeps fail naming the file", "[bench]")
{
    struct Case {
        const char* file;
        const char* expected;
    };
    const std::vector<Case> cases = {
        {"sweeps_missing_key.toml", "missing key grid.bound_ps"},
        {"sweeps_refine_zero.toml", "grid.refine_above must lie in (0, 1]"},
        {"sweeps_refine_past_one.toml", "grid.refine_above must lie in (0, 1]"},
        {"sweeps_zero_bound.toml", "grid.bound_pct and grid.bound_ps must be positive"},
        {"sweeps_string_number.toml", "run.settle_ns must be a number"},
        {"sweeps_float_count.toml", "run.itl1 must be an integer"},
        {"sweeps_negative_added.toml", "max_added_per_axis must not be negative"},
        {"sweeps_no_transients.toml", "missing table [transients]"},
        {"sweeps_transients_not_table.toml", "missing table [transients]"},
        {"sweeps_zero_transients.toml", "transients.sg13g2_nand2_1 must be a positive integer"},
        {"sweeps_three_state_change_half.toml", "a [three_state] value is out of range"},
        {"sweeps_three_state_no_pull.toml", "a [three_state] value is out of range"},
        {"sweeps_three_state_missing.toml", "missing key three_state.pull_time_constants"},
        {"sweeps_three_state_negative_time.toml", "a [three_state] value is out of range"},
        {"sweeps_three_state_negative_added.toml", "a [three_state] value is out of range"},
        {"no_such_sweeps.toml", "could not be opened"},
    };
    for (const Case& item : cases) {
        SECTION(item.file)
        {
            std::string path = case_file(item.file);
            require_failure([&] { load_sweeps(path); }, path, item.expected);
        }
    }
}

TEST_CASE("the grid refines against the arcs bound of the specification's limits", "[bench]")
{
    Sweeps sweeps = load_sweeps(source_dir + "/bench/sweeps.toml");
    toml::table limits = toml::parse_file(source_dir + "/signoff/rageta.limits.toml");
    CHECK(sweeps.bound_pct == limits.at_path("limits.arc_error_pct").value<double>().value());
    CHECK(sweeps.bound_ps == limits.at_path("limits.arc_error_ps").value<double>().value());
}

TEST_CASE("bench sweeps accept refine_above of exactly one", "[bench]")
{
    std::string path = case_file("sweeps_refine_one.toml");
    CHECK(load_sweeps(path).refine_above == 1.0);
}

TEST_CASE("bench sweeps accept zero added points per axis", "[bench]")
{
    CHECK(load_sweeps(case_file("sweeps_zero_added.toml")).max_added_per_axis == 0);
}

TEST_CASE("bench sweeps read the three-state fixture", "[bench]")
{
    Sweeps sweeps = load_sweeps(source_dir + "/bench/sweeps.toml");
    CHECK(sweeps.pull_ohms == 10000.0);
    CHECK(sweeps.disable_change == 0.1);
    CHECK(sweeps.three_state_added_per_axis >= sweeps.max_added_per_axis);

    // A change just below half the supply is allowed
    CHECK(load_sweeps(case_file("sweeps_three_state_change_inside.toml")).disable_change == 0.49);
}

TEST_CASE("bench sweeps with a negative capacitance point fail on loading", "[bench]")
{
    // load_sweeps does not range-check the capacitance point today
    std::string path = case_file("sweeps_negative_slew_index.toml");
    require_failure([&] { load_sweeps(path); }, path, "capacitance.slew_index");
}

TEST_CASE("transient bound of a cell that is not listed fails", "[bench]")
{
    Sweeps sweeps = load_sweeps(source_dir + "/bench/sweeps.toml");
    REQUIRE_THROWS_WITH(transient_bound(sweeps, "sg13g2_nokit_1"), ContainsSubstring("sg13g2_nokit_1"));
    REQUIRE_THROWS_AS(transient_bound(sweeps, ""), rageta::Error);
}

TEST_CASE("CI cell list loads", "[bench]")
{
    std::vector<std::string> cells = load_cell_list(source_dir + "/bench/ci_cells.toml");
    CHECK(cells == std::vector<std::string>{"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1",
                                            "sg13g2_ebufn_2"});
}

TEST_CASE("broken cell lists fail naming the file", "[bench]")
{
    struct Case {
        const char* file;
        const char* expected;
    };
    const std::vector<Case> cases = {
        {"cells_empty.toml", "non-empty array 'cells'"},
        {"cells_misspelt_key.toml", "non-empty array 'cells'"},
        {"cells_not_string.toml", "cell name string"},
        {"cells_empty_name.toml", "cell name string"},
        {"cells_unknown_key.toml", "unknown key 'corner'"},
        {"cells_syntax_error.toml", "cells_syntax_error.toml:2:"},
        {"no_such_cells.toml", "could not be opened"},
    };
    for (const Case& item : cases) {
        SECTION(item.file)
        {
            std::string path = case_file(item.file);
            require_failure([&] { load_cell_list(path); }, path, item.expected);
        }
    }
}

TEST_CASE("cells missing from the kit CDL are named", "[bench]")
{
    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");

    SECTION("the CI cells are in the CDL")
    {
        CHECK_NOTHROW(require_cells_in_cdl(kit, {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"}));
    }
    SECTION("one made-up cell")
    {
        REQUIRE_THROWS_WITH(require_cells_in_cdl(kit, {"sg13g2_inv_1", "sg13g2_nokit_1", "sg13g2_nor2_1"}),
                            ContainsSubstring("sg13g2_nokit_1") && ContainsSubstring(kit.cdl));
    }
    SECTION("two made-up cells")
    {
        REQUIRE_THROWS_WITH(require_cells_in_cdl(kit, {"sg13g2_nokit_1", "sg13g2_inv_1", "sg13g2_nokit_2"}),
                            ContainsSubstring("sg13g2_nokit_1") && ContainsSubstring("sg13g2_nokit_2"));
    }
}

TEST_CASE("kit that is not on the machine fails to open", "[bench]")
{
    SECTION("the kit opens")
    {
        Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
        CHECK(kit.pdk == "ihp-sg13g2");
        CHECK_THAT(kit.cdl, ContainsSubstring("/opt/pdk/ihp-sg13g2/"));
    }
    SECTION("PDK nokit")
    {
        REQUIRE_THROWS_WITH(open_kit("/opt/pdk", "nokit"), ContainsSubstring("nokit"));
    }
    SECTION("empty PDK_ROOT")
    {
        REQUIRE_THROWS_AS(open_kit("", "ihp-sg13g2"), rageta::Error);
        REQUIRE_THROWS_WITH(open_kit("", "ihp-sg13g2"), ContainsSubstring("PDK_ROOT"));
    }
    SECTION("PDK_ROOT that does not exist")
    {
        REQUIRE_THROWS_WITH(open_kit("/opt/nokit-root", "ihp-sg13g2"), ContainsSubstring("/opt/nokit-root"));
    }
}

TEST_CASE("an aged corner takes its name from a profile named as its file", "[bench]")
{
    FlowOptions options;
    options.corner = "typ";
    options.profile_file = source_dir + "/profiles/stress.toml";
    CHECK(corner_name(options) == "typ_stress");
    options.profile_file = source_dir + "/tests/cases/bench/misnamed_profile.toml";
    REQUIRE_THROWS_WITH(corner_name(options), ContainsSubstring("differs from its file name"));
    options.profile_file.clear();
    CHECK(corner_name(options) == "typ");
}

TEST_CASE("the cache key carries the ngspice version", "[bench]")
{
    std::string version = rageta::bench::ngspice_version();
    std::printf("bench: ngspice version line '%s'\n", version.c_str());
    CHECK(version.find("ngspice-") != std::string::npos);
    Runner runner(open_kit("/opt/pdk", "ihp-sg13g2"), "/tmp/rageta-version-test", 60);
    CHECK(runner.ngspice_version() == version);
}
