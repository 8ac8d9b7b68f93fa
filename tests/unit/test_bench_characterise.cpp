// bench characterisation tests
#include "bench/characterise.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/catch_approx.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kit_typ_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// Read the kit library once for every test of this file
const rageta::liberty::Group& kit_library()
{
    static const rageta::liberty::Group library = rageta::liberty::read_file(kit_typ_liberty);
    return library;
}

const rageta::liberty::Group& kit_cell(const std::string& name)
{
    const rageta::liberty::Group* cell = kit_library().group("cell", name);
    REQUIRE(cell != nullptr);
    return *cell;
}

const std::string header_source = "header_test.lib";

// Hand-written header with the attributes read_header needs
const std::string header_text = R"(library (header_test) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
}
)";

std::string with_line(const std::string& text, const std::string& old_line, const std::string& new_line)
{
    size_t at = text.find(old_line);
    REQUIRE(at != std::string::npos);
    return text.substr(0, at) + new_line + text.substr(at + old_line.size());
}

Header header_of(const std::string& text)
{
    return read_header(rageta::liberty::parse(text, header_source));
}

rageta::liberty::Group hand_cell(const std::string& library_text, const std::string& cell)
{
    rageta::liberty::Group library = rageta::liberty::parse(library_text, "hand_cells.lib");
    REQUIRE(library.group("cell", cell) != nullptr);
    return *library.group("cell", cell);
}

const std::string table_text = R"(cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4");
        })";

std::string cell_with_output_timing(const std::string& timing_type)
{
    return R"(library (hand_cells) {
  cell (toy_buf) {
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : )" + timing_type + R"(;
        )" + table_text + R"(
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
)";
}

Quantities quantities(double cell_rise, double rise_transition, double cell_fall, double fall_transition)
{
    Quantities q;
    q.cell_rise = cell_rise;
    q.rise_transition = rise_transition;
    q.cell_fall = cell_fall;
    q.fall_transition = fall_transition;
    return q;
}

void check_equal(const Quantities& a, const Quantities& b)
{
    CHECK(a.cell_rise == b.cell_rise);
    CHECK(a.rise_transition == b.rise_transition);
    CHECK(a.cell_fall == b.cell_fall);
    CHECK(a.fall_transition == b.fall_transition);
}

std::vector<std::vector<double>> grid(size_t rows, size_t columns, double offset)
{
    std::vector<std::vector<double>> values(rows, std::vector<double>(columns));
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j)
            values[i][j] = offset + 0.01 * static_cast<double>(i) + 0.001 * static_cast<double>(j);
    return values;
}

CellResult small_result()
{
    CellResult result;
    result.cell = "sg13g2_nand2_1";
    result.corner = "typ";
    result.transients = 98;

    ArcResult arc;
    arc.plan.output = "Y";
    arc.plan.related = "A";
    arc.plan.when = "";
    arc.plan.timing_type = "combinational";
    arc.plan.timing_sense = "negative_unate";
    arc.plan.timing_index = 0;
    arc.plan.states = {State{{"B", true}}};
    arc.plan.index_1 = {0.02, 0.1};
    arc.plan.index_2 = {0.001, 0.01};
    arc.index_1 = {0.02, 0.06, 0.1};
    arc.index_2 = {0.001, 0.01};
    arc.tables["cell_rise"] = grid(3, 2, 0.1);
    arc.tables["rise_transition"] = grid(3, 2, 0.2);
    arc.tables["cell_fall"] = grid(3, 2, 0.3);
    arc.tables["fall_transition"] = grid(3, 2, 0.4);
    arc.added.push_back({"index_1", 0.06, "cell_rise at (0.06 ns, 0.0055 pF): simulated 120 ps, interpolated 127 ps"});
    arc.unresolved = {"cell_fall at (0.06 ns, 0.0055 pF): simulated 80 ps, interpolated 83 ps"};
    arc.worst_centre = {"cell_fall", 0.06, 0.0055, 0.080, 0.083, 3.0, 3.75, 0.75};
    result.arcs.push_back(arc);

    ArcResult second = arc;
    second.plan.related = "B";
    second.plan.timing_index = 1;
    second.plan.states = {State{{"A", true}}};
    second.added.clear();
    second.unresolved.clear();
    result.arcs.push_back(second);

    PinCapacitance a;
    a.rise = 0.0031;
    a.fall = 0.0029;
    result.pins["A"] = a;
    PinCapacitance b = a;
    b.rise = 0.0033;
    result.pins["B"] = b;
    result.ageing = {{"profile", "stress"}, {"oxide_nm", 1.5}};
    return result;
}

