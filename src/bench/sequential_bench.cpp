// flip-flop bench jobs
#include "bench/sequential_bench.hpp"

#include "util/error.hpp"
#include "util/template.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <sstream>

namespace rageta::bench {

namespace {

std::string node(const std::string& pin)
{
    return "p_" + lower_case(pin);
}

std::string source(const std::string& pin)
{
    return "v_" + lower_case(pin);
}

// One edge of a PWL: the variables that hold its start and its time unit
struct EdgeUse {
    std::string prefix;
    std::string start;
    std::string unit;
    bool rising = false;
    bool straight = false;
};

// One let line a shape point, placing the edge at its start
std::string edge_lets(const EdgeUse& edge, const DriverEdges& edges, const std::string& indent)
{
    std::string text;
    if (edge.straight)
        return indent + "let " + edge.prefix + "_0 = " + edge.start + "\n" + indent + "let " + edge.prefix + "_1 = " +
               edge.start + " + " + edge.unit + "\n";
    std::vector<double> offsets = edges.edge(edge.rising).offsets();
    for (size_t k = 0; k < offsets.size(); ++k)
        text += indent + "let " + edge.prefix + "_" + std::to_string(k) + " = " + edge.start + " + " +
                spice_number(offsets[k]) + " * " + edge.unit + "\n";
    return text;
}

// PWL of one source from its level at the operating point through its edges
std::string pwl_alter(const std::string& name, bool start_level, const std::vector<EdgeUse>& uses,
                      const DriverEdges& edges, double vdd, const std::string& indent)
{
    std::string text = indent + "alter @" + name + "[pwl] = [ 0 " + spice_number(start_level ? vdd : 0);
    bool level = start_level;
    for (const EdgeUse& use : uses) {
        if (use.rising == level)
            throw Error(name + ": edge " + use.prefix + " does not change the level");
        if (use.straight) {
            text += " $&" + use.prefix + "_0 " + spice_number(use.rising ? 0 : vdd) + " $&" + use.prefix + "_1 " +
                    spice_number(use.rising ? vdd : 0);
            level = use.rising;
            continue;
        }
        const EdgeShape& shape = edges.edge(use.rising);
        for (size_t k = 0; k < shape.points.size(); ++k) {
            double share = shape.points[k].second;
            text += " $&" + use.prefix + "_" + std::to_string(k) + " " +
                    spice_number((use.rising ? share : 1 - share) * vdd);
        }
        level = use.rising;
    }
    text += " 1 " + spice_number(level ? vdd : 0) + " ]\n";
    return text;
}

std::string ports_text(const CellInput& cell)
{
    std::string ports;
    for (const std::string& port : cell.ports) {
        std::string lowered = lower_case(port);
        ports += (ports.empty() ? "" : " ") + (lowered == "vdd" || lowered == "vss" ? lowered : node(port));
    }
    return ports;
}

std::vector<std::string> input_pins(const CellInput& cell)
{
    std::vector<std::string> inputs;
    for (const liberty::Group* pin : cell.kit_cell->groups("pin"))
        if (pin->value("direction") == "input")
            inputs.push_back(pin->name());
    return inputs;
}

std::map<std::string, std::string> common_fields(const CellInput& cell, const BenchSetup& setup)
{
    const Header& h = setup.header;
    return {
        {"cell", cell.cell},
        {"models", setup.model_section},
        {"temperature", spice_number(h.temperature)},
        {"itl1", std::to_string(setup.sweeps.itl1)},
        {"itl4", std::to_string(setup.sweeps.itl4)},
        {"vdd", spice_number(h.vdd)},
        {"ports", ports_text(cell)},
        {"settle", spice_number(setup.sweeps.settle_ns * 1e-9)},
        {"settle_ohms", spice_number(setup.sweeps.settle_ohms)},
        {"start", spice_number(setup.sweeps.start_ns * 1e-9)},
        {"tstep", spice_number(setup.sweeps.tstep_ps * 1e-12)},
        {"tstep_per_ramp", spice_number(setup.sweeps.tstep_per_ramp)},
        {"derate", spice_number(h.derate)},
        {"extent", spice_number(setup.edges.extent())},
        {"chgtol", spice_number(setup.sweeps.chgtol)},
        {"trtol", spice_number(setup.sweeps.trtol)},
        {"sequence_tmax", spice_number(setup.sweeps.sequence_tmax_ps * 1e-12)},
        {"sequence_tmax_per_window", spice_number(setup.sweeps.sequence_tmax_per_window)},
    };
}

std::string state_text(const State& state)
{
    std::string text;
    for (const auto& [pin, level] : state)
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "none" : text;
}

std::string events_text(const std::vector<Event>& events)
{
    std::string text;
    for (const Event& event : events)
        text += (text.empty() ? "" : ", ") + event.pin + (event.level ? " rises" : " falls");
    return text.empty() ? "none" : text;
}

double threshold(const Header& h, bool rising, bool input)
{
    if (input)
        return (rising ? h.input_rise : h.input_fall) * h.vdd;
    return (rising ? h.output_rise : h.output_fall) * h.vdd;
}

// Let lines of the events before the pair: a slot each, the long one after
// an event that moves the stored state, and `end` for the time after the last
std::map<std::string, std::vector<EdgeUse>> slot_events(const std::vector<Event>& before, const std::string& label,
                                                       const DriverEdges& edges, std::string& lets,
                                                       const std::string& indent, const std::string& end)
{
    std::map<std::string, std::vector<EdgeUse>> uses;
    std::string previous = "{{start}}";
    for (size_t k = 0; k < before.size(); ++k) {
        std::string start = label + "s" + std::to_string(k);
        lets += indent + "let " + start + " = " + previous + "\n";
        EdgeUse use{label + "e" + std::to_string(k), start, "fast", before[k].level};
        lets += edge_lets(use, edges, indent);
        uses[before[k].pin].push_back(use);
        previous = start + " + " + (before[k].moves_state ? "slot" : "quick");
    }
    lets += indent + "let " + end + " = " + previous + "\n";
    return uses;
}

}

Job sequence_job(const CellInput& cell, const ArcPlan& plan, const State& side, const std::vector<Sequence>& sequences,
                 const std::vector<std::pair<double, double>>& points, const BenchSetup& setup,
                 const std::string& deck_template, const std::string& control_template)
{
    const Header& h = setup.header;
    std::vector<std::string> inputs = input_pins(cell);
    std::map<std::string, std::string> fields = common_fields(cell, setup);
    std::string arc_name = plan.related + "->" + plan.output + " " + plan.timing_type + " [" + state_text(side) + "]";
    fields["arc"] = arc_name;
    fields["output_node"] = node(plan.output);
    std::string sources;
    for (const std::string& pin : inputs)
        sources += source(pin) + " " + node(pin) + " 0 pwl(0 0 1 0)\n";
    fields["input_sources"] = sources;
    fields["fast_slew"] = spice_number(plan.index_1.at(0) * 1e-9);

    std::string runs, echoed;
    for (size_t k = 0; k < sequences.size(); ++k) {
        const Sequence& sequence = sequences[k];
        if (sequence.output != plan.output)
            throw Error(cell.cell + " " + arc_name + ": a sequence measures " + sequence.output);
        std::string tag = std::to_string(k + 1);
        std::string lets;
        lets += "  * output " + sequence.output + (sequence.output_rises ? " rises" : " falls") + " on " +
                sequence.measured.pin + (sequence.measured.level ? " rising" : " falling") + ", after: " +
                events_text(sequence.before) + "\n";
        std::map<std::string, std::vector<EdgeUse>> uses =
            slot_events(sequence.before, "r" + tag, setup.edges, lets, "  ", "edge");
        lets += "  let tstop = edge + ramp + settle\n";
        lets += "  let before = edge - {{start}} / 2\n";
        lets += "  let last = tstop - tmax\n";
        EdgeUse measured{"r" + tag + "m", "edge", "unit", sequence.measured.level};
        lets += edge_lets(measured, setup.edges, "  ");
        uses[sequence.measured.pin].push_back(measured);
        for (const std::string& pin : inputs) {
            if (!sequence.start.count(pin))
                throw Error(cell.cell + " " + arc_name + ": the sequence gives " + pin + " no starting level");
            lets += pwl_alter(source(pin), sequence.start.at(pin), uses[pin], setup.edges, h.vdd, "  ");
        }
        lets += "  tran $&tstep $&tstop 0 $&tmax\n";

        std::string in = "v(" + node(sequence.measured.pin) + ")";
        std::string out = "v(" + node(sequence.output) + ")";
        std::string in_edge = sequence.measured.level ? "rise" : "fall";
        std::string out_edge = sequence.output_rises ? "rise" : "fall";
        double from = (sequence.output_rises ? h.slew_lower : h.slew_upper) * h.vdd;
        double to = (sequence.output_rises ? h.slew_upper : h.slew_lower) * h.vdd;
        lets += "  meas tran start_" + tag + " find " + out + " at=$&before\n";
        lets += "  meas tran level_" + tag + " find " + out + " at=$&last\n";

        // An output that starts or ends on the wrong side of its slew
        // thresholds has no edge to measure, and a failed meas would void the
        // job. It echoes zero delay and slew instead, so that
        // sequence_quantities names the level that is wrong.
        std::string starts = "start_" + tag + (sequence.output_rises ? " lt " : " gt ") + spice_number(from);
        std::string ends = "level_" + tag + (sequence.output_rises ? " gt " : " lt ") + spice_number(to);
        lets += "  if (" + starts + ") and (" + ends + ")\n";
        lets += "    meas tran delay_" + tag + " trig " + in + " val=" +
                spice_number(threshold(h, sequence.measured.level, true)) + " " + in_edge + "=1 td=$&edge targ " +
                out + " val=" + spice_number(threshold(h, sequence.output_rises, false)) + " " + out_edge +
                "=1 td=$&edge\n";
        lets += "    meas tran slew_" + tag + " trig " + out + " val=" + spice_number(from) + " " + out_edge +
                "=1 td=$&edge targ " + out + " val=" + spice_number(to) + " " + out_edge + "=1 td=$&edge\n";
        lets += "    set run_" + tag + " = \"$&delay_" + tag + " $&slew_" + tag + " $&start_" + tag + " $&level_" +
                tag + "\"\n";
        lets += "  else\n";
        lets += "    set run_" + tag + " = \"0 0 $&start_" + tag + " $&level_" + tag + "\"\n";
        lets += "  end\n";
        lets += "  destroy all\n";
        runs += lets;
        echoed += " $run_" + tag;
    }
    fields["runs"] = render_template("sequence runs", runs, fields);
    fields["echoed"] = echoed;

    std::string slews, loads;
    for (const auto& point : points) {
        slews += " " + spice_number(point.first * 1e-9);
        loads += " " + spice_number(point.second * 1e-12);
    }
    fields["slews"] = slews.substr(1);
    fields["loads"] = loads.substr(1);

    Job job;
    job.name = cell.cell + " " + arc_name + " (" + setup.corner + ")";
    job.deck = render_template("sequence_deck.sp", deck_template, fields);
    job.control = render_template("sequence_control.sp", control_template, fields);
    job.netlist = cell.netlist;
    job.points = static_cast<int>(points.size());
    job.values = 4 * static_cast<int>(sequences.size());
    return job;
}

Quantities sequence_quantities(const std::vector<double>& values, const ArcPlan& plan,
                               const std::vector<Sequence>& sequences, const Header& h, double settled_fraction,
                               const std::string& where)
{
    if (values.size() != 4 * sequences.size())
        throw Error(where + ": expected " + std::to_string(4 * sequences.size()) + " values, found " +
                    std::to_string(values.size()));
    Quantities q;
    bool rise_seen = false, fall_seen = false;
    for (size_t k = 0; k < sequences.size(); ++k) {
        const Sequence& sequence = sequences[k];
        double delay = values[4 * k] * 1e9;
        double transition = values[4 * k + 1] * 1e9 / h.derate;
        double start = values[4 * k + 2];
        double level = values[4 * k + 3];
        double tolerance = settled_fraction * h.vdd;
        double start_rail = sequence.output_rises ? 0 : h.vdd;
        double end_rail = sequence.output_rises ? h.vdd : 0;
        std::string edge = sequence.output + (sequence.output_rises ? " rising" : " falling");
        if (std::fabs(start - start_rail) > tolerance)
            throw Error(where + ": " + edge + ": output is " + spice_number(start) + " V before the measured edge, not within " +
                        spice_number(settled_fraction * 100) + " % of " + spice_number(start_rail) +
                        " V, so the stored state was not reached");
        if (std::fabs(level - end_rail) > tolerance)
            throw Error(where + ": " + edge + ": output ends at " + spice_number(level) + " V, not within " +
                        spice_number(settled_fraction * 100) + " % of " + spice_number(end_rail) + " V");
        if (!(delay > 0) || !(transition > 0))
            throw Error(where + ": " + edge + ": non-positive delay or transition");
        if (sequence.output_rises) {
            q.cell_rise = delay;
            q.rise_transition = transition;
            rise_seen = true;
        } else {
            q.cell_fall = delay;
            q.fall_transition = transition;
            fall_seen = true;
        }
    }
    std::vector<std::string> tables = results::arc_tables(plan.timing_type);
    bool needs_rise = std::find(tables.begin(), tables.end(), "cell_rise") != tables.end();
    bool needs_fall = std::find(tables.begin(), tables.end(), "cell_fall") != tables.end();
    if (needs_rise != rise_seen || needs_fall != fall_seen)
        throw Error(where + ": the sequences do not measure the edges of a " + plan.timing_type + " arc");
    return q;
}

namespace {

// A 2-D table whose output answers the constrained edge keys its references
// by constrained slew (row), every other one by its last index (column).
bool by_constrained_slew(const ConstraintPlan& plan)
{
    return plan.trigger_second && !plan.index_2.empty();
}

size_t reference_key(const ConstraintPlan& plan, const std::pair<size_t, size_t>& entry)
{
    return by_constrained_slew(plan) ? entry.first : entry.second;
}

std::vector<size_t> reference_keys(const ConstraintPlan& plan, const std::vector<std::pair<size_t, size_t>>& order)
{
    std::vector<size_t> keys;
    for (const auto& entry : order)
        if (std::find(keys.begin(), keys.end(), reference_key(plan, entry)) == keys.end())
            keys.push_back(reference_key(plan, entry));
    return keys;
}

}

std::vector<std::vector<std::pair<size_t, size_t>>> constraint_parts(const ConstraintPlan& plan)
{
    std::vector<std::vector<std::pair<size_t, size_t>>> parts;
    if (plan.index_2.empty()) {
        parts.push_back(search_order(1, plan.index_1.size()));
        return parts;
    }
    for (size_t column = 0; column < plan.index_2.size(); ++column) {
        std::vector<std::pair<size_t, size_t>> part;
        for (size_t row = 0; row < plan.index_1.size(); ++row)
            part.push_back({row, column});
        parts.push_back(part);
    }
    return parts;
}

Job constraint_job(const CellInput& cell, const ConstraintPlan& plan, const BenchSetup& setup,
                   const std::string& deck_template, const std::string& control_template, int part)
{
    const Header& h = setup.header;
    const Sweeps& sweeps = setup.sweeps;
    std::vector<std::string> inputs = input_pins(cell);
    std::map<std::string, std::string> fields = common_fields(cell, setup);
    std::string name = plan.pin + " " + plan.timing_type + " " + plan.table;
    if (!plan.variant.empty())
        name += " at " + plan.variant;
    fields["arc"] = name;
    fields["constraint"] = name + ", output " + plan.output;
    fields["output_node"] = node(plan.output);

    // A pulse drives its pin through the smaller (high pulse) or larger (low
    // pulse) of two sources, so that edges closer than their extent overlap
    // as one driver would give them.
    std::string sources;
    for (const std::string& pin : inputs) {
        if (plan.pulse && pin == plan.pin) {
            std::string a = node(pin) + "_a", b = node(pin) + "_b";
            sources += source(pin) + " " + a + " 0 pwl(0 0 1 0)\n";
            sources += source(pin) + "_b " + b + " 0 pwl(0 0 1 0)\n";
            sources += "b_" + lower_case(pin) + " " + node(pin) + " 0 v = " +
                       (plan.related_edge.level ? "min" : "max") + "(v(" + a + "), v(" + b + "))\n";
        } else {
            sources += source(pin) + " " + node(pin) + " 0 pwl(0 0 1 0)\n";
        }
    }
    std::vector<ArcPlan> arcs = plan_flip_flop_arcs(*cell.kit_cell);
    std::vector<double> loads;
    for (const ArcPlan& arc : arcs)
        if (arc.output == plan.output) {
            loads = arc.index_2;
            break;
        }
    if (sweeps.constraint_load_index >= static_cast<int>(loads.size()))
        throw Error(cell.cell + " " + name + ": constraint load_index lies outside the delay template");
    double load = loads[sweeps.constraint_load_index] * 1e-12;
    fields["load"] = spice_number(load);

    // The other outputs carry the same load as the checked one
    if (!plan.watched.empty())
        sources += "\n* load on the other outputs\n";
    for (const auto& watched : plan.watched)
        sources += "cload_" + lower_case(watched.first) + " " + node(watched.first) + " 0 " + spice_number(load) + "\n";
    fields["input_sources"] = sources;
    fields["fast_slew"] = spice_number(arcs.at(0).index_1.at(0) * 1e-9);
    double half = sweeps.constraint_half_ps * 1e-12;
    double reach_extra = half * std::pow(2.0, sweeps.constraint_doublings);
    fields["half"] = spice_number(half);
    fields["doublings"] = std::to_string(sweeps.constraint_doublings);
    fields["bisections"] = std::to_string(sweeps.constraint_bisections);

    std::vector<std::pair<size_t, size_t>> order =
        part < 0 ? search_order(plan.index_2.empty() ? 1 : plan.index_1.size(),
                                plan.index_2.empty() ? plan.index_1.size() : plan.index_2.size())
                 : constraint_parts(plan).at(static_cast<size_t>(part));
    if (part >= 0) {
        name += " part " + std::to_string(part);
        fields["arc"] = name;
        fields["constraint"] = name + ", output " + plan.output;
    }
    auto kit_value = [&](std::pair<size_t, size_t> entry) { return plan.kit_values.at(entry.first).at(entry.second); };
    fields["first_centre"] = spice_number(kit_value(order.front()) * 1e-9);

    bool related_rises = plan.related_edge.level;
    bool constrained_rises = plan.constrained_edge.level;
    double o50_related = crossing_offset(setup.edges.edge(related_rises), related_rises ? h.input_rise : 1 - h.input_fall);
    double o50_constrained =
        crossing_offset(setup.edges.edge(constrained_rises), constrained_rises ? h.input_rise : 1 - h.input_fall);
    bool toggles = plan.expect == Expect::rise || plan.expect == Expect::fall;
    bool rises = plan.expect == Expect::rise || plan.expect == Expect::stay_high;
    std::string out = "v(" + node(plan.output) + ")";
    double out_threshold = threshold(h, rises, false);
    double low_rail = sweeps.constraint_rail_fraction * h.vdd;
    double high_rail = (1 - sweeps.constraint_rail_fraction) * h.vdd;

    // One run at `value`: sets every source, simulates and echoes the verdict
    auto run_block = [&](bool reference, const std::string& indent) {
        std::string text;
        text += indent + "let tc50 = tr50 + " + std::to_string(plan.sign) + " * value\n";
        text += indent + "let cstart = tc50 - " + spice_number(o50_constrained) + " * cunit\n";
        text += indent + "let rstart = tr50 - " + spice_number(o50_related) + " * runit\n";
        text += indent + "let ttrig = " + (plan.trigger_second ? "tc50" : "tr50") + "\n";
        text += indent + "let tcheck = ttrig + " + spice_number(1 + sweeps.constraint_pushout) + " * refd\n";
        std::map<std::string, std::vector<EdgeUse>> uses;
        std::string lets;
        uses = slot_events(plan.before, "", setup.edges, lets, indent, "base");
        text += lets;
        EdgeUse related{"rel", "rstart", "runit", related_rises};
        EdgeUse constrained{"con", "cstart", "cunit", constrained_rises};
        text += edge_lets(related, setup.edges, indent);
        text += edge_lets(constrained, setup.edges, indent);
        for (const std::string& pin : inputs) {
            if (!plan.start.count(pin))
                throw Error(cell.cell + " " + name + ": no starting level for " + pin);
            std::vector<EdgeUse> pin_uses = uses[pin];
            if (plan.pulse && pin == plan.pin) {
                // First edge and everything before it on one source, the second edge on the other
                pin_uses.push_back(related);
                text += pwl_alter(source(pin), plan.start.at(pin), pin_uses, setup.edges, h.vdd, indent);
                text += pwl_alter(source(pin) + "_b", related_rises, {constrained}, setup.edges, h.vdd, indent);
                continue;
            }
            if (pin == plan.related_edge.pin)
                pin_uses.push_back(related);
            if (pin == plan.constrained_edge.pin)
                pin_uses.push_back(constrained);
            text += pwl_alter(source(pin), plan.start.at(pin), pin_uses, setup.edges, h.vdd, indent);
        }
        text += indent + "tran $&tstep $&tstop 0 $&tmax\n";
        if (toggles) {
            std::string edge = rises ? "rise" : "fall";
            text += indent + "meas tran fin find " + out + " at=$&last\n";
            if (reference)
                text += indent + "meas tran refd trig at=$&ttrig targ " + out + " val=" + spice_number(out_threshold) +
                        " " + edge + "=1 td=$&ttrig\n" + indent + "let ok = " +
                        (rises ? "fin gt " + spice_number(high_rail) : "fin lt " + spice_number(low_rail)) + "\n" +
                        indent + "set refd_text = \"$&refd\"\n";
            else
                text += indent + "meas tran lvl find " + out + " at=$&tcheck\n" + indent + "let ok = (lvl " +
                        (rises ? "gt " : "lt ") + spice_number(out_threshold) + ") and (fin " +
                        (rises ? "gt " + spice_number(high_rail) : "lt " + spice_number(low_rail)) + ")\n";
        } else {
            text += indent + "meas tran peak " + (rises ? "min " : "max ") + out + " from=$&ttrig to=$&last\n";
            text += indent + "let ok = peak " + (rises ? "gt " + spice_number(high_rail) : "lt " + spice_number(low_rail)) +
                    "\n";
            if (reference)
                text += indent + "set refd_text = \"0\"\n";
        }
        // Every other output must end at, or keep to, its own rail
        for (size_t k = 0; k < plan.watched.size(); ++k) {
            const auto& [pin, expect] = plan.watched[k];
            std::string other = "v(" + node(pin) + ")";
            std::string name = "other" + std::to_string(k);
            bool other_rises = expect == Expect::rise || expect == Expect::stay_high;
            std::string rail = other_rises ? "gt " + spice_number(high_rail) : "lt " + spice_number(low_rail);
            if (expect == Expect::rise || expect == Expect::fall)
                text += indent + "meas tran " + name + " find " + other + " at=$&last\n";
            else
                text += indent + "meas tran " + name + " " + (other_rises ? "min " : "max ") + other +
                        " from=$&ttrig to=$&last\n";
            text += indent + "let ok = ok and (" + name + " " + rail + ")\n";
        }
        text += indent + "set ok_text = \"$&ok\"\n";
        text += indent + "destroy all\n";
        text += indent + "let ok = $ok_text\n";
        if (reference)
            text += indent + "let refd = $refd_text\n" + indent + "let reference_ok = ok\n";
        else
            text += indent + "echo \"rageta_step $&point $&value $&ok\"\n";
        return text;
    };

    // Window of one entry, sized for the largest bracket around the centre
    auto entry_window = [&](double constrained_slew, double related_slew) {
        std::string text;
        text += "let cunit = " + spice_number(constrained_slew * 1e-9) + " * {{derate}}\n";
        text += "let runit = " + spice_number(related_slew * 1e-9) + " * {{derate}}\n";
        text += "let reach = abs(centre) + " + spice_number(reach_extra) + "\n";
        text += "let base = {{start}}\n";
        for (const Event& event : plan.before)
            text += "let base = base + " + std::string(event.moves_state ? "slot" : "quick") + "\n";
        text += "let edges = {{extent}} * (cunit + runit)\n";
        text += "let tr50 = base + reach + edges\n";
        text += "let tstop = tr50 + reach + edges + {{settle}} + {{load}} * {{settle_ohms}}\n";
        text += "let tmax = {{sequence_tmax}} + (edges + {{load}} * {{settle_ohms}}) * {{sequence_tmax_per_window}}\n";
        text += "let last = tstop - tmax\n";
        return text;
    };

    // References: one a related slew, because the constrained edge is then
    // far away; a pulse width has one a slew, and a table whose output answers
    // the constrained edge one a constrained slew.
    std::string points;
    std::vector<size_t> reference_columns = reference_keys(plan, order);
    for (size_t column : reference_columns) {
        auto first = *std::find_if(order.begin(), order.end(), [&](const std::pair<size_t, size_t>& entry) {
            return reference_key(plan, entry) == column;
        });
        double related_slew = plan.index_2.empty() ? plan.index_1[column] : plan.index_2[first.second];
        double constrained_slew =
            plan.index_2.empty() ? related_slew : plan.index_1[by_constrained_slew(plan) ? first.first : 0];
        points += "\n* reference " + std::to_string(column) + ": " + plan.related + " slew " +
                  spice_number(related_slew) + " ns, constrained edge far away\n";
        points += entry_window(constrained_slew, related_slew);
        points += "let refd = 0\n";
        points += "let value = reach\n";
        points += run_block(true, "");
        points += "let reference_" + std::to_string(column) + " = refd\n";
        points += "let reference_ok_" + std::to_string(column) + " = reference_ok\n";
        points += "echo \"rageta_reference " + std::to_string(column) + " $&refd $&reference_ok\"\n";
    }

    for (size_t k = 0; k < order.size(); ++k) {
        auto [row, column] = order[k];
        double constrained_slew = plan.index_1.at(plan.index_2.empty() ? column : row);
        double related_slew = plan.index_2.empty() ? constrained_slew : plan.index_2.at(column);
        std::string text;
        text += "\n* entry " + std::to_string(k) + ": " + plan.pin + " slew " + spice_number(constrained_slew) + " ns";
        if (!plan.index_2.empty())
            text += ", " + plan.related + " slew " + spice_number(related_slew) + " ns";
        text += "\n";
        text += "let point = " + std::to_string(k) + "\n";
        text += entry_window(constrained_slew, related_slew);
        text += "let refd = reference_" + std::to_string(reference_key(plan, order[k])) + "\n";
        text += "let reference_ok = reference_ok_" + std::to_string(reference_key(plan, order[k])) + "\n";
        text += "let half = {{half}}\n";
        text += "let tries = 0\n";
        text += "let split = 0\n";
        text += "while (tries lt {{doublings}} + 1) and (split eq 0)\n";
        text += "  let value = centre - half\n";
        text += run_block(false, "  ");
        text += "  let low_ok = ok\n";
        text += "  let value = centre + half\n";
        text += run_block(false, "  ");
        text += "  let high_ok = ok\n";
        text += "  let tries = tries + 1\n";
        text += "  if low_ok eq high_ok\n";
        text += "    let half = half * 2\n";
        text += "  else\n";
        text += "    let split = 1\n";
        text += "  end\n";
        text += "end\n";
        text += "let good = centre\n";
        text += "let bad = centre\n";
        text += "if split\n";
        text += "  if low_ok\n";
        text += "    let good = centre - half\n";
        text += "    let bad = centre + half\n";
        text += "  else\n";
        text += "    let good = centre + half\n";
        text += "    let bad = centre - half\n";
        text += "  end\n";
        text += "  let step = 0\n";
        text += "  while step lt {{bisections}}\n";
        text += "    let value = (good + bad) / 2\n";
        text += run_block(false, "    ");
        text += "    if ok\n";
        text += "      let good = value\n";
        text += "    else\n";
        text += "      let bad = value\n";
        text += "    end\n";
        text += "    let step = step + 1\n";
        text += "  end\n";
        text += "  let centre = good\n";
        text += "end\n";
        text += "echo \"rageta_point $&point $&good $&bad $&refd $&reference_ok $&tries $&split\"\n";
        points += text;
    }
    fields["points"] = render_template("constraint points", points, fields);

    Job job;
    job.name = cell.cell + " " + name + " (" + setup.corner + ")";
    job.deck = render_template("sequence_deck.sp", deck_template, fields);
    job.control = render_template("constraint_control.sp", control_template, fields);
    job.netlist = cell.netlist;
    job.points = static_cast<int>(order.size());
    job.values = 6;
    return job;
}

Job sequence_charge_job(const CellInput& cell, const FlipFlop& flop, const std::string& pin, const State& side,
                        bool stored, double slew, double load, double fast_slew, const BenchSetup& setup,
                        const std::string& deck_template, const std::string& control_template)
{
    const Header& h = setup.header;
    std::vector<std::string> inputs = input_pins(cell);
    std::map<std::string, std::string> fields = common_fields(cell, setup);
    std::string name = pin + " capacitance [" + state_text(side) + " " + flop.q_pin + "=" + (stored ? "1" : "0") + "]";
    fields["arc"] = name;
    fields["output_node"] = node(flop.q_pin);
    std::string sources;
    for (const std::string& input : inputs)
        sources += source(input) + " " + node(input) + " 0 pwl(0 0 1 0)\n";
    fields["input_sources"] = sources;
    fields["fast_slew"] = spice_number(fast_slew * 1e-9);
    fields["slew"] = spice_number(slew * 1e-9);
    fields["slew_lower"] = spice_number(h.slew_lower * 100);
    fields["slew_upper"] = spice_number(h.slew_upper * 100);
    fields["ramp"] = spice_number(slew * 1e-9 * h.derate / (h.slew_upper - h.slew_lower));
    fields["load"] = spice_number(load * 1e-12);

    std::string runs, echoed;
    std::array<bool, 2> states = charge_stored_states(flop, pin, side, stored);
    for (bool rising : {true, false}) {
        State target = side;
        target[pin] = !rising;
        Sequence sequence = reach_state(flop, states[rising ? 0 : 1], target, cell.cell + " " + name);
        std::string tag = rising ? "1" : "2";
        std::string lets = std::string("* ") + (rising ? "rising" : "falling") + " ramp of " + pin + ", after: " +
                           events_text(sequence.before) + "\n";
        std::map<std::string, std::vector<EdgeUse>> uses =
            slot_events(sequence.before, "r" + tag, setup.edges, lets, "", "edge");
        lets += "let tstop = edge + ramp + settle\n";
        lets += "let before = edge - {{start}} / 2\n";
        EdgeUse ramp{"r" + tag + "m", "edge", "ramp", rising, true};
        lets += edge_lets(ramp, setup.edges, "");
        uses[pin].push_back(ramp);
        for (const std::string& input : inputs)
            lets += pwl_alter(source(input), sequence.start.at(input), uses[input], setup.edges, h.vdd, "");
        lets += "let threshold = edge + ramp * " + spice_number(threshold_share(h, rising)) + "\n";
        lets += "tran $&tstep $&tstop 0 $&tmax\n";
        lets += "meas tran charge_" + tag + " integ i(" + source(pin) + ") from=$&edge to=$&threshold\n";
        lets += "meas tran stored_" + tag + " find v(" + node(flop.q_pin) + ") at=$&before\n";
        lets += "set run_" + tag + " = \"$&charge_" + tag + " $&stored_" + tag + "\"\n";
        lets += "destroy all\n";
        runs += lets;
        echoed += " $run_" + tag;
    }
    fields["runs"] = render_template("charge runs", runs, fields);
    fields["echoed"] = echoed;

    Job job;
    job.name = cell.cell + " " + name + " (" + setup.corner + ")";
    job.deck = render_template("sequence_deck.sp", deck_template, fields);
    job.control = render_template("sequence_charge_control.sp", control_template, fields);
    job.netlist = cell.netlist;
    job.points = 1;
    job.values = 4;
    return job;
}

std::array<bool, 2> charge_stored_states(const FlipFlop& flop, const std::string& pin, const State& side, bool stored)
{
    std::array<bool, 2> states = {stored, stored};
    for (int ramp = 0; ramp < 2; ++ramp) {
        bool level = ramp == 1;
        if (pin == flop.clear_pin && level == flop.clear_level) {
            states[ramp] = false;
        } else if (pin == flop.preset_pin && level == flop.preset_level) {
            states[ramp] = true;
        } else if (flop.latch) {
            // An open latch holds what its data give
            State levels = side;
            levels[pin] = level;
            if (levels.count(flop.clock) && levels.at(flop.clock) == flop.clock_level)
                states[ramp] = liberty::evaluate(flop.next_state, levels);
        }
    }
    return states;
}

std::array<bool, 2> charge_stored_states(const FlipFlop& flop, const std::string& pin, bool stored)
{
    return charge_stored_states(flop, pin, State{}, stored);
}

PinCapacitance sequence_charge_capacitance(const std::vector<double>& values, const Header& header,
                                           const std::array<bool, 2>& stored, double settled_fraction,
                                           const std::string& where)
{
    if (values.size() != 4)
        throw Error(where + ": expected 4 values, found " + std::to_string(values.size()));

    // Check the stored state before each ramp
    for (int ramp = 0; ramp < 2; ++ramp) {
        double rail = stored[ramp] ? header.vdd : 0;
        if (std::fabs(values[2 * ramp + 1] - rail) > settled_fraction * header.vdd)
            throw Error(where + ": Q is " + spice_number(values[2 * ramp + 1]) + " V before the " +
                        (ramp == 0 ? "rising" : "falling") + " ramp, not within " +
                        spice_number(settled_fraction * 100) + " % of " + spice_number(rail) +
                        " V, so the stored state was not reached");
    }

    // The driver sources charge on the rising ramp, so its branch current is negative there.
    PinCapacitance capacitance;
    capacitance.rise = -values[0] / (header.vdd * threshold_share(header, true)) * 1e12;
    capacitance.fall = values[2] / (header.vdd * threshold_share(header, false)) * 1e12;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(where + ": input charge has the wrong sign (" + spice_number(values[0]) + " C, " +
                    spice_number(values[2]) + " C)");
    return capacitance;
}

std::vector<SearchRecord> parse_search(const std::string& echoed, size_t entries, const std::string& where,
                                       std::vector<size_t>* reference_columns)
{
    std::vector<size_t> references;
    std::vector<SearchRecord> records(entries);
    std::vector<bool> seen(entries, false);
    std::istringstream lines(echoed);
    std::string line;
    int number = 0;
    auto read_number = [&](std::istringstream& fields, const std::string& what) {
        std::string field;
        if (!(fields >> field))
            throw Error(where + ": line " + std::to_string(number) + " has no " + what + ": " + line);
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
            throw Error(where + ": line " + std::to_string(number) + " has a garbled " + what + " '" + field + "'");
        return value;
    };
    auto read_flag = [&](std::istringstream& fields, const std::string& what) {
        double value = read_number(fields, what);
        if (value != 0 && value != 1)
            throw Error(where + ": line " + std::to_string(number) + ": " + what + " is neither 0 nor 1");
        return value == 1;
    };
    auto read_entry = [&](std::istringstream& fields) {
        double value = read_number(fields, "entry");
        if (value < 0 || value >= static_cast<double>(entries) || value != std::floor(value))
            throw Error(where + ": line " + std::to_string(number) + " names entry " + spice_number(value) + " of " +
                        std::to_string(entries));
        return static_cast<size_t>(value);
    };
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::string tag;
        fields >> tag;
        if (tag == "rageta_step") {
            size_t entry = read_entry(fields);
            if (seen[entry])
                throw Error(where + ": line " + std::to_string(number) + ": a step of entry " +
                            std::to_string(entry) + " follows its result");
            results::SearchStep step;
            step.value = read_number(fields, "value");
            step.pass = read_flag(fields, "verdict");
            records[entry].steps.push_back(step);
        } else if (tag == "rageta_reference") {
            double column = read_number(fields, "reference column");
            if (column < 0 || column != std::floor(column) || column > 1e6)
                throw Error(where + ": line " + std::to_string(number) + " names reference column " +
                            spice_number(column));
            read_number(fields, "reference delay");
            read_flag(fields, "reference verdict");
            references.push_back(static_cast<size_t>(column));
        } else if (tag == "rageta_point") {
            size_t entry = read_entry(fields);
            if (seen[entry])
                throw Error(where + ": line " + std::to_string(number) + ": entry " + std::to_string(entry) +
                            " reported twice");
            seen[entry] = true;
            SearchRecord& record = records[entry];
            record.value = read_number(fields, "passing end");
            record.fail_value = read_number(fields, "failing end");
            record.reference_delay = read_number(fields, "reference delay");
            if (!read_flag(fields, "reference verdict"))
                throw Error(where + ": line " + std::to_string(number) + ": entry " + std::to_string(entry) +
                            ": the reference run, with the constrained edge far away, does not pass");
            double brackets = read_number(fields, "bracket count");
            if (brackets < 0 || brackets > std::numeric_limits<int>::max() || brackets != std::floor(brackets))
                throw Error(where + ": line " + std::to_string(number) + ": bracket count " + spice_number(brackets) +
                            " is not a whole number");
            record.brackets = static_cast<int>(brackets);
            record.split = read_flag(fields, "split");
            std::string extra;
            if (fields >> extra)
                throw Error(where + ": line " + std::to_string(number) + " has more fields than expected: " + line);
        } else {
            continue;
        }
        std::string extra;
        if (tag == "rageta_step" && (fields >> extra))
            throw Error(where + ": line " + std::to_string(number) + " has more fields than expected: " + line);
    }
    for (size_t entry = 0; entry < entries; ++entry)
        if (!seen[entry])
            throw Error(where + ": no result for entry " + std::to_string(entry));
    if (reference_columns)
        *reference_columns = references;
    return records;
}

