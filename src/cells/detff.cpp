#include <algorithm>
#include <initializer_list>

#include "library.hpp"
#include "template.hpp"

namespace emcasc::cells {

using geom::Axis;
using geom::ContactKind;
using geom::PinDirection;
using geom::PinUse;

namespace {

// The cell is two strips side by side. The stage-1 strip holds both latches' first stages,
// L1's nfets under L2's pfets, so that each sleep pair and each data pair shares one poly:
//   n  X1 | N1 | N2 | SN1 | VGND | SN2 | N5 | N4 | X2
//   p       X2 | P3 | SP2 | VPWR | SP1 | P1 | X1
// The output strip holds both stage 2s, the mux and the clock inverter:
//   n  VGND | N3 | Q1 | N7 | Q | N8 | Q2 | N6 | VGND | I1N | CLKB
//   p  VPWR | P2 | Q1 | P5 | Q | P6 | Q2 | P4 | VPWR | I1P | CLKB
// Every gate has its contact in the band between the diffusions, where one row of contacts
// fits, so the x of each is set apart from its neighbours by the contact pitch (0.48 um).

// GATES (x of the poly centre)
constexpr Coord gateN1 = 500;
constexpr Coord gateData1 = 860;    // N2 and P3
constexpr Coord gateClock1 = 1390;  // SN1 and SP2
constexpr Coord gateClockB1 = 1930; // SN2 and SP1
constexpr Coord gateData2 = 2470;   // N5 and P1
constexpr Coord gateN4 = 2830;
constexpr Coord gateX1 = 4190;      // N3 and P2
constexpr Coord gateP5 = 4870;
constexpr Coord gateN7 = 5350;
constexpr Coord gateP6 = 5910;
constexpr Coord gateN8 = 6330;
constexpr Coord gateX2 = 7010;      // N6 and P4
constexpr Coord gateI1 = 7490;

// GATE CONTACTS IN THE BAND (x of the cut centre)
constexpr Coord padN1 = 330;
constexpr Coord padData1 = 920;
constexpr Coord padClock1 = 1450;
constexpr Coord padClockB1 = 1930;
constexpr Coord padData2 = 2410;
constexpr Coord padN4 = 2950;

// DIFFUSION CONTACTS (x)
constexpr Coord nodeX1n = 280;
constexpr Coord nodeX2p = 640;
constexpr Coord nodeMiddle = 1660;  // VGND below, VPWR above
constexpr Coord nodeX1p = 2690;
constexpr Coord nodeX2n = 3050;
constexpr Coord nodeOutputStart = 3970;  // VGND and VPWR
constexpr Coord nodeQ1 = 4530;
constexpr Coord nodeQ = 5690;
constexpr Coord nodeQ2 = 6670;
constexpr Coord nodeOutputEnd = 7230;    // VGND and VPWR
constexpr Coord nodeClockB = 7710;

// LI COLUMNS THROUGH THE BAND (x)
constexpr Coord columnX2 = 3290;
constexpr Coord columnX1 = 3630;
constexpr Coord columnClockB = 7930;

// HEIGHTS
constexpr Coord nBottom = 235;
constexpr Coord nTopWide = 775;    // W 0.54 um
constexpr Coord nTopNarrow = 655;  // W 0.42 um
constexpr Coord pTop = 2145;
constexpr Coord pBottomWide = 1370;    // W 0.775 um
constexpr Coord pBottomNarrow = 1595;  // W 0.55 um
constexpr Coord lowCut = 420;      // n contacts, their li 0.17 um above the rail's
constexpr Coord rowOneCut = 510;   // n contact under a met1 row-1 mcon
constexpr Coord highCut = 1870;    // p contacts, clear of li columns that end at row 4
constexpr Coord jogBottom = 735;   // poly from N7 to P6, under the contact row
constexpr Coord jogTop = 885;

// MET1 ROWS
constexpr Coord rowOne = 510;    // X1
constexpr Coord rowTwo = 850;    // CLKB
constexpr Coord rowThree = 1190; // CLK
constexpr Coord rowFour = 1530;  // D in the stage-1 strip, X2 over the output strip
constexpr Coord rowFive = 1870;  // X2 over the stage-1 strip

struct Drawing {
  Cell& cell;
  const geom::RuleTable& rules = Template::rules();
  const Coord cut = rules("licon.1");
  const Coord half = rules("licon.1") / 2;
  const Coord liEnclosure = rules("li.5");
  const Coord line = rules("m1.1") / 2;

