// pin capacitance check tests
#include "bench/runner.hpp"
#include "proof/capacitance_check.hpp"
#include "toy_flop.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/table.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace rageta;
using namespace rageta::proof;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string& name)
{
    return project_root() + "/tests/cases/capacitance/" + name;
}

// Figures of an edge that passes every limit
EdgeCheck passing_edge(double written, double second_deck)
{
    EdgeCheck edge;
    edge.written = written;
    edge.kit = written;
    edge.second_deck = second_deck;
    edge.equivalent = written;
    edge.bracket = bracket_factor * second_deck;
    edge.pin_delay = 50.0;
    edge.written_delay = 50.0;
    return edge;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

// Driver delay of the kit sg13g2_inv_1 into a capacitor at typ and 0.0966 ns
// input slew, interpolated in the sweep of
// tests/cases/capacitance/inv_1_driver_sweep.sp (0 to 6 fF in 0.25 fF steps),
// whose ngspice output is kept in inv_1_driver_sweep.txt.
struct DriverSweep {
    std::vector<double> capacitance, rise, fall;
};

const DriverSweep& driver_sweep()
{
    static const DriverSweep sweep = [] {
        DriverSweep s;
        std::istringstream lines(read_text(case_path("inv_1_driver_sweep.txt")));
        for (std::string line; std::getline(lines, line);) {
            if (line.rfind("sweep ", 0) != 0)
                continue;
            std::istringstream fields(line.substr(6));
            double c = 0, r = 0, f = 0;
            REQUIRE(static_cast<bool>(fields >> c >> r >> f));
            s.capacitance.push_back(c * 1e15);
            s.rise.push_back(r * 1e12);
            s.fall.push_back(f * 1e12);
        }
        REQUIRE(s.capacitance.size() == 25);
        return s;
    }();
    return sweep;
}

double rise_delay(double capacitance_ff)
{
    return interpolate1(driver_sweep().capacitance, driver_sweep().rise, capacitance_ff);
}

double fall_delay(double capacitance_ff)
{
    return interpolate1(driver_sweep().capacitance, driver_sweep().fall, capacitance_ff);
}

// A four-point edge shape and deck times round enough to read in the PWL
bench::DriverEdges four_point_edges()
{
    bench::EdgeShape shape;
    shape.lower = 0.2;
    shape.upper = 0.8;
    shape.points = {{-0.5, 0}, {0, 0.2}, {1, 0.8}, {1.5, 1}};
    return {shape, shape};
}

FlopTiming round_timing()
{
    FlopTiming timing;
    timing.start = 0.1e-9;
    timing.slot = 1e-9;
    timing.fast_slew = 20e-12;
    timing.ramp = 30e-12;
    timing.derate = 1;
    timing.vdd = 1.2;
    return timing;
}

double bisect(const std::function<double(double)>& delay, double target, double high)
{
    Bisection bisection(target, high);
    while (!bisection.done())
        bisection.record(delay(bisection.next()));
    return bisection.result();
}

}

TEST_CASE("the second deck's limit is 1 % on each side", "[capacitance]")
{
    std::printf("capacitance: 1 %% limit around 3 fF\n");
    CHECK(charge_within_limit(3.0, 3.0));
    CHECK(charge_within_limit(3.0299, 3.0));
    CHECK_FALSE(charge_within_limit(3.0301, 3.0));
    CHECK(charge_within_limit(2.9701, 3.0));
    CHECK_FALSE(charge_within_limit(2.9699, 3.0));
}

