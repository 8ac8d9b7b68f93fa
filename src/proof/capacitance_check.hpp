// pin capacitance check
#pragma once

#include "liberty/reader.hpp"
#include "proof/figures.hpp"

#include <string>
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
// figure that was never obtained stays no_value.
struct EdgeCheck {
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

// Empty when the edge passes. edge names the edge in the messages.
std::vector<std::string> edge_misses(const EdgeCheck& check, const std::string& edge);
bool pin_passes(const PinCheck& check);

// Largest of a pin's values over its arcs and side states, or no_value when
// the list is empty or holds a value that is not finite.
double largest(const std::vector<double>& values);
size_t largest_position(const std::vector<double>& values);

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
