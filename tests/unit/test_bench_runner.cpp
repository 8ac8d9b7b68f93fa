// bench runner tests
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string deck_path = "/tmp/rageta-test/runs/0123/deck.sp";

std::string point_line(int point, const std::string& values)
{
    return "rageta_point " + std::to_string(point) + " " + values + "\n";
}

const std::string eight_values = "1.1e-11 2.2e-11 3.3e-11 4.4e-11 5.5e-15 6.6e-15 1.2 1e-05";

// Noise lines as ngspice prints them around the echoed points
std::string ngspice_text(const std::string& points)
{
    return "Circuit: * rageta arc deck: sg13g2_inv_1 A->Y [none] at typ\n"
           "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
           "No. of Data Rows : 412\n"
           "delay_1             =  1.100000e-11 targ=  1.211000e-10 trig=  1.100000e-10\n" +
           points + "ngspice-45 done\n";
}

std::string two_good_points()
{
    return point_line(0, eight_values) + point_line(1, "7e-12 8e-12 9e-12 1e-11 1.5e-15 2.5e-15 1.19 2e-06");
}

void require_failure(const std::string& text, int points, int values, const std::string& expected)
{
    INFO(text);
    REQUIRE_THROWS_AS(parse_ngspice_output(text, points, values, deck_path), rageta::Error);
    REQUIRE_THROWS_WITH(parse_ngspice_output(text, points, values, deck_path),
                        ContainsSubstring(deck_path) && ContainsSubstring(expected));
}

Job job_of(const std::string& deck, const std::string& control, const std::string& netlist)
{
    Job job;
    job.name = "test job";
    job.deck = deck;
    job.control = control;
    job.netlist = netlist;
    job.points = 1;
    job.values = 8;
    return job;
}

}

TEST_CASE("ngspice output with every point parses in point order", "[bench]")
{
    std::string text = ngspice_text(point_line(1, "7e-12 8e-12 9e-12 1e-11 1.5e-15 2.5e-15 1.19 2e-06") +
                                    point_line(0, eight_values));
    std::vector<PointValues> points = parse_ngspice_output(text, 2, 8, deck_path);

    REQUIRE(points.size() == 2);
    CHECK(points[0].point == 0);
    CHECK(points[1].point == 1);
    REQUIRE(points[0].values.size() == 8);
    REQUIRE(points[1].values.size() == 8);
    CHECK(points[0].values[0] == 1.1e-11);
    CHECK(points[0].values[6] == 1.2);
    CHECK(points[0].values[7] == 1e-05);
    CHECK(points[1].values[0] == 7e-12);
    CHECK(points[1].values[7] == 2e-06);
}

TEST_CASE("ngspice output with a missing or repeated point or a short line fails naming the deck", "[bench]")
{
    SECTION("missing point")
    {
        require_failure(ngspice_text(point_line(0, eight_values)), 2, 8, "1 of 2 points");
    }
    SECTION("no point at all")
    {
        require_failure(ngspice_text(""), 1, 8, "0 of 1 points");
    }
    SECTION("point reported twice")
    {
        require_failure(ngspice_text(two_good_points() + point_line(1, eight_values)), 2, 8, "reported twice");
    }
    SECTION("one value missing after a failed meas")
    {
        require_failure(ngspice_text(point_line(0, eight_values) +
                                     point_line(1, "7e-12 8e-12 9e-12 1e-11 1.5e-15 2.5e-15 1.19")),
                        2, 8, "7 values, expected 8");
    }
    SECTION("one value too many")
    {
        require_failure(ngspice_text(point_line(0, eight_values + " 3.5")), 1, 8, "9 values, expected 8");
    }
}

TEST_CASE("ngspice output with a garbled value fails naming the deck", "[bench]")
{
    for (const std::string garbled : {"1.2E-1x", "nan", "inf", "-inf", "NaN", "x1", "$&delay_2"}) {
        SECTION("value " + garbled)
        {
            require_failure(ngspice_text(point_line(0, "1e-11 2e-11 3e-11 " + garbled + " 5e-15 6e-15 1.2 0")), 1,
                            8, "garbled value '" + garbled + "'");
        }
    }
}

