// stress map tests
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <iostream>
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

std::string deck_template()
{
    return rageta::read_text(rageta::project_root() + "/bench/templates/stress_deck.sp");
}

std::string control_template()
{
    return rageta::read_text(rageta::project_root() + "/bench/templates/stress_control.sp");
}

StressPlan kit_plan(const std::string& cell)
{
    return plan_stress_map(read_subckt(kit_spice, cell), read_pininfo(kit_cdl, cell), 1.2, "mos_tt", 25,
                           deck_template(), control_template());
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

// One-input or two-input map of gate nets given by their low column
StressMap hand_map(const std::vector<std::string>& inputs, const std::map<std::string, std::vector<bool>>& low)
{
    StressMap map;
    map.cell = "hand";
    map.inputs = inputs;
    size_t count = size_t(1) << inputs.size();
    for (size_t index = 0; index < count; ++index) {
        std::map<std::string, bool> vector;
        for (size_t bit = 0; bit < inputs.size(); ++bit)
            vector[inputs[bit]] = (index >> (inputs.size() - 1 - bit)) & 1;
        map.vectors.push_back(vector);
    }
    for (const auto& [net, column] : low) {
        map.gate_nets.push_back(net);
        map.low[net] = column;
    }
    return map;
}

// Plan of a one-input cell and its parsed ngspice lines
StressMap read_levels(const std::string& lines)
{
    StressPlan plan = kit_plan("sg13g2_inv_1");
    std::vector<PointValues> points = parse_ngspice_output(lines, plan.job.points, plan.job.values, "inv.txt");
    return read_stress_map(plan, points);
}

}

TEST_CASE("stress job of the kit buffer drives two vectors and samples both gate nets", "[stress]")
{
    StressPlan plan = kit_plan("sg13g2_buf_1");
    std::cout << "stress: sg13g2_buf_1 job with " << plan.job.points << " vectors and " << plan.job.values
              << " gate nets\n";
    const Job& job = plan.job;

    CHECK(plan.map.inputs == std::vector<std::string>{"A"});
    REQUIRE(plan.map.vectors.size() == 2);
    CHECK(plan.map.vectors[0].at("A") == false);
    CHECK(plan.map.vectors[1].at("A") == true);
    CHECK(plan.map.gate_nets == std::vector<std::string>{"net1", "A"});
    CHECK(plan.probes == std::vector<std::string>{"v(xdut.net1)", "v(p_a)"});
    CHECK(plan.map.device_gate == std::map<std::string, std::string>{{"XP0", "A"}, {"XP1", "net1"}});
    CHECK(job.points == 2);
    CHECK(job.values == 2);
    CHECK(job.netlist == read_subckt(kit_spice, "sg13g2_buf_1").text);

    CHECK_THAT(job.deck, ContainsSubstring(".lib cornerMOSlv.lib mos_tt\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".include cell.sp\n"));
    CHECK_THAT(job.deck, ContainsSubstring(".temp 25\n"));
    CHECK_THAT(job.deck, ContainsSubstring("vdd vdd 0 1.2\n"));
    CHECK_THAT(job.deck, ContainsSubstring("v_a p_a 0 0\n"));
    CHECK_THAT(job.deck, ContainsSubstring("xdut p_x p_a vdd vss sg13g2_buf_1\n"));

    CHECK_THAT(job.control, ContainsSubstring("set num_threads=1\nsource deck.sp\n"));
    CHECK_THAT(job.control, ContainsSubstring("alter v_a dc = 0\nop\nlet level_0 = v(xdut.net1)\n"
                                              "let level_1 = v(p_a)\necho \"rageta_point 0 $&level_0 $&level_1\"\n"));
    CHECK_THAT(job.control, ContainsSubstring("alter v_a dc = 1.2\nop\nlet level_0 = v(xdut.net1)\n"
                                              "let level_1 = v(p_a)\necho \"rageta_point 1 $&level_0 $&level_1\"\n"));
    CHECK_THAT(job.control, !ContainsSubstring("rageta_point 2"));
    CHECK_THAT(job.deck + job.control, !ContainsSubstring("{{"));
}

TEST_CASE("stress job counts its vectors up to the input limit", "[stress]")
{
    std::vector<PinInfo> pins;
    SECTION("at the limit")
    {
        Subckt cell = wide_cell(static_cast<int>(max_stress_inputs), pins);
        StressPlan plan = plan_stress_map(cell, pins, 1.2, "mos_tt", 25, deck_template(), control_template());
        std::cout << "stress: " << max_stress_inputs << " inputs give " << plan.job.points << " vectors\n";
        CHECK(plan.job.points == 1 << max_stress_inputs);
        CHECK(plan.map.vectors.back().at("I0") == true);
        CHECK(plan.map.vectors[1].at("I0") == false);
        CHECK(plan.map.vectors[1].at("I" + std::to_string(max_stress_inputs - 1)) == true);
    }
    SECTION("one input past the limit")
    {
        Subckt cell = wide_cell(static_cast<int>(max_stress_inputs) + 1, pins);
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, 1.2, "mos_tt", 25, deck_template(), control_template()),
                            ContainsSubstring("inputs, more than"));
    }
}

