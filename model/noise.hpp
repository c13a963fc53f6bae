// -----------------------------------------------------------------------------
// noise.hpp    jitter estimate from the characterised noise sources
// -----------------------------------------------------------------------------
#pragma once

#include <ostream>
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

// Single-sided S_phi(f) of one source at the output carrier, rad^2/Hz (twice L(f))
struct SourcePhaseNoise {
    std::string name;
    std::vector<double> rad2_per_hz;
};

class NoiseError : public std::runtime_error {
public:
    explicit NoiseError(const std::string& what) : std::runtime_error(what) {}
};

// Top of the jitter band, half the reference rate
double jitter_band_top(double reference_hz);

// rms jitter of each source at the output between f_low and f_high, from the
// "noise" section of the parameter file; an estimate, never a measurement.
// Sources: oscillator, pump, resistor, reference, feedback, output. The
// reference and feedback paths must give the loop's reference rate.
std::vector<SourceJitter> jitter(const LoopGain&, const nlohmann::json& noise, double f_low,
                                 double f_high);

// S_phi of each source at the output at the given offsets, rising, in the
// order and with the names of jitter(); the same densities that it integrates
std::vector<SourcePhaseNoise> phase_noise(const LoopGain&, const nlohmann::json& noise,
                                          const std::vector<double>& offsets_hz);

// Offsets from f_low to f_high, both ends included, evenly spaced in log f
std::vector<double> log_offsets(double f_low, double f_high, int points_per_decade);

// L(f) = S_phi / 2 in dBc/Hz, a row an offset: the offset, each source, and
// the sum of the sources, under a header that names the columns
void write_phase_noise(std::ostream& output, const std::vector<double>& offsets_hz,
                       const std::vector<SourcePhaseNoise>& sources);

// L(f) of the free-running oscillator at its own carrier, dBc/Hz
double oscillator_phase_noise_dbc(const nlohmann::json& noise, double offset_hz);

// Root sum of squares of the sources
double total_jitter(const std::vector<SourceJitter>&);

} // namespace pll
