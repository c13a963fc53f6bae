// -----------------------------------------------------------------------------
// timing.hpp    edge pairing, settling, cycle counts and phase spacing
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace pll::measure {

struct EdgeSpacing {
    std::vector<double> times;
    std::vector<double> spacing;
};

struct PhaseZero {
    double charge;
    double offset;
    double least;
    double greatest;
};

struct CycleCount {
    int               errors;
    std::vector<long> counts;
};

// FB edge minus the nearest REF edge; pairs over half a period apart are dropped
EdgeSpacing edge_spacing(const std::vector<double>& reference,
                         const std::vector<double>& feedback, double period);

// Time from start until the spacing stays within tolerance of its final value
double settle_time(const std::vector<double>& times, const std::vector<double>& spacing,
                   double start, double tolerance, int hold_edges);

double hold_peak_to_peak(const std::vector<double>& spacing, int hold_edges);

// Oscillator edges in each feedback period against the division ratio
CycleCount count_errors(const std::vector<double>& feedback,
                        const std::vector<double>& oscillator, int ratio);

// Worst departure from 90 degrees between successive phases I, Q, IB, QB
double quadrature_error_deg(const std::vector<double>& i, const std::vector<double>& q,
                            const std::vector<double>& ib, const std::vector<double>& qb,
                            double period);

// Mean delay of the shifted edges against their reference edges after a time
double edge_shift(const std::vector<double>& reference, const std::vector<double>& shifted,
                  double after);

// Zero-charge offsets of runs at several oscillator phases, each moved along
// the charge's slope against the offset: their mean, least and greatest, and
// the mean charge
PhaseZero phase_zero(const std::vector<double>& offsets, const std::vector<double>& charges,
                     double slope);

}  // namespace pll::measure
