#include "expand/leaf.hpp"

#include <algorithm>
#include <chrono>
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
  Coord padOffset = 0;         // x of the pad's licons from the gate (pads of neighbours on one row)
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
  Attempt build(int phase, int spread, int uniform, int splitRoom, int widthStep);

 private:
  const StickCell& stick_;
  const Tech& tech_;
  const RuleTable& R_;
  const StdCellParams& P_;
  RowTemplate tpl_;

  std::vector<Fet> nFets_, pFets_;
  euler::Solution order_;
  bool solved_ = false;                    // the order, found once for every attempt
  euler::Solution solvedOrder_;
  std::vector<std::string> solvedNotes_;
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
  std::vector<Box> offBandLicons_;   // gate licons on rows above the band (psdm notches, npc patches)

  Coord x(int h) const { return P_.colX(h); }
  Coord y(int row) const { return P_.rowY(row); }

  void order();
  void placeColumns(int spread, int uniform, int splitRoom, int widthStep);
  void buildNodes(char side);
  void drawDiffusion(char side);
  void drawContacts();
  void assignPadRows(int phase);
  bool rowFits(const Column& c, int track) const;
  void offsetPads();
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
  // Solved once: every attempt at a layout uses the same order.
  if (!solved_) {
    solvedNotes_.clear();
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
      solvedNotes_.push_back("designer's order, as good as the solver's '" + best + "'");
    }
    solvedOrder_ = order_;
    solved_ = true;
  }
  order_ = solvedOrder_;
  for (const auto& n : solvedNotes_) report_.notes.push_back(n);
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
void LeafBuilder::placeColumns(int spread, int uniform, int splitRoom, int widthStep) {
  int firstContact = static_cast<int>(tpl_.firstContactX / P_.columnPitch);
  std::map<char, int> lastCol;   // side -> column index of the previous device on that side
  for (size_t i = 0; i < columns_.size(); ++i) {
    Column& c = columns_[i];
    int h = i == 0 ? firstContact + 1 : columns_[i - 1].gateH + 2 + uniform;
    if (i > 0 && (c.split || columns_[i - 1].split)) h = std::max(h, columns_[i - 1].gateH + 4 + splitRoom);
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
          h = std::max(h, prev.gateH + widthStep);   // room for the width step between the gates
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
      // source/drain extension (poly.7) and the narrower gate keeps poly.4 clear; gates
      // an odd number of half-tracks apart step where the wider side ends (poly.7, the
      // contact's enclosure).
      bool leftWider = nd.wLeft > nd.wRight;
      Coord stepX = x((nd.hLeft + nd.hRight) / 2);
      if ((nd.hRight - nd.hLeft) % 2) {
        Coord wide = snapUp(std::max(R_("poly.width") / 2 + R_("diff.extension.poly"),
                                     P_.columnPitch + tpl_.liconHalf + R_("diff.enclosure.licon")),
                            kManufacturingGrid);
        stepX = leftWider ? x(nd.hLeft - 1) + wide : x(nd.hRight + 1) - wide;
      }
      strip(x(nd.hLeft), stepX, nd.wLeft, nd.net);
      strip(stepX, x(nd.hRight), nd.wRight, nd.net);
      nd.contactH = leftWider ? nd.hLeft : nd.hRight;
      nd.contactW = std::max(nd.wLeft, nd.wRight);
    }
    nd.contacted = needsContact(nd);
  }
}

