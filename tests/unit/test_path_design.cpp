// timed path design tests
#include "liberty/reader.hpp"
#include "proof/path_design.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <string>

using namespace rageta;
using namespace rageta::proof;
using Catch::Matchers::ContainsSubstring;

namespace {

const char* const kit_liberty =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

const std::map<std::string, CellPins>& kit_cells()
{
    static const std::map<std::string, CellPins> cells = [] {
        liberty::Group library = liberty::read_file(kit_liberty);
        std::map<std::string, CellPins> result;
        for (const char* cell : {"sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_ebufn_2"})
            result[cell] = cell_pins(*library.group("cell", cell));
        return result;
    }();
    return cells;
}

std::string design_path(const std::string& name)
{
    return project_root() + "/tests/cases/paths/" + name + ".v";
}

std::string case_path(const std::string& name)
{
    return project_root() + "/tests/cases/path_check/" + name + ".v";
}

std::vector<PathStage> traced(const std::string& path)
{
    Design design = read_design(path);
    std::vector<PathStage> stages = trace_path(design, kit_cells(), "in", "out");
    std::string cells;
    for (const PathStage& stage : stages)
        cells += " " + stage.instance + "." + stage.input + (stage.inverting ? "-" : "+");
    std::printf("path design: %-10s %zu stages%s\n", design.name.c_str(), stages.size(), cells.c_str());
    return stages;
}

void require_refused(const std::string& name, const std::string& message)
{
    std::printf("path design: %s must be refused\n", name.c_str());
    REQUIRE_THROWS_WITH(traced(case_path(name)), ContainsSubstring(message));
}

}

TEST_CASE("the committed designs are listed and trace from in to out", "[path]")
{
    PathSet set = load_path_set(project_root() + "/tests/cases/paths/paths.toml");
    CHECK(set.designs == std::vector<std::string>{"inv10", "mix", "fanout4", "tristate"});
    CHECK(set.input_transition_ns == 0.1);
    CHECK(set.output_load_pf == 0.003);

    std::vector<PathStage> inv10 = traced(design_path("inv10"));
    CHECK(inv10.size() == 10);
    CHECK_FALSE(path_inverts(inv10));

    std::vector<PathStage> mix = traced(design_path("mix"));
    REQUIRE(mix.size() == 6);
    CHECK(mix[3].cell == "sg13g2_buf_1");
    CHECK_FALSE(mix[3].inverting);
    CHECK(path_inverts(mix));

    std::vector<PathStage> fanout = traced(design_path("fanout4"));
    CHECK(fanout.size() == 5);
    CHECK_FALSE(path_inverts(fanout));

    // TE_B tied low enables both buffers, so A is the only free input
    std::vector<PathStage> tristate = traced(design_path("tristate"));
    REQUIRE(tristate.size() == 4);
    CHECK(tristate[1].cell == "sg13g2_ebufn_2");
    CHECK(tristate[1].input == "A");
    CHECK_FALSE(tristate[1].inverting);
    CHECK_FALSE(path_inverts(tristate));
}

TEST_CASE("instances become SPICE lines in the port order of each subcircuit", "[path]")
{
    Design design = read_design(design_path("mix"));
    std::map<std::string, std::vector<std::string>> ports = {{"sg13g2_nand2_1", {"Y", "A", "B", "VDD", "VSS"}},
                                                             {"sg13g2_nor2_1", {"Y", "A", "B", "VDD", "VSS"}},
                                                             {"sg13g2_buf_1", {"X", "A", "VDD", "VSS"}}};
    std::string text = spice_instances(design, ports);
    CHECK_THAT(text, ContainsSubstring("xx1 n1 in vdd vdd vss sg13g2_nand2_1\n"));
    CHECK_THAT(text, ContainsSubstring("xx2 n2 n1 vss vdd vss sg13g2_nor2_1\n"));
    CHECK_THAT(text, ContainsSubstring("xx4 n4 n3 vdd vss sg13g2_buf_1\n"));
    CHECK_THAT(text, ContainsSubstring("xx6 out n5 vdd vdd vss sg13g2_nand2_1\n"));

    ports.erase("sg13g2_buf_1");
    CHECK_THROWS_WITH(spice_instances(design, ports), ContainsSubstring("no .subckt ports for sg13g2_buf_1"));
}

TEST_CASE("an output written as open gets a node of its own", "[path]")
{
    Design design = read_design(case_path("open_output"));
    CHECK(traced(case_path("open_output")).size() == 2);
    std::string text = spice_instances(design, {{"sg13g2_inv_1", {"Y", "A", "VDD", "VSS"}},
                                                {"sg13g2_buf_1", {"X", "A", "VDD", "VSS"}}});
    CHECK_THAT(text, ContainsSubstring("xx2 open_x2_y n1 vdd vss sg13g2_inv_1\n"));
}

TEST_CASE("a design without one clear path is refused", "[path]")
{
    require_refused("two_switching", "both switch");
    require_refused("blocking_tie", "has no arc A to Y with its tied inputs");
    require_refused("open_input", "input B is not connected");
    require_refused("two_drivers", "net out is driven by X1 and X2");
    require_refused("undriven", "net out on the path to out has no driver");
}

TEST_CASE("Verilog beyond a flat netlist of named pins is refused", "[path]")
{
    require_refused("positional", "connect pins by name");
    require_refused("bus", "unexpected character '['");
    require_refused("undeclared", "net n1 is not declared");
    require_refused("case_clash", "differ only in case");
    CHECK_THROWS_WITH(parse_design("module m (in, out);\n  input in;\n  output out;\n", "cut.v"),
                      ContainsSubstring("unexpected end of file"));
    CHECK_THROWS_WITH(parse_design("module m (in, out);\n  input in;\n  output out;\n  assign out = in;\nendmodule\n",
                                   "assign.v"),
                      ContainsSubstring("assign.v:4: unexpected character '='"));
    CHECK_THROWS_WITH(parse_design("module m (in, out);\n  input in;\n  output out;\n  reg r;\nendmodule\n", "reg.v"),
                      ContainsSubstring("reg.v:4: 'reg' is not supported"));
}

TEST_CASE("a cell that the library lacks is refused", "[path]")
{
    Design design = parse_design("module m (in, out);\n  input in;\n  output out;\n"
                                 "  sg13g2_inv_2 X1 (.A(in), .Y(out));\nendmodule\n",
                                 "other_cell.v");
    CHECK_THROWS_WITH(trace_path(design, kit_cells(), "in", "out"),
                      ContainsSubstring("cell sg13g2_inv_2 is not in the library"));
}
