// flip-flop bench in ngspice
#include "bench/characterise.hpp"
#include "bench/edge_shape.hpp"
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/sequential.hpp"
#include "bench/sequential_bench.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "liberty/reader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cell_name = "sg13g2_dfrbp_1";

// The typ corner of the kit flip-flop, put together as run_bench does
struct FlopBench {
    Kit kit;
    rageta::liberty::Group library;
    CellInput cell;
    BenchSetup setup;
    FlipFlop flop;
    std::string deck_template;
    std::string sequence_control;
    std::string constraint_control;

    FlopBench()
    {
        const std::string root = RAGETA_SOURCE_DIR;
        kit = kit_from_environment();
        KitCorner corner = kit_corner(kit, root + "/bench/corners.toml", "typ");
        REQUIRE(std::filesystem::path(corner.liberty).filename() == "sg13g2_stdcell_typ_1p20V_25C.lib");
        REQUIRE(corner.model_section == "mos_tt");
        library = rageta::liberty::read_file(corner.liberty);

        Subckt subckt = read_subckt(kit.spice, cell_name);
        cell.cell = cell_name;
        cell.kit_cell = library.group("cell", cell_name);
        REQUIRE(cell.kit_cell != nullptr);
        cell.ports = subckt.ports;
        cell.netlist = subckt.text;

        setup = bench_setup(root, "typ", corner, library);

        flop = read_flip_flop(*cell.kit_cell);
        deck_template = rageta::read_text(setup.templates_dir + "/sequence_deck.sp");
        sequence_control = rageta::read_text(setup.templates_dir + "/sequence_control.sp");
        constraint_control = rageta::read_text(setup.templates_dir + "/constraint_control.sp");
    }
    FlopBench(const FlopBench&) = delete;
    FlopBench& operator=(const FlopBench&) = delete;
};

// Start each case in an empty folder of its own, so that no job comes from the cache
std::string fresh_folder(const std::string& name)
{
    if (rageta::environment("RAGETA_EXE").empty())
        ::setenv("RAGETA_EXE", RAGETA_TEST_EXE, 1);
    const std::string folder = std::string(RAGETA_TEST_WORK) + "/" + name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    std::printf("flop bench: work folder %s\n", folder.c_str());
    std::fflush(stdout);
    return folder;
}

void run_jobs(Runner& runner, std::vector<Job>& jobs, const std::string& stage)
{
    for (Job& job : jobs)
        runner.prepare(job);
    const auto started = std::chrono::steady_clock::now();
    runner.run(jobs, stage);
    std::printf("flop bench: %s took %.1f s\n", stage.c_str(),
                std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
    std::fflush(stdout);
}

ConstraintPlan find_constraint(const std::vector<ConstraintPlan>& plans, const std::string& pin,
                               const std::string& timing_type, const std::string& table)
{
    auto found = std::find_if(plans.begin(), plans.end(), [&](const ConstraintPlan& plan) {
        return plan.pin == pin && plan.timing_type == timing_type && plan.table == table;
    });
    REQUIRE(found != plans.end());
    return *found;
}

// The kit table cut down to one row and the given columns
ConstraintPlan cut_plan(ConstraintPlan plan, size_t row, const std::vector<size_t>& columns)
{
    std::vector<double> related;
    std::vector<double> values;
    for (size_t column : columns) {
        related.push_back(plan.index_2.at(column));
        values.push_back(plan.kit_values.at(row).at(column));
    }
    plan.index_1 = {plan.index_1.at(row)};
    plan.index_2 = related;
    plan.kit_values = {values};
    return plan;
}

// Entry 0's search as the control script echoed it, whatever its reference verdict
SearchRecord echoed_search(const std::string& echoed, bool& reference_ok)
{
    SearchRecord record;
    bool reported = false;
    std::istringstream lines(echoed);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string tag;
        fields >> tag;
        if (tag == "rageta_step") {
            int entry = -1;
            rageta::results::SearchStep step;
            int pass = -1;
            REQUIRE((fields >> entry >> step.value >> pass));
            REQUIRE(entry == 0);
            step.pass = pass == 1;
            record.steps.push_back(step);
        } else if (tag == "rageta_point") {
            int entry = -1, reference = -1, split = -1;
            REQUIRE((fields >> entry >> record.value >> record.fail_value >> record.reference_delay >> reference >>
                     record.brackets >> split));
            REQUIRE(entry == 0);
            reference_ok = reference == 1;
            record.split = split == 1;
            reported = true;
        }
    }
    REQUIRE(reported);
    return record;
}

