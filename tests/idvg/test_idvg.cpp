// Id-Vg threshold shift tests
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/shift.hpp"
#include "bench/spice_netlist.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <unistd.h>

using namespace rageta::bench;

namespace {

const double supply = 1.2;
const double applied_shift = 0.05;
const double shift_tolerance = 1e-3;
const double nmos_shift_limit = 1e-4;
const double delay_tolerance = 1e-3;

struct Thresholds {
    double pmos = 0.0;
    double nmos = 0.0;
};

// Find roles by model name, apart from the product's selection
const Device& device_with_model(const Subckt& cell, const std::string& model)
{
    for (const Device& device : cell.devices)
        if (device.model == model)
            return device;
    throw rageta::Error(cell.name + " has no " + model);
}

std::filesystem::path new_run_folder(const Kit& kit, const std::string& name)
{
    static std::filesystem::path parent;
    if (parent.empty()) {
        std::string pattern = (std::filesystem::temp_directory_path() / "rageta-idvg-XXXXXX").string();
        if (mkdtemp(pattern.data()) == nullptr)
            throw rageta::Error("cannot create a run folder under " + std::filesystem::temp_directory_path().string());
        parent = pattern;
        std::printf("idvg: run folders under %s\n", parent.c_str());
    }
    const std::filesystem::path folder = parent / name;
    prepare_run_folder(folder, kit);
    return folder;
}

void write_deck(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
    if (!stream)
        throw rageta::Error("cannot write " + path.string());
}

std::string instance_line(const Subckt& cell)
{
    std::string line = "xdut";
    for (const std::string& port : cell.ports)
        line += " " + lower_case(port);
    return line + " " + cell.name + "\n";
}

// Sweep the input with the output held, so one device carries the drain current
Thresholds measure_thresholds(const Kit& kit, const std::string& run, const Subckt& cell, const std::string& netlist,
                              const std::vector<std::string>& alters)
{
    REQUIRE(cell.ports == std::vector<std::string>{"Y", "A", "VDD", "VSS"});
    const std::filesystem::path folder = new_run_folder(kit, run);

    std::ostringstream deck;
    deck << "* Id-Vg of " << cell.name << " (" << run << ")\n"
         << ".lib cornerMOSlv.lib mos_tt\n"
         << netlist << "\n"
         << "vdd vdd 0 " << supply << "\n"
         << "vss vss 0 0\n"
         << "vy y 0 0\n"
         << "va a 0 0\n"
         << instance_line(cell) << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n";
    for (const std::string& alter : alters)
        deck << alter << "\n";
    deck << "dc va 0 " << supply << " 0.001\n"
         << "wrdata pmos.txt i(vy)\n"
         << "alter vy dc = " << supply << "\n"
         << "dc va 0 " << supply << " 0.001\n"
         << "wrdata nmos.txt i(vy)\n"
         << ".endc\n"
         << ".end\n";
    write_deck(folder / "idvg.sp", deck.str());
    run_ngspice(folder, "idvg.sp", kit);

    const DataColumns pmos = read_wrdata(folder / "pmos.txt");
    const DataColumns nmos = read_wrdata(folder / "nmos.txt");
    REQUIRE(pmos.columns.size() == 2);
    REQUIRE(nmos.columns.size() == 2);

    Thresholds result;
    const double pmos_gate = constant_current_threshold(pmos.columns[0], pmos.columns[1],
                                                        threshold_current(device_with_model(cell, kit_pmos_model)));
    result.pmos = supply - pmos_gate;
    result.nmos = constant_current_threshold(nmos.columns[0], nmos.columns[1],
                                             threshold_current(device_with_model(cell, kit_nmos_model)));
    std::printf("idvg: %-16s PMOS |Vth| %.4f mV  NMOS Vth %.4f mV\n", run.c_str(), result.pmos * 1e3, result.nmos * 1e3);
    return result;
}

struct Delays {
    double fall = 0.0;
    double rise = 0.0;
};

Delays measure_delays(const Kit& kit, const std::string& run, const Subckt& cell, const std::string& netlist)
{
    const std::filesystem::path folder = new_run_folder(kit, run);
    std::ostringstream deck;
    deck << "* inverter delay of " << cell.name << " (" << run << ")\n"
         << ".lib cornerMOSlv.lib mos_tt\n"
         << netlist << "\n"
         << "vdd vdd 0 " << supply << "\n"
         << "vss vss 0 0\n"
         << "va a 0 pwl(0 0 100p 0 200p " << supply << " 1100p " << supply << " 1200p 0)\n"
         << "cl y 0 10f\n"
         << instance_line(cell) << ".control\n"
         << "tran 1p 2200p\n"
         << "meas tran tphl trig v(a) val=" << supply / 2 << " rise=1 targ v(y) val=" << supply / 2 << " fall=1\n"
         << "meas tran tplh trig v(a) val=" << supply / 2 << " fall=1 targ v(y) val=" << supply / 2 << " rise=1\n"
         << ".endc\n"
         << ".end\n";
    write_deck(folder / "delay.sp", deck.str());
    const std::string log = run_ngspice(folder, "delay.sp", kit);

    Delays delays;
    delays.fall = log_value(log, "tphl");
    delays.rise = log_value(log, "tplh");
    std::printf("idvg: %-16s tphl %.4f ps  tplh %.4f ps\n", run.c_str(), delays.fall * 1e12, delays.rise * 1e12);
    return delays;
}

}

