// The GDS writer, read back by our reader and (in a second ctest) by KLayout.
#include <cstdio>
#include <fstream>
#include <set>

#include "check.hpp"
#include "common/diag.hpp"
#include "io/gds.hpp"
#include "io/gds_read.hpp"

using namespace rotlay;

static Library sample() {
  Library lib;
  lib.name = "gdstest";
  CellLayout leaf;
  leaf.name = "leaf";
  leaf.boundary = Box(0, 0, 1380, 4080);
  leaf.add("met1", Box(0, -240, 1380, 240), "VGND");
  leaf.add("li1", Box(375, 255, 545, 2000), "Y");
  leaf.add("licon1", Box(-85, 600, 85, 770));   // negative coordinates
  leaf.pins.push_back({"Y", PinDirection::Output, "li1", {Box(375, 1000, 545, 1500)}, "SIGNAL"});
  CellLayout top;
  top.name = "top";
  top.instances.push_back({"leaf", {0, 0}, false, 0, "i0"});
  top.instances.push_back({"leaf", {0, 8160}, true, 0, "i1"});       // mirrored row
  top.instances.push_back({"leaf", {10000, 0}, false, 90, "i2"});    // rotated
  top.instances.push_back({"leaf", {20000, 500}, true, 270, "i3"});
  lib.cells = {leaf, top};
  return lib;
}

// Where a point of the leaf lands under each instance (mirror about x, then rotate).
static Point place(Point p, const Instance& in) {
  Point q = p;
  if (in.mirrorX) q.y = -q.y;
  for (int k = 0; k < in.rotation / 90; ++k) q = {-q.y, q.x};
  return {q.x + in.origin.x, q.y + in.origin.y};
}

int main(int argc, char** argv) {
  std::string dir = argc > 1 ? argv[1] : ".";
  std::string out = argc > 2 ? argv[2] : "rotlay_test_gds.gds";  // ctest passes build/cmake/test_gds.gds
  LayerMap layers = LayerMap::load(dir + "/tech/sky130/layers.txt");
  Library lib = sample();
  writeGds(lib, layers, out);
  GdsLibrary back = readGds(out);
  CHECK_EQ(back.cells.size(), size_t(2));
  CHECK(std::abs(back.dbuInMeters - 1e-9) < 1e-15);
  CHECK_EQ(back.topCells().size(), size_t(1));
  const GdsCell& leaf = back.cells.at("leaf");
  // 3 drawn boxes + boundary + pin box
  CHECK_EQ(leaf.shapes.size(), size_t(5));
  std::set<std::tuple<int, int, Coord, Coord, Coord, Coord>> got;
  for (const auto& s : leaf.shapes) got.insert({s.layer, s.datatype, s.box.x0, s.box.y0, s.box.x1, s.box.y1});
  CHECK(got.count({68, 20, 0, -240, 1380, 240}));
  CHECK(got.count({66, 44, -85, 600, 85, 770}));
  CHECK(got.count({235, 4, 0, 0, 1380, 4080}));
  CHECK(got.count({67, 16, 375, 1000, 545, 1500}));
  CHECK_EQ(leaf.texts.size(), size_t(1));
  CHECK_EQ(leaf.texts[0].text, std::string("Y"));
  CHECK_EQ(leaf.texts[0].layer, 67);
  CHECK_EQ(leaf.texts[0].datatype, 5);
  // flattened instances land where the transforms say
  auto flat = flatten(back, "top");
  CHECK_EQ(flat.size(), size_t(20));
  std::set<std::tuple<int, Coord, Coord, Coord, Coord>> flatSet;
  for (const auto& s : flat) flatSet.insert({s.layer, s.box.x0, s.box.y0, s.box.x1, s.box.y1});
  const CellLayout& topCell = lib.cells[1];
  std::ofstream expect(out + ".expect");
  for (const auto& in : topCell.instances)
    for (const auto& r : lib.cells[0].rects) {
      Point a = place({r.box.x0, r.box.y0}, in), b = place({r.box.x1, r.box.y1}, in);
      Box e(a.x, a.y, b.x, b.y);
      GdsLayer g = layers.gds(r.layer);
      CHECK(flatSet.count({g.layer, e.x0, e.y0, e.x1, e.y1}));
      expect << g.layer << " " << g.datatype << " " << e.x0 << " " << e.y0 << " " << e.x1 << " " << e.y1 << "\n";
    }
  // a truncated file is an error, not a crash
  {
    std::ifstream in(out, std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::ofstream cut(out + ".cut", std::ios::binary);
    cut.write(bytes.data(), static_cast<std::streamsize>(bytes.size() / 2));
  }
  bool threw = false;
  try { readGds(out + ".cut"); } catch (const InputError&) { threw = true; }
  CHECK(threw);
  std::remove((out + ".cut").c_str());
  std::cout << testing::checks() << " checks, " << testing::failures() << " failed\n";
  return testing::failures() == 0 ? 0 : 1;
}
