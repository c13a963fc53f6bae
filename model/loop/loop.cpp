// -----------------------------------------------------------------------------
// loop.cpp    event-driven PLL loop around the Verilated logic
// -----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll {

namespace {

constexpr double NEVER = std::numeric_limits<double>::infinity();

// Longest step between VCTL samples when looking for knot and limit crossings
constexpr double SAMPLE_STEP = 0.2e-9;
// Crossing times are bisected to this width
constexpr double TIME_RESOLUTION = 1e-18;
// VCTL this close to a compliance limit counts as on it. Without it, a level
// one rounding step inside the limit lets the full pump current run past it.
constexpr double LIMIT_TOLERANCE = 1e-9;
// Register accesses give up after this many REF62 cycles
constexpr int BUS_TIMEOUT_CYCLES = 64;

// The transistor detector's excess gain lies within about 40 ps of its zero
// and its slope is 1 beyond, so the stretch of the leading pulse stops
// growing there. Without the limit a pulse held through a lost REF
// would be stretched by microseconds.
constexpr double DETECTOR_GAIN_SPAN = 40e-12;

std::string describe(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

// One stretch of an interval over which the divider rate follows one law
struct Span {
    double start;
    double stop;
    int piece;
};

// First time in (low, high] at which test() turns true, given that it is
// false at low and true at high
template <typename Test>
double bisect(double low, double high, const Test& test)
{
    while (high - low > TIME_RESOLUTION) {
        double middle = 0.5 * (low + high);
        if (middle <= low || middle >= high)
            break;
        if (test(middle))
            high = middle;
        else
            low = middle;
    }
    return high;
}

int sample_count(double span)
{
    return std::max(1, static_cast<int>(std::ceil(span / SAMPLE_STEP)));
}

}  // namespace

// =============================================================================
// Construction
// =============================================================================

Loop::Loop(const Parameters& parameters, LoopSettings settings)
    : parameters_(parameters),
      period_(parameters.reference_period()),
      vctl_(settings.vctl_start < 0 ? parameters.presets.v_low : settings.vctl_start),
      plate_(vctl_),
      lag_(vctl_),
      branch_(vctl_),
      oscillator_(parameters),
      rate_high_(parameters.rate_high()),
      reset_release_at_(settings.reset_release_s > 0 ? settings.reset_release_s : 4 * period_)
{
    context_ = std::make_unique<VerilatedContext>();
    logic_ = std::make_unique<Vpll_ctrl>(context_.get());

    // An asynchronous reset needs a falling edge to act in Verilator
    logic_->ref62 = 0;
    logic_->fb62 = 0;
    logic_->psel = 0;
    logic_->penable = 0;
    logic_->pwrite = 0;
    logic_->paddr = 0;
    logic_->pwdata = 0;
    logic_->rate = rate_high_;
    logic_->rst_n = 1;
    logic_->eval();
    logic_->rst_n = 0;
    evaluate();
    oscillator_.set_band(codes_.band);
}

Loop::~Loop()
{
    if (logic_)
        logic_->final();
}

// =============================================================================
// Filter and pump
// =============================================================================

// The varactor load is given for a band without a table too
FilterNetwork Loop::network() const
{
    return {parameters_.filter.r_ohm,
            parameters_.filter.c1_farad,
            parameters_.filter.c2_farad + parameters_.oscillator.at(oscillator_.band()).vctl_farad};
}

FilterDrive Loop::drive(double pump_amp) const
{
    FilterDrive drive;
    drive.pump_amp = pump_amp;
    drive.ladder = codes_.preset_en;
    drive.ladder_v = codes_.preset_sel ? parameters_.presets.v_high : parameters_.presets.v_low;
    drive.ladder_ohm = parameters_.presets.ladder_ohm;
    return drive;
}

// UP sinks current from VCTL and DN sources it; both on give their mismatch
double Loop::pump_current() const
{
    if (codes_.pd || !codes_.cp_en)
        return 0.0;
    double current = 0.0;
    if (up_)
        current -= parameters_.pump.up_amp[codes_.trim];
    if (down_)
        current += parameters_.pump.down_amp[codes_.trim];
    return current;
}

// Past a compliance limit the pump gives only what holds VCTL there, and
// nothing when the filter itself pulls VCTL further out.
double Loop::delivered_pump(bool& held) const
{
    held = false;
    const double current = pump_current();
    const double low = parameters_.pump.compliance_low;
    const double high = parameters_.pump.compliance_high;
    const double holding = (vctl_ - plate_) / parameters_.filter.r_ohm;

    if (current < 0 && vctl_ <= low + LIMIT_TOLERANCE) {
        if (holding > 0)
            return 0.0;
        if (current <= holding) {
            held = true;
            return holding;
        }
    }
    if (current > 0 && vctl_ >= high - LIMIT_TOLERANCE) {
        if (holding < 0)
            return 0.0;
        if (current >= holding) {
            held = true;
            return holding;
        }
    }
    return current;
}

// =============================================================================
// Varactor response
// =============================================================================

// (1 + s tz)/(1 + s tp) is tz/tp of VCTL itself and the rest of it through
// the lag 1/(1 + s tp); the branch pole, where built, follows.
Loop::Tuning Loop::varactor_response(const Waveform& control) const
{
    const VaractorParameters& varactor = parameters_.varactor;
    Tuning result;
    result.lag = low_pass(control, varactor.pole_s, lag_);
    result.level = blend(control, result.lag, varactor.zero_s / varactor.pole_s);
    if (varactor.branch_pole_s > 0)
        result.level = low_pass(result.level, varactor.branch_pole_s, branch_);
    return result;
}

double Loop::tuning() const
{
    const VaractorParameters& varactor = parameters_.varactor;
    if (varactor.branch_pole_s > 0)
        return branch_;
    const double share = varactor.zero_s / varactor.pole_s;
    return share * vctl_ + (1.0 - share) * lag_;
}

// =============================================================================
// Continuous state between events
// =============================================================================

// Moves the filter, the varactors and the divider phase on to `until`, or to
// an earlier divider edge or compliance limit. The phase is the integral of
// the divider rate, taken exactly piece by piece of its piecewise-linear law
// in the oscillator's control.
Loop::Stop Loop::evolve(double until)
{
    const double span = until - now_;
    if (span <= 0)
        return Stop::reached;

    bool held = false;
    const double pump = delivered_pump(held);
    const Trajectory trajectory = held ? hold_filter(network(), drive(pump), vctl_, plate_)
                                       : solve_filter(network(), drive(pump), vctl_, plate_);
    const Waveform& control = trajectory.vctl;
    const Tuning tuned = varactor_response(control);
    const Waveform& level = tuned.level;

    // compliance limit crossed with the pump pushing outwards
    double stop_at = span;
    Stop reason = Stop::reached;
    const int samples = sample_count(span);
    double limit = 0;
    if (!held && pump != 0) {
        limit = pump < 0 ? parameters_.pump.compliance_low : parameters_.pump.compliance_high;
        auto beyond = [&](double t) {
            double level = control.at(t);
            return pump < 0 ? level < limit : level > limit;
        };
        // a start past the limit moves inwards first and may come back
        bool was_beyond = beyond(0);
        for (int k = 1; k <= samples; ++k) {
            double t = span * k / samples;
            bool is_beyond = beyond(t);
            if (is_beyond && !was_beyond) {
                stop_at = bisect(span * (k - 1) / samples, t, beyond);
                reason = Stop::compliance;
                break;
            }
            was_beyond = is_beyond;
        }
    }

    // pieces of the divider rate law
    std::vector<Span> spans;
    const int pieces = sample_count(stop_at);
    double start = 0, previous = 0;
    int piece = oscillator_.piece(level.at(0));
    for (int k = 1; k <= pieces; ++k) {
        double t = stop_at * k / pieces;
        while (oscillator_.piece(level.at(t)) != piece) {
            const int current = piece;
            double crossing = bisect(previous, t, [&](double x) {
                return oscillator_.piece(level.at(x)) != current;
            });
            spans.push_back({start, crossing, piece});
            start = previous = crossing;
            piece = oscillator_.piece(level.at(crossing));
        }
        previous = t;
    }
    spans.push_back({start, stop_at, piece});

    // phase advance to the next divider edge
    const double ratio = parameters_.ratio;
    const double target = feedback_high_ ? 0.5 * ratio : ratio;
    double remaining = target - divider_phase_;
    double advanced = 0;
    for (const Span& stretch : spans) {
        if (!oscillator_.inside(stretch.piece)) {
            throw ModelError("VCTL behind the varactors, " + describe(level.at(stretch.start))
                             + " V, left the oscillator table of band "
                             + std::to_string(oscillator_.band()) + " (" + describe(oscillator_.table_low()) + " to "
                             + describe(oscillator_.table_high()) + " V) at " + describe((now_ + stretch.start) * 1e6)
                             + " us");
        }
        const RateLaw& law = oscillator_.law(stretch.piece);
        auto phase = [&](double t) {
            return law.intercept * (t - stretch.start)
                   + law.slope * (level.integral(t) - level.integral(stretch.start));
        };
        const double gained = phase(stretch.stop);
        if (gained < remaining) {
            remaining -= gained;
            advanced += gained;
            continue;
        }

        // Newton on phase(t) = remaining, kept inside its bracket
        double low = stretch.start, high = stretch.stop;
        double t = stretch.start + remaining / (law.intercept + law.slope * level.at(stretch.start));
        for (int iteration = 0; iteration < 60; ++iteration) {
            if (!(t > low && t < high))
                t = 0.5 * (low + high);
            const double error = phase(t) - remaining;
            if (error < 0)
                low = t;
            else
                high = t;
            const double step = error / (law.intercept + law.slope * level.at(t));
            t -= step;
            if (std::abs(step) < TIME_RESOLUTION || high - low < TIME_RESOLUTION)
                break;
        }
        stop_at = std::clamp(t, stretch.start, stretch.stop);
        reason = Stop::divider_edge;
        break;
    }

    // VCTL range while the oscillator runs
    if (oscillator_.running()) {
        for (int k = 0; k <= samples; ++k) {
            double level = control.at(std::min(stop_at, span * k / samples));
            if (!range_.seen) {
                range_ = {level, level, true};
            } else {
                range_.low = std::min(range_.low, level);
                range_.high = std::max(range_.high, level);
            }
        }
    }

    // new state
    vctl_ = reason == Stop::compliance ? limit : control.at(stop_at);
    plate_ = trajectory.plate.at(stop_at);
    lag_ = tuned.lag.at(stop_at);
    branch_ = level.at(stop_at);
    divider_phase_ = reason == Stop::divider_edge ? target : divider_phase_ + advanced;
    now_ = reason == Stop::reached ? until : now_ + stop_at;
    check_state();
    return reason;
}

void Loop::check_state() const
{
    if (!std::isfinite(vctl_) || !std::isfinite(plate_) || !std::isfinite(lag_) || !std::isfinite(branch_) ||
        !std::isfinite(divider_phase_))
        throw ModelError("loop state is not finite at " + describe(now_ * 1e6) + " us");
}

// =============================================================================
// Event loop
// =============================================================================

void Loop::run_until(double time_s)
{
    run_while_not([] { return false; }, time_s);
}

bool Loop::run_while_not(const std::function<bool()>& done, double limit_s)
{
    if (done())
        return true;
    while (now_ < limit_s) {
        double next = std::min(limit_s, next_reference_time());
        if (up_reset_at_ >= 0)
            next = std::min(next, up_reset_at_);
        if (down_reset_at_ >= 0)
            next = std::min(next, down_reset_at_);
        if (oscillator_start_at_ >= 0)
            next = std::min(next, oscillator_start_at_);
        if (reset_asserted_ && reset_release_at_ > 0)
            next = std::min(next, reset_release_at_);
        if (!pending_.empty())
            next = std::min(next, pending_.front().time);
        // A long quiet stretch (REF stopped) is taken a period at a time,
        // because every step samples VCTL over its whole length.
        next = std::min(next, now_ + period_);
        next = std::max(next, now_);

        Stop stop = evolve(next);
        if (stop == Stop::divider_edge) {
            on_divider_edge();
        } else if (stop == Stop::reached) {
            if (oscillator_start_at_ >= 0 && oscillator_start_at_ <= now_)
                on_oscillator_start();
            if (reset_asserted_ && reset_release_at_ > 0 && reset_release_at_ <= now_) {
                reset_release_at_ = -1;
                set_reset(false);
            }
            if ((up_reset_at_ >= 0 && up_reset_at_ <= now_) ||
                (down_reset_at_ >= 0 && down_reset_at_ <= now_))
                on_pfd_reset();
            if (reference_next_ >= 0 && reference_next_ <= now_)
                on_reference_edge();
            while (!pending_.empty() && pending_.front().time <= now_) {
                const Arrival arrival = pending_.front().arrival;
                pending_.erase(pending_.begin());
                on_arrival(arrival);
            }
        }
        if (observer_)
            observer_(*this);
        if (done())
            return true;
    }
    return false;
}

// =============================================================================
// Reference
// =============================================================================

double Loop::next_reference_time()
{
    if (reference_next_ >= 0)
        return reference_next_;
    for (;;) {
        const double nominal = (static_cast<double>(reference_index_) + 0.5) * period_;
        bool skipped = false;
        for (const auto& [from, until] : reference_stops_) {
            if (nominal >= from && nominal < until) {
                if (until >= 1e299)
                    return NEVER;
                reference_index_ = std::max<std::int64_t>(reference_index_ + 1,
                                                          static_cast<std::int64_t>(std::ceil(until / period_ - 0.5)));
                skipped = true;
                break;
            }
        }
        if (skipped)
            continue;

        double time = nominal;
        if (reference_offset_)
            time += reference_offset_(reference_index_);
        for (const auto& [at, step] : reference_steps_)
            if (nominal >= at)
                time += step;
        reference_next_ = std::max(time, now_);
        return reference_next_;
    }
}

void Loop::set_reference_offset(std::function<double(std::int64_t)> offset)
{
    reference_offset_ = std::move(offset);
    reference_next_ = -1;
}

void Loop::add_reference_step(double at_s, double step_s)
{
    reference_steps_.emplace_back(at_s, step_s);
    reference_next_ = -1;
}

void Loop::stop_reference(double from_s, double until_s)
{
    reference_stops_.emplace_back(from_s, until_s);
    reference_next_ = -1;
}

void Loop::on_reference_edge()
{
    reference_edges_.push_back(now_);
    reference_index_ += 1;
    reference_next_ = -1;
    schedule(now_ + parameters_.feedback.pump_delay_s, Arrival::up_switch);

    // REF62 toggles on every rising REF edge
    if (!ref62_) {
        bus_before_rise();
        ref62_ = true;
        logic_->ref62 = 1;
        evaluate();
    } else {
        ref62_ = false;
        logic_->ref62 = 0;
        evaluate();
        bus_after_fall();
    }
}

// =============================================================================
// Feedback and phase detector
// =============================================================================

// The divider's edges reach the PFD latency_s later, and each PFD input
// reaches its pump switch pump_delay_s after that.
void Loop::on_divider_edge()
{
    if (feedback_high_) {
        feedback_high_ = false;
        schedule(now_ + parameters_.feedback.latency_s, Arrival::feedback_fall);
    } else {
        divider_phase_ -= parameters_.ratio;
        feedback_high_ = true;
        schedule(now_ + parameters_.feedback.latency_s, Arrival::feedback_rise);
    }
}

void Loop::schedule(double time, Arrival arrival)
{
    auto later = std::upper_bound(pending_.begin(), pending_.end(), time,
                                  [](double at, const Pending& entry) { return at < entry.time; });
    pending_.insert(later, {time, arrival});
}

void Loop::on_arrival(Arrival arrival)
{
    switch (arrival) {
    case Arrival::feedback_rise:
        on_feedback_rise();
        break;
    case Arrival::feedback_fall:
        on_feedback_fall();
        break;
    case Arrival::up_switch:
        on_switch(true);
        break;
    case Arrival::down_switch:
        on_switch(false);
        break;
    }
}

void Loop::on_feedback_rise()
{
    feedback_edges_.push_back(now_);
    schedule(now_ + parameters_.feedback.pump_delay_s, Arrival::down_switch);
}

// FB62 toggles on the falling FB edge, half a feedback period from REF62
void Loop::on_feedback_fall()
{
    fb62_ = !fb62_;
    logic_->fb62 = fb62_;
    evaluate();
}

void Loop::on_switch(bool up)
{
    bool& output = up ? up_ : down_;
    if (output)
        return;
    output = true;
    (up ? up_rise_ : down_rise_) = now_;
    if (up_ && down_)
        schedule_pfd_reset();
}

// The later output is reset after reset_s, and one pulse is stretched: from
// the stretch at which UP and DN give equal charge, by k times the FB
// lateness less the pump's zero offset at this VCTL (k the measured detector
// gain). Both rise times carry the same pump delay.
void Loop::schedule_pfd_reset()
{
    if (up_reset_at_ >= 0 || down_reset_at_ >= 0)
        return;
    const double reset = parameters_.pump.reset_s;
    const double error = (down_rise_ - up_rise_) - parameters_.pump.zero_offset.at(vctl_);
    const double excess =
        (parameters_.pump.detector_gain - 1.0) * std::clamp(error, -DETECTOR_GAIN_SPAN, DETECTOR_GAIN_SPAN);
    const double stretch = balance_stretch() + error + excess;
    up_reset_at_ = std::max(now_, up_rise_ + reset + std::max(stretch, 0.0));
    down_reset_at_ = std::max(now_, down_rise_ + reset + std::max(-stretch, 0.0));
}

// Stretch of the UP pulse (negative: of the DN pulse) at which the model's
// unequal UP and DN currents give a cycle no net charge. The measured zero
// offset already holds the transistor pump's mismatch over the reset
// overlap, so without it the mismatch would count twice.
double Loop::balance_stretch() const
{
    const double up = parameters_.pump.up_amp[codes_.trim];
    const double down = parameters_.pump.down_amp[codes_.trim];
    const double reset = parameters_.pump.reset_s;
    return down > up ? (down - up) * reset / up : -(up - down) * reset / down;
}

void Loop::on_pfd_reset()
{
    if (up_reset_at_ >= 0 && up_reset_at_ <= now_) {
        up_ = false;
        up_reset_at_ = -1;
    }
    if (down_reset_at_ >= 0 && down_reset_at_ <= now_) {
        down_ = false;
        down_reset_at_ = -1;
    }
}

void Loop::on_oscillator_start()
{
    oscillator_start_at_ = -1;
    oscillator_.set_running(!dead_);
}

void Loop::set_oscillator_dead(bool dead)
{
    dead_ = dead;
    if (dead)
        oscillator_.set_running(false);
    else if (!codes_.pd && oscillator_start_at_ < 0)
        oscillator_.set_running(true);
}

double Loop::oscillator_frequency() const
{
    return oscillator_.running() ? oscillator_.frequency(tuning()) : 0.0;
}

void Loop::clear_edges()
{
    reference_edges_.clear();
    feedback_edges_.clear();
}

void Loop::set_drift(double frequency_offset_hz, double vctl_offset_v)
{
    oscillator_.set_drift(frequency_offset_hz, vctl_offset_v);
}

// =============================================================================
// Logic
// =============================================================================

void Loop::evaluate()
{
    context_->time(static_cast<std::uint64_t>(std::llround(now_ * 1e12)));
    logic_->eval();
    apply_outputs();
}

void Loop::apply_outputs()
{
    Codes codes;
    codes.pd = logic_->pd;
    codes.band = logic_->band;
    codes.trim = logic_->trim;
    codes.preset_en = logic_->preset_en;
    codes.preset_sel = logic_->preset_sel;
    codes.cp_en = logic_->cp_en;

    const bool lock = logic_->lock;
    if (lock && !lock_)
        lock_rise_ = now_;
    if (!lock)
        lock_rise_ = -1;
    lock_ = lock;
    ref_lost_ = logic_->ref_lost;

    // The divider and pump follow the file, not the logic's mode
    rate_select_ = logic_->rate_sel;
    if (!reset_asserted_ && !codes.pd && rate_select_ != rate_high_)
        throw ModelError(std::string("the logic selects the ") + (rate_select_ ? "100" : "125") +
                         " MHz mode with its oscillator on, the parameter file has ratio " +
                         std::to_string(parameters_.ratio));

    if (!forced_)
        apply_codes(codes);
}

void Loop::apply_codes(const Codes& codes)
{
    if (codes.pd && !codes_.pd) {
        oscillator_.set_running(false);
        oscillator_start_at_ = -1;
    }
    if (!codes.pd && codes_.pd) {
        oscillator_start_at_ = now_ + parameters_.startup_s;
        if (parameters_.startup_s <= 0)
            on_oscillator_start();
    }
    if (codes.band != oscillator_.band())
        oscillator_.set_band(codes.band);
    codes_ = codes;
}

void Loop::set_reset(bool asserted)
{
    reset_asserted_ = asserted;
    if (!asserted)
        reset_release_at_ = -1;
    logic_->rst_n = asserted ? 0 : 1;
    evaluate();
}

void Loop::set_rate_pin(bool high)
{
    logic_->rate = high;
    evaluate();
}

void Loop::force_codes(const Codes& codes)
{
    forced_ = true;
    apply_codes(codes);
}

void Loop::release_codes()
{
    forced_ = false;
    apply_outputs();
}

void Loop::start_locked(int band, int trim, double vctl, double fb_late_s)
{
    if (trim < 0 || trim >= TRIM_COUNT)
        throw ModelError("TRIM " + std::to_string(trim) + " is not a code 0 to 15");
    Codes codes;
    codes.pd = false;
    codes.band = band;
    codes.trim = trim;
    codes.cp_en = true;
    force_codes(codes);
    oscillator_start_at_ = -1;
    oscillator_.set_running(!dead_);

    vctl_ = plate_ = lag_ = branch_ = vctl;
    up_ = down_ = false;
    up_reset_at_ = down_reset_at_ = -1;
    pending_.clear();

    // first FB rising edge at the PFD fb_late_s after the next REF edge, so
    // the divider's own edge comes the latency earlier
    const double lead = next_reference_time() - now_ + fb_late_s - parameters_.feedback.latency_s;
    divider_phase_ = parameters_.ratio - oscillator_.divider_rate(vctl) * lead;
    if (divider_phase_ < 0 || divider_phase_ >= parameters_.ratio)
        throw ModelError("a locked start needs the divider's next edge after the start and within one "
                         "feedback period");
    feedback_high_ = divider_phase_ < 0.5 * parameters_.ratio;
}

// =============================================================================
// APB3 master on REF62
// =============================================================================

// Inputs change at the falling REF62 edge, half a cycle from the rising
// edge that samples them.
void Loop::bus_before_rise()
{
    if (bus_ == Bus::setup) {
        bus_ = Bus::setup_sampled;
    } else if (bus_ == Bus::access) {
        logic_->eval();
        if (logic_->pready) {
            read_data_ = logic_->prdata;
            apb_error_ = logic_->pslverr;
            transfers_done_ += 1;
            bus_ = Bus::done;
        }
    }
}

void Loop::bus_after_fall()
{
    switch (bus_) {
    case Bus::idle:
        if (!transfer_pending_ || transfers_done_ != transfers_started_)
            return;
        transfers_started_ += 1;
        logic_->psel = 1;
        logic_->penable = 0;
        logic_->pwrite = transfer_.write;
        logic_->paddr = transfer_.address;
        logic_->pwdata = transfer_.data;
        bus_ = Bus::setup;
        break;
    case Bus::setup_sampled:
        logic_->penable = 1;
        bus_ = Bus::access;
        break;
    case Bus::done:
        logic_->psel = 0;
        logic_->penable = 0;
        logic_->pwrite = 0;
        bus_ = Bus::idle;
        break;
    default:
        return;
    }
    evaluate();
}

std::uint16_t Loop::transfer(bool write, unsigned address, std::uint16_t data)
{
    if (address > 15)
        throw ModelError("register address " + std::to_string(address) + " is wider than four bits");
    if (transfer_pending_)
        throw ModelError("a register access is already in flight");

    transfer_ = {write, address, data};
    transfer_pending_ = true;
    const std::uint64_t before = transfers_done_;
    const double limit = now_ + 2.0 * BUS_TIMEOUT_CYCLES * period_;
    const bool finished = run_while_not([&] { return transfers_done_ != before; }, limit);
    transfer_pending_ = false;
    if (!finished) {
        logic_->psel = 0;
        logic_->penable = 0;
        logic_->eval();
        bus_ = Bus::idle;
        transfers_started_ = transfers_done_;
        throw ModelError("register access at address " + std::to_string(address) + " did not complete within "
                         + std::to_string(BUS_TIMEOUT_CYCLES) + " REF62 cycles");
    }
    return read_data_;
}

std::uint16_t Loop::apb_read(unsigned address)
{
    return transfer(false, address, 0);
}

void Loop::apb_write(unsigned address, std::uint16_t data)
{
    transfer(true, address, data);
}

}  // namespace pll
