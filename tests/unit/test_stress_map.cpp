// stress map tests
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <optional>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::string kit_spice = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
const std::string kit_cdl = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl";
const std::string kit_typ_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const std::string ngspice_cases = std::string(RAGETA_SOURCE_DIR) + "/tests/cases/ngspice/";

std::string deck_template()
{
    return rageta::read_text(rageta::project_root() + "/bench/templates/stress_deck.sp");
}

std::string control_template()
{
    return rageta::read_text(rageta::project_root() + "/bench/templates/stress_control.sp");
}

const rageta::liberty::Group& kit_cell(const std::string& name)
{
    static const rageta::liberty::Group library = rageta::liberty::read_file(kit_typ_liberty);
    const rageta::liberty::Group* cell = library.group("cell", name);
    if (!cell)
        throw rageta::Error("kit Liberty has no cell " + name);
    return *cell;
}

StressPlan kit_plan(const std::string& cell)
{
    return plan_stress_map(read_subckt(kit_spice, cell), read_pininfo(kit_cdl, cell), kit_cell(cell), 1.2, "mos_tt",
                           25, deck_template(), control_template());
}

// Liberty cell of the given body
rageta::liberty::Group liberty_cell(const std::string& name, const std::string& body)
{
    rageta::liberty::Group library =
        rageta::liberty::parse("library (test) {\n  cell (" + name + ") {\n" + body + "  }\n}\n", "test.lib");
    return *library.group("cell", name);
}

// Flip-flop cell with outputs Q and QN and the given ff attributes
rageta::liberty::Group flip_flop_cell(const std::string& attributes, const std::string& extra = "")
{
    return liberty_cell("test_ff", "    pin (Q) {\n      direction : \"output\";\n      function : \"IQ\";\n    }\n"
                                   "    pin (QN) {\n      direction : \"output\";\n      function : \"IQN\";\n    }\n"
                                   "    ff (IQ,IQN) {\n" + attributes + "    }\n" + extra);
}

StressFlipFlop read_test_flip_flop(const std::string& attributes)
{
    std::optional<StressFlipFlop> flip_flop = read_stress_flip_flop(flip_flop_cell(attributes));
    REQUIRE(flip_flop);
    return *flip_flop;
}

// Subcircuit with one inverter per input, each PMOS on its own input
Subckt wide_cell(int inputs, std::vector<PinInfo>& pins)
{
    std::string ports = "Y";
    std::string body;
    pins = {{"Y", PinDirection::output}};
    for (int i = 0; i < inputs; ++i) {
        std::string pin = "I" + std::to_string(i);
        ports += " " + pin;
        pins.push_back({pin, PinDirection::input});
        body += "XP" + std::to_string(i) + " Y " + pin + " VDD VDD sg13_lv_pmos w=1u l=130n\n";
    }
    pins.push_back({"VDD", PinDirection::bidirectional});
    pins.push_back({"VSS", PinDirection::bidirectional});
    std::string text = ".subckt wide " + ports + " VDD VSS\n" + body + ".ends\n";
    return parse_subckt(text, "wide.sp", "wide");
}

// Combinational map of gate nets given by their low column, one point a vector
StressMap hand_map(const std::vector<std::string>& inputs, const std::map<std::string, std::vector<bool>>& low)
{
    StressMap map;
    map.cell = "hand";
    map.inputs = inputs;
    map.vectors = stress_vectors(inputs);
    for (size_t index = 0; index < map.vectors.size(); ++index)
        map.points.push_back({index, std::nullopt, false});
    for (const auto& [net, column] : low) {
        map.gate_nets.push_back(net);
        map.low[net] = column;
    }
    return map;
}

using LowRule = std::function<bool(const std::map<std::string, bool>&, bool)>;

// Sequential map whose gate nets are low by a rule on each vector and state
StressMap hand_flip_flop_map(const std::vector<std::string>& inputs, const std::string& attributes,
                             const std::map<std::string, LowRule>& rules)
{
    StressMap map;
    map.cell = "test_ff";
    map.inputs = inputs;
    map.vectors = stress_vectors(inputs);
    map.flip_flop = read_test_flip_flop(attributes);
    map.points = plan_stress_walk(map.cell, inputs, map.flip_flop).points;
    for (const auto& [net, rule] : rules) {
        map.gate_nets.push_back(net);
        for (const StressPoint& point : map.points)
            map.low[net].push_back(rule(map.vectors[point.vector], *point.state));
    }
    return map;
}

// Replay a walk on the ff group's behaviour: each sampled point must hold its
// state, and a rising clock edge must move nothing else.
void replay(const StressWalk& walk, const StressFlipFlop& flip_flop, const std::vector<std::string>& inputs)
{
    std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
    std::optional<bool> state;
    const std::map<std::string, bool>* previous = nullptr;
    std::vector<int> sampled(walk.points.size(), 0);
    for (size_t step = 0; step < walk.steps.size(); ++step) {
        const std::map<std::string, bool>& levels = walk.steps[step].levels;
        INFO("step " << step);
        REQUIRE(levels.size() == inputs.size());
        bool rising = previous && !previous->at(flip_flop.clock) && levels.at(flip_flop.clock);
        if (rising)
            for (const std::string& input : inputs)
                if (input != flip_flop.clock)
                    CHECK(levels.at(input) == previous->at(input));
        if (std::optional<bool> forced = forced_state(flip_flop, levels))
            state = forced;
        else if (rising)
            state = rageta::liberty::evaluate(flip_flop.next_state, levels);

        if (walk.steps[step].point) {
            size_t index = *walk.steps[step].point;
            REQUIRE(index < walk.points.size());
            const StressPoint& point = walk.points[index];
            ++sampled[index];
            REQUIRE(state);
            REQUIRE(point.state);
            CHECK(*state == *point.state);
            CHECK(levels == vectors.at(point.vector));
            CHECK(point.forced == forced_state(flip_flop, levels).has_value());
        }
        previous = &levels;
    }
    CHECK(sampled == std::vector<int>(walk.points.size(), 1));

    // Check each vector: one forced point, or one point in each state
    for (size_t index = 0; index < vectors.size(); ++index) {
        std::vector<StressPoint> found;
        for (const StressPoint& point : walk.points)
            if (point.vector == index)
                found.push_back(point);
        std::optional<bool> forced = forced_state(flip_flop, vectors[index]);
        INFO("vector " << index);
        if (forced) {
            REQUIRE(found.size() == 1);
            CHECK(*found[0].state == *forced);
        } else {
            REQUIRE(found.size() == 2);
            CHECK(*found[0].state != *found[1].state);
        }
    }
}

// Latch cell with outputs Q and QN and the given latch attributes
rageta::liberty::Group latch_cell(const std::string& attributes, const std::string& extra = "")
{
    return liberty_cell("test_latch", "    pin (Q) {\n      direction : \"output\";\n      function : \"IQ\";\n    }\n"
                                      "    pin (QN) {\n      direction : \"output\";\n      function : \"IQN\";\n    }\n"
                                      "    latch (IQ,IQN) {\n" + attributes + "    }\n" + extra);
}

StressLatch read_test_latch(const std::string& attributes)
{
    std::optional<StressLatch> latch = read_stress_latch(latch_cell(attributes));
    REQUIRE(latch);
    return *latch;
}

// Latch map whose gate nets are low by a rule on each vector and state
StressMap hand_latch_map(const std::vector<std::string>& inputs, const std::string& attributes,
                         const std::map<std::string, LowRule>& rules)
{
    StressMap map;
    map.cell = "test_latch";
    map.inputs = inputs;
    map.vectors = stress_vectors(inputs);
    map.latch = read_test_latch(attributes);
    map.points = plan_stress_walk(map.cell, inputs, *map.latch).points;
    for (const auto& [net, rule] : rules) {
        map.gate_nets.push_back(net);
        for (const StressPoint& point : map.points)
            map.low[net].push_back(rule(map.vectors[point.vector], *point.state));
    }
    return map;
}

