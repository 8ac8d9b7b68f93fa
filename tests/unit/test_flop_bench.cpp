// flip-flop bench tests
#include "bench/characterise.hpp"
#include "bench/sequential.hpp"
#include "bench/sequential_bench.hpp"
#include "liberty/function.hpp"
#include "toy_flop.hpp"
#include "util/error.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <array>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using rageta::results::SearchStep;

namespace {

const double ps = 1e-12;

// Software flip-flop: an asserted clear or preset sets the state, otherwise a
// rising clock captures next_state
struct Model {
    const FlipFlop& flop;
    State levels;
    bool stored = false;
    std::vector<bool> captures;

    Model(const FlipFlop& flop, const State& start) : flop(flop), levels(start)
    {
        for (const std::string& pin : flop.inputs)
            REQUIRE(levels.count(pin) == 1);
        REQUIRE((clearing() || presetting()));
        stored = !clearing();
    }

    bool clearing() const { return !flop.clear_pin.empty() && levels.at(flop.clear_pin) == flop.clear_level; }
    bool presetting() const { return !flop.preset_pin.empty() && levels.at(flop.preset_pin) == flop.preset_level; }

    void apply(const Event& event)
    {
        INFO(event.pin << (event.level ? " rises" : " falls"));
        REQUIRE(levels.at(event.pin) != event.level);
        levels[event.pin] = event.level;
        if (clearing()) {
            stored = false;
        } else if (presetting()) {
            stored = true;
        } else if (event.pin == flop.clock && event.level) {
            stored = rageta::liberty::evaluate(flop.next_state, levels);
            captures.push_back(stored);
        }
    }

