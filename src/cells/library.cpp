#include "library.hpp"

namespace emcasc::cells {

namespace {

// X = S ? A1 : A0 from the strip NS X NSN GND NS XN NSN.
DcvsGates mux2Gates() {
  DcvsGates gates;
  gates.sites = 10;
  gates.stripStart = 330;
  gates.pinName = {"A1N", "A0N", "SN", "S", "A1", "A0"};
  gates.pad = {590, 1070, 1570, 2070, 2570, 3070};
  gates.pinColumn = {1, 2, 3, 4, 5, 6};
  gates.pinRow = {5, 5, 5, 5, 5, 4};
  gates.drain = 3330;
  gates.gatePad1 = 3550;
  gates.gatePad2 = 4030;
  return gates;
}

// X = A ^ B as the same strip, NB X NBN GND NB XN NBN: A gates the outer pair of the upper
// devices and AN the inner pair, so AN is joined by poly over the band and A by met1.
DcvsGates xor2Gates() {
  DcvsGates gates = mux2Gates();
  gates.pinName = {"A", "AN", "BN", "B", "", ""};
  gates.pinColumn = {1, 2, 3, 4, 0, 0};
  gates.pinRow = {5, 5, 5, 5, 0, 0};
  gates.pad[4] = 0;
  gates.passes[4] = true;
  gates.bridgeFrom = 1;
  gates.bridgeTo = 4;
  gates.metalFrom = 0;
  gates.metalTo = 5;
  return gates;
}

}  // namespace

const std::vector<Generator>& library() {
  static const std::vector<Generator> generators = {
      {"em_inv_1", [] { return inverter("em_inv_1"); }},
      {"em_tap_1", [] { return tap("em_tap_1"); }},
      {"em_fill_1", [] { return fill("em_fill_1", 1); }},
      {"em_fill_2", [] { return fill("em_fill_2", 2); }},
      {"em_conb_1", [] { return tie("em_conb_1"); }},
      {"em_dcvs_xor2_1", [] { return dcvs("em_dcvs_xor2_1", xor2Gates()); }},
      {"em_dcvs_mux2_1", [] { return dcvs("em_dcvs_mux2_1", mux2Gates()); }},
      {"em_detff_1", [] { return detff("em_detff_1"); }},
  };
  return generators;
}

}  // namespace emcasc::cells