TEST_CASE("the driver delay limit is 5 % or 1 ps, whichever is larger, on each side", "[capacitance]")
{
    std::printf("capacitance: delay limit at 10, 18, 20, 22 and 50 ps\n");
    // 1 ps floor below the 20 ps crossover
    CHECK(delay_within_limit(10.0, 10.99));
    CHECK_FALSE(delay_within_limit(10.0, 11.01));
    CHECK(delay_within_limit(10.0, 9.01));
    CHECK_FALSE(delay_within_limit(10.0, 8.99));
    CHECK(delay_within_limit(18.0, 18.95));
    CHECK_FALSE(delay_within_limit(18.0, 19.01));
    CHECK(delay_within_limit(18.0, 17.05));
    CHECK_FALSE(delay_within_limit(18.0, 16.99));

    // at the crossover both give 1 ps
    CHECK(delay_within_limit(20.0, 20.99));
    CHECK_FALSE(delay_within_limit(20.0, 21.01));
    CHECK(delay_within_limit(20.0, 19.01));
    CHECK_FALSE(delay_within_limit(20.0, 18.99));

    // 5 % above it
    CHECK(delay_within_limit(22.0, 23.09));
    CHECK_FALSE(delay_within_limit(22.0, 23.11));
    CHECK(delay_within_limit(22.0, 20.91));
    CHECK_FALSE(delay_within_limit(22.0, 20.89));
    CHECK(delay_within_limit(50.0, 52.49));
    CHECK_FALSE(delay_within_limit(50.0, 52.51));
    CHECK(delay_within_limit(50.0, 47.51));
    CHECK_FALSE(delay_within_limit(50.0, 47.49));
}

TEST_CASE("rise and fall written swapped fail against the second deck", "[capacitance]")
{
    std::printf("capacitance: inv_1 3.01 and 2.91 fF swapped\n");
    PinCheck check;
    check.cell = "sg13g2_inv_1";
    check.pin = "A";
    check.rise = passing_edge(3.01, 3.01);
    check.fall = passing_edge(2.91, 2.91);
    CHECK(pin_passes(check));

    check.rise.written = 2.91;
    check.fall.written = 3.01;
    CHECK_FALSE(pin_passes(check));
    CHECK_THAT(joined(edge_misses(check.rise, "rise")), ContainsSubstring("from the second deck's 3.0100 fF"));
    CHECK_THAT(joined(edge_misses(check.fall, "fall")), ContainsSubstring("from the second deck's 2.9100 fF"));
}

TEST_CASE("inv_1 driver: the whole-settle charge fails, the ramp-window charge passes", "[capacitance]")
{
    // The driver sees 2.737 fF rising and 2.633 fF falling on sg13g2_inv_1 A
    // at typ (make cap-check, build/report/typ/capacitance.csv).
    double pin_rise = rise_delay(2.737);
    double pin_fall = fall_delay(2.633);
    std::printf("capacitance: inv_1 driver %.3f ps rising, %.3f ps falling on the pin\n", pin_rise, pin_fall);

    auto edge = [](double written, double second_deck, double pin_delay, double written_delay) {
        EdgeCheck e = passing_edge(written, second_deck);
        e.pin_delay = pin_delay;
        e.written_delay = written_delay;
        return e;
    };

    // whole settle, 3.75 fF on both edges
    EdgeCheck settle_rise = edge(3.75, 3.01, pin_rise, rise_delay(3.75));
    EdgeCheck settle_fall = edge(3.75, 2.91, pin_fall, fall_delay(3.75));
    std::printf("capacitance: 3.75 fF gives %.3f ps and %.3f ps\n", settle_rise.written_delay,
                settle_fall.written_delay);
    CHECK_FALSE(delay_within_limit(pin_rise, settle_rise.written_delay));
    CHECK_FALSE(delay_within_limit(pin_fall, settle_fall.written_delay));
    CHECK_THAT(joined(edge_misses(settle_rise, "rise")), ContainsSubstring("with the written capacitor"));
    CHECK_THAT(joined(edge_misses(settle_fall, "fall")), ContainsSubstring("with the written capacitor"));

    // ramp window
    EdgeCheck window_rise = edge(3.01, 3.01, pin_rise, rise_delay(3.01));
    EdgeCheck window_fall = edge(2.91, 2.91, pin_fall, fall_delay(2.91));
    std::printf("capacitance: 3.01 and 2.91 fF give %.3f ps and %.3f ps\n", window_rise.written_delay,
                window_fall.written_delay);
    CHECK(edge_misses(window_rise, "rise").empty());
    CHECK(edge_misses(window_fall, "fall").empty());
}

