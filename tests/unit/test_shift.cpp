// PMOS threshold shift tests
#include "bench/shift.hpp"
#include "bench/spice_netlist.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <unistd.h>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

const std::filesystem::path cases = std::filesystem::path(RAGETA_SOURCE_DIR) / "tests/cases/spice";

Subckt kit_cell(const std::string& name)
{
    return read_subckt(kit_from_environment().spice, name);
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

std::filesystem::path scratch_folder()
{
    std::string pattern = (std::filesystem::temp_directory_path() / "rageta-shift-unit-XXXXXX").string();
    if (mkdtemp(pattern.data()) == nullptr)
        throw rageta::Error("cannot create a scratch folder");
    return pattern;
}

void write(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
}

// Exponential subthreshold current, 80 mV a decade above 0.3 V
double model_current(double gate_voltage)
{
    return 1e-6 * std::pow(10.0, (gate_voltage - 0.3) / 0.08);
}

// ngspice closes a batch run whose control section has no quit with this note
const std::string closing_note = "Note: Simulation executed from .control section \n";
const std::string good_probe_log = "Circuit: * delvto shift probe\n"
                                   "No. of Data Rows : 1\n"
                                   "current_before = 0.000236439\n"
                                   "No. of Data Rows : 1\n"
                                   "current_after = 0.000211272\n"
                                   "read_back = 0.05\n"
                                   + closing_note;
const std::string probe_alter = "alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = 0.05";

}

TEST_CASE("every PMOS of a cell is chosen and no NMOS", "[shift]")
{
    const auto inverter = uniform_pmos_shift(kit_cell("sg13g2_inv_1"), 0.05);
    REQUIRE(inverter.size() == 1);
    CHECK(inverter.at("XP0") == 0.05);

    const auto nor = uniform_pmos_shift(kit_cell("sg13g2_nor2_1"), 0.03);
    CHECK(nor == std::map<std::string, double>{{"XP0", 0.03}, {"XP1", 0.03}});

    CHECK_THROWS_WITH(uniform_pmos_shift(kit_cell("sg13g2_antennanp"), 0.05), ContainsSubstring("sg13g2_antennanp"));
    CHECK_THROWS(uniform_pmos_shift(kit_cell("sg13g2_inv_1"), std::nan("")));
}

TEST_CASE("alter lines are written for PMOS devices only", "[shift]")
{
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    const auto alters = shift_alters(inverter, "xdut", {{"XP0", 0.03}});
    std::cout << alters.front() << "\n";
    CHECK(alters == std::vector<std::string>{"alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = 0.03"});
    CHECK(shift_alters(inverter, "XDUT", {{"xp0", 0.05}}).front() == "alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = 0.05");
    CHECK(shift_alters(inverter, "xdut", {}).empty());

    // Expect cell order, whatever the map order
    const Subckt nand = kit_cell("sg13g2_nand2_1");
    CHECK(shift_alters(nand, "x1", {{"XP0", 0.02}, {"XP1", 0.01}})
          == std::vector<std::string>{"alter @n.x1.xp1.nsg13_lv_pmos[delvto] = 0.01", "alter @n.x1.xp0.nsg13_lv_pmos[delvto] = 0.02"});

    CHECK(shift_alters(inverter, "xdut", {{"XP0", 0.0}}).front() == "alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = 0");
}

TEST_CASE("asking for an NMOS shift throws", "[shift]")
{
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    CHECK_THROWS_WITH(shift_alters(inverter, "xdut", {{"XN0", 0.03}}), ContainsSubstring("XN0") && ContainsSubstring("NMOS"));
    CHECK_THROWS_WITH(shift_alters(inverter, "xdut", {{"XP0", 0.03}, {"XN0", 0.0}}), ContainsSubstring("XN0"));
    CHECK_THROWS_WITH(aged_subckt(inverter, {{"XN0", 0.03}}), ContainsSubstring("XN0") && ContainsSubstring("NMOS"));
    CHECK_THROWS_WITH(aged_device_line(find_device(inverter, "XN0"), 0.03), ContainsSubstring("XN0"));
}

TEST_CASE("bad shift requests throw", "[shift]")
{
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    CHECK_THROWS_WITH(shift_alters(inverter, "xdut", {{"XP9", 0.03}}), ContainsSubstring("XP9") && ContainsSubstring("sg13g2_inv_1"));
    CHECK_THROWS_WITH(shift_alters(inverter, "xdut", {{"XP0", 0.03}, {"xp0", 0.04}}), ContainsSubstring("twice"));
    CHECK_THROWS(shift_alters(inverter, "xdut", {{"XP0", INFINITY}}));
    CHECK_THROWS(shift_alters(inverter, "x dut", {{"XP0", 0.03}}));
    CHECK_THROWS(shift_alters(inverter, "", {{"XP0", 0.03}}));
}