// The message of the project error that a call throws, empty when it passes
std::string failure_of(const std::function<void()>& call)
{
    try {
        call();
    } catch (const rageta::Error& failure) {
        return failure.what();
    }
    return "";
}

double in_ps(double nanoseconds)
{
    return nanoseconds * 1e3;
}

}

TEST_CASE("hold of dfrbp_1 at D slew 18.6 ps and CLK slew 516 ps splits around the kit value, and both ends rerun",
          "[runner]")
{
    const FlopBench bench;
    const Sweeps& sweeps = bench.setup.sweeps;
    Runner runner(bench.kit, fresh_folder("flop-hold"), sweeps.timeout_s);

    const ConstraintPlan table = find_constraint(plan_constraints(*bench.cell.kit_cell), "D", "hold_rising",
                                                  "rise_constraint");
    REQUIRE(table.index_1.at(0) == 0.0186);
    REQUIRE(table.index_2.at(1) == 0.51636);
    REQUIRE(table.kit_values.at(0).at(1) == -0.00274232);
    const ConstraintPlan plan = cut_plan(table, 0, {1});
    REQUIRE(plan.sign == 1);
    REQUIRE(plan.expect == Expect::fall);
    std::printf("flop bench: D hold_rising rise_constraint: D rises the value after CLK, and %s must fall\n",
                plan.output.c_str());

    // Search
    std::vector<Job> jobs = {
        constraint_job(bench.cell, plan, bench.setup, bench.deck_template, bench.constraint_control)};
    run_jobs(runner, jobs, "hold search");
    long transients = 0;
    const rageta::results::ConstraintResult result = read_constraint(
        plan, runner.echoed(jobs[0]), sweeps, jobs[0].run_dir + "/deck.sp", transients);
    REQUIRE(result.points.size() == 1);
    const rageta::results::ConstraintPoint& point = result.points[0];
    for (const rageta::results::SearchStep& step : point.steps)
        std::printf("flop bench: step %9.3f ps %s\n", in_ps(step.value), step.pass ? "pass" : "fail");
    std::printf("flop bench: hold %.3f ps (kit %.3f ps), failing end %.3f ps, resolution %.3f ps, reference delay "
                "%.2f ps, %ld transients\n",
                in_ps(point.value), in_ps(plan.kit_values[0][0]), in_ps(point.fail_value),
                in_ps(point.value - point.fail_value), in_ps(point.reference_delay), transients);

    // Bracket and resolution
    const double half = sweeps.constraint_half_ps * 1e-3;
    const double low = plan.kit_values[0][0] - half;
    const double high = plan.kit_values[0][0] + half;
    const double tolerance = 1e-6;
    CHECK(point.brackets == 1);
    REQUIRE(point.steps.size() >= 2);
    CHECK(std::fabs(point.steps[0].value - low) < tolerance);
    CHECK(std::fabs(point.steps[1].value - high) < tolerance);
    CHECK_FALSE(point.steps[0].pass);
    CHECK(point.steps[1].pass);
    CHECK(point.value > low + tolerance);
    CHECK(point.value < high - tolerance);
    CHECK(point.fail_value > low + tolerance);
    CHECK(point.fail_value < high - tolerance);
    CHECK(point.value - point.fail_value > 0);
    CHECK(point.value - point.fail_value <= 0.4e-3);
    CHECK(transients == 1 + 2 + sweeps.constraint_bisections);

    // Rerun of the passing end and of a point past the failing end, as the
    // ends of a one-bracket search without bisection. Its doublings only
    // size the window here, and are set so that its reference edge lies as
    // far away as the search's did.
    const double passing = point.value;
    const double disturbing = point.value - (0.3 * std::fabs(point.value) + 2e-3);
    ConstraintPlan rerun = plan;
    rerun.kit_values = {{(passing + disturbing) / 2}};
    BenchSetup rerun_setup = bench.setup;
    rerun_setup.sweeps.constraint_half_ps = in_ps(passing - disturbing) / 2;
    const double search_reach = sweeps.constraint_half_ps * std::pow(2.0, sweeps.constraint_doublings);
    rerun_setup.sweeps.constraint_doublings =
        static_cast<int>(std::ceil(std::log2(search_reach / rerun_setup.sweeps.constraint_half_ps)));
    rerun_setup.sweeps.constraint_bisections = 0;
    std::vector<Job> rerun_jobs = {constraint_job(bench.cell, rerun, rerun_setup, bench.deck_template,
                                                  bench.constraint_control)};
    run_jobs(runner, rerun_jobs, "hold rerun");
    const std::vector<SearchRecord> records = parse_search(runner.echoed(rerun_jobs[0]), 1, rerun_jobs[0].run_dir);
    const SearchRecord& both = records.at(0);
    REQUIRE(both.steps.size() >= 2);
    std::printf("flop bench: rerun at %.3f ps %s, at %.3f ps %s, reference delay %.2f ps\n",
                both.steps[1].value * 1e12, both.steps[1].pass ? "captures" : "disturbed", both.steps[0].value * 1e12,
                both.steps[0].pass ? "captures" : "disturbed", both.reference_delay * 1e12);
    CHECK(std::fabs(both.steps[1].value * 1e9 - passing) < tolerance);
    CHECK(std::fabs(both.steps[0].value * 1e9 - disturbing) < tolerance);
    CHECK(both.steps[1].pass);
    CHECK_FALSE(both.steps[0].pass);
    CHECK(both.brackets == 1);
}

