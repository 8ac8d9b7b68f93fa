// timed path designs
#include "proof/path_design.hpp"

#include "bench/characterise.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <toml++/toml.hpp>

namespace rageta::proof {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

bool is_name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name(const std::string& text)
{
    return !text.empty() && is_name_start(text.front()) && std::all_of(text.begin(), text.end(), is_name_char);
}

std::string where(const std::string& file, int line)
{
    return file + ":" + std::to_string(line) + ": ";
}

// Split into names, tied constants and the punctuation of a flat netlist.
// Anything else (buses, escaped names, parameters, expressions) is refused.
std::vector<Token> tokenize(const std::string& text, const std::string& file)
{
    std::vector<Token> tokens;
    int line = 1;
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (text.compare(i, 2, "//") == 0) {
            i = text.find('\n', i);
            if (i == std::string::npos)
                i = text.size();
        } else if (text.compare(i, 2, "/*") == 0) {
            size_t end = text.find("*/", i + 2);
            if (end == std::string::npos)
                throw Error(where(file, line) + "comment is not closed");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
        } else if (is_name_start(c)) {
            size_t start = i;
            while (i < text.size() && is_name_char(text[i]))
                ++i;
            tokens.push_back({text.substr(start, i - start), line});
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            size_t start = i;
            while (i < text.size() && (is_name_char(text[i]) || text[i] == '\''))
                ++i;
            std::string constant = text.substr(start, i - start);
            if (constant != tie_high && constant != tie_low)
                throw Error(where(file, line) + "constant " + constant + " is not supported; tie a pin with " +
                            tie_high + " or " + tie_low);
            tokens.push_back({constant, line});
        } else if (c == '(' || c == ')' || c == ',' || c == ';' || c == '.') {
            tokens.push_back({std::string(1, c), line});
            ++i;
        } else {
            throw Error(where(file, line) + "unexpected character '" + std::string(1, c) +
                        "' in a flat netlist of library cells");
        }
    }
    return tokens;
}

class Reader {
public:
    Reader(std::vector<Token> tokens, std::string file) : tokens_(std::move(tokens)), file_(std::move(file)) {}

    bool done() const { return at_ >= tokens_.size(); }
    int line() const { return done() ? (tokens_.empty() ? 1 : tokens_.back().line) : tokens_[at_].line; }

    const std::string& peek() const
    {
        if (done())
            throw Error(where(file_, line()) + "unexpected end of file");
        return tokens_[at_].text;
    }

    std::string take()
    {
        std::string text = peek();
        ++at_;
        return text;
    }

    void expect(const std::string& wanted)
    {
        int at_line = line();
        std::string found = take();
        if (found != wanted)
            throw Error(where(file_, at_line) + "expected '" + wanted + "', found '" + found + "'");
    }

    std::string name(const std::string& what)
    {
        int at_line = line();
        std::string found = take();
        if (!is_name(found))
            throw Error(where(file_, at_line) + "expected " + what + ", found '" + found + "'");
        return found;
    }

private:
    std::vector<Token> tokens_;
    std::string file_;
    size_t at_ = 0;
};

// Names separated by commas up to the closing token
std::vector<std::string> name_list(Reader& reader, const std::string& what, const std::string& close)
{
    std::vector<std::string> names = {reader.name(what)};
    while (reader.peek() == ",") {
        reader.take();
        names.push_back(reader.name(what));
    }
    reader.expect(close);
    return names;
}

Instance read_instance(Reader& reader, const std::string& cell, const std::string& file)
{
    Instance instance;
    instance.cell = cell;
    instance.line = reader.line();
    instance.name = reader.name("an instance name");
    reader.expect("(");
    if (reader.peek() != ")") {
        while (true) {
            int line = reader.line();
            if (reader.peek() != ".")
                throw Error(where(file, line) + instance.name + ": connect pins by name (.A(net))");
            reader.take();
            std::string pin = reader.name("a pin name");
            reader.expect("(");
            std::string net;
            if (reader.peek() != ")") {
                net = reader.take();
                if (!is_name(net) && net != tie_high && net != tie_low)
                    throw Error(where(file, line) + instance.name + "." + pin + ": '" + net + "' is not a net");
            }
            reader.expect(")");
            if (instance.pins.count(pin))
                throw Error(where(file, line) + instance.name + ": pin " + pin + " is connected twice");
            if (!net.empty())
                instance.pins[pin] = net;
            if (reader.peek() == ")")
                break;
            reader.expect(",");
        }
    }
    reader.expect(")");
    reader.expect(";");
    return instance;
}

