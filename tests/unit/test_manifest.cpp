// manifest of the committed samples
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "bench/manifest.hpp"
#include "util/error.hpp"

#include <cstdio>
#include <string>
#include <vector>

using namespace rageta::bench;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string key_a(64, 'a');
const std::string key_b(64, 'b');
const std::string key_c = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

Job job(const std::string& name, const std::string& key)
{
    Job made;
    made.name = name;
    made.key = key;
    return made;
}

std::string failure(const std::string& text)
{
    try {
        parse_manifest(text, "manifest.txt");
    } catch (const rageta::Error& error) {
        return error.what();
    }
    return "";
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

}

TEST_CASE("manifest lines read back exactly, repeated names numbered in plan order", "[manifest]")
{
    std::printf("manifest: three jobs, two of one name, and a shift written and read back\n");
    Manifest manifest;
    add_jobs(manifest, "typ", "sg13g2_dfrbp_1",
             {job("sg13g2_dfrbp_1 CLK->Q [D=0] (typ)", key_a), job("sg13g2_dfrbp_1 CLK->Q [D=0] (typ)", key_b),
              job("sg13g2_dfrbp_1 D capacitance (typ)", key_c)});
    ManifestShift shift;
    shift.corner = "typ_stress";
    shift.cell = "sg13g2_dfrbp_1";
    shift.device = "XP0";
    shift.gate = "RESET_B";
    shift.duty = 0.1 + 0.2;
    shift.vth = 0.38123456789012345;
    manifest.shifts.push_back(shift);

    Manifest read = parse_manifest(manifest_lines(manifest), "manifest.txt");
    REQUIRE(read.jobs.size() == 3);
    CHECK(read.jobs[0].name == "sg13g2_dfrbp_1 CLK->Q [D=0] (typ)");
    CHECK(read.jobs[1].name == "sg13g2_dfrbp_1 CLK->Q [D=0] (typ) #2");
    CHECK(read.jobs[1].key == key_b);
    CHECK(read.jobs[2].key == key_c);
    CHECK(read.jobs[2].line == 3);
    REQUIRE(read.shifts.size() == 1);
    CHECK(read.shifts[0].duty == 0.1 + 0.2);
    CHECK(read.shifts[0].vth == 0.38123456789012345);
    CHECK(read.shifts[0].gate == "RESET_B");
    CHECK(cell_shifts(read, "typ_stress", "sg13g2_dfrbp_1").size() == 1);
    CHECK(cell_shifts(read, "typ", "sg13g2_dfrbp_1").empty());
}

TEST_CASE("a job without a key cannot enter the manifest", "[manifest]")
{
    Manifest manifest;
    CHECK_THROWS_AS(add_jobs(manifest, "typ", "sg13g2_inv_1", {job("unprepared", "")}), rageta::Error);
}

TEST_CASE("garbled or missing manifest content fails with its line", "[manifest]")
{
    std::string good = "# generated\njob typ sg13g2_inv_1 " + key_a + " sg13g2_inv_1 A->Y (typ)\n";
    REQUIRE(failure(good).empty());
    std::printf("manifest: garbled lines fail\n");

    CHECK_THAT(failure(good + "jobs typ sg13g2_inv_1 " + key_b + " other\n"), ContainsSubstring("manifest.txt:3"));
    CHECK_THAT(failure("job typ sg13g2_inv_1 " + key_a + "\n"), ContainsSubstring("needs a corner, a cell, a key"));
    CHECK_THAT(failure("job typ sg13g2_inv_1 " + key_a.substr(1) + " name\n"), ContainsSubstring("64 hex digits"));
    CHECK_THAT(failure("job typ sg13g2_inv_1 " + std::string(64, 'A') + " name\n"), ContainsSubstring("64 hex digits"));
    CHECK_THAT(failure(good + "job typ sg13g2_inv_1 " + key_b + " sg13g2_inv_1 A->Y (typ)\n"),
               ContainsSubstring("listed twice"));
    CHECK_THAT(failure("# only a comment\n"), ContainsSubstring("lists no job"));
    CHECK_THAT(failure(""), ContainsSubstring("lists no job"));

    std::string shift = good + "shift typ_stress sg13g2_inv_1 XP0 A ";
    CHECK(failure(shift + "0.5 0.38\n").empty());
    CHECK(failure(shift + "1 0.38\n").empty());
    CHECK(failure(shift + "0 0.38\n").empty());
    CHECK_THAT(failure(shift + "1.0000001 0.38\n"), ContainsSubstring("outside 0 to 1"));
    CHECK_THAT(failure(shift + "-0.0000001 0.38\n"), ContainsSubstring("outside 0 to 1"));
    CHECK_THAT(failure(shift + "0.5 0\n"), ContainsSubstring("not positive"));
    CHECK_THAT(failure(shift + "0.5 nan\n"), ContainsSubstring("not a number"));
    CHECK_THAT(failure(shift + "half 0.38\n"), ContainsSubstring("not a number"));
    CHECK_THAT(failure(shift + "0.5\n"), ContainsSubstring("a shift line needs"));
    CHECK_THAT(failure(shift + "0.5 0.38 extra\n"), ContainsSubstring("a shift line needs"));
    CHECK_THAT(failure(shift + "0.5 0.38\n" + "shift typ_stress sg13g2_inv_1 XP0 A 0.4 0.38\n"),
               ContainsSubstring("listed twice"));
}

