// -----------------------------------------------------------------------------
// checks.hpp    measurement error and input checks
// -----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace pll::measure {

class MeasureError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

void require(bool condition, const std::string& message);
void require_finite(double value, const std::string& name);
void require_finite(const std::vector<double>& values, const std::string& name);
void require_length(const std::vector<double>& values, std::size_t least,
                    const std::string& name);
void require_same_length(const std::vector<double>& first, const std::vector<double>& second,
                         const std::string& names);
void require_ordered(const std::vector<double>& times, const std::string& name);
void require_increasing(const std::vector<double>& grid, const std::string& name);

std::string format(double value);

}  // namespace pll::measure
