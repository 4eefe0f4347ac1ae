// The macro assembler: leaves placed along each bit row, rows mirrored so that
// neighbouring bits share a rail, a driver row under bit 0, and every net between
// leaves wired by the same Lee router that wires the leaves inside (met1 along the
// rows, met2 down the stack, met3 where met2 is full and for the edge pins).
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "assemble/slice.hpp"
#include "audit/selfcheck.hpp"
#include "common/args.hpp"
#include "common/diag.hpp"
#include "common/output.hpp"
#include "common/spatial.hpp"
#include "expand/finish.hpp"
#include "expand/gridrules.hpp"
#include "expand/leaf.hpp"
#include "expand/physical.hpp"
#include "io/gds.hpp"
#include "io/lef.hpp"
#include "io/mag.hpp"
#include "route/route.hpp"

namespace rotlay {

namespace fs = std::filesystem;

namespace {

const char* kLayers[] = {"li1", "met1", "met2", "met3"};
const char* kCuts[] = {"mcon", "via", "via2"};

struct Placement {
  std::string inst;        // instance name in the macro
  std::string cell;
  Coord x = 0;             // left edge
  int row = 0;             // 0 = driver row, 1.. = bits
  bool mirror = false;
  int bit = 0;
  std::map<std::string, std::string> netOf;   // leaf pin net -> macro net
  bool driver = false;     // in a driver row
};

struct MacroPin {
  std::string net, layer, edge;
  Box shape;
  route::Cell cell;
};

class MacroBuilder {
 public:
  MacroBuilder(const SliceSpec& spec, int width, const Tech& tech, const std::string& cellsDir)
      : spec_(spec), width_(width), tech_(tech), R_(tech.rules), P_(tech.cell), cellsDir_(cellsDir) {
    tpl_ = RowTemplate::compute(tech);
    H_ = tpl_.height;
    name_ = macroName(spec, width);
  }

  void build();
  // Adds every output to `batch` (nothing is written here).
  void write(OutputBatch& batch, const std::string& outDir, const std::string& lefPath,
             const std::string& verilogPath, const std::string& statsPath);

 private:
  const SliceSpec& spec_;
  int width_;
  const Tech& tech_;
  const RuleTable& R_;
  const StdCellParams& P_;
  std::string cellsDir_;
  RowTemplate tpl_;
  Coord H_ = 0;
  std::string name_;

  std::map<std::string, CellLayout> leaves_;     // generated leaf cells by name
  std::map<std::string, std::string> leafCdl_;   // cell -> CDL path
  std::vector<Placement> placed_;
  Coord x0_ = 0, y0_ = 0, rowWidth_ = 0, macroW_ = 0, macroH_ = 0;
  int rows_ = 0;
  std::vector<int> rowOfBit_;      // bit -> row
  std::vector<int> driverRows_;    // group -> its driver row
  std::set<std::string> groupLocal_;   // nets made by the drivers, one per group
  std::vector<MacroPin> pins_;
  std::vector<std::pair<std::string, Box>> powerStraps_;
  CellLayout top_;
  std::vector<Rect> flat_;                       // leaves flattened, with macro nets
  route::Result routes_;
  std::vector<route::NetRequest> requests_;
  std::map<std::string, std::vector<std::pair<Coord, Coord>>> verticalSpans_;

  Coord px() const { return P_.columnPitch; }
  Coord py() const { return P_.trackPitch; }
  Coord gx(int c) const { return c * px(); }
  Coord gy(int r) const { return r * py(); }
  Coord rowY(int row) const { return y0_ + row * H_; }

