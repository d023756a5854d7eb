#include <array>

#include "library.hpp"
#include "template.hpp"

namespace emcasc::cells {

using geom::Axis;
using geom::ContactKind;
using geom::PinDirection;
using geom::PinUse;

namespace {

// The six nfets form one strip in Euler order NB X NBN GND NB XN NBN (NS and NSN for the
// mux), so X's tree, the shared bottom pair and XN's tree sit side by side. The two joins
// and the two outputs cross, so NB runs on met1 below the strip's upper contacts, NBN on
// an li run above them, X on a second met1 level and XN on the first beyond NB.
struct Strip {
  static constexpr Coord pitch = 450;  // contacted node to node; 65 nm from cut to gate
  static constexpr Coord bottom = 235;
  static constexpr Coord top = 805;    // W 0.57 um
  static constexpr Coord lowCut = 360;  // centre of a contact at the foot of the strip
  static constexpr Coord highCut = 680;  // and at its head
};

// Heights of the levels above the strip.
constexpr Coord lowMetal = 680;    // met1 on the upper contacts
constexpr Coord highMetal = 1050;  // met1 above it, on li risers
constexpr Coord liRunBottom = 935;
constexpr Coord liRunTop = 1105;
constexpr Coord jogBottom = 880;   // poly jogs between a gate and its contact
constexpr Coord bandCut = 1405;    // centre of the gate contacts
constexpr Coord pDiffusionBottom = 1725;
constexpr Coord pDiffusionTop = 2145;
constexpr Coord pCut = 2020;
constexpr Coord drainMcon = 1870;

struct Layout {
  Cell& cell;
  const geom::RuleTable& rules = Template::rules();

  Coord half(const std::string& rule) const { return rules(rule) / 2; }

  void li(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("li1", {x0, y0, x1, y1}); }
  void metal(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("met1", {x0, y0, x1, y1}); }
  void poly(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("poly", {x0, y0, x1, y1}); }

  // A diffusion contact whose li pad is wide along `axis`.
  void diffusionContact(Coord x, Coord y, Axis axis) { cell.contact(ContactKind::Diffusion, {x, y}, axis); }

  void mcon(Coord x, Coord y, Axis axis = Axis::Horizontal) { cell.contact(ContactKind::Mcon, {x, y}, axis); }

