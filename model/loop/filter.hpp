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

// offset + slope*t + sum of amplitude*exp(rate*t), every rate negative
struct Waveform {
    double offset = 0;
    double slope = 0;
    std::array<double, 2> amplitude{};
    std::array<double, 2> rate{};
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

}  // namespace pll
