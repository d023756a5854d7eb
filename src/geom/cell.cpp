#include "cell.hpp"

#include <algorithm>

#include "layers.hpp"
#include "rules.hpp"

namespace emcasc::geom {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace {

Coord ruleOrZero(const std::string& name) {
  return name.empty() ? 0 : RuleTable::sky130().value(name);
}

// The least landing pad: `axis` on both sides of the wide axis, `all` on the other two.
Box enclosureBox(const Box& cut, const Enclosure& need, Axis wide) {
  Coord all = ruleOrZero(need.everySide);
  Coord axis = need.oneAxis.empty() ? all : ruleOrZero(need.oneAxis);
  return wide == Axis::Horizontal ? cut.grown(axis, all, axis, all) : cut.grown(all, axis, all, axis);
}

bool encloses(const Region& region, const Box& cut, const Enclosure& need) {
  return contains(region, enclosureBox(cut, need, Axis::Horizontal)) ||
         contains(region, enclosureBox(cut, need, Axis::Vertical));
}

std::string landingOf(ContactKind kind) {
  switch (kind) {
    case ContactKind::Diffusion: return "diff";
    case ContactKind::Tap: return "tap";
    case ContactKind::Poly: return "poly";
    default: return "li1";
  }
}

const Region emptyRegion(gtl::HORIZONTAL);

}  // namespace

Cell::Cell(std::string name, Coord width, Coord height)
    : name_(std::move(name)), width_(width), height_(height) {
  if (name_.empty()) throw GeometryError("a cell needs a name");
  requireOnGrid({0, 0, width_, height_}, "cell " + name_ + " outline");
  if (width_ <= 0 || height_ <= 0) throw GeometryError("cell " + name_ + " has no area");
}

void Cell::rect(const std::string& layer, const Box& box) {
  const LayerInfo& info = LayerTable::sky130().at(layer);
  if (info.form == MagicForm::LabelOnly)
    throw GeometryError("layer '" + layer + "' carries labels only");
  if (box.empty()) throw GeometryError("empty box " + box.text() + " on " + layer);
  requireOnGrid(box, layer + " box");
  auto found = regions_.find(layer);
  if (found == regions_.end()) found = regions_.emplace(layer, Region(gtl::HORIZONTAL)).first;
  found->second.insert(box.rectangle());
}

void Cell::path(const std::string& layer, const std::vector<Point>& points, Coord width) {
  if (points.size() < 2) throw GeometryError("a path on " + layer + " needs two points");
  if (width <= 0 || width % (2 * manufacturingGrid) != 0)
    throw GeometryError("path width " + std::to_string(width) + " on " + layer +
                        " puts its edges off the grid");
  Coord half = width / 2;
  for (std::size_t i = 1; i < points.size(); ++i) {
    const Point& a = points[i - 1];
    const Point& b = points[i];
    if (a.x != b.x && a.y != b.y) throw GeometryError("path segment on " + layer + " is not Manhattan");
    Box segment{std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
    rect(layer, segment.grown(half));
  }
}

Box Cell::cut(const std::string& layer, Point center) {
  const CutRules* found = nullptr;
  for (const auto& rules : RuleTable::sky130().cuts())
    if (rules.cut == layer) found = &rules;
  if (!found) throw GeometryError("no cut rules for layer '" + layer + "'");
  Coord size = RuleTable::sky130().value(found->size);
  Box box{center.x - size / 2, center.y - size / 2, center.x + size / 2, center.y + size / 2};
  if (box.width() != size) throw GeometryError("cut at odd centre on " + layer);
  rect(layer, box);
  cuts_.push_back({layer, box});
  return box;
}

Box Cell::contact(ContactKind kind, Point center, Axis wide) {
  const CutRules& rules = RuleTable::sky130().cutOn(landingOf(kind));
  Box box = cut(rules.cut, center);
  for (const auto& need : rules.enclosures)
    if (need.layer != rules.landing || rules.contactDrawsLanding) rect(need.layer, enclosureBox(box, need, wide));
  return box;
}

void Cell::pin(const Pin& pin) {
  const LayerInfo& info = LayerTable::sky130().at(pin.layer);
  if (!info.pin.valid()) throw GeometryError("layer '" + pin.layer + "' has no pin datatype");
  requireOnGrid(pin.label, "label " + pin.name);
  Coord twiceX = pin.label.x0 + pin.label.x1;
  Coord twiceY = pin.label.y0 + pin.label.y1;
  if (twiceX % (2 * manufacturingGrid) != 0 || twiceY % (2 * manufacturingGrid) != 0)
    throw GeometryError("label " + pin.name + " " + pin.label.text() + " has its centre off the grid");
  for (const auto& other : pins_)
    if (other.name == pin.name) throw GeometryError("pin " + pin.name + " labelled twice");
  pins_.push_back(pin);
}

const Region& Cell::region(const std::string& layer) const {
  LayerTable::sky130().at(layer);
  auto found = regions_.find(layer);
  return found == regions_.end() ? emptyRegion : found->second;
}

std::vector<std::string> Cell::layers() const {
  std::vector<std::string> names;
  for (const auto& [name, region] : regions_)
    if (!region.empty()) names.push_back(name);
  return names;
}

const Pin& Cell::pinNamed(const std::string& name) const {
  for (const auto& pin : pins_)
    if (pin.name == name) return pin;
  throw GeometryError("cell " + name_ + " has no pin " + name);
}

Region Cell::pinShapes(const Pin& pin) const {
  Region shapes(gtl::HORIZONTAL);
  for (const auto& piece : piecesOf(region(pin.layer)))
    if (overlaps(piece, pin.label)) shapes += piece;
  return shapes;
}

Antenna Cell::antenna(const Pin& pin) const {
  Antenna result;
  if (pin.layer != "li1") return result;
  Region net = pinShapes(pin);
  Region diffusion = region("diff");
  Region poly = region("poly");
  Region sourceDrain = diffusion - poly;
  std::vector<Region> sourceDrainPieces = piecesOf(sourceDrain);
  std::vector<Region> polyPieces = piecesOf(poly);

  long long gateArea = 0;
  long long diffArea = 0;
  std::vector<bool> diffCounted(sourceDrainPieces.size(), false);
  std::vector<bool> polyCounted(polyPieces.size(), false);
  for (const auto& cut : cuts_) {
    if (cut.layer != "licon1" || !contains(net, cut.box)) continue;
    for (std::size_t i = 0; i < sourceDrainPieces.size(); ++i)
      if (!diffCounted[i] && contains(sourceDrainPieces[i], cut.box)) {
        diffCounted[i] = true;
        diffArea += areaOf(sourceDrainPieces[i]);
      }
    for (std::size_t i = 0; i < polyPieces.size(); ++i)
      if (!polyCounted[i] && contains(polyPieces[i], cut.box)) {
        polyCounted[i] = true;
        Region gates = polyPieces[i] & diffusion;
        gateArea += areaOf(gates);
      }
  }
  result.gateArea = gateArea * 1e-6;
  result.diffArea = diffArea * 1e-6;
  return result;
}

void Cell::validate() const {
  const RuleTable& table = RuleTable::sky130();
  std::string where = "cell " + name_ + ": ";

  // OUTLINE
  if (site_ && (height_ != site_->height || width_ % site_->width != 0))
    throw GeometryError(where + "is not a whole number of " + site_->name + " sites");
  const Region& boundary = region("prBoundary");
  Region offOutline = boundary ^ regionOf(outline());
  if (!boundary.empty() && !offOutline.empty())
    throw GeometryError(where + "prBoundary is not the outline " + outline().text());

  // IMPLANTS
  // The implant decides a diffusion's type, so each diffusion and tap sits under exactly one.
  Region active = region("diff") + region("tap");
  Region unimplanted = active - (region("nsdm") + region("psdm"));
  Region doubled = active & region("nsdm") & region("psdm");
  if (!unimplanted.empty() || !doubled.empty())
    throw GeometryError(where + "diffusion or tap not under exactly one of nsdm and psdm");
  Region polyOnTap = region("poly") & region("tap");
  if (!polyOnTap.empty()) throw GeometryError(where + "poly over tap");

  // CUTS
  std::map<std::string, Region> placed;
  for (const auto& cut : cuts_) placed[cut.layer].insert(cut.box.rectangle());
  for (const auto& rules : table.cuts()) {
    Region stray = region(rules.cut) - placed[rules.cut];
    if (!stray.empty()) throw GeometryError(where + rules.cut + " drawn outside a cut");
  }

  for (const auto& cut : cuts_) {
    std::string what = where + cut.layer + " cut " + cut.box.text();
    std::vector<const CutRules*> landed;
    std::string landings;
    for (const auto& rules : table.cuts()) {
      if (rules.cut != cut.layer) continue;
      landings += (landings.empty() ? "" : ", ") + rules.landing;
      if (overlaps(region(rules.landing), cut.box)) landed.push_back(&rules);
    }
    if (landed.size() != 1) throw GeometryError(what + " must land on exactly one of " + landings);

    for (const auto& need : landed.front()->enclosures)
      if (!encloses(region(need.layer), cut.box, need)) {
        std::string names = need.everySide;
        if (!need.oneAxis.empty()) names += (names.empty() ? "" : " and ") + need.oneAxis;
        throw GeometryError(what + " is short of its " + need.layer + " enclosure (" + names + ")");
      }
  }

  // LABELS
  for (const auto& pin : pins_) {
    const LayerInfo& info = LayerTable::sky130().at(pin.layer);
    if (info.form == MagicForm::LabelOnly) continue;
    if (!contains(region(pin.layer), pin.label))
      throw GeometryError(where + "label " + pin.name + " " + pin.label.text() + " is not on " + pin.layer);
  }
}

}  // namespace emcasc::geom
