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

Plan makePlan(const CellCard& card, const Corner& corner) {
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

Windows Plan::windows(std::size_t slewIndex, std::size_t loadIndex) const {
  Windows windows;
  windows.ramp = card.grid.slewNs.at(slewIndex) / slewShare * 1e-9;
  double hold = (settleFloorNs + settleNsPerPf * card.grid.loadPf.at(loadIndex)) * 1e-9;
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

// Keys as the deck prints them: "t ARC I J EDGE MEASURE" for a table point, "l STATE i" for
// a state's supply current and "l STATE o PIN" for an output's level in that state.
std::vector<std::string> Plan::expectedKeys() const {
  std::vector<std::string> keys;
  for (std::size_t state = 0; state < leakage.size(); ++state) {
    keys.push_back("l " + std::to_string(state) + " i");
    for (const auto& output : card.outputs()) keys.push_back("l " + std::to_string(state) + " o " + output);
  }
  for (std::size_t arc = 0; arc < variants.size(); ++arc)
    for (std::size_t i = 0; i < card.grid.slewNs.size(); ++i)
      for (std::size_t j = 0; j < card.grid.loadPf.size(); ++j)
        for (const char* edge : {"r", "f"})
          for (const char* measure : {"d", "s", "q", "c", "v"})
            keys.push_back("t " + std::to_string(arc) + " " + std::to_string(i) + " " + std::to_string(j) + " " + edge +
                           " " + measure);
  keys.push_back("end");
  return keys;
}

std::string Plan::describe(const std::string& key) const {
  std::vector<std::string> words = split(key);
  std::ostringstream text;
  try {
    if (words.size() == 1 && words[0] == "end") return "the deck's last line";
    if (words.size() >= 3 && words[0] == "l") {
      text << "leakage state " << words[1];
      if (words[2] == "i") text << ", supply current";
      else if (words.size() == 4) text << ", level of " << words[3];
      return text.str();
    }
    if (words.size() == 6 && words[0] == "t") {
      const ArcVariant& variant = variants.at(std::stoul(words[1]));
      std::size_t i = std::stoul(words[2]);
      std::size_t j = std::stoul(words[3]);
      static const std::map<std::string, std::string> measures = {
          {"d", "delay"}, {"s", "output slew"}, {"q", "supply charge"}, {"c", "input charge"}, {"v", "settled output"}};
      text << measures.at(words[5]) << " of " << variant.input << " to " << variant.output << ", input "
           << (words[4] == "r" ? "rise" : "fall") << ", slew " << card.grid.slewNs.at(i) << " ns, load "
           << card.grid.loadPf.at(j) << " pF";
      return text.str();
    }
  } catch (const std::exception&) {
  }
  return "measure '" + key + "'";
}

}  // namespace emcasc::chr
