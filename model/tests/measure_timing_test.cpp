// -----------------------------------------------------------------------------
// measure_timing_test.cpp    edge pairs, settling, counts and quadrature
// -----------------------------------------------------------------------------
#include "measure/timing.hpp"

#include "measure/checks.hpp"
#include "measure/window.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>

using namespace pll::measure;
using namespace pll::test;

namespace {

const double reference = 8e-9;

std::vector<double> shifted(std::vector<double> edges, double by)
{
    for (double& edge : edges)
        edge += by;
    return edges;
}

struct Decay {
    std::vector<double> times;
    std::vector<double> spacing;
};

Decay decaying(double tau, int count = 200, double amplitude = 1e-9)
{
    Decay decay{edges(0.0, reference, count), {}};
    for (double at : decay.times)
        decay.spacing.push_back(amplitude * std::exp(-at / tau));
    return decay;
}

}  // namespace

// =============================================================================
// Edge spacing
// =============================================================================

TEST(EdgeSpacing, SignFollowsTheLateEdge)
{
    std::vector<double> ref = edges(0.0, reference, 10);
    EdgeSpacing late  = edge_spacing(ref, shifted(ref, 20e-12), reference);
    EdgeSpacing early = edge_spacing(shifted(ref, 20e-12), ref, reference);
    ASSERT_EQ(late.spacing.size(), 10u);
    ASSERT_EQ(early.spacing.size(), 10u);
    EXPECT_NEAR(late.spacing[4], 20e-12, 1e-18);
    EXPECT_NEAR(early.spacing[4], -20e-12, 1e-18);
}

TEST(EdgeSpacing, DoubledFeedbackPeriodIsNotHalved)
{
    EdgeSpacing pairs = edge_spacing(edges(0.0, reference, 20), edges(1e-9, 2 * reference, 10),
                                     reference);
    ASSERT_EQ(pairs.times.size(), 10u);
    EXPECT_DOUBLE_EQ(pairs.times[3], 6 * reference);
    EXPECT_NEAR(pairs.spacing[3], 1e-9, 1e-18);
}

TEST(EdgeSpacing, GarbledInputFails)
{
    EXPECT_THROW(edge_spacing({}, {1.0}, reference), MeasureError);
    EXPECT_THROW(edge_spacing({0.0, not_a_number}, {1.0}, reference), MeasureError);
    EXPECT_THROW(edge_spacing({0.0, 1.0}, {2.0, 1.0}, reference), MeasureError);
    EXPECT_THROW(edge_spacing({0.0}, {1.0}, 0.0), MeasureError);
}

// =============================================================================
// Settling and hold
// =============================================================================

TEST(Settling, ExponentialSettlesWhenItEntersTheBand)
{
    Decay  decay    = decaying(100e-9);
    double expected = 100e-9 * std::log(1e-9 / 5e-12);
    EXPECT_NEAR(settle_time(decay.times, decay.spacing, 0.0, 5e-12, 64), expected, reference);
}

TEST(Settling, CountsFromTheStart)
{
    Decay  decay    = decaying(100e-9);
    double expected = 100e-9 * std::log(1e-9 / 5e-12) - 80e-9;
    EXPECT_NEAR(settle_time(decay.times, decay.spacing, 80e-9, 5e-12, 64), expected, reference);
}

TEST(Settling, TwiceTheTimeConstantGivesTwiceTheTime)
{
    Decay  fast  = decaying(50e-9, 400);
    Decay  slow  = decaying(100e-9, 400);
    double ratio = settle_time(slow.times, slow.spacing, 0.0, 5e-12, 64)
                 / settle_time(fast.times, fast.spacing, 0.0, 5e-12, 64);
    EXPECT_NEAR(ratio, 2.0, 0.1);
}

TEST(Settling, LateExcursionsOfEitherSignMoveTheTime)
{
    for (double kick : {20e-12, -20e-12}) {
        Decay decay = decaying(50e-9);
        decay.spacing[100] += kick;
        EXPECT_DOUBLE_EQ(settle_time(decay.times, decay.spacing, 0.0, 5e-12, 64),
                         decay.times[101]);
    }
}

TEST(Settling, SettlingInsideTheHoldWindowFails)
{
    Decay decay = decaying(100e-9, 100);
    EXPECT_THROW(settle_time(decay.times, decay.spacing, 0.0, 5e-12, 64), MeasureError);
    Decay longer = decaying(100e-9, 200);
    EXPECT_LT(settle_time(longer.times, longer.spacing, 0.0, 5e-12, 64), longer.times[200 - 64]);
}

TEST(Settling, StillMovingOrShortFails)
{
    Decay decay = decaying(50e-9, 100);
    decay.spacing.back() += 1e-9;
    EXPECT_THROW(settle_time(decay.times, decay.spacing, 0.0, 5e-12, 64), MeasureError);
    EXPECT_THROW(settle_time(edges(0, 1, 10), std::vector<double>(10), 0.0, 1.0, 64),
                 MeasureError);
    EXPECT_THROW(settle_time(edges(0, 1, 100), std::vector<double>(99), 0.0, 1.0, 64),
                 MeasureError);
    EXPECT_THROW(settle_time(edges(0, 1, 100), std::vector<double>(100), 200.0, 1.0, 64),
                 MeasureError);
}

