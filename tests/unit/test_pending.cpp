// pending list rules
#include <catch2/catch_test_macros.hpp>

#include "report/pending.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using namespace rageta::report;

TEST_CASE("the project's pending list parses and holds no accuracy gate", "[pending]")
{
    std::string path = rageta::project_root() + "/signoff/pending";
    auto rows = parse_pending(rageta::read_text(path), path);
    REQUIRE(rows.size() > 10);
    REQUIRE_NOTHROW(require_no_accuracy_gate(rows, path));
}

TEST_CASE("accuracy gates are recognised by key", "[pending]")
{
    CHECK(is_accuracy_gate("rageta:reference:typ/plain"));
    CHECK(is_accuracy_gate("rageta:arcs:sg13g2_inv_1/typ/delay/A-Y/fall"));
    CHECK(is_accuracy_gate("rageta-base:arcs"));
    CHECK(is_accuracy_gate("gate:unseen_points"));
    CHECK(is_accuracy_gate("gate:timed_paths"));
    CHECK_FALSE(is_accuracy_gate("rageta:liberty:sg13g2_inv_1/typ/present"));
    CHECK_FALSE(is_accuracy_gate("rageta:faults"));
    CHECK_FALSE(is_accuracy_gate("part:proof:path_bench"));
    CHECK_FALSE(is_accuracy_gate("part:arcs:anything"));
    CHECK(is_accuracy_gate("rageta:arcs:sg13g2_nand2_1/typ/slew/A-Y/rise/between"));
    CHECK(is_accuracy_gate("rageta:arcs:*"));
    CHECK_FALSE(is_accuracy_gate("rageta:arcs:sg13g2_nand2_1/typ/capacitance/A"));
}

TEST_CASE("a list with a gate row fails and names its line", "[pending]")
{
    auto rows = parse_pending("# list\npart:cell:x  not built\nrageta:reference:typ/plain  median 30 %\n", "pending");
    REQUIRE(rows.size() == 2);
    try {
        require_no_accuracy_gate(rows, "pending");
        FAIL("a reference row was accepted");
    } catch (const rageta::Error& error) {
        CHECK(std::string(error.what()).find("pending:3: rageta:reference:typ/plain") != std::string::npos);
    }
}

TEST_CASE("a signoff table item stands only as a tool: row", "[pending]")
{
    const std::string item = "rageta:arcs:sg13g2_ebufn_2/typ/delay/A-Z/rise/between";
    CHECK(is_signoff_table_item(item));
    CHECK_FALSE(is_signoff_table_item("rageta:arcs:*"));
    CHECK_FALSE(is_signoff_table_item("rageta:arcs:sg13g2_ebufn_2/*/delay/A-Z/rise"));
    CHECK_FALSE(is_signoff_table_item("rageta:arcs:sg13g2_ebufn_2/typ/capacitance/A"));
    CHECK_FALSE(is_signoff_table_item("rageta:reference:typ/plain"));

    CHECK_NOTHROW(require_no_accuracy_gate(parse_pending(item + "  tool: signoff loads the pin twice\n", "p"), "p"));
    CHECK_THROWS_AS(require_no_accuracy_gate(parse_pending(item + "  the table is 12 % short\n", "p"), "p"),
                    rageta::Error);
    CHECK_THROWS_AS(require_no_accuracy_gate(parse_pending(item + "  see tool: below\n", "p"), "p"),
                    rageta::Error);
    CHECK_THROWS_AS(require_no_accuracy_gate(parse_pending("rageta:arcs:*  tool: signoff is wrong\n", "p"), "p"),
                    rageta::Error);
    CHECK_THROWS_AS(
        require_no_accuracy_gate(parse_pending("rageta:reference:typ/plain  tool: median 30 %\n", "p"), "p"),
        rageta::Error);
    CHECK_THROWS_AS(require_no_accuracy_gate(parse_pending("gate:timed_paths  tool: OpenSTA\n", "p"), "p"),
                    rageta::Error);
}

TEST_CASE("garbled pending rows fail", "[pending]")
{
    CHECK_THROWS_AS(parse_pending("part:cell:x\n", "pending"), rageta::Error);
    CHECK_THROWS_AS(parse_pending("nokey reason here\n", "pending"), rageta::Error);
    CHECK_THROWS_AS(parse_pending("part:a one\npart:a two\n", "pending"), rageta::Error);
    CHECK(parse_pending("\n# only comments\n   \n", "pending").empty());
}
