// manifest of the committed samples
#include "bench/manifest.hpp"

#include "util/error.hpp"
#include "util/text.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace rageta::bench {

namespace {

const std::string job_tag = "job";
const std::string shift_tag = "shift";
const std::string input_tag = "input";
const std::string library_tag = "library";

std::string number_text(double value)
{
    char text[40];
    std::snprintf(text, sizeof(text), "%.17g", value);
    return text;
}

bool is_key(const std::string& text)
{
    if (text.size() != 64)
        return false;
    for (char c : text)
        if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')))
            return false;
    return true;
}

double read_number(const std::string& field, const std::string& what, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(field.c_str(), &end);
    if (field.empty() || end == field.c_str() || *end != '\0' || !std::isfinite(value))
        throw Error(where + ": " + what + " '" + field + "' is not a number");
    return value;
}

std::string job_label(const ManifestJob& job)
{
    return "job '" + job.name + "' (" + job.corner + ", " + job.cell + ")";
}

}

void add_jobs(Manifest& manifest, const std::string& corner, const std::string& cell, const std::vector<Job>& jobs)
{
    std::map<std::string, int> seen;
    for (const Job& job : jobs) {
        if (job.key.empty())
            throw Error(job.name + ": job has no key; prepare it before it enters the manifest");
        int count = ++seen[job.name];
        ManifestJob entry;
        entry.corner = corner;
        entry.cell = cell;
        entry.key = job.key;
        entry.name = count == 1 ? job.name : job.name + " #" + std::to_string(count);
        manifest.jobs.push_back(entry);
    }
}

void require_jobs_ran(const std::vector<Job>& listed, const std::set<std::string>& ran_keys)
{
    for (const Job& job : listed)
        if (!ran_keys.count(job.key))
            throw Error("bench: the manifest lists job '" + job.name + "' (key " + job.key +
                        "), which the bench did not run, so the manifest would not describe what was built");
}

std::string manifest_lines(const Manifest& manifest)
{
    std::string text;
    for (const ManifestJob& job : manifest.jobs)
        text += job_tag + " " + job.corner + " " + job.cell + " " + job.key + " " + job.name + "\n";
    for (const ManifestShift& shift : manifest.shifts)
        text += shift_tag + " " + shift.corner + " " + shift.cell + " " + shift.device + " " + shift.gate + " " +
                number_text(shift.duty) + " " + number_text(shift.vth) + "\n";
    for (const ManifestInput& input : manifest.inputs)
        text += input_tag + " " + input.corner + " " + input.name + " " + input.digest + "\n";
    for (const ManifestLibrary& library : manifest.libraries)
        text += library_tag + " " + library.corner + " " + library.file + " " + library.digest + "\n";
    return text;
}

Manifest parse_manifest(const std::string& text, const std::string& where)
{
    Manifest manifest;
    std::set<std::string> job_names, shift_devices, other_names;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string place = where + ":" + std::to_string(number);
        if (trim(line).empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string tag;
        fields >> tag;
        if (tag == job_tag) {
            ManifestJob job;
            job.line = number;
            fields >> job.corner >> job.cell >> job.key;
            std::getline(fields, job.name);
            job.name = trim(job.name);
            if (job.corner.empty() || job.cell.empty() || job.name.empty())
                throw Error(place + ": a job line needs a corner, a cell, a key and a name: " + line);
            if (!is_key(job.key))
                throw Error(place + ": '" + job.key + "' is not a SHA-256 key of 64 hex digits: " + line);
            if (!job_names.insert(job.corner + "\n" + job.cell + "\n" + job.name).second)
                throw Error(place + ": " + job_label(job) + " is listed twice");
            manifest.jobs.push_back(job);
        } else if (tag == shift_tag) {
            ManifestShift shift;
            shift.line = number;
            std::string duty, vth, extra;
            fields >> shift.corner >> shift.cell >> shift.device >> shift.gate >> duty >> vth;
            if (vth.empty() || (fields >> extra))
                throw Error(place + ": a shift line needs a corner, a cell, a device, a gate net, a duty and a "
                                    "threshold: " + line);
            shift.duty = read_number(duty, "duty", place);
            shift.vth = read_number(vth, "threshold", place);
            if (shift.duty < 0 || shift.duty > 1)
                throw Error(place + ": duty " + duty + " lies outside 0 to 1");
            if (!(shift.vth > 0))
                throw Error(place + ": threshold " + vth + " V is not positive");
            if (!shift_devices.insert(shift.corner + "\n" + shift.cell + "\n" + shift.device).second)
                throw Error(place + ": the shift of " + shift.device + " (" + shift.corner + ", " + shift.cell +
                            ") is listed twice");
            manifest.shifts.push_back(shift);
        } else if (tag == input_tag || tag == library_tag) {
            std::string corner, name, digest, extra;
            fields >> corner >> name >> digest;
            if (digest.empty() || (fields >> extra))
                throw Error(place + ": an " + tag + " line needs a corner, a name and a SHA-256: " + line);
            if (!is_key(digest))
                throw Error(place + ": '" + digest + "' is not a SHA-256 of 64 hex digits: " + line);
            if (!other_names.insert(tag + "\n" + corner + "\n" + (tag == library_tag ? "" : name)).second)
                throw Error(place + ": " + (tag == library_tag ? "a second library of " + corner
                                                               : "input " + name + " of " + corner + " again") +
                            ": " + line);
            if (tag == input_tag)
                manifest.inputs.push_back({corner, name, digest, number});
            else
                manifest.libraries.push_back({corner, name, digest, number});
        } else {
            throw Error(place + ": a line must start with '" + job_tag + "', '" + shift_tag + "', '" + input_tag +
                        "', '" + library_tag + "' or '#': " + line);
        }
    }
    if (manifest.jobs.empty())
        throw Error(where + ": the manifest lists no job");
    return manifest;
}

