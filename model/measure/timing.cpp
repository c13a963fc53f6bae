// -----------------------------------------------------------------------------
// timing.cpp    edge pairing, settling, cycle counts and phase spacing
// -----------------------------------------------------------------------------
#include "timing.hpp"

#include "checks.hpp"
#include "edges.hpp"
#include "window.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace pll::measure {

namespace {

void check_edges(const std::vector<double>& edges, std::size_t least, const std::string& name)
{
    require_length(edges, least, name + " edges");
    require_finite(edges, name + " edges");
    require_ordered(edges, name + " edges");
}

void check_period(double period)
{
    require(std::isfinite(period) && period > 0.0, "period " + format(period)
                                                       + " s is not positive");
}

void check_hold(int hold_edges)
{
    require(hold_edges >= 1, "hold window of " + std::to_string(hold_edges) + " edges");
}

// Edge of a sorted list nearest to a time, the earlier one on a tie
double nearest(const std::vector<double>& edges, double at)
{
    auto        above = std::lower_bound(edges.begin(), edges.end(), at);
    std::size_t right = std::min<std::size_t>(above - edges.begin(), edges.size() - 1);
    std::size_t left  = right == 0 ? 0 : right - 1;
    return std::abs(edges[left] - at) <= std::abs(edges[right] - at) ? edges[left]
                                                                      : edges[right];
}

// First edge strictly later than a time, or none
const double* next_after(const std::vector<double>& edges, double at)
{
    auto later = std::upper_bound(edges.begin(), edges.end(), at);
    return later == edges.end() ? nullptr : &*later;
}

}  // namespace

// =============================================================================
// Edge pairs
// =============================================================================

EdgeSpacing edge_spacing(const std::vector<double>& reference,
                         const std::vector<double>& feedback, double period)
{
    check_edges(reference, 1, "reference");
    check_edges(feedback, 1, "feedback");
    check_period(period);

    EdgeSpacing result;
    for (double edge : reference) {
        double spacing = nearest(feedback, edge) - edge;
        if (std::abs(spacing) >= period / 2)
            continue;
        result.times.push_back(edge);
        result.spacing.push_back(spacing);
    }
    return result;
}

double edge_shift(const std::vector<double>& reference, const std::vector<double>& shifted,
                  double after)
{
    check_edges(reference, 2, "reference");
    check_edges(shifted, 1, "shifted");
    require_finite(after, "start time");

    std::vector<double> periods(reference.size() - 1);
    for (std::size_t index = 0; index < periods.size(); ++index)
        periods[index] = reference[index + 1] - reference[index];
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double period = periods[periods.size() / 2];
    check_period(period);

    double total = 0.0;
    int    pairs = 0;
    for (double edge : reference) {
        if (edge <= after)
            continue;
        double shift = nearest(shifted, edge) - edge;
        if (std::abs(shift) >= period / 2)
            throw MeasureError("no shifted edge within half a period of " + format(edge) + " s");
        total += shift;
        ++pairs;
    }
    require(pairs > 0, "no reference edge after " + format(after) + " s");
    return total / pairs;
}

// =============================================================================
// Settling and hold
// =============================================================================

double settle_time(const std::vector<double>& times, const std::vector<double>& spacing,
                   double start, double tolerance, int hold_edges)
{
    check_hold(hold_edges);
    require_same_length(times, spacing, "edge times and spacing");
    require(times.size() >= static_cast<std::size_t>(hold_edges) + 1,
            std::to_string(times.size()) + " edges, fewer than the hold window of "
                + std::to_string(hold_edges) + " and one");
    require_finite(times, "edge times");
    require_finite(spacing, "spacing");
    require_finite(start, "start time");
    require(std::isfinite(tolerance) && tolerance > 0.0, "tolerance is not positive");
    require(times.back() >= start, "no edge after the start at " + format(start) + " s");

    double final = 0.0;
    for (auto value = spacing.end() - hold_edges; value < spacing.end(); ++value)
        final += *value;
    final /= hold_edges;

    // first edge after the last one outside the band
    std::size_t first = times.size();
    for (std::size_t index = 0; index < times.size(); ++index) {
        if (times[index] < start)
            continue;
        if (first == times.size())
            first = index;
        if (std::abs(spacing[index] - final) > tolerance)
            first = index + 1;
    }
    require(first < times.size(), "the spacing is outside its band at the last edge");

    // The final value is the hold window's mean, so a series that settles
    // inside that window has not been seen settled.
    const std::size_t window = times.size() - hold_edges;
    require(first <= window, "settled at " + format(times[first]) + " s, inside the hold window of "
                                 + std::to_string(hold_edges) + " edges from " + format(times[window])
                                 + " s");
    return times[first] - start;
}

