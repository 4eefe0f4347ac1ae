#include "expand/finish.hpp"

#include "audit/selfcheck.hpp"

#include <boost/polygon/polygon.hpp>
#include <map>
#include <numeric>

#include "common/diag.hpp"
#include "common/spatial.hpp"

namespace rotlay {

namespace gtl = boost::polygon;

namespace {

std::vector<int> onLayer(const std::vector<Rect>& flat, const std::string& layer) {
  std::vector<int> ids;
  for (size_t i = 0; i < flat.size(); ++i)
    if (flat[i].layer == layer) ids.push_back(static_cast<int>(i));
  return ids;
}

}  // namespace

// The fill of a gap [g0, g1) between two shapes that face each other over [o0, o1):
// when the overlap is narrower than w, the fill overlaps each shape by w along the
// facing edges and is w across the gap (half the missing height into each shape).
static Box bridgeBox(Coord o0, Coord o1, Coord g0, Coord g1, Coord w, bool horizontalOverlap) {
  if (o1 - o0 < w) {
    Coord a = std::min(o0, o1 - w), b = std::max(o1, o0 + w);
    o0 = a;
    o1 = b;
    if (g1 - g0 < w) {
      Coord e = (w - (g1 - g0) + 9) / 10 * 5;   // half the missing height, up to the 5 nm grid
      g0 -= e;
      g1 += e;
    }
  }
  return horizontalOverlap ? Box(o0, g0, o1, g1) : Box(g0, o0, g1, o1);
}

std::vector<Rect> bridgeGaps(const std::vector<Rect>& flat, const std::string& layer, Coord spacing, Coord minWidth) {
  std::vector<int> ids = onLayer(flat, layer);
  BoxIndex index;
  for (size_t k = 0; k < ids.size(); ++k) index.insert(flat[ids[k]].box, static_cast<int>(k));
  // which shapes already form one polygon
  std::vector<const Rect*> ptrs;
  for (int i : ids) ptrs.push_back(&flat[i]);
  std::vector<int> group(ids.size());
  {
    auto groups = touchingGroups(ptrs);
    for (size_t g = 0; g < groups.size(); ++g)
      for (int i : groups[g]) group[i] = static_cast<int>(g);
  }
  std::vector<Rect> add;
  for (size_t k = 0; k < ids.size(); ++k) {
    const Rect& a = flat[ids[k]];
    if (a.net.empty()) continue;
    index.query(a.box, spacing, [&](int j) {
      if (j <= static_cast<int>(k)) return;
      const Rect& b = flat[ids[j]];
      if (b.net != a.net) return;
      int64_t s2 = separation2(a.box, b.box);
      if (s2 == 0 || s2 >= spacing * spacing) return;
      Coord ox0 = std::max(a.box.x0, b.box.x0), ox1 = std::min(a.box.x1, b.box.x1);
      Coord oy0 = std::max(a.box.y0, b.box.y0), oy1 = std::min(a.box.y1, b.box.y1);
      if (ox0 < ox1)
        add.push_back({layer, bridgeBox(ox0, ox1, std::min(a.box.y1, b.box.y1), std::max(a.box.y0, b.box.y0), minWidth, true),
                       a.net});
      else if (oy0 < oy1)
        add.push_back({layer, bridgeBox(oy0, oy1, std::min(a.box.x1, b.box.x1), std::max(a.box.x0, b.box.x0), minWidth, false),
                       a.net});
      else if (group[k] != group[j]) {
        // corner to corner, not otherwise joined: the box around both, where no other
        // net comes within spacing
        Box c = a.box.united(b.box);
        bool clear = true;
        index.query(c, spacing, [&](int o) {
          const Rect& r = flat[ids[o]];
          if (r.net != a.net && separation2(c, r.box) < spacing * spacing) clear = false;
        });
        if (clear) add.push_back({layer, c, a.net});
      }
    });
  }
  // duplicates (a pair seen from several buckets) are harmless but untidy
  std::sort(add.begin(), add.end(), [](const Rect& a, const Rect& b) { return a.box < b.box; });
  add.erase(std::unique(add.begin(), add.end(), [](const Rect& a, const Rect& b) { return a.box == b.box; }), add.end());
  return add;
}

std::vector<Rect> fillHoles(const std::vector<Rect>& flat, const std::string& layer) {
  std::map<std::string, gtl::polygon_90_set_data<Coord>> byNet;
  for (const auto& r : flat)
    if (r.layer == layer && !r.net.empty())
      byNet[r.net].insert(gtl::rectangle_data<Coord>(r.box.x0, r.box.y0, r.box.x1, r.box.y1));
  std::vector<Rect> add;
  for (auto& [net, ps] : byNet) {
    // get() keeps holes; get_polygons() on a 90-set cuts them into keyholes
    std::vector<gtl::polygon_with_holes_data<Coord>> polys;
    ps.get(polys);
    for (const auto& poly : polys)
      for (auto h = poly.begin_holes(); h != poly.end_holes(); ++h) {
        gtl::polygon_90_set_data<Coord> hole;
        std::vector<gtl::point_data<Coord>> pts(h->begin(), h->end());
        gtl::polygon_90_data<Coord> hp;
        hp.set(pts.begin(), pts.end());
        hole.insert(hp);
        std::vector<gtl::rectangle_data<Coord>> rs;
        hole.get_rectangles(rs);
        for (const auto& r : rs) add.push_back({layer, Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)), net});
      }
  }
  return add;
}

