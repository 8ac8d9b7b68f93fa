// bench and Liberty stages
#include "bench/flow.hpp"

#include "ageing/profile.hpp"
#include "ageing/reaction_diffusion.hpp"
#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/edge_shape_run.hpp"
#include "bench/kit.hpp"
#include "bench/manifest.hpp"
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
#include "util/text.hpp"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <cstdio>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>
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
Job threshold_job(const Device& device, const BenchSetup& setup, Runner& runner)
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
    return job;
}


// Shift of every aged PMOS from its gate net's duty and its threshold
std::map<std::string, double> device_shifts(const std::vector<ManifestShift>& measured,
                                            const ageing::MissionProfile& profile, double vdd, double tox)
{
    std::map<std::string, double> shifts;
    for (const ManifestShift& device : measured)
        shifts[device.device] = ageing::profile_shift(profile, device.duty, device.vth, vdd, tox);
    return shifts;
}

// A corner name is a kit corner, or a kit corner and a profile of profiles/
FlowOptions corner_options(const std::string& root, const std::string& corner, const FlowOptions& base)
{
    FlowOptions options = base;
    size_t split = corner.find('_');
    options.corner = corner.substr(0, split);
    options.profile_file = split == std::string::npos ? "" : root + "/profiles/" + corner.substr(split + 1) + ".toml";
    if (options.corner.empty() || (split != std::string::npos && split + 1 == corner.size()))
        throw Error("corner '" + corner + "' is neither a kit corner nor KIT_PROFILE");
    return options;
}

// What changes results without entering a job's key
std::vector<ManifestInput> manifest_inputs(const BenchSetup& setup, const std::string& profile_file)
{
    std::vector<ManifestInput> inputs = {{setup.corner, "sweeps", sweeps_digest(setup.sweeps), 0}};
    if (!profile_file.empty())
        inputs.push_back({setup.corner, "profile", sha256_hex(read_text(profile_file)), 0});
    return inputs;
}

// Jobs of one cell whose plan needs no earlier result: an aged corner's
// stress walk and PMOS thresholds, then the bench's own
std::vector<Job> manifest_jobs(const CellInput& input, const Subckt& subckt, const std::vector<PinInfo>& pins,
                               const BenchSetup& setup, bool aged, Runner& runner)
{
    std::vector<Job> jobs;
    if (aged) {
        StressPlan plan = stress_map_plan(subckt, pins, *input.kit_cell, setup.header.vdd, setup.model_section,
                                          setup.header.temperature);
        runner.prepare(plan.job);
        jobs.push_back(plan.job);
        for (const Device& device : subckt.devices)
            if (is_pmos(device))
                jobs.push_back(threshold_job(device, setup, runner));
    }
    CellInput plain = input;
    plain.fresh = nullptr;
    for (const Job& job : independent_jobs({plain}, setup, aged, runner))
        jobs.push_back(job);
    return jobs;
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

std::string netlist_path_in(const std::string& folder, const std::string& corner, const std::string& cell)
{
    return folder + "/" + corner + "/netlist/" + cell + ".sp";
}

std::string netlist_path(const std::string& build, const std::string& corner, const std::string& cell)
{
    return netlist_path_in(build + "/lib", corner, cell);
}

}