  // A gate contact in the band. Its poly pad is always narrow, so neighbours sit 0.48 um
  // apart; its li pad is narrow too, or wide and flat where li lies just below it.
  void gateContact(Coord x, bool flatLi) {
    const Box cut = cell.cut("licon1", {x, bandCut});
    const Coord side = rules("licon.8");
    const Coord end = rules("licon.8a");
    poly(cut.x0 - side, cut.y0 - end, cut.x1 + side, cut.y1 + end);
    const Coord enclosure = rules("li.5");
    if (flatLi) li(cut.x0 - enclosure, cut.y0, cut.x1 + enclosure, cut.y1);
    else li(cut.x0, cut.y0 - enclosure, cut.x1, cut.y1 + enclosure);
  }
};

}  // namespace

Cell dcvs(const std::string& name, const DcvsGates& gates) {
  const auto& rules = Template::rules();
  const Coord implantEdge = bandCut + rules("licon.1") / 2 + rules("licon.9");
  Cell cell = rowCell(name, gates.sites, Implants::Logic, implantEdge);
  Layout draw{cell};
  const Coord cut = rules("licon.1");
  const Coord length = rules("poly.1a");
  const Coord enclosure = rules("li.5");
  const Coord width = cell.width();

  // STRIP
  std::array<Coord, 7> node{};
  // The end contacts take licon.5c along the strip.
  const Coord endEnclosure = rules("licon.5c");
  for (int k = 0; k < 7; ++k) node[k] = gates.stripStart + endEnclosure + cut / 2 + k * Strip::pitch;
  std::array<Coord, 6> gate{};
  for (int k = 0; k < 6; ++k) gate[k] = node[k] + Strip::pitch / 2;
  const Coord stripEnd = node[6] + cut / 2 + endEnclosure;
  cell.rect("diff", {gates.stripStart, Strip::bottom, stripEnd, Strip::top});
  cell.rect("lvtn", {0, -Template::implantOverhang(), width, Template::lvtnTop()});

  // NODE CONTACTS
  // Contacts alternate between the head and the foot of the strip, so that neighbouring li
  // pads clear each other; the last head contact is narrow to clear XN's riser beside it.
  const std::array<bool, 7> head = {true, false, true, false, true, false, true};
  for (int k = 0; k < 7; ++k) {
    const Axis axis = k == 6 ? Axis::Vertical : Axis::Horizontal;
    draw.diffusionContact(node[k], head[k] ? Strip::highCut : Strip::lowCut, axis);
  }

  // GROUND (n3) TO THE RAIL
  draw.li(node[3] - cut / 2, 0, node[3] + cut / 2, Strip::lowCut);

  // NB (n0, n4) ON THE LOW MET1 LEVEL
  draw.mcon(node[0], lowMetal);
  draw.mcon(node[4], lowMetal);
  const Coord line = rules("m1.1") / 2;
  draw.metal(node[0], lowMetal - line, node[4], lowMetal + line);

  // NBN (n2, n6) ON THE LI RUN
  for (int k : {2, 6}) draw.li(node[k] - cut / 2, Strip::highCut, node[k] + cut / 2, liRunTop);
  draw.li(node[2] - cut / 2, liRunBottom, node[6] + cut / 2, liRunTop);

  // X (n1): RISER TO THE HIGH MET1 LEVEL
  const Coord riserTop = highMetal + cut / 2;
  draw.li(node[1] - cut / 2, Strip::lowCut, node[1] + cut / 2, riserTop);
  draw.mcon(node[1], highMetal);

  // XN (n5): RISER TO THE LOW MET1 LEVEL
  draw.li(node[5] - cut / 2, Strip::lowCut, node[5] + cut / 2, lowMetal + cut / 2);
  draw.mcon(node[5], lowMetal);

  // GATES AND THEIR CONTACTS
  // Each gate rises to the jog level, steps sideways to its contact and rises into it.
  const Coord jogTop = jogBottom + length;
  const Coord padBottom = bandCut - cut / 2 - rules("licon.8a");
  const Coord endCap = rules("poly.8");
  for (int k = 0; k < 6; ++k) {
    const Coord pad = gates.pad[k];
    draw.poly(gate[k] - length / 2, Strip::bottom - endCap, gate[k] + length / 2, jogTop);
    if (gates.passes[k]) continue;
    draw.poly(std::min(gate[k], pad) - length / 2, jogBottom, std::max(gate[k], pad) + length / 2, jogTop);
    draw.poly(pad - length / 2, jogBottom, pad + length / 2, padBottom);
    draw.gateContact(pad, k >= 1);
  }

  // POLY BRIDGE OVER THE BAND
  // The first gate rises through its contact and the second passes the band with none.
  const Coord padTop = bandCut + cut / 2 + rules("licon.8a");
  if (gates.bridgeFrom >= 0) {
    const Coord bridgeBottom = padTop + rules("poly.2");
    const Coord from = gates.pad[gates.bridgeFrom];
    const Coord to = gate[gates.bridgeTo];
    draw.poly(from - length / 2, padTop - length, from + length / 2, bridgeBottom + length);
    draw.poly(to - length / 2, jogBottom, to + length / 2, bridgeBottom + length);
    draw.poly(from - length / 2, bridgeBottom, to + length / 2, bridgeBottom + length);
  }

  // PFETS
  // P_X and P_XN share VPWR: D1 | g1 | VPWR | g2 | D2, with D1 = X and D2 = XN.
  const Coord d1 = gates.drain;
  const Coord g1 = d1 + 220;
  const Coord vpwr = d1 + 440;
  const Coord g2 = vpwr + 220;
  const Coord d2 = vpwr + 440;
  const Coord pEnclosure = rules("licon.5c");
  cell.rect("diff", {d1 - cut / 2 - pEnclosure, pDiffusionBottom, d2 + cut / 2 + pEnclosure, pDiffusionTop});
  const Coord pTop = Template::rowHeight - rules("poly.2") / 2;
  for (Coord g : {g1, g2}) draw.poly(g - length / 2, padBottom, g + length / 2, pTop);
  draw.gateContact(gates.gatePad1, false);
  draw.gateContact(gates.gatePad2, false);
  draw.diffusionContact(d1, pCut, Axis::Horizontal);
  draw.diffusionContact(d2, pCut, Axis::Horizontal);
  draw.diffusionContact(vpwr, pCut, Axis::Vertical);
  draw.li(vpwr - cut / 2, pCut, vpwr + cut / 2, Template::rowHeight);
  draw.li(d1 - cut / 2 - enclosure, drainMcon - cut / 2, d1 + cut / 2 + enclosure, pCut);

  // X: HIGH MET1 FROM ITS PIN'S STUB THROUGH n1 TO D1 AND TO g2's CONTACT
  const Box xAccess = accessBox(0, 5);
  const Coord xStub = Template::trackX(0);
  draw.mcon(xStub, highMetal);
  draw.li(xAccess.x0, highMetal - cut / 2, xAccess.x1, xAccess.y1);
  draw.metal(xStub, highMetal - line, gates.gatePad2, highMetal + line);
  draw.metal(d1 - line, highMetal, d1 + line, drainMcon);
  draw.mcon(d1, drainMcon);
  // The stub is as wide as the mcon's pad, so their union leaves no sliver.
  const Coord padHalf = cut / 2 + rules("m1.4");
  draw.metal(gates.gatePad2 - padHalf, highMetal - line, gates.gatePad2 + padHalf, bandCut);
  draw.mcon(gates.gatePad2, bandCut, Axis::Vertical);

  // XN: LOW MET1 FROM n5 TO g1's RISER AND A RISER TO D2
  const Coord xnEnd = width - rules("li.3") / 2 - cut / 2 - 20;
  draw.metal(node[5], lowMetal - line, xnEnd, lowMetal + line);
  draw.mcon(gates.gatePad1, lowMetal);
  draw.li(gates.gatePad1 - cut / 2, lowMetal - cut / 2, gates.gatePad1 + cut / 2, bandCut);
  draw.mcon(xnEnd, lowMetal, Axis::Vertical);
  draw.li(xnEnd - cut / 2, lowMetal - cut / 2, xnEnd + cut / 2, pCut);
  draw.li(d2 - cut / 2 - enclosure, pCut - cut / 2, xnEnd + cut / 2, pCut + cut / 2);
  const Box xnAccess = accessBox(gates.sites - 1, 5);
  draw.li(xnAccess.x0, xnAccess.y0, xnEnd + cut / 2, xnAccess.y1);

  // NPC, ONE STRIP OVER EVERY GATE CONTACT
  const Coord npc = rules("licon.15");
  cell.rect("npc", {gates.pad[0] - cut / 2 - npc, bandCut - cut / 2 - npc, gates.gatePad2 + cut / 2 + npc,
                    bandCut + cut / 2 + npc});

  // PINS
  // An input pin on track row 4 (y = 1.53 um) widens its pad; one on row 5 rises to it.
  for (int k = 0; k < 6; ++k) {
    if (gates.passes[k] || gates.pinName[k].empty()) continue;
    const Box access = accessBox(gates.pinColumn[k], gates.pinRow[k]);
    const Coord pad = gates.pad[k];
    draw.li(pad - cut / 2, bandCut, pad + cut / 2, access.y1);
    draw.li(std::min(access.x0, pad - cut / 2), access.y0, std::max(access.x1, pad + cut / 2), access.y1);
    cell.pin({gates.pinName[k], "li1", access, PinDirection::Input, PinUse::Signal});
  }
  // GATES JOINED BY MET1 ON ROW 4
  // Input pins sit on row 5, so the line runs below their access and drops onto the two
  // contacts. The mcons sit high on the contacts' li, clear of X's pads on the met1 level
  // below, and the second stands off its pad, clear of D1's mcon.
  if (gates.metalFrom >= 0) {
    const Coord from = gates.pad[gates.metalFrom];
    const Coord to = gates.pad[gates.metalTo] - 100;
    const Coord mconY = bandCut + 35;
    draw.li(to - cut / 2, bandCut - cut / 2, gates.pad[gates.metalTo], mconY + cut / 2);
    const Coord row = Template::trackY(4);
    for (Coord x : {from, to}) {
      draw.mcon(x, mconY);
      draw.metal(x - line, mconY, x + line, row + line);
    }
    draw.metal(from, row - line, to, row + line);
  }
  cell.pin({"X", "li1", xAccess, PinDirection::Output, PinUse::Signal});
  cell.pin({"XN", "li1", xnAccess, PinDirection::Output, PinUse::Signal});
  bodyPins(cell);
  return cell;
}

}  // namespace emcasc::cells