namespace {

// Read the entries of one job into the table, each from its neighbour's result
void read_entries(const ConstraintPlan& plan, const std::vector<std::pair<size_t, size_t>>& order,
                  const std::string& echoed, const Sweeps& sweeps, const std::string& where, long& transients,
                  results::ConstraintResult& result, std::vector<bool>& filled)
{
    bool pulse = plan.index_2.empty();
    size_t columns = pulse ? plan.index_1.size() : plan.index_2.size();
    std::vector<size_t> references;
    std::vector<SearchRecord> records = parse_search(echoed, order.size(), where, &references);
    std::vector<size_t> reference_columns = reference_keys(plan, order);
    if (references.size() != reference_columns.size())
        throw Error(where + ": " + std::to_string(references.size()) +
                    " reference runs, expected one a related slew");
    if (references != reference_columns)
        throw Error(where + ": the reference runs are of other related slews than the job's entries");
    transients += static_cast<long>(references.size());

    bool toggles = plan.expect == Expect::rise || plan.expect == Expect::fall;
    double centre = plan.kit_values.at(order[0].first).at(order[0].second) * 1e-9;
    for (size_t k = 0; k < order.size(); ++k) {
        auto [row, column] = order[k];
        std::string entry = where + " entry (" + std::to_string(row) + ", " + std::to_string(column) + ")";
        SearchRecord record = records[k];
        if (!toggles && record.reference_delay == 0)
            record.reference_delay = 1;
        results::ConstraintPoint point = check_search(record, centre, sweeps.constraint_half_ps * 1e-12,
                                                      sweeps.constraint_doublings, sweeps.constraint_bisections, entry);
        if (!toggles)
            point.reference_delay = 0;
        centre = point.value;
        point.constrained_slew = pulse ? plan.index_1[column] : plan.index_1[row];
        point.related_slew = pulse ? point.constrained_slew : plan.index_2[column];
        point.value *= 1e9;
        point.fail_value *= 1e9;
        point.reference_delay *= 1e9;
        for (results::SearchStep& step : point.steps)
            step.value *= 1e9;
        size_t flat = row * columns + column;
        if (filled.at(flat))
            throw Error(entry + ": searched twice");
        filled[flat] = true;
        point.side = plan.variant;
        result.values[row][column] = point.value;
        result.points[flat] = point;
        transients += static_cast<long>(record.steps.size());
    }
}

results::ConstraintResult empty_table(const ConstraintPlan& plan)
{
    bool pulse = plan.index_2.empty();
    size_t rows = pulse ? 1 : plan.index_1.size();
    size_t columns = pulse ? plan.index_1.size() : plan.index_2.size();
    results::ConstraintResult result;
    result.pin = plan.pin;
    result.related = plan.related;
    result.timing_type = plan.timing_type;
    result.timing_index = plan.timing_index;
    result.table = plan.table;
    result.index_1 = plan.index_1;
    result.index_2 = plan.index_2;
    result.values.assign(rows, std::vector<double>(columns, 0));
    result.points.resize(rows * columns);
    return result;
}

}

