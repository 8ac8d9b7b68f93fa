// ngspice runs, cache and GNU Parallel
#include "bench/runner.hpp"

#include "util/error.hpp"
#include "util/process.hpp"
#include "util/files.hpp"
#include "util/sha256.hpp"
#include "util/text.hpp"

#include <sys/wait.h>

#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <sstream>

namespace rageta::bench {

namespace {

const char* const single_thread_line = "set num_threads=1";
const char* const finished_tag = "rageta_job_finished ";
const size_t problems_shown = 5;
const int progress_lines = 20;

// The job runner is rageta itself. A test binary that drives the Runner names
// the rageta executable in RAGETA_EXE.
std::string executable_path()
{
    std::string named = environment("RAGETA_EXE");
    if (!named.empty())
        return std::filesystem::absolute(named).string();
    return std::filesystem::read_symlink("/proc/self/exe").string();
}

std::string absolute_path(const std::string& path)
{
    if (path.empty())
        throw Error("empty folder name");
    std::string absolute = std::filesystem::absolute(path).lexically_normal().string();
    while (absolute.size() > 1 && absolute.back() == '/')
        absolute.pop_back();
    return absolute;
}

// Split at carriage returns too, because ngspice redraws its progress in place
std::vector<std::string> log_lines(const std::string& log)
{
    std::vector<std::string> lines;
    std::string line;
    for (char c : log) {
        if (c == '\n' || c == '\r') {
            lines.push_back(trim(line));
            line.clear();
        } else {
            line += c;
        }
    }
    if (!line.empty())
        lines.push_back(trim(line));
    return lines;
}

// Lines that void a run. A failed meas prints "Error: measure ..." or "...
// failed!", a missing value "no such vector" or "is not available", and a
// stalled transient "timestep too small" and "aborted". The title that ngspice
// echoes after "Circuit:" is the deck's own text and is skipped.
bool is_failure_line(const std::string& line)
{
    if (line.rfind("Circuit: ", 0) == 0)
        return false;
    std::string text = lower_case(line);
    for (const char* marker : {"error", "warning", "aborted", "timestep too small", "no such vector", "not found",
                               "fatal", "cannot", "failed", "is not available", "interrupted", "no simulations run"})
        if (text.find(marker) != std::string::npos)
            return true;
    return false;
}

// Keep each failure line with the one after it, which often names the culprit
std::vector<std::string> failure_lines(const std::vector<std::string>& lines)
{
    std::vector<std::string> problems;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (!is_failure_line(lines[i]))
            continue;
        std::string problem = lines[i];
        if (i + 1 < lines.size() && !lines[i + 1].empty() && !is_failure_line(lines[i + 1]))
            problem += " | " + lines[i + 1];
        problems.push_back(problem);
    }
    return problems;
}

// A batch run ends with "ngspice-45 done" after quit, or with a note when its
// control section ends without quit.
bool is_closing_line(const std::string& line)
{
    const std::string done = " done";
    if (line.rfind("ngspice-", 0) == 0 && line.size() > done.size() + 8 &&
        line.compare(line.size() - done.size(), done.size(), done) == 0)
        return true;
    return line == "Note: Simulation executed from .control section";
}

void start_run_folder(const std::filesystem::path& folder, const std::string& spiceinit)
{
    std::filesystem::create_directories(folder);
    if (!std::filesystem::is_empty(folder))
        throw Error("run folder " + folder.string() + " is not empty");
    write_atomic((folder / ".spiceinit").string(), spiceinit);
}

// Run ngspice on a script in a prepared run folder and throw, naming the deck,
// unless the run is clean. The kit's .spiceinit finds the models through
// PDK_ROOT and PDK.
std::string run_in_folder(const std::string& folder, const std::string& script, const std::string& pdk_root,
                          const std::string& pdk, const std::string& deck_path)
{
    if (!file_exists(folder + "/.spiceinit"))
        throw Error(deck_path + ": run folder " + folder + " has no .spiceinit");
    if (!file_exists(folder + "/" + script))
        throw Error(deck_path + ": " + folder + "/" + script + " does not exist");
    if (pdk_root.empty() || pdk.empty())
        throw Error(deck_path + ": PDK_ROOT and PDK must be set for ngspice");

    const std::string log_file = folder + "/" + std::filesystem::path(script).stem().string() + ".log";
    std::filesystem::remove(log_file);
    const std::string command = "cd " + shell_quote(folder) + " && PDK_ROOT=" + shell_quote(pdk_root) +
                                " PDK=" + shell_quote(pdk) + " OMP_NUM_THREADS=1 ngspice -b " + shell_quote(script) +
                                " > " + shell_quote(log_file) + " 2>&1";
    const int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status))
        throw Error(deck_path + ": ngspice did not finish (" + exit_text(status) + ")");
    if (WEXITSTATUS(status) == 127)
        throw Error(deck_path + ": ngspice was not found on PATH");

    const std::string log = file_exists(log_file) ? read_text(log_file) : "";
    const std::vector<std::string> problems = ngspice_problems(log);
    if (WEXITSTATUS(status) != 0 || !problems.empty())
        throw Error(ngspice_failure(deck_path, problems, exit_text(status)));
    return log;
}

