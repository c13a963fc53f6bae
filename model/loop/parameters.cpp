// -----------------------------------------------------------------------------
// parameters.cpp    loop model parameters from the JSON file
// -----------------------------------------------------------------------------
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace pll {

namespace {

using nlohmann::json;

constexpr double MAX_VARACTOR_TIME = 1e-6;

// =============================================================================
// Field readers
// =============================================================================

const json& field(const json& object, const std::string& key, const std::string& where)
{
    if (!object.is_object())
        throw ParameterError(where + " is not an object");
    auto found = object.find(key);
    if (found == object.end())
        throw ParameterError("missing parameter " + where + "." + key);
    return *found;
}

double number(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_number())
        throw ParameterError("parameter " + where + "." + key + " is not a number");
    double result = value.get<double>();
    if (!std::isfinite(result))
        throw ParameterError("parameter " + where + "." + key + " is not finite");
    return result;
}

double positive(const json& object, const std::string& key, const std::string& where)
{
    double result = number(object, key, where);
    if (result <= 0)
        throw ParameterError("parameter " + where + "." + key + " must be positive");
    return result;
}

double not_negative(const json& object, const std::string& key, const std::string& where)
{
    double result = number(object, key, where);
    if (result < 0)
        throw ParameterError("parameter " + where + "." + key + " is negative");
    return result;
}

std::vector<double> numbers(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_array())
        throw ParameterError("parameter " + where + "." + key + " is not a list");
    std::vector<double> result;
    for (const json& item : value) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw ParameterError("parameter " + where + "." + key + " holds a non-number");
        result.push_back(item.get<double>());
    }
    return result;
}

// =============================================================================
// Sections
// =============================================================================

BandTable read_band(const json& entry, const std::string& where)
{
    BandTable table;
    double band = number(entry, "band", where);
    if (band != std::floor(band) || band < 0 || band >= BAND_COUNT)
        throw ParameterError(where + ".band is not a code 0 to 15");
    table.band = static_cast<int>(band);
    table.vctl = numbers(entry, "vctl", where);
    table.frequency_hz = numbers(entry, "frequency_hz", where);
    table.vctl_farad = number(entry, "vctl_farad", where);

    if (table.vctl.empty() && table.frequency_hz.empty())
        return table;
    if (table.vctl.size() < 2 || table.vctl.size() != table.frequency_hz.size())
        throw ParameterError(where + " needs two or more vctl and frequency_hz points of equal count,"
                                     " or none for a band not measured");
    for (std::size_t k = 1; k < table.vctl.size(); ++k)
        if (!(table.vctl[k] > table.vctl[k - 1]))
            throw ParameterError(where + ".vctl does not rise");
    for (double frequency : table.frequency_hz)
        if (frequency <= 0)
            throw ParameterError(where + ".frequency_hz holds a rate not above zero");
    if (table.vctl_farad < 0)
        throw ParameterError(where + ".vctl_farad is negative");
    return table;
}

std::array<double, TRIM_COUNT> trim_table(const json& pump, const std::string& key)
{
    std::vector<double> values = numbers(pump, key, "pump");
    if (values.size() != TRIM_COUNT)
        throw ParameterError("pump." + key + " needs 16 currents, one per TRIM");
    std::array<double, TRIM_COUNT> result{};
    for (int trim = 0; trim < TRIM_COUNT; ++trim) {
        if (values[trim] <= 0)
            throw ParameterError("pump." + key + " holds a current not above zero");
        result[trim] = values[trim];
    }
    return result;
}

ZeroOffset read_zero_offset(const json& pump, double vdd, double period)
{
    const std::string where = "pump.zero_offset";
    const json& entry = field(pump, "zero_offset", "pump");
    ZeroOffset offset;
    offset.vctl = numbers(entry, "vctl", where);
    offset.offset_s = numbers(entry, "offset_s", where);
    if (offset.vctl.size() < 2 || offset.vctl.size() != offset.offset_s.size())
        throw ParameterError(where + " needs two or more vctl and offset_s points of equal count");
    for (std::size_t k = 1; k < offset.vctl.size(); ++k)
        if (!(offset.vctl[k] > offset.vctl[k - 1]))
            throw ParameterError(where + ".vctl does not rise");
    if (offset.vctl.front() < 0 || offset.vctl.back() > vdd)
        throw ParameterError(where + ".vctl lies outside 0 to vdd");
    for (double value : offset.offset_s)
        if (std::abs(value) >= 0.5 * period)
            throw ParameterError(where + ".offset_s holds an offset of half a reference period or more");
    return offset;
}

}  // namespace

