// -----------------------------------------------------------------------------
// noise_test.cpp    jitter estimate from a noise section
// -----------------------------------------------------------------------------
#include "noise.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <utility>

using namespace pll;
using nlohmann::json;

namespace {

constexpr double PI = 3.14159265358979323846;
constexpr double F_LOW = 10e3;
constexpr double F_HIGH = 62.5e6;

// Flat spectra, one sensitivity of 10 s/C at every kick (cumulative shifts of
// 0.1 ps for 10 fC), one stage a path with a 100 ps edge and 1 mA of drive
json flat(double density)
{
    return {{"offset_hz", {1e3, 1e10}}, {"current_a_per_rthz", {density, density}}};
}

json stage(double density)
{
    json result = flat(density);
    result["name"] = "stage";
    result["drive_amp"] = 1e-3;
    result["edge_first_s"] = 1e-9;
    result["edge_last_s"] = 1.06e-9;
    result["swing_share"] = 0.6;
    return result;
}

json section(double reference_hz = 125e6)
{
    json oscillator = {
        {"frequency_hz", 4e9},
        {"kick_coulomb", 1e-14},
        {"floor_hz", 1e8},
        {"kick_phase", {0.0, 0.25, 0.5, 0.75}},
        {"baseline_shift_s", 0.0},
        {"kick_shift_s", {1e-13, 2e-13, 3e-13, 4e-13}},
        {"bias_phase", {0.0, 0.5}},
        {"offset_hz", {1e3, 1e10}},
        {"tank_current_a_per_rthz", {{1e-11, 1e-11}, {1e-11, 1e-11}}},
        {"tank_sum_a_per_rthz", {{1.4e-11, 1.4e-11}, {1.4e-11, 1.4e-11}}},
    };
    json pump = flat(1e-11);
    pump["on_share"] = 0.03;
    json paths = json::array();
    for (const char* name : {"reference", "feedback", "output"}) {
        json path = {{"name", name}, {"rate_hz", std::string(name) == "output" ? 2e9 : reference_hz},
                     {"stages", {stage(5e-11)}}};
        paths.push_back(path);
    }
    return {{"temperature_c", 27.0}, {"oscillator", oscillator}, {"pump", pump}, {"paths", paths}};
}

LoopGain loop(double pump_amp, double reference_hz = 125e6, double ratio = 32)
{
    LoopGain gain;
    gain.pump_amp = pump_amp;
    gain.detector_gain = 1.0;
    gain.kvco_hz_per_v = 105e6;
    gain.r_ohm = 27e3;
    gain.c1_farad = 8e-12;
    gain.c2_farad = 0.53e-12;
    gain.ratio = ratio;
    gain.reference_hz = reference_hz;
    return gain;
}

double source(const std::vector<SourceJitter>& sources, const std::string& name)
{
    for (const SourceJitter& item : sources)
        if (item.name == name)
            return item.rms_s;
    ADD_FAILURE() << "no source " << name;
    return 0;
}

} // namespace

// =============================================================================
// Known answers
// =============================================================================

TEST(NoiseJitter, SourcesInOrder)
{
    const std::vector<SourceJitter> sources = jitter(loop(220e-6), section(), F_LOW, F_HIGH);
    const std::vector<std::string> names = {"oscillator", "pump", "resistor", "reference", "feedback", "output"};
    ASSERT_EQ(sources.size(), names.size());
    for (size_t index = 0; index < names.size(); ++index) {
        EXPECT_EQ(sources[index].name, names[index]);
        EXPECT_GT(sources[index].rms_s, 0);
    }
}

TEST(NoiseJitter, OutputStageWhiteNoiseMatchesClosedForm)
{
    // window 50 ps to mid-swing, 2.5e-21 A^2/Hz, 2 GHz edges: flat timing noise
    const double timing = 50e-12 * 2.5e-21 / (2e9 * 1e-6);
    const double expected = std::sqrt(timing * (F_HIGH - F_LOW));
    const double rms = source(jitter(loop(220e-6), section(), F_LOW, F_HIGH), "output");
    EXPECT_NEAR(rms, expected, 1e-6 * expected);
}