TEST_CASE("removal of dfrbp_1 with its sign flipped passes below and fails above, searched in ngspice", "[runner]")
{
    const FlopBench bench;
    Runner runner(bench.kit, fresh_folder("flop-swapped"), bench.setup.sweeps.timeout_s);

    // With the sign flipped, a larger value releases RESET_B further before
    // CLK rises, so the flop captures D = 1 and Q rises.
    const ConstraintPlan table = find_constraint(plan_constraints(*bench.cell.kit_cell), "RESET_B", "removal_rising",
                                                  "rise_constraint");
    REQUIRE(table.expect == Expect::stay_low);
    REQUIRE(table.sign == 1);
    ConstraintPlan plan = cut_plan(table, 0, {1});
    plan.sign = -1;
    plan.kit_values[0][0] = -plan.kit_values[0][0];
    std::printf("flop bench: RESET_B removal_rising with its sign flipped, centre %.3f ps\n",
                in_ps(plan.kit_values[0][0]));

    std::vector<Job> jobs = {
        constraint_job(bench.cell, plan, bench.setup, bench.deck_template, bench.constraint_control)};
    run_jobs(runner, jobs, "swapped search");
    bool reference_ok = true;
    SearchRecord record = echoed_search(runner.echoed(jobs[0]), reference_ok);
    for (const rageta::results::SearchStep& step : record.steps)
        std::printf("flop bench: step %9.3f ps %s\n", step.value * 1e12, step.pass ? "pass" : "fail");
    std::printf("flop bench: reference verdict %d, echoed reference delay %g s\n", reference_ok ? 1 : 0,
                record.reference_delay);

    // The far reference releases RESET_B long before CLK here, so it fails,
    // and a run that must stay low echoes no delay. check_search asks for a
    // positive reference delay, so the record gets one, as read_constraint
    // gives every entry that does not toggle.
    record.reference_delay = 1e-9;
    const Sweeps& sweeps = bench.setup.sweeps;
    const rageta::results::ConstraintPoint point =
        check_search(record, plan.kit_values[0][0] * 1e-9, sweeps.constraint_half_ps * 1e-12,
                     sweeps.constraint_doublings, sweeps.constraint_bisections, jobs[0].run_dir);
    std::printf("flop bench: swapped boundary between %.3f ps (pass) and %.3f ps (fail)\n", point.value * 1e12,
                point.fail_value * 1e12);
    CHECK(record.split);
    CHECK(point.brackets == 1);
    CHECK(point.steps.at(0).pass);
    CHECK_FALSE(point.steps.at(1).pass);
    CHECK(point.value < point.fail_value);
    CHECK(point.fail_value - point.value <= 0.4e-12);
}

