#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "model.hpp"
#include "text.hpp"

namespace emcasc::chr {

namespace {

class Reader {
 public:
  Reader(const Plan& plan, const Measures& measures)
      : plan_(plan), measures_(measures), where_(plan.card.name + " at " + plan.corner.name + ", clock " +
                                                 edgeName(plan.clockEdge) + ": ") {}

  double get(const std::string& key) const {
    auto found = measures_.find(key);
    if (found == measures_.end()) throw std::runtime_error(where_ + plan_.describe(key) + " has no value");
    return found->second;
  }

  // The output must sit within `share` of vdd of its rail.
  void level(const std::string& key, bool high, double share) const {
    double vdd = plan_.corner.vdd;
    double value = get(key);
    double rail = high ? vdd : 0;
    if (std::fabs(value - rail) > share * vdd)
      throw std::runtime_error(where_ + plan_.describe(key) + " is " + plainNumber(value) + " V, not within " +
                               plainNumber(share * 100) + "% of vdd of " + plainNumber(rail) + " V");
  }

  const std::string& where() const { return where_; }

 private:
  const Plan& plan_;
  const Measures& measures_;
  std::string where_;
};

std::string pointKey(std::size_t i, std::size_t j, const char* event, const char* measure) {
  std::ostringstream key;
  key << "k " << i << " " << j << " " << event << " " << measure;
  return key.str();
}

std::string constraintKey(const char* kind, std::size_t ci, std::size_t di, const char* edge) {
  std::ostringstream key;
  key << kind << " " << ci << " " << di << " " << edge;
  return key.str();
}

}  // namespace

CellModel buildFlopModel(const Plan& rise, const Measures& riseMeasures, const Plan& fall, const Measures& fallMeasures,
                         double areaUm2) {
  if (rise.clockEdge != Edge::Rise || fall.clockEdge != Edge::Fall)
    throw std::runtime_error(rise.card.name + ": a flop's decks must be its rising and its falling clock");
  const CellCard& card = rise.card;
  const Flop& flop = card.flop;
  const double vdd = rise.corner.vdd;
  CellModel model = physicalModel(card, rise.corner, areaUm2);

  // LEAKAGE, each state holding the data just stored
  Reader leakageReader(rise, riseMeasures);
  std::map<std::pair<bool, bool>, double> leakageWatts;  // by clock and data
  for (std::size_t state = 0; state < rise.leakage.size(); ++state) {
    const std::string prefix = "l " + std::to_string(state);
    const LeakageState& inputs = rise.leakage[state];
    leakageReader.level(prefix + " o " + flop.output, inputs.outputs.at(flop.output), levelShare);
    double watts = -vdd * leakageReader.get(prefix + " i");
    leakageWatts[{inputs.inputs.at(flop.clock), inputs.inputs.at(flop.data)}] = watts;
    model.leakage.push_back({inputs.inputs, watts * 1e9});
  }
  if (leakageWatts.size() != 4) throw std::runtime_error(leakageReader.where() + "the flop needs four leakage states");

  const Grid& grid = card.grid;
  const std::size_t si = card.stated.slewIndex;
  const std::size_t sj = card.stated.loadIndex;
  const double dataRamp = card.stated.slewNs / slewShare * 1e-9;
  const std::size_t slews = grid.slewNs.size();
  model.clockRisePower.assign(slews, 0);
  model.clockFallPower.assign(slews, 0);
  PinCapacitance clockCapacitance, dataCapacitance;

  for (const auto& [plan, measures] : {std::make_pair(&rise, &riseMeasures), std::make_pair(&fall, &fallMeasures)}) {
    Reader reader(*plan, *measures);
    const bool risingClock = plan->clockEdge == Edge::Rise;
    const bool clockAfter = risingClock;  // the clock's level after the measured edge

    // CLOCK TO Q, with energies
    TimingArc arc;
    arc.input = flop.clock;
    arc.output = flop.output;
    arc.clockEdge = plan->clockEdge;
    for (Table* table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition, &arc.risePower,
                         &arc.fallPower})
      *table = Table(slews, std::vector<double>(grid.loadPf.size(), 0));
    for (std::size_t i = 0; i < slews; ++i)
      for (std::size_t j = 0; j < grid.loadPf.size(); ++j) {
        const double load = grid.loadPf[j] * 1e-12;
        FlopTimes times = flopTimes(grid.slewNs[i] / slewShare * 1e-9, dataRamp, holdFor(grid.loadPf[j]), quietNs * 1e-9);
        reader.level(pointKey(i, j, "r", "v"), true, settleShare);
        reader.level(pointKey(i, j, "f", "v"), false, settleShare);
        reader.level(pointKey(i, j, "n", "v"), true, settleShare);
        reader.level(pointKey(i, j, "u", "v"), false, settleShare);
        reader.level(pointKey(i, j, "w", "v"), true, settleShare);
        for (const char* event : {"r", "f"})
          if (!(reader.get(pointKey(i, j, event, "s")) > 0))
            throw std::runtime_error(reader.where() + plan->describe(pointKey(i, j, event, "s")) + " is not positive");

        auto energy = [&](const char* event, double window, bool clock, bool data) {
          return (-vdd * reader.get(pointKey(i, j, event, "q")) - leakageWatts.at({clock, data}) * window) * 1e12;
        };
        arc.cellRise[i][j] = reader.get(pointKey(i, j, "r", "d")) * 1e9;
        arc.riseTransition[i][j] = reader.get(pointKey(i, j, "r", "s")) * 1e9;
        arc.cellFall[i][j] = reader.get(pointKey(i, j, "f", "d")) * 1e9;
        arc.fallTransition[i][j] = reader.get(pointKey(i, j, "f", "s")) * 1e9;
        arc.risePower[i][j] = energy("r", times.returnEdge - times.measuredFirst, clockAfter, true) - load * vdd * vdd * 1e12;
        arc.fallPower[i][j] = energy("f", times.end - times.measuredSecond, clockAfter, false);

        // The return edge keeps Q; the data moves while the clock holds its level before the edge.
        if (j == sj) {
          double held = energy("n", times.dataFall - times.returnEdge, !clockAfter, true);
          (risingClock ? model.clockFallPower : model.clockRisePower)[i] = held;
        }
        if (i == si && j == sj) {
          model.dataRisePower =
              std::max(model.dataRisePower, energy("u", times.measuredFirst - times.dataRise, !clockAfter, true));
          model.dataFallPower =
              std::max(model.dataFallPower, energy("w", times.measuredSecond - times.dataFall, !clockAfter, false));
          double clockCharge = std::fabs(reader.get(pointKey(i, j, "r", "c"))) / vdd * 1e12;
          (risingClock ? clockCapacitance.rise : clockCapacitance.fall) = clockCharge;
          dataCapacitance.rise = std::max(dataCapacitance.rise, std::fabs(reader.get(pointKey(i, j, "u", "c"))) / vdd * 1e12);
          dataCapacitance.fall = std::max(dataCapacitance.fall, std::fabs(reader.get(pointKey(i, j, "w", "c"))) / vdd * 1e12);
        }
      }
    model.arcs.push_back(arc);

    if (!flop.constraints) continue;

    // PULSE WIDTH: the rising edge closes a low pulse, the falling edge a high one
    double pulse = std::max(reader.get("w 1"), reader.get("w 0")) * 1e9;
    if (!(pulse > 0)) throw std::runtime_error(reader.where() + "the least clock pulse is not positive");
    (risingClock ? model.minPulseLowNs : model.minPulseHighNs) = pulse;

    // SETUP AND HOLD
    const std::size_t count = flop.constraintSlewNs.size();
    for (bool setup : {true, false}) {
      Constraint constraint;
      constraint.clockEdge = plan->clockEdge;
      constraint.setup = setup;
      constraint.rise = Table(count, std::vector<double>(count, 0));
      constraint.fall = constraint.rise;
      for (std::size_t ci = 0; ci < count; ++ci)
        for (std::size_t di = 0; di < count; ++di) {
          for (const char* edge : {"r", "f"})
            if (!(reader.get(constraintKey("x", ci, di, edge)) > 0))
              throw std::runtime_error(reader.where() + plan->describe(constraintKey("x", ci, di, edge)) +
                                       " is not positive");
          // The limit holds for either value that Q had before the edge.
          const char* switching = setup ? "s" : "h";
          const char* holding = setup ? "a" : "b";
          constraint.rise[ci][di] = std::max(reader.get(constraintKey(switching, ci, di, "r")),
                                             reader.get(constraintKey(holding, ci, di, "r"))) * 1e9;
          constraint.fall[ci][di] = std::max(reader.get(constraintKey(switching, ci, di, "f")),
                                             reader.get(constraintKey(holding, ci, di, "f"))) * 1e9;
        }
      model.constraints.push_back(constraint);
    }
  }
  model.capacitance[flop.clock] = clockCapacitance;
  model.capacitance[flop.data] = dataCapacitance;

