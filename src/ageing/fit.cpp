// least-squares fits
#include "ageing/fit.hpp"

#include "ageing/compact_model.hpp"
#include "util/error.hpp"

#include <Eigen/Dense>
#include <unsupported/Eigen/LevenbergMarquardt>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace rageta::ageing {

namespace {

// Relative size of a finite-difference step, the cube root of epsilon for central differences
const double difference_step = std::cbrt(std::numeric_limits<double>::epsilon());

// Smallest pivot of the column-scaled Jacobian, relative to the largest, that
// counts towards full rank. A differenced Jacobian carries noise of about
// epsilon^(2/3), so it needs the looser threshold to show a rank loss.
constexpr double exact_rank_threshold = 1e-12;
constexpr double differenced_rank_threshold = 1e-8;

constexpr double bound_tolerance = 1e-9;
constexpr double pi = 3.14159265358979323846;

std::string format_number(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

bool has_lower(const Parameter& parameter)
{
    return std::isfinite(parameter.lower);
}

bool has_upper(const Parameter& parameter)
{
    return std::isfinite(parameter.upper);
}

// lmfit's bound transforms
double external_value(const Parameter& parameter, double internal)
{
    double value = internal;
    if (has_lower(parameter) && has_upper(parameter))
        value = parameter.lower + (std::sin(internal) + 1) * (parameter.upper - parameter.lower) / 2;
    else if (has_lower(parameter))
        value = parameter.lower - 1 + std::sqrt(internal * internal + 1);
    else if (has_upper(parameter))
        value = parameter.upper + 1 - std::sqrt(internal * internal + 1);
    return std::clamp(value, parameter.lower, parameter.upper);
}

double internal_value(const Parameter& parameter, double value)
{
    if (has_lower(parameter) && has_upper(parameter)) {
        double ratio = 2 * (value - parameter.lower) / (parameter.upper - parameter.lower) - 1;
        return std::asin(std::clamp(ratio, -1.0, 1.0));
    }
    if (has_lower(parameter)) {
        double offset = value - parameter.lower + 1;
        return std::sqrt(offset * offset - 1);
    }
    if (has_upper(parameter)) {
        double offset = parameter.upper - value + 1;
        return std::sqrt(offset * offset - 1);
    }
    return value;
}

bool at_bound(const Parameter& parameter, double value)
{
    auto near = [&](double bound) {
        double scale = has_lower(parameter) && has_upper(parameter) ? parameter.upper - parameter.lower
                                                                    : std::max(std::abs(bound), 1.0);
        return std::abs(value - bound) <= bound_tolerance * scale;
    };
    return (has_lower(parameter) && near(parameter.lower)) || (has_upper(parameter) && near(parameter.upper));
}

double step_for(double value)
{
    return value == 0 ? difference_step : difference_step * std::abs(value);
}

// Inverse of J^T J, or the first column that depends on those before it.
// Columns are scaled to unit norm first, so that parameters of very
// different size do not pass for a rank loss.
struct Covariance {
    Eigen::MatrixXd matrix;
    Eigen::Index dependent = -1;
};

Covariance inverse_normal_matrix(const Eigen::MatrixXd& jacobian, double rank_threshold)
{
    Covariance result;
    const Eigen::Index columns = jacobian.cols();

    // Scale each column to unit norm
    Eigen::VectorXd norms = jacobian.colwise().norm().transpose();
    for (Eigen::Index column = 0; column < columns; ++column)
        if (!(norms(column) > 0)) {
            result.dependent = column;
            return result;
        }
    Eigen::MatrixXd scaled = jacobian * norms.cwiseInverse().asDiagonal();

    // Check rank and name the first dependent column
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(scaled);
    qr.setThreshold(rank_threshold);
    if (qr.rank() < columns) {
        for (Eigen::Index column = 1; column < columns; ++column) {
            Eigen::ColPivHouseholderQR<Eigen::MatrixXd> leading(scaled.leftCols(column + 1));
            leading.setThreshold(rank_threshold);
            if (leading.rank() <= column) {
                result.dependent = column;
                return result;
            }
        }
        result.dependent = columns - 1;
        return result;
    }

    // Form P R^-1 R^-T P^T and undo the scaling
    Eigen::MatrixXd upper = qr.matrixR().topLeftCorner(columns, columns).triangularView<Eigen::Upper>();
    Eigen::MatrixXd inverse =
        upper.triangularView<Eigen::Upper>().solve(Eigen::MatrixXd::Identity(columns, columns));
    Eigen::MatrixXd inner = inverse * inverse.transpose();
    Eigen::MatrixXd unpermuted = qr.colsPermutation() * inner * qr.colsPermutation().transpose();
    result.matrix = norms.cwiseInverse().asDiagonal() * unpermuted * norms.cwiseInverse().asDiagonal();
    return result;
}

const char* status_text(Eigen::LevenbergMarquardtSpace::Status status)
{
    using namespace Eigen::LevenbergMarquardtSpace;
    switch (status) {
    case NotStarted: return "not started";
    case Running: return "still running";
    case ImproperInputParameters: return "improper input or a failed QR factorisation";
    case RelativeReductionTooSmall: return "relative reduction below ftol";
    case RelativeErrorTooSmall: return "relative step below xtol";
    case RelativeErrorAndReductionTooSmall: return "relative reduction and step below tolerance";
    case CosinusTooSmall: return "gradient orthogonal to the residuals";
    case TooManyFunctionEvaluation: return "too many function evaluations";
    case FtolTooSmall: return "ftol too small for further reduction";
    case XtolTooSmall: return "xtol too small for further change";
    case GtolTooSmall: return "gtol too small for further change";
    case UserAsked: return "stopped by the residual function";
    }
    return "unknown status";
}

bool converged(Eigen::LevenbergMarquardtSpace::Status status)
{
    using namespace Eigen::LevenbergMarquardtSpace;
    switch (status) {
    case RelativeReductionTooSmall:
    case RelativeErrorTooSmall:
    case RelativeErrorAndReductionTooSmall:
    case CosinusTooSmall:
    case FtolTooSmall:
    case XtolTooSmall:
    case GtolTooSmall:
        return true;
    default:
        return false;
    }
}

// Residuals of the parameters themselves, with length and finiteness checked
// on every call
class ResidualCheck {
public:
    ResidualCheck(const std::vector<Parameter>& parameters, std::size_t points, const Residuals& residuals,
                  const std::string& where)
        : parameters_(parameters), points_(points), residuals_(residuals), where_(where)
    {
    }

    Eigen::VectorXd operator()(const std::vector<double>& values)
    {
        std::vector<double> result = residuals_(values);
        ++evaluations_;

        if (result.size() != points_)
            throw Error(where_ + ": residual function returned " + std::to_string(result.size()) +
                        " values for " + std::to_string(points_) + " points" + at(values));
        for (std::size_t point = 0; point < result.size(); ++point)
            if (!std::isfinite(result[point]))
                throw Error(where_ + ": residual " + std::to_string(point) + " is " + format_number(result[point]) +
                            at(values));
        return Eigen::Map<const Eigen::VectorXd>(result.data(), static_cast<Eigen::Index>(result.size()));
    }

    int evaluations() const { return evaluations_; }

private:
    std::string at(const std::vector<double>& values) const
    {
        std::string text = evaluations_ == 1 ? " at the start (" : " during the fit (";
        for (std::size_t index = 0; index < values.size(); ++index)
            text += (index ? ", " : "") + parameters_[index].name + " = " + format_number(values[index]);
        return text + ")";
    }

    const std::vector<Parameter>& parameters_;
    std::size_t points_;
    const Residuals& residuals_;
    const std::string& where_;
    int evaluations_ = 0;
};

// Unbounded internal values for the solver, with a central-difference Jacobian
struct InternalProblem : Eigen::DenseFunctor<double> {
    InternalProblem(const std::vector<Parameter>& parameters, ResidualCheck& check, std::size_t points)
        : Eigen::DenseFunctor<double>(static_cast<int>(parameters.size()), static_cast<int>(points)),
          parameters(parameters), check(check)
    {
    }

    std::vector<double> external(const InputType& internal) const
    {
        std::vector<double> values(parameters.size());
        for (std::size_t index = 0; index < parameters.size(); ++index)
            values[index] = external_value(parameters[index], internal(static_cast<Eigen::Index>(index)));
        return values;
    }

    int operator()(const InputType& internal, ValueType& residuals) const
    {
        residuals = check(external(internal));
        return 0;
    }

    int df(const InputType& internal, JacobianType& jacobian) const
    {
        jacobian.resize(values(), inputs());
        for (Eigen::Index column = 0; column < inputs(); ++column) {
            InputType above = internal, below = internal;
            double step = step_for(internal(column));
            above(column) += step;
            below(column) -= step;
            jacobian.col(column) = (check(external(above)) - check(external(below))) / (above(column) - below(column));
        }
        return 2 * inputs();
    }

    const std::vector<Parameter>& parameters;
    ResidualCheck& check;
};

// Jacobian in the parameters themselves. A parameter near a bound is
// differenced one-sided to second order, so the residual function is
// never called outside its bounds.
Eigen::MatrixXd external_jacobian(const std::vector<Parameter>& parameters, const std::vector<double>& values,
                                  const Eigen::VectorXd& residuals, ResidualCheck& check)
{
    Eigen::MatrixXd jacobian(residuals.size(), static_cast<Eigen::Index>(values.size()));
    for (std::size_t index = 0; index < values.size(); ++index) {
        const Parameter& parameter = parameters[index];
        double step = step_for(values[index]);
        if (has_lower(parameter) && has_upper(parameter))
            step = std::min(step, (parameter.upper - parameter.lower) / 4);

        auto shifted = [&](double offset) {
            std::vector<double> moved = values;
            moved[index] += offset;
            return check(moved);
        };

        Eigen::Index column = static_cast<Eigen::Index>(index);
        if (values[index] + step > parameter.upper)
            jacobian.col(column) = (3 * residuals - 4 * shifted(-step) + shifted(-2 * step)) / (2 * step);
        else if (values[index] - step < parameter.lower)
            jacobian.col(column) = (-3 * residuals + 4 * shifted(step) - shifted(2 * step)) / (2 * step);
        else
            jacobian.col(column) = (shifted(step) - shifted(-step)) / (2 * step);
    }
    return jacobian;
}

}

FitResult fit_levenberg_marquardt(const std::vector<Parameter>& parameters, std::size_t points,
                                  const Residuals& residuals, const std::string& where)
{
    // Check the problem
    if (parameters.empty())
        throw Error(where + ": no parameters to fit");
    if (points < parameters.size() + 2)
        throw Error(where + ": " + std::to_string(points) + " points are too few for " +
                    std::to_string(parameters.size()) + " parameters (at least " +
                    std::to_string(parameters.size() + 2) + " needed)");
    for (const Parameter& parameter : parameters) {
        if (!(parameter.lower < parameter.upper))
            throw Error(where + ": parameter " + parameter.name + " has lower bound " +
                        format_number(parameter.lower) + " not below upper bound " + format_number(parameter.upper));
        if (!std::isfinite(parameter.start) || parameter.start < parameter.lower || parameter.start > parameter.upper)
            throw Error(where + ": start " + format_number(parameter.start) + " of parameter " + parameter.name +
                        " is outside its bounds [" + format_number(parameter.lower) + ", " +
                        format_number(parameter.upper) + "]");
    }

    ResidualCheck check(parameters, points, residuals, where);
    InternalProblem problem(parameters, check, points);

    // Start from the transformed values
    Eigen::VectorXd internal(static_cast<Eigen::Index>(parameters.size()));
    for (std::size_t index = 0; index < parameters.size(); ++index)
        internal(static_cast<Eigen::Index>(index)) = internal_value(parameters[index], parameters[index].start);

    // Run the solver
    Eigen::LevenbergMarquardt<InternalProblem> solver(problem);
    solver.setFtol(1e-15);
    solver.setXtol(1e-15);
    solver.setGtol(0);
    solver.setMaxfev(2000);
    Eigen::LevenbergMarquardtSpace::Status status = solver.minimize(internal);
    if (!converged(status))
        throw Error(where + ": Levenberg-Marquardt stopped without converging (status " +
                    std::to_string(static_cast<int>(status)) + ", " + status_text(status) + ") after " +
                    std::to_string(check.evaluations()) + " evaluations");

    // Collect values and residuals
    FitResult result;
    result.values = problem.external(internal);
    Eigen::VectorXd final_residuals = check(result.values);
    result.residuals.assign(final_residuals.data(), final_residuals.data() + final_residuals.size());
    for (std::size_t index = 0; index < parameters.size(); ++index)
        result.at_bound.push_back(at_bound(parameters[index], result.values[index]));

    double sum_squares = final_residuals.squaredNorm();
    result.rms = std::sqrt(sum_squares / static_cast<double>(points));
    result.worst = final_residuals.cwiseAbs().maxCoeff();

    // Take standard errors from the Jacobian in the parameters
    Eigen::MatrixXd jacobian = external_jacobian(parameters, result.values, final_residuals, check);
    Covariance covariance = inverse_normal_matrix(jacobian, differenced_rank_threshold);
    if (covariance.dependent >= 0)
        throw Error(where + ": J^T J is singular at the solution, parameter " +
                    parameters[static_cast<std::size_t>(covariance.dependent)].name +
                    " is not determined by the data");
    double variance = sum_squares / static_cast<double>(points - parameters.size());
    for (std::size_t index = 0; index < parameters.size(); ++index) {
        Eigen::Index diagonal = static_cast<Eigen::Index>(index);
        result.errors.push_back(std::sqrt(covariance.matrix(diagonal, diagonal) * variance));
    }

    result.evaluations = check.evaluations();
    return result;
}

ShiftFit fit_shift(const std::vector<ShiftSample>& samples, const ShiftLimits& limits, const std::string& where)
{
    // Check limits and samples
    if (!(limits.rms_volts > 0) || !std::isfinite(limits.rms_volts) || !(limits.relative_error > 0) ||
        !std::isfinite(limits.relative_error))
        throw Error(where + ": shift fit limits must be positive (rms " + format_number(limits.rms_volts) +
                    " V, relative error " + format_number(limits.relative_error) + ")");
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const ShiftSample& sample = samples[index];
        std::string name = where + ": shift sample " + std::to_string(index);
        if (!std::isfinite(sample.duty) || sample.duty < 0 || sample.duty > 1)
            throw Error(name + " has duty " + format_number(sample.duty) + " outside 0..1");
        if (!std::isfinite(sample.seconds) || sample.seconds < 0)
            throw Error(name + " has lifetime " + format_number(sample.seconds) + " s, negative or not finite");
        if (!std::isfinite(sample.delta))
            throw Error(name + " has delta " + format_number(sample.delta) + " V, not finite");
        if (!std::isfinite(sample.shift))
            throw Error(name + " has shift " + format_number(sample.shift) + " V, not finite");
    }

