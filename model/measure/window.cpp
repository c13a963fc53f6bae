// -----------------------------------------------------------------------------
// window.cpp    piecewise-linear traces cut to a time window
// -----------------------------------------------------------------------------
#include "window.hpp"

#include "checks.hpp"

#include <algorithm>

namespace pll::measure {

void check_trace(const std::vector<double>& time, const std::vector<double>& value)
{
    require_same_length(time, value, "time and value");
    require_length(time, 2, "time");
    require_finite(time, "time");
    require_finite(value, "value");
    require_ordered(time, "time");
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value,
                   double at)
{
    auto        above = std::upper_bound(time.begin(), time.end(), at);
    std::size_t right = std::clamp<std::size_t>(above - time.begin(), 1, time.size() - 1);
    std::size_t left  = right - 1;
    double      span  = time[right] - time[left];
    if (span <= 0.0)
        return value[right];
    double share = (at - time[left]) / span;
    return value[left] + share * (value[right] - value[left]);
}

Trace window(const std::vector<double>& time, const std::vector<double>& value, double start,
             double stop)
{
    check_trace(time, value);
    require_finite(start, "window start");
    require_finite(stop, "window stop");
    require(time.front() <= start && start < stop && stop <= time.back(),
            "window " + format(start) + " to " + format(stop) + " s is not inside the run");

    Trace piece;
    piece.time.push_back(start);
    piece.value.push_back(interpolate(time, value, start));
    auto first = std::upper_bound(time.begin(), time.end(), start);
    auto last  = std::lower_bound(time.begin(), time.end(), stop);
    for (auto point = first; point < last; ++point) {
        piece.time.push_back(*point);
        piece.value.push_back(value[point - time.begin()]);
    }
    piece.time.push_back(stop);
    piece.value.push_back(interpolate(time, value, stop));
    return piece;
}

}  // namespace pll::measure