double hold_peak_to_peak(const std::vector<double>& spacing, int hold_edges)
{
    check_hold(hold_edges);
    require(spacing.size() >= static_cast<std::size_t>(hold_edges),
            std::to_string(spacing.size()) + " edges, fewer than the hold window of "
                + std::to_string(hold_edges));
    require_finite(spacing, "spacing");
    auto [lowest, highest] = std::minmax_element(spacing.end() - hold_edges, spacing.end());
    return *highest - *lowest;
}

Undershoot step_undershoot(const std::vector<double>& times, const std::vector<double>& spacing,
                           double start)
{
    require_same_length(times, spacing, "edge times and spacing");
    require_finite(times, "edge times");
    require_finite(spacing, "spacing");
    require_ordered(times, "edge times");
    require_finite(start, "start time");

    const std::size_t count = times.size();
    const std::size_t first = std::lower_bound(times.begin(), times.end(), start) - times.begin();
    require(first < count, "no edge after the start at " + format(start) + " s");
    require(spacing[first] != 0.0, "the spacing is zero at the first edge after the step");
    const double sign = spacing[first] > 0.0 ? 1.0 : -1.0;

    std::size_t crossing = first;
    while (crossing < count && sign * spacing[crossing] > 0.0)
        ++crossing;
    require(crossing < count, "the spacing does not cross zero after the step");

    std::size_t farthest = crossing;
    for (std::size_t index = crossing; index < count; ++index)
        if (sign * spacing[index] < sign * spacing[farthest])
            farthest = index;
    // A held series repeats its last value, so the spacing must come back
    // towards zero after the extreme, not merely go on past it.
    bool turned = false;
    for (std::size_t index = farthest + 1; index < count && !turned; ++index)
        turned = sign * spacing[index] > sign * spacing[farthest];
    require(turned, "the undershoot has not turned back by the last edge at "
                        + format(times.back()) + " s");
    return {spacing[farthest], times[farthest]};
}

double sampling_clearance(const std::vector<double>& clock, const std::vector<double>& data)
{
    check_edges(clock, 1, "clock");
    check_edges(data, 1, "data");

    double least = std::numeric_limits<double>::infinity();
    for (double edge : clock)
        least = std::min(least, std::abs(nearest(data, edge) - edge));
    return least;
}

// =============================================================================
// Cycle counts
// =============================================================================

CycleCount count_errors(const std::vector<double>& feedback,
                        const std::vector<double>& oscillator, int ratio)
{
    require(ratio >= 1, "division ratio " + std::to_string(ratio) + " is below 1");
    check_edges(feedback, 2, "feedback");
    check_edges(oscillator, static_cast<std::size_t>(std::max(ratio, 2)), "oscillator");

    std::vector<double> periods(oscillator.size() - 1);
    for (std::size_t index = 0; index < periods.size(); ++index)
        periods[index] = oscillator[index + 1] - oscillator[index];
    std::sort(periods.begin(), periods.end());
    std::size_t middle = periods.size() / 2;
    double period = periods.size() % 2 ? periods[middle]
                                       : 0.5 * (periods[middle - 1] + periods[middle]);
    require(oscillator.front() <= feedback.front() + period
                && oscillator.back() >= feedback.back() - period,
            "the oscillator edges do not span the feedback edges");

    CycleCount result{0, {}};
    auto       before = std::lower_bound(oscillator.begin(), oscillator.end(), feedback.front());
    for (std::size_t index = 1; index < feedback.size(); ++index) {
        auto after = std::lower_bound(oscillator.begin(), oscillator.end(), feedback[index]);
        long count = after - before;
        result.counts.push_back(count);
        result.errors += count != ratio;
        before = after;
    }
    return result;
}

int fewest_count_errors(const std::vector<double>& feedback, const std::vector<double>& rising,
                        const std::vector<double>& falling, int ratio)
{
    int errors = count_errors(feedback, rising, ratio).errors;
    if (errors == 0)
        return 0;
    return std::min(errors, count_errors(feedback, falling, ratio).errors);
}

// =============================================================================
// Quadrature
// =============================================================================