int manifest_count(const std::map<std::string, std::string>& fields, const std::string& key,
                   const std::string& manifest_path)
{
    const std::string& text = fields.at(key);
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0 || value <= 0 || value > INT_MAX)
        throw Error(manifest_path + ": " + key + " '" + text + "' is not a positive count");
    return static_cast<int>(value);
}

}

std::string ngspice_version()
{
    std::string text = command_output("ngspice -v 2>&1");
    for (std::istringstream lines(text); std::getline(lines, text);)
        if (text.find("ngspice-") != std::string::npos)
            return text;
    throw Error("ngspice -v printed no version line");
}

// Run folder and direct runs

// Append the thread limit to the kit's .spiceinit. Unless num_threads is set,
// ngspice 45 starts OpenMP workers, and two runs on two cores then spin
// against each other.
std::string run_folder_spiceinit(const Kit& kit)
{
    std::string text = read_text(kit.spiceinit);
    if (!text.empty() && text.back() != '\n')
        text += "\n";
    return text + single_thread_line + "\n";
}

void prepare_run_folder(const std::filesystem::path& folder, const Kit& kit)
{
    start_run_folder(folder, run_folder_spiceinit(kit));
}

std::string run_ngspice(const std::filesystem::path& folder, const std::string& deck_file, const Kit& kit)
{
    const std::string absolute = absolute_path(folder.string());
    return run_in_folder(absolute, deck_file, kit.pdk_root, kit.pdk, absolute + "/" + deck_file);
}

// ngspice log

// Any failure line voids a run, and so does a log that is empty, holds bytes
// that are not text, or stops before ngspice's closing line.
std::vector<std::string> ngspice_problems(const std::string& log)
{
    if (trim(log).empty())
        return {"no output"};
    for (unsigned char c : log)
        if ((c < 0x20 && c != '\n' && c != '\r' && c != '\t') || c == 0x7f)
            return {"output is not text (byte " + std::to_string(c) + ")"};

    const std::vector<std::string> lines = log_lines(log);
    std::vector<std::string> problems = failure_lines(lines);
    std::string last;
    for (const std::string& line : lines)
        if (!line.empty())
            last = line;
    if (!is_closing_line(last))
        problems.push_back("output stops before ngspice's closing line, at '" + last.substr(0, 80) + "'");
    return problems;
}