TEST_CASE("bisection finds the delay-equivalent capacitance of the inv_1 sweep", "[capacitance]")
{
    double rise = bisect(rise_delay, rise_delay(2.737), bracket_factor * 3.01);
    double fall = bisect(fall_delay, fall_delay(2.633), bracket_factor * 2.91);
    std::printf("capacitance: bisection gives %.4f fF rising, %.4f fF falling\n", rise, fall);
    double resolution = bracket_factor * 3.01 / (1 << bisection_steps);
    CHECK(rise == Approx(2.737).margin(resolution));
    CHECK(fall == Approx(2.633).margin(resolution));
}

TEST_CASE("a target outside the bisection interval gives no capacitance", "[capacitance]")
{
    std::printf("capacitance: targets below and above the interval\n");
    CHECK(std::isnan(bisect(rise_delay, rise_delay(0) - 1, 6.0)));
    CHECK(std::isnan(bisect(rise_delay, rise_delay(6.0) + 1, 6.0)));

    EdgeCheck edge = passing_edge(3.01, 3.01);
    edge.equivalent = no_value;
    CHECK_THAT(joined(edge_misses(edge, "rise")), ContainsSubstring("between 0 and 12.040 fF"));
}

TEST_CASE("bisection refuses a bad target, a bad interval and steps past its count", "[capacitance]")
{
    std::printf("capacitance: bisection limits\n");
    CHECK_THROWS_AS(Bisection(0, 6.0), Error);
    CHECK_THROWS_AS(Bisection(50, -1), Error);
    Bisection bisection(50, 6.0);
    CHECK_THROWS_AS(bisection.record(std::nan("")), Error);
    for (int step = 0; step < bisection_steps; ++step)
        bisection.record(40);
    CHECK(bisection.steps() == bisection_steps);
    CHECK_THROWS_AS(bisection.record(40), Error);
}

TEST_CASE("the largest value is taken in either order", "[capacitance]")
{
    std::printf("capacitance: largest over states\n");
    CHECK(largest({2.9, 3.1}) == 3.1);
    CHECK(largest({3.1, 2.9}) == 3.1);
    CHECK(largest_position({2.9, 3.1}) == 1);
    CHECK(largest_position({3.1, 2.9}) == 0);
    CHECK(largest({2.9, 3.1, 3.0}) == 3.1);
    CHECK(std::isnan(largest({})));
    CHECK(std::isnan(largest({3.1, std::nan("")})));
    CHECK(std::isnan(largest({std::nan(""), 3.1})));
    CHECK_THROWS_AS(largest_position({}), Error);
    CHECK_THROWS_AS(largest_position({3.1, std::nan("")}), Error);
}

TEST_CASE("written values are read from the corner's cell file", "[capacitance]")
{
    std::printf("capacitance: reading tests/cases/capacitance/inv_1_written.lib\n");
    liberty::Group cell = read_cell_file(case_path("inv_1_written.lib"), "sg13g2_inv_1");
    CHECK(pin_capacitance(cell, "A", "rise_capacitance") == Approx(3.00999));
    CHECK(pin_capacitance(cell, "A", "fall_capacitance") == Approx(2.91042));
}