// Replay a walk on the latch group's behaviour: each sampled point must hold
// its state, and the enable must never change in a step that moves another input.
void replay_latch(const StressWalk& walk, const StressLatch& latch, const std::vector<std::string>& inputs)
{
    std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
    std::optional<bool> state;
    const std::map<std::string, bool>* previous = nullptr;
    std::vector<int> sampled(walk.points.size(), 0);
    for (size_t step = 0; step < walk.steps.size(); ++step) {
        const std::map<std::string, bool>& levels = walk.steps[step].levels;
        INFO("step " << step);
        REQUIRE(levels.size() == inputs.size());
        if (previous && previous->at(latch.enable.pin) != levels.at(latch.enable.pin))
            for (const std::string& input : inputs)
                if (input != latch.enable.pin)
                    CHECK(levels.at(input) == previous->at(input));
        if (std::optional<bool> forced = forced_state(latch, levels))
            state = forced;

        if (walk.steps[step].point) {
            size_t index = *walk.steps[step].point;
            REQUIRE(index < walk.points.size());
            const StressPoint& point = walk.points[index];
            ++sampled[index];
            REQUIRE(state);
            REQUIRE(point.state);
            CHECK(*state == *point.state);
            CHECK(levels == vectors.at(point.vector));
            CHECK(point.forced == forced_state(latch, levels).has_value());
        }
        previous = &levels;
    }
    CHECK(sampled == std::vector<int>(walk.points.size(), 1));

    // Check each vector: one forced point, or one point in each state
    for (size_t index = 0; index < vectors.size(); ++index) {
        std::vector<StressPoint> found;
        for (const StressPoint& point : walk.points)
            if (point.vector == index)
                found.push_back(point);
        std::optional<bool> forced = forced_state(latch, vectors[index]);
        INFO("vector " << index);
        if (forced) {
            REQUIRE(found.size() == 1);
            CHECK(*found[0].state == *forced);
        } else {
            REQUIRE(found.size() == 2);
            CHECK(*found[0].state != *found[1].state);
        }
    }
}

// Levels at the step whose clock edge captures the state of a point
std::map<std::string, bool> capture_levels(const StressWalk& walk, size_t point, const std::string& clock)
{
    size_t sample = 0;
    while (walk.steps.at(sample).point != point)
        ++sample;
    for (size_t step = sample; step > 0; --step)
        if (walk.steps[step].levels.at(clock) && !walk.steps[step - 1].levels.at(clock))
            return walk.steps[step].levels;
    throw rageta::Error("no capturing edge before point " + std::to_string(point));
}

// Plan of a one-input cell and its parsed ngspice lines
StressMap read_levels(const std::string& lines)
{
    StressPlan plan = kit_plan("sg13g2_inv_1");
    std::vector<PointValues> points = parse_ngspice_output(lines, plan.job.points, plan.job.values, "inv.txt");
    return read_stress_map(plan, points);
}

// Levels that a kit flip-flop would give: every gate net low, outputs at their state
std::vector<PointValues> flip_flop_levels(const StressPlan& plan)
{
    std::vector<PointValues> points;
    for (size_t index = 0; index < plan.map.points.size(); ++index) {
        PointValues point{static_cast<int>(index), std::vector<double>(plan.map.gate_nets.size(), 0.0)};
        bool state = *plan.map.points[index].state;
        for (const StateOutput& output : plan.map.flip_flop->outputs)
            point.values.push_back((output.function == "IQ") == state ? 1.2 : 0.0);
        points.push_back(point);
    }
    return points;
}

}

TEST_CASE("stress job of the kit buffer walks two vectors in one transient and samples both gate nets", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_buf_1");
    std::cout << "stress: sg13g2_buf_1 job with " << plan.job.points << " points in " << plan.steps.size()
              << " steps and " << plan.job.values << " gate nets\n";
    const Job& job = plan.job;

    CHECK(plan.map.inputs == std::vector<std::string>{"A"});
    CHECK_FALSE(plan.map.flip_flop);
    REQUIRE(plan.map.vectors.size() == 2);
    CHECK(plan.map.vectors[0].at("A") == false);
    CHECK(plan.map.vectors[1].at("A") == true);
    REQUIRE(plan.map.points.size() == 2);
    CHECK(plan.map.points[1].vector == 1);
    CHECK_FALSE(plan.map.points[1].state);
    REQUIRE(plan.steps.size() == 2);
    CHECK(plan.steps[1].point == 1u);
    CHECK(plan.map.gate_nets == std::vector<std::string>{"net1", "A"});
    CHECK(plan.probes == std::vector<std::string>{"v(xdut.net1)", "v(p_a)"});
    CHECK(plan.map.device_gate == std::map<std::string, std::string>{{"XP0", "A"}, {"XP1", "net1"}});
    CHECK(job.points == 2);
    CHECK(job.values == 2);
    CHECK(job.netlist == read_subckt(kit_spice, "sg13g2_buf_1").text);

    CHECK_THAT(job.deck, ContainsSubstring(".lib cornerMOSlv.lib mos_tt\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".include cell.sp\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".temp 25\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".param edge=20p settle=2n step={edge+settle}\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".csparam step={step}\n"));
    CHECK_THAT(job.deck, ContainsSubstring("vdd vdd 0 1.2\n"));
    CHECK_THAT(job.deck, ContainsSubstring("v_a p_a 0 pwl(0 0\n+ {1*step} 0 {1*step+edge} 1.2)\n"));
    CHECK_THAT(job.deck, ContainsSubstring("xdut p_x p_a vdd vss sg13g2_buf_1\n"));

    CHECK_THAT(job.control, ContainsSubstring("set num_threads=1\nsource deck.sp\n"));
    CHECK_THAT(job.control, ContainsSubstring("let tstop = 2 * step\n"));
    CHECK_THAT(job.control, ContainsSubstring("tran $&tstep $&tstop 0 $&tmax\n"));
    CHECK_THAT(job.control, ContainsSubstring("let at = 1 * step\nmeas tran level_0 find v(xdut.net1) at=$&at\n"
                                              "meas tran level_1 find v(p_a) at=$&at\n"
                                              "echo \"rageta_point 0 $&level_0 $&level_1\"\n"));
    CHECK_THAT(job.control, ContainsSubstring("let at = 2 * step\nmeas tran level_0 find v(xdut.net1) at=$&at\n"
                                              "meas tran level_1 find v(p_a) at=$&at\n"
                                              "echo \"rageta_point 1 $&level_0 $&level_1\"\n"));
    CHECK_THAT(job.control, !ContainsSubstring("rageta_point 2"));
    CHECK_THAT(job.control, !ContainsSubstring("\nop\n"));
    CHECK_THAT(job.deck + job.control, !ContainsSubstring("{{"));
}

TEST_CASE("stress job of the kit flip-flop samples gate nets and both outputs at each point", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_dfrbp_1");
    std::cout << "stress: sg13g2_dfrbp_1 job with " << plan.job.points << " points in " << plan.steps.size()
              << " steps\n";
    REQUIRE(plan.map.flip_flop);
    CHECK(plan.map.inputs == std::vector<std::string>{"CLK", "D", "RESET_B"});
    CHECK(plan.job.points == 12);
    CHECK(plan.job.values == static_cast<int>(plan.map.gate_nets.size()) + 2);
    CHECK(plan.probes[plan.map.gate_nets.size()] == "v(p_q)");
    CHECK(plan.probes[plan.map.gate_nets.size() + 1] == "v(p_q_n)");
    CHECK_THAT(plan.job.control, ContainsSubstring("* point 2: vector CLK=0 D=0 RESET_B=1, IQ=1\n"));
    CHECK_THAT(plan.job.control, ContainsSubstring("* point 0: vector CLK=0 D=0 RESET_B=0, IQ=0 (forced)\n"));
    CHECK_THAT(plan.job.control, ContainsSubstring("let tstop = " + std::to_string(plan.steps.size()) + " * step\n"));
    CHECK_THAT(plan.job.deck, ContainsSubstring("v_clk p_clk 0 pwl(0 0\n"));
    CHECK_THAT(plan.job.deck + plan.job.control, !ContainsSubstring("{{"));
    replay({plan.map.points, plan.steps}, *plan.map.flip_flop, plan.map.inputs);
}

TEST_CASE("stress job counts its vectors up to the input limit", "[stress]")
{
    std::vector<PinInfo> pins;
    SECTION("at the limit")
    {
        Subckt cell = wide_cell(static_cast<int>(max_stress_inputs), pins);
        StressPlan plan = plan_stress_map(cell, pins, liberty_cell("wide", ""), 1.2, "mos_tt", 25, deck_template(),
                                          control_template());
        std::cout << "stress: " << max_stress_inputs << " inputs give " << plan.job.points << " vectors\n";
        CHECK(plan.job.points == 1 << max_stress_inputs);
        CHECK(plan.steps.size() == size_t(1) << max_stress_inputs);
        CHECK(plan.map.vectors.back().at("I0") == true);
        CHECK(plan.map.vectors[1].at("I0") == false);
        CHECK(plan.map.vectors[1].at("I" + std::to_string(max_stress_inputs - 1)) == true);
    }
    SECTION("one input past the limit")
    {
        Subckt cell = wide_cell(static_cast<int>(max_stress_inputs) + 1, pins);
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, liberty_cell("wide", ""), 1.2, "mos_tt", 25, deck_template(),
                                            control_template()),
                            ContainsSubstring("inputs, more than"));
    }
    SECTION("flip-flop at the limit and one input past it")
    {
        StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"I1\";\n");
        std::vector<std::string> inputs = {"CLK"};
        for (size_t i = 1; i < max_stress_inputs; ++i)
            inputs.push_back("I" + std::to_string(i));
        StressWalk walk = plan_stress_walk("test_ff", inputs, flip_flop);
        std::cout << "stress: flip-flop with " << inputs.size() << " inputs walks " << walk.points.size()
                  << " points in " << walk.steps.size() << " steps\n";
        CHECK(walk.points.size() == size_t(2) << max_stress_inputs);
        CHECK(walk.steps.size() <= size_t(8) << max_stress_inputs);
        inputs.push_back("I" + std::to_string(max_stress_inputs));
        REQUIRE_THROWS_WITH(plan_stress_walk("test_ff", inputs, flip_flop), ContainsSubstring("inputs, more than"));
    }
}

