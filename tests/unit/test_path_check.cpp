// timed path check tests
#include "bench/runner.hpp"
#include "proof/path_check.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <string>
#include <vector>

using namespace rageta;
using namespace rageta::proof;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string& name)
{
    return project_root() + "/tests/cases/path_check/" + name;
}

std::string case_text(const std::string& name)
{
    return read_text(case_path(name));
}

PathTiming timed(const std::string& design, double sta, double spice)
{
    PathTiming path;
    path.design = design;
    path.edge = "rise";
    path.input_edge = "rise";
    path.sta = sta;
    path.spice = spice;
    std::printf("path check: %-10s OpenSTA %.4f ps ngspice %.4f ps error %+.4f %% %s\n", design.c_str(), sta, spice,
                error_pct(sta, spice), path_passes(path) ? "pass" : "fail");
    return path;
}

// The kit's typ header: 1.2 V, 50 % delay thresholds
bench::Header typ_header()
{
    bench::Header header;
    header.vdd = 1.2;
    header.temperature = 25;
    header.input_rise = header.input_fall = 0.5;
    header.output_rise = header.output_fall = 0.5;
    header.slew_lower = 0.2;
    header.slew_upper = 0.8;
    header.derate = 1;
    return header;
}

void require_sta_failure(const std::string& name, const std::string& message)
{
    std::printf("path check: OpenSTA output %s must fail\n", name.c_str());
    REQUIRE_THROWS_WITH(parse_sta_arrivals(case_text(name), name), ContainsSubstring(message));
}

}

TEST_CASE("a path just inside 10 % passes and one just past it fails, on both signs", "[path]")
{
    const double spice = 300.0;
    CHECK(path_passes(timed("slow_in", 329.99, spice)));
    CHECK_FALSE(path_passes(timed("slow_past", 330.01, spice)));
    CHECK(path_passes(timed("fast_in", 270.01, spice)));
    CHECK_FALSE(path_passes(timed("fast_past", 269.99, spice)));

    CHECK(error_pct(330.01, spice) > path_bound_pct);
    CHECK(error_pct(269.99, spice) < -path_bound_pct);
    CHECK(error_ps(269.99, spice) == Approx(-30.01));
}

TEST_CASE("the bound is taken from ngspice, not from OpenSTA", "[path]")
{
    // 10 % of OpenSTA's 300 ps would allow 30 ps, but 10 % of ngspice's 272 ps allows 27.2 ps.
    CHECK_FALSE(path_passes(timed("reference", 300.0, 272.0)));
}

TEST_CASE("a path without both figures or with a problem fails", "[path]")
{
    CHECK_FALSE(path_passes(timed("no_sta", no_value, 300.0)));
    CHECK_FALSE(path_passes(timed("no_spice", 300.0, no_value)));
    CHECK_FALSE(path_passes(timed("zero_spice", 300.0, 0.0)));
    CHECK_FALSE(path_passes(timed("negative", -300.0, 300.0)));

    PathTiming path = timed("problem", 300.0, 300.0);
    path.problems.push_back("OpenSTA: reported a warning");
    CHECK_FALSE(path_passes(path));
}

TEST_CASE("the worst path is the largest error of either sign, in either order", "[path]")
{
    std::vector<PathTiming> paths = {timed("small", 303.0, 300.0), timed("large", 270.0, 300.0)};
    REQUIRE(worst_path(paths) != nullptr);
    CHECK(worst_path(paths)->design == "large");

    std::vector<PathTiming> reversed = {paths[1], paths[0]};
    CHECK(worst_path(reversed)->design == "large");

    std::vector<PathTiming> positive = {timed("minus", 297.0, 300.0), timed("plus", 312.0, 300.0)};
    CHECK(worst_path(positive)->design == "plus");
    std::vector<PathTiming> positive_reversed = {positive[1], positive[0]};
    CHECK(worst_path(positive_reversed)->design == "plus");
}

TEST_CASE("a path without figures is never the worst, and none leaves no worst path", "[path]")
{
    std::vector<PathTiming> paths = {timed("missing", no_value, 300.0), timed("timed", 305.0, 300.0)};
    CHECK(worst_path(paths)->design == "timed");
    std::vector<PathTiming> none = {timed("missing", no_value, 300.0)};
    CHECK(worst_path(none) == nullptr);
    CHECK_THAT(path_markdown(none, "typ", "setup", false), ContainsSubstring("No path has both figures"));
}

TEST_CASE("clean OpenSTA output gives both arrivals with their input edges", "[path]")
{
    auto arrivals = parse_sta_arrivals(case_text("sta_clean.txt"), "sta_clean.txt");
    REQUIRE(arrivals.size() == 2);
    CHECK(arrivals.at("rise").input_edge == "fall");
    CHECK(arrivals.at("rise").arrival == Approx(255.51813442881155));
    CHECK(arrivals.at("fall").input_edge == "rise");
    CHECK(arrivals.at("fall").arrival == Approx(359.72086420699156));
}

TEST_CASE("an OpenSTA warning or error fails the check", "[path]")
{
    require_sta_failure("sta_warning.txt", "Warning: There is 1 unconstrained endpoint.");
    require_sta_failure("sta_black_box.txt", "Warning 198");
    require_sta_failure("sta_unset.txt", "OUTPUT_LOAD is not set");
}

