// driver edge shape from ngspice
#include "bench/edge_shape_run.hpp"

#include "bench/spice_netlist.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/template.hpp"

#include <algorithm>

namespace rageta::bench {

namespace {

// The inverter chain's input is a fixed 30 ps ramp; the edge at node a is the
// chain's own, whatever the input does.
const double input_ramp = 30e-12;
const double start_time = 0.1e-9;
const double stop_time = 1.5e-9;
const double time_step = 0.05e-12;

std::string measures(const std::vector<double>& shares, double vdd, bool rising, std::string& echo)
{
    std::string text;
    echo.clear();
    for (size_t i = 0; i < shares.size(); ++i) {
        std::string name = std::string(rising ? "r" : "f") + std::to_string(i);
        double level = (rising ? shares[i] : 1 - shares[i]) * vdd;
        text += "meas tran " + name + " when v(a)=" + spice_number(level) + " " + (rising ? "rise" : "fall") + "=1\n";
        echo += (echo.empty() ? "" : " ") + std::string("$&") + name;
    }
    return text;
}

}

std::vector<double> edge_shares(double lower, double upper)
{
    std::vector<double> shares = {0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99};
    for (double threshold : {lower, upper})
        if (std::find(shares.begin(), shares.end(), threshold) == shares.end())
            shares.push_back(threshold);
    std::sort(shares.begin(), shares.end());
    return shares;
}

EdgeCrossings measure_edge_crossings(const Kit& kit, const std::string& model_section, const Header& header,
                                     const Sweeps& sweeps, const std::string& templates_dir, Runner& runner)
{
    EdgeCrossings crossings;
    crossings.shares = edge_shares(header.slew_lower, header.slew_upper);

    std::string rising_echo, falling_echo;
    std::map<std::string, std::string> fields = {
        {"models", model_section},
        {"temperature", spice_number(header.temperature)},
        {"itl1", std::to_string(sweeps.itl1)},
        {"itl4", std::to_string(sweeps.itl4)},
        {"vdd", spice_number(header.vdd)},
        {"start", spice_number(start_time)},
        {"input_end", spice_number(start_time + input_ramp)},
        {"tstep", spice_number(time_step)},
        {"tstop", spice_number(stop_time)},
        {"rising_measures", measures(crossings.shares, header.vdd, true, rising_echo)},
        {"falling_measures", measures(crossings.shares, header.vdd, false, falling_echo)},
    };
    fields["rising_echo"] = rising_echo;
    fields["falling_echo"] = falling_echo;

    Job job;
    job.name = "sg13g2_inv_1 edge shape";
    job.deck = render_template("edge_deck.sp", read_text(templates_dir + "/edge_deck.sp"), fields);
    job.control = render_template("edge_control.sp", read_text(templates_dir + "/edge_control.sp"), fields);
    job.netlist = read_subckt(kit.spice, "sg13g2_inv_1").text;
    job.points = 1;
    job.values = static_cast<int>(2 * crossings.shares.size());
    runner.prepare(job);
    std::vector<Job> jobs = {job};
    runner.run(jobs, "edge shape");
    std::vector<double> values = runner.results(job).at(0).values;

    size_t count = crossings.shares.size();
    crossings.rising.assign(values.begin(), values.begin() + count);
    crossings.falling.assign(values.begin() + count, values.end());
    return crossings;
}

}
