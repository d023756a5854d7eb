#pragma once

#include <array>
#include <functional>
#include <string>
#include <vector>

#include "../geom/cell.hpp"

namespace emcasc::cells {

struct Generator {
  std::string name;
  std::function<geom::Cell()> build;
};

// Every cell of the library, in the order the views list them.
const std::vector<Generator>& library();

// One DCVS gate: the strip's six gates in order, where each is contacted and which pin it
// carries, and where the pfets and their gate contacts sit.
struct DcvsGates {
  int sites = 0;
  geom::Coord stripStart = 0;
  std::array<std::string, 6> pinName;
  std::array<geom::Coord, 6> pad{};      // x of each gate's contact in the band
  std::array<bool, 6> passes{};          // the gate joins another through poly above the band
  std::array<int, 6> pinColumn{};        // track crossing of each input pin
  std::array<int, 6> pinRow{};           // an empty pin name leaves a gate without a pin
  int bridgeFrom = -1, bridgeTo = -1;    // gates joined by poly above the band (the second passes)
  int metalFrom = -1, metalTo = -1;      // gates joined by met1 on row 4, the first carrying the pin
  geom::Coord drain = 0;                 // x of P_X's drain; P_XN's lies 0.88 um beyond
  geom::Coord gatePad1 = 0, gatePad2 = 0;
};

geom::Cell inverter(const std::string& name);
geom::Cell dcvs(const std::string& name, const DcvsGates& gates);
geom::Cell detff(const std::string& name);
geom::Cell tap(const std::string& name);
geom::Cell fill(const std::string& name, int sites);
geom::Cell tie(const std::string& name);

}  // namespace emcasc::cells