TEST_CASE("an aged subckt with zero shifts is the kit text byte for byte", "[shift]")
{
    for (const std::string name : {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_dfrbp_1"}) {
        const Subckt cell = kit_cell(name);
        const std::string aged = aged_subckt(cell, uniform_pmos_shift(cell, 0.0));
        std::cout << name << ": zero-shift aged text " << aged.size() << " bytes, kit text " << cell.text.size() << " bytes\n";
        CHECK(aged == cell.text);
        CHECK(aged_subckt(cell, {}) == cell.text);
        CHECK(aged_netlist(cell, uniform_pmos_shift(cell, 0.0), "/nonexistent/nokit") == cell.text);
    }

    const Subckt continued = read_subckt(cases / "continuation.sp", "cont_nand2");
    CHECK(aged_subckt(continued, uniform_pmos_shift(continued, 0.0)) == continued.text);
}

TEST_CASE("a shifted aged subckt replaces only the shifted PMOS lines", "[shift]")
{
    const Subckt nand = kit_cell("sg13g2_nand2_1");
    const auto kit_lines = lines_of(nand.text);
    const auto aged_lines = lines_of(aged_subckt(nand, {{"XP0", 0.03}, {"XP1", 0.0}}));
    REQUIRE(aged_lines.size() == kit_lines.size());

    int changed = 0;
    for (std::size_t i = 0; i < kit_lines.size(); ++i) {
        if (aged_lines[i] == kit_lines[i])
            continue;
        ++changed;
        CHECK(kit_lines[i].rfind("XP0 ", 0) == 0);
        CHECK(aged_lines[i]
              == "XP0 Y A VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 "
                 "dvth=0.03");
    }
    CHECK(changed == 1);

    // Expect one line for a continued device
    const Subckt continued = read_subckt(cases / "continuation.sp", "cont_nand2");
    const std::string aged = aged_subckt(continued, {{"XP1", 0.025}});
    std::string expected = continued.text;
    const Device& first = continued.devices.front();
    expected.replace(first.offset, first.text.size(),
                     "XP1 Y B VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 "
                     "ps=2.92e-06 m=1 dvth=0.025\n");
    CHECK(aged == expected);
}

TEST_CASE("the wrapper can be forced at zero shift", "[shift]")
{
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    const std::string aged = aged_subckt(inverter, {{"XP0", 0.0}}, ZeroShift::use_wrapper);
    CHECK(aged.find("XP0 Y A VDD VDD sg13_lv_pmos_aged w=1.12u") != std::string::npos);
    CHECK(aged.find(" m=1 dvth=0\n") != std::string::npos);
    CHECK(aged.find("XN0 Y A VSS VSS sg13_lv_nmos ") != std::string::npos);
}

TEST_CASE("an aged netlist carries the wrapper when a PMOS is aged", "[shift]")
{
    const Kit kit = kit_from_environment();
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    const std::string netlist = aged_netlist(inverter, {{"XP0", 0.03}}, kit.pdk_root);
    CHECK(netlist.rfind(aged_subckt(inverter, {{"XP0", 0.03}}), 0) == 0);
    CHECK(netlist.find(".subckt sg13_lv_pmos_aged d g s b") != std::string::npos);
    CHECK(netlist.find(".include " + moslv_parameters_path(kit.pdk_root) + "\n") != std::string::npos);
}

TEST_CASE("the aged wrapper is the kit wrapper with delvto taken from dvth", "[shift]")
{
    const Kit kit = kit_from_environment();
    const std::string library = rageta::read_text(kit.models_dir + "/sg13g2_moslv_mod.lib");
    const auto begin = library.find(".subckt sg13_lv_pmos d g s b\n");
    REQUIRE(begin != std::string::npos);
    const auto end = library.find(".ends\n", begin);
    REQUIRE(end != std::string::npos);
    std::string expected = library.substr(begin, end + 6 - begin);

    // Apply the four edits to the kit text
    auto replace_all = [&](const std::string& from, const std::string& to) {
        int count = 0;
        for (auto at = expected.find(from); at != std::string::npos; at = expected.find(from, at + to.size())) {
            expected.replace(at, from.size(), to);
            ++count;
        }
        return count;
    };
    CHECK(replace_all(".subckt sg13_lv_pmos d g s b\n", ".subckt sg13_lv_pmos_aged d g s b\n") == 1);
    CHECK(replace_all(" rfmode=0 pre_layout=1\n", " rfmode=0 pre_layout=1 dvth=0\n") == 1);
    CHECK(replace_all(".include sg13g2_moslv_parm.lib\n", ".include " + moslv_parameters_path(kit.pdk_root) + "\n") == 1);
    CHECK(replace_all("+ delvto=0\n", "+ delvto=dvth\n") == 6);

    const std::string wrapper = aged_wrapper(kit.pdk_root);
    const auto start = wrapper.find(".subckt ");
    REQUIRE(start != std::string::npos);
    for (std::size_t i = 0; i < start; i += wrapper.find('\n', i) + 1 - i)
        CHECK(wrapper[i] == '*');
    CHECK(wrapper.substr(start) == expected);
    CHECK(aged_wrapper(kit.pdk_root + "/") == wrapper);
}

TEST_CASE("the aged wrapper refuses a bad PDK root or template", "[shift]")
{
    const Kit kit = kit_from_environment();
    CHECK_THROWS_WITH(aged_wrapper("opt/pdk"), ContainsSubstring("not an absolute path"));
    CHECK_THROWS_WITH(aged_wrapper(""), ContainsSubstring("not an absolute path"));
    CHECK_THROWS_WITH(aged_wrapper("/opt/my pdk"), ContainsSubstring("space"));
    CHECK_THROWS_WITH(aged_wrapper("/nonexistent/nokit"),
                      ContainsSubstring("/nonexistent/nokit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"));
    CHECK_THROWS_WITH(aged_netlist(kit_cell("sg13g2_inv_1"), {{"XP0", 0.03}}, "/nonexistent/nokit"),
                      ContainsSubstring("/nonexistent/nokit"));

    const auto folder = scratch_folder();
    CHECK_THROWS_WITH(aged_wrapper(kit.pdk_root, folder / "missing.sp"), ContainsSubstring("missing.sp"));
    write(folder / "plain.sp", ".subckt sg13_lv_pmos_aged d g s b\n.include /opt/pdk/x.lib\n.ends\n");
    CHECK_THROWS_WITH(aged_wrapper(kit.pdk_root, folder / "plain.sp"), ContainsSubstring("@PDK_ROOT@"));
    write(folder / "twice.sp", ".include @PDK_ROOT@/a.lib\n.include @PDK_ROOT@/b.lib\n");
    CHECK_THROWS_WITH(aged_wrapper(kit.pdk_root, folder / "twice.sp"), ContainsSubstring("exactly one"));
    write(folder / "other.sp", ".include @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib\n");
    CHECK_THROWS_WITH(aged_wrapper(kit.pdk_root, folder / "other.sp"), ContainsSubstring("does not include"));
    std::filesystem::remove_all(folder);
}

TEST_CASE("values are written in their shortest exact form", "[shift]")
{
    CHECK(format_value(0.03) == "0.03");
    CHECK(format_value(0.05) == "0.05");
    CHECK(format_value(-0.01) == "-0.01");
    CHECK(format_value(0.0) == "0");
    CHECK(format_value(1e-5) == "1e-05");
    CHECK(std::strtod(format_value(1.0 / 3.0).c_str(), nullptr) == 1.0 / 3.0);
    CHECK_THROWS(format_value(std::nan("")));
}

TEST_CASE("the threshold current scales with W over L", "[shift]")
{
    const Subckt inverter = kit_cell("sg13g2_inv_1");
    CHECK_THAT(threshold_current(find_device(inverter, "XP0")), WithinRel(100e-9 * 1.12 / 0.13, 1e-12));
    CHECK_THAT(threshold_current(find_device(inverter, "XN0")), WithinRel(100e-9 * 0.74 / 0.13, 1e-12));
}

TEST_CASE("the constant-current threshold is found in either sweep direction", "[shift]")
{
    std::vector<double> rising_gate;
    std::vector<double> rising_current;
    for (int i = 0; i <= 120; ++i) {
        rising_gate.push_back(0.01 * i);
        rising_current.push_back(model_current(0.01 * i));
    }
    const double target = model_current(0.4567);
    CHECK_THAT(constant_current_threshold(rising_gate, rising_current, target), WithinAbs(0.4567, 1e-9));

    // Sweep from on to off, with negative current as for a PMOS
    std::vector<double> falling_gate(rising_gate.rbegin(), rising_gate.rend());
    std::vector<double> falling_current;
    for (auto it = rising_current.rbegin(); it != rising_current.rend(); ++it)
        falling_current.push_back(-*it);
    CHECK_THAT(constant_current_threshold(falling_gate, falling_current, target), WithinAbs(0.4567, 1e-9));

    // Check targets at and past the sweep ends
    CHECK(constant_current_threshold(rising_gate, rising_current, rising_current.back()) == rising_gate.back());
    CHECK(constant_current_threshold(rising_gate, rising_current, rising_current.front()) == rising_gate.front());
    CHECK_THROWS_WITH(constant_current_threshold(rising_gate, rising_current, rising_current.back() * 1.000001),
                      ContainsSubstring("never reaches"));
    CHECK_THROWS_WITH(constant_current_threshold(rising_gate, rising_current, rising_current.front() * 0.999999),
                      ContainsSubstring("never reaches"));
}

TEST_CASE("the first crossing along the sweep is taken", "[shift]")
{
    const std::vector<double> gate{0.0, 0.1, 0.2, 0.3, 0.4};
    const std::vector<double> current{1e-9, 1e-7, 1e-9, 1e-7, 1e-9};
    const double up = constant_current_threshold(gate, current, 1e-8);
    CHECK_THAT(up, WithinAbs(0.05, 1e-12));

    const std::vector<double> gate_down(gate.rbegin(), gate.rend());
    const std::vector<double> current_down(current.rbegin(), current.rend());
    CHECK_THAT(constant_current_threshold(gate_down, current_down, 1e-8), WithinAbs(0.35, 1e-12));
}

TEST_CASE("a garbled Id-Vg sweep fails", "[shift]")
{
    const std::vector<double> gate{0.0, 0.1, 0.2};
    const std::vector<double> current{1e-9, 1e-8, 1e-7};
    CHECK_THROWS_WITH(constant_current_threshold(gate, {1e-9, 1e-8}, 1e-8), ContainsSubstring("3 gate voltages but 2"));
    CHECK_THROWS(constant_current_threshold({0.0}, {1e-9}, 1e-9));
    CHECK_THROWS(constant_current_threshold(gate, current, 0.0));
    CHECK_THROWS(constant_current_threshold(gate, current, -1e-8));
    CHECK_THROWS_WITH(constant_current_threshold({0.0, 0.2, 0.1}, current, 5e-8), ContainsSubstring("not monotonic"));
    CHECK_THROWS_WITH(constant_current_threshold({0.0, 0.1, 0.1}, current, 5e-8), ContainsSubstring("not monotonic"));
    CHECK_THROWS(constant_current_threshold(gate, {1e-9, std::nan(""), 1e-7}, 5e-8));
    CHECK_THROWS_WITH(constant_current_threshold(gate, {0.0, 1e-8, 1e-7}, 5e-9), ContainsSubstring("zero current"));
}

TEST_CASE("values are read from an ngspice log", "[shift]")
{
    CHECK(log_value(good_probe_log, "current_after") == 0.000211272);
    CHECK(log_value("tphl                =  5.721732e-11 targ=  2.072173e-10 trig=  1.500000e-10\n", "tphl") == 5.721732e-11);
    CHECK(log_value("x = 1\nx = 2\n", "X") == 2.0);
    CHECK_THROWS_WITH(log_value(good_probe_log, "tplh"), ContainsSubstring("tplh"));
    CHECK_THROWS(log_value("tplh = abc\n", "tplh"));
    CHECK_THROWS(log_value("tplh = 1.0x\n", "tplh"));
}

TEST_CASE("wrdata files are read and garbled ones fail", "[shift]")
{
    const auto folder = scratch_folder();
    write(folder / "good.txt", " v-sweep         i(vy)          \n 0.00000000e+00  2.36438503e-04 \n 1.00000000e-03  2.35933188e-04 \n");
    const DataColumns data = read_wrdata(folder / "good.txt");
    CHECK(data.names == std::vector<std::string>{"v-sweep", "i(vy)"});
    CHECK(data.columns[0] == std::vector<double>{0.0, 1e-3});
    CHECK(data.columns[1][1] == 2.35933188e-04);

    write(folder / "ragged.txt", " v-sweep i(vy)\n 0 1e-6\n 1e-3\n");
    CHECK_THROWS_WITH(read_wrdata(folder / "ragged.txt"), ContainsSubstring("ragged.txt:3:"));
    write(folder / "text.txt", " v-sweep i(vy)\n 0 nan\n");
    CHECK_THROWS_WITH(read_wrdata(folder / "text.txt"), ContainsSubstring("text.txt:2:"));
    write(folder / "header.txt", " v-sweep i(vy)\n");
    CHECK_THROWS_WITH(read_wrdata(folder / "header.txt"), ContainsSubstring("no data rows"));
    CHECK_THROWS(read_wrdata(folder / "missing.txt"));
    std::filesystem::remove_all(folder);
}

TEST_CASE("the shift method is delvto only when ngspice took it", "[shift]")
{
    const ShiftMethod method = decide_shift_method(good_probe_log, probe_alter, 0.05);
    std::cout << method.record << "\n";
    CHECK(method.method == "delvto");
    CHECK_THAT(method.record, ContainsSubstring(probe_alter) && ContainsSubstring("236.439 uA"));
    CHECK(method.record.find('\n') == std::string::npos);

    const std::string rejected = "Error: no such device or model name xdut.xp0.nsg13_lv_pmos\n" + good_probe_log;
    CHECK_THROWS_WITH(decide_shift_method(rejected, probe_alter, 0.05),
                      ContainsSubstring("no such device") && ContainsSubstring("gate-series"));
    const std::string cut = good_probe_log.substr(0, good_probe_log.size() - closing_note.size());
    CHECK_THROWS_WITH(decide_shift_method(cut, probe_alter, 0.05), ContainsSubstring("closing line"));

    const std::string no_read_back = "current_before = 0.000236439\ncurrent_after = 0.000211272\n" + closing_note;
    CHECK_THROWS_WITH(decide_shift_method(no_read_back, probe_alter, 0.05), ContainsSubstring("gate-series"));

    // Check the read-back limit on either side
    auto with_read_back = [](const std::string& value) {
        return "current_before = 0.000236439\ncurrent_after = 0.000211272\nread_back = " + value + "\n" + closing_note;
    };
    CHECK(decide_shift_method(with_read_back("0.0500004"), probe_alter, 0.05).method == "delvto");
    CHECK(decide_shift_method(with_read_back("0.0499996"), probe_alter, 0.05).method == "delvto");
    CHECK_THROWS_WITH(decide_shift_method(with_read_back("0.0500006"), probe_alter, 0.05), ContainsSubstring("gate-series"));
    CHECK_THROWS_WITH(decide_shift_method(with_read_back("0.0499994"), probe_alter, 0.05), ContainsSubstring("gate-series"));
    CHECK_THROWS_WITH(decide_shift_method(with_read_back("0"), probe_alter, 0.05), ContainsSubstring("gate-series"));

    // Require the current to fall
    const std::string same = "current_before = 0.000236439\ncurrent_after = 0.000236439\nread_back = 0.05\n" + closing_note;
    CHECK_THROWS_WITH(decide_shift_method(same, probe_alter, 0.05), ContainsSubstring("did not lower"));
    const std::string rose = "current_before = 0.000211272\ncurrent_after = 0.000236439\nread_back = 0.05\n" + closing_note;
    CHECK_THROWS_WITH(decide_shift_method(rose, probe_alter, 0.05), ContainsSubstring("did not lower"));
}

TEST_CASE("the planted NMOS-shift fault still applies to the reader", "[shift]")
{
    const std::filesystem::path root = RAGETA_SOURCE_DIR;
    const std::filesystem::path patch = root / "tests/faults/shift_on_nmos.patch";
    REQUIRE(std::filesystem::exists(patch));

    // Dry-run against a scratch copy, so the tree is never patched
    const auto folder = scratch_folder();
    std::filesystem::create_directories(folder / "src/bench");
    std::filesystem::copy_file(root / "src/bench/spice_netlist.cpp", folder / "src/bench/spice_netlist.cpp");
    const std::string command = "patch -p1 --dry-run --batch -d '" + folder.string() + "' < '" + patch.string() + "' > '"
                                + (folder / "patch.log").string() + "' 2>&1";
    const int status = std::system(command.c_str());
    const std::string log = rageta::read_text((folder / "patch.log").string());
    std::cout << log;
    CHECK(status == 0);
    CHECK(log.rfind("checking file src/bench/spice_netlist.cpp\n", 0) == 0);
    CHECK(log.find("checking file", 1) == std::string::npos);
    CHECK(log.find("fuzz") == std::string::npos);
    CHECK(log.find("FAILED") == std::string::npos);
    std::filesystem::remove_all(folder);
}
