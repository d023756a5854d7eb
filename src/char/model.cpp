#include "model.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace emcasc::chr {

namespace {

Cube emptyCube(const Grid& grid, double fill) {
  return Cube(grid.slewNs.size(), Table(grid.loadPf.size(), std::vector<double>(grid.complementLoadPf.size(), fill)));
}

Sense opposite(Sense sense) {
  return sense == Sense::Positive ? Sense::Negative : sense == Sense::Negative ? Sense::Positive : Sense::Non;
}

Table emptyTable(const Grid& grid, double fill) {
  return Table(grid.slewNs.size(), std::vector<double>(grid.loadPf.size(), fill));
}

bool filled(const Table& table) {
  for (const auto& row : table)
    for (double value : row)
      if (std::isnan(value)) return false;
  return true;
}

bool filled(const Cube& cube) {
  for (const auto& table : cube)
    if (!filled(table)) return false;
  return true;
}

}  // namespace

Table slice(const Cube& cube, std::size_t complementIndex) {
  Table table(cube.size());
  for (std::size_t i = 0; i < cube.size(); ++i)
    for (const auto& row : cube[i]) table[i].push_back(row.at(complementIndex));
  return table;
}

std::string senseName(Sense sense) {
  switch (sense) {
    case Sense::Positive:
      return "positive_unate";
    case Sense::Negative:
      return "negative_unate";
    case Sense::Non:
      return "non_unate";
  }
  return "";
}

double CellModel::meanLeakage() const {
  if (leakage.empty()) return 0;
  double sum = 0;
  for (const auto& state : leakage) sum += state.nanowatts;
  return sum / leakage.size();
}

const LeakagePower& CellModel::worstLeakage() const {
  if (leakage.empty()) throw std::runtime_error(card.name + " has no leakage state");
  const LeakagePower* worst = &leakage.front();
  for (const auto& state : leakage)
    if (state.nanowatts > worst->nanowatts) worst = &state;
  return *worst;
}

CellModel physicalModel(const CellCard& card, const Corner& corner, double areaUm2) {
  CellModel model;
  model.card = card;
  model.corner = corner;
  model.areaUm2 = areaUm2;
  return model;
}