  const CellLayout& leaf(const std::string& cell);
  Box place(const Placement& p, const Box& b) const {
    Coord ya = p.mirror ? rowY(p.row) + H_ - b.y1 : rowY(p.row) + b.y0;
    Coord yb = p.mirror ? rowY(p.row) + H_ - b.y0 : rowY(p.row) + b.y1;
    return Box(p.x + b.x0, ya, p.x + b.x1, yb);
  }
  void resolveLeaves();
  void planRows();
  std::string groupNet(const std::string& net, int group) const;
  int groupOfBit(int bit) const;
  void placeRows();
  void addPowerStraps();
  void flatten();
  void route();
  void draw();
  void finish();
  void addPins();
  std::string structuralVerilog() const;
  std::string spiceNetlist() const;
};

const CellLayout& MacroBuilder::leaf(const std::string& cell) {
  auto it = leaves_.find(cell);
  if (it != leaves_.end()) return it->second;
  std::string function = cell.substr(11, cell.rfind('_') - 11);
  std::string stickPath = cellsDir_ + "/" + function + "/" + cell + ".stick";
  if (!fs::exists(stickPath)) throw LayoutError("no stick file " + stickPath + " for leaf " + cell);
  StickCell stick = parseStick(stickPath, P_.deviceWidthMin);
  if (stick.name != cell)
    throw LayoutError("stick file " + stickPath + " describes cell " + stick.name + ", not " + cell);
  LeafReport rep;
  CellLayout c = stick.cls == CellClass::Core ? generateLeaf(stick, tech_, rep) : generatePhysical(stick, tech_, rep);
  const char* cls[] = {"CORE", "CORE WELLTAP", "ENDCAP PRE", "CORE SPACER"};
  c.properties["LEFclass"] = cls[static_cast<int>(stick.cls)];
  c.properties["LEFsite"] = "rotlay_site";
  leafCdl_[cell] = cellsDir_ + "/" + function + "/" + cell + ".cdl";
  return leaves_[cell] = c;
}

// Rows, bottom up: each group of bits (the slice's `group`, default the whole width)
// has a driver row under its first bit; rows alternate mirrored, so neighbouring rows
// share a rail. Nets that only the drivers make (select pairs, buffered enables) are
// local to a group; with more than one group they are named <net>_g<k>.
void MacroBuilder::planRows() {
  int per = spec_.group > 0 ? std::min(spec_.group, width_) : width_;
  rowOfBit_.assign(width_, 0);
  int row = 0;
  for (int lo = 0; lo < width_; lo += per) {
    driverRows_.push_back(row++);
    for (int b = lo; b < std::min(width_, lo + per); ++b) rowOfBit_[b] = row++;
  }
  rows_ = row;
  std::set<std::string> ports(spec_.ports.begin(), spec_.ports.end());
  for (const auto& d : spec_.drivers)
    for (const auto& [pin, expr] : d.conns) {
      std::string base = expr.substr(0, expr.find('['));
      if (!ports.count(base)) groupLocal_.insert(base);
    }
}

std::string MacroBuilder::groupNet(const std::string& net, int group) const {
  std::string base = net.substr(0, net.find('['));
  if (driverRows_.size() < 2 || !groupLocal_.count(base)) return net;
  return base + "_g" + std::to_string(group) + net.substr(base.size());
}

int MacroBuilder::groupOfBit(int bit) const {
  int g = 0;
  for (size_t k = 0; k < driverRows_.size(); ++k)
    if (driverRows_[k] < rowOfBit_[bit]) g = static_cast<int>(k);
  return g;
}

// Bit rows: the slice's leaves abutted from x0. Driver rows: the slice's leading and
// trailing physical cells (end caps, taps), each driver under the leaf whose select it
// drives, spacers in between; every group's driver row is the same.
void MacroBuilder::placeRows() {
  // Margins: the row rails stay inside the macro, and the track rows of every leaf
  // land on the platform's met3 tracks (0.34 + 0.68 k) for the edge pins.
  x0_ = 2 * P_.siteWidth;
  y0_ = P_.trackOffset + P_.trackPitch;   // 0.51: rails inside, tracks at 0.34 (r + 2)
  rowWidth_ = 0;
  for (const auto& l : spec_.leaves) rowWidth_ += leaf(l.cell).boundary.width();
  planRows();
  for (int b = 0; b < width_; ++b) {
    Coord x = x0_;
    int row = rowOfBit_[b];
    for (const auto& l : spec_.leaves) {
      Placement p{"b" + std::to_string(b) + "_" + l.inst, l.cell, x, row, row % 2 == 1, b, {}};
      const CellLayout& c = leaf(l.cell);
      std::set<std::string> pinNets;
      for (const auto& pin : c.pins)
        if (pin.use == "SIGNAL") pinNets.insert(pin.name);
      for (const auto& [pin, expr] : l.conns) {
        if (!pinNets.count(pin)) throw InputError(spec_.file, l.line, l.cell + " has no signal pin " + pin);
        p.netOf[pin] = groupNet(expandNet(expr, b, width_, spec_.file, l.line), groupOfBit(b));
      }
      for (const auto& pin : pinNets)
        if (!p.netOf.count(pin)) throw InputError(spec_.file, l.line, "pin " + pin + " of " + l.cell + " is not connected");
      placed_.push_back(p);
      x += c.boundary.width();
    }
  }
  // The driver row (computed once, the same in every group): the slice's end caps and
  // taps at the same places, so the row is tapped like every bit; the drivers go into
  // the gaps (a spacer of the slice is a gap too).
  std::vector<Placement> drow, spacers;
  std::vector<std::pair<Coord, Coord>> used;
  {
    Coord x = x0_;
    for (const auto& l : spec_.leaves) {
      Coord w = leaf(l.cell).boundary.width();
      const std::string& cls = leaf(l.cell).properties.at("LEFclass");
      if (cls != "CORE" && cls != "CORE SPACER") {
        drow.push_back({"d_" + l.inst, l.cell, x, 0, false, 0, {}});
        used.push_back({x, x + w});
      }
      x += w;
    }
  }
  Coord left = x0_, right = x0_ + rowWidth_;
  struct Want { const SliceLeaf* l; Coord x; };
  std::vector<Want> wants;
  for (const auto& d : spec_.drivers) {
    Coord want = left;
    for (const auto& [pin, expr] : d.conns) {   // under the first bit-0 leaf that uses an output of it
      std::string net = groupNet(expandNet(expr, 0, width_, spec_.file, d.line), 0);
      for (const auto& p : placed_)
        if (p.bit == 0)
          for (const auto& [lp, ln] : p.netOf)
            if (ln == net && (pin == "X" || pin == "X_B")) want = std::max(left, p.x);
    }
    wants.push_back({&d, snapDown(want - x0_, P_.siteWidth) + x0_});
  }
  std::stable_sort(wants.begin(), wants.end(), [](const Want& a, const Want& b) { return a.x < b.x; });
  Coord x = left;
  auto overlapsUsed = [&](Coord a, Coord b) {
    for (const auto& [u0, u1] : used)
      if (a < u1 && u0 < b) return u1;
    return Coord(-1);
  };
  std::vector<std::pair<Placement, const SliceLeaf*>> drivers;
  for (const auto& w : wants) {
    const CellLayout& c = leaf(w.l->cell);
    Coord at = std::max(x, w.x);
    for (Coord bump; (bump = overlapsUsed(at, at + c.boundary.width())) >= 0;) at = bump;   // skip taps
    Placement p{"d_" + w.l->inst, w.l->cell, at, 0, false, 0, {}};
    for (const auto& pin : c.pins)
      if (pin.use == "SIGNAL" && std::none_of(w.l->conns.begin(), w.l->conns.end(),
                                              [&](const auto& pc) { return pc.first == pin.name; }))
        throw InputError(spec_.file, w.l->line, "pin " + pin.name + " of " + w.l->cell + " is not connected");
    x = p.x + c.boundary.width();
    used.push_back({p.x, x});
    drivers.push_back({p, w.l});
  }
  if (x > right)
    throw LayoutError("the drivers need " + formatMicrons(x - left) + " um, the driver row has " +
                      formatMicrons(right - left) + " um");
  // Spacers fill the gaps (widest first), so wells and implants run the whole row.
  Coord at = left;
  used.push_back({right, right});
  std::sort(used.begin(), used.end());
  int fill = 0;
  for (const auto& [a, b] : used) {
    while (at < a) {
      Coord gap = a - at;
      int sites = gap >= 4 * P_.siteWidth ? 4 : gap >= 2 * P_.siteWidth ? 2 : 1;
      std::string cell = "rotlay_sc__spacer_" + std::to_string(sites);
      spacers.push_back({"d_fill" + std::to_string(fill++), cell, at, 0, false, 0, {}});
      at += leaf(cell).boundary.width();
    }
    at = std::max(at, b);
  }
  for (size_t g = 0; g < driverRows_.size(); ++g) {
    int row = driverRows_[g];
    std::string prefix = driverRows_.size() > 1 ? "g" + std::to_string(g) + "_" : "";
    auto put = [&](Placement p, const SliceLeaf* l) {
      p.inst = prefix + p.inst;
      p.row = row;
      p.mirror = row % 2 == 1;
      p.driver = true;
      if (l)
        for (const auto& [pin, expr] : l->conns)
          p.netOf[pin] = groupNet(expandNet(expr, 0, width_, spec_.file, l->line), static_cast<int>(g));
      placed_.push_back(p);
    };
    for (const auto& p : drow) put(p, nullptr);
    for (const auto& [p, l] : drivers) put(p, l);
    for (const auto& p : spacers) put(p, nullptr);
  }
  macroW_ = 2 * x0_ + rowWidth_;
  macroH_ = 2 * y0_ + rows_ * H_;
}

// Every leaf shape in macro coordinates, named by macro net (pins), rail (supplies)
// or "<instance>/<net>" (the leaf's own nets).
void MacroBuilder::flatten() {
  for (const auto& p : placed_) {
    const CellLayout& c = leaf(p.cell);
    for (const auto& r : c.rects) {
      std::string net;
      if (r.net == "VPWR" || r.net == "VGND") net = r.net;
      else if (!r.net.empty()) {
        auto it = p.netOf.find(r.net);
        net = it != p.netOf.end() ? it->second : p.inst + "/" + r.net;
      }
      flat_.push_back({r.layer, place(p, r.box), net});
    }
  }
}

void MacroBuilder::route() {
  const int cols = static_cast<int>(macroW_ / px()) + 1;
  const int rows = static_cast<int>(macroH_ / py()) + 1;
  Coord liHalf = R_("li1.width") / 2, m1Half = R_("met1.width") / 2, m2Half = R_("met2.width") / 2,
        m3Half = R_("met3.width") / 2;
  ShapeSize wire[4] = {{liHalf, liHalf}, {m1Half, m1Half}, {m2Half, m2Half}, {m3Half, m3Half}};
  Coord space[4] = {R_("li1.spacing"), R_("met1.spacing"), R_("met2.spacing"), R_("met3.spacing")};
  Coord mc = R_("mcon.width") / 2, v1 = R_("via.width") / 2, v2 = R_("via2.width") / 2;
  // Via pads: the larger enclosure along each layer's preferred direction.
  ShapeSize mconM1{mc + R_("met1.enclosure.mcon.end"), mc + R_("met1.enclosure.mcon")};
  ShapeSize viaM1{v1 + R_("met1.enclosure.via.end"), v1 + R_("met1.enclosure.via")};
  ShapeSize viaM2{v1 + R_("met2.enclosure.via"), v1 + R_("met2.enclosure.via.end")};
  ShapeSize via2M2{v2 + R_("met2.enclosure.via2"), v2 + R_("met2.enclosure.via2.end")};
  ShapeSize via2M3{v2 + R_("met3.enclosure.via2"), v2 + R_("met3.enclosure.via2")};
  auto envelope = [](ShapeSize a, ShapeSize b) { return ShapeSize{std::max(a.halfX, b.halfX), std::max(a.halfY, b.halfY)}; };
  ShapeSize pad[4] = {wire[0], envelope(mconM1, viaM1), envelope(viaM2, via2M2), envelope(via2M3, wire[3])};
  route::Direction dir[4] = {route::Direction::Any, route::Direction::Horizontal, route::Direction::Vertical,
                             route::Direction::Horizontal};
  std::vector<route::LayerSpec> layers;
  for (int l = 0; l < 4; ++l) {
    route::LayerSpec s{kLayers[l], dir[l], conflictOffsets(px(), py(), wire[l], wire[l], space[l]), {}};
    s.padConflicts = conflictOffsets(px(), py(), pad[l], wire[l], space[l]);
    s.padPadConflicts = conflictOffsets(px(), py(), pad[l], pad[l], space[l]);
    layers.push_back(s);
  }
  ShapeSize cut[3] = {{mc, mc}, {v1, v1}, {v2, v2}};
  Coord cutSpace[3] = {R_("mcon.spacing"), R_("via.spacing"), R_("via2.spacing")};
  std::vector<route::ViaSpec> vias;
  for (int v = 0; v < 3; ++v) {
    route::ViaSpec s{kCuts[v], conflictOffsets(px(), py(), cut[v], cut[v], cutSpace[v]), {}};
    for (route::Offset o : {route::Offset{0, 1}, {0, -1}, {2, 0}, {-2, 0}, {0, 2}, {0, -2}})
      if (std::find(s.cutConflicts.begin(), s.cutConflicts.end(), o) == s.cutConflicts.end()) s.secondCut.push_back(o);
    vias.push_back(s);
  }
  route::Costs costs;
  costs.step = 2;
  costs.wrongway = 6;
  costs.bend = 1;
  costs.via = 6;
  route::Grid grid(cols, rows, layers, vias, costs);
  if (std::getenv("ROTLAY_DEBUG_ROUTES")) {
    for (const auto& l : layers) {
      std::cerr << l.name << " wire:";
      for (auto o : l.wireConflicts) std::cerr << " (" << o.dc << "," << o.dr << ")";
      std::cerr << "\n" << l.name << " pad:";
      for (auto o : l.padConflicts) std::cerr << " (" << o.dc << "," << o.dr << ")";
      std::cerr << "\n";
    }
  }

  // Terminals: the li1 pin shapes of every connected leaf pin (one terminal per
  // pin, its pieces already joined inside the leaf), and the edge pins.
  std::map<std::string, route::NetRequest> nets;
  std::set<route::Cell> terminalCells;
  for (const auto& p : placed_) {
    const CellLayout& c = leaf(p.cell);
    for (const auto& pin : c.pins) {
      auto it = p.netOf.find(pin.name);
      if (it == p.netOf.end() || pin.layer != "li1") continue;
      route::Terminal t;
      for (const auto& s : pin.shapes) {
        Box b = place(p, s);
        for (int cc = static_cast<int>(b.x0 / px()); cc <= b.x1 / px() + 1; ++cc)
          for (int rr = static_cast<int>(b.y0 / py()); rr <= b.y1 / py() + 1; ++rr) {
            if (!grid.inside(cc, rr)) continue;
            if (b.contains(wire[0].at(gx(cc), gy(rr)))) {
              route::Cell cell{0, cc, rr};
              if (terminalCells.insert(cell).second) t.cells.push_back(cell);
            }
          }
      }
      // The pin net's met1 inside the leaf is joined to its li1 by the leaf's mcons:
      // reaching it connects the pin as well.
      for (const auto& r : c.rects) {
        if (r.layer != "met1" || r.net != pin.name) continue;
        Box b = place(p, r.box);
        for (int cc = static_cast<int>(b.x0 / px()); cc <= b.x1 / px() + 1; ++cc)
          for (int rr = static_cast<int>(b.y0 / py()); rr <= b.y1 / py() + 1; ++rr) {
            if (!grid.inside(cc, rr) || !b.contains(wire[1].at(gx(cc), gy(rr)))) continue;
            route::Cell cell{1, cc, rr};
            if (terminalCells.insert(cell).second) t.cells.push_back(cell);
          }
      }
      if (t.cells.empty()) throw LayoutError(p.inst + " pin " + pin.name + ": no routing grid cell on its li1 shape");
      auto& rq = nets[it->second];
      rq.name = it->second;
      rq.terminals.push_back(t);
    }
  }
  for (const auto& mp : pins_) {
    auto& rq = nets[mp.net];
    rq.name = mp.net;
    rq.terminals.push_back({{mp.cell}});
    terminalCells.insert(mp.cell);
  }
  // The macro edge stays clear; li1 is the leaves' own layer (pins only).
  for (int l = 0; l < 4; ++l)
    for (int c = 0; c < cols; ++c)
      for (int r = 0; r < rows; ++r) {
        route::Cell cell{l, c, r};
        if (terminalCells.count(cell)) continue;
        if (l == 0 || c == 0 || r == 0 || c == cols - 1 || r == rows - 1) grid.block(cell);
      }
  // Keep-outs around the leaves' met1 and the cuts under the via sites.
  // Keep-outs around every fixed shape (the leaves' met1 and cuts, the power stacks
  // on met2/met3): a wire cell or a via pad closer than the spacing rule is kept for
  // that shape's net (or blocked, for a net that is not routed here).
  std::map<std::pair<int, int>, std::set<std::string>> cellNear[4], viaNear[3];
  std::set<std::pair<int, int>> viaBlocked[3];
  ShapeSize padLow[3] = {wire[0], viaM1, via2M2}, padHigh[3] = {mconM1, viaM2, via2M3};
  auto layerIndex = [](const std::string& n) {
    for (int l = 1; l < 4; ++l)
      if (n == kLayers[l]) return l;
    return -1;
  };
  auto cutIndex = [](const std::string& n) {
    for (int v = 0; v < 3; ++v)
      if (n == kCuts[v]) return v;
    return -1;
  };
  std::vector<Rect> fixed = flat_;
  fixed.insert(fixed.end(), top_.rects.begin(), top_.rects.end());   // the power stacks
  for (const auto& f : fixed) {
    int l = layerIndex(f.layer), v = cutIndex(f.layer);
    if (l < 0 && v < 0) continue;
    Coord reach = l > 0 ? space[l] + std::max(pad[l].halfX, pad[l].halfY) : cutSpace[v] + cut[v].halfX;
    int c0 = std::max(0, static_cast<int>((f.box.x0 - reach) / px())), c1 = std::min(cols - 1, static_cast<int>((f.box.x1 + reach) / px()) + 1);
    int r0 = std::max(0, static_cast<int>((f.box.y0 - reach) / py())), r1 = std::min(rows - 1, static_cast<int>((f.box.y1 + reach) / py()) + 1);
    for (int c = c0; c <= c1; ++c)
      for (int r = r0; r <= r1; ++r) {
        if (l > 0) {
          Coord sp2 = space[l] * space[l];
          if (separation2(wire[l].at(gx(c), gy(r)), f.box) < sp2) cellNear[l][{c, r}].insert(f.net);
          // vias whose pads land on this layer: the one below (its upper pad) and above
          if (separation2(padHigh[l - 1].at(gx(c), gy(r)), f.box) < sp2) viaNear[l - 1][{c, r}].insert(f.net);
          if (l < 3 && separation2(padLow[l].at(gx(c), gy(r)), f.box) < sp2) viaNear[l][{c, r}].insert(f.net);
        } else if (separation2(cut[v].at(gx(c), gy(r)), f.box) < cutSpace[v] * cutSpace[v]) {
          viaBlocked[v].insert({c, r});
        }
      }
  }
  auto routed = [&](const std::string& net) { return nets.count(net) > 0; };
  for (int l = 1; l < 4; ++l)
    for (const auto& [cr, names] : cellNear[l]) {
      route::Cell cell{l, cr.first, cr.second};
      if (terminalCells.count(cell)) continue;
      if (names.size() > 1 || !routed(*names.begin())) grid.block(cell);
      else grid.reserve(cell, *names.begin());
    }
  for (int v = 0; v < 3; ++v) {
    for (const auto& [cr, names] : viaNear[v]) {
      if (names.size() > 1 || !routed(*names.begin())) grid.blockVia(v, cr.first, cr.second);
      else grid.reserveVia(v, cr.first, cr.second, *names.begin());
    }
    for (const auto& cr : viaBlocked[v]) grid.blockVia(v, cr.first, cr.second);
  }
  if (std::getenv("ROTLAY_DEBUG_CELL")) {
    int dc = 0, dr = 0;
    sscanf(std::getenv("ROTLAY_DEBUG_CELL"), "%d,%d", &dc, &dr);
    std::cerr << "cell " << dc << "," << dr << " viaBlocked=" << viaBlocked[0].count({dc, dr}) << " near:";
    for (const auto& n : viaNear[0][{dc, dr}]) std::cerr << " " << n;
    std::cerr << "\n";
    for (const auto& f : flat_)
      if ((f.layer == "mcon" || f.layer == "met1") && separation2(f.box, cut[0].at(gx(dc), gy(dr))) < 400 * 400)
        std::cerr << "  " << f.layer << " " << f.net << " " << formatMicrons(f.box.x0) << "," << formatMicrons(f.box.y0) << " "
                  << formatMicrons(f.box.x1) << "," << formatMicrons(f.box.y1) << "\n";
  }

  if (const char* which = std::getenv("ROTLAY_DEBUG_NET")) {
    for (const auto& t : nets[which].terminals)
      for (const auto& c : t.cells) {
        route::Cell m1{1, c.col, c.row};
        std::cerr << which << " terminal " << kLayers[c.layer] << " " << c.col << "," << c.row;
        if (c.layer == 0)
          std::cerr << " mcon blocked=" << grid.viaBlocked(0, c.col, c.row) << " for='"
                    << grid.viaReservedFor(0, c.col, c.row) << "' met1 blocked=" << grid.blocked(m1) << " for='"
                    << grid.reservedFor(m1) << "'";
        std::cerr << "\n";
      }
  }
  for (auto& [name, rq] : nets)
    if (rq.terminals.size() > 1) requests_.push_back(rq);
    else
      throw LayoutError("net " + name + " has a single terminal (nothing drives or reads it)");
  std::cerr << "assemble: routing " << requests_.size() << " nets on " << cols << " x " << rows << " x 4\n";
  route::Options opt;
  opt.maxRipupRounds = 40;
  routes_ = route::routeNets(grid, requests_, opt);
  if (const char* dump = std::getenv("ROTLAY_DEBUG_ROUTES")) {
    std::ofstream f(dump);
    route::printRoutes(f, grid, requests_, routes_, true);
  }
  auto problems = route::verify(grid, requests_, routes_);
  if (!problems.empty()) throw LayoutError("macro routes fail verification: " + problems.front());
  std::string failed;
  for (const auto& nr : routes_.nets)
    if (!nr.routed) failed += "\n  " + nr.name + ": " + nr.failure;
  if (!failed.empty()) throw LayoutError(name_ + ": nets did not route:" + failed);

  // Drawing sizes per via layer.
  auto drawVia = [&](const route::Via& v, const std::string& net) {
    ShapeSize lowPad = v.lower == 0 ? wire[0] : v.lower == 1 ? viaM1 : via2M2;
    ShapeSize highPad = v.lower == 0 ? mconM1 : v.lower == 1 ? viaM2 : via2M3;
    Box c1 = cut[v.lower].at(gx(v.col), gy(v.row));
    Box lo = lowPad.at(gx(v.col), gy(v.row)), hi = highPad.at(gx(v.col), gy(v.row));
    top_.add(kCuts[v.lower], c1, net);
    if (v.twoCut) {
      top_.add(kCuts[v.lower], cut[v.lower].at(gx(v.col2), gy(v.row2)), net);
      lo = lo.united(lowPad.at(gx(v.col2), gy(v.row2)));
      hi = hi.united(highPad.at(gx(v.col2), gy(v.row2)));
    }
    if (v.lower > 0) top_.add(kLayers[v.lower], lo, net);   // li1 landing is the pin itself
    top_.add(kLayers[v.lower + 1], hi, net);
  };
  for (const auto& nr : routes_.nets) {
    for (const auto& c : nr.cells)
      if (c.layer > 0) top_.add(kLayers[c.layer], wire[c.layer].at(gx(c.col), gy(c.row)), nr.name);
    for (const auto& [a, b] : nr.steps) {
      if (a.layer == 0) continue;
      top_.add(kLayers[a.layer], wire[a.layer].at(gx(a.col), gy(a.row)).united(wire[b.layer].at(gx(b.col), gy(b.row))),
               nr.name);
      if (a.layer >= 2 && a.col == b.col) {   // vertical wire between bits
        verticalSpans_[nr.name].push_back({gy(std::min(a.row, b.row)), gy(std::max(a.row, b.row))});
      }
    }
    for (const auto& v : nr.vias) drawVia(v, nr.name);
  }
}

// Power straps on met4 for use as a hard macro (a block's power grid lands on met4):
// one VGND strap at a quarter of the width and one VPWR strap at three quarters, each
// joined to every rail of its net by a via/via2/via3 stack of two cuts a layer.
void MacroBuilder::addPowerStraps() {
  Coord strapW = 1600;   // as the sky130hd platform's met4 straps
  Coord v1 = R_("via.width"), v2 = R_("via2.width"), v3 = R_("via3.width");
  Coord v1p = v1 + R_("via.spacing"), v2p = v2 + R_("via2.spacing"), v3p = v3 + R_("via3.spacing");
  struct Strap { std::string net; Coord x; };
  Coord macroW = 2 * x0_ + rowWidth_;
  Strap straps[2] = {{"VGND", snapDown(macroW / 4, px())}, {"VPWR", snapDown(3 * macroW / 4, px())}};
  for (const auto& st : straps) {
    Box strap(st.x - strapW / 2, P_.railMet1Width / 2, st.x + strapW / 2, 2 * y0_ + rows_ * H_ - P_.railMet1Width / 2);
    top_.add("met4", strap, st.net);
    powerStraps_.push_back({st.net, strap});
    for (int k = 0; k <= rows_; ++k) {
      bool power = k % 2 == 1;
      if ((st.net == "VPWR") != power) continue;
      Coord y = y0_ + k * H_;
      auto pair = [&](const std::string& layer, Coord size, Coord pitch) {
        for (int i = 0; i < 2; ++i) {
          Coord cx = st.x + (i ? pitch / 2 : -pitch / 2);
          top_.add(layer, boxAround({cx, y}, size / 2, size / 2), st.net);
        }
      };
      pair("via", v1, v1p);
      pair("via2", v2, v2p);
      pair("via3", v3, v3p);
      Coord m2x = std::max(v1p / 2 + v1 / 2 + R_("met2.enclosure.via.end"), v2p / 2 + v2 / 2 + R_("met2.enclosure.via2.end"));
      Coord m2y = std::max(v1 / 2 + R_("met2.enclosure.via"), v2 / 2 + R_("met2.enclosure.via2"));
      top_.add("met2", boxAround({st.x, y}, m2x, m2y), st.net);
      Coord m3x = std::max(v2p / 2 + v2 / 2 + R_("met3.enclosure.via2"), v3p / 2 + v3 / 2 + R_("met3.enclosure.via3.end"));
      Coord m3y = std::max(std::max(v2 / 2 + R_("met3.enclosure.via2"), v3 / 2 + R_("met3.enclosure.via3")),
                           R_("met3.width") / 2);
      top_.add("met3", boxAround({st.x, y}, m3x, m3y), st.net);
      // met1: the rail itself holds the via's enclosure (0.48 um tall)
    }
  }
}

void MacroBuilder::addPins() {
  // Edge pins on the platform's tracks: met3 at y = 0.34 + 0.68 k (odd grid rows),
  // met2 at x = 0.23 + 0.46 k (odd grid columns).
  const int cols = static_cast<int>(macroW_ / px()) + 1;
  Coord m3 = R_("met3.width") / 2, m2 = R_("met2.width") / 2;
  std::map<int, int> westUsed, eastUsed;   // bit -> pins placed
  std::set<int> southCols;
  for (const auto& sp : spec_.pins) {
    bool perBit = sp.net.find("[i") != std::string::npos;
    for (int b = 0; b < (perBit ? width_ : 1); ++b) {
      std::string net = expandNet(sp.net, b, width_, spec_.file, sp.line);
      MacroPin mp{net, sp.layer, sp.edge, Box(), {}};
      if (sp.edge == "west" || sp.edge == "east") {
        int row = rowOfBit_[b];
        int& k = (sp.edge == "west" ? westUsed : eastUsed)[b];
        // odd grid rows inside the bit row, two apart (met3 pitch), from the bottom
        int r = 12 * row + 3 + 2 * k++;
        if (r > 12 * row + 11) throw InputError(spec_.file, sp.line, "more than 5 met3 pins on one edge of a bit");
        int c = sp.edge == "west" ? 1 : cols - 2;
        mp.cell = {3, c, r};
        Coord y = gy(r);
        mp.shape = sp.edge == "west" ? Box(0, y - m3, gx(c) + m3, y + m3) : Box(gx(c) - m3, y - m3, macroW_, y + m3);
      } else {
        // under the driver pin that takes this net, on the nearest free odd column
        Coord want = macroW_ / 2;
        for (const auto& p : placed_)
          if (p.driver && p.row == driverRows_.front())
            for (const auto& [pin, n] : p.netOf)
              if (n == net)
                for (const auto& lp : leaf(p.cell).pins)
                  if (lp.name == pin) want = place(p, lp.shapes.front()).center().x;
        int c = static_cast<int>(want / px());
        if (c % 2 == 0) ++c;
        // a free odd column, clear of the power stacks under the met4 straps
        auto free = [&](int cc) {
          if (cc <= 0 || cc >= cols - 1 || southCols.count(cc) || southCols.count(cc - 2) || southCols.count(cc + 2))
            return false;
          for (const auto& [net, strap] : powerStraps_)
            if (std::abs(gx(cc) - strap.center().x) < 1000) return false;
          return true;
        };
        for (int d = 0;; d += 2) {
          if (free(c + d)) {
            c += d;
            break;
          }
          if (free(c - d)) {
            c -= d;
            break;
          }
          if (d > cols) throw LayoutError("no room for south pin " + net);
        }
        southCols.insert(c);
        int r = 1;
        if (sp.edge == "north") r = static_cast<int>(macroH_ / py()) - 1;
        mp.cell = {2, c, r};
        mp.shape = sp.edge == "south" ? Box(gx(c) - m2, 0, gx(c) + m2, gy(r) + m2)
                                      : Box(gx(c) - m2, gy(r) - m2, gx(c) + m2, macroH_);
      }
      pins_.push_back(mp);
    }
  }
}

void MacroBuilder::draw() {
  top_.name = name_;
  top_.boundary = Box(0, 0, macroW_, macroH_);
  for (const auto& p : placed_) {
    Instance in;
    in.cell = p.cell;
    in.name = p.inst;
    in.mirrorX = p.mirror;
    in.origin = {p.x, p.mirror ? rowY(p.row) + H_ : rowY(p.row)};
    top_.instances.push_back(in);
  }
  // Rails reach the macro's side edges: the power pins.
  Pin vpwr{"VPWR", PinDirection::Power, "met1", {}, "POWER"}, vgnd{"VGND", PinDirection::Ground, "met1", {}, "GROUND"};
  for (int k = 0; k <= rows_; ++k) {
    bool power = k % 2 == 1;   // row 0 is upright: VGND at its bottom, VPWR at its top
    Coord y = y0_ + k * H_;
    Box rail(0, y - P_.railMet1Width / 2, macroW_, y + P_.railMet1Width / 2);
    top_.add("met1", Box(0, rail.y0, x0_, rail.y1), power ? "VPWR" : "VGND");
    top_.add("met1", Box(x0_ + rowWidth_, rail.y0, macroW_, rail.y1), power ? "VPWR" : "VGND");
    (power ? vpwr : vgnd).shapes.push_back(rail);
    (power ? vpwr : vgnd).labels.push_back({x0_ / 2, y});
  }
  for (const auto& mp : pins_) {
    top_.add(mp.layer, mp.shape, mp.net);
    Pin p{mp.net, PinDirection::Input, mp.layer, {mp.shape}, "SIGNAL"};
    if (mp.edge == "east") p.direction = PinDirection::Tristate;
    top_.pins.push_back(p);
  }
  top_.pins.push_back(vpwr);
  top_.pins.push_back(vgnd);
  for (const auto& [net, strap] : powerStraps_) {
    Pin p{net, net == "VPWR" ? PinDirection::Power : PinDirection::Ground, "met4", {strap},
          net == "VPWR" ? "POWER" : "GROUND"};
    top_.pins.push_back(p);
  }
}

void MacroBuilder::finish() {
  // Notches, holes and small areas, judged on the leaves and the routes together. The
  // first bridging widens joints of offset shapes to the layer's width (no diagonal
  // necks); those fills can face each other closer than the spacing, so a plain bridging
  // follows, and another after the small areas are grown.
  Box limit = top_.boundary;
  for (const char* layer : {"met1", "met2", "met3"}) {
    std::string l = layer;
    Coord space = R_(l + ".spacing"), width = R_(l + ".width");
    std::set<std::pair<std::string, Box>> have;
    for (const auto& r : top_.rects)
      if (r.layer == l) have.insert({r.net, r.box});
    auto allRects = [&]() {
      std::vector<Rect> all = flat_;
      all.insert(all.end(), top_.rects.begin(), top_.rects.end());
      return all;
    };
    auto addNew = [&](const std::vector<Rect>& add) {
      int fresh = 0;
      for (const auto& r : add)
        if (have.insert({r.net, r.box}).second) {
          top_.rects.push_back(r);
          ++fresh;
        }
      return fresh;
    };
    auto bridge = [&](Coord minWidth) {
      std::vector<Rect> all = allRects();
      std::vector<Rect> add = bridgeGaps(all, l, space, minWidth);
      all.insert(all.end(), add.begin(), add.end());
      for (auto& r : fillHoles(all, l)) add.push_back(r);
      addNew(add);
    };
    bridge(width);
    bridge(0);
    if (addNew(growSmallAreas(allRects(), l, static_cast<long double>(R_(l + ".area")), space, limit)) > 0) bridge(0);
  }
  if (const char* dbg = std::getenv("ROTLAY_DEBUG_RECTS")) {   // layer,x0,y0,x1,y1 (um)
    char lay[16];
    double a, b, c, d;
    if (sscanf(dbg, "%15[^,],%lf,%lf,%lf,%lf", lay, &a, &b, &c, &d) == 5) {
      Box w(static_cast<Coord>(a * 1000), static_cast<Coord>(b * 1000), static_cast<Coord>(c * 1000), static_cast<Coord>(d * 1000));
      for (const auto* list : {&flat_, &top_.rects})
        for (const auto& r : *list)
          if (r.layer == lay && separation2(r.box, w) == 0)
            std::cerr << (list == &flat_ ? "leaf " : "top ") << r.net << " " << formatMicrons(r.box.x0) << ","
                      << formatMicrons(r.box.y0) << " " << formatMicrons(r.box.x1) << "," << formatMicrons(r.box.y1) << "\n";
    }
  }
  // Self-check of everything the routes touch.
  CellLayout view;
  view.rects = flat_;
  view.rects.insert(view.rects.end(), top_.rects.begin(), top_.rects.end());
  std::vector<Violation> v;
  for (const char* layer : {"met1", "met2", "met3"}) {
    std::string l = layer;
    auto part = checkLayer(view, l, R_.min(l + ".spacing"), static_cast<long double>(R_.min(l + ".area")));
    v.insert(v.end(), part.begin(), part.end());
  }
  for (const char* cutLayer : {"mcon", "via", "via2"}) {
    std::string c = cutLayer;
    auto part = checkLayer(view, c, R_.min(c + ".spacing"), 0);
    v.insert(v.end(), part.begin(), part.end());
  }
  if (!v.empty()) {
    std::string all;
    for (size_t i = 0; i < v.size() && i < 10; ++i) all += "\n  " + v[i].describe();
    throw LayoutError(name_ + ": assembled layout fails the self-check (" + std::to_string(v.size()) + "):" + all);
  }
}

// Every leaf and driver of the slice generated up front, so that a cell without a
// stick file (or one that gives no layout) is reported at the slice line naming it.
void MacroBuilder::resolveLeaves() {
  for (const auto* list : {&spec_.leaves, &spec_.drivers})
    for (const auto& l : *list) {
      try {
        leaf(l.cell);
      } catch (const LayoutError& e) {
        throw InputError(spec_.file, l.line, e.what());
      }
      if (!fs::is_regular_file(leafCdl_.at(l.cell)))
        throw InputError(spec_.file, l.line, "no CDL netlist " + leafCdl_.at(l.cell) + " for leaf " + l.cell);
    }
}

void MacroBuilder::build() {
  resolveLeaves();
  placeRows();
  addPowerStraps();
  addPins();
  flatten();
  route();
  draw();
  finish();
}

std::string MacroBuilder::structuralVerilog() const {
  std::ostringstream v;
  v << "// " << name_ << ": structural netlist of rotlay_sc leaves, written by `rotlay assemble` from\n"
    << "// macro/slice.txt (width " << width_ << "). The behaviour it must have is macro/rotlay_dp_behav.v.\n";
  v << "`timescale 1ns/1ps\n";
  v << "module " << name_ << " (";
  std::vector<std::string> ports = spec_.ports;
  for (size_t i = 0; i < ports.size(); ++i) v << (i ? ", " : "") << ports[i];
  v << "\n`ifdef USE_POWER_PINS\n  , VPWR, VGND\n`endif\n);\n";
  // widths of the buses from the pin list
  std::map<std::string, int> busWidth;
  std::map<std::string, bool> output;
  for (const auto& mp : pins_) {
    auto open = mp.net.find('[');
    std::string base = mp.net.substr(0, open);
    int idx = open == std::string::npos ? -1 : std::stoi(mp.net.substr(open + 1));
    busWidth[base] = std::max(busWidth[base], idx + 1);
    if (mp.edge == "east") output[base] = true;
  }
  for (const auto& p : ports) {
    int w = busWidth.count(p) ? busWidth.at(p) : 0;
    v << "  " << (output.count(p) ? "output" : "input") << " " << (w > 0 ? "[" + std::to_string(w - 1) + ":0] " : "")
      << p << ";\n";
  }
  v << "`ifdef USE_POWER_PINS\n  inout VPWR, VGND;\n`else\n  supply1 VPWR;\n  supply0 VGND;\n`endif\n";
  std::set<std::string> wires;
  for (const auto& p : placed_)
    for (const auto& [pin, net] : p.netOf) {
      std::string base = net.substr(0, net.find('['));
      if (!busWidth.count(base)) wires.insert(net);
    }
  std::map<std::string, int> wireBus;
  for (const auto& w : wires) {
    auto open = w.find('[');
    if (open == std::string::npos) wireBus[w] = 0;
    else wireBus[w.substr(0, open)] = std::max(wireBus[w.substr(0, open)], std::stoi(w.substr(open + 1)) + 1);
  }
  for (const auto& [w, n] : wireBus) v << "  wire " << (n ? "[" + std::to_string(n - 1) + ":0] " : "") << w << ";\n";
  // A port bit that an inout leaf pin (the bus keeper) drives goes through a scalar
  // wire and a tran: simulators handle bidirectional bit-selects of ports poorly.
  std::map<std::string, std::string> scalarOf;
  for (const auto& p : placed_) {
    const CellLayout& c = const_cast<MacroBuilder*>(this)->leaf(p.cell);
    for (const auto& pin : c.pins)
      if (pin.direction == PinDirection::InOut && pin.use == "SIGNAL") {
        const std::string& net = p.netOf.at(pin.name);
        if (net.find('[') == std::string::npos || scalarOf.count(net)) continue;
        std::string scalar = net;
        for (char& ch : scalar)
          if (ch == '[' || ch == ']') ch = '_';
        scalarOf[net] = scalar + "io";
      }
  }
  for (const auto& [net, scalar] : scalarOf) v << "  wire " << scalar << ";\n  tran (" << net << ", " << scalar << ");\n";
  for (const auto& p : placed_) {
    v << "  " << p.cell << " " << p.inst << " (";
    bool first = true;
    for (const auto& [pin, net] : p.netOf) {
      auto sc = scalarOf.find(net);
      v << (first ? "" : ", ") << "." << pin << "(" << (sc == scalarOf.end() ? net : sc->second) << ")";
      first = false;
    }
    const CellLayout& c = const_cast<MacroBuilder*>(this)->leaf(p.cell);
    std::vector<std::string> supplies;
    for (const auto& pin : c.pins)
      if (pin.use != "SIGNAL") supplies.push_back(pin.name);
    if (!supplies.empty()) {
      v << "\n`ifdef USE_POWER_PINS\n    ";
      for (const auto& s : supplies) {
        std::string net = s == "VPB" ? "VPWR" : s == "VNB" ? "VGND" : s;
        v << (first ? "" : ", ") << "." << s << "(" << net << ")";
        first = false;
      }
      v << "\n`endif\n  ";
    }
    v << ");\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::string MacroBuilder::spiceNetlist() const {
  // Leaf subckt port orders come from the hand CDL (the reference for LVS).
  std::map<std::string, std::vector<std::string>> ports;
  std::ostringstream s;
  s << "* " << name_ << ": macro netlist for LVS, from macro/slice.txt and the leaves' hand CDL\n";
  std::set<std::string> cells;
  for (const auto& p : placed_) cells.insert(p.cell);
  for (const auto& cell : cells) {
    std::string path = leafCdl_.at(cell);
    s << ".include " << fs::absolute(path).string() << "\n";
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line)) {
      auto w = splitWords(line);
      if (w.size() >= 2 && (w[0] == ".SUBCKT" || w[0] == ".subckt") && w[1] == cell) {
        ports[cell].assign(w.begin() + 2, w.end());
        break;
      }
    }
    if (!ports.count(cell)) throw LayoutError("no .SUBCKT " + cell + " in " + path);
  }
  std::set<std::string> macroPorts;
  for (const auto& mp : pins_) macroPorts.insert(mp.net);
  s << ".SUBCKT " << name_;
  for (const auto& p : macroPorts) s << " " << p;
  s << " VGND VPWR\n";
  for (const auto& p : placed_) {
    s << "X" << p.inst;
    for (const auto& port : ports.at(p.cell)) {
      auto it = p.netOf.find(port);
      std::string net = it != p.netOf.end() ? it->second
                        : port == "VPB" ? "VPWR"
                        : port == "VNB" ? "VGND"
                                        : port;
      if (it == p.netOf.end() && port != "VPB" && port != "VNB" && port != "VPWR" && port != "VGND")
        throw LayoutError(p.inst + ": CDL port " + port + " is not connected");
      s << " " << net;
    }
    s << " " << p.cell << "\n";
  }
  s << ".ENDS\n";
  return s.str();
}

void MacroBuilder::write(OutputBatch& batch, const std::string& outDir, const std::string& lefPath,
                         const std::string& verilogPath, const std::string& statsPath) {
  Library lib;
  lib.name = name_;
  for (const auto& [name, c] : leaves_) lib.cells.push_back(c);
  lib.cells.push_back(top_);
  batch.add(outDir + "/" + name_ + ".gds", gdsBytes(lib, tech_.layers));
  for (const auto& [name, c] : leaves_) batch.add(outDir + "/" + c.name + ".mag", magText(c, tech_.layers));
  batch.add(outDir + "/" + top_.name + ".mag", magText(top_, tech_.layers));
  batch.add(outDir + "/" + name_ + ".spice", spiceNetlist());
  if (!verilogPath.empty()) batch.add(verilogPath, structuralVerilog());
  if (!lefPath.empty()) {
    // The abstract: pins, li1 and met1 obstructed over the rows (the leaves' own
    // layers), met2 and met3 obstructed where the routes run.
    CellLayout abs;
    abs.name = name_;
    abs.boundary = top_.boundary;
    abs.properties["LEFclass"] = "BLOCK";
    abs.pins = top_.pins;
    Box core(0, y0_ - P_.railMet1Width / 2, macroW_, y0_ + rows_ * H_ + P_.railMet1Width / 2);
    abs.add("li1", core);
    abs.add("met1", core);
    for (const auto& r : top_.rects)
      if (r.layer == "met2" || r.layer == "met3") abs.rects.push_back(r);
    LefOptions opt;
    opt.writeSite = false;
    batch.add(lefPath, lefText({abs}, opt));
  }
  // Statistics for reports/macro.md.
  std::ostringstream st;
  st << "macro " << name_ << "\nwidth_bits " << width_ << "\n";
  st << "bbox_um " << formatMicrons(macroW_) << " " << formatMicrons(macroH_) << "\n";
  st << "bit_pitch_um " << formatMicrons(H_) << "\nrow_width_um " << formatMicrons(rowWidth_) << "\n";
  st << "instances " << placed_.size() << "\nnets_routed " << routes_.routedCount() << "\n";
  std::map<int, long> steps;
  std::map<int, long> stepLen;
  for (const auto& nr : routes_.nets)
    for (const auto& [a, b] : nr.steps) {
      ++steps[a.layer];
      stepLen[a.layer] += a.col != b.col ? px() : py();
    }
  for (int l = 1; l < 4; ++l) st << "wirelength_um " << kLayers[l] << " " << formatMicrons(stepLen[l]) << "\n";
  std::map<int, int> viaCount, single;
  for (const auto& nr : routes_.nets)
    for (const auto& v : nr.vias) {
      ++viaCount[v.lower];
      if (!v.twoCut) ++single[v.lower];
    }
  for (int v = 0; v < 3; ++v) st << "router_vias " << kCuts[v] << " " << viaCount[v] << " single " << single[v] << "\n";
  for (const auto& [net, spans] : verticalSpans_) {
    Coord total = 0;
    for (const auto& [a, b] : spans) total += b - a;
    st << "vertical_um " << net << " " << formatMicrons(total) << "\n";
  }
  if (!statsPath.empty()) batch.add(statsPath, st.str());
}

}  // namespace

