#include <boost/test/unit_test.hpp>

#include <cmath>
#include <sstream>
#include <string>

#include "char/card.hpp"
#include "char/corner.hpp"
#include "char/deck.hpp"
#include "char/function.hpp"
#include "char/model.hpp"
#include "char/plan.hpp"
#include "char/results.hpp"
#include "char/writers.hpp"

using namespace emcasc::chr;

namespace {

const std::string supplies = R"(
[supply]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"
)";

const std::string grid = R"(
[grid]
slew_ns = [0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5]
load_pf = [0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11]

[stated]
slew_ns = 0.1
load_pf = 0.01
frequency_mhz = 100
)";

std::string gateCard(const std::string& name, const std::vector<std::string>& inputs,
                     const std::vector<std::pair<std::string, std::string>>& outputs, const std::string& extra = "") {
  std::ostringstream text;
  text << "name = \"" << name << "\"\nkind = \"combinational\"\nsummary = \"Test gate\"\n" << extra << "\n";
  for (const auto& input : inputs) text << "[[pin]]\nname = \"" << input << "\"\ndirection = \"input\"\n\n";
  for (const auto& [output, function] : outputs)
    text << "[[pin]]\nname = \"" << output << "\"\ndirection = \"output\"\nfunction = \"" << function << "\"\n\n";
  text << supplies << grid;
  return text.str();
}

CellCard inverter() { return parseCard(gateCard("em_inv_1", {"A"}, {{"Y", "!A"}}), "em_inv_1.toml"); }

Corner typical() {
  Corner corner;
  corner.name = "tt";
  corner.process = "tt";
  corner.vdd = 1.8;
  corner.temp = 25;
  return corner;
}

std::string messageOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<std::string> splitKey(const std::string& key) {
  std::istringstream words(key);
  std::vector<std::string> parts;
  std::string word;
  while (words >> word) parts.push_back(word);
  return parts;
}

// Measures as a clean deck prints them: every delay and slew `delay` ns, settled outputs,
// no supply or input charge, no leakage.
// A paired output's keys carry the complement load's index before the edge.
Measures cleanMeasures(const Plan& plan, double delay = 0.05) {
  Measures measures;
  for (const auto& key : plan.expectedKeys()) {
    std::vector<std::string> parts = splitKey(key);
    double value = 0;
    if (parts[0] == "t") {
      const ArcVariant& arc = plan.variants.at(std::stoul(parts[1]) - plan.firstArc);
      bool outputRises = (parts[parts.size() - 2] == "r") == arc.follows;
      char measure = parts.back()[0];
      if (measure == 'd' || measure == 's') value = delay * 1e-9;
      if (measure == 'v') value = outputRises ? plan.corner.vdd : 0;
      if (measure == 'p') value = outputRises ? 0 : plan.corner.vdd;
    } else if (parts[0] == "l" && parts[2] == "o") {
      std::size_t state = std::stoul(parts[1]);
      value = plan.leakage[state].outputs.at(parts[3]) ? plan.corner.vdd : 0;
    } else if (parts[0] == "end") {
      value = 1;
    }
    measures[key] = value;
  }
  return measures;
}

std::string pointKey(std::size_t arc, std::size_t i, std::size_t j, const std::string& edge, const std::string& measure) {
  std::ostringstream key;
  key << "t " << arc << " " << i << " " << j << " " << edge << " " << measure;
  return key.str();
}

std::string logOf(const Measures& measures) {
  std::ostringstream log;
  log << "Circuit: * emchar\n";
  for (const auto& [key, value] : measures) {
    if (key == "end") continue;
    log << "emchar " << key << " " << value << "\n";
  }
  log << "emchar end\n";
  return log.str();
}

}  // namespace

BOOST_AUTO_TEST_SUITE(function)

BOOST_AUTO_TEST_CASE(precedence_follows_liberty) {
  Function function("A&B|!C^D");
  BOOST_CHECK_EQUAL(function.liberty(), "((A&B)|(!C^D))");
  BOOST_CHECK(function.evaluate({{"A", true}, {"B", true}, {"C", true}, {"D", false}}));
  BOOST_CHECK(!function.evaluate({{"A", false}, {"B", true}, {"C", true}, {"D", false}}));
  BOOST_CHECK(function.evaluate({{"A", false}, {"B", true}, {"C", false}, {"D", false}}));
}

BOOST_AUTO_TEST_CASE(other_spellings_read_alike) {
  BOOST_CHECK_EQUAL(Function("A B").liberty(), "(A&B)");
  BOOST_CHECK_EQUAL(Function("A' + B*C").liberty(), "(!A|(B&C))");
  BOOST_CHECK_EQUAL(Function("!(A | B)").verilog(), "~(A | B)");
  BOOST_CHECK_EQUAL(Function("1").verilog(), "1'b1");
  BOOST_CHECK(Function("0").isConstant());
  BOOST_CHECK(Function("A_N ^ B").inputs() == (std::set<std::string>{"A_N", "B"}));
}

