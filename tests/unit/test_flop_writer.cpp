// Liberty writer tests on a flip-flop
#include "liberty/cell_writer.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "toy_flop.hpp"
#include "util/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace rageta::liberty;
using Catch::Matchers::ContainsSubstring;
using rageta::results::ArcResult;
using rageta::results::CellResult;
using rageta::results::ConstraintResult;

namespace {

const Group& timing_group(const Group& cell, const std::string& pin, int index)
{
    const Group* found = cell.group("pin", pin);
    REQUIRE(found != nullptr);
    std::vector<const Group*> timings = found->groups("timing");
    REQUIRE(static_cast<int>(timings.size()) > index);
    return *timings[static_cast<size_t>(index)];
}

Group& timing_group(Group& cell, const std::string& pin, int index)
{
    return const_cast<Group&>(timing_group(static_cast<const Group&>(cell), pin, index));
}

std::vector<std::string> table_types(const Group& timing)
{
    std::vector<std::string> types;
    for (const Node& child : timing.children)
        if (const Group* table = child.group())
            types.push_back(table->type);
    std::sort(types.begin(), types.end());
    return types;
}

std::vector<double> flattened(const std::vector<std::vector<double>>& rows)
{
    std::vector<double> values;
    for (const auto& row : rows)
        values.insert(values.end(), row.begin(), row.end());
    return values;
}

// Count the values attributes anywhere below group that hold the kit's 7.77
size_t kit_values_left(const Group& group)
{
    size_t count = 0;
    for (const Node& child : group.children) {
        if (const Group* inner = child.group()) {
            count += kit_values_left(*inner);
            continue;
        }
        const Attribute* attribute = child.attribute();
        for (const std::string& value : attribute->values)
            if (value.find("7.77") != std::string::npos)
                ++count;
    }
    return count;
}

Group write_toy(const CellResult& result)
{
    return rageta_cell(toy_flop::cell(), result, toy_flop::pininfo());
}

// Write header, cell and closing brace, then read them back
Group read_back(const Group& cell)
{
    std::vector<Group> templates = derived_templates(toy_flop::library(), {cell});
    std::string text = rageta_header(toy_flop::library(), "rageta_toy", 1.2, "/* toy flop */\n", templates) +
                       write(cell, 1) + "}\n";
    std::cout << "liberty: toy flop library written, " << text.size() << " bytes" << std::endl;
    return parse(text, "rageta_toy.lib");
}

ConstraintResult& find_constraint(CellResult& result, const std::string& pin, int index, const std::string& table)
{
    for (ConstraintResult& constraint : result.constraints)
        if (constraint.pin == pin && constraint.timing_index == index && constraint.table == table)
            return constraint;
    throw rageta::Error("no toy constraint " + pin + " " + std::to_string(index) + " " + table);
}

ArcResult& find_arc(CellResult& result, const std::string& output, int index)
{
    for (ArcResult& arc : result.arcs)
        if (arc.plan.output == output && arc.plan.timing_index == index)
            return arc;
    throw rageta::Error("no toy arc " + output + " " + std::to_string(index));
}

}

