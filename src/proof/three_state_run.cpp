// runs of the own three-state disable check
#include "proof/three_state_run.hpp"

#include "bench/characterise.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"
#include "proof/constraint_check.hpp"
#include "proof/constraint_run.hpp"
#include "proof/three_state_check.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <tuple>

namespace rageta::proof {

namespace {

// Deck timing: the enable edge starts here (ns), and the pulled output is
// given this long plus settle_constants time constants of the pull resistor
// and the load after the edge
const double start_ns = 0.1;
const double settle_ns = 0.3;
const double settle_constants = 4.0;
const double tstep_ps = 1.0;
const double steps_per_run = 4000;

const char* const table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string state_text(const bench::State& state)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "none" : text;
}

Table2 read_table(const liberty::Group& table, const std::string& where)
{
    Table2 result;
    result.index_1 = table.numbers("index_1");
    if (!table.attribute("index_2"))
        throw Error(where + ": a table on a three-state output needs index_2");
    result.index_2 = table.numbers("index_2");
    result.values = table_rows(table);
    validate(result, where);
    return result;
}

struct Setup {
    std::string corner;
    std::string models;
    bench::Header header;
    bench::Sweeps sweeps;
    std::string deck, control;
    std::string driven_deck, driven_control;
};

// One run: a side state and related edge at one (slew, load) point of a
// timing group that ends on a three-state output. disable runs have the pull
// resistor; the others start the output at the other rail when enable is set.
struct RunWork {
    std::string cell;
    std::string related, output;
    std::string timing_type;
    bench::State state;
    bench::ThreeStateRun run;
    double slew_ns = 0, load_pf = 0, pin_pf = 0;
    bench::Job job;
    double delay_ns = 0, transition_ns = 0;
    std::string problem;
};

bench::Job run_job(const Setup& setup, const RunWork& work, const std::string& netlist,
                   const std::vector<std::string>& ports, const liberty::Group& cell,
                   const DriverWaveform& waveform)
{
    const bench::Header& h = setup.header;
    bool disable = work.timing_type == "three_state_disable";
    std::string where = work.cell + " " + work.related + "->" + work.output + " " + work.timing_type + " [" +
                        state_text(work.state) + "]";

    // Nodes: the related pin, the loaded output, the side inputs, every other output open
    std::string related_node = disable ? "enable" : "related";
    std::string port_nodes, sides;
    for (const std::string& port : ports) {
        std::string lowered = lower_case(port);
        std::string node;
        if (lowered == "vdd" || lowered == "vss")
            node = lowered;
        else if (port == work.related)
            node = related_node;
        else if (port == work.output)
            node = "out";
        else if (work.state.count(port)) {
            node = "side_" + lowered;
            sides += "vside_" + lowered + " " + node + " 0 " + (work.state.at(port) ? spice_number(h.vdd) : "0") +
                     "\n";
        } else if (cell.group("pin", port) && cell.group("pin", port)->value("direction") == "output")
            node = "open_" + lowered;
        else
            throw Error(where + ": port " + port + " is neither a side input nor an output");
        port_nodes += (port_nodes.empty() ? "" : " ") + node;
    }

    // Related edge from the written waveform
    std::vector<double> times = waveform_times(waveform, work.slew_ns, where);
    bool rises = work.run.input_rises;
    std::string pwl = "0 " + spice_number(rises ? 0 : h.vdd);
    for (size_t k = 0; k < times.size(); ++k) {
        double share = waveform.shares[k];
        pwl += " " + spice_number((start_ns + times[k]) * 1e-9) + " " + spice_number((rises ? share : 1 - share) * h.vdd);
    }

    // The written index is the whole net, of which the output pin's own capacitance is part
    double load = (work.load_pf - work.pin_pf) * 1e-12;
    if (!(load > 0))
        throw Error(where + ": the load " + spice_number(work.load_pf * 1e3) + " fF is not above the pin's own " +
                    spice_number(work.pin_pf * 1e3) + " fF");
    double settle_ohms = disable ? settle_constants * setup.sweeps.pull_ohms : 0;
    double tstop = (start_ns + times.back() + settle_ns) * 1e-9 + settle_ohms * work.load_pf * 1e-12 +
                   (disable ? 0 : setup.sweeps.settle_ohms * work.load_pf * 1e-12);
    double tmax = std::max(tstep_ps * 1e-12, tstop / steps_per_run);

    bool output_rises = work.run.output_rises;
    double vdd = h.vdd;
    std::map<std::string, std::string> fields = {
        {"cell", work.cell},
        {"arc", work.related + "->" + work.output + " " + work.timing_type},
        {"state", state_text(work.state)},
        {"slew", spice_number(work.slew_ns)},
        {"load", spice_number(work.load_pf)},
        {"corner", setup.corner},
        {"models", setup.models},
        {"temperature", spice_number(h.temperature)},
        {"itl1", std::to_string(setup.sweeps.itl1)},
        {"itl4", std::to_string(setup.sweeps.itl4)},
        {"vdd", spice_number(vdd)},
        {"side_sources", sides},
        {"ports", port_nodes},
        {"load_farads", spice_number(load)},
        {"tstep", spice_number(tstep_ps * 1e-12)},
        {"tstop", spice_number(tstop)},
        {"tmax", spice_number(tmax)},
        {"before", spice_number(start_ns / 2 * 1e-9)},
        {"last", spice_number(tstop - tmax)},
        {"input_level", spice_number((rises ? h.input_rise : h.input_fall) * vdd)},
        {"input_edge", rises ? "rise" : "fall"},
        {"output_edge", output_rises ? "rise" : "fall"},
        {"slew_from", spice_number((output_rises ? h.slew_lower : h.slew_upper) * vdd)},
        {"slew_to", spice_number((output_rises ? h.slew_upper : h.slew_lower) * vdd)},
    };

    bench::Job job;
    job.name = where + " at " + spice_number(work.slew_ns * 1e3) + " ps, " + spice_number(work.load_pf * 1e3) +
               " fF (" + setup.corner + ")";
    if (disable) {
        fields["enable_pwl"] = pwl;
        fields["pull_ohms"] = spice_number(setup.sweeps.pull_ohms);
        fields["pull_level"] = spice_number(work.run.driven_level ? 0 : vdd);
        fields["direction"] = output_rises ? "+" : "-";
        fields["change"] = spice_number(setup.sweeps.disable_change * vdd);
        job.deck = render_template("check_three_state_deck.sp", setup.deck, fields);
        job.control = render_template("check_three_state_control.sp", setup.control, fields);
    } else {
        fields["related_pwl"] = pwl;
        fields["output_level"] = spice_number((output_rises ? h.output_rise : h.output_fall) * vdd);
        fields["initial"] = work.timing_type == "three_state_enable"
                                ? "\n* the output starts at the other rail\n.ic v(out)=" +
                                      spice_number(output_rises ? 0 : vdd) + "\n"
                                : "";
        job.deck = render_template("check_driven_deck.sp", setup.driven_deck, fields);
        job.control = render_template("check_driven_control.sp", setup.driven_control, fields);
    }
    job.netlist = netlist;
    job.points = 1;
    job.values = 4;
    return job;
}

void read_run(RunWork& work, const bench::Runner& runner, const bench::Header& h, double settled_fraction)
{
    try {
        std::vector<double> values = runner.results(work.job).at(0).values;
        std::string where = work.job.run_dir + "/deck.sp";
        double start = values.at(2), level = values.at(3);
        if (work.timing_type == "three_state_disable") {
            double near = (work.run.output_rises ? h.slew_lower : h.slew_upper) * h.vdd;
            if (work.run.output_rises ? !(start < near) : !(start > near))
                throw Error(where + ": the driver holds the output at " + spice_number(start) +
                            " V, not beyond the slew threshold at " + spice_number(near) + " V");
        } else {
            double from = work.run.output_rises ? 0 : h.vdd, to = work.run.output_rises ? h.vdd : 0;
            double tolerance = settled_fraction * h.vdd;
            if (std::fabs(start - from) > tolerance || std::fabs(level - to) > tolerance)
                throw Error(where + ": the output runs from " + spice_number(start) + " to " + spice_number(level) +
                            " V, not rail to rail");
        }
        work.delay_ns = values.at(0) * 1e9;
        work.transition_ns = values.at(1) * 1e9 / h.derate;
        if (!std::isfinite(work.delay_ns) || !(work.transition_ns > 0))
            throw Error(where + ": non-finite delay or non-positive transition");
    } catch (const Error& failure) {
        work.problem = failure.what();
    }
}

}

