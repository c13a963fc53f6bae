// -----------------------------------------------------------------------------
// capi.cpp    C interface of the measurement library
// -----------------------------------------------------------------------------
#include "capi.hpp"

#include "measure.hpp"

#include <algorithm>
#include <climits>
#include <cstdio>
#include <string>
#include <vector>

using namespace pll::measure;

namespace {

// =============================================================================
// Marshalling
// =============================================================================

void report(const char* text, char* message, size_t message_size)
{
    if (message != nullptr && message_size > 0)
        std::snprintf(message, message_size, "%s", text);
}

template <class Body>
int guarded(char* message, size_t message_size, Body body)
{
    try {
        body();
        report("", message, message_size);
        return MEASURE_OK;
    } catch (const MeasureError& error) {
        report(error.what(), message, message_size);
        return MEASURE_FAILED;
    } catch (const std::exception& error) {
        report(error.what(), message, message_size);
        return MEASURE_INTERNAL;
    } catch (...) {
        report("unknown failure", message, message_size);
        return MEASURE_INTERNAL;
    }
}

std::vector<double> series(const double* data, size_t length, const char* name)
{
    require(data != nullptr || length == 0, std::string(name) + " is missing");
    return length == 0 ? std::vector<double>() : std::vector<double>(data, data + length);
}

int whole(int64_t value, const char* name)
{
    require(value >= INT_MIN && value <= INT_MAX, std::string(name) + " is out of range");
    return static_cast<int>(value);
}

template <class Pointer>
Pointer* place(Pointer* output)
{
    require(output != nullptr, "no place for the result");
    return output;
}

void put(const std::vector<double>& values, double* output, size_t bound, size_t* count)
{
    require(values.size() <= bound, "result longer than its buffer");
    std::copy(values.begin(), values.end(), place(output));
    *place(count) = values.size();
}

std::vector<std::vector<double>> rows(const double* table, size_t traces, size_t length)
{
    require(table != nullptr || traces == 0, "table is missing");
    std::vector<std::vector<double>> result;
    for (size_t row = 0; row < traces; ++row)
        result.emplace_back(table + row * length, table + (row + 1) * length);
    return result;
}

}  // namespace

// =============================================================================
// Files
// =============================================================================

int measure_wrdata_rows(const char* path, size_t vectors, size_t* rows, char* message,
                        size_t message_size)
{
    return guarded(message, message_size, [&] {
        require(path != nullptr, "no file named");
        *place(rows) = read_wrdata(path, vectors).time.size();
    });
}

int measure_wrdata_fill(const char* path, size_t vectors, double* table, size_t rows,
                        char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        require(path != nullptr, "no file named");
        Waveform wave = read_wrdata(path, vectors);
        require(wave.time.size() == rows, std::string(path) + " changed while it was read");
        double* cell = place(table);
        for (size_t row = 0; row < rows; ++row) {
            *cell++ = wave.time[row];
            for (size_t column = 0; column < vectors; ++column)
                *cell++ = wave.vectors[column][row];
        }
    });
}

int measure_net_capacitance(const char* path, const char* net, double* result, char* message,
                            size_t message_size)
{
    return guarded(message, message_size, [&] {
        require(path != nullptr, "no file named");
        require(net != nullptr, "no net named");
        *place(result) = net_capacitance(path, net);
    });
}

// =============================================================================
// Edges
// =============================================================================

int measure_crossings(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, int rising, double* edges,
                      size_t* count, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        Edge edge = rising ? Edge::rising : Edge::falling;
        std::vector<double> found = crossings(series(time, time_length, "time"),
                                              series(value, value_length, "value"), level, edge);
        put(found, edges, time_length, count);
    });
}

int measure_frequency(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, int64_t cycles, double* result,
                      char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = frequency(series(time, time_length, "time"),
                                   series(value, value_length, "value"), level,
                                   whole(cycles, "cycles"));
    });
}

int measure_duty_cycle(const double* time, size_t time_length, const double* value,
                       size_t value_length, double level, int64_t cycles, double* result,
                       char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = duty_cycle(series(time, time_length, "time"),
                                    series(value, value_length, "value"), level,
                                    whole(cycles, "cycles"));
    });
}

int measure_duty_cycle_error(const double* time, size_t time_length, const double* table,
                             size_t traces, size_t table_length, double level, int64_t cycles,
                             double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = duty_cycle_error(series(time, time_length, "time"),
                                          rows(table, traces, table_length), level,
                                          whole(cycles, "cycles"));
    });
}

int measure_slowest_transition(const double* time, size_t time_length, const double* table,
                               size_t traces, size_t table_length, double start, int rising,
                               double low_share, double high_share, double* result,
                               char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = slowest_transition(series(time, time_length, "time"),
                                            rows(table, traces, table_length),
                                            rising ? Edge::rising : Edge::falling, start,
                                            low_share, high_share);
    });
}

