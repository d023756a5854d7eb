#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "writers.hpp"

namespace emcasc::chr {

namespace {

std::string delay(double nanoseconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4f", nanoseconds);
  return text;
}

}  // namespace

std::string verilogText(const CellModel& typical, const std::string& generator, const std::string& libertyPath) {
  const CellCard& card = typical.card;
  std::ostringstream out;
  out << "// Written by " << generator << " from " << card.source;
  if (!typical.arcs.empty()) out << " and " << libertyPath;
  out << "; do not edit.\n";
  out << "`timescale 1ns / 1ps\n";
  out << "`celldefine\n";

  // PORTS
  std::vector<std::string> signals;
  for (const auto& output : card.outputs()) signals.push_back(output);
  for (const auto& input : card.inputs()) signals.push_back(input);
  out << "module " << card.name << " (\n";
  for (std::size_t i = 0; i < signals.size(); ++i) out << "    " << signals[i] << (i + 1 < signals.size() ? ",\n" : "\n");
  out << "`ifdef USE_POWER_PINS\n";
  for (std::size_t i = 0; i < card.supplies.size(); ++i) {
    bool first = i == 0;
    out << "    " << (first && !signals.empty() ? ", " : first ? "" : ", ") << card.supplies[i].name << "\n";
  }
  out << "`endif\n";
  out << ");\n";
  for (const auto& output : card.outputs()) out << "    output " << output << ";\n";
  for (const auto& input : card.inputs()) out << "    input " << input << ";\n";
  out << "`ifdef USE_POWER_PINS\n";
  for (const auto& supply : card.supplies) out << "    inout " << supply.name << ";\n";
  if (card.hasLogic())
    out << "    wire powered = (" << card.supplyOf("primary_power") << " === 1'b1) && (" << card.supplyOf("primary_ground")
        << " === 1'b0);\n";
  out << "`else\n";
  for (const auto& supply : card.supplies) {
    bool high = supply.type == "primary_power" || supply.type == "nwell";
    out << "    " << (high ? "supply1 " : "supply0 ") << supply.name << ";\n";
  }
  if (card.hasLogic()) out << "    wire powered = 1'b1;\n";
  out << "`endif\n";

  // STATE: both clock edges store D
  if (card.kind == CellKind::Flop) {
    const Flop& flop = card.flop;
    out << "\n    reg state;\n";
    out << "    always @(posedge " << flop.clock << " or negedge " << flop.clock << ") state <= " << flop.data << ";\n";
    out << "    assign " << flop.output << " = powered ? state : 1'bx;\n";
  }

  // FUNCTION
  // A dual-rail cell gives x unless every input pair is complementary.
  if (card.kind != CellKind::Flop && card.hasLogic()) {
    out << "\n";
    std::string condition = "powered";
    if (!card.pairs.empty()) {
      condition = "(powered";
      for (const auto& [input, partner] : card.pairs) condition += " && (" + input + " ^ " + partner + ")";
      condition += ")";
    }
    for (const auto& output : card.outputs())
      out << "    assign " << output << " = " << condition << " ? " << card.pin(output).function->verilog()
          << " : 1'bx;\n";
  }

  // DELAYS AND CHECKS, at the stated point
  if (card.kind == CellKind::Flop) {
    const Flop& flop = card.flop;
    const std::size_t i = card.stated.slewIndex;
    const std::size_t j = card.stated.loadIndex;
    const std::size_t c = card.stated.constraintIndex;
    out << "\n    specify\n";
    for (const auto& arc : typical.arcs) {
      const char* edge = *arc.clockEdge == Edge::Rise ? "posedge" : "negedge";
      out << "        (" << edge << " " << flop.clock << " => (" << flop.output << " +: " << flop.data << ")) = ("
          << delay(arc.cellRise[i][j]) << ", " << delay(arc.cellFall[i][j]) << ");\n";
    }
    // $setuphold takes the larger limit of the two data edges, and may be negative.
    for (Edge clockEdge : {Edge::Rise, Edge::Fall}) {
      if (!flop.constraints) break;
      double setup = 0, hold = 0;
      bool haveSetup = false, haveHold = false;
      for (const auto& constraint : typical.constraints) {
        if (constraint.clockEdge != clockEdge) continue;
        double value = std::max(constraint.rise[c][c], constraint.fall[c][c]);
        if (constraint.setup) {
          setup = value;
          haveSetup = true;
        } else {
          hold = value;
          haveHold = true;
        }
      }
      if (!haveSetup || !haveHold) throw std::runtime_error(card.name + ": a clock edge lacks setup or hold");
      out << "        $setuphold(" << (clockEdge == Edge::Rise ? "posedge " : "negedge ") << flop.clock << ", "
          << flop.data << ", " << delay(setup) << ", " << delay(hold) << ");\n";
    }
    // Yosys has no $width rule, so its read of the model skips them.
    if (flop.constraints) {
      out << "`ifndef YOSYS\n";
      out << "        $width(posedge " << flop.clock << ", " << delay(typical.minPulseHighNs) << ");\n";
      out << "        $width(negedge " << flop.clock << ", " << delay(typical.minPulseLowNs) << ");\n";
      out << "`endif\n";
    }
    out << "    endspecify\n";
  } else if (!typical.arcs.empty()) {
    const std::size_t i = card.stated.slewIndex;
    const std::size_t j = card.stated.loadIndex;
    out << "\n    specify\n";
    for (const auto& arc : typical.arcs) {
      if (!(arc.cellRise[i][j] > 0) || !(arc.cellFall[i][j] > 0))
        throw std::runtime_error(card.name + ": the delay of " + arc.input + " to " + arc.output +
                                 " at the stated point is not positive, so specify cannot hold it");
      out << "        (" << arc.input << " => " << arc.output << ") = (" << delay(arc.cellRise[i][j]) << ", "
          << delay(arc.cellFall[i][j]) << ");\n";
    }
    out << "    endspecify\n";
  }
  out << "endmodule\n";
  out << "`endcelldefine\n";
  return out.str();
}

}  // namespace emcasc::chr
