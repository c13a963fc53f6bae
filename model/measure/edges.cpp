// -----------------------------------------------------------------------------
// edges.cpp    level crossings, frequency and duty cycle
// -----------------------------------------------------------------------------
#include "edges.hpp"

#include "checks.hpp"
#include "waveform.hpp"
#include "window.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace pll::measure {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    check_trace(time, value);
    require_finite(level, "level");

    std::vector<double> edges;
    for (std::size_t index = 0; index + 1 < time.size(); ++index) {
        double before = value[index] - level;
        double after  = value[index + 1] - level;
        bool   rises  = before < 0.0 && after >= 0.0;
        bool   falls  = before > 0.0 && after <= 0.0;
        if (edge == Edge::rising ? !rises : !falls)
            continue;
        double share = -before / (after - before);
        edges.push_back(time[index] + share * (time[index + 1] - time[index]));
    }
    return edges;
}

namespace {

std::vector<double> last_cycles(const std::vector<double>& time,
                                const std::vector<double>& value, double level, int cycles)
{
    require(cycles >= 1, "cycle count " + std::to_string(cycles) + " is below 1");
    std::vector<double> rising = crossings(time, value, level, Edge::rising);
    require(rising.size() >= static_cast<std::size_t>(cycles) + 1,
            std::to_string(rising.size()) + " rising edges, fewer than "
                + std::to_string(cycles + 1));
    rising.erase(rising.begin(), rising.end() - cycles - 1);
    require(rising.back() > rising.front(), "edges do not rise in time");
    return rising;
}

}  // namespace

double frequency(const std::vector<double>& time, const std::vector<double>& value, double level,
                 int cycles)
{
    std::vector<double> rising = last_cycles(time, value, level, cycles);
    return cycles / (rising.back() - rising.front());
}

double duty_cycle(const std::vector<double>& time, const std::vector<double>& value,
                  double level, int cycles)
{
    std::vector<double> rising  = last_cycles(time, value, level, cycles);
    std::vector<double> falling = crossings(time, value, level, Edge::falling);

    double high = 0.0;
    for (std::size_t cycle = 0; cycle + 1 < rising.size(); ++cycle) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[cycle]);
        if (fall == falling.end() || *fall >= rising[cycle + 1])
            throw MeasureError("no falling edge in the cycle from " + format(rising[cycle])
                               + " s");
        high += *fall - rising[cycle];
    }
    return high / (rising.back() - rising.front());
}

double duty_cycle_error(const std::vector<double>& time,
                        const std::vector<std::vector<double>>& traces, double level, int cycles)
{
    require(!traces.empty(), "no trace given");
    double worst = -1.0;
    for (const std::vector<double>& value : traces)
        worst = std::max(worst, std::abs(duty_cycle(time, value, level, cycles) - 0.5));
    return worst;
}

FreeRun free_rate(const std::vector<double>& time, const std::vector<double>& value,
                  double level, double window, double swing, int cycles)
{
    check_trace(time, value);
    require_finite(level, "level");
    require(std::isfinite(window) && window > 0.0,
            "window " + format(window) + " s is not positive");
    require(std::isfinite(swing) && swing > 0.0, "swing " + format(swing) + " is not positive");
    require(cycles >= 1, "cycle count " + std::to_string(cycles) + " is below 1");

    Range range = value_range(time, value, time.back() - window, time.back());
    if (range.high - range.low < swing)
        return {true, 0.0};
    return {false, frequency(time, value, level, cycles)};
}

// =============================================================================
// Transitions
// =============================================================================

namespace {

void check_shares(double low_share, double high_share)
{
    require(std::isfinite(low_share) && std::isfinite(high_share) && 0.0 < low_share
                && low_share < high_share && high_share < 1.0,
            "levels " + format(low_share) + " and " + format(high_share)
                + " are not two rising shares between 0 and 1");
}

}  // namespace

std::vector<double> transition_times(const std::vector<double>& time,
                                     const std::vector<double>& value, Edge edge, double start,
                                     double low_share, double high_share)
{
    check_trace(time, value);
    require_finite(start, "start time");
    check_shares(low_share, high_share);
    require(start < time.back(), "start " + format(start) + " s is not inside the run");

    Range range = value_range(time, value, std::max(start, time.front()), time.back());
    double span = range.high - range.low;
    require(span > 0.0, "the trace does not move after " + format(start) + " s");
    double low  = range.low + low_share * span;
    double high = range.low + high_share * span;
    double from = edge == Edge::rising ? low : high;
    double to   = edge == Edge::rising ? high : low;

    std::vector<double> firsts  = crossings(time, value, from, edge);
    std::vector<double> seconds = crossings(time, value, to, edge);

    // a second crossing with no first crossing since the one before is a
    // wobble about the far level, not an edge
    std::vector<double> result;
    double              previous = -INFINITY;
    for (double finish : seconds) {
        auto begin = std::lower_bound(firsts.begin(), firsts.end(), finish);
        if (begin != firsts.begin()) {
            double first = *(begin - 1);
            if (first > start && first > previous)
                result.push_back(finish - first);
        }
        previous = finish;
    }
    require(!result.empty(), "no whole edge after " + format(start) + " s");
    return result;
}

EdgeTimes edge_times(const std::vector<double>& time, const std::vector<double>& value,
                     Edge edge, double after, double low_share, double high_share)
{
    check_trace(time, value);
    require_finite(after, "start time");
    check_shares(low_share, high_share);
    require(after < time.back(), "start " + format(after) + " s is not inside the run");

    Range  range = value_range(time, value, after, time.back());
    double span  = range.high - range.low;
    require(span > 0.0, "the trace does not move after " + format(after) + " s");
    double low  = range.low + low_share * span;
    double high = range.low + high_share * span;

    std::vector<double> firsts = crossings(time, value, edge == Edge::rising ? low : high, edge);
    auto first = std::find_if(firsts.begin(), firsts.end(), [&](double at) { return at > after; });
    require(first != firsts.end(), "no edge after " + format(after) + " s");

    std::vector<double> lasts = crossings(time, value, edge == Edge::rising ? high : low, edge);
    auto last = std::find_if(lasts.begin(), lasts.end(), [&](double at) { return at > *first; });
    require(last != lasts.end(), "the edge from " + format(*first) + " s does not finish");
    return {*first, *last};
}

double slowest_transition(const std::vector<double>&              time,
                          const std::vector<std::vector<double>>& traces, Edge edge,
                          double start, double low_share, double high_share)
{
    require(!traces.empty(), "no trace given");
    double slowest = 0.0;
    for (const std::vector<double>& value : traces) {
        std::vector<double> times = transition_times(time, value, edge, start, low_share,
                                                     high_share);
        slowest = std::max(slowest, *std::max_element(times.begin(), times.end()));
    }
    return slowest;
}

}  // namespace pll::measure
