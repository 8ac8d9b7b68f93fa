// ngspice runner tests
#include "bench/kit.hpp"
#include "bench/runner.hpp"
#include "bench/shift.hpp"
#include "bench/spice_netlist.hpp"
#include "bench/sweeps.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = std::string(RAGETA_SOURCE_DIR) + "/tests/cases/runner/";

// Start each case in an empty folder of its own, so that no job comes from the cache
std::string fresh_folder(const std::string& name)
{
    if (rageta::environment("RAGETA_EXE").empty())
        ::setenv("RAGETA_EXE", RAGETA_TEST_EXE, 1);
    const std::string folder = std::string(RAGETA_TEST_WORK) + "/" + name;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    std::printf("runner: work folder %s\n", folder.c_str());
    return folder;
}

Job case_job(const std::string& name, const std::string& deck_file, const std::string& control_file,
             const std::string& netlist = "")
{
    Job job;
    job.name = name;
    job.deck = rageta::read_text(cases + deck_file);
    job.control = rageta::read_text(cases + control_file);
    job.netlist = netlist;
    job.points = 1;
    job.values = 1;
    return job;
}

std::string kit_inverter(const Kit& kit)
{
    return read_subckt(kit.spice, "sg13g2_inv_1").text;
}

// Send stdout and stderr to a file while the guard lives
class Capture {
public:
    explicit Capture(const std::string& path) : path_(path)
    {
        flush();
        const int file = ::open(path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (file < 0)
            throw rageta::Error("cannot write " + path);
        saved_out_ = ::dup(1);
        saved_err_ = ::dup(2);
        ::dup2(file, 1);
        ::dup2(file, 2);
        ::close(file);
    }
    ~Capture() { restore(); }

    std::string text()
    {
        restore();
        return rageta::read_text(path_);
    }

private:
    static void flush()
    {
        std::cout.flush();
        std::cerr.flush();
        std::fflush(stdout);
        std::fflush(stderr);
    }
    void restore()
    {
        if (saved_out_ < 0)
            return;
        flush();
        ::dup2(saved_out_, 1);
        ::dup2(saved_err_, 2);
        ::close(saved_out_);
        ::close(saved_err_);
        saved_out_ = -1;
    }

    std::string path_;
    int saved_out_ = -1;
    int saved_err_ = -1;
};

struct Outcome {
    bool failed = false;
    std::string message;
    std::string output;
    double seconds = 0;
};

// Run a round and keep what the Runner and GNU Parallel printed
Outcome run_round(Runner& runner, std::vector<Job>& jobs, const std::string& folder, const std::string& stage = "")
{
    Outcome outcome;
    const auto started = std::chrono::steady_clock::now();
    {
        Capture capture(folder + "/output.txt");
        try {
            runner.run(jobs, stage);
        } catch (const rageta::Error& failure) {
            outcome.failed = true;
            outcome.message = failure.what();
        }
        outcome.output = capture.text();
    }
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("runner: round took %.1f s and printed:\n%s", outcome.seconds, outcome.output.c_str());
    if (outcome.failed)
        std::printf("runner: round failed with:\n%s\n", outcome.message.c_str());
    return outcome;
}

// Processes whose working folder or command line lies in the given folder
std::vector<std::string> processes_in(const std::string& folder)
{
    std::vector<std::string> found;
    for (const auto& entry : std::filesystem::directory_iterator("/proc")) {
        const std::string pid = entry.path().filename().string();
        if (pid.find_first_not_of("0123456789") != std::string::npos)
            continue;
        std::error_code ignored;
        const std::string cwd = std::filesystem::read_symlink(entry.path() / "cwd", ignored).string();
        std::string command;
        try {
            command = rageta::read_text((entry.path() / "cmdline").string());
        } catch (const rageta::Error&) {
            continue;
        }
        std::replace(command.begin(), command.end(), '\0', ' ');
        if (cwd.rfind(folder, 0) == 0 || command.find(folder) != std::string::npos)
            found.push_back(pid + " " + command);
    }
    return found;
}

}

TEST_CASE("a deck that ngspice cannot run fails the stage with its path and message", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("broken");
    Runner runner(kit, folder, 60);

    // The driver names a model that does not exist, so ngspice stops before any point.
    std::vector<Job> jobs = {case_job("broken deck", "broken_deck.sp", "one_point_control.sp")};
    runner.prepare(jobs[0]);
    const Outcome outcome = run_round(runner, jobs, folder);

    REQUIRE(outcome.failed);
    CHECK_THAT(outcome.message, ContainsSubstring("broken deck: " + jobs[0].run_dir + "/deck.sp: ngspice: "));
    CHECK_THAT(outcome.message, ContainsSubstring("nomodel"));
    CHECK_FALSE(rageta::file_exists(jobs[0].cache_file));
}

