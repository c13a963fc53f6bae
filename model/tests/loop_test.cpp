// -----------------------------------------------------------------------------
// loop_test.cpp    loop model: filter, phase, pump sign, parameters
// -----------------------------------------------------------------------------
#include "../loop/filter.hpp"
#include "../loop/loop.hpp"
#include "../loop/oscillator.hpp"
#include "../loop/parameters.hpp"
#include "../loop/trace.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <string>

using namespace pll;

namespace {

// =============================================================================
// Fixtures
// =============================================================================

constexpr double R = 27e3;
constexpr double C1 = 8e-12;
constexpr double C2 = 0.53e-12;

// f = 4 GHz - 100 MHz/V * (VCTL - 0.9 V) in every band, 100 MHz apart
nlohmann::json linear_document()
{
    nlohmann::json oscillator = nlohmann::json::array();
    for (int band = 0; band < BAND_COUNT; ++band) {
        std::vector<double> vctl, frequency;
        for (int k = 0; k <= 12; ++k) {
            double level = 0.3 + 0.1 * k;
            vctl.push_back(level);
            frequency.push_back(4.0e9 + (band - 7) * 100e6 - 100e6 * (level - 0.9));
        }
        oscillator.push_back({{"band", band}, {"vctl", vctl}, {"frequency_hz", frequency},
                              {"vctl_farad", 0.0}});
    }
    std::vector<double> up, down;
    for (int trim = 0; trim < TRIM_COUNT; ++trim) {
        up.push_back(10e-6 * (12 + trim));
        down.push_back(10e-6 * (12 + trim));
    }
    return {
        {"corner", "tt"}, {"vdd", 1.8}, {"temp", 27}, {"reference_hz", 125e6}, {"ratio", 32},
        {"filter", {{"r_ohm", R}, {"c1_farad", C1}, {"c2_farad", C2}}},
        {"presets", {{"v_low", 0.54}, {"v_high", 1.26}, {"ladder_ohm", 10e3}}},
        {"oscillator", oscillator},
        {"pump", {{"up_amp", up}, {"down_amp", down}, {"reset_s", 150e-12},
                  {"detector_gain", 1.0}, {"compliance_v", {0.36, 1.44}},
                  {"zero_offset", {{"vctl", {0.63, 0.885, 1.14}}, {"offset_s", {0.0, 0.0, 0.0}}}}}},
        {"feedback", {{"latency_s", 0.85e-9}, {"pump_delay_s", 0.1e-9}}},
        {"varactor", {{"zero_s", 5.83e-9}, {"pole_s", 7e-9}, {"branch_pole_s", 0.0}}},
        {"divider", {{"floor_hz", 3.3e9}, {"ceiling_hz", 4.8e9}, {"free_hz", 3.5e9}}},
        {"startup_s", 0.0},
    };
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = ::testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

Codes running(int band)
{
    Codes codes;
    codes.pd = false;
    codes.band = band;
    codes.trim = 8;
    return codes;
}

// FB minus the nearest REF edge at each FB edge, after the run
std::vector<double> lateness(const Loop& loop)
{
    const std::vector<double>& references = loop.reference_edges();
    std::vector<double> result;
    for (double edge : loop.feedback_edges()) {
        double nearest = references.empty() ? edge : references.front();
        for (double reference : references)
            if (std::abs(edge - reference) < std::abs(edge - nearest))
                nearest = reference;
        result.push_back(edge - nearest);
    }
    return result;
}

// Started in lock with FB on time, and a 200 ps REF step at 40 ns
std::vector<double> step_response(const nlohmann::json& document, double run_s)
{
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, 0.0);
    loop.add_reference_step(40e-9, 200e-12);
    loop.run_for(run_s);
    return lateness(loop);
}

double resting_lateness(const nlohmann::json& document)
{
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, 0.0);
    loop.run_for(20e-6);
    const std::vector<double> spacing = lateness(loop);
    for (std::size_t k = spacing.size() - 5; k < spacing.size(); ++k)
        EXPECT_NEAR(spacing[k], spacing.back(), 1e-16) << "not at rest";
    return spacing.back();
}

nlohmann::json flat_offset(nlohmann::json document, double offset)
{
    document["pump"]["zero_offset"]["offset_s"] = {offset, offset, offset};
    return document;
}

}  // namespace

// =============================================================================
// Filter
// =============================================================================

TEST(Filter, ChargeIsConservedUnderPumpCurrent)
{
    const FilterNetwork network{R, C1, C2};
    FilterDrive drive;
    drive.pump_amp = -200e-6;
    const Trajectory trajectory = solve_filter(network, drive, 0.9, 0.8);
    for (double t : {0.1e-9, 1e-9, 10e-9, 100e-9}) {
        const double charge = C2 * trajectory.vctl.at(t) + C1 * trajectory.plate.at(t);
        EXPECT_NEAR(charge, C2 * 0.9 + C1 * 0.8 + drive.pump_amp * t, 1e-24) << t;
    }
}

TEST(Filter, DifferenceDecaysWithSeriesTimeConstant)
{
    const FilterNetwork network{R, C1, C2};
    const double tau = R * C1 * C2 / (C1 + C2);
    EXPECT_DOUBLE_EQ(time_constant(network), tau);

    const Trajectory trajectory = solve_filter(network, FilterDrive{}, 1.0, 0.6);
    const double difference = trajectory.vctl.at(tau) - trajectory.plate.at(tau);
    EXPECT_NEAR(difference, 0.4 * std::exp(-1.0), 1e-12);

    // shared level after many time constants
    const double shared = (C2 * 1.0 + C1 * 0.6) / (C1 + C2);
    EXPECT_NEAR(trajectory.vctl.at(50 * tau), shared, 1e-12);
    EXPECT_NEAR(trajectory.plate.at(50 * tau), shared, 1e-12);
}

