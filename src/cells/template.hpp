#pragma once

#include "../geom/cell.hpp"
#include "../geom/rules.hpp"

namespace emcasc::cells {

using geom::Box;
using geom::Cell;
using geom::Coord;
using geom::Point;

// The em7t row. Fixed values are the template's own; the rest follow from the kit's rules.
struct Template {
  static constexpr Coord siteWidth = 460;
  static constexpr Coord rowHeight = 2380;
  static constexpr Coord trackOffsetX = 230;  // li1 and met2, vertical
  static constexpr Coord trackPitchX = 460;
  static constexpr Coord trackOffsetY = 170;  // met1, horizontal
  static constexpr Coord trackPitchY = 340;
  static constexpr Coord met1RailWidth = 480;
  static constexpr Coord li1RailWidth = 170;
  static constexpr Coord nDiffusionBottom = 235;
  static constexpr Coord wellOverhang = 190;  // n-well past the top and side edges, as the kit's

  static const geom::RuleTable& rules() { return geom::RuleTable::sky130(); }
  static geom::Site site() { return {"em7t", siteWidth, rowHeight}; }

  static Coord nwellBottom() { return rowHeight / 2; }
  static Coord nDiffusionTop() { return nwellBottom() - rules()("difftap.9"); }
  static Coord pDiffusionBottom() { return nwellBottom() + rules()("difftap.8"); }
  static Coord pDiffusionTop() { return rowHeight - nDiffusionBottom; }

  // Input poly contacts sit in the band between the diffusions.
  static Coord polyCutTop() { return pDiffusionBottom() - rules()("licon.9/psdm.5a"); }
  static Coord polyCutBottom() { return polyCutTop() - rules()("licon.1"); }
  static Coord polyCutCentre() { return (polyCutBottom() + polyCutTop()) / 2; }
  static Coord nDiffusionTopBesideContact() { return polyCutBottom() - rules()("licon.14"); }

  static Coord implantEdge() { return polyCutTop() + rules()("licon.9"); }
  static Coord implantOverhang() { return rules()("nsd.1") / 2; }
  static Coord tapPsdmTop() { return implantEdge() - rules()("psd.2"); }
  static Coord lvtnTop() { return nDiffusionTop() + rules()("lvtn.4b"); }

  // Half of each spacing rule, so that any two cells abut in any flip.
  static Coord sideMargin(const std::string& spacingRule) { return rules()(spacingRule) / 2; }
  static Coord polyCutSideMargin() { return sideMargin("npc.2") + rules()("licon.15"); }

  static Coord trackX(int index) { return trackOffsetX + index * trackPitchX; }
  static Coord trackY(int index) { return trackOffsetY + index * trackPitchY; }
};

enum class Implants {
  Logic,  // nsdm below the implant edge, psdm above
  Tap     // psdm round the p tap, nsdm round the n tap, the rail bands kept as in logic cells
};

// Outline, rails, n-well and implants of a cell `sites` wide. A logic cell may move its
// implant edge up, as far as its own p diffusion allows.
Cell rowCell(const std::string& name, int sites, Implants implants, Coord implantEdge = Template::implantEdge());

// VPB and VNB labels of a cell whose wells are tied by a tap cell.
void bodyPins(Cell& cell);

// A site-wide access box on li1 round the track crossing (column, row).
Box accessBox(int column, int row);

}  // namespace emcasc::cells