  void li(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("li1", {x0, y0, x1, y1}); }
  void metal(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("met1", {x0, y0, x1, y1}); }
  void poly(Coord x0, Coord y0, Coord x1, Coord y1) { cell.rect("poly", {x0, y0, x1, y1}); }
  void mcon(Coord x, Coord y) { cell.contact(ContactKind::Mcon, {x, y}, Axis::Horizontal); }

  // A diffusion contact; its li pad is wide along x unless it sits beside an li column.
  void node(Coord x, Coord y, Axis wide = Axis::Horizontal) { cell.contact(ContactKind::Diffusion, {x, y}, wide); }

  // A vertical li run as wide as a cut, from y0 to y1.
  void column(Coord x, Coord y0, Coord y1) { li(x - half, y0, x + half, y1); }

  // A horizontal met1 run on a row.
  void run(Coord row, Coord x0, Coord x1) { metal(std::min(x0, x1), row - line, std::max(x0, x1), row + line); }

  // A gate contact in the band, narrow across the row, whose li may reach further down to
  // liBottom or up to liTop (0 for neither).
  void gateContact(Coord x, Coord liBottom, Coord liTop) {
    const Box box = cell.contact(ContactKind::Poly, {x, Template::polyCutCentre()}, Axis::Vertical);
    const Coord bottom = liBottom > 0 ? std::min(liBottom, box.y0 - liEnclosure) : box.y0 - liEnclosure;
    li(box.x0, bottom, box.x1, std::max(liTop, box.y1 + liEnclosure));
  }

