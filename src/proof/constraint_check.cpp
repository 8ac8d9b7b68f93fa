// own check of the constraint types that signoff does not simulate
#include "proof/constraint_check.hpp"

#include "util/error.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <cmath>
#include <cstdio>

namespace rageta::proof {

bool own_constraint_type(const std::string& timing_type)
{
    return timing_type == "non_seq_setup_rising" || timing_type == "non_seq_setup_falling" ||
           timing_type == "non_seq_hold_rising" || timing_type == "non_seq_hold_falling";
}

double constraint_tolerance(double written_ns, double bound_pct, double bound_ps)
{
    if (!std::isfinite(written_ns) || !(bound_pct > 0) || !(bound_ps > 0))
        throw Error("constraint tolerance needs a finite value and positive bounds");
    return std::max(std::fabs(written_ns) * bound_pct / 100, bound_ps * 1e-3);
}

double short_of(double value_ns, double share, double floor_ns)
{
    if (!(share > 0 && share < 1))
        throw Error("a constraint is taken short by a share between 0 and 1, not " + spice_number(share));
    if (!(floor_ns >= 0) || !std::isfinite(value_ns))
        throw Error("a constraint is taken short from a finite value by a floor of zero or more");
    return value_ns - std::max(share * std::fabs(value_ns), floor_ns);
}

double search_resolution_ns(double half_ps, int bisections)
{
    if (!(half_ps > 0) || bisections < 1 || bisections > 60)
        throw Error("a search needs a positive half bracket and 1 to 60 bisection steps");
    return 2 * half_ps * 1e-3 / std::pow(2.0, bisections);
}

std::vector<double> waveform_times(const DriverWaveform& waveform, double slew, const std::string& where)
{
    const std::vector<double>& slews = waveform.slews;
    if (slews.empty() || waveform.times.size() != slews.size())
        throw Error(where + ": driver waveform " + waveform.name + " has " + std::to_string(waveform.times.size()) +
                    " rows for " + std::to_string(slews.size()) + " slews");
    for (size_t k = 0; k < slews.size(); ++k) {
        if (waveform.times[k].size() != waveform.shares.size())
            throw Error(where + ": driver waveform " + waveform.name + " row " + std::to_string(k) +
                        " does not match its shares");
        if (k > 0 && !(slews[k] > slews[k - 1]))
            throw Error(where + ": driver waveform " + waveform.name + " slews do not rise");
    }
    if (waveform.shares.size() < 2 || waveform.shares.front() != 0 || waveform.shares.back() != 1)
        throw Error(where + ": driver waveform " + waveform.name + " shares must run from 0 to 1");
    const double slack = 1e-9;
    if (!(slew >= slews.front() - slack && slew <= slews.back() + slack))
        throw Error(where + ": slew " + spice_number(slew) + " ns lies outside driver waveform " + waveform.name +
                    " (" + spice_number(slews.front()) + " to " + spice_number(slews.back()) + " ns)");
    if (slews.size() == 1)
        return waveform.times[0];
    size_t upper = 1;
    while (upper + 1 < slews.size() && slew > slews[upper])
        ++upper;
    for (size_t k = 0; k < slews.size(); ++k)
        if (slew == slews[k])
            return waveform.times[k];
    double share = (slew - slews[upper - 1]) / (slews[upper] - slews[upper - 1]);
    std::vector<double> times;
    for (size_t k = 0; k < waveform.shares.size(); ++k) {
        double low = waveform.times[upper - 1][k], high = waveform.times[upper][k];
        times.push_back(low + share * (high - low));
        if (k > 0 && !(times[k] > times[k - 1]))
            throw Error(where + ": driver waveform " + waveform.name + " times do not rise at slew " +
                        spice_number(slew) + " ns");
    }
    return times;
}

double waveform_share_time(const std::vector<double>& times, const std::vector<double>& shares, double share)
{
    if (times.size() != shares.size() || shares.size() < 2)
        throw Error("a waveform needs as many times as shares, and two at least");
    if (!(share >= shares.front() && share <= shares.back()))
        throw Error("share " + spice_number(share) + " lies outside the waveform");
    for (size_t k = 1; k < shares.size(); ++k)
        if (!(shares[k] > shares[k - 1]) || !(times[k] > times[k - 1]))
            throw Error("waveform shares or times do not rise");
    for (size_t k = 1; k < shares.size(); ++k)
        if (share <= shares[k])
            return times[k - 1] + (share - shares[k - 1]) / (shares[k] - shares[k - 1]) * (times[k] - times[k - 1]);
    return times.back();
}

bool run_passes(bench::Expect expect, const RunLevels& levels, double vdd, double threshold_share,
                double rail_fraction, const std::string& where, bool timed)
{
    for (double level : {levels.before, levels.at_check, levels.last, levels.peak})
        if (!std::isfinite(level))
            throw Error(where + ": a measured level is not a number");
    if (!(vdd > 0) || !(threshold_share > 0 && threshold_share < 1) || !(rail_fraction > 0 && rail_fraction < 0.5))
        throw Error(where + ": supply, threshold or rail fraction out of range");
    double low_rail = rail_fraction * vdd, high_rail = (1 - rail_fraction) * vdd;
    double threshold = threshold_share * vdd;
    bool starts_low = expect == bench::Expect::rise || expect == bench::Expect::stay_low;
    if (starts_low ? levels.before > low_rail : levels.before < high_rail)
        throw Error(where + ": output is " + spice_number(levels.before) + " V before the edges, not at the " +
                    (starts_low ? "low" : "high") + " rail, so the starting state was not reached");
    switch (expect) {
    case bench::Expect::rise:
        return (!timed || levels.at_check > threshold) && levels.last > high_rail;
    case bench::Expect::fall:
        return (!timed || levels.at_check < threshold) && levels.last < low_rail;
    case bench::Expect::stay_low:
        return levels.peak < low_rail;
    case bench::Expect::stay_high:
        return levels.peak > high_rail;
    }
    return false;
}

namespace {

// A clear or preset such as "!RESET_B": its pin and active level
std::pair<std::string, bool> async_input(const liberty::Group& ff, const std::string& name)
{
    std::string text = trim(ff.value(name));
    bool active = true;
    if (!text.empty() && text[0] == '!') {
        active = false;
        text = trim(text.substr(1));
    }
    if (text.empty() || text.find_first_of("!&|*+^() ") != std::string::npos)
        throw Error(ff.where() + ": " + name + " \"" + ff.value(name) + "\" is not one pin or its inversion");
    return {text, active};
}

bool var_level(const liberty::Group& ff, const std::string& name)
{
    std::string value = trim(ff.value(name));
    if (value == "H")
        return true;
    if (value == "L")
        return false;
    throw Error(ff.where() + ": " + name + " is " + value + ", where the check needs H or L");
}

}

NonSeqSequence non_seq_sequence(const liberty::Group& cell, const std::string& pin, const std::string& related,
                                const std::string& timing_type, const std::string& table)
{
    std::string where = cell.where() + ": " + cell.name() + " " + pin + " " + timing_type + " " + table;
    std::vector<const liberty::Group*> groups = cell.groups("ff");
    if (groups.size() != 1)
        throw Error(where + ": needs exactly one ff group");
    const liberty::Group& ff = *groups[0];
    if (ff.names.size() != 2)
        throw Error(where + ": the ff group needs two state names");
    auto [clear_pin, clear_active] = async_input(ff, "clear");
    auto [preset_pin, preset_active] = async_input(ff, "preset");
    bool both_q = var_level(ff, "clear_preset_var1");
    bool both_qn = var_level(ff, "clear_preset_var2");

    bool setup = timing_type == "non_seq_setup_rising" || timing_type == "non_seq_setup_falling";
    bool hold = timing_type == "non_seq_hold_rising" || timing_type == "non_seq_hold_falling";
    if (!setup && !hold)
        throw Error(where + ": not a non-sequential timing type");
    bool related_rises = timing_type.size() > 7 && timing_type.compare(timing_type.size() - 7, 7, "_rising") == 0;
    if (table != "rise_constraint" && table != "fall_constraint")
        throw Error(where + ": table must be rise_constraint or fall_constraint");
    bool constrained_rises = table == "rise_constraint";
    std::map<std::string, bool> active = {{clear_pin, clear_active}, {preset_pin, preset_active}};
    if (!active.count(pin) || !active.count(related) || pin == related)
        throw Error(where + ": " + pin + " and " + related + " are not the clear and the preset");
    if (constrained_rises == active.at(pin) || related_rises == active.at(related))
        throw Error(where + ": an edge of the table asserts clear or preset rather than releasing it");

    NonSeqSequence sequence;
    for (const liberty::Group* input : cell.groups("pin"))
        if (input->value("direction") == "input")
            sequence.start[input->name()] = false;
    if (!sequence.start.count(pin) || !sequence.start.count(related))
        throw Error(where + ": clear and preset must be input pins");
    sequence.start[clear_pin] = clear_active;
    sequence.start[preset_pin] = preset_active;
    sequence.related_edge = {related, related_rises};
    sequence.constrained_edge = {pin, constrained_rises};
    sequence.sign = setup ? -1 : 1;
    sequence.trigger_constrained = setup;

    // The pin that is released last sets the state alone for the time between
    std::string last_pin = setup ? related : pin;
    bool final_q = last_pin == preset_pin;
    if (setup && final_q == both_q)
        throw Error(where + ": releasing " + pin + " first leaves the outputs as both set them, so no setup is seen");
    for (const liberty::Group* output : cell.groups("pin")) {
        if (output->value("direction") != "output" || !output->attribute("function"))
            continue;
        std::string function = trim(output->value("function"));
        bool inverted = function == ff.names[1];
        if (function != ff.names[0] && !inverted)
            continue;
        bool before = inverted ? both_qn : both_q;
        bool after = inverted ? !final_q : final_q;
        bench::Expect expect = before == after ? (after ? bench::Expect::stay_high : bench::Expect::stay_low)
                                               : (after ? bench::Expect::rise : bench::Expect::fall);
        if (inverted)
            sequence.outputs.push_back({output->name(), expect});
        else
            sequence.outputs.insert(sequence.outputs.begin(), {output->name(), expect});
    }
    if (sequence.outputs.empty() || trim(cell.group("pin", sequence.outputs[0].first)->value("function")) != ff.names[0])
        throw Error(where + ": no output pin carries the ff group's first state " + ff.names[0]);
    return sequence;
}

BoundarySearch start_search(double written, double tolerance, double span, bool low_passes, bool high_passes,
                            const std::string& where)
{
    double half = span * tolerance;
    if (!high_passes)
        throw Error(where + ": the cell is disturbed at " + spice_number(written + half) + " ns, " +
                    spice_number(span) + " tolerances above the written " + spice_number(written) + " ns");
    if (low_passes)
        throw Error(where + ": the cell still works at " + spice_number(written - half) + " ns, " +
                    spice_number(span) + " tolerances below the written " + spice_number(written) + " ns");
    BoundarySearch search;
    search.passing = written + half;
    search.failing = written - half;
    return search;
}

double next_value(const BoundarySearch& search)
{
    return (search.passing + search.failing) / 2;
}

void record(BoundarySearch& search, double value, bool passes)
{
    (passes ? search.passing : search.failing) = value;
    ++search.steps;
}

bool ConstraintCheck::passes() const
{
    return problem.empty() && std::fabs(error()) <= tolerance && works_at_written && disturbed_short;
}

std::string check_report(const std::vector<ConstraintCheck>& checks, const std::string& title)
{
    std::string text = "# " + title + "\n\n";
    text += "| cell | pin | related | timing type | table | slews (ns) | written (ps) | ngspice (ps) | error (ps) | "
            "limit (ps) | works at written + resolution | disturbed short | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    char buffer[512];
    for (const ConstraintCheck& check : checks) {
        std::string verdict = check.passes() ? "pass" : "FAIL";
        if (!check.problem.empty()) {
            text += "| " + check.cell + " | " + check.pin + " | " + check.related + " | " + check.timing_type + " | " +
                    check.table + " | | " + spice_number(check.written * 1e3) + " | | | | | | FAIL: " +
                    check.problem + " |\n";
            continue;
        }
        std::snprintf(buffer, sizeof buffer,
                      "%.4g, %.4g | %.2f | %.2f +/- %.2f | %+.2f | %.2f | %s (%.2f ps) | %s (%.2f ps) | %s",
                      check.constrained_slew, check.related_slew, check.written * 1e3, check.measured * 1e3,
                      check.resolution * 1e3, check.error() * 1e3, check.tolerance * 1e3,
                      check.works_at_written ? "yes" : "no", check.works_value * 1e3,
                      check.disturbed_short ? "yes" : "no", check.short_value * 1e3, verdict.c_str());
        text += "| " + check.cell + " | " + check.pin + " | " + check.related + " | " + check.timing_type + " | " +
                check.table + " | " + buffer + " |\n";
    }
    return text;
}

}