TEST(Filter, PumpStepKnownAnswer)
{
    // v(t) = v0 + I*t/Ctot + I*R*(C1/Ctot)^2*(1 - exp(-t/tau)) from equal nodes
    const FilterNetwork network{R, C1, C2};
    const double total = C1 + C2, tau = R * C1 * C2 / total, current = 150e-6;
    FilterDrive drive;
    drive.pump_amp = current;
    const Trajectory trajectory = solve_filter(network, drive, 0.7, 0.7);
    for (double t : {20e-12, 1e-9, 15e-9, 200e-9}) {
        const double expected = 0.7 + current * t / total
                                + current * R * (C1 / total) * (C1 / total) * (1 - std::exp(-t / tau));
        EXPECT_NEAR(trajectory.vctl.at(t), expected, 1e-12) << t;
    }

    // a short pulse lands on C2 alone
    EXPECT_NEAR(trajectory.vctl.at(1e-12) - 0.7, current * 1e-12 / C2, 1e-3 * current * 1e-12 / C2);
}

TEST(Filter, LadderSettlesBothNodesAndMatchesIntegration)
{
    const FilterNetwork network{R, C1, C2};
    FilterDrive drive;
    drive.ladder = true;
    drive.ladder_v = 1.26;
    drive.ladder_ohm = 10e3;
    drive.pump_amp = 20e-6;

    // steady state: the pump current runs through R and the ladder
    const Trajectory trajectory = solve_filter(network, drive, 0.54, 0.54);
    EXPECT_NEAR(trajectory.plate.at(1e-3), 1.26 + 20e-6 * 10e3, 1e-9);
    EXPECT_NEAR(trajectory.vctl.at(1e-3), 1.26 + 20e-6 * (10e3 + R), 1e-9);

    // against a fine fourth-order Runge-Kutta run
    double vctl = 0.54, plate = 0.54;
    const double step = 1e-12;
    auto slope = [&](double v2, double v1, double& d2, double& d1) {
        d2 = (drive.pump_amp - (v2 - v1) / R) / C2;
        d1 = ((v2 - v1) / R + (drive.ladder_v - v1) / drive.ladder_ohm) / C1;
    };
    for (int k = 1; k <= 300000; ++k) {
        double a2, a1, b2, b1, c2, c1, e2, e1;
        slope(vctl, plate, a2, a1);
        slope(vctl + 0.5 * step * a2, plate + 0.5 * step * a1, b2, b1);
        slope(vctl + 0.5 * step * b2, plate + 0.5 * step * b1, c2, c1);
        slope(vctl + step * c2, plate + step * c1, e2, e1);
        vctl += step / 6 * (a2 + 2 * b2 + 2 * c2 + e2);
        plate += step / 6 * (a1 + 2 * b1 + 2 * c1 + e1);
        if (k % 30000 == 0) {
            EXPECT_NEAR(trajectory.vctl.at(k * step), vctl, 1e-9) << k;
            EXPECT_NEAR(trajectory.plate.at(k * step), plate, 1e-9) << k;
        }
    }
}

TEST(Filter, HeldControlRelaxesPlateThroughR)
{
    const FilterNetwork network{R, C1, C2};
    const Trajectory trajectory = hold_filter(network, FilterDrive{}, 0.36, 0.5);
    EXPECT_DOUBLE_EQ(trajectory.vctl.at(5e-9), 0.36);
    EXPECT_NEAR(trajectory.plate.at(R * C1), 0.36 + 0.14 * std::exp(-1.0), 1e-12);
}

TEST(Filter, IntegralOfWaveform)
{
    Waveform wave;
    wave.offset = 0.9;
    wave.slope = 1e6;
    wave.amplitude = {0.1, -0.05};
    wave.rate = {-1e8, -1e9};
    wave.modes = 2;
    const double t = 7e-9;
    const double expected = 0.9 * t + 0.5e6 * t * t + 0.1 * (std::exp(-1e8 * t) - 1) / -1e8
                            - 0.05 * (std::exp(-1e9 * t) - 1) / -1e9;
    EXPECT_NEAR(wave.integral(t), expected, 1e-22);
}

TEST(Filter, LowPassMatchesIntegration)
{
    // y' = (x - y)/tau with x = 1 + 2e6 t - 0.3 exp(-5e7 t), from y(0) = 0.2
    Waveform input;
    input.offset = 1.0;
    input.slope = 2e6;
    input.amplitude[0] = -0.3;
    input.rate[0] = -5e7;
    input.modes = 1;
    const double tau = 7e-9;
    const Waveform output = low_pass(input, tau, 0.2);
    ASSERT_EQ(output.modes, 2);
    EXPECT_NEAR(output.at(0), 0.2, 1e-15);

    double level = 0.2;
    const double step = 1e-12;
    auto slope = [&](double t, double y) { return (input.at(t) - y) / tau; };
    for (int k = 1; k <= 60000; ++k) {
        const double t = (k - 1) * step;
        const double a = slope(t, level);
        const double b = slope(t + 0.5 * step, level + 0.5 * step * a);
        const double c = slope(t + 0.5 * step, level + 0.5 * step * b);
        const double d = slope(t + step, level + step * c);
        level += step / 6 * (a + 2 * b + 2 * c + d);
        if (k % 6000 == 0) {
            EXPECT_NEAR(output.at(k * step), level, 1e-12) << k;
        }
    }
}