TEST(Hold, PeakToPeakInBothOrders)
{
    std::vector<double> rising(60, 0.0), falling(60, 0.0);
    for (int index = 0; index < 64; ++index) {
        rising.push_back(-3e-12 + 7e-12 * index / 63);
        falling.push_back(4e-12 - 7e-12 * index / 63);
    }
    EXPECT_NEAR(hold_peak_to_peak(rising, 64), 7e-12, 1e-20);
    EXPECT_NEAR(hold_peak_to_peak(falling, 64), 7e-12, 1e-20);
    EXPECT_NEAR(hold_peak_to_peak(rising, 32), 3.5e-12 * 62 / 63, 1e-20);
}

TEST(Hold, PeakInsideTheWindow)
{
    std::vector<double> spacing(100, 1e-12);
    spacing[80] = 3e-12;
    spacing[90] = -2e-12;
    spacing[20] = 9e-12;
    EXPECT_NEAR(hold_peak_to_peak(spacing, 64), 5e-12, 1e-20);
}

TEST(Hold, TooFewEdgesFail)
{
    EXPECT_THROW(hold_peak_to_peak(std::vector<double>(10), 64), MeasureError);
    EXPECT_THROW(hold_peak_to_peak({0.0, not_a_number}, 2), MeasureError);
}

// =============================================================================
// Step undershoot
// =============================================================================

namespace {

// Ringing after a step: zero at 100 ns and its extremes at 200 and 400 ns
Decay ringing(double amplitude, int count = 60)
{
    Decay        response{edges(0.0, reference, count), {}};
    const double pi = std::acos(-1.0);
    for (double at : response.times)
        response.spacing.push_back(amplitude * std::cos(pi * at / 200e-9));
    return response;
}

}  // namespace

TEST(Undershoot, KnownAnswer)
{
    Decay      response   = ringing(200e-12);
    Undershoot undershoot = step_undershoot(response.times, response.spacing, 0.0);
    EXPECT_NEAR(undershoot.value, -200e-12, 1e-18);
    EXPECT_NEAR(undershoot.time, 200e-9, 1e-15);
}

TEST(Undershoot, EitherSignOfStep)
{
    Decay      late  = ringing(200e-12);
    Decay      early = ringing(-150e-12);
    Undershoot below = step_undershoot(late.times, late.spacing, 0.0);
    Undershoot above = step_undershoot(early.times, early.spacing, 0.0);
    EXPECT_NEAR(below.value, -200e-12, 1e-18);
    EXPECT_NEAR(above.value, 150e-12, 1e-18);
    EXPECT_DOUBLE_EQ(above.time, below.time);
}

TEST(Undershoot, EdgesBeforeTheStartAreLeftOut)
{
    Decay response = ringing(200e-12);
    for (int index = 0; index < 3; ++index)
        response.spacing[index] = -5e-12;
    Undershoot undershoot = step_undershoot(response.times, response.spacing, 20e-9);
    EXPECT_NEAR(undershoot.value, -200e-12, 1e-18);
    EXPECT_NEAR(undershoot.time, 200e-9, 1e-15);
    EXPECT_GT(step_undershoot(response.times, response.spacing, 0.0).value, 0.0);
}

TEST(Undershoot, WorstExcursionPastZeroInEitherOrder)
{
    Decay later = ringing(200e-12);
    later.spacing[40] = -250e-12;
    Undershoot undershoot = step_undershoot(later.times, later.spacing, 0.0);
    EXPECT_DOUBLE_EQ(undershoot.value, -250e-12);
    EXPECT_DOUBLE_EQ(undershoot.time, later.times[40]);

    Decay earlier = ringing(200e-12);
    earlier.spacing[40] = -150e-12;
    EXPECT_NEAR(step_undershoot(earlier.times, earlier.spacing, 0.0).value, -200e-12, 1e-18);
}

TEST(Undershoot, HeldSeriesMustComeBack)
{
    Decay response = ringing(200e-12, 26);
    Decay held;
    for (std::size_t index = 0; index < response.times.size(); ++index)
        for (int sample = 0; sample < 4; ++sample) {
            held.times.push_back(response.times[index] + sample * 2e-9);
            held.spacing.push_back(response.spacing[index]);
        }
    EXPECT_THROW(step_undershoot(held.times, held.spacing, 0.0), MeasureError);
    held.times.push_back(held.times.back() + 2e-9);
    held.spacing.push_back(-190e-12);
    Undershoot undershoot = step_undershoot(held.times, held.spacing, 0.0);
    EXPECT_NEAR(undershoot.value, -200e-12, 1e-18);
    EXPECT_NEAR(undershoot.time, 200e-9, 1e-15);
}

