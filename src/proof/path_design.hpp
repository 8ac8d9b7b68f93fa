// timed path designs
#pragma once

#include "liberty/reader.hpp"

#include <map>
#include <string>
#include <vector>

namespace rageta::proof {

inline constexpr const char* tie_high = "1'b1";
inline constexpr const char* tie_low = "1'b0";

// One cell instance. pins maps each connected pin to its net or to tie_high
// or tie_low; a pin written as .Y() is left out.
struct Instance {
    std::string cell;
    std::string name;
    std::map<std::string, std::string> pins;
    int line = 0;
};

// A flat structural Verilog module of library cells
struct Design {
    std::string name;
    std::string file;
    std::vector<std::string> ports;
    std::vector<std::string> inputs, outputs, wires;
    std::vector<Instance> instances;
};

Design parse_design(const std::string& text, const std::string& file);
Design read_design(const std::string& path);

// Pin directions and combinational arcs of one cell, from the kit Liberty
struct CellArc {
    std::string related;
    std::string output;
    std::string timing_sense;
    std::vector<std::map<std::string, bool>> states;
};

struct CellPins {
    std::string cell;
    std::map<std::string, std::string> direction;
    std::vector<CellArc> arcs;
};

CellPins cell_pins(const liberty::Group& kit_cell);

// One cell on the path, entered at input and left at output
struct PathStage {
    std::string instance;
    std::string cell;
    std::string input;
    std::string output;
    bool inverting = false;
};

// Walk back from the port `to` to the port `from`. Every stage must have
// exactly one input that is not tied, and its tied inputs must hold a side
// state in which the arc switches.
std::vector<PathStage> trace_path(const Design& design, const std::map<std::string, CellPins>& cells,
                                  const std::string& from, const std::string& to);
bool path_inverts(const std::vector<PathStage>& stages);

// SPICE lines of the design's instances. Each cell's ports are given in the
// order of its .subckt line. Nets keep their Verilog names in lower case,
// tied pins go to vdd or vss, and an open output gets a node of its own.
std::string spice_instances(const Design& design, const std::map<std::string, std::vector<std::string>>& ports);

std::vector<std::string> design_cells(const Design& design);

// The designs of the check, named in paths.toml and kept beside it as
// NAME.v, and the constraints that OpenSTA and ngspice share
struct PathSet {
    std::vector<std::string> designs;
    double input_transition_ns = 0;
    double output_load_pf = 0;
    std::string folder;
};

PathSet load_path_set(const std::string& path);

}
