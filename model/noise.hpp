// -----------------------------------------------------------------------------
// noise.hpp    jitter estimate from the characterised noise sources
// -----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "linear.hpp"

namespace pll {

struct SourceJitter {
    std::string name;
    double rms_s;
};

class NoiseError : public std::runtime_error {
public:
    explicit NoiseError(const std::string& what) : std::runtime_error(what) {}
};

// rms jitter of each source at the output between f_low and f_high, from the
// "noise" section of the parameter file; an estimate, never a measurement.
// Sources: oscillator, pump, resistor, reference, feedback, output.
std::vector<SourceJitter> jitter(const LoopGain&, const nlohmann::json& noise, double f_low,
                                 double f_high);

// L(f) of the free-running oscillator at its own carrier, dBc/Hz
double oscillator_phase_noise_dbc(const nlohmann::json& noise, double offset_hz);

// Root sum of squares of the sources
double total_jitter(const std::vector<SourceJitter>&);

} // namespace pll