TEST_CASE("stress job refuses a cell it cannot drive or sample", "[stress]")
{
    std::vector<PinInfo> pins;
    Subckt cell = wide_cell(2, pins);
    rageta::liberty::Group kit = liberty_cell("wide", "");
    auto plan = [&](const Subckt& subckt, const std::vector<PinInfo>& infos) {
        return plan_stress_map(subckt, infos, kit, 1.2, "mos_tt", 25, deck_template(), control_template());
    };

    SECTION("port without a PININFO direction")
    {
        pins.erase(pins.begin() + 1);
        REQUIRE_THROWS_WITH(plan(cell, pins), ContainsSubstring("port I0 has no PININFO"));
    }
    SECTION("PININFO pin that is not a port")
    {
        pins.push_back({"EXTRA", PinDirection::input});
        REQUIRE_THROWS_WITH(plan(cell, pins), ContainsSubstring("EXTRA is not a port"));
    }
    SECTION("bidirectional signal pin")
    {
        pins[1].direction = PinDirection::bidirectional;
        REQUIRE_THROWS_WITH(plan(cell, pins), ContainsSubstring("I0 is bidirectional"));
    }
    SECTION("no PMOS device")
    {
        Subckt bare = parse_subckt(".subckt wide Y I0 I1 VDD VSS\nXN0 Y I0 VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n",
                                   "bare.sp", "wide");
        REQUIRE_THROWS_WITH(plan(bare, pins), ContainsSubstring("no PMOS device"));
    }
    SECTION("gate net an ngspice probe cannot carry")
    {
        Subckt odd = parse_subckt(".subckt wide Y I0 I1 VDD VSS\nXP0 Y n-1 VDD VDD sg13_lv_pmos w=1u l=130n\n.ends\n",
                                  "odd.sp", "wide");
        REQUIRE_THROWS_WITH(plan(odd, pins), ContainsSubstring("'n-1'"));
    }
    SECTION("VDD of zero")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, kit, 0, "mos_tt", 25, deck_template(), control_template()),
                            ContainsSubstring("positive VDD"));
    }
    SECTION("empty model section")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, kit, 1.2, "", 25, deck_template(), control_template()),
                            ContainsSubstring("model section"));
    }
    SECTION("template with a field the job does not fill")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, kit, 1.2, "mos_tt", 25, deck_template() + "{{load}}\n",
                                            control_template()),
                            ContainsSubstring("{{load}}"));
    }
    SECTION("Liberty cell of another name")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, liberty_cell("narrow", ""), 1.2, "mos_tt", 25,
                                            deck_template(), control_template()),
                            ContainsSubstring("Liberty cell narrow is not subcircuit wide"));
    }
    SECTION("ff group on a pin that is not an input")
    {
        rageta::liberty::Group sequential = flip_flop_cell("      clocked_on : \"CLK\";\n      next_state : \"I0\";\n");
        sequential.names[0] = "wide";
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, sequential, 1.2, "mos_tt", 25, deck_template(),
                                            control_template()),
                            ContainsSubstring("ff (IQ,IQN) reads pin CLK, which is not an input of the subcircuit"));
    }
}

TEST_CASE("gate nets that differ only in case form one group with the netlist's spelling", "[stress]")
{
    Subckt cell = parse_subckt(".subckt pair Y A VDD VSS\n"
                               "XP0 nb A VDD VDD sg13_lv_pmos w=1u l=130n\n"
                               "XP1 Y NB VDD VDD sg13_lv_pmos w=1u l=130n\n"
                               "XP2 Y a VDD VDD sg13_lv_pmos w=1u l=130n\n"
                               "XN0 nb A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                               ".ends\n",
                               "pair.sp", "pair");
    std::vector<PinInfo> pins = {{"Y", PinDirection::output}, {"A", PinDirection::input},
                                 {"VDD", PinDirection::bidirectional}, {"VSS", PinDirection::bidirectional}};
    StressPlan plan = plan_stress_map(cell, pins, liberty_cell("pair", ""), 1.2, "mos_tt", 25, deck_template(),
                                      control_template());
    CHECK(plan.map.gate_nets == std::vector<std::string>{"A", "NB"});
    CHECK(plan.probes == std::vector<std::string>{"v(p_a)", "v(xdut.nb)"});
    CHECK(plan.map.device_gate ==
          std::map<std::string, std::string>{{"XP0", "A"}, {"XP1", "NB"}, {"XP2", "A"}});
}