TEST_CASE("rageta flop cell holds the measured delays and constraints", "[liberty]")
{
    const CellResult result = toy_flop::result();
    const Group written = write_toy(result);
    const Group library = read_back(written);
    const Group* cell = library.group("cell", "toy_dfrbp");
    REQUIRE(cell != nullptr);

    SECTION("output tables are the arc's own")
    {
        for (const ArcResult& arc : result.arcs) {
            INFO("arc " << arc.plan.related << "->" << arc.plan.output << " " << arc.plan.timing_type);
            const Group& timing = timing_group(*cell, arc.plan.output, arc.plan.timing_index);
            CHECK(timing.value("timing_type") == arc.plan.timing_type);
            CHECK(timing.value("related_pin") == arc.plan.related);
            std::vector<std::string> wanted = rageta::results::arc_tables(arc.plan.timing_type);
            std::sort(wanted.begin(), wanted.end());
            CHECK(table_types(timing) == wanted);
            for (const std::string& name : wanted) {
                INFO("table " << name);
                const Group& table = *timing.groups(name).at(0);
                CHECK(table.name() == "DELAY_3x2_4x2");
                CHECK(table.numbers("index_1") == arc.index_1);
                CHECK(table.numbers("index_2") == arc.index_2);
                CHECK(table.numbers("values") == flattened(arc.tables.at(name)));
            }
        }
        CHECK(timing_group(*cell, "Q", 1).groups("cell_fall").size() == 1);
        CHECK(timing_group(*cell, "Q_N", 1).groups("cell_rise").size() == 1);
    }
    SECTION("constraint tables are the result's own and keep the kit's template")
    {
        for (const ConstraintResult& constraint : result.constraints) {
            INFO("constraint " << constraint.pin << " " << constraint.timing_type << " " << constraint.table);
            const Group& timing = timing_group(*cell, constraint.pin, constraint.timing_index);
            const Group& kit_timing = timing_group(toy_flop::cell(), constraint.pin, constraint.timing_index);
            CHECK(timing.value("timing_type") == constraint.timing_type);
            CHECK(timing.value("related_pin") == constraint.related);
            REQUIRE(timing.groups(constraint.table).size() == 1);
            const Group& table = *timing.groups(constraint.table)[0];
            CHECK(table.name() == kit_timing.groups(constraint.table).at(0)->name());
            CHECK(table.numbers("index_1") == constraint.index_1);
            if (constraint.index_2.empty()) {
                CHECK(table.attribute("index_2") == nullptr);
                CHECK(table.attribute("values")->values.size() == 1);
            } else {
                CHECK(table.numbers("index_2") == constraint.index_2);
                CHECK(table.attribute("values")->values.size() == constraint.index_1.size());
            }
            CHECK(table.numbers("values") == flattened(constraint.values));
        }
        CHECK(table_types(timing_group(*cell, "RESET_B", 2)) == std::vector<std::string>{"fall_constraint"});
        CHECK(table_types(timing_group(*cell, "RESET_B", 0)) == std::vector<std::string>{"rise_constraint"});
    }
    SECTION("no number of the kit's tables or capacitances is left")
    {
        REQUIRE(kit_values_left(toy_flop::cell()) > 0);
        CHECK(kit_values_left(*cell) == 0);
    }
    SECTION("state group, clock and next-state type pass through")
    {
        const Group* ff = cell->groups("ff").empty() ? nullptr : cell->groups("ff")[0];
        REQUIRE(ff != nullptr);
        CHECK(first_difference(*ff, *toy_flop::cell().groups("ff")[0]).empty());
        CHECK(ff->names == std::vector<std::string>{"IQ", "IQN"});
        CHECK(cell->group("pin", "CLK")->value("clock") == "true");
        CHECK(cell->group("pin", "D")->value("nextstate_type") == "data");
        CHECK(cell->group("pin", "Q")->value("function") == "IQ");
        CHECK(cell->group("pin", "Q_N")->value("function") == "IQN");
        for (const char* pin : {"Q", "Q_N"})
            for (int index : {0, 1}) {
                const Group& timing = timing_group(*cell, pin, index);
                const Group& kit_timing = timing_group(toy_flop::cell(), pin, index);
                for (const char* name : {"sdf_edges", "timing_sense"})
                    CHECK(timing.value(name) == kit_timing.value(name));
            }
    }
    SECTION("power groups are gone")
    {
        CHECK(cell->attribute("cell_leakage_power") == nullptr);
        CHECK(cell->groups("leakage_power").empty());
        for (const Group* pin : cell->groups("pin")) {
            INFO("pin " << pin->name());
            CHECK(pin->groups("internal_power").empty());
        }
    }
    SECTION("only the grown delay grid gets a template of its own")
    {
        std::vector<Group> templates = derived_templates(toy_flop::library(), {written});
        REQUIRE(templates.size() == 1);
        CHECK(templates[0].name() == "DELAY_3x2_4x2");
        CHECK(templates[0].numbers("index_1") == toy_flop::delay_slews);
        CHECK(templates[0].numbers("index_2") == toy_flop::delay_loads);
        CHECK(library.group("lu_table_template", "PULSE_3") != nullptr);
        CHECK(library.group("lu_table_template", "SETUP_3x3") != nullptr);
    }
}

TEST_CASE("rise and fall constraint results land in their own tables in either order", "[liberty]")
{
    CellResult forward = toy_flop::result();
    CellResult backward = forward;
    std::reverse(backward.constraints.begin(), backward.constraints.end());
    REQUIRE(backward.constraints.front().table != forward.constraints.front().table);

    for (const CellResult* result : {&forward, &backward}) {
        std::cout << "liberty: toy flop, constraint list starting with " << result->constraints.front().pin << " "
                  << result->constraints.front().table << std::endl;
        const Group cell = write_toy(*result);
        for (const char* pin : {"CLK", "D"}) {
            INFO("pin " << pin);
            const Group& timing = timing_group(cell, pin, 0);
            double rise = timing.groups("rise_constraint").at(0)->numbers("values").at(0);
            double fall = timing.groups("fall_constraint").at(0)->numbers("values").at(0);
            CHECK(rise != fall);
            CHECK(rise == find_constraint(forward, pin, 0, "rise_constraint").values[0][0]);
            CHECK(fall == find_constraint(forward, pin, 0, "fall_constraint").values[0][0]);
        }
        CHECK(first_difference(cell, write_toy(forward)).empty());
    }
}

