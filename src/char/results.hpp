#pragma once

#include <map>
#include <string>

#include "plan.hpp"

namespace emcasc::chr {

// What one deck printed, by key.
using Measures = std::map<std::string, double>;

// Reads the "emchar KEY VALUE" lines of an ngspice log. Any ngspice error, failed measure,
// line that does not parse, repeated or unexpected key, or missing key stops it.
Measures readMeasures(const Plan& plan, const std::string& logText);

}  // namespace emcasc::chr
