#include "geometry.hpp"

#include <algorithm>
#include <sstream>

namespace emcasc::geom {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

std::string Box::text() const {
  std::ostringstream out;
  out << "(" << x0 << "," << y0 << ")-(" << x1 << "," << y1 << ")";
  return out.str();
}

Box boxOf(const Rectangle& rectangle) {
  return {gtl::xl(rectangle), gtl::yl(rectangle), gtl::xh(rectangle), gtl::yh(rectangle)};
}

Region regionOf(const Box& box) {
  Region region(gtl::HORIZONTAL);
  if (!box.empty()) region.insert(box.rectangle());
  return region;
}

bool onGrid(Coord value) { return value % manufacturingGrid == 0; }

void requireOnGrid(const Box& box, const std::string& what) {
  if (!onGrid(box.x0) || !onGrid(box.y0) || !onGrid(box.x1) || !onGrid(box.y1))
    throw GeometryError(what + " " + box.text() + " is off the " +
                        std::to_string(manufacturingGrid) + " nm grid");
}

std::vector<Box> rectanglesOf(const Region& region) {
  std::vector<Rectangle> rectangles;
  region.get_rectangles(rectangles);
  std::vector<Box> boxes;
  for (const auto& rectangle : rectangles) boxes.push_back(boxOf(rectangle));
  std::sort(boxes.begin(), boxes.end(), [](const Box& a, const Box& b) {
    if (a.y0 != b.y0) return a.y0 < b.y0;
    return a.x0 < b.x0;
  });
  return boxes;
}

std::vector<Region> piecesOf(const Region& region) {
  std::vector<gtl::polygon_90_with_holes_data<Coord>> polygons;
  region.get_polygons(polygons);
  std::vector<Region> pieces;
  for (const auto& polygon : polygons) {
    Region piece(gtl::HORIZONTAL);
    piece.insert(polygon);
    pieces.push_back(piece);
  }
  auto corner = [](const Region& piece) {
    Rectangle extent;
    gtl::extents(extent, piece);
    return std::make_pair(gtl::yl(extent), gtl::xl(extent));
  };
  std::sort(pieces.begin(), pieces.end(),
            [&](const Region& a, const Region& b) { return corner(a) < corner(b); });
  return pieces;
}

bool contains(const Region& outer, const Box& inner) {
  Region rest = regionOf(inner) - outer;
  return rest.empty();
}

bool overlaps(const Region& region, const Box& box) {
  Region common = regionOf(box) & region;
  return !common.empty();
}

long long areaOf(const Region& region) {
  long long total = 0;
  for (const auto& box : rectanglesOf(region))
    total += static_cast<long long>(box.width()) * box.height();
  return total;
}

}  // namespace emcasc::geom
