// rageta's cell and header groups
#pragma once

#include "results/cell_result.hpp"
#include "liberty/reader.hpp"

#include <string>
#include <vector>

namespace rageta::liberty {

// The input edge that the tables were measured with: the time from the start
// of the edge at which it reaches each share of the swing, for each slew
struct DriverWaveform {
    std::string name;
    std::vector<double> slews;
    std::vector<double> shares;
    std::vector<std::vector<double>> times;
};

inline constexpr const char* driver_waveform_template = "rageta_driver_waveform";

Group rageta_cell(const Group& kit_cell, const results::CellResult& result,
                  const std::vector<results::PinInfo>& pininfo, const DriverWaveform* rise = nullptr,
                  const DriverWaveform* fall = nullptr);
std::vector<Group> driver_waveform_groups(const DriverWaveform& rise, const DriverWaveform& fall);
std::string rageta_header(const Group& kit_library, const std::string& library_name, double vdd,
                          const std::string& comment_block, const std::vector<Group>& templates = {});
std::string derived_template_name(const std::string& kit_template, size_t size_1, size_t size_2);
std::vector<Group> derived_templates(const Group& kit_library, const std::vector<Group>& cells);
std::string number_list(const std::vector<double>& values);

}
