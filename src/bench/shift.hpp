// PMOS threshold shift
#pragma once

#include "bench/kit.hpp"
#include "bench/spice_netlist.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace rageta::bench {

// Device selection
std::map<std::string, double> uniform_pmos_shift(const Subckt& subckt, double dvth);

// Shift through alter
std::string delvto_path(const std::string& instance, const Device& device);
std::vector<std::string> shift_alters(const Subckt& subckt, const std::string& instance,
                                      const std::map<std::string, double>& shift_by_device);

// Static aged netlists
enum class ZeroShift { keep_kit_line, use_wrapper };

inline constexpr const char* aged_pmos_model = "sg13_lv_pmos_aged";

std::string aged_device_line(const Device& device, double dvth);
std::string aged_subckt(const Subckt& subckt, const std::map<std::string, double>& dvth_by_device,
                        ZeroShift zero_shift = ZeroShift::keep_kit_line);
std::string aged_wrapper(const std::string& pdk_root);
std::string aged_wrapper(const std::string& pdk_root, const std::filesystem::path& template_file);
std::string moslv_parameters_path(const std::string& pdk_root);
std::string aged_netlist(const Subckt& subckt, const std::map<std::string, double>& dvth_by_device,
                         const std::string& pdk_root, ZeroShift zero_shift = ZeroShift::keep_kit_line);

std::string format_value(double value);

// ngspice logs
double log_value(const std::string& log, const std::string& name);

struct DataColumns {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

DataColumns read_wrdata(const std::filesystem::path& path);

// Constant-current threshold
inline constexpr double threshold_current_per_square = 100e-9;

double threshold_current(const Device& device);
double constant_current_threshold(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                  double target_current);

// Shift method
struct ShiftMethod {
    std::string method;
    std::string record;
};

ShiftMethod decide_shift_method(const std::string& probe_log, const std::string& alter_line, double applied);
std::string probe_shift_method(const Kit& kit, const std::filesystem::path& run_folder,
                               const std::filesystem::path& record_file);

}
