// cell characterisation
#include "bench/characterise.hpp"

#include "bench/sequential_bench.hpp"
#include "bench/stress_map.hpp"
#include "liberty/function.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "util/template.hpp"
#include "util/files.hpp"
#include "util/table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

namespace rageta::bench {

namespace {

const char* quantity_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

double header_number(const liberty::Group& library, const std::string& name)
{
    std::string text = library.value(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw Error(library.where() + ": " + name + " is not a finite number: '" + text + "'");
    return value;
}

std::string node(const std::string& pin)
{
    return "p_" + lower_case(pin);
}

}


Header read_header(const liberty::Group& library)
{
    if (library.value("time_unit") != "1ns")
        throw Error(library.where() + ": time_unit must be 1ns, found " + library.value("time_unit"));
    const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
    if (!load_unit || load_unit->values.size() != 2 || load_unit->values[0] != "1" ||
        lower_case(load_unit->values[1]) != "pf")
        throw Error(library.where() + ": capacitive_load_unit must be (1,pf)");

    Header header;
    header.vdd = header_number(library, "nom_voltage");
    header.temperature = header_number(library, "nom_temperature");
    header.input_rise = header_number(library, "input_threshold_pct_rise") / 100;
    header.input_fall = header_number(library, "input_threshold_pct_fall") / 100;
    header.output_rise = header_number(library, "output_threshold_pct_rise") / 100;
    header.output_fall = header_number(library, "output_threshold_pct_fall") / 100;
    header.slew_lower = header_number(library, "slew_lower_threshold_pct_rise") / 100;
    header.slew_upper = header_number(library, "slew_upper_threshold_pct_rise") / 100;
    header.derate = header_number(library, "slew_derate_from_library");

    // One ramp serves both edges, so the fall thresholds must equal the rise ones.
    if (header_number(library, "slew_lower_threshold_pct_fall") / 100 != header.slew_lower ||
        header_number(library, "slew_upper_threshold_pct_fall") / 100 != header.slew_upper)
        throw Error(library.where() + ": rise and fall slew thresholds differ, which the bench does not support");
    if (!(header.slew_upper > header.slew_lower) || header.derate <= 0 || header.vdd <= 0)
        throw Error(library.where() + ": slew thresholds, derate or nom_voltage out of range");
    return header;
}

void require_header_thresholds(const DriverEdges& edges, const Header& header, const std::string& where)
{
    const EdgeShape& shape = edges.rising;
    if (shape.lower != header.slew_lower || shape.upper != header.slew_upper)
        throw Error(where + ": edge shape thresholds " + spice_number(shape.lower * 100) + " and " +
                    spice_number(shape.upper * 100) + " % differ from the Liberty header's " +
                    spice_number(header.slew_lower * 100) + " and " + spice_number(header.slew_upper * 100) +
                    " %; rerun rageta edge-shape");
}

BenchSetup bench_setup(const std::string& root, const std::string& corner, const KitCorner& kit_corner_entry,
                       const liberty::Group& kit_library)
{
    BenchSetup setup;
    setup.corner = corner;
    setup.model_section = kit_corner_entry.model_section;
    setup.header = read_header(kit_library);
    setup.sweeps = load_sweeps(root + "/bench/sweeps.toml");
    setup.templates_dir = root + "/bench/templates";
    setup.edges = load_driver_edges(root + "/bench/edge_shape.toml");
    require_header_thresholds(setup.edges, setup.header, root + "/bench/edge_shape.toml");
    return setup;
}

bool is_three_state_arc(const std::string& timing_type)
{
    return timing_type == "three_state_enable" || timing_type == "three_state_disable";
}

std::vector<ArcPlan> plan_arcs(const liberty::Group& kit_cell)
{
    std::vector<std::string> inputs;
    for (const liberty::Group* pin : kit_cell.groups("pin"))
        if (pin->value("direction") == "input")
            inputs.push_back(pin->name());

    std::vector<ArcPlan> plans;
    for (const liberty::Group* pin : kit_cell.groups("pin")) {
        if (pin->value("direction") != "output") {
            for (const liberty::Group* timing : pin->groups("timing")) {
                const liberty::Attribute* type = timing->attribute("timing_type");
                throw Error(timing->where() + ": timing_type " + (type ? type->values.at(0) : "combinational") +
                            " on input pin " + pin->name() + " of " + kit_cell.name() +
                            " is not built in the bench yet");
            }
            continue;
        }
        liberty::Expression function = liberty::parse_function(pin->value("function"));
        std::optional<liberty::Expression> three_state;
        if (pin->attribute("three_state"))
            three_state = liberty::parse_function(pin->value("three_state"));
        int index = 0;
        for (const liberty::Group* timing : pin->groups("timing")) {
            ArcPlan plan;
            plan.output = pin->name();
            plan.related = timing->value("related_pin");
            plan.timing_index = index++;
            const liberty::Attribute* type = timing->attribute("timing_type");
            plan.timing_type = type ? type->values.at(0) : "combinational";
            bool tristate_arc = is_three_state_arc(plan.timing_type);
            if (plan.timing_type != "combinational" && !tristate_arc)
                throw Error(timing->where() + ": timing_type " + plan.timing_type + " of " + kit_cell.name() +
                            " is not built in the bench yet");
            if (tristate_arc && !three_state)
                throw Error(timing->where() + ": " + plan.timing_type + " arc of " + kit_cell.name() + " on pin " +
                            pin->name() + ", which has no three_state attribute");
            plan.timing_sense = timing->value("timing_sense");
            const liberty::Attribute* when = timing->attribute("when");
            plan.when = when ? when->values.at(0) : "";

            liberty::Expression when_expression;
            if (!plan.when.empty())
                when_expression = liberty::parse_function(plan.when);
            const liberty::Expression* when_pointer = plan.when.empty() ? nullptr : &when_expression;
            if (tristate_arc) {
                // The related pin must switch the output between driven and released
                plan.states = liberty::sensitising_states(*three_state, plan.related, inputs, when_pointer);
            } else {
                plan.states = liberty::sensitising_states(function, plan.related, inputs, when_pointer);
                if (three_state) {
                    // A data arc is measured with the output driven
                    std::vector<State> driven;
                    for (const State& state : plan.states) {
                        State levels = state;
                        bool released = false;
                        for (bool level : {false, true}) {
                            levels[plan.related] = level;
                            released = released || liberty::evaluate(*three_state, levels);
                        }
                        if (!released)
                            driven.push_back(state);
                    }
                    plan.states = driven;
                }
            }
            if (plan.states.empty())
                throw Error(timing->where() + ": no side state of " + kit_cell.name() + " lets " + plan.related +
                            " switch " + plan.output);

            const liberty::Group* table = timing->groups("cell_rise").empty() ? nullptr : timing->groups("cell_rise")[0];
            if (!table)
                throw Error(timing->where() + ": kit timing group has no cell_rise table to take the grid from");
            plan.index_1 = table->numbers("index_1");
            plan.index_2 = table->numbers("index_2");
            plans.push_back(plan);
        }
    }
    if (plans.empty())
        throw Error(kit_cell.where() + ": cell " + kit_cell.name() + " has no timing group");
    return plans;
}

Quantities worst_of(const std::vector<Quantities>& states)
{
    if (states.empty())
        throw Error("worst_of: no side state measured");
    Quantities worst = states.front();
    for (const Quantities& state : states) {
        worst.cell_rise = std::max(worst.cell_rise, state.cell_rise);
        worst.rise_transition = std::max(worst.rise_transition, state.rise_transition);
        worst.cell_fall = std::max(worst.cell_fall, state.cell_fall);
        worst.fall_transition = std::max(worst.fall_transition, state.fall_transition);
    }
    return worst;
}

PinCapacitance largest_capacitance(const std::vector<PinCapacitance>& values)
{
    if (values.empty())
        throw Error("largest_capacitance: no capacitance measured");
    PinCapacitance largest = values.front();
    for (const PinCapacitance& value : values) {
        largest.rise = std::max(largest.rise, value.rise);
        largest.fall = std::max(largest.fall, value.fall);
    }
    return largest;
}

bool between_point_fails(double simulated, double interpolated, double fraction, double floor_ps)
{
    double error_ps = std::fabs(interpolated - simulated) * 1000.0;
    double bound_ps = std::max(fraction * std::fabs(simulated) * 1000.0, floor_ps);
    return error_ps > bound_ps;
}

// Index values are written with six significant digits, so the bench
// simulates exactly the point that the Liberty index will hold.
double round_index(double value)
{
    char text[32];
    std::snprintf(text, sizeof(text), "%.6g", value);
    return std::strtod(text, nullptr);
}

std::vector<std::pair<double, double>> grid_and_centres(const std::vector<double>& slews,
                                                        const std::vector<double>& loads)
{
    std::vector<std::pair<double, double>> points;
    for (double slew : slews)
        for (double load : loads)
            points.push_back({slew, load});
    for (size_t i = 0; i + 1 < slews.size(); ++i)
        for (size_t j = 0; j + 1 < loads.size(); ++j)
            points.push_back(interval_centre(slews, loads, i, j));
    return points;
}

std::pair<double, double> interval_centre(const std::vector<double>& slews, const std::vector<double>& loads,
                                          size_t i, size_t j)
{
    return {round_index((slews[i] + slews[i + 1]) / 2), round_index((loads[j] + loads[j + 1]) / 2)};
}

namespace {

using Point = std::pair<double, double>;

struct ArcWork {
    const CellInput* cell = nullptr;
    ArcResult result;
    bool sequential = false;
    bool three_state = false;
    // Liberty capacitance of the output pin, rising and falling, in pF: a
    // timer adds it to the net, so the bench's capacitor is the rest of the load
    double rise_offset = 0, fall_offset = 0;
    std::vector<std::vector<Sequence>> sequences;
    std::array<bool, 4> used = {true, true, true, true};
    std::vector<std::map<Point, Quantities>> measured;
    std::set<Point> failing;
    int added_slews = 0;
    int added_loads = 0;
    bool done = false;
};

struct StateJob {
    ArcWork* arc = nullptr;
    size_t state = 0;
    std::vector<Point> points;
    bool inverting = false;
    Job job;
};

std::string state_text(const State& state)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "none" : text;
}

// True when the output falls on the rising related input in this side state
bool state_inverts(const ArcWork& arc, size_t state)
{
    State levels = arc.result.plan.states.at(state);
    liberty::Expression function =
        liberty::parse_function(arc.cell->kit_cell->group("pin", arc.result.plan.output)->value("function"));
    levels[arc.result.plan.related] = false;
    bool low_input_output = liberty::evaluate(function, levels);
    levels[arc.result.plan.related] = true;
    bool high_input_output = liberty::evaluate(function, levels);
    if (low_input_output == high_input_output)
        throw Error(arc.cell->cell + ": state " + state_text(arc.result.plan.states[state]) + " does not sensitise " +
                    arc.result.plan.related);
    return low_input_output && !high_input_output;
}

// Measures of one input edge: delay, output transition, and the output level
// before the edge and at the end.
std::string edge_measures(int edge, const std::string& input, const std::string& output, bool input_rises,
                          bool output_rises, const BenchSetup& setup)
{
    const Header& h = setup.header;
    double vdd = h.vdd;
    std::string suffix = "_" + std::to_string(edge);
    std::string in = "v(" + input + ")";
    std::string out = "v(" + output + ")";
    std::string in_edge = input_rises ? "rise" : "fall";
    std::string out_edge = output_rises ? "rise" : "fall";
    double in_threshold = (input_rises ? h.input_rise : h.input_fall) * vdd;
    double out_threshold = (output_rises ? h.output_rise : h.output_fall) * vdd;
    double from = (output_rises ? h.slew_lower : h.slew_upper) * vdd;
    double to = (output_rises ? h.slew_upper : h.slew_lower) * vdd;

    std::string text;
    text += "  meas tran delay" + suffix + " trig " + in + " val=" + spice_number(in_threshold) + " " + in_edge +
            "=1 targ " + out + " val=" + spice_number(out_threshold) + " " + out_edge + "=1\n";
    text += "  meas tran slew" + suffix + " trig " + out + " val=" + spice_number(from) + " " + out_edge + "=1 targ " +
            out + " val=" + spice_number(to) + " " + out_edge + "=1\n";
    text += "  meas tran start" + suffix + " find " + out + " at=$&before\n";
    text += "  meas tran level" + suffix + " find " + out + " at=$&last";
    return text;
}

// One let line a shape point, so the control script can place each edge for
// the point's slew, and the PWL pairs that use them.
std::string edge_time_lines(const EdgeShape& shape, const std::string& prefix)
{
    std::string text;
    std::vector<double> offsets = shape.offsets();
    for (size_t k = 0; k < offsets.size(); ++k)
        text += "  let " + prefix + std::to_string(k) + " = edge + " + spice_number(offsets[k]) + " * unit\n";
    return text;
}

std::string edge_pwl_text(const EdgeShape& shape, const std::string& prefix, double vdd, bool rising)
{
    std::string text;
    for (size_t k = 0; k < shape.points.size(); ++k) {
        double share = shape.points[k].second;
        text += (k ? " " : "") + std::string("$&") + prefix + std::to_string(k) + " " +
                spice_number((rising ? share : 1 - share) * vdd);
    }
    return text;
}

const long transients_per_point = 2;

// Deck fields shared by the arc jobs and the capacitance job of one side state
std::map<std::string, std::string> deck_fields(const CellInput& cell, const ArcPlan& plan, const State& state,
                                               const BenchSetup& setup)
{
    const Header& h = setup.header;

    std::string side;
    for (const auto& [pin, level] : state)
        side += "v_" + lower_case(pin) + " " + node(pin) + " 0 " + (level ? spice_number(h.vdd) : "0") + "\n";

    std::string ports;
    for (const std::string& port : cell.ports) {
        std::string lowered = lower_case(port);
        ports += (ports.empty() ? "" : " ") + (lowered == "vdd" || lowered == "vss" ? lowered : node(port));
    }

    std::string arc_name = plan.related + "->" + plan.output + " [" + state_text(state) + "]";
    std::map<std::string, std::string> fields = {
        {"cell", cell.cell},
        {"arc", arc_name},
        {"corner", setup.corner},
        {"models", setup.model_section},
        {"temperature", spice_number(h.temperature)},
        {"itl1", std::to_string(setup.sweeps.itl1)},
        {"itl4", std::to_string(setup.sweeps.itl4)},
        {"vdd", spice_number(h.vdd)},
        {"side_sources", side},
        {"related_node", node(plan.related)},
        {"ports", ports},
        {"output_node", node(plan.output)},
        {"settle", spice_number(setup.sweeps.settle_ns * 1e-9)},
        {"settle_ohms", spice_number(setup.sweeps.settle_ohms)},
        {"start", spice_number(setup.sweeps.start_ns * 1e-9)},
        {"tstep", spice_number(setup.sweeps.tstep_ps * 1e-12)},
        {"tstep_per_ramp", spice_number(setup.sweeps.tstep_per_ramp)},
    };
    return fields;
}

}

namespace {

// Slews (s) and loads (F) of a job's points, as the control script's lists
void set_point_lists(std::map<std::string, std::string>& fields, const std::vector<std::pair<double, double>>& points)
{
    std::string slews, loads;
    for (const auto& point : points) {
        slews += " " + spice_number(point.first * 1e-9);
        loads += " " + spice_number(point.second * 1e-12);
    }
    fields["slews"] = slews.substr(1);
    fields["loads"] = loads.substr(1);
}

}

// The capacitor that a point leaves after the output pin's own capacitance
void require_load_room(const std::vector<std::pair<double, double>>& points, double offset, const std::string& where)
{
    for (const auto& point : points)
        if (!(point.second - offset > 0))
            throw Error(where + ": the table's load " + spice_number(point.second * 1e3) +
                        " fF is not above the output pin's own capacitance " + spice_number(offset * 1e3) + " fF");
}

namespace {

void build_job(StateJob& work, const BenchSetup& setup, const std::string& deck_template,
               const std::string& control_template)
{
    const CellInput& cell = *work.arc->cell;
    const ArcPlan& plan = work.arc->result.plan;
    const State& state = plan.states[work.state];
    const Header& h = setup.header;
    std::map<std::string, std::string> fields = deck_fields(cell, plan, state, setup);
    std::string arc_name = fields.at("arc");
    std::string deck = render_template("arc_deck.sp", deck_template, fields);

    set_point_lists(fields, work.points);
    bool falls = work.inverting;
    double rising_offset = falls ? work.arc->fall_offset : work.arc->rise_offset;
    double falling_offset = falls ? work.arc->rise_offset : work.arc->fall_offset;
    require_load_room(work.points, std::max(rising_offset, falling_offset), cell.cell + " " + arc_name);
    fields["rising_offset"] = spice_number(rising_offset * 1e-12);
    fields["falling_offset"] = spice_number(falling_offset * 1e-12);
    fields["slew_lower"] = spice_number(h.slew_lower * 100);
    fields["slew_upper"] = spice_number(h.slew_upper * 100);
    fields["derate"] = spice_number(h.derate);
    fields["extent"] = spice_number(setup.edges.extent());
    fields["edge_times"] = edge_time_lines(setup.edges.rising, "rise") + edge_time_lines(setup.edges.falling, "fall");
    fields["rising_pwl"] = edge_pwl_text(setup.edges.rising, "rise", h.vdd, true);
    fields["falling_pwl"] = edge_pwl_text(setup.edges.falling, "fall", h.vdd, false);
    fields["rising_measures"] = edge_measures(1, node(plan.related), node(plan.output), true, !falls, setup);
    fields["falling_measures"] = edge_measures(2, node(plan.related), node(plan.output), false, falls, setup);
    std::string control = render_template("arc_control.sp", control_template, fields);

    work.job.name = cell.cell + " " + arc_name + " (" + setup.corner + ")";
    work.job.deck = deck;
    work.job.control = control;
    work.job.netlist = cell.netlist;
    work.job.points = static_cast<int>(work.points.size());
    work.job.values = value_count;
}

// One edge of the enable pin a point. An enabled output is held at the other
// rail by an initial condition and floats there until the edge; a released
// one is pulled by the resistor of the three-state fixture.
std::string three_state_measures(const std::string& input, const std::string& output, const ThreeStateRun& run,
                                 bool disable, const BenchSetup& setup)
{
    const Header& h = setup.header;
    double vdd = h.vdd;
    std::string in = "v(" + input + ")";
    std::string out = "v(" + output + ")";
    std::string in_edge = run.input_rises ? "rise" : "fall";
    std::string out_edge = run.output_rises ? "rise" : "fall";
    double in_threshold = (run.input_rises ? h.input_rise : h.input_fall) * vdd;
    double from = (run.output_rises ? h.slew_lower : h.slew_upper) * vdd;
    double to = (run.output_rises ? h.slew_upper : h.slew_lower) * vdd;

    std::string text = "  meas tran start_1 find " + out + " at=$&before\n";
    if (disable) {
        double change = setup.sweeps.disable_change * vdd;
        text += "  let target = start_1 " + std::string(run.output_rises ? "+ " : "- ") + spice_number(change) + "\n";
        text += "  meas tran delay_1 trig " + in + " val=" + spice_number(in_threshold) + " " + in_edge +
                "=1 targ " + out + " val=$&target " + out_edge + "=1\n";
    } else {
        double out_threshold = (run.output_rises ? h.output_rise : h.output_fall) * vdd;
        text += "  meas tran delay_1 trig " + in + " val=" + spice_number(in_threshold) + " " + in_edge +
                "=1 targ " + out + " val=" + spice_number(out_threshold) + " " + out_edge + "=1\n";
    }
    text += "  meas tran slew_1 trig " + out + " val=" + spice_number(from) + " " + out_edge + "=1 targ " + out +
            " val=" + spice_number(to) + " " + out_edge + "=1\n";
    text += "  meas tran level_1 find " + out + " at=$&last";
    return text;
}

Job build_three_state_job(const ArcWork& arc, size_t state, const std::vector<std::pair<double, double>>& points,
                          const BenchSetup& setup, const std::string& deck_template,
                          const std::string& control_template)
{
    const CellInput& cell = *arc.cell;
    const ArcPlan& plan = arc.result.plan;
    const Header& h = setup.header;
    ThreeStateRun run = three_state_run(*cell.kit_cell, plan, plan.states.at(state));
    bool disable = plan.timing_type == "three_state_disable";
    std::map<std::string, std::string> fields = deck_fields(cell, plan, plan.states.at(state), setup);
    std::string output = node(plan.output);
    double other_rail = run.driven_level ? 0 : h.vdd;

    double settle_ohms = setup.sweeps.settle_ohms;
    if (disable) {
        fields["fixture"] = "* pull to the other rail, so that the released output moves\nrpull " + output +
                            " pull " + spice_number(setup.sweeps.pull_ohms) + "\nvpull pull 0 " +
                            spice_number(other_rail) + "\n";
        settle_ohms += setup.sweeps.pull_time_constants * setup.sweeps.pull_ohms;
    } else {
        fields["fixture"] = "* the output starts at the other rail\n.ic v(" + output + ")=" + spice_number(other_rail) +
                            "\n";
    }
    fields["load_line"] = "cload " + output + " 0 1f";
    fields["chgtol"] = spice_number(setup.sweeps.chgtol);
    fields["trtol"] = spice_number(setup.sweeps.trtol);
    fields["arc"] = plan.related + "->" + plan.output + " " + plan.timing_type + " [" +
                    state_text(plan.states.at(state)) + "]";
    std::string deck = render_template("three_state_deck.sp", deck_template, fields);

    set_point_lists(fields, points);
    const EdgeShape& shape = run.input_rises ? setup.edges.rising : setup.edges.falling;
    std::string prefix = run.input_rises ? "rise" : "fall";
    fields["slew_lower"] = spice_number(h.slew_lower * 100);
    fields["slew_upper"] = spice_number(h.slew_upper * 100);
    fields["derate"] = spice_number(h.derate);
    fields["extent"] = spice_number(setup.edges.extent());
    fields["settle_ohms"] = spice_number(settle_ohms);
    fields["edge_times"] = edge_time_lines(shape, prefix);
    fields["input_pwl"] = run.input_rises ? "0 0 " + edge_pwl_text(shape, prefix, h.vdd, true) + " 1 " +
                                                spice_number(h.vdd)
                                          : "0 " + spice_number(h.vdd) + " " +
                                                edge_pwl_text(shape, prefix, h.vdd, false) + " 1 0";
    fields["measures"] = three_state_measures(node(plan.related), output, run, disable, setup);
    double offset = run.output_rises ? arc.rise_offset : arc.fall_offset;
    require_load_room(points, offset, cell.cell + " " + fields.at("arc"));
    fields["load_offset"] = spice_number(offset * 1e-12);
    std::string control = render_template("three_state_control.sp", control_template, fields);

    Job job;
    job.name = cell.cell + " " + fields.at("arc") + " (" + setup.corner + ")";
    job.deck = deck;
    job.control = control;
    job.netlist = cell.netlist;
    job.points = static_cast<int>(points.size());
    job.values = three_state_value_count;
    return job;
}

// The pin charge is taken with a straight ramp, apart from the shaped edge of
// the tables, and only up to the input's delay threshold, because a driver's
// delay never sees the charge that the pin draws after that crossing.
struct ChargeJob {
    ArcWork* arc = nullptr;
    size_t state = 0;
    bool inverting = false;
    std::optional<ThreeStateRun> enable;
    Job job;
};

void build_charge_job(ChargeJob& work, const BenchSetup& setup, const std::string& deck_template,
                      const std::string& control_template)
{
    const CellInput& cell = *work.arc->cell;
    const ArcPlan& plan = work.arc->result.plan;
    const State& state = plan.states[work.state];
    const Header& h = setup.header;
    std::map<std::string, std::string> fields = deck_fields(cell, plan, state, setup);
    double slew = plan.index_1.at(setup.sweeps.capacitance_slew_index);
    double load = plan.index_2.at(setup.sweeps.capacitance_load_index);
    std::string out = "v(" + node(plan.output) + ")";

    fields["slew"] = spice_number(slew * 1e-9);
    fields["slew_lower"] = spice_number(h.slew_lower * 100);
    fields["slew_upper"] = spice_number(h.slew_upper * 100);
    fields["load"] = spice_number(load * 1e-12);
    fields["ramp"] = spice_number(slew * 1e-9 * h.derate / (h.slew_upper - h.slew_lower));
    fields["rise_share"] = spice_number(threshold_share(h, true));
    fields["fall_share"] = spice_number(threshold_share(h, false));
    fields["out"] = out;
    std::string deck = render_template("arc_deck.sp", deck_template, fields);
    std::string control = render_template("charge_point_control.sp", control_template, fields);

    work.job.name = cell.cell + " " + fields.at("arc") + " capacitance point (" + setup.corner + ")";
    work.job.deck = deck;
    work.job.control = control;
    work.job.netlist = cell.netlist;
    work.job.points = 1;
    work.job.values = charge_value_count;
}

// A three-state output is a load when released, so its capacitance is the
// charge that a straight ramp drives into it with the output released.
struct ReleasedCharge {
    const CellInput* cell = nullptr;
    std::string pin;
    State state;
    Job job;
};

Job released_charge_job(const CellInput& cell, const ArcPlan& plan, const State& state, const BenchSetup& setup,
                        const std::string& deck_template, const std::string& control_template)
{
    const Header& h = setup.header;
    ArcPlan driven = plan;
    driven.related = plan.output;
    std::map<std::string, std::string> fields = deck_fields(cell, driven, state, setup);
    double slew = plan.index_1.at(setup.sweeps.capacitance_slew_index);

    fields["arc"] = plan.output + " released [" + state_text(state) + "]";
    fields["fixture"] = "";
    fields["load_line"] = "";
    fields["chgtol"] = spice_number(setup.sweeps.chgtol);
    fields["trtol"] = spice_number(setup.sweeps.trtol);
    fields["slew"] = spice_number(slew * 1e-9);
    fields["slew_lower"] = spice_number(h.slew_lower * 100);
    fields["slew_upper"] = spice_number(h.slew_upper * 100);
    fields["ramp"] = spice_number(slew * 1e-9 * h.derate / (h.slew_upper - h.slew_lower));
    fields["rise_share"] = spice_number(threshold_share(h, true));
    fields["fall_share"] = spice_number(threshold_share(h, false));
    std::string deck = render_template("three_state_deck.sp", deck_template, fields);
    std::string control = render_template("released_charge_control.sp", control_template, fields);

    Job job;
    job.name = cell.cell + " " + fields.at("arc") + " capacitance point (" + setup.corner + ")";
    job.deck = deck;
    job.control = control;
    job.netlist = cell.netlist;
    job.points = 1;
    job.values = released_charge_value_count;
    return job;
}

}

namespace {

// Levels before and after the rising and then the falling input edge
void require_settled(const double (&measured)[4], bool inverting, const Header& h, double settled_fraction,
                     const std::string& where)
{
    double high_input_level = inverting ? 0.0 : h.vdd;
    double low_input_level = inverting ? h.vdd : 0.0;
    double tolerance = settled_fraction * h.vdd;
    const double expected[4] = {low_input_level, high_input_level, high_input_level, low_input_level};
    for (int k = 0; k < 4; ++k)
        if (std::fabs(measured[k] - expected[k]) > tolerance)
            throw Error(where + ": output is not within " + spice_number(settled_fraction * 100) + " % of the rail " +
                        (k % 2 == 0 ? "before" : "after") + " the " + (k < 2 ? "rising" : "falling") + " input edge (" +
                        spice_number(measured[k]) + " V, expected " + spice_number(expected[k]) + " V)");
}

}

double threshold_share(const Header& header, bool rising)
{
    double share = rising ? header.input_rise : 1 - header.input_fall;
    if (!(share > 0 && share <= 1))
        throw Error("the input delay threshold of the " + std::string(rising ? "rising" : "falling") +
                    " edge lies at " + spice_number(share * 100) + " % of its swing, outside (0, 100] %");
    return share;
}

Quantities point_quantities(const std::vector<double>& v, bool inverting, const Header& h, double settled_fraction,
                            const std::string& where)
{
    if (v.size() != value_count)
        throw Error(where + ": expected " + std::to_string(value_count) + " values, found " + std::to_string(v.size()));
    require_settled({v[2], v[3], v[6], v[7]}, inverting, h, settled_fraction, where);

    double rising_delay = v[0] * 1e9, rising_slew = v[1] * 1e9 / h.derate;
    double falling_delay = v[4] * 1e9, falling_slew = v[5] * 1e9 / h.derate;
    Quantities q;
    if (inverting) {
        q.cell_fall = rising_delay;
        q.fall_transition = rising_slew;
        q.cell_rise = falling_delay;
        q.rise_transition = falling_slew;
    } else {
        q.cell_rise = rising_delay;
        q.rise_transition = rising_slew;
        q.cell_fall = falling_delay;
        q.fall_transition = falling_slew;
    }
    for (double delay : {q.cell_rise, q.cell_fall, q.rise_transition, q.fall_transition})
        if (!(delay > 0))
            throw Error(where + ": non-positive delay or transition " + spice_number(delay) + " ns");
    return q;
}

namespace {

// Capacitance from the charge up to the delay threshold of a rising and a
// falling ramp. The driver sources charge on the rising edge, so its branch
// current is negative there.
PinCapacitance threshold_capacitance(double rising_charge, double falling_charge, const Header& h,
                                     const std::string& where)
{
    PinCapacitance capacitance;
    capacitance.rise = -rising_charge / (h.vdd * threshold_share(h, true)) * 1e12;
    capacitance.fall = falling_charge / (h.vdd * threshold_share(h, false)) * 1e12;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(where + ": the charge has the wrong sign (" + spice_number(rising_charge) + " C, " +
                    spice_number(falling_charge) + " C)");
    return capacitance;
}

}

PinCapacitance pin_charge_capacitance(const std::vector<double>& v, bool inverting, const Header& h,
                                      double settled_fraction, const std::string& where)
{
    if (v.size() != charge_value_count)
        throw Error(where + ": expected " + std::to_string(charge_value_count) + " values, found " +
                    std::to_string(v.size()));
    require_settled({v[1], v[2], v[4], v[5]}, inverting, h, settled_fraction, where);
    return threshold_capacitance(v[0], v[3], h, where);
}

ThreeStateRun three_state_run(const liberty::Group& kit_cell, const ArcPlan& plan, const State& state)
{
    const liberty::Group* pin = kit_cell.group("pin", plan.output);
    if (!pin || !pin->attribute("three_state"))
        throw Error(kit_cell.where() + ": " + kit_cell.name() + " pin " + plan.output + " has no three_state");
    liberty::Expression function = liberty::parse_function(pin->value("function"));
    liberty::Expression released = liberty::parse_function(pin->value("three_state"));

    State levels = state;
    levels[plan.related] = false;
    bool released_low = liberty::evaluate(released, levels);
    levels[plan.related] = true;
    bool released_high = liberty::evaluate(released, levels);
    if (released_low == released_high)
        throw Error(kit_cell.name() + ": " + plan.related + " does not switch " + plan.output +
                    " between driven and released in state " + state_text(state));

    bool enabling_level = released_low;
    levels[plan.related] = enabling_level;
    ThreeStateRun run;
    run.driven_level = liberty::evaluate(function, levels);
    bool disable = plan.timing_type == "three_state_disable";
    run.input_rises = disable ? !enabling_level : enabling_level;
    run.output_rises = disable ? !run.driven_level : run.driven_level;
    return run;
}

Quantities three_state_quantities(const std::vector<double>& v, const ThreeStateRun& run, bool disable,
                                  const Header& h, double settled_fraction, const std::string& where)
{
    if (v.size() != three_state_value_count)
        throw Error(where + ": expected " + std::to_string(three_state_value_count) + " values, found " +
                    std::to_string(v.size()));
    double start = v[2], level = v[3];
    if (disable) {
        double near = (run.output_rises ? h.slew_lower : h.slew_upper) * h.vdd;
        double far = (run.output_rises ? h.slew_upper : h.slew_lower) * h.vdd;
        bool held = run.output_rises ? start < near : start > near;
        bool pulled = run.output_rises ? level > far : level < far;
        if (!held)
            throw Error(where + ": the driver holds the output at " + spice_number(start) +
                        " V against the pull resistor, not beyond the slew threshold at " + spice_number(near) + " V");
        if (!pulled)
            throw Error(where + ": the released output ends at " + spice_number(level) +
                        " V, short of the slew threshold at " + spice_number(far) + " V");
    } else {
        double tolerance = settled_fraction * h.vdd;
        double from = run.output_rises ? 0 : h.vdd;
        double to = run.output_rises ? h.vdd : 0;
        if (std::fabs(start - from) > tolerance || std::fabs(level - to) > tolerance)
            throw Error(where + ": the enabled output runs from " + spice_number(start) + " to " +
                        spice_number(level) + " V, expected " + spice_number(from) + " to " + spice_number(to) +
                        " V within " + spice_number(settled_fraction * 100) + " %");
    }

    // The driver turns on or weakens well before a slow enable edge reaches
    // its threshold, so the output of a light load can cross first. Such a
    // delay is negative and is written as measured.
    double delay = v[0] * 1e9, transition = v[1] * 1e9 / h.derate;
    if (!std::isfinite(delay) || !(transition > 0))
        throw Error(where + ": non-finite delay or non-positive transition (" + spice_number(delay) + ", " +
                    spice_number(transition) + " ns)");
    // The other edge's tables come from other side states, and the worst of
    // the states must not see a value here.
    Quantities q{-INFINITY, -INFINITY, -INFINITY, -INFINITY};
    if (run.output_rises) {
        q.cell_rise = delay;
        q.rise_transition = transition;
    } else {
        q.cell_fall = delay;
        q.fall_transition = transition;
    }
    return q;
}

PinCapacitance enable_pin_capacitance(const std::vector<double>& v, const ThreeStateRun& enable, const Header& h,
                                      double settled_fraction, const std::string& where)
{
    if (v.size() != charge_value_count)
        throw Error(where + ": expected " + std::to_string(charge_value_count) + " values, found " +
                    std::to_string(v.size()));

    // The rising run starts released when rising enables, else it releases
    double driven = enable.driven_level ? h.vdd : 0;
    double tolerance = settled_fraction * h.vdd;
    double checked = enable.input_rises ? v[2] : v[1];
    double other = enable.input_rises ? v[4] : v[5];
    const char* first = enable.input_rises ? "after the rising enable edge" : "before the rising release edge";
    const char* second = enable.input_rises ? "before the falling release edge" : "after the falling enable edge";
    for (auto [level, when] : {std::pair{checked, first}, std::pair{other, second}})
        if (std::fabs(level - driven) > tolerance)
            throw Error(where + ": the output is at " + spice_number(level) + " V " + when + ", expected the driven " +
                        spice_number(driven) + " V within " + spice_number(settled_fraction * 100) + " %");
    return threshold_capacitance(v[0], v[3], h, where);
}

PinCapacitance released_pin_capacitance(const std::vector<double>& v, const Header& h, const std::string& where)
{
    if (v.size() != released_charge_value_count)
        throw Error(where + ": expected " + std::to_string(released_charge_value_count) + " values, found " +
                    std::to_string(v.size()));
    return threshold_capacitance(v[0], v[1], h, where);
}

namespace {

double quantity(const Quantities& q, int index)
{
    switch (index) {
    case 0: return q.cell_rise;
    case 1: return q.rise_transition;
    case 2: return q.cell_fall;
    default: return q.fall_transition;
    }
}

Table2 table_of(const ArcWork& arc, int index)
{
    Table2 table;
    table.index_1 = arc.result.index_1;
    table.index_2 = arc.result.index_2;
    for (double slew : table.index_1) {
        std::vector<double> row;
        for (double load : table.index_2) {
            std::vector<Quantities> states;
            for (const auto& measured : arc.measured)
                states.push_back(measured.at({slew, load}));
            row.push_back(quantity(worst_of(states), index));
        }
        table.values.push_back(row);
    }
    return table;
}

// Estimate how much of an interval centre's interpolation error comes from
// curvature along one axis: h^2/8 times the larger second divided difference
// of the neighbouring triples, averaged over the interval's two edges.
double curvature_term(const Table2& table, int axis, size_t i, size_t j)
{
    const std::vector<double>& index = axis == 1 ? table.index_1 : table.index_2;
    size_t at = axis == 1 ? i : j;
    if (index.size() < 3)
        return 0;
    auto value = [&](size_t along, size_t across) {
        return axis == 1 ? table.values[along][across] : table.values[across][along];
    };
    auto second = [&](size_t first, size_t across) {
        double x0 = index[first], x1 = index[first + 1], x2 = index[first + 2];
        double slope_low = (value(first + 1, across) - value(first, across)) / (x1 - x0);
        double slope_high = (value(first + 2, across) - value(first + 1, across)) / (x2 - x1);
        return std::fabs(2 * (slope_high - slope_low) / (x2 - x0));
    };
    size_t other = axis == 1 ? j : i;
    double curvature = 0;
    for (size_t across : {other, other + 1}) {
        if (at >= 1)
            curvature = std::max(curvature, second(at - 1, across));
        if (at + 2 < index.size())
            curvature = std::max(curvature, second(at, across));
    }
    double width = index[at + 1] - index[at];
    return width * width / 8 * curvature;
}

void insert_index(std::vector<double>& index, double value)
{
    if (std::find(index.begin(), index.end(), value) == index.end()) {
        index.push_back(value);
        std::sort(index.begin(), index.end());
    }
}

// Refine the grid of one arc from its measured centres
bool refine(ArcWork& arc, const Sweeps& sweeps)
{
    ArcResult& result = arc.result;
    std::array<std::vector<std::vector<double>>, 4> tables;
    for (int q = 0; q < 4; ++q)
        tables[q] = table_of(arc, q).values;

    std::map<Point, std::array<double, 4>> centres;
    for (size_t i = 0; i + 1 < result.index_1.size(); ++i) {
        for (size_t j = 0; j + 1 < result.index_2.size(); ++j) {
            Point centre = interval_centre(result.index_1, result.index_2, i, j);
            std::vector<Quantities> states;
            for (const auto& measured : arc.measured)
                states.push_back(measured.at(centre));
            Quantities worst = worst_of(states);
            for (int q = 0; q < 4; ++q)
                centres[centre][q] = quantity(worst, q);
        }
    }

    int budget = arc.three_state ? sweeps.three_state_added_per_axis : sweeps.max_added_per_axis;
    GridRefinement refinement = refine_grid(result.index_1, result.index_2, tables, centres,
                                            budget - arc.added_slews, budget - arc.added_loads, sweeps, arc.used);
    result.unresolved = refinement.unresolved;
    result.worst_centre = refinement.worst;
    result.added.insert(result.added.end(), refinement.added.begin(), refinement.added.end());
    for (double slew : refinement.slews)
        insert_index(result.index_1, slew);
    for (double load : refinement.loads)
        insert_index(result.index_2, load);
    arc.added_slews += static_cast<int>(refinement.slews.size());
    arc.added_loads += static_cast<int>(refinement.loads.size());
    return !refinement.slews.empty() || !refinement.loads.empty();
}

}

namespace {

// The pulled edge of the disable runs belongs to the fixture's resistor, and
// a timer merges every arc's slew into the output pin, so it would hand the
// next stage an edge of several nanoseconds. A disable group therefore
// carries the transition that the enabled driver gives at the same enable
// slew and load, read from its enable group's tables.
void fill_disable_transitions(ArcWork& disable, const std::vector<ArcWork>& arcs)
{
    const ArcPlan& plan = disable.result.plan;
    const ArcWork* enable = nullptr;
    for (const ArcWork& arc : arcs)
        if (arc.cell == disable.cell && arc.result.plan.timing_type == "three_state_enable" &&
            arc.result.plan.related == plan.related && arc.result.plan.output == plan.output)
            enable = &arc;
    if (!enable)
        throw Error(disable.cell->cell + ": the three_state_disable group from " + plan.related + " to " +
                    plan.output + " has no three_state_enable group to take its transitions from");
    for (int q : {1, 3}) {
        Table2 source = table_of(*enable, q);
        std::vector<std::vector<double>> values;
        for (double slew : disable.result.index_1) {
            std::vector<double> row;
            for (double load : disable.result.index_2)
                row.push_back(interpolate(source, slew, load));
            values.push_back(row);
        }
        disable.result.tables[quantity_names[q]] = values;
    }
}

}

double centre_ratio(double simulated, double interpolated, const Sweeps& sweeps)
{
    double error_ps = std::fabs(interpolated - simulated) * 1000;
    double bound_ps = std::max(sweeps.bound_pct / 100 * std::fabs(simulated) * 1000, sweeps.bound_ps);
    return error_ps / bound_ps;
}

// Compare every simulated interval centre with bilinear interpolation and
// split the intervals whose error passes refine_above of the arcs bound.
GridRefinement refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const std::array<std::vector<std::vector<double>>, 4>& tables,
                           const std::map<std::pair<double, double>, std::array<double, 4>>& centres, int slew_room,
                           int load_room, const Sweeps& sweeps, const std::array<bool, 4>& used)
{
    std::array<Table2, 4> grids;
    for (int q = 0; q < 4; ++q) {
        grids[q] = Table2{index_1, index_2, tables[q]};
        validate(grids[q], std::string("refine ") + quantity_names[q]);
    }

    struct Miss {
        double ratio;
        size_t i, j;
        int q;
        double slew_mid, load_mid;
        std::string reason;
    };
    std::vector<Miss> misses;
    GridRefinement refinement;
    bool first = true;
    double fraction = sweeps.refine_above * sweeps.bound_pct / 100;
    double floor_ps = sweeps.refine_above * sweeps.bound_ps;
    for (size_t i = 0; i + 1 < index_1.size(); ++i) {
        for (size_t j = 0; j + 1 < index_2.size(); ++j) {
            auto [slew_mid, load_mid] = interval_centre(index_1, index_2, i, j);
            auto found = centres.find({slew_mid, load_mid});
            if (found == centres.end())
                throw Error("refine: no simulated centre at (" + spice_number(slew_mid) + " ns, " +
                            spice_number(load_mid) + " pF)");
            for (int q = 0; q < 4; ++q) {
                if (!used[q])
                    continue;
                double simulated = found->second[q];
                double interpolated = interpolate(grids[q], slew_mid, load_mid);
                double ratio = centre_ratio(simulated, interpolated, sweeps);
                if (first || ratio > refinement.worst.ratio) {
                    first = false;
                    refinement.worst = {quantity_names[q], slew_mid, load_mid, simulated, interpolated,
                                        std::fabs(interpolated - simulated) * 1000,
                                        100 * std::fabs(interpolated - simulated) / std::fabs(simulated), ratio};
                }
                if (!between_point_fails(simulated, interpolated, fraction, floor_ps))
                    continue;
                std::string reason = std::string(quantity_names[q]) + " at (" + spice_number(slew_mid) + " ns, " +
                                     spice_number(load_mid) + " pF): simulated " + spice_number(simulated * 1000) +
                                     " ps, interpolated " + spice_number(interpolated * 1000) + " ps, " +
                                     spice_number(ratio) + " of the arcs bound";
                misses.push_back({ratio, i, j, q, slew_mid, load_mid, reason});
            }
        }
    }

    // Spend the added points on the largest misses first.
    std::stable_sort(misses.begin(), misses.end(), [](const Miss& a, const Miss& b) { return a.ratio > b.ratio; });
    std::set<double> new_slews, new_loads;
    for (const Miss& miss : misses) {
        bool slew_free = static_cast<int>(new_slews.size()) < slew_room;
        bool load_free = static_cast<int>(new_loads.size()) < load_room;
        if (new_slews.count(miss.slew_mid) || new_loads.count(miss.load_mid))
            continue;
        double slew_term = curvature_term(grids[miss.q], 1, miss.i, miss.j);
        double load_term = curvature_term(grids[miss.q], 2, miss.i, miss.j);
        bool split_slew = slew_free && (slew_term >= load_term || !load_free);
        bool split_load = load_free && (load_term > slew_term || !slew_free);
        if (split_slew) {
            new_slews.insert(miss.slew_mid);
            refinement.slews.push_back(miss.slew_mid);
            refinement.added.push_back({"index_1", miss.slew_mid, miss.reason});
        } else if (split_load) {
            new_loads.insert(miss.load_mid);
            refinement.loads.push_back(miss.load_mid);
            refinement.added.push_back({"index_2", miss.load_mid, miss.reason});
        } else {
            refinement.unresolved.push_back(miss.reason);
        }
    }
    return refinement;
}

