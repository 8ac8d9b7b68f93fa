// figures of the checks
#pragma once

#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace rageta::proof {

// A figure that was never obtained
inline constexpr double no_value = std::numeric_limits<double>::quiet_NaN();

inline bool positive(double value)
{
    return std::isfinite(value) && value > 0;
}

// Print a figure, or "none" where it was never obtained
inline std::string format(const char* pattern, double value)
{
    if (!std::isfinite(value))
        return "none";
    char text[64];
    std::snprintf(text, sizeof(text), pattern, value);
    return text;
}

}
