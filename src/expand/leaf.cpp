#include "expand/leaf.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <boost/polygon/polygon.hpp>
#include <map>
#include <set>
#include <sstream>

#include "audit/selfcheck.hpp"
#include "common/diag.hpp"
#include "euler/euler.hpp"
#include "expand/finish.hpp"
#include "expand/gridrules.hpp"
#include "expand/physical.hpp"
#include "route/route.hpp"

namespace rotlay {

namespace gtl = boost::polygon;

namespace {

// One finger of a stick device: an edge of the n or p graph.
struct Fet {
  const StickDevice* dev = nullptr;
  int finger = 0;
};

// A device placed in a column, with its left and right diffusion nets.
struct SideDevice {
  int column = 0;
  int line = 0;   // stick file line of the device
  std::string left, right, gate;
  Coord w = 0;
  bool breakBefore = false;
};

// A diffusion node on one side: between two devices of a run, or at a run's end.
struct Node {
  char side = 'n';
  std::string net;
  int hLeft = 0, hRight = 0;   // contact columns it spans
  Coord wLeft = 0, wRight = 0; // widths of the devices left and right (0 at a run end)
  bool contacted = false;
  int contactH = 0;
  Coord contactW = 0;          // diffusion height available for cuts at contactH
};

struct Column {
  std::string label;
  int n = -1, p = -1;          // indices into the side device lists
  std::string nGate, pGate;
  bool split = false;          // n and p gates differ: two pads, poly cut between
  int gateH = 0;
  int padRow = -1;             // unsplit: the pad row (or the lower row of a two-cut pad)
  bool twoCutPad = false;
  bool joinsLeft = false;      // same gate net as the column one site to the left: one poly bar
};

// A shape placed before routing, which the router must connect to or keep clear of.
struct Fixed {
  std::string layer;
  Box box;
  std::string net;
  int terminal = -1;   // index of the router terminal it forms, -1 for none
};

struct Attempt {
  CellLayout cell;
  LeafReport report;
  bool ok = false;
  std::string failure;
  long score = 0;
};

class LeafBuilder {
 public:
  LeafBuilder(const StickCell& s, const Tech& t) : stick_(s), tech_(t), R_(t.rules), P_(t.cell) {
    tpl_ = RowTemplate::compute(t);
  }

  // phase: which gate row the first pad takes; spread: extra half-tracks of routing
  // room at every diffusion break (a column of free li1 between the strips' ends).
  Attempt build(int phase, int spread, int uniform);

 private:
  const StickCell& stick_;
  const Tech& tech_;
  const RuleTable& R_;
  const StdCellParams& P_;
  RowTemplate tpl_;

  std::vector<Fet> nFets_, pFets_;
  euler::Solution order_;
  std::vector<Column> columns_;
  std::vector<SideDevice> nDevs_, pDevs_;
  std::vector<Node> nodes_;
  std::map<std::string, int> netUses_;   // terminals of each net outside diffusion (gates, pins)
  std::map<std::string, int> diffTerminals_;
  Coord width_ = 0;
  int sites_ = 0;

  CellLayout cell_;
  LeafReport report_;
  std::vector<Fixed> fixed_;

  Coord x(int h) const { return P_.colX(h); }
  Coord y(int row) const { return P_.rowY(row); }

