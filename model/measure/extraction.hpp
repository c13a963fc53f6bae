// -----------------------------------------------------------------------------
// extraction.hpp    net capacitance of an extracted netlist
// -----------------------------------------------------------------------------
#pragma once

#include <string>

namespace pll::measure {

// Sum of every C element on the net, to ground and to other nets, in farads.
// Names match without regard to case, as in SPICE.
double net_capacitance(const std::string& path, const std::string& net);

}  // namespace pll::measure