std::string ngspice_failure(const std::string& deck_path, const std::vector<std::string>& problems,
                            const std::string& status)
{
    std::string message = deck_path + ": ngspice: ";
    for (size_t i = 0; i < problems.size() && i < problems_shown; ++i)
        message += (i ? " | " : "") + problems[i];
    if (problems.empty())
        message += "no error line";
    if (problems.size() > problems_shown)
        message += " (and " + std::to_string(problems.size() - problems_shown) + " more)";
    if (!status.empty())
        message += " (" + status + ")";
    return message;
}

// Runner

Runner::Runner(const Kit& kit, const std::string& build_dir, int timeout_s)
    : kit_(kit), build_dir_(build_dir), timeout_s_(timeout_s)
{
    ngspice_version_ = bench::ngspice_version();
    spiceinit_ = run_folder_spiceinit(kit);
    Sha256 digest;
    digest.update(ngspice_version_);
    digest.update(spiceinit_);
    for (const std::string& path : kit.model_files)
        digest.update(read_text(path));
    fixed_inputs_ = digest.hex_digest();
}

// Key the job by everything that can change its numbers: deck, control script,
// netlist, the run folder's .spiceinit, the kit's model files, and the ngspice
// version.
void Runner::prepare(Job& job) const
{
    Sha256 digest;
    const std::string* parts[] = {&job.deck, &job.control, &job.netlist, &fixed_inputs_};
    for (const std::string* part : parts) {
        digest.update(std::to_string(part->size()) + ":");
        digest.update(*part);
    }
    job.key = digest.hex_digest();
    job.run_dir = build_dir_ + "/bench/runs/" + job.key.substr(0, 20);
    job.cache_file = build_dir_ + "/cache/" + job.key + ".txt";
}

void Runner::write_run_folder(const Job& job) const
{
    if (job.key.empty())
        throw Error(job.name + ": job has no key; prepare it first");
    std::filesystem::remove_all(job.run_dir);
    start_run_folder(job.run_dir, spiceinit_);
    write_atomic(job.run_dir + "/deck.sp", job.deck);
    write_atomic(job.run_dir + "/control.sp", job.control);
    write_atomic(job.run_dir + "/cell.sp", job.netlist);

    std::ostringstream manifest;
    manifest << "name " << job.name << "\npoints " << job.points << "\nvalues " << job.values << "\ncache "
             << absolute_path(job.cache_file) << "\npdk_root " << kit_.pdk_root << "\npdk " << kit_.pdk << "\n";
    write_atomic(job.run_dir + "/job.txt", manifest.str());
}

