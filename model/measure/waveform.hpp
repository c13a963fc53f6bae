// -----------------------------------------------------------------------------
// waveform.hpp    wrdata files and windowed waveform figures
// -----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace pll::measure {

struct Waveform {
    std::vector<double>              time;
    std::vector<std::vector<double>> vectors;
};

struct Range {
    double low;
    double high;
};

struct TankSwing {
    double swing;
    double common;
    double frequency;
};

// Columns of a file written by wrdata with wr_singlescale set
Waveform read_wrdata(const std::string& path, std::size_t vectors);

// Piecewise-linear value at a time inside the run
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double start, double stop);
double average_power(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, double start, double stop);
Range  value_range(const std::vector<double>& time, const std::vector<double>& value,
                   double start, double stop);

// Tank of two sides over the last window of the run: the lesser half peak to
// peak of the two sides and the mean common mode, with the frequency of their
// difference over its last cycles
TankSwing tank_swing(const std::vector<double>& time, const std::vector<double>& positive,
                     const std::vector<double>& negative, double window, int cycles);

// Largest |a - b| on a's points in the window, b interpolated, in % of a step size
double agreement_pct(const std::vector<double>& time_a, const std::vector<double>& a,
                     const std::vector<double>& time_b, const std::vector<double>& b,
                     double step, double start, double stop);

}  // namespace pll::measure
