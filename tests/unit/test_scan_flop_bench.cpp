// scan flip-flop with set and reset: arcs, side states and constraints of sg13g2_sdfbbp_1
#include "bench/sequential.hpp"
#include "kit_cells.hpp"
#include "bench/sequential_bench.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <iostream>
#include <set>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const rageta::liberty::Group& kit_cell(const std::string& name)
{
    return kit_cells::typ_cell(name);
}

// Software flip-flop after the Liberty ff group: clear and preset acting
// together give clear_preset_var1, one alone its state, else a rising clock
// captures next_state
struct Model {
    const FlipFlop& flop;
    State levels;
    bool stored = false;

    Model(const FlipFlop& flop, const State& start) : flop(flop), levels(start)
    {
        for (const std::string& pin : flop.inputs)
            REQUIRE(levels.count(pin) == 1);
        REQUIRE((clearing() || presetting()));
        settle();
    }

    bool clearing() const { return levels.at(flop.clear_pin) == flop.clear_level; }
    bool presetting() const { return levels.at(flop.preset_pin) == flop.preset_level; }

    void settle()
    {
        if (clearing() && presetting())
            stored = flop.both_state == 1;
        else if (clearing())
            stored = false;
        else if (presetting())
            stored = true;
    }

    void apply(const Event& event)
    {
        INFO(event.pin << (event.level ? " rises" : " falls"));
        REQUIRE(levels.at(event.pin) != event.level);
        levels[event.pin] = event.level;
        if (clearing() || presetting())
            settle();
        else if (event.pin == flop.clock && event.level)
            stored = rageta::liberty::evaluate(flop.next_state, levels);
    }

    bool output(const std::string& pin) const { return pin == flop.q_pin ? stored : !stored; }
};

bool passes(Expect expect, bool before, bool after, bool high_seen, bool low_seen)
{
    switch (expect) {
    case Expect::rise:
        return !before && after;
    case Expect::fall:
        return before && !after;
    case Expect::stay_low:
        return !before && !high_seen;
    case Expect::stay_high:
        return before && !low_seen;
    }
    return false;
}

// The related edge at 100 and the constrained one at 100 + sign * value
bool run_passes(const FlipFlop& flop, const ConstraintPlan& plan, double value)
{
    Model model(flop, plan.start);
    for (const Event& event : plan.before)
        model.apply(event);
    bool before = model.stored;
    std::vector<std::pair<double, Event>> pair;
    if (!plan.pulse || value > 0)
        pair = {{100, plan.related_edge}, {100 + plan.sign * value, plan.constrained_edge}};
    std::stable_sort(pair.begin(), pair.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    bool high_seen = false, low_seen = false;
    for (const auto& [time, event] : pair) {
        model.apply(event);
        high_seen = high_seen || model.stored;
        low_seen = low_seen || !model.stored;
    }
    return passes(plan.expect, before, model.stored, high_seen, low_seen);
}

const rageta::results::ArcPlan& find_arc(const std::vector<rageta::results::ArcPlan>& plans,
                                         const std::string& related, const std::string& output,
                                         const std::string& when)
{
    auto found = std::find_if(plans.begin(), plans.end(), [&](const rageta::results::ArcPlan& plan) {
        return plan.related == related && plan.output == output && plan.when == when;
    });
    REQUIRE(found != plans.end());
    return *found;
}

}

