// -----------------------------------------------------------------------------
// linear_test.cpp    loop gain, margin, transfers and jitter integral
// -----------------------------------------------------------------------------
#include "linear.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

using namespace pll;

namespace {

constexpr double PI = 3.14159265358979323846;

// Textbook loop with C1/C2 = 15 and the pump current that puts the crossover
// at the geometric mean of zero and pole, 4 fz. By hand:
//   fz = 1/(2 pi 27k 8p) = 736.83 kHz, fc = 2.947314 MHz
//   |Z(j wc)| = 4 / (wc (C1 + C2)), so Icp = N wc^2 (C1 + C2) / (4 Kvco) = 234.1107 uA
//   PM = atan 4 - atan 1/4 - wc T/2 = 75.9638 - 14.0362 - 4.2441 = 57.6834 deg
LoopGain textbook()
{
    LoopGain gain;
    gain.pump_amp = 234.11065e-6;
    gain.detector_gain = 1.0;
    gain.kvco_hz_per_v = 100e6;
    gain.r_ohm = 27e3;
    gain.c1_farad = 8e-12;
    gain.c2_farad = 8e-12 / 15;
    gain.ratio = 32;
    gain.reference_hz = 125e6;
    return gain;
}

} // namespace

// =============================================================================
// Open loop
// =============================================================================

TEST(LinearMargin, TextbookCrossoverAndMargin)
{
    const Margin margin = pll::margin(textbook());
    EXPECT_NEAR(margin.crossover_hz, 2.947314e6, 2e0);
    EXPECT_NEAR(margin.phase_margin_deg, 57.6834, 1e-3);
}

TEST(LinearMargin, GainIsUnityAtCrossover)
{
    const LoopGain gain = textbook();
    const Margin margin = pll::margin(gain);
    const std::complex<double> g = open_loop(gain, margin.crossover_hz);
    EXPECT_NEAR(std::abs(g), 1.0, 1e-9);
    EXPECT_NEAR(std::arg(g) * 180 / PI, margin.phase_margin_deg - 180, 1e-6);
}

TEST(LinearMargin, SamplingDelayIsHalfAReferencePeriod)
{
    // doubling the reference rate halves the delay but keeps |G|
    LoopGain fast = textbook();
    fast.reference_hz *= 2;
    const Margin slow_margin = pll::margin(textbook());
    const Margin fast_margin = pll::margin(fast);
    EXPECT_NEAR(fast_margin.crossover_hz, slow_margin.crossover_hz, 1e-3);
    EXPECT_NEAR(fast_margin.phase_margin_deg - slow_margin.phase_margin_deg, 2.12207, 1e-4);
}

TEST(LinearMargin, PumpCurrentSetsCrossover)
{
    // far above fz the gain falls as 1/f, so half the current nearly halves fc
    LoopGain half = textbook();
    half.pump_amp /= 2;
    const double ratio = pll::margin(textbook()).crossover_hz / pll::margin(half).crossover_hz;
    EXPECT_GT(ratio, 1.6);
    EXPECT_LT(ratio, 2.0);
}

TEST(LinearMargin, DetectorGainMovesCrossover)
{
    // With fp = 16 fz, k |G0(x fz)| = 1 solved by hand for k = 1.2 gives
    // x = 4.70757, fc = 3.468672 MHz and PM = 56.6173 deg; near 4 fz the
    // gain falls as f^-1.12, so fc goes as k^0.893.
    LoopGain gain = textbook();
    gain.detector_gain = 1.2;
    const Margin margin = pll::margin(gain);
    EXPECT_NEAR(margin.crossover_hz, 3.468672e6, 2e0);
    EXPECT_NEAR(margin.phase_margin_deg, 56.6173, 1e-3);
    const double exponent =
        std::log(margin.crossover_hz / pll::margin(textbook()).crossover_hz) / std::log(1.2);
    EXPECT_NEAR(exponent, 0.8934, 1e-3);

    // the pump current reaches the output through k Icp, as the reference does
    EXPECT_NEAR(std::abs(pump_transfer(gain, 1e3)) * 1.2 * gain.pump_amp * gain.reference_hz,
                1.0, 1e-4);
}

TEST(LinearMargin, TwoIntegratorsBelowTheZero)
{
    const LoopGain gain = textbook();
    EXPECT_NEAR(std::abs(open_loop(gain, 1e3)) / std::abs(open_loop(gain, 2e3)), 4.0, 1e-2);
    EXPECT_NEAR(open_loop_phase_deg(gain, 1e3), -180.0, 0.2);
}

// =============================================================================
// Delays and the varactors' response
// =============================================================================

