// Compact ageing model tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "ageing/compact_model.hpp"
#include "ageing/reaction_diffusion.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>

using namespace rageta;
using namespace rageta::ageing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

// Corners and every entry differ, and the values are not one bilinear
// function, so a wrong interval or a swapped axis gives another answer
Table2 sensitivity_table()
{
    Table2 table;
    table.index_1 = {0.02, 0.3, 2.5};
    table.index_2 = {0.001, 0.06, 0.3};
    table.values = {{0.05, 0.45, 2.0}, {0.35, 0.85, 2.3}, {2.0, 3.3, 4.8}};
    return table;
}

Table2 constant(double value)
{
    Table2 table;
    table.index_1 = {0.02, 0.3, 2.5};
    table.index_2 = {0.001, 0.06, 0.3};
    table.values.assign(3, std::vector<double>(3, value));
    return table;
}

const double ten_years = 10 * seconds_per_year;

}

TEST_CASE("the model's exponent is 1/6", "[compact_model]")
{
    REQUIRE(model_exponent() == 1.0 / 6.0);
}

TEST_CASE("model shift against a hand value", "[compact_model]")
{
    // 2e-3 V s^-1/6 x (0.5 x 315 576 000 s)^(1/6) = 46.49 mV, times 1 - 1.4 x 0.02 = 0.972
    GroupShift group{2e-3, 1.4};
    REQUIRE_THAT(model_shift(group, 0.5, ten_years, 0.02), WithinAbs(0.045190, 2e-6));
    REQUIRE_THAT(model_shift(group, 0.5, ten_years, 0.0), WithinAbs(0.046492, 2e-6));
}

TEST_CASE("a zero lifetime gives the nominal value exactly", "[compact_model]")
{
    QuantityModel quantity;
    quantity.sensitivity["A"] = sensitivity_table();
    quantity.beta = constant(0.8);
    std::map<std::string, GroupShift> groups = {{"A", {2e-3, 1.4}}};
    std::map<std::string, double> duties = {{"A", 0.5}};
    REQUIRE(model_change(quantity, groups, duties, 0.0, 0.0, 0.7, 0.1, "test") == 0.0);
    REQUIRE(model_increment(quantity, groups, duties, 0.0, 2.0, 0.2, "test") == 0.0);

    // delta alone moves the value by beta delta
    REQUIRE_THAT(model_change(quantity, groups, duties, 0.0, -0.03, 0.7, 0.1, "test"), WithinAbs(-0.024, 1e-15));
}

TEST_CASE("sensitivity interpolates off the grid and in the last interval", "[compact_model]")
{
    QuantityModel quantity;
    quantity.sensitivity["A"] = sensitivity_table();
    quantity.beta = constant(0.0);
    std::map<std::string, GroupShift> groups = {{"A", {1.0, 0.0}}};
    std::map<std::string, double> duties = {{"A", 1.0}};
    // t = 1 s and A = 1 V make the shift 1 V, so the increment is S itself

    // Off the grid in both axes, first interval: slew 0.16 is half way, load 0.0305 half way
    // (0.05 + 0.45 + 0.35 + 0.85) / 4 = 0.425
    REQUIRE_THAT(model_increment(quantity, groups, duties, 1.0, 0.16, 0.0305, "test"), WithinAbs(0.425, 1e-12));

    // Last interval on both axes, a quarter along slew and three quarters along load
    // slew 0.85, load 0.24: rows 0.85 -> 2.3 and 3.3 -> 4.8 at 0.75 of load give
    // 1.9375 and 4.425, then 1.9375 + 0.25 x (4.425 - 1.9375) = 2.559375
    REQUIRE_THAT(model_increment(quantity, groups, duties, 1.0, 0.85, 0.24, "test"), WithinAbs(2.559375, 1e-12));

    // The same point with the axes swapped lands elsewhere
    REQUIRE(std::fabs(model_increment(quantity, groups, duties, 1.0, 0.85, 0.24, "test") -
                      model_increment(quantity, groups, duties, 1.0, 0.24, 0.85, "test")) > 0.1);
}

