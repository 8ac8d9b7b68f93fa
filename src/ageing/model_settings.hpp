// model settings
#pragma once

#include <map>
#include <string>
#include <vector>

namespace rageta::ageing {

// A (duty, lifetime) point of the training list
struct Level {
    double duty = 0;
    double years = 0;
};

// A point that the fit never sees: each PMOS group's duty, keyed by its gate
// net, a lifetime, delta in units of sigma, and a slew (ns) and load (pF)
struct UnseenPoint {
    std::string cell;
    std::map<std::string, double> duties;
    double years = 0;
    double delta_sigmas = 0;
    double slew = 0;
    double load = 0;
    int line = 0;
};

struct ModelSettings {
    double variation_fraction = 0;
    std::vector<double> train_duties, train_years, train_delta_sigmas;
    double shift_rms_mv = 0;
    double shift_relative_error = 0;
    std::vector<Level> levels;
    int cross_level = 0;
    double coefficient_residual_share = 0;
    double refine_above = 0;
    int max_added_per_axis = 0;
    double coefficient_error_share = 0;
    double unseen_bound_pct = 0, unseen_bound_ps = 0;
    double increment_bound_pct = 0, increment_bound_ps = 0;
    std::map<std::string, long> transient_bounds;
    std::map<std::string, long> unseen_transient_bounds;
    std::vector<UnseenPoint> unseen;
};

// Read [model], [model.transients] and [[unseen]] of bench/sweeps.toml. A
// missing or out-of-range value, a level outside the training list, and an
// unseen point on a training lifetime or with delta zero are errors.
ModelSettings load_model_settings(const std::string& path);
ModelSettings parse_model_settings(const std::string& text, const std::string& source_name);

long model_transient_bound(const ModelSettings& settings, const std::string& cell);
long unseen_transient_bound(const ModelSettings& settings, const std::string& cell);

}