std::vector<size_t> screen_states(const std::vector<std::vector<std::array<double, 4>>>& states,
                                  const std::array<bool, 4>& used, const Sweeps& sweeps)
{
    if (states.empty())
        throw Error("screen_states: no side state measured");
    size_t points = states.front().size();
    for (const auto& state : states)
        if (state.size() != points || points == 0)
            throw Error("screen_states: side states measured at different points");

    // Which state comes within screen_within of the slowest at each point and quantity
    std::vector<std::vector<bool>> covers(states.size());
    std::vector<std::vector<double>> shortfalls(states.size());
    std::vector<bool> open;
    for (size_t point = 0; point < points; ++point) {
        for (int q = 0; q < 4; ++q) {
            if (!used[q])
                continue;
            double slowest = 0;
            for (const auto& state : states)
                slowest = std::max(slowest, state[point][q]);
            double bound = std::max(sweeps.bound_pct / 100 * slowest, sweeps.bound_ps / 1000);
            for (size_t state = 0; state < states.size(); ++state) {
                double shortfall = slowest - states[state][point][q];
                covers[state].push_back(shortfall <= sweeps.screen_within * bound);
                shortfalls[state].push_back(shortfall);
            }
            open.push_back(true);
        }
    }

    // Keep the state that covers most of what is open, until nothing is. Of
    // states that cover as much, the one nearest the slowest is kept, so that
    // the choice does not depend on the order of the states.
    std::vector<size_t> kept;
    for (;;) {
        size_t best = states.size();
        size_t best_count = 0;
        double best_shortfall = 0;
        for (size_t state = 0; state < states.size(); ++state) {
            size_t count = 0;
            double shortfall = 0;
            for (size_t item = 0; item < open.size(); ++item)
                if (open[item] && covers[state][item]) {
                    ++count;
                    shortfall += shortfalls[state][item];
                }
            if (count > best_count || (count > 0 && count == best_count && shortfall < best_shortfall)) {
                best = state;
                best_count = count;
                best_shortfall = shortfall;
            }
        }
        if (best == states.size())
            break;
        kept.push_back(best);
        for (size_t item = 0; item < open.size(); ++item)
            if (covers[best][item])
                open[item] = false;
    }
    std::sort(kept.begin(), kept.end());
    return kept;
}