  void order();
  void placeColumns(int spread, int uniform);
  void buildNodes(char side);
  void drawDiffusion(char side);
  void drawContacts();
  void drawGates();
  void drawTemplate(bool hasGateContacts);
  bool route(std::string& failure);
  void addPins();
  void stickDiagram();
  bool needsContact(const Node& n) const;
};

void LeafBuilder::order() {
  euler::Problem pr;
  pr.source = stick_.file;
  for (const auto& d : stick_.devices)
    for (int f = 0; f < d.fingers; ++f) {
      euler::Transistor t{d.gate, d.a, d.b, d.line};
      if (d.type == 'n') {
        pr.n.push_back(t);
        nFets_.push_back({&d, f});
      } else {
        pr.p.push_back(t);
        pFets_.push_back({&d, f});
      }
    }
  pr.pairs = stick_.pairs;
  // The solver's optimum; a stick file may choose another order of the same breaks
  // and columns (e.g. one that routes), which must cover the devices as written.
  euler::Solution optimum = euler::solve(pr);
  std::string best = euler::formatOrder(optimum);
  if (stick_.order.empty()) {
    if (optimum.columns.size() > 1)
      throw InputError(stick_.file, stick_.cellLine, "no order line: the Euler solver gives 'order " + best + "' (" +
                                           std::to_string(optimum.nBreaks) + " n and " +
                                           std::to_string(optimum.pBreaks) + " p breaks); record it in the stick file");
    order_ = optimum;
  } else if (stick_.order == best) {
    order_ = optimum;
  } else {
    try {
      order_ = euler::solveFixedOrder(pr, stick_.order);
    } catch (const std::invalid_argument& e) {
      throw InputError(stick_.file, stick_.orderLine, e.what());
    }
    if (order_.nBreaks + order_.pBreaks != optimum.nBreaks + optimum.pBreaks ||
        order_.columns.size() > optimum.columns.size())
      throw InputError(stick_.file, stick_.orderLine,
                       "order '" + stick_.order + "' has " + std::to_string(order_.nBreaks + order_.pBreaks) +
                           " breaks in " + std::to_string(order_.columns.size()) +
                           " columns; the Euler solver's optimum is " +
                           std::to_string(optimum.nBreaks + optimum.pBreaks) + " in " +
                           std::to_string(optimum.columns.size()) + " ('" + best + "')");
    report_.notes.push_back("designer's order, as good as the solver's '" + best + "'");
  }
  std::string got = euler::formatOrder(order_);
  report_.order = got;
  report_.nBreaks = order_.nBreaks;
  report_.pBreaks = order_.pBreaks;
  for (const auto& n : order_.notes) report_.notes.push_back(n);

  euler::Problem same = pr;
  for (size_t i = 0; i < order_.columns.size(); ++i) {
    const auto& col = order_.columns[i];
    Column c;
    c.label = col.label;
    auto place = [&](const euler::Placed& pl, bool nSide, bool brk) {
      if (pl.device < 0) return -1;
      auto nets = euler::placedNets(same, nSide, pl);
      const Fet& f = nSide ? nFets_[pl.device] : pFets_[pl.device];
      SideDevice sd{static_cast<int>(i), f.dev->line, nets.first, nets.second, f.dev->gate, f.dev->width, brk};
      auto& list = nSide ? nDevs_ : pDevs_;
      list.push_back(sd);
      return static_cast<int>(list.size()) - 1;
    };
    c.n = place(col.n, true, col.breakBeforeN);
    c.p = place(col.p, false, col.breakBeforeP);
    c.nGate = c.n >= 0 ? nDevs_[c.n].gate : "";
    c.pGate = c.p >= 0 ? pDevs_[c.p].gate : "";
    c.split = c.n >= 0 && c.p >= 0 && c.nGate != c.pGate;
    columns_.push_back(c);
  }
  report_.transistors = static_cast<int>(nFets_.size() + pFets_.size());

  for (const auto& d : stick_.devices) {
    netUses_[d.gate] += d.fingers;
    diffTerminals_[d.a] += d.fingers;
    diffTerminals_[d.b] += d.fingers;
  }
  for (const auto& p : stick_.pins) netUses_[p.net] += 1;
  for (const auto& [net, n] : netUses_)
    if (isSupply(net) && net != "VPWR" && net != "VGND")
      throw InputError(stick_.file, 1, "net " + net + " may not drive a gate");
  for (const auto& c : columns_)
    for (const auto& g : {c.nGate, c.pGate})
      if (g == "VPWR" || g == "VGND")
        throw InputError(stick_.file, 1, "tie-off gate on " + g + " is not supported; use a tie cell");
}

// Gate columns on odd half-tracks, contact columns on even ones. Extra room where a
// diffusion breaks (diff.spacing between the two strip ends), where widths change
// within a strip (diff.extension.poly on the wider device), and beside a split column
// (its two pads leave no row for a neighbour's pad).
void LeafBuilder::placeColumns(int spread, int uniform) {
  int firstContact = static_cast<int>(tpl_.firstContactX / P_.columnPitch);
  std::map<char, int> lastCol;   // side -> column index of the previous device on that side
  for (size_t i = 0; i < columns_.size(); ++i) {
    Column& c = columns_[i];
    int h = i == 0 ? firstContact + 1 : columns_[i - 1].gateH + 2 + uniform;
    if (i > 0 && (c.split || columns_[i - 1].split)) h = std::max(h, columns_[i - 1].gateH + 4);
    for (char side : {'n', 'p'}) {
      int idx = side == 'n' ? c.n : c.p;
      if (idx < 0) continue;
      const SideDevice& d = side == 'n' ? nDevs_[idx] : pDevs_[idx];
      auto it = lastCol.find(side);
      if (it != lastCol.end()) {
        const Column& prev = columns_[it->second];
        const SideDevice& pd = side == 'n' ? nDevs_[prev.n] : pDevs_[prev.p];
        if (d.breakBefore) {
          // strip ends at prev contact (gateH+1) and restarts at this contact (h-1):
          // centres at least diff.spacing + 2 * (licon/2 + end enclosure) apart
          Coord need = R_("diff.spacing") + 2 * tpl_.diffEndExtension;
          // (after a break, gates may move to even half-tracks: nothing else depends on parity)
          int gap = static_cast<int>((need + P_.columnPitch - 1) / P_.columnPitch);
          h = std::max(h, prev.gateH + 2 + gap + spread);
        } else if (pd.w != d.w) {
          h = std::max(h, prev.gateH + 4);   // room for the width step between the gates
        }
      }
      lastCol[side] = static_cast<int>(i);
    }
    c.gateH = h;
  }
  int lastContact = columns_.empty() ? firstContact : columns_.back().gateH + 1;
  // The last contact keeps the same distance to the right edge as the first to the left.
  Coord w = x(lastContact) + tpl_.firstContactX;
  sites_ = static_cast<int>((w + P_.siteWidth - 1) / P_.siteWidth);
  sites_ = std::max(sites_, stick_.widthSites);
  width_ = sites_ * P_.siteWidth;
}

bool LeafBuilder::needsContact(const Node& nd) const {
  if (isSupply(nd.net)) return true;
  auto g = netUses_.find(nd.net);
  if (g != netUses_.end() && g->second > 0) return true;   // drives a gate or is a pin
  auto d = diffTerminals_.find(nd.net);
  int here = (nd.wLeft > 0) + (nd.wRight > 0);
  return d == diffTerminals_.end() || d->second > here;    // reaches another diffusion node
}

void LeafBuilder::buildNodes(char side) {
  const auto& devs = side == 'n' ? nDevs_ : pDevs_;
  for (size_t k = 0; k < devs.size(); ++k) {
    const SideDevice& d = devs[k];
    int g = columns_[d.column].gateH;
    bool startsRun = k == 0 || d.breakBefore;
    if (startsRun) {
      Node nd{side, d.left, g - 1, g - 1, 0, d.w};
      nodes_.push_back(nd);
    } else {
      const SideDevice& prev = devs[k - 1];
      if (prev.right != d.left)
        throw LayoutError("internal: run without break joins " + prev.right + " to " + d.left);
      Node nd{side, d.left, columns_[prev.column].gateH + 1, g - 1, prev.w, d.w};
      nodes_.push_back(nd);
    }
    bool endsRun = k + 1 == devs.size() || devs[k + 1].breakBefore;
    if (endsRun) nodes_.push_back(Node{side, d.right, g + 1, g + 1, d.w, 0});
  }
}

void LeafBuilder::drawDiffusion(char side) {
  const auto& devs = side == 'n' ? nDevs_ : pDevs_;
  // Diffusion carries no net: a strip joins different nets through its channels.
  auto strip = [&](Coord x0, Coord x1, Coord w, const std::string&) {
    if (side == 'n') cell_.add("diff", Box(x0, tpl_.nDiffBottom, x1, tpl_.nDiffBottom + w));
    else cell_.add("diff", Box(x0, tpl_.pDiffTop - w, x1, tpl_.pDiffTop));
  };
  for (const auto& d : devs) {
    int g = columns_[d.column].gateH;
    strip(x(g - 1), x(g + 1), d.w, "");
    if (side == 'n' ? d.w > tpl_.wMaxN() : d.w > tpl_.wMaxP())
      throw InputError(stick_.file, d.line, std::string("a ") + side + " device of W=" + formatMicrons(d.w) +
                                           " um exceeds the row's maximum " +
                                           formatMicrons(side == 'n' ? tpl_.wMaxN() : tpl_.wMaxP()) +
                                           " um: use fingers (m=)");
  }
  for (auto& nd : nodes_) {
    if (nd.side != side) continue;
    bool leftEnd = nd.wLeft == 0, rightEnd = nd.wRight == 0;
    if (leftEnd) {
      strip(x(nd.hLeft) - tpl_.diffEndExtension, x(nd.hLeft), nd.wRight, nd.net);
      nd.contactH = nd.hLeft;
      nd.contactW = nd.wRight;
    } else if (rightEnd) {
      strip(x(nd.hRight), x(nd.hRight) + tpl_.diffEndExtension, nd.wLeft, nd.net);
      nd.contactH = nd.hRight;
      nd.contactW = nd.wLeft;
    } else if (nd.wLeft == nd.wRight) {
      strip(x(nd.hLeft), x(nd.hRight), nd.wLeft, nd.net);
      // Middle column: between two gates four half-tracks apart the contact sits a
      // site from both, where an li1 wire can cross the gate-contact band.
      nd.contactH = (nd.hLeft + nd.hRight) / 2;
      nd.contactW = nd.wLeft;
    } else {
      // Width step halfway between the gates, so the wider device keeps its full
      // source/drain extension (poly.7) and the narrower gate keeps poly.4 clear.
      int stepH = (nd.hLeft + nd.hRight) / 2;
      bool leftWider = nd.wLeft > nd.wRight;
      strip(x(nd.hLeft), x(stepH), nd.wLeft, nd.net);
      strip(x(stepH), x(nd.hRight), nd.wRight, nd.net);
      nd.contactH = leftWider ? nd.hLeft : nd.hRight;
      nd.contactW = std::max(nd.wLeft, nd.wRight);
    }
    nd.contacted = needsContact(nd);
  }
}

void LeafBuilder::drawContacts() {
  Coord cut = R_("licon.width"), space = R_("licon.spacing"), enc = R_("diff.enclosure.licon");
  Coord liEnd = R_("li1.enclosure.licon.end");
  for (auto& nd : nodes_) {
    if (!nd.contacted) continue;
    int k = RuleTable::cutsThatFit(nd.contactW, cut, space, enc);
    if (k < 1) throw LayoutError("no room for a contact on net " + nd.net);
    Coord stack = k * cut + (k - 1) * space;
    Coord base = nd.side == 'n' ? tpl_.nDiffBottom : tpl_.pDiffTop - nd.contactW;
    Coord y0 = base + snapDown((nd.contactW - stack) / 2, kManufacturingGrid);
    Coord xc = x(nd.contactH);
    for (int i = 0; i < k; ++i) {
      Coord cy = y0 + i * (cut + space);
      cell_.add("licon1", Box(xc - cut / 2, cy, xc + cut / 2, cy + cut), nd.net);
    }
    Box li(xc - cut / 2, y0 - liEnd, xc + cut / 2, y0 + stack + liEnd);
    if (nd.net == "VGND") {
      if (nd.side != 'n') throw LayoutError("VGND on a p diffusion is not supported (net " + nd.net + ")");
      li = li.united(Box(li.x0, 0, li.x1, li.y1));
    } else if (nd.net == "VPWR") {
      if (nd.side != 'p') throw LayoutError("VPWR on an n diffusion is not supported");
      li = li.united(Box(li.x0, li.y0, li.x1, tpl_.height));
    } else if (isSupply(nd.net)) {
      throw LayoutError("bulk net " + nd.net + " on a diffusion");
    }
    fixed_.push_back({"li1", li, nd.net});
    CutNode cn{nd.net, "licon1 diff", {xc, y0 + stack / 2}, k, ""};
    if (k == 1)
      cn.why = "W=" + formatMicrons(nd.contactW) + " um < two-cut landing " +
               formatMicrons(R_.twoCutLanding("licon1.diff")) + " um";
    report_.cutNodes.push_back(cn);
  }
}

void LeafBuilder::drawGates() {
  const Coord ext = R_("poly.extension.diff");
  const Coord half = R_("poly.width") / 2;
  const int rowLow = tpl_.gateRows[0], rowHigh = tpl_.gateRows[1];
  Coord cut = R_("licon.width");
  // A gate contact: one or more pads on one row (a group of neighbouring gates of
  // one net joined by a poly bar), or a two-row pad on a lone gate.
  auto contact = [&](const std::vector<Coord>& xs, int row, int rows, const std::string& net) {
    Coord yLow = y(row), yHigh = y(row + rows - 1);
    Coord x0 = xs.front(), x1 = xs.back();
    cell_.add("poly", Box(x0 - tpl_.gatePadHalfX, yLow - tpl_.gatePadHalfY, x1 + tpl_.gatePadHalfX,
                          yHigh + tpl_.gatePadHalfY), net);
    for (Coord xg : xs)
      for (int i = 0; i < rows; ++i) cell_.add("licon1", boxAround({xg, y(row + i)}, cut / 2, cut / 2), net);
    fixed_.push_back({"li1", Box(x0 - tpl_.gateLiHalfX, yLow - tpl_.gateLiHalfY, x1 + tpl_.gateLiHalfX,
                                 yHigh + tpl_.gateLiHalfY), net});
    int cuts = static_cast<int>(xs.size()) * rows;
    CutNode cn{net, "licon1 poly", {(x0 + x1) / 2, (yLow + yHigh) / 2}, cuts, ""};
    if (cuts == 1) cn.why = "gate pad between neighbouring gates (poly.2)";
    report_.cutNodes.push_back(cn);
    return std::make_pair(yLow - tpl_.gatePadHalfY, yHigh + tpl_.gatePadHalfY);
  };
  for (size_t i = 0; i < columns_.size(); ++i) {
    Column& c = columns_[i];
    Coord xg = x(c.gateH);
    const SideDevice* nd = c.n >= 0 ? &nDevs_[c.n] : nullptr;
    const SideDevice* pd = c.p >= 0 ? &pDevs_[c.p] : nullptr;
    Coord nBottom = tpl_.nDiffBottom - ext, pTop = tpl_.pDiffTop + ext;
    if (c.split) {
      auto np = contact({xg}, rowLow, 1, c.nGate);
      auto pp = contact({xg}, rowHigh, 1, c.pGate);
      cell_.add("poly", Box(xg - half, nBottom, xg + half, np.second), c.nGate);
      cell_.add("poly", Box(xg - half, pp.first, xg + half, pTop), c.pGate);
      continue;
    }
    const std::string& net = nd ? c.nGate : c.pGate;
    Coord padLow = y(c.padRow) - tpl_.gatePadHalfY;
    Coord padHigh = y(c.padRow + (c.twoCutPad ? 1 : 0)) + tpl_.gatePadHalfY;
    if (!c.joinsLeft) {
      std::vector<Coord> xs{xg};
      for (size_t j = i + 1; j < columns_.size() && columns_[j].joinsLeft; ++j) xs.push_back(x(columns_[j].gateH));
      contact(xs, c.padRow, c.twoCutPad ? 2 : 1, net);
    }
    Coord y0 = nd ? nBottom : padLow;
    Coord y1 = pd ? pTop : padHigh;
    cell_.add("poly", Box(xg - half, y0, xg + half, y1), net);
  }
}

void LeafBuilder::drawTemplate(bool hasGateContacts) {
  const Coord W = width_, H = tpl_.height;
  cell_.boundary = Box(0, 0, W, H);
  for (int rail = 0; rail < 2; ++rail) {
    Coord yc = rail ? H : 0;
    std::string net = rail ? "VPWR" : "VGND";
    Box m1(0, yc - P_.railMet1Width / 2, W, yc + P_.railMet1Width / 2);
    Box li(0, yc - P_.railLi1Width / 2, W, yc + P_.railLi1Width / 2);
    cell_.add("met1", m1, net);
    fixed_.push_back({"li1", li, net});
    fixed_.push_back({"met1", m1, net});
    Coord cut = R_("mcon.width");
    int n = 0;
    for (Coord xc = P_.columnPitch; xc < W; xc += P_.siteWidth, ++n) {
      Box m = boxAround({xc, yc}, cut / 2, cut / 2);
      cell_.add("mcon", m, net);
      fixed_.push_back({"mcon", m, net});
    }
    report_.cutNodes.push_back({net, "mcon rail", {W / 2, yc}, n, n == 1 ? "one site wide" : ""});
  }
  cell_.add("nwell", Box(0, tpl_.nwellBottom, W, H));
  const Coord band = tpl_.implantEdgeBand;
  cell_.add("hvtp", Box(0, tpl_.hvtpBottom, W, H + band));
  cell_.add("nsdm", Box(0, -band, W, tpl_.nsdmTop));
  cell_.add("psdm", Box(0, tpl_.psdmBottom, W, H + band));
  if (hasGateContacts) cell_.add("npc", Box(0, tpl_.npcBottom, W, tpl_.npcTop));
}

bool LeafBuilder::route(std::string& failure) {
  const int cols = 2 * sites_ + 1, rows = P_.rowTracks;
  const Coord px = P_.columnPitch, py = P_.trackPitch;
  const Coord liHalf = R_("li1.width") / 2, m1Half = R_("met1.width") / 2;
  const Coord cut = R_("mcon.width");
  ShapeSize liWire{liHalf, liHalf}, m1Wire{m1Half, m1Half}, mconCut{cut / 2, cut / 2};
  // met1 enclosure of mcon: the larger one along x, where neighbouring tracks are
  // further apart than the row pitch.
  ShapeSize m1Pad{cut / 2 + R_("met1.enclosure.mcon.end"), cut / 2 + R_("met1.enclosure.mcon")};
  Coord liSpace = R_("li1.spacing"), m1Space = R_("met1.spacing"), mconSpace = R_("mcon.spacing");

  // li1 runs vertically between the strips and the gate pads; long horizontal runs
  // belong on met1, where they do not wall in the pads.
  route::LayerSpec li{"li1", route::Direction::Vertical, conflictOffsets(px, py, liWire, liWire, liSpace), {}};
  li.padConflicts = li.wireConflicts;
  route::LayerSpec m1{"met1", route::Direction::Horizontal, conflictOffsets(px, py, m1Wire, m1Wire, m1Space), {}};
  m1.padConflicts = conflictOffsets(px, py, m1Pad, m1Wire, m1Space);
  m1.padPadConflicts = conflictOffsets(px, py, m1Pad, m1Pad, m1Space);
  route::ViaSpec mcon{"mcon", conflictOffsets(px, py, mconCut, mconCut, mconSpace), {}};
  for (route::Offset o : {route::Offset{2, 0}, {-2, 0}, {0, 2}, {0, -2}})
    if (std::find(mcon.cutConflicts.begin(), mcon.cutConflicts.end(), o) == mcon.cutConflicts.end())
      mcon.secondCut.push_back(o);
  route::Costs costs;
  costs.step = 2;
  costs.wrongway = 3;
  costs.bend = 1;
  costs.via = 6;
  route::Grid grid(cols, rows, {li, m1}, {mcon}, costs);

  for (int l = 0; l < 2; ++l)
    for (int c = 0; c < cols; ++c)
      for (int r = 0; r < rows; ++r)
        if (c == 0 || c == cols - 1 || r == 0 || r == rows - 1) grid.block({l, c, r});
  for (int r : stick_.reservedMet1Rows) {
    if (r <= 0 || r >= rows - 1) throw InputError(stick_.file, stick_.reserveLine, "reserved met1 row " + std::to_string(r) + " outside the row");
    for (int c = 0; c < cols; ++c) grid.block({1, c, r});
  }

  // Nets to route: every signal net; each fixed li1 shape of it is one terminal.
  std::map<std::string, route::NetRequest> requests;
  for (auto& f : fixed_) {
    if (f.layer != "li1" || isSupply(f.net)) continue;
    auto& rq = requests[f.net];
    rq.name = f.net;
    f.terminal = static_cast<int>(rq.terminals.size());
    rq.terminals.push_back({});
  }
  auto cellBox = [&](int layer, int c, int r) {
    return (layer == 0 ? liWire : m1Wire).at(x(c), y(r));
  };
  for (int l = 0; l < 2; ++l) {
    const std::string layerName = l == 0 ? "li1" : "met1";
    Coord space = l == 0 ? liSpace : m1Space;
    for (int c = 1; c < cols - 1; ++c)
      for (int r = 1; r < rows - 1; ++r) {
        Box b = cellBox(l, c, r);
        std::set<std::string> near;
        for (const auto& f : fixed_) {
          if (f.layer != layerName) continue;
          if (b.overlaps(f.box)) {
            if (f.terminal >= 0 && b.x0 >= f.box.x0 && b.x1 <= f.box.x1 && b.y0 >= f.box.y0 && b.y1 <= f.box.y1)
              requests[f.net].terminals[f.terminal].cells.push_back({l, c, r});
            near.insert(f.net);
          } else if (separation2(b, f.box) < space * space) {
            near.insert(f.net);
          }
        }
        if (near.size() > 1) grid.block({l, c, r});
        else if (near.size() == 1) {
          const std::string& net = *near.begin();
          if (isSupply(net)) grid.block({l, c, r});
          else grid.reserve({l, c, r}, net);
        }
      }
  }
  // Via sites: the met1 pad and the cut against fixed met1 shapes and fixed cuts.
  for (int c = 1; c < cols - 1; ++c)
    for (int r = 1; r < rows - 1; ++r) {
      Box padBox = m1Pad.at(x(c), y(r)), cutBox = mconCut.at(x(c), y(r));
      std::set<std::string> near;
      bool blocked = false;
      for (const auto& f : fixed_) {
        if (f.layer == "met1" && separation2(padBox, f.box) < m1Space * m1Space) near.insert(f.net);
        if (f.layer == "mcon" && separation2(cutBox, f.box) < mconSpace * mconSpace) blocked = true;
      }
      if (blocked || near.size() > 1) grid.blockVia(0, c, r);
      else if (near.size() == 1) {
        if (isSupply(*near.begin())) grid.blockVia(0, c, r);
        else grid.reserveVia(0, c, r, *near.begin());
      }
    }

  // Pin access: over one li1 cell of every pin, a met1 landing (the cell and its row
  // neighbours), the mcon site, and the sites where another net's mcon would crowd
  // it, stay reserved for the pin's net, so that a router outside the cell (the slice
  // assembler, or OpenROAD) can drop an mcon and a via there whatever the cell's own
  // wires do. The landings of all pins are chosen together (a small backtracking
  // search, pins with the fewest choices first).
  {
    std::vector<route::Offset> viaRoom = unite(unite(mcon.cutConflicts, m1.padConflicts), m1.padPadConflicts);
    viaRoom.push_back({0, 0});
    struct Choice {
      std::vector<route::Cell> cells;              // met1 cells
      std::vector<std::pair<int, int>> sites;      // mcon sites
    };
    struct PinOptions {
      std::string net;
      std::vector<Choice> options;
    };
    std::vector<PinOptions> pins;
    for (const auto& sp : stick_.pins) {
      if (isSupply(sp.net)) continue;
      auto it = requests.find(sp.net);
      if (it == requests.end()) throw LayoutError("pin " + sp.net + " has no li1 shape");
      PinOptions po{sp.net, {}};
      std::vector<route::Cell> cands;
      for (const auto& t : it->second.terminals) cands.insert(cands.end(), t.cells.begin(), t.cells.end());
      std::stable_sort(cands.begin(), cands.end(), [&](const route::Cell& a, const route::Cell& b) {
        return std::abs(2 * a.row - (rows - 1)) < std::abs(2 * b.row - (rows - 1));
      });
      for (const auto& c : cands) {
        Choice ch;
        ch.cells = {{1, c.col, c.row}, {1, c.col - 1, c.row}, {1, c.col + 1, c.row}};
        bool ok = !grid.viaBlocked(0, c.col, c.row);
        for (const auto& m : ch.cells)
          ok = ok && grid.inside(m.col, m.row) && !grid.blocked(m) &&
               (grid.reservedFor(m).empty() || grid.reservedFor(m) == sp.net);
        for (const auto& o : viaRoom) {
          int vc = c.col + o.dc, vr = c.row + o.dr;
          if (!grid.inside(vc, vr) || grid.viaBlocked(0, vc, vr)) continue;
          const std::string& owner = grid.viaReservedFor(0, vc, vr);
          ok = ok && (owner.empty() || owner == sp.net);
          ch.sites.push_back({vc, vr});
        }
        if (ok) po.options.push_back(ch);
      }
      if (po.options.empty()) throw LayoutError("pin " + sp.net + ": no room for a met1 landing over its li1");
      pins.push_back(po);
    }
    std::stable_sort(pins.begin(), pins.end(),
                     [](const PinOptions& a, const PinOptions& b) { return a.options.size() < b.options.size(); });
    // Landings of two nets may not share a met1 cell, and neither's mcon may sit in
    // the other's crowding room; their rooms may overlap (no third mcon goes there).
    std::map<std::pair<int, int>, std::string> cellTaken;
    std::vector<std::pair<int, int>> chosenVia(pins.size());
    std::vector<int> pick(pins.size(), -1);
    long budget = 200000;
    auto inRoom = [&](std::pair<int, int> a, std::pair<int, int> b) {
      for (const auto& o : viaRoom)
        if (a.first + o.dc == b.first && a.second + o.dr == b.second) return true;
      return false;
    };
    std::function<bool(size_t)> assign = [&](size_t k) {
      if (k == pins.size()) return true;
      if (--budget < 0) return false;
      for (size_t o = 0; o < pins[k].options.size(); ++o) {
        const Choice& ch = pins[k].options[o];
        std::pair<int, int> v{ch.cells[0].col, ch.cells[0].row};
        bool ok = true;
        for (const auto& m : ch.cells) {
          auto it = cellTaken.find({m.col, m.row});
          ok = ok && (it == cellTaken.end() || it->second == pins[k].net);
        }
        for (size_t j = 0; j < k && ok; ++j)
          if (pins[j].net != pins[k].net && inRoom(chosenVia[j], v)) ok = false;
        if (!ok) continue;
        std::vector<std::pair<int, int>> newCells;
        for (const auto& m : ch.cells)
          if (cellTaken.emplace(std::make_pair(m.col, m.row), pins[k].net).second) newCells.push_back({m.col, m.row});
        pick[k] = static_cast<int>(o);
        chosenVia[k] = v;
        if (assign(k + 1)) return true;
        for (const auto& c : newCells) cellTaken.erase(c);
      }
      return false;
    };
    if (!assign(0)) {
      failure = "no landing for every pin together";
      return false;
    }
    std::map<std::pair<int, int>, std::set<std::string>> roomOf;
    for (size_t k = 0; k < pins.size(); ++k)
      for (const auto& st : pins[k].options[pick[k]].sites) roomOf[st].insert(pins[k].net);
    for (const auto& [st, owners] : roomOf) {
      if (owners.size() > 1) grid.blockVia(0, st.first, st.second);
      else grid.reserveVia(0, st.first, st.second, *owners.begin());
    }
    for (size_t k = 0; k < pins.size(); ++k)
      for (const auto& m : pins[k].options[pick[k]].cells) grid.reserve(m, pins[k].net);
  }
  std::vector<route::NetRequest> nets;
  for (auto& [name, rq] : requests) {
    for (size_t t = 0; t < rq.terminals.size(); ++t)
      if (rq.terminals[t].cells.empty())
        throw LayoutError("net " + name + ": a contact shape covers no routing grid cell");
    if (rq.terminals.size() > 1) nets.push_back(rq);
  }
  if (std::getenv("ROTLAY_DEBUG_GRID")) {
    // one character per cell: '#' blocked, a letter per reserving net, '.' free
    std::map<std::string, char> letter;
    for (int l = 1; l >= 0; --l) {
      std::cerr << (l ? "met1" : "li1") << "\n";
      for (int r = rows - 1; r >= 0; --r) {
        std::string line;
        for (int c = 0; c < cols; ++c) {
          route::Cell cc{l, c, r};
          if (grid.blocked(cc)) line += '#';
          else if (!grid.reservedFor(cc).empty()) {
            auto& ch = letter[grid.reservedFor(cc)];
            if (!ch) ch = static_cast<char>('a' + letter.size() - 1);
            line += ch;
          } else line += '.';
        }
        std::cerr << line << "\n";
      }
    }
    for (auto& [n, ch] : letter) std::cerr << ch << "=" << n << " ";
    std::cerr << "\n";
  }
  route::Result res = route::routeNets(grid, nets);
  if (std::getenv("ROTLAY_DEBUG_GRID")) route::printRoutes(std::cerr, grid, nets, res, true);
  auto problems = route::verify(grid, nets, res);
  if (!problems.empty()) throw LayoutError("router result fails its own verification: " + problems.front());
  for (const auto& nr : res.nets)
    if (!nr.routed) {
      failure = "net " + nr.name + " did not route: " + nr.failure;
      return false;
    }
  report_.routedNets = res.routedCount();
  report_.wirelength = res.wirelength();
  report_.vias = res.viaCount();

  // Draw the routes.
  for (const auto& nr : res.nets) {
    for (const auto& c : nr.cells) cell_.add(c.layer == 0 ? "li1" : "met1", cellBox(c.layer, c.col, c.row), nr.name);
    for (const auto& [a, b] : nr.steps)
      cell_.add(a.layer == 0 ? "li1" : "met1", cellBox(a.layer, a.col, a.row).united(cellBox(b.layer, b.col, b.row)),
                nr.name);
    for (const auto& v : nr.vias) {
      Box cutA = mconCut.at(x(v.col), y(v.row));
      Box padA = m1Pad.at(x(v.col), y(v.row));
      Box liA = liWire.at(x(v.col), y(v.row));
      cell_.add("mcon", cutA, nr.name);
      if (v.twoCut) {
        cell_.add("mcon", mconCut.at(x(v.col2), y(v.row2)), nr.name);
        cell_.add("met1", padA.united(m1Pad.at(x(v.col2), y(v.row2))), nr.name);
        cell_.add("li1", liA.united(liWire.at(x(v.col2), y(v.row2))), nr.name);
      } else {
        cell_.add("met1", padA, nr.name);
      }
      CutNode cn{nr.name, "mcon", cutA.center(), v.twoCut ? 2 : 1, ""};
      if (!v.twoCut) cn.why = "no free neighbouring track for a second cut";
      report_.cutNodes.push_back(cn);
    }
  }
  return true;
}

// A pin is every li1 and met1 shape of its net: the met1 straps that join its li1
// pieces are part of the pin (a router may land on them), not obstructions.
void LeafBuilder::addPins() {
  namespace g = gtl;
  std::map<std::pair<std::string, std::string>, g::polygon_90_set_data<Coord>> byNet;
  for (const auto& r : cell_.rects)
    if ((r.layer == "li1" || r.layer == "met1") && !r.net.empty())
      byNet[{r.layer, r.net}].insert(g::rectangle_data<Coord>(r.box.x0, r.box.y0, r.box.x1, r.box.y1));
  for (const auto& sp : stick_.pins) {
    if (isSupply(sp.net)) continue;
    for (const char* layer : {"li1", "met1"}) {
      Pin pin;
      pin.name = sp.net;
      pin.direction = sp.direction;
      pin.layer = layer;
      std::vector<g::rectangle_data<Coord>> rects;
      byNet[{layer, sp.net}].get_rectangles(rects);
      if (rects.empty()) {
        if (pin.layer == "li1") throw LayoutError("pin " + sp.net + " has no li1 shape");
        continue;
      }
      // largest rectangle first; one label on the largest rectangle of every separate
      // piece, so each piece carries the port name
      std::stable_sort(rects.begin(), rects.end(), [](const auto& a, const auto& b) {
        return g::area(a) > g::area(b);
      });
      for (const auto& r : rects) pin.shapes.push_back(Box(g::xl(r), g::yl(r), g::xh(r), g::yh(r)));
      std::vector<Rect> pieces;
      for (const auto& bx : pin.shapes) pieces.push_back({layer, bx, sp.net});
      std::vector<const Rect*> ptrs;
      for (const auto& r : pieces) ptrs.push_back(&r);
      auto groups = touchingGroups(ptrs);
      std::sort(groups.begin(), groups.end(), [](const auto& a, const auto& b) { return a.front() < b.front(); });
      for (const auto& grp : groups) pin.labels.push_back(pin.shapes[grp.front()].center());
      cell_.pins.push_back(pin);
    }
  }
}

void LeafBuilder::stickDiagram() {
  // One text column per half-track: contacts as [net] or (net), gates by label.
  int last = static_cast<int>(width_ / P_.columnPitch);
  std::vector<std::string> pRow(last + 1), gRow(last + 1), nRow(last + 1);
  for (const auto& c : columns_) gRow[c.gateH] = c.label + (c.split ? "" : "");
  for (const auto& nd : nodes_) {
    auto& row = nd.side == 'n' ? nRow : pRow;
    row[nd.contactH] = nd.contacted ? "[" + nd.net + "]" : "(" + nd.net + ")";
  }
  for (const auto& c : columns_) {
    if (c.n >= 0) nRow[c.gateH] = "=" + nDevs_[c.n].gate + "=";
    if (c.p >= 0) pRow[c.gateH] = "=" + pDevs_[c.p].gate + "=";
  }
  size_t w = 4;
  for (auto* row : {&pRow, &gRow, &nRow})
    for (auto& s : *row) w = std::max(w, s.size() + 1);
  auto line = [&](const std::string& head, const std::vector<std::string>& row) {
    std::string s = head;
    for (const auto& t : row) s += t + std::string(w - t.size(), ' ');
    while (!s.empty() && s.back() == ' ') s.pop_back();
    return s;
  };
  std::vector<std::string> hrow(last + 1);
  for (int h = 0; h <= last; ++h) hrow[h] = std::to_string(h);
  report_.sticks = {line("h     ", hrow), line("p     ", pRow), line("gate  ", gRow), line("n     ", nRow)};
}

Attempt LeafBuilder::build(int phase, int spread, int uniform) {
  Attempt at;
  cell_ = CellLayout();
  cell_.name = stick_.name;
  report_ = LeafReport();
  fixed_.clear();
  nodes_.clear();
  columns_.clear();
  nDevs_.clear();
  pDevs_.clear();
  nFets_.clear();
  pFets_.clear();
  netUses_.clear();
  diffTerminals_.clear();

  order();
  placeColumns(spread, uniform);
  buildNodes('n');
  buildNodes('p');
  drawDiffusion('n');
  drawDiffusion('p');
  // Pad rows: neighbouring gates (two half-tracks apart) alternate rows; a gate with
  // no neighbouring pad gets two stacked cuts.
  // Neighbouring gates of one net share a poly bar on one row (a multi-cut gate
  // contact); other neighbours alternate rows.
  auto gateNet = [](const Column& c) { return c.n >= 0 ? c.nGate : c.pGate; };
  for (size_t i = 0; i < columns_.size(); ++i) {
    Column& c = columns_[i];
    if (c.split) continue;
    const Column* left = i > 0 && columns_[i - 1].gateH + 2 >= c.gateH ? &columns_[i - 1] : nullptr;
    const Column* right = i + 1 < columns_.size() && c.gateH + 2 >= columns_[i + 1].gateH ? &columns_[i + 1] : nullptr;
    c.joinsLeft = left && !left->split && gateNet(*left) == gateNet(c);
    if (c.joinsLeft) c.padRow = left->padRow;
    else if (left) c.padRow = left->padRow == tpl_.gateRows[0] ? tpl_.gateRows[1] : tpl_.gateRows[0];
    else c.padRow = tpl_.gateRows[phase % 2];
    c.twoCutPad = !left && !right && c.padRow == tpl_.gateRows[0];
  }
  drawContacts();
  drawGates();
  drawTemplate(!columns_.empty());
  std::string failure;
  if (!route(failure)) {
    at.failure = failure;
    return at;
  }
  // Fixed li1 shapes join the layout now that the router has used them.
  for (const auto& f : fixed_)
    if (f.layer == "li1") cell_.add("li1", f.box, f.net);
  // Close same-net notches and holes, then grow shapes below the minimum area.
  for (const char* layer : {"li1", "met1"}) {
    Coord space = R_(std::string(layer) + ".spacing");
    for (auto& r : bridgeGaps(cell_.rects, layer, space)) cell_.rects.push_back(r);
    for (auto& r : fillHoles(cell_.rects, layer)) cell_.rects.push_back(r);
    Box limit(0, -P_.railMet1Width, width_, tpl_.height + P_.railMet1Width);
    for (auto& r : growSmallAreas(cell_.rects, layer, static_cast<long double>(R_(std::string(layer) + ".area")), space, limit))
      cell_.rects.push_back(r);
  }
  addPins();
  addSupplyPins(cell_, tpl_, P_, true);
  stickDiagram();
  auto v = checkLeaf(cell_, R_);
  if (!v.empty()) {
    std::string all;
    for (size_t i = 0; i < v.size() && i < 8; ++i) all += "\n  " + v[i].describe();
    throw LayoutError(stick_.name + ": generated layout fails the self-check:" + all);
  }
  at.cell = cell_;
  at.report = report_;
  at.ok = true;
  at.score = static_cast<long>(width_) * 100000 + static_cast<long>(report_.singleCutNodes()) * 1000 +
             report_.wirelength + 4L * report_.vias;
  return at;
}

}  // namespace

CellLayout generateLeaf(const StickCell& stick, const Tech& tech, LeafReport& report) {
  if (stick.cls != CellClass::Core) throw LayoutError("generateLeaf: " + stick.name + " is not a core cell");
  LeafBuilder b(stick, tech);
  Attempt best;
  std::string failures;
  // The narrowest layout that routes; at equal width the fewest single cuts and the
  // shortest wires. Wider tries add routing room at the diffusion breaks, then a
  // free column between every two gates.
  const std::pair<int, int> tries[] = {{0, 0}, {2, 0}, {4, 0}, {6, 0}, {0, 2}, {2, 2}};
  for (const auto& [spread, uniform] : tries) {
    for (int phase = 0; phase < 2; ++phase) {
      Attempt a = b.build(phase, spread, uniform);
      if (!a.ok) {
        failures += "\n  spread " + std::to_string(spread) + "/" + std::to_string(uniform) + " pad phase " +
                    std::to_string(phase) + ": " + a.failure;
        continue;
      }
      if (!best.ok || a.score < best.score) best = a;
    }
    if (best.ok) break;
  }
  if (!best.ok) throw LayoutError(stick.name + ": no routable layout" + failures);
  report = best.report;
  return best.cell;
}

}  // namespace rotlay