TEST_CASE("ngspice output with a point index out of range fails naming the deck", "[bench]")
{
    SECTION("last index inside the range")
    {
        CHECK(parse_ngspice_output(ngspice_text(two_good_points()), 2, 8, deck_path).size() == 2);
    }
    SECTION("index equal to the point count")
    {
        require_failure(ngspice_text(two_good_points() + point_line(2, eight_values)), 2, 8, "bad point index");
    }
    SECTION("negative index")
    {
        require_failure(ngspice_text(two_good_points() + point_line(-1, eight_values)), 2, 8, "bad point index");
    }
    SECTION("index that is no number")
    {
        require_failure(ngspice_text("rageta_point x " + eight_values + "\n"), 1, 8, "bad point index");
    }
}

TEST_CASE("ngspice error and warning lines and a stalled timestep void the run", "[bench]")
{
    const std::vector<std::string> lines = {
        "Error: measure  delay_1  trig(TRIG) : out of interval",
        "Error on line 12 : cload p_y 0 1f",
        "Warning: v(p_y) not found",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"p_y\"",
        "ERROR: no such vector delay_1",
    };
    for (const std::string& line : lines) {
        SECTION(line)
        {
            // every point is present, so only the line itself can fail the run
            require_failure(ngspice_text(two_good_points() + line + "\n"), 2, 8, line);
            require_failure(ngspice_text(line + "\n" + two_good_points()), 2, 8, line);
        }
    }
}

TEST_CASE("runner cache key changes with every input byte", "[bench]")
{
    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
    std::filesystem::path build = std::filesystem::temp_directory_path() / "rageta-bench-runner-test";
    Runner runner(kit, build.string(), 600);
    INFO("ngspice version line: " << runner.ngspice_version());

    const std::string deck = "* rageta arc deck\nvdd vdd 0 1.2\n.end\n";
    const std::string control = "* control\n.control\nsource deck.sp\nquit\n.endc\n.end\n";
    const std::string netlist = ".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n";

    Job reference = job_of(deck, control, netlist);
    runner.prepare(reference);
    REQUIRE(reference.key.size() == 64);
    CHECK_THAT(reference.run_dir, ContainsSubstring(build.string() + "/bench/runs/"));
    CHECK(reference.cache_file == build.string() + "/cache/" + reference.key + ".txt");

    SECTION("identical jobs share a key")
    {
        Job same = job_of(deck, control, netlist);
        same.name = "another name";
        runner.prepare(same);
        CHECK(same.key == reference.key);
        CHECK(same.run_dir == reference.run_dir);
        CHECK(same.cache_file == reference.cache_file);
    }

    auto require_new_key = [&](Job job) {
        runner.prepare(job);
        CHECK(job.key != reference.key);
        CHECK(job.run_dir != reference.run_dir);
        CHECK(job.cache_file != reference.cache_file);
    };
    auto one_byte_changed = [](std::string text) {
        text[text.size() / 2] ^= 1;
        return text;
    };

    SECTION("one byte of the deck")
    {
        require_new_key(job_of(one_byte_changed(deck), control, netlist));
    }
    SECTION("one byte of the control script")
    {
        require_new_key(job_of(deck, one_byte_changed(control), netlist));
    }
    SECTION("one byte of the netlist")
    {
        require_new_key(job_of(deck, control, one_byte_changed(netlist)));
    }
    SECTION("one byte appended to the netlist")
    {
        require_new_key(job_of(deck, control, netlist + " "));
    }
    SECTION("a byte moved from the deck to the control script")
    {
        require_new_key(job_of(deck.substr(0, deck.size() - 1), deck.substr(deck.size() - 1) + control, netlist));
    }
}

