// compact ageing model
#include "ageing/compact_model.hpp"

#include "util/error.hpp"

#include <cmath>

namespace rageta::ageing {

namespace {

// Hydrogen diffusion, the paper's n of about 0.16. Kept apart from the
// reaction-diffusion reference's own exponent, so that an error in one shows
// against the other instead of moving both.
constexpr double exponent = 1.0 / 6.0;

}

double model_exponent()
{
    return exponent;
}

double model_shift(const GroupShift& group, double duty, double seconds, double delta)
{
    if (!std::isfinite(duty) || duty < 0 || duty > 1)
        throw Error("model shift: duty " + std::to_string(duty) + " is outside 0 to 1");
    if (!std::isfinite(seconds) || seconds < 0)
        throw Error("model shift: lifetime " + std::to_string(seconds) + " s is negative or not finite");
    if (!std::isfinite(delta) || !std::isfinite(group.a) || !std::isfinite(group.gamma))
        throw Error("model shift: delta, A or gamma is not finite");
    return group.a * std::pow(duty * seconds, exponent) * (1 - group.gamma * delta);
}

double model_increment(const QuantityModel& quantity, const std::map<std::string, GroupShift>& groups,
                       const std::map<std::string, double>& duties, double seconds, double slew, double load,
                       const std::string& where)
{
    return model_change(quantity, groups, duties, seconds, 0.0, slew, load, where);
}

double model_change(const QuantityModel& quantity, const std::map<std::string, GroupShift>& groups,
                    const std::map<std::string, double>& duties, double seconds, double delta, double slew,
                    double load, const std::string& where)
{
    double change = 0;

    // Sum each group's shift times its sensitivity
    for (const auto& [gate, table] : quantity.sensitivity) {
        auto group = groups.find(gate);
        if (group == groups.end())
            throw Error(where + ": no fitted shift for PMOS group " + gate);
        auto duty = duties.find(gate);
        if (duty == duties.end())
            throw Error(where + ": no duty cycle for PMOS group " + gate);
        double shift = model_shift(group->second, duty->second, seconds, delta);
        if (shift != 0)
            change += interpolate(table, slew, load) * shift;
    }

    // Add the variation on every transistor
    if (delta != 0)
        change += interpolate(quantity.beta, slew, load) * delta;
    return change;
}

double scalar_value(const Table2& table)
{
    validate(table, "scalar form");
    double sum = 0;
    std::size_t count = 0;
    for (const auto& row : table.values)
        for (double value : row) {
            sum += value;
            ++count;
        }
    return sum / static_cast<double>(count);
}

}