    const double exponent = model_exponent();

    // Start A from the nominal samples, or from all when none is at delta = 0
    auto mean_ratio = [&](bool nominal_only) {
        double sum = 0;
        std::size_t count = 0;
        for (const ShiftSample& sample : samples) {
            double stress = std::pow(sample.duty * sample.seconds, exponent);
            if (stress > 0 && (!nominal_only || sample.delta == 0)) {
                sum += sample.shift / stress;
                ++count;
            }
        }
        return count ? sum / static_cast<double>(count) : 0.0;
    };
    double start_a = mean_ratio(true);
    if (start_a == 0)
        start_a = mean_ratio(false);

    // A start on a bound would pin A there, because the transform is flat at its bounds
    if (!(start_a > 0 && start_a < 1))
        start_a = 2e-3;

    std::vector<Parameter> parameters = {
        {"A", start_a, 0.0, 1.0},
        {"gamma", 1.0, -10.0, 10.0},
    };
    Residuals residuals = [&](const std::vector<double>& values) {
        GroupShift group{values[0], values[1]};
        std::vector<double> result(samples.size());
        for (std::size_t index = 0; index < samples.size(); ++index) {
            const ShiftSample& sample = samples[index];
            result[index] = model_shift(group, sample.duty, sample.seconds, sample.delta) - sample.shift;
        }
        return result;
    };
    FitResult fit = fit_levenberg_marquardt(parameters, samples.size(), residuals, where);

