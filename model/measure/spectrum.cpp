// -----------------------------------------------------------------------------
// spectrum.cpp    tone amplitude and reference spur level
// -----------------------------------------------------------------------------
#include "spectrum.hpp"

#include "checks.hpp"
#include "window.hpp"

#include <cmath>
#include <complex>

namespace pll::measure {

constexpr double pi = 3.14159265358979323846;

double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double start, double stop)
{
    require(std::isfinite(frequency) && frequency > 0.0,
            "tone frequency " + format(frequency) + " Hz is not positive");
    require_finite(start, "window start");
    require_finite(stop, "window stop");
    double periods = std::floor((stop - start) * frequency);
    require(periods >= 1.0, "window " + format(start) + " to " + format(stop)
                                + " s holds no whole period of " + format(frequency) + " Hz");
    double length = periods / frequency;
    Trace  piece  = window(time, value, start, start + length);

    // Each straight segment is integrated against exp(-jwt) in closed form, so
    // coarse steps cost no accuracy. The end terms of neighbouring segments
    // cancel and leave those of the window, so only the slope terms are summed.
    using Complex = std::complex<double>;
    const double  omega = 2.0 * pi * frequency;
    const Complex unit(0.0, 1.0);
    auto turn = [&](double at) { return std::exp(-unit * (omega * (at - start))); };

    Complex sum = (piece.value.back() * turn(piece.time.back())
                   - piece.value.front() * turn(piece.time.front()))
                / (-unit * omega);
    for (std::size_t index = 1; index < piece.time.size(); ++index) {
        double step = piece.time[index] - piece.time[index - 1];
        if (step <= 0.0)
            continue;
        double  slope  = (piece.value[index] - piece.value[index - 1]) / step;
        double  angle  = omega * step;
        Complex change(-2.0 * std::pow(std::sin(angle / 2), 2), -std::sin(angle));
        sum -= slope * turn(piece.time[index - 1]) * change / (-omega * omega);
    }
    return 2.0 * std::abs(sum) / length;
}

double spur_dbc(double ripple_amplitude_v, double kvco_hz_per_v, double offset_hz)
{
    require(std::isfinite(ripple_amplitude_v) && ripple_amplitude_v > 0.0,
            "ripple amplitude " + format(ripple_amplitude_v) + " V is not positive");
    require(std::isfinite(kvco_hz_per_v) && kvco_hz_per_v != 0.0,
            "oscillator gain " + format(kvco_hz_per_v) + " Hz/V is zero or not finite");
    require(std::isfinite(offset_hz) && offset_hz > 0.0,
            "offset " + format(offset_hz) + " Hz is not positive");
    return 20.0 * std::log10(std::abs(kvco_hz_per_v) * ripple_amplitude_v / (2.0 * offset_hz));
}

}  // namespace pll::measure
