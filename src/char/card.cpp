#include "card.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace emcasc::chr {

namespace {

const std::vector<std::string> supplyTypes = {"primary_power", "primary_ground", "nwell", "pwell"};

[[noreturn]] void fail(const std::string& source, const std::string& message) {
  throw std::runtime_error(source + ": " + message);
}

std::string requireString(const toml::table& table, const std::string& key, const std::string& where,
                          const std::string& source) {
  const toml::node* node = table.get(key);
  if (!node) fail(source, where + " has no " + key);
  auto value = node->value<std::string>();
  if (!value || value->empty()) fail(source, where + "." + key + " is not a text");
  return *value;
}

std::string optionalString(const toml::table& table, const std::string& key, const std::string& source) {
  const toml::node* node = table.get(key);
  if (!node) return "";
  auto value = node->value<std::string>();
  if (!value) fail(source, key + " is not a text");
  return *value;
}

double requireNumber(const toml::table& table, const std::string& key, const std::string& where,
                     const std::string& source) {
  const toml::node* node = table.get(key);
  if (!node) fail(source, where + " has no " + key);
  auto value = node->value<double>();
  if (!value || !std::isfinite(*value) || *value <= 0) fail(source, where + "." + key + " is not a positive number");
  return *value;
}

std::vector<double> requireIncreasing(const toml::table& table, const std::string& key, std::size_t count,
                                      const std::string& source) {
  const toml::array* array = table[key].as_array();
  if (!array) fail(source, "grid has no list " + key);
  std::vector<double> values;
  for (const toml::node& node : *array) {
    auto value = node.value<double>();
    if (!value || !std::isfinite(*value) || *value <= 0) fail(source, "grid." + key + " holds a value that is not a positive number");
    if (!values.empty() && *value <= values.back()) fail(source, "grid." + key + " does not increase");
    values.push_back(*value);
  }
  if (values.size() != count)
    fail(source, "grid." + key + " has " + std::to_string(values.size()) + " values, not " + std::to_string(count));
  return values;
}

std::size_t indexOf(const std::vector<double>& values, double wanted, const std::string& what, const std::string& source) {
  for (std::size_t i = 0; i < values.size(); ++i)
    if (std::fabs(values[i] - wanted) <= 1e-9 * std::max(1.0, std::fabs(wanted))) return i;
  std::ostringstream message;
  message << "stated." << what << " = " << wanted << " is not a grid value";
  fail(source, message.str());
}

void checkKeys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where,
               const std::string& source) {
  for (const auto& [key, node] : table) {
    (void)node;
    if (!allowed.count(std::string(key.str()))) fail(source, "unknown key " + where + std::string(key.str()));
  }
}

std::string stateText(const std::map<std::string, bool>& state) {
  std::string text;
  for (const auto& [name, value] : state) text += (text.empty() ? "" : ", ") + name + " = " + (value ? "1" : "0");
  return text;
}

// The two outputs must differ in every state the input pairs allow.
void checkComplements(const CellCard& card, const std::string& first, const std::string& second,
                      const std::string& source) {
  std::vector<std::string> inputs = card.inputs();
  for (unsigned long code = 0; code < (1ul << inputs.size()); ++code) {
    std::map<std::string, bool> state;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) state[inputs[bit]] = (code >> (inputs.size() - 1 - bit)) & 1u;
    bool legal = true;
    for (const auto& [input, partner] : card.pairs) legal = legal && state[input] != state[partner];
    if (!legal) continue;
    bool level = card.pin(first).function->evaluate(state);
    if (level == card.pin(second).function->evaluate(state))
      fail(source, "outputs " + first + " and " + second + " are paired but are not complements: both are " +
                       (level ? "1" : "0") + " with " + stateText(state));
  }
}

}  // namespace

std::string kindName(CellKind kind) {
  switch (kind) {
    case CellKind::Combinational:
      return "combinational";
    case CellKind::Tie:
      return "tie";
    case CellKind::Tap:
      return "tap";
    case CellKind::Fill:
      return "fill";
    case CellKind::Flop:
      return "flop";
  }
  return "";
}

std::vector<std::string> CellCard::inputs() const {
  std::vector<std::string> names;
  for (const auto& pin : pins)
    if (pin.direction == Direction::Input) names.push_back(pin.name);
  return names;
}

std::vector<std::string> CellCard::outputs() const {
  std::vector<std::string> names;
  for (const auto& pin : pins)
    if (pin.direction == Direction::Output) names.push_back(pin.name);
  return names;
}

