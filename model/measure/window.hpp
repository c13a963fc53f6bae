// -----------------------------------------------------------------------------
// window.hpp    piecewise-linear traces cut to a time window
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// Time and value of equal length, at least two points, finite, time in order
void check_trace(const std::vector<double>& time, const std::vector<double>& value);

// Linear interpolation inside a checked trace
double interpolate(const std::vector<double>& time, const std::vector<double>& value,
                   double at);

// The run's points inside (start, stop) with interpolated end points
Trace window(const std::vector<double>& time, const std::vector<double>& value, double start,
             double stop);

}  // namespace pll::measure