TEST(Undershoot, ShortOrGarbledRunFails)
{
    Decay short_run = ringing(200e-12, 26);
    EXPECT_THROW(step_undershoot(short_run.times, short_run.spacing, 0.0), MeasureError);
    Decay no_crossing = decaying(100e-9);
    EXPECT_THROW(step_undershoot(no_crossing.times, no_crossing.spacing, 0.0), MeasureError);

    Decay response = ringing(200e-12);
    EXPECT_THROW(step_undershoot(response.times, response.spacing, 1.0), MeasureError);
    response.spacing.pop_back();
    EXPECT_THROW(step_undershoot(response.times, response.spacing, 0.0), MeasureError);

    response = ringing(200e-12);
    response.spacing[30] = not_a_number;
    EXPECT_THROW(step_undershoot(response.times, response.spacing, 0.0), MeasureError);
    response = ringing(200e-12);
    response.spacing[0] = 0.0;
    EXPECT_THROW(step_undershoot(response.times, response.spacing, 0.0), MeasureError);
    response = ringing(200e-12);
    std::swap(response.times[10], response.times[11]);
    EXPECT_THROW(step_undershoot(response.times, response.spacing, 0.0), MeasureError);
    EXPECT_THROW(step_undershoot({}, {}, 0.0), MeasureError);
}

// =============================================================================
// Cycle counts
// =============================================================================

namespace {
const std::vector<double> oscillator = edges(1e-12, 250e-12, 400);

std::vector<double> feedback_at(std::initializer_list<int> indices)
{
    std::vector<double> feedback;
    for (int index : indices)
        feedback.push_back(oscillator[index] - 0.5e-12);
    return feedback;
}
}  // namespace

TEST(SamplingClearance, NearestDataEdgeToAnyClockEdge)
{
    // clock at 16 ns, data toggling 4 ns after each 8 ns edge, one edge 1.5 ns early
    std::vector<double> clock = edges(0.0, 16e-9, 5);
    std::vector<double> data  = shifted(edges(0.0, 8e-9, 10), 4e-9);
    EXPECT_NEAR(sampling_clearance(clock, data), 4e-9, 1e-15);
    data[4] -= 1.5e-9;
    EXPECT_NEAR(sampling_clearance(clock, data), 2.5e-9, 1e-15);
}

TEST(SamplingClearance, DataEdgeBeforeOrAfterTheClock)
{
    std::vector<double> clock = {20e-9, 40e-9, 60e-9};
    EXPECT_NEAR(sampling_clearance(clock, {15e-9, 39.4e-9, 55e-9}), 0.6e-9, 1e-15);
    EXPECT_NEAR(sampling_clearance(clock, {15e-9, 40.6e-9, 55e-9}), 0.6e-9, 1e-15);
    EXPECT_NEAR(sampling_clearance(clock, {19.2e-9, 40.7e-9}), 0.7e-9, 1e-15);
    EXPECT_NEAR(sampling_clearance(clock, {19.3e-9, 40.8e-9}), 0.7e-9, 1e-15);
}

TEST(SamplingClearance, EmptyOrGarbledEdgesFail)
{
    std::vector<double> clock = {20e-9, 40e-9};
    EXPECT_THROW(sampling_clearance(clock, {}), MeasureError);
    EXPECT_THROW(sampling_clearance({}, {30e-9}), MeasureError);
    EXPECT_THROW(sampling_clearance(clock, {35e-9, 25e-9}), MeasureError);
    EXPECT_THROW(sampling_clearance(clock, {std::numeric_limits<double>::quiet_NaN()}),
                 MeasureError);
}

TEST(CountErrors, ExactDivisionHasNoError)
{
    CycleCount check = count_errors(feedback_at({0, 32, 64, 96, 128}), oscillator, 32);
    EXPECT_EQ(check.errors, 0);
    EXPECT_EQ(check.counts, (std::vector<long>{32, 32, 32, 32}));
}

TEST(CountErrors, MissingAndExtraCyclesAreBothCaught)
{
    CycleCount check = count_errors(feedback_at({0, 32, 63, 95, 128, 160}), oscillator, 32);
    EXPECT_EQ(check.errors, 2);
    EXPECT_EQ(check.counts, (std::vector<long>{32, 31, 32, 33, 32}));
}

TEST(CountErrors, DivideBySixteenIsCaught)
{
    EXPECT_EQ(count_errors(feedback_at({0, 16, 32, 48}), oscillator, 32).errors, 3);
    EXPECT_EQ(count_errors(feedback_at({0, 64, 128}), oscillator, 32).errors, 2);
}

TEST(FewestCountErrors, FallingEdgesDecideWhereTheRisingCountSlips)
{
    // feedback edges half a period early, on the falling edges
    std::vector<double> falling = oscillator;
    for (double& edge : falling)
        edge -= 125e-12;
    std::vector<double> feedback = feedback_at({0, 32, 64, 96});
    feedback[2] = oscillator[64] + 0.5e-12;
    EXPECT_EQ(count_errors(feedback, oscillator, 32).errors, 2);
    EXPECT_EQ(count_errors(feedback, falling, 32).errors, 0);
    EXPECT_EQ(fewest_count_errors(feedback, oscillator, falling, 32), 0);
    EXPECT_EQ(fewest_count_errors(feedback, falling, oscillator, 32), 0);
}