// =============================================================================
// Loading
// =============================================================================

Parameters Parameters::from_json(const json& document)
{
    Parameters parameters;
    const std::string top = "file";
    if (!document.is_object())
        throw ParameterError("parameter file is not a JSON object");

    const json& corner = field(document, "corner", top);
    if (!corner.is_string())
        throw ParameterError("parameter corner is not a string");
    parameters.corner = corner.get<std::string>();
    parameters.vdd = positive(document, "vdd", top);
    parameters.temp = number(document, "temp", top);
    parameters.reference_hz = positive(document, "reference_hz", top);
    double ratio = positive(document, "ratio", top);
    if (ratio != std::floor(ratio) || static_cast<int>(ratio) % 2 != 0)
        throw ParameterError("parameter ratio must be an even whole number");
    parameters.ratio = static_cast<int>(ratio);
    parameters.rate_high();

    const json& filter = field(document, "filter", top);
    parameters.filter.r_ohm = positive(filter, "r_ohm", "filter");
    parameters.filter.c1_farad = positive(filter, "c1_farad", "filter");
    parameters.filter.c2_farad = positive(filter, "c2_farad", "filter");

    const json& presets = field(document, "presets", top);
    parameters.presets.v_low = positive(presets, "v_low", "presets");
    parameters.presets.v_high = positive(presets, "v_high", "presets");
    parameters.presets.ladder_ohm = positive(presets, "ladder_ohm", "presets");
    if (parameters.presets.v_high <= parameters.presets.v_low)
        throw ParameterError("presets.v_high must lie above presets.v_low");

    const json& oscillator = field(document, "oscillator", top);
    if (!oscillator.is_array() || oscillator.size() != BAND_COUNT)
        throw ParameterError("oscillator needs one table for each of the 16 bands");
    parameters.oscillator.resize(BAND_COUNT);
    std::array<bool, BAND_COUNT> seen{};
    for (std::size_t k = 0; k < oscillator.size(); ++k) {
        BandTable table = read_band(oscillator[k], "oscillator[" + std::to_string(k) + "]");
        if (seen[table.band])
            throw ParameterError("oscillator lists band " + std::to_string(table.band) + " twice");
        seen[table.band] = true;
        parameters.oscillator[table.band] = std::move(table);
    }

    const json& pump = field(document, "pump", top);
    parameters.pump.up_amp = trim_table(pump, "up_amp");
    parameters.pump.down_amp = trim_table(pump, "down_amp");
    parameters.pump.reset_s = positive(pump, "reset_s", "pump");
    parameters.pump.detector_gain = positive(pump, "detector_gain", "pump");
    std::vector<double> compliance = numbers(pump, "compliance_v", "pump");
    if (compliance.size() != 2 || !(compliance[1] > compliance[0]))
        throw ParameterError("pump.compliance_v needs a low and a higher high limit");
    parameters.pump.compliance_low = compliance[0];
    parameters.pump.compliance_high = compliance[1];

    // An offset or a delay of half or a whole reference period, or a varactor
    // time constant of a microsecond, is taken for a value in the wrong unit
    const double period = parameters.reference_period();
    parameters.pump.zero_offset = read_zero_offset(pump, parameters.vdd, period);

    const json& feedback = field(document, "feedback", top);
    parameters.feedback.latency_s = positive(feedback, "latency_s", "feedback");
    parameters.feedback.pump_delay_s = not_negative(feedback, "pump_delay_s", "feedback");
    if (parameters.feedback.latency_s >= period || parameters.feedback.pump_delay_s >= period)
        throw ParameterError("feedback.latency_s and feedback.pump_delay_s must be under one reference period");

    const json& varactor = field(document, "varactor", top);
    parameters.varactor.zero_s = not_negative(varactor, "zero_s", "varactor");
    parameters.varactor.pole_s = positive(varactor, "pole_s", "varactor");
    parameters.varactor.branch_pole_s = not_negative(varactor, "branch_pole_s", "varactor");
    for (double time : {parameters.varactor.zero_s, parameters.varactor.pole_s, parameters.varactor.branch_pole_s})
        if (time >= MAX_VARACTOR_TIME)
            throw ParameterError("varactor time constants must be under 1 us");

    const json& divider = field(document, "divider", top);
    parameters.divider.floor_hz = positive(divider, "floor_hz", "divider");
    parameters.divider.ceiling_hz = positive(divider, "ceiling_hz", "divider");
    parameters.divider.free_hz = positive(divider, "free_hz", "divider");
    if (parameters.divider.ceiling_hz <= parameters.divider.floor_hz)
        throw ParameterError("divider.ceiling_hz must lie above divider.floor_hz");

    parameters.startup_s = number(document, "startup_s", top);
    if (parameters.startup_s < 0)
        throw ParameterError("parameter startup_s is negative");

    auto noise = document.find("noise");
    if (noise != document.end())
        parameters.noise = *noise;
    return parameters;
}