TEST_CASE("a transient that stalls with timestep too small fails the stage with its path and message", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("stalled");
    Runner runner(kit, folder, 60);

    std::vector<Job> jobs = {case_job("sg13g2_inv_1 stalled edge", "stalled_deck.sp", "one_point_control.sp",
                                      kit_inverter(kit))};
    runner.prepare(jobs[0]);
    const Outcome outcome = run_round(runner, jobs, folder);

    REQUIRE(outcome.failed);
    CHECK_THAT(outcome.message,
               ContainsSubstring("sg13g2_inv_1 stalled edge: " + jobs[0].run_dir + "/deck.sp: ngspice: "));
    CHECK_THAT(outcome.message, ContainsSubstring("Timestep too small"));
    CHECK_FALSE(rageta::file_exists(jobs[0].cache_file));

    // Without its .option line the same deck finishes, so the stall is what failed it
    std::vector<Job> relaxed = {jobs[0]};
    relaxed[0].name = "sg13g2_inv_1 relaxed edge";
    relaxed[0].deck = std::regex_replace(relaxed[0].deck, std::regex("\n\\.option [^\n]*"), "");
    REQUIRE(relaxed[0].deck.find("\n.option") == std::string::npos);
    relaxed[0].key.clear();
    const Outcome passed = run_round(runner, relaxed, folder);
    REQUIRE_FALSE(passed.failed);
    CHECK(runner.results(relaxed[0]).size() == 1);
}

TEST_CASE("a direct run that stalls fails with its deck's path and ngspice's message", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::filesystem::path folder = std::filesystem::path(fresh_folder("direct-stalled")) / "run";
    prepare_run_folder(folder, kit);
    rageta::write_atomic((folder / "deck.sp").string(), rageta::read_text(cases + "stalled_deck.sp"));
    rageta::write_atomic((folder / "control.sp").string(), rageta::read_text(cases + "one_point_control.sp"));
    rageta::write_atomic((folder / "cell.sp").string(), kit_inverter(kit));

    try {
        run_ngspice(folder, "control.sp", kit);
        FAIL("a stalled transient passed");
    } catch (const rageta::Error& failure) {
        const std::string message = failure.what();
        std::printf("runner: direct run failed with: %s\n", message.c_str());
        CHECK_THAT(message, ContainsSubstring((folder / "control.sp").string() + ": ngspice: "));
        CHECK_THAT(message, ContainsSubstring("Timestep too small"));
    }
}

TEST_CASE("a job past the time-out backstop fails the stage and leaves no process behind", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("timeout");
    const Sweeps sweeps = load_sweeps(std::string(RAGETA_SOURCE_DIR) + "/tests/cases/bench/sweeps_timeout.toml");
    REQUIRE(sweeps.timeout_s == 2);
    Runner runner(kit, folder, sweeps.timeout_s);

    std::vector<Job> jobs = {case_job("sg13g2_inv_1 sleeping job", "idle_deck.sp", "sleep_control.sp")};
    runner.prepare(jobs[0]);
    const Outcome outcome = run_round(runner, jobs, folder);

    REQUIRE(outcome.failed);
    CHECK_THAT(outcome.message, ContainsSubstring("sg13g2_inv_1 sleeping job: " + jobs[0].run_dir + "/deck.sp"));
    CHECK_THAT(outcome.message, ContainsSubstring("--timeout backstop of 2 s"));
    CHECK_THAT(outcome.output, ContainsSubstring("killed because it timed out"));
    CHECK(outcome.seconds >= 2.0);
    CHECK(outcome.seconds < 20.0);
    CHECK_FALSE(rageta::file_exists(jobs[0].cache_file));

    // Give the killed processes a moment to be reaped, far short of the 30 s sleep
    std::vector<std::string> left = processes_in(jobs[0].run_dir);
    for (int wait = 0; wait < 20 && !left.empty(); ++wait) {
        std::this_thread::sleep_for(std::chrono::milliseconds(100));
        left = processes_in(jobs[0].run_dir);
    }
    for (const std::string& process : left)
        std::printf("runner: left behind: %s\n", process.c_str());
    CHECK(left.empty());
}

