// Toy flip-flop and its made-up measurements
#pragma once

#include "liberty/reader.hpp"
#include "results/cell_result.hpp"
#include "util/files.hpp"

#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

namespace toy_flop {

using rageta::results::ArcResult;
using rageta::results::CellResult;
using rageta::results::ConstraintResult;
using rageta::results::PinDirection;
using rageta::results::PinInfo;

inline const std::vector<double> delay_slews = {0.02, 0.15, 0.4, 1.5};
inline const std::vector<double> delay_loads = {0.002, 0.1};
inline const std::vector<double> constraint_slews = {0.02, 0.4, 1.5};

inline std::string library_path()
{
    return rageta::project_root() + "/tests/cases/liberty/toy_flop.lib";
}

inline const rageta::liberty::Group& library()
{
    static const rageta::liberty::Group kit = rageta::liberty::read_file(library_path());
    return kit;
}

inline const rageta::liberty::Group& cell()
{
    return *library().group("cell", "toy_dfrbp");
}

inline std::vector<PinInfo> pininfo()
{
    return {{"CLK", PinDirection::input},     {"D", PinDirection::input},
            {"RESET_B", PinDirection::input}, {"Q", PinDirection::output},
            {"Q_N", PinDirection::output},    {"VDD", PinDirection::bidirectional},
            {"VSS", PinDirection::bidirectional}};
}

// Round to the six digits that the writer keeps, so read-back values compare exactly
inline double six_digits(double value)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.6g", value);
    return std::strtod(text, nullptr);
}

// Rows step by 0.01 and columns by 0.001 from base, so no two entries match
inline std::vector<std::vector<double>> grid(double base, size_t rows, size_t columns)
{
    std::vector<std::vector<double>> values(rows, std::vector<double>(columns));
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j)
            values[i][j] = six_digits(base + 0.01 * static_cast<double>(i) + 0.001 * static_cast<double>(j));
    return values;
}

inline ArcResult arc(const std::string& output, const std::string& related, const std::string& type, int index,
                     double base)
{
    ArcResult result;
    result.plan.output = output;
    result.plan.related = related;
    result.plan.timing_type = type;
    result.plan.timing_index = index;
    result.index_1 = delay_slews;
    result.index_2 = delay_loads;
    double step = 0;
    for (const std::string& name : rageta::results::arc_tables(type)) {
        result.tables[name] = grid(base + step, delay_slews.size(), delay_loads.size());
        step += 0.1;
    }
    return result;
}

// A pulse width is 1-D: index_2 stays empty and values holds one row
inline ConstraintResult constraint(const std::string& pin, const std::string& related, const std::string& type,
                                   int index, const std::string& table, double base)
{
    ConstraintResult result;
    result.pin = pin;
    result.related = related;
    result.timing_type = type;
    result.timing_index = index;
    result.table = table;
    result.index_1 = constraint_slews;
    if (type == "min_pulse_width") {
        result.values = grid(base, 1, constraint_slews.size());
    } else {
        result.index_2 = constraint_slews;
        result.values = grid(base, constraint_slews.size(), constraint_slews.size());
    }
    return result;
}

inline CellResult result()
{
    CellResult measured;
    measured.cell = "toy_dfrbp";
    measured.corner = "typ";
    measured.arcs = {arc("Q", "CLK", "rising_edge", 0, 0.21), arc("Q", "RESET_B", "clear", 1, 0.43),
                     arc("Q_N", "CLK", "rising_edge", 0, 0.26), arc("Q_N", "RESET_B", "preset", 1, 0.52)};
    measured.constraints = {
        constraint("CLK", "CLK", "min_pulse_width", 0, "rise_constraint", 0.31),
        constraint("CLK", "CLK", "min_pulse_width", 0, "fall_constraint", 0.27),
        constraint("D", "CLK", "hold_rising", 0, "rise_constraint", -0.041),
        constraint("D", "CLK", "hold_rising", 0, "fall_constraint", -0.063),
        constraint("D", "CLK", "setup_rising", 1, "rise_constraint", 0.112),
        constraint("D", "CLK", "setup_rising", 1, "fall_constraint", 0.148),
        constraint("RESET_B", "CLK", "recovery_rising", 0, "rise_constraint", 0.205),
        constraint("RESET_B", "CLK", "removal_rising", 1, "rise_constraint", 0.087),
        constraint("RESET_B", "RESET_B", "min_pulse_width", 2, "fall_constraint", 0.356)};
    measured.pins["CLK"] = {0.00231, 0.00219};
    measured.pins["D"] = {0.00142, 0.00163};
    measured.pins["RESET_B"] = {0.00318, 0.00304};
    return measured;
}

}
