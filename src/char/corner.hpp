#pragma once

#include <string>
#include <vector>

namespace emcasc::chr {

struct Corner {
  std::string name;     // tt, ss
  std::string process;  // the kit's model section
  double vdd = 0;
  double temp = 0;

  std::string conditions() const;  // tt_025C_1v80, as the kit names its libraries
};

// The [[corner]] tables of the specification.
std::vector<Corner> readCorners(const std::string& path);
std::vector<Corner> parseCorners(const std::string& text, const std::string& source);

}  // namespace emcasc::chr
