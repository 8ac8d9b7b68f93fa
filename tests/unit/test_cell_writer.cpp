// Liberty cell writer tests
#include "bench/characterise.hpp"
#include "bench/kit.hpp"
#include "bench/spice_netlist.hpp"
#include "liberty/cell_writer.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace rageta::liberty;
using rageta::bench::round_index;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string kit_typ_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

const char* table_names[4] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Read the kit library once for every test of this file
const Group& kit_library()
{
    static const Group library = read_file(kit_typ_liberty);
    return library;
}

const Group& kit_inverter()
{
    const Group* cell = kit_library().group("cell", "sg13g2_inv_1");
    REQUIRE(cell != nullptr);
    return *cell;
}

const std::vector<rageta::bench::PinInfo>& inverter_pininfo()
{
    static const std::vector<rageta::bench::PinInfo> pins =
        rageta::bench::read_pininfo(rageta::bench::open_kit("/opt/pdk", "ihp-sg13g2").cdl, "sg13g2_inv_1");
    return pins;
}

// Made-up grid with one more slew than the kit template, so an added point shows
const std::vector<double> slews = {0.02, 0.05, 0.1, 0.2, 0.35, 0.7, 1.3, 2.5};
const std::vector<double> loads = {0.001, 0.02, 0.04, 0.065, 0.11, 0.18, 0.3};

std::vector<std::vector<double>> distinct_table(double offset)
{
    std::vector<std::vector<double>> values(slews.size(), std::vector<double>(loads.size()));
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j)
            values[i][j] = round_index(offset + 0.01 * static_cast<double>(i) + 0.001 * static_cast<double>(j));
    return values;
}

rageta::bench::CellResult inverter_result()
{
    rageta::bench::CellResult result;
    result.cell = "sg13g2_inv_1";
    result.corner = "typ";
    result.transients = 120;

    rageta::bench::ArcResult arc;
    arc.plan.output = "Y";
    arc.plan.related = "A";
    arc.plan.timing_type = "combinational";
    arc.plan.timing_sense = "negative_unate";
    arc.plan.timing_index = 0;
    arc.plan.states = {rageta::bench::State{}};
    arc.index_1 = slews;
    arc.index_2 = loads;
    for (int q = 0; q < 4; ++q)
        arc.tables[table_names[q]] = distinct_table(0.1 * (q + 1));
    result.arcs.push_back(arc);

    rageta::bench::PinCapacitance a;
    a.rise = 0.00301;
    a.fall = 0.00287;
    result.pins["A"] = a;
    return result;
}

double number_of(const Group& group, const std::string& name)
{
    INFO(group.where() << " " << name);
    return std::stod(group.value(name));
}

std::vector<double> flattened(const std::vector<std::vector<double>>& rows)
{
    std::vector<double> values;
    for (const auto& row : rows)
        values.insert(values.end(), row.begin(), row.end());
    return values;
}

size_t count_anywhere(const Group& group, const std::string& name)
{
    size_t count = group.attributes(name).size() + group.groups(name).size();
    for (const Node& child : group.children)
        if (const Group* inner = child.group())
            count += count_anywhere(*inner, name);
    return count;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

}

