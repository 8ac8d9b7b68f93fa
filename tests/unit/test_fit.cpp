// least-squares fit tests
#include "ageing/compact_model.hpp"
#include "ageing/fit.hpp"
#include "ageing/reaction_diffusion.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <vector>

using namespace rageta::ageing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();

const std::vector<double> duties = {0.1, 0.3, 0.5, 0.7, 0.9};
const std::vector<double> lifetimes_years = {1.0, 3.0, 10.0};
const std::vector<double> deltas = {-0.039, 0.0, 0.039};

// Samples over duty x lifetime x delta, in that nesting
std::vector<ShiftSample> make_samples(const std::function<double(double, double, double)>& shift)
{
    std::vector<ShiftSample> samples;
    for (double duty : duties)
        for (double years : lifetimes_years)
            for (double delta : deltas) {
                double seconds = years * seconds_per_year;
                samples.push_back({duty, seconds, delta, shift(duty, seconds, delta)});
            }
    return samples;
}

std::vector<ShiftSample> exact_samples(double a, double gamma)
{
    return make_samples([&](double duty, double seconds, double delta) {
        return model_shift({a, gamma}, duty, seconds, delta);
    });
}

// Reaction-diffusion reference at 1.2 V on the kit's PMOS oxide, 398 K, nominal Vth 0.39 V
constexpr double reference_vgs = 1.2;
constexpr double reference_vth = 0.39;
constexpr double reference_tox_nm = 1.9704;

std::vector<ShiftSample> reference_samples()
{
    return make_samples([](double duty, double seconds, double delta) {
        StressPoint point;
        point.vgs = reference_vgs;
        point.vth = reference_vth + delta;
        point.tox_nm = reference_tox_nm;
        point.duty = duty;
        point.seconds = seconds;
        point.temperature_k = 398.0;
        point.k_scale = 1.0;
        return shift_volts(point);
    });
}

// A x^n t^n (1 - gamma delta) with any exponent, as a residual function
Residuals shift_residuals(const std::vector<ShiftSample>& samples, double exponent, double reference_seconds)
{
    return [&samples, exponent, reference_seconds](const std::vector<double>& values) {
        std::vector<double> result;
        for (const ShiftSample& sample : samples) {
            double stress = std::pow(sample.duty * sample.seconds / reference_seconds, exponent);
            result.push_back(values[0] * stress * (1 - values[1] * sample.delta) - sample.shift);
        }
        return result;
    };
}

// Line 0.75 x - 1.25 over x = 0..7, with residuals orthogonal to 1 and x, so
// the least-squares line is the generating line
constexpr double line_slope = 0.75;
constexpr double line_intercept = -1.25;
const std::vector<double> line_x = {0, 1, 2, 3, 4, 5, 6, 7};
const std::vector<double> line_noise = {0.05, -0.05, -0.05, 0.05, 0.05, -0.05, -0.05, 0.05};

std::vector<double> line_y()
{
    std::vector<double> y;
    for (std::size_t index = 0; index < line_x.size(); ++index)
        y.push_back(line_slope * line_x[index] + line_intercept + line_noise[index]);
    return y;
}

std::vector<std::vector<double>> line_rows()
{
    std::vector<std::vector<double>> rows;
    for (double x : line_x)
        rows.push_back({x, 1.0});
    return rows;
}

}

TEST_CASE("Levenberg-Marquardt recovers an exponential from exact data", "[fit]")
{
    // Generate y = a exp(-b x) + c
    const double a = 2.5, b = 0.7, c = -0.3;
    std::vector<double> x, y;
    for (int index = 0; index < 10; ++index) {
        x.push_back(0.5 * index);
        y.push_back(a * std::exp(-b * x.back()) + c);
    }
    Residuals residuals = [&](const std::vector<double>& values) {
        std::vector<double> result;
        for (std::size_t index = 0; index < x.size(); ++index)
            result.push_back(values[0] * std::exp(-values[1] * x[index]) + values[2] - y[index]);
        return result;
    };

    // Fit with each kind of bound
    const double infinity = std::numeric_limits<double>::infinity();
    std::vector<Parameter> parameters = {{"a", 1.0, 0.0, infinity}, {"b", 1.0, 0.01, 5.0}, {"c", 0.0, -infinity, 10.0}};
    FitResult fit = fit_levenberg_marquardt(parameters, x.size(), residuals, "exponential");
    INFO("a " << fit.values[0] << ", b " << fit.values[1] << ", c " << fit.values[2] << " after " << fit.evaluations
              << " evaluations");
    CHECK_THAT(fit.values[0], WithinRel(a, 1e-9));
    CHECK_THAT(fit.values[1], WithinRel(b, 1e-9));
    CHECK_THAT(fit.values[2], WithinRel(c, 1e-9));
    CHECK(fit.rms < 1e-12);
    CHECK(fit.at_bound == std::vector<bool>{false, false, false});
}