BOOST_AUTO_TEST_CASE(garbled_functions_fail) {
  for (const char* text : {"", "A&", "(A|B", "A)", "A$B", "!"})
    BOOST_CHECK_MESSAGE(!messageOf([&] { Function function(text); }).empty(), text);
  BOOST_CHECK(has(messageOf([] { Function("A&B").evaluate({{"A", true}}); }), "no value for input B"));
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(card)

BOOST_AUTO_TEST_CASE(inverter_card_reads) {
  CellCard card = inverter();
  BOOST_CHECK(card.kind == CellKind::Combinational);
  BOOST_CHECK_EQUAL(card.inputs().size(), 1u);
  BOOST_CHECK_EQUAL(card.pin("Y").function->liberty(), "!A");
  BOOST_REQUIRE_EQUAL(card.supplies.size(), 4u);
  BOOST_CHECK_EQUAL(card.supplies[0].name, "VPWR");
  BOOST_CHECK_EQUAL(card.supplies[3].name, "VNB");
  BOOST_CHECK_EQUAL(card.stated.slewIndex, 3u);
  BOOST_CHECK_EQUAL(card.stated.loadIndex, 3u);
}

BOOST_AUTO_TEST_CASE(stated_point_must_be_on_the_grid) {
  std::string text = gateCard("em_inv_1", {"A"}, {{"Y", "!A"}});
  std::string moved = text;
  moved.replace(moved.find("slew_ns = 0.1\n"), 14, "slew_ns = 0.1000001\n");
  BOOST_CHECK(has(messageOf([&] { parseCard(moved, "card"); }), "stated.slew_ns = 0.1 is not a grid value"));
}

BOOST_AUTO_TEST_CASE(grid_needs_seven_increasing_values) {
  std::string text = gateCard("em_inv_1", {"A"}, {{"Y", "!A"}});
  std::string six = text;
  six.replace(six.find("0.6, 1.5]"), 9, "1.5]");
  BOOST_CHECK(has(messageOf([&] { parseCard(six, "card"); }), "has 6 values, not 7"));
  std::string flat = text;
  flat.replace(flat.find("0.6, 1.5]"), 9, "0.6, 0.6]");
  BOOST_CHECK(has(messageOf([&] { parseCard(flat, "card"); }), "does not increase"));
}

BOOST_AUTO_TEST_CASE(broken_cards_fail) {
  std::string good = gateCard("em_inv_1", {"A"}, {{"Y", "!A"}});
  auto without = [&](const std::string& part) {
    std::string text = good;
    text.erase(text.find(part), part.size());
    return text;
  };
  BOOST_CHECK(has(messageOf([&] { parseCard(without("VGND = \"primary_ground\"\n"), "card"); }), "primary_ground"));
  BOOST_CHECK(has(messageOf([&] { parseCard(without("function = \"!A\"\n"), "card"); }), "output Y has no function"));
  BOOST_CHECK(has(messageOf([&] { parseCard(good + "colour = \"blue\"\n", "card"); }), "unknown key"));
  BOOST_CHECK(has(messageOf([&] { parseCard("name = \"em_inv_1\"\nkind = [", "card"); }), "card: line"));
  BOOST_CHECK(has(messageOf([&] { parseCard(gateCard("em_x", {"A"}, {{"Y", "!B"}}), "card"); }),
                  "reads B, which is not an input"));
  BOOST_CHECK(has(messageOf([&] { parseCard(gateCard("em_x", {"A"}, {{"Y", "!A"}}, "pairs = [[\"A\", \"Y\"]]"), "card"); }),
                  "Y, which is not an input"));
  BOOST_CHECK(has(messageOf([&] { parseCard(gateCard("em_x", {"A"}, {{"Y", "!A"}}, "pairs = [[\"A\", \"Q\"]]"), "card"); }),
                  "pairs names Q, which is not a pin"));
  std::string kind = good;
  kind.replace(kind.find("combinational"), 13, "nokit");
  BOOST_CHECK(has(messageOf([&] { parseCard(kind, "card"); }), "unknown kind 'nokit'"));
}

BOOST_AUTO_TEST_CASE(physical_and_tie_cards_keep_their_rules) {
  std::string tap = "name = \"em_tap_1\"\nkind = \"tap\"\nsummary = \"Tap\"\n[supply]\nVPWR = \"primary_power\"\nVGND = \"primary_ground\"\n";
  BOOST_CHECK(!parseCard(tap, "tap").hasLogic());
  BOOST_CHECK(has(messageOf([&] { parseCard(tap + grid, "tap"); }), "no grid or stated table"));
  std::string tie = "name = \"em_conb_1\"\nkind = \"tie\"\nsummary = \"Tie\"\n[[pin]]\nname = \"HI\"\ndirection = \"output\"\nfunction = \"1\"\n" + supplies;
  BOOST_CHECK(parseCard(tie, "tie").hasLogic());
  std::string moving = tie;
  moving.replace(moving.find("function = \"1\""), 14, "function = \"HI\"");
  BOOST_CHECK(!messageOf([&] { parseCard(moving, "tie"); }).empty());
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(corner)

BOOST_AUTO_TEST_CASE(corners_read_and_name_their_conditions) {
  auto corners = parseCorners(
      "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n"
      "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.60\ntemp = 100\n"
      "[[corner]]\nname = \"cold\"\nprocess = \"ss\"\nvdd = 1.28\ntemp = -40\n",
      "limits");
  BOOST_REQUIRE_EQUAL(corners.size(), 3u);
  BOOST_CHECK_EQUAL(corners[0].conditions(), "tt_025C_1v80");
  BOOST_CHECK_EQUAL(corners[1].conditions(), "ss_100C_1v60");
  BOOST_CHECK_EQUAL(corners[2].conditions(), "ss_n40C_1v28");
}

BOOST_AUTO_TEST_CASE(broken_corners_fail) {
  BOOST_CHECK(has(messageOf([] { parseCorners("kind = \"cells\"\n", "limits"); }), "no [[corner]]"));
  BOOST_CHECK(has(messageOf([] { parseCorners("[[corner]]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 25\n", "limits"); }),
                  "no known process"));
  BOOST_CHECK(has(messageOf([] { parseCorners("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n", "limits"); }), "no vdd"));
  BOOST_CHECK(has(messageOf([] {
                    parseCorners("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n"
                                 "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n",
                                 "limits");
                  }),
                  "listed twice"));
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(plan)

BOOST_AUTO_TEST_CASE(inverter_has_one_falling_arc_and_two_states) {
  Plan plan = makePlan(inverter(), typical());
  BOOST_REQUIRE_EQUAL(plan.variants.size(), 1u);
  BOOST_CHECK(!plan.variants[0].follows);
  BOOST_CHECK_EQUAL(plan.leakage.size(), 2u);
  BOOST_CHECK_EQUAL(plan.expectedKeys().size(), 2u * 2u + 49u * 2u * 5u + 1u);
  Windows windows = plan.windows(3, 3);
  BOOST_CHECK_CLOSE(windows.ramp, 0.1e-9 / 0.6, 1e-9);
  BOOST_CHECK_CLOSE(windows.riseEnd - windows.riseStart, windows.ramp + 1.6e-9, 1e-9);
}

BOOST_AUTO_TEST_CASE(side_states_are_those_that_sensitise) {
  CellCard card = parseCard(gateCard("em_ao", {"A", "B", "C"}, {{"Y", "A&B|C"}}), "card");
  Plan plan = makePlan(card, typical());
  std::size_t fromA = 0;
  for (const auto& variant : plan.variants)
    if (variant.input == "A") {
      ++fromA;
      BOOST_CHECK(variant.side.at("B"));
      BOOST_CHECK(!variant.side.at("C"));
      BOOST_CHECK(variant.follows);
    }
  BOOST_CHECK_EQUAL(fromA, 1u);
  BOOST_CHECK_EQUAL(plan.leakage.size(), 8u);
}

BOOST_AUTO_TEST_CASE(pairs_switch_together_and_limit_the_states) {
  CellCard card = parseCard(gateCard("em_dcvs_xor2_1", {"A", "A_N", "B", "B_N"}, {{"X", "A^B"}, {"X_N", "!(A^B)"}},
                                     "pairs = [[\"A\", \"A_N\"], [\"B\", \"B_N\"]]"),
                            "card");
  Plan plan = makePlan(card, typical());
  BOOST_CHECK_EQUAL(plan.leakage.size(), 4u);
  for (const auto& state : plan.leakage) BOOST_CHECK(state.inputs.at("A") != state.inputs.at("A_N"));
  std::size_t fromA = 0;
  for (const auto& variant : plan.variants) {
    BOOST_CHECK(variant.input == "A" || variant.input == "B");
    if (variant.input == "A" && variant.output == "X") {
      ++fromA;
      BOOST_CHECK_EQUAL(variant.partner, "A_N");
      BOOST_CHECK(variant.side.at("B") != variant.side.at("B_N"));
      BOOST_CHECK_EQUAL(variant.follows, !variant.side.at("B"));
    }
  }
  BOOST_CHECK_EQUAL(fromA, 2u);
  std::string deck = deckText(plan, "/abs/em_dcvs_xor2_1.spice", {"A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "X", "X_N"}, "models.lib");
  BOOST_CHECK(has(deck, "alter @va_n[pulse] = [ 1.8 0 $&rise_start"));
}

BOOST_AUTO_TEST_CASE(tap_cells_are_not_simulated) {
  CellCard tap = parseCard("name = \"em_tap_1\"\nkind = \"tap\"\nsummary = \"Tap\"\n[supply]\nVPWR = \"primary_power\"\nVGND = \"primary_ground\"\n", "tap");
  BOOST_CHECK(has(messageOf([&] { makePlan(tap, typical()); }), "not simulated"));
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(deck)

BOOST_AUTO_TEST_CASE(ports_come_from_the_subckt_line) {
  std::string netlist = "* title\n.subckt em_other X\n.ends\n.subckt em_inv_1 A VGND\n+ VNB VPB VPWR Y\nX0 a b c d e\n.ends\n";
  auto ports = subcktPorts(netlist, "em_inv_1");
  BOOST_CHECK((ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  BOOST_CHECK(has(messageOf([&] { subcktPorts(netlist, "em_buf_4"); }), "no .subckt em_buf_4"));
}

BOOST_AUTO_TEST_CASE(time_step_defaults_and_may_grow_to_a_third_of_the_fastest_ramp) {
  std::string text = gateCard("em_inv_1", {"A"}, {{"Y", "!A"}});
  std::vector<std::string> ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  BOOST_CHECK(has(deckText(makePlan(inverter(), typical()), "x", ports, "m"), "let step = 1.999e-12\n"));
  auto withStep = [&](const std::string& step) {
    std::string card = text;
    card.replace(card.find("[stated]"), 8, "max_step_ps = " + step + "\n\n[stated]");
    return card;
  };
  // The fastest slew is 10 ps, a ramp of 16.67 ps, so the limit is 5.556 ps.
  CellCard longer = parseCard(withStep("4.999"), "card");
  BOOST_CHECK(has(deckText(makePlan(longer, typical()), "x", ports, "m"), "let step = 4.999e-12\n"));
  BOOST_CHECK_NO_THROW(parseCard(withStep("5.55"), "card"));
  BOOST_CHECK(has(messageOf([&] { parseCard(withStep("5.56"), "card"); }), "more than a third of the fastest input ramp"));
  BOOST_CHECK(has(messageOf([&] { parseCard(withStep("0"), "card"); }), "max_step_ps is not a positive number"));
  BOOST_CHECK(has(messageOf([&] { parseCard(withStep("\"5\""), "card"); }), "max_step_ps is not a positive number"));
}

BOOST_AUTO_TEST_CASE(deck_runs_every_point_from_one_model_load) {
  Plan plan = makePlan(inverter(), typical());
  std::string deck = deckText(plan, "/abs/em_inv_1.spice", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}, "/pdk/sky130.lib.spice");
  BOOST_CHECK(has(deck, ".lib \"/pdk/sky130.lib.spice\" tt\n"));
  BOOST_CHECK(has(deck, ".temp 25\n"));
  BOOST_CHECK(has(deck, "xdut a vgnd vnb vpb vpwr y em_inv_1\n"));
  BOOST_CHECK(has(deck, "while i < 7"));
  BOOST_CHECK(has(deck, "tran $&step $&stop 0 $&step"));
  BOOST_CHECK(has(deck, "targ v(y) val=0.9 td=$&rise_start fall=1"));
  BOOST_CHECK(has(deck, "integ i(vvpwr)"));
  BOOST_CHECK(has(deck, "integ i(vvpb)"));
  BOOST_CHECK(has(deck, "echo \"emchar end\""));
  BOOST_CHECK(has(messageOf([&] { deckText(plan, "x", {"A", "VGND", "VNB", "VPB", "VPWR", "Z"}, "m"); }), "ports differ"));
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(results)

BOOST_AUTO_TEST_CASE(a_whole_log_reads) {
  Plan plan = makePlan(inverter(), typical());
  Measures measures = readMeasures(plan, logOf(cleanMeasures(plan)));
  BOOST_CHECK_EQUAL(measures.size(), plan.expectedKeys().size());
}

BOOST_AUTO_TEST_CASE(missing_or_garbled_output_fails) {
  Plan plan = makePlan(inverter(), typical());
  std::string good = logOf(cleanMeasures(plan));
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string text = good;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  std::string key = pointKey(0, 3, 4, "r", "d");
  std::string line = "emchar " + key + " 5e-11\n";
  BOOST_REQUIRE(has(good, line));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, "")); }),
                  "delay of A to Y, input rise, slew 0.1 ns, load 0.022 pF has no value"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, "emchar " + key + "\n")); }), "has no value"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, "emchar " + key + " 5e-11x\n")); }), "not a number"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, "emchar " + key + " nan\n")); }), "not a number"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, line + line)); }), "printed twice"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced("emchar end\n", "")); }), "stopped before its last line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, line + "Error: measure  d_r  trig : out of interval\n")); }),
                  "ngspice reported"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, line + "doAnalyses: TRAN:  Timestep too small\n")); }),
                  "ngspice reported"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, replaced(line, line + "emchar t 9 0 0 r d 1\n")); }), "unexpected line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, ""); }), "stopped before its last line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(plan, "emchar end\n"); }), "has no value"));
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(model)

// The inverter's model takes `inside` for the key and refuses `outside`, naming the limit.
void checkLimit(const std::string& key, double inside, double outside, const std::string& message) {
  Plan plan = makePlan(inverter(), typical());
  Measures measures = cleanMeasures(plan);
  measures[key] = inside;
  BOOST_CHECK_NO_THROW(buildModel(plan, measures, 3.2844));
  measures[key] = outside;
  BOOST_CHECK(has(messageOf([&] { buildModel(plan, measures, 3.2844); }), message));
}

BOOST_AUTO_TEST_CASE(settling_limit_is_two_percent) {
  // The input falls and the output rises to 1.8 V.
  checkLimit(pointKey(0, 2, 5, "f", "v"), 1.8 * (1 - 0.0199), 1.8 * (1 - 0.0201), "not within 2% of vdd");
}

BOOST_AUTO_TEST_CASE(leakage_levels_within_ten_percent) {
  std::size_t state = makePlan(inverter(), typical()).leakageIndex({{"A", false}});
  checkLimit("l " + std::to_string(state) + " o Y", 1.8 * (1 - 0.099), 1.8 * (1 - 0.101), "not within 10% of vdd");
}

