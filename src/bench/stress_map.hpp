// PMOS stress map
#pragma once

#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "liberty/function.hpp"
#include "liberty/reader.hpp"

#include <cstddef>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace rageta::bench {

// Vectors grow as 2^inputs. The kit's largest combinational cell (a 4-input
// multiplexer) has 6 inputs, so 8 leaves room without a runaway deck. A
// flip-flop takes at most two points a vector and four steps a point, so its
// walk stays within 2048 steps. A latch point that follows an open enable
// takes five steps, but the forced point under that enable at most two.
constexpr std::size_t max_stress_inputs = 8;

// A level counts as a rail only within this fraction of VDD of it
constexpr double stress_rail_fraction = 0.1;

// Single-pin clear, preset or latch enable, such as "!RESET_B"; active is
// the pin level at which it acts.
struct StateControl {
    std::string function;
    std::string pin;
    bool active = false;
};

// Output pin whose function reads the stored state
struct StateOutput {
    std::string pin;
    std::string function;
    liberty::Expression expression;
};

// Stored state of a Liberty ff or latch group. A plan renames its pins to the
// netlist's spelling. both_acting is the state when clear and preset act
// together, from clear_preset_var1.
struct StressStorage {
    std::string group;
    std::string where;
    std::string state;
    std::string inverted_state;
    std::optional<StateControl> clear;
    std::optional<StateControl> preset;
    std::optional<bool> both_acting;
    std::vector<StateOutput> outputs;
};

// Rising-edge flip-flop of a Liberty ff group
struct StressFlipFlop : StressStorage {
    std::string clock;
    std::string next_state_function;
    liberty::Expression next_state;
};

// Level-sensitive latch of a Liberty latch group, transparent while its
// enable pin sits at the enable's active level
struct StressLatch : StressStorage {
    StateControl enable;
    std::string data_in_function;
    liberty::Expression data_in;
};

// One sampled step: a vector and, in a sequential cell, the stored state.
// A forced state is the one that an acting clear or preset sets, or in a
// latch the one that an active enable passes.
struct StressPoint {
    std::size_t vector = 0;
    std::optional<bool> state;
    bool forced = false;
};

// Input levels held through one step, and the point sampled at its end
struct StressStep {
    std::map<std::string, bool> levels;
    std::optional<std::size_t> point;
};

struct StressWalk {
    std::vector<StressPoint> points;
    std::vector<StressStep> steps;
};

// Names keep the netlist's spelling, and vectors count in binary with the
// first input as the most significant bit. The columns of low, levels and
// output_levels follow points.
struct StressMap {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<std::map<std::string, bool>> vectors;
    std::optional<StressFlipFlop> flip_flop;
    std::optional<StressLatch> latch;
    std::vector<StressPoint> points;
    std::vector<std::string> gate_nets;
    std::map<std::string, std::vector<bool>> low;
    std::map<std::string, std::vector<double>> levels;
    std::map<std::string, std::vector<double>> output_levels;
    std::map<std::string, std::string> device_gate;
};

// The ngspice job of one cell and how to read it back. probes holds the
// vector that ngspice samples for each gate net and then for each output
// that shows the state, in the order it is echoed.
struct StressPlan {
    StressMap map;
    std::vector<StressStep> steps;
    std::vector<std::string> probes;
    double vdd = 0;
    Job job;
};

std::optional<StressFlipFlop> read_stress_flip_flop(const liberty::Group& kit_cell);

std::optional<StressLatch> read_stress_latch(const liberty::Group& kit_cell);

std::vector<std::map<std::string, bool>> stress_vectors(const std::vector<std::string>& inputs);

std::optional<bool> forced_state(const StressFlipFlop& flip_flop, const std::map<std::string, bool>& vector);

std::optional<bool> forced_state(const StressLatch& latch, const std::map<std::string, bool>& vector);

StressWalk plan_stress_walk(const std::string& cell, const std::vector<std::string>& inputs,
                            const std::optional<StressFlipFlop>& flip_flop);

StressWalk plan_stress_walk(const std::string& cell, const std::vector<std::string>& inputs, const StressLatch& latch);

StressPlan plan_stress_map(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                           double vdd, const std::string& model_section, double temperature,
                           const std::string& deck_template, const std::string& control_template);

StressMap read_stress_map(const StressPlan& plan, const std::vector<PointValues>& points);

// The plan from the project's stress templates
StressPlan stress_map_plan(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                           double vdd, const std::string& model_section, double temperature);

StressMap measure_stress_map(const Subckt& cell, const std::vector<PinInfo>& pins, const liberty::Group& kit_cell,
                             double vdd, const std::string& model_section, double temperature, Runner& runner);

double group_duty(const StressMap& map, const std::string& gate_net, const std::map<std::string, double>& p1);

nlohmann::json stress_map_json(const StressMap& map);

}
