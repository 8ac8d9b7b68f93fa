// rageta command line
#include "bench/flow.hpp"
#include "bench/kit.hpp"
#include "bench/model_flow.hpp"
#include "bench/runner.hpp"
#include "proof/capacitance_run.hpp"
#include "proof/constraint_run.hpp"
#include "proof/three_state_run.hpp"
#include "proof/path_run.hpp"
#include "report/pending.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <cstring>
#include <iostream>
#include <string>

namespace {

const char* usage =
    "usage: rageta bench   --cells FILE --corner NAME [--profile FILE] [--build DIR]\n"
    "       rageta liberty --cells FILE --corner NAME [--profile FILE] [--build DIR] [--library PREFIX]\n"
    "       rageta ageing-report --cells FILE --corner NAME --profile FILE [--build DIR]\n"
    "       rageta capacitance-check --cells FILE --corner NAME [--profile FILE] [--build DIR]\n"
    "       rageta path-check --corner NAME [--profile FILE] [--build DIR]\n"
    "       rageta constraint-check --lib FILE --netlists DIR --corner NAME [--profile FILE] [--build DIR]\n"
    "       rageta three-state-check --lib FILE --netlists DIR --corner NAME [--profile FILE] [--build DIR]\n"
    "       rageta model   --cells FILE --corner NAME --profile FILE [--build DIR]\n"
    "       rageta unseen-check --cells FILE --corner NAME --profile FILE [--build DIR]\n"
    "       rageta cells   --cells FILE [--names]\n"
    "       rageta edge-shape --corner NAME --out FILE [--build DIR]\n"
    "       rageta manifest-check --cells FILE --corners A,B --manifest FILE --samples DIR [--build DIR]\n"
    "       rageta pending FILE\n"
    "       rageta run-job FOLDER\n";

rageta::bench::FlowOptions parse_options(int argc, char** argv)
{
    rageta::bench::FlowOptions options;
    for (int i = 2; i < argc; ++i) {
        std::string flag = argv[i];
        if (flag == "--names") {
            options.names_only = true;
            continue;
        }
        if (i + 1 >= argc)
            throw rageta::Error("option " + flag + " needs a value\n" + usage);
        std::string value = argv[++i];
        if (flag == "--cells")
            options.cells_file = value;
        else if (flag == "--corner")
            options.corner = value;
        else if (flag == "--profile")
            options.profile_file = value;
        else if (flag == "--build")
            options.build_dir = value;
        else if (flag == "--out")
            options.out_file = value;
        else if (flag == "--library")
            options.library_prefix = value;
        else if (flag == "--lib")
            options.written_library = value;
        else if (flag == "--netlists")
            options.netlist_dir = value;
        else if (flag == "--manifest")
            options.manifest_file = value;
        else if (flag == "--samples")
            options.samples_dir = value;
        else if (flag == "--corners")
            options.corners = value;
        else
            throw rageta::Error("unknown option " + flag + "\n" + usage);
    }
    return options;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "run-job" && argc == 3)
            return rageta::bench::run_job(argv[2]);
        if (command == "pending" && argc == 3) {
            auto rows = rageta::report::parse_pending(rageta::read_text(argv[2]), argv[2]);
            rageta::report::require_no_accuracy_gate(rows, argv[2]);
            size_t tool_items = 0;
            for (const auto& row : rows)
                tool_items += rageta::report::is_signoff_table_item(row.key) ? 1 : 0;
            std::cout << "pending: " << rows.size() << " rows, none of them an accuracy gate; " << tool_items
                      << " signoff table items stand as tool: rows, each with the project's own check in its place\n";
            return 0;
        }
        rageta::bench::FlowOptions options = parse_options(argc, argv);
        if (command == "edge-shape") {
            if (options.corner.empty() || options.out_file.empty())
                throw rageta::Error(std::string("edge-shape needs --corner and --out\n") + usage);
            return rageta::bench::run_edge_shape(options);
        }
        if (command == "path-check") {
            if (options.corner.empty())
                throw rageta::Error(std::string("path-check needs --corner\n") + usage);
            return rageta::proof::run_path_check(options);
        }
        if (command == "three-state-check") {
            if (options.corner.empty() || options.written_library.empty() || options.netlist_dir.empty())
                throw rageta::Error(std::string("three-state-check needs --corner, --lib and --netlists\n") + usage);
            return rageta::proof::run_three_state_check(options);
        }
        if (command == "constraint-check") {
            if (options.corner.empty() || options.written_library.empty() || options.netlist_dir.empty())
                throw rageta::Error(std::string("constraint-check needs --corner, --lib and --netlists\n") + usage);
            return rageta::proof::run_constraint_check(options);
        }
        if (options.cells_file.empty())
            throw rageta::Error(std::string("--cells is required\n") + usage);
        if (command == "cells") {
            auto cells = rageta::bench::load_cell_list(options.cells_file);
            if (options.names_only) {
                for (const std::string& cell : cells)
                    std::cout << cell << "\n";
                return 0;
            }
            rageta::bench::require_cells_in_cdl(rageta::bench::kit_from_environment(), cells);
            std::cout << "cells: " << cells.size() << " cells of " << options.cells_file << " are in the kit CDL\n";
            return 0;
        }
        if (command == "manifest-check") {
            if (options.corners.empty() || options.manifest_file.empty() || options.samples_dir.empty())
                throw rageta::Error(std::string("manifest-check needs --corners, --manifest and --samples\n") + usage);
            return rageta::bench::run_manifest_check(options);
        }
        if (options.corner.empty())
            throw rageta::Error(std::string("--corner is required\n") + usage);
        if (command == "bench")
            return rageta::bench::run_bench(options);
        if (command == "model")
            return rageta::bench::run_model(options);
        if (command == "unseen-check")
            return rageta::bench::run_unseen_check(options);
        if (command == "liberty")
            return rageta::bench::run_liberty(options);
        if (command == "ageing-report")
            return rageta::bench::run_ageing_report(options);
        if (command == "capacitance-check")
            return rageta::proof::run_capacitance_check(options);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& failure) {
        std::cerr << "rageta " << command << ": " << failure.what() << std::endl;
        return 1;
    }
}
