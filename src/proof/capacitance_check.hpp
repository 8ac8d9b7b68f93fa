// pin capacitance check
#pragma once

#include "bench/edge_shape.hpp"
#include "bench/sequential.hpp"
#include "liberty/reader.hpp"
#include "proof/figures.hpp"

#include <string>
#include <utility>
#include <vector>

namespace rageta::proof {

// Limits of the check
inline constexpr double charge_limit = 0.01;
inline constexpr double delay_limit = 0.05;
inline constexpr double delay_floor_ps = 1.0;

// The bisection searches 0 to bracket_factor times the second deck's value
// and halves the interval bisection_steps times.
inline constexpr double bracket_factor = 4.0;
inline constexpr int bisection_steps = 14;

// Figures of one pin and edge. Capacitances are in fF and delays in ps. A
// figure that was never obtained stays no_value. state names the flip-flop
// state that gave the second deck's value and the real-pin delay, and stays
// empty for a combinational pin, whose figures are the largest over states.
struct EdgeCheck {
    std::string state;
    double written = no_value;
    double kit = no_value;
    double second_deck = no_value;
    double equivalent = no_value;
    double bracket = no_value;
    double pin_delay = no_value;
    double written_delay = no_value;
    std::vector<std::string> problems;
};

struct PinCheck {
    std::string cell;
    std::string pin;
    EdgeCheck rise, fall;
};

bool charge_within_limit(double written, double second_deck);
bool delay_within_limit(double pin_delay, double written_delay);

// Edge name for the report: "rise", or "rise (D=1 Q=0)" with a state
std::string edge_label(const EdgeCheck& check, const std::string& edge);

// Empty when the edge passes. edge names the edge in the messages.
std::vector<std::string> edge_misses(const EdgeCheck& check, const std::string& edge);
bool pin_passes(const PinCheck& check);

// Largest of a pin's values over its arcs and side states, or no_value when
// the list is empty or holds a value that is not finite.
double largest(const std::vector<double>& values);
size_t largest_position(const std::vector<double>& values);

// Flip-flop states

// Name of a flip-flop input's state, as the bench names its charge jobs: the
// other inputs' levels and the stored state that the events set
std::string flop_state_name(const bench::State& side, const std::string& q_pin, bool stored);

// Level of the stored output just before the measured edge, at the input
// levels that the events of `sequence` leave: the stored state, unless clear
// or preset is asserted there
bool output_before_edge(const bench::FlipFlop& flop, bool stored, const bench::Sequence& sequence);

struct StatePick {
    size_t position = 0;
    std::string state;
    double value = no_value;
};

// The state of the largest value, the first of equal ones. Throws on an
// empty list, a name missing for a value, or a value that is not finite.
StatePick largest_state(const std::vector<std::string>& states, const std::vector<double>& values);

// Times of a flip-flop deck in seconds: the events that set the state, one
// slot apart from start at the fast slew, then the measured ramp.
struct FlopTiming {
    double start = 0;
    double slot = 0;
    double fast_slew = 0;
    double ramp = 0;
    double derate = 1;
    double vdd = 0;
};

double flop_edge(const FlopTiming& timing, const bench::Sequence& sequence);

// PWL points of one input through the events of `sequence`. The measured
// pin then ramps straight from the edge, rising or falling. inverted gives
// the input of a driver of the pin: every level and edge the other way.
std::vector<std::pair<double, double>> flop_pwl(const bench::Sequence& sequence, const std::string& input,
                                                const std::string& measured, bool rising,
                                                const bench::DriverEdges& edges, const FlopTiming& timing,
                                                bool inverted);
std::string pwl_text(const std::vector<std::pair<double, double>>& points);

// Throws unless the output level in V lies within settled_fraction of the
// supply from the rail of `high`.
void require_output_level(double level, bool high, double vdd, double settled_fraction, const std::string& where);

// Interval halving for the capacitor whose driver delay equals the target.
// The delay must grow with the capacitance.
class Bisection {
public:
    Bisection(double target, double high);

    double next() const { return (low_ + high_) / 2; }
    void record(double delay);
    int steps() const { return steps_; }
    bool done() const { return steps_ >= bisection_steps; }

    // Centre of the last interval, or no_value while either end has never
    // moved, because then the target may lie outside 0 to high.
    double result() const;

private:
    double target_, low_, high_;
    bool low_moved_ = false, high_moved_ = false;
    int steps_ = 0;
};

// Capacitance from the charge integrator's reading before and after the
// ramp (fC) and the swing (V). Throws on a reading that is not finite or
// gives no positive capacitance.
double charge_capacitance(double before, double after, double swing, bool rising, const std::string& where);

// A cell group read from a file that holds one cell without a library header
liberty::Group read_cell_file(const std::string& path, const std::string& cell);

// rise_capacitance or fall_capacitance of a pin in fF. Throws when it is
// missing, not a number, zero or negative.
double pin_capacitance(const liberty::Group& cell, const std::string& pin, const std::string& attribute);

std::string check_line(const PinCheck& check, const std::string& corner);
std::string check_markdown(const std::vector<PinCheck>& checks, const std::string& corner, const std::string& point);
std::string check_csv(const std::vector<PinCheck>& checks);

}