double pmos_threshold(const Device& device, const BenchSetup& setup, Runner& runner)
{
    std::vector<Job> jobs = {threshold_job(device, setup, runner)};
    runner.run(jobs);
    double gate = runner.results(jobs[0]).at(0).values.at(0);
    return setup.header.vdd - gate;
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

    BenchSetup setup = bench_setup(root, corner_name(options), kit_corner_entry, kit_library);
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
    std::vector<Subckt> subckts;
    std::vector<std::vector<PinInfo>> cell_pins;
    Manifest manifest;
    for (const std::string& cell : cells) {
        Subckt subckt = read_subckt(kit.spice, cell);
        std::vector<PinInfo> pins = read_pininfo(kit.cdl, cell);
        subckts.push_back(subckt);
        cell_pins.push_back(pins);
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
            std::vector<ManifestShift> measured;
            for (const Device& device : subckt.devices) {
                if (!is_pmos(device))
                    continue;
                ManifestShift entry;
                entry.corner = setup.corner;
                entry.cell = cell;
                entry.device = device.name;
                entry.gate = map.device_gate.at(device.name);
                entry.duty = group_duty(map, entry.gate, p1);
                entry.vth = pmos_threshold(device, setup, runner);
                measured.push_back(entry);
            }
            shifts = device_shifts(measured, *profile, setup.header.vdd, tox);
            for (const ManifestShift& entry : measured)
                record["devices"].push_back({{"device", entry.device}, {"gate", entry.gate}, {"duty", entry.duty},
                                             {"vth_v", entry.vth}, {"shift_mv", shifts.at(entry.device) * 1000}});
            manifest.shifts.insert(manifest.shifts.end(), measured.begin(), measured.end());
            input.netlist = aged_netlist(subckt, shifts, kit.pdk_root);
        }
        write_atomic(netlist_path(options.build_dir, setup.corner, cell), input.netlist);
        inputs.push_back(input);
        ageing_records.push_back(record);
    }

    std::vector<CellResult> results = characterise(inputs, setup, runner);

    // List the jobs that need no earlier result, each of which the bench must have run
    for (size_t i = 0; i < inputs.size(); ++i) {
        std::vector<Job> planned = manifest_jobs(inputs[i], subckts[i], cell_pins[i], setup, profile.has_value(), runner);
        require_jobs_ran(planned, runner.keys());
        add_jobs(manifest, setup.corner, inputs[i].cell, planned);
    }
    manifest.inputs = manifest_inputs(setup, options.profile_file);
    std::string result_dir = options.build_dir + "/bench/" + setup.corner;
    write_atomic(result_dir + "/manifest.txt", manifest_lines(manifest));

    bool over = false;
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

namespace {

// The committed library of a corner must be the one that the manifest lists
void library_problems(const Manifest& committed, const std::string& corner, const FlowOptions& options,
                      std::vector<std::string>& problems)
{
    std::vector<const ManifestLibrary*> libraries;
    for (const ManifestLibrary& library : committed.libraries)
        if (library.corner == corner)
            libraries.push_back(&library);
    if (libraries.size() != 1) {
        problems.push_back(options.manifest_file + ": " + std::to_string(libraries.size()) + " library lines for " +
                           corner + ", where one is needed");
        return;
    }
    std::string path = options.samples_dir + "/" + corner + "/" + libraries[0]->file;
    if (!file_exists(path)) {
        problems.push_back(path + ": committed library missing");
        return;
    }
    std::string digest = sha256_hex(read_text(path));
    if (digest != libraries[0]->digest)
        problems.push_back(path + ": SHA-256 " + digest + " differs from " + options.manifest_file + ":" +
                           std::to_string(libraries[0]->line) + ", " + libraries[0]->digest +
                           ", so the library is not the one built with the manifest");
}

// The aged netlist that the code writes from the listed duties and
// thresholds, or nothing when a PMOS has no shift line
std::string aged_netlist_from(const Subckt& subckt, const std::string& corner, const std::vector<ManifestShift>& measured,
                              const ageing::MissionProfile& profile, double vdd, double tox,
                              const std::string& pdk_root, const std::string& manifest_file,
                              std::vector<std::string>& problems)
{
    std::set<std::string> listed;
    for (const ManifestShift& entry : measured) {
        listed.insert(entry.device);
        const Device* device = nullptr;
        for (const Device& candidate : subckt.devices)
            if (candidate.name == entry.device)
                device = &candidate;
        if (!device || !is_pmos(*device))
            problems.push_back(manifest_file + ":" + std::to_string(entry.line) + ": " + subckt.name +
                               " has no PMOS " + entry.device);
    }
    bool complete = true;
    for (const Device& device : subckt.devices)
        if (is_pmos(device) && !listed.count(device.name)) {
            problems.push_back(manifest_file + ": no shift of " + subckt.name + " " + device.name + " at " + corner);
            complete = false;
        }
    if (!complete)
        return "";
    return aged_netlist(subckt, device_shifts(measured, profile, vdd, tox), pdk_root);
}

}

