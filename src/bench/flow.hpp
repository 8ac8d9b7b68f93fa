// bench and Liberty stages
#pragma once

#include <string>
#include <vector>

namespace rageta::bench {

struct FlowOptions {
    std::string cells_file;
    std::string corner;
    std::string profile_file;
    std::string build_dir = "build";
    std::string out_file;
    std::string library_prefix = "rageta";
    // A written library and the folder of its netlists, for the checks that
    // read a merged library such as the committed samples
    std::string written_library;
    std::string netlist_dir;
    // The committed samples' manifest, their folder and their corners
    std::string manifest_file;
    std::string samples_dir;
    std::string corners;
    bool names_only = false;
};

std::vector<std::string> load_cell_list(const std::string& path);
std::string corner_name(const FlowOptions& options);
int run_bench(const FlowOptions& options);
int run_liberty(const FlowOptions& options);
int run_ageing_report(const FlowOptions& options);
int run_edge_shape(const FlowOptions& options);
int run_manifest_check(const FlowOptions& options);

}