    bool output(const std::string& pin) const { return pin == flop.q_pin ? stored : !stored; }
};

std::string events_text(const std::vector<Event>& events)
{
    std::string text;
    for (const Event& event : events)
        text += (text.empty() ? "" : " ") + event.pin + (event.level ? "+" : "-");
    return text;
}

const ArcPlan& find_arc(const std::vector<ArcPlan>& plans, const std::string& related, const std::string& output)
{
    auto found = std::find_if(plans.begin(), plans.end(), [&](const ArcPlan& plan) {
        return plan.related == related && plan.output == output;
    });
    REQUIRE(found != plans.end());
    return *found;
}

// One constraint run in the software flop: the earlier events at 0, 1, 2 ...,
// the related edge at 100 and the constrained edge at 100 + sign * value. A
// pulse no wider than zero never reaches the pin.
struct Run {
    bool before = false;
    bool after = false;
    bool high_after = false;
    bool low_after = false;
    double switched = -1;
};

Run run_constraint(const FlipFlop& flop, const ConstraintPlan& plan, double value)
{
    Model model(flop, plan.start);
    for (const Event& event : plan.before)
        model.apply(event);
    Run run;
    run.before = model.stored;

    std::vector<std::pair<double, Event>> pair;
    if (!plan.pulse || value > 0)
        pair = {{100, plan.related_edge}, {100 + plan.sign * value, plan.constrained_edge}};
    std::stable_sort(pair.begin(), pair.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    for (const auto& [time, event] : pair) {
        bool was = model.stored;
        model.apply(event);
        if (model.stored != was)
            run.switched = time;
        run.high_after = run.high_after || model.stored;
        run.low_after = run.low_after || !model.stored;
    }
    run.after = model.stored;
    return run;
}

bool passes(Expect expect, const Run& run)
{
    switch (expect) {
    case Expect::rise:
        return !run.before && run.after;
    case Expect::fall:
        return run.before && !run.after;
    case Expect::stay_low:
        return !run.before && !run.high_after;
    case Expect::stay_high:
        return run.before && !run.low_after;
    }
    return false;
}

// The control script's search, with a pass rule in place of ngspice
SearchRecord search(const std::function<bool(double)>& pass, double centre, double half = 200 * ps,
                    int doublings = 3, int bisections = 10)
{
    SearchRecord record;
    record.reference_delay = 40 * ps;
    double width = half;
    bool low_ok = false, high_ok = false;
    while (record.brackets < doublings + 1 && !record.split) {
        low_ok = pass(centre - width);
        high_ok = pass(centre + width);
        record.steps.push_back({centre - width, low_ok});
        record.steps.push_back({centre + width, high_ok});
        ++record.brackets;
        if (low_ok == high_ok)
            width *= 2;
        else
            record.split = true;
    }
    double good = centre, bad = centre;
    if (record.split) {
        good = low_ok ? centre - width : centre + width;
        bad = low_ok ? centre + width : centre - width;
        for (int step = 0; step < bisections; ++step) {
            double value = (good + bad) / 2;
            bool ok = pass(value);
            record.steps.push_back({value, ok});
            (ok ? good : bad) = value;
        }
    }
    record.value = good;
    record.fail_value = bad;
    return record;
}

// The lines that the control script echoes for these records
// references gives the number of shared reference runs echoed first, from
// column first_column on
std::string echoed(const std::vector<SearchRecord>& records, size_t references = 0, size_t first_column = 0)
{
    std::ostringstream text;
    text.precision(12);
    for (size_t column = first_column; column < first_column + references; ++column)
        text << "rageta_reference " << column << " " << records.front().reference_delay << " 1\n";
    for (size_t entry = 0; entry < records.size(); ++entry) {
        const SearchRecord& record = records[entry];
        for (const SearchStep& step : record.steps)
            text << "rageta_step " << entry << " " << step.value << " " << step.pass << "\n";
        text << "rageta_point " << entry << " " << record.value << " " << record.fail_value << " "
             << record.reference_delay << " 1 " << record.brackets << " " << record.split << "\n";
    }
    return text.str();
}

std::string replaced(const std::string& text, const std::string& old_text, const std::string& new_text)
{
    size_t at = text.find(old_text);
    REQUIRE(at != std::string::npos);
    return text.substr(0, at) + new_text + text.substr(at + old_text.size());
}

Sweeps search_sweeps()
{
    Sweeps sweeps;
    sweeps.bound_pct = 5;
    sweeps.bound_ps = 2;
    sweeps.screen_within = 0.1;
    sweeps.constraint_half_ps = 200;
    sweeps.constraint_doublings = 3;
    sweeps.constraint_bisections = 10;
    return sweeps;
}

}

TEST_CASE("flip-flop arc sequences reach their state before the measured edge", "[sequential]")
{
    std::cout << "sequential: toy flop arc sequences replayed in a software flop" << std::endl;
    FlipFlop flop = read_flip_flop(toy_flop::cell());
    std::vector<ArcPlan> plans = plan_flip_flop_arcs(toy_flop::cell());
    REQUIRE(plans.size() == 4);

    // Every sequence of every side state
    size_t replayed = 0;
    for (const ArcPlan& plan : plans) {
        for (const State& side : plan.states) {
            for (const Sequence& sequence : arc_sequences(flop, plan, side)) {
                INFO(plan.related << "->" << plan.output << " " << plan.timing_type << ", output rises "
                                  << sequence.output_rises << ", events " << events_text(sequence.before));
                bool stored = (sequence.output == flop.q_pin) != sequence.output_rises;
                Model model(flop, sequence.start);
                for (const Event& event : sequence.before)
                    model.apply(event);
                CHECK(model.stored == stored);
                for (bool captured : model.captures)
                    CHECK(captured == stored);
                for (const auto& [pin, level] : side)
                    CHECK(model.levels.at(pin) == level);
                model.apply(sequence.measured);
                CHECK(model.output(sequence.output) == sequence.output_rises);
                ++replayed;
            }
        }
    }
    CHECK(replayed == 12);

    // Clock to Q: output rises, then falls
    std::vector<Sequence> clocked = arc_sequences(flop, find_arc(plans, "CLK", "Q"), {});
    REQUIRE(clocked.size() == 2);
    CHECK(clocked[0].output_rises);
    CHECK_FALSE(clocked[1].output_rises);
    CHECK(clocked[1].start.at("D"));
    CHECK(events_text(clocked[1].before) == "RESET_B+ CLK+ CLK- D-");
    CHECK(events_text({clocked[1].measured}) == "CLK+");

    // Clear and preset on the reset pin
    const ArcPlan& clear = find_arc(plans, "RESET_B", "Q");
    const ArcPlan& preset = find_arc(plans, "RESET_B", "Q_N");
    CHECK(clear.timing_type == "clear");
    CHECK(preset.timing_type == "preset");
    CHECK(clear.states.size() == 4);
    for (const State& side : clear.states) {
        std::vector<Sequence> cleared = arc_sequences(flop, clear, side);
        REQUIRE(cleared.size() == 1);
        CHECK(events_text({cleared[0].measured}) == "RESET_B-");
        CHECK_FALSE(cleared[0].output_rises);
        std::vector<Sequence> preset_sequences = arc_sequences(flop, preset, side);
        REQUIRE(preset_sequences.size() == 1);
        CHECK(preset_sequences[0].output == "Q_N");
        CHECK(preset_sequences[0].output_rises);
    }
    std::cout << "sequential: " << replayed << " sequences replayed" << std::endl;
}

TEST_CASE("flip-flop constraint plans pass far on one side and fail far on the other", "[sequential]")
{
    std::cout << "sequential: toy flop constraint plans in a software flop" << std::endl;
    FlipFlop flop = read_flip_flop(toy_flop::cell());
    std::vector<ConstraintPlan> plans = plan_constraints(toy_flop::cell());

    struct Expected {
        std::string pin, timing_type, table;
        int sign;
        Expect expect;
        std::string edges;
        bool trigger_second;
    };
    const std::vector<Expected> expected = {
        {"CLK", "min_pulse_width", "rise_constraint", 1, Expect::rise, "CLK+ CLK-", false},
        {"CLK", "min_pulse_width", "fall_constraint", 1, Expect::rise, "CLK- CLK+", true},
        {"D", "hold_rising", "rise_constraint", 1, Expect::fall, "CLK+ D+", false},
        {"D", "hold_rising", "fall_constraint", 1, Expect::rise, "CLK+ D-", false},
        {"D", "setup_rising", "rise_constraint", -1, Expect::rise, "CLK+ D+", false},
        {"D", "setup_rising", "fall_constraint", -1, Expect::fall, "CLK+ D-", false},
        {"RESET_B", "recovery_rising", "rise_constraint", -1, Expect::rise, "CLK+ RESET_B+", false},
        {"RESET_B", "removal_rising", "rise_constraint", 1, Expect::stay_low, "CLK+ RESET_B+", false},
        {"RESET_B", "min_pulse_width", "fall_constraint", 1, Expect::fall, "RESET_B- RESET_B+", false}};
    REQUIRE(plans.size() == expected.size());

    for (size_t k = 0; k < plans.size(); ++k) {
        const ConstraintPlan& plan = plans[k];
        const Expected& want = expected[k];
        INFO(plan.pin << " " << plan.timing_type << " " << plan.table);
        CHECK(plan.pin == want.pin);
        CHECK(plan.timing_type == want.timing_type);
        CHECK(plan.table == want.table);
        CHECK(plan.sign == want.sign);
        CHECK(plan.expect == want.expect);
        CHECK(events_text({plan.related_edge, plan.constrained_edge}) == want.edges);
        CHECK(plan.pulse == (want.timing_type == "min_pulse_width"));
        CHECK(plan.trigger_second == want.trigger_second);
        CHECK(plan.output == "Q");

        // Far on the passing side, then far on the failing side
        Run wide = run_constraint(flop, plan, 50);
        CHECK(passes(plan.expect, wide));
        CHECK_FALSE(passes(plan.expect, run_constraint(flop, plan, -50)));
        if (plan.expect == Expect::rise || plan.expect == Expect::fall)
            CHECK(wide.switched == (plan.trigger_second ? 150 : 100));
    }
}

TEST_CASE("constraint search check on a clean and on tampered records", "[sequential]")
{
    std::cout << "sequential: constraint search records, clean and tampered" << std::endl;
    const double centre = -2.74232 * ps;
    const double boundary = 3 * ps;
    const double resolution = 400 * ps / 1024;
    auto after_boundary = [&](double value) { return value >= boundary; };
    SearchRecord clean = search(after_boundary, centre);

    SECTION("the kit's hold centre splits at once and bisects to the true value")
    {
        REQUIRE(clean.steps.size() == 12);
        CHECK(clean.steps[0].value == Approx(-202.74232 * ps));
        CHECK(clean.steps[1].value == Approx(197.25768 * ps));
        CHECK_FALSE(clean.steps[0].pass);
        CHECK(clean.steps[1].pass);
        rageta::results::ConstraintPoint point = check_search(clean, centre, 200 * ps, 3, 10, "R3");
        CHECK(point.value >= boundary);
        CHECK(point.value - boundary < resolution);
        CHECK(point.fail_value < boundary);
        CHECK(point.value - point.fail_value == Approx(resolution));
        CHECK(point.brackets == 1);
        CHECK(point.steps.size() == 12);
    }
    SECTION("pass below and fail above reach the same boundary from below")
    {
        SearchRecord swapped = search([&](double value) { return value <= boundary; }, centre);
        rageta::results::ConstraintPoint point = check_search(swapped, centre, 200 * ps, 3, 10, "swapped");
        CHECK(point.value <= boundary);
        CHECK(boundary - point.value < resolution);
        CHECK(point.fail_value > boundary);
    }
    SECTION("a bracket that splits after two doublings")
    {
        SearchRecord wide = search([](double value) { return value >= 700 * ps; }, centre);
        REQUIRE(wide.brackets == 3);
        REQUIRE(wide.steps.size() == 16);
        CHECK(wide.steps[4].value == Approx(centre - 800 * ps));
        rageta::results::ConstraintPoint point = check_search(wide, centre, 200 * ps, 3, 10, "wide");
        CHECK(point.value >= 700 * ps);
        CHECK(point.value - 700 * ps < 1600 * ps / 1024);

        SearchRecord early = wide;
        early.steps[3].pass = true;
        REQUIRE_THROWS_WITH(check_search(early, centre, 200 * ps, 3, 10, "early"), ContainsSubstring("split early"));
    }
    SECTION("a bracket that never splits fails naming its centre")
    {
        SearchRecord never = search([](double value) { return value >= 5000 * ps; }, centre);
        REQUIRE_FALSE(never.split);
        REQUIRE(never.brackets == 4);
        REQUIRE_THROWS_WITH(check_search(never, centre, 200 * ps, 3, 10, "never"),
                            ContainsSubstring("around -2.74232 ps never split"));
    }
    SECTION("each tampering fails")
    {
        SearchRecord record = clean;
        std::string message;
        SECTION("bracket end off centre")
        {
            record.steps[0].value += 0.1 * ps;
            message = "bracket 0 is not centre plus and minus 200 ps";
        }
        SECTION("bisection step off the middle")
        {
            record.steps[5].value += 0.1 * ps;
            message = "bisection step 5 is not the middle";
        }
        SECTION("bracket verdict that does not split")
        {
            record.steps[1].pass = false;
            message = "bracket 0 did not split";
        }
        SECTION("bisection verdict that contradicts the next step")
        {
            record.steps[6].pass = !record.steps[6].pass;
            message = "bisection step 7 is not the middle";
        }
        SECTION("last verdict that contradicts the result")
        {
            record.steps.back().pass = !record.steps.back().pass;
            message = "echoed result does not match";
        }
        SECTION("echoed passing end")
        {
            record.value += 0.1 * ps;
            message = "echoed result does not match";
        }
        SECTION("echoed failing end")
        {
            record.fail_value -= 0.1 * ps;
            message = "echoed result does not match";
        }
        SECTION("one step short")
        {
            record.steps.pop_back();
            message = "11 search steps, expected 12";
        }
        SECTION("one step too many")
        {
            record.steps.push_back(record.steps.back());
            message = "13 search steps, expected 12";
        }
        SECTION("more brackets than the doublings allow")
        {
            record.brackets = 5;
            message = "5 brackets is out of range";
        }
        SECTION("zero reference delay")
        {
            record.reference_delay = 0;
            message = "reference delay 0 ns is not positive";
        }
        SECTION("negative reference delay")
        {
            record.reference_delay = -40 * ps;
            message = "reference delay -0.04 ns is not positive";
        }
        REQUIRE_THROWS_WITH(check_search(record, centre, 200 * ps, 3, 10, "tampered"), ContainsSubstring(message));
    }
}

TEST_CASE("constraint tables read back from echoed searches", "[sequential]")
{
    std::cout << "sequential: toy flop removal and hold tables from echoed searches" << std::endl;
    std::vector<ConstraintPlan> plans = plan_constraints(toy_flop::cell());
    const ConstraintPlan& removal = plans[7];
    const ConstraintPlan& hold = plans[3];
    REQUIRE(removal.timing_type == "removal_rising");
    REQUIRE(hold.timing_type == "hold_rising");

    // Each entry starts from its neighbour's result, the first from the kit's 7.77 ns
    auto records = [](double reference_delay) {
        std::vector<SearchRecord> entries;
        double centre = 7.77e-9;
        for (int entry = 0; entry < 9; ++entry) {
            double boundary = 7.7e-9 + entry * 10 * ps;
            entries.push_back(search([&](double value) { return value >= boundary; }, centre));
            entries.back().reference_delay = reference_delay;
            centre = entries.back().value;
        }
        return entries;
    };
    long transients = 0;
    rageta::results::ConstraintResult table =
        read_constraint(removal, echoed(records(0), 3), search_sweeps(), "removal", transients);
    CHECK(table.values[0][0] == Approx(7.7).margin(0.0004));
    CHECK(table.values[0][2] == Approx(7.72).margin(0.0004));
    CHECK(table.values[1][2] == Approx(7.73).margin(0.0004));
    CHECK(table.points[0].reference_delay == 0);
    CHECK(transients == 3 + 9 * 12);

    // One reference a related slew, no fewer and no more
    REQUIRE_THROWS_WITH(read_constraint(removal, echoed(records(0), 2), search_sweeps(), "removal", transients),
                        ContainsSubstring("2 reference runs, expected one a related slew"));
    REQUIRE_THROWS_WITH(read_constraint(removal, echoed(records(0), 4), search_sweeps(), "removal", transients),
                        ContainsSubstring("4 reference runs"));

    // A toggling output needs its reference delay
    REQUIRE_THROWS_WITH(read_constraint(hold, echoed(records(0), 3), search_sweeps(), "hold", transients),
                        ContainsSubstring("reference delay 0 ns is not positive"));
    table = read_constraint(hold, echoed(records(40 * ps), 3), search_sweeps(), "hold", transients);
    CHECK(table.points[4].reference_delay == Approx(0.04));
}

TEST_CASE("echoed search lines that are garbled or incomplete fail naming the line", "[sequential]")
{
    std::cout << "sequential: echoed search lines, clean and garbled" << std::endl;
    const std::string clean = "rageta_step 0 -2.0274232e-10 0\n"
                              "rageta_step 0 1.9725768e-10 1\n"
                              "rageta_point 0 1.9725768e-10 -2.0274232e-10 4.1e-11 1 1 1\n"
                              "doAnalyses: TRAN:  Timestep too small\n"
                              "rageta_step 1 -2.5e-10 1\n"
                              "rageta_step 1 1.5e-10 0\n"
                              "rageta_point 1 -2.5e-10 1.5e-10 3.9e-11 1 1 1\n";

    SECTION("clean text")
    {
        std::vector<SearchRecord> records = parse_search(clean, 2, "clean");
        REQUIRE(records.size() == 2);
        CHECK(records[0].steps.size() == 2);
        CHECK(records[0].steps[1].value == 1.9725768e-10);
        CHECK(records[0].steps[1].pass);
        CHECK(records[0].value == 1.9725768e-10);
        CHECK(records[0].fail_value == -2.0274232e-10);
        CHECK(records[0].reference_delay == 4.1e-11);
        CHECK(records[0].brackets == 1);
        CHECK(records[0].split);
        CHECK(records[1].steps[0].pass);
        CHECK_FALSE(records[1].steps[1].pass);
        CHECK(records[1].reference_delay == 3.9e-11);
    }
    SECTION("each fault")
    {
        std::string text;
        std::string message;
        SECTION("garbled step value")
        {
            text = replaced(clean, "-2.5e-10 1\n", "-2.5e-1O 1\n");
            message = "line 5";
        }
        SECTION("step value that is nan")
        {
            text = replaced(clean, "1.9725768e-10 1\n", "nan 1\n");
            message = "line 2";
        }
        SECTION("verdict that is neither 0 nor 1")
        {
            text = replaced(clean, "1.5e-10 0\n", "1.5e-10 2\n");
            message = "line 6";
        }
        SECTION("bracket count that is not whole")
        {
            text = replaced(clean, "3.9e-11 1 1 1\n", "3.9e-11 1 1.5 1\n");
            message = "line 7";
        }
        SECTION("step of an unknown entry")
        {
            text = replaced(clean, "rageta_step 1 -2.5e-10", "rageta_step 2 -2.5e-10");
            message = "line 5";
        }
        SECTION("result of a fractional entry")
        {
            text = replaced(clean, "rageta_point 1 ", "rageta_point 0.5 ");
            message = "line 7";
        }
        SECTION("duplicate result")
        {
            text = clean + "rageta_point 1 -2.5e-10 1.5e-10 3.9e-11 1 1 1\n";
            message = "line 8";
        }
        SECTION("step after its entry's result")
        {
            text = clean + "rageta_step 0 1e-12 1\n";
            message = "line 8";
        }
        SECTION("reference verdict of 0")
        {
            text = replaced(clean, "4.1e-11 1 1 1\n", "4.1e-11 0 1 1\n");
            message = "line 3";
        }
        SECTION("extra field on a step")
        {
            text = replaced(clean, "-2.0274232e-10 0\n", "-2.0274232e-10 0 0\n");
            message = "line 1";
        }
        SECTION("extra field on a result")
        {
            text = replaced(clean, "3.9e-11 1 1 1\n", "3.9e-11 1 1 1 0\n");
            message = "line 7";
        }
        SECTION("result cut short")
        {
            text = replaced(clean, "3.9e-11 1 1 1\n", "3.9e-11 1\n");
            message = "line 7";
        }
        SECTION("missing entry")
        {
            text = clean.substr(0, clean.find("rageta_step 1"));
            message = "no result for entry 1";
        }
        REQUIRE_THROWS_WITH(parse_search(text, 2, "echo"), ContainsSubstring(message));
    }
}

TEST_CASE("side state screening keeps the fewest states that cover the slowest", "[sequential]")
{
    std::cout << "sequential: side state screening" << std::endl;
    const Sweeps sweeps = search_sweeps();
    const std::array<bool, 4> all_used = {true, true, true, true};
    auto same = [](double value) { return std::array<double, 4>{value, value, value, value}; };

    // At 0.3 ns the bound is 15 ps, so a state within 1.5 ps covers the slowest.
    const double within = 0.1 * 0.05 * 0.3;

    SECTION("the slower of two states, in both orders")
    {
        std::vector<std::vector<std::array<double, 4>>> slow_first = {{same(0.3)}, {same(0.2)}};
        std::vector<std::vector<std::array<double, 4>>> slow_second = {{same(0.2)}, {same(0.3)}};
        CHECK(screen_states(slow_first, all_used, sweeps) == std::vector<size_t>{0});
        CHECK(screen_states(slow_second, all_used, sweeps) == std::vector<size_t>{1});
    }
    SECTION("the slower of two states that both cover every point, in both orders")
    {
        std::vector<std::vector<std::array<double, 4>>> slow_first = {{same(0.3)}, {same(0.3 - 0.5 * within)}};
        std::vector<std::vector<std::array<double, 4>>> slow_second = {{same(0.3 - 0.5 * within)}, {same(0.3)}};
        CHECK(screen_states(slow_first, all_used, sweeps) == std::vector<size_t>{0});
        CHECK(screen_states(slow_second, all_used, sweeps) == std::vector<size_t>{1});
    }
    SECTION("a state just within the slowest is not needed beside it")
    {
        std::vector<std::vector<std::array<double, 4>>> states = {{same(0.3 - 0.99 * within), same(0.2)},
                                                                  {same(0.3), same(0.3)}};
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{1});
        std::swap(states[0], states[1]);
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{0});
    }
    SECTION("a state slowest at one point and not at another keeps both")
    {
        std::vector<std::vector<std::array<double, 4>>> states = {{same(0.3), same(0.3)},
                                                                  {same(0.2), same(0.4)}};
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{0, 1});

        // Just within at the first point, the second state covers both alone
        states[1][0] = same(0.3 - 0.99 * within);
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{1});
        states[1][0] = same(0.3 - 1.01 * within);
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{0, 1});
        std::swap(states[0], states[1]);
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{0, 1});
    }
    SECTION("unused quantities are ignored")
    {
        std::vector<std::vector<std::array<double, 4>>> states = {{{0.3, 0.1, 0.3, 0.1}}, {{0.2, 0.1, 0.2, 0.9}}};
        CHECK(screen_states(states, all_used, sweeps) == std::vector<size_t>{0, 1});
        CHECK(screen_states(states, {true, true, true, false}, sweeps) == std::vector<size_t>{0});
    }
    SECTION("mismatched or missing points fail")
    {
        std::vector<std::vector<std::array<double, 4>>> mismatched = {{same(0.3), same(0.3)}, {same(0.3)}};
        REQUIRE_THROWS_WITH(screen_states(mismatched, all_used, sweeps), ContainsSubstring("different points"));
        REQUIRE_THROWS_WITH(screen_states({{}, {}}, all_used, sweeps), ContainsSubstring("different points"));
        REQUIRE_THROWS_WITH(screen_states({}, all_used, sweeps), ContainsSubstring("no side state"));
    }
}

