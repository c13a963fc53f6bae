// -----------------------------------------------------------------------------
// measure_edges_test.cpp    crossings, frequency and duty cycle
// -----------------------------------------------------------------------------
#include "measure/edges.hpp"

#include "measure/checks.hpp"
#include "measure/window.hpp"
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

TEST(DutyCycleError, WorstPhaseInEitherOrder)
{
    Pulses low  = pulses(1e-9, 0.47e-9, 12, 20e-12);
    Pulses high = pulses(1e-9, 0.52e-9, 12, 20e-12);
    std::vector<double> time = grid(0.0, 11.45e-9, 11451), below, above;
    for (double at : time) {
        below.push_back(interpolate(low.time, low.value, at));
        above.push_back(interpolate(high.time, high.value, at));
    }
    EXPECT_NEAR(duty_cycle_error(time, {below, above}, 0.5, 8), 0.03, 1e-9);
    EXPECT_NEAR(duty_cycle_error(time, {above, below}, 0.5, 8), 0.03, 1e-9);
    EXPECT_NEAR(duty_cycle_error(time, {above}, 0.5, 8), 0.02, 1e-9);
}

TEST(DutyCycleError, NoTraceOrShortTraceFails)
{
    Pulses train = pulses(1e-9, 0.5e-9, 12, 20e-12);
    EXPECT_THROW(duty_cycle_error(train.time, {}, 0.5, 8), MeasureError);
    EXPECT_THROW(duty_cycle_error(train.time, {{0.0, 1.0}}, 0.5, 8), MeasureError);
}

// =============================================================================
// Free-running stage
// =============================================================================

namespace {

// 1 GHz sine of a given amplitude that stops at a time and holds its level
std::vector<double> stopping(const std::vector<double>& time, double amplitude, double stop)
{
    std::vector<double> values = sine(time, 1e9, amplitude, 0.0, 0.3);
    for (std::size_t index = 0; index < time.size(); ++index)
        if (time[index] > stop)
            values[index] = 0.1;
    return values;
}

}  // namespace

TEST(FreeRate, RunningStageGivesItsFrequency)
{
    std::vector<double> time = grid(0, 30e-9, 30001);
    FreeRun             run  = free_rate(time, sine(time, 1e9, 0.4), 0.0, 6e-9, 0.2, 4);
    EXPECT_FALSE(run.held);
    EXPECT_NEAR(run.frequency / 1e9, 1.0, 1e-4);
    EXPECT_NEAR(free_rate(time, sine(time, 2.5e9, 0.4), 0.0, 6e-9, 0.2, 4).frequency / 2.5e9, 1.0,
                1e-4);
}

TEST(FreeRate, SmallSwingIsHeld)
{
    std::vector<double> time = grid(0, 30e-9, 30001);
    FreeRun             run  = free_rate(time, sine(time, 1e9, 0.05), 0.0, 6e-9, 0.2, 4);
    EXPECT_TRUE(run.held);
    EXPECT_EQ(run.frequency, 0.0);
}

TEST(FreeRate, OnlyTheLastWindowCounts)
{
    std::vector<double> time  = grid(0, 30e-9, 30001);
    std::vector<double> value = stopping(time, 0.4, 27e-9);
    EXPECT_TRUE(free_rate(time, value, 0.0, 2e-9, 0.2, 4).held);
    FreeRun run = free_rate(time, value, 0.0, 6e-9, 0.2, 4);
    EXPECT_FALSE(run.held);
    EXPECT_NEAR(run.frequency / 1e9, 1.0, 1e-3);
}

TEST(FreeRate, GarbledInputFails)
{
    std::vector<double> time  = grid(0, 30e-9, 30001);
    std::vector<double> value = sine(time, 1e9, 0.4);
    EXPECT_THROW(free_rate({}, {}, 0.0, 6e-9, 0.2, 4), MeasureError);
    EXPECT_THROW(free_rate(time, std::vector<double>(value.begin(), value.end() - 1), 0.0, 6e-9,
                           0.2, 4),
                 MeasureError);
    value[29000] = not_a_number;
    EXPECT_THROW(free_rate(time, value, 0.0, 6e-9, 0.2, 4), MeasureError);
    value = sine(time, 1e9, 0.4);
    EXPECT_THROW(free_rate(time, value, 0.0, 0.0, 0.2, 4), MeasureError);
    EXPECT_THROW(free_rate(time, value, 0.0, 40e-9, 0.2, 4), MeasureError);
    EXPECT_THROW(free_rate(time, value, 0.0, 6e-9, not_a_number, 4), MeasureError);
    EXPECT_THROW(free_rate(time, value, 0.0, 6e-9, 0.2, 0), MeasureError);
    EXPECT_THROW(free_rate(time, value, 0.0, 6e-9, 0.2, 40), MeasureError);
}