namespace {

// Every term of the loop at once: latency, pump delay, lag-lead and branch pole
LoopGain delayed()
{
    LoopGain gain = textbook();
    gain.latency_s = 0.85e-9;
    gain.pump_delay_s = 0.10e-9;
    gain.varactor_zero_s = 5.83e-9;
    gain.varactor_pole_s = 7e-9;
    gain.branch_pole_s = 1.2e-9;
    return gain;
}

double wrapped_deg(double degrees)
{
    return std::remainder(degrees, 360.0);
}

} // namespace

TEST(LinearDelay, PureDelayTurnsPhaseByFrequencyTimesDelay)
{
    // 0.95 ns at 3 MHz: -360 * 3e6 * 0.95e-9 = -1.026 deg, and |G| unchanged
    const double f = 3e6;
    for (auto [latency, pump_delay] : {std::pair{0.85e-9, 0.10e-9}, std::pair{0.10e-9, 0.85e-9}}) {
        LoopGain gain = textbook();
        gain.latency_s = latency;
        gain.pump_delay_s = pump_delay;
        EXPECT_NEAR(open_loop_phase_deg(gain, f) - open_loop_phase_deg(textbook(), f), -1.026, 1e-9);
        const std::complex<double> turn = open_loop(gain, f) / open_loop(textbook(), f);
        EXPECT_NEAR(std::abs(turn), 1.0, 1e-12);
        EXPECT_NEAR(std::arg(turn) * 180 / PI, -1.026, 1e-9);
    }

    // and at another frequency in proportion
    LoopGain gain = textbook();
    gain.latency_s = 0.85e-9;
    EXPECT_NEAR(open_loop_phase_deg(gain, 12e6) - open_loop_phase_deg(textbook(), 12e6),
                -360 * 12e6 * 0.85e-9, 1e-9);
}

TEST(LinearDelay, LagLeadAndBranchPolePhase)
{
    // w = 2 pi 3 MHz: atan(w 5.83 ns) - atan(w 7 ns) = 6.27124 - 7.51658 = -1.24534 deg,
    // and a 1.2 ns branch pole -1.29578 deg
    const double f = 3e6;
    const double omega = 2 * PI * f;
    LoopGain lag = textbook();
    lag.varactor_zero_s = 5.83e-9;
    lag.varactor_pole_s = 7e-9;
    const double lag_turn = open_loop_phase_deg(lag, f) - open_loop_phase_deg(textbook(), f);
    EXPECT_NEAR(lag_turn, (std::atan(omega * 5.83e-9) - std::atan(omega * 7e-9)) * 180 / PI, 1e-9);
    EXPECT_NEAR(lag_turn, -1.245343, 1e-6);
    EXPECT_NEAR(std::abs(varactor_response(lag, f)),
                std::hypot(1.0, omega * 5.83e-9) / std::hypot(1.0, omega * 7e-9), 1e-12);

    LoopGain branch = lag;
    branch.branch_pole_s = 1.2e-9;
    const double branch_turn = open_loop_phase_deg(branch, f) - open_loop_phase_deg(lag, f);
    EXPECT_NEAR(branch_turn, -std::atan(omega * 1.2e-9) * 180 / PI, 1e-9);
    EXPECT_NEAR(branch_turn, -1.295779, 1e-6);
}

TEST(LinearDelay, PhaseIsTheArgumentOfTheOpenLoop)
{
    const LoopGain gain = delayed();
    for (double f : {1e4, 3e5, 1e6, 2.9e6, 1e7, 6e7}) {
        const double argument = std::arg(open_loop(gain, f)) * 180 / PI;
        EXPECT_NEAR(wrapped_deg(argument - open_loop_phase_deg(gain, f)), 0.0, 1e-9) << f;
    }

    // the margin is read at the crossover of the same open loop
    const Margin margin = pll::margin(gain);
    EXPECT_NEAR(std::abs(open_loop(gain, margin.crossover_hz)), 1.0, 1e-9);
    EXPECT_NEAR(margin.phase_margin_deg, 180 + open_loop_phase_deg(gain, margin.crossover_hz), 1e-12);
    EXPECT_LT(margin.phase_margin_deg, pll::margin(textbook()).phase_margin_deg - 2.0);
}

TEST(LinearDelay, EqualZeroAndPoleChangeNothing)
{
    LoopGain gain = textbook();
    gain.varactor_zero_s = 7e-9;
    gain.varactor_pole_s = 7e-9;
    const Margin plain = pll::margin(textbook());
    const Margin equal = pll::margin(gain);
    EXPECT_NEAR(equal.crossover_hz, plain.crossover_hz, 1e-6);
    EXPECT_NEAR(equal.phase_margin_deg, plain.phase_margin_deg, 1e-12);
    EXPECT_NEAR(std::abs(oscillator_transfer(gain, 2e6) - oscillator_transfer(textbook(), 2e6)), 0.0, 1e-15);
}

