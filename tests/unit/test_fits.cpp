// The second-cut test (audit/fits) on small layouts written here: where it must find room
// for a second cut and its landings, which way round it puts them, and where another
// net's shape or another cut leaves no room.
#include <vector>

#include "audit/fits.hpp"
#include "check.hpp"

using namespace rotlay;

namespace {

// A via between met1 and met2 at the kit's rules (nm): cut 150 spaced 170, landings
// enclosing by 55 on two sides and 85 on the ends, both metals spaced 140.
CutFitRules viaRules() {
  CutFitRules r;
  r.cutWidth = 150;
  r.cutSpace = 170;
  for (int k = 0; k < 2; ++k) {
    r.enc[k] = 55;
    r.encEnd[k] = 85;
    r.space[k] = 140;
  }
  return r;
}

struct Shape {
  int layer;   // 0 lower, 1 upper, 2 cut
  Box box;
};

// clear() over a list of foreign shapes (every shape here belongs to another node).
FitClear clearOf(const std::vector<Shape>& others) {
  return [others](int layer, const Box& b, Coord sp) {
    for (const auto& s : others)
      if (s.layer == layer && separation2(s.box, b) < static_cast<int64_t>(sp) * sp) return false;
    return true;
  };
}

const Box kCut(0, 0, 150, 150);

// Nothing around: the second cut goes right of the first at the cut pitch (320), and both
// landings hold the pair with the end enclosure on its ends.
void testFreeRoom() {
  auto fit = secondCutFit(kCut, viaRules(), clearOf({}));
  CHECK(fit.has_value());
  if (!fit) return;
  CHECK(fit->cut == Box(320, 0, 470, 150));
  CHECK(fit->landing[0] == Box(-85, -55, 555, 205));
  CHECK(fit->landing[1] == fit->landing[0]);
}

// Another net's met2 right of the cut: the pair turns left.
void testBlockedRight() {
  auto fit = secondCutFit(kCut, viaRules(), clearOf({{1, Box(600, -500, 800, 500)}}));
  CHECK(fit.has_value());
  if (fit) CHECK(fit->cut == Box(-320, 0, -170, 150));
}

// Other nets' met1 on both sides within reach of any horizontal landing: the pair goes up,
// its landing with the end enclosure top and bottom.
void testVertical() {
  std::vector<Shape> walls = {{0, Box(-400, -1000, -280, 1000)}, {0, Box(430, -1000, 550, 1000)}};
  auto fit = secondCutFit(kCut, viaRules(), clearOf(walls));
  CHECK(fit.has_value());
  if (!fit) return;
  CHECK(fit->cut == Box(0, 320, 150, 470));
  CHECK(fit->landing[0] == Box(-55, -85, 205, 555));
}

// The cut boxed in by other nets' met2 on every side: no second cut fits.
void testNoRoom() {
  std::vector<Shape> box = {{1, Box(-400, -1000, -230, 1000)}, {1, Box(380, -1000, 550, 1000)},
                            {1, Box(-400, -400, 550, -230)}, {1, Box(-400, 380, 550, 550)}};
  CHECK(!secondCutFit(kCut, viaRules(), clearOf(box)).has_value());
}

// Other cuts one cut pitch away on all four sides (a via array of other nodes): a second
// cut there would overlap them, and one further out is not beside this cut.
void testCutsAround() {
  std::vector<Shape> cuts;
  for (int dx : {-320, 0, 320})
    for (int dy : {-320, 0, 320})
      if (dx || dy) cuts.push_back({2, Box(dx, dy, dx + 150, dy + 150)});
  CHECK(!secondCutFit(kCut, viaRules(), clearOf(cuts)).has_value());
  // the same array without the right neighbour column: the cut goes right
  std::vector<Shape> left;
  for (const auto& c : cuts)
    if (c.box.x0 <= 0) left.push_back(c);
  auto fit = secondCutFit(kCut, viaRules(), clearOf(left));
  CHECK(fit.has_value());
  if (fit) CHECK(fit->cut == Box(320, 0, 470, 150));
}

}  // namespace

TEST_MAIN({
  testFreeRoom();
  testBlockedRight();
  testVertical();
  testNoRoom();
  testCutsAround();
})
