// -----------------------------------------------------------------------------
// oscillator.hpp    oscillator and divider rate against VCTL
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "parameters.hpp"

namespace pll {

// Divider input rate over one piece of VCTL: intercept + slope * VCTL
struct RateLaw {
    double intercept = 0;
    double slope = 0;
    bool in_table = true;
};

// The divider counts the oscillator inside its measured window and runs at
// its own free rate outside it, or while the oscillator is stopped.
class Oscillator {
public:
    explicit Oscillator(const Parameters& parameters);

    void set_band(int band);
    void set_running(bool running);
    void set_drift(double frequency_offset_hz, double vctl_offset_v);

    int band() const { return band_; }
    bool running() const { return running_; }
    double frequency_offset() const { return frequency_offset_; }
    double vctl_offset() const { return vctl_offset_; }
    double table_low() const;
    double table_high() const;

    double frequency(double vctl) const;          // throws outside the table
    double divider_rate(double vctl) const;       // input-referred

    // Pieces are numbered from 0 between the knots; -1 and knots().size() - 1
    // lie outside the table.
    int piece(double vctl) const;
    const RateLaw& law(int piece) const;
    bool inside(int piece) const;

private:
    void rebuild();

    const Parameters& parameters_;
    int band_ = 0;
    bool running_ = false;
    double frequency_offset_ = 0;
    double vctl_offset_ = 0;
    std::vector<double> knots_;
    std::vector<RateLaw> laws_;
    RateLaw outside_;
    RateLaw stopped_;
};

}  // namespace pll
