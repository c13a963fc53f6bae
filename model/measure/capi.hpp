// -----------------------------------------------------------------------------
// capi.hpp    C interface of the measurement library
// -----------------------------------------------------------------------------
#pragma once

#include <stddef.h>
#include <stdint.h>

// Every call returns MEASURE_OK or an error code and writes the reason into
// message, cut to fit. The caller sizes each output array to the length of the
// input that bounds it (edges as time, times and spacing as reference, counts
// as feedback, per_pair as top, each as stages less one). A table holds traces rows of table_length
// values each, one trace a row on the time axis given beside it. The table of
// a divider run holds drive_p, drive_n, i, ib, q, qb, d2p and d2n in that
// order.
#define MEASURE_OK       0
#define MEASURE_FAILED   1
#define MEASURE_INTERNAL 2

#ifdef __cplusplus
extern "C" {
#endif

// Row count after merging repeated time points, then rows of time and vectors
int measure_wrdata_rows(const char* path, size_t vectors, size_t* rows, char* message,
                        size_t message_size);
int measure_wrdata_fill(const char* path, size_t vectors, double* table, size_t rows,
                        char* message, size_t message_size);

// Capacitance of one net of an extracted netlist, in farads
int measure_net_capacitance(const char* path, const char* net, double* result, char* message,
                            size_t message_size);

// Edges
int measure_crossings(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, int rising, double* edges,
                      size_t* count, char* message, size_t message_size);
int measure_frequency(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, int64_t cycles, double* result,
                      char* message, size_t message_size);
int measure_duty_cycle(const double* time, size_t time_length, const double* value,
                       size_t value_length, double level, int64_t cycles, double* result,
                       char* message, size_t message_size);
int measure_duty_cycle_error(const double* time, size_t time_length, const double* table,
                             size_t traces, size_t table_length, double level, int64_t cycles,
                             double* result, char* message, size_t message_size);
int measure_slowest_transition(const double* time, size_t time_length, const double* table,
                               size_t traces, size_t table_length, double start, int rising,
                               double low_share, double high_share, double* result,
                               char* message, size_t message_size);
int measure_edge_times(const double* time, size_t time_length, const double* value,
                       size_t value_length, int rising, double after, double low_share,
                       double high_share, double* first, double* last, char* message,
                       size_t message_size);
int measure_free_rate(const double* time, size_t time_length, const double* value,
                      size_t value_length, double level, double window, double swing,
                      int64_t cycles, int* held, double* frequency, char* message,
                      size_t message_size);

// Timing
int measure_edge_spacing(const double* reference, size_t reference_length,
                         const double* feedback, size_t feedback_length, double period,
                         double* times, double* spacing, size_t* count, char* message,
                         size_t message_size);
int measure_settle_time(const double* times, size_t times_length, const double* spacing,
                        size_t spacing_length, double start, double tolerance,
                        int64_t hold_edges, double* result, char* message, size_t message_size);
int measure_hold_peak_to_peak(const double* spacing, size_t spacing_length, int64_t hold_edges,
                              double* result, char* message, size_t message_size);
int measure_step_undershoot(const double* times, size_t times_length, const double* spacing,
                            size_t spacing_length, double start, double* value, double* time,
                            char* message, size_t message_size);
int measure_sampling_clearance(const double* clock, size_t clock_length, const double* data,
                               size_t data_length, double* result, char* message,
                               size_t message_size);
int measure_count_errors(const double* feedback, size_t feedback_length,
                         const double* oscillator, size_t oscillator_length, int64_t ratio,
                         int64_t* errors, int64_t* counts, size_t* count, char* message,
                         size_t message_size);
int measure_fewest_count_errors(const double* feedback, size_t feedback_length,
                                const double* rising, size_t rising_length, const double* falling,
                                size_t falling_length, int64_t ratio, int64_t* errors,
                                char* message, size_t message_size);
int measure_quadrature_error_deg(const double* i, size_t i_length, const double* q,
                                 size_t q_length, const double* ib, size_t ib_length,
                                 const double* qb, size_t qb_length, double period,
                                 double* result, char* message, size_t message_size);
int measure_edge_shift(const double* reference, size_t reference_length, const double* shifted,
                       size_t shifted_length, double after, double* result, char* message,
                       size_t message_size);
int measure_quarter_slot_skew(const double* i, size_t i_length, const double* q,
                              size_t q_length, const double* ib, size_t ib_length,
                              const double* qb, size_t qb_length, double period, double* result,
                              char* message, size_t message_size);
int measure_divider_miscounts(const double* time, size_t time_length, const double* table,
                              size_t traces, size_t table_length, double rate,
                              int64_t settle_cycles, int64_t count_cycles, int64_t* i,
                              int64_t* q, int64_t* d2, char* message, size_t message_size);
int measure_output_miscounts(const double* time, size_t time_length, const double* drive_p,
                             size_t drive_p_length, const double* drive_n,
                             size_t drive_n_length, const double* output, size_t output_length,
                             double level, int64_t ratio, double rate, int64_t settle_cycles,
                             int64_t count_cycles, int64_t* result, char* message,
                             size_t message_size);
int measure_stage_delay(const double* input, size_t input_length, const double* output,
                        size_t output_length, double* result, char* message,
                        size_t message_size);
int measure_chain_delay(const double* edges, size_t edges_length, const int64_t* counts,
                        size_t stages, double* total, double* each, char* message,
                        size_t message_size);
int measure_fit_lag_lead(const double* times, size_t times_length, const double* lead,
                         size_t lead_length, double step_at, double pole_low,
                         double pole_high, double* offset, double* slope, double* zero,
                         double* pole, double* rms, char* message, size_t message_size);

// Jitter
int measure_stage_jitter(const double* offset_hz, size_t offset_length, const double* density,
                         size_t density_length, double transition_s, double swing_share,
                         double drive_a, double edge_rate_hz, double f_low, double f_high,
                         double* result, char* message, size_t message_size);
int measure_root_sum_square(const double* values, size_t values_length, double* result,
                            char* message, size_t message_size);
int measure_phase_zero(const double* offsets, size_t offsets_length, const double* charges,
                       size_t charges_length, double slope, double* charge, double* offset,
                       double* least, double* greatest, char* message, size_t message_size);

// Windows
int measure_mean_over(const double* time, size_t time_length, const double* value,
                      size_t value_length, double start, double stop, double* result,
                      char* message, size_t message_size);
int measure_average_power(const double* time, size_t time_length, const double* voltage,
                          size_t voltage_length, const double* current, size_t current_length,
                          double start, double stop, double* result, char* message,
                          size_t message_size);
int measure_value_range(const double* time, size_t time_length, const double* value,
                        size_t value_length, double start, double stop, double* low,
                        double* high, char* message, size_t message_size);
int measure_tank_swing(const double* time, size_t time_length, const double* positive,
                       size_t positive_length, const double* negative, size_t negative_length,
                       double window, int64_t cycles, double* swing, double* common,
                       double* frequency, char* message, size_t message_size);
int measure_agreement_pct(const double* time_a, size_t time_a_length, const double* a,
                          size_t a_length, const double* time_b, size_t time_b_length,
                          const double* b, size_t b_length, double step, double start,
                          double stop, double* result, char* message, size_t message_size);

// Spectrum
int measure_tone_amplitude(const double* time, size_t time_length, const double* value,
                           size_t value_length, double frequency, double start, double stop,
                           double* result, char* message, size_t message_size);
int measure_spur_dbc(double ripple_amplitude_v, double kvco_hz_per_v, double offset_hz,
                     double* result, char* message, size_t message_size);

// Tables
int measure_contiguous_window(const double* frequencies, size_t frequencies_length,
                              const int32_t* passed, size_t passed_length, double centre,
                              double* floor, double* ceiling, char* message,
                              size_t message_size);
int measure_band_overlap_pct(const double* top, size_t top_length, const double* bottom,
                             size_t bottom_length, double* least, double* per_pair,
                             char* message, size_t message_size);
int measure_tangent(const double* grid, size_t grid_length, const double* values,
                    size_t values_length, double at, double* result, char* message,
                    size_t message_size);
int measure_linearity_pct(const double* grid, size_t grid_length, const double* values,
                          size_t values_length, double low, double high, double secant,
                          double* result, char* message, size_t message_size);

#ifdef __cplusplus
}
#endif
