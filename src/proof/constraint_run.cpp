// runs of the own constraint check
#include "proof/constraint_run.hpp"

#include "bench/characterise.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sequential.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>

namespace rageta::proof {

namespace {

// Deck timing in ns: the first edge after the operating point, and the time
// given to the output after the last edge
const double base_ns = 0.5;
const double tail_ns = 3.0;
// The reference run puts the constrained edge this far on the passing side
const double reference_extra_ns = 2.0;
// The bracket is written -/+ span tolerances, then bisected
const double span = 4.0;
const int bisections = 8;
// Disturbed this share short of the written value
const double short_share = 0.3;
// The grid point checked: second constrained slew, third related slew
const size_t check_row = 1;
const size_t check_column = 2;

struct Setup {
    std::string corner;
    std::string models;
    bench::Header header;
    bench::Sweeps sweeps;
    std::string deck, control;
};

struct Edge {
    double start = 0;
    bool rising = false;
    std::vector<double> times;
};

struct TableWork {
    ConstraintCheck check;
    NonSeqSequence sequence;
    std::string netlist;
    std::vector<std::string> ports;
    std::map<std::string, std::string> nodes;
    std::vector<std::string> inputs;
    double load_pf = 0;
    std::map<std::string, std::array<DriverWaveform, 2>> waveforms;
    double reference_delay = 0;
    std::optional<BoundarySearch> search;
};

bool toggles(bench::Expect expect)
{
    return expect == bench::Expect::rise || expect == bench::Expect::fall;
}

bool ends_high(bench::Expect expect)
{
    return expect == bench::Expect::rise || expect == bench::Expect::stay_high;
}

}

std::vector<std::vector<double>> table_rows(const liberty::Group& table)
{
    const liberty::Attribute* values = table.attribute("values");
    if (!values)
        throw Error(table.where() + ": table has no values");
    std::vector<std::vector<double>> rows;
    for (const std::string& row : values->values)
        rows.push_back(liberty::split_numbers(row, table.where()));
    return rows;
}

namespace {

DriverWaveform read_waveform(const liberty::Group& group)
{
    DriverWaveform waveform;
    waveform.name = group.attribute("driver_waveform_name") ? group.value("driver_waveform_name") : "(default)";
    waveform.slews = group.numbers("index_1");
    waveform.shares = group.numbers("index_2");
    waveform.times = table_rows(group);
    return waveform;
}

// One run of a table at `value` (ns); a reference run measures the delay
// from the triggering edge instead of the levels
bench::Job run_job(const Setup& setup, const TableWork& work, double value, bool reference)
{
    const NonSeqSequence& sequence = work.sequence;
    const bench::Header& h = setup.header;
    std::string where = work.check.cell + " " + work.check.pin + " " + work.check.timing_type + " " + work.check.table;
    auto edge_times = [&](const std::string& pin, bool rising, double slew) {
        return waveform_times(work.waveforms.at(pin)[rising ? 0 : 1], slew, where);
    };
    auto shares = [&](const std::string& pin, bool rising) { return work.waveforms.at(pin)[rising ? 0 : 1].shares; };

    // The pair of edges, both after the operating point
    std::map<std::string, std::vector<Edge>> edges;
    double first = base_ns;
    bool related_rises = sequence.related_edge.level, constrained_rises = sequence.constrained_edge.level;
    std::vector<double> related = edge_times(sequence.related_edge.pin, related_rises, work.check.related_slew);
    std::vector<double> constrained =
        edge_times(sequence.constrained_edge.pin, constrained_rises, work.check.constrained_slew);
    double o50_related = waveform_share_time(related, shares(sequence.related_edge.pin, related_rises),
                                             related_rises ? h.input_rise : 1 - h.input_fall);
    double o50_constrained = waveform_share_time(constrained, shares(sequence.constrained_edge.pin, constrained_rises),
                                                 constrained_rises ? h.input_rise : 1 - h.input_fall);
    double tr50 = first + std::max(o50_related, o50_constrained - sequence.sign * value) + 0.05;
    double tc50 = tr50 + sequence.sign * value;
    double related_start = tr50 - o50_related, constrained_start = tc50 - o50_constrained;
    edges[sequence.related_edge.pin].push_back({related_start, related_rises, related});
    edges[sequence.constrained_edge.pin].push_back({constrained_start, constrained_rises, constrained});
    double trigger = sequence.trigger_constrained ? tc50 : tr50;
    double edges_end = std::max(related_start + related.back(), constrained_start + constrained.back());
    double check_time = trigger + (1 + setup.sweeps.constraint_pushout) * work.reference_delay;
    double stop = std::max(edges_end, check_time) + tail_ns;

    // Sources: every input a PWL of its edges in time order
    std::string sources;
    for (const std::string& pin : work.inputs) {
        if (!sequence.start.count(pin))
            throw Error(where + ": no starting level for " + pin);
        std::vector<Edge> pin_edges = edges[pin];
        std::sort(pin_edges.begin(), pin_edges.end(), [](const Edge& a, const Edge& b) { return a.start < b.start; });
        bool level = sequence.start.at(pin);
        std::string pwl = "0 " + spice_number(level ? h.vdd : 0);
        double last_end = 0;
        for (const Edge& edge : pin_edges) {
            if (edge.rising == level)
                throw Error(where + ": " + pin + " is asked to move to the level it holds");
            if (edge.start < last_end)
                throw Error(where + ": two edges of " + pin + " overlap at " + spice_number(edge.start) + " ns");
            const std::vector<double>& share_list = shares(pin, edge.rising);
            for (size_t k = 0; k < edge.times.size(); ++k) {
                double share = share_list[k];
                pwl += " " + spice_number((edge.start + edge.times[k]) * 1e-9) + " " +
                       spice_number((edge.rising ? share : 1 - share) * h.vdd);
            }
            last_end = edge.start + edge.times.back();
            level = edge.rising;
        }
        sources += "v" + lower_case(pin) + " " + work.nodes.at(pin) + " 0 pwl(" + pwl + ")\n";
    }

    // Every output of the state carries the load
    std::string loads;
    for (const auto& [pin, expect] : sequence.outputs)
        loads += "cload_" + lower_case(pin) + " " + work.nodes.at(pin) + " 0 " + spice_number(work.load_pf * 1e-12) + "\n";

    std::string ports;
    for (const std::string& port : work.ports)
        ports += (ports.empty() ? "" : " ") + work.nodes.at(port);
    std::string measures, echoed;
    double t_before = std::min(related_start, constrained_start) - 0.01;
    for (size_t k = 0; k < sequence.outputs.size(); ++k) {
        const auto& [pin, expect] = sequence.outputs[k];
        std::string out = "v(" + work.nodes.at(pin) + ")", index = std::to_string(k);
        measures += "meas tran before" + index + " find " + out + " at=" + spice_number(t_before * 1e-9) + "\n";
        echoed += (echoed.empty() ? "" : " ") + std::string("$&before") + index;
        if (reference) {
            if (k == 0) {
                bool rises = ends_high(expect);
                double threshold = (rises ? h.output_rise : h.output_fall) * h.vdd;
                measures += "meas tran refd trig at=" + spice_number(trigger * 1e-9) + " targ " + out +
                            " val=" + spice_number(threshold) + (rises ? " rise=1" : " fall=1") +
                            " td=" + spice_number(trigger * 1e-9) + "\n";
            }
            continue;
        }
        measures += "meas tran at_check" + index + " find " + out + " at=" + spice_number(check_time * 1e-9) + "\n";
        measures += "meas tran last" + index + " find " + out + " at=" + spice_number((stop - 0.01) * 1e-9) + "\n";
        measures += "meas tran peak" + index + (ends_high(expect) ? " min " : " max ") + out +
                    " from=" + spice_number(trigger * 1e-9) + " to=" + spice_number(stop * 1e-9) + "\n";
        echoed += " $&at_check" + index + " $&last" + index + " $&peak" + index;
    }
    if (reference)
        echoed += " $&refd";

    std::string name = work.check.pin + " " + work.check.timing_type + " " + work.check.table;
    std::map<std::string, std::string> fields = {
        {"cell", work.check.cell},
        {"constraint", name + (reference ? ", reference" : "")},
        {"value", spice_number(value)},
        {"corner", setup.corner},
        {"models", setup.models},
        {"temperature", spice_number(h.temperature)},
        {"itl1", std::to_string(setup.sweeps.itl1)},
        {"itl4", std::to_string(setup.sweeps.itl4)},
        {"chgtol", spice_number(setup.sweeps.chgtol)},
        {"trtol", spice_number(setup.sweeps.trtol)},
        {"vdd", spice_number(h.vdd)},
        {"input_sources", sources},
        {"loads", loads},
        {"ports", ports},
        {"tstep", spice_number(setup.sweeps.tstep_ps * 1e-12)},
        {"tstop", spice_number(stop * 1e-9)},
        {"tmax", spice_number(setup.sweeps.sequence_tmax_ps * 1e-12)},
        {"measures", measures},
        {"echoed", echoed},
    };
    bench::Job job;
    job.name = work.check.cell + " " + name + " at " + spice_number(value) + " ns (" + setup.corner + " check)";
    job.deck = render_template("check_constraint_deck.sp", setup.deck, fields);
    job.control = render_template("check_constraint_control.sp", setup.control, fields);
    job.netlist = work.netlist;
    job.points = 1;
    size_t outputs = sequence.outputs.size();
    job.values = static_cast<int>(reference ? outputs + 1 : 4 * outputs);
    return job;
}

RunLevels levels_of(const std::vector<double>& values, size_t output)
{
    return {values.at(4 * output), values.at(4 * output + 1), values.at(4 * output + 2), values.at(4 * output + 3)};
}

}

DriverWaveform pin_waveform(const liberty::Group& library, const liberty::Group& pin, bool rising)
{
    std::string attribute = rising ? "driver_waveform_rise" : "driver_waveform_fall";
    const liberty::Attribute* named = pin.attribute(attribute);
    std::string wanted = named ? pin.value(attribute) : "";
    for (const liberty::Group* group : library.groups("normalized_driver_waveform")) {
        bool has_name = group->attribute("driver_waveform_name") != nullptr;
        if ((named && has_name && group->value("driver_waveform_name") == wanted) || (!named && !has_name))
            return read_waveform(*group);
    }
    throw Error(pin.where() + ": pin " + pin.name() + " has no " + (named ? "normalized_driver_waveform " + wanted :
                "driver waveform, and the library no default one") + " for its " + (rising ? "rise" : "fall"));
}

int run_constraint_check(const bench::FlowOptions& options)
{
    std::string root = project_root();
    bench::Kit kit = bench::kit_from_environment();
    bench::KitCorner kit_corner = bench::kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner.liberty);
    liberty::Group written = liberty::read_file(options.written_library);