TEST_CASE("a 50 mV shift through alter moves the PMOS threshold only", "[idvg]")
{
    const Kit kit = kit_from_environment();
    const Subckt cell = read_subckt(kit.spice, "sg13g2_inv_1");

    const auto shifts = uniform_pmos_shift(cell, applied_shift);
    const auto alters = shift_alters(cell, "xdut", shifts);
    for (const std::string& alter : alters)
        std::printf("idvg: %s\n", alter.c_str());

    const Thresholds fresh = measure_thresholds(kit, "fresh", cell, cell.text, {});
    const Thresholds shifted = measure_thresholds(kit, "alter", cell, cell.text, alters);

    const double pmos_shift = shifted.pmos - fresh.pmos;
    const double nmos_shift = shifted.nmos - fresh.nmos;
    std::printf("idvg: alter shift  PMOS %.4f mV (applied %.1f mV)  NMOS %.6f mV\n", pmos_shift * 1e3, applied_shift * 1e3,
                nmos_shift * 1e3);
    CHECK(std::fabs(pmos_shift - applied_shift) <= shift_tolerance);
    CHECK(std::fabs(nmos_shift) < nmos_shift_limit);
}

TEST_CASE("the aged wrapper at zero shift gives the kit inverter delay", "[idvg]")
{
    const Kit kit = kit_from_environment();
    const Subckt cell = read_subckt(kit.spice, "sg13g2_inv_1");

    // Force the wrapper in at zero shift
    const std::string zero = aged_netlist(cell, uniform_pmos_shift(cell, 0.0), kit.pdk_root, ZeroShift::use_wrapper);
    REQUIRE(zero.find(aged_pmos_model) != std::string::npos);

    const Delays kit_delays = measure_delays(kit, "delay-kit", cell, cell.text);
    const Delays wrapper_delays = measure_delays(kit, "delay-wrapper", cell, zero);
    const double fall_difference = (wrapper_delays.fall - kit_delays.fall) / kit_delays.fall;
    const double rise_difference = (wrapper_delays.rise - kit_delays.rise) / kit_delays.rise;
    std::printf("idvg: wrapper at dvth=0 against kit  tphl %+.5f %%  tplh %+.5f %%\n", fall_difference * 100,
                rise_difference * 100);
    CHECK(std::fabs(fall_difference) <= delay_tolerance);
    CHECK(std::fabs(rise_difference) <= delay_tolerance);
}

TEST_CASE("the aged wrapper shifts the PMOS threshold by dvth", "[idvg]")
{
    const Kit kit = kit_from_environment();
    const Subckt cell = read_subckt(kit.spice, "sg13g2_inv_1");

    const std::string aged = aged_netlist(cell, uniform_pmos_shift(cell, applied_shift), kit.pdk_root);
    const Thresholds fresh = measure_thresholds(kit, "fresh-static", cell, cell.text, {});
    const Thresholds shifted = measure_thresholds(kit, "wrapper", cell, aged, {});

    const double pmos_shift = shifted.pmos - fresh.pmos;
    const double nmos_shift = shifted.nmos - fresh.nmos;
    std::printf("idvg: wrapper shift  PMOS %.4f mV (dvth %.1f mV)  NMOS %.6f mV\n", pmos_shift * 1e3, applied_shift * 1e3,
                nmos_shift * 1e3);
    CHECK(std::fabs(pmos_shift - applied_shift) <= shift_tolerance);
    CHECK(std::fabs(nmos_shift) < nmos_shift_limit);
}

TEST_CASE("the shift method probe settles on delvto", "[idvg]")
{
    const Kit kit = kit_from_environment();
    const std::filesystem::path folder = new_run_folder(kit, "probe-record");
    const std::filesystem::path record = folder / "shift_method.txt";

    // Give the probe an empty folder
    const std::string method = probe_shift_method(kit, folder / "probe", record);
    const std::string text = rageta::read_text(record.string());
    std::printf("idvg: shift_method.txt: %s", text.c_str());
    CHECK(method == "delvto");
    CHECK(text.rfind("delvto: ", 0) == 0);
    CHECK(std::count(text.begin(), text.end(), '\n') == 1);
}
