#pragma once

#include <map>
#include <string>
#include <vector>

#include "card.hpp"
#include "corner.hpp"

namespace emcasc::chr {

enum class Edge { Rise, Fall };

// One input and everything it moves: its partner, which switches with it, and one
// side state of the other inputs in which the output follows.
struct ArcVariant {
  std::string input;
  std::string partner;  // empty without a pair
  std::string output;
  std::map<std::string, bool> side;
  bool follows = false;  // the output rises when the input rises
};

struct LeakageState {
  std::map<std::string, bool> inputs;
  std::map<std::string, bool> outputs;  // what the function gives
};

// Time points of one table point's transient: the input rises at riseStart and falls at
// fallStart, each window running to the next edge or the end.
struct Windows {
  double ramp = 0;
  double riseStart = 0;
  double riseEnd = 0;
  double fallStart = 0;
  double fallEnd = 0;
};

struct Plan {
  CellCard card;
  Corner corner;
  std::vector<ArcVariant> variants;
  std::vector<LeakageState> leakage;

  Windows windows(std::size_t slewIndex, std::size_t loadIndex) const;
  std::vector<std::string> expectedKeys() const;
  std::string describe(const std::string& key) const;  // a key in words, for errors
  std::size_t leakageIndex(const std::map<std::string, bool>& inputs) const;
};

// The full ramp lasts the 20% to 80% slew over 0.6, the straight ramp of the kit's tables.
constexpr double slewShare = 0.6;
constexpr double rampStartNs = 0.1;
constexpr double settleFloorNs = 1.0;
constexpr double settleNsPerPf = 100.0;

// ngspice's own step control passes over fast edges when the step may grow to the ramp, and
// 2 ps keeps every delay within 0.1% and every slew within 1.3% of a 0.5 ps run.
constexpr double maxStepNs = 0.002;

Plan makePlan(const CellCard& card, const Corner& corner);
std::string edgeName(Edge edge);

}  // namespace emcasc::chr