void check_equal(const CellResult& a, const CellResult& b)
{
    CHECK(a.cell == b.cell);
    CHECK(a.corner == b.corner);
    CHECK(a.transients == b.transients);
    CHECK(a.ageing == b.ageing);
    REQUIRE(a.arcs.size() == b.arcs.size());
    for (size_t k = 0; k < a.arcs.size(); ++k) {
        INFO("arc " << k);
        const ArcResult& x = a.arcs[k];
        const ArcResult& y = b.arcs[k];
        CHECK(x.plan.output == y.plan.output);
        CHECK(x.plan.related == y.plan.related);
        CHECK(x.plan.when == y.plan.when);
        CHECK(x.plan.timing_type == y.plan.timing_type);
        CHECK(x.plan.timing_sense == y.plan.timing_sense);
        CHECK(x.plan.timing_index == y.plan.timing_index);
        CHECK(x.plan.states == y.plan.states);
        CHECK(x.index_1 == y.index_1);
        CHECK(x.index_2 == y.index_2);
        CHECK(x.tables == y.tables);
        REQUIRE(x.added.size() == y.added.size());
        for (size_t n = 0; n < x.added.size(); ++n) {
            CHECK(x.added[n].axis == y.added[n].axis);
            CHECK(x.added[n].value == y.added[n].value);
            CHECK(x.added[n].reason == y.added[n].reason);
        }
        CHECK(x.unresolved == y.unresolved);
        CHECK(x.plan.index_1 == y.plan.index_1);
        CHECK(x.plan.index_2 == y.plan.index_2);
        CHECK(x.worst_centre.quantity == y.worst_centre.quantity);
        CHECK(x.worst_centre.slew == y.worst_centre.slew);
        CHECK(x.worst_centre.load == y.worst_centre.load);
        CHECK(x.worst_centre.simulated == y.worst_centre.simulated);
        CHECK(x.worst_centre.interpolated == y.worst_centre.interpolated);
        CHECK(x.worst_centre.error_ps == y.worst_centre.error_ps);
        CHECK(x.worst_centre.error_pct == y.worst_centre.error_pct);
        CHECK(x.worst_centre.ratio == y.worst_centre.ratio);
    }
    REQUIRE(a.pins.size() == b.pins.size());
    for (const auto& [pin, c] : a.pins) {
        INFO("pin " << pin);
        REQUIRE(b.pins.count(pin) == 1);
        const PinCapacitance& d = b.pins.at(pin);
        CHECK(c.rise == d.rise);
        CHECK(c.fall == d.fall);
    }
}

const ArcPlan& plan_for(const std::vector<ArcPlan>& plans, const std::string& related)
{
    for (const ArcPlan& plan : plans)
        if (plan.related == related)
            return plan;
    FAIL("no arc from " << related);
    throw;
}

void check_kit_grid(const ArcPlan& plan, const rageta::liberty::Group& cell)
{
    const rageta::liberty::Group* pin = cell.group("pin", plan.output);
    REQUIRE(pin != nullptr);
    const rageta::liberty::Group* timing = pin->groups("timing").at(plan.timing_index);
    CHECK(timing->value("related_pin") == plan.related);
    const rageta::liberty::Group* table = timing->groups("cell_rise").at(0);
    CHECK(plan.index_1.size() == 7);
    CHECK(plan.index_2.size() == 7);
    CHECK(plan.index_1 == table->numbers("index_1"));
    CHECK(plan.index_2 == table->numbers("index_2"));
}

}

TEST_CASE("between-point check on both sides of the percentage bound", "[bench]")
{
    // simulated 0.2 ns, so 2.5 % is 5 ps and the 1 ps floor does not apply
    const double simulated = 0.2;
    SECTION("interpolated above simulated")
    {
        CHECK_FALSE(between_point_fails(simulated, simulated + 0.00499, 0.025, 1.0));
        CHECK(between_point_fails(simulated, simulated + 0.00501, 0.025, 1.0));
    }
    SECTION("interpolated below simulated")
    {
        CHECK_FALSE(between_point_fails(simulated, simulated - 0.00499, 0.025, 1.0));
        CHECK(between_point_fails(simulated, simulated - 0.00501, 0.025, 1.0));
    }
    SECTION("exact interpolation")
    {
        CHECK_FALSE(between_point_fails(simulated, simulated, 0.025, 1.0));
    }
}

