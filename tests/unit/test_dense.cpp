// The dense library: its row template (tech/sky130/stdcell_sd.txt: the kit's edges, the
// minimum rules, a gate row above the band), the stick's per-library sizes, orders and
// pairs, and leaves drawn in it (pads moved apart on one row, psdm stepped up and npc
// reaching up around a pad above the band).
#include <algorithm>

#include "check.hpp"
#include "audit/selfcheck.hpp"
#include "common/diag.hpp"
#include "expand/leaf.hpp"
#include "expand/template.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"

using namespace rotlay;

static std::string tech() { return testing::sourceDir() + "/tech/sky130"; }
static std::string dcase(const std::string& n) { return testing::sourceDir() + "/tests/cases/dense/" + n; }

static void templates() {
  auto all = rowTemplates(tech());
  CHECK_EQ(all.size(), size_t(2));
  CHECK(all.count("rotlay_sc") && all.count("rotlay_sd"));
  Tech sc = Tech::load(tech());   // stdcell.txt, drawn with the rules it names
  CHECK_EQ(sc.cell.library, std::string("rotlay_sc"));
  CHECK(sc.rules.mode() == RuleMode::Relaxed);
  Tech sd = Tech::load(tech(), "rotlay_sd");
  CHECK(sd.rules.mode() == RuleMode::Min);
  CHECK_EQ(sd.cell.site, std::string("unithd"));
  CHECK(sd.cell.siteIsKit && !sc.cell.siteIsKit);
  const RuleTable& R = sd.rules;
  RowTemplate t = RowTemplate::compute(sd);
  CHECK_EQ(t.height, 2720);
  // the kit's edges, read, not computed
  CHECK_EQ(t.nwellBottom, 1305);
  CHECK_EQ(t.nsdmTop, 1015);
  CHECK_EQ(t.psdmBottom, 1355);
  CHECK_EQ(t.hvtpBottom, 1250);
  // the full strips: licon.14 under the lower gate row, psd.5a and the nwell above
  CHECK_EQ(t.nDiffBottom, snapUp(R("poly.spacing") / 2, 5) + R("poly.extension.diff"));
  CHECK_EQ(t.nDiffTopMax, 1160 - R("licon.width") / 2 - R("licon.poly.spacing.ndiff"));
  CHECK_EQ(t.pDiffBottomMin, std::max(t.psdmBottom + R("psdm.enclosure.diff"), t.nwellBottom + R("nwell.enclosure.pdiff")));
  CHECK_EQ(t.wMaxN(), 650);    // the kit's 0.65 / 1.00 pair fits
  CHECK_EQ(t.wMaxP(), 1000);
  // the lower row is in the band, the upper one above it: a narrow p device only, psdm notched
  CHECK(t.rows[0].inBand && !t.rows[0].psdmNotch);
  CHECK(!t.rows[1].inBand && t.rows[1].psdmNotch);
  CHECK_EQ(t.rows[1].pBottomMin, 1700 + R("licon.width") / 2 + R("licon.poly.spacing.pdiff"));
  CHECK(t.pDiffTop - t.rows[1].pBottomMin >= sd.cell.deviceWidthMin);
  CHECK(t.rows[1].y - t.rows[0].y >= 2 * t.gatePadHalfY + R("poly.spacing"));
  CHECK(!t.twoCutPadStacked && RowTemplate::compute(sc).twoCutPadStacked);
  // npc band: the kit's, around the lower row only
  CHECK_EQ(t.npcBottom, 1160 - R("licon.width") / 2 - R("npc.enclosure.licon"));
  CHECK_EQ(t.npcTop, 1160 + R("licon.width") / 2 + R("npc.enclosure.licon"));
}

static void sizes() {
  Tech sc = Tech::load(tech()), sd = Tech::load(tech(), "rotlay_sd");
  StickCell a = parseStick(dcase("sizes.stick"), stickLibraryOf(sc));
  StickCell b = parseStick(dcase("sizes.stick"), stickLibraryOf(sd));
  CHECK_EQ(a.name, std::string("rotlay_sc__testbuf_1"));
  CHECK_EQ(b.name, std::string("rotlay_sd__testbuf_1"));
  CHECK_EQ(a.devices[0].width, 650);
  CHECK_EQ(b.devices[0].width, sd.cell.deviceWidthMin);   // min = the library's device.width.min
  CHECK_EQ(a.devices[1].width, 1000);
  CHECK_EQ(b.devices[1].width, 500);
  CHECK_EQ(a.devices[2].fingers, 2);
  CHECK_EQ(b.devices[2].fingers, 1);
  CHECK_EQ(b.devices[2].width, 650);                        // w= for every library
  CHECK_EQ(b.devices[3].width, 900);
  CHECK_EQ(b.devices[3].fingers, 3);
  // <library>:order and <library>:pair hold in that library only
  StickCell e = parseStick(dcase("scoped.stick"), stickLibraryOf(sc));
  StickCell f = parseStick(dcase("scoped.stick"), stickLibraryOf(sd));
  CHECK_EQ(e.order, std::string("A E/E_B"));
  CHECK_EQ(e.orderLine, 4);
  CHECK_EQ(e.pairs.size(), size_t(1));
  CHECK_EQ(f.order, std::string("A E E_B"));
  CHECK_EQ(f.orderLine, 5);
  CHECK(f.pairs.empty());
}

