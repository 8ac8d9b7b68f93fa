// pin capacitance check
#include "proof/capacitance_check.hpp"

#include "liberty/function.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace rageta::proof {

namespace {

double delay_bound(double pin_delay)
{
    return std::max(delay_limit * pin_delay, delay_floor_ps);
}

std::string verdict(const EdgeCheck& check)
{
    return edge_misses(check, "").empty() ? "pass" : "fail";
}

}

bool charge_within_limit(double written, double second_deck)
{
    if (!positive(written) || !positive(second_deck))
        return false;
    return std::fabs(written - second_deck) <= charge_limit * second_deck;
}

bool delay_within_limit(double pin_delay, double written_delay)
{
    if (!positive(pin_delay) || !positive(written_delay))
        return false;
    return std::fabs(written_delay - pin_delay) <= delay_bound(pin_delay);
}

std::string edge_label(const EdgeCheck& check, const std::string& edge)
{
    return check.state.empty() ? edge : edge + " (" + check.state + ")";
}

std::vector<std::string> edge_misses(const EdgeCheck& check, const std::string& edge)
{
    std::string prefix = edge.empty() ? "" : edge + ": ";
    std::vector<std::string> misses;
    for (const std::string& problem : check.problems)
        misses.push_back(prefix + problem);

    // Flag missing figures
    if (!positive(check.written))
        misses.push_back(prefix + "no positive written value");
    if (!positive(check.kit))
        misses.push_back(prefix + "no positive kit value");
    if (!positive(check.second_deck))
        misses.push_back(prefix + "no positive value from the second deck");
    if (!positive(check.equivalent))
        misses.push_back(prefix + "no delay-equivalent capacitance between 0 and " + format("%.3f", check.bracket) +
                         " fF");
    if (!positive(check.pin_delay))
        misses.push_back(prefix + "no driver delay with the real pin");
    if (!positive(check.written_delay))
        misses.push_back(prefix + "no driver delay with the written capacitor");

    // Apply the limits
    if (positive(check.written) && positive(check.second_deck) &&
        !charge_within_limit(check.written, check.second_deck))
        misses.push_back(prefix + "written " + format("%.4f", check.written) + " fF is " +
                         format("%+.2f", 100 * (check.written - check.second_deck) / check.second_deck) +
                         " % from the second deck's " + format("%.4f", check.second_deck) + " fF, over " +
                         format("%g", 100 * charge_limit) + " %");
    if (positive(check.pin_delay) && positive(check.written_delay) &&
        !delay_within_limit(check.pin_delay, check.written_delay))
        misses.push_back(prefix + "driver delay " + format("%.3f", check.written_delay) +
                         " ps with the written capacitor against " + format("%.3f", check.pin_delay) +
                         " ps with the real pin, " + format("%.3f", check.written_delay - check.pin_delay) +
                         " ps where " + format("%.3f", delay_bound(check.pin_delay)) + " ps is allowed");
    return misses;
}

bool pin_passes(const PinCheck& check)
{
    return edge_misses(check.rise, "rise").empty() && edge_misses(check.fall, "fall").empty();
}

double largest(const std::vector<double>& values)
{
    if (values.empty())
        return no_value;
    double most = values.front();
    for (double value : values) {
        if (!std::isfinite(value))
            return no_value;
        most = std::max(most, value);
    }
    return most;
}

size_t largest_position(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("largest_position: no values");
    size_t position = 0;
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw Error("largest_position: value " + std::to_string(i) + " is not finite");
        if (values[i] > values[position])
            position = i;
    }
    return position;
}

std::string flop_state_name(const bench::State& side, const std::string& q_pin, bool stored)
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += pin + "=" + (level ? "1" : "0") + " ";
    return text + q_pin + "=" + (stored ? "1" : "0");
}

bool output_before_edge(const bench::FlipFlop& flop, bool stored, const bench::Sequence& sequence)
{
    bench::State levels = sequence.start;
    for (const bench::Event& event : sequence.before)
        levels[event.pin] = event.level;
    auto asserted = [&](const std::string& pin, bool level) {
        return !pin.empty() && levels.count(pin) && levels.at(pin) == level;
    };
    bool clear = asserted(flop.clear_pin, flop.clear_level);
    bool preset = asserted(flop.preset_pin, flop.preset_level);
    if (clear && preset)
        throw Error("output_before_edge: clear and preset are both asserted, which leaves the output to the cell");
    if (clear)
        return false;
    if (preset)
        return true;
    if (flop.latch && levels.count(flop.clock) && levels.at(flop.clock) == flop.clock_level)
        return liberty::evaluate(flop.next_state, levels);
    return stored;
}

StatePick largest_state(const std::vector<std::string>& states, const std::vector<double>& values)
{
    if (states.size() != values.size())
        throw Error("largest_state: " + std::to_string(states.size()) + " state names for " +
                    std::to_string(values.size()) + " values");
    StatePick pick;
    pick.position = largest_position(values);
    pick.state = states[pick.position];
    pick.value = values[pick.position];
    return pick;
}

