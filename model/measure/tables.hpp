// -----------------------------------------------------------------------------
// tables.hpp    sweep windows, band overlap, slope and linearity
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

struct Window {
    double floor;
    double ceiling;
};

struct BandOverlap {
    double              least;
    std::vector<double> per_pair;
};

// Passing run of a rising frequency sweep around the centre frequency
Window contiguous_window(const std::vector<double>& frequencies, const std::vector<bool>& passed,
                         double centre);

// Overlap of each band with the next, top[k] - bottom[k+1], in % of top[k+1] - top[k]
BandOverlap band_overlap_pct(const std::vector<double>& top, const std::vector<double>& bottom);

// Slope of the piecewise-linear table, the mean of both segments at a grid point
double tangent(const std::vector<double>& grid, const std::vector<double>& values, double at);

// Worst |tangent / secant - 1| in % over the segments that meet [low, high]
double linearity_pct(const std::vector<double>& grid, const std::vector<double>& values,
                     double low, double high, double secant);

}  // namespace pll::measure