  // D TO Q: the slower of each clock edge and data edge, setup plus clock-to-Q. Without the
  // constraint searches it is the slower clock-to-Q alone, from the clock.
  const std::size_t ci = card.stated.constraintIndex;
  Figures& figures = model.figures;
  figures.arcInput = flop.constraints ? flop.data : flop.clock;
  figures.arcOutput = flop.output;
  bool first = true;
  for (const auto& arc : model.arcs) {
    for (bool dataRises : {true, false}) {
      const Constraint* setup = nullptr;
      for (const auto& constraint : model.constraints)
        if (constraint.setup && constraint.clockEdge == *arc.clockEdge) setup = &constraint;
      if (flop.constraints && !setup) throw std::runtime_error(card.name + ": a clock edge lacks its setup");
      double setupNs = setup ? (dataRises ? setup->rise : setup->fall)[ci][ci] : 0;
      double clockToQ = (dataRises ? arc.cellRise : arc.cellFall)[si][sj];
      if (first || setupNs + clockToQ > figures.delayNs) {
        first = false;
        figures.delayNs = setupNs + clockToQ;
        figures.setupNs = setupNs;
        figures.clockToQNs = clockToQ;
        figures.arcEdge = edgeName(*arc.clockEdge) + " clock, D " + (dataRises ? "rising" : "falling");
      }
    }
  }

