// pin capacitance check runs
#include "proof/capacitance_run.hpp"

#include "bench/characterise.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sequential.hpp"
#include "bench/sequential_bench.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "bench/sweeps.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "proof/capacitance_check.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <array>
#include <cstdio>
#include <iostream>
#include <optional>
#include <regex>

namespace rageta::proof {

namespace {

const char* driver_kit_cell = "sg13g2_inv_1";
const char* driver_name = "rageta_drive_inv_1";

// Deck timing: ramp start, time steps per ramp, and the time a driver is
// given after its ramp
const double start_ns = 0.02;
const double steps_per_ramp = 200;
const double drive_settle_ns = 0.5;

struct Setup {
    std::string corner;
    std::string models;
    bench::Header header;
    bench::Sweeps sweeps;
    bench::DriverEdges edges;
    std::string charge_deck, charge_control, drive_deck, drive_control;
    std::string flop_charge_control, flop_drive_control;
    std::string driver_text;
    std::string driver_ports;
};

struct Edge {
    bool rising;
    const char* name;
};

const std::array<Edge, 2> edges = {Edge{true, "rise"}, Edge{false, "fall"}};

// One side state of one timing group related to the pin
struct StatePoint {
    bench::ArcPlan plan;
    bench::State state;
    double slew_ns = 0;
    double load_pf = 0;
};

// Part of the swing at the pin's delay threshold, taken from the header here
// rather than from the bench, so that a wrong share in one shows as a miss
double threshold_fraction(const Setup& setup, const Edge& edge)
{
    const bench::Header& h = setup.header;
    double fraction = edge.rising ? h.input_rise : 1 - h.input_fall;
    if (!(fraction > 0 && fraction <= 1))
        throw Error(std::string("capacitance: the ") + edge.name + " edge's delay threshold lies at " +
                    spice_number(100 * fraction) + " % of its swing");
    return fraction;
}

double threshold_swing(const Setup& setup, const Edge& edge)
{
    return setup.header.vdd * threshold_fraction(setup, edge);
}

// One state of a flip-flop input: the other inputs' levels and the stored
// state, set on each edge by the events of its sequence
struct FlopPoint {
    std::string name;
    std::array<bench::Sequence, 2> sequences;
    std::array<bool, 2> stored_levels{};
};

// A flip-flop input is measured at the capacitance point of the cell's first
// delay arc, with the events at that template's fastest slew, as the bench does.
struct FlopWork {
    std::string q_pin;
    std::vector<std::string> inputs;
    double slew_ns = 0;
    double load_pf = 0;
    double fast_ns = 0;
    std::vector<FlopPoint> points;
};

struct EdgeWork {
    std::vector<bench::Job> charge_jobs, pin_jobs;
    std::optional<bench::Job> written_job;
    std::optional<bench::Job> step_job;
    std::optional<Bisection> bisection;
    double slew_ns = 0;
    size_t picked = 0;
};

struct PinWork {
    PinCheck check;
    // A three-state output, driven here while the cell has released it
    bool released = false;
    std::string netlist;
    std::vector<std::string> ports;
    std::vector<StatePoint> points;
    std::optional<FlopWork> flop;
    std::array<EdgeWork, 2> edges;
};

EdgeCheck& edge_check(PinCheck& check, int edge)
{
    return edge == 0 ? check.rise : check.fall;
}

std::string state_text(const bench::State& state)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "none" : text;
}

std::string side_sources(const bench::State& state, double vdd)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += "vside_" + lower_case(pin) + " side_" + lower_case(pin) + " 0 " + (level ? spice_number(vdd) : "0") +
                "\n";
    return text;
}

// Nodes of the cell's ports: the driven pin, the side inputs, the loaded
// output, and an open node for every other output.
std::string cell_ports(const std::vector<std::string>& ports, const std::string& pin, const bench::State& sides,
                       const std::string& output)
{
    std::string text;
    for (const std::string& port : ports) {
        std::string lowered = lower_case(port);
        std::string node;
        if (lowered == "vdd" || lowered == "vss")
            node = lowered;
        else if (port == pin)
            node = "pin";
        else if (sides.count(port))
            node = "side_" + lowered;
        else if (port == output)
            node = "out";
        else
            node = "open_" + lowered;
        text += (text.empty() ? "" : " ") + node;
    }
    return text;
}

