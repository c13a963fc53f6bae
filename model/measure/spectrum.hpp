// -----------------------------------------------------------------------------
// spectrum.hpp    tone amplitude and reference spur level
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

// Peak amplitude of the sine at a frequency, over the whole periods in the window
double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double start, double stop);

// Narrow-band FM sideband of a control-voltage ripple in dBc, for either sign of Kvco
double spur_dbc(double ripple_amplitude_v, double kvco_hz_per_v, double offset_hz);

}  // namespace pll::measure
