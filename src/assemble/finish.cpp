// The macro's finishing passes: second cuts beside the router's single ones, notches,
// holes and small areas on the routing layers, and the self-check of everything the
// routes touch.
#include <iostream>
#include <set>

#include "assemble/builder.hpp"
#include "audit/fits.hpp"
#include "common/spatial.hpp"
#include "audit/selfcheck.hpp"
#include "common/diag.hpp"
#include "expand/finish.hpp"

namespace rotlay {

// Every via the router left with one cut gets a second one where one fits, judged by
// the test `rotlay audit --fits` applies to any layout (audit/fits, at the kit's minimum
// rules): the cut at the cut pitch beside it and landings holding both on the two layers,
// clear of every other net's shapes and of every other cut. The router's own second cuts
// sit on its grid; this finds the ones off it (a landing shifted half a track, a pin's
// li1 extended).
void MacroBuilder::doubleCuts() {
  std::map<std::string, std::vector<Rect>> byLayer;
  std::map<std::string, BoxIndex> index;
  auto insert = [&](const Rect& r) {
    auto& v = byLayer[r.layer];
    v.push_back(r);
    index[r.layer].insert(r.box, static_cast<int>(v.size()) - 1);
  };
  for (const auto* list : {&flat_, &top_.rects})
    for (const auto& r : *list) insert(r);
  for (const auto& nr : routes_.nets)
    for (const auto& v : nr.vias) {
      if (v.twoCut) continue;
      const std::string names[3] = {kLayers[v.lower], kLayers[v.lower + 1], kCuts[v.lower]};
      CutFitRules fr = CutFitRules::of(R_, kCuts[v.lower], names[0], names[1], true);
      Box cut = Box(gx(v.col), gy(v.row), gx(v.col), gy(v.row)).grown(fr.cutWidth / 2);
      FitClear clear = [&](int k, const Box& b, Coord sp) {
        if (!top_.boundary.contains(b)) return false;
        bool ok = true;
        const auto& rs = byLayer[names[k]];
        index[names[k]].query(b, sp, [&](int i) {
          // a cut keeps its distance to every cut, a landing to other nets' shapes, and it
          // touches its own net's shapes or keeps the spacing to them (no notch)
          int64_t s2 = separation2(rs[i].box, b);
          bool own = k != 2 && rs[i].net == nr.name;
          if (ok && s2 < static_cast<int64_t>(sp) * sp && !(own && s2 == 0)) ok = false;
        });
        return ok;
      };
      auto fit = secondCutFit(cut, fr, clear);
      if (!fit) continue;
      for (const Rect& r : {Rect{names[2], fit->cut, nr.name}, Rect{names[0], fit->landing[0], nr.name},
                            Rect{names[1], fit->landing[1], nr.name}}) {
        top_.rects.push_back(r);
        insert(r);
      }
      doubled_.insert({v.lower, v.col, v.row});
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

}  // namespace rotlay
