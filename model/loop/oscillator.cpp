// -----------------------------------------------------------------------------
// oscillator.cpp    oscillator and divider rate against VCTL
// -----------------------------------------------------------------------------
#include "oscillator.hpp"

#include <algorithm>
#include <stdexcept>

namespace pll {

Oscillator::Oscillator(const Parameters& parameters) : parameters_(parameters)
{
    outside_.in_table = false;
    stopped_.intercept = parameters.divider.free_hz;
    rebuild();
}

// The logic selects bands while the oscillator is stopped, from reset on, so
// a band without a table stops a run only once the oscillator runs in it.
void Oscillator::set_band(int band)
{
    if (running_ && !parameters_.measured(band))
        throw MissingBand(band);
    band_ = band;
    rebuild();
}

void Oscillator::set_running(bool running)
{
    if (running && !parameters_.measured(band_))
        throw MissingBand(band_);
    running_ = running;
}

void Oscillator::set_drift(double frequency_offset_hz, double vctl_offset_v)
{
    frequency_offset_ = frequency_offset_hz;
    vctl_offset_ = vctl_offset_v;
    rebuild();
}

double Oscillator::table_low() const
{
    return parameters_.table(band_).vctl.front() + vctl_offset_;
}

double Oscillator::table_high() const
{
    return parameters_.table(band_).vctl.back() + vctl_offset_;
}

double Oscillator::frequency(double vctl) const
{
    return parameters_.frequency(band_, vctl - vctl_offset_) + frequency_offset_;
}

double Oscillator::divider_rate(double vctl) const
{
    if (!running_)
        return parameters_.divider.free_hz;
    double rate = frequency(vctl);
    if (rate < parameters_.divider.floor_hz || rate > parameters_.divider.ceiling_hz)
        return parameters_.divider.free_hz;
    return rate;
}

// =============================================================================
// Pieces
// =============================================================================

// Knots are the table's points and the VCTL levels where the oscillator
// crosses the divider's floor or ceiling, all shifted by the drift.
void Oscillator::rebuild()
{
    knots_.clear();
    laws_.clear();
    if (!parameters_.measured(band_))
        return;

    const BandTable& table = parameters_.table(band_);
    const double floor = parameters_.divider.floor_hz;
    const double ceiling = parameters_.divider.ceiling_hz;

    for (std::size_t k = 0; k < table.vctl.size(); ++k) {
        knots_.push_back(table.vctl[k] + vctl_offset_);
        if (k + 1 == table.vctl.size())
            break;
        const double f0 = table.frequency_hz[k] + frequency_offset_;
        const double f1 = table.frequency_hz[k + 1] + frequency_offset_;
        for (double edge : {floor, ceiling}) {
            if ((f0 - edge) * (f1 - edge) < 0) {
                double share = (edge - f0) / (f1 - f0);
                knots_.push_back(table.vctl[k] + share * (table.vctl[k + 1] - table.vctl[k])
                                 + vctl_offset_);
            }
        }
    }
    std::sort(knots_.begin(), knots_.end());

    for (std::size_t k = 0; k + 1 < knots_.size(); ++k) {
        const double middle = 0.5 * (knots_[k] + knots_[k + 1]);
        const double rate = frequency(middle);
        RateLaw law;
        if (rate < floor || rate > ceiling) {
            law.intercept = parameters_.divider.free_hz;
        } else {
            const double left = frequency(knots_[k]);
            const double right = frequency(knots_[k + 1]);
            law.slope = (right - left) / (knots_[k + 1] - knots_[k]);
            law.intercept = left - law.slope * knots_[k];
        }
        laws_.push_back(law);
    }
}

int Oscillator::piece(double vctl) const
{
    if (!running_)
        return 0;
    auto upper = std::upper_bound(knots_.begin(), knots_.end(), vctl);
    int index = static_cast<int>(upper - knots_.begin()) - 1;
    // the table's top point belongs to its last piece
    if (index == static_cast<int>(knots_.size()) - 1 && vctl == knots_.back())
        index -= 1;
    return index;
}

bool Oscillator::inside(int piece) const
{
    return !running_ || (piece >= 0 && piece < static_cast<int>(laws_.size()));
}

const RateLaw& Oscillator::law(int piece) const
{
    if (!running_)
        return stopped_;
    if (!inside(piece))
        return outside_;
    return laws_[piece];
}

}  // namespace pll