TEST_CASE("the ff groups of kit cells are read, and clock gates refused", "[stress]")
{
    SECTION("flip-flop with reset")
    {
        std::optional<StressFlipFlop> flip_flop = read_stress_flip_flop(kit_cell("sg13g2_dfrbp_1"));
        REQUIRE(flip_flop);
        CHECK(flip_flop->group == "ff (IQ,IQN)");
        CHECK(flip_flop->state == "IQ");
        CHECK(flip_flop->inverted_state == "IQN");
        CHECK(flip_flop->clock == "CLK");
        CHECK(flip_flop->next_state_function == "D");
        REQUIRE(flip_flop->clear);
        CHECK(flip_flop->clear->pin == "RESET_B");
        CHECK(flip_flop->clear->active == false);
        CHECK_FALSE(flip_flop->preset);
        REQUIRE(flip_flop->outputs.size() == 2);
        CHECK(flip_flop->outputs[0].pin == "Q");
        CHECK(flip_flop->outputs[1].pin == "Q_N");
        CHECK(flip_flop->outputs[1].function == "IQN");
    }
    SECTION("scan flip-flop with reset and set")
    {
        std::optional<StressFlipFlop> flip_flop = read_stress_flip_flop(kit_cell("sg13g2_sdfbbp_1"));
        REQUIRE(flip_flop);
        CHECK(flip_flop->next_state_function == "(SCE*SCD)+(!SCE*D)");
        REQUIRE(flip_flop->preset);
        CHECK(flip_flop->preset->pin == "SET_B");
        CHECK(flip_flop->both_acting == true);
    }
    SECTION("flip-flop with Q only")
    {
        std::optional<StressFlipFlop> flip_flop = read_stress_flip_flop(kit_cell("sg13g2_dfrbpq_1"));
        REQUIRE(flip_flop);
        REQUIRE(flip_flop->outputs.size() == 1);
        CHECK(flip_flop->outputs[0].pin == "Q");
    }
    SECTION("combinational cells")
    {
        for (const char* name : {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1"})
            CHECK_FALSE(read_stress_flip_flop(kit_cell(name)));
    }
    SECTION("latches hold no ff group")
    {
        for (const char* name : {"sg13g2_dlhq_1", "sg13g2_dllr_1"})
            CHECK_FALSE(read_stress_flip_flop(kit_cell(name)));
    }
    SECTION("clock gates")
    {
        for (const char* name : {"sg13g2_lgcp_1", "sg13g2_slgcp_1"}) {
            std::cout << "stress: refusing " << name << "\n";
            REQUIRE_THROWS_WITH(read_stress_flip_flop(kit_cell(name)),
                                ContainsSubstring(name) && ContainsSubstring("group, and the stress map handles only"));
            REQUIRE_THROWS_WITH(read_stress_latch(kit_cell(name)), ContainsSubstring("statetable"));
        }
    }
}

TEST_CASE("a garbled or unhandled ff group fails naming the cell and the group", "[stress]")
{
    const std::string clock = "      clocked_on : \"CLK\";\n";
    const std::string data = "      next_state : \"D\";\n";
    auto refused = [](const std::string& attributes, const std::string& message, const std::string& extra = "") {
        INFO(attributes << extra);
        REQUIRE_THROWS_WITH(read_stress_flip_flop(flip_flop_cell(attributes, extra)),
                            ContainsSubstring("test_ff ff (IQ,IQN): ") && ContainsSubstring(message));
    };

    SECTION("clock that is not a single pin")
    {
        refused("      clocked_on : \"CLK & EN\";\n" + data, "clocked_on \"CLK & EN\" is not a single input pin");
        refused("      clocked_on : \"1\";\n" + data, "clocked_on \"1\" is not a single input pin");
        refused("      clocked_on : \"IQ\";\n" + data, "clocked_on \"IQ\" is not a single input pin");
    }
    SECTION("negated clock")
    {
        refused("      clocked_on : \"!CLK\";\n" + data, "falling edge");
        refused("      clocked_on : \"CLK'\";\n" + data, "falling edge");
    }
    SECTION("second clock")
    {
        refused(clock + data + "      clocked_on_also : \"CLK2\";\n", "clocked_on_also");
    }
    SECTION("missing clock or next state")
    {
        refused(data, "has no clocked_on");
        refused(clock, "has no next_state");
    }
    SECTION("next state that cannot be read or reads the state or the clock")
    {
        refused(clock + "      next_state : \"D +\";\n", "next_state: function \"D +\"");
        refused(clock + "      next_state : \"!IQ\";\n", "reads the stored state IQ");
        refused(clock + "      next_state : \"D & CLK\";\n", "reads the clock CLK");
    }
    SECTION("clear or preset that is not a single pin")
    {
        refused(clock + data + "      clear : \"!A & !B\";\n", "clear \"!A & !B\" is not a single pin or its inverse");
        refused(clock + data + "      preset : \"!!S\";\n", "preset \"!!S\" is not a single pin or its inverse");
        refused(clock + data + "      clear : \"!CLK\";\n", "which is not a data or control input");
    }
    SECTION("clear and preset together without a single state")
    {
        const std::string both = clock + data + "      clear : \"!R\";\n      preset : \"!S\";\n";
        refused(both, "without clear_preset_var1 and clear_preset_var2");
        refused(both + "      clear_preset_var1 : \"H\";\n", "without clear_preset_var1 and clear_preset_var2");
        refused(both + "      clear_preset_var1 : \"X\";\n      clear_preset_var2 : \"L\";\n", "leave no single state");
        refused(both + "      clear_preset_var1 : \"H\";\n      clear_preset_var2 : \"H\";\n", "leave no single state");
        refused(clock + data + "      clear : \"!R\";\n      preset : \"R\";\n", "both read pin R");
        StressFlipFlop low = read_test_flip_flop(both + "      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n");
        CHECK(low.both_acting == false);
    }
    SECTION("other shapes of the group")
    {
        refused(clock + data + "      unknown_attribute : \"1\";\n", "has attribute unknown_attribute");
        refused(clock + data + "      pin (X) {\n      }\n", "holds a pin (X) group");
    }
    SECTION("no output that shows the state")
    {
        rageta::liberty::Group cell = liberty_cell(
            "test_ff", "    pin (Q) {\n      direction : \"output\";\n      function : \"D\";\n    }\n"
                       "    ff (IQ,IQN) {\n" + clock + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(cell), ContainsSubstring("test_ff ff (IQ,IQN)") &&
                                                      ContainsSubstring("no output pin's function reads IQ or IQN"));
    }
    SECTION("output function that cannot be read")
    {
        rageta::liberty::Group cell = liberty_cell(
            "test_ff", "    pin (Q) {\n      direction : \"output\";\n      function : \"IQ +\";\n    }\n"
                       "    ff (IQ,IQN) {\n" + clock + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(cell), ContainsSubstring("test_ff pin Q: function \"IQ +\""));
    }
    SECTION("state names")
    {
        rageta::liberty::Group cell = liberty_cell("test_ff", "    ff (IQ) {\n" + clock + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(cell), ContainsSubstring("test_ff ff (IQ): names 1 variables"));
    }
    SECTION("two ff groups, a bank or a state table")
    {
        rageta::liberty::Group two = flip_flop_cell(clock + data, "    ff (IQ2,IQN2) {\n" + clock + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(two),
                            ContainsSubstring("test_ff has a second ff group ff (IQ2,IQN2)"));
        rageta::liberty::Group bank =
            flip_flop_cell(clock + data, "    ff_bank (IQB,IQNB,4) {\n" + clock + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(bank),
                            ContainsSubstring("test_ff holds its state in a ff_bank (IQB,IQNB,4)"));
        rageta::liberty::Group table = flip_flop_cell(clock + data, "    statetable (\"CLK\", \"S\") {\n    }\n");
        REQUIRE_THROWS_WITH(read_stress_flip_flop(table),
                            ContainsSubstring("test_ff holds its state in a statetable (CLK,S)"));
    }
}

TEST_CASE("a combinational walk holds each vector for one sampled step", "[stress]")
{
    StressWalk walk = plan_stress_walk("hand", {"A", "B"}, std::nullopt);
    REQUIRE(walk.steps.size() == 4);
    REQUIRE(walk.points.size() == 4);
    std::vector<std::map<std::string, bool>> vectors = stress_vectors({"A", "B"});
    for (size_t index = 0; index < 4; ++index) {
        CHECK(walk.steps[index].levels == vectors[index]);
        CHECK(walk.steps[index].point == index);
        CHECK(walk.points[index].vector == index);
        CHECK_FALSE(walk.points[index].state);
    }
}

TEST_CASE("a flip-flop walk reaches each state by a clean capture or by its clear or preset", "[stress]")
{
    SECTION("kit flip-flop with reset")
    {
        std::vector<std::string> inputs = {"CLK", "D", "RESET_B"};
        StressFlipFlop flip_flop = *read_stress_flip_flop(kit_cell("sg13g2_dfrbp_1"));
        StressWalk walk = plan_stress_walk("sg13g2_dfrbp_1", inputs, flip_flop);
        std::cout << "stress: sg13g2_dfrbp_1 walks " << walk.points.size() << " points in " << walk.steps.size()
                  << " steps\n";
        CHECK(walk.points.size() == 12);
        replay(walk, flip_flop, inputs);

        // Capture the state on D, with RESET_B released
        std::map<std::string, bool> levels = capture_levels(walk, 2, "CLK");
        CHECK(levels == std::map<std::string, bool>{{"CLK", true}, {"D", true}, {"RESET_B", true}});
        levels = capture_levels(walk, 1, "CLK");
        CHECK(levels == std::map<std::string, bool>{{"CLK", true}, {"D", false}, {"RESET_B", true}});
    }
    SECTION("kit scan flip-flop with reset and set acting together")
    {
        std::vector<std::string> inputs = {"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"};
        StressFlipFlop flip_flop = *read_stress_flip_flop(kit_cell("sg13g2_sdfbbp_1"));
        StressWalk walk = plan_stress_walk("sg13g2_sdfbbp_1", inputs, flip_flop);
        std::cout << "stress: sg13g2_sdfbbp_1 walks " << walk.points.size() << " points in " << walk.steps.size()
                  << " steps\n";
        replay(walk, flip_flop, inputs);
        std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
        for (const StressPoint& point : walk.points) {
            const std::map<std::string, bool>& vector = vectors[point.vector];
            if (!vector.at("RESET_B") && !vector.at("SET_B"))
                CHECK((point.forced && *point.state));
        }
    }
    SECTION("state that no data give is set by the clear, with the clock held")
    {
        std::vector<std::string> inputs = {"CLK", "D", "R"};
        StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"1\";\n"
                                                 "      clear : \"!R\";\n");
        StressWalk walk = plan_stress_walk("test_ff", inputs, flip_flop);
        replay(walk, flip_flop, inputs);
    }
    SECTION("state that no data give is set by the preset")
    {
        std::vector<std::string> inputs = {"CLK", "S"};
        StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"0\";\n"
                                                 "      preset : \"S\";\n");
        StressWalk walk = plan_stress_walk("test_ff", inputs, flip_flop);
        replay(walk, flip_flop, inputs);
    }
    SECTION("state that nothing gives")
    {
        StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"1\";\n"
                                                 "      preset : \"!S\";\n");
        REQUIRE_THROWS_WITH(plan_stress_walk("test_ff", {"CLK", "D", "S"}, flip_flop),
                            ContainsSubstring("test_ff: ff (IQ,IQN) cannot reach IQ=0 before vector CLK=0 D=0 S=1") &&
                                ContainsSubstring("no clear sets it"));
    }
    SECTION("ff group on a pin that is not an input")
    {
        StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"E\";\n");
        REQUIRE_THROWS_WITH(plan_stress_walk("test_ff", {"CLK", "D"}, flip_flop),
                            ContainsSubstring("reads pin E, which is not an input"));
    }
}