TEST_CASE("between-point check on both sides of the picosecond floor", "[bench]")
{
    // simulated 0.02 ns, so 2.5 % is 0.5 ps and the 1 ps floor applies
    const double simulated = 0.02;
    SECTION("interpolated above simulated")
    {
        CHECK_FALSE(between_point_fails(simulated, simulated + 0.00099, 0.025, 1.0));
        CHECK(between_point_fails(simulated, simulated + 0.00101, 0.025, 1.0));
    }
    SECTION("interpolated below simulated")
    {
        CHECK_FALSE(between_point_fails(simulated, simulated - 0.00099, 0.025, 1.0));
        CHECK(between_point_fails(simulated, simulated - 0.00101, 0.025, 1.0));
    }
}

TEST_CASE("worst of the side states takes each quantity on its own", "[bench]")
{
    // A is slower in cell_rise and fall_transition, B in cell_fall and rise_transition
    const Quantities a = quantities(0.30, 0.20, 0.10, 0.25);
    const Quantities b = quantities(0.20, 0.21, 0.15, 0.24);
    const Quantities expected = quantities(0.30, 0.21, 0.15, 0.25);

    SECTION("A before B")
    {
        check_equal(worst_of({a, b}), expected);
    }
    SECTION("B before A")
    {
        check_equal(worst_of({b, a}), expected);
    }
    SECTION("largest in the middle of three")
    {
        const Quantities low = quantities(0.1, 0.1, 0.05, 0.1);
        check_equal(worst_of({low, a, low}), a);
        check_equal(worst_of({low, b, low}), b);
    }
    SECTION("a single state")
    {
        check_equal(worst_of({a}), a);
    }
    SECTION("no state")
    {
        REQUIRE_THROWS_AS(worst_of({}), rageta::Error);
    }
}

TEST_CASE("index values are rounded to six significant digits", "[bench]")
{
    CHECK(round_index(0.123456789) == 0.123457);
    CHECK(round_index(1234567.0) == 1234570.0);
    CHECK(round_index(-0.000123456789) == -0.000123457);
    CHECK(round_index(0.15) == 0.15);
    CHECK(round_index((0.1 + 0.2) / 2) == 0.15);

    for (double value : {0.123456789, 1234567.0, 3.0 / 7.0, 2.0 / 3.0 * 1e-3, 0.0576, 1e-12 / 3.0, 0.0}) {
        INFO("value " << value);
        double once = round_index(value);
        CHECK(round_index(once) == once);
    }
}

TEST_CASE("kit typ Liberty header gives the bench settings", "[bench]")
{
    Header header = read_header(kit_library());
    CHECK(header.vdd == 1.2);
    CHECK(header.temperature == 25);
    CHECK(header.input_rise == 0.5);
    CHECK(header.input_fall == 0.5);
    CHECK(header.output_rise == 0.5);
    CHECK(header.output_fall == 0.5);
    CHECK(header.slew_lower == 0.2);
    CHECK(header.slew_upper == 0.8);
    CHECK(header.derate == 1);
}

TEST_CASE("garbled Liberty headers fail", "[bench]")
{
    SECTION("hand-written header reads")
    {
        Header header = header_of(header_text);
        CHECK(header.vdd == 1.2);
        CHECK(header.slew_upper == 0.8);
    }
    SECTION("time_unit 1ps")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "\"1ns\"", "\"1ps\"")),
                            ContainsSubstring(header_source) && ContainsSubstring("time_unit"));
    }
    SECTION("capacitive_load_unit (1,ff)")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "(1,pf)", "(1,ff)")),
                            ContainsSubstring(header_source) && ContainsSubstring("capacitive_load_unit"));
    }
    SECTION("no nom_voltage")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "  nom_voltage : 1.2;\n", "")),
                            ContainsSubstring(header_source) && ContainsSubstring("nom_voltage"));
    }
    SECTION("lower slew thresholds differ")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "slew_lower_threshold_pct_fall : 20",
                                                "slew_lower_threshold_pct_fall : 20.5")),
                            ContainsSubstring(header_source) && ContainsSubstring("differ"));
    }
    SECTION("upper slew thresholds differ")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "slew_upper_threshold_pct_rise : 80",
                                                "slew_upper_threshold_pct_rise : 79.5")),
                            ContainsSubstring(header_source) && ContainsSubstring("differ"));
    }
    SECTION("threshold that is no number")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "input_threshold_pct_rise : 50",
                                                "input_threshold_pct_rise : fifty")),
                            ContainsSubstring(header_source) && ContainsSubstring("input_threshold_pct_rise"));
    }
    SECTION("threshold with trailing text")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "output_threshold_pct_fall : 50",
                                                "output_threshold_pct_fall : \"50x\"")),
                            ContainsSubstring(header_source) && ContainsSubstring("output_threshold_pct_fall"));
    }
}

