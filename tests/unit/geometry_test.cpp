#include <boost/test/unit_test.hpp>

#include "geom/geometry.hpp"
#include "geom/layers.hpp"
#include "geom/rules.hpp"

using namespace emcasc::geom;
using namespace boost::polygon::operators;

BOOST_AUTO_TEST_SUITE(tables)

BOOST_AUTO_TEST_CASE(rules_under_kit_names) {
  const RuleTable& rules = RuleTable::sky130();
  BOOST_TEST(rules("poly.1a") == 150);
  BOOST_TEST(rules("licon.14") == 190);
  BOOST_TEST(rules("licon.9/psdm.5a") == 235);
  BOOST_TEST(rules("npc.2") == 270);
  BOOST_TEST(rules.area("li.6") == 56100);
}

BOOST_AUTO_TEST_CASE(unknown_rule_is_refused) {
  const RuleTable& rules = RuleTable::sky130();
  BOOST_CHECK_THROW(rules("poly.99"), GeometryError);
  BOOST_CHECK_THROW(rules(""), GeometryError);
  BOOST_CHECK_THROW(rules.area("poly.1a"), GeometryError);
}

BOOST_AUTO_TEST_CASE(layers_carry_kit_numbers) {
  const LayerTable& layers = LayerTable::sky130();
  BOOST_TEST(layers.at("li1").drawing.layer == 67);
  BOOST_TEST(layers.at("li1").drawing.datatype == 20);
  BOOST_TEST(layers.at("li1").pin.datatype == 16);
  BOOST_TEST(layers.at("pwell").pin.layer == 122);
  BOOST_TEST(layers.at("areaid.standardc").drawing.layer == 81);
  BOOST_TEST(layers.at("prBoundary").drawing.layer == 235);
  BOOST_TEST(layers.at("lvtn").magicType == "LVTN");
  BOOST_CHECK_THROW(layers.at("metal1"), GeometryError);
}

BOOST_AUTO_TEST_CASE(derived_layers_are_hints) {
  const LayerTable& layers = LayerTable::sky130();
  for (const char* name : {"nsdm", "psdm", "lvtn", "npc", "areaid.standardc"})
    BOOST_TEST((layers.at(name).form == MagicForm::Hint), name);
  BOOST_TEST((layers.at("prBoundary").form == MagicForm::Boundary));
  for (const char* name : {"diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nwell"})
    BOOST_TEST((layers.at(name).form == MagicForm::Painted), name);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(regions)

BOOST_AUTO_TEST_CASE(grid_is_five_nanometres) {
  BOOST_CHECK_NO_THROW(requireOnGrid({0, 5, 10, 2380}, "box"));
  BOOST_CHECK_THROW(requireOnGrid({0, 0, 10, 2383}, "box"), GeometryError);
  BOOST_CHECK_THROW(requireOnGrid({-1, 0, 10, 20}, "box"), GeometryError);
}

BOOST_AUTO_TEST_CASE(rectangles_cover_an_l_shape_once) {
  Region shape = regionOf({0, 0, 100, 20}) + regionOf({0, 0, 20, 100});
  std::vector<Box> boxes = rectanglesOf(shape);
  long long total = 0;
  for (const auto& box : boxes) total += static_cast<long long>(box.width()) * box.height();
  BOOST_TEST(total == 100 * 20 + 20 * 80);
  BOOST_TEST(areaOf(shape) == total);
}

BOOST_AUTO_TEST_CASE(pieces_are_connected_parts) {
  Region shapes = regionOf({0, 0, 10, 10}) + regionOf({10, 0, 20, 10}) + regionOf({50, 50, 60, 60});
  std::vector<Region> pieces = piecesOf(shapes);
  BOOST_TEST(pieces.size() == 2u);
  BOOST_TEST(areaOf(pieces.front()) == 200);
  BOOST_TEST(areaOf(pieces.back()) == 100);
}

BOOST_AUTO_TEST_CASE(containment_is_exact) {
  Region region = regionOf({0, 0, 100, 100});
  BOOST_TEST(contains(region, {0, 0, 100, 100}));
  BOOST_TEST(!contains(region, {0, 0, 100, 105}));
  BOOST_TEST(overlaps(region, {95, 95, 200, 200}));
  BOOST_TEST(!overlaps(region, {100, 0, 200, 100}));
}

BOOST_AUTO_TEST_SUITE_END()