TEST_CASE("stress job refuses a cell it cannot drive or sample", "[stress]")
{
    std::vector<PinInfo> pins;
    Subckt cell = wide_cell(2, pins);
    auto plan = [&](const Subckt& subckt, const std::vector<PinInfo>& infos) {
        return plan_stress_map(subckt, infos, 1.2, "mos_tt", 25, deck_template(), control_template());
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
        Subckt bare = parse_subckt(".subckt bare Y I0 I1 VDD VSS\nXN0 Y I0 VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n",
                                   "bare.sp", "bare");
        REQUIRE_THROWS_WITH(plan(bare, pins), ContainsSubstring("no PMOS device"));
    }
    SECTION("gate net an ngspice probe cannot carry")
    {
        Subckt odd = parse_subckt(".subckt odd Y I0 I1 VDD VSS\nXP0 Y n-1 VDD VDD sg13_lv_pmos w=1u l=130n\n.ends\n",
                                  "odd.sp", "odd");
        REQUIRE_THROWS_WITH(plan(odd, pins), ContainsSubstring("'n-1'"));
    }
    SECTION("VDD of zero")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, 0, "mos_tt", 25, deck_template(), control_template()),
                            ContainsSubstring("positive VDD"));
    }
    SECTION("empty model section")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, 1.2, "", 25, deck_template(), control_template()),
                            ContainsSubstring("model section"));
    }
    SECTION("template with a field the job does not fill")
    {
        REQUIRE_THROWS_WITH(plan_stress_map(cell, pins, 1.2, "mos_tt", 25, deck_template() + "{{load}}\n",
                                            control_template()),
                            ContainsSubstring("{{load}}"));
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
    StressPlan plan = plan_stress_map(cell, pins, 1.2, "mos_tt", 25, deck_template(), control_template());
    CHECK(plan.map.gate_nets == std::vector<std::string>{"A", "NB"});
    CHECK(plan.probes == std::vector<std::string>{"v(p_a)", "v(xdut.nb)"});
    CHECK(plan.map.device_gate ==
          std::map<std::string, std::string>{{"XP0", "A"}, {"XP1", "NB"}, {"XP2", "A"}});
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
    SECTION("gate net whose column misses a vector")
    {
        map.low["A"].pop_back();
        REQUIRE_THROWS_WITH(group_duty(map, "A", {{"A", 0.5}, {"B", 0.5}}), ContainsSubstring("every vector"));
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
    SECTION("a missing vector")
    {
        REQUIRE_THROWS_WITH(read_levels("rageta_point 0 1.2\n"), ContainsSubstring("1 of 2 points"));
        StressPlan plan = kit_plan("sg13g2_inv_1");
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{0, {1.2}}}), ContainsSubstring("1 of 2 vectors"));
    }
    SECTION("a garbled point")
    {
        StressPlan plan = kit_plan("sg13g2_inv_1");
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{0, {1.2}}, {1, {0.0, 0.0}}}), ContainsSubstring("garbled"));
        REQUIRE_THROWS_WITH(read_stress_map(plan, {{1, {1.2}}, {0, {0.0}}}), ContainsSubstring("garbled"));
    }
}

TEST_CASE("sequential kit cells are refused", "[stress]")
{
    rageta::liberty::Group library = rageta::liberty::read_file(kit_typ_liberty);
    for (const char* name : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"}) {
        const rageta::liberty::Group* cell = library.group("cell", name);
        REQUIRE(cell != nullptr);
        std::cout << "stress: refusing " << name << "\n";
        REQUIRE_THROWS_WITH(require_combinational(*cell), ContainsSubstring(name) && ContainsSubstring("stored state"));
    }
    for (const char* name : {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1"}) {
        const rageta::liberty::Group* cell = library.group("cell", name);
        REQUIRE(cell != nullptr);
        CHECK_NOTHROW(require_combinational(*cell));
    }
}

TEST_CASE("stress map JSON holds vectors, levels and groups", "[stress]")
{
    StressMap map = hand_map({"A"}, {{"A", {true, false}}, {"net1", {false, true}}});
    map.cell = "sg13g2_buf_1";
    map.levels = {{"A", {0.0, 1.2}}, {"net1", {1.2, 0.0}}};
    map.device_gate = {{"XP0", "A"}, {"XP1", "net1"}};
    nlohmann::json json = stress_map_json(map);
    CHECK(json["cell"] == "sg13g2_buf_1");
    CHECK(json["inputs"] == nlohmann::json::array({"A"}));
    CHECK(json["vectors"][1]["A"] == 1);
    CHECK(json["low"]["net1"] == nlohmann::json::array({false, true}));
    CHECK(json["levels_v"]["net1"][0] == 1.2);
    CHECK(json["device_gate"]["XP1"] == "net1");
}

// Hidden by default because it runs ngspice. Runner::run starts jobs through
// the rageta executable, so this test has the Runner write the run folder and
// calls run_job in process.
TEST_CASE("stress maps of four kit cells measured in ngspice", "[.ngspice]")
{
    Kit kit = kit_from_environment();
    std::filesystem::path build = std::filesystem::temp_directory_path() / "rageta-stress-ngspice-test";
    Runner runner(kit, build.string(), 600);

    // Expected low columns, vectors counted with the first input as MSB
    std::map<std::string, std::map<std::string, std::vector<bool>>> expected = {
        {"sg13g2_inv_1", {{"A", {true, false}}}},
        {"sg13g2_nand2_1", {{"A", {true, true, false, false}}, {"B", {true, false, true, false}}}},
        {"sg13g2_nor2_1", {{"A", {true, true, false, false}}, {"B", {true, false, true, false}}}},
        {"sg13g2_buf_1", {{"A", {true, false}}, {"net1", {false, true}}}},
    };
    for (const auto& [cell, columns] : expected) {
        StressPlan plan = kit_plan(cell);
        runner.prepare(plan.job);
        runner.write_run_folder(plan.job);
        INFO(cell << " run folder " << plan.job.run_dir);
        REQUIRE(run_job(plan.job.run_dir) == 0);

        StressMap map = read_stress_map(plan, runner.results(plan.job));
        std::cout << "stress: " << stress_map_json(map).dump() << "\n";
        CHECK(map.low == columns);
    }
}