namespace {

// Corners and middle of the template
std::vector<Point> screening_points(const ArcPlan& plan)
{
    const auto& slews = plan.index_1;
    const auto& loads = plan.index_2;
    std::vector<Point> points = {{slews.front(), loads.front()}, {slews.front(), loads.back()},
                                 {slews.back(), loads.front()}, {slews.back(), loads.back()},
                                 {slews[slews.size() / 2], loads[loads.size() / 2]}};
    return points;
}

std::array<double, 4> quantity_array(const Quantities& q)
{
    return {q.cell_rise, q.rise_transition, q.cell_fall, q.fall_transition};
}

Job arc_job(ArcWork& arc, size_t state, const std::vector<Point>& points, const BenchSetup& setup,
            const std::map<std::string, std::string>& templates)
{
    if (arc.three_state)
        return build_three_state_job(arc, state, points, setup, templates.at("three_state_deck"),
                                     templates.at("three_state_control"));
    if (arc.sequential)
        return sequence_job(*arc.cell, arc.result.plan, arc.result.plan.states[state], arc.sequences[state], points,
                            setup, templates.at("sequence_deck"), templates.at("sequence_control"));
    StateJob job;
    job.arc = &arc;
    job.state = state;
    job.points = points;
    job.inverting = state_inverts(arc, state);
    build_job(job, setup, templates.at("arc_deck"), templates.at("arc_control"));
    return job.job;
}

Quantities arc_quantities(const ArcWork& arc, size_t state, const std::vector<double>& values, const BenchSetup& setup,
                          const std::string& where)
{
    if (arc.three_state)
        return three_state_quantities(values,
                                      three_state_run(*arc.cell->kit_cell, arc.result.plan,
                                                      arc.result.plan.states.at(state)),
                                      arc.result.plan.timing_type == "three_state_disable", setup.header,
                                      setup.sweeps.settled_fraction, where);
    if (arc.sequential)
        return sequence_quantities(values, arc.result.plan, arc.sequences[state], setup.header,
                                   setup.sweeps.settled_fraction, where);
    return point_quantities(values, state_inverts(arc, state), setup.header, setup.sweeps.settled_fraction, where);
}

}

