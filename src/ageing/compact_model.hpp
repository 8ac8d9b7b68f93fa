// compact ageing model
#pragma once

#include "util/table.hpp"

#include <map>
#include <string>

namespace rageta::ageing {

// The model's own time exponent n, apart from the shift reference's
double model_exponent();

// Shift of one PMOS group: A in volts per s^n, gamma in 1/V
struct GroupShift {
    double a = 0;
    double gamma = 0;
};

// A x^n t^n (1 - gamma delta) in volts, with duty x from 0 to 1, lifetime t in
// seconds and the threshold variation delta in volts
double model_shift(const GroupShift& group, double duty, double seconds, double delta);

// One measured quantity of an arc (cell_rise, rise_transition, ...): the
// change per volt of each PMOS group's shift (S, keyed by the group's gate
// net) and per volt of delta on every transistor (beta), both in ns/V, as
// tables over the sub-grid of slew (ns) and load (pF)
struct QuantityModel {
    std::map<std::string, Table2> sensitivity;
    Table2 beta;
};

// Change from the nominal value in ns at one slew and load:
// sum over groups of S A x^n t^n (1 - gamma delta), plus beta delta. Every
// group of the quantity needs a shift and a duty, or it is an error.
double model_change(const QuantityModel& quantity, const std::map<std::string, GroupShift>& groups,
                    const std::map<std::string, double>& duties, double seconds, double delta, double slew,
                    double load, const std::string& where);

// The ageing part alone, at delta = 0
double model_increment(const QuantityModel& quantity, const std::map<std::string, GroupShift>& groups,
                       const std::map<std::string, double>& duties, double seconds, double slew, double load,
                       const std::string& where);

// The paper's scalar form: one value for the whole table, the mean over the
// sub-grid
double scalar_value(const Table2& table);

}