TEST(Filter, LowPassAtItsInputsOwnRate)
{
    // x = exp(-t/tau) into 1/(1 + s tau) from zero gives (t/tau) exp(-t/tau)
    const double tau = 7e-9;
    Waveform input;
    input.amplitude[0] = 1.0;
    input.rate[0] = -1.0 / tau;
    input.modes = 1;
    const Waveform output = low_pass(input, tau, 0.0);
    for (double t : {1e-9, 7e-9, 30e-9})
        EXPECT_NEAR(output.at(t), t / tau * std::exp(-t / tau), 1e-6) << t;
}

TEST(Filter, BlendOfInputAndItsLag)
{
    Waveform input;
    input.offset = 0.9;
    input.amplitude[0] = 0.1;
    input.rate[0] = -4e7;
    input.modes = 1;
    const Waveform lagged = low_pass(input, 7e-9, 0.85);
    const double share = 5.83 / 7.0;
    const Waveform mixed = blend(input, lagged, share);
    for (double t : {0.0, 2e-9, 20e-9})
        EXPECT_NEAR(mixed.at(t), share * input.at(t) + (1 - share) * lagged.at(t), 1e-15) << t;

    // all of the input and none of the lag is the input itself
    const Waveform whole = blend(input, lagged, 1.0);
    for (double t : {0.0, 2e-9, 20e-9}) {
        EXPECT_EQ(whole.at(t), input.at(t)) << t;
        EXPECT_EQ(whole.integral(t), input.integral(t)) << t;
    }
    EXPECT_THROW(low_pass(input, 0.0, 0.9), std::invalid_argument);
}

// =============================================================================
// Oscillator phase
// =============================================================================

TEST(Phase, ConstantControlGivesFrequencyTimesTime)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters, {0.8, 0});
    loop.force_codes(running(7));
    loop.run_for(2e-6);

    // 4.01 GHz at 0.8 V: every feedback period is 32 oscillator cycles
    const double frequency = 4.0e9 + 100e6 * 0.1;
    const std::vector<double>& edges = loop.feedback_edges();
    ASSERT_GT(edges.size(), 200u);
    for (std::size_t k = 1; k < edges.size(); ++k)
        EXPECT_NEAR(edges[k] - edges[k - 1], 32.0 / frequency, 1e-16) << k;
    const double span = edges.back() - edges.front();
    EXPECT_NEAR(32.0 * (edges.size() - 1), frequency * span, 1e-6);
}

TEST(Phase, StoppedOscillatorLetsDividerFreeRun)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters, {0.8, 0});
    loop.run_for(1e-6);
    const std::vector<double>& edges = loop.feedback_edges();
    ASSERT_GT(edges.size(), 10u);
    EXPECT_NEAR(edges[2] - edges[1], 32.0 / 3.5e9, 1e-16);
}

TEST(Phase, RateOutsideDividerWindowIsFreeRate)
{
    nlohmann::json document = linear_document();
    document["divider"]["floor_hz"] = 4.0e9;
    const Parameters parameters = Parameters::from_json(document);
    Oscillator oscillator(parameters);
    oscillator.set_band(7);
    oscillator.set_running(true);
    EXPECT_DOUBLE_EQ(oscillator.divider_rate(1.0), 3.5e9);
    EXPECT_NEAR(oscillator.divider_rate(0.5), 4.04e9, 1.0);
    const RateLaw& law = oscillator.law(oscillator.piece(1.25));
    EXPECT_DOUBLE_EQ(law.slope, 0.0);
    EXPECT_DOUBLE_EQ(law.intercept, 3.5e9);
}

TEST(Phase, DriftShiftsTheTable)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Oscillator oscillator(parameters);
    oscillator.set_band(7);
    oscillator.set_running(true);
    oscillator.set_drift(5e6, 0.1);
    EXPECT_NEAR(oscillator.frequency(1.0), 4.0e9 + 5e6, 1.0);
    EXPECT_DOUBLE_EQ(oscillator.table_high(), 1.6);
}

TEST(Phase, ControlOutsideTableIsAnError)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters, {0.8, 0});
    loop.force_codes(running(7));
    loop.set_drift(0, 0.6);
    EXPECT_THROW(loop.run_for(100e-9), ModelError);
}

// =============================================================================
// Pump sign
// =============================================================================

TEST(PumpSign, LateFeedbackPullsControlDown)
{
    // UP must switch at the REF edge itself, before FB reaches the PFD
    nlohmann::json document = linear_document();
    document["feedback"]["pump_delay_s"] = 0.0;
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, 20e-12);
    bool up_first = false;
    loop.set_observer([&](const Loop& state) {
        if (state.reference_edges().size() == 1 && state.feedback_edges().empty())
            up_first = state.up() && !state.down();
    });
    loop.run_reference_cycles(10);
    EXPECT_TRUE(up_first);
    EXPECT_LT(loop.vctl(), 0.9 - 1e-3);
}

TEST(PumpSign, EarlyFeedbackPushesControlUp)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, -20e-12);
    loop.run_reference_cycles(10);
    EXPECT_GT(loop.vctl(), 0.9 + 1e-3);
}

TEST(PumpSign, CurrentStopsAtCompliance)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters);
    loop.start_locked(7, 15, 0.40, 2e-9);
    double lowest = 1.0;
    loop.set_observer([&](const Loop& state) { lowest = std::min(lowest, state.vctl()); });
    loop.run_reference_cycles(20);
    EXPECT_GE(lowest, 0.36);
    EXPECT_NEAR(loop.range().low, 0.36, 1e-9);
}

