// -----------------------------------------------------------------------------
// measure_waveform_test.cpp    wrdata files, windows and run comparison
// -----------------------------------------------------------------------------
#include "measure/waveform.hpp"

#include "measure/checks.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace pll::measure;
using namespace pll::test;

namespace {

// make unit runs the tests from the top of the repository
std::string case_file(const std::string& name)
{
    return "tests/cases/" + name;
}

std::vector<double> falling_ramp(const std::vector<double>& time)
{
    std::vector<double> values;
    for (double at : time)
        values.push_back(10.0 - at);
    return values;
}

}  // namespace

// =============================================================================
// Files
// =============================================================================

TEST(ReadWrdata, RepeatedTimeKeepsTheLaterValue)
{
    Waveform wave = read_wrdata(case_file("wrdata_repeated.txt"), 2);
    EXPECT_EQ(wave.time, (std::vector<double>{0.0, 1e-12, 2e-12}));
    EXPECT_EQ(wave.vectors[0], (std::vector<double>{1.0, 5.0, 7.0}));
    EXPECT_EQ(wave.vectors[1], (std::vector<double>{2.0, 6.0, 8.0}));
}

TEST(ReadWrdata, MissingShortOrGarbledFilesFail)
{
    for (const char* name : {"wrdata_missing.txt", "wrdata_short.txt", "wrdata_garbled.txt",
                             "wrdata_truncated.txt", "wrdata_backwards.txt", "wrdata_nan.txt",
                             "wrdata_suffix.txt"})
        EXPECT_THROW(read_wrdata(case_file(name), 2), MeasureError) << name;
}

TEST(ReadWrdata, WrongVectorCountFails)
{
    EXPECT_THROW(read_wrdata(case_file("wrdata_repeated.txt"), 1), MeasureError);
    EXPECT_THROW(read_wrdata(case_file("wrdata_repeated.txt"), 3), MeasureError);
}

TEST(ReadWrdata, MessageNamesTheLine)
{
    try {
        read_wrdata(case_file("wrdata_garbled.txt"), 2);
        FAIL() << "garbled file read";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("line 3"), std::string::npos) << error.what();
    }
}

// =============================================================================
// Windows
// =============================================================================

TEST(MeanOver, RampBetweenSamples)
{
    std::vector<double> time = grid(0, 10, 11);
    EXPECT_NEAR(mean_over(time, time, 2.5, 6.5), 4.5, 1e-12);
    EXPECT_NEAR(mean_over(time, falling_ramp(time), 2.5, 6.5), 5.5, 1e-12);
}

TEST(MeanOver, WindowOutsideTheRunFails)
{
    std::vector<double> time = grid(0, 10, 11);
    EXPECT_THROW(mean_over(time, time, -1.0, 5.0), MeasureError);
    EXPECT_THROW(mean_over(time, time, 5.0, 11.0), MeasureError);
    EXPECT_THROW(mean_over(time, time, 6.0, 5.0), MeasureError);
    EXPECT_THROW(mean_over(time, std::vector<double>(11, not_a_number), 1.0, 5.0), MeasureError);
}

TEST(AveragePower, KnownCurrentAndItsSign)
{
    std::vector<double> time = grid(0, 10e-9, 1001);
    std::vector<double> supply(time.size(), 1.8), current;
    for (double at : time)
        current.push_back(at < 5e-9 ? 1e-3 : 3e-3);
    EXPECT_NEAR(average_power(time, supply, current, 0.0, 10e-9), 3.6e-3, 3.6e-5);
    EXPECT_NEAR(average_power(time, supply, current, 6e-9, 10e-9), 5.4e-3, 1e-12);
    for (double& value : current)
        value = -value;
    EXPECT_NEAR(average_power(time, supply, current, 6e-9, 10e-9), -5.4e-3, 1e-12);
}

TEST(AveragePower, MismatchedOrOutsideFails)
{
    std::vector<double> time = grid(0, 1e-9, 11);
    EXPECT_THROW(average_power(time, std::vector<double>(11, 1.8), std::vector<double>(11, 1.0),
                               0.0, 2e-9),
                 MeasureError);
    EXPECT_THROW(average_power(time, std::vector<double>(10, 1.8), std::vector<double>(11, 1.0),
                               0.0, 1e-9),
                 MeasureError);
}

TEST(ValueRange, SineWithOffset)
{
    std::vector<double> time = grid(0, 10e-9, 10001);
    Range               range = value_range(time, sine(time, 1e9, 1.0, 0.2), 1e-9, 9e-9);
    EXPECT_NEAR(range.low, -0.8, 1e-5);
    EXPECT_NEAR(range.high, 1.2, 1e-5);
}

TEST(ValueRange, EndsAreInterpolatedInBothDirections)
{
    std::vector<double> time = grid(0, 10, 11);
    Range rising  = value_range(time, time, 2.5, 6.5);
    Range falling = value_range(time, falling_ramp(time), 2.5, 6.5);
    EXPECT_DOUBLE_EQ(rising.low, 2.5);
    EXPECT_DOUBLE_EQ(rising.high, 6.5);
    EXPECT_DOUBLE_EQ(falling.low, 3.5);
    EXPECT_DOUBLE_EQ(falling.high, 7.5);
    EXPECT_THROW(value_range(time, time, 2.5, 10.5), MeasureError);
}

