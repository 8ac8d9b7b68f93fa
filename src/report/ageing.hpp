// fresh against aged tables
#pragma once

#include "results/cell_result.hpp"

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace rageta::report {

struct EntryChange {
    std::string cell;
    std::string arc;
    std::string table;
    double slew = 0;
    double load = 0;
    double fresh = 0;
    double aged = 0;
};

std::vector<EntryChange> compare_entries(const results::CellResult& fresh, const results::CellResult& aged);
std::vector<EntryChange> rising_delay_violations(const std::vector<EntryChange>& changes);
std::vector<EntryChange> faster_entries(const std::vector<EntryChange>& changes);
std::string faster_summary(const std::vector<EntryChange>& changes, const std::string& corner);
std::string changes_csv(const std::vector<EntryChange>& changes);
bool single_stage(const nlohmann::json& ageing);

}