void LeafBuilder::drawContacts() {
  Coord cut = R_("licon.width"), space = R_("licon.spacing"), enc = R_("diff.enclosure.licon");
  Coord liEnd = R_("li1.enclosure.licon.end");
  // li1 of the gate pads in the band (with the track cell each reaches): the strips'
  // contacts keep li1.spacing to it
  Coord gateLiLow = tpl_.height, gateLiHigh = 0;
  for (const auto& g : tpl_.rows) {
    if (!g.inBand) continue;
    Coord t = y(g.track), liHalf = R_("li1.width") / 2;
    gateLiLow = std::min({gateLiLow, g.y - tpl_.gateLiHalfY, t - liHalf});
    gateLiHigh = std::max({gateLiHigh, g.y + tpl_.gateLiHalfY, t + liHalf});
  }
  std::vector<std::pair<Box, std::string>> contactLi;   // the contacts' li1 drawn so far
  for (auto& nd : nodes_) {
    if (!nd.contacted) continue;
    int k = RuleTable::cutsThatFit(nd.contactW, cut, space, enc);
    if (k < 1) throw LayoutError("no room for a contact on net " + nd.net);
    const int kFit = k;
    Coord base = nd.side == 'n' ? tpl_.nDiffBottom : tpl_.pDiffTop - nd.contactW;
    // The stack is centred on the strip, but its li1 keeps li1.spacing to the rail of
    // the other supply next to the strip (a contact of the rail's own net joins it) and
    // to the gate pads' li1: the stack moves away from the rail as far as the diffusion
    // encloses it; where the li1's end enclosure (li.5) then does not fit above and
    // below the cuts, it goes to the sides; else the stack loses a cut.
    // Nor may it come within li1.spacing of a contact's li1 drawn before it: two
    // neighbouring contacts (0.46 um apart) cannot both take the end enclosure at their
    // sides, so the later one takes the next choice (fewer cuts).
    Coord y0 = 0, stack = 0;
    bool sideEnclosure = false;
    const bool ownRail = nd.net == (nd.side == 'n' ? "VGND" : "VPWR");
    const Coord railLine = P_.railLi1Width / 2 + R_("li1.spacing");
    const Coord xc = x(nd.contactH);
    auto liBox = [&](Coord y, bool side) {
      return side ? Box(xc - cut / 2 - liEnd, y, xc + cut / 2 + liEnd, y + stack)
                  : Box(xc - cut / 2, y - liEnd, xc + cut / 2, y + stack + liEnd);
    };
    auto clearOfContacts = [&](const Box& li) {
      const Coord sp = R_("li1.spacing");
      for (const auto& [box, net] : contactLi)
        if (net != nd.net && separation2(li, box) < sp * sp) return false;
      return true;
    };
    bool found = false, crowded = false;   // crowded: a stack that fits came too near a contact
    for (; k >= 1 && !found; --k) {
      stack = k * cut + (k - 1) * space;
      Coord centred = base + snapDown((nd.contactW - stack) / 2, kManufacturingGrid);
      for (bool side : {false, true}) {
        Coord end = side ? 0 : liEnd, y = centred;
        if (!ownRail) {
          if (nd.side == 'n') y = std::max(y, railLine + end);
          else y = std::min(y + stack, tpl_.height - railLine - end) - stack;
        }
        bool gateClear = nd.side == 'n' ? y + stack + end <= gateLiLow - R_("li1.spacing")
                                        : y - end >= gateLiHigh + R_("li1.spacing");
        const bool fits = gateClear && y >= base + enc && y + stack <= base + nd.contactW - enc;
        if (fits && !clearOfContacts(liBox(y, side))) crowded = true;
        else if (fits) {
          y0 = y;
          sideEnclosure = side;
          found = true;
          break;
        }
      }
      if (found) break;
    }
    if (!found)
      throw LayoutError("no room for a contact on net " + nd.net + " clear of the rail, the gate pads and the neighbouring contacts");
    for (int i = 0; i < k; ++i) {
      Coord cy = y0 + i * (cut + space);
      cell_.add("licon1", Box(xc - cut / 2, cy, xc + cut / 2, cy + cut), nd.net);
    }
    Box li = liBox(y0, sideEnclosure);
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
    contactLi.push_back({li, nd.net});
    CutNode cn{nd.net, "licon1 diff", {xc, y0 + stack / 2}, k, ""};
    if (k == 1 && kFit > 1 && crowded)
      cn.why = "two cuts' li1 would come within li1.spacing of a neighbouring contact's";
    else if (k == 1)
      cn.why = "W=" + formatMicrons(nd.contactW) + " um < two-cut landing " +
               formatMicrons(R_.twoCutLanding("licon1.diff")) + " um";
    report_.cutNodes.push_back(cn);
  }
}