TEST_CASE("a missing, zero, negative or garbled written value fails", "[capacitance]")
{
    std::printf("capacitance: bad written values\n");
    auto read = [](const std::string& file, const std::string& attribute) {
        liberty::Group cell = read_cell_file(case_path(file), "sg13g2_inv_1");
        return pin_capacitance(cell, "A", attribute);
    };
    CHECK_THROWS_WITH(read("inv_1_missing_rise.lib", "rise_capacitance"), ContainsSubstring("has no rise_capacitance"));
    CHECK_THROWS_WITH(read("inv_1_zero_fall.lib", "fall_capacitance"), ContainsSubstring("not positive"));
    CHECK_THROWS_WITH(read("inv_1_negative_rise.lib", "rise_capacitance"), ContainsSubstring("not positive"));
    CHECK_THROWS_WITH(read("inv_1_garbled_rise.lib", "rise_capacitance"), ContainsSubstring("not a number"));
    CHECK_THROWS_AS(read("inv_1_unclosed.lib", "rise_capacitance"), Error);
    CHECK_THROWS_AS(read("no_such_file.lib", "rise_capacitance"), Error);
    CHECK_THROWS_WITH(read("other_cell.lib", "rise_capacitance"), ContainsSubstring("exactly the cell sg13g2_inv_1"));
    liberty::Group cell = read_cell_file(case_path("inv_1_written.lib"), "sg13g2_inv_1");
    CHECK_THROWS_WITH(pin_capacitance(cell, "B", "rise_capacitance"), ContainsSubstring("has no pin B"));

    // A value the run could not read stays unset and fails the edge.
    for (double written : {no_value, 0.0, -3.01}) {
        EdgeCheck edge = passing_edge(3.01, 3.01);
        edge.written = written;
        CHECK_THAT(joined(edge_misses(edge, "rise")), ContainsSubstring("no positive written value"));
    }
}

TEST_CASE("every missing figure fails the edge", "[capacitance]")
{
    std::printf("capacitance: missing figures\n");
    CHECK(edge_misses(passing_edge(3.01, 3.01), "rise").empty());
    for (double EdgeCheck::*figure : {&EdgeCheck::kit, &EdgeCheck::second_deck, &EdgeCheck::equivalent,
                                       &EdgeCheck::pin_delay, &EdgeCheck::written_delay}) {
        EdgeCheck edge = passing_edge(3.01, 3.01);
        edge.*figure = no_value;
        CHECK_FALSE(edge_misses(edge, "rise").empty());
    }
    EdgeCheck edge = passing_edge(3.01, 3.01);
    edge.problems.push_back("kit: no rise_capacitance");
    CHECK(joined(edge_misses(edge, "rise")) == "rise: kit: no rise_capacitance\n");
}

TEST_CASE("garbled or failed ngspice output fails", "[capacitance]")
{
    std::printf("capacitance: ngspice output of the charge deck\n");
    auto parse = [](const std::string& file) {
        return bench::parse_ngspice_output(read_text(case_path(file)), 1, 2, file);
    };
    CHECK_THROWS_WITH(parse("charge_garbled.out"), ContainsSubstring("garbled value"));
    CHECK_THROWS_WITH(parse("charge_short.out"), ContainsSubstring("expected 2"));
    CHECK_THROWS_WITH(parse("charge_error.out"), ContainsSubstring("out of interval"));
    CHECK_THROWS_WITH(parse("charge_empty.out"), ContainsSubstring("0 of 1 points"));

    std::vector<double> values = parse("charge_rising.out").at(0).values;
    CHECK(charge_capacitance(values[0], values[1], 1.2, true, "rise") == Approx(3.01107).epsilon(1e-5));
    CHECK_THROWS_WITH(charge_capacitance(values[0], values[1], 1.2, false, "fall"), ContainsSubstring("wrong sign"));
    CHECK_THROWS_AS(charge_capacitance(values[0], std::nan(""), 1.2, true, "rise"), Error);
    CHECK_THROWS_AS(charge_capacitance(values[0], values[1], 0, true, "rise"), Error);
}