int measure_edge_times(const double* time, size_t time_length, const double* value,
                       size_t value_length, int rising, double after, double low_share,
                       double high_share, double* first, double* last, char* message,
                       size_t message_size)
{
    return guarded(message, message_size, [&] {
        EdgeTimes found = edge_times(series(time, time_length, "time"),
                                     series(value, value_length, "value"),
                                     rising ? Edge::rising : Edge::falling, after, low_share,
                                     high_share);
        *place(first) = found.first;
        *place(last)  = found.last;
    });
}

int measure_free_rate(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, double window, double swing,
                      int64_t cycles, int* held, double* frequency, char* message,
                      size_t message_size)
{
    return guarded(message, message_size, [&] {
        FreeRun run = free_rate(series(time, time_length, "time"),
                                series(value, value_length, "value"), level, window, swing,
                                whole(cycles, "cycles"));
        *place(held)      = run.held ? 1 : 0;
        *place(frequency) = run.frequency;
    });
}

// =============================================================================
// Timing
// =============================================================================

int measure_edge_spacing(const double* reference, size_t reference_length,
                         const double* feedback, size_t feedback_length, double period,
                         double* times, double* spacing, size_t* count, char* message,
                         size_t message_size)
{
    return guarded(message, message_size, [&] {
        EdgeSpacing pairs = edge_spacing(series(reference, reference_length, "reference"),
                                         series(feedback, feedback_length, "feedback"), period);
        put(pairs.times, times, reference_length, count);
        put(pairs.spacing, spacing, reference_length, count);
    });
}

int measure_settle_time(const double* times, size_t times_length, const double* spacing,
                        size_t spacing_length, double start, double tolerance,
                        int64_t hold_edges, double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = settle_time(series(times, times_length, "edge times"),
                                     series(spacing, spacing_length, "spacing"), start, tolerance,
                                     whole(hold_edges, "hold edges"));
    });
}

int measure_hold_peak_to_peak(const double* spacing, size_t spacing_length, int64_t hold_edges,
                              double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = hold_peak_to_peak(series(spacing, spacing_length, "spacing"),
                                           whole(hold_edges, "hold edges"));
    });
}

int measure_step_undershoot(const double* times, size_t times_length, const double* spacing,
                            size_t spacing_length, double start, double* value, double* time,
                            char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        Undershoot undershoot = step_undershoot(series(times, times_length, "edge times"),
                                                series(spacing, spacing_length, "spacing"),
                                                start);
        *place(value) = undershoot.value;
        *place(time)  = undershoot.time;
    });
}

int measure_sampling_clearance(const double* clock, size_t clock_length, const double* data,
                               size_t data_length, double* result, char* message,
                               size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = sampling_clearance(series(clock, clock_length, "clock"),
                                            series(data, data_length, "data"));
    });
}

int measure_count_errors(const double* feedback, size_t feedback_length,
                         const double* oscillator, size_t oscillator_length, int64_t ratio,
                         int64_t* errors, int64_t* counts, size_t* count, char* message,
                         size_t message_size)
{
    return guarded(message, message_size, [&] {
        CycleCount check = count_errors(series(feedback, feedback_length, "feedback"),
                                        series(oscillator, oscillator_length, "oscillator"),
                                        whole(ratio, "ratio"));
        require(check.counts.size() <= feedback_length, "result longer than its buffer");
        std::copy(check.counts.begin(), check.counts.end(), place(counts));
        *place(count)  = check.counts.size();
        *place(errors) = check.errors;
    });
}

int measure_fewest_count_errors(const double* feedback, size_t feedback_length,
                                const double* rising, size_t rising_length, const double* falling,
                                size_t falling_length, int64_t ratio, int64_t* errors,
                                char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(errors) = fewest_count_errors(series(feedback, feedback_length, "feedback"),
                                             series(rising, rising_length, "rising"),
                                             series(falling, falling_length, "falling"),
                                             whole(ratio, "ratio"));
    });
}

int measure_quadrature_error_deg(const double* i, size_t i_length, const double* q,
                                 size_t q_length, const double* ib, size_t ib_length,
                                 const double* qb, size_t qb_length, double period,
                                 double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = quadrature_error_deg(series(i, i_length, "I"), series(q, q_length, "Q"),
                                              series(ib, ib_length, "IB"),
                                              series(qb, qb_length, "QB"), period);
    });
}

int measure_edge_shift(const double* reference, size_t reference_length, const double* shifted,
                       size_t shifted_length, double after, double* result, char* message,
                       size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = edge_shift(series(reference, reference_length, "reference"),
                                    series(shifted, shifted_length, "shifted"), after);
    });
}