TEST_CASE("progress is reported for every job up to 20 and for every total/20 jobs past that", "[bench]")
{
    auto due = [](int total) {
        std::vector<int> reported;
        for (int done = 1; done <= total; ++done)
            if (progress_due(done, total))
                reported.push_back(done);
        return reported;
    };
    std::vector<int> every(20);
    for (int i = 0; i < 20; ++i)
        every[i] = i + 1;
    CHECK(due(20) == every);
    CHECK(due(1) == std::vector<int>{1});
    CHECK(due(21) == std::vector<int>{2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 21});
    CHECK(due(40).size() == 20);
    CHECK(due(41) == std::vector<int>{3, 6, 9, 12, 15, 18, 21, 24, 27, 30, 33, 36, 39, 41});
    CHECK(due(120).size() == 20);
    std::printf("bench: progress lines for 20, 21, 41 and 120 jobs: %zu, %zu, %zu, %zu\n", due(20).size(),
                due(21).size(), due(41).size(), due(120).size());

    SECTION("counts out of range")
    {
        CHECK_THROWS_AS(progress_due(0, 10), rageta::Error);
        CHECK_THROWS_AS(progress_due(11, 10), rageta::Error);
        CHECK_THROWS_AS(progress_due(-1, 10), rageta::Error);
        CHECK_THROWS_AS(progress_due(1, 0), rageta::Error);
    }
}

TEST_CASE("progress names the finished job and refuses a folder that is not in the round", "[bench]")
{
    Job nand = job_of("* nand\n", "* control\n", "");
    nand.name = "sg13g2_nand2_1 A->Y [B=1] (typ)";
    nand.run_dir = "/tmp/rageta-progress-test/bench/runs/aaaa";
    Job nor = job_of("* nor\n", "* control\n", "");
    nor.name = "sg13g2_nor2_1 A->Y [B=0] (typ)";
    nor.run_dir = "/tmp/rageta-progress-test/bench/runs/bbbb";
    Progress progress("typ round 2", {&nand, &nor});

    CHECK(progress.finished(nor.run_dir) == "bench: typ round 2: 1 of 2 jobs done (sg13g2_nor2_1 A->Y [B=0] (typ))");
    CHECK(progress.finished(nand.run_dir + "/") ==
          "bench: typ round 2: 2 of 2 jobs done (sg13g2_nand2_1 A->Y [B=1] (typ))");
    CHECK(progress.done() == 2);

    SECTION("a folder reported twice")
    {
        REQUIRE_THROWS_WITH(progress.finished(nand.run_dir), ContainsSubstring("twice"));
    }
    SECTION("a folder of another round")
    {
        Progress fresh("", {&nand});
        REQUIRE_THROWS_WITH(fresh.finished("/tmp/rageta-progress-test/bench/runs/cccc"),
                            ContainsSubstring("not in this round"));
        REQUIRE_THROWS_WITH(fresh.finished(""), ContainsSubstring("not in this round"));
        CHECK(fresh.finished(nand.run_dir) == "bench: 1 of 1 jobs done (sg13g2_nand2_1 A->Y [B=1] (typ))");
    }
}