double ramp_ns(double slew_ns, const bench::Header& header)
{
    return slew_ns * header.derate / (header.slew_upper - header.slew_lower);
}

// The PWL text of one straight ramp from the start
std::string straight_pwl(double from, double to, const std::map<std::string, std::string>& fields)
{
    return "0 " + spice_number(from) + " " + fields.at("start") + " " + spice_number(from) + " " +
           fields.at("ramp_end") + " " + spice_number(to);
}

std::map<std::string, std::string> common_fields(const Setup& setup, const std::string& cell, const std::string& pin,
                                                 const Edge& edge, const std::string& state, double slew_ns)
{
    double ramp = ramp_ns(slew_ns, setup.header) * 1e-9;
    double start = start_ns * 1e-9;
    return {{"cell", cell},
            {"pin", pin},
            {"edge", edge.name},
            {"state", state},
            {"corner", setup.corner},
            {"models", setup.models},
            {"temperature", spice_number(setup.header.temperature)},
            {"itl1", std::to_string(setup.sweeps.itl1)},
            {"itl4", std::to_string(setup.sweeps.itl4)},
            {"vdd", spice_number(setup.header.vdd)},
            {"start", spice_number(start)},
            {"ramp_end", spice_number(start + ramp)},
            {"tstep", spice_number(ramp / steps_per_ramp)}};
}

bench::Job charge_job(const Setup& setup, const PinWork& work, const StatePoint& point, const Edge& edge)
{
    const std::string& cell = work.check.cell;
    const std::string& pin = work.check.pin;
    auto fields = common_fields(setup, cell, pin, edge, state_text(point.state), point.slew_ns);
    double ramp = ramp_ns(point.slew_ns, setup.header) * 1e-9;
    double vdd = setup.header.vdd;
    fields["side_sources"] = side_sources(point.state, vdd);
    fields["ramp_pwl"] = straight_pwl(edge.rising ? 0 : vdd, edge.rising ? vdd : 0, fields);
    fields["threshold"] = spice_number(start_ns * 1e-9 + ramp * threshold_fraction(setup, edge));
    fields["ports"] = cell_ports(work.ports, pin, point.state, point.plan.output);
    fields["load_line"] = work.released ? "" : "cload out 0 " + spice_number(point.load_pf * 1e-12);
    fields["tstop"] = spice_number(start_ns * 1e-9 + ramp * 1.1);

    bench::Job job;
    job.name = cell + " " + pin + " " + edge.name + " charge [" + state_text(point.state) + "] (" + setup.corner + ")";
    job.deck = render_template("charge_deck.sp", setup.charge_deck, fields);
    job.control = render_template("charge_control.sp", setup.charge_control, fields);
    job.netlist = work.netlist;
    job.points = 1;
    job.values = 2;
    return job;
}

// Fields of a driver deck. The pin rises when the driver's input falls.
std::map<std::string, std::string> drive_fields(const Setup& setup, const PinWork& work, const Edge& edge,
                                                const std::string& state, double slew_ns)
{
    const bench::Header& h = setup.header;
    auto fields = common_fields(setup, work.check.cell, work.check.pin, edge, state, slew_ns);
    fields["input_level"] = spice_number((edge.rising ? h.input_fall : h.input_rise) * h.vdd);
    fields["input_edge"] = edge.rising ? "fall" : "rise";
    fields["pin_level"] = spice_number((edge.rising ? h.output_rise : h.output_fall) * h.vdd);
    fields["pin_edge"] = edge.rising ? "rise" : "fall";
    fields["driver"] = setup.driver_text;
    fields["driver_ports"] = setup.driver_ports;
    fields["driver_cell"] = driver_name;
    return fields;
}

