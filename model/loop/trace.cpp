// -----------------------------------------------------------------------------
// trace.cpp    sampled record of a loop run
// -----------------------------------------------------------------------------
#include "trace.hpp"

#include <cmath>

namespace pll {

namespace {

bool same(const Codes& a, const Codes& b)
{
    return a.pd == b.pd && a.band == b.band && a.trim == b.trim && a.preset_en == b.preset_en &&
           a.preset_sel == b.preset_sel && a.cp_en == b.cp_en;
}

}  // namespace

Trace::Trace(double step_s) : step_(step_s)
{
    if (!(step_s > 0) || !std::isfinite(step_s))
        throw ModelError("a trace needs a finite positive step");
}

void Trace::record(const Loop& loop)
{
    TraceSample sample;
    sample.time_s = loop.time();
    sample.vctl_v = loop.vctl();
    sample.frequency_hz = loop.oscillator_frequency();
    sample.codes = loop.codes();
    sample.lock = loop.lock();

    if (!samples_.empty()) {
        const TraceSample& last = samples_.back();
        const bool changed = !same(sample.codes, last.codes) || sample.lock != last.lock;
        if (!changed && sample.time_s - last.time_s < step_)
            return;
    }
    samples_.push_back(sample);
}

void Trace::write(std::ostream& output) const
{
    output << "# time_s vctl_v frequency_hz pd band trim preset_en preset_sel cp_en lock\n";
    output.precision(12);
    for (const TraceSample& sample : samples_) {
        const Codes& codes = sample.codes;
        output << sample.time_s << " " << sample.vctl_v << " " << sample.frequency_hz << " "
               << codes.pd << " " << codes.band << " " << codes.trim << " " << codes.preset_en << " "
               << codes.preset_sel << " " << codes.cp_en << " " << sample.lock << "\n";
    }
    if (!output)
        throw ModelError("writing the trace failed");
}

}  // namespace pll