TEST_CASE("the run folder's .spiceinit is the kit's with one thread line appended", "[bench]")
{
    Kit kit = open_kit("/opt/pdk", "ihp-sg13g2");
    const std::string kit_text = rageta::read_text(kit.spiceinit);
    std::filesystem::path scratch = std::filesystem::temp_directory_path() / "rageta-spiceinit-test";
    std::filesystem::remove_all(scratch);
    std::filesystem::create_directories(scratch);

    const std::string text = run_folder_spiceinit(kit);
    CHECK(text.rfind(kit_text, 0) == 0);
    CHECK(text.substr(kit_text.size()) == (kit_text.back() == '\n' ? "" : "\n") + std::string("set num_threads=1\n"));

    SECTION("a kit file without a final newline keeps the line on its own")
    {
        Kit cut = kit;
        cut.spiceinit = (scratch / "no_newline.spiceinit").string();
        rageta::write_atomic(cut.spiceinit, "* kit\nosdi 'x.osdi'");
        CHECK(run_folder_spiceinit(cut) == "* kit\nosdi 'x.osdi'\nset num_threads=1\n");
    }
    SECTION("a missing kit file")
    {
        Kit missing = kit;
        missing.spiceinit = (scratch / "missing.spiceinit").string();
        REQUIRE_THROWS_WITH(run_folder_spiceinit(missing), ContainsSubstring("missing.spiceinit"));
    }
    SECTION("a direct run folder gets the same text and must start empty")
    {
        prepare_run_folder(scratch / "run", kit);
        CHECK(rageta::read_text((scratch / "run/.spiceinit").string()) == text);
        REQUIRE_THROWS_WITH(prepare_run_folder(scratch / "run", kit), ContainsSubstring("is not empty"));
    }
    SECTION("the cache key covers the .spiceinit written into the folder")
    {
        Runner runner(kit, (scratch / "build").string(), 600);
        CHECK(runner.spiceinit() == text);
        Job job = job_of("* deck\n", "* control\n", "");
        runner.prepare(job);
        runner.write_run_folder(job);
        CHECK(rageta::read_text(job.run_dir + "/.spiceinit") == text);

        Kit changed = kit;
        changed.spiceinit = (scratch / "changed.spiceinit").string();
        rageta::write_atomic(changed.spiceinit, kit_text + "*\n");
        Runner other(changed, (scratch / "build").string(), 600);
        Job same = job_of("* deck\n", "* control\n", "");
        other.prepare(same);
        CHECK(same.key != job.key);
    }
    SECTION("a job that was never prepared has no run folder")
    {
        Runner runner(kit, (scratch / "build").string(), 600);
        REQUIRE_THROWS_WITH(runner.write_run_folder(job_of("* deck\n", "* control\n", "")),
                            ContainsSubstring("prepare it first"));
    }
}

TEST_CASE("a job whose manifest is missing or garbled fails before ngspice starts", "[bench]")
{
    std::filesystem::path folder = std::filesystem::temp_directory_path() / "rageta-manifest-test";
    const std::string good = "name sg13g2_inv_1 A->Y\npoints 1\nvalues 8\ncache " + folder.string() +
                             "/cache.txt\npdk_root /opt/pdk\npdk ihp-sg13g2\n";
    auto failure_of = [&](const std::string& manifest) {
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        if (!manifest.empty())
            rageta::write_atomic(folder.string() + "/job.txt", manifest);
        REQUIRE(run_job(folder.string()) == 1);
        CHECK_FALSE(std::filesystem::exists(folder / "cache.txt"));
        CHECK_FALSE(std::filesystem::exists(folder / "control.log"));
        std::string message = rageta::read_text(folder.string() + "/failure.txt");
        std::printf("bench: manifest failure: %s\n", message.c_str());
        return message;
    };
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };

    CHECK_THAT(failure_of(""), ContainsSubstring("job.txt: cannot open"));
    CHECK_THAT(failure_of(replaced("pdk ihp-sg13g2\n", "")), ContainsSubstring("missing pdk"));
    CHECK_THAT(failure_of(replaced("pdk_root /opt/pdk\n", "")), ContainsSubstring("missing pdk_root"));
    CHECK_THAT(failure_of(replaced("points 1", "points 0")), ContainsSubstring("points '0' is not a positive count"));
    CHECK_THAT(failure_of(replaced("points 1", "points -1")), ContainsSubstring("is not a positive count"));
    CHECK_THAT(failure_of(replaced("values 8", "values 8x")), ContainsSubstring("values '8x' is not a positive count"));
    CHECK_THAT(failure_of(replaced("values 8", "values 99999999999")), ContainsSubstring("is not a positive count"));
    CHECK_THAT(failure_of(replaced("points 1", "points")), ContainsSubstring("line 2 has no value"));

    // A complete manifest gets as far as the run folder, which has no .spiceinit here
    CHECK_THAT(failure_of(good), ContainsSubstring("has no .spiceinit"));
    std::filesystem::remove_all(folder);
}