// The driver sees the real pin when point is given, else a capacitor of
// capacitance_ff on its output.
bench::Job drive_job(const Setup& setup, const PinWork& work, const Edge& edge, double slew_ns,
                     const StatePoint* point, double capacitance_ff)
{
    const std::string& cell = work.check.cell;
    const std::string& pin = work.check.pin;
    const bench::Header& h = setup.header;
    std::string state = point ? state_text(point->state) : "none";
    auto fields = drive_fields(setup, work, edge, state, slew_ns);
    double ramp = ramp_ns(slew_ns, h) * 1e-9;
    fields["driver_pwl"] = straight_pwl(edge.rising ? h.vdd : 0, edge.rising ? 0 : h.vdd, fields);
    fields["tstop"] = spice_number(start_ns * 1e-9 + 2 * ramp + drive_settle_ns * 1e-9);

    bench::Job job;
    if (point) {
        fields["load_name"] = "real pin";
        fields["side_sources"] = side_sources(point->state, h.vdd);
        fields["load"] = "xcell " + cell_ports(work.ports, pin, point->state, point->plan.output) + " " + cell +
                         (work.released ? "" : "\ncload out 0 " + spice_number(point->load_pf * 1e-12));
        job.netlist = work.netlist;
    } else {
        fields["load_name"] = "capacitor " + spice_number(capacitance_ff) + " fF";
        fields["side_sources"] = "";
        fields["load"] = "cpin pin 0 " + spice_number(capacitance_ff * 1e-15);
        job.netlist = "";
    }
    job.name = cell + " " + pin + " " + edge.name + " driver, " + fields["load_name"] + " [" + state + "] (" +
               setup.corner + ")";
    job.deck = render_template("drive_deck.sp", setup.drive_deck, fields);
    job.control = render_template("drive_control.sp", setup.drive_control, fields);
    job.points = 1;
    job.values = 1;
    return job;
}

// A slot is the bench's: the settle window, the extent of a fast edge and the
// load's settling through settle_ohms.
FlopTiming flop_timing(const Setup& setup, const FlopWork& flop)
{
    const bench::Header& h = setup.header;
    FlopTiming timing;
    timing.start = start_ns * 1e-9;
    timing.fast_slew = flop.fast_ns * 1e-9;
    timing.ramp = ramp_ns(flop.slew_ns, h) * 1e-9;
    timing.derate = h.derate;
    timing.vdd = h.vdd;
    timing.slot = setup.sweeps.settle_ns * 1e-9 + setup.edges.extent() * timing.fast_slew * h.derate +
                  flop.load_pf * 1e-12 * setup.sweeps.settle_ohms;
    return timing;
}

// PWL sources of the inputs other than the pin, through their events
std::string flop_sources(const Setup& setup, const PinWork& work, const bench::Sequence& sequence, const Edge& edge,
                         const FlopTiming& timing)
{
    std::string text;
    for (const std::string& input : work.flop->inputs) {
        if (input == work.check.pin)
            continue;
        std::string name = lower_case(input);
        text += "vside_" + name + " side_" + name + " 0 pwl(" +
                pwl_text(flop_pwl(sequence, input, work.check.pin, edge.rising, setup.edges, timing, false)) + ")\n";
    }
    return text;
}

std::string flop_ports(const PinWork& work)
{
    bench::State sides;
    for (const std::string& input : work.flop->inputs)
        if (input != work.check.pin)
            sides[input] = false;
    return cell_ports(work.ports, work.check.pin, sides, work.flop->q_pin);
}

bench::Job flop_charge_job(const Setup& setup, const PinWork& work, const FlopPoint& point, int e)
{
    const FlopWork& flop = *work.flop;
    const Edge& edge = edges[e];
    const bench::Sequence& sequence = point.sequences[e];
    FlopTiming timing = flop_timing(setup, flop);
    double at = flop_edge(timing, sequence);

    auto fields = common_fields(setup, work.check.cell, work.check.pin, edge, point.name, flop.slew_ns);
    fields["start"] = spice_number(at);
    fields["ramp_end"] = spice_number(at + timing.ramp);
    fields["side_sources"] = flop_sources(setup, work, sequence, edge, timing);
    fields["ramp_pwl"] =
        pwl_text(flop_pwl(sequence, work.check.pin, work.check.pin, edge.rising, setup.edges, timing, false));
    fields["threshold"] = spice_number(at + timing.ramp * threshold_fraction(setup, edge));
    fields["ports"] = flop_ports(work);
    fields["output_node"] = "out";
    fields["load_line"] = "cload out 0 " + spice_number(flop.load_pf * 1e-12);
    fields["tstop"] = spice_number(at + timing.ramp * 1.1);

    bench::Job job;
    job.name = work.check.cell + " " + work.check.pin + " " + edge.name + " charge [" + point.name + "] (" +
               setup.corner + ")";
    job.deck = render_template("charge_deck.sp", setup.charge_deck, fields);
    job.control = render_template("flop_charge_control.sp", setup.flop_charge_control, fields);
    job.netlist = work.netlist;
    job.points = 1;
    job.values = 3;
    return job;
}