TEST_CASE("GNU Parallel runs with an empty HOME without a warning and keeps its files in the build folder", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("empty-home");
    Runner runner(kit, folder, 60);

    const std::string home = rageta::environment("HOME");
    ::setenv("HOME", "", 1);
    std::vector<Job> jobs = {case_job("sg13g2_inv_1 idle job", "idle_deck.sp", "point_control.sp")};
    runner.prepare(jobs[0]);
    const Outcome outcome = run_round(runner, jobs, folder);
    ::setenv("HOME", home.c_str(), 1);

    REQUIRE_FALSE(outcome.failed);
    CHECK(runner.results(jobs[0]).size() == 1);
    CHECK_THAT(outcome.output, !ContainsSubstring("HOME not set"));
    CHECK_THAT(outcome.output, !ContainsSubstring("parallel: Warning"));
    CHECK(std::filesystem::is_directory(folder + "/bench/parallel/tmp"));
}

TEST_CASE("a round of 21 jobs reports every second job and the last as jobs finish", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("progress");
    Runner runner(kit, folder, 60);

    const int total = 21;
    std::vector<Job> jobs;
    for (int index = 0; index < total; ++index) {
        Job job = case_job("sg13g2_nand2_1 A->Y job " + std::to_string(index), "idle_deck.sp", "point_control.sp");
        job.deck = "* job " + std::to_string(index) + "\n" + job.deck;
        runner.prepare(job);
        jobs.push_back(job);
    }
    const Outcome outcome = run_round(runner, jobs, folder, "test round 2");
    REQUIRE_FALSE(outcome.failed);

    const std::regex line("bench: test round 2: (\\d+) of 21 jobs done \\((sg13g2_nand2_1 A->Y job \\d+)\\)");
    std::vector<int> reported;
    std::istringstream lines(outcome.output);
    for (std::string text; std::getline(lines, text);) {
        std::smatch match;
        if (!std::regex_match(text, match, line))
            continue;
        reported.push_back(std::stoi(match[1]));
        bool named = false;
        for (const Job& job : jobs)
            named = named || job.name == match[2].str();
        CHECK(named);
    }
    CHECK(reported == std::vector<int>{2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 21});
}

TEST_CASE("every ngspice run is single-threaded through the run folder's .spiceinit", "[runner]")
{
    const Kit kit = kit_from_environment();
    const std::string folder = fresh_folder("threads");
    Runner runner(kit, folder, 60);
    const std::string kit_text = rageta::read_text(kit.spiceinit);
    CHECK(runner.spiceinit() == kit_text + (kit_text.back() == '\n' ? "" : "\n") + "set num_threads=1\n");

    // Job through GNU Parallel
    std::vector<Job> jobs = {case_job("sg13g2_inv_1 thread job", "idle_deck.sp", "thread_control.sp")};
    jobs[0].points = 2;
    runner.prepare(jobs[0]);
    const Outcome outcome = run_round(runner, jobs, folder);
    REQUIRE_FALSE(outcome.failed);
    CHECK(rageta::read_text(jobs[0].run_dir + "/.spiceinit") == runner.spiceinit());
    const std::vector<PointValues> points = runner.results(jobs[0]);
    REQUIRE(points.size() == 2);
    std::printf("runner: job num_threads %g, OMP_NUM_THREADS %g\n", points[0].values.at(0), points[1].values.at(0));
    CHECK(points[0].values.at(0) == 1.0);
    CHECK(points[1].values.at(0) == 1.0);

    // Direct run
    const std::filesystem::path direct = std::filesystem::path(folder) / "direct";
    prepare_run_folder(direct, kit);
    CHECK(rageta::read_text((direct / ".spiceinit").string()) == runner.spiceinit());
    rageta::write_atomic((direct / "thread_deck.sp").string(), rageta::read_text(cases + "thread_deck.sp"));
    const std::string log = run_ngspice(direct, "thread_deck.sp", kit);
    std::printf("runner: direct num_threads %g\n", log_value(log, "num_threads"));
    CHECK(log_value(log, "num_threads") == 1.0);

    // ngspice's shell command closes up the spaces around the equals sign
    bool single_omp_thread = false;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);)
        single_omp_thread = single_omp_thread || line == "omp_threads=1";
    std::printf("runner: direct OMP_NUM_THREADS line %s\n", single_omp_thread ? "omp_threads=1" : "missing");
    CHECK(single_omp_thread);
}