BOOST_AUTO_TEST_CASE(energy_capacitance_and_leakage_by_hand) {
  Plan plan = makePlan(inverter(), typical());
  Measures measures = cleanMeasures(plan);
  const std::size_t i = 3, j = 3;  // 0.1 ns, 0.01 pF
  std::size_t high = plan.leakageIndex({{"A", true}});
  std::size_t low = plan.leakageIndex({{"A", false}});
  measures["l " + std::to_string(high) + " i"] = -1e-10;  // 180 pW with A high
  measures["l " + std::to_string(low) + " i"] = -2e-12;   // 3.6 pW with A low
  measures[pointKey(0, i, j, "f", "q")] = -25e-15;        // 45 fJ while Y rises
  measures[pointKey(0, i, j, "r", "q")] = 1e-15;          // 1.8 fJ returned while Y falls
  measures[pointKey(0, i, j, "r", "c")] = -3.6e-15;       // 2 fF
  measures[pointKey(0, i, j, "f", "c")] = 3.24e-15;       // 1.8 fF
  CellModel model = buildModel(plan, measures, 3.2844);
  Windows windows = plan.windows(i, j);
  double window = windows.fallEnd - windows.fallStart;

  const TimingArc& arc = model.arcs.at(0);
  BOOST_CHECK(arc.sense == Sense::Negative);
  double rise = 45e-15 - 3.6e-12 * window - 0.01e-12 * 1.8 * 1.8;
  BOOST_CHECK_CLOSE(arc.risePower[i][j], rise * 1e12, 1e-6);
  BOOST_CHECK_CLOSE(arc.fallPower[i][j], (-1.8e-15 - 180e-12 * window) * 1e12, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("A").rise, 0.002, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("A").fall, 0.0018, 1e-6);
  BOOST_CHECK_CLOSE(model.leakage.at(high).nanowatts, 0.18, 1e-6);
  BOOST_CHECK_CLOSE(model.meanLeakage(), (0.18 + 0.0036) / 2, 1e-6);

  // One 10 ns period: both edges, the load's CV2 once, and the mean leakage.
  double cycle = rise + 0.01e-12 * 3.24 + (-1.8e-15 - 180e-12 * window) + (180e-12 + 3.6e-12) / 2 * 10e-9;
  BOOST_CHECK_CLOSE(model.figures.cycleEnergyFj, cycle * 1e15, 1e-6);
  BOOST_CHECK_CLOSE(model.figures.powerUw, cycle / 10e-9 * 1e6, 1e-6);
  BOOST_CHECK_CLOSE(model.figures.pdpFj(), model.figures.powerUw * 0.05, 1e-6);
  BOOST_CHECK_CLOSE(model.figures.edpFjNs(), model.figures.powerUw * 0.05 * 0.05, 1e-6);
  BOOST_CHECK_CLOSE(model.figures.pepFjUw(), model.figures.powerUw * model.figures.powerUw * 0.05, 1e-6);
}

BOOST_AUTO_TEST_CASE(slowest_side_state_wins_in_either_order) {
  CellCard card = parseCard(gateCard("em_xor", {"A", "B"}, {{"Y", "A^B"}}), "card");
  Plan plan = makePlan(card, typical());
  std::vector<std::size_t> fromA;
  for (std::size_t v = 0; v < plan.variants.size(); ++v)
    if (plan.variants[v].input == "A") fromA.push_back(v);
  BOOST_REQUIRE_EQUAL(fromA.size(), 2u);
  for (int order = 0; order < 2; ++order) {
    Measures measures = cleanMeasures(plan);
    std::size_t slow = fromA[order], fast = fromA[1 - order];
    bool slowRises = plan.variants[slow].follows;  // the output edge when A rises
    measures[pointKey(slow, 1, 2, "r", "d")] = 0.09e-9;
    measures[pointKey(fast, 1, 2, "r", "d")] = 0.07e-9;
    measures[pointKey(slow, 1, 2, "r", "s")] = 0.03e-9;
    measures[pointKey(fast, 1, 2, "r", "s")] = 0.04e-9;
    CellModel model = buildModel(plan, measures, 5);
    const TimingArc& arc = model.arcs.at(0);
    BOOST_CHECK(arc.sense == Sense::Non);
    BOOST_CHECK_CLOSE((slowRises ? arc.cellRise : arc.cellFall)[1][2], 0.09, 1e-6);
    BOOST_CHECK_CLOSE((slowRises ? arc.riseTransition : arc.fallTransition)[1][2], 0.05, 1e-6);
    BOOST_CHECK_CLOSE((slowRises ? arc.cellFall : arc.cellRise)[1][2], 0.07, 1e-6);
  }
}

BOOST_AUTO_TEST_CASE(worst_leakage_state_in_either_order) {
  Plan plan = makePlan(inverter(), typical());
  for (int order = 0; order < 2; ++order) {
    Measures measures = cleanMeasures(plan);
    measures["l 0 i"] = order ? -1e-10 : -2e-10;
    measures["l 1 i"] = order ? -2e-10 : -1e-10;
    CellModel model = buildModel(plan, measures, 3.2844);
    BOOST_CHECK_CLOSE(model.worstLeakage().nanowatts, 0.36, 1e-6);
    BOOST_CHECK(model.worstLeakage().inputs == plan.leakage[order ? 1 : 0].inputs);
  }
}

BOOST_AUTO_TEST_CASE(slowest_arc_and_edge_set_the_delay_in_either_order) {
  CellCard card = parseCard(gateCard("em_and", {"A", "B"}, {{"Y", "A&B"}}), "card");
  Plan plan = makePlan(card, typical());
  BOOST_REQUIRE_EQUAL(plan.variants.size(), 2u);
  const std::size_t i = 3, j = 3;
  for (int order = 0; order < 4; ++order) {
    Measures measures = cleanMeasures(plan);
    std::size_t slow = order % 2;
    const char* edge = order < 2 ? "r" : "f";  // A or B rising raises Y
    measures[pointKey(slow, i, j, edge, "d")] = 0.2e-9;
    measures[pointKey(1 - slow, i, j, order < 2 ? "f" : "r", "d")] = 0.15e-9;
    CellModel model = buildModel(plan, measures, 4);
    BOOST_CHECK_EQUAL(model.figures.arcInput, plan.variants[slow].input);
    BOOST_CHECK_EQUAL(model.figures.arcEdge, order < 2 ? "rise" : "fall");
    BOOST_CHECK_CLOSE(model.figures.delayNs, 0.2, 1e-6);
  }
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(writers)

BOOST_AUTO_TEST_CASE(liberty_holds_the_cell) {
  Plan plan = makePlan(inverter(), typical());
  CellModel model = buildModel(plan, cleanMeasures(plan), 3.2844);
  CellCard tap = parseCard("name = \"em_tap_1\"\nkind = \"tap\"\nsummary = \"Tap\"\n[supply]\nVPWR = \"primary_power\"\nVGND = \"primary_ground\"\n", "tap");
  std::string text = libertyText("emcasc__tt", typical(), {model, physicalModel(tap, typical(), 1.0948)}, "emchar");
  BOOST_CHECK(text.rfind("/* Written by emchar", 0) == 0);
  BOOST_CHECK(has(text, "operating_conditions (\"tt_025C_1v80\")"));
  BOOST_CHECK(has(text, "cell (\"em_inv_1\")"));
  BOOST_CHECK(has(text, "timing_sense : negative_unate;"));
  BOOST_CHECK(has(text, "cell_rise (\"emcasc_delay_7x7\")"));
  BOOST_CHECK(has(text, "index_1 (\"0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5\");"));
  std::string tapPart = text.substr(text.find("cell (\"em_tap_1\")"));
  BOOST_CHECK(has(tapPart, "area : 1.0948;"));
  BOOST_CHECK(!has(tapPart, "\n    pin (\""));
  BOOST_CHECK(!has(tapPart, "related_bias_pin"));
}

BOOST_AUTO_TEST_CASE(verilog_takes_the_stated_point) {
  Plan plan = makePlan(inverter(), typical());
  Measures measures = cleanMeasures(plan);
  measures[pointKey(0, 3, 3, "f", "d")] = 0.130e-9;  // output rises
  measures[pointKey(0, 3, 3, "r", "d")] = 0.078e-9;
  CellModel model = buildModel(plan, measures, 3.2844);
  std::string text = verilogText(model, "emchar", "lib/emcasc__tt.lib");
  BOOST_CHECK(has(text, "`ifdef USE_POWER_PINS"));
  BOOST_CHECK(has(text, "assign Y = powered ? ~A : 1'bx;"));
  BOOST_CHECK(has(text, "(A => Y) = (0.1300, 0.0780);"));
  measures[pointKey(0, 3, 3, "r", "d")] = -0.001e-9;
  CellModel negative = buildModel(plan, measures, 3.2844);
  BOOST_CHECK(has(messageOf([&] { verilogText(negative, "emchar", "lib"); }), "not positive"));
}

BOOST_AUTO_TEST_CASE(datasheet_states_the_figures) {
  Plan plan = makePlan(inverter(), typical());
  CellModel model = buildModel(plan, cleanMeasures(plan), 3.2844);
  std::string text = datasheetText({model}, "emchar", "build/char/{corner}/{cell}/deck.sp");
  BOOST_CHECK(has(text, "# em_inv_1"));
  BOOST_CHECK(has(text, "build/char/tt/em_inv_1/deck.sp"));
  BOOST_CHECK(has(text, "| PDP | fJ |"));
  BOOST_CHECK(has(text, "P·P·D"));
  BOOST_CHECK(has(text, "over its swing, at 0.1 ns input slew and 10 fF load.\n"));
}

BOOST_AUTO_TEST_CASE(area_comes_from_the_lef_size) {
  std::string lef = "MACRO em_other\n  SIZE 9 BY 9 ;\nEND em_other\nMACRO em_inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.380 ;\nEND em_inv_1\n";
  BOOST_CHECK_CLOSE(lefArea(lef, "em_inv_1"), 3.2844, 1e-9);
  BOOST_CHECK(has(messageOf([&] { lefArea(lef, "em_buf_4"); }), "no SIZE"));
  BOOST_CHECK(has(messageOf([&] { lefArea("MACRO em_inv_1\n SIZE 1.38 2.38 ;\n", "em_inv_1"); }), "garbled SIZE"));
}

BOOST_AUTO_TEST_SUITE_END()

// FLOPS
namespace {

std::string flopCard(const std::string& flopTable = "") {
  std::string flop = flopTable.empty() ? "[flop]\nclock = \"CLK\"\ndata = \"D\"\noutput = \"Q\"\nedges = [\"rise\", \"fall\"]\n"
                                         "constraint_slew_ns = [0.025, 0.1, 0.6]\n"
                                       : flopTable;
  return "name = \"em_detff_1\"\nkind = \"flop\"\nsummary = \"Dual-edge flip-flop\"\n"
         "[[pin]]\nname = \"CLK\"\ndirection = \"input\"\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n"
         "[[pin]]\nname = \"Q\"\ndirection = \"output\"\n" +
         flop + supplies + grid;
}

Measures cleanFlopMeasures(const Plan& plan) {
  Measures measures;
  const double vdd = plan.corner.vdd;
  for (const auto& key : plan.expectedKeys()) {
    std::vector<std::string> parts = splitKey(key);
    double value = 0;
    if (parts[0] == "l" && parts[2] == "i") value = -1e-9;
    if (parts[0] == "l" && parts[2] == "o") value = plan.leakage.at(std::stoul(parts[1])).outputs.at("Q") ? vdd : 0;
    if (parts[0] == "k") {
      const std::string& event = parts[3];
      char measure = parts[4][0];
      if (measure == 'd') value = 0.05e-9;
      if (measure == 's') value = 0.03e-9;
      if (measure == 'v') value = (event == "r" || event == "n" || event == "w") ? vdd : 0;
    }
    if (parts[0] == "x") value = 0.05e-9;
    if (parts[0] == "s") value = 0.02e-9;
    if (parts[0] == "h") value = -0.01e-9;
    if (parts[0] == "a") value = 0.01e-9;
    if (parts[0] == "b") value = -0.02e-9;
    if (parts[0] == "w") value = parts[1] == "1" ? 0.25e-9 : 0.2e-9;
    if (parts[0] == "end") value = 1;
    measures[key] = value;
  }
  return measures;
}

struct FlopCase {
  CellCard card = parseCard(flopCard(), "em_detff_1.toml");
  std::vector<Plan> plans = makeFlopPlans(card, typical());
  Measures rise = cleanFlopMeasures(plans[0]);
  Measures fall = cleanFlopMeasures(plans[1]);
  CellModel build() const { return buildFlopModel(plans[0], rise, plans[1], fall, 8.28); }
};

}  // namespace

BOOST_AUTO_TEST_SUITE(flop)

BOOST_AUTO_TEST_CASE(flop_card_reads) {
  CellCard card = parseCard(flopCard(), "card");
  BOOST_CHECK(card.kind == CellKind::Flop);
  BOOST_CHECK_EQUAL(card.flop.clock, "CLK");
  BOOST_CHECK_EQUAL(card.stated.constraintIndex, 1u);
  BOOST_CHECK(!card.pin("Q").function);
}

BOOST_AUTO_TEST_CASE(broken_flop_cards_fail) {
  std::string table = "[flop]\nclock = \"CLK\"\ndata = \"D\"\noutput = \"Q\"\nedges = [\"rise\", \"fall\"]\n"
                      "constraint_slew_ns = [0.025, 0.1, 0.6]\n";
  auto changed = [&](const std::string& from, const std::string& to) {
    std::string text = table;
    text.replace(text.find(from), from.size(), to);
    return flopCard(text);
  };
  BOOST_CHECK(has(messageOf([&] { parseCard(changed("[\"rise\", \"fall\"]", "[\"rise\"]"), "card"); }), "only dual-edge"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed("[0.025, 0.1, 0.6]", "[0.1, 0.6]"), "card"); }), "not 3"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed("[0.025, 0.1, 0.6]", "[0.025, 0.2, 0.6]"), "card"); }),
                  "not a grid value"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed("data = \"D\"", "data = \"Q\""), "card"); }), "clock and its data"));
  std::string withFunction = flopCard();
  const std::string output = "name = \"Q\"\ndirection = \"output\"\n";
  withFunction.replace(withFunction.find(output), output.size(), output + "function = \"D\"\n");
  BOOST_CHECK(has(messageOf([&] { parseCard(withFunction, "card"); }), "takes its state from [flop]"));
  std::string noTable = flopCard();
  noTable.erase(noTable.find("[flop]"), table.size());
  BOOST_CHECK(has(messageOf([&] { parseCard(noTable, "card"); }), "needs a flop table"));
}

