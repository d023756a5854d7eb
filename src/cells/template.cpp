#include "template.hpp"

namespace emcasc::cells {

using geom::PinDirection;
using geom::PinUse;

Cell rowCell(const std::string& name, int sites, Implants implants, Coord implantEdge) {
  const Coord width = sites * Template::siteWidth;
  const Coord height = Template::rowHeight;
  Cell cell(name, width, height);
  cell.placeOn(Template::site());

  // OUTLINE
  cell.rect("prBoundary", cell.outline());
  cell.rect("areaid.standardc", cell.outline());

  // RAILS
  const Coord metalHalf = Template::met1RailWidth / 2;
  const Coord localHalf = Template::li1RailWidth / 2;
  for (Coord rail : {Coord(0), height}) {
    cell.rect("met1", {0, rail - metalHalf, width, rail + metalHalf});
    cell.rect("li1", {0, rail - localHalf, width, rail + localHalf});
    for (int column = 0; column < sites; ++column)
      cell.contact(geom::ContactKind::Mcon, {Template::trackX(column), rail}, geom::Axis::Horizontal);
  }
  cell.pin({"VGND", "met1", {0, -metalHalf, width, metalHalf}, PinDirection::Inout, PinUse::Ground, true});
  cell.pin({"VPWR", "met1", {0, height - metalHalf, width, height + metalHalf}, PinDirection::Inout,
            PinUse::Power, true});

  // WELL
  const Coord well = Template::wellOverhang;
  cell.rect("nwell", {-well, Template::nwellBottom(), width + well, height + well});

  // IMPLANTS
  const Coord overhang = Template::implantOverhang();
  const Coord edge = implantEdge;
  if (implants == Implants::Logic) {
    cell.rect("nsdm", {0, -overhang, width, edge});
    cell.rect("psdm", {0, edge, width, height + overhang});
  } else {
    // The bands across the rails match the logic cells of the next row. The p tap's psdm
    // ends a full spacing below a neighbour's psdm, so the two never meet corner to corner.
    const Coord pocketTop = Template::tapPsdmTop();
    cell.rect("nsdm", {0, -overhang, width, overhang});
    cell.rect("psdm", {0, overhang, width, pocketTop});
    cell.rect("nsdm", {0, pocketTop, width, height - overhang});
    cell.rect("psdm", {0, height - overhang, width, height + overhang});
  }
  return cell;
}

void bodyPins(Cell& cell) {
  const Coord half = Template::li1RailWidth / 2;
  const Coord x = Template::trackX(0);
  const Coord top = Template::rowHeight;
  cell.pin({"VPB", "nwell", {x - half, top - half, x + half, top + half}, PinDirection::Inout, PinUse::Power});
  cell.pin({"VNB", "pwell", {x - half, -half, x + half, half}, PinDirection::Inout, PinUse::Ground});
}

Box accessBox(int column, int row) {
  const Coord half = Template::rules()("ct.1") / 2;
  const Coord x = Template::trackX(column);
  const Coord y = Template::trackY(row);
  return {x - half, y - half, x + half, y + half};
}

}  // namespace emcasc::cells
