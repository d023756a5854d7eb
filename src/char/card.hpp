#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "function.hpp"

namespace emcasc::chr {

enum class CellKind { Combinational, Tie, Tap, Fill, Flop };
enum class Direction { Input, Output };

struct SignalPin {
  std::string name;
  Direction direction = Direction::Input;
  std::optional<Function> function;  // outputs of gates and ties
};

// A flip-flop whose output takes the data input on both edges of the clock.
struct Flop {
  std::string clock;
  std::string data;
  std::string output;
  std::vector<double> constraintSlewNs;  // 3 values, clock and data slews of setup and hold
  bool constraints = true;               // setup, hold and least-pulse searches
};

struct SupplyPin {
  std::string name;
  std::string type;  // primary_power, primary_ground, nwell, pwell
};

// ngspice's own step control passes over fast edges when the step may grow to the ramp, and
// 2 ps keeps every delay of em_inv_1 within 0.1% and every slew within 1.3% of a 0.5 ps run.
// At exactly 2 ps, ngspice stopped at a flop's PWL corner ("timestep too small" at the data
// source, its last step shrunk to 1e-24 s), and 1.999 ps passed the same transient. A card may
// set a longer step for a cell whose outputs never switch as fast (grid.max_step_ps).
constexpr double defaultMaxStepNs = 0.001999;

struct Grid {
  std::vector<double> slewNs;
  std::vector<double> loadPf;
  std::vector<double> complementLoadPf;  // 3 values, on the partner output; cells with an output pair only
  double maxStepNs = defaultMaxStepNs;   // ngspice's largest time step in every transient
};

// Where the datasheet, the pin capacitance and the Verilog delays are read.
struct Stated {
  double slewNs = 0;
  double loadPf = 0;
  double complementLoadPf = 0;  // cells with an output pair only
  double frequencyMhz = 0;
  std::size_t slewIndex = 0;
  std::size_t loadIndex = 0;
  std::size_t complementIndex = 0;
  std::size_t constraintIndex = 0;  // flops: the stated slew among the constraint slews
};

struct CellCard {
  std::string name;
  CellKind kind = CellKind::Combinational;
  std::string footprint;
  std::string summary;
  std::vector<SignalPin> pins;
  std::vector<SupplyPin> supplies;  // power, ground, nwell, pwell order
  std::vector<std::pair<std::string, std::string>> pairs;  // complementary inputs
  std::optional<std::pair<std::string, std::string>> outputPair;  // complementary outputs of a DCVS gate
  Grid grid;
  Stated stated;
  Flop flop;  // kind flop only
  std::string source;  // the card's path

  bool hasLogic() const { return kind == CellKind::Combinational || kind == CellKind::Tie || kind == CellKind::Flop; }
  bool isTimed() const { return kind == CellKind::Combinational || kind == CellKind::Flop; }
  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const SignalPin& pin(const std::string& name) const;
  std::optional<std::string> partner(const std::string& input) const;
  std::optional<std::string> complement(const std::string& output) const;  // the other output of the pair
  std::string supplyOf(const std::string& type) const;  // empty if the cell has none
};

CellCard readCard(const std::string& path);
CellCard parseCard(const std::string& text, const std::string& source);

std::string kindName(CellKind kind);

}  // namespace emcasc::chr
