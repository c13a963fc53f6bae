// -----------------------------------------------------------------------------
// jitter.hpp    edge jitter estimates from .noise at bias points
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

// One switching node, with its driver held at the bias point of mid-swing
struct SwitchingStage {
    std::vector<double> offset_hz;
    std::vector<double> current_a_per_rthz;  // short-circuit noise into the held node
    double              transition_s;        // time between two levels of the edge
    double              swing_share;         // share of the swing between them
    double              drive_a;             // current into the held node
};

// rms timing jitter of one edge of a stage, in s, between f_low and f_high.
// The noise charge that the stage's current S(f) leaves on the node over the
// window w from the edge's start to mid-swing (half the full-swing time), over
// the node's slew I/C, is the jitter; C cancels. The white floor (the lowest
// density) gives a density w S / (rate I^2), which is w S / (2 I^2) an edge
// between 0 and rate/2, and the flicker above it gives w^2 S(f) / I^2. The
// density is interpolated linearly against log f, as the model does, and the
// sweep must cover the band.
double stage_jitter(const SwitchingStage& stage, double edge_rate_hz, double f_low, double f_high);

// The same stage's timing noise at one offset, s^2/Hz, for a caller that
// shapes it further (the loop model)
double stage_timing_density(const SwitchingStage& stage, double edge_rate_hz, double f_hz);

// Square root of the sum of squares
double root_sum_square(const std::vector<double>& values);

}  // namespace pll::measure