    Setup setup;
    setup.corner = bench::corner_name(options);
    setup.models = kit_corner.model_section;
    setup.header = bench::read_header(kit_library);
    setup.sweeps = bench::load_sweeps(root + "/bench/sweeps.toml");
    setup.deck = read_text(root + "/bench/templates/check_constraint_deck.sp");
    setup.control = read_text(root + "/bench/templates/check_constraint_control.sp");
    bench::Header written_header = bench::read_header(written);
    if (std::fabs(written_header.vdd - setup.header.vdd) > 1e-9 ||
        std::fabs(written_header.temperature - setup.header.temperature) > 1e-9)
        throw Error(options.written_library + ": voltage or temperature differs from the kit corner " + options.corner);

    std::vector<TableWork> tables;
    for (const liberty::Group* cell : written.groups("cell")) {
        const liberty::Group* kit_cell = kit_library.group("cell", cell->name());
        if (!kit_cell)
            throw Error(cell->where() + ": kit Liberty has no cell " + cell->name());

        // The kit cell's tables of the types checked here, each of which the written cell must have
        struct Wanted {
            std::string pin, related, timing_type, table;
        };
        std::vector<Wanted> wanted;
        for (const liberty::Group* pin : kit_cell->groups("pin"))
            for (const liberty::Group* timing : pin->groups("timing"))
                if (timing->attribute("timing_type") && own_constraint_type(timing->value("timing_type")))
                    for (const char* table : {"rise_constraint", "fall_constraint"})
                        if (!timing->groups(table).empty())
                            wanted.push_back({pin->name(), timing->value("related_pin"), timing->value("timing_type"), table});
        if (wanted.empty())
            continue;

        std::string netlist_path = options.netlist_dir + "/" + cell->name() + ".sp";
        std::string netlist = read_text(netlist_path);
        bench::Subckt subckt = bench::parse_subckt(netlist, netlist_path, cell->name());

        for (const Wanted& entry : wanted) {
            TableWork work;
            work.netlist = netlist;
            work.ports = subckt.ports;
            ConstraintCheck& check = work.check;
            check.cell = cell->name();
            check.pin = entry.pin;
            check.related = entry.related;
            check.timing_type = entry.timing_type;
            check.table = entry.table;
            std::string where = options.written_library + ": " + check.cell + " " + check.pin + " " +
                                check.timing_type + " " + check.table;

            // The written table: the kit group's counterpart by related pin and type
            const liberty::Group* pin = cell->group("pin", entry.pin);
            const liberty::Group* table = nullptr;
            if (pin)
                for (const liberty::Group* timing : pin->groups("timing"))
                    if (timing->attribute("related_pin") && timing->value("related_pin") == entry.related &&
                        timing->attribute("timing_type") && timing->value("timing_type") == entry.timing_type &&
                        !timing->groups(entry.table).empty())
                        table = timing->groups(entry.table)[0];
            if (!table)
                throw Error(where + ": the written library has no such table, which the kit cell has");
            work.sequence = non_seq_sequence(*cell, entry.pin, entry.related, entry.timing_type, entry.table);
            std::vector<double> index_1 = table->numbers("index_1");
            std::vector<double> index_2 = table->attribute("index_2") ? table->numbers("index_2") : std::vector<double>{};
            std::vector<std::vector<double>> rows = table_rows(*table);
            if (index_2.empty() || rows.size() != index_1.size())
                throw Error(where + ": a non-sequential table needs index_1, index_2 and a row per index_1 entry");
            for (const std::vector<double>& row : rows)
                if (row.size() != index_2.size())
                    throw Error(where + ": a row does not match index_2");
            size_t row = std::min(check_row, index_1.size() - 1), column = std::min(check_column, index_2.size() - 1);
            check.constrained_slew = index_1[row];
            check.related_slew = index_2[column];
            check.written = rows[row][column];
            check.tolerance = constraint_tolerance(check.written, setup.sweeps.bound_pct, setup.sweeps.bound_ps);
            check.short_value = short_of(check.written, short_share, check.tolerance);
            check.works_value =
                check.written + search_resolution_ns(setup.sweeps.constraint_half_ps, setup.sweeps.constraint_bisections);

            // Nodes: supplies, a node per input and per output
            for (const std::string& port : subckt.ports) {
                std::string lowered = lower_case(port);
                if (lowered == "vdd" || lowered == "vss") {
                    work.nodes[port] = lowered;
                    continue;
                }
                const liberty::Group* port_pin = cell->group("pin", port);
                if (!port_pin)
                    throw Error(netlist_path + ": port " + port + " is no pin of the written cell");
                bool input = port_pin->value("direction") == "input";
                work.nodes[port] = (input ? "in_" : "out_") + lowered;
                if (input) {
                    work.inputs.push_back(port);
                    work.waveforms[port] = {pin_waveform(written, *port_pin, true), pin_waveform(written, *port_pin, false)};
                }
            }
            for (const auto& [output, expect] : work.sequence.outputs)
                if (!work.nodes.count(output))
                    throw Error(netlist_path + ": no port " + output);

            // Load of the bench's constraint runs: the kit template's load at load_index
            const std::string& primary = work.sequence.outputs.at(0).first;
            const liberty::Group* kit_output = kit_cell->group("pin", primary);
            if (kit_output)
                for (const liberty::Group* timing : kit_output->groups("timing")) {
                    std::vector<const liberty::Group*> delays = timing->groups("cell_rise");
                    if (delays.empty())
                        delays = timing->groups("cell_fall");
                    if (delays.empty() || !delays[0]->attribute("index_2"))
                        continue;
                    std::vector<double> loads = delays[0]->numbers("index_2");
                    if (setup.sweeps.constraint_load_index >= static_cast<int>(loads.size()))
                        throw Error(where + ": constraint load_index lies outside the delay template");
                    work.load_pf = loads[setup.sweeps.constraint_load_index];
                    break;
                }
            if (!(work.load_pf > 0))
                throw Error(where + ": no delay table of " + primary + " in the kit cell gives the load");
            tables.push_back(work);
        }
    }
    if (tables.empty())
        throw Error(options.written_library + ": no table of a type that signoff does not simulate "
                                              "(non_seq_setup, non_seq_hold), so nothing was checked");