    ShiftFit result;
    result.a = fit.values[0];
    result.gamma = fit.values[1];
    result.a_error = fit.errors[0];
    result.gamma_error = fit.errors[1];
    result.a_at_bound = fit.at_bound[0];
    result.gamma_at_bound = fit.at_bound[1];
    result.rms = fit.rms;
    result.worst = fit.worst;
    result.points = samples.size();

    // Hold the residual and the errors to their limits
    if (result.rms > limits.rms_volts)
        throw Error(where + ": shift fit residual " + format_number(result.rms * 1e3) + " mV rms exceeds the limit " +
                    format_number(limits.rms_volts * 1e3) + " mV (worst " + format_number(result.worst * 1e3) +
                    " mV, A " + format_number(result.a) + " V/s^n, gamma " + format_number(result.gamma) + " /V)");
    auto check_error = [&](const char* name, double value, double error, const char* unit) {
        double limit = limits.relative_error * std::abs(value);
        if (!(error <= limit))
            throw Error(where + ": standard error of " + name + " " + format_number(error) + " " + unit +
                        " exceeds the limit " + format_number(limit) + " " + unit + " (" +
                        format_number(limits.relative_error * 100) + " % of its value " + format_number(value) +
                        " " + unit + ")");
    };
    check_error("A", result.a, result.a_error, "V/s^n");
    check_error("gamma", result.gamma, result.gamma_error, "/V");
    return result;
}

