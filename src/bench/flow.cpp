// bench and Liberty stages
#include "bench/flow.hpp"

#include "ageing/profile.hpp"
#include "ageing/reaction_diffusion.hpp"
#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/edge_shape_run.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/shift.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "bench/sweeps.hpp"
#include "liberty/cell_writer.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "report/ageing.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/sha256.hpp"
#include "util/template.hpp"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <cstdio>
#include <iostream>
#include <optional>
#include <toml++/toml.hpp>

namespace rageta::bench {

namespace {

const double unpropagated_p1 = 0.5;

std::string format(double value, const char* pattern = "%.6g")
{
    char text[64];
    std::snprintf(text, sizeof(text), pattern, value);
    return text;
}

const char* threshold_deck = R"(* rageta pmos threshold: {{device}}
.lib cornerMOSlv.lib {{models}}
.temp {{temperature}}
vsource s 0 {{vdd}}
vgate g 0 0
vdrain d 0 0
xp d g s s sg13_lv_pmos {{parameters}}
.end
)";

const char* threshold_control = R"(* rageta pmos threshold control
.control
set noaskquit
set num_threads=1
source deck.sp
dc vgate 0 {{vdd}} 0.0005
let current = abs(i(vdrain))
meas dc gate find v(g) when current={{current}} cross=1
echo "rageta_point 0 $&gate"
quit
.endc
.end
)";

// Constant-current threshold of one kit PMOS of the cell, at |Vds| = VDD.
double pmos_threshold(const Device& device, const BenchSetup& setup, Runner& runner)
{
    Job job;
    job.name = device.cell + " " + device.name + " threshold (" + setup.corner + ")";
    std::map<std::string, std::string> fields = {{"device", device.cell + "/" + device.name},
                                                 {"models", setup.model_section},
                                                 {"temperature", format(setup.header.temperature)},
                                                 {"vdd", format(setup.header.vdd)},
                                                 {"parameters", device.parameters},
                                                 {"current", format(threshold_current(device), "%.9g")}};
    std::string deck = render_template("threshold deck", threshold_deck, fields);
    std::string control = render_template("threshold control", threshold_control, fields);
    job.deck = deck;
    job.control = control;
    job.netlist = "";
    job.points = 1;
    job.values = 1;
    runner.prepare(job);
    std::vector<Job> jobs = {job};
    runner.run(jobs);
    double gate = runner.results(job).at(0).values.at(0);
    return setup.header.vdd - gate;
}

// Times of an edge shape in ns from its start, for each slew
liberty::DriverWaveform driver_waveform(const std::string& name, const EdgeShape& shape, const std::vector<double>& slews,
                                        double derate)
{
    liberty::DriverWaveform waveform;
    waveform.name = name;
    waveform.slews = slews;
    std::vector<double> offsets = shape.offsets();
    for (const auto& point : shape.points)
        waveform.shares.push_back(point.second);
    for (double slew : slews) {
        std::vector<double> row;
        for (double offset : offsets)
            row.push_back(offset * slew * derate);
        waveform.times.push_back(row);
    }
    return waveform;
}

std::string netlist_path(const std::string& build, const std::string& corner, const std::string& cell)
{
    return build + "/lib/" + corner + "/netlist/" + cell + ".sp";
}

}

std::vector<std::string> load_cell_list(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw Error(path + ":" + std::to_string(failure.source().begin.line) + ": " +
                    std::string(failure.description()));
    }
    const toml::array* cells = root["cells"].as_array();
    if (!cells || cells->empty())
        throw Error(path + ": needs a non-empty array 'cells'");
    std::vector<std::string> names;
    for (const auto& entry : *cells) {
        auto name = entry.value<std::string>();
        if (!name || name->empty())
            throw Error(path + ": every entry of 'cells' must be a cell name string");
        names.push_back(*name);
    }
    for (const auto& [key, value] : root)
        if (key.str() != "cells")
            throw Error(path + ": unknown key '" + std::string(key.str()) + "'");
    return names;
}