// The kit driver's input carries the pin's events inverted, then its ramp.
bench::Job flop_drive_job(const Setup& setup, const PinWork& work, const FlopPoint& point, int e)
{
    const FlopWork& flop = *work.flop;
    const Edge& edge = edges[e];
    const bench::Sequence& sequence = point.sequences[e];
    FlopTiming timing = flop_timing(setup, flop);
    double at = flop_edge(timing, sequence);

    auto fields = drive_fields(setup, work, edge, point.name, flop.slew_ns);
    fields["start"] = spice_number(at);
    fields["ramp_end"] = spice_number(at + timing.ramp);
    fields["driver_pwl"] =
        pwl_text(flop_pwl(sequence, work.check.pin, work.check.pin, edge.rising, setup.edges, timing, true));
    fields["tstop"] = spice_number(at + 2 * timing.ramp + drive_settle_ns * 1e-9);
    fields["load_name"] = "real pin";
    fields["side_sources"] = flop_sources(setup, work, sequence, edge, timing);
    fields["load"] = "xcell " + flop_ports(work) + " " + work.check.cell + "\ncload out 0 " +
                     spice_number(flop.load_pf * 1e-12);

    bench::Job job;
    job.name = work.check.cell + " " + work.check.pin + " " + edge.name + " driver, real pin [" + point.name + "] (" +
               setup.corner + ")";
    job.deck = render_template("drive_deck.sp", setup.drive_deck, fields);
    job.control = render_template("flop_drive_control.sp", setup.flop_drive_control, fields);
    job.netlist = work.netlist;
    job.points = 1;
    job.values = 2;
    return job;
}

double delay_ps(const bench::Runner& runner, const bench::Job& job)
{
    double delay = runner.results(job).at(0).values.at(0) * 1e12;
    if (!(delay > 0))
        throw Error(job.run_dir + "/deck.sp: driver delay " + spice_number(delay) + " ps is not positive");
    return delay;
}

void run_round(bench::Runner& runner, std::vector<bench::Job*> jobs, const std::string& corner, const std::string& what)
{
    if (jobs.empty())
        return;
    std::vector<bench::Job> batch;
    for (bench::Job* job : jobs) {
        runner.prepare(*job);
        batch.push_back(*job);
    }
    std::cout << "capacitance: " << corner << " " << what << ", " << batch.size() << " jobs" << std::endl;
    runner.run(batch);
}

// The kit inverter is renamed, because an aged netlist defines a cell of the
// kit's name with aged devices.
std::string renamed_driver(const bench::Subckt& subckt)
{
    std::regex name_line("^(\\s*\\.subckt\\s+)" + subckt.name + "\\b", std::regex::icase);
    std::regex ends_line("^(\\s*\\.ends\\s+)" + subckt.name + "\\b", std::regex::icase);
    std::string text = std::regex_replace(subckt.text, name_line, std::string("$1") + driver_name,
                                          std::regex_constants::format_first_only);
    text = std::regex_replace(text, ends_line, std::string("$1") + driver_name);
    if (text.find(driver_name) == std::string::npos)
        throw Error(subckt.file + ": cannot rename the .subckt line of " + subckt.name);
    return text;
}

std::string driver_ports(const bench::Subckt& subckt, const liberty::Group& kit_cell)
{
    std::string text;
    for (const std::string& port : subckt.ports) {
        std::string lowered = lower_case(port);
        const liberty::Group* pin = kit_cell.group("pin", port);
        std::string node;
        if (lowered == "vdd" || lowered == "vss")
            node = lowered;
        else if (pin && pin->value("direction") == "input")
            node = "drive_in";
        else if (pin && pin->value("direction") == "output")
            node = "pin";
        else
            throw Error(subckt.file + ": port " + port + " of the driver " + subckt.name + " is not a kit pin");
        text += (text.empty() ? "" : " ") + node;
    }
    return text;
}