std::vector<std::string> compare_jobs(const std::vector<ManifestJob>& committed, const std::vector<ManifestJob>& planned,
                                      const std::string& where)
{
    auto id = [](const ManifestJob& job) { return job.corner + "\n" + job.cell + "\n" + job.name; };
    std::map<std::string, const ManifestJob*> by_id;
    for (const ManifestJob& job : committed)
        by_id[id(job)] = &job;

    std::vector<std::string> problems;
    std::set<std::string> planned_ids;
    for (const ManifestJob& job : planned) {
        planned_ids.insert(id(job));
        auto found = by_id.find(id(job));
        if (found == by_id.end())
            problems.push_back(job_label(job) + " is planned by the code (key " + job.key + ") but missing from " +
                               where);
        else if (found->second->key != job.key)
            problems.push_back(job_label(job) + ": " + where + ":" + std::to_string(found->second->line) +
                               " holds key " + found->second->key + ", the code plans " + job.key);
    }
    for (const ManifestJob& job : committed)
        if (!planned_ids.count(id(job)))
            problems.push_back(where + ":" + std::to_string(job.line) + ": " + job_label(job) +
                               " is not planned by the code");
    return problems;
}

std::vector<std::string> compare_inputs(const std::vector<ManifestInput>& committed,
                                        const std::vector<ManifestInput>& planned, const std::string& where)
{
    std::vector<std::string> problems;
    for (const ManifestInput& input : planned) {
        const ManifestInput* found = nullptr;
        for (const ManifestInput& candidate : committed)
            if (candidate.corner == input.corner && candidate.name == input.name)
                found = &candidate;
        if (!found)
            problems.push_back("input " + input.name + " of " + input.corner + " (SHA-256 " + input.digest +
                               ") is missing from " + where);
        else if (found->digest != input.digest)
            problems.push_back(where + ":" + std::to_string(found->line) + ": input " + input.name + " of " +
                               input.corner + " has SHA-256 " + found->digest + ", the code's is " + input.digest);
    }
    for (const ManifestInput& input : committed) {
        bool planned_too = false;
        for (const ManifestInput& candidate : planned)
            planned_too = planned_too || (candidate.corner == input.corner && candidate.name == input.name);
        if (!planned_too)
            problems.push_back(where + ":" + std::to_string(input.line) + ": input " + input.name + " of " +
                               input.corner + " is not one that the code records");
    }
    return problems;
}

std::vector<ManifestShift> cell_shifts(const Manifest& manifest, const std::string& corner, const std::string& cell)
{
    std::vector<ManifestShift> shifts;
    for (const ManifestShift& shift : manifest.shifts)
        if (shift.corner == corner && shift.cell == cell)
            shifts.push_back(shift);
    return shifts;
}

std::string first_difference(const std::string& expected, const std::string& found)
{
    std::istringstream a(expected), b(found);
    std::string line_a, line_b;
    int number = 0;
    for (;;) {
        ++number;
        bool more_a = static_cast<bool>(std::getline(a, line_a));
        bool more_b = static_cast<bool>(std::getline(b, line_b));
        if (!more_a && !more_b)
            return "";
        if (!more_a)
            return "line " + std::to_string(number) + " is extra: " + line_b;
        if (!more_b)
            return "line " + std::to_string(number) + " is missing: " + line_a;
        if (line_a != line_b)
            return "line " + std::to_string(number) + " reads '" + line_b + "' where '" + line_a + "' is expected";
    }
}

}
