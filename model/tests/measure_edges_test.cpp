// -----------------------------------------------------------------------------
// measure_edges_test.cpp    crossings, frequency and duty cycle
// -----------------------------------------------------------------------------
#include "measure/edges.hpp"

#include "measure/checks.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>


using namespace pll::measure;
using namespace pll::test;

// =============================================================================
// Crossings
// =============================================================================

TEST(Crossings, RisingEdgeIsInterpolated)
{
    std::vector<double> found = crossings({0, 1, 2, 3}, {0, 0, 1.8, 1.8}, 0.9);
    ASSERT_EQ(found.size(), 1u);
    EXPECT_DOUBLE_EQ(found[0], 1.5);
}

TEST(Crossings, FallingIsNotRising)
{
    EXPECT_TRUE(crossings({0, 1, 2}, {1.8, 0, 0}, 0.9).empty());
    std::vector<double> falling = crossings({0, 1, 2}, {1.8, 0, 0}, 0.9, Edge::falling);
    ASSERT_EQ(falling.size(), 1u);
    EXPECT_DOUBLE_EQ(falling[0], 0.5);
}

TEST(Crossings, SineAboveMidLevel)
{
    // sin = 0.5 at a twelfth of the period rising, five twelfths falling
    std::vector<double> time   = grid(0, 10e-9, 100001);
    std::vector<double> value  = sine(time, 1e9, 1.0);
    std::vector<double> rising = crossings(time, value, 0.5);
    std::vector<double> falling = crossings(time, value, 0.5, Edge::falling);
    ASSERT_EQ(rising.size(), 10u);
    ASSERT_EQ(falling.size(), 10u);
    EXPECT_NEAR(rising[3], 3e-9 + 1e-9 / 12, 1e-14);
    EXPECT_NEAR(falling[3], 3e-9 + 5e-9 / 12, 1e-14);
}

TEST(Crossings, GarbledInputFails)
{
    EXPECT_THROW(crossings({0, 1}, {0, not_a_number}, 0.5), MeasureError);
    EXPECT_THROW(crossings({0, 1, 2}, {0, 1}, 0.5), MeasureError);
    EXPECT_THROW(crossings({0}, {0}, 0.5), MeasureError);
    EXPECT_THROW(crossings({0, 2, 1}, {0, 1, 0}, 0.5), MeasureError);
    EXPECT_THROW(crossings({0, 1}, {0, 1}, not_a_number), MeasureError);
}

// =============================================================================
// Frequency and duty cycle
// =============================================================================

TEST(Frequency, KnownSines)
{
    std::vector<double> time = grid(0, 10e-9, 20001);
    EXPECT_NEAR(frequency(time, sine(time, 4e9, 1.0), 0.0, 20) / 4e9, 1.0, 1e-4);
    EXPECT_NEAR(frequency(time, sine(time, 2e9, 1.0), 0.0, 10) / 2e9, 1.0, 1e-4);
}

TEST(Frequency, TooFewEdgesFail)
{
    std::vector<double> time = grid(0, 10e-9, 20001);
    EXPECT_THROW(frequency(time, sine(time, 1e9, 1.0), 0.0, 10), MeasureError);
    EXPECT_THROW(frequency(time, sine(time, 1e9, 1.0), 0.0, 0), MeasureError);
}

TEST(DutyCycle, HighShareAndItsComplement)
{
    Pulses narrow = pulses(1e-9, 0.3e-9, 12, 20e-12);
    EXPECT_NEAR(duty_cycle(narrow.time, narrow.value, 0.5, 8), 0.3, 1e-9);

    std::vector<double> inverted;
    for (double level : narrow.value)
        inverted.push_back(1.0 - level);
    EXPECT_NEAR(duty_cycle(narrow.time, inverted, 0.5, 8), 0.7, 1e-9);
}

TEST(DutyCycle, TooFewCyclesFail)
{
    Pulses train = pulses(1e-9, 0.5e-9, 4, 20e-12);
    EXPECT_THROW(duty_cycle(train.time, train.value, 0.5, 8), MeasureError);
    EXPECT_THROW(duty_cycle(train.time, train.value, 2.0, 1), MeasureError);
}