    bench::Runner runner(kit, options.build_dir, setup.sweeps.timeout_s);
    auto run_round = [&](std::vector<bench::Job>& jobs, const std::string& stage) {
        for (bench::Job& job : jobs)
            runner.prepare(job);
        runner.run(jobs, setup.corner + " constraint check " + stage);
    };

    // References of the switching tables, the constrained edge far away
    std::vector<bench::Job> jobs;
    std::vector<size_t> owners;
    for (size_t k = 0; k < tables.size(); ++k)
        if (toggles(tables[k].sequence.outputs.at(0).second)) {
            jobs.push_back(run_job(setup, tables[k], tables[k].check.written + reference_extra_ns, true));
            owners.push_back(k);
        }
    run_round(jobs, "references");
    for (size_t j = 0; j < jobs.size(); ++j) {
        TableWork& work = tables[owners[j]];
        std::vector<double> values = runner.results(jobs[j]).at(0).values;
        std::string where = jobs[j].run_dir + "/deck.sp";
        double rail = setup.sweeps.constraint_rail_fraction * setup.header.vdd;
        for (size_t k = 0; k < work.sequence.outputs.size(); ++k) {
            bool starts_low = work.sequence.outputs[k].second == bench::Expect::rise ||
                              work.sequence.outputs[k].second == bench::Expect::stay_low;
            double before = values.at(k);
            if (starts_low ? before > rail : before < setup.header.vdd - rail)
                throw Error(where + ": " + work.sequence.outputs[k].first + " is " + spice_number(before) +
                            " V before the edges, not at its starting rail");
        }
        double delay = values.back();
        if (!(delay > 0))
            throw Error(where + ": reference delay " + spice_number(delay) + " s is not positive");
        work.reference_delay = delay * 1e9;
    }