double quadrature_error_deg(const std::vector<double>& i, const std::vector<double>& q,
                            const std::vector<double>& ib, const std::vector<double>& qb,
                            double period)
{
    check_edges(i, 2, "I");
    check_edges(q, 1, "Q");
    check_edges(ib, 1, "IB");
    check_edges(qb, 1, "QB");
    check_period(period);

    // a cycle counts once every phase has run, from an I edge to the next I edge
    double running = std::max({q.front(), ib.front(), qb.front()});
    double worst   = -1.0;
    for (double start : i) {
        if (start < running)
            continue;
        const double* chain[5] = {&start, nullptr, nullptr, nullptr, nullptr};
        const std::vector<double>* order[4] = {&q, &ib, &qb, &i};
        bool whole = true;
        for (int step = 0; step < 4 && whole; ++step) {
            chain[step + 1] = next_after(*order[step], *chain[step]);
            whole = chain[step + 1] != nullptr;
        }
        if (!whole)
            break;
        for (int step = 0; step < 4; ++step) {
            double degrees = (*chain[step + 1] - *chain[step]) / period * 360.0;
            worst = std::max(worst, std::abs(degrees - 90.0));
        }
    }
    require(worst >= 0.0, "no cycle holds an edge of every phase");
    return worst;
}

// =============================================================================
// Quarter-period slots
// =============================================================================

double quarter_slot_skew(const std::vector<double>& i, const std::vector<double>& q,
                         const std::vector<double>& ib, const std::vector<double>& qb,
                         double period)
{
    check_edges(i, 1, "I");
    check_edges(q, 1, "Q");
    check_edges(ib, 1, "IB");
    check_edges(qb, 1, "QB");
    check_period(period);

    const std::vector<double>* phases[4] = {&i, &q, &ib, &qb};
    double worst = -1.0;
    for (double anchor : i) {
        double offset[4];
        bool   inside = true;
        for (int k = 0; k < 4 && inside; ++k) {
            const std::vector<double>& edges = *phases[k];
            double slot = anchor + k * period / 4;
            inside = edges.front() - period / 2 <= slot && slot <= edges.back() + period / 2;
            if (!inside)
                break;
            double edge = nearest(edges, slot);
            if (std::abs(edge - slot) > period / 2)
                throw MeasureError("no edge of phase " + std::to_string(k)
                                   + " within half a period of " + format(slot) + " s");
            offset[k] = edge - k * period / 4;
        }
        if (!inside)
            continue;
        double mean = (offset[0] + offset[1] + offset[2] + offset[3]) / 4;
        for (double value : offset)
            worst = std::max(worst, std::abs(value - mean));
    }
    require(worst >= 0.0, "no cycle holds an edge of every phase");
    return worst;
}

// =============================================================================
// Division
// =============================================================================

int miscounts(const std::vector<double>& output, const std::vector<double>& input_rising,
              const std::vector<double>& input_falling, double start, int cycles, int ratio)
{
    require(ratio >= 1, "division ratio " + std::to_string(ratio) + " is below 1");
    require(cycles >= 2 * ratio, std::to_string(cycles) + " input periods, fewer than two "
                                     "output periods");
    require_finite(start, "start time");
    require_finite(output, "output edges");
    require_ordered(output, "output edges");

    std::vector<double> after;
    for (double edge : output)
        if (edge > start)
            after.push_back(edge);
    int expected = cycles / ratio - 1;
    if (after.size() < 2)
        return expected;

    int fewest = -1;
    for (const std::vector<double>* input : {&input_rising, &input_falling}) {
        CycleCount count = count_errors(after, *input, ratio);
        int missing = std::max(0, expected - static_cast<int>(count.counts.size()));
        int errors  = count.errors + missing;
        fewest = fewest < 0 ? errors : std::min(fewest, errors);
    }
    return fewest;
}

namespace {

// The decks round a run's stop time to five digits.
constexpr double stop_tolerance = 1e-4;

struct Drive {
    std::vector<double> rising;
    std::vector<double> falling;
    double              start;
};

std::vector<double> difference(const Differential& pair)
{
    require_same_length(pair.positive, pair.negative, "the two sides of a pair");
    std::vector<double> result(pair.positive.size());
    for (std::size_t index = 0; index < result.size(); ++index)
        result[index] = pair.positive[index] - pair.negative[index];
    return result;
}

Drive drive_edges(const std::vector<double>& time, const Differential& pair,
                  const DividerCount& count)
{
    check_trace(time, pair.positive);
    require(std::isfinite(count.rate) && count.rate > 0.0,
            "rate " + format(count.rate) + " Hz is not positive");
    require(count.settle_cycles >= 0,
            "settling count " + std::to_string(count.settle_cycles) + " is negative");
    double stop = (count.settle_cycles + count.count_cycles) / count.rate;
    require(time.back() >= stop * (1 - stop_tolerance),
            "the run ends at " + format(time.back()) + " s, before the count ends at "
                + format(stop) + " s");

    std::vector<double> drive = difference(pair);
    return {crossings(time, drive, 0.0, Edge::rising), crossings(time, drive, 0.0, Edge::falling),
            count.settle_cycles / count.rate};
}

int counted(const std::vector<double>& time, const std::vector<double>& output, double level,
            int ratio, const Drive& drive, const DividerCount& count)
{
    return miscounts(crossings(time, output, level, Edge::rising), drive.rising, drive.falling,
                     drive.start, count.count_cycles, ratio);
}

}  // namespace