TEST_CASE("the scan flop is read with clear, preset and the state of both", "[sequential]")
{
    std::cout << "scan flop: reading sg13g2_sdfbbp_1" << std::endl;
    FlipFlop flop = read_flip_flop(kit_cell("sg13g2_sdfbbp_1"));
    CHECK(flop.clock == "CLK");
    CHECK(flop.clear_pin == "RESET_B");
    CHECK(flop.preset_pin == "SET_B");
    CHECK(flop.both_state == 1);
    CHECK(flop.q_pin == "Q");
    CHECK(flop.qn_pin == "Q_N");

    // clear_preset_var1 L gives state 0; missing, equal or unknown values fail
    rageta::liberty::Group cell = kit_cell("sg13g2_sdfbbp_1");
    auto* ff = const_cast<rageta::liberty::Group*>(cell.groups("ff").at(0));
    ff->set_simple("clear_preset_var1", "L", false);
    ff->set_simple("clear_preset_var2", "H", false);
    CHECK(read_flip_flop(cell).both_state == 0);
    ff->set_simple("clear_preset_var2", "L", false);
    REQUIRE_THROWS_WITH(read_flip_flop(cell), ContainsSubstring("do not give two opposite states"));
    ff->set_simple("clear_preset_var1", "X", false);
    REQUIRE_THROWS_WITH(read_flip_flop(cell), ContainsSubstring("do not give two opposite states"));
    ff->remove_attributes("clear_preset_var1");
    REQUIRE_THROWS_WITH(read_flip_flop(cell), ContainsSubstring("clear_preset_var1"));
}

TEST_CASE("scan flop arcs take every side state that their when allows and reach their state", "[sequential]")
{
    std::cout << "scan flop: arc sequences of sg13g2_sdfbbp_1 in a software flop" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_sdfbbp_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<rageta::results::ArcPlan> plans = plan_flip_flop_arcs(cell);
    REQUIRE(plans.size() == 8);

    // The clock arc with when SCE keeps SCE high and switches SCD; the one
    // without when takes D, SCD and SCE in turn at every level of the others
    const auto& scan = find_arc(plans, "CLK", "Q", "SCE");
    const auto& plain = find_arc(plans, "CLK", "Q", "");
    CHECK(scan.states.size() == 2);
    for (const State& side : scan.states) {
        CHECK(side.at("SCE"));
        CHECK(side.count("SCD") == 0);
    }
    CHECK(plain.states.size() == 6);
    std::set<std::string> switching;
    for (const State& side : plain.states)
        for (const char* pin : {"D", "SCD", "SCE"})
            if (!side.count(pin))
                switching.insert(pin);
    CHECK(switching == std::set<std::string>{"D", "SCD", "SCE"});
    CHECK(find_arc(plans, "RESET_B", "Q", "").states.size() == 16);

    size_t replayed = 0;
    for (const auto& plan : plans) {
        for (const State& side : plan.states) {
            for (const Sequence& sequence : arc_sequences(flop, plan, side)) {
                INFO(plan.related << "->" << plan.output << " " << plan.timing_type << " when " << plan.when);
                Model model(flop, sequence.start);
                for (const Event& event : sequence.before)
                    model.apply(event);
                CHECK(model.output(sequence.output) == !sequence.output_rises);
                for (const auto& [pin, level] : side)
                    CHECK(model.levels.at(pin) == level);
                if (!plan.when.empty())
                    CHECK(rageta::liberty::evaluate(rageta::liberty::parse_function(plan.when), model.levels));
                model.apply(sequence.measured);
                CHECK(model.output(sequence.output) == sequence.output_rises);
                ++replayed;
            }
        }
    }
    // 2 and 6 clock side states with two edges on each output, 16 states for each of four async arcs
    CHECK(replayed == 2 * (2 * 2 + 6 * 2) + 4 * 16);
}

