// -----------------------------------------------------------------------------
// edges.cpp    level crossings, frequency and duty cycle
// -----------------------------------------------------------------------------
#include "edges.hpp"

#include "checks.hpp"
#include "window.hpp"

#include <algorithm>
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

}  // namespace pll::measure
