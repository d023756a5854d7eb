#include "deck.hpp"
#include "text.hpp"

#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

namespace emcasc::chr {

namespace {

std::string source(const std::string& pin) { return "v" + lower(pin); }

// A constant level through the pulse source, which the transients alter later.
std::string holdAt(const std::string& pin, double level) {
  return "alter @" + source(pin) + "[pulse] = [ " + deckNumber(level) + " " + deckNumber(level) + " 0 1e-12 1e-12 1e-09 2e-09 ]\n";
}

}  // namespace

std::vector<std::string> subcktPorts(const std::string& netlistText, const std::string& cell) {
  std::istringstream stream(netlistText);
  std::string line;
  std::vector<std::string> ports;
  bool inside = false;
  while (std::getline(stream, line)) {
    std::istringstream words(line);
    std::string first;
    if (!(words >> first)) continue;
    if (!inside) {
      if (lower(first) != ".subckt") continue;
      std::string name;
      if (!(words >> name) || name != cell) continue;
      inside = true;
    } else if (first != "+") {
      break;
    }
    std::string port;
    while (words >> port) {
      if (port.find('=') != std::string::npos) break;
      ports.push_back(port);
    }
  }
  if (!inside) throw std::runtime_error("the netlist has no .subckt " + cell);
  if (ports.empty()) throw std::runtime_error(".subckt " + cell + " has no ports");
  return ports;
}

std::string deckHeader(const Plan& plan, const std::string& netlistPath, const std::vector<std::string>& ports,
                       const std::string& modelLibrary) {
  const CellCard& card = plan.card;
  const Corner& corner = plan.corner;
  const double vdd = corner.vdd;

  // PORTS AGAINST THE CARD
  std::set<std::string> expected, found;
  for (const auto& pin : card.pins) expected.insert(upper(pin.name));
  for (const auto& supply : card.supplies) expected.insert(upper(supply.name));
  for (const auto& port : ports) found.insert(upper(port));
  if (expected != found || found.size() != ports.size())
    throw std::runtime_error(card.name + ": the netlist's ports differ from the card's pins and supplies");

  std::ostringstream deck;
  deck << "* emchar: " << card.name << " at " << corner.name << " (" << corner.conditions() << ")";
  if (card.kind == CellKind::Flop) deck << ", clock " << edgeName(plan.clockEdge);
  if (!plan.output.empty()) deck << ", output " << plan.output;
  deck << "\n";
  deck << ".lib \"" << modelLibrary << "\" " << corner.process << "\n";
  deck << ".temp " << deckNumber(corner.temp) << "\n";
  deck << ".param vdd=" << deckNumber(vdd) << "\n";
  deck << ".include \"" << netlistPath << "\"\n\n";

  // SUPPLIES
  for (const auto& supply : card.supplies) {
    bool high = supply.type == "primary_power" || supply.type == "nwell";
    deck << source(supply.name) << " " << lower(supply.name) << " 0 " << deckNumber(high ? vdd : 0) << "\n";
  }

  // INPUTS, LOADS AND THE CELL
  for (const auto& input : card.inputs()) {
    if (card.kind == CellKind::Flop) {
      deck << source(input) << " " << lower(input) << " 0 pwl(";
      for (std::size_t point = 0; point < flopPwlPoints; ++point) deck << (point ? " " : "") << point << "e-09 0";
      deck << ")\n";
    } else {
      deck << source(input) << " " << lower(input) << " 0 pulse(0 0 0 1e-12 1e-12 1e-09 2e-09)\n";
    }
  }
  double statedLoad = card.isTimed() ? card.stated.loadPf * 1e-12 : 1e-15;
  for (const auto& output : card.outputs()) deck << "c" << lower(output) << " " << lower(output) << " 0 " << deckNumber(statedLoad) << "\n";
  if (card.kind == CellKind::Flop) {
    // The searches' test current on the output, off until they turn it on.
    deck << "i" << lower(card.flop.output) << " " << lower(card.flop.output) << " 0 pwl(";
    for (std::size_t point = 0; point < flopPwlPoints; ++point) deck << (point ? " " : "") << point << "e-09 0";
    deck << ")\n";
  }
  deck << "xdut";
  for (const auto& port : ports) deck << " " << lower(port);
  deck << " " << card.name << "\n\n";
  return deck.str();
}

std::string deckText(const Plan& plan, const std::string& netlistPath, const std::vector<std::string>& ports,
                     const std::string& modelLibrary) {
  const CellCard& card = plan.card;
  const double vdd = plan.corner.vdd;
  std::string header = deckHeader(plan, netlistPath, ports, modelLibrary);
  if (card.kind == CellKind::Flop) return flopDeckText(plan, header);
  double statedLoad = card.isTimed() ? card.stated.loadPf * 1e-12 : 1e-15;
  std::ostringstream deck;
  deck << header;
  deck << ".control\n";
  std::string current = "i(" + source(card.supplyOf("primary_power")) + ")";
  if (!card.supplyOf("nwell").empty()) current += " + i(" + source(card.supplyOf("nwell")) + ")";

  // LEAKAGE
  for (std::size_t state = 0; state < plan.leakage.size(); ++state) {
    for (const auto& [input, value] : plan.leakage[state].inputs) deck << holdAt(input, value ? vdd : 0);
    deck << "op\n";
    deck << "let leak = " << current << "\n";
    deck << "echo \"emchar l " << state << " i $&leak\"\n";
    for (const auto& output : card.outputs()) {
      deck << "let level = v(" << lower(output) << ")\n";
      deck << "echo \"emchar l " << state << " o " << output << " $&level\"\n";
    }
    deck << "destroy all\n";
  }

  // TABLES
  const bool paired = plan.paired();
  const std::size_t complements = paired ? card.grid.complementLoadPf.size() : 1;
  if (!plan.variants.empty()) {
    std::size_t slews = card.grid.slewNs.size();
    std::size_t loads = card.grid.loadPf.size();
    deck << "\ncompose ramps values";
    for (std::size_t i = 0; i < slews; ++i) deck << " " << deckNumber(plan.windows(i, 0).ramp);
    deck << "\ncompose loads values";
    for (double load : card.grid.loadPf) deck << " " << deckNumber(load * 1e-12);
    if (paired) {
      deck << "\ncompose complement_loads values";
      for (double load : card.grid.complementLoadPf) deck << " " << deckNumber(load * 1e-12);
    }
    // A paired point's hold follows both loads, at holds[j * complements + k].
    deck << "\ncompose holds values";
    for (std::size_t j = 0; j < loads; ++j)
      for (std::size_t k = 0; k < complements; ++k) {
        Windows windows = plan.windows(0, j, k);
        deck << " " << deckNumber(windows.riseEnd - windows.riseStart - windows.ramp);
      }
    deck << "\n";
  }
  const std::string half = deckNumber(vdd * 0.5);
  const std::string low = deckNumber(vdd * 0.2);
  const std::string high = deckNumber(vdd * 0.8);
  const std::string indent = paired ? "      " : "    ";
  for (std::size_t arc = 0; arc < plan.variants.size(); ++arc) {
    const ArcVariant& variant = plan.variants[arc];
    const std::size_t number = plan.firstArc + arc;
    const std::string in = lower(variant.input);
    const std::string out = lower(variant.output);
    deck << "\n* ARC " << number << ": " << variant.input << " to " << variant.output;
    for (const auto& [pin, value] : variant.side) deck << " " << pin << "=" << value;
    deck << "\n";
    for (const auto& [pin, value] : variant.side) deck << holdAt(pin, value ? vdd : 0);
    for (const auto& output : card.outputs())
      if (output != variant.output && output != variant.complement)
        deck << "alter c" << lower(output) << " = " << deckNumber(statedLoad) << "\n";
    deck << "let i = 0\n"
         << "while i < " << card.grid.slewNs.size() << "\n"
         << "  let j = 0\n"
         << "  while j < " << card.grid.loadPf.size() << "\n";
    if (paired)
      deck << "    let k = 0\n"
           << "    while k < " << complements << "\n";
    deck << indent << "let ramp = ramps[i]\n"
         << indent << "let load = loads[j]\n";
    if (paired)
      deck << indent << "let complement_load = complement_loads[k]\n"
           << indent << "let point = j * " << complements << " + k\n"
           << indent << "let hold = holds[point]\n";
    else
      deck << indent << "let hold = holds[j]\n";
    deck << indent << "let rise_start = " << deckNumber(rampStartNs * 1e-9) << "\n"
         << indent << "let rise_end = rise_start + ramp + hold\n"
         << indent << "let fall_end = rise_end + ramp + hold\n"
         << indent << "let stop = fall_end + 1e-12\n"
         << indent << "let step = " << deckNumber(card.grid.maxStepNs * 1e-9) << "\n"
         << indent << "alter c" << out << " = $&load\n";
    if (paired) deck << indent << "alter c" << lower(variant.complement) << " = $&complement_load\n";
    deck << indent << "alter @" << source(variant.input) << "[pulse] = [ 0 " << deckNumber(vdd)
         << " $&rise_start $&ramp $&ramp $&hold 1 ]\n";
    if (!variant.partner.empty())
      deck << indent << "alter @" << source(variant.partner) << "[pulse] = [ " << deckNumber(vdd)
           << " 0 $&rise_start $&ramp $&ramp $&hold 1 ]\n";
    deck << indent << "tran $&step $&stop 0 $&step\n";
    for (const char* edge : {"r", "f"}) {
      bool inputRises = edge[0] == 'r';
      bool outputRises = inputRises == variant.follows;
      std::string start = inputRises ? "$&rise_start" : "$&rise_end";
      std::string end = inputRises ? "$&rise_end" : "$&fall_end";
      std::string inEdge = inputRises ? "rise=1" : "fall=1";
      std::string outEdge = outputRises ? "rise=1" : "fall=1";
      std::string e = edge;
      deck << indent << "meas tran d_" << e << " trig v(" << in << ") val=" << half << " td=" << start << " " << inEdge
           << " targ v(" << out << ") val=" << half << " td=" << start << " " << outEdge << "\n";
      deck << indent << "meas tran s_" << e << " trig v(" << out << ") val=" << (outputRises ? low : high) << " td=" << start
           << " " << outEdge << " targ v(" << out << ") val=" << (outputRises ? high : low) << " td=" << start << " "
           << outEdge << "\n";
      deck << indent << "meas tran qp_" << e << " integ i(" << source(card.supplyOf("primary_power")) << ") from=" << start
           << " to=" << end << "\n";
      if (!card.supplyOf("nwell").empty())
        deck << indent << "meas tran qb_" << e << " integ i(" << source(card.supplyOf("nwell")) << ") from=" << start
             << " to=" << end << "\n";
      deck << indent << "meas tran c_" << e << " integ i(" << source(variant.input) << ") from=" << start << " to=" << end
           << "\n";
      if (paired && !variant.partner.empty())
        deck << indent << "meas tran n_" << e << " integ i(" << source(variant.partner) << ") from=" << start
             << " to=" << end << "\n";
      deck << indent << "meas tran v_" << e << " find v(" << out << ") at=" << end << "\n";
      if (paired)
        deck << indent << "meas tran p_" << e << " find v(" << lower(variant.complement) << ") at=" << end << "\n";
      deck << indent << "let q_" << e << " = qp_" << e << (card.supplyOf("nwell").empty() ? "" : " + qb_" + e) << "\n";
      const std::string point = paired ? " $&i $&j $&k " : " $&i $&j ";
      for (char measure : plan.pointMeasures(variant))
        deck << indent << "echo \"emchar t " << number << point << e << " " << measure << " $&" << measure << "_" << e
             << "\"\n";
    }
    deck << indent << "destroy all\n";
    if (paired)
      deck << "      let k = k + 1\n"
           << "    end\n";
    deck << "    let j = j + 1\n"
         << "  end\n"
         << "  let i = i + 1\n"
         << "end\n";
  }
  deck << "echo \"emchar end\"\n";
  deck << ".endc\n.end\n";
  return deck.str();
}

}  // namespace emcasc::chr