    // Bracket ends, the written value plus the bench's resolution, and the value taken short
    jobs.clear();
    for (const TableWork& work : tables) {
        double written_value = work.check.written, half = span * work.check.tolerance;
        for (double value : {written_value - half, written_value + half, work.check.works_value, work.check.short_value})
            jobs.push_back(run_job(setup, work, value, false));
    }
    run_round(jobs, "bracket");
    // A run passes when the first output keeps the bench's rule and every other one ends at, or keeps to, its rail
    auto verdict = [&](const bench::Job& job, const TableWork& work) {
        std::vector<double> values = runner.results(job).at(0).values;
        bool passes = true;
        for (size_t k = 0; k < work.sequence.outputs.size(); ++k) {
            bench::Expect expect = work.sequence.outputs[k].second;
            bool output_passes =
                run_passes(expect, levels_of(values, k), setup.header.vdd,
                           ends_high(expect) ? setup.header.output_rise : setup.header.output_fall,
                           setup.sweeps.constraint_rail_fraction,
                           job.run_dir + "/deck.sp: " + work.sequence.outputs[k].first, k == 0);
            passes = passes && output_passes;
        }
        return passes;
    };
    for (size_t k = 0; k < tables.size(); ++k) {
        TableWork& work = tables[k];
        bool low = verdict(jobs[4 * k], work), high = verdict(jobs[4 * k + 1], work);
        work.check.works_at_written = verdict(jobs[4 * k + 2], work);
        work.check.disturbed_short = !verdict(jobs[4 * k + 3], work);
        try {
            work.search = start_search(work.check.written, work.check.tolerance, span, low, high,
                                       work.check.cell + " " + work.check.pin + " " + work.check.timing_type);
        } catch (const Error& failure) {
            work.check.problem = failure.what();
        }
    }