LinearFit fit_linear(const std::vector<std::vector<double>>& rows, const std::vector<double>& values,
                     const std::string& where)
{
    // Check shape and numbers
    const std::size_t columns = rows.empty() ? 0 : rows.front().size();
    if (columns == 0)
        throw Error(where + ": linear fit has no regressors");
    if (rows.size() < columns + 2)
        throw Error(where + ": " + std::to_string(rows.size()) + " rows are too few for " + std::to_string(columns) +
                    " columns (at least " + std::to_string(columns + 2) + " needed)");
    if (values.size() != rows.size())
        throw Error(where + ": " + std::to_string(values.size()) + " values for " + std::to_string(rows.size()) +
                    " rows");
    for (std::size_t row = 0; row < rows.size(); ++row) {
        if (rows[row].size() != columns)
            throw Error(where + ": row " + std::to_string(row) + " has " + std::to_string(rows[row].size()) +
                        " columns, row 0 has " + std::to_string(columns));
        for (std::size_t column = 0; column < columns; ++column)
            if (!std::isfinite(rows[row][column]))
                throw Error(where + ": row " + std::to_string(row) + " column " + std::to_string(column) + " is " +
                            format_number(rows[row][column]));
        if (!std::isfinite(values[row]))
            throw Error(where + ": value " + std::to_string(row) + " is " + format_number(values[row]));
    }

    // Copy into Eigen
    const Eigen::Index count = static_cast<Eigen::Index>(rows.size());
    const Eigen::Index width = static_cast<Eigen::Index>(columns);
    Eigen::MatrixXd design(count, width);
    for (Eigen::Index row = 0; row < count; ++row)
        for (Eigen::Index column = 0; column < width; ++column)
            design(row, column) = rows[static_cast<std::size_t>(row)][static_cast<std::size_t>(column)];
    Eigen::VectorXd observed = Eigen::Map<const Eigen::VectorXd>(values.data(), count);

    // Check rank
    Covariance covariance = inverse_normal_matrix(design, exact_rank_threshold);
    if (covariance.dependent >= 0)
        throw Error(where + ": column " + std::to_string(covariance.dependent) +
                    " is zero or a linear combination of the columns before it");

    // Solve on unit-norm columns
    Eigen::VectorXd norms = design.colwise().norm().transpose();
    Eigen::MatrixXd scaled = design * norms.cwiseInverse().asDiagonal();
    Eigen::VectorXd coefficients = scaled.colPivHouseholderQr().solve(observed).cwiseQuotient(norms);
    Eigen::VectorXd residuals = observed - design * coefficients;

    LinearFit result;
    result.degrees_of_freedom = rows.size() - columns;
    double variance = residuals.squaredNorm() / static_cast<double>(result.degrees_of_freedom);
    result.coefficients.assign(coefficients.data(), coefficients.data() + width);
    result.residuals.assign(residuals.data(), residuals.data() + count);
    for (Eigen::Index column = 0; column < width; ++column)
        result.errors.push_back(std::sqrt(covariance.matrix(column, column) * variance));
    result.rms = std::sqrt(residuals.squaredNorm() / static_cast<double>(count));
    result.worst = residuals.cwiseAbs().maxCoeff();
    return result;
}

}
