// -----------------------------------------------------------------------------
// linear.hpp    loop gain, margins and noise transfer functions
// -----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <functional>
#include <stdexcept>
#include <string>

namespace pll {

struct LoopGain {
    double pump_amp = 0;
    double detector_gain = 0;     // net pump charge slope over pump_amp, measured
    double kvco_hz_per_v = 0;
    double r_ohm = 0;
    double c1_farad = 0;
    double c2_farad = 0;     // every capacitance on VCTL but C1's branch
    double ratio = 0;
    double reference_hz = 0;
    double latency_s = 0;          // oscillator edge to FB at the PFD
    double pump_delay_s = 0;       // PFD input to the pump's switches
    double varactor_zero_s = 0;
    double varactor_pole_s = 0;
    double branch_pole_s = 0;
};

struct Margin {
    double crossover_hz;
    double phase_margin_deg;
};

class LinearError : public std::runtime_error {
public:
    explicit LinearError(const std::string& what) : std::runtime_error(what) {}
};

// =============================================================================
// Open loop
// =============================================================================

// Z(s) of R in series with C1, both across C2
std::complex<double> filter_impedance(const LoopGain&, double f_hz);

// Oscillator control behind VCTL, (1 + s tz)/(1 + s tp)/(1 + s tb)
std::complex<double> varactor_response(const LoopGain&, double f_hz);

// G(s) = k Icp/(2 pi) * Z(s) * H(s) * 2 pi Kvco / (N s) * exp(-s (T/2 + latency + pump delay)),
// T the reference period, k the detector gain and H the varactor response
std::complex<double> open_loop(const LoopGain&, double f_hz);

// Unwrapped arg G(j 2 pi f) in degrees
double open_loop_phase_deg(const LoopGain&, double f_hz);

// Crossover by bisection of |G| = 1, phase margin 180 + arg G
Margin margin(const LoopGain&);

// =============================================================================
// Closed loop, to the output's timing error
// =============================================================================

// Timing error at the reference input (REF, PFD, feedback divider), s/s
std::complex<double> reference_transfer(const LoopGain&, double f_hz);

// Pump output current noise, s/A
std::complex<double> pump_transfer(const LoopGain&, double f_hz);

// Voltage noise in series with the filter resistor, s/V
std::complex<double> resistor_transfer(const LoopGain&, double f_hz);

// Free-running oscillator timing error, s/s
std::complex<double> oscillator_transfer(const LoopGain&, double f_hz);

// =============================================================================
// Integration
// =============================================================================

// rms timing jitter of a single-sided phase-noise density S_phi(f) in
// rad^2/Hz (twice L(f)) at the carrier, integrated from f_low to f_high
double rms_jitter(const std::function<double(double)>& phase_noise_rad2_per_hz, double f_low,
                  double f_high, double carrier_hz);

} // namespace pll
