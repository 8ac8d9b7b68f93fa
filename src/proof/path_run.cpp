// timed path check runs
#include "proof/path_run.hpp"

#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "liberty/reader.hpp"
#include "proof/path_check.hpp"
#include "proof/path_design.hpp"
#include "util/error.hpp"
#include "util/process.hpp"
#include "util/files.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace rageta::proof {

namespace {

const char* const sta_script = "tcl/path_check.tcl";
const int sta_timeout_s = 300;

struct DesignWork {
    Design design;
    bool inverting = false;
    size_t stages = 0;
    bench::Job job;
    std::vector<PathTiming> paths;
    std::vector<std::string> problems;
};

// The cells of a design with their ports, and the text that the job
// includes as cell.sp. An aged corner's netlists each carry the aged PMOS
// wrapper after the cell, so the wrapper is kept once and must be the same
// in every file.
std::string path_netlist(const std::vector<std::string>& cells, const bench::Kit& kit, bool fresh,
                         const std::string& netlist_dir, std::map<std::string, std::vector<std::string>>& ports)
{
    std::string text;
    std::string support;
    std::string support_file;
    for (const std::string& cell : cells) {
        if (fresh) {
            bench::Subckt subckt = bench::read_subckt(kit.spice, cell);
            ports[cell] = subckt.ports;
            text += subckt.text + "\n";
            continue;
        }
        std::string path = netlist_dir + "/" + cell + ".sp";
        if (!file_exists(path))
            throw Error(path + ": netlist of the corner missing; run make lib first");
        std::string file = read_text(path);
        bench::Subckt subckt = bench::parse_subckt(file, path, cell);
        ports[cell] = subckt.ports;
        text += subckt.text + "\n";

        std::string rest = file;
        rest.erase(rest.find(subckt.text), subckt.text.size());
        rest = trim(rest);
        if (rest.empty())
            continue;
        if (support.empty()) {
            support = rest;
            support_file = path;
        } else if (rest != support) {
            throw Error(path + ": the text after the cell differs from that of " + support_file +
                        ", so the two cannot share one deck");
        }
    }
    return support.empty() ? text : text + "\n" + support + "\n";
}

// The version line reads "** ngspice-45 : Circuit level simulation program"
std::string ngspice_name(const std::string& version_line)
{
    std::smatch match;
    if (std::regex_search(version_line, match, std::regex("ngspice-[0-9.]+")))
        return match.str();
    return trim(version_line);
}

std::string pwl_text(const std::vector<std::pair<double, double>>& points)
{
    std::string text = "0 " + spice_number(points.front().second);
    for (const auto& [time, level] : points)
        text += " " + spice_number(time) + " " + spice_number(level);
    return text;
}

bench::Job path_job(const DesignWork& work, const std::string& corner, const std::string& models,
                    const bench::Header& header, const bench::Sweeps& sweeps, const bench::DriverEdges& edges,
                    const PathSet& set, const std::string& netlist, const std::string& instances,
                    const std::string& templates)
{
    double vdd = header.vdd;
    double start = sweeps.start_ns * 1e-9;
    double slew = set.input_transition_ns * 1e-9;
    double load = set.output_load_pf * 1e-12;
    double tstep = sweeps.tstep_ps * 1e-12;
    double ramp = edges.extent() * slew * header.derate;

    // Give every stage the bench's settle window
    double tstop = start + ramp + static_cast<double>(work.stages) * sweeps.settle_ns * 1e-9 + load * sweeps.settle_ohms;

    bool inverting = work.inverting;
    std::map<std::string, std::string> fields = {
        {"design", work.design.name},
        {"corner", corner},
        {"models", models},
        {"temperature", spice_number(header.temperature)},
        {"itl1", std::to_string(sweeps.itl1)},
        {"itl4", std::to_string(sweeps.itl4)},
        {"vdd", spice_number(vdd)},
        {"instances", instances},
        {"load", spice_number(load)},
        {"rising_pwl", pwl_text(bench::edge_pwl(edges.rising, start, slew, header.derate, vdd, true))},
        {"falling_pwl", pwl_text(bench::edge_pwl(edges.falling, start, slew, header.derate, vdd, false))},
        {"tstep", spice_number(tstep)},
        {"tstop", spice_number(tstop)},
        {"before", spice_number(start / 2)},
        {"last", spice_number(tstop - tstep)},
        {"input_rise", spice_number(header.input_rise * vdd)},
        {"input_fall", spice_number(header.input_fall * vdd)},
        {"output_level_1", spice_number((inverting ? header.output_fall : header.output_rise) * vdd)},
        {"output_edge_1", inverting ? "fall" : "rise"},
        {"output_level_2", spice_number((inverting ? header.output_rise : header.output_fall) * vdd)},
        {"output_edge_2", inverting ? "rise" : "fall"},
    };

    bench::Job job;
    job.name = work.design.name + " (" + corner + ")";
    job.deck = render_template("path_deck.sp", read_text(templates + "/path_deck.sp"), fields);
    job.control = render_template("path_control.sp", read_text(templates + "/path_control.sp"), fields);
    job.netlist = netlist;
    job.points = 1;
    job.values = path_value_count;
    return job;
}

// OpenSTA's warning and error lines on one line, or the last line of the log
std::string sta_messages(const std::string& log)
{
    std::string messages, last;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        line = trim(line);
        if (line.empty())
            continue;
        last = line;
        if (line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0)
            messages += (messages.empty() ? "" : " | ") + line;
    }
    return messages.empty() ? last : messages;
}