TEST(PumpSign, HeldAtComplianceThroughLostReference)
{
    // DN stays on while REF is away and turns on again at the limit when REF
    // returns; this stop once left VCTL one rounding step inside the limit.
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    Loop loop(parameters);
    ASSERT_TRUE(loop.run_while_not([&] { return loop.lock(); }, 120e-6));
    const double locked = loop.time();
    loop.stop_reference(locked + 1e-6, locked + 10.4e-6);
    double highest = 0;
    loop.set_observer([&](const Loop& state) { highest = std::max(highest, state.vctl()); });
    EXPECT_NO_THROW(loop.run_for(30e-6));
    EXPECT_LE(highest, parameters.pump.compliance_high + 1e-9);
    EXPECT_NEAR(highest, parameters.pump.compliance_high, 1e-9);
}

TEST(PumpSign, MismatchGivesNoChargeAtTheZeroOffset)
{
    // FB late by the zero offset leaves no net charge, whichever current is 10 % stronger
    for (const char* stronger : {"down_amp", "up_amp"}) {
        for (double offset : {0.0, 30e-12}) {
            nlohmann::json document = flat_offset(linear_document(), offset);
            for (auto& current : document["pump"][stronger])
                current = current.get<double>() * 1.1;
            const Parameters parameters = Parameters::from_json(document);
            Loop loop(parameters);
            loop.start_locked(7, 8, 0.9, offset);
            loop.run_reference_cycles(1);
            const double charge = C2 * (loop.vctl() - 0.9) + C1 * (loop.plate() - 0.9);
            EXPECT_NEAR(charge, 0.0, 1e-18) << stronger << " " << offset;
        }
    }
}

TEST(PumpSign, MismatchLeavesTheSlopeAlone)
{
    // DN 10 % stronger: FB late by 20 ps more than the offset stretches UP
    // further, so the charge is -Iup times 20 ps
    nlohmann::json document = linear_document();
    for (auto& current : document["pump"]["down_amp"])
        current = current.get<double>() * 1.1;
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, 20e-12);
    loop.run_reference_cycles(1);
    const double charge = C2 * (loop.vctl() - 0.9) + C1 * (loop.plate() - 0.9);
    EXPECT_NEAR(charge, -200e-6 * 20e-12, 1e-18);
}

TEST(PumpSign, DetectorGainScalesNetCharge)
{
    // 200 uA each way at TRIM 8, so an offset t leaves -k * 200 uA * t on the filter
    nlohmann::json document = linear_document();
    document["pump"]["detector_gain"] = 1.2;
    const Parameters parameters = Parameters::from_json(document);
    for (double late : {20e-12, -20e-12}) {
        Loop loop(parameters);
        loop.start_locked(7, 8, 0.9, late);
        loop.run_reference_cycles(1);
        const double charge = C2 * (loop.vctl() - 0.9) + C1 * (loop.plate() - 0.9);
        EXPECT_NEAR(charge, -1.2 * 200e-6 * late, 1e-18) << late;
    }
}

TEST(PumpSign, DetectorGainEndsPastItsSpan)
{
    // FB 1 ns late: the leading UP pulse is longer than with k = 1 by only
    // (k - 1) * 40 ps, so the two charges differ by Icp times that
    auto charge_with = [](double gain) {
        nlohmann::json document = linear_document();
        document["pump"]["detector_gain"] = gain;
        const Parameters parameters = Parameters::from_json(document);
        Loop loop(parameters);
        loop.start_locked(7, 8, 0.9, 1e-9);
        loop.run_reference_cycles(1);
        return C2 * (loop.vctl() - 0.9) + C1 * (loop.plate() - 0.9);
    };
    EXPECT_NEAR(charge_with(1.2) - charge_with(1.0), -200e-6 * 0.2 * 40e-12, 1e-18);
}

// =============================================================================
// Delays, varactors and the pump's zero offset
// =============================================================================

TEST(Delay, FeedbackReachesThePfdTheLatencyAfterTheDivider)
{
    // pump off, so the oscillator runs the same in both and only the FB path differs
    auto edges_with = [](double latency) {
        nlohmann::json document = linear_document();
        document["feedback"]["latency_s"] = latency;
        const Parameters parameters = Parameters::from_json(document);
        Loop loop(parameters, {0.8, 0});
        loop.force_codes(running(7));
        loop.run_for(1e-6);
        return loop.feedback_edges();
    };
    const std::vector<double> short_path = edges_with(0.85e-9);
    const std::vector<double> long_path = edges_with(1.85e-9);
    ASSERT_GT(short_path.size(), 100u);
    ASSERT_GE(long_path.size(), short_path.size() - 1);
    for (std::size_t k = 0; k + 1 < short_path.size(); ++k)
        EXPECT_NEAR(long_path[k] - short_path[k], 1e-9, 1e-16) << k;

    // the first divider edge comes after 32 cycles at 4.01 GHz
    EXPECT_NEAR(short_path.front(), 32.0 / 4.01e9 + 0.85e-9, 1e-16);
}

TEST(Delay, PumpSwitchesThePumpDelayAfterItsInput)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters);
    loop.start_locked(7, 8, 0.9, 20e-12);
    double up_at = -1, down_at = -1;
    loop.set_observer([&](const Loop& state) {
        if (state.up() && up_at < 0)
            up_at = state.time();
        if (state.down() && down_at < 0)
            down_at = state.time();
    });
    loop.run_reference_cycles(1);
    ASSERT_FALSE(loop.reference_edges().empty());
    ASSERT_FALSE(loop.feedback_edges().empty());
    EXPECT_NEAR(loop.feedback_edges().front() - loop.reference_edges().front(), 20e-12, 1e-18);
    EXPECT_NEAR(up_at - loop.reference_edges().front(), 0.1e-9, 1e-18);
    EXPECT_NEAR(down_at - loop.feedback_edges().front(), 0.1e-9, 1e-18);
}

