// least-squares fits
#pragma once

#include <cstddef>
#include <functional>
#include <limits>
#include <string>
#include <vector>

namespace rageta::ageing {

// A fitted parameter. A finite bound is kept by lmfit's transform of the
// parameter, so the solver itself runs unbounded.
struct Parameter {
    std::string name;
    double start = 0;
    double lower = -std::numeric_limits<double>::infinity();
    double upper = std::numeric_limits<double>::infinity();
};

// Standard errors come from the Jacobian at the solution, taken with respect
// to the parameters themselves (not their transformed values) and scaled by
// the residual variance over points less parameters.
struct FitResult {
    std::vector<double> values;
    std::vector<double> errors;
    std::vector<bool> at_bound;
    std::vector<double> residuals;
    double rms = 0;
    double worst = 0;
    int evaluations = 0;
};

// One residual a point, in the order of the data
using Residuals = std::function<std::vector<double>(const std::vector<double>& values)>;

// Levenberg-Marquardt through Eigen's unsupported module. Fewer points than
// parameters plus two, a start outside its bounds, a non-finite residual or a
// solver that stops without converging is an error that names where.
FitResult fit_levenberg_marquardt(const std::vector<Parameter>& parameters, std::size_t points,
                                  const Residuals& residuals, const std::string& where);

// One point of the shift reference: duty (0 to 1), lifetime in seconds, the
// threshold variation delta in volts, and the reference's shift in volts
struct ShiftSample {
    double duty = 0;
    double seconds = 0;
    double delta = 0;
    double shift = 0;
};

struct ShiftLimits {
    double rms_volts = 0;
    double relative_error = 0;
};

// A in volts per s^n and gamma in 1/V of A x^n t^n (1 - gamma delta)
struct ShiftFit {
    double a = 0, gamma = 0;
    double a_error = 0, gamma_error = 0;
    bool a_at_bound = false, gamma_at_bound = false;
    double rms = 0, worst = 0;
    std::size_t points = 0;
};

// Fit A and gamma with the compact model's exponent. A fit whose rms residual
// exceeds rms_volts, or whose standard error of A or gamma exceeds
// relative_error of its value, throws an Error that gives the value and the
// limit, because the reference is one smooth function for every group.
ShiftFit fit_shift(const std::vector<ShiftSample>& samples, const ShiftLimits& limits, const std::string& where);

// Ordinary linear least squares of values on rows (one row of regressors a
// point). Fewer points than columns plus two, a non-finite number, rows of
// unequal length or columns without full rank is an error that names where.
struct LinearFit {
    std::vector<double> coefficients;
    std::vector<double> errors;
    std::vector<double> residuals;
    double rms = 0;
    double worst = 0;
    std::size_t degrees_of_freedom = 0;
};

LinearFit fit_linear(const std::vector<std::vector<double>>& rows, const std::vector<double>& values,
                     const std::string& where);

}