TEST_CASE("a flip-flop walk captures with the data nearest the vector, the first in counting order on a tie",
          "[stress]")
{
    StressFlipFlop flip_flop = read_test_flip_flop("      clocked_on : \"CLK\";\n      next_state : \"A & B\";\n");

    // From A=1 B=1, IQ=0 is captured at one change rather than at A=0 B=0
    StressWalk walk = plan_stress_walk("test_ff", {"CLK", "A", "B"}, flip_flop);
    replay(walk, flip_flop, {"CLK", "A", "B"});
    REQUIRE(walk.points[6].vector == 3);
    REQUIRE(*walk.points[6].state == false);
    CHECK(capture_levels(walk, 6, "CLK") == std::map<std::string, bool>{{"CLK", true}, {"A", false}, {"B", true}});

    // The other input order breaks the tie the other way
    StressWalk swapped = plan_stress_walk("test_ff", {"CLK", "B", "A"}, flip_flop);
    replay(swapped, flip_flop, {"CLK", "B", "A"});
    REQUIRE(swapped.points[6].vector == 3);
    CHECK(capture_levels(swapped, 6, "CLK") == std::map<std::string, bool>{{"CLK", true}, {"A", true}, {"B", false}});

    // IQ=1 has a single capture, A=1 B=1, whatever the vector
    REQUIRE(*walk.points[1].state == true);
    REQUIRE(walk.points[1].vector == 0);
    CHECK(capture_levels(walk, 1, "CLK") == std::map<std::string, bool>{{"CLK", true}, {"A", true}, {"B", true}});
}

TEST_CASE("the latch groups of kit latches are read with their enable, data and clear", "[stress]")
{
    SECTION("latch with an active-high enable")
    {
        std::optional<StressLatch> latch = read_stress_latch(kit_cell("sg13g2_dlhq_1"));
        REQUIRE(latch);
        CHECK(latch->group == "latch (IQ,IQN)");
        CHECK(latch->state == "IQ");
        CHECK(latch->enable.pin == "GATE");
        CHECK(latch->enable.active == true);
        CHECK(latch->data_in_function == "D");
        CHECK_FALSE(latch->clear);
        CHECK_FALSE(latch->preset);
        REQUIRE(latch->outputs.size() == 1);
        CHECK(latch->outputs[0].pin == "Q");
    }
    SECTION("latch with an active-low enable and a clear")
    {
        std::optional<StressLatch> latch = read_stress_latch(kit_cell("sg13g2_dllrq_1"));
        REQUIRE(latch);
        CHECK(latch->enable.function == "!GATE_N");
        CHECK(latch->enable.pin == "GATE_N");
        CHECK(latch->enable.active == false);
        REQUIRE(latch->clear);
        CHECK(latch->clear->pin == "RESET_B");
        CHECK(latch->clear->active == false);
    }
    SECTION("flip-flops and combinational cells hold no latch group")
    {
        for (const char* name : {"sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1"})
            CHECK_FALSE(read_stress_latch(kit_cell(name)));
    }
}

TEST_CASE("a garbled or unhandled latch group fails naming the cell and the group", "[stress]")
{
    const std::string enable = "      enable : \"GATE\";\n";
    const std::string data = "      data_in : \"D\";\n";
    auto refused = [](const std::string& attributes, const std::string& message, const std::string& extra = "") {
        INFO(attributes << extra);
        REQUIRE_THROWS_WITH(read_stress_latch(latch_cell(attributes, extra)),
                            ContainsSubstring("test_latch latch (IQ,IQN): ") && ContainsSubstring(message));
    };

    SECTION("enable that is not a single pin or its inverse")
    {
        refused("      enable : \"GATE & D\";\n" + data,
                "enable \"GATE & D\" is not a single input pin or its inverse");
        refused("      enable : \"!!GATE\";\n" + data, "enable \"!!GATE\" is not a single input pin or its inverse");
        refused("      enable : \"1\";\n" + data, "enable \"1\" is not a single input pin or its inverse");
        refused("      enable : \"IQN\";\n" + data, "enable \"IQN\" is not a single input pin or its inverse");
    }
    SECTION("second enable")
    {
        refused(enable + data + "      enable_also : \"G2\";\n", "has enable_also, a second enable");
    }
    SECTION("missing enable or data")
    {
        refused(data, "has no enable");
        refused(enable, "has no data_in");
    }
    SECTION("data that cannot be read or reads the state or the enable")
    {
        refused(enable + "      data_in : \"D &\";\n", "data_in: function \"D &\"");
        refused(enable + "      data_in : \"D & IQ\";\n", "data_in \"D & IQ\" reads the stored state IQ");
        refused(enable + "      data_in : \"D ^ GATE\";\n", "data_in \"D ^ GATE\" reads the enable GATE");
    }
    SECTION("clear on the enable pin, and clear and preset without a single state")
    {
        refused(enable + data + "      clear : \"!GATE\";\n", "which is not a data or control input");
        refused(enable + data + "      clear : \"!R\";\n      preset : \"!S\";\n",
                "without clear_preset_var1 and clear_preset_var2");
    }
    SECTION("other shapes of the group")
    {
        refused(enable + data + "      clocked_on : \"GATE\";\n", "has attribute clocked_on");
        REQUIRE_THROWS_WITH(read_stress_latch(liberty_cell("test_latch", "    latch (IQ) {\n" + enable + data + "    }\n")),
                            ContainsSubstring("test_latch latch (IQ): names 1 variables"));
        rageta::liberty::Group quiet = liberty_cell(
            "test_latch", "    pin (Q) {\n      direction : \"output\";\n      function : \"D\";\n    }\n"
                          "    latch (IQ,IQN) {\n" + enable + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_latch(quiet), ContainsSubstring("no output pin's function reads IQ or IQN"));
    }
    SECTION("two latches, or a latch beside an ff group")
    {
        rageta::liberty::Group two = latch_cell(enable + data, "    latch (IQ2,IQN2) {\n" + enable + data + "    }\n");
        REQUIRE_THROWS_WITH(read_stress_latch(two), ContainsSubstring("test_latch has a second latch group latch (IQ2,IQN2)"));
        rageta::liberty::Group both = latch_cell(
            enable + data, "    ff (IF,IFN) {\n      clocked_on : \"GATE\";\n      next_state : \"D\";\n    }\n");
        for (auto read : {std::function<void()>([&] { read_stress_latch(both); }),
                          std::function<void()>([&] { read_stress_flip_flop(both); })})
            REQUIRE_THROWS_WITH(read(), ContainsSubstring("test_latch has both ff (IF,IFN) and latch (IQ,IQN)"));
    }
}

