// -----------------------------------------------------------------------------
// parameters.hpp    loop model parameters from the JSON file
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace pll {

constexpr int BAND_COUNT = 16;
constexpr int TRIM_COUNT = 16;

// Feedback ratios of the two reference modes, selected by the RATE pin
constexpr int RATIO_125MHZ = 32;
constexpr int RATIO_100MHZ = 40;

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A band listed with empty lists was not measured, and a run that reaches it
// cannot go on
struct MissingBand : ParameterError {
    explicit MissingBand(int band);
    int band;
};

struct FilterParameters {
    double r_ohm = 0;
    double c1_farad = 0;
    double c2_farad = 0;
};

struct PresetParameters {
    double v_low = 0;
    double v_high = 0;
    double ladder_ohm = 0;
};

struct BandTable {
    int band = 0;
    std::vector<double> vctl;              // empty when the band was not measured
    std::vector<double> frequency_hz;
    double vctl_farad = 0;
};

// FB lateness at the PFD inputs at which a cycle's net pump charge is zero,
// linear between points and flat beyond the ends
struct ZeroOffset {
    std::vector<double> vctl;
    std::vector<double> offset_s;

    double at(double level) const;
};

struct PumpParameters {
    std::array<double, TRIM_COUNT> up_amp{};
    std::array<double, TRIM_COUNT> down_amp{};
    double reset_s = 0;
    double detector_gain = 0;      // net charge slope against offset, over the pump current
    double compliance_low = 0;
    double compliance_high = 0;
    ZeroOffset zero_offset;
};

// Oscillator edge to FB at the PFD, and PFD input to the pump's switches
struct FeedbackParameters {
    double latency_s = 0;
    double pump_delay_s = 0;
};

// Oscillator control behind VCTL: (1 + s zero)/(1 + s pole)/(1 + s branch_pole)
struct VaractorParameters {
    double zero_s = 0;
    double pole_s = 0;
    double branch_pole_s = 0;      // zero where no series branch resistor is built
};

struct DividerParameters {
    double floor_hz = 0;
    double ceiling_hz = 0;
    double free_hz = 0;
};

struct Parameters {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double reference_hz = 0;
    int ratio = 0;
    FilterParameters filter;
    PresetParameters presets;
    std::vector<BandTable> oscillator;     // indexed by band
    PumpParameters pump;
    FeedbackParameters feedback;
    VaractorParameters varactor;
    DividerParameters divider;
    double startup_s = 0;
    nlohmann::json noise;                  // null when the file has none

    static Parameters from_json(const nlohmann::json& document);
    static Parameters load(const std::string& path);

    double reference_period() const { return 1.0 / reference_hz; }
    bool rate_high() const;                          // the RATE pin's level for this ratio
    const BandTable& table(int band) const;          // throws for a band not measured
    bool measured(int band) const;
    double frequency(int band, double vctl) const;   // throws outside the table
    double pump_mean(int trim) const;
};

}  // namespace pll