TEST_CASE("scan flop constraints: a select pin is searched storing either level, non_seq releases both", "[sequential]")
{
    std::cout << "scan flop: constraint plans of sg13g2_sdfbbp_1 in a software flop" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_sdfbbp_1");
    FlipFlop flop = read_flip_flop(cell);
    std::vector<ConstraintPlan> plans = plan_constraints(cell);
    // D and SCD 4 tables each, SCE 4 tables at two states, RESET_B 3, SET_B 5, CLK 2
    REQUIRE(plans.size() == 4 + 4 + 8 + 3 + 5 + 2);

    std::map<std::string, int> variants;
    for (const ConstraintPlan& plan : plans) {
        INFO(plan.pin << " " << plan.timing_type << " " << plan.table << " at " << plan.variant);
        CHECK(run_passes(flop, plan, 50));
        CHECK_FALSE(run_passes(flop, plan, -50));
        if (plan.timing_type == "setup_rising" || plan.timing_type == "hold_rising") {
            CHECK_FALSE(plan.variant.empty());
            ++variants[plan.pin + " " + plan.timing_type + " " + plan.table];
        }
    }
    CHECK(variants.at("SCE setup_rising rise_constraint") == 2);
    CHECK(variants.at("SCE hold_rising fall_constraint") == 2);
    CHECK(variants.at("SCD setup_rising rise_constraint") == 1);
    CHECK(variants.at("D hold_rising fall_constraint") == 1);

    // SCE rising stores 1 at SCD=1 D=0 and 0 at SCD=0 D=1
    std::vector<Expect> sce;
    for (const ConstraintPlan& plan : plans)
        if (plan.pin == "SCE" && plan.timing_type == "setup_rising" && plan.table == "rise_constraint")
            sce.push_back(plan.expect);
    REQUIRE(sce.size() == 2);
    CHECK(sce[0] != sce[1]);

    // Non-sequential: both act at the start (state 1), setup releases SET_B
    // first so that RESET_B clears, hold releases it last so that it keeps 1
    int non_seq = 0;
    for (const ConstraintPlan& plan : plans) {
        if (plan.timing_type.rfind("non_seq_", 0) != 0)
            continue;
        ++non_seq;
        CHECK(plan.start.at("RESET_B") == false);
        CHECK(plan.start.at("SET_B") == false);
        CHECK(plan.before.empty());
        CHECK(plan.related_edge.pin == "RESET_B");
        CHECK(plan.related_edge.level);
        CHECK(plan.constrained_edge.pin == "SET_B");
        CHECK(plan.constrained_edge.level);
        if (plan.timing_type == "non_seq_setup_rising") {
            CHECK(plan.sign == -1);
            CHECK(plan.trigger_second);
            CHECK(plan.expect == Expect::fall);
        } else {
            CHECK(plan.sign == 1);
            CHECK_FALSE(plan.trigger_second);
            CHECK(plan.expect == Expect::stay_high);
        }
    }
    CHECK(non_seq == 2);
}

TEST_CASE("non_seq plans refuse a cell without both, an asserting edge and a pin outside the pair", "[sequential]")
{
    std::cout << "scan flop: garbled non_seq groups fail" << std::endl;
    auto with_timing = [](const std::string& related, const std::string& type) {
        rageta::liberty::Group cell = kit_cell("sg13g2_sdfbbp_1");
        for (const rageta::liberty::Group* pin : cell.groups("pin"))
            if (pin->name() == "SET_B")
                for (const rageta::liberty::Group* timing : pin->groups("timing"))
                    if (timing->value("timing_type") == "non_seq_setup_rising") {
                        auto* group = const_cast<rageta::liberty::Group*>(timing);
                        group->set_simple("related_pin", related, true);
                        group->set_simple("timing_type", type, false);
                    }
        return cell;
    };
    REQUIRE_THROWS_WITH(plan_constraints(with_timing("CLK", "non_seq_setup_rising")),
                        ContainsSubstring("one constrained and one related"));
    REQUIRE_THROWS_WITH(plan_constraints(with_timing("RESET_B", "non_seq_setup_falling")),
                        ContainsSubstring("assert clear or preset instead of releasing"));
    // The non_seq group of the scan flop moved onto the reset of a flip-flop that has no preset
    rageta::liberty::Group moved;
    for (const rageta::liberty::Group* pin : kit_cell("sg13g2_sdfbbp_1").groups("pin"))
        if (pin->name() == "SET_B")
            for (const rageta::liberty::Group* timing : pin->groups("timing"))
                if (timing->value("timing_type") == "non_seq_setup_rising")
                    moved = *timing;
    REQUIRE(moved.type == "timing");
    rageta::liberty::Group cell = kit_cell("sg13g2_dfrbp_1");
    cell.group("pin", "RESET_B")->add_group(moved);
    REQUIRE_THROWS_WITH(plan_constraints(cell), ContainsSubstring("needs a cell with clear and preset"));
}

