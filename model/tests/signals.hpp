// -----------------------------------------------------------------------------
// signals.hpp    test waveforms with known answers
// -----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstddef>
#include <limits>
#include <vector>

namespace pll::test {

constexpr double pi           = 3.14159265358979323846;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

inline std::vector<double> grid(double start, double stop, std::size_t points)
{
    std::vector<double> values(points);
    for (std::size_t index = 0; index < points; ++index)
        values[index] = start + (stop - start) * index / (points - 1);
    return values;
}

inline std::vector<double> sine(const std::vector<double>& time, double frequency,
                                double amplitude, double offset = 0.0, double phase = 0.0)
{
    std::vector<double> values;
    for (double at : time)
        values.push_back(offset + amplitude * std::sin(2 * pi * frequency * at + phase));
    return values;
}

// Edges every period from a delay on
inline std::vector<double> edges(double delay, double period, int count)
{
    std::vector<double> values;
    for (int index = 0; index < count; ++index)
        values.push_back(delay + index * period);
    return values;
}

// Pulse train from 0 to 1 with straight edges, high for a time each period
struct Pulses {
    std::vector<double> time;
    std::vector<double> value;
};

inline Pulses pulses(double period, double high, int cycles, double edge)
{
    Pulses train;
    for (int cycle = 0; cycle < cycles; ++cycle) {
        double start = cycle * period;
        const double at[4]    = {0.0, edge, high, high + edge};
        const double level[4] = {0.0, 1.0, 1.0, 0.0};
        for (int point = 0; point < 4; ++point) {
            train.time.push_back(start + at[point]);
            train.value.push_back(level[point]);
        }
    }
    return train;
}

}  // namespace pll::test