TEST_CASE("header numbers that are nan or garbled in the load unit fail", "[bench]")
{
    // Each of these is accepted or throws something other than rageta::Error today
    SECTION("nom_voltage nan")
    {
        REQUIRE_THROWS_AS(header_of(with_line(header_text, "nom_voltage : 1.2", "nom_voltage : nan")),
                          rageta::Error);
    }
    SECTION("input_threshold_pct_rise nan")
    {
        REQUIRE_THROWS_AS(header_of(with_line(header_text, "input_threshold_pct_rise : 50",
                                              "input_threshold_pct_rise : nan")),
                          rageta::Error);
    }
    SECTION("slew_derate_from_library nan")
    {
        REQUIRE_THROWS_AS(header_of(with_line(header_text, "slew_derate_from_library : 1",
                                              "slew_derate_from_library : nan")),
                          rageta::Error);
    }
    SECTION("capacitive_load_unit (one,pf)")
    {
        REQUIRE_THROWS_WITH(header_of(with_line(header_text, "(1,pf)", "(one,pf)")),
                            ContainsSubstring(header_source) && ContainsSubstring("capacitive_load_unit"));
    }
    SECTION("capacitive_load_unit (1x,pf)")
    {
        REQUIRE_THROWS_AS(header_of(with_line(header_text, "(1,pf)", "(1x,pf)")), rageta::Error);
    }
}

TEST_CASE("arcs of the kit inverter and the two-input gates", "[bench]")
{
    SECTION("sg13g2_inv_1")
    {
        const rageta::liberty::Group& cell = kit_cell("sg13g2_inv_1");
        std::vector<ArcPlan> plans = plan_arcs(cell);
        REQUIRE(plans.size() == 1);
        const ArcPlan& plan = plans[0];
        CHECK(plan.output == "Y");
        CHECK(plan.related == "A");
        CHECK(plan.when.empty());
        CHECK(plan.timing_type == "combinational");
        CHECK(plan.timing_sense == "negative_unate");
        REQUIRE(plan.states.size() == 1);
        CHECK(plan.states[0].empty());
        check_kit_grid(plan, cell);
    }
    SECTION("sg13g2_nand2_1")
    {
        const rageta::liberty::Group& cell = kit_cell("sg13g2_nand2_1");
        std::vector<ArcPlan> plans = plan_arcs(cell);
        REQUIRE(plans.size() == 2);
        CHECK(plan_for(plans, "A").states == std::vector<State>{State{{"B", true}}});
        CHECK(plan_for(plans, "B").states == std::vector<State>{State{{"A", true}}});
        for (const ArcPlan& plan : plans) {
            INFO("arc from " << plan.related);
            CHECK(plan.output == "Y");
            CHECK(plan.timing_type == "combinational");
            check_kit_grid(plan, cell);
        }
    }
    SECTION("sg13g2_nor2_1")
    {
        const rageta::liberty::Group& cell = kit_cell("sg13g2_nor2_1");
        std::vector<ArcPlan> plans = plan_arcs(cell);
        REQUIRE(plans.size() == 2);
        CHECK(plan_for(plans, "A").states == std::vector<State>{State{{"B", false}}});
        CHECK(plan_for(plans, "B").states == std::vector<State>{State{{"A", false}}});
        for (const ArcPlan& plan : plans) {
            INFO("arc from " << plan.related);
            CHECK(plan.output == "Y");
            CHECK(plan.timing_type == "combinational");
            check_kit_grid(plan, cell);
        }
    }
}

