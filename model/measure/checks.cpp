// -----------------------------------------------------------------------------
// checks.cpp    measurement error and input checks
// -----------------------------------------------------------------------------
#include "checks.hpp"

#include <cmath>
#include <cstdio>

namespace pll::measure {

void require(bool condition, const std::string& message)
{
    if (!condition)
        throw MeasureError(message);
}

void require_finite(double value, const std::string& name)
{
    require(std::isfinite(value), name + " is not finite");
}

void require_finite(const std::vector<double>& values, const std::string& name)
{
    for (std::size_t index = 0; index < values.size(); ++index)
        if (!std::isfinite(values[index]))
            throw MeasureError(name + "[" + std::to_string(index) + "] is not finite");
}

void require_length(const std::vector<double>& values, std::size_t least,
                    const std::string& name)
{
    require(values.size() >= least, name + ": " + std::to_string(values.size())
                                         + " values, fewer than " + std::to_string(least));
}

void require_same_length(const std::vector<double>& first, const std::vector<double>& second,
                         const std::string& names)
{
    require(first.size() == second.size(),
            names + " differ in length (" + std::to_string(first.size()) + " and "
                + std::to_string(second.size()) + ")");
}

void require_ordered(const std::vector<double>& times, const std::string& name)
{
    for (std::size_t index = 1; index < times.size(); ++index)
        if (times[index] < times[index - 1])
            throw MeasureError(name + " goes back at index " + std::to_string(index));
}

void require_increasing(const std::vector<double>& grid, const std::string& name)
{
    for (std::size_t index = 1; index < grid.size(); ++index)
        if (!(grid[index] > grid[index - 1]))
            throw MeasureError(name + " does not rise at index " + std::to_string(index));
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

}  // namespace pll::measure
