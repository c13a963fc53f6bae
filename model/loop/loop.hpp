// -----------------------------------------------------------------------------
// loop.hpp    event-driven PLL loop around the Verilated logic
// -----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "filter.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"

class Vpll_ctrl;
class VerilatedContext;

namespace pll {

// A run that cannot go on: VCTL outside its oscillator table, a non-finite
// state, a register access that never completes.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Logic outputs that act on the analog loop, with the status pins
struct Codes {
    bool pd = true;
    int band = 0;
    int trim = 0;
    bool preset_en = false;
    bool preset_sel = false;
    bool cp_en = false;
};

struct VctlRange {
    double low = 0;
    double high = 0;
    bool seen = false;
};

struct LoopSettings {
    double vctl_start = -1;        // below zero: the low preset
    double reset_release_s = 0;    // below or at zero: four reference periods
};

class Loop {
public:
    explicit Loop(const Parameters& parameters, LoopSettings settings = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // =========================================================================
    // Running
    // =========================================================================

    void run_until(double time_s);
    void run_for(double duration_s) { run_until(now_ + duration_s); }
    void run_reference_cycles(double cycles) { run_for(cycles * period_); }
    // Runs until the predicate holds at an event, or the limit passes; true if it held.
    bool run_while_not(const std::function<bool()>& done, double limit_s);

    double time() const { return now_; }
    double reference_period() const { return period_; }

    // =========================================================================
    // Reference
    // =========================================================================

    // Rising edge k falls at (k + 1/2)*T + offset(k) + the steps already taken.
    void set_reference_offset(std::function<double(std::int64_t edge)> offset);
    void add_reference_step(double at_s, double step_s);
    void stop_reference(double from_s, double until_s = 1e300);

    // =========================================================================
    // Oscillator drift
    // =========================================================================

    // f(VCTL) becomes f_table(VCTL - vctl_offset) + frequency_offset from now on
    void set_drift(double frequency_offset_hz, double vctl_offset_v);

    // A dead oscillator never starts, so the divider free-runs throughout
    void set_oscillator_dead(bool dead);

    // =========================================================================
    // Logic
    // =========================================================================

    void set_reset(bool asserted);
    // The pin follows the file's ratio from the start. The logic's held mode
    // must match the file whenever the oscillator is powered.
    void set_rate_pin(bool high);
    bool rate_select() const { return rate_select_; }
    std::uint16_t apb_read(unsigned address);
    void apb_write(unsigned address, std::uint16_t data);
    bool apb_error() const { return apb_error_; }

    Codes codes() const { return codes_; }
    bool lock() const { return lock_; }
    bool ref_lost() const { return ref_lost_; }
    double lock_rise_time() const { return lock_rise_; }   // negative while low

    // Holds the analog codes against the logic's outputs, for runs that start in lock
    void force_codes(const Codes& codes);
    void release_codes();

    // In lock at one code and VCTL, with the first FB edge late by fb_late_s
    void start_locked(int band, int trim, double vctl, double fb_late_s);

    // =========================================================================
    // State and records
    // =========================================================================

    double vctl() const { return vctl_; }
    double plate() const { return plate_; }
    double tuning() const;         // the oscillator's control, VCTL behind the varactors' response
    double oscillator_frequency() const;
    bool oscillator_running() const { return oscillator_.running(); }
    bool up() const { return up_; }
    bool down() const { return down_; }
    double pump_current() const;     // into VCTL, compliance not applied

    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }
    void clear_edges();

    // VCTL range while the oscillator runs
    VctlRange range() const { return range_; }
    void clear_range() { range_ = VctlRange{}; }

    // Called after every event with the loop in its new state
    void set_observer(std::function<void(const Loop&)> observer) { observer_ = std::move(observer); }

private:
    enum class Stop { reached, divider_edge, compliance };
    enum class Bus { idle, setup, setup_sampled, access, done };

    // Edges on their way from the divider and the PFD inputs
    enum class Arrival { feedback_rise, feedback_fall, up_switch, down_switch };
    struct Pending {
        double time;
        Arrival arrival;
    };

    // The varactors' lag and the oscillator's control over one interval
    struct Tuning {
        Waveform lag;
        Waveform level;
    };

    struct Transfer {
        bool write = false;
        unsigned address = 0;
        std::uint16_t data = 0;
    };

    // continuous state
    Stop evolve(double until);
    FilterNetwork network() const;
    FilterDrive drive(double pump_amp) const;
    double delivered_pump(bool& held) const;
    Tuning varactor_response(const Waveform& control) const;

    // events
    double next_reference_time();
    void on_reference_edge();
    void on_divider_edge();
    void schedule(double time, Arrival arrival);
    void on_arrival(Arrival arrival);
    void on_feedback_rise();
    void on_feedback_fall();
    void on_switch(bool up);
    void schedule_pfd_reset();
    double balance_stretch() const;
    void on_pfd_reset();
    void on_oscillator_start();

    // logic
    void evaluate();
    void apply_outputs();
    void apply_codes(const Codes& codes);
    void bus_before_rise();
    void bus_after_fall();
    std::uint16_t transfer(bool write, unsigned address, std::uint16_t data);
    void check_state() const;

    const Parameters& parameters_;
    double period_;
    double now_ = 0;

    // analog
    double vctl_;
    double plate_;
    double lag_;                   // lag state of the varactors' lag-lead
    double branch_;                // varactor branch node, behind its pole
    Oscillator oscillator_;
    double divider_phase_ = 0;     // input cycles since the divider's last rising edge
    bool feedback_high_ = true;    // the divider's output
    std::vector<Pending> pending_; // in time order
    bool up_ = false;
    bool down_ = false;
    double up_rise_ = 0;
    double down_rise_ = 0;
    double up_reset_at_ = -1;
    double down_reset_at_ = -1;
    double oscillator_start_at_ = -1;
    Codes codes_;
    bool forced_ = false;
    bool dead_ = false;

    // reference
    std::int64_t reference_index_ = 0;
    double reference_next_ = -1;
    std::function<double(std::int64_t)> reference_offset_;
    std::vector<std::pair<double, double>> reference_steps_;
    std::vector<std::pair<double, double>> reference_stops_;

    // logic
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> logic_;
    bool ref62_ = false;
    bool fb62_ = false;
    bool reset_asserted_ = true;
    bool rate_high_;
    bool rate_select_ = false;
    double reset_release_at_;
    bool lock_ = false;
    bool ref_lost_ = false;
    double lock_rise_ = -1;

    // register bus
    Bus bus_ = Bus::idle;
    Transfer transfer_;
    bool transfer_pending_ = false;
    std::uint64_t transfers_started_ = 0;
    std::uint64_t transfers_done_ = 0;
    std::uint16_t read_data_ = 0;
    bool apb_error_ = false;

    // records
    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
    VctlRange range_;
    std::function<void(const Loop&)> observer_;
};

}  // namespace pll