TEST_CASE("the report names every pin, edge and miss", "[capacitance]")
{
    std::printf("capacitance: report text\n");
    PinCheck good;
    good.cell = "sg13g2_inv_1";
    good.pin = "A";
    good.rise = passing_edge(3.01, 3.01);
    good.fall = passing_edge(2.91, 2.91);
    PinCheck bad = good;
    bad.fall.written = 3.01;

    std::string markdown = check_markdown({good}, "typ", "the capacitance point");
    CHECK_THAT(markdown, ContainsSubstring("| sg13g2_inv_1 | A | rise | 3.0100 | 3.0100 | 3.0100 |"));
    CHECK_THAT(markdown, ContainsSubstring("None."));
    std::string failing = check_markdown({good, bad}, "typ", "the capacitance point");
    CHECK_THAT(failing, ContainsSubstring("- sg13g2_inv_1 A fall: written 3.0100 fF"));
    CHECK_THAT(check_markdown({}, "typ", "the capacitance point"), ContainsSubstring("no pin was checked"));

    std::string csv = check_csv({bad});
    CHECK_THAT(csv, ContainsSubstring("cell,pin,edge,written_ff,kit_ff,second_deck_ff,equivalent_ff,pin_delay_ps,"
                                      "written_delay_ps,verdict\n"));
    CHECK_THAT(csv, ContainsSubstring("sg13g2_inv_1,A,rise,3.01,3.01,3.01,3.01,50,50,pass\n"));
    CHECK_THAT(csv, ContainsSubstring("sg13g2_inv_1,A,fall,3.01,2.91,2.91,2.91,50,50,fail\n"));

    CHECK_THAT(check_line(good, "typ"), ContainsSubstring("| pass"));
    CHECK_THAT(check_line(bad, "typ"), ContainsSubstring("| FAIL"));
}

TEST_CASE("the flip-flop state of the largest charge is picked in either order", "[capacitance]")
{
    std::printf("capacitance: flip-flop state picking\n");
    std::vector<std::string> names = {"D=0 Q=0", "D=0 Q=1"};
    StatePick up = largest_state(names, {2.9, 3.1});
    CHECK(up.position == 1);
    CHECK(up.state == "D=0 Q=1");
    CHECK(up.value == 3.1);
    StatePick down = largest_state(names, {3.1, 2.9});
    CHECK(down.position == 0);
    CHECK(down.state == "D=0 Q=0");
    CHECK(down.value == 3.1);

    StatePick middle = largest_state({"D=0 Q=0", "D=0 Q=1", "D=1 Q=0", "D=1 Q=1"}, {2.90, 2.95, 3.02, 2.99});
    CHECK(middle.state == "D=1 Q=0");
    CHECK(largest_state(names, {3.1, 3.1}).position == 0);

    CHECK_THROWS_AS(largest_state({}, {}), Error);
    CHECK_THROWS_WITH(largest_state({"D=0 Q=0"}, {2.9, 3.1}), ContainsSubstring("1 state names for 2 values"));
    CHECK_THROWS_AS(largest_state(names, {2.9, std::nan("")}), Error);
    CHECK_THROWS_AS(largest_state(names, {std::nan(""), 2.9}), Error);
}

TEST_CASE("flip-flop states are named as the bench names them, with the output that the events leave",
          "[capacitance]")
{
    std::printf("capacitance: toy flip-flop states and stored output levels\n");
    bench::FlipFlop flop = bench::read_flip_flop(toy_flop::cell());
    CHECK(flop_state_name({{"D", true}}, "Q", false) == "D=1 Q=0");
    CHECK(flop_state_name({{"CLK", false}, {"D", true}}, "Q", true) == "CLK=0 D=1 Q=1");
    CHECK(flop_state_name({}, "Q", true) == "Q=1");

    // D and CLK keep the stored state up to their edge
    for (bool stored : {false, true}) {
        bench::Sequence d = bench::reach_state(flop, stored, {{"CLK", true}, {"D", false}}, "D");
        bench::Sequence clk = bench::reach_state(flop, stored, {{"CLK", false}, {"D", true}}, "CLK");
        CHECK(output_before_edge(flop, stored, d) == stored);
        CHECK(output_before_edge(flop, stored, clk) == stored);
    }

    // RESET_B held low before its rising edge clears the state either way
    bench::State held = {{"CLK", true}, {"D", true}, {"RESET_B", false}};
    CHECK_FALSE(output_before_edge(flop, true, bench::reach_state(flop, true, held, "RESET_B")));
    CHECK_FALSE(output_before_edge(flop, false, bench::reach_state(flop, false, held, "RESET_B")));
    bench::State released = {{"CLK", true}, {"D", true}, {"RESET_B", true}};
    CHECK(output_before_edge(flop, true, bench::reach_state(flop, true, released, "RESET_B")));
}

