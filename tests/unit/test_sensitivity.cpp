// Sensitivity bench tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "bench/sensitivity.hpp"
#include "util/error.hpp"

#include <cmath>
#include <limits>

using namespace rageta;
using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

Device device(const std::string& name, const std::string& model)
{
    Device d;
    d.name = name;
    d.model = model;
    d.cell = "toy_nand2";
    d.nodes = {"y", "a", "vdd", "vdd"};
    return d;
}

// Two PMOS on gates A and B, two NMOS
Subckt toy_nand2()
{
    Subckt subckt;
    subckt.name = "toy_nand2";
    subckt.devices = {device("XN0", "sg13_lv_nmos"), device("XP0", "sg13_lv_pmos"), device("XN1", "sg13_lv_nmos"),
                      device("XP1", "sg13_lv_pmos")};
    return subckt;
}

std::vector<PmosGroup> two_groups()
{
    return {{"A", {"XP0"}, 0.382}, {"B", {"XP1"}, 0.384}};
}

std::vector<SensitivityRun> two_group_runs()
{
    std::vector<std::map<std::string, double>> levels = {
        {{"A", 0.023}, {"B", 0.024}}, {{"A", 0.036}, {"B", 0.037}}, {{"A", 0.049}, {"B", 0.050}}};
    return plan_sensitivity_runs(two_groups(), levels, {{"A", 0.052}, {"B", 0.053}}, {{"A", 0.047}, {"B", 0.048}},
                                 0.0383);
}

// Exact linear values: D0 + S_A shift_A + S_B shift_B + beta delta, in ns
std::vector<double> linear_values(const std::vector<SensitivityRun>& runs, double s_a, double s_b, double beta)
{
    std::vector<double> values;
    for (const SensitivityRun& run : runs)
        values.push_back(0.01 + s_a * run.shift.at("A") + s_b * run.shift.at("B") + beta * run.delta);
    return values;
}

}

TEST_CASE("sensitivity runs start fresh and shift all groups, then each alone", "[sensitivity]")
{
    std::vector<SensitivityRun> runs = two_group_runs();
    REQUIRE(runs.size() == 1 + 3 + 2 + 4);
    REQUIRE(runs[0].label == "fresh");
    REQUIRE(runs[0].shift.at("A") == 0);
    REQUIRE(runs[0].delta == 0);

    // All groups at each level
    REQUIRE(runs[1].shift.at("A") == 0.023);
    REQUIRE(runs[1].shift.at("B") == 0.024);
    REQUIRE(runs[3].shift.at("A") == 0.049);
    REQUIRE(runs[3].label == "all groups at level 2");

    // Each group alone at the last level
    REQUIRE(runs[4].shift.at("A") == 0.049);
    REQUIRE(runs[4].shift.at("B") == 0);
    REQUIRE(runs[5].shift.at("A") == 0);
    REQUIRE(runs[5].shift.at("B") == 0.050);

    // Delta alone, then with the cross level's shifts at the moved threshold
    REQUIRE(runs[6].delta == -0.0383);
    REQUIRE(runs[6].shift.at("A") == 0);
    REQUIRE(runs[7].delta == 0.0383);
    REQUIRE(runs[8].delta == -0.0383);
    REQUIRE(runs[8].shift.at("A") == 0.052);
    REQUIRE(runs[9].shift.at("B") == 0.048);

    // One group needs no run of its own beside the all-groups run
    std::vector<SensitivityRun> single = plan_sensitivity_runs(
        {{"A", {"XP0"}, 0.382}}, {{{"A", 0.02}}, {{"A", 0.03}}, {{"A", 0.04}}}, {{"A", 0.05}}, {{"A", 0.045}}, 0.0383);
    REQUIRE(single.size() == 1 + 3 + 4);
}

TEST_CASE("sensitivity runs refuse a missing shift or sigma", "[sensitivity]")
{
    REQUIRE_THROWS_WITH(plan_sensitivity_runs(two_groups(), {{{"A", 0.02}}}, {}, {}, 0.0383),
                        ContainsSubstring("no positive shift for group B"));
    REQUIRE_THROWS_WITH(plan_sensitivity_runs(two_groups(), {}, {}, {}, 0.0), ContainsSubstring("sigma"));
}

TEST_CASE("a PMOS takes its shift and delta, an NMOS delta alone", "[sensitivity]")
{
    Subckt subckt = toy_nand2();
    SensitivityRun run{"test", {{"A", 0.03}, {"B", 0.01}}, -0.02};
    std::map<std::string, double> offsets = run_offsets(subckt, two_groups(), run);
    REQUIRE_THAT(offsets.at("XP0"), WithinAbs(0.01, 1e-15));
    REQUIRE_THAT(offsets.at("XP1"), WithinAbs(-0.01, 1e-15));
    REQUIRE(offsets.at("XN0") == -0.02);
    REQUIRE(offsets.at("XN1") == -0.02);
}

