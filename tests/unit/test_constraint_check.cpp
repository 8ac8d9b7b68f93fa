// own constraint check: limits, waveform interpolation, run verdicts and the boundary search
#include "bench/sequential.hpp"
#include "kit_cells.hpp"
#include "liberty/reader.hpp"
#include "proof/constraint_check.hpp"
#include "proof/constraint_run.hpp"
#include "util/error.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <functional>
#include <iostream>

using namespace rageta::proof;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using rageta::bench::Expect;

namespace {

// Three slews whose rows are no multiples of one another
DriverWaveform three_slews()
{
    DriverWaveform waveform;
    waveform.name = "made_up";
    waveform.slews = {0.1, 0.5, 2.0};
    waveform.shares = {0, 0.5, 1};
    waveform.times = {{0, 0.06, 0.2}, {0, 0.35, 0.9}, {0, 1.1, 3.5}};
    return waveform;
}

ConstraintCheck passing_check(double written, double measured, double tolerance)
{
    ConstraintCheck check;
    check.written = written;
    check.measured = measured;
    check.tolerance = tolerance;
    check.works_at_written = true;
    check.disturbed_short = true;
    return check;
}

}

TEST_CASE("own constraint types are the non-sequential ones", "[constraint_check]")
{
    std::cout << "constraint check: own timing types" << std::endl;
    for (const char* type : {"non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising",
                             "non_seq_hold_falling"})
        CHECK(own_constraint_type(type));
    for (const char* type : {"setup_rising", "hold_rising", "non_seq_setup", "recovery_rising", ""})
        CHECK_FALSE(own_constraint_type(type));
}

TEST_CASE("the limit is 5 % or 2 ps, and a value just past either fails", "[constraint_check]")
{
    std::cout << "constraint check: limits just inside and just past" << std::endl;
    CHECK(constraint_tolerance(0.2, 5, 2) == Approx(0.010));
    CHECK(constraint_tolerance(-0.2, 5, 2) == Approx(0.010));
    CHECK(constraint_tolerance(0.02, 5, 2) == Approx(0.002));
    REQUIRE_THROWS_WITH(constraint_tolerance(std::nan(""), 5, 2), ContainsSubstring("finite value"));
    REQUIRE_THROWS_WITH(constraint_tolerance(0.1, 0, 2), ContainsSubstring("positive bounds"));

    // Percent regime, above and below the written value
    double tol = constraint_tolerance(0.2, 5, 2);
    CHECK(passing_check(0.2, 0.2 + tol * 0.999, tol).passes());
    CHECK_FALSE(passing_check(0.2, 0.2 + tol * 1.001, tol).passes());
    CHECK(passing_check(0.2, 0.2 - tol * 0.999, tol).passes());
    CHECK_FALSE(passing_check(0.2, 0.2 - tol * 1.001, tol).passes());
    // Picosecond regime
    tol = constraint_tolerance(-0.01, 5, 2);
    CHECK(tol == Approx(0.002));
    CHECK(passing_check(-0.01, -0.01 + 0.00199, tol).passes());
    CHECK_FALSE(passing_check(-0.01, -0.01 + 0.00201, tol).passes());
    // 10 % off fails
    tol = constraint_tolerance(0.273, 5, 2);
    CHECK_FALSE(passing_check(0.273 * 1.1, 0.273, tol).passes());
    CHECK_FALSE(passing_check(0.273 * 0.9, 0.273, tol).passes());

    // Works at the value and disturbed short of it are both needed, and a problem fails
    ConstraintCheck check = passing_check(0.2, 0.2, 0.01);
    check.works_at_written = false;
    CHECK_FALSE(check.passes());
    check = passing_check(0.2, 0.2, 0.01);
    check.disturbed_short = false;
    CHECK_FALSE(check.passes());
    check = passing_check(0.2, 0.2, 0.01);
    check.problem = "bracket did not split";
    CHECK_FALSE(check.passes());
    std::string report = check_report({passing_check(0.2, 0.201, 0.01), check}, "made-up");
    CHECK_THAT(report, ContainsSubstring("| pass |"));
    CHECK_THAT(report, ContainsSubstring("FAIL: bracket did not split"));
}