TEST_CASE("a flip-flop pin's PWL carries its events, then the measured ramp", "[capacitance]")
{
    std::printf("capacitance: PWL of CLK from stored state 1 with D=0\n");
    bench::FlipFlop flop = bench::read_flip_flop(toy_flop::cell());
    bench::Sequence sequence = bench::reach_state(flop, true, {{"D", false}, {"CLK", false}}, "CLK");
    REQUIRE(sequence.before.size() == 4);
    FlopTiming timing = round_timing();
    CHECK(flop_edge(timing, sequence) == Approx(4.1e-9));

    // RESET_B rises, CLK rises and falls to capture 1, D falls, then CLK ramps up
    auto clk = flop_pwl(sequence, "CLK", "CLK", true, four_point_edges(), timing, false);
    std::vector<std::pair<double, double>> expected = {
        {0, 0},        {1.1e-9, 0},    {1.11e-9, 0.24}, {1.13e-9, 0.96}, {1.14e-9, 1.2}, {2.1e-9, 1.2},
        {2.11e-9, 0.96}, {2.13e-9, 0.24}, {2.14e-9, 0},    {4.1e-9, 0},     {4.13e-9, 1.2}};
    REQUIRE(clk.size() == expected.size());
    for (size_t k = 0; k < expected.size(); ++k) {
        CHECK(clk[k].first == Approx(expected[k].first).margin(1e-18));
        CHECK(clk[k].second == Approx(expected[k].second).margin(1e-12));
    }

    // The driver's input is the same waveform the other way up
    auto driver = flop_pwl(sequence, "CLK", "CLK", true, four_point_edges(), timing, true);
    REQUIRE(driver.size() == clk.size());
    for (size_t k = 0; k < clk.size(); ++k) {
        CHECK(driver[k].first == clk[k].first);
        CHECK(driver[k].second == Approx(1.2 - clk[k].second).margin(1e-12));
    }

    // A side input keeps its level after its last event
    auto d = flop_pwl(sequence, "D", "CLK", true, four_point_edges(), timing, false);
    CHECK(d.front().second == 1.2);
    CHECK(d.back().second == 0);
    CHECK(d.back().first == Approx(3.14e-9).margin(1e-18));
    CHECK(pwl_text({{0, 0}, {2.1e-9, 1.2}}) == "0 0 2.1e-09 1.2");
}

TEST_CASE("a flip-flop PWL that cannot reach its state fails", "[capacitance]")
{
    std::printf("capacitance: bad flip-flop PWLs\n");
    bench::FlipFlop flop = bench::read_flip_flop(toy_flop::cell());
    bench::Sequence sequence = bench::reach_state(flop, true, {{"D", false}, {"CLK", false}}, "CLK");
    FlopTiming timing = round_timing();
    CHECK_THROWS_WITH(flop_pwl(sequence, "CLK", "CLK", false, four_point_edges(), timing, false),
                      ContainsSubstring("stands low before its falling ramp"));
    CHECK_THROWS_WITH(flop_pwl(sequence, "Q", "CLK", true, four_point_edges(), timing, false),
                      ContainsSubstring("no starting level"));

    // A slot just shorter than an edge's 40 ps overlaps the next event
    timing.slot = 39e-12;
    CHECK_THROWS_WITH(flop_pwl(sequence, "CLK", "CLK", true, four_point_edges(), timing, false),
                      ContainsSubstring("the slot is too short"));
    timing.slot = 41e-12;
    CHECK_NOTHROW(flop_pwl(sequence, "CLK", "CLK", true, four_point_edges(), timing, false));

    bench::Sequence stuck = sequence;
    stuck.before.push_back(stuck.before.back());
    CHECK_THROWS_WITH(flop_pwl(stuck, "D", "CLK", true, four_point_edges(), round_timing(), false),
                      ContainsSubstring("leaves D at its level"));
}