int measure_stage_delay(const double* input, size_t input_length, const double* output,
                        size_t output_length, double* result, char* message,
                        size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = stage_delay(series(input, input_length, "input"),
                                     series(output, output_length, "output"));
    });
}

// Edges hold the stages' lists one after another, counts their lengths
int measure_chain_delay(const double* edges, size_t edges_length, const int64_t* counts,
                        size_t stages, double* total, double* each, char* message,
                        size_t message_size)
{
    return guarded(message, message_size, [&] {
        std::vector<double> all = series(edges, edges_length, "edges");
        require(counts != nullptr || stages == 0, "counts are missing");
        std::vector<std::vector<double>> lists;
        std::size_t start = 0;
        for (std::size_t stage = 0; stage < stages; ++stage) {
            require(counts[stage] >= 0
                        && static_cast<std::size_t>(counts[stage]) <= all.size() - start,
                    "stage counts run past the " + std::to_string(all.size()) + " edges");
            lists.emplace_back(all.begin() + start, all.begin() + start + counts[stage]);
            start += counts[stage];
        }
        require(start == all.size(), "stage counts leave " + std::to_string(all.size() - start)
                                         + " edges over");
        std::vector<double> delays;
        double sum = chain_delay(lists, delays);
        require(each != nullptr, "each is missing");
        std::copy(delays.begin(), delays.end(), each);
        *place(total) = sum;
    });
}

int measure_fit_lag_lead(const double* times, size_t times_length, const double* lead,
                         size_t lead_length, double step_at, double pole_low,
                         double pole_high, double* offset, double* slope, double* zero,
                         double* pole, double* rms, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        LagLead fit = fit_lag_lead(series(times, times_length, "times"),
                                   series(lead, lead_length, "lead"), step_at, pole_low,
                                   pole_high);
        *place(offset) = fit.offset;
        *place(slope)  = fit.slope;
        *place(zero)   = fit.zero;
        *place(pole)   = fit.pole;
        *place(rms)    = fit.rms;
    });
}

int measure_quarter_slot_skew(const double* i, size_t i_length, const double* q,
                              size_t q_length, const double* ib, size_t ib_length,
                              const double* qb, size_t qb_length, double period, double* result,
                              char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = quarter_slot_skew(series(i, i_length, "I"), series(q, q_length, "Q"),
                                           series(ib, ib_length, "IB"),
                                           series(qb, qb_length, "QB"), period);
    });
}

int measure_divider_miscounts(const double* time, size_t time_length, const double* table,
                              size_t traces, size_t table_length, double rate,
                              int64_t settle_cycles, int64_t count_cycles, int64_t* i,
                              int64_t* q, int64_t* d2, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        require(traces == 8, std::to_string(traces) + " traces of a divider run, 8 needed");
        std::vector<std::vector<double>> run = rows(table, traces, table_length);
        DividerTraces divider{series(time, time_length, "time"), {run[0], run[1]},
                              {run[2], run[3]}, {run[4], run[5]}, {run[6], run[7]}};
        DividerMiscounts found = divider_miscounts(
            divider, {rate, whole(settle_cycles, "settling cycles"),
                      whole(count_cycles, "counted cycles")});
        *place(i)  = found.i;
        *place(q)  = found.q;
        *place(d2) = found.d2;
    });
}

int measure_output_miscounts(const double* time, size_t time_length, const double* drive_p,
                             size_t drive_p_length, const double* drive_n,
                             size_t drive_n_length, const double* output, size_t output_length,
                             double level, int64_t ratio, double rate, int64_t settle_cycles,
                             int64_t count_cycles, int64_t* result, char* message,
                             size_t message_size)
{
    return guarded(message, message_size, [&] {
        Differential drive{series(drive_p, drive_p_length, "positive drive"),
                           series(drive_n, drive_n_length, "negative drive")};
        *place(result) = output_miscounts(
            series(time, time_length, "time"), drive, series(output, output_length, "output"),
            level, whole(ratio, "ratio"),
            {rate, whole(settle_cycles, "settling cycles"), whole(count_cycles, "counted cycles")});
    });
}

// =============================================================================
// Jitter
// =============================================================================

int measure_stage_jitter(const double* offset_hz, size_t offset_length, const double* density,
                         size_t density_length, double transition_s, double swing_share,
                         double drive_a, double edge_rate_hz, double f_low, double f_high,
                         double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        SwitchingStage stage{series(offset_hz, offset_length, "offsets"),
                             series(density, density_length, "densities"), transition_s,
                             swing_share, drive_a};
        *place(result) = stage_jitter(stage, edge_rate_hz, f_low, f_high);
    });
}

int measure_root_sum_square(const double* values, size_t values_length, double* result,
                            char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = root_sum_square(series(values, values_length, "values"));
    });
}