TEST_CASE("committed and planned jobs are compared both ways by name", "[manifest]")
{
    Manifest committed, planned;
    add_jobs(committed, "typ", "sg13g2_inv_1", {job("first", key_a), job("second", key_b)});
    add_jobs(planned, "typ", "sg13g2_inv_1", {job("second", key_b), job("first", key_a)});
    CHECK(compare_jobs(committed.jobs, planned.jobs, "manifest.txt").empty());

    std::printf("manifest: a key that differs names the job and both keys\n");
    Manifest changed;
    add_jobs(changed, "typ", "sg13g2_inv_1", {job("first", key_c), job("second", key_b)});
    std::string text = joined(compare_jobs(committed.jobs, changed.jobs, "manifest.txt"));
    CHECK_THAT(text, ContainsSubstring("job 'first' (typ, sg13g2_inv_1)"));
    CHECK_THAT(text, ContainsSubstring("holds key " + key_a + ", the code plans " + key_c));

    std::printf("manifest: a missing and an extra job are named\n");
    Manifest fewer;
    add_jobs(fewer, "typ", "sg13g2_inv_1", {job("first", key_a)});
    text = joined(compare_jobs(fewer.jobs, planned.jobs, "manifest.txt"));
    CHECK_THAT(text, ContainsSubstring("job 'second' (typ, sg13g2_inv_1) is planned by the code (key " + key_b +
                                       ") but missing"));
    text = joined(compare_jobs(committed.jobs, fewer.jobs, "manifest.txt"));
    CHECK_THAT(text, ContainsSubstring("job 'second' (typ, sg13g2_inv_1) is not planned by the code"));

    std::printf("manifest: the same name at another corner or cell is another job\n");
    Manifest other;
    add_jobs(other, "typ_stress", "sg13g2_inv_1", {job("first", key_a), job("second", key_b)});
    CHECK(compare_jobs(committed.jobs, other.jobs, "manifest.txt").size() == 4);
}

TEST_CASE("first difference of two netlists names its line", "[manifest]")
{
    CHECK(first_difference("a\nb\n", "a\nb\n").empty());
    CHECK_THAT(first_difference("a\nb\n", "a\nc\n"), ContainsSubstring("line 2 reads 'c' where 'b' is expected"));
    CHECK_THAT(first_difference("a\n", "a\nb\n"), ContainsSubstring("line 2 is extra: b"));
    CHECK_THAT(first_difference("a\nb\n", "a\n"), ContainsSubstring("line 2 is missing: b"));
}

TEST_CASE("a listed job that the bench did not run fails by name", "[manifest]")
{
    std::vector<Job> listed = {job("ran", key_a), job("never ran", key_b)};
    CHECK_NOTHROW(require_jobs_ran(listed, {key_a, key_b, key_c}));
    try {
        require_jobs_ran(listed, {key_a, key_c});
        FAIL("a job that never ran was accepted");
    } catch (const rageta::Error& error) {
        CHECK_THAT(std::string(error.what()), ContainsSubstring("job 'never ran' (key " + key_b + ")"));
    }
}

TEST_CASE("input and library lines read back, and inputs are compared both ways", "[manifest]")
{
    std::printf("manifest: inputs and libraries\n");
    Manifest manifest;
    add_jobs(manifest, "typ", "sg13g2_inv_1", {job("first", key_a)});
    manifest.inputs.push_back({"typ", "sweeps", key_b, 0});
    manifest.inputs.push_back({"typ_stress", "profile", key_c, 0});
    manifest.libraries.push_back({"typ", "rageta_samples_typ.lib", key_a, 0});
    Manifest read = parse_manifest(manifest_lines(manifest), "manifest.txt");
    REQUIRE(read.inputs.size() == 2);
    CHECK(read.inputs[1].name == "profile");
    CHECK(read.inputs[1].digest == key_c);
    REQUIRE(read.libraries.size() == 1);
    CHECK(read.libraries[0].file == "rageta_samples_typ.lib");
    CHECK(compare_inputs(read.inputs, manifest.inputs, "manifest.txt").empty());

    std::vector<ManifestInput> changed = {{"typ", "sweeps", key_c, 0}, {"typ_stress", "profile", key_c, 0}};
    std::string text = joined(compare_inputs(read.inputs, changed, "manifest.txt"));
    CHECK_THAT(text, ContainsSubstring("input sweeps of typ has SHA-256 " + key_b + ", the code's is " + key_c));
    std::vector<ManifestInput> fewer = {{"typ", "sweeps", key_b, 0}};
    CHECK_THAT(joined(compare_inputs(read.inputs, fewer, "manifest.txt")),
               ContainsSubstring("input profile of typ_stress is not one that the code records"));
    CHECK_THAT(joined(compare_inputs(fewer, read.inputs, "manifest.txt")),
               ContainsSubstring("input profile of typ_stress (SHA-256 " + key_c + ") is missing"));

    std::string good = "job typ sg13g2_inv_1 " + key_a + " first\n";
    CHECK_THAT(failure(good + "input typ sweeps " + key_b + " extra\n"), ContainsSubstring("an input line needs"));
    CHECK_THAT(failure(good + "input typ sweeps\n"), ContainsSubstring("an input line needs"));
    CHECK_THAT(failure(good + "library typ lib.lib " + key_b.substr(2) + "\n"), ContainsSubstring("64 hex"));
    CHECK_THAT(failure(good + "input typ sweeps " + key_b + "\ninput typ sweeps " + key_c + "\n"),
               ContainsSubstring("input sweeps of typ again"));
    CHECK_THAT(failure(good + "library typ a.lib " + key_b + "\nlibrary typ b.lib " + key_c + "\n"),
               ContainsSubstring("a second library of typ"));
}
