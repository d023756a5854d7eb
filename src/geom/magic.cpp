#include "magic.hpp"

#include <fstream>
#include <sstream>

#include "layers.hpp"

namespace emcasc::geom {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace {

// Magic's sky130A files count in units of 5 nm (magscale 1 2).
Coord magicUnits(Coord nanometres) { return nanometres / manufacturingGrid; }

Region cutsOn(const Cell& cell, const std::string& layer, const Region& under) {
  Region result(gtl::HORIZONTAL);
  for (const auto& cut : cell.cuts())
    if (cut.layer == layer && contains(under, cut.box)) result.insert(cut.box.rectangle());
  return result;
}

std::string portClass(PinUse use) {
  switch (use) {
    case PinUse::Power: return "power";
    case PinUse::Ground: return "ground";
    default: return "signal";
  }
}

std::string portDirection(PinDirection direction) {
  switch (direction) {
    case PinDirection::Input: return "input";
    case PinDirection::Output: return "output";
    default: return "bidirectional";
  }
}

void addTiles(MagicPlane& plane, const std::string& type, const Region& area) {
  if (!area.empty()) plane.tiles.emplace(type, area);
}

}  // namespace

std::vector<MagicPlane> magicPlanes(const Cell& cell) {
  Region diffusion = cell.region("diff");
  Region tap = cell.region("tap");
  Region poly = cell.region("poly");
  Region nsdm = cell.region("nsdm");
  Region psdm = cell.region("psdm");
  Region lvtn = cell.region("lvtn");

  // The implant decides a diffusion's type and lvtn a transistor's.
  Region nActive = diffusion & nsdm;
  Region pActive = diffusion & psdm;
  Region nTap = tap & nsdm;
  Region pTap = tap & psdm;
  Region licon = cell.region("licon1");

  Region nfet = nActive & poly;
  Region pfet = pActive & poly;
  Region nfetLvt = nfet & lvtn;
  Region pfetLvt = pfet & lvtn;

  MagicPlane active{"active", {}};
  addTiles(active, "nfetlvt", nfetLvt);
  addTiles(active, "nfet", nfet - lvtn);
  addTiles(active, "pfetlvt", pfetLvt);
  addTiles(active, "pfet", pfet - lvtn);
  addTiles(active, "ndiffc", cutsOn(cell, "licon1", nActive));
  addTiles(active, "pdiffc", cutsOn(cell, "licon1", pActive));
  addTiles(active, "nsubdiffcont", cutsOn(cell, "licon1", nTap));
  addTiles(active, "psubdiffcont", cutsOn(cell, "licon1", pTap));
  Region polyCuts = cutsOn(cell, "licon1", poly - diffusion);
  addTiles(active, "polycont", polyCuts);
  addTiles(active, "ndiff", nActive - poly - licon);
  addTiles(active, "pdiff", pActive - poly - licon);
  addTiles(active, "nsubdiff", nTap - licon);
  addTiles(active, "psubdiff", pTap - licon);
  addTiles(active, "poly", poly - diffusion - licon);

  Region mcon = cell.region("mcon");
  Region via = cell.region("via");

  MagicPlane well{"well", {}};
  addTiles(well, "nwell", cell.region("nwell"));

  MagicPlane local{"locali", {}};
  addTiles(local, "viali", mcon);
  addTiles(local, "locali", cell.region("li1") - licon - mcon);

  MagicPlane metal1{"metal1", {}};
  addTiles(metal1, "via1", via);
  addTiles(metal1, "metal1", cell.region("met1") - mcon - via);

  MagicPlane metal2{"metal2", {}};
  addTiles(metal2, "metal2", cell.region("met2") - via);

  return {well, active, local, metal1, metal2};
}

std::string magText(const Cell& cell) {
  std::ostringstream out;
  out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";

  auto writeRect = [&](const Box& box) {
    out << "rect " << magicUnits(box.x0) << " " << magicUnits(box.y0) << " " << magicUnits(box.x1) << " "
        << magicUnits(box.y1) << "\n";
  };

  for (const auto& plane : magicPlanes(cell))
    for (const auto& [type, area] : plane.tiles) {
      out << "<< " << type << " >>\n";
      for (const auto& box : rectanglesOf(area)) writeRect(box);
    }

  const LayerTable& table = LayerTable::sky130();
  out << "<< labels >>\n";
  int port = 1;
  for (const auto& pin : cell.pins()) {
    const Box& box = pin.label;
    out << "flabel " << table.at(pin.layer).magicType << " s " << magicUnits(box.x0) << " "
        << magicUnits(box.y0) << " " << magicUnits(box.x1) << " " << magicUnits(box.y1)
        << " 0 FreeSans 200 0 0 0 " << pin.name << "\n";
    out << "port " << port++ << " nsew " << portClass(pin.use) << " " << portDirection(pin.direction)
        << (pin.abutment ? " abutment" : "") << "\n";
  }

  out << "<< properties >>\n";
  for (const auto& layer : table.all()) {
    const Region& region = cell.region(layer.name);
    if (region.empty()) continue;
    if (layer.form == MagicForm::Boundary) {
      const Box box = cell.outline();
      out << "string FIXED_BBOX " << magicUnits(box.x0) << " " << magicUnits(box.y0) << " "
          << magicUnits(box.x1) << " " << magicUnits(box.y1) << "\n";
    } else if (layer.form == MagicForm::Hint) {
      out << "string MASKHINTS_" << layer.magicType;
      for (const auto& box : rectanglesOf(region))
        out << " " << magicUnits(box.x0) << " " << magicUnits(box.y0) << " " << magicUnits(box.x1) << " "
            << magicUnits(box.y1);
      out << "\n";
    }
  }
  out << "<< end >>\n";
  return out.str();
}

void writeMag(const Cell& cell, const std::string& path) {
  std::string text = magText(cell);
  std::ofstream out(path);
  if (!out) throw GeometryError("cannot write " + path);
  out << text;
  if (!out) throw GeometryError("failed writing " + path);
}

}  // namespace emcasc::geom
