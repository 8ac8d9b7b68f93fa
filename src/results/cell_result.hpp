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
};

struct PinCapacitance {
    double rise = 0, fall = 0;
};

struct CellResult {
    std::string cell;
    std::string corner;
    long transients = 0;
    std::vector<ArcResult> arcs;
    std::map<std::string, PinCapacitance> pins;
    nlohmann::json ageing;
};

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json);
CellResult read_cell_result(const std::string& path);

}