TEST(Delay, LatencyMovesTheStepResponseButNotTheRest)
{
    nlohmann::json document = linear_document();
    const std::vector<double> short_path = step_response(document, 3e-6);
    document["feedback"]["latency_s"] = 2.85e-9;
    const std::vector<double> long_path = step_response(document, 3e-6);
    ASSERT_EQ(short_path.size(), long_path.size());

    // at rest before the step and after it, the same
    for (std::size_t k = 0; k < 4; ++k)
        EXPECT_NEAR(long_path[k], short_path[k], 1e-16) << k;
    EXPECT_NEAR(long_path.back(), short_path.back(), 1e-15);
    EXPECT_NEAR(short_path.back(), 0.0, 1e-15);

    // in between, two more nanoseconds of delay take margin away and the
    // response overshoots further
    double difference = 0;
    for (std::size_t k = 0; k < short_path.size(); ++k)
        difference = std::max(difference, std::abs(long_path[k] - short_path[k]));
    EXPECT_GT(difference, 1e-12);
    const double overshoot_short = *std::max_element(short_path.begin(), short_path.end());
    const double overshoot_long = *std::max_element(long_path.begin(), long_path.end());
    EXPECT_GT(overshoot_long, overshoot_short + 0.5e-12);
}

TEST(Varactor, OscillatorFollowsVctlThroughItsResponse)
{
    // ladder on, pump off: VCTL falls from 0.9 V towards V_L, and the oscillator
    // follows (1 + s 5.83n)/(1 + s 7n)/(1 + s 3n) of it; checked against a fine
    // Runge-Kutta run of the five states
    nlohmann::json document = linear_document();
    document["varactor"]["branch_pole_s"] = 3e-9;
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters, {0.9, 0});
    Codes codes = running(7);
    codes.preset_en = true;
    loop.force_codes(codes);

    const double tz = 5.83e-9, tp = 7e-9, tb = 3e-9, ladder = 10e3, v_low = 0.54;
    std::array<double, 5> state{0.9, 0.9, 0.9, 0.9, 0.0};     // VCTL, plate, lag, branch, cycles
    auto derivative = [&](const std::array<double, 5>& x) {
        const double drive = tz / tp * x[0] + (1 - tz / tp) * x[2];
        return std::array<double, 5>{-(x[0] - x[1]) / (R * C2),
                                     ((x[0] - x[1]) / R + (v_low - x[1]) / ladder) / C1,
                                     (x[0] - x[2]) / tp,
                                     (drive - x[3]) / tb,
                                     4.0e9 - 100e6 * (x[3] - 0.9)};
    };
    const double step = 1e-12;
    std::vector<double> divider_edges;
    double next_edge = 32;
    for (int k = 1; k <= 200000; ++k) {
        auto shifted = [&](const std::array<double, 5>& slope, double share) {
            std::array<double, 5> x = state;
            for (int i = 0; i < 5; ++i)
                x[i] += share * step * slope[i];
            return x;
        };
        const auto a = derivative(state);
        const auto b = derivative(shifted(a, 0.5));
        const auto c = derivative(shifted(b, 0.5));
        const auto d = derivative(shifted(c, 1.0));
        const double cycles = state[4];
        for (int i = 0; i < 5; ++i)
            state[i] += step / 6 * (a[i] + 2 * b[i] + 2 * c[i] + d[i]);
        if (state[4] >= next_edge) {
            divider_edges.push_back((k - 1) * step + step * (next_edge - cycles) / (state[4] - cycles));
            next_edge += 32;
        }
        if (k % 50000 == 0) {
            loop.run_until(k * step);
            EXPECT_NEAR(loop.vctl(), state[0], 1e-9) << k;
            EXPECT_NEAR(loop.tuning(), state[3], 1e-9) << k;
            EXPECT_NEAR(loop.oscillator_frequency(), 4.0e9 - 100e6 * (state[3] - 0.9), 0.2) << k;
        }
    }

    // the FB edges are the divider's edges the latency later
    const std::vector<double>& edges = loop.feedback_edges();
    ASSERT_GE(edges.size(), 20u);
    for (std::size_t k = 0; k < 20; ++k)
        EXPECT_NEAR(edges[k], divider_edges[k] + 0.85e-9, 1e-15) << k;
    EXPECT_LT(loop.vctl(), 0.8);
}

TEST(Varactor, EqualZeroAndPoleChangeNothing)
{
    nlohmann::json document = linear_document();
    document["varactor"]["zero_s"] = document["varactor"]["pole_s"] = 7e-9;
    const std::vector<double> slow = step_response(document, 1e-6);
    document["varactor"]["zero_s"] = document["varactor"]["pole_s"] = 3e-9;
    const std::vector<double> fast = step_response(document, 1e-6);
    ASSERT_EQ(slow.size(), fast.size());
    for (std::size_t k = 0; k < slow.size(); ++k)
        EXPECT_EQ(slow[k], fast[k]) << k;

    // while the fixture's lag-lead moves the response
    const std::vector<double> lagged = step_response(linear_document(), 1e-6);
    double difference = 0;
    for (std::size_t k = 0; k < slow.size(); ++k)
        difference = std::max(difference, std::abs(lagged[k] - slow[k]));
    EXPECT_GT(difference, 0.1e-12);
}

