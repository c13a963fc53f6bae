// -----------------------------------------------------------------------------
// timing.hpp    edge pairing, settling, cycle counts and phase spacing
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

struct EdgeSpacing {
    std::vector<double> times;
    std::vector<double> spacing;
};

struct PhaseZero {
    double charge;
    double offset;
    double least;
    double greatest;
};

// Farthest excursion past zero after a step, and its time
struct Undershoot {
    double value;
    double time;
};

struct CycleCount {
    int               errors;
    std::vector<long> counts;
};

// Lag-lead fit of a phase lead after a frequency step at step_at: the lead
// settles to slope times the time since the step, less slope*(pole - zero)
struct LagLead {
    double offset;
    double slope;
    double zero;
    double pole;
    double rms;
};

struct Differential {
    std::vector<double> positive;
    std::vector<double> negative;
};

// A divider run driven by a differential clock, every trace on one time axis
struct DividerTraces {
    std::vector<double> time;
    Differential        drive;
    Differential        i;
    Differential        q;
    Differential        d2;
};

// Drive periods at a rate, counted after the settling ones
struct DividerCount {
    double rate;
    int    settle_cycles;
    int    count_cycles;
};

struct DividerMiscounts {
    int i;
    int q;
    int d2;
};

// FB edge minus the nearest REF edge; pairs over half a period apart are dropped
EdgeSpacing edge_spacing(const std::vector<double>& reference,
                         const std::vector<double>& feedback, double period);

// Time from start until the spacing stays within tolerance of its final value,
// the mean of the last hold_edges; it fails unless that comes before them
double settle_time(const std::vector<double>& times, const std::vector<double>& spacing,
                   double start, double tolerance, int hold_edges);

double hold_peak_to_peak(const std::vector<double>& spacing, int hold_edges);

// The first spacing after start gives the step's sign. The result is the
// spacing farthest past zero on the other side, from the first edge at or
// past zero on; it fails unless the spacing crosses zero and comes back
// towards zero before the last edge. The series may be held between edges.
Undershoot step_undershoot(const std::vector<double>& times, const std::vector<double>& spacing,
                           double start);

// Smallest time from any data edge to a clock edge, over the clock edges,
// with the data edge before or after; data edges of either direction
double sampling_clearance(const std::vector<double>& clock, const std::vector<double>& data);

// Oscillator edges in each feedback period against the division ratio
CycleCount count_errors(const std::vector<double>& feedback,
                        const std::vector<double>& oscillator, int ratio);

// count_errors against the rising oscillator edges, and against the falling
// ones only where the rising count has errors, the fewer of the two. A
// feedback edge that falls on an oscillator edge can count one period either
// way while its phase settles.
int fewest_count_errors(const std::vector<double>& feedback, const std::vector<double>& rising,
                        const std::vector<double>& falling, int ratio);

// Worst departure from 90 degrees between successive phases I, Q, IB, QB
double quadrature_error_deg(const std::vector<double>& i, const std::vector<double>& q,
                            const std::vector<double>& ib, const std::vector<double>& qb,
                            double period);

// Worst skew of the rising edges of I, Q, IB and QB against quarter-period
// slots. Each I edge anchors one cycle, and every phase k (0 for I to 3 for
// QB) contributes its edge nearest to I + k T/4, with d_k = t_k - k T/4. The
// slots sit at the mean of d_k, so a common delay is no skew, and the cycle's
// skew is the largest |d_k - mean|. The result is the worst cycle. A cycle
// whose slots lie outside a phase's edges is left out; a phase with no edge
// within T/2 of a slot inside its edges fails.
double quarter_slot_skew(const std::vector<double>& i, const std::vector<double>& q,
                         const std::vector<double>& ib, const std::vector<double>& qb,
                         double period);

// Output periods that do not hold ratio input periods, over cycles input
// periods after start. The rising output edges after start are counted
// against the rising and against the falling input edges, since an output
// edge on an input edge can count one period either way, and the count with
// fewer errors stands. Periods missing from the cycles // ratio - 1 expected
// count as errors.
int miscounts(const std::vector<double>& output, const std::vector<double>& input_rising,
              const std::vector<double>& input_falling, double start, int cycles, int ratio);

// Miscounts of I and Q (ratio 2) and D2 (ratio 4), each a differential pair
// crossing zero, against the crossings of the differential drive. The run
// must reach the end of the count.
DividerMiscounts divider_miscounts(const DividerTraces& traces, const DividerCount& count);

// The same count for one single-ended output that crosses a level
int output_miscounts(const std::vector<double>& time, const Differential& drive,
                     const std::vector<double>& output, double level, int ratio,
                     const DividerCount& count);

// Mean delay of the shifted edges against their reference edges after a time
double edge_shift(const std::vector<double>& reference, const std::vector<double>& shifted,
                  double after);

// Zero-charge offsets of runs at several oscillator phases, each moved along
// the charge's slope against the offset: their mean, least and greatest, and
// the mean charge
PhaseZero phase_zero(const std::vector<double>& offsets, const std::vector<double>& charges,
                     double slope);

// Delay of one stage: the median over output edges of the time from the
// latest input edge before each. It reads the delay modulo the input edge
// spacing, so a path must be split into stages that are each shorter than the
// spacing of their own input edges. Output edges before the first input edge
// are left out, and a stage with none after it fails.
double stage_delay(const std::vector<double>& input, const std::vector<double>& output);

// Path delay as the sum of stage_delay over successive edge lists, the first
// list the path's input; each holds the stage delays in order
double chain_delay(const std::vector<std::vector<double>>& stages, std::vector<double>& each);

// Lead after the step: offset + slope*(u - (pole - zero)*(1 - exp(-u/pole)))
// with u the time since step_at, and offset alone before it. Least squares,
// the pole searched on a log grid between the bounds and refined, the other
// three in closed form. Fails on fewer than two points before the step or
// eight after, on a window after the step under twice the fitted pole, on a
// pole at a search bound, and on residuals above a twentieth of the lead's
// excursion. A lag term too small to place gives zero equal to pole.
LagLead fit_lag_lead(const std::vector<double>& times, const std::vector<double>& lead,
                     double step_at, double pole_low, double pole_high);

}  // namespace pll::measure