TEST_CASE("derived templates leave 1-D tables alone", "[liberty]")
{
    Group cell;
    cell.type = "cell";
    cell.names = {"toy_pulse"};
    cell.names_quoted = {false};
    Group pin;
    pin.type = "pin";
    pin.names = {"CLK"};
    pin.names_quoted = {false};
    Group timing;
    timing.type = "timing";

    // Take a kit-named and an unknown-named 1-D table, and one grown 2-D table
    for (const char* name : {"PULSE_3", "PULSE_3_4x0"}) {
        Group table;
        table.type = "rise_constraint";
        table.names = {name};
        table.names_quoted = {false};
        table.set_complex("index_1", {"0.02, 0.1, 0.4, 1.5"});
        table.set_complex("values", {"0.3, 0.32, 0.34, 0.36"});
        timing.add_group(table);
    }
    pin.add_group(timing);
    cell.add_group(pin);

    std::cout << "liberty: derived templates of two 1-D tables" << std::endl;
    std::vector<Group> templates;
    REQUIRE_NOTHROW(templates = derived_templates(toy_flop::library(), {cell}));
    CHECK(templates.empty());

    Group grown = *cell.groups("pin")[0]->groups("timing")[0]->groups("rise_constraint")[0];
    grown.type = "cell_rise";
    grown.names = {"DELAY_3x2_4x2"};
    grown.set_complex("index_2", {"0.002, 0.1"});
    cell.groups("pin")[0]->groups("timing")[0]->add_group(grown);
    templates = derived_templates(toy_flop::library(), {cell});
    REQUIRE(templates.size() == 1);
    CHECK(templates[0].name() == "DELAY_3x2_4x2");
    CHECK(templates[0].numbers("index_1") == std::vector<double>{0.02, 0.1, 0.4, 1.5});
}

TEST_CASE("rageta flop cell fails on a missing, extra or mismatched constraint", "[liberty]")
{
    CellResult result = toy_flop::result();
    REQUIRE_NOTHROW(write_toy(result));
    std::cout << "liberty: toy flop with a missing, extra or mismatched constraint" << std::endl;

    SECTION("missing rise or fall result")
    {
        auto& constraints = result.constraints;
        ConstraintResult removed = find_constraint(result, "D", 1, "fall_constraint");
        constraints.erase(std::find_if(constraints.begin(), constraints.end(), [](const ConstraintResult& c) {
            return c.pin == "D" && c.timing_index == 1 && c.table == "fall_constraint";
        }));
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring("toy_dfrbp pin D timing group 1 (setup_rising from CLK): no measured "
                                            "fall_constraint"));

        constraints.push_back(removed);
        constraints.erase(std::find_if(constraints.begin(), constraints.end(), [](const ConstraintResult& c) {
            return c.pin == "D" && c.timing_index == 1 && c.table == "rise_constraint";
        }));
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("pin D timing group 1 (setup_rising from CLK): no "
                                                               "measured rise_constraint"));
    }
    SECTION("no result for a kit group")
    {
        auto& constraints = result.constraints;
        auto removal = [](const ConstraintResult& c) { return c.pin == "RESET_B" && c.timing_index == 1; };
        constraints.erase(std::remove_if(constraints.begin(), constraints.end(), removal), constraints.end());
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("pin RESET_B timing group 1 (removal_rising from CLK): "
                                                               "no measured constraint for this timing group"));
    }
    SECTION("result past the pin's last timing group")
    {
        ConstraintResult extra = find_constraint(result, "D", 1, "rise_constraint");
        extra.timing_index = 2;
        result.constraints.push_back(extra);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("measured setup_rising rise_constraint of pin D from "
                                                               "CLK, timing group 2, has no kit timing group"));
    }
    SECTION("result on an output pin")
    {
        ConstraintResult extra = find_constraint(result, "D", 0, "rise_constraint");
        extra.pin = "Q";
        result.constraints.push_back(extra);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("rise_constraint of pin Q from CLK, timing group 0, "
                                                               "has no kit timing group"));
    }
    SECTION("table that the kit group lacks")
    {
        ConstraintResult extra = find_constraint(result, "RESET_B", 0, "rise_constraint");
        extra.table = "fall_constraint";
        result.constraints.push_back(extra);
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring("pin RESET_B timing group 0 (recovery_rising from CLK): measured "
                                            "fall_constraint that the kit group lacks"));
    }
    SECTION("two results for one table")
    {
        result.constraints.push_back(find_constraint(result, "CLK", 0, "fall_constraint"));
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("pin CLK timing group 0 (min_pulse_width from CLK): 2 "
                                                               "measured fall_constraint results, one expected"));
    }
    SECTION("wrong related pin")
    {
        find_constraint(result, "D", 0, "fall_constraint").related = "RESET_B";
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring("pin D timing group 0 (hold_rising from CLK): measured fall_constraint "
                                            "from RESET_B does not match related_pin"));
    }
    SECTION("wrong timing type")
    {
        find_constraint(result, "D", 0, "rise_constraint").timing_type = "setup_rising";
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring("pin D timing group 0 (hold_rising from CLK): measured rise_constraint "
                                            "is setup_rising but the kit group is hold_rising"));
    }
    SECTION("kit constraint group with a delay table")
    {
        Group kit = toy_flop::cell();
        Group table = *timing_group(kit, "Q", 0).groups("cell_rise")[0];
        timing_group(kit, "D", 0).add_group(table);
        CHECK_THROWS_WITH(rageta_cell(kit, result, toy_flop::pininfo()),
                          ContainsSubstring("pin D timing group 0 (hold_rising from CLK): kit table cell_rise is not "
                                            "a constraint table that rageta measures"));
    }
    SECTION("kit constraint group with two tables of one kind")
    {
        Group kit = toy_flop::cell();
        Group table = *timing_group(kit, "RESET_B", 1).groups("rise_constraint")[0];
        timing_group(kit, "RESET_B", 1).add_group(table);
        CHECK_THROWS_WITH(rageta_cell(kit, result, toy_flop::pininfo()),
                          ContainsSubstring("pin RESET_B timing group 1 (removal_rising from CLK): kit group has two "
                                            "rise_constraint tables"));
    }
}