double flop_edge(const FlopTiming& timing, const bench::Sequence& sequence)
{
    return timing.start + static_cast<double>(sequence.before.size()) * timing.slot;
}

std::vector<std::pair<double, double>> flop_pwl(const bench::Sequence& sequence, const std::string& input,
                                                const std::string& measured, bool rising,
                                                const bench::DriverEdges& edges, const FlopTiming& timing,
                                                bool inverted)
{
    if (!sequence.start.count(input))
        throw Error("flop_pwl: the sequence gives " + input + " no starting level");
    if (!positive(timing.start) || !positive(timing.slot) || !positive(timing.ramp) || !positive(timing.vdd))
        throw Error("flop_pwl: start, slot, ramp and supply must be positive");
    auto volts = [&](bool level) { return level != inverted ? timing.vdd : 0.0; };

    // Events that set the state, each a shaped edge at the start of its slot
    bool level = sequence.start.at(input);
    std::vector<std::pair<double, double>> points = {{0.0, volts(level)}};
    for (size_t k = 0; k < sequence.before.size(); ++k) {
        const bench::Event& event = sequence.before[k];
        if (event.pin != input)
            continue;
        if (event.level == level)
            throw Error("flop_pwl: event " + std::to_string(k) + " leaves " + input + " at its level");
        bool up = event.level != inverted;
        double start = timing.start + static_cast<double>(k) * timing.slot;
        for (const auto& point :
             bench::edge_pwl(edges.edge(up), start, timing.fast_slew, timing.derate, timing.vdd, up))
            points.push_back(point);
        level = event.level;
    }

    // Measured ramp
    if (input == measured) {
        if (level == rising)
            throw Error("flop_pwl: " + input + " stands " + (level ? "high" : "low") + " before its " +
                        (rising ? "rising" : "falling") + " ramp");
        double edge = flop_edge(timing, sequence);
        points.push_back({edge, volts(level)});
        points.push_back({edge + timing.ramp, volts(rising)});
    }
    for (size_t k = 1; k < points.size(); ++k)
        if (!(points[k].first > points[k - 1].first))
            throw Error("flop_pwl: the edges of " + input + " overlap at " + format("%g", points[k].first) +
                        " s; the slot is too short");
    return points;
}

std::string pwl_text(const std::vector<std::pair<double, double>>& points)
{
    std::string text;
    for (const auto& [time, level] : points)
        text += (text.empty() ? "" : " ") + spice_number(time) + " " + spice_number(level);
    return text;
}

void require_output_level(double level, bool high, double vdd, double settled_fraction, const std::string& where)
{
    double rail = high ? vdd : 0;
    if (!std::isfinite(level) || !positive(vdd) || !(std::fabs(level - rail) <= settled_fraction * vdd))
        throw Error(where + ": the stored output is " + format("%g", level) + " V at the measured edge, not within " +
                    format("%g", 100 * settled_fraction) + " % of " + format("%g", rail) +
                    " V, so the state was not reached");
}

Bisection::Bisection(double target, double high) : target_(target), low_(0), high_(high)
{
    if (!positive(target) || !positive(high))
        throw Error("bisection: target delay " + format("%g", target) + " ps and upper end " + format("%g", high) +
                    " fF must be positive");
}

void Bisection::record(double delay)
{
    if (done())
        throw Error("bisection: all " + std::to_string(bisection_steps) + " steps are taken");
    if (!std::isfinite(delay))
        throw Error("bisection: delay at " + format("%g", next()) + " fF is not finite");
    double middle = next();
    if (delay < target_) {
        low_ = middle;
        low_moved_ = true;
    } else {
        high_ = middle;
        high_moved_ = true;
    }
    ++steps_;
}

double Bisection::result() const
{
    if (!low_moved_ || !high_moved_)
        return no_value;
    return next();
}

double charge_capacitance(double before, double after, double swing, bool rising, const std::string& where)
{
    if (!std::isfinite(before) || !std::isfinite(after) || !positive(swing))
        throw Error(where + ": charge reading " + format("%g", before) + " to " + format("%g", after) +
                    " fC over a swing of " + format("%g", swing) + " V is not usable");
    double charge = after - before;
    double capacitance = (rising ? charge : -charge) / swing;
    if (!(capacitance > 0))
        throw Error(where + ": the " + std::string(rising ? "rising" : "falling") + " ramp moved " +
                    format("%g", charge) + " fC, the wrong sign for an input pin");
    return capacitance;
}

// The reader needs a library group, so the cell is wrapped in one on its
// first line, which keeps the file's line numbers in every message.
liberty::Group read_cell_file(const std::string& path, const std::string& cell)
{
    const liberty::Group library = liberty::parse("library (cell_file) { " + read_text(path) + "\n}\n", path);
    std::vector<const liberty::Group*> cells = library.groups("cell");
    if (cells.size() != 1 || cells.front()->name() != cell)
        throw Error(path + ": must hold exactly the cell " + cell + ", found " + std::to_string(cells.size()) +
                    " cell groups");
    return *cells.front();
}

