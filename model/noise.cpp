// -----------------------------------------------------------------------------
// noise.cpp    jitter estimate from the characterised noise sources
// -----------------------------------------------------------------------------
#include "noise.hpp"

#include "measure/checks.hpp"
#include "measure/jitter.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <functional>
#include <utility>

namespace pll {

namespace {

using nlohmann::json;

constexpr double PI = 3.14159265358979323846;
constexpr double BOLTZMANN = 1.380649e-23;
constexpr double ZERO_CELSIUS = 273.15;
constexpr double RATE_TOLERANCE = 1e-9;

// =============================================================================
// Reading the section
// =============================================================================

const json& field(const json& parent, const std::string& key, const std::string& where)
{
    if (!parent.is_object())
        throw NoiseError("noise section: " + where + " is not an object");
    const auto item = parent.find(key);
    if (item == parent.end())
        throw NoiseError("noise section: missing " + where + "." + key);
    return *item;
}

double number(const json& parent, const std::string& key, const std::string& where)
{
    const json& item = field(parent, key, where);
    if (!item.is_number())
        throw NoiseError("noise section: " + where + "." + key + " is not a number");
    const double value = item.get<double>();
    if (!std::isfinite(value))
        throw NoiseError("noise section: " + where + "." + key + " is not finite");
    return value;
}

double positive(const json& parent, const std::string& key, const std::string& where)
{
    const double value = number(parent, key, where);
    if (value <= 0)
        throw NoiseError("noise section: " + where + "." + key + " must be positive");
    return value;
}

std::vector<double> numbers(const json& item, const std::string& where)
{
    if (!item.is_array() || item.empty())
        throw NoiseError("noise section: " + where + " is not a list of numbers");
    std::vector<double> values;
    for (const json& value : item) {
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw NoiseError("noise section: " + where + " holds an entry that is not a finite number");
        values.push_back(value.get<double>());
    }
    return values;
}

std::vector<double> numbers(const json& parent, const std::string& key, const std::string& where)
{
    return numbers(field(parent, key, where), where + "." + key);
}

// Noise current density against frequency, A/sqrt(Hz)
class Spectrum {
public:
    Spectrum(std::vector<double> frequency, std::vector<double> density, const std::string& where)
        : frequency_(std::move(frequency)), density_(std::move(density))
    {
        if (frequency_.size() < 2 || frequency_.size() != density_.size())
            throw NoiseError("noise section: " + where + " needs two or more frequencies, one density each");
        for (size_t index = 0; index < frequency_.size(); ++index) {
            if (frequency_[index] <= 0 || (index > 0 && frequency_[index] <= frequency_[index - 1]))
                throw NoiseError("noise section: " + where + " frequencies must be positive and rising");
            if (density_[index] < 0)
                throw NoiseError("noise section: " + where + " holds a negative density");
        }
    }

    // A^2/Hz, interpolated on a log frequency scale
    double power(double f_hz) const
    {
        if (f_hz < frequency_.front() || f_hz > frequency_.back())
            throw NoiseError("noise spectrum does not cover " + std::to_string(f_hz) + " Hz");
        const size_t upper = std::max<size_t>(
            1, std::lower_bound(frequency_.begin(), frequency_.end(), f_hz) - frequency_.begin());
        const double share = std::log(f_hz / frequency_[upper - 1]) /
                             std::log(frequency_[upper] / frequency_[upper - 1]);
        const double density = density_[upper - 1] + share * (density_[upper] - density_[upper - 1]);
        return density * density;
    }

    // The white floor, A^2/Hz
    double floor() const
    {
        const double lowest = *std::min_element(density_.begin(), density_.end());
        return lowest * lowest;
    }

