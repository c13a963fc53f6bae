// -----------------------------------------------------------------------------
// measure.hpp    measurement library of the benches and the model
// -----------------------------------------------------------------------------
#pragma once

#include "checks.hpp"
#include "edges.hpp"
#include "extraction.hpp"
#include "jitter.hpp"
#include "spectrum.hpp"
#include "tables.hpp"
#include "timing.hpp"
#include "waveform.hpp"
