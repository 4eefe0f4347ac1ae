#include "audit/cuts.hpp"

#include <boost/polygon/polygon.hpp>
#include <iostream>
#include <numeric>
#include <set>
#include <unordered_map>

#include "audit/fits.hpp"
#include "common/args.hpp"
#include "common/diag.hpp"

namespace rotlay {

namespace gtl = boost::polygon;

int CutAudit::singleCount() const {
  int n = 0;
  for (const auto& [k, v] : singlesByLayer) n += v;
  return n;
}

int CutAudit::fitCount() const {
  int n = 0;
  for (const auto& [k, v] : fitsByLayer) n += v;
  return n;
}

bool isLibraryCell(const std::string& name) {
  auto at = name.find("__");
  return at != std::string::npos && at > 0 && at + 2 < name.size();
}

std::vector<GdsShape> flattenWiring(const GdsLibrary& lib, const std::string& top) {
  GdsLibrary wiring = lib;
  for (auto& [name, cell] : wiring.cells)
    if (isLibraryCell(name) && name != top) {
      cell.shapes.clear();
      cell.refs.clear();
    }
  return flatten(wiring, top);
}

namespace {

constexpr Coord kBucket = 4000;   // 4 um spatial buckets

struct Buckets {
  std::unordered_map<int64_t, std::vector<int>> cells;
  // The same bits as (bx << 32) ^ (by & 0xffffffff), shifted as unsigned: a negative
  // bucket index shifted left is undefined behaviour in C++17.
  static int64_t key(Coord bx, Coord by) {
    return static_cast<int64_t>((static_cast<uint64_t>(bx) << 32) ^ (static_cast<uint64_t>(by) & 0xffffffffu));
  }
  template <typename F>
  void forRange(const Box& b, F f) const {
    for (Coord bx = floorDiv(b.x0); bx <= floorDiv(b.x1); ++bx)
      for (Coord by = floorDiv(b.y0); by <= floorDiv(b.y1); ++by) {
        auto it = cells.find(key(bx, by));
        if (it != cells.end()) f(it->second);
      }
  }
  void insert(const Box& b, int id) {
    for (Coord bx = floorDiv(b.x0); bx <= floorDiv(b.x1); ++bx)
      for (Coord by = floorDiv(b.y0); by <= floorDiv(b.y1); ++by) cells[key(bx, by)].push_back(id);
  }
  static Coord floorDiv(Coord v) { return v >= 0 ? v / kBucket : -((-v + kBucket - 1) / kBucket); }
};

bool shareEdgeOrOverlap(const Box& a, const Box& b) {
  bool xo = a.x0 < b.x1 && b.x0 < a.x1, yo = a.y0 < b.y1 && b.y0 < a.y1;
  bool xt = a.x0 <= b.x1 && b.x0 <= a.x1, yt = a.y0 <= b.y1 && b.y0 <= a.y1;
  return (xo && yt) || (yo && xt);
}

std::vector<Box> boxesOf(const std::vector<GdsShape>& flat, GdsLayer g) {
  std::vector<Box> v;
  for (const auto& s : flat)
    if (s.layer == g.layer && s.datatype == g.datatype) v.push_back(s.box);
  return v;
}

}  // namespace

std::vector<int> touchingComponents(const std::vector<Box>& boxes) {
  std::vector<int> parent(boxes.size());
  std::iota(parent.begin(), parent.end(), 0);
  auto find = [&](int i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  Buckets b;
  for (size_t i = 0; i < boxes.size(); ++i) {
    b.forRange(boxes[i], [&](const std::vector<int>& ids) {
      for (int j : ids)
        if (shareEdgeOrOverlap(boxes[i], boxes[j])) parent[find(static_cast<int>(i))] = find(j);
    });
    b.insert(boxes[i], static_cast<int>(i));
  }
  std::vector<int> comp(boxes.size());
  for (size_t i = 0; i < boxes.size(); ++i) comp[i] = find(static_cast<int>(i));
  return comp;
}

CutAudit auditCuts(const std::vector<GdsShape>& flat, const LayerMap& layers, const FitQuery* fits) {
  CutAudit audit;
  std::vector<Box> poly = layers.has("poly") ? boxesOf(flat, layers.gds("poly")) : std::vector<Box>();
  for (const auto& spec : layers.cuts()) {
    std::vector<Box> cuts = boxesOf(flat, layers.gds(spec.cut));
    if (cuts.empty()) continue;
    // Lower shapes: each lower layer separately; diffusion split at the gates.
    struct Lower {
      std::string layer;
      std::vector<Box> boxes;
      std::vector<int> comp;
      Buckets index;
    };
    std::vector<Lower> lowers;
    for (const auto& ln : spec.lower) {
      Lower lw;
      lw.layer = ln;
      lw.boxes = boxesOf(flat, layers.gds(ln));
      if (ln == "diff" && !poly.empty() && !lw.boxes.empty()) {
        using namespace gtl::operators;
        gtl::polygon_90_set_data<Coord> d, p;
        for (const auto& b : lw.boxes) d.insert(gtl::rectangle_data<Coord>(b.x0, b.y0, b.x1, b.y1));
        for (const auto& b : poly) p.insert(gtl::rectangle_data<Coord>(b.x0, b.y0, b.x1, b.y1));
        d -= p;
        std::vector<gtl::rectangle_data<Coord>> rs;
        d.get_rectangles(rs);
        lw.boxes.clear();
        for (const auto& r : rs) lw.boxes.push_back(Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)));
      }
      lw.comp = touchingComponents(lw.boxes);
      for (size_t i = 0; i < lw.boxes.size(); ++i) lw.index.insert(lw.boxes[i], static_cast<int>(i));
      lowers.push_back(std::move(lw));
    }
    std::vector<Box> upper = boxesOf(flat, layers.gds(spec.upper));
    std::vector<int> upperComp = touchingComponents(upper);
    Buckets upperIndex;
    for (size_t i = 0; i < upper.size(); ++i) upperIndex.insert(upper[i], static_cast<int>(i));

    // Cuts at one spot counted once (a cut drawn twice by overlapping cells is one hole).
    std::map<std::tuple<Coord, Coord, Coord, Coord>, int> unique;
    std::map<std::tuple<int, int, int>, std::vector<Box>> nodes;   // (lower kind, lower comp, upper comp)
    int uncovered = 0;
    for (const auto& c : cuts) {
      if (!unique.emplace(std::make_tuple(c.x0, c.y0, c.x1, c.y1), 1).second) continue;
      Point mid = c.center();
      Box probe(mid.x, mid.y, mid.x, mid.y);
      auto inside = [&](const Box& b) { return b.x0 <= mid.x && mid.x <= b.x1 && b.y0 <= mid.y && mid.y <= b.y1; };
      int lk = -1, lc = -1, uc = -1;
      for (size_t k = 0; k < lowers.size() && lk < 0; ++k)
        lowers[k].index.forRange(probe, [&](const std::vector<int>& ids) {
          for (int i : ids)
            if (lk < 0 && inside(lowers[k].boxes[i])) {
              lk = static_cast<int>(k);
              lc = lowers[k].comp[i];
            }
        });
      upperIndex.forRange(probe, [&](const std::vector<int>& ids) {
        for (int i : ids)
          if (uc < 0 && inside(upper[i])) uc = upperComp[i];
      });
      if (lk < 0 || uc < 0) {
        ++uncovered;   // a cut that joins nothing: DRC's business, counted apart
        continue;
      }
      nodes[{lk, lc, uc}].push_back(c);
    }
    audit.cutsByLayer[spec.cut] = static_cast<int>(unique.size());
    audit.nodesByLayer[spec.cut] = static_cast<int>(nodes.size());
    // The wiring's cuts, and every cut in an index for the second-cut test.
    std::set<std::tuple<Coord, Coord, Coord, Coord>> routing;
    Buckets cutIndex;
    std::vector<Box> cutList;
    if (fits) {
      auto rc = fits->routingCuts.find(spec.cut);
      for (const auto& c : rc == fits->routingCuts.end() ? std::vector<Box>() : rc->second)
        if (unique.count(std::make_tuple(c.x0, c.y0, c.x1, c.y1))) routing.insert(std::make_tuple(c.x0, c.y0, c.x1, c.y1));
      for (const auto& [k, n] : unique) {
        cutList.push_back(Box(std::get<0>(k), std::get<1>(k), std::get<2>(k), std::get<3>(k)));
        cutIndex.insert(cutList.back(), static_cast<int>(cutList.size()) - 1);
      }
    }
    int singles = 0;
    for (const auto& [key, cs] : nodes) {
      CutAuditNode node{spec.cut, lowers[std::get<0>(key)].layer, cs[0], static_cast<int>(cs.size())};
      if (fits) {
        for (const auto& c : cs) node.betweenLeaves |= routing.count(std::make_tuple(c.x0, c.y0, c.x1, c.y1)) > 0;
        if (node.betweenLeaves) ++audit.betweenNodesByLayer[spec.cut];
      }
      if (cs.size() != 1) continue;
      ++singles;
      if (fits && node.betweenLeaves) {
        ++audit.betweenSinglesByLayer[spec.cut];
        const Lower& lw = lowers[std::get<0>(key)];
        const std::string rule = cutRuleOf(spec.cut), lo = lw.layer, up = spec.upper;
        const RuleTable& R = *fits->rules;
        bool known = true;
        for (const std::string& n : {rule + ".width", rule + ".spacing", lo + ".enclosure." + rule, up + ".enclosure." + rule,
                                     lo + ".spacing", up + ".spacing"})
          known &= R.has(n);
        if (known) {
          CutFitRules fr = CutFitRules::of(R, rule, lo, up, true);
          int lc = std::get<1>(key), uc = std::get<2>(key);
          FitClear clear = [&](int layer, const Box& b, Coord sp) {
            bool ok = true;
            // another node's shape within the spacing, or the node's own at a notch's distance
            auto bad = [&](const Box& o, bool own) {
              int64_t s2 = separation2(o, b);
              return s2 < static_cast<int64_t>(sp) * sp && !(own && s2 == 0);
            };
            if (layer == 0) {
              lw.index.forRange(b.grown(sp), [&](const std::vector<int>& ids) {
                for (int i : ids)
                  if (ok && bad(lw.boxes[i], lw.comp[i] == lc)) ok = false;
              });
            } else if (layer == 1) {
              upperIndex.forRange(b.grown(sp), [&](const std::vector<int>& ids) {
                for (int i : ids)
                  if (ok && bad(upper[i], upperComp[i] == uc)) ok = false;
              });
            } else {
              cutIndex.forRange(b.grown(sp), [&](const std::vector<int>& ids) {
                for (int i : ids)
                  if (ok && bad(cutList[i], false)) ok = false;
              });
            }
            return ok;
          };
          node.secondFits = secondCutFit(cs[0], fr, clear).has_value();
          if (node.secondFits) ++audit.fitsByLayer[spec.cut];
        }
      }
      audit.singles.push_back(node);
    }
    audit.singlesByLayer[spec.cut] = singles;
    if (uncovered) audit.cutsByLayer[spec.cut + " (joining nothing)"] = uncovered;
  }
  return audit;
}

