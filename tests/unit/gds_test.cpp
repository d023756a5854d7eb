#include <boost/test/unit_test.hpp>

#include "gds_records.hpp"
#include "geom/gds.hpp"

using namespace emcasc::geom;

namespace {

Cell sample() {
  Cell cell("em_probe", 920, 2380);
  cell.rect("li1", {100, 200, 270, 900});
  cell.rect("met1", {0, -240, 920, 240});
  cell.pin({"A", "li1", {100, 700, 270, 870}});
  return cell;
}

std::vector<GdsRecord> ofType(const std::vector<GdsRecord>& records, std::uint16_t type) {
  std::vector<GdsRecord> found;
  for (const auto& record : records)
    if (record.type == type) found.push_back(record);
  return found;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(gds)

BOOST_AUTO_TEST_CASE(reals_match_the_stream_format) {
  BOOST_TEST(gdsReal(1e-3) == 0x3E4189374BC6A7F0ULL);
  BOOST_TEST(gdsReal(1e-9) == 0x3944B82FA09B5A54ULL);
  BOOST_TEST(gdsReal(1.0) == 0x4110000000000000ULL);
  BOOST_TEST(gdsReal(-2.0) == 0xC120000000000000ULL);
  BOOST_TEST(gdsReal(0.0) == 0ULL);
}

BOOST_AUTO_TEST_CASE(header_and_units_read_back) {
  std::vector<GdsRecord> records = readGdsRecords(gdsBytes(sample()));
  BOOST_TEST(records.front().type == 0x0002);
  BOOST_TEST(records.front().int16(0) == 600);
  BOOST_TEST(records.at(1).type == 0x0102);
  BOOST_TEST(records.at(2).type == 0x0206);
  BOOST_TEST(records.at(2).text() == "em_probe");
  BOOST_TEST(records.at(3).type == 0x0305);
  BOOST_TEST(records.at(3).real8(0) == 1e-3, boost::test_tools::tolerance(1e-12));
  BOOST_TEST(records.at(3).real8(1) == 1e-9, boost::test_tools::tolerance(1e-12));
  BOOST_TEST(ofType(records, 0x0606).at(0).text() == "em_probe");
  BOOST_TEST(records.at(records.size() - 2).type == 0x0700);
}

BOOST_AUTO_TEST_CASE(boundaries_read_back_with_their_coordinates) {
  std::vector<GdsRecord> records = readGdsRecords(gdsBytes(sample()));
  std::vector<GdsRecord> layers = ofType(records, 0x0D02);
  std::vector<GdsRecord> datatypes = ofType(records, 0x0E02);
  std::vector<GdsRecord> points = ofType(records, 0x1003);

  // li1 drawing, met1 drawing, li1 pin, then the label's position
  BOOST_TEST(ofType(records, 0x0800).size() == 3u);
  BOOST_TEST(layers.at(0).int16(0) == 67);
  BOOST_TEST(datatypes.at(0).int16(0) == 20);
  BOOST_TEST(layers.at(1).int16(0) == 68);
  BOOST_TEST(layers.at(2).int16(0) == 67);
  BOOST_TEST(datatypes.at(2).int16(0) == 16);

  const GdsRecord& li = points.at(0);
  BOOST_TEST(li.body.size() == 5u * 8);
  std::vector<std::pair<int, int>> corners;
  for (std::size_t i = 0; i < 5; ++i) corners.push_back({li.int32(2 * i), li.int32(2 * i + 1)});
  BOOST_TEST((corners.front() == corners.back()));
  int low = corners[0].first, high = corners[0].first, bottom = corners[0].second, top = corners[0].second;
  for (const auto& [x, y] : corners) {
    low = std::min(low, x);
    high = std::max(high, x);
    bottom = std::min(bottom, y);
    top = std::max(top, y);
  }
  BOOST_TEST(low == 100);
  BOOST_TEST(bottom == 200);
  BOOST_TEST(high == 270);
  BOOST_TEST(top == 900);

  const GdsRecord& met1 = points.at(1);
  std::vector<int> values;
  for (std::size_t i = 0; i < 10; ++i) values.push_back(met1.int32(i));
  BOOST_TEST(*std::min_element(values.begin(), values.end()) == -240);
}

BOOST_AUTO_TEST_CASE(labels_are_centred_texts) {
  std::vector<GdsRecord> records = readGdsRecords(gdsBytes(sample()));
  BOOST_TEST(ofType(records, 0x0C00).size() == 1u);
  BOOST_TEST(ofType(records, 0x1602).at(0).int16(0) == 5);
  BOOST_TEST(ofType(records, 0x1906).at(0).text() == "A");
  std::vector<GdsRecord> points = ofType(records, 0x1003);
  const GdsRecord& position = points.back();
  BOOST_TEST(position.int32(0) == 185);
  BOOST_TEST(position.int32(1) == 785);
}

BOOST_AUTO_TEST_CASE(a_ring_keeps_its_hole) {
  Cell cell("em_probe", 1000, 1000);
  cell.rect("met1", {0, 0, 900, 100});
  cell.rect("met1", {0, 800, 900, 900});
  cell.rect("met1", {0, 0, 100, 900});
  cell.rect("met1", {800, 0, 900, 900});
  std::vector<GdsRecord> points = ofType(readGdsRecords(gdsBytes(cell)), 0x1003);
  double area = 0;
  for (const auto& record : points) {
    std::size_t count = record.body.size() / 8;
    for (std::size_t i = 0; i + 1 < count; ++i)
      area += 0.5 * (double(record.int32(2 * i)) * record.int32(2 * i + 3) -
                     double(record.int32(2 * i + 2)) * record.int32(2 * i + 1));
  }
  BOOST_TEST(std::abs(area) == 900.0 * 900 - 700.0 * 700);
}

BOOST_AUTO_TEST_CASE(the_same_cell_gives_the_same_bytes) {
  BOOST_TEST((gdsBytes(sample()) == gdsBytes(sample())));
}

BOOST_AUTO_TEST_CASE(truncated_stream_is_refused_by_the_reader) {
  std::vector<std::uint8_t> bytes = gdsBytes(sample());
  bytes.resize(bytes.size() - 3);
  BOOST_CHECK_THROW(readGdsRecords(bytes), std::runtime_error);
  BOOST_CHECK_THROW(readGdsRecords({0x00, 0x02}), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(unwritable_path_is_refused) {
  BOOST_CHECK_THROW(writeGds(sample(), "/proc/emcasc/probe.gds"), GeometryError);
}

BOOST_AUTO_TEST_SUITE_END()