double pin_capacitance(const liberty::Group& cell, const std::string& pin, const std::string& attribute)
{
    const liberty::Group* group = cell.group("pin", pin);
    if (!group)
        throw Error(cell.where() + ": cell " + cell.name() + " has no pin " + pin);
    if (!group->attribute(attribute))
        throw Error(group->where() + ": pin " + pin + " has no " + attribute);
    std::string text = group->value(attribute);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error(group->where() + ": " + attribute + " of pin " + pin + " is not a number: '" + text + "'");
    if (value <= 0)
        throw Error(group->where() + ": " + attribute + " of pin " + pin + " is " + text + ", not positive");
    return value * 1000;
}

std::string check_line(const PinCheck& check, const std::string& corner)
{
    auto edge = [](const EdgeCheck& e, const char* name) {
        return edge_label(e, name) + " written " + format("%.4f", e.written) + " kit " + format("%.4f", e.kit) +
               " deck " + format("%.4f", e.second_deck) + " equivalent " + format("%.4f", e.equivalent) +
               " fF, driver " + format("%.2f", e.pin_delay) + " ps pin " + format("%.2f", e.written_delay) +
               " ps written";
    };
    return "capacitance: " + corner + " " + check.cell + " " + check.pin + " | " + edge(check.rise, "rise") + " | " +
           edge(check.fall, "fall") + " | " + (pin_passes(check) ? "pass" : "FAIL");
}

std::string check_markdown(const std::vector<PinCheck>& checks, const std::string& corner, const std::string& point)
{
    std::string text = "# Pin capacitance check at " + corner + "\n\n";
    text += "Every input pin is measured at " + point + ". The second deck integrates the charge drawn through "
            "the pin from the start of a straight input ramp to its delay threshold, per edge, divides it by the "
            "swing to that threshold, and the written value must lie within " +
            format("%g", 100 * charge_limit) + " % of it. A kit sg13g2_inv_1 then drives the pin and, in a second "
            "run, a capacitor of the written value. The two 50 % delays must agree within " +
            format("%g", 100 * delay_limit) + " % or " + format("%g", delay_floor_ps) + " ps, whichever is "
            "larger. The delay-equivalent capacitance gives the driver the same delay as the pin. A flip-flop pin "
            "is measured from every level of the other inputs and both stored states, each set by events inside "
            "the transient; its edge names the state of the second deck's largest value, where the driver runs "
            "too. Capacitances are in fF and delays in ps.\n\n";
    text += "| cell | pin | edge | written | kit | second deck | delay-equivalent | driver delay, pin | "
            "driver delay, written | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|\n";
    std::vector<std::string> misses;
    for (const PinCheck& check : checks) {
        for (const auto& [edge, name] : {std::pair<const EdgeCheck*, const char*>{&check.rise, "rise"},
                                         {&check.fall, "fall"}}) {
            text += "| " + check.cell + " | " + check.pin + " | " + edge_label(*edge, name) + " | " +
                    format("%.4f", edge->written) + " | " + format("%.4f", edge->kit) + " | " +
                    format("%.4f", edge->second_deck) + " | " +
                    format("%.4f", edge->equivalent) + " | " + format("%.3f", edge->pin_delay) + " | " +
                    format("%.3f", edge->written_delay) + " | " + verdict(*edge) + " |\n";
            for (const std::string& miss : edge_misses(*edge, edge_label(*edge, name)))
                misses.push_back(check.cell + " " + check.pin + " " + miss);
        }
    }
    if (checks.empty())
        text += "| none | | | | | | | | | fail |\n";

    text += "\n## Misses\n\n";
    if (checks.empty())
        text += "- no pin was checked\n";
    for (const std::string& miss : misses)
        text += "- " + miss + "\n";
    if (!checks.empty() && misses.empty())
        text += "None.\n";
    return text;
}

std::string check_csv(const std::vector<PinCheck>& checks)
{
    auto number = [](double value) { return std::isfinite(value) ? format("%.6g", value) : std::string(); };
    std::string text = "cell,pin,edge,written_ff,kit_ff,second_deck_ff,equivalent_ff,pin_delay_ps,written_delay_ps,"
                       "verdict\n";
    for (const PinCheck& check : checks)
        for (const auto& [edge, name] : {std::pair<const EdgeCheck*, const char*>{&check.rise, "rise"},
                                         {&check.fall, "fall"}})
            text += check.cell + "," + check.pin + "," + edge_label(*edge, name) + "," + number(edge->written) + "," +
                    number(edge->kit) + "," + number(edge->second_deck) + "," + number(edge->equivalent) + "," +
                    number(edge->pin_delay) + "," + number(edge->written_delay) + "," + verdict(*edge) + "\n";
    return text;
}

}