TEST_CASE("cells the bench does not build fail in arc planning", "[bench]")
{
    SECTION("hand-written buffer with a combinational arc plans")
    {
        std::vector<ArcPlan> plans = plan_arcs(hand_cell(cell_with_output_timing("combinational"), "toy_buf"));
        REQUIRE(plans.size() == 1);
        CHECK(plans[0].index_1 == std::vector<double>{0.1, 0.2});
    }
    for (const std::string type : {"setup_rising", "rising_edge", "three_state_enable", "combinational_rise"}) {
        SECTION("timing_type " + type)
        {
            REQUIRE_THROWS_WITH(plan_arcs(hand_cell(cell_with_output_timing(type), "toy_buf")),
                                ContainsSubstring(type) && ContainsSubstring("hand_cells.lib"));
        }
    }
    SECTION("no timing group")
    {
        const std::string text = R"(library (hand_cells) {
  cell (toy_tie) {
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
}
)";
        REQUIRE_THROWS_WITH(plan_arcs(hand_cell(text, "toy_tie")),
                            ContainsSubstring("toy_tie") && ContainsSubstring("no timing group"));
    }
}

TEST_CASE("a constraint arc on an input pin fails in arc planning", "[bench]")
{
    // Constraint groups sit on the constrained input pin, where plan_arcs does not look
    const std::string text = R"(library (hand_cells) {
  cell (toy_latch) {
    pin (Q) {
      direction : output;
      function : "D";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        )" + table_text + R"(
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_rising;
      }
    }
    pin (G) {
      direction : input;
    }
  }
}
)";
    REQUIRE_THROWS_WITH(plan_arcs(hand_cell(text, "toy_latch")), ContainsSubstring("setup_rising"));
}

TEST_CASE("bench results survive a JSON round trip", "[bench]")
{
    const CellResult original = small_result();

    SECTION("through the JSON tree")
    {
        check_equal(cell_result_from_json(to_json(original)), original);
    }
    SECTION("through JSON text")
    {
        check_equal(cell_result_from_json(nlohmann::json::parse(to_json(original).dump(1))), original);
    }
}

TEST_CASE("bench results with a missing or broken table fail", "[bench]")
{
    nlohmann::json json = to_json(small_result());

    SECTION("missing table")
    {
        json["arcs"][1]["tables"].erase("fall_transition");
        REQUIRE_THROWS_WITH(cell_result_from_json(json), ContainsSubstring("fall_transition"));
    }
    SECTION("repeated index_1 value")
    {
        json["arcs"][0]["index_1"] = {0.02, 0.02, 0.1};
        REQUIRE_THROWS_AS(cell_result_from_json(json), rageta::Error);
    }
    SECTION("decreasing index_2")
    {
        json["arcs"][0]["index_2"] = {0.01, 0.001};
        REQUIRE_THROWS_AS(cell_result_from_json(json), rageta::Error);
    }
    SECTION("table row missing")
    {
        json["arcs"][0]["tables"]["cell_fall"].erase(2);
        REQUIRE_THROWS_AS(cell_result_from_json(json), rageta::Error);
    }
    SECTION("value that is a string")
    {
        json["arcs"][0]["tables"]["cell_rise"][0][0] = "0.1";
        REQUIRE_THROWS_AS(cell_result_from_json(json), rageta::Error);
    }
    SECTION("missing pins")
    {
        json.erase("pins");
        REQUIRE_THROWS_AS(cell_result_from_json(json), rageta::Error);
    }
}

TEST_CASE("bench results without a worst centre fail", "[bench]")
{
    nlohmann::json json = to_json(small_result());
    json["arcs"][0].erase("worst_centre");
    REQUIRE_THROWS_WITH(cell_result_from_json(json), ContainsSubstring("worst_centre"));
}

namespace {

// Planar tables interpolate exactly, so only the offsets given to the centres miss.
struct PlaneGrid {
    std::vector<double> slews = {0.1, 0.3, 0.5};
    std::vector<double> loads = {0.01, 0.03};
    std::array<std::vector<std::vector<double>>, 4> tables;
    std::map<std::pair<double, double>, std::array<double, 4>> centres;

    static double plane(int q, double slew, double load) { return 0.1 + 0.01 * q + 0.2 * slew + 3 * load; }

