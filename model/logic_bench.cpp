// -----------------------------------------------------------------------------
// logic_bench.cpp    self-checking bench of pll_ctrl around the loop model
// -----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <ctime>
#include <exception>
#include <functional>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "Vpll_ctrl.h"
#include "loop/loop.hpp"
#include "verilated.h"

namespace {

using namespace pll;

// =============================================================================
// Constants
// =============================================================================

// Registers
constexpr unsigned CTRL        = 0;
constexpr unsigned BAND_MARGIN = 1;
constexpr unsigned BAND_SET    = 2;
constexpr unsigned TRIM_SET    = 3;
constexpr unsigned STATUS      = 4;
constexpr unsigned BAND        = 5;
constexpr unsigned TRIM        = 6;
constexpr unsigned COUNT_L     = 7;
constexpr unsigned COUNT_H     = 8;
constexpr unsigned GAIN        = 9;

constexpr std::uint16_t CTRL_AUTO          = 0x01;
constexpr std::uint16_t CTRL_RESTART       = 0x02;
constexpr std::uint16_t CTRL_BAND_OVERRIDE = 0x04;
constexpr std::uint16_t CTRL_TRIM_OVERRIDE = 0x08;

constexpr std::uint16_t STATUS_LOCK        = 0x01;
constexpr std::uint16_t STATUS_DONE        = 0x02;
constexpr std::uint16_t STATUS_FAIL        = 0x04;
constexpr std::uint16_t STATUS_LOSS        = 0x08;
constexpr std::uint16_t STATUS_REF_LOST    = 0x10;
constexpr std::uint16_t STATUS_FAIL_BAND   = 0x20;
constexpr std::uint16_t STATUS_FAIL_DCOUNT = 0x40;
constexpr std::uint16_t STATUS_FAIL_TRIM   = 0x80;
constexpr std::uint16_t STATUS_RATE        = 0x100;

// Defaults and sequence of the logic
constexpr int    MARGIN_DEFAULT  = 2;
constexpr int    GAIN_DEFAULT    = 1444;
constexpr int    SEARCH_TARGET   = 400;
constexpr int    SEARCH_CYCLES   = 200;
constexpr int    TRIM_CYCLES     = 1900;
constexpr int    TRIM_TARGET     = 2 * TRIM_CYCLES;
constexpr int    TRIM_BASE       = 12;
constexpr double TARGET_HZ       = 4.0e9;
// PD release to CP_EN: power-up, four search steps, both trim windows, fit
constexpr int    CLOSE_CYCLES    = 176 + 4 * (32 + 200) + 32 + 1900 + 96 + 1900 + 16 + 1;

// Run limits, the failure's in REF62 cycles so that it holds in both modes
constexpr double LOCK_LIMIT      = 120e-6;    // lock time from reset, the specification's
constexpr int    FAIL_CYCLES     = 6000;      // a calibration ends 5049 cycles after PD release
constexpr double HOLD_TIME       = 40e-6;

// The 100 MHz mode on the same block tables, with the pump's mode step
constexpr double REF100_HZ       = 100e6;
constexpr int    REF100_RATIO    = 40;
constexpr double REF100_PUMP     = 1.25;

// Lock span floor above V_L that the search margin must keep
constexpr double SPAN_FLOOR      = 0.05;

// Varactor |Vtp| falls 0.21 V over 145 K, so 100 K moves the table 0.145 V
constexpr double DRIFT_100K_V    = 0.21 * 100.0 / 145.0;
constexpr int    DRIFT_STEPS     = 50;
constexpr double DRIFT_STEP_TIME = 0.5e-6;

// Lock at the top of the lock span, before a cold drift
constexpr double SPAN_TOP        = 0.60;
constexpr double SPAN_TOP_WINDOW = 0.02;
// The ceiling variant stops the pump this far short of the drifted lock
constexpr double CEILING_SHORT_V = 0.025;
// From the drift's end: a slip seen within 5000 reference cycles, then a new
// calibration within the 15000 of the lock-time limit
constexpr int    RELOCK_CYCLES   = 20000;
constexpr int    END_HOLD_CYCLES = 5000;

// =============================================================================
// Reporting
// =============================================================================

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Bench {
public:
    void check(bool passed, const std::string& text)
    {
        checks_ += 1;
        if (!passed) {
            misses_ += 1;
            std::printf("miss %s: %s\n", case_.c_str(), text.c_str());
        }
    }

    void run(const std::string& name, const std::function<void()>& body)
    {
        if (!only_.empty() && name.find(only_) == std::string::npos)
            return;
        case_ = name;
        checks_ = 0;
        const int before = misses_;
        const std::clock_t start = std::clock();
        try {
            body();
        } catch (const std::exception& error) {
            check(false, std::string("run stopped: ") + error.what());
        }
        const double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;
        std::printf("case %-26s %s, %d checks, %.1f s\n", name.c_str(),
                    misses_ == before ? "passed" : "FAILED", checks_, seconds);
        std::fflush(stdout);
        cases_ += 1;
    }

    void set_only(const std::string& only) { only_ = only; }
    int misses() const { return misses_; }
    int cases() const { return cases_; }

private:
    std::string case_;
    std::string only_;
    int checks_ = 0;
    int misses_ = 0;
    int cases_ = 0;
};

// =============================================================================
// Expected values from the oscillator tables
// =============================================================================

// FB62 edges over a window of REF62 cycles, one per feedback period
double expected_count(const Parameters& parameters, int band, double vctl, int cycles)
{
    const double window = cycles * 2.0 / parameters.reference_hz;
    return parameters.frequency(band, vctl) / parameters.ratio * window;
}

double search_count(const Parameters& parameters, int band)
{
    return expected_count(parameters, band, parameters.presets.v_low, SEARCH_CYCLES);
}

// Lowest band whose exact count passes; -1 when none does
int expected_band(const Parameters& parameters, int margin)
{
    for (int band = 0; band < BAND_COUNT; ++band)
        if (search_count(parameters, band) >= SEARCH_TARGET + margin + 1)
            return band;
    return -1;
}

// A count is right within one of its exact value, so a band within a count
// of the threshold may go either way.
bool band_acceptable(const Parameters& parameters, int band, int margin)
{
    const double threshold = SEARCH_TARGET + margin;
    const bool could_pass = band == BAND_COUNT - 1 || search_count(parameters, band) >= threshold;
    const bool below_could_fail = band == 0 || search_count(parameters, band - 1) < threshold + 2;
    return could_pass && below_could_fail;
}

int expected_trim(int dcount, int gain)
{
    int best = 0;
    long best_error = std::numeric_limits<long>::max();
    for (int code = 0; code < TRIM_COUNT; ++code) {
        const long error = std::labs(long(TRIM_BASE + code) * dcount - gain);
        if (error < best_error) {
            best_error = error;
            best = code;
        }
    }
    return best;
}

// The same block tables with a 100 MHz reference, N = 40 and the pump's
// current 1.25 times as RATE high sets it. The counts of a window are unchanged.
Parameters reference_100mhz(const Parameters& corner)
{
    Parameters parameters = corner;
    parameters.reference_hz = REF100_HZ;
    parameters.ratio = REF100_RATIO;
    for (int trim = 0; trim < TRIM_COUNT; ++trim) {
        parameters.pump.up_amp[trim] *= REF100_PUMP;
        parameters.pump.down_amp[trim] *= REF100_PUMP;
    }
    parameters.corner = corner.corner + " at 100 MHz";
    return parameters;
}

// =============================================================================
// Events seen on the loop
// =============================================================================

struct Record {
    double pd_release = -1;
    double cp_rise = -1;
    double ladder_release = -1;
    double vctl_at_close = 0;
    bool   high_preset_at_close = false;
    int    cp_rises = 0;
    bool   lock_with_ref_lost = false;
    bool   lock_fell = false;
    double lock_fall = -1;
};

void watch(Loop& loop, Record& record)
{
    Codes last = loop.codes();
    bool locked = loop.lock();
    loop.set_observer([&record, last, locked](const Loop& state) mutable {
        const Codes codes = state.codes();
        if (!codes.pd && last.pd && record.pd_release < 0)
            record.pd_release = state.time();
        if (codes.cp_en && !last.cp_en) {
            record.cp_rises += 1;
            if (record.cp_rise < 0) {
                record.cp_rise = state.time();
                record.vctl_at_close = state.vctl();
                record.high_preset_at_close = last.preset_sel;
            }
        }
        if (!codes.preset_en && last.preset_en && record.ladder_release < 0)
            record.ladder_release = state.time();
        if (state.lock() && state.ref_lost())
            record.lock_with_ref_lost = true;
        if (!state.lock() && locked && !record.lock_fell) {
            record.lock_fell = true;
            record.lock_fall = state.time();
        }
        locked = state.lock();
        last = codes;
    });
}

// =============================================================================
// Calibration and lock, with their checks
// =============================================================================

struct Calibration {
    bool locked = false;
    double lock_time = -1;
    std::uint16_t status = 0;
    int band = -1;
    int trim = -1;
    int count_low = 0;
    int count_high = 0;
};

Calibration read_calibration(Loop& loop)
{
    Calibration result;
    result.status = loop.apb_read(STATUS);
    result.band = loop.apb_read(BAND);
    result.trim = loop.apb_read(TRIM);
    result.count_low = loop.apb_read(COUNT_L);
    result.count_high = loop.apb_read(COUNT_H);
    return result;
}

// Runs from reset to LOCK and checks the search, the trim, the close and the
// hold that follows.
Calibration calibrate_and_check(Bench& bench, Loop& loop, Record& record, const Parameters& parameters,
                                int margin = MARGIN_DEFAULT, int gain = GAIN_DEFAULT)
{
    const double start = loop.time();
    const bool locked = loop.run_while_not([&] { return loop.lock(); }, start + LOCK_LIMIT);
    const double lock_time = loop.lock_rise_time();
    Calibration result = read_calibration(loop);
    result.locked = locked;
    result.lock_time = lock_time;
    const double period62 = 2.0 / parameters.reference_hz;
    const double v_low = parameters.presets.v_low;
    const double v_high = parameters.presets.v_high;

    // Band search
    const int expected = expected_band(parameters, margin);
    bench.check(result.band >= 0 && band_acceptable(parameters, result.band, margin),
                format("BAND %d, expected %d (search counts %.1f below and %.1f at the chosen band, threshold %d)",
                       result.band, expected, result.band > 0 ? search_count(parameters, result.band - 1) : 0.0,
                       search_count(parameters, result.band), SEARCH_TARGET + margin));

    // Trim windows at the presets
    const double count_low = expected_count(parameters, result.band, v_low, TRIM_CYCLES);
    const double count_high = expected_count(parameters, result.band, v_high, TRIM_CYCLES);
    bench.check(std::abs(result.count_low - count_low) <= 2.0,
                format("COUNT_L %d, expected %.1f", result.count_low, count_low));
    bench.check(std::abs(result.count_high - count_high) <= 2.0,
                format("COUNT_H %d, expected %.1f", result.count_high, count_high));
    const int trim = expected_trim(result.count_low - result.count_high, gain);
    bench.check(result.trim == trim, format("TRIM %d, expected %d from dcount %d", result.trim, trim,
                                            result.count_low - result.count_high));

    // Sequence and close
    if (record.pd_release < 0 || record.cp_rise < 0) {
        bench.check(false, format("PD released at %.3f us, CP_EN rose at %.3f us (negative: never)",
                                  record.pd_release * 1e6, record.cp_rise * 1e6));
    } else {
        const double close_cycles = (record.cp_rise - record.pd_release) / period62;
        bench.check(std::abs(close_cycles - CLOSE_CYCLES) <= 2.0,
                    format("PD release to CP_EN %.1f REF62 cycles, expected %d", close_cycles, CLOSE_CYCLES));
        bench.check(record.ladder_release == record.cp_rise && record.high_preset_at_close,
                    format("ladder released at %.4f us from %s, CP_EN rose at %.4f us", record.ladder_release * 1e6,
                           record.high_preset_at_close ? "V_H" : "V_L", record.cp_rise * 1e6));
        bench.check(std::abs(record.vctl_at_close - v_high) < 0.015,
                    format("VCTL %.4f V at the close, V_H %.4f V", record.vctl_at_close, v_high));
    }

    // Mode held from reset
    const bool rate_read = (result.status & STATUS_RATE) != 0;
    bench.check(rate_read == parameters.rate_high() && loop.rate_select() == parameters.rate_high(),
                format("STATUS.RATE %d and RATE_SEL %d with ratio %d", rate_read, loop.rate_select(),
                       parameters.ratio));

    // Lock
    bench.check(locked && (result.status & STATUS_DONE) && !(result.status & STATUS_FAIL),
                format("no lock within %.0f us of the start (STATUS 0x%02x)", LOCK_LIMIT * 1e6, result.status));
    if (!locked)
        return result;
    const double vctl = loop.vctl();
    bench.check(vctl >= v_low + SPAN_FLOOR && vctl <= v_high,
                format("VCTL %.4f V at lock, outside V_L + %.2f V to V_H (%.4f to %.4f V)", vctl, SPAN_FLOOR,
                       v_low + SPAN_FLOOR, v_high));

    // Hold
    loop.clear_edges();
    loop.clear_range();
    loop.run_for(HOLD_TIME);
    const std::uint16_t status = loop.apb_read(STATUS);
    bench.check(loop.lock() && loop.lock_rise_time() == lock_time && !(status & STATUS_LOSS),
                format("LOCK not held for %.0f us (STATUS 0x%02x)", HOLD_TIME * 1e6, status));
    const long slip = long(loop.feedback_edges().size()) - long(loop.reference_edges().size());
    bench.check(std::labs(slip) <= 1, format("FB and REF edge counts differ by %ld over the hold", slip));
    bench.check(std::abs(loop.oscillator_frequency() - TARGET_HZ) < 2e6,
                format("oscillator at %.4f GHz after the hold", loop.oscillator_frequency() * 1e-9));
    const VctlRange range = loop.range();
    bench.check(range.low >= parameters.pump.compliance_low && range.high <= parameters.pump.compliance_high,
                format("VCTL ran over %.4f to %.4f V, outside the pump's compliance", range.low, range.high));
    return result;
}

// Runs to the end of a calibration that must fail
std::uint16_t run_to_failure(Bench& bench, Loop& loop, Record& record)
{
    loop.run_reference_cycles(2 * FAIL_CYCLES);
    const std::uint16_t status = loop.apb_read(STATUS);
    bench.check((status & STATUS_DONE) && (status & STATUS_FAIL) && !(status & STATUS_LOCK),
                format("STATUS 0x%02x, expected DONE and FAIL without LOCK", status));
    bench.check(!loop.lock() && record.cp_rises == 0,
                format("loop closed %d times, LOCK %d, on a failed calibration", record.cp_rises, loop.lock()));
    return status;
}

// =============================================================================
// Logic alone, driven by edge streams (clock-tree skew cases)
// =============================================================================

// Reproducible standard normal draws from an edge index
double normal(std::uint64_t seed, std::uint64_t index)
{
    auto mix = [](std::uint64_t x) {
        x += 0x9e3779b97f4a7c15ull;
        x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ull;
        x = (x ^ (x >> 27)) * 0x94d049bb133111ebull;
        return x ^ (x >> 31);
    };
    const double u1 = (double(mix(seed ^ (2 * index)) >> 11) + 0.5) / 9007199254740992.0;
    const double u2 = (double(mix(seed ^ (2 * index + 1)) >> 11) + 0.5) / 9007199254740992.0;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

// pll_ctrl with ideal REF62, and FB62 from the oscillator tables at the
// presets, or at exactly the target once CP_EN is high. FB62 lags REF62 by
// the skew, and each FB62 edge moves by Gaussian jitter.
class Skewed {
public:
    Skewed(const Parameters& parameters, double skew_s, double jitter_s, std::uint64_t seed)
        : parameters_(parameters), period62_(2.0 / parameters.reference_hz), skew_(skew_s),
          jitter_(jitter_s), seed_(seed)
    {
        logic_ = std::make_unique<Vpll_ctrl>(&context_);
        logic_->ref62 = 0;
        logic_->fb62 = 0;
        logic_->psel = 0;
        logic_->penable = 0;
        logic_->pwrite = 0;
        logic_->paddr = 0;
        logic_->pwdata = 0;
        logic_->rate = parameters.rate_high();
        logic_->rst_n = 1;
        logic_->eval();
        logic_->rst_n = 0;
        logic_->eval();
        fb_nominal_ = skew_;
        fb_next_ = fb_nominal_;
        run_until(4 * period62_);
        logic_->rst_n = 1;
        logic_->eval();
    }

    ~Skewed() { logic_->final(); }

    double time() const { return now_; }
    bool lock() const { return logic_->lock; }
    bool cp_en() const { return logic_->cp_en; }
    bool rate_select() const { return logic_->rate_sel; }

    void set_rate_pin(bool high)
    {
        logic_->rate = high;
        logic_->eval();
    }

    // RST_N low for four REF62 cycles with RATE at the given level
    void reset(bool rate)
    {
        logic_->rate = rate;
        logic_->rst_n = 0;
        logic_->eval();
        run_until(now_ + 4 * period62_);
        logic_->rst_n = 1;
        logic_->eval();
        closed_ = false;
        seen_lock_ = false;
        lock_fell_ = false;
        lock_time_ = -1;
    }

    void run_until(double until)
    {
        while (true) {
            const double ref_next = (ref_edges_ + 1) * 0.5 * period62_;
            const double next = std::min(ref_next, fb_next_);
            if (next > until)
                break;
            now_ = next;
            if (ref_next <= fb_next_) {
                ref_edges_ += 1;
                logic_->ref62 = ref_edges_ % 2;
                logic_->eval();
                if (!logic_->ref62)
                    bus_after_fall();
            } else {
                fb_edges_ += 1;
                logic_->fb62 = !logic_->fb62;
                logic_->eval();
                schedule_feedback();
            }
            if (logic_->lock && !seen_lock_) {
                seen_lock_ = true;
                lock_time_ = now_;
            }
            if (seen_lock_ && !logic_->lock)
                lock_fell_ = true;
        }
        now_ = until;
    }

    bool run_while_not(const std::function<bool()>& done, double limit)
    {
        while (!done() && now_ < limit)
            run_until(std::min(limit, now_ + 0.5 * period62_));
        return done();
    }

    std::uint16_t read(unsigned address) { return transfer(false, address, 0); }
    void write(unsigned address, std::uint16_t data) { transfer(true, address, data); }

    bool lock_fell() const { return lock_fell_; }
    double lock_time() const { return lock_time_; }

private:
    // Edges of the divider follow the table while the ladder holds VCTL, and the
    // target once the loop is closed.
    void schedule_feedback()
    {
        double interval;
        if (logic_->cp_en) {
            interval = 0.5 * period62_;
            if (!closed_) {
                closed_ = true;
                fb_nominal_ = skew_ + interval * std::ceil((now_ - skew_) / interval + 0.5);
            } else {
                fb_nominal_ += interval;
            }
        } else {
            const double vctl = logic_->preset_sel ? parameters_.presets.v_high : parameters_.presets.v_low;
            interval = parameters_.ratio / parameters_.frequency(logic_->band, vctl);
            fb_nominal_ += interval;
        }
        fb_next_ = std::max(now_ + 1e-15, fb_nominal_ + jitter_ * std::clamp(normal(seed_, fb_edges_), -4.0, 4.0));
    }

    std::uint16_t transfer(bool write, unsigned address, std::uint16_t data)
    {
        request_ = true;
        write_ = write;
        address_ = address;
        write_data_ = data;
        const double limit = now_ + 16 * period62_;
        while (request_ || bus_phase_ != 0) {
            if (now_ >= limit)
                throw ModelError("register transfer did not complete");
            run_until(now_ + 0.5 * period62_);
        }
        return data_;
    }

    // APB transfer on REF62 falling edges, data taken before the rising edge
    void bus_after_fall()
    {
        if (bus_phase_ == 0 && request_) {
            logic_->psel = 1;
            logic_->pwrite = write_;
            logic_->paddr = address_;
            logic_->pwdata = write_data_;
            bus_phase_ = 1;
        } else if (bus_phase_ == 1) {
            logic_->penable = 1;
            logic_->eval();
            data_ = logic_->prdata;
            bus_phase_ = 2;
        } else if (bus_phase_ == 2) {
            logic_->psel = 0;
            logic_->penable = 0;
            logic_->pwrite = 0;
            bus_phase_ = 0;
            request_ = false;
        }
        logic_->eval();
    }

    const Parameters& parameters_;
    double period62_;
    double skew_;
    double jitter_;
    std::uint64_t seed_;
    VerilatedContext context_;
    std::unique_ptr<Vpll_ctrl> logic_;
    double now_ = 0;
    std::int64_t ref_edges_ = 0;
    std::int64_t fb_edges_ = 0;
    double fb_nominal_ = 0;
    double fb_next_ = 0;
    bool closed_ = false;
    bool seen_lock_ = false;
    bool lock_fell_ = false;
    double lock_time_ = -1;
    int bus_phase_ = 0;
    bool request_ = false;
    bool write_ = false;
    unsigned address_ = 0;
    std::uint16_t write_data_ = 0;
    std::uint16_t data_ = 0;
};

// =============================================================================
// Cases
// =============================================================================

void calibration_case(Bench& bench, const Parameters& parameters)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration result = calibrate_and_check(bench, loop, record, parameters);
    std::printf("calibrated %s: BAND %d, TRIM %d, COUNT_L %d, COUNT_H %d, LOCK at %.2f us, VCTL %.4f V\n",
                parameters.corner.c_str(), result.band, result.trim, result.count_low, result.count_high,
                result.lock_time * 1e6, loop.vctl());
}

// The top band falls short of the target, so four binary steps return band 15
// unmeasured and only the V_L trim window can tell.
void top_band_short_case(Bench& bench, Parameters parameters)
{
    for (BandTable& table : parameters.oscillator)
        for (double& frequency : table.frequency_hz)
            frequency -= 400e6;
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const std::uint16_t status = run_to_failure(bench, loop, record);
    bench.check((status & STATUS_FAIL_BAND) != 0, format("STATUS 0x%02x without the band failure bit", status));
    const int band = loop.apb_read(BAND);
    const int count_low = loop.apb_read(COUNT_L);
    const double expected = expected_count(parameters, 15, parameters.presets.v_low, TRIM_CYCLES);
    bench.check(band == 15, format("BAND %d, expected 15", band));
    bench.check(count_low < TRIM_TARGET && std::abs(count_low - expected) <= 2.0,
                format("COUNT_L %d, expected %.1f, below the target %d", count_low, expected, TRIM_TARGET));
}

// A stopped oscillator with the divider free-running at the given input rate
void dead_oscillator_case(Bench& bench, Parameters parameters, double free_hz, bool below_target)
{
    parameters.divider.free_hz = free_hz;
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    loop.set_oscillator_dead(true);
    const std::uint16_t status = run_to_failure(bench, loop, record);
    bench.check((status & STATUS_FAIL_DCOUNT) != 0, format("STATUS 0x%02x without the dcount failure bit", status));
    bench.check(((status & STATUS_FAIL_BAND) != 0) == below_target,
                format("STATUS 0x%02x, band failure bit expected %d", status, below_target));
    const int count_low = loop.apb_read(COUNT_L);
    const int count_high = loop.apb_read(COUNT_H);
    const double expected = free_hz * TRIM_CYCLES * 2.0 / parameters.reference_hz / parameters.ratio;
    bench.check(std::abs(count_low - expected) <= 2.0 && std::abs(count_high - expected) <= 2.0,
                format("COUNT_L %d and COUNT_H %d, expected %.1f from the free-running divider", count_low,
                       count_high, expected));
}

// After lock the pump is held off, as in a loop stuck at a rail, and the
// oscillator moves by the offset.
void slip_case(Bench& bench, const Parameters& parameters, double offset_hz, double detect_limit_s)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;