DividerMiscounts divider_miscounts(const DividerTraces& traces, const DividerCount& count)
{
    Drive drive = drive_edges(traces.time, traces.drive, count);
    return {counted(traces.time, difference(traces.i), 0.0, 2, drive, count),
            counted(traces.time, difference(traces.q), 0.0, 2, drive, count),
            counted(traces.time, difference(traces.d2), 0.0, 4, drive, count)};
}

int output_miscounts(const std::vector<double>& time, const Differential& drive,
                     const std::vector<double>& output, double level, int ratio,
                     const DividerCount& count)
{
    return counted(time, output, level, ratio, drive_edges(time, drive, count), count);
}

// =============================================================================
// Phase averages
// =============================================================================

PhaseZero phase_zero(const std::vector<double>& offsets, const std::vector<double>& charges,
                     double slope)
{
    require_length(offsets, 2, "offsets");
    require_same_length(offsets, charges, "offsets and charges");
    require_finite(offsets, "offsets");
    require_finite(charges, "charges");
    require(std::isfinite(slope) && slope != 0.0, "charge slope " + format(slope)
                                                       + " is zero or not finite");

    PhaseZero result{0.0, 0.0, 0.0, 0.0};
    for (std::size_t index = 0; index < offsets.size(); ++index) {
        double zero = offsets[index] - charges[index] / slope;
        result.least    = index == 0 ? zero : std::min(result.least, zero);
        result.greatest = index == 0 ? zero : std::max(result.greatest, zero);
        result.offset += zero;
        result.charge += charges[index];
    }
    result.offset /= static_cast<double>(offsets.size());
    result.charge /= static_cast<double>(offsets.size());
    return result;
}

// =============================================================================
// Stage delays
// =============================================================================

double stage_delay(const std::vector<double>& input, const std::vector<double>& output)
{
    check_edges(input, 1, "input");
    check_edges(output, 1, "output");

    std::vector<double> delays;
    for (double edge : output) {
        auto later = std::lower_bound(input.begin(), input.end(), edge);
        if (later == input.begin())
            continue;
        delays.push_back(edge - *(later - 1));
    }
    require(!delays.empty(), "no output edge after the first input edge at "
                                 + format(input.front()) + " s");

    std::sort(delays.begin(), delays.end());
    std::size_t middle = delays.size() / 2;
    if (delays.size() % 2 == 1)
        return delays[middle];
    return (delays[middle - 1] + delays[middle]) / 2;
}

double chain_delay(const std::vector<std::vector<double>>& stages, std::vector<double>& each)
{
    require(stages.size() >= 2, "a path needs its input and at least one stage's edges");
    each.clear();
    double total = 0.0;
    for (std::size_t stage = 1; stage < stages.size(); ++stage) {
        try {
            each.push_back(stage_delay(stages[stage - 1], stages[stage]));
        } catch (const MeasureError& error) {
            throw MeasureError("stage " + std::to_string(stage) + ": " + error.what());
        }
        total += each.back();
    }
    return total;
}

// =============================================================================
// Lag-lead fit
// =============================================================================