TEST_CASE("30 % short takes margin away on either side of zero, at least the floor", "[constraint_check]")
{
    std::cout << "constraint check: 30 % short and the search resolution" << std::endl;
    CHECK(short_of(0.1, 0.3, 0.002) == Approx(0.07));
    CHECK(short_of(-0.078, 0.3, 0.002) == Approx(-0.1014));
    // Near zero the floor takes over, just past where 30 % equals it
    CHECK(short_of(0, 0.3, 0.002) == Approx(-0.002));
    CHECK(short_of(0.0066, 0.3, 0.002) == Approx(0.0046));
    CHECK(short_of(0.0067, 0.3, 0.002) == Approx(0.0067 - 0.00201));
    REQUIRE_THROWS_WITH(short_of(0.1, 1.2, 0.002), ContainsSubstring("between 0 and 1"));
    REQUIRE_THROWS_WITH(short_of(0.1, 0, 0.002), ContainsSubstring("between 0 and 1"));
    REQUIRE_THROWS_WITH(short_of(0.1, 0.3, -1), ContainsSubstring("floor of zero or more"));
    REQUIRE_THROWS_WITH(short_of(std::nan(""), 0.3, 0.002), ContainsSubstring("finite value"));

    // The bench's 400 ps bracket halved ten times
    CHECK(search_resolution_ns(200, 10) == Approx(0.000390625));
    REQUIRE_THROWS_WITH(search_resolution_ns(0, 10), ContainsSubstring("positive half bracket"));
    REQUIRE_THROWS_WITH(search_resolution_ns(200, 0), ContainsSubstring("1 to 60"));
}

TEST_CASE("driver waveform times interpolate between slews, in the last interval too", "[constraint_check]")
{
    std::cout << "constraint check: driver waveform interpolation" << std::endl;
    DriverWaveform waveform = three_slews();
    // On the grid
    CHECK(waveform_times(waveform, 0.5, "t") == std::vector<double>{0, 0.35, 0.9});
    // Off the grid in the first interval: a quarter of the way
    std::vector<double> times = waveform_times(waveform, 0.2, "t");
    CHECK(times[1] == Approx(0.06 + 0.25 * 0.29));
    CHECK(times[2] == Approx(0.2 + 0.25 * 0.7));
    // Last interval: a third of the way from 0.5 to 2.0
    times = waveform_times(waveform, 1.0, "t");
    CHECK(times[1] == Approx(0.35 + (1.0 / 3) * 0.75));
    CHECK(times[2] == Approx(0.9 + (1.0 / 3) * 2.6));
    REQUIRE_THROWS_WITH(waveform_times(waveform, 2.5, "t"), ContainsSubstring("outside driver waveform"));
    REQUIRE_THROWS_WITH(waveform_times(waveform, 0.05, "t"), ContainsSubstring("outside driver waveform"));

    // Along the share axis: off the samples, and in the last interval
    std::vector<double> row = {0, 0.35, 0.9};
    std::vector<double> shares = {0, 0.5, 1};
    CHECK(waveform_share_time(row, shares, 0.25) == Approx(0.175));
    CHECK(waveform_share_time(row, shares, 0.8) == Approx(0.35 + 0.6 * 0.55));
    REQUIRE_THROWS_WITH(waveform_share_time(row, shares, 1.2), ContainsSubstring("outside the waveform"));

    // Garbled waveforms
    DriverWaveform garbled = three_slews();
    garbled.times[1].pop_back();
    REQUIRE_THROWS_WITH(waveform_times(garbled, 0.3, "t"), ContainsSubstring("does not match its shares"));
    garbled = three_slews();
    garbled.slews = {0.1, 0.1, 2.0};
    REQUIRE_THROWS_WITH(waveform_times(garbled, 0.3, "t"), ContainsSubstring("slews do not rise"));
    garbled = three_slews();
    garbled.shares = {0, 0.5, 0.9};
    REQUIRE_THROWS_WITH(waveform_times(garbled, 0.3, "t"), ContainsSubstring("from 0 to 1"));
    garbled = three_slews();
    garbled.times.pop_back();
    REQUIRE_THROWS_WITH(waveform_times(garbled, 0.3, "t"), ContainsSubstring("rows for"));
}