TEST_CASE("a latch walk forces the state under an open enable and reaches both states behind a closed one",
          "[stress]")
{
    SECTION("kit latch with an active-high enable")
    {
        std::vector<std::string> inputs = {"D", "GATE"};
        StressLatch latch = *read_stress_latch(kit_cell("sg13g2_dlhq_1"));
        StressWalk walk = plan_stress_walk("sg13g2_dlhq_1", inputs, latch);
        std::cout << "stress: sg13g2_dlhq_1 walks " << walk.points.size() << " points in " << walk.steps.size()
                  << " steps\n";
        replay_latch(walk, latch, inputs);

        // GATE=1 passes D as a forced state; GATE=0 holds either state
        REQUIRE(walk.points.size() == 6);
        std::vector<std::map<std::string, bool>> vectors = stress_vectors(inputs);
        for (const StressPoint& point : walk.points) {
            const std::map<std::string, bool>& vector = vectors[point.vector];
            INFO("vector " << point.vector);
            CHECK(point.forced == vector.at("GATE"));
            if (point.forced)
                CHECK(*point.state == vector.at("D"));
        }
    }
    SECTION("kit latch with an active-low enable and a clear that overrides it")
    {
        std::vector<std::string> inputs = {"D", "GATE_N", "RESET_B"};
        StressLatch latch = *read_stress_latch(kit_cell("sg13g2_dllrq_1"));
        StressWalk walk = plan_stress_walk("sg13g2_dllrq_1", inputs, latch);
        std::cout << "stress: sg13g2_dllrq_1 walks " << walk.points.size() << " points in " << walk.steps.size()
                  << " steps\n";
        replay_latch(walk, latch, inputs);
        CHECK(walk.points.size() == 10);
        CHECK(forced_state(latch, {{"D", true}, {"GATE_N", false}, {"RESET_B", false}}) == false);
        CHECK(forced_state(latch, {{"D", true}, {"GATE_N", false}, {"RESET_B", true}}) == true);
        CHECK(forced_state(latch, {{"D", false}, {"GATE_N", false}, {"RESET_B", true}}) == false);
        CHECK_FALSE(forced_state(latch, {{"D", true}, {"GATE_N", true}, {"RESET_B", true}}));
    }
    SECTION("data of two inputs, with the enable last and first")
    {
        StressLatch latch = read_test_latch("      enable : \"G\";\n      data_in : \"A & !B\";\n"
                                            "      preset : \"!S\";\n");
        for (const std::vector<std::string>& inputs :
             {std::vector<std::string>{"A", "B", "S", "G"}, std::vector<std::string>{"G", "S", "B", "A"}}) {
            StressWalk walk = plan_stress_walk("test_latch", inputs, latch);
            replay_latch(walk, latch, inputs);
        }
    }
    SECTION("state that no data give is set by the clear with the enable closed")
    {
        std::vector<std::string> inputs = {"D", "G", "R"};
        StressLatch latch = read_test_latch("      enable : \"G\";\n      data_in : \"1\";\n      clear : \"!R\";\n");
        replay_latch(plan_stress_walk("test_latch", inputs, latch), latch, inputs);
    }
    SECTION("state that nothing gives")
    {
        StressLatch latch = read_test_latch("      enable : \"G\";\n      data_in : \"0\";\n      clear : \"!R\";\n");
        REQUIRE_THROWS_WITH(plan_stress_walk("test_latch", {"D", "G", "R"}, latch),
                            ContainsSubstring("test_latch: latch (IQ,IQN) cannot reach IQ=1 before vector D=0 G=0 R=1") &&
                                ContainsSubstring("no preset sets it"));
    }
    SECTION("latch group on a pin that is not an input")
    {
        StressLatch latch = read_test_latch("      enable : \"G\";\n      data_in : \"E\";\n");
        REQUIRE_THROWS_WITH(plan_stress_walk("test_latch", {"D", "G"}, latch),
                            ContainsSubstring("reads pin E, which is not an input"));
    }
    SECTION("latch at the input limit and one input past it")
    {
        StressLatch latch = read_test_latch("      enable : \"G\";\n      data_in : \"I1 ^ I2\";\n");
        std::vector<std::string> inputs;
        for (size_t i = 1; i < max_stress_inputs; ++i)
            inputs.push_back("I" + std::to_string(i));
        inputs.push_back("G");
        StressWalk walk = plan_stress_walk("test_latch", inputs, latch);
        std::cout << "stress: latch with " << inputs.size() << " inputs walks " << walk.points.size()
                  << " points in " << walk.steps.size() << " steps\n";
        CHECK(walk.points.size() == size_t(3) << (max_stress_inputs - 1));
        CHECK(walk.steps.size() <= size_t(8) << max_stress_inputs);
        replay_latch(walk, latch, inputs);
        inputs.push_back("I" + std::to_string(max_stress_inputs));
        REQUIRE_THROWS_WITH(plan_stress_walk("test_latch", inputs, latch), ContainsSubstring("inputs, more than"));
    }
}

TEST_CASE("group duty of a latch weighs a held state by the p1 of its data", "[stress]")
{
    const std::string reset = "      enable : \"G\";\n      data_in : \"D\";\n      clear : \"!R\";\n";
    using Vector = std::map<std::string, bool>;
    StressMap map = hand_latch_map(
        {"D", "G", "R"}, reset,
        {{"enable_bar", [](const Vector& vector, bool) { return vector.at("G"); }},
         {"state_bar", [](const Vector&, bool state) { return state; }},
         {"data_low", [](const Vector& vector, bool state) { return !vector.at("D") && !state; }}});

    SECTION("the enable's inverse follows the enable whatever D is")
    {
        for (double data : {0.1, 0.9}) {
            CHECK_THAT(group_duty(map, "enable_bar", {{"D", data}, {"G", 0.5}, {"R", 0.5}}), WithinAbs(0.5, 1e-12));
            CHECK_THAT(group_duty(map, "enable_bar", {{"D", data}, {"G", 0.3}, {"R", 0.7}}), WithinAbs(0.3, 1e-12));
            CHECK_THAT(group_duty(map, "enable_bar", {{"D", data}, {"G", 0.7}, {"R", 0.3}}), WithinAbs(0.7, 1e-12));
        }
    }
    SECTION("IQ=1 needs the clear released and D high, unequal p1 in both orders")
    {
        // P(R=1) * (P(G=1) * P(D=1) + P(G=0) * P(D=1))
        CHECK_THAT(group_duty(map, "state_bar", {{"D", 0.2}, {"G", 0.3}, {"R", 0.7}}), WithinAbs(0.14, 1e-12));
        CHECK_THAT(group_duty(map, "state_bar", {{"D", 0.7}, {"G", 0.3}, {"R", 0.2}}), WithinAbs(0.14, 1e-12));
        CHECK_THAT(group_duty(map, "state_bar", {{"D", 0.9}, {"G", 0.5}, {"R", 0.5}}), WithinAbs(0.45, 1e-12));
    }
    SECTION("a net low on D=0 and IQ=0 counts a forced state once")
    {
        // P(D=0) * (P(R=0) + P(R=1) * (P(G=1) + P(G=0) * P(D=0)))
        CHECK_THAT(group_duty(map, "data_low", {{"D", 0.2}, {"G", 0.4}, {"R", 0.7}}),
                   WithinAbs(0.8 * (0.3 + 0.7 * (0.4 + 0.6 * 0.8)), 1e-12));
        CHECK_THAT(group_duty(map, "data_low", {{"D", 0.7}, {"G", 0.4}, {"R", 0.2}}),
                   WithinAbs(0.3 * (0.8 + 0.2 * (0.4 + 0.6 * 0.3)), 1e-12));
    }
    SECTION("data of two inputs, unequal p1 in both orders")
    {
        StressMap pair = hand_latch_map({"A", "B", "G"}, "      enable : \"!G\";\n      data_in : \"A & !B\";\n",
                                        {{"state_bar", [](const Vector&, bool state) { return state; }}});
        CHECK_THAT(group_duty(pair, "state_bar", {{"A", 0.2}, {"B", 0.7}, {"G", 0.5}}), WithinAbs(0.06, 1e-12));
        CHECK_THAT(group_duty(pair, "state_bar", {{"A", 0.7}, {"B", 0.2}, {"G", 0.5}}), WithinAbs(0.56, 1e-12));
    }
    SECTION("states of every vector sum to one")
    {
        map.low["every"] = std::vector<bool>(map.points.size(), true);
        map.gate_nets.push_back("every");
        CHECK_THAT(group_duty(map, "every", {{"D", 0.8}, {"G", 0.3}, {"R", 0.6}}), WithinAbs(1.0, 1e-12));
    }
    SECTION("a vector under an open enable with a second point fails")
    {
        StressMap garbled = map;
        size_t forced = 0;
        while (!garbled.points[forced].forced || !garbled.vectors[garbled.points[forced].vector].at("R"))
            ++forced;
        garbled.points[forced].forced = false;
        REQUIRE_THROWS_WITH(group_duty(garbled, "state_bar", {{"D", 0.5}, {"G", 0.5}, {"R", 0.5}}),
                            ContainsSubstring("does not cover vector"));
    }
}

TEST_CASE("stress job of a kit latch samples its output and fails when the latch does not hold", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_dllrq_1");
    std::cout << "stress: sg13g2_dllrq_1 job with " << plan.job.points << " points in " << plan.steps.size()
              << " steps\n";
    REQUIRE(plan.map.latch);
    CHECK_FALSE(plan.map.flip_flop);
    CHECK(plan.map.inputs == std::vector<std::string>{"D", "GATE_N", "RESET_B"});
    CHECK(plan.job.points == 10);
    CHECK(plan.probes.back() == "v(p_q)");
    CHECK_THAT(plan.job.control, ContainsSubstring("* point 0: vector D=0 GATE_N=0 RESET_B=0, IQ=0 (forced)\n"));
    CHECK_THAT(plan.job.control, ContainsSubstring("vector D=1 GATE_N=0 RESET_B=1, IQ=1 (forced)\n"));
    replay_latch({plan.map.points, plan.steps}, *plan.map.latch, plan.map.inputs);

    // Every gate net low, Q at the state
    std::vector<PointValues> points;
    for (size_t index = 0; index < plan.map.points.size(); ++index) {
        PointValues point{static_cast<int>(index), std::vector<double>(plan.map.gate_nets.size(), 0.0)};
        point.values.push_back(*plan.map.points[index].state ? 1.2 : 0.0);
        points.push_back(point);
    }
    StressMap map = read_stress_map(plan, points);
    CHECK(map.output_levels.at("Q").size() == 10);
    nlohmann::json json = stress_map_json(map);
    std::cout << "stress: sg13g2_dllrq_1 latch record " << json["latch"].dump() << "\n";
    CHECK(json["flip_flop"].is_null());
    CHECK(json["latch"]["enable"] == "!GATE_N");
    CHECK(json["latch"]["data_in"] == "D");
    CHECK(json["latch"]["clear"] == "!RESET_B");
    CHECK(json["latch"]["outputs"]["Q"] == "IQ");

    size_t held = 0;
    while (plan.map.points[held].forced)
        ++held;
    points[held].values.back() = *plan.map.points[held].state ? 0.0 : 1.2;
    REQUIRE_THROWS_WITH(read_stress_map(plan, points),
                        ContainsSubstring("sg13g2_dllrq_1 does not hold vector") && ContainsSubstring("output Q (IQ)"));
}