// Aged files are keyed by the profile's name, so a profile must be named as
// its file and two profiles cannot share a name within one folder.
std::string corner_name(const FlowOptions& options)
{
    if (options.profile_file.empty())
        return options.corner;
    std::string name = ageing::load_profile(options.profile_file).name;
    std::string stem = std::filesystem::path(options.profile_file).stem().string();
    if (name != stem)
        throw Error(options.profile_file + ": profile name '" + name + "' differs from its file name '" + stem + "'");
    return options.corner + "_" + name;
}

int run_bench(const FlowOptions& options)
{
    auto started = std::chrono::steady_clock::now();
    std::string root = project_root();
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    Kit kit = kit_from_environment();
    require_cells_in_cdl(kit, cells);

    KitCorner kit_corner_entry = kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner_entry.liberty);
    for (const std::string& cell : cells)
        if (!kit_library.group("cell", cell))
            throw Error(kit_corner_entry.liberty + ": kit Liberty has no cell " + cell);

    BenchSetup setup;
    setup.corner = corner_name(options);
    setup.model_section = kit_corner_entry.model_section;
    setup.header = read_header(kit_library);
    setup.sweeps = load_sweeps(root + "/bench/sweeps.toml");
    setup.templates_dir = root + "/bench/templates";
    setup.edges = load_driver_edges(root + "/bench/edge_shape.toml");
    require_header_thresholds(setup.edges, setup.header, root + "/bench/edge_shape.toml");
    for (const std::string& cell : cells)
        transient_bound(setup.sweeps, cell);

    std::optional<ageing::MissionProfile> profile;
    if (!options.profile_file.empty())
        profile = ageing::load_profile(options.profile_file);

    Runner runner(kit, options.build_dir, setup.sweeps.timeout_s);
    std::vector<CellResult> fresh_results;
    if (profile) {
        for (const std::string& cell : cells) {
            std::string path = options.build_dir + "/bench/" + options.corner + "/" + cell + ".json";
            if (!file_exists(path))
                throw Error(path + ": missing; bench the fresh corner " + options.corner + " before its aged corners");
            fresh_results.push_back(read_cell_result(path));
        }
    }
    std::vector<CellInput> inputs;
    std::vector<nlohmann::json> ageing_records;
    for (const std::string& cell : cells) {
        Subckt subckt = read_subckt(kit.spice, cell);
        std::vector<PinInfo> pins = read_pininfo(kit.cdl, cell);
        CellInput input;
        input.cell = cell;
        input.kit_cell = kit_library.group("cell", cell);
        input.ports = subckt.ports;
        input.netlist = subckt.text;
        if (profile)
            input.fresh = &fresh_results[inputs.size()];

        nlohmann::json record;
        if (profile) {
            // Shift each PMOS group by its duty, the fraction of time its gate sits at 0.
            double tox = ageing::read_pmos_oxide_nm(kit.models_dir + "/sg13g2_moslv_parm.lib");
            std::map<std::string, double> shifts;
            record["profile"] = profile->name;
            record["profile_file"] = options.profile_file;
            record["profile_sha256"] = sha256_hex(read_text(options.profile_file));
            if (profile->calibration)
                record["assumption"] = profile->calibration->assumption;
            record["oxide_nm"] = tox;
            // Duty of each PMOS group from the cell's measured stress map
            StressMap map = measure_stress_map(subckt, pins, *input.kit_cell, setup.header.vdd, setup.model_section,
                                               setup.header.temperature, runner);
            // Cell pins are not macro ports, so until duty propagation exists every
            // cell input is at p1 = 0.5, whatever the profile gives its ports.
            std::map<std::string, double> p1;
            for (const std::string& pin : map.inputs)
                p1[pin] = unpropagated_p1;
            record["stress_map"] = stress_map_json(map);
            for (const Device& device : subckt.devices) {
                if (!is_pmos(device))
                    continue;
                std::string gate = map.device_gate.at(device.name);
                double duty = group_duty(map, gate, p1);
                double vth = pmos_threshold(device, setup, runner);
                double shift = ageing::profile_shift(*profile, duty, vth, setup.header.vdd, tox);
                shifts[device.name] = shift;
                record["devices"].push_back({{"device", device.name}, {"gate", gate}, {"duty", duty},
                                             {"vth_v", vth}, {"shift_mv", shift * 1000}});
            }
            input.netlist = aged_netlist(subckt, shifts, kit.pdk_root);
        }
        write_atomic(netlist_path(options.build_dir, setup.corner, cell), input.netlist);
        inputs.push_back(input);
        ageing_records.push_back(record);
    }

    std::vector<CellResult> results = characterise(inputs, setup, runner);

    bool over = false;
    std::string result_dir = options.build_dir + "/bench/" + setup.corner;
    for (size_t i = 0; i < results.size(); ++i) {
        results[i].ageing = ageing_records[i];
        write_atomic(result_dir + "/" + results[i].cell + ".json", to_json(results[i]).dump(1) + "\n");
        long bound = transient_bound(setup.sweeps, results[i].cell);
        std::printf("bench: %-18s %-14s %5ld transients (bound %ld)%s\n", results[i].cell.c_str(),
                    setup.corner.c_str(), results[i].transients, bound, results[i].transients > bound ? " OVER" : "");
        over = over || results[i].transients > bound;
        const ArcResult* worst = nullptr;
        for (const ArcResult& arc : results[i].arcs) {
            if (!worst || arc.worst_centre.ratio > worst->worst_centre.ratio)
                worst = &arc;
            for (const std::string& miss : arc.unresolved)
                std::printf("bench: %s %s->%s centre past refine_above of the arcs bound, no index left: %s\n",
                            results[i].cell.c_str(), arc.plan.related.c_str(), arc.plan.output.c_str(), miss.c_str());
        }
        if (worst) {
            const CentrePoint& centre = worst->worst_centre;
            std::printf("bench: %-18s %-14s worst centre %s->%s %s at (%g ns, %g pF): %.2f ps simulated, %.2f ps "
                        "interpolated, %.2f ps (%.2f %%), %.2f of the arcs bound\n",
                        results[i].cell.c_str(), setup.corner.c_str(), worst->plan.related.c_str(),
                        worst->plan.output.c_str(), centre.quantity.c_str(), centre.slew, centre.load,
                        centre.simulated * 1000, centre.interpolated * 1000, centre.error_ps, centre.error_pct,
                        centre.ratio);
        }
    }
    // Record how the shift is applied, decided by an ngspice probe of delvto.
    std::filesystem::remove_all(options.build_dir + "/bench/probe");
    std::printf("bench: shift method %s\n", probe_shift_method(kit, options.build_dir + "/bench/probe",
                                               options.build_dir + "/bench/shift_method.txt").c_str());

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("bench: %s wall time %.1f s, %d ngspice jobs started, %d from the cache\n", setup.corner.c_str(),
                seconds, runner.started(), runner.cached());
    if (over)
        throw Error("bench: a cell's transient count is over its bound in bench/sweeps.toml");
    return 0;
}

