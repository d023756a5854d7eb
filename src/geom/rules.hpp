#pragma once

#include <map>
#include <string>

#include "geometry.hpp"

namespace emcasc::geom {

// Design rules of the kit, in nanometres (square nanometres for areas), under the kit's names.
class RuleTable {
 public:
  static const RuleTable& sky130();

  Coord operator()(const std::string& name) const { return value(name); }
  Coord value(const std::string& name) const;
  long long area(const std::string& name) const;
  bool has(const std::string& name) const { return values_.count(name) || areas_.count(name); }

 private:
  RuleTable(std::map<std::string, Coord> values, std::map<std::string, long long> areas)
      : values_(std::move(values)), areas_(std::move(areas)) {}
  std::map<std::string, Coord> values_;
  std::map<std::string, long long> areas_;
};

}  // namespace emcasc::geom
