#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "writers.hpp"

namespace emcasc::chr {

namespace {

std::string fixed(double value, int digits) {
  char text[40];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

std::string general(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

// Four significant digits, trailing zeros kept.
std::string figure(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%#.4g", value);
  return text;
}

std::string deck(const std::string& pattern, const CellModel& model) {
  std::string text = pattern;
  if (model.card.kind == CellKind::Flop || model.card.outputPair) {
    std::size_t at = text.rfind("deck.sp");
    if (at != std::string::npos) {
      std::string folder = text.substr(0, at);
      if (model.card.outputPair)
        text = folder + model.card.outputPair->first + "/deck.sp and " + folder + model.card.outputPair->second +
               "/deck.sp";
      else
        text = folder + "rise/deck.sp and " + folder + "fall/deck.sp";
    }
  }
  for (const auto& [key, value] : {std::make_pair(std::string("{corner}"), model.corner.name),
                                   std::make_pair(std::string("{cell}"), model.card.name)}) {
    std::size_t at;
    while ((at = text.find(key)) != std::string::npos) text.replace(at, key.size(), value);
  }
  return text;
}

// Both outputs' loads of a paired cell's arc to `output`, at the stated point.
std::string loadsText(const CellCard& card, const std::string& output) {
  std::string own = general(card.stated.loadPf * 1000) + " fF";
  if (!card.outputPair) return own + " load";
  return output + " at " + own + " with " + *card.complement(output) + " at " +
         general(card.stated.complementLoadPf * 1000) + " fF";
}

std::string stateText(const std::map<std::string, bool>& inputs) {
  if (inputs.empty()) return "(no inputs)";
  std::string text;
  for (const auto& [name, value] : inputs) text += (text.empty() ? "" : ", ") + name + " = " + (value ? "1" : "0");
  return text;
}

void grid(std::ostringstream& out, const std::string& title, const CellModel& model, const Table& values, double scale,
          int digits, const std::string& pattern) {
  const Grid& cardGrid = model.card.grid;
  out << "\n" << title << " at " << model.corner.name << " (" << deck(pattern, model) << "):\n\n";
  out << "| Slew (ns) \\ load (fF) |";
  for (double load : cardGrid.loadPf) out << " " << general(load * 1000) << " |";
  out << "\n|---|";
  for (std::size_t j = 0; j < cardGrid.loadPf.size(); ++j) out << "---:|";
  out << "\n";
  for (std::size_t i = 0; i < cardGrid.slewNs.size(); ++i) {
    out << "| " << general(cardGrid.slewNs[i]) << " |";
    for (double value : values[i]) out << " " << fixed(value * scale, digits) << " |";
    out << "\n";
  }
}

void constraints(std::ostringstream& out, const std::vector<CellModel>& corners) {
  const CellCard& card = corners.front().card;
  const auto& slews = card.flop.constraintSlewNs;
  out << "\n## Setup, hold and pulse width\n\nEach limit is the least time, to 1 ps, from the data's 50% point to the "
         "clock's (setup) or from the clock's to the data's (hold) at which the cell stores the bit and holds it: "
         "where Q switches it does so with no more than "
      << general(pushOut * 100)
      << "% growth of the clock-to-Q, where Q already held the bit it stays at its rail, and in both Q stays within "
         "10% of its rail against the test current. Each entry is the larger of the two values Q held before the "
         "edge. Rows are the clock's slew and columns the data's, both 20% to 80%.\n";
  out << "\nThe least clock pulses, 50% to 50% at " << general(slews.front())
      << " ns of clock slew, open and close a latch that then holds its bit under the test current, for either "
         "bit:\n\n| Corner | High (ps) | Low (ps) |\n|---|---:|---:|\n";
  for (const auto& model : corners)
    out << "| " << model.corner.name << " | " << fixed(model.minPulseHighNs * 1000, 1) << " | "
        << fixed(model.minPulseLowNs * 1000, 1) << " |\n";
  for (const auto& model : corners)
    for (const auto& constraint : model.constraints)
      for (bool dataRises : {true, false}) {
        out << "\n" << (constraint.setup ? "Setup" : "Hold") << " (ps), data " << (dataRises ? "rising" : "falling")
            << ", " << (constraint.clockEdge == Edge::Rise ? "rising" : "falling") << " clock, at " << model.corner.name
            << ":\n\n";
        out << "| Clock (ns) \\ data (ns) |";
        for (double slew : slews) out << " " << general(slew) << " |";
        out << "\n|---|";
        for (std::size_t j = 0; j < slews.size(); ++j) out << "---:|";
        out << "\n";
        const Table& values = dataRises ? constraint.rise : constraint.fall;
        for (std::size_t i = 0; i < slews.size(); ++i) {
          out << "| " << general(slews[i]) << " |";
          for (double value : values[i]) out << " " << fixed(value * 1000, 1) << " |";
          out << "\n";
        }
      }
}

}  // namespace

std::string datasheetText(const std::vector<CellModel>& corners, const std::string& generator,
                          const std::string& deckPattern) {
  if (corners.empty()) throw std::runtime_error("a datasheet needs at least one corner");
  const CellModel& typical = corners.front();
  const CellCard& card = typical.card;
  std::ostringstream out;
  out << "<!-- Written by " << generator << " from " << card.source << " and the decks named below; do not edit. -->\n";
  out << "# " << card.name << "\n\n";
  out << card.summary << ". The cell is " << fixed(typical.areaUm2, 4) << " um2, from its LEF abstract.\n";

  // PINS
  out << "\n## Pins\n\n| Pin | Direction | Function |\n|---|---|---|\n";
  for (const auto& pin : card.pins)
    out << "| " << pin.name << " | " << (pin.direction == Direction::Input ? "input" : "output") << " | "
        << (pin.function ? pin.function->liberty()
                         : card.kind == CellKind::Flop && pin.name == card.flop.output
                               ? "takes " + card.flop.data + " at both edges of " + card.flop.clock
                               : "")
        << " |\n";
  for (const auto& supply : card.supplies) out << "| " << supply.name << " | supply | " << supply.type << " |\n";

  // CORNERS
  out << "\n## Corners\n\n| Corner | Conditions | Deck |\n|---|---|---|\n";
  for (const auto& model : corners)
    out << "| " << model.corner.name << " | " << model.corner.process << ", " << general(model.corner.vdd) << " V, "
        << general(model.corner.temp) << " C | " << deck(deckPattern, model) << " |\n";
  out << "\nEvery figure below was measured by emchar in the deck of its corner, on the netlist that `signoff extract` "
         "wrote, when `make lib` last ran.\n";

  const bool timed = !typical.arcs.empty();
  if (timed) {
    const bool paired = card.outputPair.has_value();
    const std::string slew = general(card.stated.slewNs) + " ns input slew";
    const std::string point = slew + (paired ? ", " : " and ") + loadsText(card, typical.figures.arcOutput);

    // INPUT CAPACITANCE, in the side state that model.cpp and flop_model.cpp take
    out << "\n## Input capacitance\n\nCharge drawn from the input's source over its swing, at ";
    const bool sides = card.inputs().size() - card.pairs.size() > 1;
    const std::string firstMoving = " or, where the pin would then move no output, in the first state counted up from "
                                    "there that lets it.";
    if (card.kind == CellKind::Flop)
      out << point << ". " << card.flop.clock << "'s figures are taken at the edge that stores 1 (" << card.flop.data
          << " high, " << card.flop.output << " rising from 0), and " << card.flop.data
          << "'s are the larger of its edges with " << card.flop.clock << " held low and with it held high.";
    else if (paired)
      out << slew << ", " << loadsText(card, card.outputPair->first)
          << ". The two inputs of a pair swing together, in opposite directions."
          << (sides ? " Every other pair is held at 0 (true input low, complement high)" + firstMoving : "");
    else
      out << point << (sides ? ", with every other input low" + firstMoving : ".");
    out << "\n\n";
    out << "| Pin | Corner | Rise (fF) | Fall (fF) |\n|---|---|---:|---:|\n";
    for (const auto& input : card.inputs())
      for (const auto& model : corners) {
        const PinCapacitance& capacitance = model.capacitance.at(input);
        out << "| " << input << " | " << model.corner.name << " | " << fixed(capacitance.rise * 1000, 3) << " | "
            << fixed(capacitance.fall * 1000, 3) << " |\n";
      }

    // FIGURES OF MERIT
    out << "\n## Power, delay and figures of merit\n\n";
    if (card.kind == CellKind::Flop)
      out << (card.flop.constraints
                  ? "D is the least D to Q delay, the setup plus clock-to-Q of the slower clock edge and data edge, at "
                  : "D is the slower clock-to-Q of the two clock edges and two data edges, with no setup, since this "
                    "characterisation ran no constraint searches, at ")
          << point << ". P is the average power drawn from the supplies while " << card.flop.clock << " runs at "
          << general(card.stated.frequencyMhz) << " MHz and " << card.flop.data
          << " changes once each half period, so that both edges store a new bit; it includes the load's CV2 and the "
             "mean leakage. ";
    else if (paired)
      out << "D is the delay of the slowest arc at its slower output edge, at " << point
          << ". P is the average power drawn from the supplies while that arc's input and its partner toggle at "
          << general(card.stated.frequencyMhz)
          << " MHz (one rise and one fall each period) and the other inputs hold the arc's side state; it includes the "
             "CV2 of both outputs' loads, each of which rises once a period, and the leakage. ";
    else
      out << "D is the delay of the slowest arc at its slower output edge, at " << point
          << ". P is the average power drawn from the supplies while that arc's input toggles at "
          << general(card.stated.frequencyMhz)
          << " MHz (one rise and one fall each period) and the other inputs hold the arc's side state; it includes the "
             "load's CV2 and the leakage. ";
    out << "PDP = P·D, EDP = P·D·D and PEP = P·P·D, as section III of \"Design of Double "
           "Latch-Multiplexed Outputs Paradigm Based Power Gated Dual Edge Triggering Flip-Flop\" defines them.\n\n";
    out << "| Figure | Unit |";
    for (const auto& model : corners) out << " " << model.corner.name << " |";
    out << "\n|---|---|";
    for (std::size_t c = 0; c < corners.size(); ++c) out << "---:|";
    out << "\n| D, " << typical.figures.arcInput << " to " << typical.figures.arcOutput << " | ps |";
    for (const auto& model : corners)
      out << " " << fixed(model.figures.delayNs * 1000, 2) << " (" << model.figures.arcEdge << ") |";
    if (card.kind == CellKind::Flop && card.flop.constraints) {
      out << "\n| setup in D | ps |";
      for (const auto& model : corners) out << " " << fixed(model.figures.setupNs * 1000, 2) << " |";
      out << "\n| clock-to-Q in D | ps |";
      for (const auto& model : corners) out << " " << fixed(model.figures.clockToQNs * 1000, 2) << " |";
    }
    out << "\n| Energy per period | fJ |";
    for (const auto& model : corners) out << " " << fixed(model.figures.cycleEnergyFj, 3) << " |";
    out << "\n| P | uW |";
    for (const auto& model : corners) out << " " << fixed(model.figures.powerUw, 4) << " |";
    out << "\n| PDP | fJ |";
    for (const auto& model : corners) out << " " << figure(model.figures.pdpFj()) << " |";
    out << "\n| EDP | 1e-24 J·s |";
    for (const auto& model : corners) out << " " << figure(model.figures.edpFjNs()) << " |";
    out << "\n| PEP | 1e-21 W·J |";
    for (const auto& model : corners) out << " " << figure(model.figures.pepFjUw()) << " |";
    out << "\n";

    // TABLES
    for (std::size_t a = 0; a < typical.arcs.size(); ++a) {
      const TimingArc& arc = typical.arcs[a];
      if (arc.clockEdge) {
        out << "\n## " << arc.input << " to " << arc.output << " at the " << (*arc.clockEdge == Edge::Rise ? "rising" : "falling") << " edge\n\n";
        out << "Delays run from 50% of the clock to 50% of the output, slews from 20% to 80%, each with the data "
               "set up long before. Energy is drawn from the supplies, less leakage and, on the output's rise, the "
               "load's CV2.\n";
      } else if (!arc.mirrorOf.empty()) {
        out << "\n## " << arc.input << " to " << arc.output << "\n\n";
        out << "The arc is " << senseName(arc.sense) << ". " << arc.input << " switches with " << arc.mirrorOf
            << " in every transient, so the arc takes the tables of " << arc.mirrorOf << " to " << arc.output << ".\n";
        continue;
      } else if (!arc.relatedOutput.empty()) {
        std::string loads;
        for (double load : card.grid.complementLoadPf) loads += (loads.empty() ? "" : ", ") + general(load * 1000);
        out << "\n## " << arc.input << " to " << arc.output << "\n\n";
        out << "The arc is " << senseName(arc.sense) << ". Delays run from 50% of the input to 50% of the output, "
               "slews from 20% to 80%, and each table gives the slowest side state. Delays and slews are given for "
            << arc.relatedOutput << " at each of " << loads << " fF, the third index of the Liberty tables, because "
            << arc.output << " rises only once " << arc.relatedOutput << " has fallen. Energy is given with "
            << arc.relatedOutput << " at " << general(card.stated.complementLoadPf * 1000)
            << " fF, and is drawn from the supplies, less leakage and the CV2 of the output load that rises ("
            << arc.output << "'s on its rise, " << arc.relatedOutput << "'s on its fall).\n";
      } else {
        out << "\n## " << arc.input << " to " << arc.output << "\n\n";
        out << "The arc is " << senseName(arc.sense) << ". Delays run from 50% of the input to 50% of the output, "
               "slews from 20% to 80%, and each table gives the slowest side state. Energy is drawn from the supplies, "
               "less leakage and, on the output's rise, the load's CV2.\n";
      }
      if (!arc.relatedOutput.empty()) {
        for (const auto& model : corners) {
          const TimingArc& own = model.arcs.at(a);
          for (std::size_t k = 0; k < card.grid.complementLoadPf.size(); ++k) {
            const std::string partner =
                ", " + arc.relatedOutput + " at " + general(card.grid.complementLoadPf[k] * 1000) + " fF";
            grid(out, "Delay, output rising (ps)" + partner, model, slice(own.cellRiseCube, k), 1000, 2, deckPattern);
            grid(out, "Delay, output falling (ps)" + partner, model, slice(own.cellFallCube, k), 1000, 2, deckPattern);
            grid(out, "Slew, output rising (ps)" + partner, model, slice(own.riseTransitionCube, k), 1000, 2,
                 deckPattern);
            grid(out, "Slew, output falling (ps)" + partner, model, slice(own.fallTransitionCube, k), 1000, 2,
                 deckPattern);
          }
          const std::string stated =
              ", " + arc.relatedOutput + " at " + general(card.stated.complementLoadPf * 1000) + " fF";
          grid(out, "Energy, output rising (fJ)" + stated, model, own.risePower, 1000, 3, deckPattern);
          grid(out, "Energy, output falling (fJ)" + stated, model, own.fallPower, 1000, 3, deckPattern);
        }
        continue;
      }
      for (const auto& model : corners) {
        const TimingArc& own = model.arcs.at(a);
        grid(out, "Delay, output rising (ps)", model, own.cellRise, 1000, 2, deckPattern);
        grid(out, "Delay, output falling (ps)", model, own.cellFall, 1000, 2, deckPattern);
        grid(out, "Slew, output rising (ps)", model, own.riseTransition, 1000, 2, deckPattern);
        grid(out, "Slew, output falling (ps)", model, own.fallTransition, 1000, 2, deckPattern);
        grid(out, "Energy, output rising (fJ)", model, own.risePower, 1000, 3, deckPattern);
        grid(out, "Energy, output falling (fJ)", model, own.fallPower, 1000, 3, deckPattern);
      }
    }
    if (card.kind == CellKind::Flop && card.flop.constraints) constraints(out, corners);
  } else {
    out << "\n## Power and delay\n\nNo output of the cell ever switches, so it has no delay, no switching energy and "
           "no PDP, EDP or PEP. Its power is its leakage.\n";
  }

  // LEAKAGE
  out << "\n## Leakage\n\n"
      << (card.kind == CellKind::Flop
              ? "Mean power from " + general(flopLeakageFromNs) + " to " + general(flopLeakageToNs) +
                    " ns after the clock edge that stored the state, with the inputs then held."
              : std::string("Power drawn from the supplies with the inputs held, each output at its level."))
      << "\n\n";
  out << "| Inputs |";
  for (const auto& model : corners) out << " " << model.corner.name << " (nW) |";
  out << "\n|---|";
  for (std::size_t c = 0; c < corners.size(); ++c) out << "---:|";
  out << "\n";
  for (std::size_t s = 0; s < typical.leakage.size(); ++s) {
    out << "| " << stateText(typical.leakage[s].inputs) << " |";
    for (const auto& model : corners) out << " " << figure(model.leakage.at(s).nanowatts) << " |";
    out << "\n";
  }
  if (typical.leakage.size() > 1) {
    out << "| worst state |";
    for (const auto& model : corners) out << " " << stateText(model.worstLeakage().inputs) << " |";
    out << "\n| mean |";
    for (const auto& model : corners) out << " " << figure(model.meanLeakage()) << " |";
    out << "\n";
  }
  return out.str();
}

}  // namespace emcasc::chr