TEST(FewestCountErrors, RealMiscountsRemainAgainstBothEdges)
{
    std::vector<double> falling = oscillator;
    for (double& edge : falling)
        edge -= 125e-12;
    EXPECT_EQ(fewest_count_errors(feedback_at({0, 16, 32, 48}), oscillator, falling, 32), 3);
    EXPECT_THROW(fewest_count_errors(feedback_at({0, 16}), oscillator, {0.0}, 32), MeasureError);
}

TEST(CountErrors, OscillatorShortOfTheWindowFails)
{
    EXPECT_THROW(count_errors({0.0, 16e-9}, edges(1e-12, 250e-12, 40), 32), MeasureError);
    EXPECT_THROW(count_errors({0.0}, oscillator, 32), MeasureError);
    EXPECT_THROW(count_errors(feedback_at({0, 32}), oscillator, 0), MeasureError);
}

// =============================================================================
// Quadrature and edge shift
// =============================================================================

namespace {
const double half_ghz = 500e-12;

std::vector<double> phase(double quarter, double skew, int count = 20)
{
    return edges(quarter * half_ghz / 4 + skew, half_ghz, count);
}
}  // namespace

TEST(Quadrature, SkewOfOnePhaseInEitherDirection)
{
    double degrees = 5e-12 / half_ghz * 360.0;
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), phase(1, 5e-12), phase(2, 0), phase(3, 0),
                                     half_ghz),
                degrees, 1e-9);
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, -10e-12),
                                     half_ghz),
                2 * degrees, 1e-9);
}

TEST(Quadrature, ShortGapsAndOneLongGap)
{
    // three gaps 2 ps long and the closing gap 6 ps short
    double degrees = 6e-12 / half_ghz * 360.0;
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), phase(1, 2e-12), phase(2, 4e-12),
                                     phase(3, 6e-12), half_ghz),
                degrees, 1e-9);
}

TEST(Quadrature, SwappedPhasesAreHalfACycleOut)
{
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), phase(3, 0), phase(2, 0), phase(1, 0),
                                     half_ghz),
                180.0, 1e-9);
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, 0),
                                     half_ghz),
                0.0, 1e-9);
}

TEST(Quadrature, LateStartingPhaseCountsFromItsFirstEdge)
{
    std::vector<double> late = phase(1, 0);
    late.erase(late.begin(), late.begin() + 5);
    EXPECT_NEAR(quadrature_error_deg(phase(0, 0), late, phase(2, 0), phase(3, 0), half_ghz), 0.0,
                1e-9);
}

TEST(Quadrature, MissingPhaseOrPeriodFails)
{
    EXPECT_THROW(quadrature_error_deg(phase(0, 0), {}, phase(2, 0), phase(3, 0), half_ghz),
                 MeasureError);
    EXPECT_THROW(quadrature_error_deg(phase(0, 0, 1), phase(1, 0), phase(2, 0), phase(3, 0),
                                      half_ghz),
                 MeasureError);
    EXPECT_THROW(quadrature_error_deg(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, 0), 0.0),
                 MeasureError);
}

TEST(EdgeShift, MeanOfEdgesAfterTheKick)
{
    std::vector<double> before = edges(0.0, half_ghz, 20);
    std::vector<double> after  = before;
    for (int index = 10; index < 20; ++index)
        after[index] += 2e-15;
    double kick = 10 * half_ghz - 1e-12;
    EXPECT_NEAR(edge_shift(before, after, kick), 2e-15, 1e-21);
    EXPECT_NEAR(edge_shift(after, before, kick), -2e-15, 1e-21);
    EXPECT_NEAR(edge_shift(before, after, -1e-12), 1e-15, 1e-21);
}

TEST(EdgeShift, UnpairedOrLateFails)
{
    std::vector<double> before = edges(0.0, half_ghz, 20);
    EXPECT_THROW(edge_shift(before, before, 20 * half_ghz), MeasureError);
    EXPECT_THROW(edge_shift(before, {before[0]}, 5 * half_ghz), MeasureError);
    EXPECT_THROW(edge_shift(before, {}, 0.0), MeasureError);
}

// =============================================================================
// Quarter-period slots
// =============================================================================

TEST(QuarterSlots, OnePhaseLateOrEarly)
{
    // offsets 0, 5, 0, 0 ps have their mean at 1.25 ps
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(1, 5e-12), phase(2, 0), phase(3, 0),
                                  half_ghz),
                3.75e-12, 1e-18);
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, -5e-12),
                                  half_ghz),
                3.75e-12, 1e-18);
}

TEST(QuarterSlots, WorstPhaseInEitherOrder)
{
    // offsets 0, 4, 0, -8 ps about their mean of -1 ps
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(1, 4e-12), phase(2, 0), phase(3, -8e-12),
                                  half_ghz),
                7e-12, 1e-18);
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(1, -8e-12), phase(2, 0), phase(3, 4e-12),
                                  half_ghz),
                7e-12, 1e-18);
}