static std::vector<Box> shapes(const CellLayout& c, const std::string& layer) {
  std::vector<Box> out;
  for (const auto& r : c.rects)
    if (r.layer == layer) out.push_back(r.box);
  return out;
}

static void leaves() {
  Tech sd = Tech::load(tech(), "rotlay_sd");
  const RuleTable& R = sd.rules;
  {
    // the transmission gates' p pads sit on the upper row; psdm keeps licon.9 from their
    // licon, npc encloses it by licon.15
    StickCell s = parseStick(dcase("tgate.stick"), stickLibraryOf(sd));
    LeafReport rep;
    CellLayout c = generateLeaf(s, sd, rep);
    CHECK_EQ(c.boundary.height(), 2720);
    std::vector<Box> upper;
    for (const auto& r : c.rects)
      if (r.layer == "licon1" && (r.net == "S" || r.net == "S_B") && r.box.center().y == 1700) upper.push_back(r.box);
    CHECK_EQ(upper.size(), size_t(2));
    for (const auto& l : upper) {
      for (const auto& p : shapes(c, "psdm")) CHECK(separation2(l, p) >= R("licon.poly.spacing.psdm") * R("licon.poly.spacing.psdm"));
      Box need(l.x0 - R("npc.enclosure.licon"), l.y0 - R("npc.enclosure.licon"), l.x1 + R("npc.enclosure.licon"),
               l.y1 + R("npc.enclosure.licon"));
      long double covered = 0;
      std::vector<Box> inside;
      for (const auto& n : shapes(c, "npc"))
        if (n.overlaps(need)) inside.push_back(Box(std::max(n.x0, need.x0), std::max(n.y0, need.y0), std::min(n.x1, need.x1), std::min(n.y1, need.y1)));
      covered = unionArea(inside);
      CHECK(covered == static_cast<long double>(need.width()) * need.height());
    }
  }
  {
    // both pads on the lower row (wide devices): their licons move apart to poly.2/li.3
    StickCell s = parseStick(dcase("buffer.stick"), stickLibraryOf(sd));
    LeafReport rep;
    CellLayout c = generateLeaf(s, sd, rep);
    std::vector<Box> pads;
    for (const auto& r : c.rects)
      if (r.layer == "licon1" && (r.net == "A" || r.net == "n1") && r.box.center().y == 1160) pads.push_back(r.box);
    CHECK_EQ(pads.size(), size_t(2));
    if (pads.size() == 2) {
      std::sort(pads.begin(), pads.end());
      Coord need = std::max(R("licon.width") + 2 * R("poly.enclosure.licon") + R("poly.spacing"),
                            R("licon.width") + 2 * R("li1.enclosure.licon.end") + R("li1.spacing"));
      CHECK_EQ(pads[0].center().y, pads[1].center().y);
      CHECK(pads[1].center().x - pads[0].center().x >= need);
      CHECK(pads[1].center().x - pads[0].center().x > 2 * sd.cell.columnPitch);   // further than the gates
    }
  }
}

// Neighbouring contacts: a diffusion contact's li1 keeps li1.spacing to the contacts drawn
// before it (two side-enclosed stacks 0.46 um apart would be 0.13 um apart); the later
// one takes fewer cuts, and the report says why.
static void neighbours() {
  Tech sd = Tech::load(tech(), "rotlay_sd");
  StickCell s = parseStick(dcase("neighbours.stick"), stickLibraryOf(sd));
  LeafReport rep;
  CellLayout c = generateLeaf(s, sd, rep);
  CHECK(checkLeaf(c, sd.rules).empty());
  int crowded = 0;
  for (const auto& n : rep.cutNodes)
    if (n.cuts == 1 && n.why.find("neighbouring contact") != std::string::npos) ++crowded;
  CHECK(crowded >= 1);
  const Coord sp = sd.rules("li1.spacing");
  std::vector<const Rect*> li;
  for (const auto& r : c.rects)
    if (r.layer == "li1") li.push_back(&r);
  for (size_t i = 0; i < li.size(); ++i)
    for (size_t j = i + 1; j < li.size(); ++j)
      if (!li[i]->net.empty() && !li[j]->net.empty() && li[i]->net != li[j]->net)
        CHECK(separation2(li[i]->box, li[j]->box) >= sp * sp);
}

TEST_MAIN(templates(); sizes(); leaves(); neighbours())