int run_manifest_check(const FlowOptions& options)
{
    std::string root = project_root();
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    std::vector<std::string> corners;
    std::stringstream list(options.corners);
    for (std::string corner; std::getline(list, corner, ',');)
        if (!trim(corner).empty())
            corners.push_back(trim(corner));
    if (corners.empty())
        throw Error("manifest-check: --corners names no corner");
    Kit kit = kit_from_environment();
    require_cells_in_cdl(kit, cells);
    if (!file_exists(options.manifest_file))
        throw Error(options.manifest_file + ": manifest missing; make samples writes it");
    Manifest committed = parse_manifest(read_text(options.manifest_file), options.manifest_file);
    std::printf("manifest-check: %zu jobs and %zu shifts in %s\n", committed.jobs.size(), committed.shifts.size(),
                options.manifest_file.c_str());

    // Plan every corner and cell without running ngspice
    Runner runner(kit, options.build_dir + "/manifest", load_sweeps(root + "/bench/sweeps.toml").timeout_s);
    Manifest planned;
    std::vector<std::string> problems;
    std::set<std::string> checked_shifts;
    for (const std::string& corner : corners) {
        FlowOptions corner_flow = corner_options(root, corner, options);
        if (corner_name(corner_flow) != corner)
            throw Error("manifest-check: corner " + corner + " names profile " + corner_flow.profile_file +
                        ", whose name differs");
        KitCorner kit_corner_entry = kit_corner(kit, root + "/bench/corners.toml", corner_flow.corner);
        liberty::Group kit_library = liberty::read_file(kit_corner_entry.liberty);
        BenchSetup setup = bench_setup(root, corner, kit_corner_entry, kit_library);
        std::optional<ageing::MissionProfile> profile;
        if (!corner_flow.profile_file.empty())
            profile = ageing::load_profile(corner_flow.profile_file);
        double tox = ageing::read_pmos_oxide_nm(kit.models_dir + "/sg13g2_moslv_parm.lib");
        for (const ManifestInput& input : manifest_inputs(setup, corner_flow.profile_file))
            planned.inputs.push_back(input);

        library_problems(committed, corner, options, problems);

        for (const std::string& cell : cells) {
            const liberty::Group* kit_cell = kit_library.group("cell", cell);
            if (!kit_cell)
                throw Error(kit_corner_entry.liberty + ": kit Liberty has no cell " + cell);
            Subckt subckt = read_subckt(kit.spice, cell);
            std::vector<PinInfo> pins = read_pininfo(kit.cdl, cell);
            std::string path = netlist_path_in(options.samples_dir, corner, cell);
            if (!file_exists(path)) {
                problems.push_back(path + ": committed netlist missing");
                continue;
            }
            std::string netlist = read_text(path);

            // Hold the committed netlist to what the code writes
            std::string expected = subckt.text;
            if (profile) {
                std::vector<ManifestShift> measured = cell_shifts(committed, corner, cell);
                for (const ManifestShift& entry : measured)
                    checked_shifts.insert(corner + "\n" + cell + "\n" + entry.device);
                expected = aged_netlist_from(subckt, corner, measured, *profile, setup.header.vdd, tox, kit.pdk_root,
                                             options.manifest_file, problems);
            }
            if (!expected.empty() && expected != netlist)
                problems.push_back(path + ": differs from the netlist that the code writes" +
                                   std::string(profile ? " from the manifest's duties and thresholds" : "") + ", " +
                                   first_difference(expected, netlist));

            CellInput input;
            input.cell = cell;
            input.kit_cell = kit_cell;
            input.ports = subckt.ports;
            input.netlist = netlist;
            std::vector<Job> jobs = manifest_jobs(input, subckt, pins, setup, profile.has_value(), runner);
            add_jobs(planned, corner, cell, jobs);
            std::printf("manifest-check: %-14s %-18s %4zu jobs planned\n", corner.c_str(), cell.c_str(), jobs.size());
        }
    }

    // Compare both ways
    std::vector<std::string> differences = compare_jobs(committed.jobs, planned.jobs, options.manifest_file);
    problems.insert(problems.end(), differences.begin(), differences.end());
    differences = compare_inputs(committed.inputs, planned.inputs, options.manifest_file);
    problems.insert(problems.end(), differences.begin(), differences.end());
    for (const ManifestLibrary& library : committed.libraries)
        if (std::find(corners.begin(), corners.end(), library.corner) == corners.end())
            problems.push_back(options.manifest_file + ":" + std::to_string(library.line) + ": library of " +
                               library.corner + ", which is not a checked corner");
    for (const ManifestShift& entry : committed.shifts)
        if (!checked_shifts.count(entry.corner + "\n" + entry.cell + "\n" + entry.device))
            problems.push_back(options.manifest_file + ":" + std::to_string(entry.line) + ": the shift of " +
                               entry.cell + " " + entry.device + " at " + entry.corner + " belongs to no checked "
                               "corner and cell");
    for (const std::string& problem : problems)
        std::printf("manifest-check: MISS %s\n", problem.c_str());
    if (!problems.empty())
        throw Error(std::to_string(problems.size()) + " differences between " + options.manifest_file +
                    " and the code; rebuild the samples with make samples");
    std::printf("manifest-check: every one of %zu planned jobs has the committed key, the sweeps and profiles are "
                "unchanged, and every committed netlist and library is the one listed\n", planned.jobs.size());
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