namespace {

// Fill the caller's own fields first and leave the table job's fields for
// the job builder
std::string fill_own_fields(std::string text, const std::map<std::string, std::string>& fields)
{
    for (const auto& [key, value] : fields) {
        std::string marker = "{{" + key + "}}";
        for (size_t at = text.find(marker); at != std::string::npos; at = text.find(marker, at + value.size()))
            text.replace(at, marker.size(), value);
    }
    return text;
}

ArcWork single_arc(const CellInput& cell, const ArcPlan& plan, double rise_offset, double fall_offset)
{
    if (is_sequential(*cell.kit_cell))
        throw Error(cell.cell + ": a sequential arc cannot run with a control script of its own yet");
    ArcWork arc;
    arc.cell = &cell;
    arc.three_state = is_three_state_arc(plan.timing_type);
    arc.result.plan = plan;
    arc.rise_offset = rise_offset;
    arc.fall_offset = fall_offset;
    return arc;
}

}

Job custom_state_job(const CellInput& cell, const ArcPlan& plan, size_t state,
                     const std::vector<std::pair<double, double>>& points, const BenchSetup& setup,
                     double rise_offset, double fall_offset, const CustomControl& control)
{
    ArcWork arc = single_arc(cell, plan, rise_offset, fall_offset);
    if (state >= plan.states.size())
        throw Error(cell.cell + ": arc " + plan.related + "->" + plan.output + " has no side state " +
                    std::to_string(state));
    if (arc.three_state)
        return build_three_state_job(arc, state, points, setup,
                                     read_text(setup.templates_dir + "/three_state_deck.sp"),
                                     fill_own_fields(control.three_state_template, control.fields));
    StateJob job;
    job.arc = &arc;
    job.state = state;
    job.points = points;
    job.inverting = state_inverts(arc, state);
    build_job(job, setup, read_text(setup.templates_dir + "/arc_deck.sp"),
              fill_own_fields(control.two_edge_template, control.fields));
    return job.job;
}