// Run tcl/path_check.tcl on one library and design. Throws when OpenSTA
// cannot run, exits non-zero, or prints anything but the script's lines.
std::map<std::string, StaArrival> run_sta(const std::string& root, const std::string& library, const Design& design,
                                          const PathSet& set, const std::string& log_path)
{
    auto absolute = [](const std::string& path) { return std::filesystem::absolute(path).lexically_normal().string(); };
    make_directories(std::filesystem::path(log_path).parent_path().string());
    std::filesystem::remove(log_path);
    std::string command = "cd " + shell_quote(root) + " && LIBERTY=" + shell_quote(absolute(library)) +
                          " VERILOG=" + shell_quote(absolute(design.file)) +
                          " TOP=" + shell_quote(design.name) +
                          " INPUT_TRANSITION=" + format("%.9g", set.input_transition_ns) +
                          " OUTPUT_LOAD=" + format("%.9g", set.output_load_pf) + " timeout " +
                          std::to_string(sta_timeout_s) + " sta -no_init -no_splash -exit " + sta_script + " > " +
                          shell_quote(absolute(log_path)) + " 2>&1";
    int status = std::system(command.c_str());
    std::string log = file_exists(log_path) ? read_text(log_path) : "";
    if (status == -1 || !WIFEXITED(status))
        throw Error(log_path + ": OpenSTA did not finish");
    int code = WEXITSTATUS(status);
    if (code == 124)
        throw Error(log_path + ": OpenSTA stopped after the time-out of " + std::to_string(sta_timeout_s) + " s");
    if (code == 127)
        throw Error(log_path + ": sta was not found on PATH");
    if (code != 0)
        throw Error(log_path + ": OpenSTA exit status " + std::to_string(code) + ": " + sta_messages(log));
    return parse_sta_arrivals(log, log_path);
}

}