TEST_CASE("the stored output must sit within 1 % of its rail at the edge", "[capacitance]")
{
    std::printf("capacitance: stored output levels at 1.2 V\n");
    CHECK_NOTHROW(require_output_level(1.1881, true, 1.2, 0.01, "deck"));
    CHECK_THROWS_WITH(require_output_level(1.1879, true, 1.2, 0.01, "deck"),
                      ContainsSubstring("so the state was not reached"));
    CHECK_NOTHROW(require_output_level(0.0119, false, 1.2, 0.01, "deck"));
    CHECK_THROWS_AS(require_output_level(0.0121, false, 1.2, 0.01, "deck"), Error);
    CHECK_THROWS_AS(require_output_level(1.2, false, 1.2, 0.01, "deck"), Error);
    CHECK_THROWS_AS(require_output_level(0, true, 1.2, 0.01, "deck"), Error);
    CHECK_THROWS_AS(require_output_level(std::nan(""), true, 1.2, 0.01, "deck"), Error);
}

TEST_CASE("garbled or missing flip-flop charge output fails", "[capacitance]")
{
    std::printf("capacitance: ngspice output of the flip-flop charge deck\n");
    auto parse = [](const std::string& file) {
        return bench::parse_ngspice_output(read_text(case_path(file)), 1, 3, file);
    };
    CHECK_THROWS_WITH(parse("flop_charge_garbled.out"), ContainsSubstring("garbled value"));
    CHECK_THROWS_WITH(parse("flop_charge_short.out"), ContainsSubstring("expected 3"));
    CHECK_THROWS_WITH(parse("charge_error.out"), ContainsSubstring("out of interval"));
    CHECK_THROWS_WITH(parse("charge_empty.out"), ContainsSubstring("0 of 1 points"));

    // sg13g2_dfrbp_1 CLK rising from D=0 Q=1 at typ
    std::vector<double> values = parse("flop_charge.out").at(0).values;
    CHECK_NOTHROW(require_output_level(values[2], true, 1.2, 0.01, "flop_charge.out"));
    CHECK(charge_capacitance(values[0], values[1], 1.2, true, "rise") == Approx(2.80816).epsilon(1e-5));

    // RESET_B rising from CLK=1 D=0 Q=1 at typ, where RESET_B held low keeps Q at 0
    std::vector<double> low = parse("flop_charge_low.out").at(0).values;
    CHECK_NOTHROW(require_output_level(low[2], false, 1.2, 0.01, "flop_charge_low.out"));
    CHECK_THROWS_WITH(require_output_level(low[2], true, 1.2, 0.01, "flop_charge_low.out"),
                      ContainsSubstring("not reached"));
}

TEST_CASE("a flip-flop pin's edges name their state in the report", "[capacitance]")
{
    std::printf("capacitance: report text with flip-flop states\n");
    PinCheck check;
    check.cell = "sg13g2_dfrbp_1";
    check.pin = "CLK";
    check.rise = passing_edge(3.01, 3.01);
    check.rise.state = "D=1 Q=0";
    check.fall = passing_edge(2.91, 2.91);
    check.fall.state = "D=0 Q=1";
    check.fall.written = 3.01;

    CHECK(edge_label(check.rise, "rise") == "rise (D=1 Q=0)");
    CHECK(edge_label(passing_edge(3.01, 3.01), "rise") == "rise");
    std::string markdown = check_markdown({check}, "typ", "the capacitance point");
    CHECK_THAT(markdown, ContainsSubstring("| sg13g2_dfrbp_1 | CLK | rise (D=1 Q=0) | 3.0100 |"));
    CHECK_THAT(markdown, ContainsSubstring("- sg13g2_dfrbp_1 CLK fall (D=0 Q=1): written 3.0100 fF"));
    CHECK_THAT(check_csv({check}), ContainsSubstring("sg13g2_dfrbp_1,CLK,fall (D=0 Q=1),3.01,"));
    CHECK_THAT(check_line(check, "typ"), ContainsSubstring("rise (D=1 Q=0) written 3.0100"));
}
