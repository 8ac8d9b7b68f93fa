// NBTI shift reference
#include "ageing/reaction_diffusion.hpp"

#include "util/error.hpp"
#include "util/text.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <vector>

namespace rageta::ageing {

namespace {

// Long-term reaction-diffusion model of Bhardwaj, Wang, Vattikonda, Cao and
// Vrudhula, "Predictive modeling of the NBTI effect for reliable design".
// Lengths are in nm throughout, so C is in nm^2/s, eps_ox in F/nm and Cox in
// F/nm^2, with q in coulomb and times in seconds.
constexpr double activation_energy_ev = 0.49;    // Ea
constexpr double field_constant_v_per_nm = 0.335; // E0
constexpr double k_constant = 8.0e4;              // K
constexpr double xi1 = 0.9;
constexpr double xi2 = 0.5;
constexpr double t0_s_per_nm2 = 1.0e-8;           // T0
constexpr double diffusion_exponent = 1.0 / 6.0;  // n
constexpr double clock_period_s = 1.0e-9;         // Tclk
constexpr double oxide_relative_permittivity = 3.9;

// Physical constants (CODATA 2018)
constexpr double elementary_charge_c = 1.602176634e-19;
constexpr double boltzmann_ev_per_k = 8.617333262e-5;
constexpr double vacuum_permittivity_f_per_nm = 8.8541878128e-12 * 1.0e-9;

constexpr double oxide_permittivity_f_per_nm = oxide_relative_permittivity * vacuum_permittivity_f_per_nm;

const char* const pmos_card_name = "sg13g2_lv_pmos_psp";
const char* const pmos_oxide_multiplier = "sg13g2_lv_pmos_toxo";

std::string format_number(double value)
{
    std::ostringstream text;
    text.precision(10);
    text << value;
    return text.str();
}

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw Error("NBTI shift: " + message);
}

void check_point(const StressPoint& point, bool check_time)
{
    require(std::isfinite(point.vgs) && std::isfinite(point.vth),
            "vgs and vth must be finite (vgs " + format_number(point.vgs) + " V, vth " + format_number(point.vth) + " V)");
    require(point.vth >= 0.0, "vth must be the threshold magnitude, got " + format_number(point.vth) + " V");
    require(point.vgs > point.vth,
            "vgs " + format_number(point.vgs) + " V must exceed vth " + format_number(point.vth) + " V");
    require(std::isfinite(point.tox_nm) && point.tox_nm > 0.0,
            "oxide thickness must be positive, got " + format_number(point.tox_nm) + " nm");
    require(std::isfinite(point.duty) && point.duty >= 0.0 && point.duty <= 1.0,
            "duty must be within 0..1, got " + format_number(point.duty));
    require(std::isfinite(point.temperature_k) && point.temperature_k > 0.0,
            "temperature must be positive, got " + format_number(point.temperature_k) + " K");
    require(std::isfinite(point.k_scale) && point.k_scale > 0.0,
            "K scale must be positive, got " + format_number(point.k_scale));
    if (check_time)
        require(std::isfinite(point.seconds) && point.seconds >= 0.0,
                "stress time must be non-negative, got " + format_number(point.seconds) + " s");
}

double diffusion_factor(double temperature_k)
{
    return std::exp(-activation_energy_ev / (boltzmann_ev_per_k * temperature_k)) / t0_s_per_nm2;
}

// Time-independent parts of the model at one point
struct ModelTerms {
    double c = 0.0;
    double amplitude = 0.0; // sqrt(Kv^2 a Tclk)
    double recovery_numerator = 0.0;
};

ModelTerms model_terms(const StressPoint& point)
{
    ModelTerms terms;
    terms.c = diffusion_factor(point.temperature_k);

    const double overdrive = point.vgs - point.vth;
    const double oxide_field = overdrive / point.tox_nm;
    const double oxide_capacitance = oxide_permittivity_f_per_nm / point.tox_nm;
    const double k = k_constant * point.k_scale;
    const double kv = std::pow(elementary_charge_c * point.tox_nm / oxide_permittivity_f_per_nm, 3) * k * k
                      * oxide_capacitance * overdrive * std::sqrt(terms.c)
                      * std::exp(2.0 * oxide_field / field_constant_v_per_nm);
    terms.amplitude = kv * std::sqrt(point.duty * clock_period_s);

    // te = tox
    terms.recovery_numerator = 2.0 * xi1 * point.tox_nm
                               + std::sqrt(xi2 * terms.c * (1.0 - point.duty) * clock_period_s);
    return terms;
}

struct Assignment {
    std::string key;
    std::string value;
};

// Split "key = value key = 'expr with spaces'" into assignments
bool parse_assignments(const std::string& text, std::vector<Assignment>& out)
{
    std::size_t position = 0;
    auto skip_space = [&] {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    };

    while (true) {
        skip_space();
        if (position >= text.size())
            return true;

        Assignment assignment;
        while (position < text.size()
               && (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
            assignment.key += text[position++];
        if (assignment.key.empty())
            return false;

        skip_space();
        if (position >= text.size() || text[position] != '=')
            return false;
        ++position;
        skip_space();
        if (position >= text.size())
            return false;

        if (text[position] == '\'') {
            const auto close = text.find('\'', position + 1);
            if (close == std::string::npos)
                return false;
            assignment.value = text.substr(position + 1, close - position - 1);
            position = close + 1;
        } else {
            while (position < text.size() && !std::isspace(static_cast<unsigned char>(text[position])))
                assignment.value += text[position++];
        }
        out.push_back({lower_case(assignment.key), trim(assignment.value)});
    }
}

}

double shift_volts(const StressPoint& point)
{
    check_point(point, true);
    if (point.duty == 0.0 || point.seconds == 0.0)
        return 0.0;

    const ModelTerms terms = model_terms(point);
    const double recovery = terms.recovery_numerator / (2.0 * point.tox_nm + std::sqrt(terms.c * point.seconds));
    require(recovery < 1.0, "recovery term " + format_number(recovery) + " is outside the model's range");

    // Use log1p and expm1 for 1 - beta^(1/2n), because beta is within 1e-4 of 1 at long times
    const double root_gap = -std::expm1(std::log1p(-recovery) / (2.0 * diffusion_exponent));
    return std::pow(terms.amplitude / root_gap, 2.0 * diffusion_exponent);
}

double stress_seconds_for_shift(const StressPoint& point, double shift)
{
    check_point(point, false);
    require(std::isfinite(shift) && shift >= 0.0, "target shift must be non-negative, got " + format_number(shift) + " V");
    if (shift == 0.0)
        return 0.0;
    require(point.duty > 0.0, "no stress time gives a shift at zero duty");

    const ModelTerms terms = model_terms(point);
    const double gap_ratio = terms.amplitude / std::pow(shift, 1.0 / (2.0 * diffusion_exponent));
    if (gap_ratio >= 1.0)
        return 0.0;

    // Invert 1 - beta^(1/2n) = gap_ratio for 1 - beta, then sqrt(C t)
    const double recovery = -std::expm1(2.0 * diffusion_exponent * std::log1p(-gap_ratio));
    const double root_ct = terms.recovery_numerator / recovery - 2.0 * point.tox_nm;
    if (root_ct <= 0.0)
        return 0.0;
    return root_ct * root_ct / terms.c;
}

double equivalent_active_seconds(const TwoTemperatureStress& stress)
{
    check_point(stress.active, true);
    require(std::isfinite(stress.standby_seconds) && stress.standby_seconds >= 0.0,
            "standby time must be non-negative, got " + format_number(stress.standby_seconds) + " s");
    require(std::isfinite(stress.standby_temperature_k) && stress.standby_temperature_k > 0.0,
            "standby temperature must be positive, got " + format_number(stress.standby_temperature_k) + " K");
    if (stress.standby_seconds == 0.0)
        return stress.active.seconds;

    // Fall back to the long-time weighting at zero duty, where no shift exists to match
    if (stress.active.duty == 0.0) {
        const double ratio = diffusion_factor(stress.standby_temperature_k) / diffusion_factor(stress.active.temperature_k);
        return stress.active.seconds + stress.standby_seconds * ratio * ratio;
    }

    // Replace the standby phase by the active-temperature time that the model needs for the
    // same shift, then add the active time. A plain C ratio is wrong here, because the
    // long-time shift goes as (C^2 t)^(1/6).
    StressPoint standby = stress.active;
    standby.seconds = stress.standby_seconds;
    standby.temperature_k = stress.standby_temperature_k;
    return stress.active.seconds + stress_seconds_for_shift(stress.active, shift_volts(standby));
}

double shift_volts(const TwoTemperatureStress& stress)
{
    StressPoint point = stress.active;
    point.seconds = equivalent_active_seconds(stress);
    return shift_volts(point);
}

double shift_exponent_of_k()
{
    // Kv goes as K^2 and the shift as Kv^(2n)
    return 4.0 * diffusion_exponent;
}

double calibrate_k_scale(const StressPoint& reference, double measured_shift)
{
    require(std::isfinite(measured_shift) && measured_shift > 0.0,
            "calibration shift must be positive, got " + format_number(measured_shift) + " V");

    StressPoint unscaled = reference;
    unscaled.k_scale = 1.0;
    const double model_shift = shift_volts(unscaled);
    require(model_shift > 0.0, "calibration point has zero duty or zero stress time");

    // Scaling K by s scales every shift by s^(4n), so this is a fixed factor on the shift
    return std::pow(measured_shift / model_shift, 1.0 / shift_exponent_of_k());
}

double read_pmos_oxide_nm(const std::string& parm_lib_path)
{
    std::ifstream file(parm_lib_path);
    if (!file)
        throw Error("cannot open PMOS parameter library '" + parm_lib_path + "'");

    const std::string where = parm_lib_path + ":";
    bool in_card = false;
    int card_line = 0;
    int oxide_line = 0;
    int type_line = 0;
    std::string oxide_value;
    std::string type_value;

    // Find the card by name and read its type and toxo
    std::string raw;
    for (int line_number = 1; std::getline(file, raw); ++line_number) {
        const std::string line = lower_case(trim(raw));
        if (line.empty() || line[0] == '*')
            continue;

        std::string assignments_text;
        if (line.rfind(".model", 0) == 0) {
            if (card_line != 0) {
                in_card = false;
                continue;
            }
            std::istringstream words(line);
            std::string keyword, name, model_type;
            words >> keyword >> name >> model_type;
            in_card = keyword == ".model" && name == pmos_card_name;
            if (!in_card)
                continue;
            card_line = line_number;
            std::getline(words, assignments_text);
        } else if (line[0] == '+' && in_card) {
            assignments_text = line.substr(1);
        } else {
            in_card = false;
            continue;
        }

        std::vector<Assignment> assignments;
        if (!parse_assignments(assignments_text, assignments))
            throw Error(where + std::to_string(line_number) + ": cannot parse parameters of card " + pmos_card_name);
        for (const auto& assignment : assignments) {
            if (assignment.key == "toxo" && oxide_line == 0) {
                oxide_value = assignment.value;
                oxide_line = line_number;
            } else if (assignment.key == "type" && type_line == 0) {
                type_value = assignment.value;
                type_line = line_number;
            }
        }
    }

    if (card_line == 0)
        throw Error(where + " no .model card named " + pmos_card_name);
    if (type_line == 0 || std::strtod(type_value.c_str(), nullptr) != -1.0)
        throw Error(where + std::to_string(card_line) + ": card " + pmos_card_name + " is not marked type = -1 (PMOS)");
    if (oxide_line == 0)
        throw Error(where + std::to_string(card_line) + ": card " + pmos_card_name + " has no toxo");

    // Accept a number, optionally times the corner multiplier, which is left out
    const std::string oxide_where = where + std::to_string(oxide_line) + ": toxo '" + oxide_value + "'";
    char* end = nullptr;
    const double metres = std::strtod(oxide_value.c_str(), &end);
    if (end == oxide_value.c_str())
        throw Error(oxide_where + " does not start with a number");
    std::string rest = trim(std::string(end));
    if (!rest.empty()) {
        if (rest[0] != '*' || trim(rest.substr(1)) != pmos_oxide_multiplier)
            throw Error(oxide_where + " is not a number times " + pmos_oxide_multiplier);
    }

    // Check the unit, because PSP gives toxo in metres
    const double nanometres = metres * 1.0e9;
    if (!(nanometres >= 0.5 && nanometres <= 20.0))
        throw Error(oxide_where + " is not an oxide thickness in metres (" + format_number(nanometres) + " nm)");
    return nanometres;
}

}
