#pragma once

#include <boost/polygon/polygon.hpp>

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace emcasc::geom {

using Coord = std::int32_t;  // nanometres
using Region = boost::polygon::polygon_90_set_data<Coord>;
using Rectangle = boost::polygon::rectangle_data<Coord>;
using Polygon = boost::polygon::polygon_90_data<Coord>;

constexpr Coord manufacturingGrid = 5;

class GeometryError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Point {
  Coord x = 0;
  Coord y = 0;
};

struct Box {
  Coord x0 = 0;
  Coord y0 = 0;
  Coord x1 = 0;
  Coord y1 = 0;

  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Point center() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Box grown(Coord left, Coord bottom, Coord right, Coord top) const {
    return {x0 - left, y0 - bottom, x1 + right, y1 + top};
  }
  Box grown(Coord all) const { return grown(all, all, all, all); }
  Rectangle rectangle() const { return Rectangle(x0, y0, x1, y1); }
  std::string text() const;
};

Box boxOf(const Rectangle& rectangle);
Region regionOf(const Box& box);
bool onGrid(Coord value);
void requireOnGrid(const Box& box, const std::string& what);

// Disjoint rectangles in horizontal strips, sorted bottom to top, then left to right.
std::vector<Box> rectanglesOf(const Region& region);

// Maximal connected pieces, sorted by their lowest, then leftmost, corner.
std::vector<Region> piecesOf(const Region& region);

bool contains(const Region& outer, const Box& inner);
bool overlaps(const Region& region, const Box& box);
long long areaOf(const Region& region);

}  // namespace emcasc::geom
