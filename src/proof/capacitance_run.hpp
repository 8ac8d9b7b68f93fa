// pin capacitance check runs
#pragma once

#include "bench/flow.hpp"

namespace rageta::proof {

int run_capacitance_check(const bench::FlowOptions& options);

}
