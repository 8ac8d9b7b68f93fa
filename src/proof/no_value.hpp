// missing figures
#pragma once

#include <limits>

namespace rageta::proof {

// A figure that was never obtained
inline constexpr double no_value = std::numeric_limits<double>::quiet_NaN();

}