Parameters Parameters::load(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError("cannot open parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();

    json document;
    try {
        document = json::parse(text.str());
    } catch (const json::parse_error& error) {
        throw ParameterError("garbled parameter file " + path + ": " + error.what());
    }
    return from_json(document);
}

// =============================================================================
// Lookups
// =============================================================================

MissingBand::MissingBand(int band)
    : ParameterError("band " + std::to_string(band) + " was not measured: its oscillator table is empty"),
      band(band)
{
}

const BandTable& Parameters::table(int band) const
{
    if (!measured(band))
        throw MissingBand(band);
    return oscillator[band];
}

bool Parameters::measured(int band) const
{
    if (band < 0 || band >= static_cast<int>(oscillator.size()))
        throw ParameterError("no oscillator table for band " + std::to_string(band));
    return !oscillator[band].vctl.empty();
}

double Parameters::frequency(int band, double vctl) const
{
    // a drifted table's ends carry rounding of a few ulp
    const BandTable& entry = table(band);
    const double tolerance = 1e-12;
    if (vctl < entry.vctl.front() && vctl > entry.vctl.front() - tolerance)
        vctl = entry.vctl.front();
    if (vctl > entry.vctl.back() && vctl < entry.vctl.back() + tolerance)
        vctl = entry.vctl.back();
    if (vctl < entry.vctl.front() || vctl > entry.vctl.back())
        throw std::out_of_range("VCTL " + std::to_string(vctl) + " V lies outside the table of band "
                                + std::to_string(band));
    auto upper = std::upper_bound(entry.vctl.begin(), entry.vctl.end(), vctl);
    std::size_t k = std::min<std::size_t>(upper - entry.vctl.begin(), entry.vctl.size() - 1);
    std::size_t j = k - 1;
    double share = (vctl - entry.vctl[j]) / (entry.vctl[k] - entry.vctl[j]);
    return entry.frequency_hz[j] + share * (entry.frequency_hz[k] - entry.frequency_hz[j]);
}

double ZeroOffset::at(double level) const
{
    if (level <= vctl.front())
        return offset_s.front();
    if (level >= vctl.back())
        return offset_s.back();
    auto upper = std::upper_bound(vctl.begin(), vctl.end(), level);
    std::size_t k = upper - vctl.begin();
    std::size_t j = k - 1;
    double share = (level - vctl[j]) / (vctl[k] - vctl[j]);
    return offset_s[j] + share * (offset_s[k] - offset_s[j]);
}

bool Parameters::rate_high() const
{
    if (ratio == RATIO_125MHZ)
        return false;
    if (ratio == RATIO_100MHZ)
        return true;
    throw ParameterError("parameter ratio is " + std::to_string(ratio) + ", the feedback divider gives only " +
                         std::to_string(RATIO_125MHZ) + " (RATE low) or " + std::to_string(RATIO_100MHZ) +
                         " (RATE high)");
}

double Parameters::pump_mean(int trim) const
{
    if (trim < 0 || trim >= TRIM_COUNT)
        throw ParameterError("no pump current for TRIM " + std::to_string(trim));
    return 0.5 * (pump.up_amp[trim] + pump.down_amp[trim]);
}

}  // namespace pll
