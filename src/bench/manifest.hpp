// manifest of the committed samples
#pragma once

#include "bench/runner.hpp"

#include <set>
#include <string>
#include <vector>

namespace rageta::bench {

// One job whose plan needs no earlier result, named within its corner and cell
struct ManifestJob {
    std::string corner;
    std::string cell;
    std::string key;
    std::string name;
    int line = 0;
};

// The measured inputs of one aged PMOS shift: its gate net's duty and its
// constant-current threshold in volts
struct ManifestShift {
    std::string corner;
    std::string cell;
    std::string device;
    std::string gate;
    double duty = 0;
    double vth = 0;
    int line = 0;
};

// A digest of something that changes results without entering a job's key:
// the sweeps, or an aged corner's mission profile
struct ManifestInput {
    std::string corner;
    std::string name;
    std::string digest;
    int line = 0;
};

// SHA-256 of a corner's committed library, a file of the samples folder
struct ManifestLibrary {
    std::string corner;
    std::string file;
    std::string digest;
    int line = 0;
};

struct Manifest {
    std::vector<ManifestJob> jobs;
    std::vector<ManifestShift> shifts;
    std::vector<ManifestInput> inputs;
    std::vector<ManifestLibrary> libraries;
};

// Add the jobs of one corner and cell in plan order. Chunks of one side state
// share a job name, so a repeated name gets " #2", " #3" and so on.
void add_jobs(Manifest& manifest, const std::string& corner, const std::string& cell, const std::vector<Job>& jobs);

// Every listed job must be one that the bench ran, by key
void require_jobs_ran(const std::vector<Job>& listed, const std::set<std::string>& ran_keys);

std::string manifest_lines(const Manifest& manifest);
Manifest parse_manifest(const std::string& text, const std::string& where);

// Problems of the committed jobs against the planned ones: a key that differs
// names the job and both keys, a planned job that the manifest lacks and a
// manifest job that is not planned name the job
std::vector<std::string> compare_jobs(const std::vector<ManifestJob>& committed, const std::vector<ManifestJob>& planned,
                                      const std::string& where);

// The same for the inputs, by corner and name
std::vector<std::string> compare_inputs(const std::vector<ManifestInput>& committed,
                                        const std::vector<ManifestInput>& planned, const std::string& where);

// Shifts of one corner and cell, in the manifest's order
std::vector<ManifestShift> cell_shifts(const Manifest& manifest, const std::string& corner, const std::string& cell);

// First line at which two texts differ, for messages
std::string first_difference(const std::string& expected, const std::string& found);

}