BOOST_AUTO_TEST_CASE(two_decks_split_by_clock_edge) {
  FlopCase flop;
  BOOST_REQUIRE_EQUAL(flop.plans.size(), 2u);
  BOOST_CHECK(flop.plans[0].clockEdge == Edge::Rise);
  BOOST_CHECK_EQUAL(flop.plans[0].leakage.size(), 4u);
  BOOST_CHECK(flop.plans[1].leakage.empty());
  BOOST_CHECK_EQUAL(flop.plans[0].expectedKeys().size(), 4u * 2u + 49u * 19u + 9u * 10u + 2u + 1u);
  BOOST_CHECK_EQUAL(flop.plans[1].expectedKeys().size(), 49u * 19u + 9u * 10u + 2u + 1u);
  BOOST_CHECK_EQUAL(flop.plans[1].describe("w 0"), "least high clock pulse storing 0");
  BOOST_CHECK(has(flop.plans[0].describe("b 0 1 f"), "hold with Q already stored of data fall"));
  BOOST_CHECK(has(flop.plans[1].describe("h 2 0 r"), "hold of data rise at the clock fall, clock slew 0.6 ns"));
  BOOST_CHECK(has(messageOf([&] { makePlan(flop.card, typical()); }), "makeFlopPlans"));

  FlopTimes times = flopTimes(0.1e-9, 0.2e-9, 2e-9, 1e-9);
  BOOST_CHECK_CLOSE(times.measuredFirst, 0.1e-9 + (0.1 + 2 + 0.2 + 1) * 1e-9, 1e-9);
  BOOST_CHECK_CLOSE(times.end - times.measuredSecond, 2.1e-9, 1e-9);
}

