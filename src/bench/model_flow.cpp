// model stage
#include "bench/model_flow.hpp"

#include "ageing/compact_model.hpp"
#include "ageing/fit.hpp"
#include "ageing/model_file.hpp"
#include "ageing/model_settings.hpp"
#include "ageing/profile.hpp"
#include "ageing/reaction_diffusion.hpp"
#include "bench/characterise.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sensitivity.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/stress_map.hpp"
#include "proof/unseen_check.hpp"
#include "report/pending.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/sha256.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <iterator>
#include <nlohmann/json.hpp>
#include <set>

namespace rageta::bench {

namespace {

const char* const quantity_order[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

double quantity_value(const Quantities& q, int index)
{
    switch (index) {
    case 0: return q.cell_rise;
    case 1: return q.rise_transition;
    case 2: return q.cell_fall;
    default: return q.fall_transition;
    }
}

// Quantities of an arc that the bench measures, as its tables list them; a
// disable group's transitions are taken from its enable group
std::vector<int> measured_quantities(const std::string& timing_type)
{
    std::vector<std::string> tables = results::arc_tables(timing_type);
    std::vector<int> used;
    for (int q = 0; q < 4; ++q) {
        bool listed = std::find(tables.begin(), tables.end(), quantity_order[q]) != tables.end();
        bool transition = q == 1 || q == 3;
        if (listed && !(timing_type == "three_state_disable" && transition))
            used.push_back(q);
    }
    return used;
}

}

ModelContext model_context(const FlowOptions& options, const std::vector<std::string>& cells,
                           const std::string& command)
{
    if (options.profile_file.empty())
        throw Error(command + " needs --profile");
    std::string root = project_root();
    ModelContext context;
    context.kit = kit_from_environment();
    require_cells_in_cdl(context.kit, cells);
    KitCorner kit_corner_entry = kit_corner(context.kit, root + "/bench/corners.toml", options.corner);
    context.kit_library = liberty::read_file(kit_corner_entry.liberty);
    context.setup = bench_setup(root, options.corner, kit_corner_entry, context.kit_library);
    context.settings = ageing::load_model_settings(root + "/bench/sweeps.toml");
    context.profile = ageing::load_profile(options.profile_file);
    context.profile_sha256 = sha256_hex(read_text(options.profile_file));
    context.tox_nm = ageing::read_pmos_oxide_nm(context.kit.models_dir + "/sg13g2_moslv_parm.lib");
    context.build_dir = options.build_dir;
    return context;
}

// Reference shift of a PMOS at a lifetime of the profile's conditions
double reference_shift(const ageing::MissionProfile& profile, double duty, double years, double vth, double vdd,
                       double tox_nm)
{
    ageing::MissionProfile at = profile;
    at.lifetime_years = years;
    return ageing::profile_shift(at, duty, vth, vdd, tox_nm);
}

namespace {

// Runs of an interval centre: the fresh run, the top run and, with more
// than one group, each group alone at the top run's shift
std::vector<size_t> centre_runs(const std::vector<SensitivityRun>& runs, const std::vector<PmosGroup>& groups)
{
    size_t top = top_run(runs);
    std::vector<size_t> chosen = {0, top};
    if (groups.size() < 2)
        return chosen;
    for (const PmosGroup& group : groups) {
        size_t found = alone_run(runs, group.gate, top);
        if (found == 0)
            throw Error("sensitivity runs: no run shifts group " + group.gate + " alone at the top level");
        chosen.push_back(found);
    }
    return chosen;
}

}

ModelCell model_cell(const std::string& cell, const ModelContext& context, Runner& runner)
{
    const BenchSetup& setup = context.setup;
    const ageing::ModelSettings& settings = context.settings;
    const ageing::MissionProfile& profile = context.profile;
    ModelCell work;
    work.subckt = read_subckt(context.kit.spice, cell);
    work.pins = read_pininfo(context.kit.cdl, cell);
    work.kit_cell = context.kit_library.group("cell", cell);
    if (!work.kit_cell)
        throw Error("kit Liberty has no cell " + cell);
    std::string fresh_path = context.build_dir + "/bench/" + setup.corner + "/" + cell + ".json";
    if (!file_exists(fresh_path))
        throw Error(fresh_path + ": missing; bench the fresh corner " + setup.corner + " before its model");
    work.fresh = read_cell_result(fresh_path);
    work.input.cell = cell;
    work.input.kit_cell = work.kit_cell;
    work.input.ports = work.subckt.ports;
    work.input.netlist = work.subckt.text;

    // Group the PMOS devices by gate net, with their thresholds
    StressMap map = measure_stress_map(work.subckt, work.pins, *work.kit_cell, setup.header.vdd, setup.model_section,
                                       setup.header.temperature, runner);
    std::map<std::string, double> device_vth;
    for (const Device& device : work.subckt.devices)
        if (is_pmos(device))
            device_vth[device.name] = pmos_threshold(device, setup, runner);
    work.groups = pmos_groups(work.subckt, map, device_vth);
    double vth_sum = 0;
    for (const auto& [device, vth] : device_vth)
        vth_sum += vth;
    double sigma = settings.variation_fraction * vth_sum / static_cast<double>(device_vth.size());

    ageing::CellModel& model = work.model;
    model.cell = cell;
    model.corner = setup.corner;
    model.profile = profile.name;
    model.profile_sha256 = context.profile_sha256;
    model.exponent = ageing::model_exponent();
    model.vdd = setup.header.vdd;
    model.tox_nm = context.tox_nm;
    model.lifetime_years = profile.lifetime_years;
    model.sigma = sigma;

    // Fit A and gamma of each group to the reference over the training list
    for (const PmosGroup& group : work.groups) {
        std::vector<ageing::ShiftSample> samples;
        ageing::GroupModel entry;
        entry.gate = group.gate;
        entry.devices = group.devices;
        entry.vth = group.vth;
        for (const std::string& device : group.devices) {
            entry.device_vth.push_back(device_vth.at(device));
            for (double duty : settings.train_duties)
                for (double years : settings.train_years)
                    for (double sigmas : settings.train_delta_sigmas) {
                        double delta = sigmas * sigma;
                        samples.push_back({duty, years * ageing::seconds_per_year, delta,
                                           reference_shift(profile, duty, years, device_vth.at(device) + delta,
                                                           setup.header.vdd, context.tox_nm)});
                    }
        }
        ageing::ShiftFit fit = ageing::fit_shift(
            samples, {settings.shift_rms_mv * 1e-3, settings.shift_relative_error},
            cell + " group " + group.gate + " under " + profile.name);
        entry.shift = {fit.a, fit.gamma};
        entry.a_error = fit.a_error;
        entry.gamma_error = fit.gamma_error;
        entry.rms = fit.rms;
        entry.worst = fit.worst;
        entry.points = fit.points;
        model.groups.push_back(entry);
    }

    // Shift levels of the bench from the reference
    std::vector<std::map<std::string, double>> level_shifts;
    for (const ageing::Level& level : settings.levels) {
        std::map<std::string, double> shifts;
        for (const PmosGroup& group : work.groups)
            shifts[group.gate] =
                reference_shift(profile, level.duty, level.years, group.vth, setup.header.vdd, context.tox_nm);
        level_shifts.push_back(shifts);
    }
    const ageing::Level& cross = settings.levels.at(settings.cross_level);
    std::map<std::string, double> cross_minus, cross_plus;
    for (const PmosGroup& group : work.groups) {
        cross_minus[group.gate] =
            reference_shift(profile, cross.duty, cross.years, group.vth - sigma, setup.header.vdd, context.tox_nm);
        cross_plus[group.gate] =
            reference_shift(profile, cross.duty, cross.years, group.vth + sigma, setup.header.vdd, context.tox_nm);
    }
    model.runs = plan_sensitivity_runs(work.groups, level_shifts, cross_minus, cross_plus, sigma);
    std::vector<std::map<std::string, double>> offsets;
    for (const SensitivityRun& run : model.runs)
        offsets.push_back(run_offsets(work.subckt, work.groups, run));
    work.run_indices[centre_point] = centre_runs(model.runs, work.groups);
    for (size_t r = 0; r < model.runs.size(); ++r) {
        work.run_indices[full_point].push_back(r);
        if (model.runs[r].delta != 0)
            continue;
        bool all = true;
        for (const auto& [gate, shift] : model.runs[r].shift)
            all = all && shift > 0;
        bool centre = std::count(work.run_indices[centre_point].begin(), work.run_indices[centre_point].end(), r);
        if (r == 0 || all || centre)
            work.run_indices[shift_point].push_back(r);
    }
    model.added_point_runs = work.run_indices[shift_point];
    for (int kind = 0; kind < 3; ++kind) {
        std::vector<std::map<std::string, double>> kind_offsets;
        for (size_t r : work.run_indices[kind])
            kind_offsets.push_back(offsets.at(r));
        work.controls[kind] = offset_control(work.subckt, kind_offsets, setup.templates_dir);
    }

    // Every arc starts on the 3 by 3 sub-grid of its template
    for (size_t arc_index = 0; arc_index < work.fresh.arcs.size(); ++arc_index) {
        const ArcResult& arc = work.fresh.arcs[arc_index];
        if (arc.plan.timing_type != "combinational" && !is_three_state_arc(arc.plan.timing_type))
            throw Error(cell + ": arc " + arc.plan.related + "->" + arc.plan.output + " of type " +
                        arc.plan.timing_type + " has no sensitivity bench yet");
        ModelArc arc_work;
        arc_work.arc = arc_index;
        std::string where = cell + " " + arc.plan.related + "->" + arc.plan.output;
        arc_work.sub_slews = arc_work.slews = sub_grid(arc.plan.index_1, where);
        arc_work.sub_loads = arc_work.loads = sub_grid(arc.plan.index_2, where);
        auto own = work.fresh.pins.find(arc.plan.output);
        if (own != work.fresh.pins.end()) {
            arc_work.rise_offset = own->second.rise;
            arc_work.fall_offset = own->second.fall;
        }
        for (auto& measured : arc_work.measured)
            measured.resize(arc.plan.states.size());
        work.arcs.push_back(arc_work);
    }
    return work;
}

namespace {

using Point = std::pair<double, double>;

// Values of one quantity over the runs at a point, at the side state that
// the table holds there (the slowest fresh one), or nothing when no state
// measures it
struct PointValuesOf {
    int state = -1;
    std::vector<double> values;
};

PointValuesOf values_at(const std::vector<std::map<Point, std::vector<Quantities>>>& measured, const Point& point,
                        int q)
{
    std::vector<double> fresh;
    for (const auto& state : measured)
        fresh.push_back(quantity_value(state.at(point).at(0), q));
    PointValuesOf chosen;
    chosen.state = slowest_state(fresh);
    if (chosen.state >= 0)
        for (const Quantities& run : measured[chosen.state].at(point))
            chosen.values.push_back(quantity_value(run, q));
    return chosen;
}

PointKind grid_kind(const ModelArc& arc, const Point& point)
{
    bool on_sub_grid = std::count(arc.sub_slews.begin(), arc.sub_slews.end(), point.first) &&
                       std::count(arc.sub_loads.begin(), arc.sub_loads.end(), point.second);
    return on_sub_grid ? full_point : shift_point;
}

std::vector<SensitivityRun> runs_of(const ModelCell& work, PointKind kind)
{
    std::vector<SensitivityRun> runs;
    for (size_t r : work.run_indices[kind])
        runs.push_back(work.model.runs[r]);
    return runs;
}

std::string point_text(const std::string& where, const Point& point)
{
    char text[96];
    std::snprintf(text, sizeof(text), " at (%g ns, %g pF)", point.first, point.second);
    return where + text;
}

}

// Plan the jobs of the points that an arc still needs, six points a job
std::vector<Job> round_jobs(ModelCell& work, const ModelContext& context, Runner& runner)
{
    const size_t points_per_job = 6;
    std::vector<Job> jobs;
    for (ModelArc& arc_work : work.arcs) {
        arc_work.jobs.clear();
        if (arc_work.done)
            continue;
        const ArcResult& arc = work.fresh.arcs.at(arc_work.arc);
        std::array<std::vector<Point>, 3> needed;
        std::set<Point> on_grid;
        for (double slew : arc_work.slews)
            for (double load : arc_work.loads) {
                Point point{slew, load};
                on_grid.insert(point);
                PointKind kind = grid_kind(arc_work, point);
                if (!arc_work.measured[kind].at(0).count(point))
                    needed[kind].push_back(point);
            }
        for (const Point& point : grid_and_centres(arc_work.slews, arc_work.loads))
            if (!on_grid.count(point) && !arc_work.measured[centre_point].at(0).count(point))
                needed[centre_point].push_back(point);
        for (int kind = 0; kind < 3; ++kind) {
            size_t run_count = work.run_indices[kind].size();
            for (size_t state = 0; state < arc.plan.states.size(); ++state)
                for (size_t first = 0; first < needed[kind].size(); first += points_per_job) {
                    std::vector<Point> points(
                        needed[kind].begin() + first,
                        needed[kind].begin() + std::min(needed[kind].size(), first + points_per_job));
                    Job job = custom_state_job(work.input, arc.plan, state, points, context.setup,
                                               arc_work.rise_offset, arc_work.fall_offset, work.controls[kind]);
                    const char* names[3] = {" sensitivity ", " sensitivity shifts ", " sensitivity centres "};
                    job.name = work.model.cell + names[kind] + arc.plan.related + "->" + arc.plan.output + " " +
                               arc.plan.timing_type + " state " + std::to_string(state) + " (" +
                               context.setup.corner + ")";
                    job.points = static_cast<int>(points.size() * run_count);
                    runner.prepare(job);
                    arc_work.jobs.push_back({static_cast<PointKind>(kind), state, points, job});
                    jobs.push_back(job);
                }
        }
    }
    return jobs;
}

// Read a round's results and refine each arc's grid where the top run's
// increment misses half its bound between grid points
void read_round(ModelCell& work, const ModelContext& context, Runner& runner)
{
    const BenchSetup& setup = context.setup;
    const ageing::ModelSettings& settings = context.settings;
    Sweeps increment_sweeps = setup.sweeps;
    increment_sweeps.bound_pct = settings.increment_bound_pct;
    increment_sweeps.bound_ps = settings.increment_bound_ps;
    increment_sweeps.refine_above = settings.refine_above;

    for (ModelArc& arc_work : work.arcs) {
        if (arc_work.done)
            continue;
        const ArcResult& arc = work.fresh.arcs.at(arc_work.arc);
        for (const ModelJob& job : arc_work.jobs) {
            std::vector<PointValues> values = runner.results(job.job);
            size_t count = job.points.size();
            size_t run_count = work.run_indices[job.kind].size();
            auto& measured = arc_work.measured[job.kind];
            if (values.size() != count * run_count)
                throw Error(job.job.run_dir + ": " + std::to_string(values.size()) + " points, expected " +
                            std::to_string(count * run_count));
            for (const Point& point : job.points)
                measured[job.state][point].assign(run_count, Quantities{});
            for (const PointValues& value : values) {
                size_t run = static_cast<size_t>(value.point) / count;
                const Point& point = job.points.at(static_cast<size_t>(value.point) % count);
                std::string where = job.job.run_dir + "/deck.sp run " + std::to_string(run);
                measured[job.state][point][run] =
                    custom_state_quantities(work.input, arc.plan, job.state, value.values, setup, where);
            }
            arc_work.transients += custom_state_transients(arc.plan) * static_cast<long>(count * run_count);
        }

        // Increments of the top run and of each group alone at its shift, on
        // the grid from the fitted S and simulated at the centres
        const std::vector<size_t>& centre_indices = work.run_indices[centre_point];
        size_t sets = centre_indices.size() - 1;
        std::vector<int> used_quantities = measured_quantities(arc.plan.timing_type);
        std::array<bool, 4> used = {false, false, false, false};
        std::vector<std::array<std::vector<std::vector<double>>, 4>> tables(sets);
        std::vector<std::map<Point, std::array<double, 4>>> centres(sets);
        std::string arc_where = work.model.cell + " " + arc.plan.related + "->" + arc.plan.output + " " +
                                arc.plan.timing_type;
        for (size_t set = 0; set < sets; ++set) {
            for (int q = 0; q < 4; ++q)
                tables[set][q].assign(arc_work.slews.size(), std::vector<double>(arc_work.loads.size(), 0.0));
            for (size_t i = 0; i + 1 < arc_work.slews.size(); ++i)
                for (size_t j = 0; j + 1 < arc_work.loads.size(); ++j)
                    centres[set][interval_centre(arc_work.slews, arc_work.loads, i, j)] = {0, 0, 0, 0};
        }
        for (int q : used_quantities) {
            used[q] = true;
            for (size_t i = 0; i < arc_work.slews.size(); ++i)
                for (size_t j = 0; j < arc_work.loads.size(); ++j) {
                    Point point{arc_work.slews[i], arc_work.loads[j]};
                    std::string where = point_text(arc_where + " " + quantity_order[q], point);
                    PointKind kind = grid_kind(arc_work, point);
                    PointValuesOf chosen = values_at(arc_work.measured[kind], point, q);
                    if (chosen.state < 0)
                        throw Error(where + ": no side state measures it");
                    PointFit fit = fit_point(work.groups, runs_of(work, kind), chosen.values, where);
                    for (size_t set = 0; set < sets; ++set) {
                        const SensitivityRun& run = work.model.runs[centre_indices[set + 1]];
                        double increment = 0;
                        for (size_t g = 0; g < work.groups.size(); ++g)
                            increment += fit.sensitivity[g] * run.shift.at(work.groups[g].gate);
                        tables[set][q][i][j] = increment;
                    }
                }
            for (size_t set = 0; set < sets; ++set)
                for (auto& [point, values] : centres[set]) {
                    PointValuesOf chosen = values_at(arc_work.measured[centre_point], point, q);
                    if (chosen.state < 0)
                        throw Error(point_text(arc_where + " " + quantity_order[q], point) +
                                    ": no side state measures it");
                    values[q] = chosen.values.at(set + 1) - chosen.values.at(0);
                }
        }

        // Refine on the top run first, then on each group alone, within one budget an axis
        int room = settings.max_added_per_axis;
        GridRefinement refinement;
        for (size_t set = 0; set < sets; ++set) {
            int slew_room = room - arc_work.added_slews - static_cast<int>(refinement.slews.size());
            int load_room = room - arc_work.added_loads - static_cast<int>(refinement.loads.size());
            GridRefinement part = refine_grid(arc_work.slews, arc_work.loads, tables[set], centres[set], slew_room,
                                              load_room, increment_sweeps, used);
            if (set == 0 || part.worst.ratio > refinement.worst.ratio)
                refinement.worst = part.worst;
            for (double slew : part.slews)
                if (std::find(refinement.slews.begin(), refinement.slews.end(), slew) == refinement.slews.end())
                    refinement.slews.push_back(slew);
            for (double load : part.loads)
                if (std::find(refinement.loads.begin(), refinement.loads.end(), load) == refinement.loads.end())
                    refinement.loads.push_back(load);
            refinement.added.insert(refinement.added.end(), part.added.begin(), part.added.end());
            refinement.unresolved.insert(refinement.unresolved.end(), part.unresolved.begin(), part.unresolved.end());
        }
        if (refinement.slews.empty() && refinement.loads.empty()) {
            arc_work.done = true;
            arc_work.unresolved = refinement.unresolved;
            arc_work.worst = refinement.worst;
            continue;
        }
        for (double slew : refinement.slews)
            arc_work.slews.insert(std::upper_bound(arc_work.slews.begin(), arc_work.slews.end(), slew), slew);
        for (double load : refinement.loads)
            arc_work.loads.insert(std::upper_bound(arc_work.loads.begin(), arc_work.loads.end(), load), load);
        arc_work.added_slews += static_cast<int>(refinement.slews.size());
        arc_work.added_loads += static_cast<int>(refinement.loads.size());
        arc_work.added.insert(arc_work.added.end(), refinement.added.begin(), refinement.added.end());
    }
}

void fit_cell(ModelCell& work, const ModelContext& context, Runner& runner)
{
    const BenchSetup& setup = context.setup;
    const ageing::ModelSettings& settings = context.settings;
    ageing::CellModel& model = work.model;
    CoefficientLimits limits{settings.increment_bound_pct, settings.increment_bound_ps, setup.sweeps.bound_pct,
                             setup.sweeps.bound_ps, settings.coefficient_residual_share,
                             settings.coefficient_error_share};
    work.transients = 0;

    for (ModelArc& arc_work : work.arcs) {
        const ArcResult& arc = work.fresh.arcs.at(arc_work.arc);
        ageing::ArcModel entry;
        entry.related = arc.plan.related;
        entry.output = arc.plan.output;
        entry.timing_type = arc.plan.timing_type;
        entry.when = arc.plan.when;
        entry.timing_index = arc.plan.timing_index;
        entry.slews = arc_work.slews;
        entry.loads = arc_work.loads;
        entry.transients = arc_work.transients;
        for (const results::AddedPoint& added : arc_work.added)
            entry.added.push_back(added.axis + " " + std::to_string(added.value) + ": " + added.reason);
        entry.unresolved = arc_work.unresolved;
        work.transients += arc_work.transients;
        std::string arc_where = work.model.cell + " " + ageing::arc_name(entry);

        for (int q : measured_quantities(arc.plan.timing_type)) {
            ageing::QuantityFit fit;
            fit.name = quantity_order[q];
            auto blank = [&]() {
                Table2 table;
                table.index_1 = arc_work.slews;
                table.index_2 = arc_work.loads;
                table.values.assign(arc_work.slews.size(), std::vector<double>(arc_work.loads.size(), 0.0));
                return table;
            };
            for (const ageing::GroupModel& group : model.groups) {
                fit.model.sensitivity[group.gate] = blank();
                fit.sensitivity_error[group.gate] = blank();
            }
            Table2 sub;
            sub.index_1 = arc_work.sub_slews;
            sub.index_2 = arc_work.sub_loads;
            sub.values.assign(sub.index_1.size(), std::vector<double>(sub.index_2.size(), 0.0));
            fit.model.beta = sub;
            fit.beta_error = sub;
            fit.rms = blank();
            fit.state.assign(arc_work.slews.size(), std::vector<int>(arc_work.loads.size(), -1));
            fit.runs.assign(arc_work.slews.size(), std::vector<std::vector<double>>(arc_work.loads.size()));

            for (size_t i = 0; i < arc_work.slews.size(); ++i)
                for (size_t j = 0; j < arc_work.loads.size(); ++j) {
                    Point point{arc_work.slews[i], arc_work.loads[j]};
                    std::string where = point_text(arc_where + " " + fit.name, point);
                    PointKind kind = grid_kind(arc_work, point);
                    PointValuesOf chosen = values_at(arc_work.measured[kind], point, q);
                    if (chosen.state < 0)
                        throw Error(where + ": no side state measures it");
                    fit.state[i][j] = chosen.state;
                    fit.runs[i][j] = chosen.values;

                    // The fresh run must agree with the table where the table has an entry
                    auto si = std::find(arc.index_1.begin(), arc.index_1.end(), point.first);
                    auto lj = std::find(arc.index_2.begin(), arc.index_2.end(), point.second);
                    if (si != arc.index_1.end() && lj != arc.index_2.end()) {
                        double table = arc.tables.at(fit.name).at(si - arc.index_1.begin()).at(lj - arc.index_2.begin());
                        if (std::fabs(chosen.values[0] - table) > std::max(1e-3 * std::fabs(table), 1e-4))
                            throw Error(where + ": the fresh run gives " + std::to_string(chosen.values[0] * 1000) +
                                        " ps where the fresh table holds " + std::to_string(table * 1000) + " ps");
                    }

                    std::vector<SensitivityRun> kind_runs = runs_of(work, kind);
                    PointFit solved = fit_point(work.groups, kind_runs, chosen.values, where);
                    for (size_t g = 0; g < model.groups.size(); ++g) {
                        fit.model.sensitivity[model.groups[g].gate].values[i][j] = solved.sensitivity[g];
                        fit.sensitivity_error[model.groups[g].gate].values[i][j] = solved.sensitivity_error[g];
                    }
                    if (kind == full_point) {
                        size_t si = std::find(arc_work.sub_slews.begin(), arc_work.sub_slews.end(), point.first) -
                                    arc_work.sub_slews.begin();
                        size_t lj = std::find(arc_work.sub_loads.begin(), arc_work.sub_loads.end(), point.second) -
                                    arc_work.sub_loads.begin();
                        fit.model.beta.values[si][lj] = solved.beta;
                        fit.beta_error.values[si][lj] = solved.beta_error;
                    }
                    double sum = 0;
                    for (double residual : solved.residuals)
                        sum += residual * residual;
                    fit.rms.values[i][j] = std::sqrt(sum / static_cast<double>(solved.residuals.size() - 1));
                    PointMisses misses = point_misses(solved, work.groups, kind_runs, chosen.values, limits, where);
                    entry.misses.insert(entry.misses.end(), misses.ageing.begin(), misses.ageing.end());
                    entry.variation_misses.insert(entry.variation_misses.end(), misses.variation.begin(),
                                                  misses.variation.end());
                }

            // Compare the paper's scalar form at the profile's end-of-life shift, duty 0.5
            double worst_ps = 0, worst_pct = 0;
            for (size_t i = 0; i < arc_work.slews.size(); ++i)
                for (size_t j = 0; j < arc_work.loads.size(); ++j) {
                    double table_form = 0, scalar_form = 0;
                    for (const ageing::GroupModel& group : model.groups) {
                        double shift = ageing::model_shift(group.shift, 0.5,
                                                           model.lifetime_years * ageing::seconds_per_year, 0);
                        const Table2& sensitivity = fit.model.sensitivity.at(group.gate);
                        table_form += sensitivity.values[i][j] * shift;
                        scalar_form += ageing::scalar_value(sensitivity) * shift;
                    }
                    double difference = std::fabs(scalar_form - table_form) * 1000;
                    if (difference > worst_ps) {
                        worst_ps = difference;
                        worst_pct = table_form != 0 ? difference / std::fabs(table_form * 1000) * 100 : INFINITY;
                    }
                }
            fit.scalar_difference_ps = worst_ps;
            fit.scalar_difference_pct = worst_pct;
            entry.quantities.push_back(fit);
        }
        // A centre still past the whole increment bound is a miss of S
        if (arc_work.worst.ratio > 1) {
            char text[320];
            std::snprintf(text, sizeof(text),
                          "%s: the interval centre %s at (%g ns, %g pF) has a simulated increment of %.3f ps where "
                          "the grid gives %.3f ps, %.2f of the increment bound, with no index left",
                          arc_where.c_str(), arc_work.worst.quantity.c_str(), arc_work.worst.slew,
                          arc_work.worst.load, arc_work.worst.simulated * 1000, arc_work.worst.interpolated * 1000,
                          arc_work.worst.ratio);
            entry.misses.push_back(text);
        }
        entry.excluded = !entry.misses.empty();
        entry.variation_excluded = !entry.variation_misses.empty();
        {
            const CentrePoint& centre = arc_work.worst;
            char text[256];
            std::snprintf(text, sizeof(text),
                          "%s at (%g ns, %g pF): top increment %.3f ps simulated, %.3f ps interpolated, %.2f of "
                          "the increment bound",
                          centre.quantity.c_str(), centre.slew, centre.load, centre.simulated * 1000,
                          centre.interpolated * 1000, centre.ratio);
            entry.worst_centre = text;
        }
        model.arcs.push_back(entry);
    }
}

std::string model_pending_key(const std::string& cell, const ageing::ArcModel& arc, bool variation)
{
    std::string key = std::string(variation ? "part:model_variation:" : "part:model_arc:") + cell + ":" +
                      arc.related + "->" + arc.output;
    if (arc.timing_type != "combinational")
        key += ":" + arc.timing_type;
    return key;
}

int run_model(const FlowOptions& options)
{
    auto started = std::chrono::steady_clock::now();
    std::string root = project_root();
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    ModelContext context = model_context(options, cells, "model");
    std::string corner = corner_name(options);
    for (const std::string& cell : cells)
        ageing::model_transient_bound(context.settings, cell);

    // Fit the shifts and plan every cell, then run the rounds of all cells together
    Runner runner(context.kit, options.build_dir, context.setup.sweeps.timeout_s);
    std::vector<ModelCell> work;
    for (const std::string& cell : cells)
        work.push_back(model_cell(cell, context, runner));
    for (int round = 1;; ++round) {
        std::vector<Job> jobs;
        for (ModelCell& cell : work)
            for (const Job& job : round_jobs(cell, context, runner))
                jobs.push_back(job);
        if (jobs.empty())
            break;
        std::cout << "model: " << corner << " sensitivity round " << round << ", " << jobs.size() << " jobs"
                  << std::endl;
        runner.run(jobs, corner + " sensitivities");
        for (ModelCell& cell : work)
            read_round(cell, context, runner);
    }

    bool over = false;
    std::vector<std::string> excluded;
    for (ModelCell& cell : work) {
        fit_cell(cell, context, runner);
        const ageing::CellModel& model = cell.model;
        std::string path = options.build_dir + "/model/" + corner + "/" + model.cell + ".json";
        write_atomic(path, ageing::to_json(model).dump(1) + "\n");

        for (const ageing::GroupModel& group : model.groups)
            std::printf("model: %-16s group %-6s A %.6e +- %.2e V/s^n, gamma %.4f +- %.4f /V, shift fit rms %.3g mV "
                        "worst %.3g mV over %zu points\n",
                        model.cell.c_str(), group.gate.c_str(), group.shift.a, group.a_error, group.shift.gamma,
                        group.gamma_error, group.rms * 1000, group.worst * 1000, group.points);
        for (const ageing::ArcModel& arc : model.arcs) {
            std::printf("model: %-16s %-28s grid %zu by %zu, %ld transients\n", model.cell.c_str(),
                        ageing::arc_name(arc).c_str(), arc.slews.size(), arc.loads.size(), arc.transients);
            for (const ageing::QuantityFit& fit : arc.quantities) {
                double worst_rms = 0;
                for (const auto& row : fit.rms.values)
                    for (double value : row)
                        worst_rms = std::max(worst_rms, value);
                std::printf("model: %-16s %-28s %-15s worst rms %.3f ps, scalar form off by %.3f ps (%.1f %%)\n",
                            model.cell.c_str(), ageing::arc_name(arc).c_str(), fit.name.c_str(), worst_rms * 1000,
                            fit.scalar_difference_ps, fit.scalar_difference_pct);
            }
            for (const std::string& miss : arc.unresolved)
                std::printf("model: %s %s centre past refine_above of the increment bound, no index left: %s\n",
                            model.cell.c_str(), ageing::arc_name(arc).c_str(), miss.c_str());
            std::printf("model: %-16s %-28s worst centre %s\n", model.cell.c_str(), ageing::arc_name(arc).c_str(),
                        arc.worst_centre.c_str());
            for (const std::string& miss : arc.misses)
                std::printf("model: MISS ageing %s\n", miss.c_str());
            for (const std::string& miss : arc.variation_misses)
                std::printf("model: MISS variation %s\n", miss.c_str());
            if (arc.excluded)
                excluded.push_back(model.cell + " " + ageing::arc_name(arc) + " (ageing and variation)");
            else if (arc.variation_excluded)
                excluded.push_back(model.cell + " " + ageing::arc_name(arc) + " (variation)");
        }
        long bound = ageing::model_transient_bound(context.settings, model.cell);
        std::printf("model: %-16s %-14s %5ld sensitivity transients (bound %ld)%s, written to %s\n",
                    model.cell.c_str(), corner.c_str(), cell.transients, bound, cell.transients > bound ? " OVER" : "",
                    path.c_str());
        over = over || cell.transients > bound;
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("model: %s wall time %.1f s, %d ngspice jobs started, %d from the cache\n", corner.c_str(), seconds,
                runner.started(), runner.cached());
    for (const std::string& arc : excluded)
        std::printf("model: %s is left out of the model\n", arc.c_str());
    if (over)
        throw Error("model: a cell's sensitivity transients are over their bound in bench/sweeps.toml");

    // Every arc left out stands on the pending list, and no other arc of these cells
    std::string pending_path = root + "/signoff/pending";
    std::set<std::string> rows;
    for (const report::PendingRow& row : report::parse_pending(read_text(pending_path), pending_path))
        rows.insert(row.key);
    std::vector<std::string> problems;
    for (const ModelCell& cell : work)
        for (const ageing::ArcModel& arc : cell.model.arcs) {
            for (bool variation : {false, true}) {
                std::string key = model_pending_key(cell.model.cell, arc, variation);
                bool out = variation ? arc.variation_excluded && !arc.excluded : arc.excluded;
                if (out && !rows.count(key))
                    problems.push_back(key + " is left out of the model but has no row in " + pending_path);
                if (!out && rows.count(key))
                    problems.push_back(key + " stands in " + pending_path + " but its coefficients are in the model");
            }
        }
    for (const std::string& problem : problems)
        std::printf("model: MISS %s\n", problem.c_str());
    if (!problems.empty())
        throw Error("model: the pending list does not match the arcs left out of the model");
    return 0;
}

}

namespace rageta::bench {

namespace {

std::string duty_text(const std::map<std::string, double>& duties)
{
    std::string text;
    for (const auto& [gate, duty] : duties) {
        char entry[64];
        std::snprintf(entry, sizeof(entry), "%s%s %g", text.empty() ? "" : " ", gate.c_str(), duty);
        text += entry;
    }
    return text;
}

struct UnseenJob {
    size_t cell = 0;
    size_t arc = 0;
    size_t state = 0;
    size_t point = 0;
    Job job;
};

}

int run_unseen_check(const FlowOptions& options)
{
    auto started = std::chrono::steady_clock::now();
    std::vector<std::string> cells = load_cell_list(options.cells_file);
    ModelContext context = model_context(options, cells, "unseen-check");
    const Kit& kit = context.kit;
    const liberty::Group& kit_library = context.kit_library;
    const BenchSetup& setup = context.setup;
    const ageing::ModelSettings& settings = context.settings;
    std::string corner = corner_name(options);
    Runner runner(kit, options.build_dir, setup.sweeps.timeout_s);

    // Read each cell's model and its fresh tables
    struct CellWork {
        ageing::CellModel model;
        CellResult fresh;
        Subckt subckt;
        CellInput input;
        std::vector<const ageing::UnseenPoint*> points;
        long transients = 0;
    };
    std::vector<CellWork> work;
    std::vector<std::string> arcs, excluded;
    for (const std::string& cell : cells) {
        CellWork entry;
        entry.model = ageing::read_cell_model(options.build_dir + "/model/" + corner + "/" + cell + ".json");
        if (entry.model.profile_sha256 != context.profile_sha256 || entry.model.corner != setup.corner)
            throw Error(cell + ": the model of " + corner + " was fitted under another profile or corner; rerun make model");
        entry.fresh = read_cell_result(options.build_dir + "/bench/" + setup.corner + "/" + cell + ".json");
        entry.subckt = read_subckt(kit.spice, cell);
        entry.input.cell = cell;
        entry.input.kit_cell = kit_library.group("cell", cell);
        entry.input.ports = entry.subckt.ports;
        entry.input.netlist = entry.subckt.text;
        for (const ageing::UnseenPoint& point : settings.unseen)
            if (point.cell == cell)
                entry.points.push_back(&point);
        if (entry.points.empty())
            throw Error("bench/sweeps.toml: no unseen point of " + cell);
        if (entry.model.arcs.size() != entry.fresh.arcs.size())
            throw Error(cell + ": the model holds " + std::to_string(entry.model.arcs.size()) + " arcs, the fresh result " +
                        std::to_string(entry.fresh.arcs.size()));
        for (const ageing::ArcModel& arc : entry.model.arcs) {
            arcs.push_back(cell + " " + ageing::arc_name(arc));
            if (arc.excluded)
                excluded.push_back(cell + " " + ageing::arc_name(arc) + " (ageing and variation)");
            else if (arc.variation_excluded)
                excluded.push_back(cell + " " + ageing::arc_name(arc) + " (variation)");
        }
        work.push_back(entry);
    }

    // Three runs a point: fresh, aged, and aged with delta on every transistor
    std::vector<UnseenJob> jobs;
    for (size_t c = 0; c < work.size(); ++c) {
        CellWork& cell = work[c];
        for (size_t p = 0; p < cell.points.size(); ++p) {
            const ageing::UnseenPoint& point = *cell.points[p];
            std::string where = "bench/sweeps.toml:" + std::to_string(point.line);
            std::set<std::string> gates;
            for (const ageing::GroupModel& group : cell.model.groups) {
                gates.insert(group.gate);
                if (!point.duties.count(group.gate))
                    throw Error(where + ": no duty for PMOS group " + group.gate + " of " + cell.model.cell);
            }
            for (const auto& [gate, duty] : point.duties)
                if (!gates.count(gate))
                    throw Error(where + ": " + cell.model.cell + " has no PMOS group " + gate);
            double delta = point.delta_sigmas * cell.model.sigma;
            std::vector<std::map<std::string, double>> runs(3);
            for (const Device& device : cell.subckt.devices) {
                runs[0][device.name] = 0;
                if (!is_pmos(device)) {
                    runs[1][device.name] = 0;
                    runs[2][device.name] = delta;
                    continue;
                }
                const ageing::GroupModel* group = nullptr;
                double vth = 0;
                for (const ageing::GroupModel& candidate : cell.model.groups)
                    for (size_t d = 0; d < candidate.devices.size(); ++d)
                        if (candidate.devices[d] == device.name) {
                            group = &candidate;
                            vth = candidate.device_vth.at(d);
                        }
                if (!group)
                    throw Error(cell.model.cell + ": the model has no group of " + device.name);
                double duty = point.duties.at(group->gate);
                runs[1][device.name] =
                    reference_shift(context.profile, duty, point.years, vth, setup.header.vdd, context.tox_nm);
                runs[2][device.name] = reference_shift(context.profile, duty, point.years, vth + delta,
                                                       setup.header.vdd, context.tox_nm) + delta;
            }
            CustomControl control = offset_control(cell.subckt, runs, setup.templates_dir);
            for (size_t a = 0; a < cell.fresh.arcs.size(); ++a) {
                const ArcResult& arc = cell.fresh.arcs[a];
                double rise_offset = 0, fall_offset = 0;
                auto own = cell.fresh.pins.find(arc.plan.output);
                if (own != cell.fresh.pins.end()) {
                    rise_offset = own->second.rise;
                    fall_offset = own->second.fall;
                }
                for (size_t state = 0; state < arc.plan.states.size(); ++state) {
                    UnseenJob job{c, a, state, p, {}};
                    job.job = custom_state_job(cell.input, arc.plan, state, {{point.slew, point.load}}, setup,
                                               rise_offset, fall_offset, control);
                    job.job.name = cell.model.cell + " unseen point line " + std::to_string(point.line) + " " +
                                   arc.plan.related + "->" + arc.plan.output + " " + arc.plan.timing_type +
                                   " state " + std::to_string(state);
                    job.job.points = 3;
                    runner.prepare(job.job);
                    cell.transients += 3 * custom_state_transients(arc.plan);
                    jobs.push_back(job);
                }
            }
        }
    }
    std::vector<Job> run_list;
    for (const UnseenJob& job : jobs)
        run_list.push_back(job.job);
    std::cout << "unseen-check: " << corner << ", " << run_list.size() << " jobs" << std::endl;
    runner.run(run_list, corner + " unseen points");

    // Compare each quantity with the model at the state that the table holds
    std::vector<proof::UnseenValue> values;
    for (size_t c = 0; c < work.size(); ++c) {
        CellWork& cell = work[c];
        std::map<std::string, ageing::GroupShift> shifts = ageing::group_shifts(cell.model);
        for (size_t p = 0; p < cell.points.size(); ++p) {
            const ageing::UnseenPoint& point = *cell.points[p];
            double delta = point.delta_sigmas * cell.model.sigma;
            for (size_t a = 0; a < cell.fresh.arcs.size(); ++a) {
                const ArcResult& arc = cell.fresh.arcs[a];
                const ageing::ArcModel& arc_model = cell.model.arcs[a];
                if (arc_model.related != arc.plan.related || arc_model.output != arc.plan.output ||
                    arc_model.timing_type != arc.plan.timing_type)
                    throw Error(cell.model.cell + ": the model's arc " + ageing::arc_name(arc_model) +
                                " is not the fresh result's arc in that place");
                std::vector<std::vector<Quantities>> measured;
                for (const UnseenJob& job : jobs) {
                    if (job.cell != c || job.point != p || job.arc != a)
                        continue;
                    std::vector<PointValues> results = runner.results(job.job);
                    if (results.size() != 3)
                        throw Error(job.job.run_dir + ": expected 3 runs");
                    std::vector<Quantities> runs(3);
                    for (const PointValues& result : results)
                        runs.at(result.point) = custom_state_quantities(
                            cell.input, arc.plan, job.state, result.values, setup,
                            job.job.run_dir + "/deck.sp run " + std::to_string(result.point));
                    measured.push_back(runs);
                }
                for (const ageing::QuantityFit& fit : arc_model.quantities) {
                    int q = static_cast<int>(std::find(std::begin(quantity_order), std::end(quantity_order), fit.name) -
                                             std::begin(quantity_order));
                    std::vector<double> fresh;
                    for (const std::vector<Quantities>& state : measured)
                        fresh.push_back(quantity_value(state[0], q));
                    int chosen = slowest_state(fresh);
                    if (chosen < 0)
                        throw Error(cell.model.cell + " " + ageing::arc_name(arc_model) + " " + fit.name +
                                    ": no side state measures it at sweeps line " + std::to_string(point.line));
                    Table2 table{arc.index_1, arc.index_2, arc.tables.at(fit.name)};
                    std::string where = cell.model.cell + " " + ageing::arc_name(arc_model) + " " + fit.name;
                    proof::UnseenValue value;
                    value.cell = cell.model.cell;
                    value.arc = ageing::arc_name(arc_model);
                    value.arc_class = arc_model.timing_type;
                    value.quantity = fit.name;
                    value.transition = q == 1 || q == 3;
                    value.line = point.line;
                    value.slew = point.slew;
                    value.load = point.load;
                    value.years = point.years;
                    value.delta = delta;
                    value.duties = duty_text(point.duties);
                    value.fresh = quantity_value(measured[chosen][0], q);
                    value.aged = quantity_value(measured[chosen][1], q);
                    value.varied = quantity_value(measured[chosen][2], q);
                    value.table = interpolate(table, point.slew, point.load);
                    double seconds = point.years * ageing::seconds_per_year;
                    value.predicted = value.table + ageing::model_change(fit.model, shifts, point.duties, seconds,
                                                                         delta, point.slew, point.load, where);
                    value.predicted_increment =
                        ageing::model_increment(fit.model, shifts, point.duties, seconds, point.slew, point.load, where);
                    value.gate_increment = !arc_model.excluded;
                    value.gate_whole = !arc_model.excluded && !arc_model.variation_excluded;
                    values.push_back(value);
                }
            }
        }
    }

    // Report, then fail on any miss
    proof::UnseenLimits limits{settings.unseen_bound_pct, settings.unseen_bound_ps, settings.increment_bound_pct,
                               settings.increment_bound_ps};
    std::vector<std::string> uncompared = proof::uncompared_arcs(arcs, values);
    std::string directory = options.build_dir + "/report/" + corner;
    write_atomic(directory + "/unseen.md",
                 proof::unseen_report(values, limits, uncompared, "Unseen points of " + corner, excluded));
    nlohmann::json json = nlohmann::json::array();
    for (const proof::UnseenValue& value : values)
        json.push_back({{"cell", value.cell}, {"arc", value.arc}, {"class", value.arc_class},
                        {"quantity", value.quantity}, {"line", value.line}, {"slew", value.slew},
                        {"load", value.load}, {"years", value.years}, {"delta", value.delta},
                        {"duties", value.duties}, {"fresh", value.fresh}, {"aged", value.aged},
                        {"varied", value.varied}, {"table", value.table}, {"predicted", value.predicted},
                        {"predicted_increment", value.predicted_increment}});
    write_atomic(directory + "/unseen.json", json.dump(1) + "\n");

    for (const proof::ClassWorst& entry : proof::worst_by_class(values, limits)) {
        if (entry.whole_count > 0) {
            proof::UnseenError whole = proof::unseen_error(values[entry.whole], limits);
            std::printf("unseen-check: %-20s %-10s %3zu gated values, worst %+.3f ps of %.3f ps (%s %s %s line %d)\n",
                        entry.arc_class.c_str(), entry.kind.c_str(), entry.whole_count, whole.error_ps, whole.bound_ps,
                        values[entry.whole].cell.c_str(), values[entry.whole].arc.c_str(),
                        values[entry.whole].quantity.c_str(), values[entry.whole].line);
        }
        if (entry.increment_count > 0) {
            proof::UnseenError increment = proof::unseen_error(values[entry.increment], limits);
            std::printf("unseen-check: %-20s %-10s %3zu gated increments, worst %+.3f ps of %.3f ps (%s %s %s line "
                        "%d)\n",
                        entry.arc_class.c_str(), entry.kind.c_str(), entry.increment_count,
                        increment.increment_error_ps, increment.increment_bound_ps,
                        values[entry.increment].cell.c_str(), values[entry.increment].arc.c_str(),
                        values[entry.increment].quantity.c_str(), values[entry.increment].line);
        }
    }
    bool over = false;
    for (const CellWork& cell : work) {
        long bound = ageing::unseen_transient_bound(settings, cell.model.cell);
        std::printf("unseen-check: %-16s %5ld unseen transients (bound %ld)%s\n", cell.model.cell.c_str(),
                    cell.transients, bound, cell.transients > bound ? " OVER" : "");
        over = over || cell.transients > bound;
    }
    for (const std::string& arc : excluded)
        std::printf("unseen-check: %s is left out of the model and compared all the same\n", arc.c_str());
    for (const std::string& miss : proof::listed_misses(values, limits))
        std::printf("unseen-check: listed miss of an arc left out of the model: %s\n", miss.c_str());
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("unseen-check: %s wall time %.1f s, %d ngspice jobs started, %d from the cache; report %s/unseen.md\n",
                corner.c_str(), seconds, runner.started(), runner.cached(), directory.c_str());

    std::vector<std::string> problems = proof::unseen_problems(values, limits, uncompared);
    for (const std::string& problem : problems)
        std::printf("unseen-check: MISS %s\n", problem.c_str());
    if (!problems.empty())
        throw Error("unseen-check: " + std::to_string(problems.size()) + " misses against the unseen points");
    if (over)
        throw Error("unseen-check: a cell's unseen transients are over their bound in bench/sweeps.toml");
    std::printf("unseen-check: every arc of every cell is within its bounds at its unseen points\n");
    return 0;
}

}
