// three-state bench and disable check tests
#include "bench/characterise.hpp"
#include "liberty/reader.hpp"
#include "proof/three_state_check.hpp"
#include "util/error.hpp"
#include "util/table.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

const rageta::liberty::Group& ebufn_2()
{
    static const rageta::liberty::Group library =
        rageta::liberty::read_file("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    const rageta::liberty::Group* cell = library.group("cell", "sg13g2_ebufn_2");
    REQUIRE(cell != nullptr);
    return *cell;
}

// The kit's thresholds: 50 % delay, 20 to 80 % slew, derate 1
Header typ_header()
{
    Header h;
    h.vdd = 1.2;
    h.temperature = 25;
    h.input_rise = h.input_fall = 0.5;
    h.output_rise = h.output_fall = 0.5;
    h.slew_lower = 0.2;
    h.slew_upper = 0.8;
    h.derate = 1;
    return h;
}

const ArcPlan& plan_of(const std::vector<ArcPlan>& plans, const std::string& type)
{
    for (const ArcPlan& plan : plans)
        if (plan.timing_type == type)
            return plan;
    FAIL("no " << type << " arc");
    return plans.front();
}
}

TEST_CASE("ebufn_2 plans its data arc enabled and both enable pin arcs at each data level", "[bench][three_state]")
{
    std::vector<ArcPlan> plans = plan_arcs(ebufn_2());
    REQUIRE(plans.size() == 3);

    const ArcPlan& data = plan_of(plans, "combinational");
    CHECK(data.related == "A");
    CHECK(data.states == std::vector<State>{State{{"TE_B", false}}});

    for (const char* type : {"three_state_enable", "three_state_disable"}) {
        INFO(type);
        const ArcPlan& plan = plan_of(plans, type);
        CHECK(plan.related == "TE_B");
        CHECK(plan.output == "Z");
        CHECK(plan.states == std::vector<State>{State{{"A", false}}, State{{"A", true}}});
        CHECK(plan.index_1.size() == 7);
        CHECK(plan.index_2.size() == 7);
    }
}

TEST_CASE("three-state runs take their edges from three_state and function", "[bench][three_state]")
{
    std::vector<ArcPlan> plans = plan_arcs(ebufn_2());
    const ArcPlan& enable = plan_of(plans, "three_state_enable");
    const ArcPlan& disable = plan_of(plans, "three_state_disable");

    // TE_B low enables, so enabling is a falling edge and Z goes to A
    ThreeStateRun high = three_state_run(ebufn_2(), enable, State{{"A", true}});
    CHECK_FALSE(high.input_rises);
    CHECK(high.output_rises);
    CHECK(high.driven_level);
    ThreeStateRun low = three_state_run(ebufn_2(), enable, State{{"A", false}});
    CHECK_FALSE(low.input_rises);
    CHECK_FALSE(low.output_rises);

    // Releasing a low output is 0 to Z, the cell_rise table; a high one 1 to Z
    ThreeStateRun released_low = three_state_run(ebufn_2(), disable, State{{"A", false}});
    CHECK(released_low.input_rises);
    CHECK(released_low.output_rises);
    CHECK_FALSE(released_low.driven_level);
    ThreeStateRun released_high = three_state_run(ebufn_2(), disable, State{{"A", true}});
    CHECK(released_high.input_rises);
    CHECK_FALSE(released_high.output_rises);

    // A related pin that does not release the output is refused
    ArcPlan from_data = disable;
    from_data.related = "A";
    REQUIRE_THROWS_WITH(three_state_run(ebufn_2(), from_data, State{{"TE_B", false}}),
                        ContainsSubstring("does not switch Z"));
}

