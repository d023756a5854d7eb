#include "plan.hpp"

#include <sstream>
#include <stdexcept>

namespace emcasc::chr {

namespace {

// Every assignment of the free inputs, partners taking the opposite value.
std::vector<std::map<std::string, bool>> legalStates(const CellCard& card, const std::vector<std::string>& fixed) {
  std::vector<std::string> free;
  for (const auto& input : card.inputs()) {
    bool isFixed = false;
    for (const auto& name : fixed) isFixed = isFixed || name == input;
    if (isFixed) continue;
    auto partner = card.partner(input);
    bool partnerListed = false;
    if (partner)
      for (const auto& name : free) partnerListed = partnerListed || name == *partner;
    if (!partnerListed) free.push_back(input);
  }
  std::vector<std::map<std::string, bool>> states;
  for (unsigned long code = 0; code < (1ul << free.size()); ++code) {
    std::map<std::string, bool> state;
    for (std::size_t bit = 0; bit < free.size(); ++bit) {
      bool value = (code >> (free.size() - 1 - bit)) & 1u;
      state[free[bit]] = value;
      if (auto partner = card.partner(free[bit])) state[*partner] = !value;
    }
    states.push_back(state);
  }
  return states;
}

std::vector<std::string> split(const std::string& key) {
  std::istringstream stream(key);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

}  // namespace

std::string edgeName(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

double holdFor(double loadPf, double nsPerPf) { return (settleFloorNs + nsPerPf * loadPf) * 1e-9; }

FlopTimes flopTimes(double clockRamp, double dataRamp, double settle, double quiet) {
  FlopTimes times;
  times.clockRamp = clockRamp;
  times.dataRamp = dataRamp;
  times.settle = settle;
  times.quiet = quiet;
  times.prep = rampStartNs * 1e-9;
  times.dataRise = times.prep + clockRamp + settle;
  times.measuredFirst = times.dataRise + dataRamp + quiet;
  times.returnEdge = times.measuredFirst + clockRamp + settle;
  times.dataFall = times.returnEdge + clockRamp + quiet;
  times.measuredSecond = times.dataFall + dataRamp + quiet;
  times.end = times.measuredSecond + clockRamp + settle;
  return times;
}

std::vector<Plan> makeFlopPlans(const CellCard& card, const Corner& corner) {
  if (card.kind != CellKind::Flop) throw std::runtime_error(card.name + " is not a flop");
  std::vector<Plan> plans;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    Plan plan;
    plan.card = card;
    plan.corner = corner;
    plan.clockEdge = edge;
    if (edge == Edge::Rise)
      for (bool clock : {false, true})
        for (bool data : {false, true}) {
          LeakageState state;
          state.inputs = {{card.flop.clock, clock}, {card.flop.data, data}};
          state.outputs = {{card.flop.output, data}};  // just stored by the clock's last edge
          plan.leakage.push_back(state);
        }
    plans.push_back(plan);
  }
  return plans;
}

Plan makePlan(const CellCard& card, const Corner& corner) {
  if (card.kind == CellKind::Flop) throw std::runtime_error(card.name + " is a flop, whose decks come from makeFlopPlans");
  if (!card.hasLogic()) throw std::runtime_error(card.name + " is a " + kindName(card.kind) + " cell and is not simulated");
  Plan plan;
  plan.card = card;
  plan.corner = corner;

  // ARCS
  if (card.kind == CellKind::Combinational) {
    for (const auto& output : card.outputs()) {
      const Function& function = *card.pin(output).function;
      for (const auto& input : card.inputs()) {
        if (!function.inputs().count(input)) continue;
        auto partner = card.partner(input);
        std::vector<std::string> fixed = {input};
        if (partner) fixed.push_back(*partner);
        for (const auto& side : legalStates(card, fixed)) {
          auto low = side;
          auto high = side;
          low[input] = false;
          high[input] = true;
          if (partner) {
            low[*partner] = true;
            high[*partner] = false;
          }
          bool atLow = function.evaluate(low);
          bool atHigh = function.evaluate(high);
          if (atLow == atHigh) continue;
          ArcVariant variant;
          variant.input = input;
          variant.partner = partner ? *partner : "";
          variant.output = output;
          if (auto complement = card.complement(output)) variant.complement = *complement;
          variant.side = side;
          variant.follows = atHigh;
          plan.variants.push_back(variant);
        }
      }
    }
    if (plan.variants.empty()) throw std::runtime_error(card.name + ": no input moves an output");
  }

  // LEAKAGE STATES
  for (const auto& inputs : legalStates(card, {})) {
    LeakageState state;
    state.inputs = inputs;
    for (const auto& output : card.outputs()) state.outputs[output] = card.pin(output).function->evaluate(inputs);
    plan.leakage.push_back(state);
  }
  return plan;
}

std::vector<Plan> splitByOutput(const Plan& whole) {
  if (!whole.paired()) throw std::runtime_error(whole.card.name + " has no output pair to split its deck by");
  std::vector<Plan> plans;
  for (const std::string& output : {whole.card.outputPair->first, whole.card.outputPair->second}) {
    Plan plan = whole;
    plan.output = output;
    plan.variants.clear();
    if (!plans.empty()) plan.leakage.clear();
    for (std::size_t arc = 0; arc < whole.variants.size(); ++arc) {
      if (whole.variants[arc].output != output) continue;
      if (plan.variants.empty()) plan.firstArc = arc;
      else if (arc != plan.firstArc + plan.variants.size())
        throw std::runtime_error(whole.card.name + ": the arcs of " + output + " are not consecutive");
      plan.variants.push_back(whole.variants[arc]);
    }
    if (plan.variants.empty()) throw std::runtime_error(whole.card.name + ": no input moves " + output);
    plans.push_back(plan);
  }
  return plans;
}

// A paired output rises only once its partner has fallen, so the window waits for both loads.
Windows Plan::windows(std::size_t slewIndex, std::size_t loadIndex, std::size_t complementIndex) const {
  Windows windows;
  windows.ramp = card.grid.slewNs.at(slewIndex) / slewShare * 1e-9;
  double load = card.grid.loadPf.at(loadIndex);
  double hold = paired() ? holdFor(load + card.grid.complementLoadPf.at(complementIndex), pairedSettleNsPerPf)
                         : holdFor(load);
  windows.riseStart = rampStartNs * 1e-9;
  windows.riseEnd = windows.riseStart + windows.ramp + hold;
  windows.fallStart = windows.riseEnd;
  windows.fallEnd = windows.fallStart + windows.ramp + hold;
  return windows;
}

std::size_t Plan::leakageIndex(const std::map<std::string, bool>& inputs) const {
  for (std::size_t i = 0; i < leakage.size(); ++i)
    if (leakage[i].inputs == inputs) return i;
  throw std::runtime_error(card.name + ": no leakage state for an input vector");
}

// Keys as the deck prints them: "t ARC I J EDGE MEASURE" for a table point, "t ARC I J K EDGE
// MEASURE" for a paired output's, "l STATE i" for a state's supply current and "l STATE o PIN"
// for an output's level in that state.
std::vector<std::string> Plan::expectedKeys() const {
  std::vector<std::string> keys;
  if (card.kind == CellKind::Flop) {
    // "k I J EVENT MEASURE": r and f the measured edges storing 1 and 0, n the return edge,
    // u and w the data rising and falling; "x|s|h|a|b CI DI EDGE": references, setups and
    // holds where Q switches, and setups and holds where Q already holds the bit.
    for (std::size_t state = 0; state < leakage.size(); ++state) {
      keys.push_back("l " + std::to_string(state) + " i");
      keys.push_back("l " + std::to_string(state) + " o " + card.flop.output);
    }
    for (std::size_t i = 0; i < card.grid.slewNs.size(); ++i)
      for (std::size_t j = 0; j < card.grid.loadPf.size(); ++j) {
        std::string point = "k " + std::to_string(i) + " " + std::to_string(j) + " ";
        for (const char* event : {"r", "f"})
          for (const char* measure : {"d", "s", "q", "c", "v"}) keys.push_back(point + event + " " + measure);
        for (const char* event : {"n", "u", "w"})
          for (const char* measure : {"q", "c", "v"}) keys.push_back(point + event + " " + measure);
      }
    for (std::size_t ci = 0; ci < card.flop.constraintSlewNs.size(); ++ci)
      for (std::size_t di = 0; di < card.flop.constraintSlewNs.size(); ++di)
        for (const char* kind : {"x", "s", "h", "a", "b"})
          for (const char* edge : {"r", "f"})
            keys.push_back(std::string(kind) + " " + std::to_string(ci) + " " + std::to_string(di) + " " + edge);
    if (card.flop.constraints) {
      keys.push_back("w 1");  // least pulse that stores 1, and 0
      keys.push_back("w 0");
    }
    keys.push_back("end");
    return keys;
  }
  for (std::size_t state = 0; state < leakage.size(); ++state) {
    keys.push_back("l " + std::to_string(state) + " i");
    for (const auto& output : card.outputs()) keys.push_back("l " + std::to_string(state) + " o " + output);
  }
  const std::size_t complements = paired() ? card.grid.complementLoadPf.size() : 1;
  for (std::size_t arc = 0; arc < variants.size(); ++arc)
    for (std::size_t i = 0; i < card.grid.slewNs.size(); ++i)
      for (std::size_t j = 0; j < card.grid.loadPf.size(); ++j)
        for (std::size_t k = 0; k < complements; ++k)
          for (char edge : {'r', 'f'})
            for (char measure : pointMeasures(variants[arc])) keys.push_back(pointKey(firstArc + arc, i, j, k, edge, measure));
  keys.push_back("end");
  return keys;
}

// n the partner input's charge and p the partner output's level at the window's end, for a
// paired output only.
std::string Plan::pointMeasures(const ArcVariant& variant) const {
  if (!paired()) return "dsqcv";
  return variant.partner.empty() ? "dsqcvp" : "dsqcnvp";
}

std::string Plan::pointKey(std::size_t arc, std::size_t i, std::size_t j, std::size_t k, char edge, char measure) const {
  std::ostringstream key;
  key << "t " << arc << " " << i << " " << j;
  if (paired()) key << " " << k;
  key << " " << edge << " " << measure;
  return key.str();
}

std::string Plan::describe(const std::string& key) const {
  std::vector<std::string> words = split(key);
  std::ostringstream text;
  try {
    if (words.size() == 1 && words[0] == "end") return "the deck's last line";
    if (words.size() == 2 && words[0] == "w")
      return std::string("least ") + (clockEdge == Edge::Rise ? "low" : "high") + " clock pulse storing " + words[1];
    if (words.size() >= 3 && words[0] == "l") {
      text << "leakage state " << words[1];
      if (words[2] == "i") text << ", supply current";
      else if (words.size() == 4) text << ", level of " << words[3];
      return text.str();
    }
    if (words.size() == 5 && words[0] == "k") {
      static const std::map<std::string, std::string> events = {
          {"r", "clock edge storing 1"}, {"f", "clock edge storing 0"}, {"n", "clock edge keeping 1"},
          {"u", "data rise"}, {"w", "data fall"}};
      static const std::map<std::string, std::string> measures = {
          {"d", "clock-to-Q delay"}, {"s", "output slew"}, {"q", "supply charge"}, {"c", "input charge"},
          {"v", "settled output"}};
      text << measures.at(words[4]) << " at the " << events.at(words[3]) << ", " << edgeName(clockEdge)
           << " deck, clock slew " << card.grid.slewNs.at(std::stoul(words[1])) << " ns, load "
           << card.grid.loadPf.at(std::stoul(words[2])) << " pF";
      return text.str();
    }
    if (words.size() == 4 && std::string("xshab").find(words[0]) != std::string::npos && words[0].size() == 1) {
      static const std::map<std::string, std::string> kinds = {{"x", "reference clock-to-Q"},
                                                               {"s", "setup"},
                                                               {"h", "hold"},
                                                               {"a", "setup with Q already stored"},
                                                               {"b", "hold with Q already stored"}};
      text << kinds.at(words[0]) << " of data " << (words[3] == "r" ? "rise" : "fall") << " at the clock "
           << edgeName(clockEdge) << ", clock slew " << card.flop.constraintSlewNs.at(std::stoul(words[1]))
           << " ns, data slew " << card.flop.constraintSlewNs.at(std::stoul(words[2])) << " ns";
      return text.str();
    }
    const bool cube = words.size() == 7 && paired();
    if (words[0] == "t" && (words.size() == 6 || cube)) {
      const ArcVariant& variant = variants.at(std::stoul(words[1]) - firstArc);
      const std::size_t edge = cube ? 5 : 4;
      const std::map<std::string, std::string> measures = {
          {"d", "delay"}, {"s", "output slew"}, {"q", "supply charge"}, {"c", "input charge"},
          {"n", "charge of " + variant.partner}, {"v", "settled output"}, {"p", "settled level of " + variant.complement}};
      text << measures.at(words[edge + 1]) << " of " << variant.input << " to " << variant.output << ", input "
           << (words[edge] == "r" ? "rise" : "fall") << ", slew " << card.grid.slewNs.at(std::stoul(words[2]))
           << " ns, load " << card.grid.loadPf.at(std::stoul(words[3])) << " pF";
      if (cube)
        text << " with " << variant.complement << " at " << card.grid.complementLoadPf.at(std::stoul(words[4])) << " pF";
      return text.str();
    }
  } catch (const std::exception&) {
  }
  return "measure '" + key + "'";
}

}  // namespace emcasc::chr
