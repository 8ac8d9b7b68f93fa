// model stage
#pragma once

#include "ageing/model_file.hpp"
#include "ageing/model_settings.hpp"
#include "ageing/profile.hpp"
#include "bench/characterise.hpp"
#include "bench/flow.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sensitivity.hpp"
#include "liberty/reader.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace rageta::bench {

// Everything that the model stage reads once: the kit, its Liberty of the
// corner, the bench setup, the model settings and the profile
struct ModelContext {
    Kit kit;
    liberty::Group kit_library;
    BenchSetup setup;
    ageing::ModelSettings settings;
    ageing::MissionProfile profile;
    std::string profile_sha256;
    double tox_nm = 0;
    std::string build_dir;
};

// Runs of a point: every run on the 3 by 3 sub-grid; on a point that
// refinement added, the fresh run, all groups at every level and each group
// alone at the top level; and at an interval centre, which only checks the
// grid, the fresh run, the top run and each group alone at the top level
enum PointKind { full_point = 0, shift_point = 1, centre_point = 2 };

struct ModelJob {
    PointKind kind = full_point;
    size_t state = 0;
    std::vector<std::pair<double, double>> points;
    Job job;
};

// An arc's grid of S, which starts as the 3 by 3 sub-grid of its template and
// gains points where the increment needs them; beta stays on the sub-grid.
// measured holds the runs of each kind, side state and point.
struct ModelArc {
    size_t arc = 0;
    double rise_offset = 0, fall_offset = 0;
    std::vector<double> sub_slews, sub_loads;
    std::vector<double> slews, loads;
    std::array<std::vector<std::map<std::pair<double, double>, std::vector<Quantities>>>, 3> measured;
    std::vector<ModelJob> jobs;
    std::vector<AddedPoint> added;
    std::vector<std::string> unresolved;
    CentrePoint worst;
    int added_slews = 0, added_loads = 0;
    bool done = false;
    long transients = 0;
};

struct ModelCell {
    Subckt subckt;
    std::vector<PinInfo> pins;
    const liberty::Group* kit_cell = nullptr;
    CellResult fresh;
    CellInput input;
    std::vector<PmosGroup> groups;
    // Indices into model.runs of each kind's runs, and their controls
    std::array<std::vector<size_t>, 3> run_indices;
    std::array<CustomControl, 3> controls;
    std::vector<ModelArc> arcs;
    ageing::CellModel model;
    long transients = 0;
};

ModelContext model_context(const FlowOptions& options, const std::vector<std::string>& cells,
                           const std::string& command);

// Reference shift of a PMOS after years under the profile's temperatures
double reference_shift(const ageing::MissionProfile& profile, double duty, double years, double vth, double vdd,
                       double tox_nm);

// Shift fits and the planned sensitivity jobs of one cell
ModelCell model_cell(const std::string& cell, const ModelContext& context, Runner& runner);

// Jobs of the points that the arcs still need, and the reading of their
// results, which refines each arc's grid
std::vector<Job> round_jobs(ModelCell& work, const ModelContext& context, Runner& runner);
void read_round(ModelCell& work, const ModelContext& context, Runner& runner);

// Coefficients of every arc on its final grid
void fit_cell(ModelCell& work, const ModelContext& context, Runner& runner);

// Pending key of an arc left out of the model, or of its variation part
std::string model_pending_key(const std::string& cell, const ageing::ArcModel& arc, bool variation);

int run_model(const FlowOptions& options);
int run_unseen_check(const FlowOptions& options);

}
