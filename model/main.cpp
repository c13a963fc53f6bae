// -----------------------------------------------------------------------------
// main.cpp    pllmodel: calibration, margins, jitter and phase steps
// -----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "linear.hpp"
#include "loop/loop.hpp"
#include "loop/trace.hpp"
#include "measure/measure.hpp"
#include "noise.hpp"

namespace {

using namespace pll;

// =============================================================================
// Constants
// =============================================================================

// Registers of the logic
constexpr unsigned REGISTER_CTRL = 0;
constexpr unsigned REGISTER_BAND_SET = 2;
constexpr unsigned REGISTER_STATUS = 4;
constexpr unsigned REGISTER_BAND = 5;
constexpr unsigned REGISTER_TRIM = 6;
constexpr unsigned REGISTER_COUNT_L = 7;
constexpr unsigned REGISTER_COUNT_H = 8;
constexpr std::uint16_t CTRL_AUTO = 0x1;
constexpr std::uint16_t CTRL_RESTART = 0x2;
constexpr std::uint16_t CTRL_BAND_OVERRIDE = 0x4;
constexpr std::uint16_t STATUS_LOCK = 0x1;
constexpr std::uint16_t STATUS_DONE = 0x2;
constexpr std::uint16_t STATUS_FAIL = 0x4;

// Calibration runs
constexpr double LOCK_LIMIT = 200e-6;
constexpr double HOLD_AFTER_LOCK = 30e-6;
constexpr double SETTLE_TOLERANCE = 5e-12;
constexpr int HOLD_EDGES = 64;
constexpr double TRIM_RUN_LIMIT = 120e-6;

// Lock span above V_L, and the jitter band's foot (its top is half the reference rate)
constexpr double SPAN_LOW = 0.09;
constexpr double SPAN_HIGH = 0.60;
constexpr double JITTER_LOW = 10e3;

// Written records: trace sampling and spectrum points a decade
constexpr double TRACE_STEP = 20e-9;
constexpr int SPECTRUM_POINTS_PER_DECADE = 20;

// Step runs
constexpr double CORRECTION_CYCLES = 10;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct CalibrationFailed : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* USAGE =
    "usage: pllmodel PARAMS.json TASK [options]\n"
    "tasks: calibrate, margins, jitter, step, all\n"
    "options:\n"
    "  --expect-fail      a failing calibration is the expected result\n"
    "  --band B --trim T --vctl V   step start (default: the model's calibration)\n"
    "  --step-ps S        REF phase step, positive delays REF (default 200)\n"
    "  --at-ns A          time of the step (default 40)\n"
    "  --run-ns D         length of the step run (default 600)\n"
    "  --sample-ps P      VCTL sampling step of the output file (default 10)\n"
    "  --fb-late-ps L     FB delay of the ten-cycle correction run (default 20)\n"
    "  --output FILE      time course of the step run (default step.txt)\n"
    "  --trace FILE       samples of the calibration from reset (calibrate, jitter, all)\n"
    "  --spectrum FILE    phase noise by source at the output (jitter, all)\n"
    "exit status: 0 done, 1 failed, 2 usage, 3 a band without a table was reached\n"
    "(printed as missing_band)\n";

struct Options {
    std::string parameters;
    std::string task;
    bool expect_fail = false;
    int band = -1;
    int trim = -1;
    double vctl = -1;
    double step_s = 200e-12;
    double at_s = 40e-9;
    double run_s = 600e-9;
    double sample_s = 10e-12;
    double fb_late_s = 20e-12;
    std::string output = "step.txt";
    std::string trace;
    std::string spectrum;
};

// =============================================================================
// Output
// =============================================================================

void print(const std::string& name, double value, int decimals)
{
    if (!std::isfinite(value))
        throw ModelError("figure " + name + " is not finite");
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
}

void print(const std::string& name, const std::string& text)
{
    std::printf("%s = %s\n", name.c_str(), text.c_str());
}

std::string band_name(int band)
{
    char text[16];
    std::snprintf(text, sizeof text, "band_%02d", band);
    return text;
}

// =============================================================================
// Loop gain
// =============================================================================

// Kvco is the tangent of the measured table at the operating VCTL
LoopGain loop_gain(const Parameters& parameters, int band, int trim, double vctl)
{
    const BandTable& table = parameters.table(band);
    LoopGain gain;
    gain.pump_amp = parameters.pump_mean(trim);
    gain.detector_gain = parameters.pump.detector_gain;
    gain.kvco_hz_per_v = std::abs(measure::tangent(table.vctl, table.frequency_hz, vctl));
    gain.r_ohm = parameters.filter.r_ohm;
    gain.c1_farad = parameters.filter.c1_farad;
    gain.c2_farad = parameters.filter.c2_farad + table.vctl_farad;
    gain.ratio = parameters.ratio;
    gain.reference_hz = parameters.reference_hz;
    gain.latency_s = parameters.feedback.latency_s;
    gain.pump_delay_s = parameters.feedback.pump_delay_s;
    gain.varactor_zero_s = parameters.varactor.zero_s;
    gain.varactor_pole_s = parameters.varactor.pole_s;
    gain.branch_pole_s = parameters.varactor.branch_pole_s;
    return gain;
}

// =============================================================================
// Calibration from reset
// =============================================================================

struct Calibration {
    int band = 0;
    int trim = 0;
    int count_low = 0;
    int count_high = 0;
    bool fail = true;
    bool locked = false;
    bool lock_held = false;
    double lock_pin_s = std::numeric_limits<double>::quiet_NaN();
    double settle_s = std::numeric_limits<double>::quiet_NaN();
    double vctl = 0;
    VctlRange range;
};

Calibration calibrate(const Parameters& parameters, const std::string& trace_path = "")
{
    Loop loop(parameters);
    Trace trace(TRACE_STEP);
    if (!trace_path.empty())
        loop.set_observer([&trace](const Loop& state) { trace.record(state); });

    Calibration result;
    result.locked = loop.run_while_not([&] { return loop.lock(); }, LOCK_LIMIT);
    if (result.locked) {
        result.lock_pin_s = loop.lock_rise_time();
        loop.run_for(HOLD_AFTER_LOCK);
        result.lock_held = loop.lock() && loop.lock_rise_time() == result.lock_pin_s;
    }

    const std::uint16_t status = loop.apb_read(REGISTER_STATUS);
    result.band = loop.apb_read(REGISTER_BAND);
    result.trim = loop.apb_read(REGISTER_TRIM);
    result.count_low = loop.apb_read(REGISTER_COUNT_L);
    result.count_high = loop.apb_read(REGISTER_COUNT_H);
    result.fail = (status & STATUS_FAIL) || !(status & STATUS_DONE) || !result.lock_held;
    result.vctl = loop.vctl();
    result.range = loop.range();

    // phase settling from reset: the edge spacing within 5 ps of its final value
    if (result.locked) {
        const measure::EdgeSpacing spacing =
            measure::edge_spacing(loop.reference_edges(), loop.feedback_edges(), loop.reference_period());
        result.settle_s = measure::settle_time(spacing.times, spacing.spacing, 0.0, SETTLE_TOLERANCE, HOLD_EDGES);
    }

    if (!trace_path.empty()) {
        std::ofstream file(trace_path);
        if (!file)
            throw UsageError("cannot write " + trace_path);
        trace.write(file);
        print("trace_file", trace_path);
    }
    return result;
}

void report_calibration(const Calibration& result)
{
    print("band", result.band, 0);
    print("trim", result.trim, 0);
    print("count_l", result.count_low, 0);
    print("count_h", result.count_high, 0);
    print("fail", result.fail ? 1 : 0, 0);
    if (result.locked) {
        print("lock_pin_us", result.lock_pin_s * 1e6, 3);
        print("settle_us", result.settle_s * 1e6, 3);
        print("lock_us", std::max(result.lock_pin_s, result.settle_s) * 1e6, 3);
        print("vctl_lock_v", result.vctl, 4);
    } else {
        print("lock_us", "none");
    }
    if (result.range.seen) {
        print("vctl_min_v", result.range.low, 4);
        print("vctl_max_v", result.range.high, 4);
    }
}

void check_expected(const Calibration& result, const Options& options)
{
    if (result.fail && !options.expect_fail)
        throw CalibrationFailed("calibration failed where success was expected");
    if (!result.fail && options.expect_fail)
        throw CalibrationFailed("calibration succeeded where failure was expected");
}

// =============================================================================
// Margins at each band's own trim
// =============================================================================

struct BandTrim {
    int trim = 0;
    int count_low = 0;
    int count_high = 0;
    std::uint16_t status = 0;
};

// The logic calibrates with its band override set, and the ladder is held
// once it has picked TRIM, so that the loop never closes in a band that
// cannot reach the target.
BandTrim trim_in_band(const Parameters& parameters, int band)
{
    Loop loop(parameters);
    loop.run_reference_cycles(8);
    loop.apb_write(REGISTER_BAND_SET, static_cast<std::uint16_t>(band));
    loop.apb_write(REGISTER_CTRL, CTRL_AUTO | CTRL_BAND_OVERRIDE | CTRL_RESTART);
    loop.run_while_not([&] { return loop.codes().cp_en; }, loop.time() + TRIM_RUN_LIMIT);

    Codes held = loop.codes();
    held.cp_en = false;
    held.preset_en = true;
    loop.force_codes(held);

    BandTrim result;
    result.status = loop.apb_read(REGISTER_STATUS);
    if (!(result.status & STATUS_DONE))
        throw ModelError("the logic did not finish its trim in " + band_name(band));
    const int applied = loop.apb_read(REGISTER_BAND);
    if (applied != band)
        throw ModelError("the logic ran in band " + std::to_string(applied) + ", not in " + band_name(band));
    result.trim = loop.apb_read(REGISTER_TRIM);
    result.count_low = loop.apb_read(REGISTER_COUNT_L);
    result.count_high = loop.apb_read(REGISTER_COUNT_H);
    return result;
}

// Lowest and highest crossover and lowest margin over a set of loops
struct Extremes {
    double bandwidth_min = std::numeric_limits<double>::infinity();
    double bandwidth_max = 0;
    double margin_min = std::numeric_limits<double>::infinity();

