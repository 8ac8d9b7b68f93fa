// cell characterisation
#pragma once

#include "bench/edge_shape.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "liberty/reader.hpp"
#include "results/cell_result.hpp"

#include <array>
#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace rageta::bench {

struct Header {
    double vdd = 0;
    double temperature = 0;
    double input_rise = 0, input_fall = 0;
    double output_rise = 0, output_fall = 0;
    double slew_lower = 0, slew_upper = 0;
    double derate = 0;
};

Header read_header(const liberty::Group& library);

using results::AddedPoint;
using results::ArcPlan;
using results::ArcResult;
using results::CellResult;
using results::CentrePoint;
using results::PinCapacitance;
using results::State;
using results::cell_result_from_json;
using results::read_cell_result;
using results::to_json;

std::vector<ArcPlan> plan_arcs(const liberty::Group& kit_cell);
bool is_three_state_arc(const std::string& timing_type);

struct Quantities {
    double cell_rise = 0, rise_transition = 0, cell_fall = 0, fall_transition = 0;
};

Quantities worst_of(const std::vector<Quantities>& states);
PinCapacitance largest_capacitance(const std::vector<PinCapacitance>& values);

// One bench point: delay, transition, start level and end level of the
// rising input edge, then the same for the falling edge. inverting is true
// when the output falls on the rising input edge.
inline constexpr int value_count = 8;
Quantities point_quantities(const std::vector<double>& values, bool inverting, const Header& header,
                            double settled_fraction, const std::string& where);

// Part of its swing that an input edge has travelled at its delay threshold
// (input_threshold_pct_rise, or 100 less input_threshold_pct_fall)
double threshold_share(const Header& header, bool rising);

// The capacitance point: driver charge up to the delay threshold, start level
// and end level of a straight rising ramp, then of a straight falling ramp.
inline constexpr int charge_value_count = 6;
PinCapacitance pin_charge_capacitance(const std::vector<double>& values, bool inverting, const Header& header,
                                      double settled_fraction, const std::string& where);

// A three-state arc under one side state: the edge of the related pin, the
// output's edge (0 to Z counts as rising, as Z to 1 does) and the level at
// which the output is driven.
struct ThreeStateRun {
    bool input_rises = false;
    bool output_rises = false;
    bool driven_level = false;
};

ThreeStateRun three_state_run(const liberty::Group& kit_cell, const ArcPlan& plan, const State& state);

// One three-state point: delay, output transition, the output level before
// the edge and at the end. An enabled output starts at the other rail and
// must end on its driven level within settled_fraction; a released one is
// pulled to the other rail and must start beyond the nearer slew threshold
// and end beyond the farther one.
inline constexpr int three_state_value_count = 4;
Quantities three_state_quantities(const std::vector<double>& values, const ThreeStateRun& run, bool disable,
                                  const Header& header, double settled_fraction, const std::string& where);

// Charge of a three-state enable pin at the capacitance point. Only the
// levels that the driver sets are checked: before the edge that releases the
// output and after the one that enables it.
PinCapacitance enable_pin_capacitance(const std::vector<double>& values, const ThreeStateRun& enable,
                                      const Header& header, double settled_fraction, const std::string& where);

// Charge of a released three-state output: the driver charge up to the
// delay threshold of a straight rising ramp, then of a falling one.
inline constexpr int released_charge_value_count = 2;

// Every (slew, load) point must leave a capacitor after the output pin's own
// capacitance, both in pF
void require_load_room(const std::vector<std::pair<double, double>>& points, double offset, const std::string& where);
PinCapacitance released_pin_capacitance(const std::vector<double>& values, const Header& header,
                                        const std::string& where);

struct CellInput {
    std::string cell;
    std::string netlist;
    const liberty::Group* kit_cell = nullptr;
    std::vector<std::string> ports;
    const CellResult* fresh = nullptr;
};

struct BenchSetup {
    std::string corner;
    std::string model_section;
    Header header;
    Sweeps sweeps;
    DriverEdges edges;
    std::string templates_dir;
};