    Codes stuck = loop.codes();
    stuck.cp_en = false;
    stuck.preset_en = false;
    loop.force_codes(stuck);
    loop.set_drift(offset_hz, 0.0);
    const double start = loop.time();
    const bool fell = loop.run_while_not([&] { return !loop.lock(); }, start + detect_limit_s);
    const double slips = std::abs(offset_hz) / parameters.ratio * (loop.time() - start);
    bench.check(fell, format("LOCK still high %.1f us after a %+.0f MHz offset (%.1f reference cycles slipped)",
                             detect_limit_s * 1e6, offset_hz * 1e-6, slips));
    loop.run_for(20e-6);
    const std::uint16_t status = loop.apb_read(STATUS);
    bench.check((status & STATUS_LOSS) && !(status & STATUS_LOCK) && !loop.lock(),
                format("STATUS 0x%02x and LOCK %d after the slip, expected the loss flag without LOCK", status,
                       loop.lock()));
}

// With AUTO clear a loss leaves the codes alone and LOCK low until a restart
void slip_without_recalibration_case(Bench& bench, const Parameters& parameters)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    loop.run_for(1e-6);
    loop.apb_write(CTRL, 0);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;

    Codes stuck = loop.codes();
    stuck.cp_en = false;
    stuck.preset_en = false;
    loop.force_codes(stuck);
    loop.set_drift(24e6, 0.0);
    const bool fell = loop.run_while_not([&] { return !loop.lock(); }, loop.time() + 10e-6);
    bench.check(fell, "LOCK still high 10 us after a +24 MHz offset");
    loop.run_for(120e-6);
    const std::uint16_t status = loop.apb_read(STATUS);
    const Calibration after = read_calibration(loop);
    bench.check((status & STATUS_LOSS) && (status & STATUS_DONE) && !(status & STATUS_LOCK) && !loop.lock(),
                format("STATUS 0x%02x and LOCK %d 120 us after the slip, expected DONE and LOSS without LOCK",
                       status, loop.lock()));
    bench.check(after.band == calibration.band && after.trim == calibration.trim && after.count_low ==
                calibration.count_low, "the codes or counts changed without a recalibration");
}

