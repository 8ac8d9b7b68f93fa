// ageing sensitivity bench
#pragma once

#include "ageing/model_file.hpp"
#include "bench/characterise.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"

#include <map>
#include <string>
#include <vector>

namespace rageta::bench {

// PMOS devices that share a gate net, with the mean of their thresholds
struct PmosGroup {
    std::string gate;
    std::vector<std::string> devices;
    double vth = 0;
};

// Groups in the order of their first device in the netlist
std::vector<PmosGroup> pmos_groups(const Subckt& subckt, const StressMap& map,
                                   const std::map<std::string, double>& device_vth);

// One run: the NBTI shift of each group (PMOS only) and the variation delta
// on every transistor, both in volts
using SensitivityRun = ageing::ModelRun;

// The fresh run first, then all groups at every level and, with more than
// one group, each group alone at the last level, then delta at minus and plus
// sigma, alone and with the cross level's shifts. level_shifts holds each level's
// shift of every group; cross_minus and cross_plus the cross level's shifts
// at the threshold moved by minus and plus sigma.
std::vector<SensitivityRun> plan_sensitivity_runs(const std::vector<PmosGroup>& groups,
                                                  const std::vector<std::map<std::string, double>>& level_shifts,
                                                  const std::map<std::string, double>& cross_minus,
                                                  const std::map<std::string, double>& cross_plus, double sigma);

// delvto of every device: a PMOS takes its group's shift plus delta, an NMOS
// delta alone
std::map<std::string, double> run_offsets(const Subckt& subckt, const std::vector<PmosGroup>& groups,
                                          const SensitivityRun& run);

// The control fields that loop over runs of device offsets with alter, and
// the project's two sensitivity templates
CustomControl offset_control(const Subckt& subckt, const std::vector<std::map<std::string, double>>& runs,
                             const std::string& templates_dir);

// Coefficients of one quantity at one grid point, in two linear least-squares
// solves: S of each group (in the order of groups) from the runs without
// delta, then beta from the runs with delta after their shifts' part is
// taken off. All in ns/V; residuals (ns) follow the runs, the fresh one 0.
// Without delta runs beta is not a number.
struct PointFit {
    std::vector<double> sensitivity, sensitivity_error;
    double beta = 0, beta_error = 0;
    std::vector<double> residuals;
};

PointFit fit_point(const std::vector<PmosGroup>& groups, const std::vector<SensitivityRun>& runs,
                   const std::vector<double>& values, const std::string& where);

// Limits of a point's coefficients. A run without delta must leave a residual
// within the larger of increment_pct of its own increment and increment_ps; a
// run with delta within the larger of value_pct of its value and value_ps.
// The standard error of S times the group's shift in the top run must stay
// within error_share of the increment bound of the run that shifts that group
// alone to it (the top run itself for one group), and the standard error of
// beta times sigma within error_share of the fresh value's bound.
struct CoefficientLimits {
    double increment_pct = 0, increment_ps = 0;
    double value_pct = 0, value_ps = 0;
    double residual_share = 0, error_share = 0;
};

// Misses of the ageing coefficients (S) and of the variation coefficient
// (beta), one line each, naming where
struct PointMisses {
    std::vector<std::string> ageing, variation;
};

PointMisses point_misses(const PointFit& fit, const std::vector<PmosGroup>& groups,
                         const std::vector<SensitivityRun>& runs, const std::vector<double>& values,
                         const CoefficientLimits& limits, const std::string& where);

// The side state that a table holds at a point: the one whose fresh value is
// the largest finite value, or -1 when none is finite
int slowest_state(const std::vector<double>& fresh_values);

// The run without delta that shifts every group furthest (largest sum)
size_t top_run(const std::vector<SensitivityRun>& runs);

// The run without delta that shifts only the group on gate, by the top run's
// shift of that group, or 0 when there is none
size_t alone_run(const std::vector<SensitivityRun>& runs, const std::string& gate, size_t top);

// Sub-grid of a template index: first, middle and last
std::vector<double> sub_grid(const std::vector<double>& index, const std::string& where);

}
