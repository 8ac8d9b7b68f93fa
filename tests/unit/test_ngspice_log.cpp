// ngspice log classifier tests
#include "bench/runner.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = std::string(RAGETA_SOURCE_DIR) + "/tests/cases/ngspice/";

std::string case_log(const std::string& name)
{
    return rageta::read_text(cases + name);
}

std::string joined(const std::vector<std::string>& problems)
{
    std::string text;
    for (const std::string& problem : problems)
        text += (text.empty() ? "" : " || ") + problem;
    return text;
}

std::vector<std::string> problems_of(const std::string& name, const std::string& log)
{
    std::vector<std::string> problems = ngspice_problems(log);
    std::printf("ngspice log: %-24s %zu problems %s\n", name.c_str(), problems.size(), joined(problems).c_str());
    return problems;
}

// A clean run with one line added just before ngspice's closing line
std::string clean_with(const std::string& line)
{
    std::string log = case_log("clean_job.txt");
    const auto closing = log.rfind("ngspice-45 done");
    REQUIRE(closing != std::string::npos);
    return log.insert(closing, line + "\n");
}

}

TEST_CASE("clean ngspice logs pass the classifier", "[log]")
{
    CHECK(problems_of("clean_job.txt", case_log("clean_job.txt")).empty());
    CHECK(problems_of("clean_direct.txt", case_log("clean_direct.txt")).empty());
}

TEST_CASE("an ngspice error line fails the run and is named with the line after it", "[log]")
{
    const auto model = problems_of("model_error.txt", case_log("model_error.txt"));
    REQUIRE_FALSE(model.empty());
    CHECK(model.front() == "Error on line 4 or its substitute: | m1 vdd vdd 0 0 nomodel");

    const auto measure = problems_of("measure_error.txt", case_log("measure_error.txt"));
    REQUIRE(measure.size() == 2);
    CHECK(measure[0] == "Error: measure  late  trig(TRIG) : out of interval");
    CHECK(measure[1] == "meas tran late trig v(a) val=5 rise=1 targ v(y) val=0.6 fall=1 failed!");
}

TEST_CASE("a deck title with a failure word is not a failure line", "[log]")
{
    // Give the clean run a title with two failure words
    std::string log = case_log("clean_job.txt");
    log.replace(log.find("Circuit: * rageta test control"), 30, "Circuit: * error and warning deck");
    CHECK(problems_of("clean with a title", log).empty());
}

TEST_CASE("an ngspice warning line fails the run", "[log]")
{
    const auto problems = problems_of("warning_vector.txt", case_log("warning_vector.txt"));
    REQUIRE(problems.size() == 1);
    CHECK(problems.front() == "Warning from checkvalid: vector nosuch is not available or has zero length.");
}

TEST_CASE("a transient stopped by timestep too small fails the run", "[log]")
{
    // ngspice redraws its progress with a carriage return, so the message shares a line with it
    const auto problems = problems_of("timestep_too_small.txt", case_log("timestep_too_small.txt"));
    REQUIRE(problems.size() == 2);
    CHECK(problems[0].rfind("doAnalyses: TRAN:  Timestep too small; time = 1e-10", 0) == 0);
    CHECK(problems[1] == "tran simulation(s) aborted");
}

TEST_CASE("each kind of failure line fails an otherwise clean run", "[log]")
{
    const std::vector<std::string> lines = {
        "Error: no such device or model name xdut.xp0.nsg13_lv_pmos",
        "ERROR: unknown subckt",
        "Warning: vector v(z) not found",
        " meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=5 fall=1 failed!",
        "Warning from checkvalid: vector tphl is not available or has zero length.",
        "    Simulation interrupted due to error!",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
        "tran simulation(s) aborted",
        "ERROR: no such vector delay_1",
        "Fatal error: out of memory",
        "cannot open file foo.lib",
        "ngspice stopped: no simulations run",
    };
    for (const std::string& line : lines) {
        INFO(line);
        const auto problems = problems_of("clean plus one line", clean_with(line));
        REQUIRE(problems.size() == 1);
        CHECK_THAT(problems.front(), ContainsSubstring(line.substr(line.find_first_not_of(' '))));
    }
}

TEST_CASE("garbled, truncated or empty ngspice output fails the run", "[log]")
{
    SECTION("bytes that are not text")
    {
        const auto problems = problems_of("garbled.txt", case_log("garbled.txt"));
        REQUIRE(problems.size() == 1);
        CHECK_THAT(problems.front(), ContainsSubstring("not text"));
    }
    SECTION("cut in the middle of a line")
    {
        const auto problems = problems_of("truncated.txt", case_log("truncated.txt"));
        REQUIRE(problems.size() == 1);
        CHECK_THAT(problems.front(), ContainsSubstring("closing line") && ContainsSubstring("Initial Trans"));
    }
    SECTION("cut just before the closing line")
    {
        std::string log = case_log("clean_job.txt");
        log.erase(log.rfind("ngspice-45 done"));
        const auto problems = problems_of("clean without closing", log);
        REQUIRE(problems.size() == 1);
        CHECK_THAT(problems.front(), ContainsSubstring("at 'rageta_point 0 1'"));
    }
    SECTION("closing line that is not ngspice's")
    {
        std::string log = case_log("clean_job.txt");
        log.replace(log.rfind("ngspice-45 done"), 15, "ngspice-45 gone");
        CHECK(problems_of("clean with a bad closing", log).size() == 1);
    }
    SECTION("empty or blank output")
    {
        CHECK(problems_of("empty.txt", case_log("empty.txt")) == std::vector<std::string>{"no output"});
        CHECK(problems_of("blank", " \n\r\n\t\n") == std::vector<std::string>{"no output"});
    }
}

TEST_CASE("an ngspice failure names the deck and ngspice's own lines", "[log]")
{
    const std::string deck = "/tmp/rageta-test/runs/0123/deck.sp";
    CHECK(ngspice_failure(deck, {"Error: a", "Warning: b"}, "exit status 1") ==
          deck + ": ngspice: Error: a | Warning: b (exit status 1)");
    CHECK(ngspice_failure(deck, {"Error: a"}) == deck + ": ngspice: Error: a");
    CHECK(ngspice_failure(deck, {}, "exit status 2") == deck + ": ngspice: no error line (exit status 2)");

    // Show five lines and count the rest
    const std::vector<std::string> five = {"e1", "e2", "e3", "e4", "e5"};
    std::vector<std::string> six = five;
    six.push_back("e6");
    CHECK(ngspice_failure(deck, five) == deck + ": ngspice: e1 | e2 | e3 | e4 | e5");
    CHECK(ngspice_failure(deck, six) == deck + ": ngspice: e1 | e2 | e3 | e4 | e5 (and 1 more)");
}