// REF stops in the band search: the windows are void, so the search starts again
void ref_stopped_in_search_case(Bench& bench, const Parameters& parameters)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const double stop = 10e-6;
    const double resume = stop + 3e-6;
    loop.stop_reference(stop, resume);
    loop.run_until(stop + 1.5e-6);
    bench.check(loop.ref_lost() && !loop.codes().cp_en,
                format("1.5 us after REF stopped in the search: REF_LOST %d, CP_EN %d", loop.ref_lost(),
                       loop.codes().cp_en));

    const bool locked = loop.run_while_not([&] { return loop.lock(); }, resume + LOCK_LIMIT);
    bench.check(locked, format("no lock within %.0f us of REF's return", LOCK_LIMIT * 1e6));
    const Calibration calibration = read_calibration(loop);
    bench.check(band_acceptable(parameters, calibration.band, MARGIN_DEFAULT),
                format("BAND %d, expected %d", calibration.band, expected_band(parameters, MARGIN_DEFAULT)));
    const double count_low = expected_count(parameters, calibration.band, parameters.presets.v_low, TRIM_CYCLES);
    bench.check(std::abs(calibration.count_low - count_low) <= 2.0,
                format("COUNT_L %d, expected %.1f", calibration.count_low, count_low));
    bench.check((calibration.status & STATUS_REF_LOST) && !(calibration.status & STATUS_LOSS),
                format("STATUS 0x%02x, expected the REF_LOST flag without a loss of lock", calibration.status));
    bench.check(record.cp_rise > resume && !record.lock_with_ref_lost,
                format("CP_EN rose at %.3f us, REF returned at %.3f us", record.cp_rise * 1e6, resume * 1e6));
}