    PlaneGrid(double first_offset_ps, double second_offset_ps)
    {
        for (int q = 0; q < 4; ++q)
            for (double slew : slews) {
                std::vector<double> row;
                for (double load : loads)
                    row.push_back(plane(q, slew, load));
                tables[q].push_back(row);
            }
        for (double slew : {0.2, 0.4})
            for (int q = 0; q < 4; ++q)
                centres[{slew, 0.02}][q] = plane(q, slew, 0.02);
        centres[{0.2, 0.02}][0] += first_offset_ps / 1000;
        centres[{0.4, 0.02}][0] += second_offset_ps / 1000;
    }
};

Sweeps grid_sweeps()
{
    Sweeps sweeps;
    sweeps.bound_pct = 5;
    sweeps.bound_ps = 2;
    sweeps.refine_above = 0.5;
    return sweeps;
}

}

TEST_CASE("refinement spends the added points on the largest miss first", "[bench]")
{
    // cell_rise is 0.2 ns at the first centre and 0.24 ns at the second, so
    // half the bound is 5 ps and 6 ps there
    const Sweeps sweeps = grid_sweeps();
    SECTION("larger miss at the first centre")
    {
        PlaneGrid grid(9.0, 7.0);
        GridRefinement one = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 1, 0, sweeps);
        CHECK(one.slews == std::vector<double>{0.2});
        REQUIRE(one.unresolved.size() == 1);
        CHECK_THAT(one.unresolved[0], ContainsSubstring("(0.4 ns"));
        GridRefinement two = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 2, 0, sweeps);
        CHECK(two.slews == std::vector<double>{0.2, 0.4});
        CHECK(two.worst.slew == 0.2);
    }
    SECTION("larger miss at the second centre")
    {
        PlaneGrid grid(7.0, 9.0);
        GridRefinement one = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 1, 0, sweeps);
        CHECK(one.slews == std::vector<double>{0.4});
        REQUIRE(one.unresolved.size() == 1);
        CHECK_THAT(one.unresolved[0], ContainsSubstring("(0.2 ns"));
        GridRefinement two = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 2, 0, sweeps);
        CHECK(two.slews == std::vector<double>{0.4, 0.2});
        CHECK(two.worst.slew == 0.4);
    }
    SECTION("no room on either axis leaves both centres unresolved")
    {
        PlaneGrid grid(9.0, 7.0);
        GridRefinement none = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 0, 0, sweeps);
        CHECK(none.slews.empty());
        CHECK(none.loads.empty());
        CHECK(none.unresolved.size() == 2);
    }
    SECTION("a full slew axis sends the miss to the load axis")
    {
        PlaneGrid grid(9.0, 0.0);
        GridRefinement load = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 0, 1, sweeps);
        CHECK(load.slews.empty());
        CHECK(load.loads == std::vector<double>{0.02});
    }
}

TEST_CASE("the worst centre is one point with its error and ratio to the arcs bound", "[bench]")
{
    PlaneGrid grid(3.0, -9.0);
    GridRefinement refinement = refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 2, 2, grid_sweeps());
    const CentrePoint& worst = refinement.worst;
    const double simulated = PlaneGrid::plane(0, 0.4, 0.02) - 0.009;
    CHECK(worst.quantity == "cell_rise");
    CHECK(worst.slew == 0.4);
    CHECK(worst.load == 0.02);
    CHECK(worst.simulated == Approx(simulated));
    CHECK(worst.interpolated == Approx(simulated + 0.009));
    CHECK(worst.error_ps == Approx(9.0));
    CHECK(worst.error_pct == Approx(0.9 / simulated));
    CHECK(worst.ratio == Approx(9.0 / (50 * simulated)));
}

TEST_CASE("a centre just past refine_above of the bound gains a point, one just inside does not", "[bench]")
{
    // The interpolated cell_rise at (0.2, 0.02) is 0.2 ns, and the bound is taken
    // on the simulated value, so an offset e misses when e > 0.025 (0.2 ns + e).
    const double value = PlaneGrid::plane(0, 0.2, 0.02);
    REQUIRE(value == Approx(0.2));
    const double half_bound_ps = 0.025 * value * 1000 / (1 - 0.025);
    PlaneGrid outside(half_bound_ps * 1.002, 0.0);
    PlaneGrid inside(half_bound_ps * 0.998, 0.0);
    CHECK(refine_grid(outside.slews, outside.loads, outside.tables, outside.centres, 1, 1, grid_sweeps()).slews.size() == 1);
    GridRefinement none = refine_grid(inside.slews, inside.loads, inside.tables, inside.centres, 1, 1, grid_sweeps());
    CHECK(none.slews.empty());
    CHECK(none.loads.empty());
}