std::vector<Rect> growSmallAreas(const std::vector<Rect>& flat, const std::string& layer, long double minArea,
                                 Coord spacing, const Box& limit) {
  std::vector<int> ids = onLayer(flat, layer);
  BoxIndex index;
  for (size_t k = 0; k < ids.size(); ++k) index.insert(flat[ids[k]].box, static_cast<int>(k));
  // groups of touching shapes
  std::vector<int> parent(ids.size());
  std::iota(parent.begin(), parent.end(), 0);
  auto find = [&](int i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  for (size_t k = 0; k < ids.size(); ++k)
    index.query(flat[ids[k]].box, 0, [&](int j) {
      const Box& a = flat[ids[k]].box;
      const Box& b = flat[ids[j]].box;
      bool xo = a.x0 < b.x1 && b.x0 < a.x1, yo = a.y0 < b.y1 && b.y0 < a.y1;
      bool xt = a.x0 <= b.x1 && b.x0 <= a.x1, yt = a.y0 <= b.y1 && b.y0 <= a.y1;
      if ((xo && yt) || (yo && xt)) parent[find(static_cast<int>(k))] = find(j);
    });
  std::map<int, std::vector<int>> groups;
  for (size_t k = 0; k < ids.size(); ++k) groups[find(static_cast<int>(k))].push_back(static_cast<int>(k));
  std::vector<Rect> add;
  for (const auto& [root, g] : groups) {
    gtl::polygon_90_set_data<Coord> ps;
    Box bb = flat[ids[g[0]]].box;
    for (int k : g) {
      const Box& b = flat[ids[k]].box;
      ps.insert(gtl::rectangle_data<Coord>(b.x0, b.y0, b.x1, b.y1));
      bb = bb.united(b);
    }
    long double area = static_cast<long double>(gtl::area(ps));
    if (area >= minArea) continue;
    std::string net = flat[ids[g[0]]].net;
    bool done = false;
    for (int axis = 0; axis < 2 && !done; ++axis) {
      Coord across = axis == 0 ? bb.height() : bb.width();
      Coord along = axis == 0 ? bb.width() : bb.height();
      Coord needAlong = static_cast<Coord>((minArea - area) / across) + along + 2 * kManufacturingGrid;
      Coord grow = snapUp((needAlong - along + 1) / 2, kManufacturingGrid);
      Box big = axis == 0 ? bb.grown(grow, 0) : bb.grown(0, grow);
      if (!limit.contains(big)) continue;
      bool clear = true;
      index.query(big, spacing, [&](int j) {
        const Rect& r = flat[ids[j]];
        if (r.net != net && separation2(r.box, big) < spacing * spacing) clear = false;
      });
      if (!clear) continue;
      add.push_back({layer, big, net});
      done = true;
    }
    if (!done)
      throw LayoutError("no room to bring a " + layer + " shape of net " + net + " at " + formatMicrons(bb.x0) + "," +
                        formatMicrons(bb.y0) + " to the minimum area");
  }
  return add;
}

}  // namespace rotlay
