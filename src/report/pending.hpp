// pending list
#pragma once

#include <string>
#include <vector>

namespace rageta::report {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);
bool is_accuracy_gate(const std::string& key);

// A delay or slew item of signoff's arcs check, named in full
bool is_signoff_table_item(const std::string& key);
void require_no_accuracy_gate(const std::vector<PendingRow>& rows, const std::string& source);

}