BOOST_AUTO_TEST_CASE(flop_decks_measure_their_own_edge) {
  FlopCase flop;
  std::vector<std::string> ports = {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"};
  std::string rise = deckText(flop.plans[0], "/abs/em_detff_1.spice", ports, "/pdk/sky130.lib.spice");
  std::string fall = deckText(flop.plans[1], "/abs/em_detff_1.spice", ports, "/pdk/sky130.lib.spice");
  BOOST_CHECK(has(rise, "clock rise\n"));
  BOOST_CHECK(has(rise, "meas tran r_d trig v(clk) val=0.9 td=$&t_m1 rise=1 targ v(q) val=0.9 td=$&t_m1 rise=1"));
  BOOST_CHECK(has(fall, "meas tran r_d trig v(clk) val=0.9 td=$&t_m1 fall=1 targ v(q) val=0.9 td=$&t_m1 rise=1"));
  BOOST_CHECK(has(rise, "meas tran leak avg supply"));
  BOOST_CHECK(!has(fall, "meas tran leak avg supply"));
  BOOST_CHECK(has(rise, "while (hi1 - lo1 gt 1e-12) or (hi2 - lo2 gt 1e-12)"));
  BOOST_CHECK(has(rise, "let tq1 = t_m1mid + 1.1 * ref1"));
  BOOST_CHECK(has(rise, "echo \"emchar h 2 2 r $&hi2\""));
  BOOST_CHECK(has(rise, "if tries gt 8"));
  BOOST_CHECK(has(rise, "iq q 0 pwl("));
  BOOST_CHECK(has(rise, "alter @iq[pwl] = [ 0 0 $&u1 0 $&u1e 1e-06 $&u2 1e-06 $&u2e 0 $&u3 0 $&u3e -1e-06"));
  BOOST_CHECK(has(rise, "meas tran qlo1 min v(q) from=$&t_m1 to=$&u2"));
  BOOST_CHECK(has(rise, "let p1 = (qa1 gt 0.9) and (qe1 gt 1.62) and (qp1 gt 1.62)"));
  BOOST_CHECK(has(rise, "echo \"emchar b 2 2 r $&hi2\""));
  BOOST_CHECK(has(rise, "* PULSE WIDTH"));
  BOOST_CHECK(has(rise, "let floor = rc + 1e-12"));
  BOOST_CHECK(has(rise, "if (fixed1 eq 0) and (p1 eq 1) and (lo1 le floor)"));
  BOOST_CHECK(has(rise, "let c1 = o1 + rc + 1e-09"));  // the pulse that stores 1 before the test of 0
  BOOST_CHECK(has(rise, "echo \"emchar w 0 $&hi2\""));
}

BOOST_AUTO_TEST_CASE(a_search_that_gives_up_stops_the_run) {
  FlopCase flop;
  std::string log = logOf(flop.rise) + "emchar error setup search at clock slew 0.1 ns: no passing offset\n";
  BOOST_CHECK(has(messageOf([&] { readMeasures(flop.plans[0], log); }), "the deck reported: setup search"));
}

BOOST_AUTO_TEST_CASE(flop_model_by_hand) {
  FlopCase flop;
  const std::size_t i = 3, j = 3;
  flop.rise["k 3 3 r q"] = -20e-15;  // 36 fJ while Q rises at the rising edge
  flop.rise["k 3 3 r d"] = 0.08e-9;
  flop.fall["k 3 3 f d"] = 0.07e-9;
  flop.rise["s 1 1 r"] = 0.03e-9;
  flop.fall["s 1 1 f"] = 0.045e-9;
  flop.rise["k 3 3 r c"] = -3.6e-15;  // 2 fF of clock
  CellModel model = flop.build();
  BOOST_REQUIRE_EQUAL(model.arcs.size(), 2u);
  BOOST_CHECK(*model.arcs[0].clockEdge == Edge::Rise);
  BOOST_CHECK_CLOSE(model.arcs[0].cellRise[i][j], 0.08, 1e-6);
  FlopTimes times = flopTimes(0.1e-9 / 0.6, 0.1e-9 / 0.6, holdFor(0.01), quietNs * 1e-9);
  double window = times.returnEdge - times.measuredFirst;
  BOOST_CHECK_CLOSE(model.arcs[0].risePower[i][j], (36e-15 - 1.8e-9 * window - 0.01e-12 * 3.24) * 1e12, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("CLK").rise, 0.002, 1e-6);
  BOOST_REQUIRE_EQUAL(model.constraints.size(), 4u);
  BOOST_CHECK(model.constraints[0].setup && model.constraints[0].clockEdge == Edge::Rise);
  BOOST_CHECK_CLOSE(model.constraints[0].rise[1][1], 0.03, 1e-6);
  BOOST_CHECK_CLOSE(model.constraints[1].fall[1][1], -0.01, 1e-6);
  BOOST_CHECK_CLOSE(model.meanLeakage(), 1.8, 1e-6);

  // D to Q: the fall edge storing 0 takes 45 + 70 ps, beyond the rise edge's 30 + 80 ps.
  BOOST_CHECK_CLOSE(model.figures.delayNs, 0.115, 1e-6);
  BOOST_CHECK_EQUAL(model.figures.arcEdge, "fall clock, D falling");
  BOOST_CHECK_CLOSE(model.figures.setupNs, 0.045, 1e-6);

  // One period: the rising edge's energy, the load's CV2 and 1.8 nW of leakage, the rest zero.
  double cycle = model.arcs[0].risePower[i][j] * 1e-12 + 0.01e-12 * 3.24 + 1.8e-9 * 10e-9;
  cycle += (-1.8e-9 * (times.measuredFirst - times.dataRise)) + (-1.8e-9 * (times.measuredSecond - times.dataFall)) +
           model.arcs[1].fallPower[i][j] * 1e-12;
  BOOST_CHECK_CLOSE(model.figures.cycleEnergyFj, cycle * 1e15, 1e-6);
}

BOOST_AUTO_TEST_CASE(slower_edge_sets_d_to_q_in_either_order) {
  for (int order = 0; order < 2; ++order) {
    FlopCase flop;
    Measures& slow = order ? flop.fall : flop.rise;
    slow["s 1 1 r"] = 0.06e-9;
    CellModel model = flop.build();
    BOOST_CHECK_CLOSE(model.figures.delayNs, 0.11, 1e-6);
    BOOST_CHECK_EQUAL(model.figures.arcEdge, std::string(order ? "fall" : "rise") + " clock, D rising");
  }
}

BOOST_AUTO_TEST_CASE(worse_prior_value_sets_the_limit_in_either_order) {
  for (int order = 0; order < 2; ++order) {
    FlopCase flop;
    flop.fall["s 2 0 r"] = order ? 0.07e-9 : 0.03e-9;
    flop.fall["a 2 0 r"] = order ? 0.03e-9 : 0.07e-9;
    flop.fall["h 0 2 f"] = order ? -0.05e-9 : 0.04e-9;
    flop.fall["b 0 2 f"] = order ? 0.04e-9 : -0.05e-9;
    CellModel model = flop.build();
    const Constraint& setup = model.constraints.at(2);
    const Constraint& hold = model.constraints.at(3);
    BOOST_CHECK(setup.setup && setup.clockEdge == Edge::Fall && !hold.setup);
    BOOST_CHECK_CLOSE(setup.rise[2][0], 0.07, 1e-6);
    BOOST_CHECK_CLOSE(hold.fall[0][2], 0.04, 1e-6);
  }
}

BOOST_AUTO_TEST_CASE(flop_limits_hold) {
  FlopCase flop;
  flop.rise["k 2 4 u v"] = 1.8 * 0.0199;  // Q must not move while D rises
  BOOST_CHECK_NO_THROW(flop.build());
  flop.rise["k 2 4 u v"] = 1.8 * 0.0201;
  BOOST_CHECK(has(messageOf([&] { flop.build(); }), "settled output at the data rise"));
  FlopCase leaky;
  leaky.rise["l 3 o Q"] = 1.8 * (1 - 0.101);
  BOOST_CHECK(has(messageOf([&] { leaky.build(); }), "not within 10% of vdd"));
  FlopCase pulseless;
  pulseless.rise["w 1"] = 0;
  pulseless.rise["w 0"] = -0.001e-9;
  BOOST_CHECK(has(messageOf([&] { pulseless.build(); }), "least clock pulse is not positive"));
  FlopCase unreferenced;
  unreferenced.fall["x 0 2 f"] = 0;
  BOOST_CHECK(has(messageOf([&] { unreferenced.build(); }), "reference clock-to-Q of data fall"));
  BOOST_CHECK(has(messageOf([&] { buildFlopModel(flop.plans[1], flop.fall, flop.plans[0], flop.rise, 8.28); }),
                  "rising and its falling clock"));
}

BOOST_AUTO_TEST_CASE(flop_views) {
  FlopCase flop;
  flop.rise["w 0"] = 0.26e-9;  // the low pulse storing 0 is the wider
  CellModel model = flop.build();
  std::string liberty = libertyText("emcasc__tt", typical(), {model}, "emchar");
  BOOST_CHECK(has(liberty, "statetable (\"CLK D\", \"IQ\")"));
  BOOST_CHECK(has(liberty, "state_function : \"IQ\";"));
  BOOST_CHECK(has(liberty, "clock : true;"));
  for (const char* type : {"setup_rising", "hold_rising", "setup_falling", "hold_falling", "rising_edge", "falling_edge"})
    BOOST_CHECK_MESSAGE(has(liberty, std::string("timing_type : ") + type + ";"), type);
  BOOST_CHECK(has(liberty, "lu_table_template (\"emcasc_constraint_3x3\")"));
  std::string verilog = verilogText(model, "emchar", "lib/emcasc__tt.lib");
  BOOST_CHECK(has(verilog, "always @(posedge CLK or negedge CLK) state <= D;"));
  BOOST_CHECK(has(verilog, "(negedge CLK => (Q +: D)) = (0.0500, 0.0500);"));
  BOOST_CHECK(has(verilog, "$setuphold(posedge CLK, D, 0.0200, -0.0100);"));
  BOOST_CHECK(has(verilog, "`ifndef YOSYS\n        $width(posedge CLK, 0.2500);"));
  BOOST_CHECK(has(verilog, "$width(negedge CLK, 0.2600);"));
  BOOST_CHECK(has(liberty, "timing_type : min_pulse_width;"));
  std::string sheet = datasheetText({model}, "emchar", "build/char/{corner}/{cell}/deck.sp");
  BOOST_CHECK(has(sheet, "build/char/tt/em_detff_1/rise/deck.sp and build/char/tt/em_detff_1/fall/deck.sp"));
  BOOST_CHECK(has(sheet, "## Setup, hold and pulse width"));
  BOOST_CHECK(has(sheet, "Setup (ps), data rising, rising clock, at tt:"));
  BOOST_CHECK(has(sheet, "## CLK to Q at the falling edge"));
  BOOST_CHECK(has(sheet, "| tt | 250.0 | 260.0 |"));
  BOOST_CHECK(has(sheet, "takes D at both edges of CLK"));
  BOOST_CHECK(has(sheet, "CLK's figures are taken at the edge that stores 1 (D high, Q rising from 0)"));
  BOOST_CHECK(has(sheet, "Mean power from 3 to 4 ns after the clock edge that stored the state"));
}

// A card may leave out the setup, hold and pulse searches; its decks, plan and views then
// carry clock-to-Q, power and leakage alone.
const std::string clockToQOnly =
    "[flop]\nclock = \"CLK\"\ndata = \"D\"\noutput = \"Q\"\nedges = [\"rise\", \"fall\"]\nconstraints = false\n";

BOOST_AUTO_TEST_CASE(flop_without_constraints) {
  CellCard card = parseCard(flopCard(clockToQOnly), "card");
  BOOST_CHECK(!card.flop.constraints);
  BOOST_CHECK(card.flop.constraintSlewNs.empty());
  std::vector<Plan> plans = makeFlopPlans(card, typical());
  BOOST_CHECK_EQUAL(plans[0].expectedKeys().size(), 4u * 2u + 49u * 19u + 1u);
  BOOST_CHECK_EQUAL(plans[1].expectedKeys().size(), 49u * 19u + 1u);
  std::vector<std::string> ports = {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"};
  std::string deck = deckText(plans[0], "/abs/em_detff_1.spice", ports, "/pdk/sky130.lib.spice");
  BOOST_CHECK(has(deck, "meas tran r_d trig v(clk)"));
  BOOST_CHECK(!has(deck, "* PULSE WIDTH"));
  BOOST_CHECK(!has(deck, "emchar h "));
  BOOST_CHECK(!has(deck, "compose cramps"));
  Measures rise = cleanFlopMeasures(plans[0]);
  Measures fall = cleanFlopMeasures(plans[1]);
  rise["k 3 3 r d"] = 0.08e-9;
  fall["k 3 3 f d"] = 0.07e-9;
  CellModel model = buildFlopModel(plans[0], rise, plans[1], fall, 8.28);
  BOOST_CHECK(model.constraints.empty());
  BOOST_CHECK_EQUAL(model.figures.arcInput, "CLK");
  BOOST_CHECK_CLOSE(model.figures.delayNs, 0.08, 1e-6);
  BOOST_CHECK_EQUAL(model.figures.setupNs, 0.0);
  std::string liberty = libertyText("emcasc__tt", typical(), {model}, "emchar");
  BOOST_CHECK(has(liberty, "timing_type : rising_edge;"));
  BOOST_CHECK(has(liberty, "timing_type : falling_edge;"));
  BOOST_CHECK(!has(liberty, "setup_rising"));
  BOOST_CHECK(!has(liberty, "min_pulse_width"));
  std::string verilog = verilogText(model, "emchar", "lib/emcasc__tt.lib");
  BOOST_CHECK(has(verilog, "always @(posedge CLK or negedge CLK) state <= D;"));
  BOOST_CHECK(has(verilog, "(posedge CLK => (Q +: D))"));
  BOOST_CHECK(!has(verilog, "$setuphold"));
  BOOST_CHECK(!has(verilog, "$width"));
  std::string sheet = datasheetText({model}, "emchar", "build/char/{corner}/{cell}/deck.sp");
  BOOST_CHECK(!has(sheet, "## Setup, hold and pulse width"));
  BOOST_CHECK(has(sheet, "with no setup, since this characterisation ran no constraint searches"));
}

BOOST_AUTO_TEST_CASE(flop_constraints_key_is_checked) {
  std::string listed = clockToQOnly + "constraint_slew_ns = [0.025, 0.1, 0.6]\n";
  BOOST_CHECK(has(messageOf([&] { parseCard(flopCard(listed), "card"); }), "has no constraint_slew_ns"));
  std::string garbled = clockToQOnly;
  garbled.replace(garbled.find("false"), 5, "\"no\"");
  BOOST_CHECK(has(messageOf([&] { parseCard(flopCard(garbled), "card"); }), "flop.constraints is not true or false"));
  std::string searched = clockToQOnly;
  searched.replace(searched.find("false"), 5, "true");
  BOOST_CHECK(has(messageOf([&] { parseCard(flopCard(searched), "card"); }), "no list constraint_slew_ns"));
}

BOOST_AUTO_TEST_SUITE_END()

// DUAL-RAIL CELLS
namespace {

const std::string dcvsGrid = R"(
[grid]
slew_ns = [0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5]
load_pf = [0.0005, 0.0012, 0.003, 0.01, 0.02, 0.035, 0.06]
complement_load_pf = [0.0005, 0.01, 0.06]

[stated]
slew_ns = 0.1
load_pf = 0.01
complement_load_pf = 0.01
frequency_mhz = 100
)";

const std::string dcvsPairs = R"(pairs = [["A", "AN"], ["B", "BN"], ["X", "XN"]])";

std::string dcvsText(const std::string& complement = "!(A ^ B)", const std::string& pairs = dcvsPairs) {
  std::ostringstream text;
  text << "name = \"em_dcvs_xor2_1\"\nkind = \"combinational\"\nsummary = \"Dual-rail exclusive OR\"\n" << pairs << "\n\n";
  for (const char* input : {"A", "AN", "B", "BN"}) text << "[[pin]]\nname = \"" << input << "\"\ndirection = \"input\"\n\n";
  text << "[[pin]]\nname = \"X\"\ndirection = \"output\"\nfunction = \"A ^ B\"\n\n";
  text << "[[pin]]\nname = \"XN\"\ndirection = \"output\"\nfunction = \"" << complement << "\"\n";
  text << supplies << dcvsGrid;
  return text.str();
}

CellCard dcvs() { return parseCard(dcvsText(), "em_dcvs_xor2_1.toml"); }

std::string changed(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("the text holds no '" + from + "'");
  return text.replace(at, from.size(), to);
}

std::string cubeKey(std::size_t arc, std::size_t i, std::size_t j, std::size_t k, const std::string& edge,
                    const std::string& measure) {
  std::ostringstream key;
  key << "t " << arc << " " << i << " " << j << " " << k << " " << edge << " " << measure;
  return key.str();
}

const std::vector<std::string> dcvsPorts = {"A", "AN", "B", "BN", "VGND", "VNB", "VPB", "VPWR", "X", "XN"};

// Both decks' clean measures, joined as emchar joins them.
struct DcvsCase {
  CellCard card = dcvs();
  Plan whole = makePlan(card, typical());
  std::vector<Plan> decks = splitByOutput(whole);
  Measures measures = joined();

  Measures joined() const {
    Measures all;
    for (const auto& deck : decks)
      for (const auto& [key, value] : cleanMeasures(deck)) all[key] = value;
    return all;
  }
  CellModel build() const { return buildModel(whole, measures, 5.0); }

  // The arc of input to output whose other input sits at `side`.
  std::size_t arc(const std::string& input, const std::string& output, bool side) const {
    const std::string other = input == "A" ? "B" : "A";
    for (std::size_t v = 0; v < whole.variants.size(); ++v)
      if (whole.variants[v].input == input && whole.variants[v].output == output && whole.variants[v].side.at(other) == side)
        return v;
    throw std::runtime_error("no such arc");
  }
};

}  // namespace

BOOST_AUTO_TEST_SUITE(dcvs_cells)

BOOST_AUTO_TEST_CASE(dcvs_card_reads) {
  CellCard card = dcvs();
  BOOST_REQUIRE(card.outputPair);
  BOOST_CHECK_EQUAL(card.outputPair->first, "X");
  BOOST_CHECK_EQUAL(card.pairs.size(), 2u);
  BOOST_CHECK_EQUAL(*card.complement("XN"), "X");
  BOOST_CHECK(!card.complement("A"));
  BOOST_CHECK(!card.partner("X"));
  BOOST_CHECK_EQUAL(card.grid.complementLoadPf.size(), 3u);
  BOOST_CHECK_EQUAL(card.stated.complementIndex, 1u);
  BOOST_CHECK_CLOSE(card.stated.complementLoadPf, 0.01, 1e-9);
}

BOOST_AUTO_TEST_CASE(complement_grid_needs_three_increasing_values) {
  const std::string text = dcvsText();
  const std::string values = "complement_load_pf = [0.0005, 0.01, 0.06]";
  auto refused = [&](const std::string& to) { return messageOf([&] { parseCard(changed(text, values, to), "card"); }); };
  BOOST_CHECK(has(refused("complement_load_pf = [0.0005, 0.01, 0.06, 0.1]"), "grid.complement_load_pf has 4 values, not 3"));
  BOOST_CHECK(has(refused("complement_load_pf = [0.0005, 0.01]"), "grid.complement_load_pf has 2 values, not 3"));
  BOOST_CHECK(has(refused("complement_load_pf = [0.0005, 0.01, 0.01]"), "grid.complement_load_pf does not increase"));
  BOOST_CHECK(has(refused("complement_load_pf = [0.06, 0.01, 0.0005]"), "grid.complement_load_pf does not increase"));
  BOOST_CHECK(has(refused("complement_load_pf = [0, 0.01, 0.06]"), "not a positive number"));
  BOOST_CHECK(has(refused("complement_load_pf = 0.01"), "grid has no list complement_load_pf"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed(text, values + "\n", ""), "card"); }), "grid has no list complement_load_pf"));
  BOOST_CHECK_NO_THROW(parseCard(changed(text, values, "complement_load_pf = [0.001, 0.01, 0.02]"), "card"));
}