TEST(ZeroOffset, LoopRestsAtTheOffsetWhateverTheMismatch)
{
    // The offset is measured on the transistor pump and holds its mismatch,
    // so 10 % more DN or UP current must not move the resting phase. Counted
    // a second time, it would rest 15 ps later or earlier.
    for (const char* stronger : {"down_amp", "up_amp"}) {
        for (double offset : {0.0, 30e-12, -45e-12}) {
            nlohmann::json document = flat_offset(linear_document(), offset);
            for (auto& current : document["pump"][stronger])
                current = current.get<double>() * 1.1;
            EXPECT_NEAR(resting_lateness(document), offset, 1e-17) << stronger << " " << offset;
        }
    }
}

TEST(ZeroOffset, FollowsVctlBetweenPointsAndHoldsBeyond)
{
    nlohmann::json document = linear_document();
    document["pump"]["zero_offset"] = {{"vctl", {0.6, 0.9, 1.2}}, {"offset_s", {-80e-12, -20e-12, 40e-12}}};
    const ZeroOffset& offset = Parameters::from_json(document).pump.zero_offset;
    EXPECT_NEAR(offset.at(0.75), -50e-12, 1e-24);
    EXPECT_NEAR(offset.at(1.1), 20e-12, 1e-24);
    EXPECT_DOUBLE_EQ(offset.at(0.9), -20e-12);
    EXPECT_DOUBLE_EQ(offset.at(0.3), -80e-12);
    EXPECT_DOUBLE_EQ(offset.at(1.5), 40e-12);
}

// =============================================================================
// Reference
// =============================================================================

TEST(Reference, StepOffsetAndStop)
{
    const Parameters parameters = Parameters::from_json(linear_document());
    Loop loop(parameters);
    const double period = 8e-9;
    loop.set_reference_offset([](std::int64_t edge) { return edge == 3 ? 5e-12 : 0.0; });
    loop.add_reference_step(6 * period, -100e-12);
    loop.stop_reference(9 * period, 12 * period);
    loop.run_for(14 * period);

    const std::vector<double>& edges = loop.reference_edges();
    ASSERT_EQ(edges.size(), 11u);
    EXPECT_NEAR(edges[0], 0.5 * period, 1e-18);
    EXPECT_NEAR(edges[3], 3.5 * period + 5e-12, 1e-18);
    EXPECT_NEAR(edges[6], 6.5 * period - 100e-12, 1e-18);
    EXPECT_NEAR(edges[9], 12.5 * period - 100e-12, 1e-18);
}

// =============================================================================
// Parameter file
// =============================================================================

TEST(ParameterFile, MissingFileFails)
{
    EXPECT_THROW(Parameters::load(::testing::TempDir() + "no_such_params.json"), ParameterError);
}

TEST(ParameterFile, GarbledFileFails)
{
    std::string path = write_file("garbled_params.json", "{\"corner\": \"tt\", \"vdd\": 1.8,,");
    EXPECT_THROW(Parameters::load(path), ParameterError);
    path = write_file("empty_params.json", "");
    EXPECT_THROW(Parameters::load(path), ParameterError);
}

TEST(ParameterFile, MissingOrWrongFieldFails)
{
    nlohmann::json document = linear_document();
    document["filter"].erase("r_ohm");
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["pump"]["up_amp"] = std::vector<double>(15, 200e-6);
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["oscillator"].erase(3);
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["pump"].erase("detector_gain");
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["pump"]["detector_gain"] = 0.0;
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["vdd"] = "1.8";
    EXPECT_THROW(Parameters::from_json(document), ParameterError);

    document = linear_document();
    document["oscillator"][2]["vctl"][4] = 0.2;
    EXPECT_THROW(Parameters::from_json(document), ParameterError);
}

TEST(ParameterFile, MissingOrGarbledDelayAndOffsetFails)
{
    EXPECT_NO_THROW(Parameters::from_json(linear_document()));
    auto fails = [](const std::function<void(nlohmann::json&)>& change) {
        nlohmann::json document = linear_document();
        change(document);
        EXPECT_THROW(Parameters::from_json(document), ParameterError) << document["feedback"] << document["varactor"]
                                                                      << document["pump"]["zero_offset"];
    };
    const double nan = std::numeric_limits<double>::quiet_NaN();

    // missing sections and keys
    fails([](nlohmann::json& d) { d.erase("feedback"); });
    fails([](nlohmann::json& d) { d.erase("varactor"); });
    fails([](nlohmann::json& d) { d["pump"].erase("zero_offset"); });
    fails([](nlohmann::json& d) { d["feedback"].erase("latency_s"); });
    fails([](nlohmann::json& d) { d["feedback"].erase("pump_delay_s"); });
    fails([](nlohmann::json& d) { d["varactor"].erase("zero_s"); });
    fails([](nlohmann::json& d) { d["varactor"].erase("pole_s"); });
    fails([](nlohmann::json& d) { d["varactor"].erase("branch_pole_s"); });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"].erase("vctl"); });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"].erase("offset_s"); });

    // garbled or out of range
    fails([](nlohmann::json& d) { d["feedback"] = 0.85e-9; });
    fails([](nlohmann::json& d) { d["feedback"]["latency_s"] = "0.85e-9"; });
    fails([&](nlohmann::json& d) { d["feedback"]["latency_s"] = nan; });
    fails([](nlohmann::json& d) { d["feedback"]["latency_s"] = 0.0; });
    fails([](nlohmann::json& d) { d["feedback"]["latency_s"] = 0.85; });
    fails([](nlohmann::json& d) { d["feedback"]["pump_delay_s"] = -0.1e-9; });
    fails([](nlohmann::json& d) { d["feedback"]["pump_delay_s"] = 8e-9; });
    fails([](nlohmann::json& d) { d["varactor"]["zero_s"] = -1e-9; });
    fails([](nlohmann::json& d) { d["varactor"]["pole_s"] = 0.0; });
    fails([](nlohmann::json& d) { d["varactor"]["pole_s"] = 7.0; });
    fails([](nlohmann::json& d) { d["varactor"]["branch_pole_s"] = -1e-9; });
    fails([&](nlohmann::json& d) { d["varactor"]["branch_pole_s"] = nan; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["vctl"] = {0.9}; d["pump"]["zero_offset"]["offset_s"] = {0.0}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["offset_s"] = {0.0, 0.0}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["vctl"] = {0.63, 1.14, 0.885}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["vctl"] = {0.63, 0.63, 1.14}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["vctl"] = {0.63, 0.885, 2.5}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["offset_s"] = {0.0, "0", 0.0}; });
    fails([&](nlohmann::json& d) { d["pump"]["zero_offset"]["offset_s"] = {0.0, nan, 0.0}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["offset_s"] = {0.0, -75.0, 0.0}; });
    fails([](nlohmann::json& d) { d["pump"]["zero_offset"]["offset_s"] = {0.0, 4e-9, 0.0}; });
}

