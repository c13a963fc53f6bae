// -----------------------------------------------------------------------------
// measure_jitter_test.cpp    stage jitter from held-node noise
// -----------------------------------------------------------------------------
#include "measure/jitter.hpp"

#include "measure/checks.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace pll::measure;
using namespace pll::test;

namespace {

// log grid from 1 kHz to 10 GHz, 40 points a decade
std::vector<double> offsets()
{
    std::vector<double> values;
    for (int index = 0; index <= 280; ++index)
        values.push_back(1e3 * std::pow(10.0, index / 40.0));
    return values;
}

// density^2 = white + corner / f
SwitchingStage stage(double white, double corner)
{
    SwitchingStage result{offsets(), {}, 60e-12, 0.6, 1e-3};
    for (double f : result.offset_hz)
        result.current_a_per_rthz.push_back(std::sqrt(white + corner / f));
    return result;
}

}  // namespace

TEST(StageJitter, WhiteFloorOverTheBand)
{
    // window 50 ps: sqrt(50e-12 * 1e-24 / 2e9 * 1e9) / 1 mA = 5 fs
    EXPECT_NEAR(stage_jitter(stage(1e-24, 0.0), 2e9, 1e3, 1e9), 5e-15 * std::sqrt(1 - 1e-6),
                1e-20);
    EXPECT_NEAR(stage_jitter(stage(1e-24, 0.0), 2e9, 1e3, 0.25e9), 2.5e-15, 1e-20);

    SwitchingStage strong = stage(1e-24, 0.0);
    strong.drive_a = 2e-3;
    EXPECT_NEAR(stage_jitter(strong, 2e9, 1e3, 1e9), 2.5e-15, 1e-20);
}

TEST(StageJitter, FlickerGrowsWithTheWindowSquared)
{
    // The floor is the density at 10 GHz, S0 = W + K / 1e10. Above it the
    // variance is w^2 (K ln(f_high / f_low) - K (f_high - f_low) / 1e10) / I^2,
    // and the floor adds w S0 (f_high - f_low) / (rate I^2).
    double white = 1e-28, corner = 1e-18, f_low = 1e4, f_high = 1e9;
    double floor = white + corner / 1e10;
    auto   expected = [&](double window) {
        double flicker = corner * (std::log(f_high / f_low) - (f_high - f_low) / 1e10);
        return std::sqrt(window * window * flicker + window * floor * (f_high - f_low) / 2e9)
               / 1e-3;
    };
    SwitchingStage noisy = stage(white, corner);
    EXPECT_NEAR(stage_jitter(noisy, 2e9, f_low, f_high) / expected(50e-12), 1.0, 0.005);

    noisy.transition_s = 120e-12;
    EXPECT_NEAR(stage_jitter(noisy, 2e9, f_low, f_high) / expected(100e-12), 1.0, 0.005);
    EXPECT_GT(stage_jitter(noisy, 2e9, f_low, f_high) / expected(50e-12), 1.9);
}

TEST(StageJitter, GarbledStageOrBandFails)
{
    EXPECT_THROW(stage_jitter(stage(1e-24, 0.0), 2e9, 1e2, 1e9), MeasureError);
    EXPECT_THROW(stage_jitter(stage(1e-24, 0.0), 2e9, 1e4, 1e11), MeasureError);
    EXPECT_THROW(stage_jitter(stage(1e-24, 0.0), 2e9, 1e9, 1e4), MeasureError);
    EXPECT_THROW(stage_jitter(stage(1e-24, 0.0), 0.0, 1e4, 1e9), MeasureError);

    SwitchingStage broken = stage(1e-24, 0.0);
    broken.drive_a = 0.0;
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.transition_s = -1e-12;
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.swing_share = 1.5;
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.current_a_per_rthz[3] = -1e-12;
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.current_a_per_rthz.pop_back();
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.offset_hz[5] = broken.offset_hz[4];
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
    broken = stage(1e-24, 0.0);
    broken.current_a_per_rthz[2] = not_a_number;
    EXPECT_THROW(stage_jitter(broken, 2e9, 1e4, 1e9), MeasureError);
}

TEST(StageTimingDensity, WhiteAndFlickerTerms)
{
    // white: w S / (rate I^2) = 50e-12 * 1e-24 / 2e9 / 1e-6 = 2.5e-38
    EXPECT_NEAR(stage_timing_density(stage(1e-24, 0.0), 2e9, 1e6), 2.5e-38, 1e-47);

    // flicker at 1 MHz, K / f = 1e-24 above the floor of 1e-28 + 1e-28
    double flicker = 50e-12 * 50e-12 * (1e-24 + 1e-28 - 2e-28) / 1e-6;
    double white   = 50e-12 * 2e-28 / 2e9 / 1e-6;
    EXPECT_NEAR(stage_timing_density(stage(1e-28, 1e-18), 2e9, 1e6) / (flicker + white), 1.0,
                1e-3);
}

TEST(StageTimingDensity, OffsetOutsideTheSweepFails)
{
    EXPECT_THROW(stage_timing_density(stage(1e-24, 0.0), 2e9, 1e2), MeasureError);
    EXPECT_THROW(stage_timing_density(stage(1e-24, 0.0), 2e9, 1e11), MeasureError);
    EXPECT_THROW(stage_timing_density(stage(1e-24, 0.0), -1.0, 1e6), MeasureError);
}

TEST(RootSumSquare, KnownTriangleAndEmptyList)
{
    EXPECT_DOUBLE_EQ(root_sum_square({3.0, 4.0}), 5.0);
    EXPECT_DOUBLE_EQ(root_sum_square({-4.0, 3.0}), 5.0);
    EXPECT_THROW(root_sum_square({}), MeasureError);
    EXPECT_THROW(root_sum_square({1.0, not_a_number}), MeasureError);
}