TEST_CASE("centre ratio uses the larger of the percentage and the picosecond bound", "[bench]")
{
    const Sweeps sweeps = grid_sweeps();
    CHECK(centre_ratio(0.2, 0.21, sweeps) == Approx(1.0));
    CHECK(centre_ratio(0.2, 0.19, sweeps) == Approx(1.0));
    CHECK(centre_ratio(0.02, 0.021, sweeps) == Approx(0.5));
    CHECK(centre_ratio(0.02, 0.019, sweeps) == Approx(0.5));
}

TEST_CASE("refinement without a simulated centre fails", "[bench]")
{
    PlaneGrid grid(0.0, 0.0);
    grid.centres.erase({0.4, 0.02});
    REQUIRE_THROWS_WITH(refine_grid(grid.slews, grid.loads, grid.tables, grid.centres, 1, 1, grid_sweeps()),
                        ContainsSubstring("no simulated centre at (0.4 ns, 0.02 pF)"));
}

namespace {

Header typ_header()
{
    Header header;
    header.vdd = 1.2;
    header.input_rise = header.input_fall = header.output_rise = header.output_fall = 0.5;
    header.slew_lower = 0.2;
    header.slew_upper = 0.8;
    header.derate = 1.0;
    return header;
}

// An inverter point: the output starts high, falls on the rising input and
// rises back on the falling input.
std::vector<double> inverter_point()
{
    return {50e-12, 35e-12, 1.2, 0.0, 60e-12, 45e-12, 0.0, 1.2};
}

// The capacitance point of the same inverter
std::vector<double> inverter_charge()
{
    return {-3.3e-15, 1.2, 0.0, 3.2e-15, 0.0, 1.2};
}

}

TEST_CASE("a bench point gives each quantity from its own edge", "[bench]")
{
    const Quantities inverting = point_quantities(inverter_point(), true, typ_header(), 0.01, "deck.sp");
    CHECK(inverting.cell_fall == Approx(0.050));
    CHECK(inverting.fall_transition == Approx(0.035));
    CHECK(inverting.cell_rise == Approx(0.060));
    CHECK(inverting.rise_transition == Approx(0.045));

    // A buffer starts low, rises on the rising input and falls back.
    std::vector<double> buffer = inverter_point();
    buffer[2] = 0.0;
    buffer[3] = 1.2;
    buffer[6] = 1.2;
    buffer[7] = 0.0;
    const Quantities positive = point_quantities(buffer, false, typ_header(), 0.01, "deck.sp");
    CHECK(positive.cell_rise == Approx(0.050));
    CHECK(positive.rise_transition == Approx(0.035));
    CHECK(positive.cell_fall == Approx(0.060));
    CHECK(positive.fall_transition == Approx(0.045));
}

TEST_CASE("a bench point whose output is off its rail before or after an edge fails", "[bench]")
{
    // 1 % of 1.2 V is 12 mV
    const char* names[4] = {"before the rising", "after the rising", "before the falling", "after the falling"};
    const int positions[4] = {2, 3, 6, 7};
    for (int k = 0; k < 4; ++k) {
        INFO(names[k]);
        std::vector<double> inside = inverter_point();
        std::vector<double> outside = inverter_point();
        double toward_middle = inside[positions[k]] > 0.6 ? -1.0 : 1.0;
        inside[positions[k]] += toward_middle * 0.0119;
        outside[positions[k]] += toward_middle * 0.0121;
        CHECK_NOTHROW(point_quantities(inside, true, typ_header(), 0.01, "deck.sp"));
        CHECK_THROWS_WITH(point_quantities(outside, true, typ_header(), 0.01, "deck.sp"),
                          ContainsSubstring("deck.sp") && ContainsSubstring(names[k]));

        std::vector<double> charge_inside = inverter_charge();
        std::vector<double> charge_outside = inverter_charge();
        const int charge_positions[4] = {1, 2, 4, 5};
        charge_inside[charge_positions[k]] += toward_middle * 0.0119;
        charge_outside[charge_positions[k]] += toward_middle * 0.0121;
        CHECK_NOTHROW(pin_charge_capacitance(charge_inside, true, typ_header(), 0.01, "deck.sp"));
        CHECK_THROWS_WITH(pin_charge_capacitance(charge_outside, true, typ_header(), 0.01, "deck.sp"),
                          ContainsSubstring("deck.sp") && ContainsSubstring(names[k]));
    }
}