void read_pin_values(PinWork& work, const liberty::Group& kit_cell, const liberty::Group* written_cell,
                     const std::string& written_problem)
{
    const std::string& pin = work.check.pin;
    for (int e = 0; e < 2; ++e) {
        EdgeCheck& check = edge_check(work.check, e);
        std::string attribute = std::string(edges[e].name) + "_capacitance";
        try {
            check.kit = pin_capacitance(kit_cell, pin, attribute);
        } catch (const Error& failure) {
            check.problems.push_back(std::string("kit: ") + failure.what());
        }
        if (!written_cell) {
            check.problems.push_back(written_problem);
            continue;
        }
        try {
            check.written = pin_capacitance(*written_cell, pin, attribute);
        } catch (const Error& failure) {
            check.problems.push_back(failure.what());
        }
    }
}

void plan_points(PinWork& work, const std::vector<bench::ArcPlan>& plans, const Setup& setup)
{
    const std::string& pin = work.check.pin;
    for (const bench::ArcPlan& plan : plans) {
        if (plan.related != pin)
            continue;
        size_t slew_index = static_cast<size_t>(setup.sweeps.capacitance_slew_index);
        size_t load_index = static_cast<size_t>(setup.sweeps.capacitance_load_index);
        if (slew_index >= plan.index_1.size() || load_index >= plan.index_2.size())
            throw Error(work.check.cell + ": the capacitance point of bench/sweeps.toml lies outside the " +
                        std::to_string(plan.index_1.size()) + " by " + std::to_string(plan.index_2.size()) +
                        " template");
        // The enable and disable arcs of a three-state output share their states
        for (const bench::State& state : plan.states) {
            bool seen = false;
            for (const StatePoint& point : work.points)
                seen = seen || (point.state == state && point.plan.output == plan.output &&
                                point.slew_ns == plan.index_1[slew_index] && point.load_pf == plan.index_2[load_index]);
            if (!seen)
                work.points.push_back({plan, state, plan.index_1[slew_index], plan.index_2[load_index]});
        }
    }
    if (work.points.empty())
        for (int e = 0; e < 2; ++e)
            edge_check(work.check, e).problems.push_back("no timing group has " + pin + " as its related pin");
}

// A released three-state output at every input level that keeps it
// released, at the capacitance point of the first arc that ends on it, with
// no load of its own
void plan_released_points(PinWork& work, const std::vector<bench::ArcPlan>& plans, const liberty::Group& kit_cell,
                          const liberty::Group& pin, const Setup& setup)
{
    const bench::ArcPlan* first = nullptr;
    for (const bench::ArcPlan& plan : plans)
        if (plan.output == pin.name() && !first)
            first = &plan;
    if (!first) {
        for (int e = 0; e < 2; ++e)
            edge_check(work.check, e).problems.push_back("no timing group ends on " + pin.name());
        return;
    }
    size_t slew_index = static_cast<size_t>(setup.sweeps.capacitance_slew_index);
    if (slew_index >= first->index_1.size())
        throw Error(work.check.cell + ": the capacitance point of bench/sweeps.toml lies outside the template");

    std::vector<std::string> inputs;
    for (const liberty::Group* input : kit_cell.groups("pin"))
        if (input->value("direction") == "input")
            inputs.push_back(input->name());
    liberty::Expression released = liberty::parse_function(pin.value("three_state"));
    bench::ArcPlan unloaded = *first;
    unloaded.output = "";
    for (const bench::State& state : bench::stress_vectors(inputs))
        if (liberty::evaluate(released, state))
            work.points.push_back({unloaded, state, first->index_1[slew_index], 0});
    if (work.points.empty())
        for (int e = 0; e < 2; ++e)
            edge_check(work.check, e).problems.push_back("no input levels release " + pin.name());
}

