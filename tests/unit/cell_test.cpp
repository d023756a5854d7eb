#include <boost/test/unit_test.hpp>

#include "geom/cell.hpp"
#include "geom/rules.hpp"

using namespace emcasc::geom;

namespace {

// A licon cut at (500, 500) on `layer`, which reaches `sides` past the cut on the left and right
// and `ends` below and above. li1 reaches `liBelow` below the cut and 80 above it.
Cell liconOn(const std::string& layer, Coord sides, Coord ends, Coord liBelow = 80) {
  Cell cell("probe", 2000, 2000);
  cell.rect("nsdm", {0, 0, 2000, 2000});
  Box cut = cell.cut("licon1", {500, 500});
  cell.rect(layer, cut.grown(sides, ends, sides, ends));
  cell.rect("li1", cut.grown(0, liBelow, 0, 80));
  return cell;
}

// A poly contact whose pad reaches `leftPad` past the cut on the left (80 elsewhere on that
// axis) and whose npc reaches `npcBelow` past it below (100 elsewhere).
Cell polyContact(Coord leftPad, Coord npcBelow) {
  Cell cell("probe", 2000, 2000);
  Box cut = cell.cut("licon1", {500, 500});
  cell.rect("poly", cut.grown(leftPad, 50, 80, 50));
  cell.rect("li1", cut.grown(80, 0, 80, 0));
  cell.rect("npc", cut.grown(100, npcBelow, 100, 100));
  return cell;
}

std::string messageOf(const Cell& cell) {
  try {
    cell.validate();
  } catch (const GeometryError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

BOOST_AUTO_TEST_SUITE(drawing)

BOOST_AUTO_TEST_CASE(shape_off_grid_is_refused) {
  Cell cell("probe", 1380, 2380);
  BOOST_CHECK_NO_THROW(cell.rect("poly", {615, 105, 765, 2275}));
  BOOST_CHECK_THROW(cell.rect("poly", {615, 105, 765, 2276}), GeometryError);
  BOOST_CHECK_THROW(cell.rect("poly", {612, 105, 765, 2275}), GeometryError);
  BOOST_CHECK_THROW(Cell("probe", 1382, 2380), GeometryError);
}

BOOST_AUTO_TEST_CASE(unknown_layer_is_refused) {
  Cell cell("probe", 1380, 2380);
  BOOST_CHECK_THROW(cell.rect("metal1", {0, 0, 100, 100}), GeometryError);
  BOOST_CHECK_THROW(cell.rect("pwell", {0, 0, 100, 100}), GeometryError);
  BOOST_CHECK_THROW(cell.rect("li1", {100, 0, 100, 100}), GeometryError);
}

BOOST_AUTO_TEST_CASE(paths_are_manhattan_with_square_ends) {
  Cell cell("probe", 1380, 2380);
  cell.path("li1", {{230, 0}, {230, 500}, {690, 500}}, 170);
  BOOST_TEST(areaOf(cell.region("li1")) == 170LL * 670 + 460LL * 170);
  BOOST_CHECK_THROW(cell.path("li1", {{0, 0}, {100, 100}}, 170), GeometryError);
  BOOST_CHECK_THROW(cell.path("li1", {{0, 0}, {0, 100}}, 165), GeometryError);
  BOOST_CHECK_THROW(cell.path("li1", {{0, 0}}, 170), GeometryError);
}

BOOST_AUTO_TEST_CASE(cuts_take_their_size_from_the_rules) {
  Cell cell("probe", 1380, 2380);
  Box licon = cell.cut("licon1", {690, 1050});
  BOOST_TEST(licon.width() == RuleTable::sky130()("licon.1"));
  BOOST_TEST(licon.x0 == 605);
  BOOST_CHECK_THROW(cell.cut("via", {690, 1050}), GeometryError);
  BOOST_CHECK_THROW(cell.cut("licon1", {692, 1050}), GeometryError);
}

BOOST_AUTO_TEST_CASE(label_needs_a_centre_on_the_grid) {
  Cell cell("probe", 1380, 2380);
  BOOST_CHECK_NO_THROW(cell.pin({"A", "li1", {605, 1105, 775, 1275}}));
  BOOST_CHECK_THROW(cell.pin({"B", "li1", {605, 1105, 780, 1275}}), GeometryError);
  BOOST_CHECK_THROW(cell.pin({"A", "li1", {605, 765, 775, 935}}), GeometryError);
  BOOST_CHECK_THROW(cell.pin({"C", "licon1", {605, 765, 775, 935}}), GeometryError);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(enclosures)

BOOST_AUTO_TEST_CASE(diffusion_contact_at_the_limits_passes) {
  BOOST_CHECK_NO_THROW(liconOn("diff", 40, 60).validate());
}

BOOST_AUTO_TEST_CASE(diffusion_contact_five_short_fails) {
  BOOST_TEST(messageOf(liconOn("diff", 35, 60)).find("licon.5a") != std::string::npos);
  BOOST_TEST(messageOf(liconOn("diff", 40, 55)).find("licon.5c") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(either_axis_may_carry_the_wider_enclosure) {
  Cell cell("probe", 2000, 2000);
  cell.rect("nsdm", {0, 0, 2000, 2000});
  Box cut = cell.cut("licon1", {500, 500});
  cell.rect("diff", cut.grown(60, 40, 60, 40));
  cell.rect("li1", cut.grown(80, 0, 80, 0));
  BOOST_CHECK_NO_THROW(cell.validate());
}

BOOST_AUTO_TEST_CASE(li_enclosure_five_short_fails) {
  BOOST_TEST(messageOf(liconOn("diff", 40, 60, 75)).find("li.5") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(poly_contact_draws_its_pads) {
  Cell cell("probe", 2000, 2000);
  cell.contact(ContactKind::Poly, {500, 500}, Axis::Horizontal);
  BOOST_CHECK_NO_THROW(cell.validate());
  BOOST_TEST(areaOf(cell.region("poly")) == 330LL * 270);
  BOOST_TEST(areaOf(cell.region("npc")) == 370LL * 370);
}

BOOST_AUTO_TEST_CASE(poly_pad_five_short_fails) {
  BOOST_CHECK_NO_THROW(polyContact(80, 100).validate());
  BOOST_TEST(messageOf(polyContact(75, 100)).find("licon.8") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(npc_five_short_fails) {
  BOOST_TEST(messageOf(polyContact(80, 95)).find("licon.15") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(mcon_met1_five_short_fails) {
  Cell cell("probe", 2000, 2000);
  Box cut = cell.cut("mcon", {500, 500});
  cell.rect("li1", cut);
  cell.rect("met1", cut.grown(60, 25, 60, 30));
  BOOST_TEST(messageOf(cell).find("m1.4") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(tap_contact_needs_its_axis_enclosure) {
  BOOST_CHECK_NO_THROW(liconOn("tap", 0, 120).validate());
  BOOST_TEST(messageOf(liconOn("tap", 0, 115)).find("licon.7") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(cut_on_nothing_or_on_two_layers_fails) {
  Cell alone("probe", 2000, 2000);
  alone.contact(ContactKind::Diffusion, {500, 500}, Axis::Vertical);
  BOOST_TEST(messageOf(alone).find("exactly one") != std::string::npos);

  Cell both = liconOn("diff", 40, 60);
  both.rect("poly", {300, 300, 700, 700});
  BOOST_TEST(messageOf(both).find("exactly one") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(mcon_on_no_li1_fails) {
  Cell cell("probe", 2000, 2000);
  Box cut = cell.cut("mcon", {500, 500});
  cell.rect("met1", cut.grown(60, 30, 60, 30));
  BOOST_TEST(messageOf(cell).find("exactly one of li1") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(licon_drawn_outside_a_cut_fails) {
  Cell cell = liconOn("diff", 40, 60);
  cell.rect("licon1", {1000, 1000, 1170, 1170});
  BOOST_TEST(messageOf(cell).find("licon1 drawn outside a cut") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(contact_of_every_kind_passes_on_its_least_landing) {
  // Diffusion and tap pads belong to the device, so the probe draws them at the least enclosure.
  Cell cell("probe", 4000, 2000);
  cell.rect("nsdm", {0, 0, 4000, 2000});
  Box diffusion = cell.contact(ContactKind::Diffusion, {500, 500}, Axis::Vertical);
  cell.rect("diff", diffusion.grown(40, 60, 40, 60));
  Box tap = cell.contact(ContactKind::Tap, {1500, 500}, Axis::Vertical);
  cell.rect("tap", tap.grown(0, 120, 0, 120));
  cell.contact(ContactKind::Poly, {2500, 500}, Axis::Horizontal);
  cell.contact(ContactKind::Mcon, {3500, 500}, Axis::Horizontal);
  BOOST_CHECK_NO_THROW(cell.validate());
}

BOOST_AUTO_TEST_CASE(label_off_its_layer_fails) {
  Cell cell("probe", 2000, 2000);
  cell.rect("li1", {0, 0, 170, 170});
  cell.pin({"A", "li1", {0, 0, 170, 170}});
  BOOST_CHECK_NO_THROW(cell.validate());
  cell.pin({"B", "li1", {10, 0, 180, 170}});
  BOOST_TEST(messageOf(cell).find("label B") != std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(outline_and_implants)

BOOST_AUTO_TEST_CASE(cell_off_its_site_fails) {
  const Site site{"em7t", 460, 2380};
  Cell whole("probe", 920, 2380);
  whole.placeOn(site);
  BOOST_CHECK_NO_THROW(whole.validate());

  Cell wide("probe", 925, 2380);
  wide.placeOn(site);
  BOOST_TEST(messageOf(wide).find("whole number of em7t sites") != std::string::npos);

  Cell tall("probe", 920, 2385);
  tall.placeOn(site);
  BOOST_TEST(messageOf(tall).find("whole number of em7t sites") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(boundary_off_the_outline_fails) {
  Cell cell("probe", 920, 2380);
  cell.rect("prBoundary", {0, 0, 920, 2380});
  BOOST_CHECK_NO_THROW(cell.validate());

  Cell shrunk("probe", 920, 2380);
  shrunk.rect("prBoundary", {0, 0, 915, 2380});
  BOOST_TEST(messageOf(shrunk).find("prBoundary") != std::string::npos);

  Cell beyond("probe", 920, 2380);
  beyond.rect("prBoundary", {0, 0, 920, 2385});
  BOOST_TEST(messageOf(beyond).find("prBoundary") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(diffusion_needs_exactly_one_implant) {
  Cell cell("probe", 1000, 1000);
  cell.rect("diff", {100, 100, 500, 500});
  BOOST_TEST(messageOf(cell).find("exactly one of nsdm and psdm") != std::string::npos);
  cell.rect("nsdm", {0, 0, 1000, 1000});
  BOOST_CHECK_NO_THROW(cell.validate());
  cell.rect("psdm", {0, 0, 200, 200});
  BOOST_TEST(messageOf(cell).find("exactly one of nsdm and psdm") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(tap_needs_its_implant_and_no_poly) {
  Cell cell("probe", 1000, 1000);
  cell.rect("tap", {100, 100, 500, 500});
  cell.rect("nsdm", {0, 0, 1000, 495});
  BOOST_TEST(messageOf(cell).find("exactly one of nsdm and psdm") != std::string::npos);
  cell.rect("nsdm", {0, 495, 1000, 1000});
  BOOST_CHECK_NO_THROW(cell.validate());
  cell.rect("poly", {200, 0, 350, 600});
  BOOST_TEST(messageOf(cell).find("poly over tap") != std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(antenna)

BOOST_AUTO_TEST_CASE(gate_and_diffusion_areas_follow_the_net) {
  Cell cell("probe", 3000, 3000);
  cell.rect("diff", {0, 0, 1000, 500});
  cell.rect("poly", {400, -200, 550, 1200});
  cell.contact(ContactKind::Poly, {475, 1000}, Axis::Horizontal);
  cell.contact(ContactKind::Diffusion, {800, 250}, Axis::Vertical);
  cell.pin({"G", "li1", {390, 915, 560, 1085}});
  cell.pin({"D", "li1", {715, 165, 885, 335}});
  BOOST_TEST(cell.antenna(cell.pinNamed("G")).gateArea == 0.075, boost::test_tools::tolerance(1e-9));
  BOOST_TEST(cell.antenna(cell.pinNamed("G")).diffArea == 0.0);
  BOOST_TEST(cell.antenna(cell.pinNamed("D")).diffArea == 0.225, boost::test_tools::tolerance(1e-9));
  BOOST_TEST(cell.antenna(cell.pinNamed("D")).gateArea == 0.0);
}

BOOST_AUTO_TEST_SUITE_END()