TEST_CASE("offset lists keep negative values apart", "[sensitivity]")
{
    Subckt subckt = toy_nand2();
    std::vector<std::map<std::string, double>> runs = {
        {{"XN0", 0}, {"XP0", 0}, {"XN1", 0}, {"XP1", 0}},
        {{"XN0", -0.0383}, {"XP0", 0.014}, {"XN1", -0.0383}, {"XP1", 0.014}}};
    CustomControl control = offset_control(subckt, runs, std::string(RAGETA_SOURCE_DIR) + "/bench/templates");
    // compose reads "0 -0.0383" as one difference, so each value sits in parentheses
    REQUIRE_THAT(control.fields.at("offset_lists"), ContainsSubstring("compose offset_0 values (0) (-0.0383) 0"));
    REQUIRE_THAT(control.fields.at("offset_alters"),
                 ContainsSubstring("alter @n.xdut.xp1.nsg13_lv_pmos[delvto] = $&offset"));
    REQUIRE(control.fields.at("run_count") == "2");
    runs[1].erase("XP1");
    REQUIRE_THROWS_WITH(offset_control(subckt, runs, std::string(RAGETA_SOURCE_DIR) + "/bench/templates"),
                        ContainsSubstring("no offset of XP1"));
}

TEST_CASE("a point fit recovers unequal S of each group and beta", "[sensitivity]")
{
    std::vector<SensitivityRun> runs = two_group_runs();
    PointFit fit = fit_point(two_groups(), runs, linear_values(runs, 2.0, 0.5, 1.2), "test");
    REQUIRE_THAT(fit.sensitivity[0], WithinAbs(2.0, 1e-9));
    REQUIRE_THAT(fit.sensitivity[1], WithinAbs(0.5, 1e-9));
    REQUIRE_THAT(fit.beta, WithinAbs(1.2, 1e-9));

    // The other order, so a fit that gives one group's S to the other fails
    fit = fit_point(two_groups(), runs, linear_values(runs, 0.5, 2.0, 1.2), "test");
    REQUIRE_THAT(fit.sensitivity[0], WithinAbs(0.5, 1e-9));
    REQUIRE_THAT(fit.sensitivity[1], WithinAbs(2.0, 1e-9));
    CoefficientLimits limits{10, 1, 5, 2, 1, 1};
    PointMisses none = point_misses(fit, two_groups(), runs, linear_values(runs, 0.5, 2.0, 1.2), limits, "test");
    REQUIRE(none.ageing.empty());
    REQUIRE(none.variation.empty());
}

TEST_CASE("a point fit refuses garbled values", "[sensitivity]")
{
    std::vector<SensitivityRun> runs = two_group_runs();
    std::vector<double> values = linear_values(runs, 2.0, 0.5, 1.2);
    values[4] = std::numeric_limits<double>::quiet_NaN();
    REQUIRE_THROWS_WITH(fit_point(two_groups(), runs, values, "nand2"), ContainsSubstring("not finite"));
    values.pop_back();
    REQUIRE_THROWS_WITH(fit_point(two_groups(), runs, values, "nand2"), ContainsSubstring("9 values for 10 runs"));
    std::vector<SensitivityRun> shuffled = runs;
    std::swap(shuffled[0], shuffled[1]);
    REQUIRE_THROWS_WITH(fit_point(two_groups(), shuffled, linear_values(runs, 2.0, 0.5, 1.2), "nand2"),
                        ContainsSubstring("first run must be the fresh one"));
}

