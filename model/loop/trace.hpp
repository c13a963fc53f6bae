// -----------------------------------------------------------------------------
// trace.hpp    sampled record of a loop run
// -----------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <vector>

#include "loop.hpp"

namespace pll {

struct TraceSample {
    double time_s = 0;
    double vctl_v = 0;
    double frequency_hz = 0;     // zero while the oscillator is stopped
    Codes codes;
    bool lock = false;
};

// Records the loop at the first event after every step and at every event
// that changes a code or LOCK, so that the codes read as steps from each
// sample on.
class Trace {
public:
    explicit Trace(double step_s);

    void record(const Loop& loop);
    const std::vector<TraceSample>& samples() const { return samples_; }

    // One row a sample under a header that names the columns
    void write(std::ostream& output) const;

private:
    double step_;
    std::vector<TraceSample> samples_;
};

}  // namespace pll
