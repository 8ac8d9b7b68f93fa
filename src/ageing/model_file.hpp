// model files
#pragma once

#include "ageing/compact_model.hpp"
#include "util/table.hpp"

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace rageta::ageing {

// One bench run: each PMOS group's shift and delta on every transistor, in volts
struct ModelRun {
    std::string label;
    std::map<std::string, double> shift;
    double delta = 0;
};

// A PMOS group and its shift fit against the reference
struct GroupModel {
    std::string gate;
    std::vector<std::string> devices;
    std::vector<double> device_vth;
    double vth = 0;
    GroupShift shift;
    double a_error = 0, gamma_error = 0;
    double rms = 0, worst = 0;
    std::size_t points = 0;
};

// One quantity of an arc over the sub-grid. runs holds every run's value at
// each point ([slew][load][run], ns) and state the side state that gave them.
struct QuantityFit {
    std::string name;
    QuantityModel model;
    std::map<std::string, Table2> sensitivity_error;
    Table2 beta_error;
    Table2 rms;
    std::vector<std::vector<int>> state;
    std::vector<std::vector<std::vector<double>>> runs;
    // Largest difference of the paper's scalar form from the tables, in ps and
    // in % of the table form's increment, at the profile's end-of-life shift
    double scalar_difference_ps = 0;
    double scalar_difference_pct = 0;
};

struct ArcModel {
    std::string related, output, timing_type, when;
    int timing_index = 0;
    std::vector<double> slews, loads;
    std::vector<QuantityFit> quantities;
    // An arc whose S misses a limit is left out of the model; one whose beta
    // misses keeps its ageing part and loses its variation part
    bool excluded = false;
    bool variation_excluded = false;
    std::vector<std::string> misses;
    std::vector<std::string> variation_misses;
    std::string worst_centre;
    std::vector<std::string> added;
    std::vector<std::string> unresolved;
    long transients = 0;
};

struct CellModel {
    std::string cell, corner, profile, profile_sha256;
    double exponent = 0;
    double vdd = 0, tox_nm = 0;
    double lifetime_years = 0;
    double sigma = 0;
    std::vector<GroupModel> groups;
    std::vector<ModelRun> runs;
    // Runs of a point that refinement added; a point of beta's grid has every run
    std::vector<std::size_t> added_point_runs;
    std::vector<ArcModel> arcs;
};

std::string arc_name(const ArcModel& arc);

nlohmann::json to_json(const CellModel& model);
CellModel cell_model_from_json(const nlohmann::json& json, const std::string& where);
CellModel read_cell_model(const std::string& path);

std::map<std::string, GroupShift> group_shifts(const CellModel& model);

}
