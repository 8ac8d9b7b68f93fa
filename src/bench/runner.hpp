// ngspice runs, cache and GNU Parallel
#pragma once

#include "bench/kit.hpp"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace rageta::bench {

// One ngspice process: a deck, its control script and the netlist it includes,
// measured at `points` points of `values` numbers each.
struct Job {
    std::string name;
    std::string deck;
    std::string control;
    std::string netlist;
    int points = 0;
    int values = 0;
    std::string key;
    std::string run_dir;
    std::string cache_file;
};

// A measured point: index in the job and its values, in the order the control
// script echoes them.
struct PointValues {
    int point = 0;
    std::vector<double> values;
};

class Runner {
public:
    Runner(const Kit& kit, const std::string& build_dir, int timeout_s);

    void prepare(Job& job) const;
    void write_run_folder(const Job& job) const;
    void run(std::vector<Job>& jobs, const std::string& stage = "");
    std::vector<PointValues> results(const Job& job) const;
    std::string echoed(const Job& job) const;

    int started() const { return started_; }
    const std::set<std::string>& keys() const { return keys_; }
    int cached() const { return cached_; }
    const std::string& ngspice_version() const { return ngspice_version_; }
    const std::string& spiceinit() const { return spiceinit_; }

private:
    const Kit& kit_;
    std::string build_dir_;
    int timeout_s_;
    std::string spiceinit_;
    std::string fixed_inputs_;
    std::string ngspice_version_;
    int started_ = 0;
    int cached_ = 0;
    std::set<std::string> keys_;
};

std::vector<PointValues> parse_ngspice_output(const std::string& text, int points, int values,
                                              const std::string& deck_path);
int run_job(const std::string& run_dir);
std::string ngspice_version();

// Run folder and direct runs
std::string run_folder_spiceinit(const Kit& kit);
void prepare_run_folder(const std::filesystem::path& folder, const Kit& kit);
std::string run_ngspice(const std::filesystem::path& folder, const std::string& deck_file, const Kit& kit);

// ngspice log
std::vector<std::string> ngspice_problems(const std::string& log);
std::string ngspice_failure(const std::string& deck_path, const std::vector<std::string>& problems,
                            const std::string& status = "");

// Progress of a round
bool progress_due(int done, int total);

class Progress {
public:
    Progress(const std::string& stage, const std::vector<const Job*>& jobs);

    std::string finished(const std::string& run_dir);
    int done() const { return done_; }

private:
    std::string stage_;
    std::map<std::string, const Job*> by_folder_;
    std::set<std::string> seen_;
    int done_ = 0;
};

}
