#pragma once

#include <map>
#include <string>
#include <vector>

#include "plan.hpp"
#include "results.hpp"

namespace emcasc::chr {

using Table = std::vector<std::vector<double>>;  // [slew][load]

enum class Sense { Positive, Negative, Non };

// One input to one output, the slowest side state at each point.
struct TimingArc {
  std::string input;
  std::string output;
  Sense sense = Sense::Non;
  Table cellRise, cellFall;              // ns
  Table riseTransition, fallTransition;  // ns
  Table risePower, fallPower;            // pJ, by the output's edge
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
  double delayNs = 0;               // D: the slowest arc's slower edge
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

  double meanLeakage() const;
  const LeakagePower& worstLeakage() const;
};

// The limits the measures must keep.
constexpr double settleShare = 0.02;  // output within 2% of vdd of its rail at each window's end
constexpr double levelShare = 0.10;   // each leakage state's outputs within 10% of vdd of their rails

CellModel buildModel(const Plan& plan, const Measures& measures, double areaUm2);
CellModel physicalModel(const CellCard& card, const Corner& corner, double areaUm2);

std::string senseName(Sense sense);

}  // namespace emcasc::chr