int run_path_check(const bench::FlowOptions& options)
{
    // Read the setup
    std::string root = project_root();
    std::string set_file = root + "/tests/cases/paths/paths.toml";
    PathSet set = load_path_set(set_file);
    bench::Kit kit = bench::kit_from_environment();
    bench::KitCorner kit_corner = bench::kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner.liberty);
    bench::Header header = bench::read_header(kit_library);
    bench::Sweeps sweeps = bench::load_sweeps(root + "/bench/sweeps.toml");
    bench::DriverEdges edges = bench::load_driver_edges(root + "/bench/edge_shape.toml");
    bench::require_header_thresholds(edges, header, root + "/bench/edge_shape.toml");

    std::string corner = bench::corner_name(options);
    bool fresh = options.profile_file.empty();
    std::string library = options.build_dir + "/lib/" + corner + "/rageta_" + corner + ".lib";
    std::string netlist_dir = options.build_dir + "/lib/" + corner + "/netlist";
    if (!file_exists(library))
        throw Error(library + ": merged library of " + corner + " missing; run make lib first");

    if (std::system("command -v sta > /dev/null 2>&1") != 0)
        throw Error("OpenSTA (sta) is not on PATH");
    std::string sta_version = trim(command_output("sta -version 2>&1"));
    std::cout << "path: " << corner << ", OpenSTA " << sta_version << ", library " << library << std::endl;

    // Read each design and trace its path
    std::map<std::string, CellPins> cells;
    std::vector<DesignWork> works;
    for (const std::string& name : set.designs) {
        DesignWork work;
        work.design = read_design(set.folder + "/" + name + ".v");
        if (work.design.name != name)
            throw Error(work.design.file + ": module is named " + work.design.name + ", not " + name);
        for (const std::string& cell : design_cells(work.design)) {
            const liberty::Group* kit_cell = kit_library.group("cell", cell);
            if (!kit_cell)
                throw Error(work.design.file + ": cell " + cell + " is not in the kit Liberty " + kit_corner.liberty);
            if (!cells.count(cell))
                cells[cell] = cell_pins(*kit_cell);
        }
        std::vector<PathStage> stages = trace_path(work.design, cells, "in", "out");
        work.inverting = path_inverts(stages);
        work.stages = stages.size();
        for (const char* edge_name : {"rise", "fall"}) {
            PathTiming path;
            path.design = name;
            path.edge = edge_name;
            bool rising = path.edge == "rise";
            path.input_edge = rising != work.inverting ? "rise" : "fall";
            work.paths.push_back(path);
        }
        std::cout << "path: " << name << ", " << work.design.instances.size() << " cells, " << stages.size()
                  << " on the path, " << (work.inverting ? "inverting" : "non-inverting") << std::endl;

        std::map<std::string, std::vector<std::string>> ports;
        std::string netlist = path_netlist(design_cells(work.design), kit, fresh, netlist_dir, ports);
        work.job = path_job(work, corner, kit_corner.model_section, header, sweeps, edges, set, netlist,
                            spice_instances(work.design, ports), root + "/bench/templates");
        works.push_back(std::move(work));
    }

    // Time each design in ngspice
    bench::Runner runner(kit, options.build_dir, sweeps.timeout_s);
    std::vector<bench::Job> jobs;
    for (DesignWork& work : works) {
        runner.prepare(work.job);
        jobs.push_back(work.job);
    }
    try {
        runner.run(jobs, "path " + corner);
    } catch (const Error& failure) {
        std::cerr << failure.what() << std::endl;
    }
    for (DesignWork& work : works) {
        try {
            if (!file_exists(work.job.cache_file))
                throw Error(work.job.run_dir + "/deck.sp: the ngspice job left no result");
            std::vector<double> values = runner.results(work.job).at(0).values;
            SpiceDelays delays = spice_delays(values, work.inverting, header, sweeps.settled_fraction,
                                              work.job.run_dir + "/deck.sp");
            work.paths[0].spice = delays.rise;
            work.paths[1].spice = delays.fall;
        } catch (const Error& failure) {
            for (PathTiming& path : work.paths)
                path.problems.push_back(std::string("ngspice: ") + failure.what());
        }
    }

    // Time each design in OpenSTA, and with the kit Liberty at a fresh corner
    std::string log_dir = options.build_dir + "/path/" + corner;
    for (DesignWork& work : works) {
        std::cout << "path: OpenSTA " << work.design.name << std::endl;
        struct Run {
            std::string library, log, label;
            bool kit;
        };
        std::vector<Run> runs = {{library, log_dir + "/" + work.design.name + "_sta.log", "OpenSTA", false}};
        if (fresh)
            runs.push_back({kit_corner.liberty, log_dir + "/" + work.design.name + "_kit_sta.log",
                            "OpenSTA with the kit Liberty", true});
        for (const Run& run : runs) {
            try {
                std::map<std::string, StaArrival> arrivals = run_sta(root, run.library, work.design, set, run.log);
                for (PathTiming& path : work.paths) {
                    const StaArrival& arrival = arrivals.at(path.edge);
                    if (arrival.input_edge != path.input_edge)
                        throw Error(run.log + ": the path to out " + path.edge + " starts on in " +
                                    arrival.input_edge + ", but the traced path starts on in " + path.input_edge);
                    (run.kit ? path.kit : path.sta) = arrival.arrival;
                }
            } catch (const Error& failure) {
                for (PathTiming& path : work.paths)
                    path.problems.push_back(run.label + ": " + failure.what());
            }
        }
    }

    // Print the lines and write the report
    std::vector<PathTiming> paths;
    int failed = 0;
    for (const DesignWork& work : works)
        for (const PathTiming& path : work.paths) {
            std::cout << path_line(path, corner) << std::endl;
            failed += path_passes(path) ? 0 : 1;
            paths.push_back(path);
        }
    const PathTiming* worst = worst_path(paths);
    if (worst)
        std::printf("path: %s worst path %s out %s, %+.2f %% against ngspice\n", corner.c_str(),
                    worst->design.c_str(), worst->edge.c_str(), error_pct(worst->sta, worst->spice));

    std::string source = fresh ? "the kit's subcircuits (" + kit.spice + ")" : "the corner's netlists (" + netlist_dir + ")";
    std::string setup =
        "OpenSTA " + sta_version + " times each design of tests/cases/paths/ with " + library + " through " +
        sta_script + ", and " + ngspice_name(runner.ngspice_version()) + " times it at transistor level on " + source +
        ". The input in is driven by the edge of bench/edge_shape.toml at " +
        format("%g", set.input_transition_ns * 1000) + " ps transition, each edge in its own transient from the "
        "operating point, and out carries " + format("%g", set.output_load_pf * 1000) + " fF. No wire load is used. "
        "Delays run from " + format("%g", header.input_rise * 100) + " % at in to " +
        format("%g", header.output_rise * 100) + " % at out. The error is OpenSTA less ngspice, and it must lie "
        "within " + format("%g", path_bound_pct) + " % of ngspice. Arrivals are in ps.";
    if (fresh)
        setup += " The kit Liberty columns give OpenSTA with " + kit_corner.liberty + ", for comparison only.";
    std::string directory = options.build_dir + "/report/" + corner;
    write_atomic(directory + "/paths.md", path_markdown(paths, corner, setup, fresh));
    write_atomic(directory + "/paths.csv", path_csv(paths));
    std::printf("path: %zu paths of %s timed, %d failed; report in %s/paths.md\n", paths.size(), corner.c_str(), failed,
                directory.c_str());
    if (failed > 0)
        throw Error(std::to_string(failed) + " of " + std::to_string(paths.size()) + " paths of " + corner +
                    " miss the timed path check");
    return 0;
}

}