TEST(NoiseJitter, OscillatorWithoutLoopMatchesClosedForm)
{
    // A loop of negligible gain leaves the free-running oscillator: both tank
    // nodes, h = 10 s/C and S = 1e-22 A^2/Hz give 2 h^2 S / (2 pi f)^2.
    const double a = 2 * 10.0 * 10.0 * 1e-22 / (4 * PI * PI);
    const double expected = std::sqrt(a * (1 / F_LOW - 1 / F_HIGH));
    const double rms = source(jitter(loop(1e-12), section(), F_LOW, F_HIGH), "oscillator");
    EXPECT_NEAR(rms, expected, 1e-3 * expected);

    const double carrier = 4e9;
    const double phase_noise = 2 * PI * carrier * 2 * PI * carrier * a / (1e6 * 1e6) / 2;
    EXPECT_NEAR(oscillator_phase_noise_dbc(section(), 1e6), 10 * std::log10(phase_noise), 1e-6);
}

TEST(NoiseJitter, CommonModeFlickerMatchesClosedForm)
{
    // Summed current flat at d below the band's top and gone at the floor
    // frequency; h + h(phase + 1/2) = 20 s/C and a quarter of d^2 each node
    // give 100 d^2 / (2 pi f)^2. The white part is switched off.
    const double d = 3e-10;
    json flicker = section();
    flicker["oscillator"]["offset_hz"] = {1e3, 62.5e6, 1e8, 1e10};
    flicker["oscillator"]["tank_current_a_per_rthz"] = {{0.0, 0.0, 0.0, 0.0}, {0.0, 0.0, 0.0, 0.0}};
    flicker["oscillator"]["tank_sum_a_per_rthz"] = {{d, d, 0.0, 0.0}, {d, d, 0.0, 0.0}};
    const double a = 100 * d * d / (4 * PI * PI);
    const double expected = std::sqrt(a * (1 / F_LOW - 1 / F_HIGH));
    const double rms = source(jitter(loop(1e-12), flicker, F_LOW, F_HIGH), "oscillator");
    EXPECT_NEAR(rms, expected, 1e-3 * expected);
}

TEST(NoiseJitter, KickChargeScalesTheSensitivity)
{
    json half = section();
    half["oscillator"]["kick_coulomb"] = 0.5e-14;
    const double base = source(jitter(loop(220e-6), section(), F_LOW, F_HIGH), "oscillator");
    const double doubled = source(jitter(loop(220e-6), half, F_LOW, F_HIGH), "oscillator");
    EXPECT_NEAR(doubled / base, 2.0, 1e-9);
}

TEST(NoiseJitter, FlickerFollowsTheOnShareSquared)
{
    // a pump spectrum whose only excess is low-frequency flicker
    json only_flicker = section();
    only_flicker["pump"]["current_a_per_rthz"] = {1e-9, 0.0};
    json longer = only_flicker;
    longer["pump"]["on_share"] = 0.06;
    const double base = source(jitter(loop(220e-6), only_flicker, F_LOW, F_HIGH), "pump");
    const double twice = source(jitter(loop(220e-6), longer, F_LOW, F_HIGH), "pump");
    EXPECT_NEAR(twice / base, 2.0, 1e-9);

    // white noise follows the share itself
    json white = section();
    white["pump"]["on_share"] = 0.06;
    EXPECT_NEAR(source(jitter(loop(220e-6), white, F_LOW, F_HIGH), "pump") /
                    source(jitter(loop(220e-6), section(), F_LOW, F_HIGH), "pump"),
                std::sqrt(2.0), 1e-9);
}

TEST(NoiseJitter, BandTopIsHalfTheReferenceRate)
{
    EXPECT_DOUBLE_EQ(jitter_band_top(125e6), 62.5e6);
    EXPECT_DOUBLE_EQ(jitter_band_top(100e6), 50e6);
    EXPECT_THROW(jitter_band_top(0.0), NoiseError);
    EXPECT_THROW(jitter_band_top(-100e6), NoiseError);
    EXPECT_THROW(jitter_band_top(std::nan("")), NoiseError);
    EXPECT_THROW(jitter_band_top(HUGE_VAL), NoiseError);
}