// Temperature drift after lock: the table moves along VCTL in small steps
void drift_in_steps(Loop& loop, double vctl_offset_v)
{
    for (int step = 1; step <= DRIFT_STEPS; ++step) {
        loop.set_drift(0.0, vctl_offset_v * step / DRIFT_STEPS);
        loop.run_for(DRIFT_STEP_TIME);
    }
}

void drift_case(Bench& bench, const Parameters& parameters, double vctl_offset_v)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;

    const double lock_time = loop.lock_rise_time();
    const double vctl_before = loop.vctl();
    loop.clear_range();
    drift_in_steps(loop, vctl_offset_v);
    loop.run_for(HOLD_TIME);
    const std::uint16_t status = loop.apb_read(STATUS);
    const double moved = loop.vctl() - vctl_before;
    const VctlRange range = loop.range();
    bench.check(loop.lock() && loop.lock_rise_time() == lock_time && !(status & STATUS_LOSS),
                format("LOCK lost over the drift (STATUS 0x%02x, VCTL %.4f to %.4f V)", status, range.low,
                       range.high));
    bench.check(std::abs(moved - vctl_offset_v) < 0.03,
                format("VCTL moved %+.4f V for a table shift of %+.4f V", moved, vctl_offset_v));
    bench.check(range.low > parameters.pump.compliance_low && range.high < parameters.pump.compliance_high,
                format("VCTL ran over %.4f to %.4f V, against the pump's compliance %.3f to %.3f V", range.low,
                       range.high, parameters.pump.compliance_low, parameters.pump.compliance_high));
}