bool is_tied(const std::string& net)
{
    return net == tie_high || net == tie_low;
}

const CellPins& pins_of(const std::map<std::string, CellPins>& cells, const Instance& instance, const Design& design)
{
    auto found = cells.find(instance.cell);
    if (found == cells.end())
        throw Error(where(design.file, instance.line) + instance.name + ": cell " + instance.cell +
                    " is not in the library");
    return found->second;
}

// Check every pin against the cell, and that every input is connected
void check_instance(const Instance& instance, const CellPins& pins, const Design& design)
{
    for (const auto& [pin, net] : instance.pins) {
        auto direction = pins.direction.find(pin);
        if (direction == pins.direction.end())
            throw Error(where(design.file, instance.line) + instance.name + ": " + instance.cell + " has no pin " + pin);
        if (direction->second == "output" && is_tied(net))
            throw Error(where(design.file, instance.line) + instance.name + ": output " + pin + " is tied to " + net);
    }
    for (const auto& [pin, direction] : pins.direction)
        if (direction == "input" && !instance.pins.count(pin))
            throw Error(where(design.file, instance.line) + instance.name + ": input " + pin + " is not connected");
}

}

Design parse_design(const std::string& text, const std::string& file)
{
    Reader reader(tokenize(text, file), file);
    Design design;
    design.file = file;

    // Read the module header
    reader.expect("module");
    design.name = reader.name("a module name");
    reader.expect("(");
    design.ports = name_list(reader, "a port name", ")");
    reader.expect(";");

    // Read declarations and instances up to endmodule
    while (reader.peek() != "endmodule") {
        int line = reader.line();
        std::string word = reader.take();
        if (word == "input" || word == "output" || word == "wire") {
            std::vector<std::string> names = name_list(reader, "a net name", ";");
            auto& list = word == "input" ? design.inputs : word == "output" ? design.outputs : design.wires;
            list.insert(list.end(), names.begin(), names.end());
        } else if (is_name(word) && word != "module" && word != "assign" && word != "inout" && word != "reg") {
            design.instances.push_back(read_instance(reader, word, file));
        } else {
            throw Error(where(file, line) + "'" + word + "' is not supported in a flat netlist of library cells");
        }
    }
    reader.take();
    if (!reader.done())
        throw Error(where(file, reader.line()) + "text after endmodule");

    // Check the declarations
    std::set<std::string> declared, lowered;
    for (const auto* list : {&design.inputs, &design.outputs, &design.wires})
        for (const std::string& net : *list) {
            if (!declared.insert(net).second)
                throw Error(file + ": net " + net + " is declared twice");
            std::string low = lower_case(net);
            if (!lowered.insert(low).second)
                throw Error(file + ": nets differ only in case at " + net + ", which SPICE cannot tell apart");
            if (low == "vdd" || low == "vss" || low == "gnd" || low.rfind("open_", 0) == 0)
                throw Error(file + ": net name " + net + " is kept for the supplies and open outputs");
        }
    std::set<std::string> direction_ports(design.inputs.begin(), design.inputs.end());
    direction_ports.insert(design.outputs.begin(), design.outputs.end());
    if (direction_ports != std::set<std::string>(design.ports.begin(), design.ports.end()) ||
        direction_ports.size() != design.ports.size())
        throw Error(file + ": the port list of " + design.name + " must name exactly its inputs and outputs, once each");
    if (design.instances.empty())
        throw Error(file + ": module " + design.name + " has no instances");

    std::set<std::string> instance_names;
    for (const Instance& instance : design.instances) {
        if (!instance_names.insert(lower_case(instance.name)).second)
            throw Error(where(file, instance.line) + "instance name " + instance.name + " is used twice");
        for (const auto& [pin, net] : instance.pins)
            if (!is_tied(net) && !declared.count(net))
                throw Error(where(file, instance.line) + instance.name + "." + pin + ": net " + net +
                            " is not declared");
    }
    return design;
}