    Margin add(const LoopGain& gain, const std::string& where)
    {
        const Margin margin = pll::margin(gain);
        if (!std::isfinite(margin.crossover_hz) || !std::isfinite(margin.phase_margin_deg))
            throw ModelError("margin of " + where + " is not finite");
        bandwidth_min = std::min(bandwidth_min, margin.crossover_hz);
        bandwidth_max = std::max(bandwidth_max, margin.crossover_hz);
        margin_min = std::min(margin_min, margin.phase_margin_deg);
        return margin;
    }
};

void margins(const Parameters& parameters)
{
    const double v_low = parameters.presets.v_low;
    const std::vector<double> points = {v_low + SPAN_LOW, v_low + 0.5 * (SPAN_LOW + SPAN_HIGH), v_low + SPAN_HIGH};
    Extremes extremes;
    std::vector<std::string> lines;

    for (int band = 0; band < BAND_COUNT; ++band) {
        const BandTrim trim = trim_in_band(parameters, band);
        std::ostringstream line;
        line.setf(std::ios::fixed);
        line.precision(3);
        line << "trim " << trim.trim << " count_l " << trim.count_low << " count_h " << trim.count_high
             << " fail " << ((trim.status & STATUS_FAIL) ? 1 : 0);
        std::ostringstream crossover, phase;
        crossover.setf(std::ios::fixed);
        crossover.precision(3);
        phase.setf(std::ios::fixed);
        phase.precision(2);
        for (double vctl : points) {
            const LoopGain gain = loop_gain(parameters, band, trim.trim, vctl);
            const Margin margin = extremes.add(gain, band_name(band));
            crossover << " " << margin.crossover_hz * 1e-6;
            phase << " " << margin.phase_margin_deg;
        }
        line << " fc_mhz" << crossover.str() << " pm_deg" << phase.str();
        lines.push_back(line.str());
    }

    print("bw_min_mhz", extremes.bandwidth_min * 1e-6, 3);
    print("bw_max_mhz", extremes.bandwidth_max * 1e-6, 3);
    print("pm_min_deg", extremes.margin_min, 2);
    for (int band = 0; band < BAND_COUNT; ++band)
        print(band_name(band), lines[band]);
}

// =============================================================================
// Jitter at the calibrated codes
// =============================================================================

void jitter(const Parameters& parameters, const Calibration& calibration, const std::string& spectrum_path)
{
    if (parameters.noise.is_null())
        throw ParameterError("missing parameter noise");
    if (calibration.fail)
        throw CalibrationFailed("no calibrated codes for the jitter estimate");

    const LoopGain gain = loop_gain(parameters, calibration.band, calibration.trim, calibration.vctl);
    const double top = jitter_band_top(parameters.reference_hz);
    const std::vector<SourceJitter> sources = pll::jitter(gain, parameters.noise, JITTER_LOW, top);
    if (sources.empty())
        throw ModelError("the noise section gives no source");

    for (const SourceJitter& source : sources)
        if (!std::isfinite(source.rms_s) || source.rms_s < 0)
            throw ModelError("jitter of " + source.name + " is not a finite positive figure");
    std::ostringstream kind;
    kind << "estimate from device noise and sensitivities, " << JITTER_LOW * 1e-3 << " kHz to "
         << top * 1e-6 << " MHz";
    print("jitter_kind", kind.str());
    print("jitter_ps", total_jitter(sources) * 1e12, 4);
    for (const SourceJitter& source : sources)
        print("jitter_" + source.name + "_ps", source.rms_s * 1e12, 4);

    if (!spectrum_path.empty()) {
        const std::vector<double> offsets = log_offsets(JITTER_LOW, top, SPECTRUM_POINTS_PER_DECADE);
        std::ofstream file(spectrum_path);
        if (!file)
            throw UsageError("cannot write " + spectrum_path);
        write_phase_noise(file, offsets, phase_noise(gain, parameters.noise, offsets));
        print("phase_noise_file", spectrum_path);
    }
}

// =============================================================================
// Phase step from lock
// =============================================================================

double correction_run(const Parameters& parameters, int band, int trim, double vctl, double fb_late_s)
{
    Loop loop(parameters);
    loop.start_locked(band, trim, vctl, fb_late_s);
    loop.run_reference_cycles(CORRECTION_CYCLES);
    return loop.vctl() - vctl;
}

void step(const Parameters& parameters, Options options)
{
    if (options.band < 0 || options.trim < 0 || options.vctl < 0) {
        const Calibration calibration = calibrate(parameters);
        if (calibration.fail)
            throw CalibrationFailed("no calibrated codes to start the step from");
        if (options.band < 0)
            options.band = calibration.band;
        if (options.trim < 0)
            options.trim = calibration.trim;
        if (options.vctl < 0)
            options.vctl = calibration.vctl;
    }

    // the step run: VCTL on a grid, the edge spacing held from each REF edge on
    Loop loop(parameters);
    loop.start_locked(options.band, options.trim, options.vctl, 0.0);
    loop.add_reference_step(options.at_s, options.step_s);

    std::vector<double> times, levels;
    const long samples = std::lround(options.run_s / options.sample_s);
    for (long k = 0; k <= samples; ++k) {
        loop.run_until(k * options.sample_s);
        times.push_back(loop.time());
        levels.push_back(loop.vctl());
    }
    const measure::EdgeSpacing pairs =
        measure::edge_spacing(loop.reference_edges(), loop.feedback_edges(), loop.reference_period());
    if (pairs.spacing.empty())
        throw ModelError("the step run paired no REF and FB edges");

    std::ofstream file(options.output);
    if (!file)
        throw UsageError("cannot write " + options.output);
    file << "# time_s vctl_v spacing_s (FB minus the nearest REF edge, held from each REF edge)\n";
    file.precision(12);
    std::size_t next = 0;
    double spacing = 0;
    for (std::size_t k = 0; k < times.size(); ++k) {
        while (next < pairs.times.size() && pairs.times[next] <= times[k])
            spacing = pairs.spacing[next++];
        file << times[k] << " " << levels[k] << " " << spacing << "\n";
    }
    if (!file)
        throw ModelError("writing " + options.output + " failed");

    // ten cycles from lock with FB late, against the same start on time
    const double late = correction_run(parameters, options.band, options.trim, options.vctl, options.fb_late_s);
    const double on_time = correction_run(parameters, options.band, options.trim, options.vctl, 0.0);

    print("step_band", options.band, 0);
    print("step_trim", options.trim, 0);
    print("step_vctl_v", options.vctl, 4);
    print("step_ps", options.step_s * 1e12, 1);
    print("step_at_ns", options.at_s * 1e9, 3);
    print("step_vctl_min_v", loop.range().low, 4);
    print("step_vctl_max_v", loop.range().high, 4);
    print("step_spacing_final_ps", pairs.spacing.back() * 1e12, 3);
    print("step_file", options.output);
    print("fb_late_ps", options.fb_late_s * 1e12, 1);
    print("vctl_change_10_mv", late * 1e3, 3);
    print("vctl_change_10_ontime_mv", on_time * 1e3, 3);
    print("vctl_correction_10_mv", (late - on_time) * 1e3, 3);
}

// =============================================================================
// Command line
// =============================================================================

double number(const std::string& option, const char* text)
{
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value))
        throw UsageError("option " + option + " needs a number, not '" + text + "'");
    return value;
}