TEST_CASE("rageta flop cell fails on a garbled or regridded constraint", "[liberty]")
{
    CellResult result = toy_flop::result();
    ConstraintResult& pulse = find_constraint(result, "CLK", 0, "rise_constraint");
    ConstraintResult& setup = find_constraint(result, "D", 1, "fall_constraint");
    const std::string pulse_item = "pin CLK timing group 0 (min_pulse_width from CLK) rise_constraint";
    const std::string setup_item = "pin D timing group 1 (setup_rising from CLK) fall_constraint";
    std::cout << "liberty: toy flop with a garbled or regridded constraint" << std::endl;

    SECTION("1-D result with two rows")
    {
        pulse.values.push_back(pulse.values[0]);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": a 1-D result needs one row of values, "
                                                                            "it has 2"));
    }
    SECTION("1-D result with no row")
    {
        pulse.values.clear();
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": a 1-D result needs one row of values, "
                                                                            "it has 0"));
    }
    SECTION("1-D row one value short or long")
    {
        pulse.values[0].pop_back();
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": values has 2 values, the index has 3"));
        pulse.values[0].push_back(0.4);
        pulse.values[0].push_back(0.5);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": values has 4 values, the index has 3"));
    }
    SECTION("1-D index out of order and value not finite")
    {
        std::swap(pulse.index_1[1], pulse.index_1[2]);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": index_1 is not strictly increasing"));
        std::swap(pulse.index_1[1], pulse.index_1[2]);
        pulse.values[0][1] = std::numeric_limits<double>::quiet_NaN();
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": values value 1 is nan"));
    }
    SECTION("2-D result row one value short")
    {
        setup.values[2].pop_back();
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(setup_item + ": values row 2 has 2 values"));
    }
    SECTION("2-D result for a 1-D kit table and the other way round")
    {
        pulse.index_2 = toy_flop::constraint_slews;
        pulse.values = toy_flop::grid(0.31, 3, 3);
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring(pulse_item + ": measured a 2-D table, the kit's is 1-D"));

        result = toy_flop::result();
        ConstraintResult& flat = find_constraint(result, "D", 1, "fall_constraint");
        flat.index_2.clear();
        flat.values.resize(1);
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring(setup_item + ": measured a 1-D table, the kit's is 2-D"));
    }
    SECTION("index just past the kit's grid")
    {
        // A change in the seventh digit is not written, one in the sixth is
        setup.index_2[1] = 0.4000001;
        CHECK_NOTHROW(write_toy(result));
        setup.index_2[1] = 0.400001;
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(setup_item + ": measured index_2 (0.02, 0.400001, 1.5) "
                                                                            "differs from the kit's (0.02, 0.4, 1.5)"));
        setup.index_2[1] = 0.4;
        setup.index_1[0] = 0.019999;
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(setup_item + ": measured index_1"));
    }
    SECTION("index with one point more or less than the kit's")
    {
        pulse.index_1 = {0.02, 0.1, 0.4, 1.5};
        pulse.values = toy_flop::grid(0.31, 1, 4);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": measured index_1 (0.02, 0.1, 0.4, 1.5) "
                                                                            "differs from the kit's"));
        pulse.index_1 = {0.02, 1.5};
        pulse.values = toy_flop::grid(0.31, 1, 2);
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(pulse_item + ": measured index_1 (0.02, 1.5)"));
    }
    SECTION("kit table with no index to check against")
    {
        Group kit = toy_flop::cell();
        timing_group(kit, "CLK", 0).groups("rise_constraint")[0]->remove_attributes("index_1");
        CHECK_THROWS_WITH(rageta_cell(kit, result, toy_flop::pininfo()),
                          ContainsSubstring(pulse_item + ": kit table has no index_1 to check the measured grid"));
    }
}

