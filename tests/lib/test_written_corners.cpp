// checks on the corners that make lib wrote
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/flow.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sweeps.hpp"
#include "liberty/reader.hpp"
#include "report/ageing.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/table.hpp"
#include "util/template.hpp"

#include <algorithm>
#include <cmath>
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
    return bench::read_cell_result(path);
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
        REQUIRE(fresh.constraints.size() == zero.constraints.size());
        for (size_t i = 0; i < fresh.constraints.size(); ++i) {
            CHECK(fresh.constraints[i].timing_type == zero.constraints[i].timing_type);
            CHECK(fresh.constraints[i].values == zero.constraints[i].values);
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

TEST_CASE("every flip-flop constraint of both corners is measured, the aged ones from their own runs", "[lib]")
{
    for (const std::string& cell : ci_cells()) {
        bench::CellResult fresh = load("typ", cell);
        if (fresh.constraints.empty())
            continue;
        bench::CellResult aged = load("typ_stress", cell);
        std::printf("lib: %s has %zu constraint tables fresh and %zu aged\n", cell.c_str(), fresh.constraints.size(),
                    aged.constraints.size());
        REQUIRE(aged.constraints.size() == fresh.constraints.size());
        int moved = 0;
        for (size_t i = 0; i < fresh.constraints.size(); ++i)
            moved += fresh.constraints[i].values != aged.constraints[i].values;
        CHECK(moved == static_cast<int>(fresh.constraints.size()));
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

TEST_CASE("no interval centre of either corner stays above refine_above of the arcs bound", "[lib]")
{
    bench::Sweeps sweeps = bench::load_sweeps(project_root() + "/bench/sweeps.toml");
    for (const std::string corner : {"typ", "typ_stress"}) {
        for (const std::string& cell : ci_cells()) {
            bench::CellResult result = load(corner, cell);
            REQUIRE_FALSE(result.arcs.empty());
            for (const bench::ArcResult& arc : result.arcs) {
                const bench::CentrePoint& worst = arc.worst_centre;
                INFO(corner << " " << cell << " " << arc.plan.related << "->" << arc.plan.output << " " << worst.quantity
                            << " at (" << worst.slew << " ns, " << worst.load << " pF)");
                std::printf("lib: %-10s %-16s %s->%s worst centre %-15s %.3f of the arcs bound, %zu unresolved\n",
                            corner.c_str(), cell.c_str(), arc.plan.related.c_str(), arc.plan.output.c_str(),
                            worst.quantity.c_str(), worst.ratio, arc.unresolved.size());
                CHECK(worst.ratio <= sweeps.refine_above);
                CHECK(arc.unresolved.empty());
            }
        }
    }
}

TEST_CASE("nor2_1 A to Y rise_transition from the operating point matches the aged table", "[lib]")
{
    // A second edge in the same transient starts with the node between the
    // series PMOS devices partly discharged, which the table must not carry.
    bench::Kit kit = bench::open_kit("/opt/pdk", "ihp-sg13g2");
    bench::Runner runner(kit, build_dir() + "/test-history", 60);
    bench::Job job;
    job.name = "sg13g2_nor2_1 stack history (typ_stress)";
    bench::DriverEdges edges = bench::load_driver_edges(project_root() + "/bench/edge_shape.toml");
    auto pairs = [](const std::vector<std::pair<double, double>>& pwl) {
        std::string text;
        for (const auto& [time, volts] : pwl)
            text += (text.empty() ? "" : " ") + spice_number(time) + " " + spice_number(volts);
        return text;
    };
    const double slew = 0.40725e-9;
    auto rising = bench::edge_pwl(edges.rising, 0.1e-9, slew, 1.0, 1.2, true);
    auto falling = bench::edge_pwl(edges.falling, rising.back().first + 1.70e-9, slew, 1.0, 1.2, false);
    job.deck = render_template("nor2_stack_history.sp",
                               read_text(project_root() + "/tests/cases/bench/nor2_stack_history.sp"),
                               {{"falling_edge", pairs(bench::edge_pwl(edges.falling, 0.1e-9, slew, 1.0, 1.2, false))}});
    job.control = render_template("nor2_stack_history_control.sp",
                                  read_text(project_root() + "/tests/cases/bench/nor2_stack_history_control.sp"),
                                  {{"rising_then_falling", pairs(rising) + " " + pairs(falling)}});
    job.netlist = read_text(build_dir() + "/lib/typ_stress/netlist/sg13g2_nor2_1.sp");
    job.points = 1;
    job.values = 2;
    runner.prepare(job);
    std::vector<bench::Job> jobs = {job};
    runner.run(jobs);
    std::vector<double> values = runner.results(job).at(0).values;

    bench::CellResult aged = load("typ_stress", "sg13g2_nor2_1");
    const bench::ArcResult* arc = nullptr;
    for (const bench::ArcResult& candidate : aged.arcs)
        if (candidate.plan.related == "A")
            arc = &candidate;
    REQUIRE(arc);
    Table2 table{arc->index_1, arc->index_2, arc->tables.at("rise_transition")};
    double written = interpolate(table, 0.40725, 0.0017);
    std::printf("lib: nor2_1 typ_stress A->Y rise_transition at (407.25 ps, 1.7 fF): table %.2f ps, from the operating "
                "point %.2f ps, after an earlier edge %.2f ps\n",
                written * 1000, values[0] * 1e12, values[1] * 1e12);
    CHECK(std::fabs(written - values[0] * 1e9) * 1000 <= std::max(0.025 * values[0] * 1e12, 1.0));
}

TEST_CASE("each written library carries the edges of bench/edge_shape.toml and names them on every input", "[lib]")
{
    bench::DriverEdges edges = bench::load_driver_edges(project_root() + "/bench/edge_shape.toml");
    for (const std::string corner : {"typ", "typ_stress"}) {
        INFO(corner);
        liberty::Group library = liberty::read_file(build_dir() + "/lib/" + corner + "/rageta_" + corner + ".lib");
        std::vector<liberty::Group*> waveforms = library.groups("normalized_driver_waveform");
        REQUIRE(waveforms.size() == 2);
        for (const liberty::Group* waveform : waveforms) {
            bool rising = waveform->value("driver_waveform_name") == "rageta_driver_rise";
            const bench::EdgeShape& shape = edges.edge(rising);
            std::vector<double> slews = waveform->numbers("index_1");
            std::vector<double> times = waveform->numbers("values");
            std::vector<double> offsets = shape.offsets();
            REQUIRE(times.size() == slews.size() * offsets.size());
            std::printf("lib: %s %s waveform over %g to %g ns, %zu points\n", corner.c_str(),
                        rising ? "rising" : "falling", slews.front(), slews.back(), offsets.size());
            for (size_t i = 0; i < slews.size(); ++i)
                for (size_t k = 0; k < offsets.size(); ++k)
                    CHECK(times[i * offsets.size() + k] == Catch::Approx(offsets[k] * slews[i]).epsilon(1e-5));
        }
        for (const liberty::Group* cell : library.groups("cell"))
            for (const liberty::Group* pin : cell->groups("pin"))
                if (pin->value("direction") == "input") {
                    INFO(cell->name() << " " << pin->name());
                    CHECK(pin->value("driver_waveform_rise") == "rageta_driver_rise");
                    CHECK(pin->value("driver_waveform_fall") == "rageta_driver_fall");
                }
    }
}

TEST_CASE("the bench records the delvto shift method", "[lib]")
{
    std::string text = read_text(build_dir() + "/bench/shift_method.txt");
    CHECK(text.rfind("delvto", 0) == 0);
}