TEST_CASE("sequence quantities check the output level before and after the edge", "[sequential]")
{
    std::cout << "sequential: sequence quantities and their settled levels" << std::endl;
    FlipFlop flop = read_flip_flop(toy_flop::cell());
    std::vector<ArcPlan> plans = plan_flip_flop_arcs(toy_flop::cell());
    const ArcPlan& clear = find_arc(plans, "RESET_B", "Q");
    const ArcPlan& clocked = find_arc(plans, "CLK", "Q");
    std::vector<Sequence> clear_sequences = arc_sequences(flop, clear, clear.states[0]);
    std::vector<Sequence> clocked_sequences = arc_sequences(flop, clocked, clocked.states[0]);
    Header header;
    header.vdd = 1.2;
    header.derate = 0.6;

    SECTION("a clean clear arc gives cell_fall only")
    {
        Quantities q = sequence_quantities({60e-12, 30e-12, 1.2, 0.0}, clear, clear_sequences, header, 0.01, "clear");
        CHECK(q.cell_fall == Approx(0.06));
        CHECK(q.fall_transition == Approx(0.05));
        CHECK(q.cell_rise == 0);
        CHECK(q.rise_transition == 0);
    }
    SECTION("a clean rising_edge arc gives both edges")
    {
        Quantities q = sequence_quantities({40e-12, 24e-12, 0.0, 1.2, 50e-12, 18e-12, 1.2, 0.0}, clocked,
                                           clocked_sequences, header, 0.01, "clocked");
        CHECK(q.cell_rise == Approx(0.04));
        CHECK(q.rise_transition == Approx(0.04));
        CHECK(q.cell_fall == Approx(0.05));
        CHECK(q.fall_transition == Approx(0.03));
    }
    SECTION("levels just within and just past settled_fraction")
    {
        CHECK_NOTHROW(sequence_quantities({60e-12, 30e-12, 1.2 * 0.991, 1.2 * 0.009}, clear, clear_sequences, header,
                                          0.01, "clear"));
        REQUIRE_THROWS_WITH(sequence_quantities({60e-12, 30e-12, 1.2 * 0.987, 0.0}, clear, clear_sequences, header,
                                                0.01, "clear"),
                            ContainsSubstring("before the measured edge"));
        REQUIRE_THROWS_WITH(sequence_quantities({60e-12, 30e-12, 1.2, 1.2 * 0.013}, clear, clear_sequences, header,
                                                0.01, "clear"),
                            ContainsSubstring("output ends at"));
        REQUIRE_THROWS_WITH(sequence_quantities({40e-12, 24e-12, 1.2 * 0.013, 1.2, 50e-12, 18e-12, 1.2, 0.0}, clocked,
                                                clocked_sequences, header, 0.01, "clocked"),
                            ContainsSubstring("Q rising: output is"));
    }
    SECTION("wrong counts, non-positive delays and missing edges fail")
    {
        REQUIRE_THROWS_WITH(sequence_quantities({60e-12, 30e-12, 1.2}, clear, clear_sequences, header, 0.01, "clear"),
                            ContainsSubstring("expected 4 values, found 3"));
        REQUIRE_THROWS_WITH(
            sequence_quantities({60e-12, 30e-12, 1.2, 0.0, 0.0}, clear, clear_sequences, header, 0.01, "clear"),
            ContainsSubstring("expected 4 values, found 5"));
        REQUIRE_THROWS_WITH(sequence_quantities({0.0, 30e-12, 1.2, 0.0}, clear, clear_sequences, header, 0.01, "clear"),
                            ContainsSubstring("non-positive delay"));
        REQUIRE_THROWS_WITH(sequence_quantities({40e-12, 24e-12, 0.0, 1.2}, clocked, {clocked_sequences[0]}, header,
                                                0.01, "clocked"),
                            ContainsSubstring("do not measure the edges"));
    }
}

