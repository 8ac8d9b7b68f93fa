// unseen-point check
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace rageta::proof {

// One quantity of one arc at one unseen point, every time in ns: the
// simulated fresh, aged (delta = 0) and aged and varied values, the fresh
// table at the point and the model's prediction of the last, whose ageing
// increment is predicted_increment.
struct UnseenValue {
    std::string cell, arc, arc_class, quantity;
    bool transition = false;
    int line = 0;
    double slew = 0, load = 0, years = 0, delta = 0;
    std::string duties;
    double fresh = 0, aged = 0, varied = 0;
    double table = 0, predicted = 0, predicted_increment = 0;
    // An arc left out of the model is compared all the same, and its misses
    // are listed without failing the gate
    bool gate_increment = true, gate_whole = true;
};

struct UnseenLimits {
    double bound_pct = 0, bound_ps = 0;
    double increment_pct = 0, increment_ps = 0;
};

// Errors in ps, each with its bound: the larger of the share of the simulated
// value (or increment) and the floor
struct UnseenError {
    double error_ps = 0, bound_ps = 0;
    double increment_ps = 0, increment_error_ps = 0, increment_bound_ps = 0;
    bool pass = false, increment_pass = false;
};

UnseenError unseen_error(const UnseenValue& value, const UnseenLimits& limits);

// The worst gated value of each arc class and kind (delay or transition), by
// the ratio of its error to its bound, for the whole value and for the
// increment, with the number of gated values of each
struct ClassWorst {
    std::string arc_class;
    std::string kind;
    std::size_t whole_count = 0, increment_count = 0;
    std::size_t whole = 0;
    std::size_t increment = 0;
    double whole_ratio = -1, increment_ratio = -1;
};

std::vector<ClassWorst> worst_by_class(const std::vector<UnseenValue>& values, const UnseenLimits& limits);

// Arcs, named as "cell arc", that have no compared value
std::vector<std::string> uncompared_arcs(const std::vector<std::string>& arcs, const std::vector<UnseenValue>& values);

// Markdown report and the problems that fail the gate: every gated value past
// its bound and every uncompared arc. listed_misses gives the misses of the
// values that are not gated.
std::string unseen_report(const std::vector<UnseenValue>& values, const UnseenLimits& limits,
                          const std::vector<std::string>& uncompared, const std::string& title,
                          const std::vector<std::string>& excluded);
std::vector<std::string> unseen_problems(const std::vector<UnseenValue>& values, const UnseenLimits& limits,
                                         const std::vector<std::string>& uncompared);
std::vector<std::string> listed_misses(const std::vector<UnseenValue>& values, const UnseenLimits& limits);

}
