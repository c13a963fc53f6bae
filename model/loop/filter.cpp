// -----------------------------------------------------------------------------
// filter.cpp    exact loop filter response between events
// -----------------------------------------------------------------------------
#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace pll {

// =============================================================================
// Waveform
// =============================================================================

double Waveform::at(double t) const
{
    double value = offset + slope * t;
    for (int k = 0; k < modes; ++k)
        value += amplitude[k] * std::exp(rate[k] * t);
    return value;
}

double Waveform::derivative(double t) const
{
    double value = slope;
    for (int k = 0; k < modes; ++k)
        value += amplitude[k] * rate[k] * std::exp(rate[k] * t);
    return value;
}

double Waveform::integral(double t) const
{
    double value = offset * t + 0.5 * slope * t * t;
    for (int k = 0; k < modes; ++k)
        value += amplitude[k] * std::expm1(rate[k] * t) / rate[k];
    return value;
}

// =============================================================================
// Filter
// =============================================================================

double time_constant(const FilterNetwork& network)
{
    const double c1 = network.c1_farad, c2 = network.c2_farad;
    return network.r_ohm * c1 * c2 / (c1 + c2);
}

namespace {

// Floating filter: the pump charge Q = C2*VCTL + C1*VPLATE grows as I*t, and
// the difference VCTL - VPLATE relaxes through R with tau = R*C1*C2/(C1 + C2)
// towards I*R*C1/(C1 + C2).
Trajectory floating(const FilterNetwork& network, double pump, double vctl, double plate)
{
    const double c1 = network.c1_farad, c2 = network.c2_farad, total = c1 + c2;
    const double tau = time_constant(network);
    const double charge = c2 * vctl + c1 * plate;
    const double difference = vctl - plate;
    const double final_difference = pump * network.r_ohm * c1 / total;

    Trajectory trajectory;
    trajectory.vctl.offset = (charge + c1 * final_difference) / total;
    trajectory.vctl.slope = pump / total;
    trajectory.vctl.amplitude[0] = c1 / total * (difference - final_difference);
    trajectory.vctl.rate[0] = -1.0 / tau;
    trajectory.vctl.modes = 1;

    trajectory.plate.offset = (charge - c2 * final_difference) / total;
    trajectory.plate.slope = pump / total;
    trajectory.plate.amplitude[0] = -c2 / total * (difference - final_difference);
    trajectory.plate.rate[0] = -1.0 / tau;
    trajectory.plate.modes = 1;
    return trajectory;
}

// Ladder on the plate: x' = A*x + b with two real negative modes, split by
// the projectors (A - l_j)/(l_k - l_j) around the steady state.
Trajectory laddered(const FilterNetwork& network, const FilterDrive& drive, double vctl,
                    double plate)
{
    const double a = 1.0 / (network.r_ohm * network.c2_farad);
    const double b = 1.0 / (network.r_ohm * network.c1_farad);
    const double c = 1.0 / (drive.ladder_ohm * network.c1_farad);

    // steady state: pump current flows through R and the ladder
    const double plate_final = drive.ladder_v + drive.pump_amp * drive.ladder_ohm;
    const double vctl_final = plate_final + drive.pump_amp * network.r_ohm;

    const double trace = -(a + b + c);
    const double determinant = a * c;
    const double root = std::sqrt(trace * trace - 4.0 * determinant);
    const double fast = 0.5 * (trace - root);
    const double slow = determinant / fast;

    const double y_vctl = vctl - vctl_final;
    const double y_plate = plate - plate_final;

    Trajectory trajectory;
    const double lambda[2] = {slow, fast};
    for (int k = 0; k < 2; ++k) {
        const double other = lambda[1 - k];
        const double split = lambda[k] - other;
        trajectory.vctl.amplitude[k] = ((-a - other) * y_vctl + a * y_plate) / split;
        trajectory.plate.amplitude[k] = (b * y_vctl + (-(b + c) - other) * y_plate) / split;
        trajectory.vctl.rate[k] = lambda[k];
        trajectory.plate.rate[k] = lambda[k];
    }
    trajectory.vctl.offset = vctl_final;
    trajectory.plate.offset = plate_final;
    trajectory.vctl.modes = trajectory.plate.modes = 2;
    return trajectory;
}

}  // namespace

Trajectory solve_filter(const FilterNetwork& network, const FilterDrive& drive, double vctl,
                        double plate)
{
    if (drive.ladder)
        return laddered(network, drive, vctl, plate);
    return floating(network, drive.pump_amp, vctl, plate);
}

Trajectory hold_filter(const FilterNetwork& network, const FilterDrive& drive, double vctl,
                       double plate)
{
    const double g_r = 1.0 / network.r_ohm;
    const double g_ladder = drive.ladder ? 1.0 / drive.ladder_ohm : 0.0;
    const double plate_final = (g_r * vctl + g_ladder * drive.ladder_v) / (g_r + g_ladder);

    Trajectory trajectory;
    trajectory.vctl.offset = vctl;
    trajectory.plate.offset = plate_final;
    trajectory.plate.amplitude[0] = plate - plate_final;
    trajectory.plate.rate[0] = -(g_r + g_ladder) / network.c1_farad;
    trajectory.plate.modes = 1;
    return trajectory;
}

// =============================================================================
// Varactor response
// =============================================================================

namespace {

// A lag within a millionth of one of its input's rates is moved by that
// much, because the exact response there holds t*exp(rate*t), which a
// waveform cannot carry.
constexpr double RESONANCE_GAP = 1e-6;

}  // namespace

Waveform low_pass(const Waveform& input, double tau, double start)
{
    if (!(tau > 0))
        throw std::invalid_argument("a low-pass needs a positive time constant");
    if (input.modes >= MAX_MODES)
        throw std::invalid_argument("a low-pass of a waveform with every mode in use");
    for (int k = 0; k < input.modes; ++k)
        if (std::abs(1.0 + input.rate[k] * tau) < RESONANCE_GAP)
            tau = (1.0 - RESONANCE_GAP) / -input.rate[k];

    // forced response term by term, then the lag's own mode from the start
    Waveform output = input;
    output.offset = input.offset - input.slope * tau;
    double forced = output.offset;
    for (int k = 0; k < input.modes; ++k) {
        output.amplitude[k] = input.amplitude[k] / (1.0 + input.rate[k] * tau);
        forced += output.amplitude[k];
    }
    output.amplitude[input.modes] = start - forced;
    output.rate[input.modes] = -1.0 / tau;
    output.modes = input.modes + 1;
    return output;
}

Waveform blend(const Waveform& input, const Waveform& lagged, double share)
{
    Waveform output = lagged;
    output.offset = share * input.offset + (1.0 - share) * lagged.offset;
    output.slope = share * input.slope + (1.0 - share) * lagged.slope;
    for (int k = 0; k < lagged.modes; ++k) {
        const double direct = k < input.modes ? share * input.amplitude[k] : 0.0;
        output.amplitude[k] = direct + (1.0 - share) * lagged.amplitude[k];
    }
    return output;
}

}  // namespace pll