Design read_design(const std::string& path)
{
    return parse_design(read_text(path), path);
}

CellPins cell_pins(const liberty::Group& kit_cell)
{
    CellPins pins;
    pins.cell = kit_cell.name();
    for (const liberty::Group* pin : kit_cell.groups("pin")) {
        std::string direction = pin->value("direction");
        if (direction != "input" && direction != "output")
            throw Error(pin->where() + ": pin " + pin->name() + " of " + pins.cell + " is " + direction +
                        ", which a timed path does not support");
        pins.direction[pin->name()] = direction;
    }
    for (const bench::ArcPlan& plan : bench::plan_arcs(kit_cell))
        pins.arcs.push_back({plan.related, plan.output, plan.timing_sense, plan.states});
    return pins;
}

std::vector<PathStage> trace_path(const Design& design, const std::map<std::string, CellPins>& cells,
                                  const std::string& from, const std::string& to)
{
    if (std::find(design.inputs.begin(), design.inputs.end(), from) == design.inputs.end())
        throw Error(design.file + ": " + design.name + " has no input port " + from);
    if (std::find(design.outputs.begin(), design.outputs.end(), to) == design.outputs.end())
        throw Error(design.file + ": " + design.name + " has no output port " + to);

    // Find the driver of every net
    std::map<std::string, const Instance*> driver;
    for (const Instance& instance : design.instances) {
        const CellPins& pins = pins_of(cells, instance, design);
        check_instance(instance, pins, design);
        for (const auto& [pin, net] : instance.pins) {
            if (pins.direction.at(pin) != "output")
                continue;
            if (std::find(design.inputs.begin(), design.inputs.end(), net) != design.inputs.end())
                throw Error(where(design.file, instance.line) + instance.name + " drives the input port " + net);
            if (driver.count(net))
                throw Error(where(design.file, instance.line) + "net " + net + " is driven by " +
                            driver.at(net)->name + " and " + instance.name);
            driver[net] = &instance;
        }
    }

    // Walk back from the output port
    std::vector<PathStage> stages;
    std::string net = to;
    while (net != from) {
        if (stages.size() > design.instances.size())
            throw Error(design.file + ": the path to " + to + " runs in a loop");
        auto found = driver.find(net);
        if (found == driver.end())
            throw Error(design.file + ": net " + net + " on the path to " + to + " has no driver");
        const Instance& instance = *found->second;
        const CellPins& pins = pins_of(cells, instance, design);

        PathStage stage;
        stage.instance = instance.name;
        stage.cell = instance.cell;
        std::string input_net;
        for (const auto& [pin, connected] : instance.pins) {
            if (connected == net && pins.direction.at(pin) == "output")
                stage.output = pin;
            if (pins.direction.at(pin) == "input" && !is_tied(connected)) {
                if (!stage.input.empty())
                    throw Error(where(design.file, instance.line) + instance.name + " has inputs " + stage.input +
                                " and " + pin + " that both switch, so the path is not unique");
                stage.input = pin;
                input_net = connected;
            }
        }
        if (stage.input.empty())
            throw Error(where(design.file, instance.line) + instance.name + " has every input tied, so no path "
                        "runs through it");

        // Tied inputs must hold a side state of the arc
        std::map<std::string, bool> side;
        for (const auto& [pin, connected] : instance.pins)
            if (is_tied(connected))
                side[pin] = connected == tie_high;
        const CellArc* arc = nullptr;
        for (const CellArc& candidate : pins.arcs)
            if (candidate.related == stage.input && candidate.output == stage.output)
                for (const auto& state : candidate.states)
                    if (state == side)
                        arc = &candidate;
        if (!arc)
            throw Error(where(design.file, instance.line) + instance.name + ": " + instance.cell + " has no arc " +
                        stage.input + " to " + stage.output + " with its tied inputs");
        if (arc->timing_sense == "negative_unate")
            stage.inverting = true;
        else if (arc->timing_sense != "positive_unate")
            throw Error(where(design.file, instance.line) + instance.name + ": arc " + stage.input + " to " +
                        stage.output + " of " + instance.cell + " is " + arc->timing_sense +
                        ", so the path edge is not fixed");
        stages.push_back(stage);
        net = input_net;
    }
    if (stages.empty())
        throw Error(design.file + ": " + from + " and " + to + " are the same net");
    std::reverse(stages.begin(), stages.end());
    return stages;
}