TEST_CASE("one run passes by the bench's rule, and a wrong start fails to measure", "[constraint_check]")
{
    std::cout << "constraint check: run verdicts" << std::endl;
    const double vdd = 1.2, half = 0.5, rail = 0.1;
    // Switching up: past the threshold at the check time and at the rail at the end
    CHECK(run_passes(Expect::rise, {0.01, 0.61, 1.19, 0}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::rise, {0.01, 0.59, 1.19, 0}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::rise, {0.01, 0.61, 1.07, 0}, vdd, half, rail, "r"));
    CHECK(run_passes(Expect::fall, {1.19, 0.59, 0.11, 0}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::fall, {1.19, 0.61, 0.01, 0}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::fall, {1.19, 0.59, 0.13, 0}, vdd, half, rail, "r"));
    // Holding: the extreme after the trigger stays within 10 % of the rail
    CHECK(run_passes(Expect::stay_high, {1.19, 0, 1.19, 1.09}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::stay_high, {1.19, 0, 1.19, 1.07}, vdd, half, rail, "r"));
    CHECK(run_passes(Expect::stay_low, {0.01, 0, 0.01, 0.11}, vdd, half, rail, "r"));
    CHECK_FALSE(run_passes(Expect::stay_low, {0.01, 0, 0.01, 0.13}, vdd, half, rail, "r"));
    // Not at the starting rail, or a garbled level, fails to measure
    REQUIRE_THROWS_WITH(run_passes(Expect::rise, {0.2, 0.61, 1.19, 0}, vdd, half, rail, "deck.sp"),
                        ContainsSubstring("deck.sp: output is"));
    REQUIRE_THROWS_WITH(run_passes(Expect::stay_high, {1.0, 0, 1.19, 1.1}, vdd, half, rail, "deck.sp"),
                        ContainsSubstring("not at the high rail"));
    REQUIRE_THROWS_WITH(run_passes(Expect::fall, {1.19, std::nan(""), 0.01, 0}, vdd, half, rail, "deck.sp"),
                        ContainsSubstring("not a number"));
    REQUIRE_THROWS_WITH(run_passes(Expect::fall, {1.19, 0.5, 0.01, 0}, vdd, half, 0.6, "deck.sp"),
                        ContainsSubstring("out of range"));
    // An output that is not timed only has to end at its rail
    CHECK(run_passes(Expect::rise, {0.01, 0.2, 1.19, 0}, vdd, half, rail, "r", false));
    CHECK_FALSE(run_passes(Expect::rise, {0.01, 0.9, 1.05, 0}, vdd, half, rail, "r", false));
}

TEST_CASE("the search brackets the written value and bisects to the least passing value", "[constraint_check]")
{
    std::cout << "constraint check: boundary search on a made-up cell" << std::endl;
    auto search_for = [](double boundary, double written, double tolerance) {
        std::function<bool(double)> pass = [boundary](double value) { return value >= boundary; };
        BoundarySearch search =
            start_search(written, tolerance, 4, pass(written - 4 * tolerance), pass(written + 4 * tolerance), "made-up");
        for (int step = 0; step < 8; ++step) {
            double value = next_value(search);
            record(search, value, pass(value));
        }
        CHECK(search.steps == 8);
        return search;
    };
    // Boundaries above and below the written value, unequal distances
    for (double boundary : {0.2031, 0.1957}) {
        BoundarySearch search = search_for(boundary, 0.2, 0.01);
        CHECK(search.passing >= boundary);
        CHECK(search.failing < boundary);
        CHECK(search.passing - search.failing == Approx(0.08 / 256));
        CHECK(search.passing - boundary <= 0.08 / 256);
    }
    // A boundary outside the bracket fails on either side, naming the end
    REQUIRE_THROWS_WITH(start_search(0.2, 0.01, 4, false, false, "made-up"),
                        ContainsSubstring("disturbed at 0.24 ns"));
    REQUIRE_THROWS_WITH(start_search(0.2, 0.01, 4, true, true, "made-up"),
                        ContainsSubstring("still works at 0.16 ns"));
}

TEST_CASE("a pin's driver waveform is the one it names, else the library's default", "[constraint_check]")
{
    std::cout << "constraint check: driver waveform of a pin" << std::endl;
    const std::string library_text = R"(library (made_up) {
  normalized_driver_waveform (w) {
    driver_waveform_name : "up";
    index_1 ("0.1, 2");
    index_2 ("0, 0.5, 1");
    values ("0, 0.05, 0.12", "0, 1, 2.4");
  }
  normalized_driver_waveform (w) {
    index_1 ("0.1, 2");
    index_2 ("0, 0.5, 1");
    values ("0, 0.06, 0.13", "0, 1.1, 2.5");
  }
  cell (c) {
    pin (A) { direction : input; driver_waveform_rise : "up"; driver_waveform_fall : "down"; }
    pin (B) { direction : input; }
  }
})";
    rageta::liberty::Group library = rageta::liberty::parse(library_text, "made_up.lib");
    const rageta::liberty::Group* cell = library.group("cell", "c");
    REQUIRE(cell);
    CHECK(pin_waveform(library, *cell->group("pin", "A"), true).name == "up");
    REQUIRE_THROWS_WITH(pin_waveform(library, *cell->group("pin", "A"), false),
                        ContainsSubstring("no normalized_driver_waveform down"));
    CHECK(pin_waveform(library, *cell->group("pin", "B"), false).times[1][1] == Approx(1.1));
    rageta::liberty::Group bare = rageta::liberty::parse("library (x) { cell (c) { pin (B) { direction : input; } } }",
                                                         "bare.lib");
    REQUIRE_THROWS_WITH(pin_waveform(bare, *bare.group("cell", "c")->group("pin", "B"), true),
                        ContainsSubstring("no driver waveform, and the library no default one"));
}