TEST_CASE("three-state points are read for their own edge and levels", "[bench][three_state]")
{
    Header h = typ_header();
    ThreeStateRun zero_to_z{true, true, false};
    ThreeStateRun one_to_z{true, false, true};

    SECTION("a released low output fills cell_rise and rise_transition only")
    {
        Quantities q = three_state_quantities({40e-12, 133e-12, 0.117, 1.19}, zero_to_z, true, h, 0.01, "deck");
        CHECK(q.cell_rise == Approx(0.040));
        CHECK(q.rise_transition == Approx(0.133));
        CHECK(std::isinf(q.cell_fall));
        CHECK(q.cell_fall < 0);
        CHECK(std::isinf(q.fall_transition));
    }
    SECTION("a released high output fills the fall tables")
    {
        Quantities q = three_state_quantities({30e-12, 90e-12, 1.0, 0.01}, one_to_z, true, h, 0.01, "deck");
        CHECK(q.cell_fall == Approx(0.030));
        CHECK(q.fall_transition == Approx(0.090));
        CHECK(std::isinf(q.cell_rise));
    }
    SECTION("a negative delay of a slow enable edge is kept")
    {
        Quantities q = three_state_quantities({-12e-12, 186e-12, 1.0, 0.01}, one_to_z, true, h, 0.01, "deck");
        CHECK(q.cell_fall == Approx(-0.012));
    }
    SECTION("a driver that does not hold the output past the near slew threshold fails")
    {
        // 0.24 V is 20 % of 1.2 V
        CHECK_NOTHROW(three_state_quantities({40e-12, 133e-12, 0.239, 1.19}, zero_to_z, true, h, 0.01, "deck"));
        REQUIRE_THROWS_WITH(three_state_quantities({40e-12, 133e-12, 0.241, 1.19}, zero_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("holds the output"));
        REQUIRE_THROWS_WITH(three_state_quantities({40e-12, 133e-12, 0.959, 0.01}, one_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("holds the output"));
    }
    SECTION("a released output short of the far slew threshold fails")
    {
        CHECK_NOTHROW(three_state_quantities({40e-12, 133e-12, 0.1, 0.961}, zero_to_z, true, h, 0.01, "deck"));
        REQUIRE_THROWS_WITH(three_state_quantities({40e-12, 133e-12, 0.1, 0.959}, zero_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("short of the slew threshold"));
    }
    SECTION("an enabled output must start at the other rail and end on its level within settled_fraction")
    {
        ThreeStateRun enable_high{false, true, true};
        CHECK_NOTHROW(three_state_quantities({50e-12, 60e-12, 0.011, 1.189}, enable_high, false, h, 0.01, "deck"));
        REQUIRE_THROWS_WITH(three_state_quantities({50e-12, 60e-12, 0.013, 1.2}, enable_high, false, h, 0.01, "deck"),
                            ContainsSubstring("enabled output runs from"));
        REQUIRE_THROWS_WITH(three_state_quantities({50e-12, 60e-12, 0.0, 1.187}, enable_high, false, h, 0.01, "deck"),
                            ContainsSubstring("enabled output runs from"));
    }
    SECTION("missing or garbled values fail")
    {
        REQUIRE_THROWS_WITH(three_state_quantities({40e-12, 133e-12, 0.1}, zero_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("expected 4 values"));
        REQUIRE_THROWS_WITH(three_state_quantities({NAN, 133e-12, 0.1, 1.19}, zero_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("non-finite delay"));
        REQUIRE_THROWS_WITH(three_state_quantities({40e-12, 0, 0.1, 1.19}, zero_to_z, true, h, 0.01, "deck"),
                            ContainsSubstring("non-positive transition"));
    }
}

TEST_CASE("the worst of a three-state arc's states takes each table from its own states", "[bench][three_state]")
{
    Header h = typ_header();
    ThreeStateRun zero_to_z{true, true, false};
    ThreeStateRun one_to_z{true, false, true};
    Quantities rising = three_state_quantities({-5e-12, 133e-12, 0.1, 1.19}, zero_to_z, true, h, 0.01, "deck");
    Quantities falling = three_state_quantities({-8e-12, 90e-12, 1.0, 0.01}, one_to_z, true, h, 0.01, "deck");
    for (const std::vector<Quantities>& order : {std::vector<Quantities>{rising, falling},
                                                 std::vector<Quantities>{falling, rising}}) {
        Quantities worst = worst_of(order);
        CHECK(worst.cell_rise == Approx(-0.005));
        CHECK(worst.cell_fall == Approx(-0.008));
        CHECK(worst.rise_transition == Approx(0.133));
        CHECK(worst.fall_transition == Approx(0.090));
    }
}

TEST_CASE("enable and released pin charges", "[bench][three_state]")
{
    Header h = typ_header();
    // 3 fF up to the 50 % threshold of 1.2 V is 1.8 fC; capacitance is in pF
    ThreeStateRun enable_high{false, true, true};

    SECTION("the enable pin: the output is driven before release and after enable")
    {
        // rising run: charge, start (driven), end (released); falling run: charge, start, end (driven)
        PinCapacitance c =
            enable_pin_capacitance({-1.8e-15, 1.2, 1.2, 1.5e-15, 1.1, 1.2}, enable_high, h, 0.01, "deck");
        CHECK(c.rise == Approx(0.003));
        CHECK(c.fall == Approx(0.0025));
        REQUIRE_THROWS_WITH(enable_pin_capacitance({-1.8e-15, 0.5, 1.2, 1.5e-15, 1.1, 1.2}, enable_high, h, 0.01,
                                                   "deck"),
                            ContainsSubstring("before the rising release edge"));
        REQUIRE_THROWS_WITH(enable_pin_capacitance({-1.8e-15, 1.2, 1.2, 1.5e-15, 1.1, 1.0}, enable_high, h, 0.01,
                                                   "deck"),
                            ContainsSubstring("after the falling enable edge"));
        REQUIRE_THROWS_WITH(enable_pin_capacitance({1.8e-15, 1.2, 1.2, 1.5e-15, 1.1, 1.2}, enable_high, h, 0.01,
                                                   "deck"),
                            ContainsSubstring("wrong sign"));
    }
    SECTION("the released output")
    {
        PinCapacitance c = released_pin_capacitance({-3.6e-15, 3.0e-15}, h, "deck");
        CHECK(c.rise == Approx(0.006));
        CHECK(c.fall == Approx(0.005));
        REQUIRE_THROWS_WITH(released_pin_capacitance({-3.6e-15}, h, "deck"), ContainsSubstring("expected 2 values"));
        REQUIRE_THROWS_WITH(released_pin_capacitance({-3.6e-15, -3.0e-15}, h, "deck"), ContainsSubstring("wrong sign"));
    }
}

using rageta::proof::CheckPoint;
using rageta::proof::DisableEntry;

namespace {

DisableEntry entry(double written_ps, double simulated_ps, const std::string& table = "cell_rise")
{
    DisableEntry e;
    e.cell = "sg13g2_ebufn_2";
    e.table = table;
    e.written_ns = written_ps / 1000;
    e.simulated_ns = simulated_ps / 1000;
    e.limit_ns = rageta::proof::disable_limit(e.simulated_ns, 5, 2);
    return e;
}

}

TEST_CASE("the disable check holds each entry to 5 % or 2 ps", "[proof][three_state]")
{
    SECTION("just inside and just past 5 % of the ngspice value")
    {
        CHECK(entry(104.9, 100).passes());
        CHECK_FALSE(entry(105.1, 100).passes());
        CHECK_FALSE(entry(94.9, 100).passes());
    }
    SECTION("just inside and just past the 2 ps floor, also for a negative delay")
    {
        CHECK(entry(11.9, 10).passes());
        CHECK_FALSE(entry(12.1, 10).passes());
        CHECK(entry(-13.9, -12).passes());
        CHECK_FALSE(entry(-14.1, -12).passes());
    }
    SECTION("a written value 10 % off fails")
    {
        CHECK_FALSE(entry(44.0, 40).passes());
        CHECK_FALSE(entry(36.0, 40).passes());
    }
    SECTION("an entry that was not measured fails")
    {
        DisableEntry e = entry(40, 40);
        e.problem = "the cross measurement failed";
        CHECK_FALSE(e.passes());
    }
    SECTION("a non-finite simulated value is refused")
    {
        REQUIRE_THROWS_WITH(rageta::proof::disable_limit(NAN, 5, 2), ContainsSubstring("not finite"));
    }
}

TEST_CASE("a point must leave a capacitor after the output pin's own capacitance", "[bench][three_state]")
{
    std::vector<std::pair<double, double>> points = {{0.0186, 0.0054993}, {0.0966, 0.6045}};
    CHECK_NOTHROW(require_load_room(points, 0.0054992, "ebufn_2"));
    REQUIRE_THROWS_WITH(require_load_room(points, 0.0054993, "ebufn_2"),
                        ContainsSubstring("5.4993 fF is not above the output pin's own capacitance"));
    REQUIRE_THROWS_WITH(require_load_room({{0.0186, 0.001}}, 0.0042, "ebufn_2"), ContainsSubstring("ebufn_2"));
}

TEST_CASE("the check takes the slowest side state in either order", "[proof][three_state]")
{
    CHECK(rageta::proof::slowest_value({0.040, 0.052}, "t") == Approx(0.052));
    CHECK(rageta::proof::slowest_value({0.052, 0.040}, "t") == Approx(0.052));
    CHECK(rageta::proof::slowest_value({-0.030, -0.012}, "t") == Approx(-0.012));
    CHECK(rageta::proof::slowest_value({-0.012, -0.030}, "t") == Approx(-0.012));
    REQUIRE_THROWS_WITH(rageta::proof::slowest_value({}, "t"), ContainsSubstring("no side state"));
    REQUIRE_THROWS_WITH(rageta::proof::slowest_value({0.04, NAN}, "t"), ContainsSubstring("not finite"));
}

TEST_CASE("the disable check picks its worst entry in either order", "[proof][three_state]")
{
    DisableEntry small = entry(40.5, 40, "cell_rise");
    DisableEntry large = entry(43.0, 40, "cell_fall");
    for (const std::vector<DisableEntry>& order : {std::vector<DisableEntry>{small, large},
                                                   std::vector<DisableEntry>{large, small}})
        CHECK(rageta::proof::worst_entry(order).table == "cell_fall");

    DisableEntry unmeasured = entry(40, 40, "rise_transition");
    unmeasured.problem = "not measured";
    for (const std::vector<DisableEntry>& order : {std::vector<DisableEntry>{large, unmeasured},
                                                   std::vector<DisableEntry>{unmeasured, large}})
        CHECK(rageta::proof::worst_entry(order).table == "rise_transition");
    REQUIRE_THROWS(rageta::proof::worst_entry({}));
}

TEST_CASE("the disable check's points and the value written between grid points", "[proof][three_state]")
{
    // Corners all differ; the between point lies a third into (1..2, 2..3)
    rageta::Table2 table{{0.1, 0.2, 0.4}, {0.001, 0.01, 0.05, 0.2},
                         {{1, 2, 4, 8}, {3, 5, 9, 17}, {6, 11, 20, 37}}};
    std::vector<CheckPoint> points = rageta::proof::disable_points(table, "table");
    REQUIRE(points.size() == 4);
    CHECK(points[0].name == "grid");
    CHECK(points[0].slew_ns == Approx(0.2));
    CHECK(points[0].load_pf == Approx(0.05));
    CHECK(rageta::interpolate(table, points[0].slew_ns, points[0].load_pf) == Approx(9));
    CHECK(points[1].name == "between");
    CHECK(points[1].slew_ns == Approx(0.2 + 0.2 / 3));
    CHECK(points[1].load_pf == Approx(0.1));
    // last interval on both axes: (4 * 9 + 2 * 17 + 2 * 20 + 37) / 9 by hand
    CHECK(rageta::interpolate(table, points[1].slew_ns, points[1].load_pf) == Approx(147.0 / 9));

    // slowest slew and least load, on the grid and two thirds into the last
    // slew interval and a third into the first load interval
    CHECK(points[2].name == "slow grid");
    CHECK(points[2].slew_ns == Approx(0.4));
    CHECK(points[2].load_pf == Approx(0.001));
    CHECK(rageta::interpolate(table, points[2].slew_ns, points[2].load_pf) == Approx(6));
    CHECK(points[3].name == "slow between");
    CHECK(points[3].slew_ns == Approx(0.2 + 0.2 * 2 / 3));
    CHECK(points[3].load_pf == Approx(0.001 + 0.009 / 3));
    // (2 * 3 + 1 * 5 + 4 * 6 + 2 * 11) / 9 by hand
    CHECK(rageta::interpolate(table, points[3].slew_ns, points[3].load_pf) == Approx(57.0 / 9));

    SECTION("a table with one point on an axis cannot be checked between points")
    {
        rageta::Table2 thin{{0.1}, {0.001, 0.01}, {{1, 2}}};
        REQUIRE_THROWS_WITH(rageta::proof::disable_points(thin, "thin"), ContainsSubstring("two points on each axis"));
    }
    SECTION("a garbled index fails")
    {
        rageta::Table2 garbled{{0.2, 0.1}, {0.001, 0.01}, {{1, 2}, {3, 4}}};
        REQUIRE_THROWS(rageta::proof::disable_points(garbled, "garbled"));
    }
}

TEST_CASE("a written disable delay grows with the load as the pull resistor's time constant", "[proof][three_state]")
{
    // Hand calculation: after the driver lets go, the output moves from the
    // level v0 that it held as an RC exponential towards the pull's rail, and
    // reaches a change of 0.12 V (10 % of 1.2 V) after R C ln(swing / (swing -
    // 0.12)), swing being the distance from v0 to that rail. Between the two
    // heaviest loads of the fastest slew the driver's own release cancels, so
    // the delay grows by R dC ln(...). R is the 10 kOhm of bench/sweeps.toml,
    // and v0 the level that the bench reads before the edge at typ: 0.117 V
    // with A = 0 (0 to Z, cell_rise) and 1.001 V with A = 1 (1 to Z, cell_fall).
    rageta::liberty::Group library = rageta::liberty::read_file("tests/cases/three_state/rageta_ebufn_2_typ.lib");
    const rageta::liberty::Group* cell = library.group("cell", "sg13g2_ebufn_2");
    REQUIRE(cell != nullptr);
    const rageta::liberty::Group* z = cell->group("pin", "Z");
    REQUIRE(z != nullptr);
    const rageta::liberty::Group* disable = nullptr;
    for (const rageta::liberty::Group* timing : z->groups("timing"))
        if (timing->attribute("timing_type") && timing->value("timing_type") == "three_state_disable")
            disable = timing;
    REQUIRE(disable != nullptr);

    const double pull_ohms = 10e3, change = 0.12;
    struct Edge {
        const char* table;
        double swing;
    };
    for (const Edge& edge : {Edge{"cell_rise", 1.2 - 0.117}, Edge{"cell_fall", 1.001}}) {
        INFO(edge.table);
        const rageta::liberty::Group* table = disable->groups(edge.table).at(0);
        std::vector<double> loads = table->numbers("index_2");
        std::vector<double> fastest =
            rageta::liberty::split_numbers(table->attribute("values")->values.at(0), "case");
        REQUIRE(loads.size() >= 2);
        double heavier = loads[loads.size() - 1], lighter = loads[loads.size() - 2];
        double written_ps = (fastest.back() - fastest[fastest.size() - 2]) * 1e3;
        double hand_ps = pull_ohms * (heavier - lighter) * 1e-12 * std::log(edge.swing / (edge.swing - change)) * 1e12;
        CHECK(written_ps == Approx(hand_ps).epsilon(0.03));
    }
}