// Whether column c may have a pad on the gate row of `track`: its strips must end where
// a licon there leaves them room (every row, for rows between the full strips).
bool LeafBuilder::rowFits(const Column& c, int track) const {
  const GateRow& g = tpl_.row(track);
  if (c.n >= 0 && tpl_.nDiffBottom + nDevs_[c.n].w > g.nTopMax) return false;
  if (c.p >= 0 && tpl_.pDiffTop - pDevs_[c.p].w < g.pBottomMin) return false;
  // Neither may a wider strip of a neighbouring column (or a strip starting beside a
  // column without a device of its own) come within licon.14 / licon.9 + psd.5a of the
  // pad, which may sit off its gate by what still covers the gate line.
  const Coord xg = x(c.gateH);
  const Coord reach = tpl_.liconHalf + tpl_.gatePadHalfX - R_("poly.width") / 2 +
                      std::max(R_("licon.poly.spacing.ndiff"), R_("licon.poly.spacing.pdiff"));
  auto clear = [&](const std::vector<SideDevice>& devs, bool tooWide(const RowTemplate&, const GateRow&, Coord)) {
    for (const auto& d : devs) {
      if (!tooWide(tpl_, g, d.w)) continue;
      Coord h = columns_[d.column].gateH;
      Coord x0 = x(h - 1) - tpl_.diffEndExtension, x1 = x(h + 1) + tpl_.diffEndExtension;
      if (x0 < xg + reach && x1 > xg - reach) return false;
    }
    return true;
  };
  return clear(nDevs_, [](const RowTemplate& t, const GateRow& r, Coord w) { return t.nDiffBottom + w > r.nTopMax; }) &&
         clear(pDevs_, [](const RowTemplate& t, const GateRow& r, Coord w) { return t.pDiffTop - w < r.pBottomMin; });
}

// Pad rows: neighbouring gates (two half-tracks apart) alternate rows; neighbouring
// gates of one net share a poly bar on one row (a multi-cut gate contact); a gate with
// no neighbouring pad gets two cuts. A row a column's strips leave no room for is not
// taken (the other row is, and the pads of neighbours on one row move apart).
void LeafBuilder::assignPadRows(int phase) {
  auto gateNet = [](const Column& c) { return c.n >= 0 ? c.nGate : c.pGate; };
  const int low = tpl_.gateRows[0], high = tpl_.gateRows[1];
  for (size_t i = 0; i < columns_.size(); ++i) {
    Column& c = columns_[i];
    if (c.split) {
      if (!rowFits(c, low) || !rowFits(c, high))
        throw LayoutError("column " + c.label + " (n gate " + c.nGate + ", p gate " + c.pGate +
                          ") needs both gate rows: its devices are too wide for the upper row (p W <= " +
                          formatMicrons(tpl_.pDiffTop - tpl_.row(high).pBottomMin) + " um there)");
      continue;
    }
    const Column* left = i > 0 && columns_[i - 1].gateH + 2 >= c.gateH ? &columns_[i - 1] : nullptr;
    const Column* right = i + 1 < columns_.size() && c.gateH + 2 >= columns_[i + 1].gateH ? &columns_[i + 1] : nullptr;
    c.joinsLeft = left && !left->split && gateNet(*left) == gateNet(c) && rowFits(c, left->padRow);
    if (c.joinsLeft) c.padRow = left->padRow;
    else if (left) c.padRow = left->padRow == low ? high : low;
    else c.padRow = tpl_.gateRows[phase % 2];
    if (!rowFits(c, c.padRow)) c.padRow = c.padRow == low ? high : low;
    if (!rowFits(c, c.padRow)) throw LayoutError("column " + c.label + ": no gate row leaves room for its devices");
    // two cuts only where no gate stands within three half-tracks (a two-cut pad is wider)
    bool lone = !(i > 0 && columns_[i - 1].gateH + 3 >= c.gateH) &&
                !(i + 1 < columns_.size() && c.gateH + 3 >= columns_[i + 1].gateH);
    c.twoCutPad = lone && c.padRow == low;
  }
}