TEST(QuarterSlots, CommonDelayIsNoSkew)
{
    EXPECT_NEAR(quarter_slot_skew(phase(0, 30e-12), phase(1, 30e-12), phase(2, 30e-12),
                                  phase(3, 30e-12), half_ghz),
                0.0, 1e-18);
}

TEST(QuarterSlots, SwappedPhasesOrWrongPeriodShow)
{
    // Q and IB swapped sit a quarter period either side of their slots
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(2, 0), phase(1, 0), phase(3, 0), half_ghz),
                half_ghz / 4, 1e-18);
    // slots 20 % too wide leave offsets 0, -25, -50, -75 ps
    EXPECT_NEAR(quarter_slot_skew(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, 0),
                                  1.2 * half_ghz),
                37.5e-12, 1e-18);
}

TEST(QuarterSlots, MissingPhaseGapOrPeriodFails)
{
    EXPECT_THROW(quarter_slot_skew(phase(0, 0), {}, phase(2, 0), phase(3, 0), half_ghz),
                 MeasureError);
    std::vector<double> gap = phase(1, 0);
    gap.erase(gap.begin() + 8, gap.begin() + 10);
    EXPECT_THROW(quarter_slot_skew(phase(0, 0), gap, phase(2, 0), phase(3, 0), half_ghz),
                 MeasureError);
    EXPECT_THROW(quarter_slot_skew(phase(0, 0), phase(1, 0), phase(2, 0), phase(3, 0), 0.0),
                 MeasureError);
    EXPECT_THROW(quarter_slot_skew(phase(0, 0), phase(1, 0), {not_a_number}, phase(3, 0),
                                   half_ghz),
                 MeasureError);
}

// =============================================================================
// Division
// =============================================================================

namespace {

const double input_period = 250e-12;
const double count_start  = 12 * input_period;

std::vector<double> divided(double delay)
{
    return edges(count_start + delay, 2 * input_period, 16);
}

}  // namespace

TEST(Miscounts, EveryOtherInputEdge)
{
    std::vector<double> rising = edges(0.0, input_period, 45);
    std::vector<double> falling = edges(input_period / 2, input_period, 45);
    EXPECT_EQ(miscounts(divided(30e-12), rising, falling, count_start, 32, 2), 0);
    EXPECT_EQ(miscounts(divided(30e-12), rising, falling, count_start, 32, 4), 15);
}

TEST(Miscounts, LostOutputEdgeCountsTwice)
{
    // one period of four input periods and one period too few
    std::vector<double> output = divided(30e-12);
    output.erase(output.begin() + 7);
    std::vector<double> rising = edges(0.0, input_period, 45);
    std::vector<double> falling = edges(input_period / 2, input_period, 45);
    EXPECT_EQ(miscounts(output, rising, falling, count_start, 32, 2), 2);
    EXPECT_EQ(miscounts(output, falling, rising, count_start, 32, 2), 2);
}

TEST(Miscounts, EdgeOnTheInputEdgeTakesTheCleanerCount)
{
    std::vector<double> rising = edges(0.0, input_period, 45);
    std::vector<double> falling = edges(input_period / 2, input_period, 45);
    std::vector<double> output = divided(0.0);
    output[5] += 1e-15;
    EXPECT_EQ(miscounts(output, rising, falling, count_start - 1e-12, 32, 2), 0);
    EXPECT_EQ(miscounts(output, falling, rising, count_start - 1e-12, 32, 2), 0);
    EXPECT_GT(miscounts(output, rising, rising, count_start - 1e-12, 32, 2), 0);
}

TEST(Miscounts, SilentOutputIsEveryPeriod)
{
    std::vector<double> rising = edges(0.0, input_period, 45);
    EXPECT_EQ(miscounts({}, rising, rising, count_start, 32, 2), 15);
    EXPECT_EQ(miscounts({count_start + 1e-12}, rising, rising, count_start, 32, 2), 15);
}

TEST(Miscounts, GarbledInputFails)
{
    std::vector<double> rising = edges(0.0, input_period, 45);
    EXPECT_THROW(miscounts(divided(0.0), rising, rising, count_start, 32, 0), MeasureError);
    EXPECT_THROW(miscounts(divided(0.0), rising, rising, count_start, 3, 2), MeasureError);
    EXPECT_THROW(miscounts({4e-9, 3.5e-9}, rising, rising, count_start, 32, 2), MeasureError);
    EXPECT_THROW(miscounts(divided(0.0), {}, rising, count_start, 32, 2), MeasureError);
    EXPECT_THROW(miscounts(divided(0.0), rising, rising, not_a_number, 32, 2), MeasureError);
}

namespace {

// 4 GHz drive, 12 periods to settle and 32 counted, on a 1 ps grid to the stop
const DividerCount counting = {4e9, 12, 32};

// CML pair at the drive rate divided by a ratio, 0.3 V a side about 1.2 V
Differential output_pair(const std::vector<double>& time, double ratio)
{
    return {sine(time, 4e9 / ratio, 0.3, 1.2, -0.7), sine(time, 4e9 / ratio, -0.3, 1.2, -0.7)};
}

DividerTraces divider_run(double i_ratio, double q_ratio, double d2_ratio, double stop = 11e-9)
{
    std::vector<double> time = grid(0, stop, static_cast<std::size_t>(stop / 1e-12 + 1.5));
    return {time,
            {sine(time, 4e9, 0.4, 0.55), sine(time, 4e9, -0.4, 0.55)},
            output_pair(time, i_ratio),
            output_pair(time, q_ratio),
            output_pair(time, d2_ratio)};
}

}  // namespace