// =============================================================================
// Oscillator
// =============================================================================

TEST(TankSwing, LesserSideInEitherOrder)
{
    // 4 GHz tank, 0.4 V and 0.3 V a side about 0.6 V and 0.5 V
    std::vector<double> time = grid(0, 10e-9, 100001);
    std::vector<double> wide = sine(time, 4e9, 0.4, 0.6), narrow = sine(time, 4e9, -0.3, 0.5);
    TankSwing           tank = tank_swing(time, wide, narrow, 2e-9, 4);
    EXPECT_NEAR(tank.swing, 0.3, 1e-5);
    EXPECT_NEAR(tank.common, 0.55, 1e-6);
    EXPECT_NEAR(tank.frequency / 4e9, 1.0, 1e-5);
    EXPECT_NEAR(tank_swing(time, narrow, wide, 2e-9, 4).swing, 0.3, 1e-5);
}

TEST(TankSwing, OnlyTheLastWindowCounts)
{
    std::vector<double> time = grid(0, 10e-9, 100001);
    std::vector<double> positive = sine(time, 4e9, 0.4, 0.6), negative = sine(time, 4e9, -0.4, 0.6);
    positive[20000] = 3.0;
    negative[20000] = 3.0;
    TankSwing tank = tank_swing(time, positive, negative, 2e-9, 4);
    EXPECT_NEAR(tank.swing, 0.4, 1e-5);
    EXPECT_NEAR(tank.common, 0.6, 1e-6);
}

TEST(TankSwing, CommonModeIsTheMeanOfTheSides)
{
    // in-phase sides carry no difference, so a tank needs opposite sides
    std::vector<double> time = grid(0, 10e-9, 100001);
    std::vector<double> positive = sine(time, 4e9, 0.4, 0.9), negative = sine(time, 4e9, -0.4, 0.3);
    EXPECT_NEAR(tank_swing(time, positive, negative, 2e-9, 4).common, 0.6, 1e-6);
    EXPECT_THROW(tank_swing(time, positive, sine(time, 4e9, 0.4, 0.3), 2e-9, 4), MeasureError);
}

TEST(TankSwing, GarbledInputFails)
{
    std::vector<double> time = grid(0, 10e-9, 100001);
    std::vector<double> positive = sine(time, 4e9, 0.4, 0.6), negative = sine(time, 4e9, -0.4, 0.6);
    EXPECT_THROW(tank_swing({}, {}, {}, 2e-9, 4), MeasureError);
    EXPECT_THROW(tank_swing(time, positive, std::vector<double>(negative.begin() + 1,
                                                                negative.end()),
                            2e-9, 4),
                 MeasureError);
    negative[99000] = not_a_number;
    EXPECT_THROW(tank_swing(time, positive, negative, 2e-9, 4), MeasureError);
    negative = sine(time, 4e9, -0.4, 0.6);
    EXPECT_THROW(tank_swing(time, positive, negative, 0.0, 4), MeasureError);
    EXPECT_THROW(tank_swing(time, positive, negative, 20e-9, 4), MeasureError);
    EXPECT_THROW(tank_swing(time, positive, negative, 2e-9, 60), MeasureError);
}

// =============================================================================
// Comparison
// =============================================================================

TEST(Agreement, OffsetInBothOrders)
{
    std::vector<double> fine   = grid(0, 10e-9, 2001);
    std::vector<double> coarse = grid(0, 10e-9, 1001);
    std::vector<double> a      = sine(fine, 0.3e9, 1.0);
    std::vector<double> b      = sine(coarse, 0.3e9, 1.0, 0.01);
    EXPECT_NEAR(agreement_pct(fine, a, coarse, b, 0.5, 1e-9, 9e-9), 2.0, 0.01);
    EXPECT_NEAR(agreement_pct(coarse, b, fine, a, 0.5, 1e-9, 9e-9), 2.0, 0.01);
    EXPECT_NEAR(agreement_pct(coarse, b, fine, a, -0.25, 1e-9, 9e-9), 4.0, 0.02);
}

TEST(Agreement, OneLatePointIsTheWorst)
{
    std::vector<double> time = grid(0, 10, 11);
    std::vector<double> a    = time;
    a[7] += 0.3;
    EXPECT_NEAR(agreement_pct(time, a, time, time, 1.0, 0.0, 10.0), 30.0, 1e-9);
    EXPECT_NEAR(agreement_pct(time, a, time, time, 1.0, 0.0, 6.5), 0.0, 1e-9);
}

TEST(Agreement, WindowOutsideOrNoStepFails)
{
    std::vector<double> time = grid(0, 10, 11);
    std::vector<double> half = grid(0, 5, 6);
    EXPECT_THROW(agreement_pct(time, time, half, half, 1.0, 0.0, 8.0), MeasureError);
    EXPECT_THROW(agreement_pct(time, time, time, time, 0.0, 0.0, 8.0), MeasureError);
    EXPECT_THROW(agreement_pct(half, half, time, time, 1.0, 6.0, 8.0), MeasureError);
}