TEST_CASE("group duty weighs each vector by its input probabilities", "[stress]")
{
    SECTION("inverter: A is low when A=0")
    {
        StressMap map = hand_map({"A"}, {{"A", {true, false}}});
        CHECK_THAT(group_duty(map, "A", {{"A", 0.2}}), WithinAbs(0.8, 1e-12));
        CHECK_THAT(group_duty(map, "a", {{"a", 0.9}}), WithinAbs(0.1, 1e-12));
    }
    SECTION("NAND2 and NOR2 gates with unequal p1 in both orders")
    {
        // Both cells put each PMOS gate on its own input
        StressMap map = hand_map({"A", "B"}, {{"A", {true, true, false, false}}, {"B", {true, false, true, false}}});
        CHECK_THAT(group_duty(map, "A", {{"A", 0.2}, {"B", 0.7}}), WithinAbs(0.8, 1e-12));
        CHECK_THAT(group_duty(map, "B", {{"A", 0.2}, {"B", 0.7}}), WithinAbs(0.3, 1e-12));
        CHECK_THAT(group_duty(map, "A", {{"A", 0.7}, {"B", 0.2}}), WithinAbs(0.3, 1e-12));
        CHECK_THAT(group_duty(map, "B", {{"A", 0.7}, {"B", 0.2}}), WithinAbs(0.8, 1e-12));
    }
    SECTION("buffer second stage: X_bar is low when A=1")
    {
        StressMap map = hand_map({"A"}, {{"A", {true, false}}, {"X_bar", {false, true}}});
        CHECK_THAT(group_duty(map, "X_bar", {{"A", 0.2}}), WithinAbs(0.2, 1e-12));
        CHECK_THAT(group_duty(map, "X_bar", {{"A", 0.7}}), WithinAbs(0.7, 1e-12));
    }
    SECTION("internal net low only at A=1 B=0, with unequal p1 in both orders")
    {
        StressMap map = hand_map({"A", "B"}, {{"n1", {false, false, true, false}}});
        CHECK_THAT(group_duty(map, "n1", {{"A", 0.2}, {"B", 0.7}}), WithinAbs(0.2 * 0.3, 1e-12));
        CHECK_THAT(group_duty(map, "n1", {{"A", 0.7}, {"B", 0.2}}), WithinAbs(0.7 * 0.8, 1e-12));
    }
    SECTION("p1 of 0 and 1 are allowed")
    {
        StressMap map = hand_map({"A", "B"}, {{"n1", {false, false, true, false}}});
        CHECK(group_duty(map, "n1", {{"A", 1.0}, {"B", 0.0}}) == 1.0);
        CHECK(group_duty(map, "n1", {{"A", 0.0}, {"B", 0.0}}) == 0.0);
    }
}

TEST_CASE("group duty of a flip-flop weighs each state by the p1 of its next state", "[stress]")
{
    const std::string reset = "      clocked_on : \"CLK\";\n      next_state : \"D\";\n      clear : \"!R\";\n";
    using Vector = std::map<std::string, bool>;
    StressMap map = hand_flip_flop_map(
        {"CLK", "D", "R"}, reset,
        {{"clock_bar", [](const Vector& vector, bool) { return vector.at("CLK"); }},
         {"state_bar", [](const Vector&, bool state) { return state; }},
         {"data_low", [](const Vector& vector, bool state) { return !vector.at("D") && !state; }}});

    SECTION("the clock's inverse follows the clock whatever D is")
    {
        for (double data : {0.1, 0.9}) {
            CHECK_THAT(group_duty(map, "clock_bar", {{"CLK", 0.5}, {"D", data}, {"R", 0.5}}), WithinAbs(0.5, 1e-12));
            CHECK_THAT(group_duty(map, "clock_bar", {{"CLK", 0.3}, {"D", data}, {"R", 0.7}}), WithinAbs(0.3, 1e-12));
            CHECK_THAT(group_duty(map, "clock_bar", {{"CLK", 0.7}, {"D", data}, {"R", 0.3}}), WithinAbs(0.7, 1e-12));
        }
    }
    SECTION("IQ=1 needs the reset released and D captured high, unequal p1 in both orders")
    {
        CHECK_THAT(group_duty(map, "state_bar", {{"CLK", 0.5}, {"D", 0.1}, {"R", 0.5}}), WithinAbs(0.05, 1e-12));
        CHECK_THAT(group_duty(map, "state_bar", {{"CLK", 0.5}, {"D", 0.9}, {"R", 0.5}}), WithinAbs(0.45, 1e-12));
        CHECK_THAT(group_duty(map, "state_bar", {{"CLK", 0.5}, {"D", 0.2}, {"R", 0.7}}), WithinAbs(0.14, 1e-12));
        CHECK_THAT(group_duty(map, "state_bar", {{"CLK", 0.5}, {"D", 0.7}, {"R", 0.2}}), WithinAbs(0.14, 1e-12));
    }
    SECTION("a net low on D=0 and IQ=0 counts the forced state once")
    {
        // P(D=0) * (P(R=0) + P(R=1) * P(D=0))
        CHECK_THAT(group_duty(map, "data_low", {{"CLK", 0.5}, {"D", 0.2}, {"R", 0.7}}),
                   WithinAbs(0.8 * (0.3 + 0.7 * 0.8), 1e-12));
        CHECK_THAT(group_duty(map, "data_low", {{"CLK", 0.5}, {"D", 0.7}, {"R", 0.2}}),
                   WithinAbs(0.3 * (0.8 + 0.2 * 0.3), 1e-12));
    }
    SECTION("a next state of two inputs, unequal p1 in both orders")
    {
        StressMap pair = hand_flip_flop_map({"CLK", "A", "B"},
                                            "      clocked_on : \"CLK\";\n      next_state : \"A & !B\";\n",
                                            {{"state_bar", [](const Vector&, bool state) { return state; }}});
        CHECK_THAT(group_duty(pair, "state_bar", {{"CLK", 0.5}, {"A", 0.2}, {"B", 0.7}}), WithinAbs(0.06, 1e-12));
        CHECK_THAT(group_duty(pair, "state_bar", {{"CLK", 0.5}, {"A", 0.7}, {"B", 0.2}}), WithinAbs(0.56, 1e-12));
    }
    SECTION("states of every vector sum to one")
    {
        map.low["every"] = std::vector<bool>(map.points.size(), true);
        map.gate_nets.push_back("every");
        CHECK_THAT(group_duty(map, "every", {{"CLK", 0.3}, {"D", 0.8}, {"R", 0.6}}), WithinAbs(1.0, 1e-12));
    }
}

