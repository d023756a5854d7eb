#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace emcasc::geom {

struct Enclosure {
  std::string layer;
  std::string everySide;  // rule for all four sides, empty for zero
  std::string oneAxis;    // rule for both sides of one axis, empty for the every-side value
};

// A cut on its landing layer, with every enclosure it needs, the landing's first.
struct CutRules {
  std::string cut;
  std::string size;
  std::string landing;
  bool contactDrawsLanding = true;  // diffusion and tap belong to the device
  std::vector<Enclosure> enclosures;
};

// Design rules of the kit, in nanometres (square nanometres for areas), under the kit's names.
class RuleTable {
 public:
  static const RuleTable& sky130();

  Coord operator()(const std::string& name) const { return value(name); }
  Coord value(const std::string& name) const;
  long long area(const std::string& name) const;
  const std::vector<CutRules>& cuts() const { return cuts_; }
  const CutRules& cutOn(const std::string& landing) const;
  bool has(const std::string& name) const { return values_.count(name) || areas_.count(name); }

 private:
  RuleTable(std::map<std::string, Coord> values, std::map<std::string, long long> areas,
            std::vector<CutRules> cuts)
      : values_(std::move(values)), areas_(std::move(areas)), cuts_(std::move(cuts)) {}
  std::map<std::string, Coord> values_;
  std::map<std::string, long long> areas_;
  std::vector<CutRules> cuts_;
};

}  // namespace emcasc::geom