int assembleCommand(const std::vector<std::string>& args) {
  std::string slice, out = "build/macro", lef, verilog, stats, techDir = "tech/sky130", cellsDir = "cells";
  int width = 0;
  RuleMode mode = RuleMode::Relaxed;
  Args a(args);
  while (!a.done()) {
    const std::string& w = a.next();
    if (w == "--width") width = a.integer(2, 64);
    else if (w == "--out") checkFolderOption(a, out = a.value());
    else if (w == "--lef") checkFileOption(a, lef = a.value());
    else if (w == "--verilog") checkFileOption(a, verilog = a.value());
    else if (w == "--stats") checkFileOption(a, stats = a.value());
    else if (w == "--tech") techDir = a.value();
    else if (w == "--cells") cellsDir = a.value();
    else if (w == "--rules") mode = a.choice({"min", "relaxed"}) == "min" ? RuleMode::Min : RuleMode::Relaxed;
    else if (!w.empty() && w[0] != '-' && slice.empty()) slice = w;
    else a.unknown();
  }
  if (slice.empty())
    throw InputError(kCommandLine, 1, "rotlay assemble SLICE [--width N] [--out DIR] [--lef F] [--verilog F] [--stats F]");
  Tech tech = Tech::load(techDir, mode);
  SliceSpec spec = parseSlice(slice);
  if (width == 0) width = spec.width;
  MacroBuilder b(spec, width, tech, cellsDir);
  OutputBatch batch;
  try {
    b.build();
    b.write(batch, out, lef, verilog, stats);
  } catch (const LayoutError& e) {
    // A well-formed slice that gives no legal macro: reported at its macro line.
    throw InputError(spec.file, spec.macroLine, e.what());
  } catch (const InputError&) {
    throw;
  } catch (const std::bad_alloc&) {
    throw;
  } catch (const std::exception& e) {   // a check inside the assembler: still this slice's
    throw InputError(spec.file, spec.macroLine, std::string("the assembler stopped: ") + e.what());
  }
  commitOutputs(batch);
  std::cout << "assembled " << macroName(spec, width) << " into " << out << "\n";
  return 0;
}

}  // namespace rotlay
