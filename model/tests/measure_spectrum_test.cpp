// -----------------------------------------------------------------------------
// measure_spectrum_test.cpp    tone amplitude and spur level
// -----------------------------------------------------------------------------
#include "measure/spectrum.hpp"

#include "measure/checks.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace pll::measure;
using namespace pll::test;

namespace {

// VCTL at 0.9 V with a tone at the reference and one at twice it
std::vector<double> control(const std::vector<double>& time, double ripple)
{
    std::vector<double> first  = sine(time, 125e6, ripple, 0.9, 0.3);
    std::vector<double> second = sine(time, 250e6, 0.05);
    for (std::size_t index = 0; index < time.size(); ++index)
        first[index] += second[index];
    return first;
}

}  // namespace

TEST(ToneAmplitude, RippleBesideALargerHarmonic)
{
    std::vector<double> time = grid(0, 100e-9, 2501);
    EXPECT_NEAR(tone_amplitude(time, control(time, 1e-3), 125e6, 3e-9, 90e-9), 1e-3, 5e-6);
    EXPECT_NEAR(tone_amplitude(time, control(time, 2e-3), 125e6, 3e-9, 90e-9), 2e-3, 1e-5);
    EXPECT_NEAR(tone_amplitude(time, control(time, 2e-3), 250e6, 3e-9, 90e-9), 0.05, 2.5e-4);
}

TEST(ToneAmplitude, CoarseStepsStillGiveTheTone)
{
    std::vector<double> time = grid(0, 100e-9, 801);
    EXPECT_NEAR(tone_amplitude(time, control(time, 1e-3), 125e6, 0.0, 100e-9), 1e-3, 1e-5);
}

TEST(ToneAmplitude, NoWholePeriodOrOutsideFails)
{
    std::vector<double> time = grid(0, 100e-9, 2501);
    std::vector<double> value = control(time, 1e-3);
    EXPECT_THROW(tone_amplitude(time, value, 125e6, 0.0, 7e-9), MeasureError);
    EXPECT_THROW(tone_amplitude(time, value, 0.0, 0.0, 90e-9), MeasureError);
    EXPECT_THROW(tone_amplitude(time, value, 125e6, 50e-9, 120e-9), MeasureError);
}

TEST(SpurDbc, NarrowBandSideband)
{
    double expected = 20.0 * std::log10(100e6 * 1e-3 / (2.0 * 125e6));
    EXPECT_NEAR(spur_dbc(1e-3, 100e6, 125e6), expected, 1e-9);
    EXPECT_NEAR(spur_dbc(1e-3, -100e6, 125e6), expected, 1e-9);
    EXPECT_NEAR(spur_dbc(2e-3, 100e6, 125e6) - expected, 20.0 * std::log10(2.0), 1e-9);
    EXPECT_NEAR(expected, -67.959, 1e-3);
}

TEST(SpurDbc, NoRippleOrOffsetFails)
{
    EXPECT_THROW(spur_dbc(0.0, 100e6, 125e6), MeasureError);
    EXPECT_THROW(spur_dbc(1e-3, 0.0, 125e6), MeasureError);
    EXPECT_THROW(spur_dbc(1e-3, 100e6, -125e6), MeasureError);
}