TEST_CASE("rageta inverter cell holds the measured numbers", "[bench][liberty]")
{
    const Group& kit = kit_inverter();
    const rageta::bench::CellResult result = inverter_result();
    const Group cell = rageta_cell(kit, result, inverter_pininfo());

    SECTION("power and leakage are gone")
    {
        REQUIRE(count_anywhere(kit, "internal_power") > 0);
        REQUIRE(count_anywhere(kit, "leakage_power") > 0);
        REQUIRE(count_anywhere(kit, "cell_leakage_power") > 0);
        CHECK(count_anywhere(cell, "internal_power") == 0);
        CHECK(count_anywhere(cell, "leakage_power") == 0);
        CHECK(count_anywhere(cell, "cell_leakage_power") == 0);
    }
    SECTION("supply pins")
    {
        const Group* vdd = cell.group("pg_pin", "VDD");
        const Group* vss = cell.group("pg_pin", "VSS");
        REQUIRE(vdd != nullptr);
        REQUIRE(vss != nullptr);
        CHECK(vdd->value("pg_type") == "primary_power");
        CHECK(vdd->value("voltage_name") == "VDD");
        CHECK(vss->value("pg_type") == "primary_ground");
        CHECK(vss->value("voltage_name") == "VSS");
        CHECK(cell.groups("pg_pin").size() == 2);
    }
    SECTION("input pin capacitance")
    {
        const Group* pin = cell.group("pin", "A");
        REQUIRE(pin != nullptr);
        const rageta::bench::PinCapacitance& c = result.pins.at("A");
        CHECK(number_of(*pin, "capacitance") == round_index((c.rise + c.fall) / 2));
        CHECK(number_of(*pin, "rise_capacitance") == c.rise);
        CHECK(number_of(*pin, "fall_capacitance") == c.fall);
        CHECK(pin->attribute("rise_capacitance_range") == nullptr);
        CHECK(pin->attribute("fall_capacitance_range") == nullptr);
        CHECK(pin->value("related_power_pin") == "VDD");
        CHECK(pin->value("related_ground_pin") == "VSS");
    }
    SECTION("timing tables")
    {
        const Group* pin = cell.group("pin", "Y");
        const Group* kit_pin = kit.group("pin", "Y");
        REQUIRE(pin != nullptr);
        REQUIRE(kit_pin != nullptr);
        CHECK(pin->value("function") == kit_pin->value("function"));
        REQUIRE(pin->groups("timing").size() == 1);
        const Group& timing = *pin->groups("timing")[0];
        const Group& kit_timing = *kit_pin->groups("timing")[0];
        for (const char* name : {"related_pin", "timing_sense", "timing_type"}) {
            INFO("attribute " << name);
            CHECK(timing.value(name) == kit_timing.value(name));
        }
        const rageta::bench::ArcResult& arc = result.arcs[0];
        for (const char* name : table_names) {
            INFO("table " << name);
            REQUIRE(timing.groups(name).size() == 1);
            const Group& table = *timing.groups(name)[0];
            CHECK(table.numbers("index_1") == arc.index_1);
            CHECK(table.numbers("index_2") == arc.index_2);
            CHECK(table.numbers("index_1").size() == 8);
            CHECK(table.attribute("values")->values.size() == 8);
            CHECK(table.numbers("values") == flattened(arc.tables.at(name)));
        }
    }
}

TEST_CASE("rageta cell fails on a missing or mismatched measurement", "[bench][liberty]")
{
    const Group& kit = kit_inverter();
    rageta::bench::CellResult result = inverter_result();

    SECTION("no arc")
    {
        result.arcs.clear();
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, inverter_pininfo()), ContainsSubstring("no measured arc"));
    }
    SECTION("no pin capacitance")
    {
        result.pins.clear();
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, inverter_pininfo()),
                            ContainsSubstring("no measured capacitance for pin A"));
    }
    SECTION("arc from another pin")
    {
        result.arcs[0].plan.related = "B";
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, inverter_pininfo()),
                            ContainsSubstring("does not match related_pin"));
    }
    SECTION("arc to another output")
    {
        result.arcs[0].plan.output = "X";
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, inverter_pininfo()), ContainsSubstring("no measured arc"));
    }
    SECTION("one table missing")
    {
        result.arcs[0].tables.erase("fall_transition");
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, inverter_pininfo()), ContainsSubstring("fall_transition"));
    }
    SECTION("no supply pins in the pin list")
    {
        std::vector<rageta::bench::PinInfo> signal_pins;
        for (const rageta::bench::PinInfo& info : inverter_pininfo())
            if (info.direction != rageta::bench::PinDirection::bidirectional)
                signal_pins.push_back(info);
        REQUIRE_THROWS_WITH(rageta_cell(kit, result, signal_pins), ContainsSubstring("no VDD and VSS"));
    }
}

TEST_CASE("rageta header keeps the kit header and reads back with a cell", "[bench][liberty]")
{
    const Group& kit = kit_library();
    const std::string comment = "/* rageta typ header test */\n";
    const std::string header = rageta_header(kit, "rageta_typ", 1.2, comment);
    const Group cell = rageta_cell(kit_inverter(), inverter_result(), inverter_pininfo());

    SECTION("closing lines are the two voltage maps")
    {
        std::vector<std::string> lines = lines_of(header);
        REQUIRE(lines.size() > 3);
        CHECK(lines[lines.size() - 2] == "  voltage_map (VDD, 1.2);");
        CHECK(lines[lines.size() - 1] == "  voltage_map (VSS, 0);");
        CHECK(header.rfind(comment, 0) == 0);
    }

    Group library = parse(header + "}\n", "rageta_typ_header.lib");

    SECTION("header attributes and groups")
    {
        CHECK(library.name() == "rageta_typ");
        CHECK(library.groups("cell").empty());
        CHECK(library.attribute("date") == nullptr);
        CHECK(library.attribute("revision") == nullptr);
        REQUIRE(library.attribute("comment") != nullptr);

        size_t groups = 0;
        for (const Node& child : kit.children) {
            if (const Attribute* attribute = child.attribute()) {
                if (attribute->name == "date" || attribute->name == "revision" || attribute->name == "comment")
                    continue;
                if (attribute->name.rfind("default_wire_load", 0) == 0) {
                    CHECK(library.attribute(attribute->name) == nullptr);
                    continue;
                }
                INFO("attribute " << attribute->name);
                std::vector<const Attribute*> written = library.attributes(attribute->name);
                REQUIRE(written.size() == kit.attributes(attribute->name).size());
                CHECK(written.front()->values == kit.attributes(attribute->name).front()->values);
                continue;
            }
            const Group* group = child.group();
            if (group->type == "cell")
                continue;
            if (group->type == "wire_load" || group->type == "wire_load_selection") {
                CHECK(library.group(group->type, group->name()) == nullptr);
                continue;
            }
            INFO("group " << group->type << " " << group->name());
            const Group* copy = library.group(group->type, group->name());
            REQUIRE(copy != nullptr);
            CHECK(first_difference(*copy, *group).empty());
            ++groups;
        }
        CHECK(groups > 0);

        std::vector<const Attribute*> maps = library.attributes("voltage_map");
        REQUIRE(maps.size() == 2);
        CHECK(maps[0]->values == std::vector<std::string>{"VDD", "1.2"});
        CHECK(maps[1]->values == std::vector<std::string>{"VSS", "0"});
    }
    SECTION("header, cell and closing brace read back")
    {
        Group full;
        REQUIRE_NOTHROW(full = parse(header + write(cell, 1) + "}\n", "rageta_typ.lib"));
        const Group* read_cell = full.group("cell", "sg13g2_inv_1");
        REQUIRE(read_cell != nullptr);
        CHECK(first_difference(*read_cell, cell).empty());
    }
}