int auditCommand(const std::vector<std::string>& args) {
  std::string gds, top, techDir = "tech/sky130";
  int expect = -1, expectFits = -1, topArg = 0;
  bool list = false, fits = false;
  Args arg(args);
  while (!arg.done()) {
    const std::string& w = arg.next();
    if (w == "--top") {
      top = arg.value();
      topArg = arg.position();
    } else if (w == "--tech") techDir = arg.value();
    else if (w == "--expect-singles") expect = arg.integer(0, 1000000000);
    else if (w == "--list") list = true;
    else if (w == "--fits") fits = true;
    else if (w == "--expect-fits") expectFits = arg.integer(0, 1000000000);
    else if (!w.empty() && w[0] != '-' && gds.empty()) gds = w;
    else arg.unknown();
  }
  if (gds.empty())
    throw InputError(kCommandLine, 1, "rotlay audit GDS [--top CELL] [--expect-singles N] [--list] [--fits [--expect-fits N]]");
  if (expectFits >= 0) fits = true;
  LayerMap layers = LayerMap::load(techDir + "/layers.txt");
  GdsLibrary lib = readGds(gds);
  if (top.empty()) {
    auto tops = lib.topCells();
    if (tops.size() != 1)
      throw InputError(kCommandLine, 1, gds + " has " + std::to_string(tops.size()) + " top cells: give --top");
    top = tops[0];
  } else if (!lib.cells.count(top)) {
    throw InputError(kCommandLine, topArg, "no cell " + top + " in " + gds);
  }
  FitQuery q;
  RuleTable rules;
  if (fits) {
    rules = RuleTable::load(techDir + "/rules.txt", RuleMode::Min);
    q.rules = &rules;
    std::vector<GdsShape> wiring = flattenWiring(lib, top);
    for (const auto& spec : layers.cuts())
      for (const auto& s : wiring)
        if (GdsLayer g = layers.gds(spec.cut); s.layer == g.layer && s.datatype == g.datatype)
          q.routingCuts[spec.cut].push_back(s.box);
  }
  CutAudit a = auditCuts(flatten(lib, top), layers, fits ? &q : nullptr);
  for (const auto& [layer, n] : a.cutsByLayer)
    std::cout << "cuts " << layer << " " << n << " nodes " << a.nodesByLayer[layer] << " single " << a.singlesByLayer[layer]
              << "\n";
  if (fits)
    for (const auto& [layer, n] : a.cutsByLayer)
      if (a.nodesByLayer.count(layer))
        std::cout << "between-leaves " << layer << " nodes " << a.betweenNodesByLayer[layer] << " single "
                  << a.betweenSinglesByLayer[layer] << " fits " << a.fitsByLayer[layer] << "\n";
  if (list)
    for (const auto& s : a.singles)
      std::cout << (s.secondFits ? "fits " : "single ") << s.cutLayer << " on " << s.lowerLayer << " at "
                << formatMicrons(s.at.center().x) << "," << formatMicrons(s.at.center().y)
                << (fits ? (s.betweenLeaves ? " between-leaves" : " in-leaf") : "") << "\n";
  std::cout << "single-cut nodes: " << a.singleCount() << "\n";
  if (fits) std::cout << "single-cut nodes between leaves where a second cut fits: " << a.fitCount() << "\n";
  int bad = 0;
  if (expect >= 0 && a.singleCount() != expect) {
    std::cout << "FAIL audit " << top << ": " << a.singleCount() << " single-cut nodes, expected " << expect << "\n";
    bad = 1;
  }
  if (expectFits >= 0 && a.fitCount() != expectFits) {
    std::cout << "FAIL audit " << top << ": " << a.fitCount() << " single cuts between leaves where a second cut fits, expected "
              << expectFits << "\n";
    bad = 1;
  }
  return bad;
}

}  // namespace rotlay