// Every state of the bench: each level of the other inputs, both stored states
void plan_flop_points(PinWork& work, const bench::FlipFlop& flop, const liberty::Group& kit_cell, const Setup& setup)
{
    const std::string& pin = work.check.pin;
    const bench::ArcPlan first = bench::plan_flip_flop_arcs(kit_cell).at(0);
    size_t slew_index = static_cast<size_t>(setup.sweeps.capacitance_slew_index);
    size_t load_index = static_cast<size_t>(setup.sweeps.capacitance_load_index);
    if (slew_index >= first.index_1.size() || load_index >= first.index_2.size())
        throw Error(work.check.cell + ": the capacitance point of bench/sweeps.toml lies outside the " +
                    std::to_string(first.index_1.size()) + " by " + std::to_string(first.index_2.size()) +
                    " template");

    FlopWork& flop_work = work.flop.emplace();
    flop_work.q_pin = flop.q_pin;
    flop_work.inputs = flop.inputs;
    flop_work.slew_ns = first.index_1[slew_index];
    flop_work.load_pf = first.index_2[load_index];
    flop_work.fast_ns = first.index_1.at(0);
    for (const bench::State& side : bench::charge_states(flop, pin)) {
        for (bool stored : {false, true}) {
            FlopPoint point;
            point.name = flop_state_name(side, flop.q_pin, stored);
            std::array<bool, 2> states = bench::charge_stored_states(flop, pin, side, stored);
            for (int e = 0; e < 2; ++e) {
                bench::State target = side;
                target[pin] = !edges[e].rising;
                std::string where = work.check.cell + " " + pin + " " + edges[e].name + " [" + point.name + "]";
                point.sequences[e] = bench::reach_state(flop, states[edges[e].rising ? 0 : 1], target, where);
                point.stored_levels[e] = output_before_edge(flop, stored, point.sequences[e]);
            }
            flop_work.points.push_back(point);
        }
    }
}

// Bisection and the written capacitor, once the edge has its second deck's
// value, real-pin delay and slew
void start_bisection(const Setup& setup, PinWork& work, int e)
{
    EdgeWork& edge = work.edges[e];
    EdgeCheck& check = edge_check(work.check, e);
    check.bracket = bracket_factor * check.second_deck;
    edge.bisection.emplace(check.pin_delay, check.bracket);
    if (check.written > 0)
        edge.written_job = drive_job(setup, work, edges[e], edge.slew_ns, nullptr, check.written);
}

}

