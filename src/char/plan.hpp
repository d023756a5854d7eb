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
  std::string complement;  // the output's partner, whose load is the third table index; empty without one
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

// The times of one flop transient. The clock starts after the measured edge's level, and its
// first edge stores 0 (prep); D rises, the measured edge stores 1, the return edge keeps it, D
// falls and the measured edge stores 0.
struct FlopTimes {
  double clockRamp = 0, dataRamp = 0;
  double settle = 0;  // after an edge that moves the output
  double quiet = 0;   // after one that should not
  double prep = 0, dataRise = 0, measuredFirst = 0, returnEdge = 0, dataFall = 0, measuredSecond = 0, end = 0;
};

struct Plan {
  CellCard card;
  Corner corner;
  std::vector<ArcVariant> variants;
  std::vector<LeakageState> leakage;
  Edge clockEdge = Edge::Rise;  // flops: the edge this deck measures
  std::string output;           // a paired cell's deck: the output whose arcs it runs
  std::size_t firstArc = 0;     // the number of variants[0] among the whole cell's arcs

  bool paired() const { return card.outputPair.has_value(); }
  Windows windows(std::size_t slewIndex, std::size_t loadIndex, std::size_t complementIndex = 0) const;
  std::vector<std::string> expectedKeys() const;
  std::string pointMeasures(const ArcVariant& variant) const;  // one letter each, printed at each point and edge
  // "t ARC I J EDGE MEASURE", with the complement load's index K after J for a paired output
  std::string pointKey(std::size_t arc, std::size_t i, std::size_t j, std::size_t k, char edge, char measure) const;
  std::string describe(const std::string& key) const;  // a key in words, for errors
  std::size_t leakageIndex(const std::map<std::string, bool>& inputs) const;
};

// The full ramp lasts the 20% to 80% slew over 0.6, the straight ramp of the kit's tables.
constexpr double slewShare = 0.6;
constexpr double rampStartNs = 0.1;
constexpr double settleFloorNs = 1.0;
constexpr double settleNsPerPf = 60.0;
// A paired output rises through a least-width cross-coupled pfet. At ss, X of em_dcvs_xor2_1
// took 4.95 ns to come within 2% of vdd into 60 fF, where 60 ns/pF gave it 4.65 ns.
constexpr double pairedSettleNsPerPf = 80.0;

Plan makePlan(const CellCard& card, const Corner& corner);

// A paired cell's decks at one corner, one for each output of the pair, each numbering its
// arcs as the whole plan does; leakage runs in the first.
std::vector<Plan> splitByOutput(const Plan& whole);

// A flop's two decks at one corner, split by clock edge; leakage runs in the first.
std::vector<Plan> makeFlopPlans(const CellCard& card, const Corner& corner);
FlopTimes flopTimes(double clockRamp, double dataRamp, double settle, double quiet);
// Seconds for an output to settle into the load; a pair settles into the sum of its loads at
// pairedSettleNsPerPf.
double holdFor(double loadPf, double nsPerPf = settleNsPerPf);

// Searches start this far either side of their neighbour's result, and the first of each
// series this far either side of zero; a bracket that misses doubles at most this often.
constexpr double searchNearNs = 0.016;
constexpr double searchFarNs = 0.256;
constexpr int searchWidenings = 8;
constexpr double searchResolutionNs = 0.001;
constexpr double pushOut = 0.10;  // clock-to-Q may grow by 10% at a setup or hold
constexpr double searchMarginNs = 1.0;  // added to a search's windows so data edges can move
constexpr double quietNs = 0.5;          // after an edge that should not move the output

// A latch holds its bit when Q stays within 10% of its rail while this current pulls it toward
// the other rail, from 1 ns after the edge for 5 ns.
constexpr double testCurrentA = 1e-6;
constexpr double testDelayNs = 1.0;
constexpr double testLengthNs = 5.0;
constexpr double pulseStartNs = 0.3;  // where pulse-width searches start
constexpr double presetPulseNs = 1.0;  // the wide pulse that stores a known bit
constexpr std::size_t flopPwlPoints = 19;

// A flop's leakage is the mean supply power over a window after the clock edge that stores the
// state, to the transient's end.
constexpr double flopLeakageEdgeNs = 1.0;
constexpr double flopLeakageFromNs = 3.0;  // after the edge
constexpr double flopLeakageToNs = 4.0;

// A search judges the output's 50% crossing at a fixed time, which a 5 ps step gives to within
// 0.1 ps; the tables keep the finer step, for their slews. Like the tables' step it is kept off
// the round value, at which ngspice stopped at the end of some transients.
constexpr double searchStepNs = 0.004999;
std::string edgeName(Edge edge);

}  // namespace emcasc::chr