int run_liberty(const FlowOptions& options)
{
    std::string root = project_root();
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    Kit kit = kit_from_environment();
    require_cells_in_cdl(kit, cells);
    KitCorner kit_corner_entry = kit_corner(kit, root + "/bench/corners.toml", options.corner);
    liberty::Group kit_library = liberty::read_file(kit_corner_entry.liberty);
    std::string corner = corner_name(options);
    std::string lib_dir = options.build_dir + "/lib/" + corner;

    std::string comment = "/* rageta " + corner + ": tables, capacitances and netlists from ngspice runs on the kit's "
                          "cell netlists at " + options.corner + ".\n";
    if (!options.profile_file.empty()) {
        ageing::MissionProfile profile = ageing::load_profile(options.profile_file);
        comment += "   Aged under mission profile " + profile.name + ": " + format(profile.lifetime_years) +
                   " years, active " + format(profile.active_temperature_k) + " K, standby " +
                   format(profile.standby_temperature_k) + " K, standby to active " +
                   format(profile.standby_to_active_ratio) + ".\n";
        if (profile.calibration)
            comment += "   Stress assumption: " + profile.calibration->assumption + ".\n";
        comment += "   Duty propagation is not built yet, so every input of every cell is at p1 = " +
                   format(unpropagated_p1) + ".\n   PMOS shifts:\n";
        std::string profile_hash = sha256_hex(read_text(options.profile_file));
        for (const std::string& cell : cells) {
            std::string path = options.build_dir + "/bench/" + corner + "/" + cell + ".json";
            nlohmann::json json = nlohmann::json::parse(read_text(path));
            if (json.at("ageing").at("profile_sha256") != profile_hash)
                throw Error(path + ": was benched under another version of " + options.profile_file +
                            "; rerun the bench of " + corner);
            for (const auto& device : json.at("ageing").at("devices"))
                comment += "     " + cell + " " + device.at("device").get<std::string>() + " gate " +
                           device.at("gate").get<std::string>() + " duty " + format(device.at("duty").get<double>()) +
                           " shift " + format(device.at("shift_mv").get<double>(), "%.3f") + " mV\n";
        }
    }
    comment += "*/\n";

    BenchSetup setup;
    setup.header = read_header(kit_library);
    std::vector<CellResult> results;
    for (const std::string& cell : cells) {
        std::string json_path = options.build_dir + "/bench/" + corner + "/" + cell + ".json";
        CellResult result = read_cell_result(json_path);
        if (result.cell != cell || result.corner != corner)
            throw Error(json_path + ": holds " + result.cell + " at " + result.corner);
        results.push_back(result);
    }

    // Write the edge that the tables were measured with, over their slew range
    DriverEdges edges = load_driver_edges(root + "/bench/edge_shape.toml");
    require_header_thresholds(edges, setup.header, root + "/bench/edge_shape.toml");
    std::vector<double> slews;
    for (const CellResult& result : results) {
        for (const ArcResult& arc : result.arcs)
            slews.insert(slews.end(), arc.index_1.begin(), arc.index_1.end());

        // Take both axes of a constraint, as both are input slews
        for (const results::ConstraintResult& constraint : result.constraints) {
            slews.insert(slews.end(), constraint.index_1.begin(), constraint.index_1.end());
            slews.insert(slews.end(), constraint.index_2.begin(), constraint.index_2.end());
        }
    }
    if (slews.empty())
        throw Error("liberty: no table slew to span the driver waveform");
    std::vector<double> span = {*std::min_element(slews.begin(), slews.end()), *std::max_element(slews.begin(), slews.end())};
    liberty::DriverWaveform rise = driver_waveform("rageta_driver_rise", edges.rising, span, setup.header.derate);
    liberty::DriverWaveform fall = driver_waveform("rageta_driver_fall", edges.falling, span, setup.header.derate);

    std::vector<liberty::Group> groups;
    for (size_t i = 0; i < cells.size(); ++i)
        groups.push_back(liberty::rageta_cell(*kit_library.group("cell", cells[i]), results[i],
                                              read_pininfo(kit.cdl, cells[i]), &rise, &fall));
    std::vector<liberty::Group> templates = liberty::derived_templates(kit_library, groups);
    for (liberty::Group& group : liberty::driver_waveform_groups(rise, fall))
        templates.push_back(group);
    write_atomic(lib_dir + "/header.lib",
                 liberty::rageta_header(kit_library, options.library_prefix + "_" + corner, setup.header.vdd, comment, templates));
    for (size_t i = 0; i < cells.size(); ++i)
        write_atomic(lib_dir + "/cells/" + cells[i] + ".lib", liberty::write(groups[i], 1));
    std::printf("liberty: %zu cells of %s written under %s/cells\n", cells.size(), corner.c_str(), lib_dir.c_str());
    return 0;
}

}

