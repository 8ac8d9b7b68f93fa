// Unseen-point check tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "proof/unseen_check.hpp"
#include "util/error.hpp"

#include <limits>

using namespace rageta::proof;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const UnseenLimits limits{5, 2, 10, 1};

// Times in ns; fresh 100 ps, aged 110 ps, varied 120 ps
UnseenValue value(const std::string& arc, const std::string& arc_class, bool transition, double predicted,
                  double predicted_increment)
{
    UnseenValue v;
    v.cell = "sg13g2_nand2_1";
    v.arc = arc;
    v.arc_class = arc_class;
    v.quantity = transition ? "rise_transition" : "cell_rise";
    v.transition = transition;
    v.line = 200;
    v.fresh = 0.100;
    v.aged = 0.110;
    v.varied = 0.120;
    v.table = 0.100;
    v.predicted = predicted;
    v.predicted_increment = predicted_increment;
    return v;
}

}

TEST_CASE("unseen errors just past 5 % and 10 % of the increment fail", "[unseen]")
{
    // 5 % of 120 ps is 6 ps; 10 % of a 10 ps increment is 1 ps
    UnseenError inside = unseen_error(value("A->Y", "combinational", false, 0.1259, 0.01099), limits);
    REQUIRE(inside.pass);
    REQUIRE(inside.increment_pass);
    REQUIRE_THAT(inside.bound_ps, WithinAbs(6.0, 1e-9));
    REQUIRE_THAT(inside.increment_bound_ps, WithinAbs(1.0, 1e-9));
    UnseenError outside = unseen_error(value("A->Y", "combinational", false, 0.1261, 0.01101), limits);
    REQUIRE_FALSE(outside.pass);
    REQUIRE_FALSE(outside.increment_pass);
    REQUIRE_THAT(outside.error_ps, WithinAbs(6.1, 1e-9));
    REQUIRE_THAT(outside.increment_error_ps, WithinAbs(1.01, 1e-9));
}

TEST_CASE("unseen errors just past the 2 ps and 1 ps floors fail", "[unseen]")
{
    // 20 ps varied: 5 % is 1 ps, so the 2 ps floor holds; a 3 ps increment has a 1 ps floor
    UnseenValue v = value("A->Y", "combinational", false, 0, 0);
    v.fresh = 0.015;
    v.aged = 0.018;
    v.varied = 0.020;
    v.predicted = 0.0219;
    v.predicted_increment = 0.0039;
    UnseenError inside = unseen_error(v, limits);
    REQUIRE(inside.pass);
    REQUIRE(inside.increment_pass);
    v.predicted = 0.0221;
    v.predicted_increment = 0.00401;
    UnseenError outside = unseen_error(v, limits);
    REQUIRE_FALSE(outside.pass);
    REQUIRE_FALSE(outside.increment_pass);
    REQUIRE(unseen_problems({v}, limits, {}).size() == 2);
}

TEST_CASE("the worst per class is picked with unequal errors in both orders", "[unseen]")
{
    UnseenValue small = value("A->Y", "combinational", false, 0.121, 0.0103);
    UnseenValue large = value("B->Y", "combinational", false, 0.115, 0.0095);
    UnseenValue transition = value("A->Y", "combinational", true, 0.124, 0.0100);
    for (bool reversed : {false, true}) {
        std::vector<UnseenValue> values = reversed ? std::vector<UnseenValue>{large, transition, small}
                                                   : std::vector<UnseenValue>{small, transition, large};
        std::vector<ClassWorst> classes = worst_by_class(values, limits);
        REQUIRE(classes.size() == 2);
        const ClassWorst& delay = classes[0].kind == "delay" ? classes[0] : classes[1];
        REQUIRE(delay.whole_count == 2);
        REQUIRE(values[delay.whole].arc == "B->Y");
        REQUIRE(values[delay.increment].arc == "B->Y");
        REQUIRE_THAT(delay.whole_ratio, WithinAbs(5.0 / 6.0, 1e-9));
    }
}

TEST_CASE("an arc left out of the model is listed, not gated", "[unseen]")
{
    // 10 ps past on the whole value and 2 ps past on the increment
    UnseenValue out = value("B->Y", "combinational", false, 0.130, 0.012);
    UnseenValue in = value("A->Y", "combinational", false, 0.121, 0.0103);
    out.gate_whole = false;
    REQUIRE(unseen_problems({in, out}, limits, {}).size() == 1);
    REQUIRE(listed_misses({in, out}, limits).size() == 1);
    out.gate_increment = false;
    REQUIRE(unseen_problems({in, out}, limits, {}).empty());
    REQUIRE(listed_misses({in, out}, limits).size() == 2);
    std::vector<ClassWorst> classes = worst_by_class({out, in}, limits);
    REQUIRE(classes.size() == 1);
    REQUIRE(classes[0].whole_count == 1);
    REQUIRE(classes[0].whole == 1);
}

TEST_CASE("an arc without a compared value fails the gate", "[unseen]")
{
    std::vector<UnseenValue> values = {value("A->Y", "combinational", false, 0.120, 0.010)};
    std::vector<std::string> missing = uncompared_arcs({"sg13g2_nand2_1 A->Y", "sg13g2_nand2_1 B->Y"}, values);
    REQUIRE(missing == std::vector<std::string>{"sg13g2_nand2_1 B->Y"});
    std::vector<std::string> problems = unseen_problems(values, limits, missing);
    REQUIRE(problems.size() == 1);
    REQUIRE_THAT(problems[0], ContainsSubstring("B->Y: no unseen point compared"));
    REQUIRE(unseen_problems({}, limits, {}).size() == 1);
}

TEST_CASE("a garbled unseen value is refused", "[unseen]")
{
    UnseenValue v = value("A->Y", "combinational", false, 0.120, 0.010);
    v.varied = std::numeric_limits<double>::quiet_NaN();
    REQUIRE_THROWS_WITH(unseen_error(v, limits), ContainsSubstring("not finite"));
}
