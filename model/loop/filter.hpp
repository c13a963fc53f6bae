// -----------------------------------------------------------------------------
// filter.hpp    exact loop filter response between events
// -----------------------------------------------------------------------------
#pragma once

#include <array>

namespace pll {

// Node capacitances: c2 is everything on VCTL, the band's varactor included.
struct FilterNetwork {
    double r_ohm;
    double c1_farad;
    double c2_farad;
};

// Sources constant over one interval: pump current into VCTL, and the preset
// ladder as a Thevenin source into the C1 plate.
struct FilterDrive {
    double pump_amp = 0;
    bool ladder = false;
    double ladder_v = 0;
    double ladder_ohm = 0;
};

// The filter's two modes, the varactors' lag and the varactor branch's pole
constexpr int MAX_MODES = 4;

// offset + slope*t + sum of amplitude*exp(rate*t), every rate negative
struct Waveform {
    double offset = 0;
    double slope = 0;
    std::array<double, MAX_MODES> amplitude{};
    std::array<double, MAX_MODES> rate{};
    int modes = 0;

    double at(double t) const;
    double derivative(double t) const;
    double integral(double t) const;   // from 0 to t
};

struct Trajectory {
    Waveform vctl;
    Waveform plate;
};

Trajectory solve_filter(const FilterNetwork& network, const FilterDrive& drive,
                        double vctl, double plate);

// VCTL held at one level while the pump sits at its compliance limit
Trajectory hold_filter(const FilterNetwork& network, const FilterDrive& drive,
                       double vctl, double plate);

double time_constant(const FilterNetwork& network);

// Output of 1/(1 + s tau) driven by the input from `start` at t = 0. The
// result holds the input's modes first and its own last.
Waveform low_pass(const Waveform& input, double tau, double start);

// share*input + (1 - share)*lagged, with lagged from low_pass of the input
Waveform blend(const Waveform& input, const Waveform& lagged, double share);

}  // namespace pll
