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