Quantities custom_state_quantities(const CellInput& cell, const ArcPlan& plan, size_t state,
                                   const std::vector<double>& values, const BenchSetup& setup,
                                   const std::string& where)
{
    ArcWork arc = single_arc(cell, plan, 0, 0);
    return arc_quantities(arc, state, values, setup, where);
}

long custom_state_transients(const ArcPlan& plan)
{
    return is_three_state_arc(plan.timing_type) ? 1 : transients_per_point;
}

namespace {

std::map<std::string, std::string> load_templates(const BenchSetup& setup)
{
    std::map<std::string, std::string> templates;
    for (const char* name : {"arc_deck", "arc_control", "sequence_deck", "sequence_control", "constraint_control",
                             "charge_point_control", "sequence_charge_control", "three_state_deck",
                             "three_state_control", "released_charge_control"})
        templates[name] = read_text(setup.templates_dir + "/" + name + ".sp");
    return templates;
}

using Replay = std::vector<std::pair<size_t, std::vector<std::vector<std::vector<Point>>>>>;

// Arcs of every cell at their template. An aged corner starts from the fresh
// corner's final index and refines on top of it with a budget of its own, so
// that every fresh entry has a simulated aged twin to compare with. It
// measures the side states that the fresh corner kept.
std::vector<ArcWork> start_arcs(const std::vector<CellInput>& cells, const BenchSetup& setup, Replay& replay)
{
    std::vector<ArcWork> arcs;
    for (const CellInput& cell : cells) {
        bool sequential = is_sequential(*cell.kit_cell);
        FlipFlop flop;
        if (sequential)
            flop = read_flip_flop(*cell.kit_cell);
        for (const ArcPlan& plan : sequential ? plan_flip_flop_arcs(*cell.kit_cell) : plan_arcs(*cell.kit_cell)) {
            if (setup.sweeps.capacitance_slew_index >= static_cast<int>(plan.index_1.size()) ||
                setup.sweeps.capacitance_load_index >= static_cast<int>(plan.index_2.size()))
                throw Error(cell.cell + ": the capacitance point of bench/sweeps.toml lies outside the " +
                            std::to_string(plan.index_1.size()) + " by " + std::to_string(plan.index_2.size()) +
                            " template");
            ArcWork arc;
            arc.cell = &cell;
            arc.sequential = sequential;
            arc.three_state = is_three_state_arc(plan.timing_type);
            arc.result.plan = plan;
            arc.result.index_1 = plan.index_1;
            arc.result.index_2 = plan.index_2;
            std::vector<std::string> tables = results::arc_tables(plan.timing_type);
            for (int q = 0; q < 4; ++q)
                arc.used[q] = std::find(tables.begin(), tables.end(), quantity_names[q]) != tables.end();
            // A disable group's transitions come from its enable group
            if (plan.timing_type == "three_state_disable")
                arc.used = {true, false, true, false};
            if (sequential)
                for (const State& side : plan.states)
                    arc.sequences.push_back(arc_sequences(flop, plan, side));

            if (cell.fresh) {
                const ArcResult* fresh = nullptr;
                for (const ArcResult& candidate : cell.fresh->arcs)
                    if (candidate.plan.output == plan.output && candidate.plan.timing_index == plan.timing_index)
                        fresh = &candidate;
                if (!fresh || fresh->plan.related != plan.related)
                    throw Error(cell.cell + ": the fresh result has no arc " + plan.related + "->" + plan.output);
                arc.result.index_1 = fresh->index_1;
                arc.result.index_2 = fresh->index_2;
                std::vector<std::vector<Sequence>> kept_sequences;
                for (const State& state : fresh->plan.states) {
                    auto found = std::find(plan.states.begin(), plan.states.end(), state);
                    if (found == plan.states.end())
                        throw Error(cell.cell + ": the fresh result keeps side state " + state_text(state) +
                                    ", which the arc " + plan.related + "->" + plan.output + " does not allow");
                    if (sequential)
                        kept_sequences.push_back(arc.sequences[found - plan.states.begin()]);
                }
                arc.result.plan.states = fresh->plan.states;
                arc.sequences = kept_sequences;
                replay.push_back({arcs.size(), fresh->chunks});
            }
            arc.measured.resize(arc.result.plan.states.size());
            arc.result.chunks.assign(arc.result.plan.states.size(), {});
            arcs.push_back(arc);
        }
    }
    return arcs;
}

// A fresh arc with more than one side state screens them first. The states
// of a three-state arc measure different tables, so all of them are kept.
bool screens(const ArcWork& arc)
{
    return !arc.cell->fresh && !arc.three_state && arc.result.plan.states.size() >= 2;
}

std::vector<Job> screening_jobs(std::vector<ArcWork>& arcs, const BenchSetup& setup,
                                const std::map<std::string, std::string>& templates, Runner& runner,
                                std::vector<std::pair<ArcWork*, size_t>>& screened)
{
    std::vector<Job> jobs;
    for (ArcWork& arc : arcs) {
        if (!screens(arc))
            continue;
        for (size_t state = 0; state < arc.result.plan.states.size(); ++state) {
            Job job = arc_job(arc, state, screening_points(arc.result.plan), setup, templates);
            job.name += " screening";
            runner.prepare(job);
            jobs.push_back(job);
            screened.push_back({&arc, state});
        }
    }
    return jobs;
}

// Jobs of every point of an arc that no run has measured yet, split so that
// every core has a job
void add_round_jobs(ArcWork& arc, const BenchSetup& setup, const std::map<std::string, std::string>& templates,
                    Runner& runner, std::vector<Job>& jobs, std::vector<std::pair<ArcWork*, size_t>>& owners,
                    std::vector<std::vector<Point>>& job_points)
{
    std::vector<Point> points = grid_and_centres(arc.result.index_1, arc.result.index_2);
    for (size_t state = 0; state < arc.result.plan.states.size(); ++state) {
        std::vector<Point> missing;
        for (const Point& point : points)
            if (!arc.measured[state].count(point) && std::find(missing.begin(), missing.end(), point) == missing.end())
                missing.push_back(point);
        if (missing.empty())
            continue;
        size_t chunk = static_cast<size_t>(setup.sweeps.points_per_job);
        for (size_t first = 0; first < missing.size(); first += chunk) {
            std::vector<Point> part(missing.begin() + first, missing.begin() + std::min(missing.size(), first + chunk));
            Job job = arc_job(arc, state, part, setup, templates);
            runner.prepare(job);
            jobs.push_back(job);
            owners.push_back({&arc, state});
            job_points.push_back(part);
        }
    }
}

// Charge at the capacitance point, one job a side state of every gate arc
std::vector<ChargeJob> charge_work(std::vector<ArcWork>& arcs, const BenchSetup& setup,
                                   const std::map<std::string, std::string>& templates, Runner& runner)
{
    std::vector<ChargeJob> work;
    for (ArcWork& arc : arcs) {
        if (arc.sequential)
            continue;
        // The enable arc's runs give the enable pin its capacitance
        if (arc.result.plan.timing_type == "three_state_disable")
            continue;
        for (size_t state = 0; state < arc.result.plan.states.size(); ++state) {
            ChargeJob charge;
            charge.arc = &arc;
            charge.state = state;
            if (arc.three_state)
                charge.enable = three_state_run(*arc.cell->kit_cell, arc.result.plan, arc.result.plan.states[state]);
            else
                charge.inverting = state_inverts(arc, state);
            build_charge_job(charge, setup, templates.at("arc_deck"), templates.at("charge_point_control"));
            runner.prepare(charge.job);
            work.push_back(charge);
        }
    }
    return work;
}

// Each three-state output of a gate, released, at every level of the inputs
// that keeps it released, at the capacitance point of its first arc
std::vector<ReleasedCharge> released_work(const std::vector<ArcWork>& arcs, const BenchSetup& setup,
                                          const std::map<std::string, std::string>& templates, Runner& runner)
{
    std::vector<ReleasedCharge> work;
    std::set<std::pair<const CellInput*, std::string>> done;
    for (const ArcWork& arc : arcs) {
        if (arc.sequential || !done.insert({arc.cell, arc.result.plan.output}).second)
            continue;
        const liberty::Group& kit_cell = *arc.cell->kit_cell;
        const liberty::Group* pin = kit_cell.group("pin", arc.result.plan.output);
        if (!pin || !pin->attribute("three_state"))
            continue;
        liberty::Expression released = liberty::parse_function(pin->value("three_state"));
        std::vector<std::string> inputs;
        for (const liberty::Group* input : kit_cell.groups("pin"))
            if (input->value("direction") == "input")
                inputs.push_back(input->name());
        for (const State& state : stress_vectors(inputs)) {
            if (!liberty::evaluate(released, state))
                continue;
            ReleasedCharge charge;
            charge.cell = arc.cell;
            charge.pin = arc.result.plan.output;
            charge.state = state;
            charge.job = released_charge_job(*arc.cell, arc.result.plan, state, setup,
                                             templates.at("three_state_deck"),
                                             templates.at("released_charge_control"));
            runner.prepare(charge.job);
            work.push_back(charge);
        }
        if (work.empty() || work.back().cell != arc.cell || work.back().pin != arc.result.plan.output)
            throw Error(kit_cell.name() + ": no input levels release " + arc.result.plan.output);
    }
    return work;
}

struct FlopCharge {
    const CellInput* cell = nullptr;
    std::string pin;
    std::array<bool, 2> stored{};
    Job job;
};

// Flip-flop inputs: every level of the other inputs and both stored states
std::vector<FlopCharge> flop_charge_work(const std::vector<CellInput>& cells, const BenchSetup& setup,
                                         const std::map<std::string, std::string>& templates, Runner& runner)
{
    std::vector<FlopCharge> work;
    for (const CellInput& cell : cells) {
        if (!is_sequential(*cell.kit_cell))
            continue;
        FlipFlop flop = read_flip_flop(*cell.kit_cell);
        ArcPlan first = plan_flip_flop_arcs(*cell.kit_cell).at(0);
        double slew = first.index_1.at(setup.sweeps.capacitance_slew_index);
        double load = first.index_2.at(setup.sweeps.capacitance_load_index);
        for (const std::string& pin : flop.inputs)
            for (const State& side : charge_states(flop, pin))
                for (bool stored : {false, true}) {
                    FlopCharge charge;
                    charge.cell = &cell;
                    charge.pin = pin;
                    charge.stored = charge_stored_states(flop, pin, side, stored);
                    charge.job = sequence_charge_job(cell, flop, pin, side, stored, slew, load, first.index_1.at(0),
                                                     setup, templates.at("sequence_deck"),
                                                     templates.at("sequence_charge_control"));
                    runner.prepare(charge.job);
                    work.push_back(charge);
                }
    }
    return work;
}

struct ConstraintWork {
    const CellInput* cell = nullptr;
    ConstraintPlan plan;
    std::vector<Job> jobs;
};

// Constraint tables of the flip-flops, one job a related slew, so that no
// job holds a whole table's 200 runs against the time-out backstop
std::vector<ConstraintWork> constraint_work(const std::vector<CellInput>& cells, const BenchSetup& setup,
                                            const std::map<std::string, std::string>& templates, Runner& runner)
{
    std::vector<ConstraintWork> work;
    for (const CellInput& cell : cells) {
        if (!is_sequential(*cell.kit_cell))
            continue;
        for (const ConstraintPlan& plan : plan_constraints(*cell.kit_cell)) {
            ConstraintWork constraint;
            constraint.cell = &cell;
            constraint.plan = plan;
            for (size_t part = 0; part < constraint_parts(plan).size(); ++part) {
                Job job = constraint_job(cell, plan, setup, templates.at("sequence_deck"),
                                         templates.at("constraint_control"), static_cast<int>(part));
                runner.prepare(job);
                constraint.jobs.push_back(job);
            }
            work.push_back(constraint);
        }
    }
    return work;
}

}