BOOST_AUTO_TEST_CASE(stated_complement_load_must_be_on_its_grid) {
  const std::string text = dcvsText();
  const std::string stated = "complement_load_pf = 0.01\n";
  BOOST_CHECK(has(messageOf([&] { parseCard(changed(text, stated, "complement_load_pf = 0.0100001\n"), "card"); }),
                  "stated.complement_load_pf = 0.0100001 is not a grid value"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed(text, stated, "complement_load_pf = 0.0012\n"), "card"); }),
                  "stated.complement_load_pf = 0.0012 is not a grid value"));
  BOOST_CHECK(has(messageOf([&] { parseCard(changed(text, stated, ""), "card"); }), "stated has no complement_load_pf"));
  BOOST_CHECK_EQUAL(parseCard(changed(text, stated, "complement_load_pf = 0.06\n"), "card").stated.complementIndex, 2u);
}

BOOST_AUTO_TEST_CASE(complement_keys_need_an_output_pair) {
  const std::string inverterText = gateCard("em_inv_1", {"A"}, {{"Y", "!A"}});
  const std::string loads = "load_pf = [0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11]\n";
  BOOST_CHECK(has(messageOf([&] {
                    parseCard(changed(inverterText, loads, loads + "complement_load_pf = [0.0005, 0.01, 0.06]\n"), "card");
                  }),
                  "grid.complement_load_pf needs a pair of outputs in pairs"));
  BOOST_CHECK(has(messageOf([&] {
                    parseCard(changed(inverterText, "frequency_mhz", "complement_load_pf = 0.01\nfrequency_mhz"), "card");
                  }),
                  "stated.complement_load_pf needs a pair of outputs in pairs"));
  const std::string inputPairsOnly = R"(pairs = [["A", "AN"], ["B", "BN"]])";
  BOOST_CHECK(has(messageOf([&] { parseCard(dcvsText("!(A ^ B)", inputPairsOnly), "card"); }),
                  "grid.complement_load_pf needs a pair of outputs"));
}

BOOST_AUTO_TEST_CASE(paired_outputs_must_be_complements) {
  BOOST_CHECK(has(messageOf([&] { parseCard(dcvsText("A ^ B"), "card"); }),
                  "outputs X and XN are paired but are not complements: both are 0 with A = 0, AN = 1, B = 0, BN = 1"));
  BOOST_CHECK(has(messageOf([&] { parseCard(dcvsText("!A"), "card"); }),
                  "not complements: both are 1 with A = 0, AN = 1, B = 1, BN = 0"));
  // A and AN are never both 1 in a legal state, so this XN is still X's complement.
  BOOST_CHECK_NO_THROW(parseCard(dcvsText("!(A ^ B) | (A & AN)"), "card"));
}

BOOST_AUTO_TEST_CASE(an_output_pair_holds_two_outputs_only) {
  BOOST_CHECK(has(messageOf([&] { parseCard(dcvsText("!(A ^ B)", R"(pairs = [["A", "AN"], ["B", "BN"], ["X", "A"]])"), "card"); }),
                  "A, which is not an output, cannot pair with output X"));
  BOOST_CHECK(has(messageOf([&] { parseCard(dcvsText("!(A ^ B)", R"(pairs = [["A", "X"], ["B", "BN"], ["AN", "XN"]])"), "card"); }),
                  "X, which is not an input, cannot pair with input A"));
  BOOST_CHECK(has(messageOf([&] {
                    parseCard(dcvsText("!(A ^ B)", R"(pairs = [["A", "AN"], ["B", "BN"], ["X", "XN"], ["XN", "X"]])"), "card");
                  }),
                  "output XN is in two pairs"));
  BOOST_CHECK(has(messageOf([&] {
                    parseCard(gateCard("em_dcvs_buf2", {"A", "AN"}, {{"X", "A"}, {"XN", "!A"}, {"Y", "A"}, {"YN", "!A"}},
                                       R"(pairs = [["A", "AN"], ["X", "XN"], ["Y", "YN"]])"),
                              "card");
                  }),
                  "more than one pair of outputs"));
  BOOST_CHECK(has(messageOf([&] {
                    parseCard(gateCard("em_dcvs_buf3", {"A", "AN"}, {{"X", "A"}, {"XN", "!A"}, {"Y", "A"}},
                                       R"(pairs = [["A", "AN"], ["X", "XN"]])"),
                              "card");
                  }),
                  "output Y is outside the output pair"));
  std::string tie = "name = \"em_conb_1\"\nkind = \"tie\"\nsummary = \"Tie\"\npairs = [[\"HI\", \"LO\"]]\n"
                    "[[pin]]\nname = \"HI\"\ndirection = \"output\"\nfunction = \"1\"\n"
                    "[[pin]]\nname = \"LO\"\ndirection = \"output\"\nfunction = \"0\"\n" + supplies;
  BOOST_CHECK(has(messageOf([&] { parseCard(tie, "tie"); }), "a tie cell has no output pair"));
}