results::ConstraintResult read_constraint_parts(const ConstraintPlan& plan, const std::vector<std::string>& echoed,
                                                const Sweeps& sweeps, const std::vector<std::string>& where,
                                                long& transients)
{
    std::vector<std::vector<std::pair<size_t, size_t>>> parts = constraint_parts(plan);
    if (echoed.size() != parts.size() || where.size() != parts.size())
        throw Error(plan.pin + " " + plan.timing_type + " " + plan.table + ": " + std::to_string(echoed.size()) +
                    " job outputs for " + std::to_string(parts.size()) + " parts");
    results::ConstraintResult result = empty_table(plan);
    std::vector<bool> filled(result.points.size(), false);
    for (size_t part = 0; part < parts.size(); ++part)
        read_entries(plan, parts[part], echoed[part], sweeps, where[part], transients, result, filled);
    return result;
}

results::ConstraintResult read_constraint(const ConstraintPlan& plan, const std::string& echoed, const Sweeps& sweeps,
                                          const std::string& where, long& transients)
{
    bool pulse = plan.index_2.empty();
    size_t rows = pulse ? 1 : plan.index_1.size();
    size_t columns = pulse ? plan.index_1.size() : plan.index_2.size();
    results::ConstraintResult result = empty_table(plan);
    std::vector<bool> filled(result.points.size(), false);
    read_entries(plan, search_order(rows, columns), echoed, sweeps, where, transients, result, filled);
    return result;
}


