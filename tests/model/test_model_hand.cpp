// Hand checks of the written model
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using nlohmann::json;

namespace {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    REQUIRE(value != nullptr);
    return value;
}

json read_json(const std::string& path)
{
    std::ifstream file(path);
    INFO(path);
    REQUIRE(file.good());
    std::stringstream text;
    text << file.rdbuf();
    return json::parse(text.str());
}

std::string corner()
{
    return environment("RAGETA_CORNER") + "_" + environment("RAGETA_PROFILE");
}

const json& arc_of(const json& model, const std::string& related, const std::string& output)
{
    for (const json& arc : model.at("arcs"))
        if (arc.at("related") == related && arc.at("output") == output)
            return arc;
    FAIL("no arc " + related + "->" + output);
    throw;
}

const json& quantity_of(const json& arc, const std::string& name)
{
    for (const json& quantity : arc.at("quantities"))
        if (quantity.at("name") == name)
            return quantity;
    FAIL("no quantity " + name);
    throw;
}

// Bilinear inside, linear outside, written out again here
double bilinear(const std::vector<double>& slews, const std::vector<double>& loads,
                const std::vector<std::vector<double>>& values, double slew, double load)
{
    size_t i = 0, j = 0;
    while (i + 2 < slews.size() && slew > slews[i + 1])
        ++i;
    while (j + 2 < loads.size() && load > loads[j + 1])
        ++j;
    double u = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    double v = (load - loads[j]) / (loads[j + 1] - loads[j]);
    return values[i][j] * (1 - u) * (1 - v) + values[i + 1][j] * u * (1 - v) + values[i][j + 1] * (1 - u) * v +
           values[i + 1][j + 1] * u * v;
}

}

TEST_CASE("inv_1 S from two bench delays by hand", "[model_hand]")
{
    json model = read_json(environment("RAGETA_BUILD") + "/model/" + corner() + "/sg13g2_inv_1.json");
    const json& runs = model.at("runs");
    size_t top = 0;
    for (size_t r = 0; r < runs.size(); ++r)
        if (runs[r].at("label") == "all groups at level 2")
            top = r;
    REQUIRE(top > 0);
    REQUIRE(runs[0].at("label") == "fresh");
    double shift = runs[top].at("shift").at("A").get<double>();

    // The fastest slew and the heaviest load: the pull-up charges 0.3 pF
    const json& arc = arc_of(model, "A", "Y");
    size_t last = arc.at("loads").size() - 1;
    REQUIRE(arc.at("slews")[0].get<double>() == 0.0186);
    REQUIRE(arc.at("loads")[last].get<double>() == 0.3);
    for (const char* name : {"cell_rise", "cell_fall"}) {
        const json& quantity = quantity_of(arc, name);
        std::vector<double> values = quantity.at("runs")[0][last].get<std::vector<double>>();
        double by_hand = (values[top] - values[0]) / shift;
        double fitted = quantity.at("sensitivity").at("A").at("values")[0][last].get<double>();
        std::printf("hand check: inv_1 %s at (18.6 ps, 300 fF): fresh %.3f ps, %.3f mV shift %.3f ps, S by hand "
                    "%.4f ps/mV, fitted %.4f ps/mV\n",
                    name, values[0] * 1000, shift * 1000, values[top] * 1000, by_hand, fitted);
        if (std::string(name) == "cell_rise") {
            // The aged PMOS pulls the output up: about 2 ps/mV, and the fit within 5 %
            REQUIRE(by_hand > 1.5);
            REQUIRE_THAT(fitted, WithinRel(by_hand, 0.05));
        } else {
            // The falling output barely sees the PMOS, so a swapped edge shows
            REQUIRE(std::fabs(by_hand) < 0.2);
            REQUIRE_THAT(fitted, WithinAbs(by_hand, 0.05));
        }
    }
}

TEST_CASE("inv_1 unseen prediction by hand from the model file", "[model_hand]")
{
    std::string build = environment("RAGETA_BUILD");
    json model = read_json(build + "/model/" + corner() + "/sg13g2_inv_1.json");
    json unseen = read_json(build + "/report/" + corner() + "/unseen.json");
    const json* entry = nullptr;
    for (const json& value : unseen)
        if (value.at("cell") == "sg13g2_inv_1" && value.at("quantity") == "cell_rise" && !entry)
            entry = &value;
    REQUIRE(entry != nullptr);

    // Duty, lifetime and delta of the point, and the group's fitted A and gamma
    std::string duties = entry->at("duties").get<std::string>();
    REQUIRE(duties.rfind("A ", 0) == 0);
    double duty = std::stod(duties.substr(2));
    double seconds = entry->at("years").get<double>() * 365.25 * 86400;
    double delta = entry->at("delta").get<double>();
    double a = model.at("groups")[0].at("a").get<double>();
    double gamma = model.at("groups")[0].at("gamma").get<double>();
    double shift = a * std::pow(duty * seconds, 1.0 / 6.0) * (1 - gamma * delta);

    const json& arc = arc_of(model, "A", "Y");
    const json& quantity = quantity_of(arc, "cell_rise");
    std::vector<double> slews = arc.at("slews"), loads = arc.at("loads");
    double slew = entry->at("slew").get<double>(), load = entry->at("load").get<double>();
    double s = bilinear(slews, loads, quantity.at("sensitivity").at("A").at("values"), slew, load);
    // beta has a grid of its own, the 3 by 3 sub-grid
    double beta = bilinear(quantity.at("beta").at("slews"), quantity.at("beta").at("loads"),
                           quantity.at("beta").at("values"), slew, load);
    double predicted = entry->at("table").get<double>() + s * shift + beta * delta;
    double increment = s * a * std::pow(duty * seconds, 1.0 / 6.0);
    std::printf("hand check: inv_1 cell_rise at (%g ns, %g pF), duty %g, %g years, delta %.2f mV: shift %.3f mV, "
                "S %.4f ps/mV, beta %.4f ps/mV, predicted %.3f ps (code %.3f ps), simulated %.3f ps\n",
                slew, load, duty, entry->at("years").get<double>(), delta * 1000, shift * 1000, s, beta,
                predicted * 1000, entry->at("predicted").get<double>() * 1000,
                entry->at("varied").get<double>() * 1000);
    REQUIRE_THAT(predicted, WithinAbs(entry->at("predicted").get<double>(), 1e-9));
    REQUIRE_THAT(increment, WithinAbs(entry->at("predicted_increment").get<double>(), 1e-9));
}