bool path_inverts(const std::vector<PathStage>& stages)
{
    bool inverts = false;
    for (const PathStage& stage : stages)
        inverts = inverts != stage.inverting;
    return inverts;
}

std::string spice_instances(const Design& design, const std::map<std::string, std::vector<std::string>>& ports)
{
    std::string text;
    for (const Instance& instance : design.instances) {
        auto found = ports.find(instance.cell);
        if (found == ports.end())
            throw Error(where(design.file, instance.line) + instance.name + ": no .subckt ports for " + instance.cell);
        std::string line = "x" + lower_case(instance.name);
        std::set<std::string> used;
        for (const std::string& port : found->second) {
            std::string low = lower_case(port);
            std::string node;
            if (low == "vdd" || low == "vss") {
                node = low;
            } else if (instance.pins.count(port)) {
                const std::string& net = instance.pins.at(port);
                node = net == tie_high ? "vdd" : net == tie_low ? "vss" : lower_case(net);
                used.insert(port);
            } else {
                node = "open_" + lower_case(instance.name) + "_" + low;
            }
            line += " " + node;
        }
        for (const auto& [pin, net] : instance.pins)
            if (!used.count(pin))
                throw Error(where(design.file, instance.line) + instance.name + ": pin " + pin + " is not a port of "
                            "the .subckt of " + instance.cell);
        text += line + " " + instance.cell + "\n";
    }
    return text;
}

std::vector<std::string> design_cells(const Design& design)
{
    std::set<std::string> cells;
    for (const Instance& instance : design.instances)
        cells.insert(instance.cell);
    return {cells.begin(), cells.end()};
}

PathSet load_path_set(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& failure) {
        throw Error(path + ":" + std::to_string(failure.source().begin.line) + ": " + std::string(failure.description()));
    }
    PathSet set;
    set.folder = std::filesystem::path(path).parent_path().string();
    auto transition = root["input_transition_ns"].value<double>();
    auto load = root["output_load_pf"].value<double>();
    const toml::array* designs = root["designs"].as_array();
    if (!transition || !load || !designs)
        throw Error(path + ": needs designs, input_transition_ns and output_load_pf");
    set.input_transition_ns = *transition;
    set.output_load_pf = *load;
    if (!(std::isfinite(set.input_transition_ns) && set.input_transition_ns > 0) ||
        !(std::isfinite(set.output_load_pf) && set.output_load_pf > 0))
        throw Error(path + ": input_transition_ns and output_load_pf must be positive");
    for (const auto& entry : *designs) {
        auto name = entry.value<std::string>();
        if (!name || !is_name(*name))
            throw Error(path + ": every entry of designs must be a module name");
        if (std::find(set.designs.begin(), set.designs.end(), *name) != set.designs.end())
            throw Error(path + ": design " + *name + " is listed twice");
        set.designs.push_back(*name);
    }
    if (set.designs.empty())
        throw Error(path + ": designs is empty");
    for (const auto& [key, value] : root)
        if (key.str() != "designs" && key.str() != "input_transition_ns" && key.str() != "output_load_pf")
            throw Error(path + ": unknown key '" + std::string(key.str()) + "'");
    return set;
}

}
