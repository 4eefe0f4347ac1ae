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
#include <optional>
#include <set>
#include <sstream>

#include "assemble/builder.hpp"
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

const CellLayout& MacroBuilder::leaf(const std::string& cell) {
  auto it = leaves_.find(cell);
  if (it != leaves_.end()) return it->second;
  const std::string rest = cell.substr(cell.find("__") + 2);
  std::string function = rest.substr(0, rest.rfind('_'));
  std::string stickPath = cellsDir_ + "/" + function + "/" + kStickFileLibrary + "__" + rest + ".stick";
  if (!fs::exists(stickPath)) throw LayoutError("no stick file " + stickPath + " for leaf " + cell);
  StickCell stick = parseStick(stickPath, stickLibraryOf(tech_));
  if (stick.name != cell)
    throw LayoutError("stick file " + stickPath + " describes cell " + stick.name + ", not " + cell);
  LeafReport rep;
  CellLayout c = stick.cls == CellClass::Core ? generateLeaf(stick, tech_, rep) : generatePhysical(stick, tech_, rep);
  const char* cls[] = {"CORE", "CORE WELLTAP", "ENDCAP PRE", "CORE SPACER"};
  c.properties["LEFclass"] = cls[static_cast<int>(stick.cls)];
  c.properties["LEFsite"] = P_.site;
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
    driverRows_.push_back(row);   // the group's lowest driver row; row 0 of the slice is the top one
    row += spec_.driverRows;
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
  // The driver rows (computed once, the same in every group): the slice's end caps and
  // taps at the same places, so each row is tapped like every bit; the drivers go into
  // the gaps (a spacer of the slice is a gap too).
  std::vector<Placement> drow;
  std::vector<std::pair<Coord, Coord>> taps;
  {
    Coord x = x0_;
    for (const auto& l : spec_.leaves) {
      Coord w = leaf(l.cell).boundary.width();
      const std::string& cls = leaf(l.cell).properties.at("LEFclass");
      if (cls != "CORE" && cls != "CORE SPACER") {
        drow.push_back({"d_" + l.inst, l.cell, x, 0, false, 0, {}});
        taps.push_back({x, x + w});
      }
      x += w;
    }
  }
  Coord left = x0_, right = x0_ + rowWidth_;
  auto isOutput = [&](const std::string& cell, const std::string& pin) {
    for (const auto& lp : leaf(cell).pins)
      if (lp.name == pin)
        return lp.direction == PinDirection::Output || lp.direction == PinDirection::Tristate;
    return false;
  };
  struct Want { const SliceLeaf* l; Coord x; bool found; };
  struct DriverRow { std::vector<std::pair<Placement, const SliceLeaf*>> drivers; std::vector<Placement> spacers; };
  std::vector<DriverRow> drows(spec_.driverRows);
  for (int k = 0; k < spec_.driverRows; ++k) {
    // Each driver goes under the bit-0 leaf that takes one of its outputs, so its lines go
    // straight up the stack; a driver that feeds only drivers (a decoder gate) goes under
    // the driver of a row above it that takes its output.
    std::vector<Want> wants;
    for (const auto& d : spec_.drivers) {
      if (d.row != k) continue;
      Coord want = left;
      bool found = false;
      for (const auto& [pin, expr] : d.conns) {
        if (!isOutput(d.cell, pin)) continue;
        std::string net = groupNet(expandNet(expr, 0, width_, spec_.file, d.line), 0);
        for (const auto& p : placed_)
          if (p.bit == 0)
            for (const auto& [lp, ln] : p.netOf)
              if (ln == net) want = std::max(left, p.x), found = true;
      }
      for (int above = k - 1; !found && above >= 0; --above)
        for (const auto& [p, l] : drows[above].drivers)
          for (const auto& [pin, expr] : d.conns)
            if (!found && isOutput(d.cell, pin))
              for (const auto& [lp, le] : l->conns)
                if (le == expr && !isOutput(l->cell, lp)) want = std::max(left, p.x), found = true;
      wants.push_back({&d, snapDown(want - x0_, P_.siteWidth) + x0_, found});
    }
    // ... or beside a driver of its own row that takes its output (an address inverter
    // beside the decoder gates it feeds), in as many passes as the chain is long.
    for (size_t pass = 0; pass < wants.size(); ++pass)
      for (auto& w : wants)
        if (!w.found)
          for (const auto& v : wants)
            if (v.found && !w.found)
              for (const auto& [pin, expr] : w.l->conns)
                if (!w.found && isOutput(w.l->cell, pin))
                  for (const auto& [vp, ve] : v.l->conns)
                    if (ve == expr && !isOutput(v.l->cell, vp)) w.x = v.x, w.found = true;
    std::stable_sort(wants.begin(), wants.end(), [](const Want& a, const Want& b) { return a.x < b.x; });
    std::vector<std::pair<Coord, Coord>> used = taps;
    auto overlapsUsed = [&](Coord a, Coord b) {
      for (const auto& [u0, u1] : used)
        if (a < u1 && u0 < b) return u1;
      return Coord(-1);
    };
    Coord x = left;
    const std::string pre = k == 0 ? "d_" : "d" + std::to_string(k) + "_";
    for (const auto& w : wants) {
      const CellLayout& c = leaf(w.l->cell);
      Coord at = std::max(x, w.x);
      for (Coord bump; (bump = overlapsUsed(at, at + c.boundary.width())) >= 0;) at = bump;   // skip taps
      Placement p{pre + w.l->inst, w.l->cell, at, 0, false, 0, {}};
      for (const auto& pin : c.pins)
        if (pin.use == "SIGNAL" && std::none_of(w.l->conns.begin(), w.l->conns.end(),
                                                [&](const auto& pc) { return pc.first == pin.name; }))
          throw InputError(spec_.file, w.l->line, "pin " + pin.name + " of " + w.l->cell + " is not connected");
      x = p.x + c.boundary.width();
      used.push_back({p.x, x});
      drows[k].drivers.push_back({p, w.l});
    }
    // Drivers that overran the row's end (each wants to sit under its column, the last
    // ones near the end) are pulled back left, in order, past the taps, as far as needed.
    if (x > right) {
      std::vector<std::pair<Coord, Coord>> fixed = taps;
      fixed.push_back({right, right + P_.siteWidth});
      Coord limit = right;
      for (auto it = drows[k].drivers.rbegin(); it != drows[k].drivers.rend(); ++it) {
        Coord w = leaf(it->first.cell).boundary.width();
        Coord at = std::min(it->first.x, limit - w);
        for (bool moved = true; moved;) {
          moved = false;
          for (const auto& [u0, u1] : fixed)
            if (at < u1 && u0 < at + w) at = u0 - w, moved = true;
        }
        it->first.x = at;
        limit = at;
      }
      x = right;
      if (!drows[k].drivers.empty() && drows[k].drivers.front().first.x < left) x = right + (left - drows[k].drivers.front().first.x);
      used = taps;
      for (const auto& [p, l] : drows[k].drivers) used.push_back({p.x, p.x + leaf(p.cell).boundary.width()});
    }
    if (x > right)
      throw LayoutError("the drivers" + (spec_.driverRows > 1 ? " of driver row " + std::to_string(k) : std::string()) +
                        " need " + formatMicrons(x - left) + " um, the driver row has " + formatMicrons(right - left) +
                        " um");
    // Spacers fill the gaps (widest first), so wells and implants run the whole row.
    Coord at = left;
    used.push_back({right, right});
    std::sort(used.begin(), used.end());
    int fill = 0;
    for (const auto& [a, b] : used) {
      while (at < a) {
        Coord gap = a - at;
        int sites = gap >= 4 * P_.siteWidth ? 4 : gap >= 2 * P_.siteWidth ? 2 : 1;
        std::string cell = P_.library + "__spacer_" + std::to_string(sites);
        drows[k].spacers.push_back({pre + "fill" + std::to_string(fill++), cell, at, 0, false, 0, {}});
        at += leaf(cell).boundary.width();
      }
      at = std::max(at, b);
    }
  }
  for (size_t g = 0; g < driverRows_.size(); ++g) {
    std::string prefix = driverRows_.size() > 1 ? "g" + std::to_string(g) + "_" : "";
    for (int k = 0; k < spec_.driverRows; ++k) {
      int row = driverRows_[g] + spec_.driverRows - 1 - k;
      const std::string pre = k == 0 ? "d_" : "d" + std::to_string(k) + "_";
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
      for (auto p : drow) {
        p.inst = pre + p.inst.substr(2);
        put(p, nullptr);
      }
      for (const auto& [p, l] : drows[k].drivers) put(p, l);
      for (const auto& p : drows[k].spacers) put(p, nullptr);
    }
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
  std::vector<std::pair<route::Cell, std::string>> pinAccess;   // met1 over driver pins (pinaccess drivers)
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
      // A small pin (a few li1 cells: a gate input) keeps the met1 around its cells, so
      // that its mcon pad has room; a long pin (an output strip) is reached anywhere.
      size_t liCells = std::count_if(t.cells.begin(), t.cells.end(), [](const route::Cell& c) { return c.layer == 0; });
      if (p.driver && spec_.driverPinAccess && liCells <= 4)
        for (const auto& c : t.cells)
          if (c.layer == 0)
            for (int dc = -1; dc <= 1; ++dc)
              for (int dr = -1; dr <= 1; ++dr) pinAccess.push_back({route::Cell{1, c.col + dc, c.row + dr}, it->second});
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
  for (const auto& [cell, net] : pinAccess)
    if (grid.inside(cell.col, cell.row) && !terminalCells.count(cell) && !grid.blocked(cell) && grid.reservedFor(cell).empty())
      grid.reserve(cell, net);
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
        // odd grid rows inside the bit row, two apart (met3 pitch), from the bottom; the
        // last one still two grid rows from the next bit's first
        const int T = P_.rowTracks;
        int r = T * row + 3 + 2 * k++;
        if (r > T * row + T + 1)
          throw InputError(spec_.file, sp.line, "more than " + std::to_string(T / 2) + " met3 pins on one edge of a bit");
        int c = sp.edge == "west" ? 1 : cols - 2;
        mp.cell = {3, c, r};
        Coord y = gy(r);
        mp.shape = sp.edge == "west" ? Box(0, y - m3, gx(c) + m3, y + m3) : Box(gx(c) - m3, y - m3, macroW_, y + m3);
      } else {
        // under the driver pin that takes this net, on the nearest free odd column
        Coord want = macroW_ / 2;
        for (const auto& p : placed_)
          if (p.driver && p.row < rowOfBit_.front())   // the first group's driver rows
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

// A macro pin's direction from the leaf pins on its net: driven by a tri-state output or
// held by a keeper (inout) it is tri-state, by an output an output, else an input.
PinDirection MacroBuilder::pinDirection(const std::string& net) const {
  PinDirection d = PinDirection::Input;
  for (const auto& p : placed_)
    for (const auto& [pin, n] : p.netOf) {
      if (n != net) continue;
      for (const auto& lp : leaves_.at(p.cell).pins) {
        if (lp.name != pin) continue;
        if (lp.direction == PinDirection::Tristate || lp.direction == PinDirection::InOut) d = PinDirection::Tristate;
        else if (lp.direction == PinDirection::Output && d == PinDirection::Input) d = PinDirection::Output;
      }
    }
  return d;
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
    p.direction = pinDirection(mp.net);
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
  doubleCuts();
  finish();
}

int assembleCommand(const std::vector<std::string>& args) {
  std::string slice, out = "build/macro", lef, verilog, stats, techDir = "tech/sky130", cellsDir = "cells";
  int width = 0, libraryArg = 0;
  std::optional<RuleMode> mode;
  std::string library, macro;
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
    else if (w == "--library") {
      library = a.value();
      libraryArg = a.position();
    }
    else if (w == "--macro") {
      macro = a.value();
      std::string probe = macro;
      auto at = probe.find("{width}");
      if (at != std::string::npos) probe.replace(at, 7, "8");
      if (!isSafeName(probe)) a.fail("--macro takes a name (letters, digits, _; {width} for the width), not '" + macro + "'");
    }
    else if (!w.empty() && w[0] != '-' && slice.empty()) slice = w;
    else a.unknown();
  }
  if (slice.empty())
    throw InputError(kCommandLine, 1, "rotlay assemble SLICE [--width N] [--out DIR] [--lef F] [--verilog F] [--stats F]");
  Tech tech = Tech::forCommandLine(techDir, mode, library, libraryArg);
  SliceSpec spec = parseSlice(slice, stickLibraryOf(tech));
  if (!macro.empty()) spec.macro = macro;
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