// The edge shape must be measured at the thresholds of the corner's header.
void require_header_thresholds(const DriverEdges& edges, const Header& header, const std::string& where);

// Setup of a corner from the project's bench folder under root and the kit's
// Liberty of that corner
BenchSetup bench_setup(const std::string& root, const std::string& corner, const KitCorner& kit_corner_entry,
                       const liberty::Group& kit_library);

// Constant-current threshold magnitude of one kit PMOS at |Vds| = VDD, in volts
double pmos_threshold(const Device& device, const BenchSetup& setup, Runner& runner);

std::vector<CellResult> characterise(const std::vector<CellInput>& cells, const BenchSetup& setup, Runner& runner);

// Jobs whose plan needs no earlier result, prepared with their keys: the
// side-state screening and the first round of the arcs that skip it, apart
// from arcs on a three-state output, the capacitance points of arcs with one
// side state, the charge runs of released three-state outputs, the
// flip-flop charge runs and the constraint searches. An aged corner replays the fresh corner's
// points and side states, so its arc jobs are left out. The cells carry no
// fresh result.
std::vector<Job> independent_jobs(const std::vector<CellInput>& cells, const BenchSetup& setup, bool aged,
                                  Runner& runner);

// A control script of the caller's for one side state of a combinational or
// three-state arc, on the table jobs' deck. Its own fields are filled first,
// then the table job's (point lists, edges, measures and load offsets).
struct CustomControl {
    std::string two_edge_template;
    std::string three_state_template;
    std::map<std::string, std::string> fields;
};

// rise_offset and fall_offset are the output pin's own capacitance in pF
Job custom_state_job(const CellInput& cell, const ArcPlan& plan, size_t state,
                     const std::vector<std::pair<double, double>>& points, const BenchSetup& setup,
                     double rise_offset, double fall_offset, const CustomControl& control);
Quantities custom_state_quantities(const CellInput& cell, const ArcPlan& plan, size_t state,
                                   const std::vector<double>& values, const BenchSetup& setup,
                                   const std::string& where);
long custom_state_transients(const ArcPlan& plan);

bool between_point_fails(double simulated, double interpolated, double fraction, double floor_ps);
double centre_ratio(double simulated, double interpolated, const Sweeps& sweeps);

// Points that one round of refinement adds to an arc's index. slews and loads
// are in the order in which they were chosen, largest miss first.
struct GridRefinement {
    std::vector<double> slews, loads;
    std::vector<AddedPoint> added;
    std::vector<std::string> unresolved;
    CentrePoint worst;
};

// tables and centre values are in the order cell_rise, rise_transition,
// cell_fall, fall_transition; centres are keyed by (slew, load).
GridRefinement refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const std::array<std::vector<std::vector<double>>, 4>& tables,
                           const std::map<std::pair<double, double>, std::array<double, 4>>& centres, int slew_room,
                           int load_room, const Sweeps& sweeps,
                           const std::array<bool, 4>& used = {true, true, true, true});

// Side states worth a whole grid, from each state's quantities at the
// screening points in the order cell_rise, rise_transition, cell_fall,
// fall_transition: the fewest states, picked greedily, whose greatest value
// comes within screen_within of the arcs bound of the slowest state's at
// every point and used quantity. Of states that cover as much, the one
// nearest the slowest is picked.
std::vector<size_t> screen_states(const std::vector<std::vector<std::array<double, 4>>>& states,
                                  const std::array<bool, 4>& used, const Sweeps& sweeps);
double round_index(double value);

// The centre of the interval between index points i and i + 1 of the slews
// and j and j + 1 of the loads, rounded as the Liberty index is written
std::pair<double, double> interval_centre(const std::vector<double>& slews, const std::vector<double>& loads,
                                          size_t i, size_t j);

// Every grid point, then the centre of every interval, rounded as the
// refinement keys them
std::vector<std::pair<double, double>> grid_and_centres(const std::vector<double>& slews,
                                                        const std::vector<double>& loads);

}