TEST(DividerMiscounts, CleanDivisionHasNone)
{
    DividerMiscounts found = divider_miscounts(divider_run(2, 2, 4), counting);
    EXPECT_EQ(found.i, 0);
    EXPECT_EQ(found.q, 0);
    EXPECT_EQ(found.d2, 0);
}

TEST(DividerMiscounts, EachOutputIsCountedAtItsOwnRatio)
{
    // D2 at half the drive rate gives 16 periods of two, I at a quarter 8 of four
    DividerMiscounts slow_d2 = divider_miscounts(divider_run(2, 2, 2), counting);
    EXPECT_EQ(slow_d2.i, 0);
    EXPECT_EQ(slow_d2.d2, 15);
    DividerMiscounts slow_i = divider_miscounts(divider_run(4, 2, 4), counting);
    EXPECT_EQ(slow_i.i, 15);
    EXPECT_EQ(slow_i.q, 0);
    EXPECT_EQ(slow_i.d2, 0);
}

namespace {

// Pair at half the drive rate that rises 0.3 ps before and after alternate
// drive edges from a delay on
Differential straddling(const std::vector<double>& time, double delay)
{
    std::vector<double> at, level;
    for (int cycle = 0; cycle < 23; ++cycle) {
        double       rise      = delay + cycle * 500e-12 + (cycle % 2 ? 0.3e-12 : -0.3e-12);
        double       fall      = rise + 250e-12;
        const double points[4] = {rise - 10e-12, rise + 10e-12, fall - 10e-12, fall + 10e-12};
        const double levels[4] = {-1.0, 1.0, 1.0, -1.0};
        at.insert(at.end(), points, points + 4);
        level.insert(level.end(), levels, levels + 4);
    }
    Differential pair;
    for (double now : time) {
        double difference = interpolate(at, level, now);
        pair.positive.push_back(1.2 + 0.15 * difference);
        pair.negative.push_back(1.2 - 0.15 * difference);
    }
    return pair;
}

}  // namespace

TEST(DividerMiscounts, EdgesOnTheDriveEdgesTakeTheCleanerCount)
{
    // I straddles the rising drive edges and Q the falling ones
    DividerTraces run = divider_run(2, 2, 4);
    run.i             = straddling(run.time, 0.0);
    run.q             = straddling(run.time, 125e-12);
    DividerMiscounts found = divider_miscounts(run, counting);
    EXPECT_EQ(found.i, 0);
    EXPECT_EQ(found.q, 0);
}

TEST(DividerMiscounts, SingleEndedOutputAtItsLevel)
{
    // a converted D2 from 0 to 1.8 V
    DividerTraces       run       = divider_run(2, 2, 4);
    std::vector<double> converted = sine(run.time, 1e9, 0.9, 0.9, -0.7);
    EXPECT_EQ(output_miscounts(run.time, run.drive, converted, 0.9, 4, counting), 0);
    EXPECT_EQ(output_miscounts(run.time, run.drive, converted, 0.9, 2, counting), 15);
    EXPECT_EQ(output_miscounts(run.time, run.drive, converted, 2.0, 4, counting), 7);
}

TEST(DividerMiscounts, RunCutShortFails)
{
    EXPECT_THROW(divider_miscounts(divider_run(2, 2, 4, 10e-9), counting), MeasureError);
    // the decks round the stop time to five digits
    DividerMiscounts rounded = divider_miscounts(divider_run(2, 2, 4, 10.9995e-9), counting);
    EXPECT_EQ(rounded.i + rounded.q + rounded.d2, 0);
}

TEST(DividerMiscounts, GarbledInputFails)
{
    DividerTraces run = divider_run(2, 2, 4);
    DividerTraces short_side = run;
    short_side.i.negative.pop_back();
    EXPECT_THROW(divider_miscounts(short_side, counting), MeasureError);
    DividerTraces broken = run;
    broken.drive.negative[5000] = not_a_number;
    EXPECT_THROW(divider_miscounts(broken, counting), MeasureError);
    EXPECT_THROW(divider_miscounts(DividerTraces{}, counting), MeasureError);
    EXPECT_THROW(divider_miscounts(run, {0.0, 12, 32}), MeasureError);
    EXPECT_THROW(divider_miscounts(run, {4e9, -1, 32}), MeasureError);
    EXPECT_THROW(output_miscounts(run.time, run.drive, {}, 0.9, 4, counting), MeasureError);
}

// =============================================================================
// Phase averages
// =============================================================================

namespace {

// charge falls by 2e5 A a second of offset, so 1 uA moves the zero by 5 ps
const double               falling = -2e5;
const std::vector<double>  pin     = {10e-12, 11e-12, 9e-12, 10e-12};
const std::vector<double>  current = {1e-6, -1e-6, 3e-6, -3e-6};

}  // namespace