TEST_CASE("a bench point with a wrong count or a zero delay fails", "[bench]")
{
    std::vector<double> short_point = inverter_point();
    short_point.pop_back();
    CHECK_THROWS_WITH(point_quantities(short_point, true, typ_header(), 0.01, "deck.sp"),
                      ContainsSubstring("expected 8 values"));

    std::vector<double> zero_delay = inverter_point();
    zero_delay[4] = 0.0;
    CHECK_THROWS_WITH(point_quantities(zero_delay, true, typ_header(), 0.01, "deck.sp"),
                      ContainsSubstring("non-positive"));

    std::vector<double> swapped_levels = inverter_point();
    std::swap(swapped_levels[2], swapped_levels[3]);
    CHECK_THROWS_AS(point_quantities(swapped_levels, true, typ_header(), 0.01, "deck.sp"), rageta::Error);
}

TEST_CASE("the capacitance point gives the charge of each edge over its swing to the delay threshold", "[bench]")
{
    // 3.3 fC over 0.6 V is 5.5 fF rising, 3.2 fC is 5.333 fF falling
    PinCapacitance capacitance = pin_charge_capacitance(inverter_charge(), true, typ_header(), 0.01, "deck.sp");
    CHECK(capacitance.rise == Approx(0.0055));
    CHECK(capacitance.fall == Approx(0.0032 / 0.6));

    // Rise threshold at 30 %, fall threshold at 70 %: 0.36 V and 0.36 V of swing
    Header uneven = typ_header();
    uneven.input_rise = 0.3;
    uneven.input_fall = 0.6;
    capacitance = pin_charge_capacitance(inverter_charge(), true, uneven, 0.01, "deck.sp");
    CHECK(capacitance.rise == Approx(0.0033 / 0.36));
    CHECK(capacitance.fall == Approx(0.0032 / 0.48));

    std::vector<double> wrong_sign = inverter_charge();
    wrong_sign[0] = -wrong_sign[0];
    CHECK_THROWS_WITH(pin_charge_capacitance(wrong_sign, true, typ_header(), 0.01, "deck.sp"),
                      ContainsSubstring("wrong sign"));
    std::vector<double> zero = inverter_charge();
    zero[3] = 0.0;
    CHECK_THROWS_WITH(pin_charge_capacitance(zero, true, typ_header(), 0.01, "deck.sp"), ContainsSubstring("wrong sign"));
    std::vector<double> longer = inverter_charge();
    longer.push_back(1.2);
    CHECK_THROWS_WITH(pin_charge_capacitance(longer, true, typ_header(), 0.01, "deck.sp"),
                      ContainsSubstring("expected 6 values"));
}

TEST_CASE("a pin takes the largest capacitance of each edge over its side states", "[bench]")
{
    PinCapacitance first{0.0031, 0.0027};
    PinCapacitance second{0.0029, 0.0030};
    for (const auto& order : {std::vector<PinCapacitance>{first, second}, std::vector<PinCapacitance>{second, first}}) {
        PinCapacitance largest = largest_capacitance(order);
        CHECK(largest.rise == 0.0031);
        CHECK(largest.fall == 0.0030);
    }
    CHECK_THROWS_AS(largest_capacitance({}), rageta::Error);
}

TEST_CASE("the delay threshold gives each edge its share of the swing", "[bench]")
{
    Header header = typ_header();
    header.input_rise = 0.3;
    header.input_fall = 0.7;
    CHECK(threshold_share(header, true) == Approx(0.3));
    CHECK(threshold_share(header, false) == Approx(0.3));
    header.input_fall = 0.2;
    CHECK(threshold_share(header, false) == Approx(0.8));

    // A share must lie in (0, 1]
    header.input_rise = 1.0;
    header.input_fall = 0.0;
    CHECK(threshold_share(header, true) == 1.0);
    CHECK(threshold_share(header, false) == 1.0);
    header.input_rise = 1.0000001;
    CHECK_THROWS_WITH(threshold_share(header, true), ContainsSubstring("outside (0, 100] %"));
    header.input_rise = 0.0;
    CHECK_THROWS_WITH(threshold_share(header, true), ContainsSubstring("rising edge"));
    header.input_fall = -0.0000001;
    CHECK_THROWS_WITH(threshold_share(header, false), ContainsSubstring("falling edge"));
    header.input_fall = 1.0;
    CHECK_THROWS_AS(threshold_share(header, false), rageta::Error);
}