TEST_CASE("CLK to Q of dfrbp_1 reaches its stored state inside the transient, and a sequence without it fails",
          "[runner]")
{
    const FlopBench bench;
    Runner runner(bench.kit, fresh_folder("flop-clocked"), bench.setup.sweeps.timeout_s);
    const Header& header = bench.setup.header;
    const double settled = bench.setup.sweeps.settled_fraction;

    const std::vector<ArcPlan> plans = plan_flip_flop_arcs(*bench.cell.kit_cell);
    auto found = std::find_if(plans.begin(), plans.end(), [](const ArcPlan& plan) {
        return plan.related == "CLK" && plan.output == "Q" && plan.timing_type == "rising_edge";
    });
    REQUIRE(found != plans.end());
    const ArcPlan& plan = *found;
    REQUIRE(plan.states.size() == 1);
    const std::vector<Sequence> sequences = arc_sequences(bench.flop, plan, plan.states[0]);
    REQUIRE(sequences.size() == 2);
    const std::vector<std::pair<double, double>> points = {{plan.index_1.front(), plan.index_2.front()}};
    std::printf("flop bench: CLK->Q at slew %g ns and load %g pF\n", points[0].first, points[0].second);

    // Both edges
    std::vector<Job> jobs = {sequence_job(bench.cell, plan, plan.states[0], sequences, points, bench.setup,
                                          bench.deck_template, bench.sequence_control)};
    run_jobs(runner, jobs, "clocked sequences");
    const std::vector<double> values = runner.results(jobs[0]).at(0).values;
    REQUIRE(values.size() == 8);
    for (size_t k = 0; k < sequences.size(); ++k)
        std::printf("flop bench: Q %s: delay %.2f ps, slew %.2f ps, %.4f V before the edge, %.4f V at the end\n",
                    sequences[k].output_rises ? "rising" : "falling", values[4 * k] * 1e12, values[4 * k + 1] * 1e12,
                    values[4 * k + 2], values[4 * k + 3]);
    CHECK(std::fabs(values[2]) <= settled * header.vdd);
    CHECK(std::fabs(values[6] - header.vdd) <= settled * header.vdd);
    const Quantities quantities =
        sequence_quantities(values, plan, sequences, header, settled, jobs[0].run_dir + "/deck.sp");
    CHECK(quantities.cell_rise > 0);
    CHECK(quantities.cell_fall > 0);

    // Q falling without the clock edge that stores 1
    Sequence garbled = sequences[1];
    garbled.before.erase(std::remove_if(garbled.before.begin(), garbled.before.end(),
                                        [&](const Event& event) { return event.pin == bench.flop.clock; }),
                         garbled.before.end());
    REQUIRE(garbled.before.size() + 2 == sequences[1].before.size());
    const std::vector<Sequence> broken = {sequences[0], garbled};
    std::vector<Job> broken_jobs = {sequence_job(bench.cell, plan, plan.states[0], broken, points, bench.setup,
                                                 bench.deck_template, bench.sequence_control)};
    run_jobs(runner, broken_jobs, "sequences without the capturing edge");
    const std::vector<double> broken_values = runner.results(broken_jobs[0]).at(0).values;
    REQUIRE(broken_values.size() == 8);
    std::printf("flop bench: garbled Q falling: %.4f V before the edge\n", broken_values[6]);
    const std::string message = failure_of([&] {
        sequence_quantities(broken_values, plan, broken, header, settled, broken_jobs[0].run_dir + "/deck.sp");
    });
    std::printf("flop bench: garbled sequence fails with: %s\n", message.c_str());
    CHECK_THAT(message, ContainsSubstring("Q falling: output is") && ContainsSubstring("stored state was not reached"));
}