TEST(NoiseJitter, ReferenceAndFeedbackScaleWithTheRatio)
{
    // Far inside the loop the output follows the reference, so each path's
    // S_phi at 4 GHz is N^2 times its phase noise at fref: the stage's 50 ps
    // window, 2.5e-21 A^2/Hz and 1 mA give 50 ps 2.5e-21 / (fref 1e-6) s^2/Hz.
    const double offset = 1e4;
    for (const auto& [reference_hz, ratio] : {std::pair{100e6, 40.0}, std::pair{125e6, 32.0}}) {
        const double timing = 50e-12 * 2.5e-21 / (reference_hz * 1e-6);
        const double omega = 2 * PI * reference_hz;
        const double expected = ratio * ratio * omega * omega * timing;
        const std::vector<SourcePhaseNoise> spectra =
            phase_noise(loop(220e-6, reference_hz, ratio), section(reference_hz), {offset});
        ASSERT_EQ(spectra.size(), 6u);
        EXPECT_EQ(spectra[3].name, "reference");
        EXPECT_EQ(spectra[4].name, "feedback");
        EXPECT_NEAR(spectra[3].rad2_per_hz[0], expected, 1e-3 * expected) << ratio;
        EXPECT_NEAR(spectra[4].rad2_per_hz[0], expected, 1e-3 * expected) << ratio;
    }

    // N = 40 at 100 MHz against N = 32 at 125 MHz: 40^2 100^2 / 100 over 32^2 125^2 / 125
    const double low = phase_noise(loop(220e-6, 100e6, 40), section(100e6), {offset})[3].rad2_per_hz[0];
    const double high = phase_noise(loop(220e-6), section(), {offset})[3].rad2_per_hz[0];
    EXPECT_NEAR(low / high, 1.25, 2e-3);
}

TEST(NoiseJitter, TotalIsRootSumOfSquares)
{
    const std::vector<SourceJitter> sources = {{"one", 3e-13}, {"two", 4e-13}};
    EXPECT_NEAR(total_jitter(sources), 5e-13, 1e-25);
}

// =============================================================================
// Missing or garbled sections
// =============================================================================

TEST(NoiseSection, MissingSectionFails)
{
    EXPECT_THROW(jitter(loop(220e-6), json(), F_LOW, F_HIGH), NoiseError);
    EXPECT_THROW(jitter(loop(220e-6), json::object(), F_LOW, F_HIGH), NoiseError);
    for (const char* key : {"temperature_c", "oscillator", "pump", "paths"}) {
        json missing = section();
        missing.erase(key);
        EXPECT_THROW(jitter(loop(220e-6), missing, F_LOW, F_HIGH), NoiseError) << key;
    }
    json no_feedback = section();
    no_feedback["paths"].erase(1);
    EXPECT_THROW(jitter(loop(220e-6), no_feedback, F_LOW, F_HIGH), NoiseError);
}

TEST(NoiseSection, PathRateOtherThanTheReferenceFails)
{
    // the 125 MHz mode's section read in a 100 MHz loop, and the other way round
    EXPECT_THROW(jitter(loop(220e-6, 100e6, 40), section(125e6), F_LOW, 50e6), NoiseError);
    EXPECT_THROW(jitter(loop(220e-6), section(100e6), F_LOW, F_HIGH), NoiseError);
    json reference_off = section(100e6);
    reference_off["paths"][0]["rate_hz"] = 125e6;
    EXPECT_THROW(jitter(loop(220e-6, 100e6, 40), reference_off, F_LOW, 50e6), NoiseError);
    EXPECT_NO_THROW(jitter(loop(220e-6, 100e6, 40), section(100e6), F_LOW, 50e6));
}

