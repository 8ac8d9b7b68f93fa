// fresh against aged tables
#include "report/ageing.hpp"

#include "util/error.hpp"

#include <algorithm>
#include <cstdio>
#include <map>

namespace rageta::report {

namespace {

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof(text), pattern, value);
    return text;
}

long position(const std::vector<double>& index, double value)
{
    auto found = std::find(index.begin(), index.end(), value);
    return found == index.end() ? -1 : found - index.begin();
}

}

// The aged corner starts from the fresh corner's final index, so every fresh
// entry has a simulated aged twin; points that the aged corner added on top
// have no fresh twin and are not compared.
std::vector<EntryChange> compare_entries(const results::CellResult& fresh, const results::CellResult& aged)
{
    if (fresh.cell != aged.cell)
        throw Error("compare: fresh " + fresh.cell + " against aged " + aged.cell);
    std::vector<EntryChange> changes;
    for (const results::ArcResult& fresh_arc : fresh.arcs) {
        const results::ArcResult* aged_arc = nullptr;
        for (const results::ArcResult& candidate : aged.arcs)
            if (candidate.plan.output == fresh_arc.plan.output && candidate.plan.timing_index == fresh_arc.plan.timing_index)
                aged_arc = &candidate;
        // Two groups can share their pins (three_state_enable and _disable)
        std::string arc = fresh_arc.plan.related + "->" + fresh_arc.plan.output;
        if (!fresh_arc.plan.timing_type.empty() && fresh_arc.plan.timing_type != "combinational")
            arc += " " + fresh_arc.plan.timing_type;
        if (!aged_arc)
            throw Error("compare: " + fresh.cell + " " + arc + " has no aged arc");
        for (const auto& [table, values] : fresh_arc.tables) {
            auto aged_table = aged_arc->tables.find(table);
            if (aged_table == aged_arc->tables.end())
                throw Error("compare: " + fresh.cell + " " + arc + " has no aged " + table);
            for (size_t i = 0; i < fresh_arc.index_1.size(); ++i) {
                long aged_i = position(aged_arc->index_1, fresh_arc.index_1[i]);
                for (size_t j = 0; j < fresh_arc.index_2.size(); ++j) {
                    long aged_j = position(aged_arc->index_2, fresh_arc.index_2[j]);
                    if (aged_i < 0 || aged_j < 0)
                        throw Error("compare: " + fresh.cell + " " + arc + " " + table + " point (" +
                                    format("%g", fresh_arc.index_1[i]) + ", " + format("%g", fresh_arc.index_2[j]) +
                                    ") is not on the aged grid");
                    changes.push_back({fresh.cell, arc, table, fresh_arc.index_1[i], fresh_arc.index_2[j],
                                       values.at(i).at(j), aged_table->second.at(aged_i).at(aged_j)});
                }
            }
        }
    }
    return changes;
}

// A rising output is pulled up through the aged PMOS, so its delay must not fall.
std::vector<EntryChange> rising_delay_violations(const std::vector<EntryChange>& changes)
{
    std::vector<EntryChange> violations;
    for (const EntryChange& change : changes)
        if (change.table == "cell_rise" && change.aged < change.fresh)
            violations.push_back(change);
    return violations;
}

std::vector<EntryChange> faster_entries(const std::vector<EntryChange>& changes)
{
    std::vector<EntryChange> faster;
    for (const EntryChange& change : changes)
        if (change.aged < change.fresh)
            faster.push_back(change);
    return faster;
}

std::string faster_summary(const std::vector<EntryChange>& changes, const std::string& corner)
{
    std::map<std::string, std::vector<EntryChange>> by_table;
    std::map<std::string, size_t> totals;
    for (const EntryChange& change : changes) {
        std::string key = change.cell + " " + change.arc + " " + change.table;
        ++totals[key];
        if (change.aged < change.fresh)
            by_table[key].push_back(change);
    }

    std::string text = "# Entries that get faster with age at " + corner + "\n\n";
    text += "A weaker PMOS lowers the switching point, so with a slow input ramp a falling output moves earlier. "
            "These entries follow ngspice and are not clamped. Every fresh grid point is compared with the same "
            "point of the aged corner.\n\n";
    text += "| cell | arc | table | faster entries | of | largest change (ps) | at slew (ns) | at load (pF) | fresh (ps) |\n";
    text += "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& [key, list] : by_table) {
        const EntryChange* largest = &list.front();
        for (const EntryChange& change : list)
            if (change.aged - change.fresh < largest->aged - largest->fresh)
                largest = &change;
        text += "| " + largest->cell + " | " + largest->arc + " | " + largest->table + " | " +
                std::to_string(list.size()) + " | " + std::to_string(totals[key]) + " | " +
                format("%.3f", (largest->aged - largest->fresh) * 1000) + " | " + format("%g", largest->slew) +
                " | " + format("%g", largest->load) + " | " + format("%.3f", largest->fresh * 1000) + " |\n";
    }
    if (by_table.empty())
        text += "| none | | | 0 | | | | | |\n";
    return text;
}

std::string changes_csv(const std::vector<EntryChange>& changes)
{
    std::string text = "cell,arc,table,slew_ns,load_pf,fresh_ns,aged_ns,change_ps\n";
    for (const EntryChange& c : changes)
        text += c.cell + "," + c.arc + "," + c.table + "," + format("%g", c.slew) + "," + format("%g", c.load) + "," +
                format("%.9g", c.fresh) + "," + format("%.9g", c.aged) + "," + format("%.4f", (c.aged - c.fresh) * 1000) +
                "\n";
    return text;
}

}

namespace rageta::report {

// Only in a single-stage cell does every aged PMOS sit in the output's
// pull-up. In a buffer the first stage falls earlier with age at slow slews,
// so its rising output can get faster too.
bool single_stage(const nlohmann::json& ageing)
{
    try {
        const nlohmann::json& inputs = ageing.at("stress_map").at("inputs");
        const nlohmann::json& devices = ageing.at("devices");
        if (devices.empty())
            throw Error("ageing record lists no PMOS device");
        for (const auto& device : devices)
            if (std::find(inputs.begin(), inputs.end(), device.at("gate")) == inputs.end())
                return false;
        return true;
    } catch (const nlohmann::json::exception& failure) {
        throw Error("ageing record: " + std::string(failure.what()));
    }
}

}
