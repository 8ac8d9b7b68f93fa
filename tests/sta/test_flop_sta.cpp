// OpenSTA on a written flip-flop library
#include "liberty/cell_writer.hpp"
#include "liberty/writer.hpp"
#include "toy_flop.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace rageta::liberty;
using Catch::Matchers::ContainsSubstring;
using rageta::results::CellResult;

namespace {

// Every lookup lands on a grid point: pin and clock slews of 0.4 ns, 2 fF loads
constexpr double slew = 0.4;
constexpr double load = 0.002;

struct Run {
    int status = -1;
    std::string output;
};

Run run(const std::string& command)
{
    Run result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        FAIL("cannot start: " << command);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

size_t position(const std::vector<double>& index, double value)
{
    auto found = std::find(index.begin(), index.end(), value);
    REQUIRE(found != index.end());
    return static_cast<size_t>(found - index.begin());
}

double constraint_at(const CellResult& result, const std::string& pin, const std::string& type,
                     const std::string& table)
{
    for (const rageta::results::ConstraintResult& constraint : result.constraints)
        if (constraint.pin == pin && constraint.timing_type == type && constraint.table == table) {
            size_t row = position(constraint.index_1, slew);
            if (constraint.index_2.empty())
                return constraint.values.at(0).at(row);
            return constraint.values.at(row).at(position(constraint.index_2, slew));
        }
    FAIL("no toy constraint " << pin << " " << type << " " << table);
    return 0;
}

double delay_at(const CellResult& result, const std::string& output, const std::string& type, const std::string& table)
{
    for (const rageta::results::ArcResult& arc : result.arcs)
        if (arc.plan.output == output && arc.plan.timing_type == type)
            return arc.tables.at(table).at(position(arc.index_1, slew)).at(position(arc.index_2, load));
    FAIL("no toy arc " << output << " " << type);
    return 0;
}

// Split the output at the "== name" lines that the script prints
std::map<std::string, std::string> reports(const std::string& output)
{
    std::map<std::string, std::string> found;
    std::istringstream stream(output);
    std::string name;
    for (std::string line; std::getline(stream, line);) {
        if (line.rfind("== ", 0) == 0) {
            name = line.substr(3);
            continue;
        }
        if (!name.empty())
            found[name] += line + "\n";
    }
    return found;
}

// First number on the first line of the report that holds label
double number_before(const std::map<std::string, std::string>& found, const std::string& report,
                     const std::string& label)
{
    INFO("report " << report << ", line " << label);
    auto text = found.find(report);
    REQUIRE(text != found.end());
    std::istringstream stream(text->second);
    for (std::string line; std::getline(stream, line);)
        if (line.find(label) != std::string::npos)
            return std::stod(line);
    FAIL("no line holds " << label << " in\n" << text->second);
    return 0;
}

}

TEST_CASE("OpenSTA times a written flip-flop with the measured tables", "[sta]")
{
    const CellResult result = toy_flop::result();
    DriverWaveform rise, fall;
    rise.name = "rageta_driver_rise";
    fall.name = "rageta_driver_fall";
    rise.slews = fall.slews = {0.02, 1.5};
    rise.shares = fall.shares = {0, 0.2, 0.5, 0.8, 1};
    rise.times = {{0, 0.006, 0.016, 0.027, 0.04}, {0, 0.45, 1.2, 2.0, 3.1}};
    fall.times = {{0, 0.005, 0.015, 0.026, 0.038}, {0, 0.43, 1.1, 1.9, 2.9}};

    const Group cell = rageta_cell(toy_flop::cell(), result, toy_flop::pininfo(), &rise, &fall);
    std::vector<Group> templates = derived_templates(toy_flop::library(), {cell});
    for (Group& group : driver_waveform_groups(rise, fall))
        templates.push_back(group);
    std::string library = rageta_header(toy_flop::library(), "rageta_toy", 1.2, "/* toy flop */\n", templates) +
                          write(cell, 1) + "}\n";

    auto folder = std::filesystem::temp_directory_path() / ("rageta_flop_sta_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::ofstream(folder / "rageta_toy.lib") << library;
    std::ofstream(folder / "top.v") << "module top (clk, d, rst, q, qn);\n"
                                       "  input clk, d, rst;\n"
                                       "  output q, qn;\n"
                                       "  toy_dfrbp flop (.CLK(clk), .D(d), .RESET_B(rst), .Q(q), .Q_N(qn));\n"
                                       "endmodule\n";

    // Time the clear and preset arcs too, which OpenSTA skips by default
    std::ostringstream script;
    script << "set sta_preset_clear_arcs_enabled 1\n"
           << "read_liberty " << (folder / "rageta_toy.lib").string() << "\n"
           << "puts \"cells read: [llength [get_lib_cells */*]]\"\n"
           << "read_verilog " << (folder / "top.v").string() << "\n"
           << "link_design top\n"
           << "create_clock -name clk -period 10 [get_ports clk]\n"
           << "set_clock_transition " << slew << " [get_clocks clk]\n"
           << "set_input_transition " << slew << " [get_ports {clk d rst}]\n"
           << "set_input_delay 1 -clock clk [get_ports {d rst}]\n"
           << "set_output_delay 0 -clock clk [get_ports {q qn}]\n"
           << "set_load " << load << " [get_ports {q qn}]\n";
    const std::vector<std::pair<std::string, std::string>> commands = {
        {"setup rise", "report_checks -rise_to flop/D -path_delay max"},
        {"setup fall", "report_checks -fall_to flop/D -path_delay max"},
        {"hold rise", "report_checks -rise_to flop/D -path_delay min"},
        {"hold fall", "report_checks -fall_to flop/D -path_delay min"},
        {"recovery", "report_checks -rise_to flop/RESET_B -path_delay max"},
        {"removal", "report_checks -rise_to flop/RESET_B -path_delay min"},
        {"clock to Q rise", "report_checks -from flop/CLK -rise_to q"},
        {"clock to Q fall", "report_checks -from flop/CLK -fall_to q"},
        {"clock to Q_N rise", "report_checks -from flop/CLK -rise_to qn"},
        {"clear", "report_checks -from rst -fall_to q"},
        {"preset", "report_checks -from rst -rise_to qn"},
        {"pulse high", "report_check_types -min_pulse_width -verbose"}};
    for (const auto& [name, command] : commands)
        script << "puts \"== " << name << "\"\n" << command << " -digits 6\n";

    // Make the low phase the shorter one, so the low pulse is reported
    script << "create_clock -name clk -period 10 -waveform {0 9} [get_ports clk]\n"
           << "set_clock_transition " << slew << " [get_clocks clk]\n"
           << "puts \"== pulse low\"\n"
           << "report_check_types -min_pulse_width -verbose -digits 6\n";
    std::ofstream(folder / "run.tcl") << script.str();

    std::cout << "sta: timing the toy flop library in " << folder.string() << std::endl;
    Run sta = run("sta -no_init -no_splash -exit " + (folder / "run.tcl").string());
    INFO("sta output:\n" << sta.output);
    REQUIRE(sta.status == 0);
    CHECK_THAT(sta.output, ContainsSubstring("cells read: 1\n"));
    CHECK_THAT(sta.output, !ContainsSubstring("warning", Catch::CaseSensitive::No) &&
                               !ContainsSubstring("error", Catch::CaseSensitive::No) &&
                               !ContainsSubstring("No paths found"));
    std::map<std::string, std::string> found = reports(sta.output);

    // Setup and recovery shorten the required time, so OpenSTA lists them negated
    SECTION("setup and hold of D")
    {
        CHECK(number_before(found, "setup rise", "library setup time") ==
              Catch::Approx(-constraint_at(result, "D", "setup_rising", "rise_constraint")).margin(1e-6));
        CHECK(number_before(found, "setup fall", "library setup time") ==
              Catch::Approx(-constraint_at(result, "D", "setup_rising", "fall_constraint")).margin(1e-6));
        CHECK(number_before(found, "hold rise", "library hold time") ==
              Catch::Approx(constraint_at(result, "D", "hold_rising", "rise_constraint")).margin(1e-6));
        CHECK(number_before(found, "hold fall", "library hold time") ==
              Catch::Approx(constraint_at(result, "D", "hold_rising", "fall_constraint")).margin(1e-6));
    }
    SECTION("recovery and removal of RESET_B")
    {
        CHECK(number_before(found, "recovery", "library recovery time") ==
              Catch::Approx(-constraint_at(result, "RESET_B", "recovery_rising", "rise_constraint")).margin(1e-6));
        CHECK(number_before(found, "removal", "library removal time") ==
              Catch::Approx(constraint_at(result, "RESET_B", "removal_rising", "rise_constraint")).margin(1e-6));
    }
    SECTION("clock pulse widths")
    {
        CHECK(number_before(found, "pulse high", "required pulse width (high)") ==
              Catch::Approx(constraint_at(result, "CLK", "min_pulse_width", "rise_constraint")).margin(1e-6));
        CHECK(number_before(found, "pulse low", "required pulse width (low)") ==
              Catch::Approx(constraint_at(result, "CLK", "min_pulse_width", "fall_constraint")).margin(1e-6));
    }
    SECTION("clock-to-output, clear and preset delays")
    {
        CHECK(number_before(found, "clock to Q rise", "flop/Q (toy_dfrbp)") ==
              Catch::Approx(delay_at(result, "Q", "rising_edge", "cell_rise")).margin(1e-6));
        CHECK(number_before(found, "clock to Q fall", "flop/Q (toy_dfrbp)") ==
              Catch::Approx(delay_at(result, "Q", "rising_edge", "cell_fall")).margin(1e-6));
        CHECK(number_before(found, "clock to Q_N rise", "flop/Q_N (toy_dfrbp)") ==
              Catch::Approx(delay_at(result, "Q_N", "rising_edge", "cell_rise")).margin(1e-6));
        CHECK(number_before(found, "clear", "flop/Q (toy_dfrbp)") ==
              Catch::Approx(delay_at(result, "Q", "clear", "cell_fall")).margin(1e-6));
        CHECK(number_before(found, "preset", "flop/Q_N (toy_dfrbp)") ==
              Catch::Approx(delay_at(result, "Q_N", "preset", "cell_rise")).margin(1e-6));
    }

    std::filesystem::remove_all(folder);
}