TEST(ParameterFile, BandWithoutPointsWasNotMeasured)
{
    nlohmann::json document = linear_document();
    document["oscillator"][3]["vctl"] = nlohmann::json::array();
    document["oscillator"][3]["frequency_hz"] = nlohmann::json::array();
    const Parameters parameters = Parameters::from_json(document);
    EXPECT_NO_THROW(parameters.table(4));
    try {
        parameters.table(3);
        FAIL() << "band 3 has a table";
    } catch (const MissingBand& error) {
        EXPECT_EQ(error.band, 3);
    }
    EXPECT_THROW(parameters.frequency(3, 0.9), MissingBand);

    // a single point or lists of unequal length are errors, not a band left out
    document = linear_document();
    document["oscillator"][3]["vctl"] = {0.9};
    document["oscillator"][3]["frequency_hz"] = {4.0e9};
    EXPECT_THROW(Parameters::from_json(document), ParameterError);
    document["oscillator"][3]["vctl"] = nlohmann::json::array();
    EXPECT_THROW(Parameters::from_json(document), ParameterError);
}

TEST(ParameterFile, LoopRunsWithoutBandsThatItNeverSelects)
{
    // the logic comes out of reset in band 0, which is left out here, while
    // the oscillator is still starting
    nlohmann::json document = linear_document();
    document["startup_s"] = 50e-9;
    for (int band : {0, 1, 2, 3, 4, 5, 6, 8, 9})
        document["oscillator"][band]["vctl"] = document["oscillator"][band]["frequency_hz"] =
            nlohmann::json::array();
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters, {0.8, 0});
    EXPECT_EQ(loop.codes().band, 0);
    EXPECT_FALSE(loop.oscillator_running());
    loop.force_codes(running(7));
    loop.run_for(200e-9);
    EXPECT_TRUE(loop.oscillator_running());
    EXPECT_NEAR(loop.oscillator_frequency(), 4.01e9, 1.0);
    EXPECT_THROW(loop.force_codes(running(3)), MissingBand);
}

TEST(ParameterFile, ProjectTestCaseLoads)
{
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    EXPECT_EQ(parameters.ratio, 32);
    EXPECT_EQ(parameters.oscillator.size(), 16u);
    EXPECT_GT(parameters.frequency(15, 0.54), parameters.frequency(15, 1.26));
}

TEST(ParameterFile, RatioSetsTheRatePin)
{
    nlohmann::json document = linear_document();
    const Parameters low = Parameters::from_json(document);
    EXPECT_FALSE(low.rate_high());
    Loop loop_low(low);
    loop_low.run_for(1e-6);
    EXPECT_FALSE(loop_low.rate_select());

    document["reference_hz"] = 100e6;
    document["ratio"] = 40;
    const Parameters high = Parameters::from_json(document);
    EXPECT_TRUE(high.rate_high());
    Loop loop_high(high);
    loop_high.run_for(1e-6);
    EXPECT_TRUE(loop_high.rate_select());
    EXPECT_NEAR(loop_high.reference_period(), 10e-9, 1e-18);
}

TEST(ParameterFile, RatioOfNeitherModeFails)
{
    for (int ratio : {36, 30, 64}) {
        nlohmann::json document = linear_document();
        document["ratio"] = ratio;
        try {
            Parameters::from_json(document);
            FAIL() << "ratio " << ratio << " was accepted";
        } catch (const ParameterError& error) {
            EXPECT_NE(std::string(error.what()).find("ratio is " + std::to_string(ratio)), std::string::npos)
                << error.what();
        }
    }

    Parameters built = Parameters::from_json(linear_document());
    built.ratio = 36;
    EXPECT_THROW(Loop loop(built), ParameterError);
}

TEST(ParameterFile, ModeOtherThanTheFileStopsTheRun)
{
    nlohmann::json document = linear_document();
    document["reference_hz"] = 100e6;
    document["ratio"] = 40;
    const Parameters parameters = Parameters::from_json(document);
    Loop loop(parameters);
    loop.run_for(1e-6);
    ASSERT_TRUE(loop.rate_select());

    // a change while running is ignored, a reset at the other level is not
    loop.set_rate_pin(false);
    loop.run_for(1e-6);
    EXPECT_TRUE(loop.rate_select());
    loop.set_reset(true);
    loop.run_for(0.1e-6);
    EXPECT_THROW(
        {
            loop.set_reset(false);
            loop.run_for(1e-6);
        },
        ModelError);
    EXPECT_FALSE(loop.rate_select());
}

// =============================================================================
// Calibration around the logic
// =============================================================================