BOOST_AUTO_TEST_CASE(paired_decks_split_by_output) {
  DcvsCase dcvs;
  BOOST_REQUIRE_EQUAL(dcvs.decks.size(), 2u);
  const Plan& x = dcvs.decks[0];
  const Plan& xn = dcvs.decks[1];
  BOOST_CHECK_EQUAL(x.output, "X");
  BOOST_CHECK_EQUAL(xn.output, "XN");
  BOOST_CHECK_EQUAL(x.firstArc, 0u);
  BOOST_CHECK_EQUAL(xn.firstArc, 4u);
  BOOST_CHECK_EQUAL(x.leakage.size(), 4u);
  BOOST_CHECK(xn.leakage.empty());
  for (const auto& variant : xn.variants) BOOST_CHECK_EQUAL(variant.complement, "X");
  // 4 states of current and two levels; 4 arcs of 147 points, 2 edges and 7 measures.
  BOOST_CHECK_EQUAL(x.expectedKeys().size(), 4u * 3u + 4u * 147u * 2u * 7u + 1u);
  BOOST_CHECK_EQUAL(xn.expectedKeys().size(), 4u * 147u * 2u * 7u + 1u);
  BOOST_CHECK_EQUAL(xn.describe(cubeKey(4, 3, 4, 2, "r", "p")),
                    "settled level of X of A to XN, input rise, slew 0.1 ns, load 0.02 pF with X at 0.06 pF");
  BOOST_CHECK(has(messageOf([&] { splitByOutput(makePlan(inverter(), typical())); }), "no output pair"));

  std::string first = deckText(x, "/abs/em_dcvs_xor2_1.spice", dcvsPorts, "/pdk/sky130.lib.spice");
  std::string second = deckText(xn, "/abs/em_dcvs_xor2_1.spice", dcvsPorts, "/pdk/sky130.lib.spice");
  BOOST_CHECK(has(first, "* emchar: em_dcvs_xor2_1 at tt (tt_025C_1v80), output X\n"));
  BOOST_CHECK(has(second, "), output XN\n.lib \"/pdk/sky130.lib.spice\" tt\n"));
  BOOST_CHECK(has(first, "\nop\n"));
  BOOST_CHECK(!has(second, "\nop\n"));
  BOOST_CHECK(has(first, "* ARC 0: A to X"));
  BOOST_CHECK(has(second, "* ARC 4: A to XN"));
  BOOST_CHECK(!has(second, "* ARC 3:"));
  BOOST_CHECK(has(first, "compose complement_loads values 5e-16 1e-14 6e-14\n"));
  BOOST_CHECK(has(first, "    while k < 3\n"));
  BOOST_CHECK(has(first, "      let hold = holds[point]\n"));
  BOOST_CHECK(has(first, "      alter cx = $&load\n      alter cxn = $&complement_load\n"));
  BOOST_CHECK(has(second, "      alter cxn = $&load\n      alter cx = $&complement_load\n"));
  BOOST_CHECK(has(first, "      alter @van[pulse] = [ 1.8 0 $&rise_start"));
  BOOST_CHECK(has(first, "meas tran n_f integ i(van) from=$&rise_end to=$&fall_end"));
  BOOST_CHECK(has(first, "meas tran p_r find v(xn) at=$&rise_end"));
  BOOST_CHECK(has(second, "echo \"emchar t 7 $&i $&j $&k f p $&p_f\""));
  BOOST_CHECK(has(first, "tran $&step $&stop 0 $&step"));
  BOOST_CHECK(has(first, "echo \"emchar end\""));
}

BOOST_AUTO_TEST_CASE(window_follows_both_loads) {
  Plan plan = makePlan(dcvs(), typical());
  // X at 0.5 fF with XN at 60 fF: a window on X's own load alone would close 4.8 ns before
  // XN settles.
  Windows windows = plan.windows(3, 0, 2);
  double hold = windows.riseEnd - windows.riseStart - windows.ramp;
  BOOST_CHECK_CLOSE(hold, (1 + 80 * (0.0005 + 0.06)) * 1e-9, 1e-9);
  BOOST_CHECK_CLOSE(hold - holdFor(0.0005), 4.81e-9, 1e-6);
  BOOST_CHECK_CLOSE(windows.fallEnd - windows.fallStart, windows.ramp + hold, 1e-9);
  BOOST_CHECK_CLOSE(plan.windows(3, 6, 0).riseEnd - plan.windows(3, 0, 0).riseEnd, 80 * (0.06 - 0.0005) * 1e-9, 1e-6);
  std::string deck = deckText(splitByOutput(plan)[0], "/abs/x.spice", dcvsPorts, "m");
  BOOST_CHECK(has(deck, "compose holds values 1.08e-09 1.84e-09 5.84e-09 1.136e-09 1.896e-09 5.896e-09 1.28e-09"));
}

BOOST_AUTO_TEST_CASE(slowest_side_state_wins_in_a_cube_in_either_order) {
  for (int order = 0; order < 2; ++order) {
    DcvsCase dcvs;
    std::size_t slow = dcvs.arc("A", "X", order == 0);
    std::size_t fast = dcvs.arc("A", "X", order != 0);
    bool slowRises = dcvs.whole.variants[slow].follows;  // X's edge as A rises
    dcvs.measures[cubeKey(slow, 1, 2, 2, "r", "d")] = 0.09e-9;
    dcvs.measures[cubeKey(fast, 1, 2, 2, "r", "d")] = 0.07e-9;
    dcvs.measures[cubeKey(slow, 1, 2, 2, "r", "s")] = 0.03e-9;
    dcvs.measures[cubeKey(fast, 1, 2, 2, "r", "s")] = 0.04e-9;
    CellModel model = dcvs.build();
    const TimingArc& arc = model.arcs.at(0);
    BOOST_REQUIRE_EQUAL(arc.input, "A");
    BOOST_CHECK_EQUAL(arc.relatedOutput, "XN");
    BOOST_CHECK(arc.sense == Sense::Non);
    BOOST_CHECK_CLOSE((slowRises ? arc.cellRiseCube : arc.cellFallCube)[1][2][2], 0.09, 1e-6);
    BOOST_CHECK_CLOSE((slowRises ? arc.cellFallCube : arc.cellRiseCube)[1][2][2], 0.07, 1e-6);
    BOOST_CHECK_CLOSE((slowRises ? arc.riseTransitionCube : arc.fallTransitionCube)[1][2][2], 0.05, 1e-6);
    BOOST_CHECK_CLOSE((slowRises ? arc.cellRiseCube : arc.cellFallCube)[1][2][1], 0.05, 1e-6);
    // The 2-D tables are the slice at the stated complement load, which the change missed.
    BOOST_CHECK_CLOSE((slowRises ? arc.cellRise : arc.cellFall)[1][2], 0.05, 1e-6);
  }
}

BOOST_AUTO_TEST_CASE(paired_energy_and_capacitance_by_hand) {
  DcvsCase dcvs;
  const std::size_t i = 3, j = 3, k = 1;  // the stated point: 0.1 ns, X at 10 fF, XN at 10 fF
  std::size_t arc = dcvs.arc("A", "X", false);  // B low, so X follows A
  std::size_t high = dcvs.whole.leakageIndex({{"A", true}, {"AN", false}, {"B", false}, {"BN", true}});
  dcvs.measures["l " + std::to_string(high) + " i"] = -1e-10;  // 180 pW once A is high
  dcvs.measures[cubeKey(arc, i, j, k, "r", "q")] = -25e-15;  // 45 fJ while X rises
  dcvs.measures[cubeKey(arc, i, j, k, "f", "q")] = -20e-15;  // 36 fJ while X falls and XN rises
  dcvs.measures[cubeKey(arc, i, j, 2, "f", "q")] = -90e-15;  // XN at 60 fF, outside the energy table
  dcvs.measures[cubeKey(arc, i, j, k, "r", "c")] = -3.6e-15;  // A: 2 fF
  dcvs.measures[cubeKey(arc, i, j, k, "f", "c")] = 3.24e-15;  // 1.8 fF
  dcvs.measures[cubeKey(arc, i, j, k, "r", "n")] = 2.88e-15;  // AN falls: 1.6 fF
  dcvs.measures[cubeKey(arc, i, j, k, "f", "n")] = -2.52e-15;  // AN rises: 1.4 fF
  CellModel model = dcvs.build();
  Windows windows = dcvs.whole.windows(i, j, k);
  double window = windows.riseEnd - windows.riseStart;
  BOOST_CHECK_CLOSE(window, windows.ramp + (1 + 80 * 0.02) * 1e-9, 1e-9);

  const TimingArc& timing = model.arcs.at(0);
  BOOST_REQUIRE_EQUAL(timing.input, "A");
  BOOST_CHECK_CLOSE(timing.risePower[i][j], (45e-15 - 180e-12 * window - 0.01e-12 * 3.24) * 1e12, 1e-6);
  BOOST_CHECK_CLOSE(timing.fallPower[i][j], (36e-15 - 0.01e-12 * 3.24) * 1e12, 1e-6);
  BOOST_CHECK_EQUAL(timing.risePower.size(), 7u);
  BOOST_CHECK_EQUAL(timing.risePower[0].size(), 7u);
  BOOST_CHECK_CLOSE(model.capacitance.at("A").rise, 0.002, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("A").fall, 0.0018, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("AN").rise, 0.0014, 1e-6);
  BOOST_CHECK_CLOSE(model.capacitance.at("AN").fall, 0.0016, 1e-6);

  // The slowest arc is A to X (every delay ties, the first wins); a period holds both edges, and
  // the CV2 of X's load and of XN's, each rising once.
  BOOST_CHECK_EQUAL(model.figures.arcInput, "A");
  BOOST_CHECK_EQUAL(model.figures.arcOutput, "X");
  double leakage = (180e-12 + 0) / 2;
  double cycle = (timing.risePower[i][j] + timing.fallPower[i][j]) * 1e-12 + 0.02e-12 * 3.24 + leakage * 10e-9;
  BOOST_CHECK_CLOSE(model.figures.cycleEnergyFj, cycle * 1e15, 1e-6);
}

