// Model settings tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "ageing/model_settings.hpp"
#include "util/error.hpp"

#include <string>

using namespace rageta::ageing;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string replace(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

const std::string valid = R"(
[model]
variation_fraction = 0.1
train_duties = [0.1, 0.5, 0.9]
train_years = [1.0, 3.0, 10.0]
train_delta_sigmas = [-1.0, 0.0, 1.0]
shift_rms_mv = 0.1
shift_relative_error = 0.01
levels = [[0.1, 1.0], [0.5, 3.0], [0.9, 10.0]]
cross_level = 2
coefficient_residual_share = 1.0
coefficient_error_share = 1.0
refine_above = 1.0
max_added_per_axis = 6
unseen_bound_pct = 5.0
unseen_bound_ps = 2.0
increment_bound_pct = 10.0
increment_bound_ps = 1.0

[model.transients]
sg13g2_nand2_1 = 600

[model.unseen_transients]
sg13g2_nand2_1 = 60

[[unseen]]
cell = "sg13g2_nand2_1"
duties = { A = 0.99, B = 0.01 }
years = 5.0
delta_sigmas = -0.5
slew = 0.05
load = 0.012
)";

}

TEST_CASE("model settings read levels, bounds and unseen points", "[model_settings]")
{
    ModelSettings settings = parse_model_settings(valid, "sweeps.toml");
    REQUIRE(settings.levels.size() == 3);
    REQUIRE(settings.levels[2].duty == 0.9);
    REQUIRE(settings.cross_level == 2);
    REQUIRE(settings.unseen.size() == 1);
    REQUIRE(settings.unseen[0].duties.at("A") == 0.99);
    REQUIRE(settings.unseen[0].duties.at("B") == 0.01);
    REQUIRE(settings.unseen[0].line == 26);
    REQUIRE(model_transient_bound(settings, "sg13g2_nand2_1") == 600);
    REQUIRE(unseen_transient_bound(settings, "sg13g2_nand2_1") == 60);
    REQUIRE_THROWS_WITH(model_transient_bound(settings, "sg13g2_nor2_1"), ContainsSubstring("no [model.transients]"));
}

TEST_CASE("model settings refuse missing, garbled and out-of-range input", "[model_settings]")
{
    REQUIRE_THROWS_WITH(parse_model_settings("[model\n", "sweeps.toml"), ContainsSubstring("sweeps.toml:1"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "shift_rms_mv = 0.1\n", ""), "sweeps.toml"),
                        ContainsSubstring("missing key shift_rms_mv"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "[0.5, 3.0]", "[0.5, 4.0]"), "sweeps.toml"),
                        ContainsSubstring("not a point of the training list"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "levels = [[0.1, 1.0], ", "levels = ["), "sweeps.toml"),
                        ContainsSubstring("three or more"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "cross_level = 2", "cross_level = 3"), "sweeps.toml"),
                        ContainsSubstring("names no level"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "years = 5.0", "years = 3.0"), "sweeps.toml"),
                        ContainsSubstring("not a training lifetime"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "delta_sigmas = -0.5", "delta_sigmas = 0.0"), "sweeps.toml"),
                        ContainsSubstring("delta other than zero"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "B = 0.01", "B = 1.01"), "sweeps.toml"),
                        ContainsSubstring("from 0 to 1"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "load = 0.012", "load = 0.012\nwhen = 1"), "sweeps.toml"),
                        ContainsSubstring("unknown key when"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "variation_fraction = 0.1", "variation_fraction = \"x\""),
                                             "sweeps.toml"),
                        ContainsSubstring("must be a number"));
    REQUIRE_THROWS_WITH(parse_model_settings(replace(valid, "[[unseen]]", "[[other]]"), "sweeps.toml"),
                        ContainsSubstring("[[unseen]]"));
}
