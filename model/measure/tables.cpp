// -----------------------------------------------------------------------------
// tables.cpp    sweep windows, band overlap, slope and linearity
// -----------------------------------------------------------------------------
#include "tables.hpp"

#include "checks.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace pll::measure {

namespace {

void check_table(const std::vector<double>& grid, const std::vector<double>& values)
{
    require_same_length(grid, values, "grid and values");
    require_length(grid, 2, "grid");
    require_finite(grid, "grid");
    require_finite(values, "values");
    require_increasing(grid, "grid");
}

void check_inside(const std::vector<double>& grid, double at)
{
    require(std::isfinite(at) && grid.front() <= at && at <= grid.back(),
            format(at) + " is outside the grid " + format(grid.front()) + " to "
                + format(grid.back()));
}

double slope(const std::vector<double>& grid, const std::vector<double>& values,
             std::size_t segment)
{
    return (values[segment + 1] - values[segment]) / (grid[segment + 1] - grid[segment]);
}

}  // namespace

// =============================================================================
// Frequency sweeps
// =============================================================================

Window contiguous_window(const std::vector<double>& frequencies, const std::vector<bool>& passed,
                         double centre)
{
    require(frequencies.size() == passed.size(), "frequencies and results differ in length");
    require_length(frequencies, 1, "frequencies");
    require_finite(frequencies, "frequencies");
    require_increasing(frequencies, "frequencies");
    require(std::isfinite(centre) && frequencies.front() <= centre
                && centre <= frequencies.back(),
            "centre " + format(centre) + " Hz is outside the sweep");

    // the points on either side of the centre (one point if it is on the grid)
    auto        above = std::lower_bound(frequencies.begin(), frequencies.end(), centre);
    std::size_t high  = above - frequencies.begin();
    std::size_t low   = frequencies[high] == centre ? high : high - 1;
    require(passed[low] && passed[high], "the sweep fails at the centre " + format(centre)
                                             + " Hz");

    while (low > 0 && passed[low - 1])
        --low;
    while (high + 1 < passed.size() && passed[high + 1])
        ++high;
    return {frequencies[low], frequencies[high]};
}

BandOverlap band_overlap_pct(const std::vector<double>& top, const std::vector<double>& bottom)
{
    require_same_length(top, bottom, "band tops and bottoms");
    require_length(top, 2, "bands");
    require_finite(top, "band tops");
    require_finite(bottom, "band bottoms");

    BandOverlap result{0.0, {}};
    for (std::size_t band = 0; band + 1 < top.size(); ++band) {
        double step = top[band + 1] - top[band];
        require(step > 0.0, "band " + std::to_string(band + 1) + " does not rise above band "
                                + std::to_string(band));
        result.per_pair.push_back((top[band] - bottom[band + 1]) / step * 100.0);
    }
    result.least = *std::min_element(result.per_pair.begin(), result.per_pair.end());
    return result;
}

// =============================================================================
// Slopes
// =============================================================================

double tangent(const std::vector<double>& grid, const std::vector<double>& values, double at)
{
    check_table(grid, values);
    check_inside(grid, at);

    std::size_t last  = grid.size() - 2;
    auto        above = std::upper_bound(grid.begin(), grid.end(), at);
    std::size_t right = std::min<std::size_t>(above - grid.begin(), grid.size() - 1);
    std::size_t left  = right - 1;
    bool        knot  = grid[left] == at && left > 0;
    if (knot)
        return 0.5 * (slope(grid, values, left - 1) + slope(grid, values, left));
    return slope(grid, values, std::min(left, last));
}

double linearity_pct(const std::vector<double>& grid, const std::vector<double>& values,
                     double low, double high, double secant)
{
    check_table(grid, values);
    check_inside(grid, low);
    check_inside(grid, high);
    require(low <= high, "range " + format(low) + " to " + format(high) + " is reversed");
    require(std::isfinite(secant) && secant != 0.0, "secant is zero or not finite");

    if (low == high)
        return std::abs(tangent(grid, values, low) / secant - 1.0) * 100.0;
    double worst = 0.0;
    for (std::size_t segment = 0; segment + 1 < grid.size(); ++segment) {
        if (grid[segment + 1] <= low || grid[segment] >= high)
            continue;
        worst = std::max(worst, std::abs(slope(grid, values, segment) / secant - 1.0));
    }
    return worst * 100.0;
}

}  // namespace pll::measure