namespace {

const rageta::liberty::Group& kit_scan_flop()
{
    return kit_cells::typ_cell("sg13g2_sdfbbp_1");
}

}

TEST_CASE("the check's own non_seq sequence follows Liberty, and the bench's plan agrees with it", "[constraint_check]")
{
    std::cout << "constraint check: non_seq sequences of sg13g2_sdfbbp_1, own and the bench's" << std::endl;
    const rageta::liberty::Group& cell = kit_scan_flop();
    NonSeqSequence setup = non_seq_sequence(cell, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint");
    CHECK(setup.start.at("SET_B") == false);
    CHECK(setup.start.at("RESET_B") == false);
    CHECK(setup.start.at("CLK") == false);
    CHECK(setup.sign == -1);
    CHECK(setup.trigger_constrained);
    REQUIRE(setup.outputs.size() == 2);
    CHECK(setup.outputs[0].first == "Q");
    CHECK(setup.outputs[0].second == Expect::fall);
    CHECK(setup.outputs[1].first == "Q_N");
    CHECK(setup.outputs[1].second == Expect::rise);
    NonSeqSequence hold = non_seq_sequence(cell, "SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint");
    CHECK(hold.sign == 1);
    CHECK_FALSE(hold.trigger_constrained);
    CHECK(hold.outputs[0].second == Expect::stay_high);
    CHECK(hold.outputs[1].second == Expect::stay_low);

    // The bench's plans must agree on every point that the check takes
    int compared = 0;
    for (const rageta::bench::ConstraintPlan& plan : rageta::bench::plan_constraints(cell)) {
        if (!own_constraint_type(plan.timing_type))
            continue;
        INFO(plan.timing_type);
        NonSeqSequence own = non_seq_sequence(cell, plan.pin, plan.related, plan.timing_type, plan.table);
        for (const auto& [pin, level] : own.start)
            CHECK(plan.start.at(pin) == level);
        CHECK(plan.before.empty());
        CHECK(plan.related_edge.pin == own.related_edge.pin);
        CHECK(plan.related_edge.level == own.related_edge.level);
        CHECK(plan.constrained_edge.pin == own.constrained_edge.pin);
        CHECK(plan.constrained_edge.level == own.constrained_edge.level);
        CHECK(plan.sign == own.sign);
        CHECK(plan.trigger_second == own.trigger_constrained);
        CHECK(plan.output == own.outputs[0].first);
        CHECK(plan.expect == own.outputs[0].second);
        REQUIRE(plan.watched.size() == 1);
        CHECK(plan.watched[0] == own.outputs[1]);
        ++compared;
    }
    CHECK(compared == 2);
}

TEST_CASE("a garbled ff group or non_seq group stops the own sequence", "[constraint_check]")
{
    std::cout << "constraint check: garbled non_seq inputs" << std::endl;
    const rageta::liberty::Group& cell = kit_scan_flop();
    REQUIRE_THROWS_WITH(non_seq_sequence(cell, "SET_B", "CLK", "non_seq_setup_rising", "rise_constraint"),
                        ContainsSubstring("are not the clear and the preset"));
    REQUIRE_THROWS_WITH(non_seq_sequence(cell, "SET_B", "RESET_B", "non_seq_setup_falling", "rise_constraint"),
                        ContainsSubstring("asserts clear or preset"));
    REQUIRE_THROWS_WITH(non_seq_sequence(cell, "SET_B", "RESET_B", "setup_rising", "rise_constraint"),
                        ContainsSubstring("not a non-sequential timing type"));
    REQUIRE_THROWS_WITH(non_seq_sequence(cell, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_transition"),
                        ContainsSubstring("rise_constraint or fall_constraint"));
    // Releasing the clear first while both set Q high: the preset keeps Q as it was
    REQUIRE_THROWS_WITH(non_seq_sequence(cell, "RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint"),
                        ContainsSubstring("no setup is seen"));
    rageta::liberty::Group garbled = cell;
    auto* ff = garbled.groups("ff").at(0);
    ff->set_simple("clear_preset_var1", "X", false);
    REQUIRE_THROWS_WITH(non_seq_sequence(garbled, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint"),
                        ContainsSubstring("needs H or L"));
    garbled = cell;
    garbled.groups("ff").at(0)->set_simple("clear", "!RESET_B & CLK", true);
    REQUIRE_THROWS_WITH(non_seq_sequence(garbled, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint"),
                        ContainsSubstring("is not one pin or its inversion"));
    garbled = cell;
    garbled.groups("ff").at(0)->remove_attributes("preset");
    REQUIRE_THROWS_WITH(non_seq_sequence(garbled, "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint"),
                        ContainsSubstring("preset"));
}