  Coord padBottom() const { return Template::polyCutBottom() - rules("licon.8a"); }
  Coord padTop() const { return Template::polyCutTop() + rules("licon.8a"); }
};

}  // namespace

Cell detff(const std::string& name) {
  const auto& rules = Template::rules();
  Cell cell = rowCell(name, 18, Implants::Logic);
  Drawing draw{cell};
  const Coord width = cell.width();
  const Coord height = Template::rowHeight;
  const Coord gate = rules("poly.1a");
  const Coord header = 250;  // L of SP1 and SP2
  const Coord endCap = rules("poly.8");
  const Coord half = draw.half;
  const Coord end = rules("licon.5c") + half;  // a strip's end beyond its last contact's centre
  const Coord centre = Template::polyCutCentre();

  // DIFFUSIONS
  cell.rect("diff", {nodeX1n - end, nBottom, nodeX2n + end, nTopWide});
  cell.rect("diff", {nodeX2p - end, pBottomWide, nodeX1p + end, pTop});
  cell.rect("diff", {nodeOutputStart - end, nBottom, nodeClockB + end, nTopNarrow});
  cell.rect("diff", {nodeOutputStart - end, pBottomWide, nodeQ1, pTop});
  cell.rect("diff", {nodeQ1, pBottomNarrow, nodeQ2, pTop});
  const Coord stepP4 = gateX2 + gate / 2 + rules("poly.7");
  cell.rect("diff", {nodeQ2, pBottomWide, stepP4, pTop});
  cell.rect("diff", {stepP4, pBottomNarrow, nodeClockB + end, pTop});
  cell.rect("lvtn", {0, -Template::implantOverhang(), width, Template::lvtnTop()});

  // POLY
  const Coord polyBottom = nBottom - endCap;
  const Coord polyTop = pTop + endCap;
  const Coord padTop = draw.padTop();
  auto vertical = [&](Coord x, Coord y0, Coord y1, Coord length) {
    draw.poly(x - length / 2, y0, x + length / 2, y1);
  };
  // Columns shared by an nfet and a pfet. The headers are 0.25 um long over their pfets,
  // and widen from the top of their contacts so that no neck is left between the two.
  const Coord headerFoot = padTop;
  for (Coord x : {gateData1, gateData2, gateX1, gateX2, gateI1}) vertical(x, polyBottom, polyTop, gate);
  for (Coord x : {gateClock1, gateClockB1}) {
    vertical(x, polyBottom, headerFoot, gate);
    vertical(x, headerFoot, polyTop, header);
  }
  // nfets alone, up into their contacts
  for (Coord x : {gateN1, gateN4, gateN7, gateN8}) vertical(x, polyBottom, padTop, gate);
  // P5 alone, down into its contact
  vertical(gateP5, draw.padBottom(), polyTop, gate);
  // P6 down to a jog under the contact row, which joins it to N7
  vertical(gateP6, jogBottom, polyTop, gate);
  draw.poly(gateN7 - gate / 2, jogBottom, gateP6 + gate / 2, jogTop);

  // GATE CONTACTS
  // Each li reaches the met1 row of its net: CLK up to row 3, CLKB down to row 2.
  const Coord toRowTwo = rowTwo - half;
  const Coord toRowThree = rowThree + half;
  const Coord toRowFour = rowFour + half;
  draw.gateContact(padN1, 0, toRowThree);
  draw.gateContact(padData1, toRowTwo, toRowFour);
  draw.gateContact(padClock1, 0, toRowThree);
  draw.gateContact(padClockB1, toRowTwo, 0);
  draw.gateContact(padData2, 0, toRowFour);
  draw.gateContact(padN4, toRowTwo, 0);
  draw.gateContact(gateX1, 0, 0);
  draw.gateContact(gateP5, 0, toRowThree);
  draw.gateContact(gateN7, toRowTwo, 0);
  draw.gateContact(gateN8, 0, highCut + half);
  draw.gateContact(gateX2, 0, toRowFour);
  draw.gateContact(gateI1, 0, toRowThree);
  // Pads beside a gate they do not sit on are joined to it through their own poly.
  draw.poly(padN1 - half - rules("licon.8"), draw.padBottom(), gateN1 + gate / 2, padTop);
  draw.poly(padN4 - half - rules("licon.8"), draw.padBottom(), gateN4 + gate / 2, padTop);

  // NPC OVER EVERY GATE CONTACT
  const Coord npc = rules("licon.15");
  cell.rect("npc", {padN1 - half - npc, Template::polyCutBottom() - npc, gateI1 + half + npc,
                    Template::polyCutTop() + npc});

  // SUPPLY CONTACTS
  // The output strip's first pair sits beside X1's column, so its li pads are narrow.
  for (Coord x : {nodeMiddle, nodeOutputStart, nodeOutputEnd}) {
    draw.node(x, lowCut, Axis::Vertical);
    draw.column(x, 0, lowCut);
    draw.node(x, highCut, x == nodeOutputStart ? Axis::Vertical : Axis::Horizontal);
    draw.column(x, highCut, height);
  }

  // X1: n contact at the left end, row 1, a column in the gap, the p contact and N3/P2's gate
  draw.node(nodeX1n, rowOneCut, Axis::Vertical);
  const Coord railMargin = rules("li.3") / 2;
  const Coord x1Mcon = 230;
  draw.li(railMargin, rowOneCut - half, nodeX1n + half, rowOneCut + half);
  draw.mcon(x1Mcon, rowOne);
  draw.run(rowOne, x1Mcon, columnX1);
  draw.mcon(columnX1, rowOne);
  draw.column(columnX1, rowOne - half, highCut + half);
  draw.node(nodeX1p, highCut);
  draw.li(nodeX1p - half, highCut - half, columnX1 + half, highCut + half);
  draw.li(columnX1, centre - half, gateX1, centre + half);

  // X2: p contact at the left end up to row 5, the n contact to a column in the gap that
  // climbs to row 4, and N6/P4's gate on row 4
  draw.node(nodeX2p, highCut);
  const Coord x2Mcon = 520;
  draw.li(x2Mcon - half, highCut - half, nodeX2p + half, highCut + half);
  draw.mcon(x2Mcon, rowFive);
  draw.run(rowFive, x2Mcon, columnX2 + draw.line);
  draw.metal(columnX2 - draw.line, rowFour - draw.line, columnX2 + draw.line, rowFive + draw.line);
  draw.node(nodeX2n, lowCut, Axis::Vertical);
  const Coord padReach = half + draw.liEnclosure;
  draw.li(nodeX2n - half, lowCut - padReach, columnX2 + half, lowCut + padReach);
  draw.column(columnX2, lowCut - half, toRowFour);
  draw.mcon(columnX2, rowFour);
  draw.run(rowFour, columnX2, gateX2);
  draw.mcon(gateX2, rowFour);

  // D: both data gates on row 4, with the pin on row 2 beside the first
  const Coord dataMcon = 1000;
  const Box dataPin = accessBox(1, 2);
  draw.li(dataPin.x0, dataPin.y0, padData1, dataPin.y1);
  draw.li(padData1 - half, rowFour - half, dataMcon + half, rowFour + half);
  draw.mcon(dataMcon, rowFour);
  draw.mcon(padData2, rowFour);
  draw.run(rowFour, dataMcon, padData2);
  cell.pin({"D", "li1", dataPin, PinDirection::Input, PinUse::Signal});

  // CLK: every clock gate on row 3, with the pin on row 5 over N8
  const Coord clockMconLeft = 230;
  const Coord clockMcon1 = 1490;
  draw.li(railMargin, rowThree - half, padN1 + half, rowThree + half);
  draw.li(padClock1 - half, rowThree - half, clockMcon1 + half, rowThree + half);
  for (Coord x : {clockMconLeft, clockMcon1, gateP5, gateN8, gateI1}) draw.mcon(x, rowThree);
  draw.run(rowThree, clockMconLeft, gateI1);
  const Box clockPin = accessBox(13, 5);
  draw.li(clockPin.x0, clockPin.y0, gateN8 + half, clockPin.y1);
  cell.pin({"CLK", "li1", clockPin, PinDirection::Input, PinUse::Signal});

  // CLKB: the inverter's drains joined by a column at the right end, every CLKB gate on row 2
  draw.node(nodeClockB, lowCut, Axis::Vertical);
  draw.node(nodeClockB, highCut, Axis::Vertical);
  draw.li(nodeClockB, lowCut - padReach, columnClockB + half, lowCut + padReach);
  draw.li(nodeClockB, highCut - padReach, columnClockB + half, highCut + padReach);
  draw.column(columnClockB, lowCut, highCut);
  for (Coord x : {padClockB1, padN4, gateN7, columnClockB}) draw.mcon(x, rowTwo);
  draw.run(rowTwo, padClockB1, columnClockB);

  // Q1, Q AND Q2: each joins its n and p contacts through a column across the band
  // Q2's p contact is narrow, clear of the clock pin on one side and X2's riser on the other.
  for (Coord x : {nodeQ1, nodeQ, nodeQ2}) {
    draw.node(x, lowCut, Axis::Vertical);
    draw.node(x, highCut, x == nodeQ2 ? Axis::Vertical : Axis::Horizontal);
    draw.column(x, lowCut - half, highCut + half);
  }
  const Box outputPin = accessBox(12, 1);
  draw.li(nodeQ, outputPin.y0, outputPin.x1, outputPin.y1);
  cell.pin({"Q", "li1", outputPin, PinDirection::Output, PinUse::Signal});

  bodyPins(cell);
  return cell;
}

}  // namespace emcasc::cells
