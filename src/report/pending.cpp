// pending list
#include "report/pending.hpp"

#include "util/error.hpp"

#include <set>
#include <sstream>

namespace rageta::report {

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source)
{
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        size_t start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#')
            continue;
        std::istringstream fields(line.substr(start));
        PendingRow row;
        row.line = number;
        fields >> row.key;
        std::getline(fields, row.reason);
        size_t reason_start = row.reason.find_first_not_of(" \t");
        row.reason = reason_start == std::string::npos ? "" : row.reason.substr(reason_start);
        std::string where = source + ":" + std::to_string(number) + ": ";
        if (row.key.find(':') == std::string::npos)
            throw Error(where + "key '" + row.key + "' has no NAME:CHECK form");
        if (row.reason.empty())
            throw Error(where + "row " + row.key + " has no reason");
        if (!keys.insert(row.key).second)
            throw Error(where + "row " + row.key + " is listed twice");
        rows.push_back(row);
    }
    return rows;
}

// Accuracy gates: signoff's kit median (reference) and arcs, and the
// project's own gates on unseen fit points and timed paths (gate:...).
bool is_accuracy_gate(const std::string& key)
{
    size_t first = key.find(':');
    std::string name = key.substr(0, first);
    std::string rest = key.substr(first + 1);
    std::string check = rest.substr(0, rest.find(':'));
    if (name == "gate")
        return true;
    if (name == "part")
        return false;
    if (check == "reference")
        return true;
    if (check != "arcs")
        return false;

    // Delay and slew items of arcs are gates; capacitance, energy, leakage and
    // constraints are compared only roughly by signoff.
    size_t item_start = rest.find(':');
    if (item_start == std::string::npos)
        return true;
    std::string item = rest.substr(item_start + 1);
    return item.find("/delay/") != std::string::npos || item.find("/slew/") != std::string::npos ||
           item.find('*') != std::string::npos;
}

bool is_signoff_table_item(const std::string& key)
{
    size_t first = key.find(':');
    std::string name = key.substr(0, first);
    std::string rest = key.substr(first + 1);
    if (name == "gate" || name == "part" || rest.rfind("arcs:", 0) != 0)
        return false;
    std::string item = rest.substr(5);
    return item.find('*') == std::string::npos &&
           (item.find("/delay/") != std::string::npos || item.find("/slew/") != std::string::npos);
}

// A table item that signoff itself measures wrongly may stand as a tool: row,
// because the project's own check of that table gates CI in its place. The
// kit median, the project's gates and wildcards never stand.
void require_no_accuracy_gate(const std::vector<PendingRow>& rows, const std::string& source)
{
    std::string found;
    for (const PendingRow& row : rows) {
        if (!is_accuracy_gate(row.key))
            continue;
        if (is_signoff_table_item(row.key) && row.reason.rfind("tool:", 0) == 0)
            continue;
        found += "\n  " + source + ":" + std::to_string(row.line) + ": " + row.key;
    }
    if (!found.empty())
        throw Error("accuracy gates may not stand on the pending list:" + found);
}

}