// =============================================================================
// Transitions
// =============================================================================

namespace {

// 0 to 1 clock with straight rising and falling ramps of their own lengths
Pulses ramps(double period, double rise, double fall, int cycles)
{
    Pulses train;
    for (int cycle = 0; cycle < cycles; ++cycle) {
        double       start    = cycle * period;
        const double at[4]    = {0.0, rise, period / 2, period / 2 + fall};
        const double level[4] = {0.0, 1.0, 1.0, 0.0};
        for (int point = 0; point < 4; ++point) {
            train.time.push_back(start + at[point]);
            train.value.push_back(level[point]);
        }
    }
    return train;
}

}  // namespace

TEST(Transition, RiseAndFallAreNotSwapped)
{
    Pulses train = ramps(500e-12, 100e-12, 40e-12, 10);
    std::vector<double> rising = transition_times(train.time, train.value, Edge::rising, 0.0,
                                                  0.2, 0.8);
    std::vector<double> falling = transition_times(train.time, train.value, Edge::falling, 0.0,
                                                   0.2, 0.8);
    ASSERT_EQ(rising.size(), 10u);
    ASSERT_EQ(falling.size(), 10u);
    EXPECT_NEAR(rising[4], 60e-12, 1e-18);
    EXPECT_NEAR(falling[4], 24e-12, 1e-18);
    EXPECT_NEAR(transition_times(train.time, train.value, Edge::rising, 0.0, 0.1, 0.9)[0],
                80e-12, 1e-18);
}

TEST(Transition, LevelsFollowTheSwingAfterStart)
{
    Pulses train = ramps(500e-12, 100e-12, 40e-12, 10);
    for (double& level : train.value)
        level = 0.3 + 1.2 * level;
    // a spike before the start stays out of the range
    train.value[1] = 5.0;
    EXPECT_NEAR(slowest_transition(train.time, {train.value}, Edge::rising, 1e-9, 0.2, 0.8),
                60e-12, 1e-18);
}

TEST(Transition, SlowestPhaseInEitherOrder)
{
    Pulses slow = ramps(500e-12, 100e-12, 40e-12, 10);
    Pulses fast = ramps(500e-12, 50e-12, 40e-12, 10);
    std::vector<double> time = grid(0.0, 4.79e-9, 4791);
    std::vector<double> a, b;
    for (double at : time) {
        a.push_back(interpolate(slow.time, slow.value, at));
        b.push_back(interpolate(fast.time, fast.value, at));
    }
    EXPECT_NEAR(slowest_transition(time, {a, b}, Edge::rising, 0.0, 0.2, 0.8), 60e-12, 1e-15);
    EXPECT_NEAR(slowest_transition(time, {b, a}, Edge::rising, 0.0, 0.2, 0.8), 60e-12, 1e-15);
    EXPECT_NEAR(slowest_transition(time, {b}, Edge::rising, 0.0, 0.2, 0.8), 30e-12, 1e-15);
}

TEST(Transition, EdgeCutOffAtTheEndIsLeftOut)
{
    std::vector<double> time = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0};
    std::vector<double> value = {0.0, 1.0, 1.0, 0.0, 0.0, 0.5};
    std::vector<double> rising = transition_times(time, value, Edge::rising, 0.0, 0.2, 0.8);
    ASSERT_EQ(rising.size(), 1u);
    EXPECT_NEAR(rising[0], 0.6, 1e-12);
}

TEST(Transition, DroopOverTheLowLevelDoesNotStartTheEdge)
{
    // the low level rises over 20 % and falls back before the edge
    std::vector<double> time  = {0, 1, 2, 3, 4, 5, 6};
    std::vector<double> droop = {0, 0.3, 0.1, 1, 1, 0, 0};
    std::vector<double> rising = transition_times(time, droop, Edge::rising, -1.0, 0.2, 0.8);
    ASSERT_EQ(rising.size(), 1u);
    EXPECT_NEAR(rising[0], 0.6 / 0.9, 1e-12);
}

TEST(Transition, DipAboutTheHighLevelIsNoEdge)
{
    // the high level falls under 80 % and recovers before the next edge
    std::vector<double> time = {0, 1, 2, 3, 4, 5, 6, 7};
    std::vector<double> dip  = {0, 1, 0.7, 1, 0, 0, 1, 1};
    std::vector<double> rising = transition_times(time, dip, Edge::rising, -1.0, 0.2, 0.8);
    ASSERT_EQ(rising.size(), 2u);
    EXPECT_NEAR(rising[0], 0.6, 1e-12);
    EXPECT_NEAR(rising[1], 0.6, 1e-12);
}