TEST(Calibration, LocksOnProjectTestCase)
{
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    Loop loop(parameters);
    ASSERT_TRUE(loop.run_while_not([&] { return loop.lock(); }, 120e-6));
    EXPECT_FALSE(loop.codes().preset_en);
    EXPECT_TRUE(loop.codes().cp_en);
    EXPECT_NEAR(loop.oscillator_frequency(), 4.0e9, 1e6);
}

TEST(Calibration, DeadOscillatorFails)
{
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    Loop loop(parameters);
    loop.set_oscillator_dead(true);
    loop.run_for(110e-6);
    EXPECT_FALSE(loop.lock());
    const std::uint16_t status = loop.apb_read(4);
    EXPECT_TRUE(status & 0x2);     // done
    EXPECT_TRUE(status & 0x4);     // fail
}

TEST(Calibration, ReadsOnlyTheBandsThatItSelects)
{
    const Parameters full = Parameters::load("tests/cases/params_tt.json");
    std::set<int> selected;
    Codes codes;
    double vctl = 0;
    {
        Loop loop(full);
        selected.insert(loop.codes().band);
        loop.set_observer([&](const Loop& state) { selected.insert(state.codes().band); });
        ASSERT_TRUE(loop.run_while_not([&] { return loop.lock(); }, 120e-6));
        codes = loop.codes();
        vctl = loop.vctl();
    }
    ASSERT_LT(selected.size(), 8u);

    // the same calibration with every other band left out
    Parameters partial = full;
    for (BandTable& table : partial.oscillator)
        if (!selected.count(table.band))
            table.vctl.clear(), table.frequency_hz.clear();
    Loop loop(partial);
    ASSERT_TRUE(loop.run_while_not([&] { return loop.lock(); }, 120e-6));
    EXPECT_EQ(loop.codes().band, codes.band);
    EXPECT_EQ(loop.codes().trim, codes.trim);
    EXPECT_EQ(loop.vctl(), vctl);

    // a band that the search reaches, left out, stops the run and is named
    for (BandTable& table : partial.oscillator)
        if (table.band == codes.band)
            table.vctl.clear(), table.frequency_hz.clear();
    Loop stopped(partial);
    try {
        stopped.run_for(120e-6);
        FAIL() << "the calibration ran without band " << codes.band;
    } catch (const MissingBand& error) {
        EXPECT_EQ(error.band, codes.band);
    }
}

// =============================================================================
// Trace of a run
// =============================================================================

namespace {

bool same_codes(const Codes& a, const Codes& b)
{
    return a.pd == b.pd && a.band == b.band && a.trim == b.trim && a.preset_en == b.preset_en &&
           a.preset_sel == b.preset_sel && a.cp_en == b.cp_en;
}

}  // namespace

TEST(Trace, HoldsEveryCodeChangeAndTheLock)
{
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    Loop loop(parameters);
    Trace trace(20e-9);
    std::vector<std::pair<double, Codes>> changes;
    loop.set_observer([&](const Loop& state) {
        trace.record(state);
        if (changes.empty() || !same_codes(changes.back().second, state.codes()))
            changes.emplace_back(state.time(), state.codes());
    });
    ASSERT_TRUE(loop.run_while_not([&] { return loop.lock(); }, 120e-6));
    loop.run_for(1e-6);

    const std::vector<TraceSample>& samples = trace.samples();
    ASSERT_GT(changes.size(), 5u);
    size_t next = 0;
    for (const auto& [time, codes] : changes) {
        while (next < samples.size() && samples[next].time_s < time)
            ++next;
        ASSERT_LT(next, samples.size());
        EXPECT_EQ(samples[next].time_s, time);
        EXPECT_TRUE(same_codes(samples[next].codes, codes)) << time;
    }

    // the first sample with LOCK is the lock's own rise
    size_t locked = 0;
    while (locked < samples.size() && !samples[locked].lock)
        ++locked;
    ASSERT_LT(locked, samples.size());
    EXPECT_EQ(samples[locked].time_s, loop.lock_rise_time());

    // at least one sample a step, events being at most a reference period apart
    for (size_t k = 1; k < samples.size(); ++k)
        EXPECT_LE(samples[k].time_s - samples[k - 1].time_s, 20e-9 + loop.reference_period()) << k;
    EXPECT_LT(samples.size(), 121e-6 / 20e-9 + 2 * changes.size());
    EXPECT_NEAR(samples.back().frequency_hz, 4.0e9, 1e6);
    EXPECT_GT(samples.back().time_s, loop.time() - 20e-9 - loop.reference_period());
}

TEST(Trace, WritesAHeaderAndOneRowASample)
{
    const Parameters parameters = Parameters::load("tests/cases/params_tt.json");
    Loop loop(parameters);
    Trace trace(50e-9);
    loop.set_observer([&](const Loop& state) { trace.record(state); });
    loop.run_for(2e-6);

    std::ostringstream text;
    trace.write(text);
    std::istringstream lines(text.str());
    std::string line;
    std::getline(lines, line);
    EXPECT_EQ(line, "# time_s vctl_v frequency_hz pd band trim preset_en preset_sel cp_en lock");
    size_t rows = 0;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::vector<double> values;
        double value;
        while (fields >> value)
            values.push_back(value);
        ASSERT_EQ(values.size(), 10u) << line;
        EXPECT_NEAR(values[0], trace.samples()[rows].time_s, 1e-11 * values[0]);
        ++rows;
    }
    EXPECT_EQ(rows, trace.samples().size());
}

TEST(Trace, StepMustBePositive)
{
    EXPECT_THROW(Trace(0.0), ModelError);
    EXPECT_THROW(Trace(-1e-9), ModelError);
}