void Runner::run(std::vector<Job>& jobs, const std::string& stage)
{
    // Take finished jobs from the cache, and list each key once
    std::vector<Job*> pending;
    std::set<std::string> listed;
    for (Job& job : jobs) {
        if (job.key.empty())
            prepare(job);
        keys_.insert(job.key);
        if (file_exists(job.cache_file)) {
            ++cached_;
            continue;
        }
        if (listed.insert(job.key).second)
            pending.push_back(&job);
    }
    if (pending.empty())
        return;

    // Write the run folders and the job list
    make_directories(build_dir_ + "/cache");
    std::string self = executable_path();
    std::string job_list;
    std::vector<const Job*> listed_jobs;
    for (Job* job : pending) {
        write_run_folder(*job);
        job_list += shell_quote(self) + " run-job " + shell_quote(absolute_path(job->run_dir)) + "\n";
        listed_jobs.push_back(job);
    }
    std::string list_path = build_dir_ + "/bench/jobs.txt";
    std::string log_path = build_dir_ + "/bench/joblog.txt";
    std::string parallel_home = absolute_path(build_dir_ + "/bench/parallel");
    write_atomic(list_path, job_list);
    make_directories(parallel_home + "/tmp");

    // nproc honours OMP_NUM_THREADS, so ask it without.
    std::string cores = trim(command_output("env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc"));

    // Keep GNU Parallel's files under the build folder. It warns on every round
    // when HOME is empty, whatever PARALLEL_HOME says, so it then gets the same
    // folder as HOME.
    std::string home = environment("HOME").empty() ? " HOME=" + shell_quote(parallel_home) : "";
    std::string command = "env PARALLEL_HOME=" + shell_quote(parallel_home) + home + " parallel -j " + cores +
                          " --tmpdir " + shell_quote(parallel_home + "/tmp") + " --joblog " + shell_quote(log_path) +
                          " --timeout " + std::to_string(timeout_s_) + " < " + shell_quote(list_path) + " 2>&1";
    std::string prefix = "bench: " + (stage.empty() ? "" : stage + ": ");
    std::cout << prefix << pending.size() << " ngspice jobs on " << cores << " cores ("
              << jobs.size() - pending.size() << " from the cache)" << std::endl;
    started_ += static_cast<int>(pending.size());

    // Follow GNU Parallel's output as jobs finish, and pass on everything else
    Progress progress(stage, listed_jobs);
    std::string stream_problem;
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe)
        throw Error("cannot start GNU Parallel: " + command);
    char* buffer = nullptr;
    size_t capacity = 0;
    ssize_t length;
    while ((length = ::getline(&buffer, &capacity, pipe)) >= 0) {
        std::string line(buffer, static_cast<size_t>(length));
        while (!line.empty() && (line.back() == '\n' || line.back() == '\r'))
            line.pop_back();
        if (line.rfind(finished_tag, 0) != 0) {
            std::cerr << line << std::endl;
            continue;
        }
        try {
            std::string report = progress.finished(line.substr(std::strlen(finished_tag)));
            if (!report.empty())
                std::cout << report << std::endl;
        } catch (const Error& failure) {
            if (stream_problem.empty())
                stream_problem = failure.what();
        }
    }
    std::free(buffer);
    int status = ::pclose(pipe);

    // Name every failed job with its deck and ngspice's message.
    std::string failures;
    for (Job* job : pending) {
        if (file_exists(job->cache_file))
            continue;
        std::string reason = job->run_dir + "/deck.sp: no result";
        std::string failure_file = job->run_dir + "/failure.txt";
        if (file_exists(failure_file))
            reason = read_text(failure_file);
        else
            reason += " (stopped by the --timeout backstop of " + std::to_string(timeout_s_) +
                      " s, or killed; see " + log_path + ")";
        failures += "  " + job->name + ": " + reason + "\n";
    }
    if (!stream_problem.empty())
        failures += "  " + stream_problem + "\n";
    if (!failures.empty() || status != 0)
        throw Error("bench: ngspice jobs failed (GNU Parallel " + exit_text(status) + ")\n" + failures);
}

std::string Runner::echoed(const Job& job) const
{
    return read_text(job.cache_file);
}

std::vector<PointValues> Runner::results(const Job& job) const
{
    std::string text = read_text(job.cache_file);
    return parse_ngspice_output(text, job.points, job.values, job.cache_file);
}

// Every point must appear once with all its values finite; any failure line
// from ngspice voids the whole run.
std::vector<PointValues> parse_ngspice_output(const std::string& text, int points, int values,
                                              const std::string& deck_path)
{
    std::vector<std::string> problems = failure_lines(log_lines(text));
    if (!problems.empty())
        throw Error(ngspice_failure(deck_path, problems));

    std::map<int, PointValues> found;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::string tag;
        fields >> tag;
        if (tag != "rageta_point")
            continue;
        PointValues point;
        if (!(fields >> point.point) || point.point < 0 || point.point >= points)
            throw Error(deck_path + ": output line " + std::to_string(number) + " has a bad point index: " + line);
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw Error(deck_path + ": output line " + std::to_string(number) + " has a garbled value '" +
                            field + "': " + line);
            point.values.push_back(value);
        }
        if (static_cast<int>(point.values.size()) != values)
            throw Error(deck_path + ": output line " + std::to_string(number) + " has " +
                        std::to_string(point.values.size()) + " values, expected " + std::to_string(values) +
                        " (a measurement failed): " + line);
        if (found.count(point.point))
            throw Error(deck_path + ": point " + std::to_string(point.point) + " reported twice");
        found[point.point] = point;
    }
    if (static_cast<int>(found.size()) != points)
        throw Error(deck_path + ": ngspice reported " + std::to_string(found.size()) + " of " +
                    std::to_string(points) + " points");
    std::vector<PointValues> ordered;
    for (auto& [index, point] : found)
        ordered.push_back(point);
    return ordered;
}