namespace rageta::bench {

int run_ageing_report(const FlowOptions& options)
{
    if (options.profile_file.empty())
        throw Error("ageing-report needs --profile");
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    std::string corner = corner_name(options);
    std::vector<report::EntryChange> changes;
    std::vector<report::EntryChange> checked;
    for (const std::string& cell : cells) {
        auto load = [&](const std::string& which) {
            std::string path = options.build_dir + "/bench/" + which + "/" + cell + ".json";
            return read_cell_result(path);
        };
        CellResult aged = load(corner);
        std::vector<report::EntryChange> cell_changes = report::compare_entries(load(options.corner), aged);
        changes.insert(changes.end(), cell_changes.begin(), cell_changes.end());

        bool single_stage = report::single_stage(aged.ageing);
        if (single_stage)
            checked.insert(checked.end(), cell_changes.begin(), cell_changes.end());
        std::printf("ageing: %s is %s\n", cell.c_str(),
                    single_stage ? "single-stage, so its cell_rise must grow" : "multi-stage, so its entries are only listed");
    }

    std::string directory = options.build_dir + "/report/" + corner;
    write_atomic(directory + "/faster_entries.md", report::faster_summary(changes, corner));
    write_atomic(directory + "/entries.csv", report::changes_csv(changes));
    std::vector<report::EntryChange> faster = report::faster_entries(changes);
    std::printf("ageing: %zu of %zu entries of %s get faster with age; listed in %s/faster_entries.md\n",
                faster.size(), changes.size(), corner.c_str(), directory.c_str());

    std::vector<report::EntryChange> violations = report::rising_delay_violations(checked);
    for (const report::EntryChange& v : violations)
        std::printf("ageing: %s %s cell_rise falls with age at (%g ns, %g pF): %.4f ps to %.4f ps\n", v.cell.c_str(),
                    v.arc.c_str(), v.slew, v.load, v.fresh * 1000, v.aged * 1000);
    if (!violations.empty())
        throw Error(std::to_string(violations.size()) + " cell_rise entries driven by the aged PMOS got faster");
    return 0;
}

// Measure the shape of a kit inverter's edge and write it for the bench and signoff
int run_edge_shape(const FlowOptions& options)
{
    std::string root = project_root();
    Kit kit = kit_from_environment();
    KitCorner kit_corner_entry = kit_corner(kit, root + "/bench/corners.toml", options.corner);
    Header header = read_header(liberty::read_file(kit_corner_entry.liberty));
    Sweeps sweeps = load_sweeps(root + "/bench/sweeps.toml");
    Runner runner(kit, options.build_dir, sweeps.timeout_s);
    EdgeCrossings crossings =
        measure_edge_crossings(kit, kit_corner_entry.model_section, header, sweeps, root + "/bench/templates", runner);
    DriverEdges edges = edges_from_crossings(crossings, header.slew_lower, header.slew_upper);

    std::string comment = "# Generated by `rageta edge-shape --corner " + options.corner + " --out " + options.out_file +
                          "` from an ngspice run of the kit's\n"
                          "# sg13g2_inv_1 driving one sg13g2_inv_1 (bench/templates/edge_deck.sp). Rerun the command\n"
                          "# rather than editing; rageta liberty writes both edges into every library.\n"
                          "# Time is in units of each edge's own slew_lower to slew_upper time, from its\n"
                          "# slew_lower crossing; share is the part of the swing that the edge has travelled.\n";
    write_atomic(options.out_file, driver_edges_toml(edges, comment));
    std::printf("edge-shape: written to %s (rising extent %.4g, falling extent %.4g threshold times)\n",
                options.out_file.c_str(), edges.rising.extent(), edges.falling.extent());
    for (size_t i = 0; i < crossings.shares.size(); ++i)
        std::printf("edge-shape: share %.3f  rising %.3f ps  falling %.3f ps\n", crossings.shares[i],
                    crossings.rising[i] * 1e12, crossings.falling[i] * 1e12);
    return 0;
}

}
