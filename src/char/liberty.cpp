#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "writers.hpp"

namespace emcasc::chr {

namespace {

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string list(const std::vector<double>& values) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
  return text;
}

std::string whenText(const std::map<std::string, bool>& inputs) {
  std::string text;
  for (const auto& [name, value] : inputs) text += (text.empty() ? "" : "&") + std::string(value ? "" : "!") + name;
  return text;
}

void table(std::ostringstream& out, const std::string& indent, const std::string& group, const std::string& tmpl,
           const Grid& grid, const Table& values) {
  out << indent << group << " (\"" << tmpl << "\") {\n";
  out << indent << "  index_1 (\"" << list(grid.slewNs) << "\");\n";
  out << indent << "  index_2 (\"" << list(grid.loadPf) << "\");\n";
  out << indent << "  values (";
  for (std::size_t i = 0; i < values.size(); ++i) {
    out << (i ? ", \\\n" + indent + "          " : "") << "\"" << list(values[i]) << "\"";
  }
  out << ");\n" << indent << "}\n";
}

// Rows run over the first two indices, the third fastest within each row.
void cube(std::ostringstream& out, const std::string& indent, const std::string& group, const Grid& grid,
          const Cube& values) {
  out << indent << group << " (\"emcasc_delay_7x7x3\") {\n";
  out << indent << "  index_1 (\"" << list(grid.slewNs) << "\");\n";
  out << indent << "  index_2 (\"" << list(grid.loadPf) << "\");\n";
  out << indent << "  index_3 (\"" << list(grid.complementLoadPf) << "\");\n";
  out << indent << "  values (";
  bool first = true;
  for (const auto& table : values)
    for (const auto& row : table) {
      out << (first ? "" : ", \\\n" + indent + "          ") << "\"" << list(row) << "\"";
      first = false;
    }
  out << ");\n" << indent << "}\n";
}

double tableMax(const Table& values) {
  double most = 0;
  for (const auto& row : values)
    for (double value : row) most = std::max(most, value);
  return most;
}

double tableMax(const Cube& values) {
  double most = 0;
  for (const auto& table : values) most = std::max(most, tableMax(table));
  return most;
}

// Opens an input pin's group with its capacitance, slew limit and supplies.
void inputPin(std::ostringstream& out, const CellModel& model, const std::string& name, bool clock) {
  const CellCard& card = model.card;
  const PinCapacitance& capacitance = model.capacitance.at(name);
  out << "    pin (\"" << name << "\") {\n";
  out << "      direction : input;\n";
  if (clock) out << "      clock : true;\n";
  out << "      capacitance : " << number(capacitance.mean()) << ";\n";
  out << "      rise_capacitance : " << number(capacitance.rise) << ";\n";
  out << "      fall_capacitance : " << number(capacitance.fall) << ";\n";
  out << "      max_transition : " << number(card.grid.slewNs.back()) << ";\n";
  out << "      related_power_pin : \"" << card.supplyOf("primary_power") << "\";\n";
  out << "      related_ground_pin : \"" << card.supplyOf("primary_ground") << "\";\n";
}

void pgPins(std::ostringstream& out, const CellCard& card) {
  std::string nwell = card.supplyOf("nwell");
  std::string pwell = card.supplyOf("pwell");
  for (const auto& supply : card.supplies) {
    out << "    pg_pin (\"" << supply.name << "\") {\n";
    out << "      pg_type : " << supply.type << ";\n";
    out << "      voltage_name : \"" << supply.name << "\";\n";
    if (supply.type == "primary_power" && !nwell.empty()) out << "      related_bias_pin : \"" << nwell << "\";\n";
    if (supply.type == "primary_ground" && !pwell.empty()) out << "      related_bias_pin : \"" << pwell << "\";\n";
    if (supply.type == "nwell" || supply.type == "pwell") out << "      physical_connection : device_layer;\n";
    out << "    }\n";
  }
}

void constraintTable(std::ostringstream& out, const std::string& indent, const std::string& group,
                     const std::vector<double>& slews, const Table& values) {
  out << indent << group << " (\"emcasc_constraint_3x3\") {\n";
  out << indent << "  index_1 (\"" << list(slews) << "\");\n";
  out << indent << "  index_2 (\"" << list(slews) << "\");\n";
  out << indent << "  values (";
  for (std::size_t i = 0; i < values.size(); ++i)
    out << (i ? ", \\\n" + indent + "          " : "") << "\"" << list(values[i]) << "\"";
  out << ");\n" << indent << "}\n";
}

void scalar(std::ostringstream& out, const std::string& indent, const std::string& group, double value) {
  out << indent << group << " (scalar) {\n" << indent << "  values (\"" << number(value) << "\");\n" << indent << "}\n";
}

void flopCell(std::ostringstream& out, const CellModel& model) {
  const CellCard& card = model.card;
  const Flop& flop = card.flop;
  const std::string power = card.supplyOf("primary_power");
  const std::string ground = card.supplyOf("primary_ground");

  // STATE: Q takes D at either clock edge and holds it while the clock is still
  out << "    statetable (\"" << flop.clock << " " << flop.data << "\", \"IQ\") {\n";
  out << "      table : \"R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N\";\n";
  out << "    }\n";

  // LEAKAGE
  out << "    cell_leakage_power : " << number(model.meanLeakage()) << ";\n";
  for (const auto& state : model.leakage) {
    out << "    leakage_power () {\n";
    out << "      when : \"" << whenText(state.inputs) << "\";\n";
    out << "      value : " << number(state.nanowatts) << ";\n";
    out << "    }\n";
  }

  // CLOCK
  inputPin(out, model, flop.clock, true);
  if (flop.constraints) {
    out << "      timing () {\n";
    out << "        related_pin : \"" << flop.clock << "\";\n";
    out << "        timing_type : min_pulse_width;\n";
    scalar(out, "        ", "rise_constraint", model.minPulseHighNs);
    scalar(out, "        ", "fall_constraint", model.minPulseLowNs);
    out << "      }\n";
  }
  out << "      internal_power () {\n";
  for (const auto& [group, values] : {std::make_pair("rise_power", &model.clockRisePower),
                                      std::make_pair("fall_power", &model.clockFallPower)}) {
    out << "        " << group << " (\"emcasc_input_7\") {\n";
    out << "          index_1 (\"" << list(card.grid.slewNs) << "\");\n";
    out << "          values (\"" << list(*values) << "\");\n";
    out << "        }\n";
  }
  out << "      }\n    }\n";

  // DATA, with setup and hold at both clock edges
  inputPin(out, model, flop.data, false);
  for (const auto& constraint : model.constraints) {
    out << "      timing () {\n";
    out << "        related_pin : \"" << flop.clock << "\";\n";
    out << "        timing_type : " << (constraint.setup ? "setup_" : "hold_")
        << (constraint.clockEdge == Edge::Rise ? "rising" : "falling") << ";\n";
    constraintTable(out, "        ", "rise_constraint", flop.constraintSlewNs, constraint.rise);
    constraintTable(out, "        ", "fall_constraint", flop.constraintSlewNs, constraint.fall);
    out << "      }\n";
  }
  out << "      internal_power () {\n";
  scalar(out, "        ", "rise_power", model.dataRisePower);
  scalar(out, "        ", "fall_power", model.dataFallPower);
  out << "      }\n    }\n";

  // OUTPUT
  out << "    pin (\"" << flop.output << "\") {\n";
  out << "      direction : output;\n";
  out << "      state_function : \"IQ\";\n";
  out << "      power_down_function : \"(!" << power << " + " << ground << ")\";\n";
  out << "      related_power_pin : \"" << power << "\";\n      related_ground_pin : \"" << ground << "\";\n";
  double slowest = 0;
  for (const auto& arc : model.arcs) slowest = std::max({slowest, tableMax(arc.riseTransition), tableMax(arc.fallTransition)});
  out << "      max_capacitance : " << number(card.grid.loadPf.back()) << ";\n";
  out << "      max_transition : " << number(slowest) << ";\n";
  for (const auto& arc : model.arcs) {
    out << "      timing () {\n";
    out << "        related_pin : \"" << arc.input << "\";\n";
    out << "        timing_type : " << (*arc.clockEdge == Edge::Rise ? "rising_edge" : "falling_edge") << ";\n";
    table(out, "        ", "cell_rise", "emcasc_delay_7x7", card.grid, arc.cellRise);
    table(out, "        ", "rise_transition", "emcasc_delay_7x7", card.grid, arc.riseTransition);
    table(out, "        ", "cell_fall", "emcasc_delay_7x7", card.grid, arc.cellFall);
    table(out, "        ", "fall_transition", "emcasc_delay_7x7", card.grid, arc.fallTransition);
    out << "      }\n";
  }
  // Liberty takes one table for both clock edges, so each entry is the larger.
  TimingArc worst = model.arcs.at(0);
  for (const auto& arc : model.arcs)
    for (std::size_t i = 0; i < worst.risePower.size(); ++i)
      for (std::size_t j = 0; j < worst.risePower[i].size(); ++j) {
        worst.risePower[i][j] = std::max(worst.risePower[i][j], arc.risePower[i][j]);
        worst.fallPower[i][j] = std::max(worst.fallPower[i][j], arc.fallPower[i][j]);
      }
  out << "      internal_power () {\n";
  out << "        related_pin : \"" << flop.clock << "\";\n";
  table(out, "        ", "rise_power", "emcasc_energy_7x7", card.grid, worst.risePower);
  table(out, "        ", "fall_power", "emcasc_energy_7x7", card.grid, worst.fallPower);
  out << "      }\n    }\n";
}

void cell(std::ostringstream& out, const CellModel& model) {
  const CellCard& card = model.card;
  const std::string power = card.supplyOf("primary_power");
  const std::string ground = card.supplyOf("primary_ground");
  out << "  cell (\"" << card.name << "\") {\n";
  out << "    area : " << number(model.areaUm2) << ";\n";
  if (!card.footprint.empty()) out << "    cell_footprint : \"" << card.footprint << "\";\n";
  pgPins(out, card);
  if (!card.hasLogic()) {
    out << "  }\n";
    return;
  }
  if (card.kind == CellKind::Flop) {
    flopCell(out, model);
    out << "  }\n";
    return;
  }

  // LEAKAGE
  out << "    cell_leakage_power : " << number(model.meanLeakage()) << ";\n";
  if (!card.inputs().empty())
    for (const auto& state : model.leakage) {
      out << "    leakage_power () {\n";
      out << "      when : \"" << whenText(state.inputs) << "\";\n";
      out << "      value : " << number(state.nanowatts) << ";\n";
      out << "    }\n";
    }

  // INPUTS
  for (const auto& input : card.inputs()) {
    inputPin(out, model, input, false);
    out << "    }\n";
  }

  // OUTPUTS
  for (const auto& output : card.outputs()) {
    const Function& function = *card.pin(output).function;
    out << "    pin (\"" << output << "\") {\n";
    out << "      direction : output;\n";
    out << "      function : \"" << function.liberty() << "\";\n";
    out << "      power_down_function : \"(!" << power << " + " << ground << ")\";\n";
    out << "      related_power_pin : \"" << power << "\";\n";
    out << "      related_ground_pin : \"" << ground << "\";\n";
    bool timed = false;
    double slowest = 0;
    for (const auto& arc : model.arcs)
      if (arc.output == output) {
        timed = true;
        slowest = std::max({slowest, tableMax(arc.riseTransition), tableMax(arc.fallTransition)});
        if (!arc.relatedOutput.empty())
          slowest = std::max({slowest, tableMax(arc.riseTransitionCube), tableMax(arc.fallTransitionCube)});
      }
    if (timed) {
      out << "      max_capacitance : " << number(card.grid.loadPf.back()) << ";\n";
      out << "      max_transition : " << number(slowest) << ";\n";
    }
    for (const auto& arc : model.arcs) {
      if (arc.output != output) continue;
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc.input << "\";\n";
      if (!arc.relatedOutput.empty()) out << "        related_output_pin : \"" << arc.relatedOutput << "\";\n";
      out << "        timing_sense : " << senseName(arc.sense) << ";\n";
      out << "        timing_type : combinational;\n";
      if (!arc.relatedOutput.empty()) {
        cube(out, "        ", "cell_rise", card.grid, arc.cellRiseCube);
        cube(out, "        ", "rise_transition", card.grid, arc.riseTransitionCube);
        cube(out, "        ", "cell_fall", card.grid, arc.cellFallCube);
        cube(out, "        ", "fall_transition", card.grid, arc.fallTransitionCube);
      } else {
        table(out, "        ", "cell_rise", "emcasc_delay_7x7", card.grid, arc.cellRise);
        table(out, "        ", "rise_transition", "emcasc_delay_7x7", card.grid, arc.riseTransition);
        table(out, "        ", "cell_fall", "emcasc_delay_7x7", card.grid, arc.cellFall);
        table(out, "        ", "fall_transition", "emcasc_delay_7x7", card.grid, arc.fallTransition);
      }
      out << "      }\n";
    }
    // Energy stays 2-D: OpenSTA 3.1.0's report_power stops on a related_out axis (Critical 226, InternalPower.cc).

    for (const auto& arc : model.arcs) {
      if (arc.output != output) continue;
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << arc.input << "\";\n";
      table(out, "        ", "rise_power", "emcasc_energy_7x7", card.grid, arc.risePower);
      table(out, "        ", "fall_power", "emcasc_energy_7x7", card.grid, arc.fallPower);
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
}

}  // namespace

std::string libertyText(const std::string& library, const Corner& corner, const std::vector<CellModel>& cells,
                        const std::string& generator) {
  std::ostringstream out;
  out << "/* Written by " << generator << " from the cell cards and ngspice runs at " << corner.name
      << "; do not edit. */\n";
  out << "library (\"" << library << "\") {\n";
  out << "  technology (cmos);\n";
  out << "  delay_model : table_lookup;\n";
  out << "  time_unit : \"1ns\";\n";
  out << "  voltage_unit : \"1V\";\n";
  out << "  current_unit : \"1mA\";\n";
  out << "  pulling_resistance_unit : \"1kohm\";\n";
  out << "  leakage_power_unit : \"1nW\";\n";
  out << "  capacitive_load_unit (1, pf);\n";
  out << "  default_cell_leakage_power : 0;\n";
  out << "  default_fanout_load : 1;\n";
  out << "  default_inout_pin_cap : 0;\n";
  out << "  default_input_pin_cap : 0;\n";
  out << "  default_output_pin_cap : 0;\n";
  out << "  default_max_transition : 1.5;\n";
  out << "  input_threshold_pct_rise : 50;\n";
  out << "  input_threshold_pct_fall : 50;\n";
  out << "  output_threshold_pct_rise : 50;\n";
  out << "  output_threshold_pct_fall : 50;\n";
  out << "  slew_lower_threshold_pct_rise : 20;\n";
  out << "  slew_lower_threshold_pct_fall : 20;\n";
  out << "  slew_upper_threshold_pct_rise : 80;\n";
  out << "  slew_upper_threshold_pct_fall : 80;\n";
  out << "  slew_derate_from_library : 1;\n";
  out << "  nom_process : 1;\n";
  out << "  nom_temperature : " << number(corner.temp) << ";\n";
  out << "  nom_voltage : " << number(corner.vdd) << ";\n";
  out << "  operating_conditions (\"" << corner.conditions() << "\") {\n";
  out << "    process : 1;\n";
  out << "    temperature : " << number(corner.temp) << ";\n";
  out << "    voltage : " << number(corner.vdd) << ";\n";
  out << "  }\n";
  out << "  default_operating_conditions : \"" << corner.conditions() << "\";\n";
  out << "  voltage_map (\"VPWR\", " << number(corner.vdd) << ");\n";
  out << "  voltage_map (\"VGND\", 0);\n";
  out << "  voltage_map (\"VPB\", " << number(corner.vdd) << ");\n";
  out << "  voltage_map (\"VNB\", 0);\n";
  out << "  lu_table_template (\"emcasc_delay_7x7\") {\n";
  out << "    variable_1 : input_net_transition;\n";
  out << "    variable_2 : total_output_net_capacitance;\n";
  out << "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n";
  out << "    index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n";
  out << "  }\n";
  bool flops = false;
  bool paired = false;
  for (const auto& model : cells) {
    flops = flops || model.card.kind == CellKind::Flop;
    paired = paired || model.card.outputPair;
  }
  if (paired) {
    out << "  lu_table_template (\"emcasc_delay_7x7x3\") {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    variable_3 : related_out_total_output_net_capacitance;\n";
    out << "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n";
    out << "    index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n";
    out << "    index_3 (\"1, 2, 3\");\n";
    out << "  }\n";
  }
  if (flops) {
    out << "  lu_table_template (\"emcasc_constraint_3x3\") {\n";
    out << "    variable_1 : related_pin_transition;\n";
    out << "    variable_2 : constrained_pin_transition;\n";
    out << "    index_1 (\"1, 2, 3\");\n";
    out << "    index_2 (\"1, 2, 3\");\n";
    out << "  }\n";
    out << "  power_lut_template (\"emcasc_input_7\") {\n";
    out << "    variable_1 : input_transition_time;\n";
    out << "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n";
    out << "  }\n";
  }
  out << "  power_lut_template (\"emcasc_energy_7x7\") {\n";
  out << "    variable_1 : input_transition_time;\n";
  out << "    variable_2 : total_output_net_capacitance;\n";
  out << "    index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n";
  out << "    index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n";
  out << "  }\n";
  for (const auto& model : cells) {
    out << "\n";
    cell(out, model);
  }
  out << "}\n";
  return out.str();
}

double lefArea(const std::string& lefText, const std::string& cellName) {
  std::istringstream stream(lefText);
  std::string line;
  bool inside = false;
  while (std::getline(stream, line)) {
    std::istringstream words(line);
    std::string first;
    if (!(words >> first)) continue;
    if (first == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cellName;
      continue;
    }
    if (inside && first == "SIZE") {
      double width = 0, height = 0;
      std::string by, end;
      if (!(words >> width >> by >> height >> end) || by != "BY" || end != ";" || !(width > 0) || !(height > 0))
        throw std::runtime_error("the LEF of " + cellName + " has a garbled SIZE line: " + line);
      return std::round(width * height * 1e6) / 1e6;
    }
  }
  throw std::runtime_error("the LEF has no SIZE for MACRO " + cellName);
}

}  // namespace emcasc::chr