TEST_CASE("search order walks each row and turns at its end", "[sequential]")
{
    std::cout << "sequential: search order of 4x4 and 1x4 tables" << std::endl;
    for (auto [rows, columns] : {std::pair<size_t, size_t>{4, 4}, {1, 4}}) {
        INFO(rows << "x" << columns);
        std::vector<std::pair<size_t, size_t>> order = search_order(rows, columns);
        REQUIRE(order.size() == rows * columns);
        std::vector<std::pair<size_t, size_t>> sorted = order;
        std::sort(sorted.begin(), sorted.end());
        CHECK(std::adjacent_find(sorted.begin(), sorted.end()) == sorted.end());
        CHECK(order.front() == std::pair<size_t, size_t>{0, 0});
        for (const auto& [row, column] : order)
            CHECK((row < rows && column < columns));
        for (size_t k = 1; k < order.size(); ++k) {
            size_t row_step = order[k].first > order[k - 1].first ? order[k].first - order[k - 1].first
                                                                  : order[k - 1].first - order[k].first;
            size_t column_step = order[k].second > order[k - 1].second ? order[k].second - order[k - 1].second
                                                                       : order[k - 1].second - order[k].second;
            CHECK(row_step + column_step == 1);
        }
    }
    CHECK(search_order(4, 4)[4] == std::pair<size_t, size_t>{1, 3});
}

