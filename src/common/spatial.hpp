// A spatial hash of boxes: which boxes may touch a query box. Keeps the checks and
// finishing passes linear on macro-sized layouts.
#pragma once
#include <unordered_map>
#include <vector>

#include "common/geometry.hpp"

namespace rotlay {

class BoxIndex {
 public:
  explicit BoxIndex(Coord bucket = 2000) : bucket_(bucket) {}
  void insert(const Box& b, int id) {
    for (Coord bx = cell(b.x0); bx <= cell(b.x1); ++bx)
      for (Coord by = cell(b.y0); by <= cell(b.y1); ++by) cells_[key(bx, by)].push_back(id);
  }
  // Calls f(id) for every id whose box may lie within `margin` of `b` (ids may repeat).
  template <typename F>
  void query(const Box& b, Coord margin, F f) const {
    Box q = b.grown(margin);
    for (Coord bx = cell(q.x0); bx <= cell(q.x1); ++bx)
      for (Coord by = cell(q.y0); by <= cell(q.y1); ++by) {
        auto it = cells_.find(key(bx, by));
        if (it == cells_.end()) continue;
        for (int id : it->second) f(id);
      }
  }

 private:
  Coord bucket_;
  std::unordered_map<int64_t, std::vector<int>> cells_;
  Coord cell(Coord v) const { return v >= 0 ? v / bucket_ : -((-v + bucket_ - 1) / bucket_); }
  // The same bits as (bx << 32) ^ (by & 0xffffffff), shifted as unsigned: a negative
  // bucket index shifted left is undefined behaviour in C++17.
  static int64_t key(Coord bx, Coord by) {
    return static_cast<int64_t>((static_cast<uint64_t>(bx) << 32) ^ (static_cast<uint64_t>(by) & 0xffffffffu));
  }
};

}  // namespace rotlay