TEST(PhaseZero, EachPhaseMovedAlongTheSlope)
{
    PhaseZero zero = phase_zero(pin, current, falling);
    EXPECT_NEAR(zero.offset, 10e-12, 1e-18);
    EXPECT_NEAR(zero.least, -5e-12, 1e-18);
    EXPECT_NEAR(zero.greatest, 24e-12, 1e-18);
    EXPECT_NEAR(zero.charge, 0.0, 1e-18);

    PhaseZero rising = phase_zero(pin, current, -falling);
    EXPECT_NEAR(rising.least, -6e-12, 1e-18);
    EXPECT_NEAR(rising.greatest, 25e-12, 1e-18);
}

TEST(PhaseZero, WorstInEitherOrder)
{
    std::vector<double> pin_reversed(pin.rbegin(), pin.rend());
    std::vector<double> current_reversed(current.rbegin(), current.rend());
    PhaseZero zero = phase_zero(pin_reversed, current_reversed, falling);
    EXPECT_NEAR(zero.least, -5e-12, 1e-18);
    EXPECT_NEAR(zero.greatest, 24e-12, 1e-18);
    EXPECT_NEAR(zero.offset, 10e-12, 1e-18);

    PhaseZero biased = phase_zero({0.0, 0.0}, {2e-6, 4e-6}, falling);
    EXPECT_NEAR(biased.charge, 3e-6, 1e-18);
    EXPECT_NEAR(biased.offset, 15e-12, 1e-18);
}

TEST(PhaseZero, MissingOrGarbledInputFails)
{
    EXPECT_THROW(phase_zero({10e-12}, {1e-6}, falling), MeasureError);
    EXPECT_THROW(phase_zero(pin, {1e-6, 2e-6}, falling), MeasureError);
    EXPECT_THROW(phase_zero(pin, current, 0.0), MeasureError);
    EXPECT_THROW(phase_zero({10e-12, std::nan("")}, {1e-6, 2e-6}, falling), MeasureError);
    EXPECT_THROW(phase_zero(pin, current, std::numeric_limits<double>::infinity()),
                 MeasureError);
}

// =============================================================================
// Stage delays
// =============================================================================

TEST(StageDelay, TimeFromTheLatestInputEdge)
{
    // a divide-by-2 output 300 ps after every other 1 ns input edge
    std::vector<double> input  = edges(0.0, 1e-9, 12);
    std::vector<double> output = edges(1.3e-9, 2e-9, 5);
    EXPECT_NEAR(stage_delay(input, output), 300e-12, 1e-18);

    // swapped on a stage at the input's rate, the input follows by 700 ps
    std::vector<double> buffered = edges(0.3e-9, 1e-9, 12);
    EXPECT_NEAR(stage_delay(input, buffered), 300e-12, 1e-18);
    EXPECT_NEAR(stage_delay(buffered, input), 700e-12, 1e-18);
}

TEST(StageDelay, MedianOverOutputEdges)
{
    std::vector<double> input  = edges(0.0, 1e-9, 10);
    std::vector<double> output = {0.2e-9, 1.3e-9, 2.25e-9, 3.2e-9, 4.9e-9};
    EXPECT_NEAR(stage_delay(input, output), 250e-12, 1e-18);

    // an even count takes the mean of the middle pair
    output.pop_back();
    EXPECT_NEAR(stage_delay(input, output), 225e-12, 1e-18);
}

TEST(StageDelay, OutputEdgesBeforeTheInputAreLeftOut)
{
    std::vector<double> input  = edges(5e-9, 1e-9, 4);
    std::vector<double> output = {1e-9, 2e-9, 5.4e-9, 6.4e-9};
    EXPECT_NEAR(stage_delay(input, output), 400e-12, 1e-18);
}

TEST(StageDelay, ChainSumsItsStages)
{
    std::vector<double> oscillator = edges(0.0, 125e-12, 160);
    std::vector<double> first      = edges(60e-12, 250e-12, 80);
    std::vector<double> second     = edges(60e-12 + 2 * 250e-12 + 90e-12, 1e-9, 18);
    std::vector<double> third      = edges(second[1] + 140e-12, 2e-9, 8);
    std::vector<double> each;
    double total = chain_delay({oscillator, first, second, third}, each);
    ASSERT_EQ(each.size(), 3u);
    EXPECT_NEAR(each[0], 60e-12, 1e-18);
    EXPECT_NEAR(each[1], 90e-12, 1e-18);
    EXPECT_NEAR(each[2], 140e-12, 1e-18);
    EXPECT_NEAR(total, 290e-12, 1e-18);
}

TEST(StageDelay, MissingOrGarbledInputFails)
{
    std::vector<double> input = edges(0.0, 1e-9, 4);
    std::vector<double> each;
    EXPECT_THROW(stage_delay({}, input), MeasureError);
    EXPECT_THROW(stage_delay(input, {}), MeasureError);
    EXPECT_THROW(stage_delay(input, {-1e-9, -0.5e-9}), MeasureError);
    EXPECT_THROW(stage_delay(input, {2e-9, 1e-9}), MeasureError);
    EXPECT_THROW(stage_delay({0.0, std::nan("")}, input), MeasureError);
    EXPECT_THROW(chain_delay({input}, each), MeasureError);
    EXPECT_THROW(chain_delay({input, input, {}}, each), MeasureError);
}