TEST_CASE("each group takes its own duty, in both orders", "[compact_model]")
{
    QuantityModel quantity;
    quantity.sensitivity["A"] = constant(2.0);
    quantity.sensitivity["B"] = constant(0.5);
    quantity.beta = constant(0.0);
    std::map<std::string, GroupShift> groups = {{"A", {2e-3, 1.4}}, {"B", {2e-3, 1.4}}};

    // 2e-3 x (0.99 x 315 576 000)^(1/6) = 52.10 mV, and at 0.01 24.22 mV
    double high = 0.0520979, low = 0.0242222;
    double first = model_increment(quantity, groups, {{"A", 0.99}, {"B", 0.01}}, ten_years, 1.0, 0.1, "test");
    double second = model_increment(quantity, groups, {{"A", 0.01}, {"B", 0.99}}, ten_years, 1.0, 0.1, "test");
    REQUIRE_THAT(first, WithinAbs(2.0 * high + 0.5 * low, 1e-5));
    REQUIRE_THAT(second, WithinAbs(2.0 * low + 0.5 * high, 1e-5));
}

TEST_CASE("the cross term reduces only the shift", "[compact_model]")
{
    QuantityModel quantity;
    quantity.sensitivity["A"] = constant(2.0);
    quantity.beta = constant(0.8);
    std::map<std::string, GroupShift> groups = {{"A", {2e-3, 1.42}}};
    double shift = 0.046492;
    double delta = 0.039;
    // D - D_nom = B x^n t^n + beta delta - gamma B x^n t^n delta with B = A S
    double expected = 2.0 * shift + 0.8 * delta - 1.42 * 2.0 * shift * delta;
    REQUIRE_THAT(model_change(quantity, groups, {{"A", 0.5}}, ten_years, delta, 1.0, 0.1, "test"),
                 WithinAbs(expected, 2e-5));
}

TEST_CASE("a group without a shift or a duty is refused", "[compact_model]")
{
    QuantityModel quantity;
    quantity.sensitivity["A"] = constant(2.0);
    quantity.beta = constant(0.0);
    REQUIRE_THROWS_WITH(model_change(quantity, {}, {{"A", 0.5}}, ten_years, 0, 1, 0.1, "nand2 A->Y"),
                        ContainsSubstring("nand2 A->Y") && ContainsSubstring("no fitted shift"));
    REQUIRE_THROWS_WITH(model_change(quantity, {{"A", {2e-3, 1.4}}}, {}, ten_years, 0, 1, 0.1, "nand2 A->Y"),
                        ContainsSubstring("no duty cycle"));
    REQUIRE_THROWS_WITH(model_shift({2e-3, 1.4}, 1.2, ten_years, 0), ContainsSubstring("outside 0 to 1"));
    REQUIRE_THROWS_WITH(model_shift({2e-3, 1.4}, 0.5, -1, 0), ContainsSubstring("negative"));
}

TEST_CASE("the scalar form is the mean of the table", "[compact_model]")
{
    REQUIRE_THAT(scalar_value(sensitivity_table()), WithinAbs(16.1 / 9, 1e-12));
}

TEST_CASE("the planted n times 10 fault still applies to the compact model", "[compact_model]")
{
    const std::filesystem::path root = RAGETA_SOURCE_DIR;
    const std::filesystem::path patch = root / "tests/faults/n_times_10.patch";
    REQUIRE(std::filesystem::exists(patch));

    // Dry-run against a scratch copy, so the tree is never patched
    const std::filesystem::path folder = std::filesystem::temp_directory_path() / "rageta_n_times_10_patch";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder / "src/ageing");
    std::filesystem::copy_file(root / "src/ageing/compact_model.cpp", folder / "src/ageing/compact_model.cpp");
    const std::string command = "patch -p1 --dry-run --batch -d '" + folder.string() + "' < '" + patch.string() +
                                "' > '" + (folder / "patch.log").string() + "' 2>&1";
    const int status = std::system(command.c_str());
    const std::string log = read_text((folder / "patch.log").string());
    std::cout << log;
    CHECK(status == 0);
    CHECK(log.rfind("checking file src/ageing/compact_model.cpp\n", 0) == 0);
    CHECK(log.find("fuzz") == std::string::npos);
    CHECK(log.find("FAILED") == std::string::npos);
    std::filesystem::remove_all(folder);
}
