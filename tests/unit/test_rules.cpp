// Rule table, layer map and stick parser: good files load, bad files fail with the
// right line; the row template follows its formulas.
#include <filesystem>
#include <fstream>
#include <regex>

#include "check.hpp"
#include "common/diag.hpp"
#include "expand/template.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"
#include "expand/leaf.hpp"

using namespace rotlay;
namespace fs = std::filesystem;

// Each bad case states "# expect error line N: <text>" on its first line.
static void badCases(const std::string& folder, const std::string& ext,
                     const std::function<void(const std::string&)>& load) {
  int n = 0;
  for (const auto& e : fs::directory_iterator(testing::sourceDir() + "/" + folder)) {
    std::string path = e.path().string();
    if (e.path().extension() != ext || e.path().filename().string().rfind("bad_", 0) != 0) continue;
    std::ifstream f(path);
    std::string first;
    std::getline(f, first);
    std::smatch m;
    bool stated = std::regex_search(first, m, std::regex("expect error line (\\d+): (.*)"));
    CHECK(stated);
    if (!stated) continue;
    ++n;
    int line = std::stoi(m[1]);
    std::string text = m[2];
    try {
      load(path);
      std::cerr << path << ": no error raised\n";
      CHECK(false);
    } catch (const InputError& err) {
      if (err.line != line || std::string(err.what()).find(text) == std::string::npos)
        std::cerr << path << ": got '" << err.what() << "'\n";
      CHECK_EQ(err.line, line);
      CHECK(std::string(err.what()).find(text) != std::string::npos);
      CHECK(std::string(err.what()).find(path) != std::string::npos);
    }
  }
  CHECK(n >= 8);
}

static void rules() {
  std::string dir = testing::sourceDir();
  RuleTable t = RuleTable::load(dir + "/tests/cases/rules/good.txt", RuleMode::Relaxed);
  CHECK_EQ(t("licon.width"), 170);
  CHECK_EQ(t("diff.enclosure.licon"), 60);
  CHECK_EQ(t.min("diff.enclosure.licon"), 40);
  CHECK_EQ(t.min("li1.area"), 56100);   // 0.0561 um^2 in nm^2
  CHECK_EQ(t.twoCutLanding("licon1.diff"), 630);
  RuleTable tm = RuleTable::load(dir + "/tests/cases/rules/good.txt", RuleMode::Min);
  CHECK_EQ(tm("diff.enclosure.licon"), 40);
  CHECK_EQ(tm.twoCutLanding("licon1.diff"), 590);
  // A rule the generator asks for but the table lacks: reported at the table's end.
  bool threw = false;
  try {
    t("no.such.rule");
  } catch (const InputError& e) {
    threw = true;
    CHECK(std::string(e.what()).find("good.txt:" + std::to_string(lastLineOf(dir + "/tests/cases/rules/good.txt")) +
                                     ": no rule 'no.such.rule'") != std::string::npos);
  }
  CHECK(threw);
  // cutsThatFit: the two-cut landing is exactly where the second cut appears
  CHECK_EQ(RuleTable::cutsThatFit(630, 170, 170, 60), 2);
  CHECK_EQ(RuleTable::cutsThatFit(625, 170, 170, 60), 1);
  CHECK_EQ(RuleTable::cutsThatFit(1000, 170, 170, 60), 3);   // 170*3+170*2 = 850 <= 880
  CHECK_EQ(RuleTable::cutsThatFit(280, 170, 170, 60), 0);
  badCases("tests/cases/rules", ".txt", [](const std::string& p) { RuleTable::load(p, RuleMode::Relaxed); });
  // the project's own table loads in both modes, and every rule has a source id
  for (auto mode : {RuleMode::Min, RuleMode::Relaxed}) {
    Tech tech = Tech::load(dir + "/tech/sky130", mode);
    for (const auto& [name, r] : tech.rules.all()) CHECK(!r.source.empty());
    CHECK(tech.layers.has("met1"));
    CHECK_EQ(tech.layers.gds("licon1").layer, 66);
    CHECK_EQ(tech.layers.gds("licon1").datatype, 44);
  }
}