Options parse(int argc, char** argv)
{
    if (argc < 3)
        throw UsageError("a parameter file and a task are needed");
    Options options;
    options.parameters = argv[1];
    options.task = argv[2];
    for (int k = 3; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--expect-fail") {
            options.expect_fail = true;
            continue;
        }
        if (k + 1 >= argc)
            throw UsageError("option " + option + " needs a value");
        const char* value = argv[++k];
        if (option == "--band")
            options.band = static_cast<int>(number(option, value));
        else if (option == "--trim")
            options.trim = static_cast<int>(number(option, value));
        else if (option == "--vctl")
            options.vctl = number(option, value);
        else if (option == "--step-ps")
            options.step_s = number(option, value) * 1e-12;
        else if (option == "--at-ns")
            options.at_s = number(option, value) * 1e-9;
        else if (option == "--run-ns")
            options.run_s = number(option, value) * 1e-9;
        else if (option == "--sample-ps")
            options.sample_s = number(option, value) * 1e-12;
        else if (option == "--fb-late-ps")
            options.fb_late_s = number(option, value) * 1e-12;
        else if (option == "--output")
            options.output = value;
        else if (option == "--trace")
            options.trace = value;
        else if (option == "--spectrum")
            options.spectrum = value;
        else
            throw UsageError("unknown option " + option);
    }
    if (options.sample_s <= 0 || options.run_s <= 0)
        throw UsageError("--sample-ps and --run-ns must be positive");
    if (!options.trace.empty() && options.task != "calibrate" && options.task != "jitter" && options.task != "all")
        throw UsageError("--trace needs the task calibrate, jitter or all");
    if (!options.spectrum.empty() && options.task != "jitter" && options.task != "all")
        throw UsageError("--spectrum needs the task jitter or all");
    return options;
}

