// -----------------------------------------------------------------------------
// edges.hpp    level crossings, frequency and duty cycle
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

enum class Edge { rising, falling };

// Times at which value crosses level, linearly interpolated
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge = Edge::rising);

// Mean frequency over the last given number of rising crossings
double frequency(const std::vector<double>& time, const std::vector<double>& value, double level,
                 int cycles);

// Share of time above level over the last whole cycles, rising edge to rising edge
double duty_cycle(const std::vector<double>& time, const std::vector<double>& value,
                  double level, int cycles);

}  // namespace pll::measure
