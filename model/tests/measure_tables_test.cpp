// -----------------------------------------------------------------------------
// measure_tables_test.cpp    windows, band overlap, slope and linearity
// -----------------------------------------------------------------------------
#include "measure/tables.hpp"

#include "measure/checks.hpp"
#include "signals.hpp"

#include <gtest/gtest.h>

using namespace pll::measure;
using namespace pll::test;

// =============================================================================
// Frequency sweeps
// =============================================================================

namespace {

// 3.0 to 5.0 GHz in 0.1 GHz steps, passing at 3.0, 3.1 and from 3.4 to 4.6
const std::vector<double> sweep = grid(3.0e9, 5.0e9, 21);

std::vector<bool> results()
{
    std::vector<bool> passed(21, false);
    for (int index : {0, 1})
        passed[index] = true;
    for (int index = 4; index <= 16; ++index)
        passed[index] = true;
    return passed;
}

}  // namespace

TEST(ContiguousWindow, RunAroundTheCentreOnly)
{
    Window on  = contiguous_window(sweep, results(), 4.0e9);
    Window off = contiguous_window(sweep, results(), 4.05e9);
    EXPECT_DOUBLE_EQ(on.floor, sweep[4]);
    EXPECT_DOUBLE_EQ(on.ceiling, sweep[16]);
    EXPECT_DOUBLE_EQ(off.floor, sweep[4]);
    EXPECT_DOUBLE_EQ(off.ceiling, sweep[16]);
}

TEST(ContiguousWindow, FailingCentreFails)
{
    std::vector<bool> passed = results();
    passed[10]               = false;
    EXPECT_THROW(contiguous_window(sweep, passed, 4.0e9), MeasureError);
    EXPECT_THROW(contiguous_window(sweep, passed, 3.95e9), MeasureError);
    EXPECT_THROW(contiguous_window(sweep, results(), 5.5e9), MeasureError);
    EXPECT_THROW(contiguous_window({4.1e9, 4.0e9}, {true, true}, 4.05e9), MeasureError);
    EXPECT_THROW(contiguous_window({}, {}, 4.0e9), MeasureError);
}

TEST(BandOverlap, LeastOfThePairsInBothOrders)
{
    // steps of 0.1 GHz, overlaps of 50, 20 and 50 %
    std::vector<double> top    = {3.5e9, 3.6e9, 3.7e9, 3.8e9};
    std::vector<double> bottom = {3.35e9, 3.45e9, 3.58e9, 3.65e9};
    BandOverlap         forward = band_overlap_pct(top, bottom);
    ASSERT_EQ(forward.per_pair.size(), 3u);
    EXPECT_NEAR(forward.per_pair[0], 50.0, 1e-6);
    EXPECT_NEAR(forward.per_pair[1], 20.0, 1e-6);
    EXPECT_NEAR(forward.least, 20.0, 1e-6);

    bottom = {3.35e9, 3.48e9, 3.55e9, 3.65e9};
    EXPECT_NEAR(band_overlap_pct(top, bottom).least, 20.0, 1e-6);
    EXPECT_NEAR(band_overlap_pct(top, bottom).per_pair[1], 50.0, 1e-6);
}

TEST(BandOverlap, GapIsNegative)
{
    BandOverlap gap = band_overlap_pct({3.5e9, 3.6e9}, {3.35e9, 3.53e9});
    EXPECT_NEAR(gap.least, -30.0, 1e-6);
}

TEST(BandOverlap, FallingBandOrShortTableFails)
{
    EXPECT_THROW(band_overlap_pct({3.6e9, 3.5e9}, {3.4e9, 3.3e9}), MeasureError);
    EXPECT_THROW(band_overlap_pct({3.6e9}, {3.4e9}), MeasureError);
    EXPECT_THROW(band_overlap_pct({3.5e9, 3.6e9}, {3.4e9}), MeasureError);
}

// =============================================================================
// Slopes
// =============================================================================

namespace {
// segment slopes 2, 4 and 7
const std::vector<double> levels = {0.0, 1.0, 2.0, 3.0};
const std::vector<double> rising = {0.0, 2.0, 6.0, 13.0};

std::vector<double> negated(std::vector<double> values)
{
    for (double& value : values)
        value = -value;
    return values;
}
}  // namespace

TEST(Tangent, SegmentsKnotsAndEnds)
{
    EXPECT_DOUBLE_EQ(tangent(levels, rising, 0.0), 2.0);
    EXPECT_DOUBLE_EQ(tangent(levels, rising, 0.5), 2.0);
    EXPECT_DOUBLE_EQ(tangent(levels, rising, 1.0), 3.0);
    EXPECT_DOUBLE_EQ(tangent(levels, rising, 2.5), 7.0);
    EXPECT_DOUBLE_EQ(tangent(levels, rising, 3.0), 7.0);
    EXPECT_DOUBLE_EQ(tangent(levels, negated(rising), 1.5), -4.0);
}

TEST(Tangent, OutsideOrGarbledTableFails)
{
    EXPECT_THROW(tangent(levels, rising, 3.5), MeasureError);
    EXPECT_THROW(tangent({0.0, 1.0, 1.0}, {0.0, 1.0, 2.0}, 0.5), MeasureError);
    EXPECT_THROW(tangent({0.0}, {0.0}, 0.0), MeasureError);
}

TEST(Linearity, WorstSegmentInBothOrders)
{
    EXPECT_NEAR(linearity_pct(levels, rising, 0.0, 3.0, 4.0), 75.0, 1e-9);
    EXPECT_NEAR(linearity_pct(levels, rising, 0.0, 2.0, 4.0), 50.0, 1e-9);
    std::vector<double> reversed = {0.0, 7.0, 11.0, 13.0};
    EXPECT_NEAR(linearity_pct(levels, reversed, 0.0, 3.0, 4.0), 75.0, 1e-9);
    EXPECT_NEAR(linearity_pct(levels, reversed, 1.5, 3.0, 4.0), 50.0, 1e-9);
}

TEST(Linearity, SignOfTheSecantCounts)
{
    EXPECT_NEAR(linearity_pct(levels, negated(rising), 0.0, 3.0, -4.0), 75.0, 1e-9);
    EXPECT_NEAR(linearity_pct(levels, negated(rising), 0.0, 3.0, 4.0), 275.0, 1e-9);
}

TEST(Linearity, BadRangeOrSecantFails)
{
    EXPECT_THROW(linearity_pct(levels, rising, 2.0, 1.0, 4.0), MeasureError);
    EXPECT_THROW(linearity_pct(levels, rising, 0.0, 4.0, 4.0), MeasureError);
    EXPECT_THROW(linearity_pct(levels, rising, 0.0, 3.0, 0.0), MeasureError);
}