TEST(NoiseSection, GarbledSectionFails)
{
    auto fails = [](const json& broken) {
        EXPECT_THROW(jitter(loop(220e-6), broken, F_LOW, F_HIGH), NoiseError) << broken.dump();
    };
    json broken = section();
    broken["oscillator"]["kick_shift_s"] = "0.1 ps";
    fails(broken);

    broken = section();
    broken["oscillator"]["kick_shift_s"] = {1e-13, 2e-13};
    fails(broken);

    broken = section();
    broken["oscillator"]["tank_current_a_per_rthz"] = {{1e-11, 1e-11}};
    fails(broken);

    broken = section();
    broken["oscillator"]["bias_phase"] = {0.5, 0.0};
    fails(broken);

    broken = section();
    broken["oscillator"].erase("tank_sum_a_per_rthz");
    fails(broken);

    broken = section();
    broken["pump"]["current_a_per_rthz"] = {1e-11, -1e-11};
    fails(broken);

    broken = section();
    broken["pump"]["offset_hz"] = {1e10, 1e3};
    fails(broken);

    broken = section();
    broken["pump"]["on_share"] = 1.5;
    fails(broken);

    broken = section();
    broken["paths"][0]["name"] = "spine";
    fails(broken);

    broken = section();
    broken["paths"][2]["stages"][0]["edge_last_s"] = 0.9e-9;
    fails(broken);

    broken = section();
    broken["paths"][1]["stages"][0]["drive_amp"] = 0.0;
    fails(broken);

    broken = section();
    broken["temperature_c"] = -300.0;
    fails(broken);
}

// =============================================================================
// Sections written by the characterisation
// =============================================================================

// Each corner's measured section, in a loop of 220.8 uA and 105 MHz/V, gives
// a finite positive figure for every source.
TEST(NoiseSection, MeasuredSectionsRead)
{
    for (const char* corner : {"tt", "ss", "ff"}) {
        const std::string path = std::string("tests/cases/noise_") + corner + ".json";
        std::ifstream file(path);
        ASSERT_TRUE(file) << path;
        const json section = json::parse(file);
        const std::vector<SourceJitter> sources = jitter(loop(220.8e-6), section, F_LOW, F_HIGH);
        ASSERT_EQ(sources.size(), 6u) << path;
        for (const SourceJitter& item : sources)
            EXPECT_TRUE(std::isfinite(item.rms_s) && item.rms_s > 0) << path << " " << item.name;
        EXPECT_TRUE(std::isfinite(oscillator_phase_noise_dbc(section, 1e6))) << path;
    }
}

// =============================================================================
// Phase noise by source
// =============================================================================

namespace {

// rms jitter of a sampled S_phi by the trapezoid rule on ln f
double integrated(const std::vector<double>& offsets, const std::vector<double>& density)
{
    double sum = 0;
    for (size_t k = 1; k < offsets.size(); ++k)
        sum += 0.5 * (density[k] * offsets[k] + density[k - 1] * offsets[k - 1]) *
               std::log(offsets[k] / offsets[k - 1]);
    return std::sqrt(sum) / (2 * PI * 4e9);
}

} // namespace

TEST(PhaseNoise, EachSourceIntegratesToItsJitter)
{
    std::ifstream file("tests/cases/noise_tt.json");
    ASSERT_TRUE(file);
    const json measured = json::parse(file);
    const std::vector<double> offsets = log_offsets(F_LOW, F_HIGH, 200);
    for (const json& noise : {section(), measured}) {
        const std::vector<SourceJitter> sources = jitter(loop(220.8e-6), noise, F_LOW, F_HIGH);
        const std::vector<SourcePhaseNoise> spectra = phase_noise(loop(220.8e-6), noise, offsets);
        ASSERT_EQ(spectra.size(), sources.size());
        for (size_t index = 0; index < sources.size(); ++index) {
            EXPECT_EQ(spectra[index].name, sources[index].name);
            EXPECT_NEAR(integrated(offsets, spectra[index].rad2_per_hz), sources[index].rms_s,
                        1e-3 * sources[index].rms_s)
                << sources[index].name;
        }
    }
}