TEST_CASE("crossing offset interpolates a shape and fails outside it", "[sequential]")
{
    std::cout << "sequential: crossing offset of a made-up edge shape" << std::endl;
    EdgeShape shape;
    shape.lower = 0.1;
    shape.upper = 0.9;
    shape.points = {{10, 0}, {11, 0.1}, {13, 0.6}, {14, 0.9}, {16, 1}};
    CHECK(crossing_offset(shape, 0.35) == Approx(2.0));
    CHECK(crossing_offset(shape, 0.6) == Approx(3.0));
    CHECK(crossing_offset(shape, 0.95) == Approx(5.0));
    CHECK(crossing_offset(shape, 0.05) == Approx(0.5));
    for (double share : {0.0, 1.0, -0.1, 1.1, std::numeric_limits<double>::quiet_NaN()})
        REQUIRE_THROWS_WITH(crossing_offset(shape, share), ContainsSubstring("does not cross"));
    REQUIRE_THROWS_AS(crossing_offset(EdgeShape{}, 0.5), rageta::Error);
}

TEST_CASE("constraint tables split into one job a related slew and read back whole", "[sequential]")
{
    std::cout << "sequential: toy flop hold table searched in column parts" << std::endl;
    std::vector<ConstraintPlan> plans = plan_constraints(toy_flop::cell());
    const ConstraintPlan& hold = plans[3];
    REQUIRE(hold.timing_type == "hold_rising");
    auto parts = constraint_parts(hold);
    REQUIRE(parts.size() == hold.index_2.size());
    for (size_t column = 0; column < parts.size(); ++column) {
        REQUIRE(parts[column].size() == hold.index_1.size());
        for (size_t row = 0; row < parts[column].size(); ++row)
            CHECK(parts[column][row] == std::pair<size_t, size_t>{row, column});
    }

    // Each column starts from the kit's value and searches down its rows,
    // with boundaries that differ in both axes
    std::vector<std::string> texts, where;
    for (size_t column = 0; column < parts.size(); ++column) {
        std::vector<SearchRecord> records;
        double centre = hold.kit_values.at(0).at(column) * 1e-9;
        for (size_t row = 0; row < parts[column].size(); ++row) {
            double boundary = (7.7 + 0.01 * static_cast<double>(row) + 0.03 * static_cast<double>(column)) * 1e-9;
            records.push_back(search([&](double value) { return value >= boundary; }, centre));
            centre = records.back().value;
        }
        texts.push_back(echoed(records, 1, column));
        where.push_back("column " + std::to_string(column));
    }
    long transients = 0;
    rageta::results::ConstraintResult table = read_constraint_parts(hold, texts, search_sweeps(), where, transients);
    CHECK(table.values[0][0] == Approx(7.7).margin(0.0004));
    CHECK(table.values[2][0] == Approx(7.72).margin(0.0004));
    CHECK(table.values[0][2] == Approx(7.76).margin(0.0004));
    CHECK(table.values[2][2] == Approx(7.78).margin(0.0004));
    CHECK(transients == 3 + 9 * 12);

    // Missing, extra or swapped parts fail
    std::vector<std::string> short_texts(texts.begin(), texts.end() - 1);
    std::vector<std::string> short_where(where.begin(), where.end() - 1);
    REQUIRE_THROWS_WITH(read_constraint_parts(hold, short_texts, search_sweeps(), short_where, transients),
                        ContainsSubstring("2 job outputs for 3 parts"));
    std::vector<std::string> swapped = texts;
    std::swap(swapped[0], swapped[2]);
    REQUIRE_THROWS_WITH(read_constraint_parts(hold, swapped, search_sweeps(), where, transients),
                        ContainsSubstring("other related slews"));
    std::vector<std::string> two_references = texts;
    two_references[1] = "rageta_reference 0 4e-11 1\n" + two_references[1];
    REQUIRE_THROWS_WITH(read_constraint_parts(hold, two_references, search_sweeps(), where, transients),
                        ContainsSubstring("2 reference runs"));
}