std::vector<CellResult> characterise(const std::vector<CellInput>& cells, const BenchSetup& setup, Runner& runner)
{
    std::map<std::string, std::string> templates = load_templates(setup);
    Replay replay;
    std::vector<ArcWork> arcs = start_arcs(cells, setup, replay);
    std::map<std::string, long> transients;

    // Released three-state outputs first, because their capacitance is part
    // of every table load on them
    std::map<const CellInput*, std::map<std::string, std::vector<PinCapacitance>>> charges;
    {
        std::vector<ReleasedCharge> released = released_work(arcs, setup, templates, runner);
        if (!released.empty()) {
            std::vector<Job> jobs;
            for (const ReleasedCharge& work : released)
                jobs.push_back(work.job);
            std::cout << "bench: " << setup.corner << " released outputs, " << jobs.size() << " jobs" << std::endl;
            runner.run(jobs, setup.corner + " released outputs");
            for (const ReleasedCharge& work : released) {
                charges[work.cell][work.pin].push_back(released_pin_capacitance(
                    runner.results(work.job).at(0).values, setup.header, work.job.run_dir + "/deck.sp"));
                transients[work.cell->cell] += 2;
            }
            for (ArcWork& arc : arcs) {
                auto cell = charges.find(arc.cell);
                if (cell == charges.end() || !cell->second.count(arc.result.plan.output))
                    continue;
                PinCapacitance own = largest_capacitance(cell->second.at(arc.result.plan.output));
                arc.rise_offset = own.rise;
                arc.fall_offset = own.fall;
            }
        }
    }

    // Screen side states at the template's corners and middle
    {
        std::vector<std::pair<ArcWork*, size_t>> screened;
        std::vector<Job> jobs = screening_jobs(arcs, setup, templates, runner, screened);
        if (!jobs.empty()) {
            std::cout << "bench: " << setup.corner << " side state screening, " << jobs.size() << " jobs" << std::endl;
            runner.run(jobs, setup.corner + " screening");
            std::map<ArcWork*, std::vector<std::vector<std::array<double, 4>>>> measured;
            for (size_t k = 0; k < jobs.size(); ++k) {
                auto [arc, state] = screened[k];
                std::vector<std::array<double, 4>> values;
                for (const PointValues& point : runner.results(jobs[k]))
                    values.push_back(quantity_array(
                        arc_quantities(*arc, state, point.values, setup, jobs[k].run_dir + "/deck.sp")));
                measured[arc].push_back(values);
                transients[arc->cell->cell] +=
                    static_cast<long>(values.size()) *
                    static_cast<long>(arc->sequential ? arc->sequences[state].size() : transients_per_point);
            }
            for (auto& [arc, values] : measured) {
                std::vector<size_t> kept = screen_states(values, arc->used, setup.sweeps);
                std::vector<State> states;
                std::vector<std::vector<Sequence>> sequences;
                for (size_t state : kept) {
                    states.push_back(arc->result.plan.states[state]);
                    if (arc->sequential)
                        sequences.push_back(arc->sequences[state]);
                }
                for (size_t state = 0; state < arc->result.plan.states.size(); ++state)
                    if (std::find(kept.begin(), kept.end(), state) == kept.end())
                        std::cout << "bench: " << arc->cell->cell << " " << arc->result.plan.related << "->"
                                  << arc->result.plan.output << " " << arc->result.plan.timing_type << ": side state "
                                  << state_text(arc->result.plan.states[state])
                                  << " left out: the kept states come within screen_within of the slowest at every "
                                     "screening point"
                                  << std::endl;
                arc->result.plan.states = states;
                arc->sequences = sequences;
                arc->measured.assign(states.size(), {});
                arc->result.chunks.assign(states.size(), {});
            }
        }
    }

    // An aged corner first runs the fresh corner's jobs point for point, so
    // that a zero lifetime, whose netlists are the fresh ones, reads the
    // fresh runs from the cache.
    for (int round = 0;; ++round) {
        std::vector<std::pair<ArcWork*, size_t>> owners;
        std::vector<std::vector<Point>> job_points;
        std::vector<Job> jobs;
        bool replaying = round == 0 && !replay.empty();
        if (replaying) {
            for (auto& [index, chunks] : replay) {
                ArcWork& arc = arcs[index];
                if (chunks.size() != arc.result.plan.states.size())
                    throw Error(arc.cell->cell + ": the fresh result's jobs do not match its side states");
                for (size_t state = 0; state < chunks.size(); ++state)
                    for (const std::vector<Point>& part : chunks[state]) {
                        Job job = arc_job(arc, state, part, setup, templates);
                        runner.prepare(job);
                        jobs.push_back(job);
                        owners.push_back({&arc, state});
                        job_points.push_back(part);
                    }
            }
        }
        for (ArcWork& arc : arcs) {
            if (replaying)
                break;
            if (!arc.done)
                add_round_jobs(arc, setup, templates, runner, jobs, owners, job_points);
        }
        if (jobs.empty())
            break;

        std::cout << "bench: " << setup.corner << " round " << round << ", " << jobs.size() << " jobs" << std::endl;
        runner.run(jobs, setup.corner + " round " + std::to_string(round));

        for (size_t k = 0; k < jobs.size(); ++k) {
            auto [arc, state] = owners[k];
            arc->result.chunks[state].push_back(job_points[k]);
            for (const PointValues& point : runner.results(jobs[k]))
                arc->measured[state][job_points[k][point.point]] =
                    arc_quantities(*arc, state, point.values, setup, jobs[k].run_dir + "/deck.sp");
            long per_point = arc->sequential    ? static_cast<long>(arc->sequences[state].size())
                             : arc->three_state ? 1
                                                : transients_per_point;
            transients[arc->cell->cell] += per_point * static_cast<long>(job_points[k].size());
        }

        for (ArcWork& arc : arcs)
            if (!arc.done)
                arc.done = !refine(arc, setup.sweeps);
    }

    // Capacitance points and constraint searches in one round
    std::vector<ChargeJob> gate_charges = charge_work(arcs, setup, templates, runner);
    std::vector<FlopCharge> flop_charges = flop_charge_work(cells, setup, templates, runner);
    std::vector<ConstraintWork> constraints_planned = constraint_work(cells, setup, templates, runner);
    std::vector<Job> last_jobs;
    for (const ChargeJob& work : gate_charges)
        last_jobs.push_back(work.job);
    for (const FlopCharge& work : flop_charges)
        last_jobs.push_back(work.job);
    for (const ConstraintWork& work : constraints_planned)
        last_jobs.insert(last_jobs.end(), work.jobs.begin(), work.jobs.end());
    std::cout << "bench: " << setup.corner << " capacitance point and constraints, " << last_jobs.size() << " jobs"
              << std::endl;
    if (!last_jobs.empty())
        runner.run(last_jobs, setup.corner + " capacitance point and constraints");

    for (const ChargeJob& work : gate_charges) {
        const PointValues values = runner.results(work.job).at(0);
        std::string where = work.job.run_dir + "/deck.sp";
        charges[work.arc->cell][work.arc->result.plan.related].push_back(
            work.enable ? enable_pin_capacitance(values.values, *work.enable, setup.header,
                                                 setup.sweeps.settled_fraction, where)
                        : pin_charge_capacitance(values.values, work.inverting, setup.header,
                                                 setup.sweeps.settled_fraction, where));
        transients[work.arc->cell->cell] += transients_per_point;
    }
    for (const FlopCharge& work : flop_charges) {
        charges[work.cell][work.pin].push_back(sequence_charge_capacitance(runner.results(work.job).at(0).values,
                                                                           setup.header, work.stored,
                                                                           setup.sweeps.settled_fraction,
                                                                           work.job.run_dir + "/deck.sp"));
        transients[work.cell->cell] += 2;
    }
    std::map<const CellInput*, std::vector<results::ConstraintResult>> constraints;
    for (const ConstraintWork& work : constraints_planned) {
        std::vector<std::string> echoed, where;
        for (const Job& job : work.jobs) {
            runner.results(job);
            echoed.push_back(runner.echoed(job));
            where.push_back(job.run_dir + "/deck.sp");
        }
        constraints[work.cell].push_back(
            read_constraint_parts(work.plan, echoed, setup.sweeps, where, transients[work.cell->cell]));
    }

    std::vector<CellResult> results;
    for (const CellInput& cell : cells) {
        CellResult result;
        result.cell = cell.cell;
        result.corner = setup.corner;
        result.transients = transients[cell.cell];
        for (ArcWork& arc : arcs) {
            if (arc.cell != &cell)
                continue;
            for (int q = 0; q < 4; ++q)
                if (arc.used[q])
                    arc.result.tables[quantity_names[q]] = table_of(arc, q).values;
            if (arc.result.plan.timing_type == "three_state_disable")
                fill_disable_transitions(arc, arcs);
            result.arcs.push_back(arc.result);
        }
        for (const auto& [pin, values] : charges[&cell])
            result.pins[pin] = largest_capacitance(values);
        result.constraints = merge_worst(constraints[&cell]);
        results.push_back(result);
    }
    return results;
}