int run_three_state_check(const bench::FlowOptions& options)
{
    std::string root = project_root();
    bench::Kit kit = bench::kit_from_environment();
    bench::KitCorner kit_corner = bench::kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner.liberty);
    liberty::Group written = liberty::read_file(options.written_library);

    Setup setup;
    setup.corner = bench::corner_name(options);
    setup.models = kit_corner.model_section;
    setup.header = bench::read_header(written);
    setup.sweeps = bench::load_sweeps(root + "/bench/sweeps.toml");
    setup.deck = read_text(root + "/bench/templates/check_three_state_deck.sp");
    setup.control = read_text(root + "/bench/templates/check_three_state_control.sp");
    setup.driven_deck = read_text(root + "/bench/templates/check_driven_deck.sp");
    setup.driven_control = read_text(root + "/bench/templates/check_driven_control.sp");
    bench::Header kit_header = bench::read_header(kit_library);
    if (std::fabs(kit_header.vdd - setup.header.vdd) > 1e-9 ||
        std::fabs(kit_header.temperature - setup.header.temperature) > 1e-9)
        throw Error(options.written_library + ": voltage or temperature differs from the kit corner " + options.corner);

    // Plan the runs and the entries they serve
    struct TableEntry {
        DisableEntry entry;
        std::vector<size_t> runs;
        bool transition = false;
    };
    std::vector<RunWork> runs;
    std::vector<TableEntry> entries;
    for (const liberty::Group* cell : written.groups("cell")) {
        std::vector<std::string> inputs;
        for (const liberty::Group* pin : cell->groups("pin"))
            if (pin->value("direction") == "input")
                inputs.push_back(pin->name());
        std::string netlist, netlist_path = options.netlist_dir + "/" + cell->name() + ".sp";
        std::vector<std::string> ports;

        for (const liberty::Group* pin : cell->groups("pin")) {
            if (pin->value("direction") != "output" || !pin->attribute("three_state"))
                continue;
            std::string pin_where = options.written_library + ": " + cell->name() + " pin " + pin->name();
            double pin_rise = 0, pin_fall = 0;
            for (auto [name, value] : {std::pair<const char*, double*>{"rise_capacitance", &pin_rise},
                                       std::pair<const char*, double*>{"fall_capacitance", &pin_fall}}) {
                if (!pin->attribute(name))
                    throw Error(pin_where + ": a three-state output needs its " + std::string(name));
                *value = liberty::split_numbers(pin->value(name), pin->where()).at(0);
            }
            liberty::Expression function = liberty::parse_function(pin->value("function"));
            liberty::Expression released = liberty::parse_function(pin->value("three_state"));
            if (netlist.empty()) {
                netlist = read_text(netlist_path);
                ports = bench::parse_subckt(netlist, netlist_path, cell->name()).ports;
            }

            for (const liberty::Group* timing : pin->groups("timing")) {
                std::string type = timing->attribute("timing_type") ? timing->value("timing_type") : "combinational";
                std::string related = timing->value("related_pin");
                std::string where = pin_where + " " + type + " from " + related;
                if (type != "combinational" && !bench::is_three_state_arc(type))
                    throw Error(where + ": timing_type " + type + " on a three-state output is not checked here");
                const liberty::Group* related_pin = cell->group("pin", related);
                if (!related_pin)
                    throw Error(where + ": no pin " + related);
                liberty::Expression when;
                bool has_when = timing->attribute("when") != nullptr;
                if (has_when)
                    when = liberty::parse_function(timing->value("when"));

                // Side states and the related edges of each
                bench::ArcPlan plan;
                plan.output = pin->name();
                plan.related = related;
                plan.timing_type = type;
                std::vector<std::pair<bench::State, bench::ThreeStateRun>> edges;
                if (type == "combinational") {
                    for (const bench::State& state :
                         liberty::sensitising_states(function, related, inputs, has_when ? &when : nullptr)) {
                        bench::State levels = state;
                        bool driven = true;
                        for (bool level : {false, true}) {
                            levels[related] = level;
                            driven = driven && !liberty::evaluate(released, levels);
                        }
                        if (!driven)
                            continue;
                        levels[related] = false;
                        bool low = liberty::evaluate(function, levels);
                        for (bool input_rises : {true, false})
                            edges.push_back({state, bench::ThreeStateRun{input_rises, input_rises != low, false}});
                    }
                } else {
                    for (const bench::State& state :
                         liberty::sensitising_states(released, related, inputs, has_when ? &when : nullptr))
                        edges.push_back({state, bench::three_state_run(*cell, plan, state)});
                }
                if (edges.empty())
                    throw Error(where + ": no side state lets " + related + " switch " + pin->name());

                // A disable group's transitions are the enabled driver's edges
                std::vector<std::pair<bench::State, bench::ThreeStateRun>> enabled_edges;
                if (type == "three_state_disable") {
                    bench::ArcPlan enabling = plan;
                    enabling.timing_type = "three_state_enable";
                    for (const bench::State& state :
                         liberty::sensitising_states(released, related, inputs, has_when ? &when : nullptr))
                        enabled_edges.push_back({state, bench::three_state_run(*cell, enabling, state)});
                }

                std::map<std::tuple<bool, size_t, size_t>, size_t> run_of;
                for (int t = 0; t < 4; ++t) {
                    std::string name = table_names[t];
                    std::vector<const liberty::Group*> found = timing->groups(name);
                    if (found.size() != 1)
                        throw Error(where + ": " + std::to_string(found.size()) + " " + name + " tables, one expected");
                    Table2 table = read_table(*found[0], where + " " + name);
                    bool rising_table = t < 2;
                    std::vector<CheckPoint> points = disable_points(table, where + " " + name);
                    for (size_t p = 0; p < points.size(); ++p) {
                        TableEntry item;
                        item.transition = t % 2 == 1;
                        DisableEntry& entry = item.entry;
                        entry.cell = cell->name();
                        entry.related = related;
                        entry.output = pin->name();
                        entry.timing_type = type;
                        entry.table = name;
                        entry.point = points[p].name;
                        entry.slew_ns = points[p].slew_ns;
                        entry.load_pf = points[p].load_pf;
                        entry.written_ns = interpolate(table, points[p].slew_ns, points[p].load_pf);
                        bool enabled = item.transition && type == "three_state_disable";
                        const auto& table_edges = enabled ? enabled_edges : edges;
                        for (size_t e = 0; e < table_edges.size(); ++e) {
                            const auto& [state, run] = table_edges[e];
                            if (run.output_rises != rising_table)
                                continue;
                            auto key = std::make_tuple(enabled, e, p);
                            if (!run_of.count(key)) {
                                RunWork work;
                                work.cell = cell->name();
                                work.related = related;
                                work.output = pin->name();
                                work.timing_type = enabled ? "three_state_enable" : type;
                                work.state = state;
                                work.run = run;
                                work.slew_ns = entry.slew_ns;
                                work.load_pf = entry.load_pf;
                                work.pin_pf = run.output_rises ? pin_rise : pin_fall;
                                DriverWaveform waveform = pin_waveform(written, *related_pin, run.input_rises);
                                work.job = run_job(setup, work, netlist, ports, *cell, waveform);
                                run_of[key] = runs.size();
                                runs.push_back(work);
                            }
                            item.runs.push_back(run_of[key]);
                            entry.state += (entry.state.empty() ? "" : ", ") + state_text(state);
                        }
                        if (item.runs.empty())
                            throw Error(where + " " + name + ": no side state gives this table's edge");
                        entries.push_back(item);
                    }
                }
            }
        }
    }
    if (entries.empty())
        throw Error(options.written_library + ": no timing group ends on a three-state output, so nothing was checked");

    bench::Runner runner(kit, options.build_dir, setup.sweeps.timeout_s);
    std::vector<bench::Job> jobs;
    for (RunWork& work : runs) {
        runner.prepare(work.job);
        jobs.push_back(work.job);
    }
    runner.run(jobs, setup.corner + " three-state check");
    for (size_t k = 0; k < runs.size(); ++k) {
        runs[k].job = jobs[k];
        read_run(runs[k], runner, setup.header, setup.sweeps.settled_fraction);
    }

    // The slowest side state of the table's edge against the written value
    std::vector<DisableEntry> checked;
    bool all_pass = true;
    for (TableEntry& item : entries) {
        DisableEntry& entry = item.entry;
        std::vector<double> values;
        for (size_t index : item.runs) {
            const RunWork& work = runs[index];
            if (!work.problem.empty()) {
                entry.problem = work.problem;
                break;
            }
            values.push_back(item.transition ? work.transition_ns : work.delay_ns);
        }
        if (entry.problem.empty()) {
            entry.simulated_ns = slowest_value(values, entry.cell + " " + entry.table);
            entry.limit_ns = disable_limit(entry.simulated_ns, setup.sweeps.bound_pct, setup.sweeps.bound_ps);
        }
        all_pass = all_pass && entry.passes();
        std::cout << "three-state-check: " << setup.corner << " " << entry.cell << " " << entry.related << "->"
                  << entry.output << " " << entry.timing_type << " " << entry.table << " at the " << entry.point << " point ("
                  << spice_number(entry.slew_ns * 1e3) << " ps, " << spice_number(entry.load_pf * 1e3)
                  << " fF): written " << spice_number(entry.written_ns * 1e3) << " ps, ngspice "
                  << (entry.problem.empty() ? spice_number(entry.simulated_ns * 1e3) + " ps, limit " +
                                                  spice_number(entry.limit_ns * 1e3) + " ps"
                                            : "not measured")
                  << ": " << (entry.passes() ? "pass" : "FAIL")
                  << (entry.problem.empty() ? "" : " (" + entry.problem + ")") << std::endl;
        checked.push_back(entry);
    }

    std::string directory = options.build_dir + "/report/" + setup.corner;
    make_directories(directory);
    std::string text = disable_report(checked, "Three-state output check of " + options.written_library + " at " +
                                                   setup.corner);
    text += "\nEvery table of every timing group that ends on a three-state output is simulated again with ngspice at "
            "one grid point (second slew, third load) and a third of the way into the interval after it on both axes, "
            "which the bench never simulates, on decks of their own. The related edge is the written library's driver "
            "waveform. The output carries the point's load less its own written capacitance, because a timer adds that "
            "capacitance to the net. An enabled output starts at the other rail. A released one carries a " +
            spice_number(setup.sweeps.pull_ohms) + " Ohm resistor to the other rail, and its delay runs from the "
            "enable pin's threshold to a change of " + spice_number(setup.sweeps.disable_change * 100) +
            " % of the supply from the level that the driver held. The limit is the larger of " +
            spice_number(setup.sweeps.bound_pct) + " % of the ngspice value and " +
            spice_number(setup.sweeps.bound_ps) + " ps. Made by rageta three-state-check.\n";
    write_atomic(directory + "/three_state_check.md", text);
    std::cout << "three-state-check: " << directory << "/three_state_check.md" << std::endl;
    return all_pass ? 0 : 1;
}

}