int measure_phase_zero(const double* offsets, size_t offsets_length, const double* charges,
                       size_t charges_length, double slope, double* charge, double* offset,
                       double* least, double* greatest, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        PhaseZero zero = phase_zero(series(offsets, offsets_length, "offsets"),
                                    series(charges, charges_length, "charges"), slope);
        *place(charge)   = zero.charge;
        *place(offset)   = zero.offset;
        *place(least)    = zero.least;
        *place(greatest) = zero.greatest;
    });
}

// =============================================================================
// Windows
// =============================================================================

int measure_mean_over(const double* time, size_t time_length, const double* value,
                      size_t value_length, double start, double stop, double* result,
                      char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = mean_over(series(time, time_length, "time"),
                                   series(value, value_length, "value"), start, stop);
    });
}

int measure_average_power(const double* time, size_t time_length, const double* voltage,
                          size_t voltage_length, const double* current, size_t current_length,
                          double start, double stop, double* result, char* message,
                          size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = average_power(series(time, time_length, "time"),
                                       series(voltage, voltage_length, "voltage"),
                                       series(current, current_length, "current"), start, stop);
    });
}

int measure_value_range(const double* time, size_t time_length, const double* value,
                        size_t value_length, double start, double stop, double* low,
                        double* high, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        Range range = value_range(series(time, time_length, "time"),
                                  series(value, value_length, "value"), start, stop);
        *place(low)  = range.low;
        *place(high) = range.high;
    });
}

int measure_tank_swing(const double* time, size_t time_length, const double* positive,
                       size_t positive_length, const double* negative, size_t negative_length,
                       double window, int64_t cycles, double* swing, double* common,
                       double* frequency, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        TankSwing tank = tank_swing(series(time, time_length, "time"),
                                    series(positive, positive_length, "positive side"),
                                    series(negative, negative_length, "negative side"), window,
                                    whole(cycles, "cycles"));
        *place(swing)     = tank.swing;
        *place(common)    = tank.common;
        *place(frequency) = tank.frequency;
    });
}

int measure_agreement_pct(const double* time_a, size_t time_a_length, const double* a,
                          size_t a_length, const double* time_b, size_t time_b_length,
                          const double* b, size_t b_length, double step, double start,
                          double stop, double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = agreement_pct(series(time_a, time_a_length, "time of a"),
                                       series(a, a_length, "a"),
                                       series(time_b, time_b_length, "time of b"),
                                       series(b, b_length, "b"), step, start, stop);
    });
}

// =============================================================================
// Spectrum
// =============================================================================

int measure_tone_amplitude(const double* time, size_t time_length, const double* value,
                           size_t value_length, double frequency, double start, double stop,
                           double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = tone_amplitude(series(time, time_length, "time"),
                                        series(value, value_length, "value"), frequency, start,
                                        stop);
    });
}

int measure_spur_dbc(double ripple_amplitude_v, double kvco_hz_per_v, double offset_hz,
                     double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = spur_dbc(ripple_amplitude_v, kvco_hz_per_v, offset_hz);
    });
}

// =============================================================================
// Tables
// =============================================================================

int measure_contiguous_window(const double* frequencies, size_t frequencies_length,
                              const int32_t* passed, size_t passed_length, double centre,
                              double* floor, double* ceiling, char* message,
                              size_t message_size)
{
    return guarded(message, message_size, [&] {
        require(passed != nullptr || passed_length == 0, "results are missing");
        std::vector<bool> flags(passed_length);
        for (size_t index = 0; index < passed_length; ++index)
            flags[index] = passed[index] != 0;
        Window window = contiguous_window(
            series(frequencies, frequencies_length, "frequencies"), flags, centre);
        *place(floor)   = window.floor;
        *place(ceiling) = window.ceiling;
    });
}

int measure_band_overlap_pct(const double* top, size_t top_length, const double* bottom,
                             size_t bottom_length, double* least, double* per_pair,
                             char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        BandOverlap overlap = band_overlap_pct(series(top, top_length, "band tops"),
                                               series(bottom, bottom_length, "band bottoms"));
        size_t count = 0;
        put(overlap.per_pair, per_pair, top_length, &count);
        *place(least) = overlap.least;
    });
}

int measure_tangent(const double* grid, size_t grid_length, const double* values,
                    size_t values_length, double at, double* result, char* message,
                    size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = tangent(series(grid, grid_length, "grid"),
                                 series(values, values_length, "values"), at);
    });
}

int measure_linearity_pct(const double* grid, size_t grid_length, const double* values,
                          size_t values_length, double low, double high, double secant,
                          double* result, char* message, size_t message_size)
{
    return guarded(message, message_size, [&] {
        *place(result) = linearity_pct(series(grid, grid_length, "grid"),
                                       series(values, values_length, "values"), low, high, secant);
    });
}
