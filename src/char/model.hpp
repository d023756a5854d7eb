#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "plan.hpp"
#include "results.hpp"

namespace emcasc::chr {

using Table = std::vector<std::vector<double>>;  // [slew][load]
using Cube = std::vector<Table>;                   // [slew][load][complement load]

enum class Sense { Positive, Negative, Non };

// One input to one output, the slowest side state at each point. A flop's arcs run from the
// clock at one edge, indexed by the clock's slew.
// A paired output's delays and slews also follow the load on its partner (relatedOutput), and
// its 2-D delay and slew tables are the cubes' slices at the stated complement load.
struct TimingArc {
  std::string input;
  std::string output;
  Sense sense = Sense::Non;
  std::optional<Edge> clockEdge;
  Table cellRise, cellFall;              // ns
  Table riseTransition, fallTransition;  // ns
  Table risePower, fallPower;            // pJ, by the output's edge
  std::string relatedOutput;             // the partner output, empty without one
  Cube cellRiseCube, cellFallCube;       // ns, paired outputs only
  Cube riseTransitionCube, fallTransitionCube;
  std::string mirrorOf;  // the partner input whose transients gave these tables, empty if measured
};

// Setup or hold of a flop's data at one clock edge, by the data's edge: [clock slew][data slew], ns.
struct Constraint {
  Edge clockEdge = Edge::Rise;
  bool setup = true;
  Table rise, fall;
};

struct PinCapacitance {
  double rise = 0;  // pF
  double fall = 0;
  double mean() const { return (rise + fall) / 2; }
};

struct LeakagePower {
  std::map<std::string, bool> inputs;
  double nanowatts = 0;
};

// Average power and delay at the stated point, for the datasheet.
struct Figures {
  std::string arcInput, arcOutput;  // the slowest arc
  std::string arcEdge;              // the output edge that is slowest
  double delayNs = 0;               // D: the slowest arc's slower edge; a flop's D to Q
  double setupNs = 0;               // flops: the setup and clock-to-Q that make up D
  double clockToQNs = 0;
  double powerUw = 0;               // P: that arc's input toggling at the stated frequency
  double cycleEnergyFj = 0;         // energy of one period, load included
  double pdpFj() const { return powerUw * delayNs; }                  // uW * ns = fJ
  double edpFjNs() const { return pdpFj() * delayNs; }                 // fJ * ns
  double pepFjUw() const { return pdpFj() * powerUw; }                 // fJ * uW
};

struct CellModel {
  CellCard card;
  Corner corner;
  double areaUm2 = 0;
  std::vector<TimingArc> arcs;
  std::map<std::string, PinCapacitance> capacitance;
  std::vector<LeakagePower> leakage;
  Figures figures;

  // FLOPS
  std::vector<Constraint> constraints;
  std::vector<double> clockRisePower, clockFallPower;  // pJ by clock slew, the output holding
  double dataRisePower = 0, dataFallPower = 0;         // pJ at the stated slew, the clock holding
  double minPulseHighNs = 0, minPulseLowNs = 0;        // at the fastest constraint slew

  double meanLeakage() const;
  const LeakagePower& worstLeakage() const;
};

// The limits the measures must keep.
constexpr double settleShare = 0.02;  // output within 2% of vdd of its rail at each window's end
constexpr double levelShare = 0.10;   // each leakage state's outputs within 10% of vdd of their rails

CellModel buildModel(const Plan& plan, const Measures& measures, double areaUm2);
CellModel buildFlopModel(const Plan& rise, const Measures& riseMeasures, const Plan& fall, const Measures& fallMeasures,
                         double areaUm2);
CellModel physicalModel(const CellCard& card, const Corner& corner, double areaUm2);

std::string senseName(Sense sense);
Table slice(const Cube& cube, std::size_t complementIndex);  // [slew][load] at one complement load

}  // namespace emcasc::chr