// Tables moved by one frequency so that the search ends on the highest band
// whose lock lies at V_L + above_low_v while the band below still fails
Parameters lock_above_low(const Parameters& corner, double above_low_v)
{
    const double window = SEARCH_CYCLES * 2.0 / corner.reference_hz;
    const double threshold = SEARCH_TARGET + MARGIN_DEFAULT;
    for (int band = BAND_COUNT - 1; band > 0; --band) {
        const double offset = TARGET_HZ - corner.frequency(band, corner.presets.v_low + above_low_v);
        const double shift = offset / corner.ratio * window;
        if (search_count(corner, band - 1) + shift < threshold && search_count(corner, band) + shift >= threshold + 1) {
            Parameters moved = corner;
            for (BandTable& table : moved.oscillator)
                for (double& frequency : table.frequency_hz)
                    frequency += offset;
            return moved;
        }
    }
    throw ModelError(format("no band of the %s tables locks at V_L + %.2f V", corner.corner.c_str(), above_low_v));
}

// The tables as the loop sees them after set_drift(0, vctl_offset_v)
Parameters drifted(const Parameters& parameters, double vctl_offset_v)
{
    Parameters moved = parameters;
    for (BandTable& table : moved.oscillator)
        for (double& vctl : table.vctl)
            vctl += vctl_offset_v;
    return moved;
}

// Cold drift of 100 K from a lock at the span's top. The loop must hold lock,
// or flag the loss and lock again from a new calibration; either way it must
// end locked, off the compliance and without slips. A ceiling above zero puts
// the pump's upper compliance that far above V_L.
void top_drift_case(Bench& bench, const Parameters& corner, double ceiling_above_low_v)
{
    Parameters parameters = lock_above_low(corner, SPAN_TOP);
    if (ceiling_above_low_v > 0)
        parameters.pump.compliance_high = parameters.presets.v_low + ceiling_above_low_v;
    const Parameters after = drifted(parameters, DRIFT_100K_V);
    const double v_low = parameters.presets.v_low;
    const double ceiling = parameters.pump.compliance_high;
    const double period = parameters.reference_period();

    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;
    const double vctl_locked = loop.vctl();
    bench.check(std::abs(vctl_locked - v_low - SPAN_TOP) <= SPAN_TOP_WINDOW,
                format("VCTL %.4f V at lock, V_L + %.3f V, expected V_L + %.2f V within %.0f mV", vctl_locked,
                       vctl_locked - v_low, SPAN_TOP, SPAN_TOP_WINDOW * 1e3));
    const double moved_hz = parameters.frequency(0, v_low) - corner.frequency(0, v_low);
    std::printf("calibrated %s at the span's top, tables %+.1f MHz: BAND %d, TRIM %d, VCTL %.4f V (V_L + %.3f V), "
                "ceiling %.3f V\n",
                parameters.corner.c_str(), moved_hz * 1e-6, calibration.band, calibration.trim, vctl_locked,
                vctl_locked - v_low, ceiling);

    // Drift, with VCTL followed while LOCK stays high
    const double first_lock = loop.lock_rise_time();
    VctlRange locked_range{vctl_locked, vctl_locked, true};
    double lock_fall = -1;
    double ceiling_reached = -1;
    double close_again = -1;
    int closes_again = 0;
    bool closed = true;
    loop.set_observer([&](const Loop& state) {
        const bool cp_en = state.codes().cp_en;
        if (lock_fall < 0 && !state.lock()) {
            lock_fall = state.time();
        } else if (lock_fall < 0) {
            locked_range.low = std::min(locked_range.low, state.vctl());
            locked_range.high = std::max(locked_range.high, state.vctl());
            if (ceiling_reached < 0 && state.vctl() >= ceiling - 1e-6)
                ceiling_reached = state.time();
        }
        if (cp_en && !closed) {
            closes_again += 1;
            if (close_again < 0)
                close_again = state.time();
        }
        closed = cp_en;
    });
    const double drift_start = loop.time();
    drift_in_steps(loop, DRIFT_100K_V);

    // Ending state, a fixed count of reference cycles after the drift
    loop.run_reference_cycles(RELOCK_CYCLES);
    const std::uint16_t status = loop.apb_read(STATUS);
    const bool calibrating = !(status & STATUS_DONE);
    bench.check(loop.lock() || calibrating,
                format("stuck %d reference cycles after the drift: LOCK low with no calibration running "
                       "(STATUS 0x%02x)", RELOCK_CYCLES, status));
    bench.check(loop.lock() && (status & STATUS_LOCK) && !(status & STATUS_FAIL),
                format("not locked %d reference cycles after the drift (STATUS 0x%02x, LOCK %d)", RELOCK_CYCLES,
                       status, loop.lock()));

    // Held, or lost with the flag and locked again
    const bool held = lock_fall < 0;
    const double relock = !held && loop.lock_rise_time() > lock_fall ? loop.lock_rise_time() - lock_fall : -1.0;
    const Calibration final = read_calibration(loop);
    if (held) {
        bench.check(loop.lock_rise_time() == first_lock && !(status & STATUS_LOSS) && closes_again == 0,
                    format("LOCK held, yet STATUS 0x%02x and %d closes", status, closes_again));
    } else {
        bench.check((status & STATUS_LOSS) != 0,
                    format("LOCK fell at %.3f us without the loss flag (STATUS 0x%02x)", lock_fall * 1e6, status));
        bench.check(closes_again == 1 && close_again > lock_fall,
                    format("%d closes after the loss, expected one from a new calibration", closes_again));
        bench.check(relock > 0 && relock <= LOCK_LIMIT,
                    relock < 0 ? std::string("LOCK never rose again after the loss")
                               : format("LOCK again %.2f us after the loss, limit %.0f us", relock * 1e6,
                                        LOCK_LIMIT * 1e6));
        bench.check(band_acceptable(after, final.band, MARGIN_DEFAULT),
                    format("BAND %d after the drift, expected %d", final.band, expected_band(after, MARGIN_DEFAULT)));
        const double count_low = expected_count(after, final.band, v_low, TRIM_CYCLES);
        bench.check(std::abs(final.count_low - count_low) <= 2.0,
                    format("COUNT_L %d after the drift, expected %.1f", final.count_low, count_low));
    }

    // Locked, off the compliance and without slips
    const double lock_before_hold = loop.lock_rise_time();
    loop.clear_edges();
    loop.clear_range();
    loop.run_reference_cycles(END_HOLD_CYCLES);
    const VctlRange range = loop.range();
    const long slip = long(loop.feedback_edges().size()) - long(loop.reference_edges().size());
    bench.check(loop.lock() && loop.lock_rise_time() == lock_before_hold,
                format("LOCK not held over the last %d reference cycles", END_HOLD_CYCLES));
    bench.check(std::labs(slip) <= 1, format("FB and REF edge counts differ by %ld over the last %d reference cycles",
                                             slip, END_HOLD_CYCLES));
    bench.check(range.low > parameters.pump.compliance_low && range.high < ceiling,
                format("VCTL ran over %.4f to %.4f V at the end, against the pump's compliance %.3f to %.3f V",
                       range.low, range.high, parameters.pump.compliance_low, ceiling));
    bench.check(std::abs(loop.oscillator_frequency() - TARGET_HZ) < 2e6,
                format("oscillator at %.4f GHz at the end", loop.oscillator_frequency() * 1e-9));

    const char* corner_name = parameters.corner.c_str();
    if (held) {
        std::printf("calibrated %s, 100 K colder: held, VCTL %.4f to %.4f V, %.0f mV under the ceiling\n",
                    corner_name, locked_range.low, locked_range.high, (ceiling - locked_range.high) * 1e3);
    } else {
        const double parked = ceiling_reached < 0 ? 0.0 : lock_fall - ceiling_reached;
        std::printf("calibrated %s, 100 K colder: VCTL %.4f to %.4f V in lock, %.2f us at the ceiling; loss "
                    "%.2f us into the drift, LOCK again %.2f us later (%.0f reference cycles) at BAND %d, "
                    "TRIM %d, VCTL %.4f V\n",
                    corner_name, locked_range.low, locked_range.high, parked * 1e6, (lock_fall - drift_start) * 1e6,
                    relock * 1e6, relock / period, final.band, final.trim, loop.vctl());
    }
}