// Run by GNU Parallel for one job folder: one ngspice through the shared run
// path, then the cache file, written only when every value is there. The last
// line on stdout tells the Runner that the job has finished.
int run_job(const std::string& run_dir)
{
    const std::string folder = absolute_path(run_dir);
    const std::string manifest_path = folder + "/job.txt";
    const std::string deck_path = folder + "/deck.sp";
    int result = 0;
    try {
        // Read the manifest
        std::map<std::string, std::string> fields;
        std::istringstream manifest(read_text(manifest_path));
        int number = 0;
        for (std::string line; std::getline(manifest, line);) {
            ++number;
            const auto space = line.find(' ');
            if (space == std::string::npos || trim(line.substr(space)).empty())
                throw Error(manifest_path + ": line " + std::to_string(number) + " has no value: " + line);
            fields[line.substr(0, space)] = trim(line.substr(space));
        }
        for (const char* required : {"points", "values", "cache", "pdk_root", "pdk"})
            if (!fields.count(required))
                throw Error(manifest_path + ": missing " + required);
        const int points = manifest_count(fields, "points", manifest_path);
        const int values = manifest_count(fields, "values", manifest_path);

        // Run and keep the measured lines
        const std::string log = run_in_folder(folder, "control.sp", fields["pdk_root"], fields["pdk"], deck_path);
        parse_ngspice_output(log, points, values, deck_path);
        std::string cached;
        std::istringstream lines(log);
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("rageta_point ", 0) == 0 || line.rfind("rageta_step ", 0) == 0 ||
                line.rfind("rageta_reference ", 0) == 0)
                cached += line + "\n";
        write_atomic(fields["cache"], cached);
    } catch (const std::exception& failure) {
        std::string message = failure.what();
        try {
            write_atomic(folder + "/failure.txt", message);
        } catch (...) {
        }
        std::cerr << message << std::endl;
        result = 1;
    }
    std::cout << finished_tag << folder << std::endl;
    return result;
}

// Progress of a round

// Report every job of a small round, otherwise every total/20 jobs (rounded
// up) and the last.
bool progress_due(int done, int total)
{
    if (total <= 0 || done <= 0 || done > total)
        throw Error("progress of " + std::to_string(done) + " of " + std::to_string(total) + " jobs is out of range");
    if (done == total || total <= progress_lines)
        return true;
    const int step = (total + progress_lines - 1) / progress_lines;
    return done % step == 0;
}

Progress::Progress(const std::string& stage, const std::vector<const Job*>& jobs) : stage_(stage)
{
    for (const Job* job : jobs)
        by_folder_[absolute_path(job->run_dir)] = job;
}

std::string Progress::finished(const std::string& run_dir)
{
    const std::string folder = trim(run_dir).empty() ? "" : absolute_path(trim(run_dir));
    const auto found = by_folder_.find(folder);
    if (found == by_folder_.end())
        throw Error("GNU Parallel reported a finished job in folder '" + run_dir + "', which is not in this round");
    if (!seen_.insert(folder).second)
        throw Error("GNU Parallel reported the job in folder " + folder + " twice");
    ++done_;

    const int total = static_cast<int>(by_folder_.size());
    if (!progress_due(done_, total))
        return "";
    return "bench: " + (stage_.empty() ? "" : stage_ + ": ") + std::to_string(done_) + " of " +
           std::to_string(total) + " jobs done (" + found->second->name + ")";
}

}
