// latch bench planning
#include "bench/sequential.hpp"
#include "kit_cells.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const rageta::liberty::Group& kit_cell(const std::string& name)
{
    return kit_cells::typ_cell(name);
}

std::string events_text(const Event& event)
{
    return event.pin + (event.level ? "+" : "-");
}

// A level-sensitive latch in software: open at the enable's active level,
// where the state follows data_in, and cleared or preset first
struct Latch {
    const FlipFlop& flop;
    State levels;
    bool stored = false;

    Latch(const FlipFlop& latch, const State& start) : flop(latch), levels(start)
    {
        if (!flop.clear_pin.empty() && levels.at(flop.clear_pin) == flop.clear_level) {
            stored = false;
            return;
        }
        REQUIRE(is_open());
        stored = rageta::liberty::evaluate(flop.next_state, levels);
    }

    bool is_open() const { return levels.at(flop.clock) == flop.clock_level; }

    void apply(const Event& event)
    {
        REQUIRE(levels.at(event.pin) != event.level);
        levels[event.pin] = event.level;
        if (!flop.clear_pin.empty() && levels.at(flop.clear_pin) == flop.clear_level)
            stored = false;
        else if (!flop.preset_pin.empty() && levels.at(flop.preset_pin) == flop.preset_level)
            stored = true;
        else if (is_open())
            stored = rageta::liberty::evaluate(flop.next_state, levels);
    }
};

}

TEST_CASE("a latch is read with its enable, and a garbled one fails", "[sequential]")
{
    std::cout << "latch: reading sg13g2_dlhq_1 and sg13g2_dllrq_1" << std::endl;
    FlipFlop high = read_flip_flop(kit_cell("sg13g2_dlhq_1"));
    CHECK(high.latch);
    CHECK(high.clock == "GATE");
    CHECK(high.clock_level);
    FlipFlop low = read_flip_flop(kit_cell("sg13g2_dllrq_1"));
    CHECK(low.clock == "GATE_N");
    CHECK_FALSE(low.clock_level);
    CHECK(low.clear_pin == "RESET_B");

    rageta::liberty::Group garbled = kit_cell("sg13g2_dlhq_1");
    rageta::liberty::Group* latch = const_cast<rageta::liberty::Group*>(garbled.groups("latch").at(0));
    latch->set_simple("enable", "GATE & D", true);
    REQUIRE_THROWS_WITH(read_flip_flop(garbled), ContainsSubstring("is not one pin or its inversion"));
}

TEST_CASE("the sequences of sg13g2_dlhq_1 reach their state and give the measured edge", "[sequential]")
{
    std::cout << "latch: sequences of sg13g2_dlhq_1 in a software latch" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_dlhq_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<rageta::results::ArcPlan> plans = plan_flip_flop_arcs(cell);
    REQUIRE(plans.size() == 2);
    for (const rageta::results::ArcPlan& plan : plans) {
        INFO(plan.related << "->" << plan.output << " " << plan.timing_type);
        for (const State& side : plan.states) {
            std::vector<Sequence> sequences = arc_sequences(flop, plan, side);
            REQUIRE(sequences.size() == 2);
            for (const Sequence& sequence : sequences) {
                Latch model(flop, sequence.start);
                for (const Event& event : sequence.before)
                    model.apply(event);
                bool before = model.stored;
                model.apply(sequence.measured);
                CHECK(before == !sequence.output_rises);
                CHECK(model.stored == sequence.output_rises);
                if (plan.timing_type == "combinational")
                    CHECK(sequence.measured.pin == "D");
                else
                    CHECK(sequence.measured.pin == "GATE");
            }
        }
    }
}

TEST_CASE("latch setup and hold take the closing edge, the pulse width opens the latch", "[sequential]")
{
    std::cout << "latch: constraints of sg13g2_dlhq_1 in a software latch" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_dlhq_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<ConstraintPlan> plans = plan_constraints(cell);
    REQUIRE(plans.size() == 5);
    for (const ConstraintPlan& plan : plans) {
        INFO(plan.timing_type << " " << plan.table);
        Latch model(flop, plan.start);
        for (const Event& event : plan.before)
            model.apply(event);
        if (plan.timing_type == "min_pulse_width") {
            CHECK(plan.related_edge.level == flop.clock_level);
            CHECK_FALSE(plan.trigger_second);
            bool before = model.stored;
            model.apply(plan.related_edge);
            model.apply(plan.constrained_edge);
            CHECK(before != model.stored);
            continue;
        }
        CHECK(plan.related_edge.pin == "GATE");
        CHECK_FALSE(plan.related_edge.level);

        // The constrained edge long before the closing edge passes, long after it holds the old state
        bool old_state = model.stored;
        Latch early = model;
        early.apply(plan.constrained_edge);
        early.apply(plan.related_edge);
        Latch late = model;
        late.apply(plan.related_edge);
        late.apply(plan.constrained_edge);
        if (plan.timing_type == "setup_falling") {
            CHECK(plan.sign == -1);
            CHECK(plan.trigger_second);
            CHECK(early.stored != old_state);
            CHECK((plan.expect == (early.stored ? Expect::rise : Expect::fall)));
        } else {
            REQUIRE(plan.timing_type == "hold_falling");
            CHECK(plan.sign == 1);
            CHECK(late.stored == old_state);
            CHECK((plan.expect == (old_state ? Expect::stay_high : Expect::stay_low)));
        }
    }
}