// REF stops after lock and returns; the pins must say so while the port stalls
void ref_stopped_case(Bench& bench, const Parameters& parameters)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;

    const double stop = loop.time() + 0.3e-6;
    const double resume = stop + 10e-6;
    loop.stop_reference(stop, resume);
    loop.run_until(stop + 1.5e-6);
    bench.check(!loop.lock() && loop.ref_lost(),
                format("1.5 us after REF stopped: LOCK %d, REF_LOST %d", loop.lock(), loop.ref_lost()));
    bench.check(record.lock_fall >= stop && record.lock_fall < stop + 1.5e-6,
                format("LOCK fell at %.3f us, REF stopped at %.3f us", record.lock_fall * 1e6, stop * 1e6));
    loop.run_until(resume - 0.1e-6);
    bench.check(!loop.lock() && loop.ref_lost(),
                format("before REF returned: LOCK %d, REF_LOST %d", loop.lock(), loop.ref_lost()));

    loop.run_until(resume + 2e-6);
    bench.check(!loop.ref_lost(), "REF_LOST still high 2 us after REF returned");
    const std::uint16_t status = loop.apb_read(STATUS);
    bench.check((status & STATUS_REF_LOST) && (status & STATUS_LOSS),
                format("STATUS 0x%02x after REF returned, expected the REF_LOST and loss flags", status));

    // Automatic recalibration from the loss
    const bool relocked = loop.run_while_not([&] { return loop.lock(); }, loop.time() + LOCK_LIMIT);
    bench.check(relocked, format("no new lock within %.0f us of REF's return", LOCK_LIMIT * 1e6));
    bench.check(!record.lock_with_ref_lost, "LOCK and REF_LOST were high together");
    loop.apb_write(STATUS, STATUS_LOSS | STATUS_REF_LOST);
    const std::uint16_t cleared = loop.apb_read(STATUS);
    bench.check(!(cleared & (STATUS_LOSS | STATUS_REF_LOST)) && (cleared & STATUS_LOCK),
                format("STATUS 0x%02x after clearing both flags", cleared));
}

// Every register read and written, with the effect of each field
void register_case(Bench& bench, const Parameters& parameters)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    loop.run_for(2e-6);

    // Reset values
    struct Expected {
        unsigned address;
        std::uint16_t value;
        const char* name;
    };
    const Expected resets[] = {{CTRL, CTRL_AUTO, "CTRL"},     {BAND_MARGIN, MARGIN_DEFAULT, "BAND_MARGIN"},
                               {BAND_SET, 8, "BAND_SET"},     {TRIM_SET, 8, "TRIM_SET"},
                               {STATUS, 0, "STATUS"},         {BAND, 7, "BAND"},
                               {TRIM, 8, "TRIM"},             {COUNT_L, 0, "COUNT_L"},
                               {COUNT_H, 0, "COUNT_H"},       {GAIN, GAIN_DEFAULT, "GAIN"}};
    for (const Expected& reset : resets) {
        const std::uint16_t value = loop.apb_read(reset.address);
        bench.check(value == reset.value && !loop.apb_error(),
                    format("%s reads 0x%04x after reset, expected 0x%04x", reset.name, value, reset.value));
    }

    // Read and write of every writable field
    const Expected patterns[] = {{BAND_MARGIN, 0x00a5, "BAND_MARGIN"}, {BAND_MARGIN, 0x005a, "BAND_MARGIN"},
                                 {BAND_SET, 0x000a, "BAND_SET"},       {BAND_SET, 0x0005, "BAND_SET"},
                                 {TRIM_SET, 0x000c, "TRIM_SET"},       {TRIM_SET, 0x0003, "TRIM_SET"},
                                 {GAIN, 0xa5c3, "GAIN"},               {GAIN, 0x5a3c, "GAIN"}};
    for (const Expected& pattern : patterns) {
        loop.apb_write(pattern.address, 0xffff);
        loop.apb_write(pattern.address, pattern.value);
        const std::uint16_t value = loop.apb_read(pattern.address);
        bench.check(value == pattern.value && !loop.apb_error(),
                    format("%s reads 0x%04x after writing 0x%04x", pattern.name, value, pattern.value));
    }
    loop.apb_write(CTRL, CTRL_AUTO | CTRL_BAND_OVERRIDE | CTRL_TRIM_OVERRIDE | 0xfff0);
    std::uint16_t ctrl = loop.apb_read(CTRL);
    bench.check(ctrl == (CTRL_AUTO | CTRL_BAND_OVERRIDE | CTRL_TRIM_OVERRIDE),
                format("CTRL reads 0x%04x after writing its fields", ctrl));
    const int band_override = loop.apb_read(BAND);
    const int trim_override = loop.apb_read(TRIM);
    bench.check(band_override == 5 && loop.codes().band == 5 && trim_override == 3 && loop.codes().trim == 3,
                format("with both overrides BAND %d and TRIM %d (pins %d and %d), expected 5 and 3", band_override,
                       trim_override, loop.codes().band, loop.codes().trim));
    loop.apb_write(CTRL, 0);
    ctrl = loop.apb_read(CTRL);
    bench.check(ctrl == 0, format("CTRL reads 0x%04x after writing 0", ctrl));

    // Read-only and unmapped addresses
    for (unsigned address : {BAND, TRIM, COUNT_L, COUNT_H}) {
        const std::uint16_t before = loop.apb_read(address);
        loop.apb_write(address, 0x1234);
        const bool error = loop.apb_error();
        const std::uint16_t after = loop.apb_read(address);
        bench.check(error && after == before,
                    format("write to read-only address %u: PSLVERR %d, 0x%04x became 0x%04x", address, error,
                           before, after));
    }
    for (unsigned address = GAIN + 1; address < 16; ++address) {
        loop.apb_write(address, 0x1234);
        const bool write_error = loop.apb_error();
        const std::uint16_t value = loop.apb_read(address);
        bench.check(write_error && loop.apb_error() && value == 0,
                    format("unmapped address %u: PSLVERR %d on write, %d on read, reads 0x%04x", address,
                           write_error, loop.apb_error(), value));
    }

    // Defaults again, then a restart through CTRL
    loop.apb_write(BAND_MARGIN, MARGIN_DEFAULT);
    loop.apb_write(GAIN, GAIN_DEFAULT);
    loop.apb_write(CTRL, CTRL_AUTO | CTRL_RESTART);
    record = Record{};
    record.pd_release = loop.time();
    ctrl = loop.apb_read(CTRL);
    bench.check(ctrl == CTRL_AUTO, format("CTRL reads 0x%04x after a restart, expected RESTART to clear", ctrl));
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;
    bench.check(calibration.count_low > 255 && calibration.count_high > 255,
                format("COUNT_L %d and COUNT_H %d should read above 8 bits", calibration.count_low,
                       calibration.count_high));

    // A wider margin moves the search up
    const int margin = 4;
    loop.apb_write(BAND_MARGIN, margin);
    loop.apb_write(CTRL, CTRL_AUTO | CTRL_RESTART);
    record = Record{};
    record.pd_release = loop.time();
    const std::uint16_t during = loop.apb_read(STATUS);
    bench.check(!(during & (STATUS_DONE | STATUS_LOCK)), format("STATUS 0x%02x just after a restart", during));
    const Calibration wider = calibrate_and_check(bench, loop, record, parameters, margin);
    bench.check(wider.band > calibration.band,
                format("BAND %d with a margin of %d counts, %d with %d", wider.band, margin, calibration.band,
                       MARGIN_DEFAULT));

    // Sticky loss flag, cleared by writing one
    loop.apb_write(BAND_MARGIN, MARGIN_DEFAULT);
    Codes stuck = loop.codes();
    stuck.cp_en = false;
    stuck.preset_en = false;
    loop.force_codes(stuck);
    loop.set_drift(24e6, 0.0);
    loop.run_for(10e-6);
    const std::uint16_t lost = loop.apb_read(STATUS);
    loop.apb_write(STATUS, STATUS_LOSS);
    const std::uint16_t cleared = loop.apb_read(STATUS);
    bench.check((lost & STATUS_LOSS) && !(cleared & STATUS_LOSS),
                format("STATUS 0x%02x after a slip and 0x%02x after writing the loss bit", lost, cleared));
}