// Pads of neighbouring gates on one row (where a row did not fit one of them) would be
// closer than poly.2 (or li.3 between their li1): their licons move apart along x, each
// no further from its gate than keeps poly.2 to the next gate line.
void LeafBuilder::offsetPads() {
  const Coord need = std::max(2 * tpl_.gatePadHalfX + R_("poly.spacing"), 2 * tpl_.gateLiHalfX + R_("li1.spacing"));
  const Coord lineRoom = R_("poly.width") / 2 + R_("poly.spacing") + tpl_.gatePadHalfX;
  struct Group {
    size_t first, last;   // column indices of one pad (a poly bar over joined gates)
    int row;
    Coord x0, x1, lo, hi, off = 0;
  };
  std::vector<Group> groups;
  for (size_t i = 0; i < columns_.size(); ++i) {
    const Column& c = columns_[i];
    if (c.split || c.joinsLeft) continue;
    Group g{i, i, c.padRow, x(c.gateH), x(c.gateH), 0, 0};
    while (g.last + 1 < columns_.size() && columns_[g.last + 1].joinsLeft) ++g.last;
    g.x1 = x(columns_[g.last].gateH);
    // room to the gate lines beside the pad (every column has poly across the gate rows;
    // at the cell's ends, as if a gate stood a site away)
    const Coord site = 2 * P_.columnPitch;
    g.lo = (g.first > 0 ? x(columns_[g.first - 1].gateH) : g.x0 - site) + lineRoom - g.x0;
    g.hi = (g.last + 1 < columns_.size() ? x(columns_[g.last + 1].gateH) : g.x1 + site) - lineRoom - g.x1;
    // and the pad keeps covering its own gate lines
    const Coord own = tpl_.gatePadHalfX - R_("poly.width") / 2;
    g.lo = std::max(std::min<Coord>(g.lo, 0), -own);
    g.hi = std::min(std::max<Coord>(g.hi, 0), own);
    groups.push_back(g);
  }
  // Neighbours on one row closer than `need` form a chain; each chain takes the midpoint
  // of its leftmost and rightmost offsets that keep every pair apart and every pad in
  // its room (a pad alone stays on its gate).
  auto gap = [&](const Group& a, const Group& b) { return b.x0 - a.x1; };
  auto chained = [&](size_t k) {
    return k > 0 && groups[k - 1].row == groups[k].row && gap(groups[k - 1], groups[k]) < need &&
           groups[k - 1].last + 1 == groups[k].first;
  };
  const size_t n = groups.size();
  std::vector<Coord> left(n), right(n);
  for (size_t k = 0; k < n; ++k)
    left[k] = chained(k) ? std::max(groups[k].lo, left[k - 1] + need - gap(groups[k - 1], groups[k])) : groups[k].lo;
  for (size_t k = n; k-- > 0;)
    right[k] = k + 1 < n && chained(k + 1) ? std::min(groups[k].hi, right[k + 1] - (need - gap(groups[k], groups[k + 1])))
                                           : groups[k].hi;
  for (size_t k = 0; k < n; ++k) {
    Group& g = groups[k];
    bool alone = !chained(k) && !(k + 1 < n && chained(k + 1));
    if (left[k] > right[k])
      throw LayoutError("gate pads of neighbouring columns " + columns_[g.first].label + " on row " +
                        std::to_string(g.row) + " cannot move far enough apart");
    g.off = alone ? 0 : snapDown((left[k] + right[k]) / 2, kManufacturingGrid);
    if (std::getenv("ROTLAY_DEBUG_PADS"))
      std::cerr << "pad group " << columns_[g.first].label << " cols " << g.first << ".." << g.last << " row " << g.row
                << " x " << g.x0 << ".." << g.x1 << " lo " << g.lo << " hi " << g.hi << " L " << left[k] << " R "
                << right[k] << " off " << g.off << "\n";
    for (size_t i = g.first; i <= g.last; ++i) columns_[i].padOffset = g.off;
  }
}