static void rowTemplate() {
  std::string dir = testing::sourceDir();
  for (auto mode : {RuleMode::Min, RuleMode::Relaxed}) {
    Tech tech = Tech::load(dir + "/tech/sky130", mode);
    const RuleTable& R = tech.rules;
    RowTemplate t = RowTemplate::compute(tech);
    CHECK_EQ(t.height, 4080);
    // n strip bottom = Max-style formula: half the poly spacing, then the poly endcap
    CHECK_EQ(t.nDiffBottom, snapUp(R("poly.spacing") / 2, 5) + R("poly.extension.diff"));
    CHECK_EQ(t.pDiffTop, t.height - t.nDiffBottom);
    // gate-contact band: licon of the lower row keeps licon.14 to n diffusion
    CHECK_EQ(t.nDiffTopMax, tech.cell.rowY(4) - R("licon.width") / 2 - R("licon.poly.spacing.ndiff"));
    CHECK_EQ(t.pDiffBottomMin, tech.cell.rowY(6) + R("licon.width") / 2 + R("licon.poly.spacing.pdiff"));
    // wells and implants enclose the strips
    CHECK(t.nwellBottom <= t.pDiffBottomMin - R("nwell.enclosure.pdiff"));
    CHECK(t.nwellBottom >= t.nDiffTopMax + R("nwell.spacing.ndiff"));
    CHECK_EQ(t.nsdmTop - t.nDiffTopMax, R("nsdm.enclosure.diff"));
    CHECK_EQ(t.pDiffBottomMin - t.psdmBottom, R("psdm.enclosure.diff"));
    // poly pad = licon + enclosures (width = C + 2*OD)
    CHECK_EQ(2 * t.gatePadHalfX, R("licon.width") + 2 * R("poly.enclosure.licon"));
    CHECK_EQ(2 * t.gatePadHalfY, R("licon.width") + 2 * R("poly.enclosure.licon.end"));
    CHECK_EQ(t.diffEndExtension, R("licon.width") / 2 + R("diff.enclosure.licon.end"));
    CHECK(t.wMaxN() >= 650 && t.wMaxP() >= 1000);   // the library's standard pair fits
  }
  Tech relaxed = Tech::load(dir + "/tech/sky130", RuleMode::Relaxed);
  RowTemplate r = RowTemplate::compute(relaxed);
  CHECK_EQ(r.nDiffBottom, 275);
  CHECK_EQ(r.nDiffTopMax, 1235);
  CHECK_EQ(r.pDiffBottomMin, 2550);
  CHECK_EQ(r.firstContactX, 460);
}

static void sticks() {
  std::string dir = testing::sourceDir();
  Tech sc = Tech::load(dir + "/tech/sky130", RuleMode::Relaxed);
  StickCell c = parseStick(dir + "/tests/cases/stick/good.stick", stickLibraryOf(sc));
  CHECK_EQ(c.name, std::string("rotlay_sc__testnand_1"));
  CHECK_EQ(c.devices.size(), size_t(4));
  CHECK_EQ(c.devices[3].fingers, 2);
  CHECK_EQ(c.devices[2].width, 1000);
  CHECK_EQ(c.order, std::string("A B"));
  CHECK(c.pin("Y") && c.pin("Y")->direction == PinDirection::Output);
  badCases("tests/cases/stick", ".stick", [&](const std::string& p) {
    StickCell s = parseStick(p, stickLibraryOf(sc));
    // some faults only show when the cell is generated (order, row widths)
    Tech tech = Tech::load(dir + "/tech/sky130", RuleMode::Relaxed);
    extern void generateForTest(const StickCell&, const Tech&);
    generateForTest(s, tech);
  });
}

#include "expand/leaf.hpp"
void generateForTest(const StickCell& s, const Tech& tech) {
  LeafReport rep;
  generateLeaf(s, tech, rep);
}

TEST_MAIN(rules(); rowTemplate(); sticks())
