// driver edge shape from ngspice
#pragma once

#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sweeps.hpp"

#include <string>
#include <vector>

namespace rageta::bench {

std::vector<double> edge_shares(double lower, double upper);
EdgeCrossings measure_edge_crossings(const Kit& kit, const std::string& model_section, const Header& header,
                                     const Sweeps& sweeps, const std::string& templates_dir, Runner& runner);

}
