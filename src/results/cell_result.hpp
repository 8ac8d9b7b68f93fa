// characterised cell data
#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace rageta::results {

enum class PinDirection { input, output, bidirectional };

struct PinInfo {
    std::string name;
    PinDirection direction;
};

using State = std::map<std::string, bool>;

struct ArcPlan {
    std::string output;
    std::string related;
    std::string when;
    std::string timing_type;
    std::string timing_sense;
    int timing_index = 0;
    std::vector<State> states;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct AddedPoint {
    std::string axis;
    double value = 0;
    std::string reason;
};

// One interval centre, compared with bilinear interpolation of its table.
// ratio is the error over the arcs bound of the specification (5 % or 2 ps).
struct CentrePoint {
    std::string quantity;
    double slew = 0;
    double load = 0;
    double simulated = 0;
    double interpolated = 0;
    double error_ps = 0;
    double error_pct = 0;
    double ratio = 0;
};

struct ArcResult {
    ArcPlan plan;
    std::vector<double> index_1, index_2;
    std::map<std::string, std::vector<std::vector<double>>> tables;
    std::vector<AddedPoint> added;
    std::vector<std::string> unresolved;
    CentrePoint worst_centre;
    // The (slew, load) points of every job, per side state, in the order run
    std::vector<std::vector<std::vector<std::pair<double, double>>>> chunks;
};

// One constraint entry: the search's passing and failing ends, both in ns,
// and every simulated value with its verdict in the order it was run.
struct SearchStep {
    double value = 0;
    bool pass = false;
};

struct ConstraintPoint {
    double constrained_slew = 0;
    double related_slew = 0;
    double value = 0;
    double fail_value = 0;
    double reference_delay = 0;
    int brackets = 0;
    std::vector<SearchStep> steps;
    // Levels of the other data pins of the search that gave the value, where
    // the table is the worst of several ("SCE=0 SCD=1"); empty otherwise
    std::string side;
};

// A constraint table of one timing group. index_2 is empty for a pulse width,
// whose values hold one row.
struct ConstraintResult {
    std::string pin;
    std::string related;
    std::string timing_type;
    int timing_index = 0;
    std::string table;
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
    std::vector<ConstraintPoint> points;
};

struct PinCapacitance {
    double rise = 0, fall = 0;
};

struct CellResult {
    std::string cell;
    std::string corner;
    long transients = 0;
    std::vector<ArcResult> arcs;
    std::vector<ConstraintResult> constraints;
    std::map<std::string, PinCapacitance> pins;
    nlohmann::json ageing;
};

std::vector<std::string> arc_tables(const std::string& timing_type);

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json);
CellResult read_cell_result(const std::string& path);

}
