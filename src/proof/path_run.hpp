// timed path check runs
#pragma once

#include "bench/flow.hpp"

namespace rageta::proof {

int run_path_check(const bench::FlowOptions& options);

}
