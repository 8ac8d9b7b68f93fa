// kit cell netlists
#pragma once

#include "results/cell_result.hpp"
#include "util/text.hpp"

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace rageta::bench {

// One element line of a cell with its continuation lines. The parameters run
// from the first name=value token to the end of the logical line as written,
// and text keeps the original lines with their newlines.
struct Device {
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
    std::string parameters;
    std::string text;
    std::string cell;
    std::string file;
    int line = 0;
    std::size_t offset = 0;
};

// One .subckt to .ends block. text holds the block exactly as it is in the
// file, and every device's offset points into it.
struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::string parameters;
    std::vector<Device> devices;
    std::string text;
    std::string file;
    int line = 0;
};

using results::PinDirection;
using results::PinInfo;

inline constexpr const char* kit_pmos_model = "sg13_lv_pmos";
inline constexpr const char* kit_nmos_model = "sg13_lv_nmos";

Subckt read_subckt(const std::filesystem::path& spice_file, const std::string& cell);
Subckt parse_subckt(const std::string& file_text, const std::string& file_name, const std::string& cell);

bool is_pmos(const Device& device);
const Device& find_device(const Subckt& subckt, const std::string& device_name);

double parse_spice_number(const std::string& text);
double device_parameter(const Device& device, const std::string& key);

std::vector<PinInfo> read_pininfo(const std::filesystem::path& cdl_file, const std::string& cell);
std::vector<PinInfo> parse_pininfo(const std::string& file_text, const std::string& file_name, const std::string& cell);

using rageta::lower_case;

}
