// -----------------------------------------------------------------------------
// jitter.cpp    edge jitter estimates from .noise at bias points
// -----------------------------------------------------------------------------
#include "jitter.hpp"

#include "checks.hpp"

#include <algorithm>
#include <cmath>

namespace pll::measure {

namespace {

// points a decade in the flicker integral
constexpr int decade_points = 200;

void check_stage(const SwitchingStage& stage)
{
    const std::vector<double>& offset  = stage.offset_hz;
    const std::vector<double>& density = stage.current_a_per_rthz;
    require_length(offset, 2, "noise offsets");
    require_same_length(offset, density, "noise offsets and densities");
    require_finite(offset, "noise offsets");
    require_finite(density, "noise densities");
    require(offset.front() > 0.0, "noise offsets are not positive");
    require_increasing(offset, "noise offsets");
    for (double value : density)
        require(value >= 0.0, "a noise density is negative");
    require(std::isfinite(stage.transition_s) && stage.transition_s > 0.0,
            "transition time " + format(stage.transition_s) + " s is not positive");
    require(std::isfinite(stage.swing_share) && stage.swing_share > 0.0
                && stage.swing_share <= 1.0,
            "swing share " + format(stage.swing_share) + " is not in (0, 1]");
    require(std::isfinite(stage.drive_a) && stage.drive_a > 0.0,
            "drive current " + format(stage.drive_a) + " A is not positive");
}

double density_at(const SwitchingStage& stage, double f_hz)
{
    const std::vector<double>& offset  = stage.offset_hz;
    const std::vector<double>& density = stage.current_a_per_rthz;
    std::size_t upper = std::clamp<std::size_t>(
        std::lower_bound(offset.begin(), offset.end(), f_hz) - offset.begin(), 1,
        offset.size() - 1);
    double share = std::log(f_hz / offset[upper - 1]) / std::log(offset[upper] / offset[upper - 1]);
    return density[upper - 1] + share * (density[upper] - density[upper - 1]);
}

double window_of(const SwitchingStage& stage)
{
    return stage.transition_s / (2.0 * stage.swing_share);
}

double floor_of(const SwitchingStage& stage)
{
    double lowest = *std::min_element(stage.current_a_per_rthz.begin(),
                                      stage.current_a_per_rthz.end());
    return lowest * lowest;
}

double excess_at(const SwitchingStage& stage, double f_hz, double floor)
{
    return std::max(0.0, std::pow(density_at(stage, f_hz), 2) - floor);
}

void check_rate(double edge_rate_hz)
{
    require(std::isfinite(edge_rate_hz) && edge_rate_hz > 0.0, "edge rate is not positive");
}

}  // namespace

double stage_timing_density(const SwitchingStage& stage, double edge_rate_hz, double f_hz)
{
    check_stage(stage);
    check_rate(edge_rate_hz);
    require(std::isfinite(f_hz) && f_hz >= stage.offset_hz.front()
                && f_hz <= stage.offset_hz.back(),
            "the noise sweep does not cover " + format(f_hz) + " Hz");
    double window = window_of(stage);
    double floor  = floor_of(stage);
    return (window * window * excess_at(stage, f_hz, floor) + window * floor / edge_rate_hz)
           / (stage.drive_a * stage.drive_a);
}

double stage_jitter(const SwitchingStage& stage, double edge_rate_hz, double f_low, double f_high)
{
    check_stage(stage);
    check_rate(edge_rate_hz);
    require(std::isfinite(f_low) && std::isfinite(f_high) && 0.0 < f_low && f_low < f_high,
            "band " + format(f_low) + " to " + format(f_high) + " Hz is not a band");
    require(f_low >= stage.offset_hz.front() && f_high <= stage.offset_hz.back(),
            "the noise sweep does not cover " + format(f_low) + " to " + format(f_high) + " Hz");

    double window = window_of(stage);
    double floor  = floor_of(stage);
    double white  = window * floor / edge_rate_hz * (f_high - f_low);

    // trapezoids on a log grid
    int    steps   = std::max(1, static_cast<int>(std::ceil(decade_points
                                                            * std::log10(f_high / f_low))));
    double flicker = 0.0;
    double before  = f_low;
    double excess  = excess_at(stage, f_low, floor);
    for (int step = 1; step <= steps; ++step) {
        double at   = f_low * std::pow(f_high / f_low, static_cast<double>(step) / steps);
        double next = excess_at(stage, at, floor);
        flicker += 0.5 * (excess + next) * (at - before);
        before = at;
        excess = next;
    }
    flicker *= window * window;

    return std::sqrt(white + flicker) / stage.drive_a;
}

double root_sum_square(const std::vector<double>& values)
{
    require(!values.empty(), "no value given");
    require_finite(values, "values");
    double sum = 0.0;
    for (double value : values)
        sum += value * value;
    return std::sqrt(sum);
}

}  // namespace pll::measure
