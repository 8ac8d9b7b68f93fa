// bench sweeps and limits
#pragma once

#include <map>
#include <string>

namespace rageta::bench {

struct Sweeps {
    double bound_pct = 0;
    double bound_ps = 0;
    double refine_above = 0;
    int max_added_per_axis = 0;
    int capacitance_slew_index = 0;
    int capacitance_load_index = 0;
    int itl1 = 0;
    int itl4 = 0;
    double start_ns = 0;
    double settle_ns = 0;
    double settle_ohms = 0;
    double tstep_ps = 0;
    double tstep_per_ramp = 0;
    double settled_fraction = 0;
    int timeout_s = 0;
    int points_per_job = 0;
    double sequence_tmax_ps = 0;
    double sequence_tmax_per_window = 0;
    double chgtol = 0;
    double trtol = 0;
    int constraint_load_index = 0;
    double constraint_half_ps = 0;
    int constraint_doublings = 0;
    int constraint_bisections = 0;
    double constraint_pushout = 0;
    double constraint_rail_fraction = 0;
    double screen_within = 0;
    double pull_ohms = 0;
    double disable_change = 0;
    double pull_time_constants = 0;
    int three_state_added_per_axis = 0;
    std::map<std::string, long> transient_bounds;
};

Sweeps load_sweeps(const std::string& path);
long transient_bound(const Sweeps& sweeps, const std::string& cell);

// SHA-256 of every value that can change a result, which leaves out the
// time-out backstop and the transient bounds
std::string sweeps_digest(const Sweeps& sweeps);

}