TEST_CASE("a run's residual just past its bound is a miss", "[sensitivity]")
{
    // Values of about 10 ps keep every delta run on the 2 ps floor. A
    // perturbation e of the run with delta at +sigma alone leaves it a
    // residual of 3/4 e, because the four delta runs sit at +-sigma.
    std::vector<SensitivityRun> runs = two_group_runs();
    CoefficientLimits limits{10, 1, 5, 2, 1, 1};
    for (double perturbation : {2.6e-3, 2.7e-3}) {
        std::vector<double> values = linear_values(runs, 0.02, 0.01, 0.05);
        values[7] += perturbation;
        PointFit fit = fit_point(two_groups(), runs, values, "test");
        REQUIRE_THAT(fit.residuals[7], WithinAbs(0.75 * perturbation, 1e-12));
        PointMisses misses = point_misses(fit, two_groups(), runs, values, limits, "nand2 A->Y");
        REQUIRE(misses.ageing.empty());
        if (perturbation < 2.65e-3) {
            REQUIRE(misses.variation.empty());
        } else {
            REQUIRE(misses.variation.size() == 1);
            REQUIRE_THAT(misses.variation[0],
                         ContainsSubstring("nand2 A->Y") && ContainsSubstring("2.025 ps over 2.000 ps"));
        }
    }

    // A run without delta is held to the increment bound, 1 ps here. Its
    // residual is a fixed share of a perturbation, taken from a first fit.
    std::vector<double> values = linear_values(runs, 0.02, 0.01, 0.05);
    values[3] += 1e-3;
    double share = fit_point(two_groups(), runs, values, "test").residuals[3] / 1e-3;
    REQUIRE(std::fabs(share) > 0.1);
    for (double ratio : {0.99, 1.01}) {
        values = linear_values(runs, 0.02, 0.01, 0.05);
        values[3] += ratio * 1e-3 / std::fabs(share);
        PointFit fit = fit_point(two_groups(), runs, values, "test");
        PointMisses misses = point_misses(fit, two_groups(), runs, values, {10, 1, 5, 2, 1, 100}, "test");
        REQUIRE(misses.variation.empty());
        REQUIRE(misses.ageing.size() == (ratio > 1 ? 1u : 0u));
        if (ratio > 1)
            REQUIRE_THAT(misses.ageing[0], ContainsSubstring("all groups at level 2 leaves a residual"));
    }
}

TEST_CASE("a standard error just past its share is a miss", "[sensitivity]")
{
    // The same perturbation gives beta a standard error of e / (4 sigma), so
    // its spread over sigma is e / 4: 0.65 ps for 2.6 ps, against 0.3 of 2 ps
    std::vector<SensitivityRun> runs = two_group_runs();
    std::vector<double> values = linear_values(runs, 0.02, 0.01, 0.05);
    values[7] += 2.6e-3;
    PointFit fit = fit_point(two_groups(), runs, values, "test");
    REQUIRE_THAT(fit.beta_error * 0.0383 * 1000, WithinAbs(0.65, 1e-9));
    PointMisses misses = point_misses(fit, two_groups(), runs, values, {10, 1, 5, 2, 5, 0.3}, "test");
    REQUIRE(misses.ageing.empty());
    REQUIRE(misses.variation.size() == 1);
    REQUIRE_THAT(misses.variation[0], ContainsSubstring("standard error of beta"));
    REQUIRE(point_misses(fit, two_groups(), runs, values, {10, 1, 5, 2, 5, 0.33}, "test").variation.empty());

    // S of a group: its error times its shift in the top run (49 and 50 mV)
    // against the 1 ps increment bound of the run that shifts it alone there
    values = linear_values(runs, 0.02, 0.01, 0.05);
    values[5] += 1e-3;
    fit = fit_point(two_groups(), runs, values, "test");
    double spread = std::max(fit.sensitivity_error[0] * 0.049, fit.sensitivity_error[1] * 0.050) * 1000;
    REQUIRE(spread > 0.01);
    REQUIRE(point_misses(fit, two_groups(), runs, values, {10, 1, 5, 2, 100, 1.01 * spread}, "test").ageing.empty());
    misses = point_misses(fit, two_groups(), runs, values, {10, 1, 5, 2, 100, 0.99 * spread}, "test");
    REQUIRE(misses.ageing.size() >= 1);
    REQUIRE_THAT(misses.ageing[0], ContainsSubstring("standard error of S of") &&
                                       ContainsSubstring("alone at level 2"));
}

TEST_CASE("the sub-grid is the first, middle and last point", "[sensitivity]")
{
    std::vector<double> sub = sub_grid({0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}, "test");
    REQUIRE(sub == std::vector<double>{0.0186, 0.3294, 2.5074});
    REQUIRE_THROWS_WITH(sub_grid({0.1, 0.2}, "inv_1"), ContainsSubstring("no first, middle and last"));
}

TEST_CASE("the slowest side state and the top run are picked in both orders", "[sensitivity]")
{
    double none = -std::numeric_limits<double>::infinity();
    REQUIRE(slowest_state({0.120, 0.135}) == 1);
    REQUIRE(slowest_state({0.135, 0.120}) == 0);
    REQUIRE(slowest_state({none, 0.100}) == 1);
    REQUIRE(slowest_state({0.100, none}) == 0);
    REQUIRE(slowest_state({none, none}) == -1);
    REQUIRE(slowest_state({std::numeric_limits<double>::quiet_NaN(), 0.1}) == 1);

    std::vector<SensitivityRun> runs = two_group_runs();
    REQUIRE(runs[top_run(runs)].label == "all groups at level 2");
    std::vector<SensitivityRun> reversed = {runs[0], runs[3], runs[2], runs[1]};
    REQUIRE(reversed[top_run(reversed)].label == "all groups at level 2");
    REQUIRE_THROWS_WITH(top_run({runs[0], runs[4], runs[5]}), ContainsSubstring("no run shifts every group"));
}