    // Flicker above the floor, A^2/Hz
    double excess(double f_hz, double floor_power) const
    {
        return std::max(power(f_hz) - floor_power, 0.0);
    }

private:
    std::vector<double> frequency_;
    std::vector<double> density_;
};

Spectrum spectrum(const json& parent, const std::string& key, const std::string& where)
{
    return Spectrum(numbers(parent, "offset_hz", where), numbers(parent, key, where), where + "." + key);
}

// Linear interpolation over one period of phase, phases in [0, 1) and rising
double periodic(const std::vector<double>& phase, const std::vector<double>& value, double at)
{
    const size_t count = phase.size();
    const double x = at - std::floor(at);
    for (size_t index = 0; index < count; ++index) {
        const size_t next = (index + 1) % count;
        const double start = phase[index];
        const double stop = next == 0 ? phase[0] + 1.0 : phase[next];
        const double y = x < start ? x + 1.0 : x;
        if (y >= start && y <= stop)
            return stop > start ? value[index] + (y - start) / (stop - start) * (value[next] - value[index])
                                : value[index];
    }
    throw NoiseError("phase " + std::to_string(at) + " falls outside the bias points");
}

void check_phases(const std::vector<double>& phase, const std::string& where)
{
    for (size_t index = 0; index < phase.size(); ++index)
        if (phase[index] < 0 || phase[index] >= 1 || (index > 0 && phase[index] <= phase[index - 1]))
            throw NoiseError("noise section: " + where + " must rise within [0, 1)");
}

using Density = std::function<double(double)>;

// =============================================================================
// Oscillator: impulse sensitivity and tank noise current
// =============================================================================

// Timing noise of the free-running oscillator, s^2/Hz. Each kick's own shift
// over its charge is the sensitivity h(phase) of OUTP in s/C, and OUTN's is
// h half a cycle later. White current S(phase) into either node gives
// <h^2 S> / (2 pi f)^2. Flicker varies slowly against the cycle, so only its
// common-mode part, a quarter of the summed current's excess over the floor,
// moves the phase: <(h(phase) + h(phase + 1/2)) sqrt(S_sum / 4)>^2 / (2 pi f)^2.
Density oscillator_noise(const json& section)
{
    const std::string where = "oscillator";
    const json& oscillator = field(section, where, "noise");
    const double carrier = positive(oscillator, "frequency_hz", where);
    const double charge = positive(oscillator, "kick_coulomb", where);
    const double floor_hz = positive(oscillator, "floor_hz", where);
    const std::vector<double> kick_phase = numbers(oscillator, "kick_phase", where);
    const std::vector<double> shift = numbers(oscillator, "kick_shift_s", where);
    const std::vector<double> bias_phase = numbers(oscillator, "bias_phase", where);
    check_phases(kick_phase, where + ".kick_phase");
    check_phases(bias_phase, where + ".bias_phase");
    if (shift.size() != kick_phase.size())
        throw NoiseError("noise section: oscillator needs one kick_shift_s for each kick_phase");

    std::vector<double> sensitivity;
    double before = number(oscillator, "baseline_shift_s", where);
    for (double after : shift) {
        sensitivity.push_back((after - before) / charge);
        before = after;
    }
    std::vector<double> common;
    for (size_t kick = 0; kick < sensitivity.size(); ++kick)
        common.push_back(sensitivity[kick] + periodic(kick_phase, sensitivity, kick_phase[kick] + 0.5));

    const std::vector<double> offsets = numbers(oscillator, "offset_hz", where);
    auto spectra = [&](const std::string& key) {
        const json& list = field(oscillator, key, where);
        if (!list.is_array() || list.size() != bias_phase.size())
            throw NoiseError("noise section: oscillator needs one " + key + " spectrum for each bias_phase");
        std::vector<Spectrum> result;
        for (const json& item : list)
            result.emplace_back(offsets, numbers(item, where + "." + key), where + "." + key);
        return result;
    };
    const std::vector<Spectrum> node = spectra("tank_current_a_per_rthz");
    const std::vector<Spectrum> sum = spectra("tank_sum_a_per_rthz");

    std::vector<double> white_at_bias;
    std::vector<double> floor_at_bias;
    for (size_t index = 0; index < bias_phase.size(); ++index) {
        white_at_bias.push_back(node[index].power(carrier));
        floor_at_bias.push_back(sum[index].power(floor_hz));
    }
    double white = 0;
    for (size_t kick = 0; kick < sensitivity.size(); ++kick)
        white += sensitivity[kick] * sensitivity[kick] * periodic(bias_phase, white_at_bias, kick_phase[kick]);
    white *= 2.0 / sensitivity.size();

    return [=](double f) {
        std::vector<double> flicker_at_bias;
        for (size_t index = 0; index < sum.size(); ++index)
            flicker_at_bias.push_back(std::sqrt(sum[index].excess(f, floor_at_bias[index]) / 4.0));
        double weighted = 0;
        for (size_t kick = 0; kick < common.size(); ++kick)
            weighted += common[kick] * periodic(bias_phase, flicker_at_bias, kick_phase[kick]);
        weighted /= common.size();
        const double omega = 2.0 * PI * f;
        return (white + weighted * weighted) / (omega * omega);
    };
}

// =============================================================================
// Pump
// =============================================================================

// Current noise on VCTL, A^2/Hz. The pump reaches VCTL only while UP and DN
// overlap (share d of the cycle): the white part is gated to d S, the slow
// flicker to its mean, d^2 S.
Density pump_noise(const json& section)
{
    const std::string where = "pump";
    const json& pump = field(section, where, "noise");
    const double on = positive(pump, "on_share", where);
    if (on > 1)
        throw NoiseError("noise section: pump.on_share must not exceed 1");
    const Spectrum current = spectrum(pump, "current_a_per_rthz", where);
    const double floor = current.floor();
    return [=](double f) { return on * floor + on * on * current.excess(f, floor); };
}

// =============================================================================
// Edge paths
// =============================================================================

// Timing noise of one path, s^2/Hz, the sum of its stages' densities from the
// measurement library (measure::stage_timing_density). A path that the PFD
// samples once a reference cycle is held to the loop's own rate, so that a
// section measured in one mode is not read in the other.
Density path_noise(const json& path, const std::string& where, double sampled_hz = 0)
{
    const double rate = positive(path, "rate_hz", where);
    if (sampled_hz > 0 && std::abs(rate / sampled_hz - 1.0) > RATE_TOLERANCE)
        throw NoiseError("noise section: " + where + ".rate_hz is " + std::to_string(rate) +
                         " Hz, not the loop's reference rate of " + std::to_string(sampled_hz) + " Hz");
    const json& stages = field(path, "stages", where);
    if (!stages.is_array() || stages.empty())
        throw NoiseError("noise section: " + where + ".stages is not a list of stages");

    std::vector<measure::SwitchingStage> list;
    for (size_t index = 0; index < stages.size(); ++index) {
        const json& stage = stages[index];
        const std::string name = where + ".stages[" + std::to_string(index) + "]";
        const double first = number(stage, "edge_first_s", name);
        const double last = number(stage, "edge_last_s", name);
        const double share = positive(stage, "swing_share", name);
        if (!(last > first) || share > 1)
            throw NoiseError("noise section: " + name + " needs edge_last_s after edge_first_s and a "
                             "swing_share up to 1");
        spectrum(stage, "current_a_per_rthz", name);
        list.push_back({numbers(stage, "offset_hz", name),
                        numbers(stage, "current_a_per_rthz", name), last - first, share,
                        positive(stage, "drive_amp", name)});
    }

    return [=](double f) {
        double sum = 0;
        try {
            for (const measure::SwitchingStage& stage : list)
                sum += measure::stage_timing_density(stage, rate, f);
        } catch (const measure::MeasureError& error) {
            throw NoiseError("noise section: " + where + ": " + error.what());
        }
        return sum;
    };
}

} // namespace

// =============================================================================
// Phase noise at the output
// =============================================================================

namespace {

// S_phi(f) of each source at the output carrier, rad^2/Hz, in the order of
// the printed figures
std::vector<std::pair<std::string, Density>> output_phase_noise(const LoopGain& gain,
                                                                const nlohmann::json& noise)
{
    if (!noise.is_object() || noise.empty())
        throw NoiseError("noise section is missing or empty");
    const double carrier = gain.ratio * gain.reference_hz;
    const double kelvin = number(noise, "temperature_c", "noise") + ZERO_CELSIUS;
    if (kelvin <= 0)
        throw NoiseError("noise section: temperature_c is below absolute zero");

    const Density oscillator = oscillator_noise(noise);
    const Density pump = pump_noise(noise);
    const double resistor = 4.0 * BOLTZMANN * kelvin * gain.r_ohm;

    Density reference, feedback, output;
    const json& paths = field(noise, "paths", "noise");
    if (!paths.is_array())
        throw NoiseError("noise section: paths is not a list");
    for (size_t index = 0; index < paths.size(); ++index) {
        const json& path = paths[index];
        const json& name = field(path, "name", "paths[" + std::to_string(index) + "]");
        const std::string label = name.is_string() ? name.get<std::string>() : std::string();
        Density* slot = label == "reference" ? &reference
                        : label == "feedback" ? &feedback
                        : label == "output"   ? &output
                                              : nullptr;
        if (!slot)
            throw NoiseError("noise section: unknown path '" + label + "'");
        if (*slot)
            throw NoiseError("noise section: path '" + label + "' given twice");
        *slot = path_noise(path, "paths." + label, slot == &output ? 0.0 : gain.reference_hz);
    }
    if (!reference || !feedback || !output)
        throw NoiseError("noise section: paths need reference, feedback and output");

    // Timing noise is taken to phase at the output carrier, N fref, so the
    // reference and feedback paths enter at N^2 times their phase noise at fref.
    const double omega = 2.0 * PI * carrier;
    auto at_output = [omega](Density timing) -> Density {
        return [omega, timing](double f) { return omega * omega * timing(f); };
    };
    auto squared = [](std::complex<double> value) { return std::norm(value); };

    return {
        {"oscillator", at_output([=](double f) { return squared(oscillator_transfer(gain, f)) * oscillator(f); })},
        {"pump", at_output([=](double f) { return squared(pump_transfer(gain, f)) * pump(f); })},
        {"resistor", at_output([=](double f) { return squared(resistor_transfer(gain, f)) * resistor; })},
        {"reference", at_output([=](double f) { return squared(reference_transfer(gain, f)) * reference(f); })},
        {"feedback", at_output([=](double f) { return squared(reference_transfer(gain, f)) * feedback(f); })},
        {"output", at_output(output)},
    };
}

} // namespace

// =============================================================================
// Jitter at the output
// =============================================================================

double jitter_band_top(double reference_hz)
{
    if (!(reference_hz > 0) || !std::isfinite(reference_hz))
        throw NoiseError("the jitter band needs a finite positive reference rate");
    return 0.5 * reference_hz;
}

std::vector<SourceJitter> jitter(const LoopGain& gain, const nlohmann::json& noise, double f_low,
                                 double f_high)
{
    const double carrier = gain.ratio * gain.reference_hz;
    std::vector<SourceJitter> result;
    for (const auto& [name, density] : output_phase_noise(gain, noise))
        result.push_back({name, rms_jitter(density, f_low, f_high, carrier)});
    return result;
}

std::vector<SourcePhaseNoise> phase_noise(const LoopGain& gain, const nlohmann::json& noise,
                                          const std::vector<double>& offsets_hz)
{
    if (offsets_hz.empty())
        throw NoiseError("phase noise needs one or more offsets");
    for (size_t index = 0; index < offsets_hz.size(); ++index)
        if (!(offsets_hz[index] > 0) || !std::isfinite(offsets_hz[index]) ||
            (index > 0 && offsets_hz[index] <= offsets_hz[index - 1]))
            throw NoiseError("phase noise offsets must be finite, positive and rising");

    std::vector<SourcePhaseNoise> result;
    for (const auto& [name, density] : output_phase_noise(gain, noise)) {
        SourcePhaseNoise source{name, {}};
        for (double offset : offsets_hz) {
            const double value = density(offset);
            if (!std::isfinite(value) || value < 0)
                throw NoiseError("phase noise of " + name + " is negative or not finite at " +
                                 std::to_string(offset) + " Hz");
            source.rad2_per_hz.push_back(value);
        }
        result.push_back(std::move(source));
    }
    return result;
}

std::vector<double> log_offsets(double f_low, double f_high, int points_per_decade)
{
    if (!(f_low > 0) || !(f_high > f_low) || !std::isfinite(f_high) || points_per_decade < 1)
        throw NoiseError("offsets need 0 < f_low < f_high and a point or more a decade");
    const int intervals =
        std::max(1, static_cast<int>(std::ceil(std::log10(f_high / f_low) * points_per_decade)));
    std::vector<double> offsets;
    for (int index = 0; index < intervals; ++index)
        offsets.push_back(f_low * std::pow(f_high / f_low, static_cast<double>(index) / intervals));
    offsets.push_back(f_high);
    return offsets;
}

void write_phase_noise(std::ostream& output, const std::vector<double>& offsets_hz,
                       const std::vector<SourcePhaseNoise>& sources)
{
    if (sources.empty())
        throw NoiseError("no source to write");
    for (const SourcePhaseNoise& source : sources)
        if (source.rad2_per_hz.size() != offsets_hz.size())
            throw NoiseError("source " + source.name + " has " + std::to_string(source.rad2_per_hz.size()) +
                             " points for " + std::to_string(offsets_hz.size()) + " offsets");

    auto dbc = [](double rad2_per_hz) {
        if (!(rad2_per_hz > 0) || !std::isfinite(rad2_per_hz))
            throw NoiseError("phase noise must be finite and positive to be written in dBc/Hz");
        return 10.0 * std::log10(rad2_per_hz / 2.0);
    };

    output << "# L(f) in dBc/Hz at the output carrier, an estimate from device noise and sensitivities\n";
    output << "# offset_hz";
    for (const SourcePhaseNoise& source : sources)
        output << " " << source.name;
    output << " total\n";
    output.setf(std::ios::fixed, std::ios::floatfield);
    for (size_t row = 0; row < offsets_hz.size(); ++row) {
        double total = 0;
        output.precision(1);
        output << offsets_hz[row];
        output.precision(3);
        for (const SourcePhaseNoise& source : sources) {
            output << " " << dbc(source.rad2_per_hz[row]);
            total += source.rad2_per_hz[row];
        }
        output << " " << dbc(total) << "\n";
    }
    if (!output)
        throw NoiseError("writing the phase noise table failed");
}

double oscillator_phase_noise_dbc(const nlohmann::json& noise, double offset_hz)
{
    if (!noise.is_object() || noise.empty())
        throw NoiseError("noise section is missing or empty");
    if (!(offset_hz > 0) || !std::isfinite(offset_hz))
        throw NoiseError("offset must be finite and positive");
    const double carrier = positive(field(noise, "oscillator", "noise"), "frequency_hz", "oscillator");
    const double omega = 2.0 * PI * carrier;
    const double phase_noise = omega * omega * oscillator_noise(noise)(offset_hz);
    return 10.0 * std::log10(phase_noise / 2.0);
}

double total_jitter(const std::vector<SourceJitter>& sources)
{
    double sum = 0;
    for (const SourceJitter& source : sources)
        sum += source.rms_s * source.rms_s;
    return std::sqrt(sum);
}

} // namespace pll