void LeafBuilder::drawGates() {
  const Coord ext = R_("poly.extension.diff");
  const Coord half = R_("poly.width") / 2;
  const int rowLow = tpl_.gateRows[0], rowHigh = tpl_.gateRows[1];
  Coord cut = R_("licon.width"), cutPitch = R_("licon.width") + R_("licon.spacing");
  const Coord liHalf = R_("li1.width") / 2;
  // A gate contact: one or more pads on one row (a group of neighbouring gates of
  // one net joined by a poly bar), or two cuts on a lone gate (on two tracks, or side
  // by side where the row is off the tracks). Its li1 reaches the row's track.
  auto contact = [&](const std::vector<Coord>& xs, Coord off, int row, bool twoCuts, const std::string& net) {
    const GateRow& g = tpl_.row(row);
    bool stacked = twoCuts && tpl_.twoCutPadStacked, side = twoCuts && !stacked;
    Coord yLow = g.y, yHigh = stacked ? y(row + 1) : g.y;
    Coord x0 = xs.front() + off, x1 = xs.back() + off;
    Coord spread = side ? cutPitch / 2 : 0;   // side by side: the two cuts around the gate
    cell_.add("poly", Box(x0 - spread - tpl_.gatePadHalfX, yLow - tpl_.gatePadHalfY, x1 + spread + tpl_.gatePadHalfX,
                          yHigh + tpl_.gatePadHalfY), net);
    std::vector<Box> cuts;
    for (Coord xg : xs)
      for (Coord xc : side ? std::vector<Coord>{xg + off - spread, xg + off + spread} : std::vector<Coord>{xg + off})
        for (Coord yc : stacked ? std::vector<Coord>{yLow, yHigh} : std::vector<Coord>{yLow}) {
          cuts.push_back(boxAround({xc, yc}, cut / 2, cut / 2));
          cell_.add("licon1", cuts.back(), net);
          if (!g.inBand) offBandLicons_.push_back(cuts.back());
        }
    Box li(x0 - spread - tpl_.gateLiHalfX, yLow - tpl_.gateLiHalfY, x1 + spread + tpl_.gateLiHalfX,
           yHigh + tpl_.gateLiHalfY);
    Coord trackY = y(row);
    if (trackY != yLow)   // off its track: the pad reaches the track cell of every gate
      li = li.united(Box(xs.front() - liHalf, trackY - liHalf, xs.back() + liHalf, trackY + liHalf));
    fixed_.push_back({"li1", li, net});
    int n = static_cast<int>(cuts.size());
    CutNode cn{net, "licon1 poly", {(x0 + x1) / 2, (yLow + yHigh) / 2}, n, ""};
    if (n == 1) cn.why = "gate pad between neighbouring gates (poly.2)";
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
      auto np = contact({xg}, 0, rowLow, false, c.nGate);
      auto pp = contact({xg}, 0, rowHigh, false, c.pGate);
      cell_.add("poly", Box(xg - half, nBottom, xg + half, np.second), c.nGate);
      cell_.add("poly", Box(xg - half, pp.first, xg + half, pTop), c.pGate);
      continue;
    }
    const std::string& net = nd ? c.nGate : c.pGate;
    const GateRow& g = tpl_.row(c.padRow);
    Coord padLow = g.y - tpl_.gatePadHalfY;
    Coord padHigh = (c.twoCutPad && tpl_.twoCutPadStacked ? y(c.padRow + 1) : g.y) + tpl_.gatePadHalfY;
    if (!c.joinsLeft) {
      std::vector<Coord> xs{xg};
      for (size_t j = i + 1; j < columns_.size() && columns_[j].joinsLeft; ++j) xs.push_back(x(columns_[j].gateH));
      contact(xs, c.padOffset, c.padRow, c.twoCutPad, net);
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
  cell_.add("nwell", Box(-tpl_.nwellOverhang, tpl_.nwellBottom, W + tpl_.nwellOverhang, H + tpl_.nwellOverhang));
  const Coord band = tpl_.implantEdgeBand;
  cell_.add("hvtp", Box(0, tpl_.hvtpBottom, W, H + band));
  cell_.add("nsdm", Box(0, -band, W, tpl_.nsdmTop));
  // Gate licons above the band: psdm steps up around them (licon.9) and npc reaches up
  // to them (licon.15). Steps closer than the layer's width (spacing for npc) to each
  // other or to the cell edge join them, so that no sliver is left and cells abut.
  auto spans = [&](Coord halfWidth, Coord join) {
    std::vector<std::pair<Coord, Coord>> xs;   // x ranges, sorted, merged
    for (const auto& b : offBandLicons_) xs.push_back({b.center().x - halfWidth, b.center().x + halfWidth});
    std::sort(xs.begin(), xs.end());
    std::vector<std::pair<Coord, Coord>> out;
    for (auto r : xs) {
      if (r.first < join) r.first = 0;
      if (W - r.second < join) r.second = W;
      if (!out.empty() && r.first - out.back().second < join) out.back().second = std::max(out.back().second, r.second);
      else out.push_back(r);
    }
    return out;
  };
  Coord liconTop = tpl_.psdmBottom;
  for (const auto& b : offBandLicons_) liconTop = std::max(liconTop, b.y1);
  {
    gtl::polygon_90_set_data<Coord> psdm;
    psdm.insert(gtl::rectangle_data<Coord>(0, tpl_.psdmBottom, W, H + band));
    for (const auto& [a, b] : spans(tpl_.psdmNotchHalf, R_("psdm.width"))) {
      using namespace gtl::operators;
      psdm -= gtl::rectangle_data<Coord>(a, tpl_.psdmBottom, b, liconTop + R_("licon.poly.spacing.psdm"));
    }
    std::vector<gtl::rectangle_data<Coord>> rs;
    psdm.get_rectangles(rs);
    for (const auto& r : rs) cell_.add("psdm", Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)));
  }
  if (hasGateContacts) {
    cell_.add("npc", Box(0, tpl_.npcBottom, W, tpl_.npcTop));
    for (const auto& [a, b] : spans(tpl_.npcPatchHalf, R_("npc.spacing")))
      cell_.add("npc", Box(a, tpl_.npcTop, b, liconTop + R_("npc.enclosure.licon")));
  }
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
        std::string terminalNet;   // the cell lies inside a terminal shape of this net
        for (const auto& f : fixed_) {
          if (f.layer != layerName) continue;
          if (b.overlaps(f.box)) {
            if (f.terminal >= 0 && b.x0 >= f.box.x0 && b.x1 <= f.box.x1 && b.y0 >= f.box.y0 && b.y1 <= f.box.y1) {
              requests[f.net].terminals[f.terminal].cells.push_back({l, c, r});
              terminalNet = f.net;
            }
            near.insert(f.net);
          } else if (separation2(b, f.box) < space * space) {
            near.insert(f.net);
          }
        }
        // A cell inside a terminal adds no metal: its net may use it whatever lies near.
        if (near.size() > 1 && !terminalNet.empty()) grid.reserve({l, c, r}, terminalNet);
        else if (near.size() > 1) grid.block({l, c, r});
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
    std::map<std::pair<int, int>, std::string> pinCellNet;   // li1 terminal cells of every pin
    for (const auto& sp : stick_.pins) {
      auto it = requests.find(sp.net);
      if (isSupply(sp.net) || it == requests.end()) continue;
      for (const auto& t : it->second.terminals)
        for (const auto& c : t.cells) pinCellNet[{c.col, c.row}] = sp.net;
    }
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
        // the via's room; where the template says so (pin.room landing), also the sites on
        // another pin whose via pad would crowd the landing's other cells (an outside
        // router accessing that pin there would leave no met1 spacing to this one's wire)
        std::vector<std::pair<route::Cell, route::Offset>> rooms;
        for (const auto& o : viaRoom) rooms.push_back({ch.cells[0], o});
        if (P_.pinRoomLanding)
          for (size_t i = 1; i < ch.cells.size(); ++i)
            for (const auto& o : m1.padConflicts) rooms.push_back({ch.cells[i], o});
        for (size_t r = 0; r < rooms.size(); ++r) {
          const auto& [at, o] = rooms[r];
          int vc = at.col + o.dc, vr = at.row + o.dr;
          if (!grid.inside(vc, vr) || grid.viaBlocked(0, vc, vr)) continue;
          if (r >= viaRoom.size()) {
            auto it = pinCellNet.find({vc, vr});
            if (it == pinCellNet.end() || it->second == sp.net) continue;
          }
          if (std::find(ch.sites.begin(), ch.sites.end(), std::make_pair(vc, vr)) != ch.sites.end()) continue;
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
    // Where no such set exists (the dense row's neighbouring gate pins on one row), two
    // landings may share a cell that neither via needs, and no wire takes it.
    bool share = false;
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
          bool viaCell = m.col == v.first && m.row == v.second;
          bool otherVia = false;
          for (size_t j = 0; j < k; ++j) otherVia = otherVia || chosenVia[j] == std::make_pair(m.col, m.row);
          ok = ok && (it == cellTaken.end() || it->second == pins[k].net || (share && !viaCell && !otherVia));
        }
        for (size_t j = 0; j < k && ok; ++j)
          if (pins[j].net != pins[k].net && inRoom(chosenVia[j], v)) ok = false;
        if (P_.pinRoomLanding)   // neither via in the other's wider room
          for (size_t j = 0; j < k && ok; ++j) {
            if (pins[j].net == pins[k].net) continue;
            const auto& sj = pins[j].options[pick[j]].sites;
            if (std::find(sj.begin(), sj.end(), v) != sj.end() ||
                std::find(ch.sites.begin(), ch.sites.end(), chosenVia[j]) != ch.sites.end())
              ok = false;
          }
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
      share = true;
      budget = 200000;
      cellTaken.clear();
      if (!assign(0)) {
        if (std::getenv("ROTLAY_DEBUG_PINS"))
          for (const auto& p : pins) {
            std::cerr << "pin " << p.net << ":";
            for (const auto& o : p.options) {
              std::cerr << " (" << o.cells[0].col << "," << o.cells[0].row << " room";
              for (const auto& s : o.sites) std::cerr << " " << s.first << "," << s.second;
              std::cerr << ")";
            }
            std::cerr << "\n";
          }
        failure = "no landing for every pin together";
        return false;
      }
    }
    std::map<std::pair<int, int>, std::set<std::string>> roomOf;
    for (size_t k = 0; k < pins.size(); ++k)
      for (const auto& st : pins[k].options[pick[k]].sites) roomOf[st].insert(pins[k].net);
    for (const auto& [st, owners] : roomOf) {
      if (owners.size() > 1) grid.blockVia(0, st.first, st.second);
      else grid.reserveVia(0, st.first, st.second, *owners.begin());
    }
    for (size_t k = 0; k < pins.size(); ++k)
      for (const auto& m : pins[k].options[pick[k]].cells) {
        if (!grid.reservedFor(m).empty() && grid.reservedFor(m) != pins[k].net) grid.block(m);   // shared
        else if (!grid.blocked(m)) grid.reserve(m, pins[k].net);
      }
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

