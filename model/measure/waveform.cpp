// -----------------------------------------------------------------------------
// waveform.cpp    wrdata files and windowed waveform figures
// -----------------------------------------------------------------------------
#include "waveform.hpp"

#include "checks.hpp"
#include "edges.hpp"
#include "window.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>

namespace pll::measure {

// =============================================================================
// Files
// =============================================================================

namespace {

bool separator(char character)
{
    return character == ' ' || character == '\t' || character == '\r';
}

// Values of one line; false at a token that is not a finite number
bool parse_row(const std::string& line, std::vector<double>& row)
{
    row.clear();
    const char* cursor = line.data();
    const char* end    = line.data() + line.size();
    while (true) {
        while (cursor < end && separator(*cursor))
            ++cursor;
        if (cursor == end)
            return true;
        double number = 0.0;
        auto [next, status] = std::from_chars(cursor, end, number);
        if (status != std::errc() || (next != end && !separator(*next)) || !std::isfinite(number))
            return false;
        row.push_back(number);
        cursor = next;
    }
}

}  // namespace

Waveform read_wrdata(const std::string& path, std::size_t vectors)
{
    std::ifstream file(path);
    require(file.is_open(), path + ": cannot be opened");

    Waveform            wave;
    std::vector<double> row;
    std::string         line;
    wave.vectors.resize(vectors);
    for (std::size_t number = 1; std::getline(file, line); ++number) {
        auto where = [&] { return path + " line " + std::to_string(number) + ": "; };
        if (!parse_row(line, row))
            throw MeasureError(where() + "not a finite number");
        if (row.empty())
            continue;
        if (row.size() != vectors + 1)
            throw MeasureError(where() + std::to_string(row.size()) + " columns for "
                               + std::to_string(vectors) + " vectors and time");
        if (!wave.time.empty() && row[0] < wave.time.back())
            throw MeasureError(where() + "time goes back");

        // an event-driven part repeats a time point, and its later value stands
        if (!wave.time.empty() && row[0] == wave.time.back()) {
            for (std::size_t column = 0; column < vectors; ++column)
                wave.vectors[column].back() = row[column + 1];
            continue;
        }
        wave.time.push_back(row[0]);
        for (std::size_t column = 0; column < vectors; ++column)
            wave.vectors[column].push_back(row[column + 1]);
    }
    require(!file.bad(), path + ": read failed");
    require(wave.time.size() >= 2, path + ": " + std::to_string(wave.time.size())
                                       + " distinct times, 2 needed");
    return wave;
}

// =============================================================================
// Windows
// =============================================================================

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    check_trace(time, value);
    require_finite(at, "time");
    require(time.front() <= at && at <= time.back(),
            "time " + format(at) + " s is not inside the run");
    return interpolate(time, value, at);
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value,
                 double start, double stop)
{
    Trace  piece = window(time, value, start, stop);
    double area  = 0.0;
    for (std::size_t index = 1; index < piece.time.size(); ++index)
        area += 0.5 * (piece.value[index] + piece.value[index - 1])
              * (piece.time[index] - piece.time[index - 1]);
    return area / (stop - start);
}

double average_power(const std::vector<double>& time, const std::vector<double>& voltage,
                     const std::vector<double>& current, double start, double stop)
{
    require_same_length(voltage, current, "voltage and current");
    std::vector<double> power(voltage.size());
    for (std::size_t index = 0; index < power.size(); ++index)
        power[index] = voltage[index] * current[index];
    return mean_over(time, power, start, stop);
}

Range value_range(const std::vector<double>& time, const std::vector<double>& value,
                  double start, double stop)
{
    Trace piece  = window(time, value, start, stop);
    auto [lowest, highest] = std::minmax_element(piece.value.begin(), piece.value.end());
    return {*lowest, *highest};
}

// =============================================================================
// Oscillator
// =============================================================================

TankSwing tank_swing(const std::vector<double>& time, const std::vector<double>& positive,
                     const std::vector<double>& negative, double window, int cycles)
{
    check_trace(time, positive);
    check_trace(time, negative);
    require(std::isfinite(window) && window > 0.0,
            "window " + format(window) + " s is not positive");

    double start = time.back() - window;
    double stop  = time.back();
    Range  side_p = value_range(time, positive, start, stop);
    Range  side_n = value_range(time, negative, start, stop);

    std::vector<double> common(time.size()), difference(time.size());
    for (std::size_t index = 0; index < time.size(); ++index) {
        common[index]     = 0.5 * (positive[index] + negative[index]);
        difference[index] = positive[index] - negative[index];
    }
    return {std::min(side_p.high - side_p.low, side_n.high - side_n.low) / 2,
            mean_over(time, common, start, stop), frequency(time, difference, 0.0, cycles)};
}

// =============================================================================
// Comparison
// =============================================================================

double agreement_pct(const std::vector<double>& time_a, const std::vector<double>& a,
                     const std::vector<double>& time_b, const std::vector<double>& b,
                     double step, double start, double stop)
{
    check_trace(time_a, a);
    check_trace(time_b, b);
    require(std::isfinite(step) && step != 0.0, "step size is zero or not finite");
    require_finite(start, "window start");
    require_finite(stop, "window stop");
    require(start < stop && time_b.front() <= start && stop <= time_b.back(),
            "window " + format(start) + " to " + format(stop) + " s is not inside run b");

    double worst  = -1.0;
    for (std::size_t index = 0; index < time_a.size(); ++index) {
        if (time_a[index] < start || time_a[index] > stop)
            continue;
        double difference = std::abs(a[index] - interpolate(time_b, b, time_a[index]));
        worst             = std::max(worst, difference);
    }
    require(worst >= 0.0, "run a has no point in the window");
    return worst / std::abs(step) * 100.0;
}

}  // namespace pll::measure
