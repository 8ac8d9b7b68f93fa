// rageta's cell and header groups
#pragma once

#include "results/cell_result.hpp"
#include "liberty/reader.hpp"

#include <string>
#include <vector>

namespace rageta::liberty {

Group rageta_cell(const Group& kit_cell, const results::CellResult& result,
                  const std::vector<results::PinInfo>& pininfo);
std::string rageta_header(const Group& kit_library, const std::string& library_name, double vdd,
                          const std::string& comment_block, const std::vector<Group>& templates = {});
std::string derived_template_name(const std::string& kit_template, size_t size_1, size_t size_2);
std::vector<Group> derived_templates(const Group& kit_library, const std::vector<Group>& cells);
std::string number_list(const std::vector<double>& values);

}