TEST_CASE("shift fit recovers A and gamma from exact samples", "[fit]")
{
    ShiftFit fit = fit_shift(exact_samples(2.1e-3, 0.9), {1e-9, 1e-3}, "exact shift");
    INFO("A " << fit.a << ", gamma " << fit.gamma << ", rms " << fit.rms << " V");
    CHECK_THAT(fit.a, WithinRel(2.1e-3, 1e-9));
    CHECK_THAT(fit.gamma, WithinRel(0.9, 1e-9));
    CHECK(fit.rms < 1e-12);
    CHECK(fit.points == 45);
    CHECK_FALSE(fit.a_at_bound);
    CHECK_FALSE(fit.gamma_at_bound);
}

TEST_CASE("a parameter held at its bound is flagged", "[fit]")
{
    // Generate with gamma 2.5 and cap it at 2
    std::vector<ShiftSample> samples = exact_samples(2.1e-3, 2.5);
    std::vector<Parameter> parameters = {{"A", 2e-3, 0.0, 1.0}, {"gamma", 1.0, -10.0, 2.0}};
    FitResult fit = fit_levenberg_marquardt(parameters, samples.size(), shift_residuals(samples, model_exponent(), 1.0),
                                            "capped gamma");
    INFO("A " << fit.values[0] << ", gamma " << fit.values[1] << " +/- " << fit.errors[1]);
    CHECK(fit.at_bound[1]);
    CHECK_FALSE(fit.at_bound[0]);
    CHECK_THAT(fit.values[1], WithinAbs(2.0, 1e-6));
}

TEST_CASE("fits refuse fewer points than parameters plus two", "[fit]")
{
    std::vector<Parameter> parameters = {{"slope", 0.0}, {"intercept", 0.0}};
    auto line = [](std::size_t points) {
        return [points](const std::vector<double>& values) {
            std::vector<double> result;
            for (std::size_t index = 0; index < points; ++index)
                result.push_back(values[0] * index + values[1] - (2.0 * index + 1.0));
            return result;
        };
    };

    SECTION("Levenberg-Marquardt")
    {
        CHECK_THROWS_WITH(fit_levenberg_marquardt(parameters, 3, line(3), "short line"),
                          ContainsSubstring("short line") && ContainsSubstring("3 points are too few"));
        FitResult fit = fit_levenberg_marquardt(parameters, 4, line(4), "short line");
        CHECK_THAT(fit.values[0], WithinRel(2.0, 1e-9));
        CHECK_THAT(fit.values[1], WithinRel(1.0, 1e-9));
    }

    SECTION("linear")
    {
        std::vector<std::vector<double>> rows = {{0, 1}, {1, 1}, {2, 1}};
        std::vector<double> values = {1, 3, 5};
        CHECK_THROWS_WITH(fit_linear(rows, values, "short line"),
                          ContainsSubstring("short line") && ContainsSubstring("3 rows are too few"));
        rows.push_back({3, 1});
        values.push_back(7);
        LinearFit fit = fit_linear(rows, values, "short line");
        CHECK_THAT(fit.coefficients[0], WithinRel(2.0, 1e-12));
        CHECK_THAT(fit.coefficients[1], WithinRel(1.0, 1e-12));
        CHECK(fit.degrees_of_freedom == 2);
    }
}

TEST_CASE("fits refuse NaN, missing points and ragged rows", "[fit]")
{
    SECTION("NaN shift")
    {
        std::vector<ShiftSample> samples = exact_samples(2.1e-3, 0.9);
        samples[7].shift = nan_value;
        CHECK_THROWS_WITH(fit_shift(samples, {1e-3, 0.05}, "nan shift"),
                          ContainsSubstring("nan shift") && ContainsSubstring("shift sample 7"));
    }

    SECTION("NaN value")
    {
        std::vector<double> values = line_y();
        values[3] = nan_value;
        CHECK_THROWS_WITH(fit_linear(line_rows(), values, "nan value"),
                          ContainsSubstring("nan value") && ContainsSubstring("value 3"));
    }

    SECTION("missing residual")
    {
        std::vector<Parameter> parameters = {{"slope", 0.0}, {"intercept", 0.0}};
        Residuals short_by_one = [](const std::vector<double>& values) {
            return std::vector<double>(5, values[0] + values[1]);
        };
        CHECK_THROWS_WITH(fit_levenberg_marquardt(parameters, 6, short_by_one, "missing point"),
                          ContainsSubstring("missing point") && ContainsSubstring("returned 5 values for 6 points"));
    }

    SECTION("ragged rows")
    {
        std::vector<std::vector<double>> rows = line_rows();
        rows[2].pop_back();
        CHECK_THROWS_WITH(fit_linear(rows, line_y(), "ragged"),
                          ContainsSubstring("ragged") && ContainsSubstring("row 2 has 1 columns"));
    }
}

