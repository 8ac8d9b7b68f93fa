// own check of the constraint types that signoff does not simulate
#pragma once

#include "bench/sequential.hpp"
#include "liberty/reader.hpp"

#include <map>

#include <string>
#include <utility>
#include <vector>

namespace rageta::proof {

// non_seq_setup and non_seq_hold, rising or falling: signoff's notes list
// them as not simulated, so the project simulates them itself
bool own_constraint_type(const std::string& timing_type);

// The comparison's limit: the larger of bound_pct of the written value and
// bound_ps, in ns
double constraint_tolerance(double written_ns, double bound_pct, double bound_ps);

// A constraint `share` short of `value`: less margin by that share of its
// magnitude, at least by `floor`, so that a negative hold moves further
// below zero and a value near zero is still taken short
double short_of(double value_ns, double share, double floor_ns);

// Resolution of the bench's search: its first bracket (twice half_ps)
// halved `bisections` times, in ns
double search_resolution_ns(double half_ps, int bisections);

// One normalized driver waveform of the written library: times (ns) at
// which each share of the swing is reached, a row per input slew
struct DriverWaveform {
    std::string name;
    std::vector<double> slews;
    std::vector<double> shares;
    std::vector<std::vector<double>> times;
};

// Times of the waveform's shares at `slew`, interpolated linearly between the
// two slews around it; a slew outside the waveform's fails
std::vector<double> waveform_times(const DriverWaveform& waveform, double slew, const std::string& where);

// Time at which a waveform reaches `share` of its swing, interpolated
// linearly between the shares around it; a share outside 0 to 1 fails
double waveform_share_time(const std::vector<double>& times, const std::vector<double>& shares, double share);

// Levels that one run measures, in V: the output just before the first edge
// of the pair, at the check time, at the end, and its extreme after the
// triggering edge (lowest for stay_high, highest for stay_low)
struct RunLevels {
    double before = 0;
    double at_check = 0;
    double last = 0;
    double peak = 0;
};

// The bench's rule for one run: a switching output must cross the output
// threshold by the check time (the trigger plus 1 + pushout times the
// reference delay), unless it is not `timed`, and end within rail_fraction
// of its rail; a holding output must stay within rail_fraction of its rail.
// An output that did not start at its rail makes the run fail to measure,
// naming `where`.
bool run_passes(bench::Expect expect, const RunLevels& levels, double vdd, double threshold_share,
                double rail_fraction, const std::string& where, bool timed = true);

// A non-sequential check read from the Liberty meaning of the written cell's
// ff group alone: clear and preset both act at the operating point, with the
// outputs at clear_preset_var1 and var2, every other input low. Setup
// releases the constrained pin v before the related one, so that the related
// pin alone sets the state between; hold releases it v after, so that it
// sets the state itself. Each output is given what it must do, the first
// being the one whose delay times the run.
struct NonSeqSequence {
    std::map<std::string, bool> start;
    bench::Event related_edge;
    bench::Event constrained_edge;
    int sign = 1;
    bool trigger_constrained = false;
    std::vector<std::pair<std::string, bench::Expect>> outputs;
};

NonSeqSequence non_seq_sequence(const liberty::Group& cell, const std::string& pin, const std::string& related,
                                const std::string& timing_type, const std::string& table);

// Search for the least passing value: the bracket written -/+ span times the
// tolerance must pass at its top and fail at its bottom, then bisection
struct BoundarySearch {
    double passing = 0;
    double failing = 0;
    int steps = 0;
};

BoundarySearch start_search(double written, double tolerance, double span, bool low_passes, bool high_passes,
                            const std::string& where);
double next_value(const BoundarySearch& search);
void record(BoundarySearch& search, double value, bool passes);

// One checked table at one grid point, values in ns
struct ConstraintCheck {
    std::string cell;
    std::string pin;
    std::string related;
    std::string timing_type;
    std::string table;
    double constrained_slew = 0;
    double related_slew = 0;
    double written = 0;
    double measured = 0;
    double resolution = 0;
    double tolerance = 0;
    double short_value = 0;
    // The value where the cell must work: the written one moved by the
    // bench's search resolution to its safe side
    double works_value = 0;
    bool works_at_written = false;
    bool disturbed_short = false;
    std::string problem;

    double error() const { return measured - written; }
    bool passes() const;
};

// Markdown report of every check, each row with its verdict
std::string check_report(const std::vector<ConstraintCheck>& checks, const std::string& title);

}