TEST_CASE("sg13g2_dllrq_1: an active-low enable, its clear, and the clear's release while open", "[sequential]")
{
    std::cout << "latch: arcs of sg13g2_dllrq_1 in a software latch" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_dllrq_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<rageta::results::ArcPlan> plans = plan_flip_flop_arcs(cell);
    REQUIRE(plans.size() == 4);
    size_t replayed = 0;
    for (const rageta::results::ArcPlan& plan : plans) {
        INFO(plan.related << "->" << plan.output << " " << plan.timing_type);
        if (plan.timing_type == "clear") {
            // Open with D low holds no 1 to clear: three of four side states
            CHECK(plan.states.size() == 3);
            for (const State& side : plan.states)
                CHECK_FALSE((side.at("GATE_N") == false && side.at("D") == false));
        }
        if (plan.timing_type == "preset")
            CHECK(plan.states.size() == 1);
        for (const State& side : plan.states) {
            for (const Sequence& sequence : arc_sequences(flop, plan, side)) {
                Latch model(flop, sequence.start);
                for (const Event& event : sequence.before)
                    model.apply(event);
                CHECK(model.stored == !sequence.output_rises);
                model.apply(sequence.measured);
                CHECK(model.stored == sequence.output_rises);
                if (plan.timing_type == "falling_edge")
                    CHECK(events_text(sequence.measured) == "GATE_N-");
                if (plan.timing_type == "preset") {
                    // RESET_B released with the latch open and D high
                    CHECK(events_text(sequence.measured) == "RESET_B+");
                    CHECK(sequence.output_rises);
                    CHECK(model.levels.at("GATE_N") == false);
                    CHECK(model.levels.at("D"));
                }
                if (plan.timing_type == "clear")
                    CHECK(events_text(sequence.measured) == "RESET_B-");
                ++replayed;
            }
        }
    }
    // D and GATE_N two edges each, clear three states, release one
    CHECK(replayed == 2 + 2 + 3 + 1);
}

TEST_CASE("sg13g2_dllrq_1: recovery and removal of the clear take the closing edge", "[sequential]")
{
    std::cout << "latch: constraints of sg13g2_dllrq_1 in a software latch" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_dllrq_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<ConstraintPlan> plans = plan_constraints(cell);
    REQUIRE(plans.size() == 8);
    int async = 0;
    for (const ConstraintPlan& plan : plans) {
        INFO(plan.pin << " " << plan.timing_type << " " << plan.table);
        CHECK(plan.variant.empty());
        Latch model(flop, plan.start);
        for (const Event& event : plan.before)
            model.apply(event);
        bool before = model.stored;
        if (plan.pulse) {
            model.apply(plan.related_edge);
            model.apply(plan.constrained_edge);
            CHECK(model.stored != before);
            continue;
        }
        // related edge at 100, constrained at 100 + sign * value
        auto run = [&](double value) {
            Latch copy = model;
            bool high = false, low = false;
            std::vector<std::pair<double, Event>> pair = {{100, plan.related_edge},
                                                          {100 + plan.sign * value, plan.constrained_edge}};
            std::stable_sort(pair.begin(), pair.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
            for (const auto& entry : pair) {
                copy.apply(entry.second);
                high = high || copy.stored;
                low = low || !copy.stored;
            }
            switch (plan.expect) {
            case Expect::rise: return !before && copy.stored;
            case Expect::fall: return before && !copy.stored;
            case Expect::stay_low: return !before && !high;
            case Expect::stay_high: return before && !low;
            }
            return false;
        };
        CHECK(run(50));
        CHECK_FALSE(run(-50));
        CHECK(events_text(plan.related_edge) == "GATE_N+");
        if (plan.pin == "RESET_B") {
            ++async;
            CHECK(plan.start.at("RESET_B") == false);
            CHECK(events_text(plan.constrained_edge) == "RESET_B+");
            if (plan.timing_type == "recovery_rising") {
                CHECK(plan.sign == -1);
                CHECK(plan.trigger_second);
                CHECK(plan.expect == Expect::rise);
            } else {
                CHECK(plan.timing_type == "removal_rising");
                CHECK(plan.sign == 1);
                CHECK(plan.expect == Expect::stay_low);
            }
        }
    }
    CHECK(async == 2);
}