int run(const Options& options)
{
    const Parameters parameters = Parameters::load(options.parameters);
    print("corner", parameters.corner);
    print("source", "model");

    if (options.task == "calibrate") {
        const Calibration result = calibrate(parameters, options.trace);
        report_calibration(result);
        check_expected(result, options);
    } else if (options.task == "margins") {
        margins(parameters);
    } else if (options.task == "jitter") {
        const Calibration result = calibrate(parameters, options.trace);
        check_expected(result, options);
        jitter(parameters, result, options.spectrum);
    } else if (options.task == "step") {
        step(parameters, options);
    } else if (options.task == "all") {
        const Calibration result = calibrate(parameters, options.trace);
        report_calibration(result);
        check_expected(result, options);
        margins(parameters);
        jitter(parameters, result, options.spectrum);
    } else {
        throw UsageError("unknown task " + options.task);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const UsageError& error) {
        std::cerr << "pllmodel: " << error.what() << "\n" << USAGE;
        return 2;
    } catch (const MissingBand& error) {
        // a caller with a partial table measures the band and runs again
        std::printf("missing_band = %d\n", error.band);
        std::fflush(stdout);
        std::cerr << "pllmodel: " << error.what() << "\n";
        return 3;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::cerr << "pllmodel: " << error.what() << "\n";
        return 1;
    }
}
