#include "gds.hpp"

#include <cmath>
#include <fstream>

#include "layers.hpp"

namespace emcasc::geom {

namespace {

// RECORD TYPES
enum : std::uint16_t {
  HEADER = 0x0002,
  BGNLIB = 0x0102,
  LIBNAME = 0x0206,
  UNITS = 0x0305,
  ENDLIB = 0x0400,
  BGNSTR = 0x0502,
  STRNAME = 0x0606,
  ENDSTR = 0x0700,
  BOUNDARY = 0x0800,
  TEXT = 0x0C00,
  LAYER = 0x0D02,
  DATATYPE = 0x0E02,
  XY = 0x1003,
  ENDEL = 0x1100,
  TEXTTYPE = 0x1602,
  PRESENTATION = 0x1701,
  STRING = 0x1906,
};

class Stream {
 public:
  void record(std::uint16_t type, const std::vector<std::uint8_t>& body = {}) {
    std::size_t length = body.size() + 4;
    if (length > 0xFFFF) throw GeometryError("GDS record too long");
    put16(static_cast<std::uint16_t>(length));
    put16(type);
    bytes_.insert(bytes_.end(), body.begin(), body.end());
  }
  std::vector<std::uint8_t> take() { return std::move(bytes_); }

 private:
  void put16(std::uint16_t value) {
    bytes_.push_back(static_cast<std::uint8_t>(value >> 8));
    bytes_.push_back(static_cast<std::uint8_t>(value));
  }
  std::vector<std::uint8_t> bytes_;
};

void append16(std::vector<std::uint8_t>& body, std::int32_t value) {
  auto bits = static_cast<std::uint16_t>(value);
  body.push_back(static_cast<std::uint8_t>(bits >> 8));
  body.push_back(static_cast<std::uint8_t>(bits));
}

void append32(std::vector<std::uint8_t>& body, std::int32_t value) {
  auto bits = static_cast<std::uint32_t>(value);
  for (int shift = 24; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
}

void append64(std::vector<std::uint8_t>& body, std::uint64_t bits) {
  for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
}

std::vector<std::uint8_t> shorts(std::initializer_list<std::int32_t> values) {
  std::vector<std::uint8_t> body;
  for (auto value : values) append16(body, value);
  return body;
}

std::vector<std::uint8_t> text(const std::string& value) {
  std::vector<std::uint8_t> body(value.begin(), value.end());
  if (body.size() % 2) body.push_back(0);
  return body;
}

// The stream carries no clock time, so the same cell always gives the same bytes.
std::vector<std::uint8_t> noDates() { return std::vector<std::uint8_t>(24, 0); }

void boundary(Stream& stream, const GdsPair& pair, const std::vector<Point>& points) {
  stream.record(BOUNDARY);
  stream.record(LAYER, shorts({pair.layer}));
  stream.record(DATATYPE, shorts({pair.datatype}));
  std::vector<std::uint8_t> body;
  for (const auto& point : points) {
    append32(body, point.x);
    append32(body, point.y);
  }
  append32(body, points.front().x);
  append32(body, points.front().y);
  stream.record(XY, body);
  stream.record(ENDEL);
}

std::vector<std::vector<Point>> outlines(const Region& region) {
  std::vector<Polygon> polygons;
  region.get_polygons(polygons);
  std::vector<std::vector<Point>> result;
  for (const auto& polygon : polygons) {
    std::vector<Point> points;
    for (auto corner = polygon.begin(); corner != polygon.end(); ++corner)
      points.push_back({boost::polygon::x(*corner), boost::polygon::y(*corner)});
    result.push_back(points);
  }
  std::sort(result.begin(), result.end(), [](const auto& a, const auto& b) {
    auto low = [](const std::vector<Point>& points) {
      auto lowest = std::min_element(points.begin(), points.end(), [](const Point& p, const Point& q) {
        return p.y != q.y ? p.y < q.y : p.x < q.x;
      });
      return std::make_pair(lowest->y, lowest->x);
    };
    return low(a) < low(b);
  });
  return result;
}

}  // namespace

std::uint64_t gdsReal(double value) {
  if (value == 0) return 0;
  std::uint64_t sign = 0;
  if (value < 0) {
    sign = 1ULL << 63;
    value = -value;
  }
  int exponent = 0;
  while (value >= 1) {
    value /= 16;
    ++exponent;
  }
  while (value < 1.0 / 16) {
    value *= 16;
    --exponent;
  }
  auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
  if (mantissa >> 56) {
    mantissa >>= 4;
    ++exponent;
  }
  if (exponent + 64 < 0 || exponent + 64 > 127) throw GeometryError("real out of GDS range");
  return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

std::vector<std::uint8_t> gdsBytes(const Cell& cell) {
  const LayerTable& table = LayerTable::sky130();
  Stream stream;

  stream.record(HEADER, shorts({600}));
  stream.record(BGNLIB, noDates());
  stream.record(LIBNAME, text(cell.name()));
  std::vector<std::uint8_t> units;
  append64(units, gdsReal(1e-3));
  append64(units, gdsReal(1e-9));
  stream.record(UNITS, units);
  stream.record(BGNSTR, noDates());
  stream.record(STRNAME, text(cell.name()));

  for (const auto& layer : table.all()) {
    if (!layer.drawing.valid()) continue;
    for (const auto& points : outlines(cell.region(layer.name))) boundary(stream, layer.drawing, points);
  }

  for (const auto& pin : cell.pins()) {
    const LayerInfo& layer = table.at(pin.layer);
    const Box& box = pin.label;
    boundary(stream, layer.pin, {{box.x0, box.y0}, {box.x1, box.y0}, {box.x1, box.y1}, {box.x0, box.y1}});

    stream.record(TEXT);
    stream.record(LAYER, shorts({layer.text.layer}));
    stream.record(TEXTTYPE, shorts({layer.text.datatype}));
    stream.record(PRESENTATION, shorts({0x0005}));  // centred both ways
    std::vector<std::uint8_t> xy;
    append32(xy, box.center().x);
    append32(xy, box.center().y);
    stream.record(XY, xy);
    stream.record(STRING, text(pin.name));
    stream.record(ENDEL);
  }

  stream.record(ENDSTR);
  stream.record(ENDLIB);
  return stream.take();
}

void writeGds(const Cell& cell, const std::string& path) {
  std::vector<std::uint8_t> bytes = gdsBytes(cell);
  std::ofstream out(path, std::ios::binary);
  if (!out) throw GeometryError("cannot write " + path);
  out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
  if (!out) throw GeometryError("failed writing " + path);
}

}  // namespace emcasc::geom