TEST_CASE("tables searched at two side states merge into the worst entry by entry", "[sequential]")
{
    std::cout << "scan flop: worst of two searches, in both orders" << std::endl;
    rageta::results::ConstraintResult a;
    a.pin = "SCE";
    a.related = "CLK";
    a.timing_type = "setup_rising";
    a.table = "rise_constraint";
    a.index_1 = {0.02, 0.5};
    a.index_2 = {0.02, 0.5};
    a.values = {{0.10, 0.30}, {-0.05, 0.20}};
    a.points.resize(4);
    for (size_t k = 0; k < 4; ++k) {
        a.points[k].value = a.values[k / 2][k % 2];
        a.points[k].side = "SCD=1 D=0";
    }
    rageta::results::ConstraintResult b = a;
    b.values = {{0.12, 0.25}, {-0.04, 0.20}};
    for (size_t k = 0; k < 4; ++k) {
        b.points[k].value = b.values[k / 2][k % 2];
        b.points[k].side = "SCD=0 D=1";
    }
    rageta::results::ConstraintResult other = a;
    other.table = "fall_constraint";

    for (bool swapped : {false, true}) {
        std::vector<rageta::results::ConstraintResult> tables =
            swapped ? std::vector{b, other, a} : std::vector{a, other, b};
        std::vector<rageta::results::ConstraintResult> merged = merge_worst(tables);
        REQUIRE(merged.size() == 2);
        const auto& worst = merged[swapped ? 0 : 0];
        CHECK(worst.table == "rise_constraint");
        CHECK(worst.values == std::vector<std::vector<double>>{{0.12, 0.30}, {-0.04, 0.20}});
        CHECK(worst.points[0].side == "SCD=0 D=1");
        CHECK(worst.points[1].side == "SCD=1 D=0");
        CHECK(worst.points[2].side == "SCD=0 D=1");
        CHECK(merged[1].table == "fall_constraint");
    }

    rageta::results::ConstraintResult regridded = b;
    regridded.index_2 = {0.02, 0.6};
    REQUIRE_THROWS_WITH(merge_worst({a, regridded}), ContainsSubstring("unequal indexes"));
    rageta::results::ConstraintResult garbled = b;
    garbled.values[1][0] = std::nan("");
    REQUIRE_THROWS_WITH(merge_worst({a, garbled}), ContainsSubstring("is not a number"));
}

TEST_CASE("a scan flop run starts from the asynchronous input that its target asserts", "[sequential]")
{
    std::cout << "scan flop: operating points of recovery and removal" << std::endl;
    const rageta::liberty::Group& cell = kit_cell("sg13g2_sdfbbp_1");
    for (const ConstraintPlan& plan : plan_constraints(cell)) {
        if (plan.timing_type != "recovery_rising" && plan.timing_type != "removal_rising")
            continue;
        INFO(plan.pin << " " << plan.timing_type);
        // Only the constrained pin acts at the operating point, and no clock edge comes before the pair
        bool set = plan.pin == "SET_B";
        CHECK(plan.start.at("SET_B") == !set);
        CHECK(plan.start.at("RESET_B") == set);
        for (const Event& event : plan.before)
            CHECK(event.pin != "CLK");
    }
    // A state of 1 with neither acting starts from the preset, a state of 0 from the clear
    FlipFlop flop = read_flip_flop(cell);
    Sequence high = reach_state(flop, true, {}, "test");
    CHECK(high.start.at("SET_B") == false);
    CHECK(high.start.at("RESET_B") == true);
    REQUIRE(high.before.size() == 1);
    CHECK(high.before[0].pin == "SET_B");
    Sequence low = reach_state(flop, false, {}, "test");
    CHECK(low.start.at("RESET_B") == false);
    CHECK(low.start.at("SET_B") == true);
}