namespace {

DriverWaveform waveform(const std::string& name, double tail)
{
    DriverWaveform result;
    result.name = name;
    result.slews = {0.0186, 2.5074};
    result.shares = {0, 0.2, 0.5, 0.8, 1};
    for (double slew : result.slews)
        result.times.push_back({0, 0.3 * slew, 0.8 * slew, 1.3 * slew, tail * slew});
    return result;
}

}

TEST_CASE("driver waveforms are written with their template and named on every input pin", "[liberty]")
{
    const DriverWaveform rise = waveform("rageta_driver_rise", 4.3);
    const DriverWaveform fall = waveform("rageta_driver_fall", 3.8);
    std::vector<Group> groups = driver_waveform_groups(rise, fall);
    REQUIRE(groups.size() == 3);
    CHECK(groups[0].type == "lu_table_template");
    CHECK(groups[0].value("variable_1") == "input_net_transition");
    CHECK(groups[0].value("variable_2") == "normalized_voltage");
    CHECK(groups[1].type == "normalized_driver_waveform");
    CHECK(groups[1].value("driver_waveform_name") == "rageta_driver_rise");
    CHECK(groups[2].value("driver_waveform_name") == "rageta_driver_fall");
    CHECK(groups[2].numbers("index_2") == std::vector<double>{0, 0.2, 0.5, 0.8, 1});

    // The header reads back with the waveforms after the kit's templates
    std::string header = rageta_header(kit_library(), "rageta_typ", 1.2, "/* waveform test */\n", groups);
    Group library = parse(header + "}\n", "rageta_waveform_header.lib");
    REQUIRE(library.groups("normalized_driver_waveform").size() == 2);

    const Group cell = rageta_cell(kit_inverter(), inverter_result(), inverter_pininfo(), &rise, &fall);
    const Group* input = cell.group("pin", "A");
    REQUIRE(input);
    CHECK(input->value("driver_waveform_rise") == "rageta_driver_rise");
    CHECK(input->value("driver_waveform_fall") == "rageta_driver_fall");
    const Group* output = cell.group("pin", "Y");
    REQUIRE(output);
    CHECK(output->attribute("driver_waveform_rise") == nullptr);
}

TEST_CASE("driver waveforms that do not fit together fail", "[liberty]")
{
    DriverWaveform rise = waveform("rageta_driver_rise", 4.3);
    DriverWaveform fall = waveform("rageta_driver_fall", 3.8);

    DriverWaveform other_shares = fall;
    other_shares.shares[1] = 0.1;
    CHECK_THROWS_WITH(driver_waveform_groups(rise, other_shares), ContainsSubstring("share their slews and shares"));

    DriverWaveform short_row = rise;
    short_row.times[1].pop_back();
    CHECK_THROWS_WITH(driver_waveform_groups(short_row, fall), ContainsSubstring("row of the wrong length"));

    DriverWaveform one_slew = rise;
    one_slew.slews.pop_back();
    one_slew.times.pop_back();
    CHECK_THROWS_WITH(driver_waveform_groups(one_slew, fall), ContainsSubstring("two slews"));

    CHECK_THROWS_WITH(rageta_cell(kit_inverter(), inverter_result(), inverter_pininfo(), &rise, nullptr),
                      ContainsSubstring("needs both edges"));
}