TEST_CASE("a garbled or missing OpenSTA arrival fails the check", "[path]")
{
    require_sta_failure("sta_garbled.txt", "2.555181344288I155e-10");
    require_sta_failure("sta_no_value.txt", "garbled arrival line");
    CHECK_THROWS(parse_sta_arrivals("path_arrival rise rise nan\npath_arrival fall fall 1e-10\npath_check: done\n",
                                    "nan"));
    CHECK_THROWS(parse_sta_arrivals("path_arrival rise rise 0\npath_arrival fall fall 1e-10\npath_check: done\n",
                                    "zero"));
    CHECK_THROWS(parse_sta_arrivals("path_arrival up rise 1e-10\npath_arrival fall fall 1e-10\npath_check: done\n",
                                    "edge"));
}

TEST_CASE("a missing rise or fall arrival fails the check", "[path]")
{
    require_sta_failure("sta_no_rise.txt", "no arrival for the rise edge");
    require_sta_failure("sta_no_fall.txt", "no arrival for the fall edge");
    CHECK_THROWS_WITH(parse_sta_arrivals("", "empty"), ContainsSubstring("stops before"));
}

TEST_CASE("OpenSTA output that the script does not print fails the check", "[path]")
{
    require_sta_failure("sta_cut.txt", "stops before");
    std::string text = case_text("sta_clean.txt");
    CHECK_THROWS_WITH(parse_sta_arrivals("Startpoint: in\n" + text, "extra"), ContainsSubstring("does not print"));
    CHECK_THROWS_WITH(parse_sta_arrivals(text + "path_arrival rise fall 2e-10\n", "late"),
                      ContainsSubstring("after the closing line"));
    std::string twice = text;
    twice.insert(twice.find("path_check: done"), "path_arrival fall rise 3e-10\n");
    CHECK_THROWS_WITH(parse_sta_arrivals(twice, "twice"), ContainsSubstring("second arrival"));
}

TEST_CASE("ngspice values give the delay of each output edge", "[path]")
{
    auto points = bench::parse_ngspice_output(case_text("spice_clean.txt"), 1, path_value_count, "spice_clean.txt");
    SpiceDelays delays = spice_delays(points.at(0).values, true, typ_header(), 0.01, "spice_clean.txt");
    CHECK(delays.fall == Approx(357.892));
    CHECK(delays.rise == Approx(248.148));
}

TEST_CASE("a garbled ngspice value fails the check", "[path]")
{
    std::printf("path check: ngspice cache line spice_garbled.txt must fail\n");
    CHECK_THROWS_WITH(bench::parse_ngspice_output(case_text("spice_garbled.txt"), 1, path_value_count,
                                                  "spice_garbled.txt"),
                      ContainsSubstring("garbled value '2.48148E-1O'"));

    std::vector<double> values = {3.57892e-10, 1.2, 2.17219e-07, no_value, 2.17219e-07, 1.2};
    CHECK_THROWS_WITH(spice_delays(values, true, typ_header(), 0.01, "nan"), ContainsSubstring("not a number"));
    values[3] = -2.48148e-10;
    CHECK_THROWS_WITH(spice_delays(values, true, typ_header(), 0.01, "negative"), ContainsSubstring("not positive"));
    values.pop_back();
    CHECK_THROWS_WITH(spice_delays(values, true, typ_header(), 0.01, "short"), ContainsSubstring("expected 6"));
}

TEST_CASE("an output that is not at its rail fails the ngspice figures", "[path]")
{
    // The same values read as a non-inverting path start out at the wrong rail
    std::vector<double> values = {3.57892e-10, 1.2, 2.17219e-07, 2.48148e-10, 2.17219e-07, 1.2};
    CHECK_THROWS_WITH(spice_delays(values, false, typ_header(), 0.01, "parity"), ContainsSubstring("before the rising"));
    values[5] = 1.1;
    CHECK_THROWS_WITH(spice_delays(values, true, typ_header(), 0.01, "short"),
                      ContainsSubstring("at the end of the falling"));
}

TEST_CASE("the report lists every path, the worst one and each miss", "[path]")
{
    std::vector<PathTiming> paths = {timed("inv10", 300.7, 289.9), timed("mix", 400.0, 352.4)};
    paths[1].edge = "fall";
    paths[0].kit = 289.7;
    std::string markdown = path_markdown(paths, "typ", "Setup text.", true);
    CHECK_THAT(markdown, ContainsSubstring("| inv10 | rise | rise | 300.70 | 289.90 | +10.80 | +3.73 | pass | 289.70 |"));
    CHECK_THAT(markdown, ContainsSubstring("| mix | fall | rise | 400.00 | 352.40 | +47.60 | +13.51 | fail |"));
    CHECK_THAT(markdown, ContainsSubstring("mix with out fall, +13.51 %"));
    CHECK_THAT(markdown, ContainsSubstring("- mix out fall: OpenSTA 400.00 ps against ngspice 352.40 ps"));

    std::string aged = path_markdown(paths, "typ_stress", "Setup text.", false);
    CHECK_THAT(aged, ContainsSubstring("| inv10 | rise | rise | 300.70 | 289.90 | +10.80 | +3.73 | pass |\n"));
    CHECK_THAT(aged, !ContainsSubstring("kit Liberty"));

    std::string csv = path_csv(paths);
    CHECK_THAT(csv, ContainsSubstring("inv10,rise,rise,300.7,289.9,10.8,3.7254"));
    CHECK_THAT(csv, ContainsSubstring("mix,fall,rise,400,352.4,47.6,13.5074,fail,,\n"));
    CHECK_THAT(path_line(paths[0], "typ"), ContainsSubstring("kit Liberty 289.70 ps (-0.07 %, not gated)"));
    CHECK_THAT(path_line(paths[1], "typ"), ContainsSubstring("| FAIL"));
}
