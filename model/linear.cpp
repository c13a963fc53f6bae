// -----------------------------------------------------------------------------
// linear.cpp    loop gain, margins and noise transfer functions
// -----------------------------------------------------------------------------
#include "linear.hpp"

#include <cmath>

namespace pll {

namespace {

constexpr double PI = 3.14159265358979323846;
const std::complex<double> J(0.0, 1.0);

// Bisection bounds and steps of the crossover search
constexpr double SEARCH_LOW_HZ = 1.0;
constexpr double SEARCH_HIGH_HZ = 1e12;
constexpr int SEARCH_STEPS = 200;

// Simpson points a decade of the jitter integral
constexpr int POINTS_PER_DECADE = 200;

bool positive(double value)
{
    return std::isfinite(value) && value > 0;
}

void check(const LoopGain& gain)
{
    if (!positive(gain.pump_amp) || !positive(gain.detector_gain) ||
        !positive(gain.kvco_hz_per_v) || !positive(gain.r_ohm) || !positive(gain.c1_farad) ||
        !positive(gain.c2_farad) || !positive(gain.ratio) || !positive(gain.reference_hz))
        throw LinearError("loop gain needs finite positive pump current, detector gain, Kvco, R, "
                          "C1, C2, ratio and reference frequency");
    for (double time : {gain.latency_s, gain.pump_delay_s, gain.varactor_zero_s, gain.varactor_pole_s,
                        gain.branch_pole_s})
        if (!std::isfinite(time) || time < 0)
            throw LinearError("loop gain needs finite delays and varactor time constants, none negative");
}

// Sampling delay of half a reference period and the loop's own delays
double loop_delay(const LoopGain& gain)
{
    return 0.5 / gain.reference_hz + gain.latency_s + gain.pump_delay_s;
}

void check_frequency(double f_hz)
{
    if (!positive(f_hz))
        throw LinearError("frequency must be finite and positive");
}

std::complex<double> laplace(double f_hz)
{
    return J * 2.0 * PI * f_hz;
}

} // namespace

// =============================================================================
// Open loop
// =============================================================================

std::complex<double> filter_impedance(const LoopGain& gain, double f_hz)
{
    check(gain);
    check_frequency(f_hz);
    const std::complex<double> s = laplace(f_hz);
    const std::complex<double> branch = gain.r_ohm + 1.0 / (s * gain.c1_farad);
    const std::complex<double> shunt = 1.0 / (s * gain.c2_farad);
    return branch * shunt / (branch + shunt);
}

std::complex<double> varactor_response(const LoopGain& gain, double f_hz)
{
    check(gain);
    check_frequency(f_hz);
    const std::complex<double> s = laplace(f_hz);
    return (1.0 + s * gain.varactor_zero_s) / (1.0 + s * gain.varactor_pole_s) /
           (1.0 + s * gain.branch_pole_s);
}

std::complex<double> open_loop(const LoopGain& gain, double f_hz)
{
    const std::complex<double> s = laplace(f_hz);
    const double detector = gain.detector_gain * gain.pump_amp / (2.0 * PI);
    const double kvco_rad = 2.0 * PI * gain.kvco_hz_per_v;
    return detector * filter_impedance(gain, f_hz) * varactor_response(gain, f_hz) * kvco_rad /
           (gain.ratio * s) * std::exp(-s * loop_delay(gain));
}

double open_loop_phase_deg(const LoopGain& gain, double f_hz)
{
    check(gain);
    check_frequency(f_hz);
    const double omega = 2.0 * PI * f_hz;
    const double zero = gain.r_ohm * gain.c1_farad;
    const double series = gain.c1_farad * gain.c2_farad / (gain.c1_farad + gain.c2_farad);
    const double pole = gain.r_ohm * series;

    // two integrators, the filter's zero and pole, the varactors and the delays
    const double filter = -PI + std::atan(omega * zero) - std::atan(omega * pole);
    const double varactor = std::atan(omega * gain.varactor_zero_s) - std::atan(omega * gain.varactor_pole_s) -
                            std::atan(omega * gain.branch_pole_s);
    const double phase = filter + varactor - omega * loop_delay(gain);
    return phase * 180.0 / PI;
}

Margin margin(const LoopGain& gain)
{
    check(gain);

    // |G| falls monotonically with frequency, so bisect on a log scale
    double low = SEARCH_LOW_HZ;
    double high = SEARCH_HIGH_HZ;
    if (std::abs(open_loop(gain, low)) < 1.0 || std::abs(open_loop(gain, high)) > 1.0)
        throw LinearError("open-loop gain does not cross unity between 1 Hz and 1 THz");
    for (int step = 0; step < SEARCH_STEPS && high / low > 1.0 + 1e-13; ++step) {
        const double middle = std::sqrt(low * high);
        if (std::abs(open_loop(gain, middle)) > 1.0)
            low = middle;
        else
            high = middle;
    }

    const double crossover = std::sqrt(low * high);
    return {crossover, 180.0 + open_loop_phase_deg(gain, crossover)};
}

// =============================================================================
// Closed loop
// =============================================================================

std::complex<double> reference_transfer(const LoopGain& gain, double f_hz)
{
    const std::complex<double> g = open_loop(gain, f_hz);
    return g / (1.0 + g);
}

std::complex<double> pump_transfer(const LoopGain& gain, double f_hz)
{
    // a current i on VCTL acts as a timing error i / (k Icp fref) at the detector
    return reference_transfer(gain, f_hz) /
           (gain.detector_gain * gain.pump_amp * gain.reference_hz);
}

std::complex<double> resistor_transfer(const LoopGain& gain, double f_hz)
{
    // Norton: the series source drives v / (R + 1/sC1) into VCTL
    const std::complex<double> s = laplace(f_hz);
    return pump_transfer(gain, f_hz) / (gain.r_ohm + 1.0 / (s * gain.c1_farad));
}

std::complex<double> oscillator_transfer(const LoopGain& gain, double f_hz)
{
    return 1.0 / (1.0 + open_loop(gain, f_hz));
}

// =============================================================================
// Integration
// =============================================================================

double rms_jitter(const std::function<double(double)>& phase_noise_rad2_per_hz, double f_low,
                  double f_high, double carrier_hz)
{
    if (!positive(f_low) || !positive(f_high) || !(f_high > f_low))
        throw LinearError("jitter band needs 0 < f_low < f_high");
    if (!positive(carrier_hz))
        throw LinearError("carrier frequency must be finite and positive");

    // Simpson's rule on ln f, where the integrand is S(f) f
    const double span = std::log(f_high / f_low);
    int intervals = static_cast<int>(std::ceil(span / std::log(10.0) * POINTS_PER_DECADE));
    intervals += intervals % 2;
    const double step = span / intervals;

    double sum = 0;
    for (int index = 0; index <= intervals; ++index) {
        const double f = f_low * std::exp(index * step);
        const double density = phase_noise_rad2_per_hz(f);
        if (!std::isfinite(density) || density < 0)
            throw LinearError("phase noise is negative or not finite at " + std::to_string(f) + " Hz");
        const double weight = (index == 0 || index == intervals) ? 1.0 : (index % 2 ? 4.0 : 2.0);
        sum += weight * density * f;
    }
    const double phase_variance = sum * step / 3.0;
    return std::sqrt(phase_variance) / (2.0 * PI * carrier_hz);
}

} // namespace pll