BOOST_AUTO_TEST_CASE(partner_inputs_take_the_tables_with_their_own_sense) {
  DcvsCase dcvs;
  CellModel model = dcvs.build();
  BOOST_REQUIRE_EQUAL(model.arcs.size(), 8u);
  BOOST_CHECK_EQUAL(model.arcs[1].input, "AN");
  BOOST_CHECK_EQUAL(model.arcs[1].mirrorOf, "A");
  BOOST_CHECK(model.arcs[1].sense == Sense::Non);
  BOOST_CHECK(model.arcs[1].cellRiseCube == model.arcs[0].cellRiseCube);

  CellCard mux = parseCard(
      "name = \"em_dcvs_mux2_1\"\nkind = \"combinational\"\nsummary = \"Mux\"\n"
      "pairs = [[\"A0\", \"A0N\"], [\"A1\", \"A1N\"], [\"S\", \"SN\"], [\"X\", \"XN\"]]\n"
      "[[pin]]\nname = \"A0\"\ndirection = \"input\"\n[[pin]]\nname = \"A0N\"\ndirection = \"input\"\n"
      "[[pin]]\nname = \"A1\"\ndirection = \"input\"\n[[pin]]\nname = \"A1N\"\ndirection = \"input\"\n"
      "[[pin]]\nname = \"S\"\ndirection = \"input\"\n[[pin]]\nname = \"SN\"\ndirection = \"input\"\n"
      "[[pin]]\nname = \"X\"\ndirection = \"output\"\nfunction = \"(A0 & !S) | (A1 & S)\"\n"
      "[[pin]]\nname = \"XN\"\ndirection = \"output\"\nfunction = \"!((A0 & !S) | (A1 & S))\"\n" +
          supplies + dcvsGrid,
      "mux");
  Plan whole = makePlan(mux, typical());
  Measures measures;
  for (const auto& deck : splitByOutput(whole))
    for (const auto& [key, value] : cleanMeasures(deck)) measures[key] = value;
  CellModel model2 = buildModel(whole, measures, 6.0);
  std::map<std::string, Sense> toX;
  for (const auto& arc : model2.arcs)
    if (arc.output == "X") toX[arc.input] = arc.sense;
  BOOST_CHECK(toX.at("A0") == Sense::Positive);
  BOOST_CHECK(toX.at("A0N") == Sense::Negative);
  BOOST_CHECK(toX.at("S") == Sense::Non);
  BOOST_CHECK(toX.at("SN") == Sense::Non);
}

BOOST_AUTO_TEST_CASE(paired_limits_hold) {
  DcvsCase dcvs;
  std::size_t arc = dcvs.arc("B", "X", true);  // A high, so X falls as B rises and XN rises
  const std::string partner = cubeKey(arc, 2, 5, 2, "r", "p");
  dcvs.measures[partner] = 1.8 * (1 - 0.0199);
  BOOST_CHECK_NO_THROW(dcvs.build());
  dcvs.measures[partner] = 1.8 * (1 - 0.0201);
  BOOST_CHECK(has(messageOf([&] { dcvs.build(); }),
                  "settled level of XN of B to X, input rise, slew 0.05 ns, load 0.035 pF with XN at 0.06 pF is 1.76382 V"));
  DcvsCase own;
  own.measures[cubeKey(arc, 2, 5, 2, "r", "v")] = 1.8 * 0.0201;
  BOOST_CHECK(has(messageOf([&] { own.build(); }), "not within 2% of vdd of 0 V"));
  DcvsCase missing;
  missing.measures.erase(cubeKey(5, 0, 6, 0, "f", "s"));
  BOOST_CHECK(has(messageOf([&] { missing.build(); }),
                  "output slew of A to XN, input fall, slew 0.01 ns, load 0.06 pF with X at 0.0005 pF has no value"));
}

BOOST_AUTO_TEST_CASE(missing_or_garbled_cube_measure_fails) {
  DcvsCase dcvs;
  const Plan& xn = dcvs.decks[1];
  std::string good = logOf(cleanMeasures(xn));
  BOOST_CHECK_EQUAL(readMeasures(xn, good).size(), xn.expectedKeys().size());
  const std::string key = cubeKey(4, 3, 4, 2, "r", "d");
  const std::string line = "emchar " + key + " 5e-11\n";
  BOOST_REQUIRE(has(good, line));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, "")); }),
                  "delay of A to XN, input rise, slew 0.1 ns, load 0.02 pF with X at 0.06 pF has no value"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, "emchar " + key + "\n")); }), "has no value"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, "emchar " + key + " 5e-1.1\n")); }),
                  "reads '5e-1.1', which is not a number"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, line + line)); }), "printed twice"));
  // A 2-D key, a third index past the grid and an arc of the other deck are refused.
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, line + "emchar t 4 3 4 r d 5e-11\n")); }),
                  "unexpected line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, line + "emchar t 4 3 4 3 r d 5e-11\n")); }),
                  "unexpected line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, line + "emchar t 0 3 4 2 r d 5e-11\n")); }),
                  "unexpected line"));
  BOOST_CHECK(has(messageOf([&] { readMeasures(xn, changed(good, line, line + "emchar l 0 i -1e-12\n")); }),
                  "unexpected line"));
}

BOOST_AUTO_TEST_CASE(paired_views) {
  DcvsCase dcvs;
  std::size_t arc = dcvs.arc("A", "X", false);
  dcvs.measures[cubeKey(arc, 6, 6, 2, "r", "s")] = 1.7e-9;  // the largest slew sits off the stated slice
  dcvs.measures[cubeKey(arc, 3, 3, 1, "r", "d")] = 0.12e-9;
  CellModel model = dcvs.build();
  std::string liberty = libertyText("emcasc__tt", typical(), {model}, "emchar");
  BOOST_CHECK(has(liberty, "lu_table_template (\"emcasc_delay_7x7x3\") {\n"
                           "    variable_1 : input_net_transition;\n"
                           "    variable_2 : total_output_net_capacitance;\n"
                           "    variable_3 : related_out_total_output_net_capacitance;\n"));
  BOOST_CHECK(has(liberty, "    index_3 (\"1, 2, 3\");\n"));
  BOOST_CHECK(has(liberty, "        related_pin : \"A\";\n        related_output_pin : \"XN\";\n"));
  BOOST_CHECK(has(liberty, "        related_pin : \"BN\";\n        related_output_pin : \"X\";\n"));
  BOOST_CHECK(has(liberty, "cell_rise (\"emcasc_delay_7x7x3\")"));
  BOOST_CHECK(has(liberty, "fall_transition (\"emcasc_delay_7x7x3\")"));
  BOOST_CHECK(has(liberty, "index_3 (\"0.0005, 0.01, 0.06\");"));
  BOOST_CHECK(has(liberty, "rise_power (\"emcasc_energy_7x7\")"));
  BOOST_CHECK(!has(liberty, "cell_rise (\"emcasc_delay_7x7\")"));
  BOOST_CHECK(has(liberty, "max_transition : 1.7;"));
  std::size_t xPin = liberty.find("pin (\"X\")");
  std::size_t xnPin = liberty.find("pin (\"XN\")");
  BOOST_REQUIRE(xPin != std::string::npos && xnPin != std::string::npos);
  BOOST_CHECK(has(liberty.substr(xnPin), "max_capacitance : 0.06;"));
  BOOST_CHECK(has(liberty.substr(xnPin), "max_transition : 0.05;"));
  // 49 rows of three values in each of four tables of eight arcs
  std::size_t rows = 0;
  for (std::size_t at = liberty.find("\"0.05, 0.05, 0.05\""); at != std::string::npos;
       at = liberty.find("\"0.05, 0.05, 0.05\"", at + 1))
    ++rows;
  BOOST_CHECK_GT(rows, 8u * 4u * 49u - 8u);
  BOOST_CHECK(!has(libertyText("emcasc__tt", typical(), {buildModel(makePlan(inverter(), typical()),
                                                                     cleanMeasures(makePlan(inverter(), typical())), 3.2844)},
                               "emchar"),
                   "7x7x3"));

  std::string verilog = verilogText(model, "emchar", "lib/emcasc__tt.lib");
  BOOST_CHECK(has(verilog, "assign X = (powered && (A ^ AN) && (B ^ BN)) ? (A ^ B) : 1'bx;"));
  BOOST_CHECK(has(verilog, "assign XN = (powered && (A ^ AN) && (B ^ BN)) ? ~(A ^ B) : 1'bx;"));
  BOOST_CHECK(has(verilog, "(A => X) = (0.1200, 0.0500);"));
  BOOST_CHECK(has(verilog, "(AN => X) = (0.1200, 0.0500);"));
  BOOST_CHECK(has(verilog, "(BN => XN) = (0.0500, 0.0500);"));

  std::string sheet = datasheetText({model}, "emchar", "build/char/{corner}/{cell}/deck.sp");
  BOOST_CHECK(has(sheet, "build/char/tt/em_dcvs_xor2_1/X/deck.sp and build/char/tt/em_dcvs_xor2_1/XN/deck.sp"));
  BOOST_CHECK(has(sheet, "at 0.1 ns input slew, X at 10 fF with XN at 10 fF."));
  BOOST_CHECK(has(sheet, "Every other pair is held at 0 (true input low, complement high) or, where the pin"));
  BOOST_CHECK(has(sheet, "Power drawn from the supplies with the inputs held, each output at its level."));
  BOOST_CHECK(has(sheet, "XN at each of 0.5, 10, 60 fF, the third index of the Liberty tables"));
  BOOST_CHECK(has(sheet, "Delay, output rising (ps), XN at 60 fF at tt"));
  BOOST_CHECK(has(sheet, "Energy, output rising (fJ), XN at 10 fF at tt"));
  BOOST_CHECK(!has(sheet, "Energy, output rising (fJ), XN at 60 fF"));
  BOOST_CHECK(has(sheet, "## AN to X\n\nThe arc is non_unate. AN switches with A in every transient"));
  BOOST_CHECK(has(sheet, "| D, A to X | ps | 120.00 (rise) |"));
}

BOOST_AUTO_TEST_SUITE_END()
