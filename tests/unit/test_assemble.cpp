// The assembler's driver rows (src/assemble/macro.cpp, placeRows): rows per group, each
// driver under the bit-0 leaf that takes its output, a gate feeding only drivers under
// the driver of a row above it that takes its output (or beside one of its own row), and
// drivers that overrun the row's end pulled back left past the taps.
#include <map>

#include "assemble/builder.hpp"
#include "check.hpp"
#include "expand/leaf.hpp"
#include "stick/stick.hpp"

using namespace rotlay;

namespace {

struct Placed {
  std::map<std::string, Placement> byInst;
  std::vector<Placement> all;
};

Placed place(const std::string& slice, int width) {
  const std::string root = testing::sourceDir();
  Tech tech = Tech::load(root + "/tech/sky130", RuleMode::Relaxed);
  SliceSpec spec = parseSlice(root + "/tests/cases/assemble/" + slice, stickLibraryOf(tech));
  MacroBuilder b(spec, width, tech, root + "/cells");
  b.placeOnly();
  Placed p;
  for (const auto& q : b.placements()) {
    p.byInst[q.inst] = q;
    p.all.push_back(q);
  }
  return p;
}

}  // namespace

static void run() {
  {
    Placed p = place("driver_rows.slice", 2);
    // rows: driver row 1 at 0, driver row 0 at 1, bits at 2 and 3 (one group)
    CHECK_EQ(p.byInst.at("d1_dh").row, 0);
    CHECK_EQ(p.byInst.at("d_de").row, 1);
    CHECK_EQ(p.byInst.at("b0_rd").row, 2);
    CHECK_EQ(p.byInst.at("b1_rd").row, 3);
    // a driver goes under the bit-0 leaf that takes its output
    CHECK_EQ(p.byInst.at("d_dg").x, p.byInst.at("b0_st").x);
    CHECK_EQ(p.byInst.at("d_de").x, p.byInst.at("b0_rd").x);
    CHECK(p.byInst.at("d_di").x > p.byInst.at("d_de").x);   // wants the same place: next to it
    // the row-1 nand2 feeds only the row-0 nor2: under it
    CHECK_EQ(p.byInst.at("d1_dh").x, p.byInst.at("d_de").x);
    // the row-1 inverter feeds the nand2 of its own row: beside it (placed right of it:
    // the same place wanted, slice order kept)
    CHECK(p.byInst.at("d1_dk").x >= p.byInst.at("d1_dh").x);
    CHECK(p.byInst.at("d1_dk").x - p.byInst.at("d1_dh").x < 2000);
    // both driver rows keep the slice's tap at its place
    CHECK_EQ(p.byInst.at("d_tp0").x, p.byInst.at("b0_tp0").x);
    CHECK_EQ(p.byInst.at("d1_tp0").x, p.byInst.at("b0_tp0").x);
  }
  {
    Placed p = place("driver_overrun.slice", 2);
    const Placement &end1 = p.byInst.at("b0_end1"), &tap = p.byInst.at("d_tp0");
    std::vector<std::string> order = {"d_d0", "d_d1", "d_d2"};
    std::map<std::string, Coord> w = {{"d_d0", 4140}, {"d_d1", 4140}, {"d_d2", 1380}};
    // pulled back: all end by the row's end (the end cap), in order, without overlap
    for (size_t k = 0; k < order.size(); ++k) {
      const Placement& d = p.byInst.at(order[k]);
      CHECK(d.x + w[order[k]] <= end1.x);
      CHECK(d.x + w[order[k]] <= tap.x || d.x >= tap.x + 920);   // never over the tap
      if (k) CHECK(p.byInst.at(order[k - 1]).x + w[order[k - 1]] <= d.x);
    }
    // the last one ends at the row's end; the first had to go left of where it wanted
    CHECK_EQ(p.byInst.at("d_d2").x + 1380, end1.x);
    CHECK(p.byInst.at("d_d0").x < p.byInst.at("b0_st").x);
  }
}

TEST_MAIN(run())