CellModel buildModel(const Plan& plan, const Measures& measures, double areaUm2) {
  const CellCard& card = plan.card;
  const double vdd = plan.corner.vdd;
  const std::string where = card.name + " at " + plan.corner.name + ": ";
  auto get = [&](const std::string& key) {
    auto found = measures.find(key);
    if (found == measures.end()) throw std::runtime_error(where + plan.describe(key) + " has no value");
    return found->second;
  };

  CellModel model = physicalModel(card, plan.corner, areaUm2);

  // LEAKAGE, with each output at the level its function gives
  std::vector<double> leakageWatts;
  for (std::size_t state = 0; state < plan.leakage.size(); ++state) {
    const std::string prefix = "l " + std::to_string(state);
    for (const auto& [output, value] : plan.leakage[state].outputs) {
      double level = get(prefix + " o " + output);
      double rail = value ? vdd : 0;
      if (std::fabs(level - rail) > levelShare * vdd)
        throw std::runtime_error(where + plan.describe(prefix + " o " + output) + " is " + plainNumber(level) + " V, not within " +
                                 plainNumber(levelShare * 100) + "% of vdd of " + plainNumber(rail) + " V");
    }
    double watts = -vdd * get(prefix + " i");
    leakageWatts.push_back(watts);
    model.leakage.push_back({plan.leakage[state].inputs, watts * 1e9});
  }
  if (plan.variants.empty()) return model;

  // TABLE POINTS, each settled
  const Grid& grid = card.grid;
  const bool paired = plan.paired();
  const std::size_t complements = paired ? grid.complementLoadPf.size() : 1;
  const std::size_t si = card.stated.slewIndex;
  const std::size_t sj = card.stated.loadIndex;
  const std::size_t sk = card.stated.complementIndex;
  auto key = [&](std::size_t variant, std::size_t i, std::size_t j, std::size_t k, char edge, char measure) {
    return plan.pointKey(variant, i, j, k, edge, measure);
  };
  auto settledAt = [&](const std::string& measureKey, bool high) {
    double settled = get(measureKey);
    double rail = high ? vdd : 0;
    if (std::fabs(settled - rail) > settleShare * vdd)
      throw std::runtime_error(where + plan.describe(measureKey) + " is " + plainNumber(settled) +
                               " V at the window's end, not within " + plainNumber(settleShare * 100) + "% of vdd of " +
                               plainNumber(rail) + " V");
  };
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::map<std::pair<std::string, std::string>, std::size_t> arcIndex;
  std::map<std::pair<std::string, std::string>, std::pair<bool, bool>> senses;  // seen following, seen opposing
  for (std::size_t variant = 0; variant < plan.variants.size(); ++variant) {
    const ArcVariant& arc = plan.variants[variant];
    auto pair = std::make_pair(arc.input, arc.output);
    if (!arcIndex.count(pair)) {
      arcIndex[pair] = model.arcs.size();
      TimingArc timing;
      timing.input = arc.input;
      timing.output = arc.output;
      timing.relatedOutput = arc.complement;
      for (Table* table : {&timing.cellRise, &timing.cellFall, &timing.riseTransition, &timing.fallTransition,
                           &timing.risePower, &timing.fallPower})
        *table = emptyTable(grid, nan);
      if (paired)
        for (Cube* cube :
             {&timing.cellRiseCube, &timing.cellFallCube, &timing.riseTransitionCube, &timing.fallTransitionCube})
          *cube = emptyCube(grid, nan);
      model.arcs.push_back(timing);
    }
    (arc.follows ? senses[pair].first : senses[pair].second) = true;
    TimingArc& timing = model.arcs[arcIndex[pair]];

    for (std::size_t i = 0; i < grid.slewNs.size(); ++i)
      for (std::size_t j = 0; j < grid.loadPf.size(); ++j)
        for (std::size_t k = 0; k < complements; ++k) {
          Windows windows = plan.windows(i, j, k);
          for (char edge : {'r', 'f'}) {
            bool inputRises = edge == 'r';
            bool outputRises = inputRises == arc.follows;
            settledAt(key(variant, i, j, k, edge, 'v'), outputRises);
            if (paired) settledAt(key(variant, i, j, k, edge, 'p'), !outputRises);
            double delay = get(key(variant, i, j, k, edge, 'd')) * 1e9;
            double slew = get(key(variant, i, j, k, edge, 's')) * 1e9;
            if (!(slew > 0))
              throw std::runtime_error(where + plan.describe(key(variant, i, j, k, edge, 's')) + " is not positive");

            // Energy from the supplies, less the final state's leakage and the charge of each
            // output load that rises: the arc's own, or its partner's as the arc's output falls.
            auto after = arc.side;
            after[arc.input] = inputRises;
            if (!arc.partner.empty()) after[arc.partner] = !inputRises;
            double window = inputRises ? windows.riseEnd - windows.riseStart : windows.fallEnd - windows.fallStart;
            double energy = -vdd * get(key(variant, i, j, k, edge, 'q'));
            energy -= leakageWatts[plan.leakageIndex(after)] * window;
            if (outputRises) energy -= grid.loadPf[j] * 1e-12 * vdd * vdd;
            else if (paired) energy -= grid.complementLoadPf[k] * 1e-12 * vdd * vdd;
            double picojoules = energy * 1e12;

            // Each entry keeps the slowest side state.
            auto keep = [](double& entry, double value) {
              if (std::isnan(entry) || value > entry) entry = value;
            };
            if (paired) {
              keep((outputRises ? timing.cellRiseCube : timing.cellFallCube)[i][j][k], delay);
              keep((outputRises ? timing.riseTransitionCube : timing.fallTransitionCube)[i][j][k], slew);
            } else {
              keep((outputRises ? timing.cellRise : timing.cellFall)[i][j], delay);
              keep((outputRises ? timing.riseTransition : timing.fallTransition)[i][j], slew);
            }
            if (!paired || k == sk) keep((outputRises ? timing.risePower : timing.fallPower)[i][j], picojoules);
          }
        }
  }
  for (auto& timing : model.arcs) {
    auto [following, opposing] = senses[{timing.input, timing.output}];
    timing.sense = following && opposing ? Sense::Non : following ? Sense::Positive : Sense::Negative;
    if (paired) {
      for (const Cube* cube :
           {&timing.cellRiseCube, &timing.cellFallCube, &timing.riseTransitionCube, &timing.fallTransitionCube})
        if (!filled(*cube))
          throw std::runtime_error(where + "arc " + timing.input + " to " + timing.output + " lacks an edge");
      timing.cellRise = slice(timing.cellRiseCube, sk);
      timing.cellFall = slice(timing.cellFallCube, sk);
      timing.riseTransition = slice(timing.riseTransitionCube, sk);
      timing.fallTransition = slice(timing.fallTransitionCube, sk);
    }
    for (const Table* table : {&timing.cellRise, &timing.cellFall, &timing.riseTransition, &timing.fallTransition,
                               &timing.risePower, &timing.fallPower})
      if (!filled(*table)) throw std::runtime_error(where + "arc " + timing.input + " to " + timing.output + " lacks an edge");
  }

  // PIN CAPACITANCE, at the stated point in the first side state that moves the pin. A paired
  // cell's partner input is read from the same transient, in which it moves the other way.
  for (const auto& input : card.inputs()) {
    for (std::size_t variant = 0; variant < plan.variants.size(); ++variant) {
      const ArcVariant& arc = plan.variants[variant];
      PinCapacitance capacitance;
      if (arc.input == input) {
        capacitance.rise = std::fabs(get(key(variant, si, sj, sk, 'r', 'c'))) / vdd * 1e12;
        capacitance.fall = std::fabs(get(key(variant, si, sj, sk, 'f', 'c'))) / vdd * 1e12;
      } else if (paired && arc.partner == input) {
        capacitance.rise = std::fabs(get(key(variant, si, sj, sk, 'f', 'n'))) / vdd * 1e12;
        capacitance.fall = std::fabs(get(key(variant, si, sj, sk, 'r', 'n'))) / vdd * 1e12;
      } else {
        continue;
      }
      model.capacitance[input] = capacitance;
      break;
    }
    if (!model.capacitance.count(input)) throw std::runtime_error(where + "input " + input + " moves no output");
  }

  // DATASHEET FIGURES: the slowest arc's input toggling at the stated frequency
  const TimingArc* slowest = nullptr;
  bool slowestRise = true;
  for (const auto& timing : model.arcs)
    for (bool rise : {true, false}) {
      double delay = (rise ? timing.cellRise : timing.cellFall)[si][sj];
      double best = slowest ? (slowestRise ? slowest->cellRise : slowest->cellFall)[si][sj] : 0;
      if (!slowest || delay > best) {
        slowest = &timing;
        slowestRise = rise;
      }
    }
  Figures& figures = model.figures;
  figures.arcInput = slowest->input;
  figures.arcOutput = slowest->output;
  figures.arcEdge = slowestRise ? "rise" : "fall";
  figures.delayNs = (slowestRise ? slowest->cellRise : slowest->cellFall)[si][sj];
  double load = grid.loadPf[sj] * 1e-12;
  if (paired) load += grid.complementLoadPf[sk] * 1e-12;  // the partner rises once a period too
  double cycle = (slowest->risePower[si][sj] + slowest->fallPower[si][sj]) * 1e-12 + load * vdd * vdd;
  double period = 1e-6 / card.stated.frequencyMhz;
  double leakage = 0;
  for (std::size_t variant = 0; variant < plan.variants.size(); ++variant) {
    const ArcVariant& arc = plan.variants[variant];
    if (arc.input != slowest->input || arc.output != slowest->output) continue;
    auto low = arc.side, high = arc.side;
    low[arc.input] = false;
    high[arc.input] = true;
    if (!arc.partner.empty()) {
      low[arc.partner] = true;
      high[arc.partner] = false;
    }
    leakage = (leakageWatts[plan.leakageIndex(low)] + leakageWatts[plan.leakageIndex(high)]) / 2;
    break;
  }
  figures.cycleEnergyFj = (cycle + leakage * period) * 1e15;
  figures.powerUw = (cycle / period + leakage) * 1e6;

  // PARTNER INPUTS, with the partner's tables and the opposite sense. In a block the complement
  // usually arrives an inverter delay after the true input, and that path must be timed too.
  std::vector<TimingArc> arcs;
  for (const auto& timing : model.arcs) {
    arcs.push_back(timing);
    auto partner = card.partner(timing.input);
    if (!partner || arcIndex.count({*partner, timing.output})) continue;
    TimingArc mirror = timing;
    mirror.input = *partner;
    mirror.sense = opposite(timing.sense);
    mirror.mirrorOf = timing.input;
    arcs.push_back(mirror);
  }
  model.arcs = arcs;
  return model;
}

}  // namespace emcasc::chr