TEST_CASE("shift fit fails just past its residual limit", "[fit]")
{
    // Add +/- 0.1 mV in turn to exact samples
    std::vector<ShiftSample> samples = exact_samples(2.1e-3, 0.9);
    for (std::size_t index = 0; index < samples.size(); ++index)
        samples[index].shift += index % 2 ? -1e-4 : 1e-4;

    // Take the rms from a fit with loose limits
    const double rms = fit_shift(samples, {1.0, 1.0}, "perturbed").rms;
    INFO("rms " << rms * 1e3 << " mV");
    CHECK(rms <= 1e-4);
    CHECK(rms > 0.9e-4);

    CHECK_THROWS_WITH(fit_shift(samples, {0.99 * rms, 1.0}, "perturbed"),
                      ContainsSubstring("perturbed") && ContainsSubstring("shift fit residual"));
    CHECK_NOTHROW(fit_shift(samples, {1.01 * rms, 1.0}, "perturbed"));
}

TEST_CASE("standard errors match the straight-line formula", "[fit]")
{
    // Compute the textbook errors from the known residuals
    const double points = static_cast<double>(line_x.size());
    double mean_x = 0, squares = 0, spread = 0;
    for (std::size_t index = 0; index < line_x.size(); ++index) {
        mean_x += line_x[index] / points;
        squares += line_noise[index] * line_noise[index];
    }
    for (double x : line_x)
        spread += (x - mean_x) * (x - mean_x);
    const double s = std::sqrt(squares / (points - 2));
    const double slope_error = s / std::sqrt(spread);
    const double intercept_error = s * std::sqrt(1 / points + mean_x * mean_x / spread);

    LinearFit linear = fit_linear(line_rows(), line_y(), "line");
    CHECK_THAT(linear.coefficients[0], WithinRel(line_slope, 1e-12));
    CHECK_THAT(linear.coefficients[1], WithinRel(line_intercept, 1e-12));
    CHECK_THAT(linear.errors[0], WithinRel(slope_error, 1e-9));
    CHECK_THAT(linear.errors[1], WithinRel(intercept_error, 1e-9));
    CHECK(linear.degrees_of_freedom == 6);

    // Fit the same line as a non-linear model
    const std::vector<double> y = line_y();
    std::vector<Parameter> parameters = {{"slope", 0.0}, {"intercept", 0.0}};
    Residuals residuals = [&](const std::vector<double>& values) {
        std::vector<double> result;
        for (std::size_t index = 0; index < line_x.size(); ++index)
            result.push_back(values[0] * line_x[index] + values[1] - y[index]);
        return result;
    };
    FitResult fit = fit_levenberg_marquardt(parameters, line_x.size(), residuals, "line");
    CHECK_THAT(fit.values[0], WithinRel(line_slope, 1e-9));
    CHECK_THAT(fit.values[1], WithinRel(line_intercept, 1e-9));
    CHECK_THAT(fit.errors[0], WithinRel(linear.errors[0], 1e-6));
    CHECK_THAT(fit.errors[1], WithinRel(linear.errors[1], 1e-6));
}

TEST_CASE("shift fit meets the hand gamma of the reaction-diffusion reference", "[fit]")
{
    ShiftFit fit = fit_shift(reference_samples(), {1e-4, 0.05}, "reference");
    std::printf("reference fit: A %.6g V/s^n +/- %.3g, gamma %.6g /V +/- %.3g, rms %.4g mV, worst %.4g mV\n", fit.a,
                fit.a_error, fit.gamma, fit.gamma_error, fit.rms * 1e3, fit.worst * 1e3);

    // gamma = (1/3) (1 / (Vgs - Vth) + 2 / (tox E0)) with E0 = 0.335 V/nm
    const double field_constant = 0.335;
    const double hand_gamma = (1.0 / (reference_vgs - reference_vth) + 2.0 / (reference_tox_nm * field_constant)) / 3.0;
    INFO("hand gamma " << hand_gamma << " /V, fitted " << fit.gamma << " /V");
    CHECK_THAT(hand_gamma, WithinAbs(1.42, 0.005));
    CHECK_THAT(fit.gamma, WithinRel(hand_gamma, 0.02));
}

TEST_CASE("reference does not fit with ten times the exponent", "[fit]")
{
    // Scale time by 10 years so that A is the shift there, in volts
    std::vector<ShiftSample> samples = reference_samples();
    std::vector<Parameter> parameters = {{"A", 0.01, 0.0, 1.0}, {"gamma", 1.0, -10.0, 10.0}};
    FitResult fit = fit_levenberg_marquardt(parameters, samples.size(),
                                            shift_residuals(samples, 10 * model_exponent(), 10 * seconds_per_year),
                                            "exponent 10/6");
    std::printf("exponent 10/6 fit: A %.6g V at 10 years, gamma %.6g /V, rms %.4g mV\n", fit.values[0], fit.values[1],
                fit.rms * 1e3);
    CHECK(fit.rms > 1e-3);
}
