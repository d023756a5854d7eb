#include "rules.hpp"

namespace emcasc::geom {

const RuleTable& RuleTable::sky130() {
  static const RuleTable table(
      {
          // DIFFUSION AND TAP
          {"difftap.1", 150},   // width
          {"difftap.2", 420},   // transistor width
          {"difftap.3", 270},   // spacing
          {"difftap.8", 180},   // n-well enclosure of p diffusion
          {"difftap.9", 340},   // n diffusion to n-well
          {"difftap.10", 180},  // n-well enclosure of n tap
          {"difftap.11", 130},  // p tap to n-well

          // POLY
          {"poly.1a", 150},  // width, also the gate length
          {"poly.2", 210},   // spacing
          {"poly.4", 75},    // poly to diffusion
          {"poly.7", 250},   // diffusion past the gate
          {"poly.8", 130},   // gate end cap

          // LICON
          {"licon.1", 170},   // cut size
          {"licon.2", 170},   // cut spacing
          {"licon.5a", 40},   // diffusion enclosure, every side
          {"licon.5c", 60},   // diffusion enclosure, both sides of one axis
          {"licon.7", 120},   // tap enclosure, both sides of one axis
          {"licon.8", 50},    // poly enclosure, every side
          {"licon.8a", 80},   // poly enclosure, both sides of one axis
          {"licon.9", 110},   // poly cut to psdm
          {"licon.11", 55},   // diffusion cut to gate
          {"licon.14", 190},  // poly cut to diffusion
          {"licon.15", 100},  // npc enclosure of a poly cut
          {"licon.9/psdm.5a", 235},  // poly cut to p diffusion, as Magic's full rules join them

          // LOCAL INTERCONNECT
          {"li.1", 170},  // width
          {"li.3", 170},  // spacing
          {"li.5", 80},   // enclosure of licon, both sides of one axis

          // MCON AND MET1
          {"ct.1", 170},  // cut size
          {"ct.2", 190},  // cut spacing
          {"ct.4", 0},    // li1 enclosure
          {"m1.1", 140},  // width
          {"m1.2", 140},  // spacing
          {"m1.4", 30},   // enclosure of mcon, every side
          {"m1.5", 60},   // enclosure of mcon, both sides of one axis

          // IMPLANTS AND WELLS
          {"nsd.1", 380},    // width
          {"nsd.2", 380},    // spacing
          {"nsd.5a", 125},   // enclosure of diffusion and tap
          {"psd.1", 380},    // width
          {"psd.2", 380},    // spacing
          {"psd.5a", 125},   // enclosure of diffusion and tap
          {"npc.1", 270},    // width
          {"npc.2", 270},    // spacing
          {"lvtn.1a", 380},  // width
          {"lvtn.2", 380},   // spacing
          {"lvtn.3a", 180},  // spacing to a gate outside it
          {"lvtn.4b", 180},  // enclosure of a gate
          {"nwell.1", 840},  // width
          {"nwell.2a", 1270},  // spacing
      },
      {
          {"li.6", 56100},   // least li1 area
          {"m1.6", 83000},   // least met1 area
          {"nsd.10b", 70110},  // least n tap area
          {"psd.10b", 70110},  // least p tap area
      },
      {
          // CUTS AND ENCLOSURES
          {"licon1", "licon.1", "diff", false, {{"diff", "licon.5a", "licon.5c"}, {"li1", "", "li.5"}}},
          {"licon1", "licon.1", "tap", false, {{"tap", "", "licon.7"}, {"li1", "", "li.5"}}},
          {"licon1", "licon.1", "poly", true,
           {{"poly", "licon.8", "licon.8a"}, {"npc", "licon.15", ""}, {"li1", "", "li.5"}}},
          {"mcon", "ct.1", "li1", true, {{"li1", "ct.4", ""}, {"met1", "m1.4", "m1.5"}}},
      });
  return table;
}

Coord RuleTable::value(const std::string& name) const {
  auto found = values_.find(name);
  if (found == values_.end()) throw GeometryError("unknown rule '" + name + "'");
  return found->second;
}

const CutRules& RuleTable::cutOn(const std::string& landing) const {
  for (const auto& rules : cuts_)
    if (rules.landing == landing) return rules;
  throw GeometryError("no cut lands on '" + landing + "'");
}

long long RuleTable::area(const std::string& name) const {
  auto found = areas_.find(name);
  if (found == areas_.end()) throw GeometryError("unknown area rule '" + name + "'");
  return found->second;
}

}  // namespace emcasc::geom