std::vector<Job> independent_jobs(const std::vector<CellInput>& cells, const BenchSetup& setup, bool aged,
                                  Runner& runner)
{
    for (const CellInput& cell : cells)
        if (cell.fresh)
            throw Error(cell.cell + ": jobs that need no earlier result are planned without the fresh result");
    std::map<std::string, std::string> templates = load_templates(setup);
    Replay replay;
    std::vector<ArcWork> arcs = start_arcs(cells, setup, replay);

    // An aged corner replays the fresh corner's kept states and points, so
    // only its arcs with one side state keep their capacitance point. Arcs
    // that end on a three-state output wait for its measured capacitance.
    std::vector<Job> jobs;
    std::vector<ReleasedCharge> released = released_work(arcs, setup, templates, runner);
    std::set<std::pair<const CellInput*, std::string>> waiting;
    for (const ReleasedCharge& work : released)
        waiting.insert({work.cell, work.pin});
    if (!aged) {
        std::vector<ArcWork> planned;
        for (const ArcWork& arc : arcs)
            if (!waiting.count({arc.cell, arc.result.plan.output}))
                planned.push_back(arc);
        std::vector<std::pair<ArcWork*, size_t>> screened;
        jobs = screening_jobs(planned, setup, templates, runner, screened);
        std::vector<std::pair<ArcWork*, size_t>> owners;
        std::vector<std::vector<Point>> job_points;
        for (ArcWork& arc : planned)
            if (!screens(arc))
                add_round_jobs(arc, setup, templates, runner, jobs, owners, job_points);
    }
    std::vector<ArcWork> single;
    for (const ArcWork& arc : arcs)
        if (arc.result.plan.states.size() == 1)
            single.push_back(arc);
    for (const ChargeJob& work : charge_work(single, setup, templates, runner))
        jobs.push_back(work.job);
    for (const ReleasedCharge& work : released)
        jobs.push_back(work.job);
    for (const FlopCharge& work : flop_charge_work(cells, setup, templates, runner))
        jobs.push_back(work.job);
    for (const ConstraintWork& work : constraint_work(cells, setup, templates, runner))
        jobs.insert(jobs.end(), work.jobs.begin(), work.jobs.end());
    return jobs;
}

}