// GAIN far from any code: TRIM would leave 0 to 15 and the calibration fails
void trim_saturation_case(Bench& bench, const Parameters& parameters)
{
    for (int gain : {4000, 600}) {
        Loop loop(parameters);
        Record record;
        watch(loop, record);
        loop.run_for(1e-6);
        loop.apb_write(GAIN, static_cast<std::uint16_t>(gain));
        loop.apb_write(CTRL, CTRL_AUTO | CTRL_RESTART);
        record = Record{};
        record.pd_release = loop.time();
        const std::uint16_t status = run_to_failure(bench, loop, record);
        const int trim = loop.apb_read(TRIM);
        bench.check((status & STATUS_FAIL_TRIM) && !(status & (STATUS_FAIL_BAND | STATUS_FAIL_DCOUNT)),
                    format("GAIN %d: STATUS 0x%02x, expected the trim failure bit alone", gain, status));
        bench.check(trim == (gain > GAIN_DEFAULT ? 15 : 0), format("GAIN %d: TRIM %d at the failure", gain, trim));
    }
}

// Jittered REF edges on the closed loop: the counts and the lock must hold
void reference_jitter_case(Bench& bench, const Parameters& parameters, double sigma_s)
{
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    loop.set_reference_offset([sigma_s](std::int64_t edge) {
        return sigma_s * std::clamp(normal(0x5eed, std::uint64_t(edge)), -4.0, 4.0);
    });
    calibrate_and_check(bench, loop, record, parameters);
}

// FB62 against REF62 over a swept clock-tree skew with jittered edges
void skew_case(Bench& bench, const Parameters& parameters, double jitter_s)
{
    const double half = 1.0 / parameters.reference_hz;
    std::vector<double> skews;
    for (int step = 0; step <= 32; ++step)
        skews.push_back(half * step / 32);
    for (double near : {-30e-12, -10e-12, 10e-12, 30e-12}) {
        skews.push_back(near + half);
        skews.push_back(near + 2 * half);
    }

    const int band = expected_band(parameters, MARGIN_DEFAULT);
    const double count_low = expected_count(parameters, band, parameters.presets.v_low, TRIM_CYCLES);
    const double count_high = expected_count(parameters, band, parameters.presets.v_high, TRIM_CYCLES);
    for (std::size_t k = 0; k < skews.size(); ++k) {
        Skewed logic(parameters, skews[k], jitter_s, 0x1000 + k);
        const bool locked = logic.run_while_not([&] { return logic.lock(); }, LOCK_LIMIT);
        logic.run_until(logic.time() + 2 * HOLD_TIME);
        const int read_band = logic.read(BAND);
        const int read_low = logic.read(COUNT_L);
        const int read_high = logic.read(COUNT_H);
        const std::uint16_t status = logic.read(STATUS);
        const std::string at = format("skew %.3f ns: ", skews[k] * 1e9);
        bench.check(band_acceptable(parameters, read_band, MARGIN_DEFAULT),
                    at + format("BAND %d, expected %d", read_band, band));
        if (read_band == band) {
            bench.check(std::abs(read_low - count_low) <= 1.0 && std::abs(read_high - count_high) <= 1.0,
                        at + format("COUNT_L %d and COUNT_H %d, expected %.2f and %.2f", read_low, read_high,
                                    count_low, count_high));
        }
        bench.check(locked && !logic.lock_fell() && logic.lock() && !(status & STATUS_LOSS),
                    at + format("LOCK %d, fell %d, STATUS 0x%02x", logic.lock(), logic.lock_fell(), status));
    }
}