TEST_CASE("a constraint job cut after its first entry fails naming the missing entry", "[runner]")
{
    const FlopBench bench;
    Runner runner(bench.kit, fresh_folder("flop-cut"), bench.setup.sweeps.timeout_s);

    const ConstraintPlan plan = cut_plan(
        find_constraint(plan_constraints(*bench.cell.kit_cell), "D", "hold_rising", "rise_constraint"), 0, {0, 1});
    // Two bisection steps keep the first entry short
    BenchSetup setup = bench.setup;
    setup.sweeps.constraint_bisections = 2;
    Job job = constraint_job(bench.cell, plan, setup, bench.deck_template, bench.constraint_control);
    REQUIRE(job.points == 2);

    // The Runner holds the job to the count of points it claims, so the cut
    // job claims the one that its script still echoes.
    const size_t cut = job.control.find("\n* entry 1:");
    REQUIRE(cut != std::string::npos);
    job.control = job.control.substr(0, cut) + "\nquit\n.endc\n.end\n";
    job.points = 1;
    std::vector<Job> jobs = {job};
    run_jobs(runner, jobs, "cut search");

    long transients = 0;
    const std::string where = jobs[0].run_dir + "/deck.sp";
    const std::string echoed = runner.echoed(jobs[0]);
    std::printf("flop bench: the cut job echoed\n%s", echoed.c_str());
    const std::string message = failure_of([&] { read_constraint(plan, echoed, setup.sweeps, where, transients); });
    std::printf("flop bench: cut job fails with: %s\n", message.c_str());
    CHECK_THAT(message, ContainsSubstring(where + ": no result for entry 1"));
}

TEST_CASE("CLK to Q of dfrbp_1 at the slowest slew and least load agrees with 1 ps steps", "[runner]")
{
    const FlopBench bench;
    Runner runner(bench.kit, fresh_folder("flop-steps"), bench.setup.sweeps.timeout_s);
    const std::vector<ArcPlan> plans = plan_flip_flop_arcs(*bench.cell.kit_cell);
    auto found = std::find_if(plans.begin(), plans.end(), [](const ArcPlan& plan) {
        return plan.related == "CLK" && plan.output == "Q" && plan.timing_type == "rising_edge";
    });
    REQUIRE(found != plans.end());
    const ArcPlan& plan = *found;
    const std::vector<Sequence> sequences = arc_sequences(bench.flop, plan, plan.states[0]);
    const std::vector<std::pair<double, double>> points = {{plan.index_1.back(), plan.index_2.front()}};
    std::printf("flop bench: CLK->Q at slew %g ns and load %g pF, bench steps and 1 ps steps\n", points[0].first,
                points[0].second);

    // The same deck with the step limit at 1 ps throughout
    Job bench_job = sequence_job(bench.cell, plan, plan.states[0], sequences, points, bench.setup,
                                 bench.deck_template, bench.sequence_control);
    Job fine_job = bench_job;
    const std::string tmax_line = "  let tmax = ";
    size_t at = fine_job.control.find(tmax_line);
    REQUIRE(at != std::string::npos);
    size_t end = fine_job.control.find('\n', at);
    fine_job.control.replace(at, end - at, "  let tmax = 1e-12");
    fine_job.name += " with 1 ps steps";
    std::vector<Job> jobs = {bench_job, fine_job};
    run_jobs(runner, jobs, "bench and 1 ps steps");

    const std::vector<double> coarse = runner.results(jobs[0]).at(0).values;
    const std::vector<double> fine = runner.results(jobs[1]).at(0).values;
    REQUIRE(coarse.size() == 8);
    REQUIRE(fine.size() == 8);
    const char* names[] = {"rise delay", "rise transition", "", "", "fall delay", "fall transition"};
    for (size_t k : {0, 1, 4, 5}) {
        double difference = (coarse[k] - fine[k]) * 1e12;
        std::printf("flop bench: %s %.2f ps with bench steps, %.2f ps with 1 ps steps (%+.2f ps)\n", names[k],
                    coarse[k] * 1e12, fine[k] * 1e12, difference);
        CHECK(std::fabs(difference) <= 0.5);
    }
}