TEST_CASE("rageta flop cell fails on an arc whose tables do not fit its type", "[liberty]")
{
    CellResult result = toy_flop::result();
    const std::string clear = "toy_dfrbp pin Q timing group 1 (clear from RESET_B)";
    const std::string preset = "toy_dfrbp pin Q_N timing group 1 (preset from RESET_B)";
    std::cout << "liberty: toy flop with arc tables that do not fit their type" << std::endl;

    SECTION("clear arc with a cell_rise table")
    {
        ArcResult& arc = find_arc(result, "Q", 1);
        arc.tables["cell_rise"] = arc.tables.at("cell_fall");
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring(clear + ": measured table cell_rise does not belong to a clear arc"));
    }
    SECTION("preset arc with a fall_transition table")
    {
        ArcResult& arc = find_arc(result, "Q_N", 1);
        arc.tables["fall_transition"] = arc.tables.at("rise_transition");
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring(preset + ": measured table fall_transition does not belong to a "
                                                     "preset arc"));
    }
    SECTION("kit clear group with a cell_rise table")
    {
        Group kit = toy_flop::cell();
        Group table = *timing_group(kit, "Q", 0).groups("cell_rise")[0];
        timing_group(kit, "Q", 1).add_group(table);
        CHECK_THROWS_WITH(rageta_cell(kit, result, toy_flop::pininfo()),
                          ContainsSubstring(clear + ": kit table cell_rise is not measured for a clear arc"));
    }
    SECTION("kit preset group without its rise_transition")
    {
        Group kit = toy_flop::cell();
        timing_group(kit, "Q_N", 1).remove_groups("rise_transition");
        CHECK_THROWS_WITH(rageta_cell(kit, result, toy_flop::pininfo()),
                          ContainsSubstring(preset + ": kit group has 0 rise_transition tables, one expected"));
    }
    SECTION("measured table missing")
    {
        find_arc(result, "Q_N", 1).tables.erase("rise_transition");
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring(preset + ": no measured rise_transition table"));
        find_arc(result, "Q", 0).tables.erase("cell_fall");
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("toy_dfrbp pin Q timing group 0 (rising_edge from CLK): "
                                                               "no measured cell_fall table"));
    }
    SECTION("garbled delay table")
    {
        find_arc(result, "Q", 1).tables.at("fall_transition").pop_back();
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring(clear + " fall_transition: values has 3 rows, index_1 has 4 points"));
    }
    SECTION("arc of another timing type")
    {
        find_arc(result, "Q", 0).plan.timing_type = "falling_edge";
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("pin Q timing group 0 (rising_edge from CLK): measured "
                                                               "arc is falling_edge but the kit group is rising_edge"));
    }
    SECTION("arc past the pin's last timing group")
    {
        ArcResult extra = find_arc(result, "Q", 1);
        extra.plan.timing_index = 2;
        result.arcs.push_back(extra);
        CHECK_THROWS_WITH(write_toy(result),
                          ContainsSubstring("measured clear arc RESET_B->Q of timing group 2 has no kit timing group"));
    }
    SECTION("two arcs for one timing group")
    {
        result.arcs.push_back(find_arc(result, "Q_N", 0));
        CHECK_THROWS_WITH(write_toy(result), ContainsSubstring("pin Q_N timing group 0 (rising_edge from CLK): two "
                                                               "measured arcs for this timing group"));
    }
}