Attempt LeafBuilder::build(int phase, int spread, int uniform, int splitRoom, int widthStep) {
  Attempt at;
  cell_ = CellLayout();
  cell_.name = stick_.name;
  report_ = LeafReport();
  fixed_.clear();
  offBandLicons_.clear();
  nodes_.clear();
  columns_.clear();
  nDevs_.clear();
  pDevs_.clear();
  nFets_.clear();
  pFets_.clear();
  netUses_.clear();
  diffTerminals_.clear();

  order();
  placeColumns(spread, uniform, splitRoom, widthStep);
  buildNodes('n');
  buildNodes('p');
  drawDiffusion('n');
  drawDiffusion('p');
  try {
    assignPadRows(phase);
    offsetPads();
  } catch (const LayoutError& e) {
    at.failure = e.what();
    return at;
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
  // Last, room beside the columns whose n and p gates differ (their two pads cross the
  // nets of the transmission gates: a short row needs the room where a tall one does not).
  struct Try {
    int spread, uniform, splitRoom;
  };
  const Try tries[] = {{0, 0, 0}, {2, 0, 0}, {4, 0, 0}, {6, 0, 0}, {0, 2, 0}, {2, 2, 0},
                       {0, 0, 2}, {2, 0, 2}, {0, 0, 4}, {2, 2, 2}};
  // An odd width step (the step where the wider side ends) is tried with the next even
  // one too (the step midway): the other column grid may route in fewer sites.
  std::vector<int> steps{tech.cell.widthStep};
  if (tech.cell.widthStep % 2) steps.push_back(tech.cell.widthStep + 1);
  for (int step : steps) {
    Attempt bestHere;
    for (const auto& t : tries) {
      for (int phase = 0; phase < 2; ++phase) {
        auto t0 = std::chrono::steady_clock::now();
        Attempt a = b.build(phase, t.spread, t.uniform, t.splitRoom, step);
        std::string name = std::to_string(t.spread) + "/" + std::to_string(t.uniform) +
                           (t.splitRoom ? "/" + std::to_string(t.splitRoom) : "") +
                           (steps.size() > 1 ? " step " + std::to_string(step) : "");
        if (std::getenv("ROTLAY_DEBUG_TRIES"))
          std::cerr << "try spread " << name << " phase " << phase << " ("
                    << std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count() << " s): "
                    << (a.ok ? "ok width " + formatMicrons(a.cell.boundary.width()) : a.failure) << "\n";
        if (!a.ok) {
          failures += "\n  spread " + name + " pad phase " + std::to_string(phase) + ": " + a.failure;
          continue;
        }
        if (!bestHere.ok || a.score < bestHere.score) bestHere = a;
      }
      if (bestHere.ok) break;
    }
    if (bestHere.ok && (!best.ok || bestHere.score < best.score)) best = bestHere;
  }
  if (!best.ok) throw LayoutError(stick.name + ": no routable layout" + failures);
  report = best.report;
  return best.cell;
}

}  // namespace rotlay