namespace {

const int    pole_grid        = 64;
const int    pole_refinements = 80;
const double residual_share   = 0.05;
const double lag_resolution   = 1e-6;

struct LinearFit {
    double offset;
    double ramp;
    double lag;
    double squares;
};

// Closed-form offset, ramp and lag term for one pole; the time axis is scaled
// by span so that the normal equations stay well conditioned.
LinearFit fit_for_pole(const std::vector<double>& since, const std::vector<double>& lead,
                       double pole, double span)
{
    double normal[3][4] = {};
    for (std::size_t index = 0; index < since.size(); ++index) {
        double u         = since[index];
        double basis[3]  = {1.0, u > 0.0 ? u / span : 0.0,
                             u > 0.0 ? -(1.0 - std::exp(-u / pole)) : 0.0};
        for (int row = 0; row < 3; ++row) {
            for (int column = 0; column < 3; ++column)
                normal[row][column] += basis[row] * basis[column];
            normal[row][3] += basis[row] * lead[index];
        }
    }

    // Gaussian elimination with partial pivoting
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::abs(normal[row][column]) > std::abs(normal[pivot][column]))
                pivot = row;
        require(normal[pivot][column] != 0.0, "the lag-lead fit is singular");
        for (int entry = 0; entry < 4; ++entry)
            std::swap(normal[column][entry], normal[pivot][entry]);
        for (int row = column + 1; row < 3; ++row) {
            double factor = normal[row][column] / normal[column][column];
            for (int entry = column; entry < 4; ++entry)
                normal[row][entry] -= factor * normal[column][entry];
        }
    }
    double solution[3];
    for (int row = 2; row >= 0; --row) {
        double sum = normal[row][3];
        for (int column = row + 1; column < 3; ++column)
            sum -= normal[row][column] * solution[column];
        solution[row] = sum / normal[row][row];
    }

    LinearFit fit{solution[0], solution[1] / span, solution[2], 0.0};
    for (std::size_t index = 0; index < since.size(); ++index) {
        double u     = since[index];
        double model = fit.offset
                       + (u > 0.0 ? fit.ramp * u - fit.lag * (1.0 - std::exp(-u / pole)) : 0.0);
        fit.squares += (lead[index] - model) * (lead[index] - model);
    }
    return fit;
}

}  // namespace

LagLead fit_lag_lead(const std::vector<double>& times, const std::vector<double>& lead,
                     double step_at, double pole_low, double pole_high)
{
    require_same_length(times, lead, "times and lead");
    require_finite(times, "times");
    require_finite(lead, "lead");
    require_ordered(times, "times");
    require_finite(step_at, "step time");
    require(std::isfinite(pole_low) && std::isfinite(pole_high) && pole_low > 0.0
                && pole_high > pole_low,
            "pole bounds " + format(pole_low) + " to " + format(pole_high) + " s");

    std::vector<double> since(times.size());
    int before = 0;
    int after  = 0;
    for (std::size_t index = 0; index < times.size(); ++index) {
        since[index] = times[index] - step_at;
        (since[index] > 0.0 ? after : before) += 1;
    }
    require(before >= 2, std::to_string(before) + " points before the step, 2 needed");
    require(after >= 8, std::to_string(after) + " points after the step, 8 needed");
    double span = since.back();

    // log grid, then a golden-section search between the best point's neighbours
    double ratio     = std::log(pole_high / pole_low) / (pole_grid - 1);
    int    best      = 0;
    double best_fit  = 0.0;
    for (int point = 0; point < pole_grid; ++point) {
        double squares = fit_for_pole(since, lead, pole_low * std::exp(ratio * point), span)
                             .squares;
        if (point == 0 || squares < best_fit) {
            best     = point;
            best_fit = squares;
        }
    }
    double low  = ratio * std::max(best - 1, 0);
    double high = ratio * std::min(best + 1, pole_grid - 1);
    auto   cost = [&](double exponent) {
        return fit_for_pole(since, lead, pole_low * std::exp(exponent), span).squares;
    };
    const double golden = (std::sqrt(5.0) - 1.0) / 2.0;
    double left  = high - golden * (high - low);
    double right = low + golden * (high - low);
    double left_cost  = cost(left);
    double right_cost = cost(right);
    for (int step = 0; step < pole_refinements; ++step) {
        if (left_cost < right_cost) {
            high       = right;
            right      = left;
            right_cost = left_cost;
            left       = high - golden * (high - low);
            left_cost  = cost(left);
        } else {
            low       = left;
            left      = right;
            left_cost = right_cost;
            right     = low + golden * (high - low);
            right_cost = cost(right);
        }
    }
    double    pole = pole_low * std::exp((low + high) / 2);
    LinearFit fit  = fit_for_pole(since, lead, pole, span);

    double excursion = std::abs(fit.ramp) * span;
    require(excursion > 0.0, "the lead has no ramp after the step");
    double rms = std::sqrt(fit.squares / static_cast<double>(times.size()));
    require(rms <= residual_share * excursion,
            "the lag-lead fit leaves " + format(rms) + " rms against a ramp of "
                + format(excursion) + " over the window");

    LagLead result{fit.offset, fit.ramp, pole, pole, rms};
    if (std::abs(fit.lag) <= lag_resolution * excursion)
        return result;
    require(best > 0 && best < pole_grid - 1,
            "the fitted pole lies at a search bound, " + format(pole) + " s");
    require(span >= 2 * pole, "a window of " + format(span) + " s after the step is under "
                                  "twice the fitted pole of " + format(pole) + " s");
    result.zero = pole - fit.lag / fit.ramp;
    return result;
}

}  // namespace pll::measure