const SignalPin& CellCard::pin(const std::string& pinName) const {
  for (const auto& pin : pins)
    if (pin.name == pinName) return pin;
  throw std::runtime_error(name + " has no pin " + pinName);
}

std::optional<std::string> CellCard::partner(const std::string& input) const {
  for (const auto& [first, second] : pairs) {
    if (first == input) return second;
    if (second == input) return first;
  }
  return std::nullopt;
}

std::optional<std::string> CellCard::complement(const std::string& output) const {
  if (!outputPair) return std::nullopt;
  if (outputPair->first == output) return outputPair->second;
  if (outputPair->second == output) return outputPair->first;
  return std::nullopt;
}

std::string CellCard::supplyOf(const std::string& type) const {
  for (const auto& supply : supplies)
    if (supply.type == type) return supply.name;
  return "";
}

CellCard parseCard(const std::string& text, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << "line " << error.source().begin.line << ": " << error.description();
    fail(source, message.str());
  }
  checkKeys(root, {"name", "kind", "footprint", "summary", "pin", "supply", "pairs", "grid", "stated", "flop"}, "",
            source);

  CellCard card;
  card.source = source;
  card.name = requireString(root, "name", "the card", source);
  card.footprint = optionalString(root, "footprint", source);
  card.summary = requireString(root, "summary", "the card", source);
  std::string kind = requireString(root, "kind", "the card", source);
  if (kind == "combinational") card.kind = CellKind::Combinational;
  else if (kind == "tie") card.kind = CellKind::Tie;
  else if (kind == "tap") card.kind = CellKind::Tap;
  else if (kind == "fill") card.kind = CellKind::Fill;
  else if (kind == "flop") card.kind = CellKind::Flop;
  else fail(source, "unknown kind '" + kind + "'");

  // SIGNAL PINS
  std::set<std::string> names;
  if (const toml::node* pinsNode = root.get("pin")) {
    const toml::array* pins = pinsNode->as_array();
    if (!pins) fail(source, "pin is not a list of tables");
    for (const toml::node& node : *pins) {
      const toml::table* table = node.as_table();
      if (!table) fail(source, "pin is not a list of tables");
      checkKeys(*table, {"name", "direction", "function"}, "pin.", source);
      SignalPin pin;
      pin.name = requireString(*table, "name", "a pin", source);
      std::string direction = requireString(*table, "direction", "pin " + pin.name, source);
      if (direction == "input") pin.direction = Direction::Input;
      else if (direction == "output") pin.direction = Direction::Output;
      else fail(source, "pin " + pin.name + " has direction '" + direction + "'");
      std::string function = optionalString(*table, "function", source);
      if (pin.direction == Direction::Output && card.kind == CellKind::Flop) {
        if (!function.empty()) fail(source, "flop output " + pin.name + " takes its state from [flop], not a function");
      } else if (pin.direction == Direction::Output) {
        if (function.empty()) fail(source, "output " + pin.name + " has no function");
        try {
          pin.function = Function(function);
        } catch (const std::exception& error) {
          fail(source, "output " + pin.name + ": " + error.what());
        }
      } else if (!function.empty()) {
        fail(source, "input " + pin.name + " has a function");
      }
      if (!names.insert(pin.name).second) fail(source, "pin " + pin.name + " is listed twice");
      card.pins.push_back(pin);
    }
  }

  // SUPPLY PINS
  const toml::table* supply = root["supply"].as_table();
  if (!supply) fail(source, "the card has no supply table");
  for (const std::string& type : supplyTypes) {
    for (const auto& [key, node] : *supply) {
      auto value = node.value<std::string>();
      if (!value) fail(source, "supply." + std::string(key.str()) + " is not a text");
      if (std::find(supplyTypes.begin(), supplyTypes.end(), *value) == supplyTypes.end())
        fail(source, "supply." + std::string(key.str()) + " has unknown type '" + *value + "'");
      if (*value != type) continue;
      if (!card.supplyOf(type).empty()) fail(source, "two supply pins are " + type);
      if (!names.insert(std::string(key.str())).second) fail(source, "pin " + std::string(key.str()) + " is listed twice");
      card.supplies.push_back({std::string(key.str()), type});
    }
  }
  if (card.supplyOf("primary_power").empty() || card.supplyOf("primary_ground").empty())
    fail(source, "the card needs a primary_power and a primary_ground supply");

  // COMPLEMENTARY PAIRS, of inputs and of at most one output pair
  if (const toml::node* pairsNode = root.get("pairs")) {
    const toml::array* pairs = pairsNode->as_array();
    if (!pairs) fail(source, "pairs is not a list");
    std::set<std::string> paired;
    auto directionOf = [&](const std::string& name) -> std::optional<Direction> {
      for (const auto& pin : card.pins)
        if (pin.name == name) return pin.direction;
      return std::nullopt;
    };
    for (const toml::node& node : *pairs) {
      const toml::array* pair = node.as_array();
      if (!pair || pair->size() != 2) fail(source, "each of pairs must hold two pin names");
      auto first = (*pair)[0].value<std::string>();
      auto second = (*pair)[1].value<std::string>();
      if (!first || !second) fail(source, "each of pairs must hold two pin names");
      auto firstDirection = directionOf(*first);
      auto secondDirection = directionOf(*second);
      if (!firstDirection) fail(source, "pairs names " + *first + ", which is not a pin");
      if (!secondDirection) fail(source, "pairs names " + *second + ", which is not a pin");
      bool outputs = *firstDirection == Direction::Output;
      if (*secondDirection != *firstDirection)
        fail(source, "pairs holds [" + *first + ", " + *second + "], and " + *second + ", which is not an " +
                         (outputs ? "output" : "input") + ", cannot pair with " + (outputs ? "output " : "input ") +
                         *first);
      for (const std::string& name : {*first, *second})
        if (!paired.insert(name).second) fail(source, (outputs ? "output " : "input ") + name + " is in two pairs");
      if (!outputs) {
        card.pairs.emplace_back(*first, *second);
        continue;
      }
      if (card.outputPair) fail(source, "pairs holds more than one pair of outputs");
      card.outputPair = std::make_pair(*first, *second);
    }
  }

  // KIND RULES
  bool logic = card.hasLogic();
  if (!logic && !card.pins.empty()) fail(source, "a " + kind + " cell has no signal pins");
  if (logic && card.outputs().empty()) fail(source, "a " + kind + " cell needs an output");
  if (card.kind == CellKind::Tie) {
    if (!card.inputs().empty()) fail(source, "a tie cell has no inputs");
    for (const auto& pin : card.pins)
      if (pin.function && !pin.function->isConstant()) fail(source, "tie output " + pin.name + " is not constant");
  }
  if (card.kind == CellKind::Combinational) {
    if (card.inputs().empty()) fail(source, "a combinational cell needs an input");
    for (const auto& pin : card.pins) {
      if (!pin.function) continue;
      for (const auto& input : pin.function->inputs())
        if (!names.count(input) || card.pin(input).direction != Direction::Input)
          fail(source, "the function of " + pin.name + " reads " + input + ", which is not an input");
    }
  }
  if (card.outputPair) {
    if (card.kind != CellKind::Combinational) fail(source, "a " + kind + " cell has no output pair");
    for (const auto& output : card.outputs())
      if (!card.complement(output))
        fail(source, "output " + output + " is outside the output pair, which a paired cell's decks run alone");
    checkComplements(card, card.outputPair->first, card.outputPair->second, source);
  }

  if (card.kind == CellKind::Flop) {
    const toml::table* flop = root["flop"].as_table();
    if (!flop) fail(source, "a flop cell needs a flop table");
    checkKeys(*flop, {"clock", "data", "output", "edges", "constraint_slew_ns", "constraints"}, "flop.", source);
    card.flop.clock = requireString(*flop, "clock", "flop", source);
    card.flop.data = requireString(*flop, "data", "flop", source);
    card.flop.output = requireString(*flop, "output", "flop", source);
    const toml::array* edges = (*flop)["edges"].as_array();
    if (!edges || edges->size() != 2 || (*edges)[0].value<std::string>() != std::optional<std::string>("rise") ||
        (*edges)[1].value<std::string>() != std::optional<std::string>("fall"))
      fail(source, "flop.edges must be [\"rise\", \"fall\"]; only dual-edge flops are characterised");
    if (const toml::node* constraints = flop->get("constraints")) {
      auto value = constraints->value<bool>();
      if (!value) fail(source, "flop.constraints is not true or false");
      card.flop.constraints = *value;
    }
    if (card.flop.constraints) {
      const toml::array* slews = (*flop)["constraint_slew_ns"].as_array();
      if (!slews) fail(source, "flop has no list constraint_slew_ns");
      for (const toml::node& node : *slews) {
        auto value = node.value<double>();
        if (!value || !std::isfinite(*value) || *value <= 0)
          fail(source, "flop.constraint_slew_ns holds a value that is not a positive number");
        if (!card.flop.constraintSlewNs.empty() && *value <= card.flop.constraintSlewNs.back())
          fail(source, "flop.constraint_slew_ns does not increase");
        card.flop.constraintSlewNs.push_back(*value);
      }
      if (card.flop.constraintSlewNs.size() != 3)
        fail(source, "flop.constraint_slew_ns has " + std::to_string(card.flop.constraintSlewNs.size()) + " values, not 3");
    } else if (flop->get("constraint_slew_ns")) {
      fail(source, "a flop with constraints = false has no constraint_slew_ns");
    }
    if (card.inputs() != std::vector<std::string>{card.flop.clock, card.flop.data} &&
        card.inputs() != std::vector<std::string>{card.flop.data, card.flop.clock})
      fail(source, "a flop's inputs must be exactly its clock and its data");
    if (card.outputs() != std::vector<std::string>{card.flop.output}) fail(source, "a flop's one output must be flop.output");
    if (!card.pairs.empty()) fail(source, "a flop card has no pairs");
  } else if (root.get("flop")) {
    fail(source, "a " + kind + " cell has no flop table");
  }

  // GRID AND STATED POINT
  bool timed = card.isTimed();
  const toml::table* grid = root["grid"].as_table();
  const toml::table* stated = root["stated"].as_table();
  if (timed) {
    if (!grid) fail(source, "the card has no grid table");
    if (!stated) fail(source, "the card has no stated table");
    // Only a cell with an output pair loads its outputs' partners, and it must say how.
    for (const auto& [table, where] : {std::make_pair(grid, "grid"), std::make_pair(stated, "stated")})
      if (!card.outputPair && table->get("complement_load_pf"))
        fail(source, std::string(where) + ".complement_load_pf needs a pair of outputs in pairs");
    checkKeys(*grid, {"slew_ns", "load_pf", "complement_load_pf", "max_step_ps"}, "grid.", source);
    checkKeys(*stated, {"slew_ns", "load_pf", "complement_load_pf", "frequency_mhz"}, "stated.", source);
    card.grid.slewNs = requireIncreasing(*grid, "slew_ns", 7, source);
    card.grid.loadPf = requireIncreasing(*grid, "load_pf", 7, source);
    // At least three steps span the fastest input ramp, whose 20% to 80% slew is 60% of it.
    if (grid->get("max_step_ps")) {
      card.grid.maxStepNs = requireNumber(*grid, "max_step_ps", "grid", source) * 1e-3;
      const double fastestRampNs = card.grid.slewNs.front() / 0.6;
      if (card.grid.maxStepNs > fastestRampNs / 3)
        fail(source, "grid.max_step_ps is more than a third of the fastest input ramp (" +
                         std::to_string(fastestRampNs * 1e3 / 3) + " ps)");
    }
    card.stated.slewNs = requireNumber(*stated, "slew_ns", "stated", source);
    card.stated.loadPf = requireNumber(*stated, "load_pf", "stated", source);
    card.stated.frequencyMhz = requireNumber(*stated, "frequency_mhz", "stated", source);
    card.stated.slewIndex = indexOf(card.grid.slewNs, card.stated.slewNs, "slew_ns", source);
    card.stated.loadIndex = indexOf(card.grid.loadPf, card.stated.loadPf, "load_pf", source);
    if (card.outputPair) {
      card.grid.complementLoadPf = requireIncreasing(*grid, "complement_load_pf", 3, source);
      card.stated.complementLoadPf = requireNumber(*stated, "complement_load_pf", "stated", source);
      card.stated.complementIndex =
          indexOf(card.grid.complementLoadPf, card.stated.complementLoadPf, "complement_load_pf", source);
    }
    if (card.kind == CellKind::Flop && card.flop.constraints)
      card.stated.constraintIndex = indexOf(card.flop.constraintSlewNs, card.stated.slewNs, "slew_ns (in constraint_slew_ns)", source);
  } else if (grid || stated) {
    fail(source, "a " + kind + " cell has no timing, so no grid or stated table");
  }
  return card;
}

CellCard readCard(const std::string& path) {
  return parseCard(readFile(path, "the cell card"), path);
}

}  // namespace emcasc::chr