// =============================================================================
// Lag-lead fit
// =============================================================================

namespace {

struct Lead {
    std::vector<double> times;
    std::vector<double> lead;
};

// Lead of a copy whose frequency steps by a share of the rate at 15 ns
Lead lagged(double share, double zero, double pole, double stop = 40e-9, double at = 15e-9,
            double offset = 2e-12)
{
    Lead result{edges(0.0, 250e-12, static_cast<int>(stop / 250e-12)), {}};
    for (double time : result.times) {
        double since = time - at;
        double lag   = since > 0 ? since - (pole - zero) * (1 - std::exp(-since / pole)) : 0.0;
        result.lead.push_back(offset + share * lag);
    }
    return result;
}

}  // namespace

TEST(LagLead, KnownAnswer)
{
    Lead    data = lagged(-1.5e-3, 0.4e-9, 7e-9);
    LagLead fit  = fit_lag_lead(data.times, data.lead, 15e-9, 0.5e-9, 20e-9);
    EXPECT_NEAR(fit.pole, 7e-9, 1e-12);
    EXPECT_NEAR(fit.zero, 0.4e-9, 1e-12);
    EXPECT_NEAR(fit.slope, -1.5e-3, 1e-9);
    EXPECT_NEAR(fit.offset, 2e-12, 1e-16);
    EXPECT_LT(fit.rms, 1e-16);

    // a rising lead gives the same time constants with the slope's sign
    Lead    rising = lagged(1.5e-3, 0.4e-9, 7e-9);
    LagLead mirror = fit_lag_lead(rising.times, rising.lead, 15e-9, 0.5e-9, 20e-9);
    EXPECT_NEAR(mirror.pole, 7e-9, 1e-12);
    EXPECT_NEAR(mirror.zero, 0.4e-9, 1e-12);
    EXPECT_NEAR(mirror.slope, 1.5e-3, 1e-9);
}

TEST(LagLead, ZeroAtThePoleIsAPureStep)
{
    Lead    data = lagged(-1.5e-3, 5e-9, 5e-9);
    LagLead fit  = fit_lag_lead(data.times, data.lead, 15e-9, 0.5e-9, 20e-9);
    EXPECT_NEAR(fit.zero, fit.pole, 1e-15);
    EXPECT_NEAR(fit.slope, -1.5e-3, 1e-9);
}

TEST(LagLead, LeadingZeroAboveThePole)
{
    Lead    data = lagged(-1.5e-3, 9e-9, 3e-9);
    LagLead fit  = fit_lag_lead(data.times, data.lead, 15e-9, 0.5e-9, 20e-9);
    EXPECT_NEAR(fit.pole, 3e-9, 1e-12);
    EXPECT_NEAR(fit.zero, 9e-9, 1e-12);
}

TEST(LagLead, ShortOrGarbledInputFails)
{
    // a window after the step under twice the pole
    Lead shortened = lagged(-1.5e-3, 0.4e-9, 7e-9, 25e-9);
    EXPECT_THROW(fit_lag_lead(shortened.times, shortened.lead, 15e-9, 0.5e-9, 20e-9),
                 MeasureError);

    // no point before the step, or a pole outside the bounds
    Lead data = lagged(-1.5e-3, 0.4e-9, 7e-9);
    EXPECT_THROW(fit_lag_lead(data.times, data.lead, -1e-9, 0.5e-9, 20e-9), MeasureError);
    EXPECT_THROW(fit_lag_lead(data.times, data.lead, 15e-9, 0.5e-9, 3e-9), MeasureError);
    EXPECT_THROW(fit_lag_lead(data.times, data.lead, 15e-9, 20e-9, 0.5e-9), MeasureError);

    // no ramp, noise in place of a lead, a lost point, a missing value
    std::vector<double> flat(data.times.size(), 1e-12);
    EXPECT_THROW(fit_lag_lead(data.times, flat, 15e-9, 0.5e-9, 20e-9), MeasureError);
    std::vector<double> noisy = data.lead;
    for (std::size_t index = 0; index < noisy.size(); ++index)
        noisy[index] += (index % 2 == 0 ? 1 : -1) * 10e-12;
    EXPECT_THROW(fit_lag_lead(data.times, noisy, 15e-9, 0.5e-9, 20e-9), MeasureError);
    std::vector<double> missing(data.lead.begin(), data.lead.end() - 1);
    EXPECT_THROW(fit_lag_lead(data.times, missing, 15e-9, 0.5e-9, 20e-9), MeasureError);
    std::vector<double> garbled = data.lead;
    garbled[100] = std::nan("");
    EXPECT_THROW(fit_lag_lead(data.times, garbled, 15e-9, 0.5e-9, 20e-9), MeasureError);
}