  // POWER: D rises while the clock is low and the rising edge stores it, then D falls while the
  // clock is high and the falling edge stores it, once a period.
  const TimingArc& risingArc = model.arcs.at(0);
  const TimingArc& fallingArc = model.arcs.at(1);
  Reader riseReader(rise, riseMeasures), fallReader(fall, fallMeasures);
  FlopTimes times = flopTimes(grid.slewNs[si] / slewShare * 1e-9, dataRamp, holdFor(grid.loadPf[sj]), quietNs * 1e-9);
  double dataRiseLow = (-vdd * riseReader.get(pointKey(si, sj, "u", "q")) -
                        leakageWatts.at({false, true}) * (times.measuredFirst - times.dataRise));
  double dataFallHigh = (-vdd * fallReader.get(pointKey(si, sj, "w", "q")) -
                         leakageWatts.at({true, false}) * (times.measuredSecond - times.dataFall));
  const double load = grid.loadPf[sj] * 1e-12;
  double cycle = dataRiseLow + risingArc.risePower[si][sj] * 1e-12 + dataFallHigh + fallingArc.fallPower[si][sj] * 1e-12 +
                 load * vdd * vdd;
  double leakage = 0;
  for (const auto& [state, watts] : leakageWatts) leakage += watts / leakageWatts.size();
  double period = 1e-6 / card.stated.frequencyMhz;
  figures.cycleEnergyFj = (cycle + leakage * period) * 1e15;
  figures.powerUw = (cycle / period + leakage) * 1e6;
  return model;
}

}  // namespace emcasc::chr