TEST(EdgeTimes, RiseAndFallAreNotSwapped)
{
    // cycles of 500 ps from 0, rising in 100 ps, falling in 40 ps from 250 ps
    Pulses    train   = ramps(500e-12, 100e-12, 40e-12, 10);
    EdgeTimes rising  = edge_times(train.time, train.value, Edge::rising, 1.1e-9, 0.2, 0.8);
    EdgeTimes falling = edge_times(train.time, train.value, Edge::falling, 1.1e-9, 0.2, 0.8);
    EXPECT_NEAR(rising.first, 1.52e-9, 1e-18);
    EXPECT_NEAR(rising.last, 1.58e-9, 1e-18);
    EXPECT_NEAR(falling.first, 1.258e-9, 1e-18);
    EXPECT_NEAR(falling.last, 1.282e-9, 1e-18);
}

TEST(EdgeTimes, LevelsFollowTheSwingAfterTheStart)
{
    Pulses train = ramps(500e-12, 100e-12, 40e-12, 10);
    for (double& level : train.value)
        level = 0.3 + 1.2 * level;
    // a spike before the start stays out of the range
    train.value[1] = 5.0;
    EdgeTimes rising = edge_times(train.time, train.value, Edge::rising, 1.1e-9, 0.1, 0.9);
    EXPECT_NEAR(rising.first, 1.51e-9, 1e-18);
    EXPECT_NEAR(rising.last, 1.59e-9, 1e-18);
}

TEST(EdgeTimes, MissingOrUnfinishedEdgeFails)
{
    std::vector<double> time  = {0, 1, 2, 3, 4, 5};
    std::vector<double> value = {0, 1, 1, 0, 0, 0.5};
    EXPECT_THROW(edge_times(time, value, Edge::rising, 0.5, 0.2, 0.8), MeasureError);
    EXPECT_THROW(edge_times(time, value, Edge::falling, 3.5, 0.2, 0.8), MeasureError);
    EXPECT_THROW(edge_times(time, {1, 1, 1, 1, 1, 1}, Edge::rising, 0.5, 0.2, 0.8),
                 MeasureError);
}

TEST(EdgeTimes, GarbledInputFails)
{
    Pulses train = ramps(500e-12, 100e-12, 40e-12, 10);
    EXPECT_THROW(edge_times({}, {}, Edge::rising, 0.0, 0.2, 0.8), MeasureError);
    EXPECT_THROW(edge_times({0, 1, 2}, {0, 1}, Edge::rising, 0.0, 0.2, 0.8), MeasureError);
    EXPECT_THROW(edge_times({0, 1, 2}, {0, not_a_number, 1}, Edge::rising, 0.0, 0.2, 0.8),
                 MeasureError);
    EXPECT_THROW(edge_times(train.time, train.value, Edge::rising, 1.1e-9, 0.8, 0.2),
                 MeasureError);
    EXPECT_THROW(edge_times(train.time, train.value, Edge::rising, 6e-9, 0.2, 0.8),
                 MeasureError);
    EXPECT_THROW(edge_times(train.time, train.value, Edge::rising, not_a_number, 0.2, 0.8),
                 MeasureError);
}

TEST(Transition, GarbledInputFails)
{
    Pulses train = ramps(500e-12, 100e-12, 40e-12, 10);
    EXPECT_THROW(transition_times(train.time, train.value, Edge::rising, 0.0, 0.8, 0.2),
                 MeasureError);
    EXPECT_THROW(transition_times(train.time, train.value, Edge::rising, 0.0, 0.0, 0.8),
                 MeasureError);
    EXPECT_THROW(transition_times(train.time, train.value, Edge::rising, 1.0, 0.2, 0.8),
                 MeasureError);
    EXPECT_THROW(transition_times({0, 1, 2}, {1, 1, 1}, Edge::rising, 0.0, 0.2, 0.8),
                 MeasureError);
    EXPECT_THROW(transition_times({0, 1, 2}, {0, not_a_number, 1}, Edge::rising, 0.0, 0.2, 0.8),
                 MeasureError);
    EXPECT_THROW(slowest_transition(train.time, {}, Edge::rising, 0.0, 0.2, 0.8), MeasureError);
    EXPECT_THROW(transition_times({0, 1, 2, 3}, {0, 1, 1, 0.5}, Edge::falling, 0.0, 0.2, 0.8),
                 MeasureError);
}