TEST_CASE("group duty fails on missing or garbled input", "[stress]")
{
    StressMap map = hand_map({"A", "B"}, {{"A", {true, true, false, false}}});

    SECTION("missing p1")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}}), ContainsSubstring("no p1 for input B"));
    }
    SECTION("p1 just below 0")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"B", -1e-9}}), ContainsSubstring("outside 0 to 1"));
    }
    SECTION("p1 just above 1")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 1 + 1e-9}, {"B", 0.5}}), ContainsSubstring("outside 0 to 1"));
    }
    SECTION("p1 not a number")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", std::nan("")}, {"B", 0.5}}),
                            ContainsSubstring("outside 0 to 1"));
    }
    SECTION("p1 given twice in different case")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"a", 0.5}, {"B", 0.5}}),
                            ContainsSubstring("given twice"));
    }
    SECTION("unknown gate net")
    {
        REQUIRE_THROWS_WITH(group_duty(map, "net9", {{"A", 0.5}, {"B", 0.5}}), ContainsSubstring("net9"));
    }
    SECTION("gate net whose column misses a point")
    {
        map.low["A"].pop_back();
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"B", 0.5}}), ContainsSubstring("every point"));
    }
    SECTION("vector without a point, or with two")
    {
        map.points[3].vector = 2;
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"B", 0.5}}),
                            ContainsSubstring("does not cover vector 2 once"));
    }
    SECTION("point past the vectors")
    {
        map.points[3].vector = 4;
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"B", 0.5}}), ContainsSubstring("past its 4 vectors"));
    }
    SECTION("flip-flop vector with one state missing, or both forced")
    {
        StressMap sequential = hand_flip_flop_map(
            {"CLK", "D"}, "      clocked_on : \"CLK\";\n      next_state : \"D\";\n",
            {{"state_bar", [](const std::map<std::string, bool>&, bool state) { return state; }}});
        std::map<std::string, double> p1 = {{"CLK", 0.5}, {"D", 0.5}};
        CHECK_THAT(group_duty(sequential, "state_bar", p1), WithinAbs(0.5, 1e-12));
        StressMap missing = sequential;
        missing.points[1].state = false;
        REQUIRE_THROWS_WITH(group_duty(missing, "state_bar", p1),
                            ContainsSubstring("does not cover vector 0 once with a forced state or once in each"));
        StressMap forced = sequential;
        forced.points[0].forced = true;
        REQUIRE_THROWS_WITH(group_duty(forced, "state_bar", p1), ContainsSubstring("does not cover vector 0"));
        REQUIRE_THROWS_WITH(group_duty(sequential, "state_bar", {{"D", 0.5}}),
                            ContainsSubstring("no p1 for input CLK"));
    }
}

TEST_CASE("measured levels must sit within 10 % of a rail", "[stress]")
{
    SECTION("just inside each threshold")
    {
        StressMap map = read_levels("rageta_point 0 1.081\nrageta_point 1 0.119\n");
        std::cout << "stress: 0.119 V reads low and 1.081 V high at 1.2 V\n";
        CHECK(map.low.at("A") == std::vector<bool>{false, true});
        CHECK(map.levels.at("A") == std::vector<double>{1.081, 0.119});
    }
    SECTION("just above the low threshold")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.2\nrageta_point 1 0.121\n"),
                            ContainsSubstring("gate net A sits at 0.121 V at vector A=1"));
    }
    SECTION("just below the high threshold")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.079\nrageta_point 1 0\n"),
                            ContainsSubstring("gate net A sits at 1.079 V at vector A=0"));
    }
    SECTION("mid-rail")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 0.6\nrageta_point 1 0\n"),
                            ContainsSubstring("gate net A sits at 0.6 V at vector A=0"));
    }
    SECTION("beyond either rail")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.2\nrageta_point 1 -0.121\n"),
                            ContainsSubstring("-0.121 V"));
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.321\nrageta_point 1 0\n"), ContainsSubstring("1.321 V"));
    }
    SECTION("a missing point")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.2\n"), ContainsSubstring("1 of 2 points"));
        StressPlan plan = kit_plan("sg13g2_inv_1");
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{0, {1.2}}}), ContainsSubstring("1 of 2 points"));
    }
    SECTION("a garbled point")
    {
        StressPlan plan = kit_plan("sg13g2_inv_1");
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{0, {1.2}}, {1, {0.0, 0.0}}}), ContainsSubstring("garbled"));
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{1, {1.2}}, {0, {0.0}}}), ContainsSubstring("garbled"));
    }
}

TEST_CASE("missing or garbled ngspice output of a stress job fails", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_inv_1");
    auto parse = [&](const std::string& text) {
        return read_stress_map(plan, parse_ngspice_output(text, plan.job.points, plan.job.values, "stress.txt"));
    };
    for (const char* name : {"empty.txt", "truncated.txt", "garbled.txt", "clean_job.txt", "measure_error.txt"}) {
        std::cout << "stress: ngspice output " << name << " must fail\n";
        INFO(name);
        CHECK_THROWS_AS(parse(rageta::read_text(ngspice_cases + name)), rageta::Error);
    }
    REQUIRE_THROWS_WITH(parse("rageta_point 0 1.2\nrageta_point 1 0.0x\n"), ContainsSubstring("garbled value '0.0x'"));
    REQUIRE_THROWS_WITH(parse("rageta_point 0 1.2\nrageta_point 1\n"), ContainsSubstring("0 values, expected 1"));
    REQUIRE_THROWS_WITH(parse("rageta_point 0 1.2\nrageta_point 0 1.2\n"), ContainsSubstring("reported twice"));
    REQUIRE_THROWS_WITH(parse("rageta_point 0 1.2\nrageta_point 2 0\n"), ContainsSubstring("bad point index"));
    REQUIRE_THROWS_WITH(parse("rageta_point 0 1.2\nrageta_point 1 nan\n"), ContainsSubstring("garbled value 'nan'"));
}

TEST_CASE("a flip-flop that does not hold its intended state fails naming the cell, vector and state", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_dfrbp_1");
    const size_t q = plan.map.gate_nets.size();

    SECTION("every output at its rail")
    {
        StressMap map = read_stress_map(plan, flip_flop_levels(plan));
        CHECK(map.output_levels.at("Q").size() == 12);
        CHECK(map.output_levels.at("Q_N")[2] == 0.0);
    }
    SECTION("Q just inside and just outside the band of its rail")
    {
        std::vector<PointValues> points = flip_flop_levels(plan);
        points[2].values[q] = 1.081;
        CHECK_NOTHROW(read_stress_map(plan, points));
        points[2].values[q] = 1.079;
        REQUIRE_THROWS_WITH(read_stress_map(plan, points),
                            ContainsSubstring("sg13g2_dfrbp_1 does not hold vector CLK=0 D=0 RESET_B=1, IQ=1: "
                                              "output Q (IQ) sits at 1.079 V, not within 10 % of VDD 1.2 V of 1.2 V"));
    }
    SECTION("Q_N on the wrong rail at a forced state")
    {
        std::vector<PointValues> points = flip_flop_levels(plan);
        points[0].values[q + 1] = 0.0;
        REQUIRE_THROWS_WITH(read_stress_map(plan, points),
                            ContainsSubstring("does not hold vector CLK=0 D=0 RESET_B=0, IQ=0 (forced): output Q_N"));
    }
    SECTION("an output level missing")
    {
        std::vector<PointValues> points = flip_flop_levels(plan);
        points[5].values.pop_back();
        REQUIRE_THROWS_WITH(read_stress_map(plan, points), ContainsSubstring("point 5 is garbled"));
    }
}

TEST_CASE("stress map JSON holds vectors, points, levels and groups", "[stress]")
{
    SECTION("combinational")
    {
        StressMap map = hand_map({"A"}, {{"A", {true, false}}, {"net1", {false, true}}});
        map.cell = "sg13g2_buf_1";
        map.levels = {{"A", {0.0, 1.2}}, {"net1", {1.2, 0.0}}};
        map.device_gate = {{"XP0", "A"}, {"XP1", "net1"}};
        nlohmann::json json = stress_map_json(map);
        CHECK(json["cell"] == "sg13g2_buf_1");
        CHECK(json["inputs"] == nlohmann::json::array({"A"}));
        CHECK(json["vectors"][1]["A"] == 1);
        CHECK(json["flip_flop"].is_null());
        CHECK(json["points"][1]["vector"] == 1);
        CHECK(json["points"][1]["state"].is_null());
        CHECK(json["low"]["net1"] == nlohmann::json::array({false, true}));
        CHECK(json["levels_v"]["net1"][0] == 1.2);
        CHECK(json["device_gate"]["XP1"] == "net1");
    }
    SECTION("flip-flop")
    {
        StressPlan plan = kit_plan("sg13g2_dfrbp_1");
        nlohmann::json json = stress_map_json(read_stress_map(plan, flip_flop_levels(plan)));
        std::cout << "stress: sg13g2_dfrbp_1 flip_flop record " << json["flip_flop"].dump() << "\n";
        CHECK(json["flip_flop"]["state"] == "IQ");
        CHECK(json["flip_flop"]["clocked_on"] == "CLK");
        CHECK(json["flip_flop"]["next_state"] == "D");
        CHECK(json["flip_flop"]["clear"] == "!RESET_B");
        CHECK(json["flip_flop"]["preset"].is_null());
        CHECK(json["flip_flop"]["outputs"]["Q_N"] == "IQN");
        CHECK(json["points"].size() == 12);
        CHECK(json["points"][0] == nlohmann::json({{"vector", 0}, {"state", 0}, {"forced", true}}));
        CHECK(json["points"][2] == nlohmann::json({{"vector", 1}, {"state", 1}, {"forced", false}}));
        CHECK(json["low"]["CLK"].size() == 12);
        CHECK(json["output_levels_v"]["Q"][2] == 1.2);
    }
}
