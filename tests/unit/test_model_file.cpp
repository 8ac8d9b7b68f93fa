// Model file tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "ageing/model_file.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <filesystem>

using namespace rageta;
using namespace rageta::ageing;
using Catch::Matchers::ContainsSubstring;

namespace {

Table2 table(double first)
{
    return {{0.02, 2.5}, {0.001, 0.3}, {{first, first + 1}, {first + 2, first + 3}}};
}

CellModel sample_model()
{
    CellModel model;
    model.cell = "sg13g2_inv_1";
    model.corner = "typ";
    model.profile = "stress";
    model.profile_sha256 = "abc";
    model.exponent = 1.0 / 6.0;
    model.vdd = 1.2;
    model.tox_nm = 1.9704;
    model.lifetime_years = 10;
    model.sigma = 0.0383;
    GroupModel group;
    group.gate = "A";
    group.devices = {"XP0"};
    group.device_vth = {0.3828};
    group.vth = 0.3828;
    group.shift = {1.94e-3, 1.417};
    group.points = 45;
    model.groups.push_back(group);
    model.runs.push_back({"fresh", {{"A", 0.0}}, 0.0});
    ArcModel arc;
    arc.related = "A";
    arc.output = "Y";
    arc.timing_type = "combinational";
    arc.slews = {0.02, 2.5};
    arc.loads = {0.001, 0.3};
    QuantityFit fit;
    fit.name = "cell_rise";
    fit.model.sensitivity["A"] = table(1.0);
    fit.sensitivity_error["A"] = table(0.1);
    fit.model.beta = table(2.0);
    fit.beta_error = table(0.2);
    fit.rms = table(0.0);
    fit.state = {{0, 0}, {0, 0}};
    fit.runs = {{{0.1}, {0.2}}, {{0.3}, {0.4}}};
    arc.quantities.push_back(fit);
    model.arcs.push_back(arc);
    return model;
}

}

TEST_CASE("a model file reads back what was written", "[model_file]")
{
    CellModel model = cell_model_from_json(to_json(sample_model()), "test");
    REQUIRE(model.groups.at(0).shift.gamma == 1.417);
    REQUIRE(model.arcs.at(0).quantities.at(0).model.sensitivity.at("A").values[1][0] == 3.0);
    REQUIRE(model.arcs.at(0).quantities.at(0).model.beta.values[0][1] == 3.0);
    REQUIRE(group_shifts(model).at("A").a == 1.94e-3);
    REQUIRE(arc_name(model.arcs[0]) == "A->Y");
}

TEST_CASE("a missing or garbled model file is refused", "[model_file]")
{
    nlohmann::json json = to_json(sample_model());
    json["groups"][0].erase("gamma");
    REQUIRE_THROWS_WITH(cell_model_from_json(json, "inv_1.json"), ContainsSubstring("inv_1.json: not a model file"));
    json = to_json(sample_model());
    json["arcs"][0]["quantities"][0]["beta"]["values"] = {{1.0}};
    REQUIRE_THROWS_WITH(cell_model_from_json(json, "inv_1.json"), ContainsSubstring("beta"));
    std::string path = (std::filesystem::temp_directory_path() / "rageta_garbled_model.json").string();
    write_atomic(path, "{ \"cell\": ");
    REQUIRE_THROWS_WITH(read_cell_model(path), ContainsSubstring("not JSON"));
    std::filesystem::remove(path);
    REQUIRE_THROWS_WITH(read_cell_model(path), ContainsSubstring("make model writes it"));
}
