// PMOS threshold shift
#include "bench/shift.hpp"

#include "bench/runner.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

namespace rageta::bench {

namespace {

const char* const pdk_root_placeholder = "@PDK_ROOT@";
const double probe_supply = 1.2;
const double probe_shift = 0.05;
const char* const shift_not_built = " The gate-series shift method is not built, so PMOS thresholds cannot be shifted.";

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

bool parse_double(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

// Check shifts against the cell, in device order
std::vector<std::pair<const Device*, double>> resolve_shifts(const Subckt& subckt,
                                                             const std::map<std::string, double>& shift_by_device)
{
    std::set<std::string> seen;
    std::map<const Device*, double> chosen;
    for (const auto& [name, value] : shift_by_device) {
        if (!seen.insert(lower_case(name)).second)
            throw Error("shift for device " + name + " of " + subckt.name + " is given twice");
        if (!std::isfinite(value))
            throw Error("shift for device " + name + " of " + subckt.name + " is not a finite number");
        const Device& device = find_device(subckt, name);
        if (!is_pmos(device))
            throw Error("device " + device.name + " of " + subckt.name + " (" + device.file + ":" + std::to_string(device.line)
                        + ") is an NMOS; only PMOS devices take an NBTI shift");
        chosen[&device] = value;
    }

    std::vector<std::pair<const Device*, double>> ordered;
    for (const Device& device : subckt.devices) {
        const auto found = chosen.find(&device);
        if (found != chosen.end())
            ordered.emplace_back(&device, found->second);
    }
    return ordered;
}

std::string rewrite_subckt(const Subckt& subckt, const std::map<std::string, double>& dvth_by_device, ZeroShift zero_shift,
                           int& wrapped)
{
    const auto shifts = resolve_shifts(subckt, dvth_by_device);
    std::map<const Device*, double> by_device(shifts.begin(), shifts.end());

    std::string text;
    std::size_t position = 0;
    wrapped = 0;
    for (const Device& device : subckt.devices) {
        text += subckt.text.substr(position, device.offset - position);
        const auto found = by_device.find(&device);
        const bool wrap = found != by_device.end() && (found->second != 0.0 || zero_shift == ZeroShift::use_wrapper);
        if (wrap) {
            text += aged_device_line(device, found->second);
            ++wrapped;
        } else {
            text += device.text;
        }
        position = device.offset + device.text.size();
    }
    text += subckt.text.substr(position);
    return text;
}

}

// Device selection

std::map<std::string, double> uniform_pmos_shift(const Subckt& subckt, double dvth)
{
    if (!std::isfinite(dvth))
        throw Error("shift for " + subckt.name + " is not a finite number");
    std::map<std::string, double> shifts;
    for (const Device& device : subckt.devices)
        if (is_pmos(device))
            shifts[device.name] = dvth;
    return shifts;
}

// Shift through alter

std::string delvto_path(const std::string& instance, const Device& device)
{
    const std::string model = lower_case(device.model);
    if (model != kit_pmos_model && model != kit_nmos_model)
        throw Error("device " + device.name + " of " + device.cell + " is a " + device.model + ", which has no kit delvto path");
    if (instance.empty() || instance.find_first_of(" \t[]@=") != std::string::npos)
        throw Error("instance name '" + instance + "' cannot be used in an alter path");

    // Name the PSP device N<model>, as the kit wrapper does
    return "@n." + lower_case(instance) + "." + lower_case(device.name) + ".n" + model + "[delvto]";
}

std::vector<std::string> shift_alters(const Subckt& subckt, const std::string& instance,
                                      const std::map<std::string, double>& shift_by_device)
{
    std::vector<std::string> lines;
    for (const auto& [device, value] : resolve_shifts(subckt, shift_by_device))
        lines.push_back("alter " + delvto_path(instance, *device) + " = " + format_value(value));
    return lines;
}

// Static aged netlists

std::string format_value(double value)
{
    if (!std::isfinite(value))
        throw Error("cannot write a non-finite value into a netlist");
    char buffer[40];
    for (int precision = 1; precision <= 17; ++precision) {
        std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
        if (std::strtod(buffer, nullptr) == value)
            break;
    }
    return buffer;
}

std::string aged_device_line(const Device& device, double dvth)
{
    if (!is_pmos(device))
        throw Error("device " + device.name + " of " + device.cell + " is an NMOS; only PMOS devices are aged");

    std::string line = device.name;
    for (const std::string& node : device.nodes)
        line += " " + node;
    line += std::string(" ") + aged_pmos_model;
    if (!device.parameters.empty())
        line += " " + device.parameters;
    line += " dvth=" + format_value(dvth);

    const bool crlf = device.text.size() >= 2 && device.text.compare(device.text.size() - 2, 2, "\r\n") == 0;
    return line + (crlf ? "\r\n" : "\n");
}

std::string aged_subckt(const Subckt& subckt, const std::map<std::string, double>& dvth_by_device, ZeroShift zero_shift)
{
    int wrapped = 0;
    return rewrite_subckt(subckt, dvth_by_device, zero_shift, wrapped);
}

std::string aged_wrapper(const std::string& pdk_root)
{
    return aged_wrapper(pdk_root, std::filesystem::path(project_root()) / "bench/templates/sg13_lv_pmos_aged.sp");
}

std::string aged_wrapper(const std::string& pdk_root, const std::filesystem::path& template_file)
{
    // Require an absolute root, because signoff run folders have no sourcepath
    if (pdk_root.empty() || pdk_root.front() != '/')
        throw Error("PDK_ROOT '" + pdk_root + "' is not an absolute path");
    if (pdk_root.find_first_of(" \t\n'\"") != std::string::npos)
        throw Error("PDK_ROOT '" + pdk_root + "' contains a space or quote, which a .include line cannot carry");

    std::string text = read_text(template_file.string());
    const std::string placeholder = pdk_root_placeholder;
    const auto at = text.find(placeholder);
    if (at == std::string::npos || text.find(placeholder, at + 1) != std::string::npos)
        throw Error(template_file.string() + ": expected exactly one " + placeholder + " placeholder");

    std::string root = pdk_root;
    while (root.size() > 1 && root.back() == '/')
        root.pop_back();
    text.replace(at, placeholder.size(), root);

    const std::string parameters = moslv_parameters_path(root);
    if (text.find(".include " + parameters + "\n") == std::string::npos)
        throw Error(template_file.string() + ": wrapper does not include " + parameters);
    if (!std::filesystem::exists(parameters))
        throw Error("aged PMOS wrapper includes " + parameters + ", which does not exist");
    return text;
}

std::string moslv_parameters_path(const std::string& pdk_root)
{
    return pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib";
}

std::string aged_netlist(const Subckt& subckt, const std::map<std::string, double>& dvth_by_device,
                         const std::string& pdk_root, ZeroShift zero_shift)
{
    int wrapped = 0;
    std::string text = rewrite_subckt(subckt, dvth_by_device, zero_shift, wrapped);
    if (wrapped > 0)
        text += "\n" + aged_wrapper(pdk_root);
    return text;
}

// ngspice logs

double log_value(const std::string& log, const std::string& name)
{
    const std::string wanted = lower_case(name);
    std::istringstream stream(log);
    std::string line;
    bool found = false;
    double value = 0.0;
    while (std::getline(stream, line)) {
        const auto tokens = words(line);
        double parsed = 0.0;
        if (tokens.size() >= 3 && lower_case(tokens[0]) == wanted && tokens[1] == "=" && parse_double(tokens[2], parsed)) {
            value = parsed;
            found = true;
        }
    }
    if (!found)
        throw Error("ngspice log has no value for " + name);
    return value;
}

DataColumns read_wrdata(const std::filesystem::path& path)
{
    const std::string text = read_text(path.string());
    std::istringstream stream(text);
    std::string line;
    DataColumns data;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const auto tokens = words(line);
        if (tokens.empty())
            continue;
        if (data.names.empty()) {
            data.names = tokens;
            data.columns.resize(tokens.size());
            continue;
        }
        if (tokens.size() != data.names.size())
            throw Error(path.string() + ":" + std::to_string(number) + ": expected " + std::to_string(data.names.size())
                        + " columns, found " + std::to_string(tokens.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_double(tokens[i], value))
                throw Error(path.string() + ":" + std::to_string(number) + ": cannot read '" + tokens[i] + "'");
            data.columns[i].push_back(value);
        }
    }
    if (data.names.empty() || data.columns.front().empty())
        throw Error(path.string() + ": no data rows");
    return data;
}

// Constant-current threshold

double threshold_current(const Device& device)
{
    const double width = device_parameter(device, "w");
    const double length = device_parameter(device, "l");
    const double multiplier = device_parameter(device, "m");
    if (width <= 0.0 || length <= 0.0 || multiplier <= 0.0)
        throw Error(device.file + ":" + std::to_string(device.line) + ": device " + device.name
                    + " needs positive w, l and m for a threshold current");
    return threshold_current_per_square * width / length * multiplier;
}

double constant_current_threshold(const std::vector<double>& gate_voltage, const std::vector<double>& drain_current,
                                  double target_current)
{
    if (gate_voltage.size() != drain_current.size())
        throw Error("Id-Vg sweep has " + std::to_string(gate_voltage.size()) + " gate voltages but "
                    + std::to_string(drain_current.size()) + " currents");
    if (gate_voltage.size() < 2)
        throw Error("Id-Vg sweep has fewer than two points");
    if (!std::isfinite(target_current) || target_current <= 0.0)
        throw Error("threshold current must be positive");
    for (std::size_t i = 0; i < gate_voltage.size(); ++i)
        if (!std::isfinite(gate_voltage[i]) || !std::isfinite(drain_current[i]))
            throw Error("Id-Vg sweep point " + std::to_string(i) + " is not a finite number");

    const double direction = gate_voltage[1] - gate_voltage[0];
    for (std::size_t i = 1; i < gate_voltage.size(); ++i)
        if ((gate_voltage[i] - gate_voltage[i - 1]) * direction <= 0.0)
            throw Error("Id-Vg sweep gate voltage is not monotonic at point " + std::to_string(i));

    // Take the first crossing, interpolated in log current
    for (std::size_t i = 0; i + 1 < gate_voltage.size(); ++i) {
        const double current = std::fabs(drain_current[i]);
        const double next = std::fabs(drain_current[i + 1]);
        if (current == target_current)
            return gate_voltage[i];
        if ((current - target_current) * (next - target_current) > 0.0)
            continue;
        if (current == 0.0 || next == 0.0)
            throw Error("Id-Vg sweep has zero current next to the threshold crossing at point " + std::to_string(i));
        const double fraction = (std::log(target_current) - std::log(current)) / (std::log(next) - std::log(current));
        return gate_voltage[i] + fraction * (gate_voltage[i + 1] - gate_voltage[i]);
    }

    const auto [least, greatest] = std::minmax_element(drain_current.begin(), drain_current.end(),
                                                       [](double a, double b) { return std::fabs(a) < std::fabs(b); });
    char message[200];
    std::snprintf(message, sizeof message, "drain current never reaches %.4g A in the Id-Vg sweep (|Id| from %.4g to %.4g A)",
                  target_current, std::fabs(*least), std::fabs(*greatest));
    throw Error(message);
}

// Shift method

ShiftMethod decide_shift_method(const std::string& probe_log, const std::string& alter_line, double applied)
{
    const auto problems = ngspice_problems(probe_log);
    if (!problems.empty())
        throw Error(ngspice_failure("'" + alter_line + "'", problems) + "." + shift_not_built);

    double read_back = 0.0;
    double before = 0.0;
    double after = 0.0;
    try {
        read_back = log_value(probe_log, "read_back");
        before = log_value(probe_log, "current_before");
        after = log_value(probe_log, "current_after");
    } catch (const Error& error) {
        throw Error(std::string("shift probe is incomplete: ") + error.what() + "." + shift_not_built);
    }

    // Allow for the six digits that echo prints
    if (std::fabs(read_back - applied) > 1e-5 * std::fabs(applied))
        throw Error("'" + alter_line + "' read back as " + format_value(read_back) + "." + shift_not_built);
    if (!(std::fabs(after) < std::fabs(before)))
        throw Error("'" + alter_line + "' did not lower the PMOS drain current (" + format_value(before) + " A to "
                    + format_value(after) + " A)." + shift_not_built);

    char record[400];
    std::snprintf(record, sizeof record,
                  "delvto: ngspice accepted '%s' on the kit's sg13g2_inv_1, read it back as %s V, and the PMOS drain "
                  "current fell from %.6g uA to %.6g uA",
                  alter_line.c_str(), format_value(read_back).c_str(), std::fabs(before) * 1e6, std::fabs(after) * 1e6);
    return ShiftMethod{"delvto", record};
}

std::string probe_shift_method(const Kit& kit, const std::filesystem::path& run_folder,
                               const std::filesystem::path& record_file)
{
    const Subckt cell = read_subckt(kit.spice, "sg13g2_inv_1");
    const auto shifts = uniform_pmos_shift(cell, probe_shift);
    const auto alters = shift_alters(cell, "xdut", shifts);
    if (alters.size() != 1)
        throw Error("shift probe expects one PMOS in sg13g2_inv_1, found " + std::to_string(alters.size()));
    const std::string path = delvto_path("xdut", find_device(cell, shifts.begin()->first));

    // Hold the inverter output low, so the PMOS conducts
    std::ostringstream deck;
    deck << "* delvto shift probe\n"
         << ".lib cornerMOSlv.lib mos_tt\n"
         << cell.text << "\n"
         << "vdd vdd 0 " << probe_supply << "\n"
         << "vss vss 0 0\n"
         << "vy y 0 0\n"
         << "va a 0 0\n"
         << "xdut y a vdd vss sg13g2_inv_1\n"
         << ".control\n"
         << "op\n"
         << "let current_before = i(vy)\n"
         << "echo current_before = $&current_before\n"
         << alters.front() << "\n"
         << "op\n"
         << "let current_after = i(vy)\n"
         << "let read_back = " << path << "\n"
         << "echo current_after = $&current_after\n"
         << "echo read_back = $&read_back\n"
         << ".endc\n"
         << ".end\n";

    prepare_run_folder(run_folder, kit);
    write_atomic((run_folder / "probe.sp").string(), deck.str());
    std::string log;
    try {
        log = run_ngspice(run_folder, "probe.sp", kit);
    } catch (const Error& failure) {
        throw Error(failure.what() + std::string(".") + shift_not_built);
    }

    const ShiftMethod method = decide_shift_method(log, alters.front(), probe_shift);
    write_atomic(record_file.string(), method.record + "\n");
    return method.method;
}

}
