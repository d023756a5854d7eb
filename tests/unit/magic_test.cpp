#include <boost/test/unit_test.hpp>

#include "cells/library.hpp"
#include "geom/magic.hpp"

using namespace emcasc;
using namespace emcasc::geom;
using namespace boost::polygon::operators;

namespace {

// A contact is written once, on its home plane, and stands for its other layer too. An mcon
// stacked on a licon is written as viali, on the locali plane, above the licon's own tile.
Region drawnOn(const Cell& cell, const std::string& plane) {
  if (plane == "well") return cell.region("nwell");
  if (plane == "active") {
    Region area = cell.region("diff");
    area += cell.region("tap");
    area += cell.region("poly");
    return area;
  }
  if (plane == "locali") return (cell.region("li1") - cell.region("licon1")) + cell.region("mcon");
  if (plane == "metal1") return cell.region("met1") - cell.region("mcon");
  return cell.region("met2");
}

void checkPlanes(const Cell& cell) {
  for (const auto& plane : magicPlanes(cell)) {
    Region covered(boost::polygon::HORIZONTAL);
    long long sum = 0;
    for (const auto& [type, area] : plane.tiles) {
      covered += area;
      sum += areaOf(area);
    }
    BOOST_TEST(sum == areaOf(covered), cell.name() << " " << plane.name << " tiles overlap");
    Region difference = covered ^ drawnOn(cell, plane.name);
    BOOST_TEST(difference.empty(), cell.name() << " " << plane.name << " tiles differ from the drawing");
  }
}

}  // namespace

BOOST_AUTO_TEST_SUITE(magic)

BOOST_AUTO_TEST_CASE(library_tiles_are_disjoint_and_cover_the_drawing) {
  for (const auto& generator : cells::library()) checkPlanes(generator.build());
}

BOOST_AUTO_TEST_CASE(inverter_types) {
  Cell cell = cells::inverter("em_inv_1");
  std::map<std::string, long long> areas;
  for (const auto& plane : magicPlanes(cell))
    for (const auto& [type, area] : plane.tiles) areas[type] = areaOf(area);
  BOOST_TEST(areas["nfetlvt"] == 150LL * 540);
  BOOST_TEST(areas["pfet"] == 150LL * 775);
  BOOST_TEST(areas.count("nfet") == 0u);
  BOOST_TEST(areas["polycont"] == 170LL * 170);
  BOOST_TEST(areas["ndiffc"] == 2 * 170LL * 170);
  BOOST_TEST(areas["pdiffc"] == 4 * 170LL * 170);
  BOOST_TEST(areas["viali"] == 6 * 170LL * 170);
}

BOOST_AUTO_TEST_CASE(text_has_properties_and_no_gds_reference) {
  std::string text = magText(cells::inverter("em_inv_1"));
  BOOST_TEST(text.rfind("magic\ntech sky130A\nmagscale 1 2\n", 0) == 0u);
  for (const char* key : {"FIXED_BBOX 0 0 276 476", "MASKHINTS_NSDM", "MASKHINTS_PSDM", "MASKHINTS_LVTN",
                          "MASKHINTS_NPC", "MASKHINTS_STDCELL 0 0 276 476", "flabel locali s 121 221 155 255",
                          "port 3 nsew signal input", "<< end >>"})
    BOOST_TEST(text.find(key) != std::string::npos, key);
  BOOST_TEST(text.find("GDS_FILE") == std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()
