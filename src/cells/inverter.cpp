#include "library.hpp"
#include "template.hpp"

namespace emcasc::cells {

using geom::Axis;
using geom::ContactKind;
using geom::PinDirection;
using geom::PinUse;

Cell inverter(const std::string& name) {
  const auto& rules = Template::rules();
  Cell cell = rowCell(name, 3, Implants::Logic);
  const Coord cut = rules("licon.1");
  const Coord top = Template::rowHeight;

  // GATE ON THE MIDDLE TRACK
  const Coord gateCentre = Template::trackX(1);
  const Coord length = rules("poly.1a");
  const Box gate{gateCentre - length / 2, Template::nDiffusionBottom - rules("poly.8"), gateCentre + length / 2,
                 Template::pDiffusionTop() + rules("poly.8")};
  cell.rect("poly", gate);

  // DIFFUSIONS, SOURCE ON THE LEFT
  const Coord sourceCut = gate.x0 - rules("licon.11") - cut / 2;
  const Coord drainCut = gate.x1 + rules("licon.11") + cut / 2;
  const Coord left = sourceCut - cut / 2 - rules("licon.5a");
  const Coord right = drainCut + cut / 2 + rules("licon.5a");
  const Box nDiffusion{left, Template::nDiffusionBottom, right, Template::nDiffusionTopBesideContact()};
  const Box pDiffusion{left, Template::pDiffusionBottom(), right, Template::pDiffusionTop()};
  cell.rect("diff", nDiffusion);
  cell.rect("diff", pDiffusion);
  cell.rect("lvtn", {0, -Template::implantOverhang(), cell.width(), Template::lvtnTop()});

  // CONTACT ROWS
  // Drain pads take their li1 enclosure sideways, which keeps them clear of the rails.
  const Coord nRow = nDiffusion.y0 + rules("licon.5c") + cut / 2;
  const Coord pTopRow = pDiffusion.y1 - rules("licon.5c") - cut / 2;
  const Coord pLowRow = pTopRow - cut - rules("licon.2");
  for (Coord row : {nRow, pLowRow, pTopRow}) {
    cell.contact(ContactKind::Diffusion, {sourceCut, row}, Axis::Vertical);
    cell.contact(ContactKind::Diffusion, {drainCut, row}, Axis::Horizontal);
  }

  // SOURCE STRAPS TO THE RAILS
  const Coord enclosure = rules("li.5");
  cell.rect("li1", {sourceCut - cut / 2, 0, sourceCut + cut / 2, nRow + cut / 2 + enclosure});
  cell.rect("li1", {sourceCut - cut / 2, pLowRow - cut / 2 - enclosure, sourceCut + cut / 2, top});

  // OUTPUT ON THE RIGHT TRACK
  const Box output = accessBox(2, 3);
  const Coord padLeft = drainCut - cut / 2 - enclosure;
  cell.rect("li1", {padLeft, nRow - cut / 2, output.x1, nRow + cut / 2});
  cell.rect("li1", {padLeft, pLowRow - cut / 2, output.x1, pTopRow + cut / 2});
  cell.rect("li1", {output.x0, nRow - cut / 2, output.x1, pTopRow + cut / 2});

  // INPUT ON THE MIDDLE TRACK
  const Box input = accessBox(1, 3);
  cell.contact(ContactKind::Poly, {gateCentre, Template::polyCutCentre()}, Axis::Horizontal);
  const Box below = accessBox(1, 2);
  cell.rect("li1", {gateCentre - cut / 2 - enclosure, below.y0, gateCentre + cut / 2 + enclosure, input.y1});

  cell.pin({"A", "li1", input, PinDirection::Input, PinUse::Signal});
  cell.pin({"Y", "li1", output, PinDirection::Output, PinUse::Signal});
  bodyPins(cell);
  return cell;
}

}  // namespace emcasc::cells
