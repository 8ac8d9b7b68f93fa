// checks on the corners that make lib wrote
#include <catch2/catch_test_macros.hpp>

#include "bench/characterise.hpp"
#include "bench/flow.hpp"
#include "report/ageing.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <cstdio>
#include <nlohmann/json.hpp>

using namespace rageta;

namespace {

std::string build_dir()
{
    std::string dir = environment("RAGETA_BUILD");
    return dir.empty() ? project_root() + "/build" : dir;
}

bench::CellResult load(const std::string& corner, const std::string& cell)
{
    std::string path = build_dir() + "/bench/" + corner + "/" + cell + ".json";
    return bench::cell_result_from_json(nlohmann::json::parse(read_text(path)));
}

std::vector<std::string> ci_cells()
{
    return bench::load_cell_list(project_root() + "/bench/ci_cells.toml");
}

}

TEST_CASE("a zero lifetime reproduces the fresh tables and netlists exactly", "[lib]")
{
    for (const std::string& cell : ci_cells()) {
        INFO(cell);
        std::printf("lib: comparing %s typ_zero_lifetime with typ\n", cell.c_str());
        bench::CellResult fresh = load("typ", cell);
        bench::CellResult zero = load("typ_zero_lifetime", cell);
        REQUIRE(fresh.arcs.size() == zero.arcs.size());
        for (size_t i = 0; i < fresh.arcs.size(); ++i) {
            CHECK(fresh.arcs[i].index_1 == zero.arcs[i].index_1);
            CHECK(fresh.arcs[i].index_2 == zero.arcs[i].index_2);
            CHECK(fresh.arcs[i].tables == zero.arcs[i].tables);
        }
        for (const auto& [pin, capacitance] : fresh.pins) {
            CHECK(capacitance.rise == zero.pins.at(pin).rise);
            CHECK(capacitance.fall == zero.pins.at(pin).fall);
        }
        CHECK(read_text(build_dir() + "/lib/typ/netlist/" + cell + ".sp") ==
              read_text(build_dir() + "/lib/typ_zero_lifetime/netlist/" + cell + ".sp"));
        for (const auto& device : zero.ageing.at("devices"))
            CHECK(device.at("shift_mv").get<double>() == 0.0);
    }
}

TEST_CASE("aged inv_1 cell_rise grows at every grid point", "[lib]")
{
    auto changes = report::compare_entries(load("typ", "sg13g2_inv_1"), load("typ_stress", "sg13g2_inv_1"));
    int points = 0;
    for (const report::EntryChange& change : changes) {
        if (change.table != "cell_rise")
            continue;
        ++points;
        INFO("slew " << change.slew << " ns, load " << change.load << " pF: " << change.fresh << " ns fresh, "
                     << change.aged << " ns aged");
        CHECK(change.aged > change.fresh);
    }
    std::printf("lib: inv_1 cell_rise compared at %d grid points\n", points);
    CHECK(points >= 49);
}

TEST_CASE("inv_1 cell_fall at the slowest slew and least load gets faster and is listed", "[lib]")
{
    auto changes = report::compare_entries(load("typ", "sg13g2_inv_1"), load("typ_stress", "sg13g2_inv_1"));
    const report::EntryChange* point = nullptr;
    for (const report::EntryChange& change : changes)
        if (change.table == "cell_fall" && change.slew == 2.5074 && change.load == 0.001)
            point = &change;
    REQUIRE(point);
    std::printf("lib: inv_1 cell_fall at 2.5074 ns, 1 fF: %.2f ps fresh, %.2f ps aged\n", point->fresh * 1000,
                point->aged * 1000);
    CHECK(point->aged < point->fresh);

    std::string summary = read_text(build_dir() + "/report/typ_stress/faster_entries.md");
    CHECK(summary.find("| sg13g2_inv_1 | A->Y | cell_fall |") != std::string::npos);
}

TEST_CASE("the bench records the delvto shift method", "[lib]")
{
    std::string text = read_text(build_dir() + "/bench/shift_method.txt");
    CHECK(text.rfind("delvto", 0) == 0);
}