TEST_CASE("a flip-flop input's charge needs the stored state before each ramp", "[sequential]")
{
    std::cout << "sequential: toy flop charge runs and their stored states" << std::endl;
    FlipFlop flop = read_flip_flop(toy_flop::cell());
    rageta::bench::Header header;
    header.vdd = 1.2;
    header.input_rise = 0.5;
    header.input_fall = 0.4;

    // A rising RESET_B ramp starts with the clear asserted, whatever was asked
    CHECK(charge_stored_states(flop, "RESET_B", true) == std::array<bool, 2>{false, true});
    CHECK(charge_stored_states(flop, "RESET_B", false) == std::array<bool, 2>{false, false});
    CHECK(charge_stored_states(flop, "D", true) == std::array<bool, 2>{true, true});

    // Q within 1 % of its rail before each ramp, charges of the right sign, each
    // over the swing to its delay threshold (0.6 V rising, 0.72 V falling)
    std::vector<double> values = {-3.0e-15, 1.2, 2.9e-15, 1.2};
    PinCapacitance c = sequence_charge_capacitance(values, header, {true, true}, 0.01, "clean");
    CHECK(c.rise == Approx(0.005));
    CHECK(c.fall == Approx(0.0029 / 0.72));

    values[3] = 1.2 - 0.013;
    REQUIRE_THROWS_WITH(sequence_charge_capacitance(values, header, {true, true}, 0.01, "off the rail"),
                        ContainsSubstring("before the falling ramp"));
    values[3] = 1.2 - 0.011;
    CHECK_NOTHROW(sequence_charge_capacitance(values, header, {true, true}, 0.01, "just within"));
    REQUIRE_THROWS_WITH(sequence_charge_capacitance(values, header, {false, true}, 0.01, "wrong state"),
                        ContainsSubstring("before the rising ramp"));
    values[0] = 3.0e-15;
    REQUIRE_THROWS_WITH(sequence_charge_capacitance(values, header, {true, true}, 0.01, "sign"),
                        ContainsSubstring("wrong sign"));
    REQUIRE_THROWS_WITH(sequence_charge_capacitance({1, 2}, header, {true, true}, 0.01, "short"),
                        ContainsSubstring("expected 4 values"));
}