std::vector<results::ConstraintResult> merge_worst(const std::vector<results::ConstraintResult>& tables)
{
    std::vector<results::ConstraintResult> merged;
    for (const results::ConstraintResult& table : tables) {
        auto same = std::find_if(merged.begin(), merged.end(), [&](const results::ConstraintResult& kept) {
            return kept.pin == table.pin && kept.timing_index == table.timing_index && kept.table == table.table;
        });
        if (same == merged.end()) {
            merged.push_back(table);
            continue;
        }
        std::string where = table.pin + " " + table.timing_type + " " + table.table;
        if (same->related != table.related || same->timing_type != table.timing_type ||
            same->index_1 != table.index_1 || same->index_2 != table.index_2 || same->values.size() != table.values.size() ||
            same->points.size() != table.points.size())
            throw Error(where + ": searches of one table at two side states have unequal indexes");
        size_t columns = table.values.empty() ? 0 : table.values[0].size();
        for (size_t row = 0; row < table.values.size(); ++row) {
            if (table.values[row].size() != columns || same->values[row].size() != columns)
                throw Error(where + ": searches of one table at two side states have unequal rows");
            for (size_t column = 0; column < columns; ++column) {
                double value = table.values[row][column];
                if (!std::isfinite(value) || !std::isfinite(same->values[row][column]))
                    throw Error(where + ": entry (" + std::to_string(row) + ", " + std::to_string(column) +
                                ") is not a number");
                if (value > same->values[row][column]) {
                    same->values[row][column] = value;
                    same->points.at(row * columns + column) = table.points.at(row * columns + column);
                }
            }
        }
    }
    return merged;
}

}