TEST(PhaseNoise, OutputStageMatchesClosedForm)
{
    // the output path's flat timing noise, (2 pi 4 GHz)^2 50 ps 2.5e-21 / (2 GHz 1e-6)
    const double omega = 2 * PI * 4e9;
    const double expected = omega * omega * 50e-12 * 2.5e-21 / (2e9 * 1e-6);
    const std::vector<SourcePhaseNoise> spectra = phase_noise(loop(220e-6), section(), {1e4, 1e6, 5e7});
    ASSERT_EQ(spectra.back().name, "output");
    for (double value : spectra.back().rad2_per_hz)
        EXPECT_NEAR(value, expected, 1e-9 * expected);

    // a loop of negligible gain leaves the free-running oscillator, 2 L(f) at 1 MHz
    const std::vector<SourcePhaseNoise> free = phase_noise(loop(1e-12), section(), {1e6});
    EXPECT_NEAR(10 * std::log10(free.front().rad2_per_hz[0] / 2), oscillator_phase_noise_dbc(section(), 1e6),
                1e-3);
}

TEST(PhaseNoise, TableKnownAnswer)
{
    // 2e-12 rad^2/Hz is -120 dBc/Hz, and two of them sum to -116.990 dBc/Hz
    const std::vector<SourcePhaseNoise> sources = {{"one", {2e-12, 2e-10}}, {"two", {2e-12, 2e-11}}};
    std::ostringstream text;
    write_phase_noise(text, {1e4, 1e5}, sources);
    std::istringstream lines(text.str());
    std::string line;
    std::getline(lines, line);
    EXPECT_EQ(line[0], '#');
    std::getline(lines, line);
    EXPECT_EQ(line, "# offset_hz one two total");
    std::getline(lines, line);
    EXPECT_EQ(line, "10000.0 -120.000 -120.000 -116.990");
    std::getline(lines, line);
    EXPECT_EQ(line, "100000.0 -100.000 -110.000 -99.586");
    EXPECT_FALSE(std::getline(lines, line));
}

TEST(PhaseNoise, OffsetsSpanTheBand)
{
    const std::vector<double> offsets = log_offsets(1e4, 1e6, 10);
    ASSERT_EQ(offsets.size(), 21u);
    EXPECT_DOUBLE_EQ(offsets.front(), 1e4);
    EXPECT_DOUBLE_EQ(offsets.back(), 1e6);
    EXPECT_NEAR(offsets[10], 1e5, 1e-6);
    EXPECT_NEAR(offsets[1] / offsets[0], std::pow(10.0, 0.1), 1e-12);

    // a band that is not a whole number of steps keeps its top
    const std::vector<double> uneven = log_offsets(F_LOW, F_HIGH, 20);
    EXPECT_EQ(uneven.size(), 77u);
    EXPECT_DOUBLE_EQ(uneven.back(), F_HIGH);
    EXPECT_LT(uneven[uneven.size() - 2], F_HIGH);
}

TEST(PhaseNoise, BadOffsetsOrTablesFail)
{
    EXPECT_THROW(log_offsets(0.0, 1e6, 10), NoiseError);
    EXPECT_THROW(log_offsets(1e6, 1e4, 10), NoiseError);
    EXPECT_THROW(log_offsets(1e4, 1e6, 0), NoiseError);

    EXPECT_THROW(phase_noise(loop(220e-6), section(), {}), NoiseError);
    EXPECT_THROW(phase_noise(loop(220e-6), section(), {1e6, 1e5}), NoiseError);
    EXPECT_THROW(phase_noise(loop(220e-6), section(), {-1e4, 1e5}), NoiseError);
    EXPECT_THROW(phase_noise(loop(220e-6), json::object(), {1e4}), NoiseError);

    std::ostringstream text;
    EXPECT_THROW(write_phase_noise(text, {1e4, 1e5}, {{"one", {2e-12}}}), NoiseError);
    EXPECT_THROW(write_phase_noise(text, {1e4}, {{"one", {0.0}}}), NoiseError);
    EXPECT_THROW(write_phase_noise(text, {1e4}, {}), NoiseError);
}