int run_capacitance_check(const bench::FlowOptions& options)
{
    std::string root = project_root();
    std::vector<std::string> cells = bench::load_cell_list(options.cells_file);
    bench::Kit kit = bench::kit_from_environment();
    bench::require_cells_in_cdl(kit, cells);
    bench::KitCorner kit_corner = bench::kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner.liberty);

    Setup setup;
    setup.corner = bench::corner_name(options);
    setup.models = kit_corner.model_section;
    setup.header = bench::read_header(kit_library);
    setup.sweeps = bench::load_sweeps(root + "/bench/sweeps.toml");
    setup.edges = bench::load_driver_edges(root + "/bench/edge_shape.toml");
    bench::require_header_thresholds(setup.edges, setup.header, root + "/bench/edge_shape.toml");
    std::string templates = root + "/bench/templates/";
    setup.charge_deck = read_text(templates + "charge_deck.sp");
    setup.charge_control = read_text(templates + "charge_control.sp");
    setup.drive_deck = read_text(templates + "drive_deck.sp");
    setup.drive_control = read_text(templates + "drive_control.sp");
    setup.flop_charge_control = read_text(templates + "flop_charge_control.sp");
    setup.flop_drive_control = read_text(templates + "flop_drive_control.sp");

    // Take the driver from the kit's own netlist, never the corner's
    const liberty::Group* driver_cell = kit_library.group("cell", driver_kit_cell);
    if (!driver_cell)
        throw Error(kit_corner.liberty + ": kit Liberty has no cell " + driver_kit_cell + " for the driver");
    bench::Subckt driver = bench::read_subckt(kit.spice, driver_kit_cell);
    setup.driver_text = renamed_driver(driver);
    setup.driver_ports = driver_ports(driver, *driver_cell);

    // Collect pins, written and kit values and capacitance points
    std::vector<PinWork> pins;
    for (const std::string& cell : cells) {
        const liberty::Group* kit_cell = kit_library.group("cell", cell);
        if (!kit_cell)
            throw Error(kit_corner.liberty + ": kit Liberty has no cell " + cell);
        std::string netlist_path = options.build_dir + "/lib/" + setup.corner + "/netlist/" + cell + ".sp";
        std::string netlist = read_text(netlist_path);
        bench::Subckt subckt = bench::parse_subckt(netlist, netlist_path, cell);

        std::string cell_path = options.build_dir + "/lib/" + setup.corner + "/cells/" + cell + ".lib";
        std::optional<liberty::Group> written_cell;
        std::string written_problem;
        try {
            written_cell = read_cell_file(cell_path, cell);
        } catch (const Error& failure) {
            written_problem = failure.what();
        }

        std::optional<bench::FlipFlop> flop;
        std::vector<bench::ArcPlan> plans;
        if (bench::is_sequential(*kit_cell))
            flop = bench::read_flip_flop(*kit_cell);
        else
            plans = bench::plan_arcs(*kit_cell);
        for (const liberty::Group* pin : kit_cell->groups("pin")) {
            bool released = pin->value("direction") == "output" && pin->attribute("three_state");
            if (pin->value("direction") != "input" && !released)
                continue;
            PinWork work;
            work.check.cell = cell;
            work.check.pin = pin->name();
            work.netlist = netlist;
            work.ports = subckt.ports;
            work.released = released;
            read_pin_values(work, *kit_cell, written_cell ? &*written_cell : nullptr, written_problem);
            if (released)
                plan_released_points(work, plans, *kit_cell, *pin, setup);
            else if (flop)
                plan_flop_points(work, *flop, *kit_cell, setup);
            else
                plan_points(work, plans, setup);
            pins.push_back(work);
        }
    }
    if (pins.empty())
        throw Error(options.cells_file + ": no input pin to check");

    // Measure charge and real-pin delay at every arc and side state, and the
    // charge of every flip-flop state
    bench::Runner runner(kit, options.build_dir, setup.sweeps.timeout_s);
    std::vector<bench::Job*> jobs;
    for (PinWork& work : pins) {
        for (int e = 0; e < 2; ++e) {
            EdgeWork& edge = work.edges[e];
            for (const StatePoint& point : work.points) {
                edge.charge_jobs.push_back(charge_job(setup, work, point, edges[e]));
                edge.pin_jobs.push_back(drive_job(setup, work, edges[e], point.slew_ns, &point, 0));
            }
            if (work.flop)
                for (const FlopPoint& point : work.flop->points)
                    edge.charge_jobs.push_back(flop_charge_job(setup, work, point, e));
            for (bench::Job& job : edge.charge_jobs)
                jobs.push_back(&job);
            for (bench::Job& job : edge.pin_jobs)
                jobs.push_back(&job);
        }
    }
    run_round(runner, jobs, setup.corner, "charge and real pin");

    // Take the largest of each pin and edge and start the bisections
    for (PinWork& work : pins) {
        if (work.flop)
            continue;
        for (int e = 0; e < 2; ++e) {
            EdgeWork& edge = work.edges[e];
            EdgeCheck& check = edge_check(work.check, e);
            if (work.points.empty())
                continue;
            std::vector<double> charges, delays;
            for (const bench::Job& job : edge.charge_jobs) {
                std::vector<double> values = runner.results(job).at(0).values;
                charges.push_back(charge_capacitance(values.at(0), values.at(1), threshold_swing(setup, edges[e]),
                                                     edges[e].rising, job.run_dir + "/deck.sp"));
            }
            for (const bench::Job& job : edge.pin_jobs)
                delays.push_back(delay_ps(runner, job));
            check.second_deck = largest(charges);
            check.pin_delay = largest(delays);
            edge.slew_ns = work.points.at(largest_position(delays)).slew_ns;
            start_bisection(setup, work, e);
        }
    }

    // Pick each flip-flop edge's state of the largest charge and drive the
    // real pin there
    jobs.clear();
    for (PinWork& work : pins) {
        if (!work.flop)
            continue;
        for (int e = 0; e < 2; ++e) {
            EdgeWork& edge = work.edges[e];
            EdgeCheck& check = edge_check(work.check, e);
            std::vector<std::string> names;
            std::vector<double> charges;
            for (size_t k = 0; k < edge.charge_jobs.size(); ++k) {
                const bench::Job& job = edge.charge_jobs[k];
                const FlopPoint& point = work.flop->points.at(k);
                std::vector<double> values = runner.results(job).at(0).values;
                std::string where = job.run_dir + "/deck.sp";
                require_output_level(values.at(2), point.stored_levels[e], setup.header.vdd,
                                     setup.sweeps.settled_fraction, where);
                names.push_back(point.name);
                charges.push_back(charge_capacitance(values.at(0), values.at(1), threshold_swing(setup, edges[e]),
                                                     edges[e].rising, where));
            }
            StatePick pick = largest_state(names, charges);
            edge.picked = pick.position;
            check.state = pick.state;
            check.second_deck = pick.value;
            edge.pin_jobs.push_back(flop_drive_job(setup, work, work.flop->points.at(pick.position), e));
            jobs.push_back(&edge.pin_jobs.back());
        }
    }
    run_round(runner, jobs, setup.corner, "real flip-flop pin at the largest charge's state");
    for (PinWork& work : pins) {
        if (!work.flop)
            continue;
        for (int e = 0; e < 2; ++e) {
            EdgeWork& edge = work.edges[e];
            EdgeCheck& check = edge_check(work.check, e);
            const bench::Job& job = edge.pin_jobs.at(0);
            require_output_level(runner.results(job).at(0).values.at(1),
                                 work.flop->points.at(edge.picked).stored_levels[e], setup.header.vdd,
                                 setup.sweeps.settled_fraction, job.run_dir + "/deck.sp");
            check.pin_delay = delay_ps(runner, job);
            edge.slew_ns = work.flop->slew_ns;
            start_bisection(setup, work, e);
        }
    }

    // Run the written capacitor with the first step, then one step a round
    for (int step = 0; step < bisection_steps; ++step) {
        jobs.clear();
        for (PinWork& work : pins) {
            for (int e = 0; e < 2; ++e) {
                EdgeWork& edge = work.edges[e];
                if (step == 0 && edge.written_job)
                    jobs.push_back(&*edge.written_job);
                if (!edge.bisection)
                    continue;
                edge.step_job = drive_job(setup, work, edges[e], edge.slew_ns, nullptr, edge.bisection->next());
                jobs.push_back(&*edge.step_job);
            }
        }
        run_round(runner, jobs, setup.corner, "bisection step " + std::to_string(step + 1) + " of " +
                                                  std::to_string(bisection_steps));
        for (PinWork& work : pins)
            for (EdgeWork& edge : work.edges)
                if (edge.bisection)
                    edge.bisection->record(delay_ps(runner, *edge.step_job));
    }

    // Print the lines and write the report
    std::vector<PinCheck> checks;
    int failed = 0;
    for (PinWork& work : pins) {
        for (int e = 0; e < 2; ++e) {
            EdgeWork& edge = work.edges[e];
            EdgeCheck& check = edge_check(work.check, e);
            if (edge.bisection)
                check.equivalent = edge.bisection->result();
            if (edge.written_job)
                check.written_delay = delay_ps(runner, *edge.written_job);
        }
        std::cout << check_line(work.check, setup.corner) << std::endl;
        failed += pin_passes(work.check) ? 0 : 1;
        checks.push_back(work.check);
    }

    std::string point = "the capacitance point of bench/sweeps.toml (template slew index " +
                        std::to_string(setup.sweeps.capacitance_slew_index) + ", load index " +
                        std::to_string(setup.sweeps.capacitance_load_index) + ")";
    std::string directory = options.build_dir + "/report/" + setup.corner;
    write_atomic(directory + "/capacitance.md", check_markdown(checks, setup.corner, point));
    write_atomic(directory + "/capacitance.csv", check_csv(checks));
    std::printf("capacitance: %zu pins of %s checked, %d failed; report in %s/capacitance.md\n", checks.size(),
                setup.corner.c_str(), failed, directory.c_str());
    if (failed > 0)
        throw Error(std::to_string(failed) + " of " + std::to_string(checks.size()) + " pins of " + setup.corner +
                    " miss the capacitance check");
    return 0;
}

}
