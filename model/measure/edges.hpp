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

// Largest |duty cycle - 0.5| over traces that share one time axis
double duty_cycle_error(const std::vector<double>& time,
                        const std::vector<std::vector<double>>& traces, double level, int cycles);

struct FreeRun {
    bool   held;
    double frequency;
};

// A stage left without its clock holds a state when its range over the last
// window of the run is below swing, and otherwise free-runs at the frequency
// of its last cycles. A held run's frequency is 0.
FreeRun free_rate(const std::vector<double>& time, const std::vector<double>& value,
                  double level, double window, double swing, int cycles);

// Transition time of every whole edge after start. The levels are the shares
// low_share and high_share of the trace's range after start. A rising edge
// ends where it crosses the high level and starts at its last crossing of the
// low level before that, so a low level that wanders over the low threshold
// and back (a dynamic latch's drooping output) does not start the edge; a
// falling edge runs the other way. A dip about the high level that does not
// reach the low level is no edge, and an edge that starts before start or is
// cut off by the end of the run is left out.
std::vector<double> transition_times(const std::vector<double>& time,
                                     const std::vector<double>& value, Edge edge, double start,
                                     double low_share, double high_share);

struct EdgeTimes {
    double first;
    double last;
};

// First edge after a time. It starts at the first crossing of the low share
// of the trace's range after that time (the high share for a falling edge)
// and ends at the next crossing of the other share.
EdgeTimes edge_times(const std::vector<double>& time, const std::vector<double>& value,
                     Edge edge, double after, double low_share, double high_share);

// Longest transition time over traces that share one time axis
double slowest_transition(const std::vector<double>&              time,
                          const std::vector<std::vector<double>>& traces, Edge edge,
                          double start, double low_share, double high_share);

}  // namespace pll::measure