    // Bisection, one run a table a round
    for (int step = 0; step < bisections; ++step) {
        jobs.clear();
        owners.clear();
        for (size_t k = 0; k < tables.size(); ++k)
            if (tables[k].search) {
                jobs.push_back(run_job(setup, tables[k], next_value(*tables[k].search), false));
                owners.push_back(k);
            }
        if (jobs.empty())
            break;
        run_round(jobs, "bisection " + std::to_string(step + 1));
        for (size_t j = 0; j < jobs.size(); ++j) {
            TableWork& work = tables[owners[j]];
            record(*work.search, next_value(*work.search), verdict(jobs[j], work));
        }
    }

    std::vector<ConstraintCheck> checks;
    bool all_pass = true;
    for (TableWork& work : tables) {
        if (work.search) {
            work.check.measured = work.search->passing;
            work.check.resolution = std::fabs(work.search->passing - work.search->failing);
        }
        checks.push_back(work.check);
        all_pass = all_pass && work.check.passes();
        std::cout << "constraint-check: " << setup.corner << " " << work.check.cell << " " << work.check.pin << " "
                  << work.check.timing_type << " " << work.check.table << ": written "
                  << spice_number(work.check.written * 1e3) << " ps, ngspice "
                  << spice_number(work.check.measured * 1e3) << " ps, limit "
                  << spice_number(work.check.tolerance * 1e3) << " ps: " << (work.check.passes() ? "pass" : "FAIL")
                  << (work.check.problem.empty() ? "" : " (" + work.check.problem + ")") << std::endl;
    }
    std::string report_path = options.build_dir + "/report/" + setup.corner + "/constraint_check.md";
    make_directories(options.build_dir + "/report/" + setup.corner);
    std::string title = "Constraint check of " + options.written_library + " at " + setup.corner;
    std::string text = check_report(checks, title);
    text += "\nEach table is searched again with ngspice at one grid point (second constrained slew, third related "
            "slew), on decks whose edges are the written library's driver waveform: a bracket of " +
            spice_number(span) + " limits either side of the written value, then " + std::to_string(bisections) +
            " bisection steps. The cell must work at the written value moved by the bench's search resolution to "
            "its safe side, and be disturbed 30 % (at least the limit) short of it. The limit is the larger of " + spice_number(setup.sweeps.bound_pct) + " % and " +
            spice_number(setup.sweeps.bound_ps) + " ps. Made by rageta constraint-check.\n";
    write_atomic(report_path, text);
    std::cout << "constraint-check: " << report_path << std::endl;
    return all_pass ? 0 : 1;
}

}