TEST(LinearDelay, NoiseTransfersCarryTheDelays)
{
    // the closed loop follows the delayed open loop, so its peaking grows
    const LoopGain gain = delayed();
    const double f = 4e6;
    const std::complex<double> g = open_loop(gain, f);
    EXPECT_NEAR(std::abs(reference_transfer(gain, f) - g / (1.0 + g)), 0.0, 1e-15);
    EXPECT_NEAR(std::abs(oscillator_transfer(gain, f) - 1.0 / (1.0 + g)), 0.0, 1e-15);
    EXPECT_GT(std::abs(oscillator_transfer(gain, f)), std::abs(oscillator_transfer(textbook(), f)));
}

TEST(LinearDelay, NegativeOrMissingDelayFails)
{
    LoopGain gain = textbook();
    gain.latency_s = -0.85e-9;
    EXPECT_THROW(pll::margin(gain), LinearError);
    gain = textbook();
    gain.pump_delay_s = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(open_loop(gain, 1e6), LinearError);
    gain = textbook();
    gain.varactor_pole_s = -7e-9;
    EXPECT_THROW(open_loop_phase_deg(gain, 1e6), LinearError);
    gain = textbook();
    gain.branch_pole_s = std::numeric_limits<double>::infinity();
    EXPECT_THROW(varactor_response(gain, 1e6), LinearError);
}

TEST(LinearMargin, InvalidLoopFails)
{
    LoopGain gain = textbook();
    gain.c2_farad = 0;
    EXPECT_THROW(pll::margin(gain), LinearError);
    gain = textbook();
    gain.r_ohm = -27e3;
    EXPECT_THROW(pll::margin(gain), LinearError);
    gain = textbook();
    gain.detector_gain = 0;
    EXPECT_THROW(pll::margin(gain), LinearError);
    gain = textbook();
    gain.kvco_hz_per_v = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(open_loop(gain, 1e6), LinearError);
    EXPECT_THROW(open_loop(textbook(), 0.0), LinearError);
}

// =============================================================================
// Closed loop
// =============================================================================

TEST(LinearTransfer, LimitsInsideAndOutsideTheLoop)
{
    const LoopGain gain = textbook();
    EXPECT_NEAR(std::abs(reference_transfer(gain, 1e3)), 1.0, 1e-4);
    EXPECT_LT(std::abs(reference_transfer(gain, 500e6)), 1e-2);
    EXPECT_LT(std::abs(oscillator_transfer(gain, 1e3)), 1e-3);
    EXPECT_NEAR(std::abs(oscillator_transfer(gain, 500e6)), 1.0, 1e-2);

    // inside the loop a current i is a timing error i / (Icp fref)
    EXPECT_NEAR(std::abs(pump_transfer(gain, 1e3)) * gain.pump_amp * gain.reference_hz, 1.0, 1e-4);

    // and a resistor voltage reaches VCTL through R + 1/sC1
    const double f = 1e5;
    const double branch = std::abs(gain.r_ohm + 1.0 / (std::complex<double>(0, 2 * PI * f) * gain.c1_farad));
    EXPECT_NEAR(std::abs(resistor_transfer(gain, f)) * branch, std::abs(pump_transfer(gain, f)), 1e-18);
}

// =============================================================================
// Jitter integral
// =============================================================================

TEST(LinearJitter, FlatSpectrumMatchesClosedForm)
{
    // L = -120 dBc/Hz from 10 kHz to 62.5 MHz at 4 GHz: 0.44482 ps
    const double density = 2e-12;
    const double rms = rms_jitter([&](double) { return density; }, 10e3, 62.5e6, 4e9);
    EXPECT_NEAR(rms, std::sqrt(density * (62.5e6 - 10e3)) / (2 * PI * 4e9), 1e-19);
    EXPECT_NEAR(rms * 1e12, 0.444816, 1e-6);
}

TEST(LinearJitter, InverseSquareSpectrumMatchesClosedForm)
{
    const double a = 2e2;
    const double rms = rms_jitter([&](double f) { return a / (f * f); }, 10e3, 62.5e6, 4e9);
    EXPECT_NEAR(rms, std::sqrt(a * (1 / 10e3 - 1 / 62.5e6)) / (2 * PI * 4e9), 1e-6 * rms);
}

TEST(LinearJitter, BadBandOrSpectrumFails)
{
    const auto flat = [](double) { return 1e-12; };
    EXPECT_THROW(rms_jitter(flat, 62.5e6, 10e3, 4e9), LinearError);
    EXPECT_THROW(rms_jitter(flat, 0.0, 10e3, 4e9), LinearError);
    EXPECT_THROW(rms_jitter(flat, 10e3, 62.5e6, 0.0), LinearError);
    EXPECT_THROW(rms_jitter([](double) { return -1e-12; }, 10e3, 62.5e6, 4e9), LinearError);
    EXPECT_THROW(rms_jitter([](double) { return std::numeric_limits<double>::infinity(); }, 10e3,
                            62.5e6, 4e9),
                 LinearError);
}