// RATE changed after reset release is ignored until the next reset, through
// a restart and a loss of REF, and a reset at the other level selects it.
void rate_held_case(Bench& bench, const Parameters& parameters)
{
    const bool high = parameters.rate_high();
    Loop loop(parameters);
    Record record;
    watch(loop, record);
    const Calibration calibration = calibrate_and_check(bench, loop, record, parameters);
    if (!calibration.locked)
        return;

    // Pin changed in lock
    const double lock_time = loop.lock_rise_time();
    loop.set_rate_pin(!high);
    loop.run_for(HOLD_TIME);
    std::uint16_t status = loop.apb_read(STATUS);
    bench.check(loop.lock() && loop.lock_rise_time() == lock_time && !(status & STATUS_LOSS),
                format("LOCK not held after RATE changed (STATUS 0x%03x)", status));
    bench.check(loop.rate_select() == high && ((status & STATUS_RATE) != 0) == high,
                format("RATE changed in lock: RATE_SEL %d, STATUS 0x%03x", loop.rate_select(), status));
    loop.apb_write(STATUS, STATUS_RATE);
    status = loop.apb_read(STATUS);
    bench.check(((status & STATUS_RATE) != 0) == high, format("STATUS 0x%03x after a write to RATE", status));

    // A restart through CTRL keeps the mode
    loop.apb_write(CTRL, CTRL_AUTO | CTRL_RESTART);
    record = Record{};
    record.pd_release = loop.time();
    calibrate_and_check(bench, loop, record, parameters);

    // So does the new calibration after a loss of REF
    const double stop = loop.time() + 0.3e-6;
    const double resume = stop + 5e-6;
    loop.stop_reference(stop, resume);
    loop.run_until(resume + 2e-6);
    const bool relocked = loop.run_while_not([&] { return loop.lock(); }, loop.time() + LOCK_LIMIT);
    status = loop.apb_read(STATUS);
    bench.check(relocked && (status & STATUS_REF_LOST) && loop.rate_select() == high &&
                ((status & STATUS_RATE) != 0) == high,
                format("after REF's loss: LOCK %d, RATE_SEL %d, STATUS 0x%03x", relocked, loop.rate_select(),
                       status));

    // Resets at either level, on the logic alone because the loop's divider
    // and pump stay in the mode of the tables
    Skewed logic(parameters, 0.25 / parameters.reference_hz, 0.0, 0x2000);
    bool locked = logic.run_while_not([&] { return logic.lock(); }, LOCK_LIMIT);
    bench.check(locked && logic.rate_select() == high, format("logic alone: LOCK %d, RATE_SEL %d", locked,
                                                             logic.rate_select()));
    logic.set_rate_pin(!high);
    logic.run_until(logic.time() + HOLD_TIME);
    bench.check(logic.rate_select() == high, "logic alone: RATE_SEL followed the pin without a reset");
    for (bool level : {!high, high}) {
        logic.reset(level);
        const std::uint16_t after_reset = logic.read(STATUS);
        bench.check(logic.rate_select() == level && ((after_reset & STATUS_RATE) != 0) == level,
                    format("reset with RATE %d: RATE_SEL %d, STATUS 0x%03x", level, logic.rate_select(),
                           after_reset));
        locked = logic.run_while_not([&] { return logic.lock(); }, logic.time() + LOCK_LIMIT);
        const std::uint16_t in_lock = logic.read(STATUS);
        bench.check(locked && logic.rate_select() == level && ((in_lock & STATUS_RATE) != 0) == level,
                    format("locked after a reset with RATE %d: LOCK %d, RATE_SEL %d, STATUS 0x%03x", level, locked,
                           logic.rate_select(), in_lock));
    }
}

}  // namespace

// =============================================================================
// Main
// =============================================================================

int main(int argc, char** argv)
{
    std::string cases = "tests/cases";
    Bench bench;
    for (int k = 1; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--cases" && k + 1 < argc) {
            cases = argv[++k];
        } else if (option == "--only" && k + 1 < argc) {
            bench.set_only(argv[++k]);
        } else {
            std::fprintf(stderr, "usage: logic_bench [--cases DIR] [--only NAME]\n");
            return 2;
        }
    }

    // A missing or unreadable table stops the bench without a figure
    std::vector<Parameters> corners;
    try {
        for (const char* corner : {"tt", "ss", "ff"})
            corners.push_back(Parameters::load(cases + "/logic_" + corner + ".json"));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    const Parameters& tt = corners[0];
    const Parameters& ss = corners[1];
    const Parameters& ff = corners[2];
    std::vector<Parameters> corners_100mhz;
    for (const Parameters& parameters : corners)
        corners_100mhz.push_back(reference_100mhz(parameters));
    const Parameters& tt_100mhz = corners_100mhz[0];

    // Calibration and lock at every corner
    for (const Parameters& parameters : corners)
        bench.run("calibration_" + parameters.corner, [&] { calibration_case(bench, parameters); });

    // Calibrations that must fail
    bench.run("top_band_short", [&] { top_band_short_case(bench, tt); });
    bench.run("dead_oscillator_3g64", [&] { dead_oscillator_case(bench, tt, 3.64e9, true); });
    bench.run("dead_oscillator_4g05", [&] { dead_oscillator_case(bench, tt, 4.05e9, false); });
    bench.run("trim_saturation", [&] { trim_saturation_case(bench, tt); });

    // Loss of lock
    bench.run("slip_1mhz", [&] { slip_case(bench, tt, 1e6, 100e-6); });
    bench.run("slip_24mhz", [&] { slip_case(bench, tt, -24e6, 10e-6); });
    bench.run("slip_without_recalibration", [&] { slip_without_recalibration_case(bench, tt); });
    bench.run("ref_stopped", [&] { ref_stopped_case(bench, tt); });
    bench.run("ref_stopped_in_search", [&] { ref_stopped_in_search_case(bench, tt); });

    // Drift of 100 K after lock, both ways from the corner at that end
    bench.run("drift_100k_warming", [&] { drift_case(bench, ff, -DRIFT_100K_V); });
    bench.run("drift_100k_cooling", [&] { drift_case(bench, ss, DRIFT_100K_V); });
    bench.run("drift_100k_top", [&] { top_drift_case(bench, ss, 0.0); });
    bench.run("drift_100k_top_ceiling", [&] {
        top_drift_case(bench, ss, SPAN_TOP + DRIFT_100K_V - CEILING_SHORT_V);
    });

    // Registers
    bench.run("registers", [&] { register_case(bench, tt); });

    // Edge timing at the logic's inputs
    bench.run("reference_jitter", [&] { reference_jitter_case(bench, tt, 30e-12); });
    bench.run("skew_sweep", [&] { skew_case(bench, tt, 25e-12); });

    // The 100 MHz mode
    for (const Parameters& parameters : corners_100mhz)
        bench.run("calibration_" + parameters.corner.substr(0, 2) + "_100mhz",
                  [&] { calibration_case(bench, parameters); });
    bench.run("slip_1mhz_100mhz", [&] { slip_case(bench, tt_100mhz, 1e6, 100e-6); });
    bench.run("slip_24mhz_100mhz", [&] { slip_case(bench, tt_100mhz, -24e6, 10e-6); });
    bench.run("ref_stopped_100mhz", [&] { ref_stopped_case(bench, tt_100mhz); });
    bench.run("rate_held_100mhz", [&] { rate_held_case(bench, tt_100mhz); });
    bench.run("rate_held_125mhz", [&] { rate_held_case(bench, tt); });

    std::printf("cases = %d\n", bench.cases());
    std::printf("cpu_logic_bench_s = %.1f\n", double(std::clock()) / CLOCKS_PER_SEC);
    std::printf("failures = %d\n", bench.misses());
    return bench.misses() == 0 ? 0 : 1;
}
