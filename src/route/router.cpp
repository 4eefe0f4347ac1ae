// Lee maze router: weighted wave expansion (Dial's bucket-queue Dijkstra with an
// admissible distance-to-targets bound, i.e. A*), pin-by-pin tree growth,
// rip-up and reroute, then a second-cut pass for vias. See docs/router.md.
#include <algorithm>
#include <cstdint>
#include <cstdlib>
#include <stdexcept>

#include "route/route.hpp"

namespace rotlay::route {
namespace {

// How a cell or via is usable by a net: freely, only by ripping up other nets'
// routed wires (Soft), or not at all (Hard: blocked, reserved, fixed pins).
enum Usability : uint8_t { kFree = 0, kSoft = 1, kHard = 2 };

constexpr int kNobody = -1;
constexpr int kEverybodyBlocked = -2;

// Axis of the last step into a wave state; bends are charged on a change.
enum Axis : int { kAxisNone = 0, kAxisH = 1, kAxisV = 2 };
constexpr int kAxes = 3;

// Rip-up search: a contested cell costs ripPenalty_ plus its history (times it
// was contested before, capped) so that fought-over cells get dearer.
constexpr int kHistoryCap = 30;

struct NetState {
  std::vector<int> terminalCells;                  // flat cell indices, all terminals
  std::vector<std::vector<int>> terminals;         // per terminal
  std::vector<int> routeCells;                     // occupied non-terminal cells
  std::vector<std::pair<int, int>> steps;
  std::vector<Via> vias;
  bool routed = false;
  std::string failure;
};

class Router {
 public:
  Router(const Grid& grid, const std::vector<NetRequest>& nets, const Options& options);
  Result run();

 private:
  const Grid& grid_;
  const std::vector<NetRequest>& requests_;
  Options options_;
  int layers_, cols_, rows_, plane_, cellCount_;
  std::vector<int> owner_;        // per cell: kNobody, kEverybodyBlocked or reserving net
  std::vector<int> viaOwner_;     // per via site, same encoding
  std::vector<int> occupant_;     // per cell: net or kNobody
  std::vector<uint8_t> fixed_;    // per cell: a terminal cell (never ripped)
  std::vector<uint16_t> pads_;    // per cell: via pads of the occupant landing here
  std::vector<int> cut_;          // per via site: net or kNobody
  std::vector<uint16_t> history_; // per cell: times contested in rip-up searches
  std::vector<NetState> nets_;
  std::vector<std::vector<Offset>> wireConflicts_, padConflicts_, padPadConflicts_, cutConflicts_;
  std::vector<int> preferredAxis_;
  int ripPenalty_;

  // Wave arrays, sized once; validity by stamp so nothing is cleared per wave.
  // Fields used together sit together: the wave is bound by memory traffic.
  struct Label {
    int64_t g;   // path cost; 64 bits, so no cost range can overflow it
    int parent;
    uint32_t mark;   // 2*wave_: reached in this wave; 2*wave_+1: also closed
  };
  uint32_t wave_ = 0;
  std::vector<Label> labels_;       // per wave state (cell, axis)
  std::vector<uint32_t> cellInfo_;  // per cell: wave_ << 3 | usability
  std::vector<uint32_t> viaInfo_;   // per via site: wave_ << 2 | usability
  std::vector<uint32_t> targetStamp_;
  std::vector<int> targetTerminal_;
  std::vector<uint32_t> viaBan_;  // via sites banned for the current connection
  uint32_t connection_ = 0;
  uint32_t targetMark_ = 0;       // targetStamp_ value of the current targets
  std::vector<int> targetCells_;  // the current targets
  std::vector<uint32_t> treeStamp_, floodStamp_;
  std::vector<int> flood_;
  std::vector<std::vector<std::pair<int, int64_t>>> buckets_;   // (state, g)
  long steps_ = 0;           // wave states closed so far, against Options::maxWaveSteps
  bool exhausted_ = false;   // the work limit stopped a wave
  std::string limitMessage() const {
    return "stopped: the router's work limit of " + std::to_string(options_.maxWaveSteps) +
           " wave steps is spent (Options::maxWaveSteps)";
  }
  int minC_, maxC_, minR_, maxR_, minL_, maxL_;             // target bounding box
  int windowC0_, windowC1_, windowR0_, windowR1_;           // rip-up search stays inside

  int layerOf(int cell) const { return cell / plane_; }
  int colOf(int cell) const { return cell % cols_; }
  int rowOf(int cell) const { return (cell % plane_) / cols_; }
  int cellAt(int layer, int col, int row) const { return (layer * rows_ + row) * cols_ + col; }
  Cell toCell(int cell) const { return {layerOf(cell), colOf(cell), rowOf(cell)}; }

  int cellUsability(int cell, int net, std::vector<int>* culprits) const;
  int viaSiteUsability(int lower, int site, int net, int partnerSite, std::vector<int>* culprits) const;
  int cachedCell(int cell, int net);
  int cachedVia(int lower, int site, int net);
  int selfConflictingCut(const std::vector<int>& path) const;
  int findPath(int net, const std::vector<int>& tree, bool penalty, std::vector<int>& path);
  int heuristic(int cell) const;
  void markTargets(const NetState& ns, const std::vector<char>& connected);
  int wave(int net, const std::vector<int>& tree, bool penalty);
  bool targetsSealedOff(int net, const std::vector<int>& tree);
  std::vector<int> traceBack(int state) const;
  void commitPath(int net, const std::vector<int>& path);
  bool routeNet(int net);
  bool contestedRoute(int net, std::vector<int>& victims);
  void ripUp(int net);
  void restore(int net, const NetState& saved);
  void addSecondCuts(int net);
  std::vector<int> padCells(const Via& v) const;
};

Router::Router(const Grid& grid, const std::vector<NetRequest>& nets, const Options& options)
    : grid_(grid), requests_(nets), options_(options) {
  layers_ = grid.layerCount();
  cols_ = grid.cols();
  rows_ = grid.rows();
  plane_ = cols_ * rows_;
  cellCount_ = layers_ * plane_;
  const Costs& k = grid.costs();
  ripPenalty_ = 8 * (k.step + k.wrongway + k.bend) + k.via;

  std::vector<int> netOfCode(1, kNobody);   // grid reservation code -> request index
  auto mapCode = [&](int code) {
    if (code < 0) return kEverybodyBlocked;
    if (code == 0) return kNobody;
    while (static_cast<int>(netOfCode.size()) <= code) {
      const std::string& name = grid.codeNet(static_cast<int>(netOfCode.size()));
      int found = kEverybodyBlocked;    // reserved for a net we are not routing
      for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i].name == name) { found = static_cast<int>(i); break; }
      netOfCode.push_back(found);
    }
    return netOfCode[code];
  };
  owner_.resize(cellCount_);
  viaOwner_.resize(std::max(0, layers_ - 1) * plane_);
  for (int l = 0; l < layers_; ++l)
    for (int r = 0; r < rows_; ++r)
      for (int c = 0; c < cols_; ++c) {
        owner_[cellAt(l, c, r)] = mapCode(grid.cellCode({l, c, r}));
        if (l + 1 < layers_) viaOwner_[cellAt(l, c, r)] = mapCode(grid.viaCode(l, c, r));
      }
  occupant_.assign(cellCount_, kNobody);
  fixed_.assign(cellCount_, 0);
  pads_.assign(cellCount_, 0);
  history_.assign(cellCount_, 0);
  cut_.assign(viaOwner_.size(), kNobody);

  for (int l = 0; l < layers_; ++l) {
    wireConflicts_.push_back(grid.layer(l).wireConflicts);
    padConflicts_.push_back(grid.layer(l).padConflicts);
    padPadConflicts_.push_back(grid.layer(l).padPadConflicts);
    Direction d = grid.layer(l).preferred;
    preferredAxis_.push_back(d == Direction::Horizontal ? kAxisH : d == Direction::Vertical ? kAxisV : kAxisNone);
  }
  for (int l = 0; l + 1 < layers_; ++l) cutConflicts_.push_back(grid.via(l).cutConflicts);

  nets_.resize(nets.size());
  for (size_t n = 0; n < nets.size(); ++n) {
    if (nets[n].terminals.empty())
      throw std::invalid_argument("route: net " + nets[n].name + " has no terminal");
    for (const auto& t : nets[n].terminals) {
      if (t.cells.empty()) throw std::invalid_argument("route: net " + nets[n].name + " has an empty terminal");
      std::vector<int> cells;
      for (const auto& c : t.cells) {
        if (c.layer < 0 || c.layer >= layers_ || !grid.inside(c.col, c.row))
          throw std::invalid_argument("route: net " + nets[n].name + " has a terminal cell outside the grid");
        int i = cellAt(c.layer, c.col, c.row);
        if (owner_[i] == kEverybodyBlocked)
          throw std::invalid_argument("route: net " + nets[n].name + " has a terminal on a blocked cell");
        if (occupant_[i] != kNobody && occupant_[i] != static_cast<int>(n))
          throw std::invalid_argument("route: nets " + nets[occupant_[i]].name + " and " + nets[n].name +
                                      " have terminals on the same cell");
        if (occupant_[i] == kNobody) nets_[n].terminalCells.push_back(i);
        occupant_[i] = static_cast<int>(n);
        fixed_[i] = 1;
        cells.push_back(i);
      }
      nets_[n].terminals.push_back(cells);
    }
  }

  labels_.assign(static_cast<size_t>(cellCount_) * kAxes, Label{0, -1, 0});
  cellInfo_.assign(cellCount_, 0);
  viaInfo_.assign(viaOwner_.size(), 0);
  viaBan_.assign(viaOwner_.size(), 0);
  treeStamp_.assign(cellCount_, 0);
  floodStamp_.assign(cellCount_, 0);
  targetStamp_.assign(cellCount_, 0);
  targetTerminal_.assign(cellCount_, 0);
}

int Router::cellUsability(int cell, int net, std::vector<int>* culprits) const {
  int o = owner_[cell];
  if (o == kEverybodyBlocked || (o >= 0 && o != net)) return kHard;
  int worst = kFree;
  auto against = [&](int other) {   // another net's wire or pin is too close
    int m = occupant_[other];
    if (m == kNobody || m == net) return;
    if (fixed_[other]) { worst = kHard; return; }
    worst = std::max(worst, static_cast<int>(kSoft));
    if (culprits) culprits->push_back(m);
  };
  against(cell);
  int l = layerOf(cell), c = colOf(cell), r = rowOf(cell);
  for (const auto& off : wireConflicts_[l]) {
    if (worst == kHard) return kHard;
    if (grid_.inside(c + off.dc, r + off.dr)) against(cellAt(l, c + off.dc, r + off.dr));
  }
  // Another net's via pad near this wire conflicts under the pad rule.
  for (const auto& off : padConflicts_[l]) {
    if (!grid_.inside(c + off.dc, r + off.dr)) continue;
    int j = cellAt(l, c + off.dc, r + off.dr);
    if (pads_[j] && occupant_[j] != net && occupant_[j] != kNobody) {
      worst = std::max(worst, static_cast<int>(kSoft));
      if (culprits) culprits->push_back(occupant_[j]);
    }
  }
  return worst;
}

// The via-specific rules for a cut between `lower` and lower+1 at planar `site`
// (the two cells are checked separately). `partnerSite` is exempt from the cut
// spacing (the other cut of the same two-cut via), -1 for none.
int Router::viaSiteUsability(int lower, int site, int net, int partnerSite, std::vector<int>* culprits) const {
  int siteIndex = lower * plane_ + site;
  int o = viaOwner_[siteIndex];
  if (o == kEverybodyBlocked || (o >= 0 && o != net)) return kHard;
  int worst = kFree;
  int c = site % cols_, r = site / cols_;
  if (cut_[siteIndex] != kNobody && cut_[siteIndex] != net) {
    worst = kSoft;
    if (culprits) culprits->push_back(cut_[siteIndex]);
  }
  for (const auto& off : cutConflicts_[lower]) {
    if (!grid_.inside(c + off.dc, r + off.dr)) continue;
    int q = (r + off.dr) * cols_ + c + off.dc;
    int m = cut_[lower * plane_ + q];
    if (m == kNobody || q == partnerSite) continue;
    if (m == net) return kHard;          // own cuts too close: ripping others will not help
    worst = std::max(worst, static_cast<int>(kSoft));
    if (culprits) culprits->push_back(m);
  }
  for (int l = lower; l <= lower + 1; ++l) {
    for (const auto& off : padConflicts_[l]) {
      if (!grid_.inside(c + off.dc, r + off.dr)) continue;
      int j = cellAt(l, c + off.dc, r + off.dr);
      int m = occupant_[j];
      if (m == kNobody || m == net) continue;
      if (fixed_[j]) return kHard;
      worst = std::max(worst, static_cast<int>(kSoft));
      if (culprits) culprits->push_back(m);
    }
    for (const auto& off : padPadConflicts_[l]) {
      if (!grid_.inside(c + off.dc, r + off.dr)) continue;
      int j = cellAt(l, c + off.dc, r + off.dr);
      int m = occupant_[j];
      if (m == kNobody || m == net || !pads_[j]) continue;
      worst = std::max(worst, static_cast<int>(kSoft));
      if (culprits) culprits->push_back(m);
    }
  }
  return worst;
}

// Usability of a cell in this wave; a current target is always enterable.
int Router::cachedCell(int cell, int net) {
  uint32_t& info = cellInfo_[cell];
  if ((info >> 3) != wave_) {
    uint32_t use = targetStamp_[cell] == targetMark_ ? kFree : cellUsability(cell, net, nullptr);
    info = wave_ << 3 | use;
  }
  return info & 3;
}

int Router::cachedVia(int lower, int site, int net) {
  uint32_t& info = viaInfo_[lower * plane_ + site];
  if ((info >> 2) != wave_) {
    uint32_t use = viaBan_[lower * plane_ + site] == connection_ ? kHard
                                                                 : viaSiteUsability(lower, site, net, -1, nullptr);
    info = wave_ << 2 | use;
  }
  return info & 3;
}

// Cuts committed earlier are in cut_ and are checked in the wave; two cuts on
// the path being grown are not, so check them after the back-trace. Returns the
// index in `path` of the second cut of the first offending pair, or -1.
int Router::selfConflictingCut(const std::vector<int>& path) const {
  std::vector<size_t> cuts;   // path index of the upper-or-later cell of each via
  for (size_t i = 1; i < path.size(); ++i)
    if (layerOf(path[i]) != layerOf(path[i - 1])) cuts.push_back(i);
  for (size_t b = 1; b < cuts.size(); ++b)
    for (size_t a = 0; a < b; ++a) {
      int la = std::min(layerOf(path[cuts[a]]), layerOf(path[cuts[a] - 1]));
      int lb = std::min(layerOf(path[cuts[b]]), layerOf(path[cuts[b] - 1]));
      if (la != lb) continue;
      Offset d{colOf(path[cuts[b]]) - colOf(path[cuts[a]]), rowOf(path[cuts[b]]) - rowOf(path[cuts[a]])};
      for (const auto& off : cutConflicts_[la])
        if (off == d) return static_cast<int>(cuts[b]);
    }
  return -1;
}

int Router::heuristic(int cell) const {
  int c = colOf(cell), r = rowOf(cell), l = layerOf(cell);
  int dc = std::max({0, minC_ - c, c - maxC_});
  int dr = std::max({0, minR_ - r, r - maxR_});
  int dl = std::max({0, minL_ - l, l - maxL_});
  return grid_.costs().step * (dc + dr) + grid_.costs().via * dl;
}

void Router::markTargets(const NetState& ns, const std::vector<char>& connected) {
  ++targetMark_;
  targetCells_.clear();
  minC_ = minR_ = minL_ = 1 << 30;
  maxC_ = maxR_ = maxL_ = -1;
  for (size_t t = 0; t < ns.terminals.size(); ++t) {
    if (connected[t]) continue;
    for (int cell : ns.terminals[t]) {
      targetStamp_[cell] = targetMark_;
      targetCells_.push_back(cell);
      targetTerminal_[cell] = static_cast<int>(t);
      minC_ = std::min(minC_, colOf(cell)); maxC_ = std::max(maxC_, colOf(cell));
      minR_ = std::min(minR_, rowOf(cell)); maxR_ = std::max(maxR_, rowOf(cell));
      minL_ = std::min(minL_, layerOf(cell)); maxL_ = std::max(maxL_, layerOf(cell));
    }
  }
}

// A failing wave floods everything reachable from the tree, which on a large
// grid is most of it. The usual cause is a pin sealed in by other nets, so
// first flood a little from the targets (over free cells, ignoring costs): if
// that dies out without touching the tree, no path exists.
bool Router::targetsSealedOff(int net, const std::vector<int>& tree) {
  constexpr size_t kFloodBudget = 4096;
  for (int cell : tree) treeStamp_[cell] = wave_;
  flood_.clear();
  for (int cell : targetCells_) {
    floodStamp_[cell] = wave_;
    flood_.push_back(cell);
  }
  static const int dcs[4] = {1, -1, 0, 0}, drs[4] = {0, 0, 1, -1};
  for (size_t head = 0; head < flood_.size(); ++head) {
    if (flood_.size() > kFloodBudget) return false;
    int cell = flood_[head];
    int l = layerOf(cell), c = colOf(cell), r = rowOf(cell);
    auto visit = [&](int next, int viaLower) {
      if (treeStamp_[next] == wave_) return true;
      if (floodStamp_[next] == wave_) return false;
      if (targetStamp_[next] != targetMark_) {
        if (cachedCell(next, net) != kFree) return false;
        if (viaLower >= 0 && cachedVia(viaLower, r * cols_ + c, net) != kFree) return false;
      }
      floodStamp_[next] = wave_;
      flood_.push_back(next);
      return false;
    };
    for (int d = 0; d < 4; ++d)
      if (grid_.inside(c + dcs[d], r + drs[d]) && visit(cellAt(l, c + dcs[d], r + drs[d]), -1)) return false;
    if (l + 1 < layers_ && visit(cellAt(l + 1, c, r), l)) return false;
    if (l > 0 && visit(cellAt(l - 1, c, r), l - 1)) return false;
  }
  return true;
}

// One wave from every cell of `tree` to the nearest marked target; returns the
// reached target state, or -1. With `penalty`, other nets' routed wires may be
// crossed at a high price (for rip-up); otherwise only free cells are used.
int Router::wave(int net, const std::vector<int>& tree, bool penalty) {
  ++wave_;
  if (!penalty && targetsSealedOff(net, tree)) return -1;
  const Costs& k = grid_.costs();
  if (exhausted_) return -1;
  int maxPenalty = penalty ? ripPenalty_ + kHistoryCap * (k.step + k.bend) : 0;
  int maxEdge = std::max(k.step + k.wrongway + k.bend, k.via) + 2 * maxPenalty;
  int span = maxEdge + std::max(k.step, k.via) + 1;   // f grows by at most this per edge
  if (static_cast<int>(buckets_.size()) < span) buckets_.resize(span);
  for (auto& b : buckets_) b.clear();
  const int bucketCount = static_cast<int>(buckets_.size());
  long pending = 0;
  int64_t current = INT64_MAX;
  const uint32_t open = 2 * wave_, closed = 2 * wave_ + 1;

  auto relax = [&](int state, int64_t g, int from) {
    Label& label = labels_[state];
    if (label.mark == closed || (label.mark == open && label.g <= g)) return;
    label = {g, from, open};
    int64_t f = g + heuristic(state / kAxes);
    buckets_[f % bucketCount].push_back({state, g});
    ++pending;
    current = std::min(current, f);
  };
  auto contestedPrice = [&](int cell) {
    return ripPenalty_ + std::min<int>(history_[cell], kHistoryCap) * (k.step + k.bend);
  };

  for (int cell : tree) relax(cell * kAxes + kAxisNone, 0, -1);

  static const int dcs[4] = {1, -1, 0, 0}, drs[4] = {0, 0, 1, -1};
  while (pending > 0) {
    auto& bucket = buckets_[current % bucketCount];
    if (bucket.empty()) { ++current; continue; }
    auto [state, g] = bucket.back();
    bucket.pop_back();
    --pending;
    Label& label = labels_[state];
    if (label.mark != open || label.g != g) continue;
    label.mark = closed;
    if (++steps_ > options_.maxWaveSteps) {
      exhausted_ = true;
      for (auto& b : buckets_) b.clear();
      return -1;
    }
    int cell = state / kAxes, axis = state % kAxes;
    if (targetStamp_[cell] == targetMark_) {
      for (auto& b : buckets_) b.clear();
      return state;
    }
    int l = layerOf(cell), c = colOf(cell), r = rowOf(cell);
    for (int d = 0; d < 4; ++d) {
      int nc = c + dcs[d], nr = r + drs[d];
      if (!grid_.inside(nc, nr)) continue;
      if (penalty && (nc < windowC0_ || nc > windowC1_ || nr < windowR0_ || nr > windowR1_)) continue;
      int next = cellAt(l, nc, nr);
      int use = cachedCell(next, net);
      if (use == kHard || (use == kSoft && !penalty)) continue;
      int moveAxis = dcs[d] != 0 ? kAxisH : kAxisV;
      int cost = k.step + (use == kSoft ? contestedPrice(next) : 0);
      if (preferredAxis_[l] != kAxisNone && preferredAxis_[l] != moveAxis) cost += k.wrongway;
      if (axis != kAxisNone && axis != moveAxis) cost += k.bend;
      relax(next * kAxes + moveAxis, g + cost, state);
    }
    for (int dl = -1; dl <= 1; dl += 2) {
      int nl = l + dl;
      if (nl < 0 || nl >= layers_) continue;
      int lower = std::min(l, nl), site = r * cols_ + c;
      int next = cellAt(nl, c, r);
      int use = cachedCell(next, net);
      if (use == kHard || (use == kSoft && !penalty)) continue;
      int viaUse = cachedVia(lower, site, net);
      if (viaUse == kHard || (viaUse == kSoft && !penalty)) continue;
      int price = (use == kSoft ? contestedPrice(next) : 0) + (viaUse == kSoft ? contestedPrice(cell) : 0);
      relax(next * kAxes + kAxisNone, g + k.via + price, state);
    }
  }
  return -1;
}

std::vector<int> Router::traceBack(int state) const {
  std::vector<int> path;
  for (int s = state; s >= 0; s = labels_[s].parent) path.push_back(s / kAxes);
  std::reverse(path.begin(), path.end());
  return path;
}

// One connection: a wave, and if the path's own cuts come too close to each
// other, ban the later cut's site and run the wave again (rare; bounded).
// Returns the reached target state or -1; fills `path`.
int Router::findPath(int net, const std::vector<int>& tree, bool penalty, std::vector<int>& path) {
  ++connection_;
  for (int attempt = 0; attempt < 16; ++attempt) {
    int found = wave(net, tree, penalty);
    if (found < 0) return -1;
    path = traceBack(found);
    int bad = selfConflictingCut(path);
    if (bad < 0) return found;
    int lower = std::min(layerOf(path[bad]), layerOf(path[bad - 1]));
    viaBan_[lower * plane_ + path[bad] % plane_] = connection_;
  }
  return -1;
}

std::vector<int> Router::padCells(const Via& v) const {
  std::vector<int> cells;
  int dc = v.twoCut ? v.col2 - v.col : 0, dr = v.twoCut ? v.row2 - v.row : 0;
  int n = std::max(std::abs(dc), std::abs(dr));
  for (int l = v.lower; l <= v.lower + 1; ++l)
    for (int s = 0; s <= n; ++s)
      cells.push_back(cellAt(l, v.col + (n ? dc / n * s : 0), v.row + (n ? dr / n * s : 0)));
  return cells;
}

void Router::commitPath(int net, const std::vector<int>& path) {
  NetState& ns = nets_[net];
  for (int cell : path)
    if (occupant_[cell] != net) {
      occupant_[cell] = net;
      ns.routeCells.push_back(cell);
    }
  for (size_t i = 1; i < path.size(); ++i) {
    int a = path[i - 1], b = path[i];
    if (layerOf(a) == layerOf(b)) {
      ns.steps.push_back({a, b});
      continue;
    }
    Via v;
    v.lower = std::min(layerOf(a), layerOf(b));
    v.col = colOf(a);
    v.row = rowOf(a);
    cut_[v.lower * plane_ + v.row * cols_ + v.col] = net;
    for (int cell : padCells(v)) ++pads_[cell];
    ns.vias.push_back(v);
  }
}

void Router::ripUp(int net) {
  NetState& ns = nets_[net];
  for (const Via& v : ns.vias) {
    cut_[v.lower * plane_ + v.row * cols_ + v.col] = kNobody;
    if (v.twoCut) cut_[v.lower * plane_ + v.row2 * cols_ + v.col2] = kNobody;
    for (int cell : padCells(v)) --pads_[cell];
  }
  for (int cell : ns.routeCells) occupant_[cell] = kNobody;
  ns.routeCells.clear();
  ns.steps.clear();
  ns.vias.clear();
  ns.routed = false;
}

// Puts back a route saved before a rip-up.
void Router::restore(int net, const NetState& saved) {
  NetState& ns = nets_[net];
  ns.routeCells = saved.routeCells;
  ns.steps = saved.steps;
  ns.vias = saved.vias;
  ns.routed = saved.routed;
  ns.failure = saved.failure;
  for (int cell : ns.routeCells) occupant_[cell] = net;
  for (const Via& v : ns.vias) {
    cut_[v.lower * plane_ + v.row * cols_ + v.col] = net;
    if (v.twoCut) cut_[v.lower * plane_ + v.row2 * cols_ + v.col2] = net;
    for (int cell : padCells(v)) ++pads_[cell];
  }
}

static std::string describe(const Grid& grid, const Cell& c) {
  return grid.layer(c.layer).name + " " + std::to_string(c.col) + " " + std::to_string(c.row);
}

// Pin by pin: each wave starts from the whole tree so far and stops at any cell
// of any terminal not yet connected.
bool Router::routeNet(int net) {
  NetState& ns = nets_[net];
  std::vector<char> connected(ns.terminals.size(), 0);
  connected[0] = 1;
  std::vector<int> tree = ns.terminals[0];
  for (size_t done = 1; done < ns.terminals.size(); ++done) {
    markTargets(ns, connected);
    std::vector<int> path;
    int found = findPath(net, tree, false, path);
    if (found < 0) {
      size_t t = 0;
      while (connected[t]) ++t;
      ns.failure = exhausted_ ? limitMessage()
                              : "no free path from the connected part to terminal " + std::to_string(t) + " (" +
                                    describe(grid_, toCell(ns.terminals[t][0])) + ")";
      ripUp(net);
      return false;
    }
    int terminal = targetTerminal_[found / kAxes];
    commitPath(net, path);
    connected[terminal] = 1;
    tree.insert(tree.end(), path.begin(), path.end());
    tree.insert(tree.end(), ns.terminals[terminal].begin(), ns.terminals[terminal].end());
  }
  ns.routed = true;
  ns.failure.clear();
  return true;
}

// Like routeNet, but may cross other nets' routed wires at a penalty; nothing
// is committed. Returns false when even that finds no path; otherwise fills
// `victims` with the nets in the way.
bool Router::contestedRoute(int net, std::vector<int>& victims) {
  NetState& ns = nets_[net];
  // Search a window around the net's terminals only: the penalty makes the
  // wave flood widely, and a far detour through other nets is a poor move.
  int c0 = cols_, c1 = 0, r0 = rows_, r1 = 0;
  for (int cell : ns.terminalCells) {
    c0 = std::min(c0, colOf(cell)); c1 = std::max(c1, colOf(cell));
    r0 = std::min(r0, rowOf(cell)); r1 = std::max(r1, rowOf(cell));
  }
  int margin = 4 + ((c1 - c0) + (r1 - r0)) / 4;
  windowC0_ = c0 - margin; windowC1_ = c1 + margin;
  windowR0_ = r0 - margin; windowR1_ = r1 + margin;
  std::vector<char> connected(ns.terminals.size(), 0);
  connected[0] = 1;
  std::vector<int> tree = ns.terminals[0];
  for (size_t done = 1; done < ns.terminals.size(); ++done) {
    markTargets(ns, connected);
    std::vector<int> path;
    int found = findPath(net, tree, true, path);
    if (found < 0) return false;
    for (size_t i = 0; i < path.size(); ++i) {
      size_t before = victims.size();
      cellUsability(path[i], net, &victims);
      if (i > 0 && layerOf(path[i]) != layerOf(path[i - 1])) {
        int lower = std::min(layerOf(path[i]), layerOf(path[i - 1]));
        viaSiteUsability(lower, path[i] % plane_, net, -1, &victims);
      }
      if (victims.size() > before && history_[path[i]] < 0xffff) ++history_[path[i]];
    }
    int terminal = targetTerminal_[found / kAxes];
    connected[terminal] = 1;
    tree.insert(tree.end(), path.begin(), path.end());
    tree.insert(tree.end(), ns.terminals[terminal].begin(), ns.terminals[terminal].end());
  }
  std::sort(victims.begin(), victims.end());
  victims.erase(std::unique(victims.begin(), victims.end()), victims.end());
  victims.erase(std::remove(victims.begin(), victims.end(), net), victims.end());
  return true;
}

// After routing: widen each via to two cuts where the first listed second-cut
// position, and every cell between, is usable on both layers.
void Router::addSecondCuts(int net) {
  NetState& ns = nets_[net];
  for (Via& v : ns.vias) {
    int site = v.row * cols_ + v.col;
    for (const Offset& off : grid_.via(v.lower).secondCut) {
      int n = std::max(std::abs(off.dc), std::abs(off.dr));
      if (n == 0 || off.dc % n != 0 || off.dr % n != 0) continue;   // only straight or diagonal spans
      int c2 = v.col + off.dc, r2 = v.row + off.dr;
      if (!grid_.inside(c2, r2)) continue;
      int site2 = r2 * cols_ + c2;
      if (cut_[v.lower * plane_ + site2] != kNobody) continue;
      bool ok = viaSiteUsability(v.lower, site2, net, site, nullptr) == kFree;
      Via wide = v;
      wide.twoCut = true;
      wide.col2 = c2;
      wide.row2 = r2;
      std::vector<int> cells = padCells(wide);
      for (size_t i = 0; ok && i < cells.size(); ++i) {
        int cell = cells[i];
        if (occupant_[cell] == net) continue;
        if (occupant_[cell] != kNobody || cellUsability(cell, net, nullptr) != kFree) ok = false;
        // the wider pad must keep the pad spacing to other nets
        int l = layerOf(cell), c = colOf(cell), r = rowOf(cell);
        for (const auto& po : padConflicts_[l]) {
          if (!ok || !grid_.inside(c + po.dc, r + po.dr)) continue;
          int m = occupant_[cellAt(l, c + po.dc, r + po.dr)];
          if (m != kNobody && m != net) ok = false;
        }
        for (const auto& po : padPadConflicts_[l]) {
          if (!ok || !grid_.inside(c + po.dc, r + po.dr)) continue;
          int j = cellAt(l, c + po.dc, r + po.dr);
          if (pads_[j] && occupant_[j] != kNobody && occupant_[j] != net) ok = false;
        }
      }
      if (!ok) continue;
      for (int cell : padCells(v)) --pads_[cell];
      for (int cell : cells) {
        if (occupant_[cell] != net) {
          occupant_[cell] = net;
          ns.routeCells.push_back(cell);
        }
        ++pads_[cell];
      }
      cut_[v.lower * plane_ + site2] = net;
      v = wide;
      break;
    }
  }
}

Result Router::run() {
  const int count = static_cast<int>(requests_.size());
  // Short nets first: they have the fewest alternatives. Ties: more terminals
  // first, then request order, so the order is deterministic.
  std::vector<long> halfPerimeter(count);
  for (int n = 0; n < count; ++n) {
    int c0 = 1 << 30, c1 = -1, r0 = 1 << 30, r1 = -1;
    for (int cell : nets_[n].terminalCells) {
      c0 = std::min(c0, colOf(cell)); c1 = std::max(c1, colOf(cell));
      r0 = std::min(r0, rowOf(cell)); r1 = std::max(r1, rowOf(cell));
    }
    halfPerimeter[n] = (c1 - c0) + (r1 - r0);
  }
  std::vector<int> rank(count);
  std::vector<int> order(count);
  for (int n = 0; n < count; ++n) order[n] = n;
  std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
    if (halfPerimeter[a] != halfPerimeter[b]) return halfPerimeter[a] < halfPerimeter[b];
    return nets_[a].terminals.size() > nets_[b].terminals.size();
  });
  for (int i = 0; i < count; ++i) rank[order[i]] = i;
  auto byRank = [&](std::vector<int>& v) {
    std::sort(v.begin(), v.end(), [&](int a, int b) { return rank[a] < rank[b]; });
    v.erase(std::unique(v.begin(), v.end()), v.end());
  };

  std::vector<int> failed;
  for (int n : order) {
    if (nets_[n].terminals.size() == 1) { nets_[n].routed = true; continue; }
    if (exhausted_) {
      nets_[n].failure = limitMessage() + " before its turn";
      failed.push_back(n);
      continue;
    }
    if (!routeNet(n)) failed.push_back(n);
  }
  // Rip-up and reroute. A move (rip the nets in a failed net's way, route it,
  // reroute them) is kept only if all of them route; otherwise it is undone,
  // so rip-up never leaves fewer nets routed than before. Rounds stop at the
  // limit or when a whole round kept no move.
  std::vector<char> hopeless(count, 0);
  int round = 0;
  for (; round < options_.maxRipupRounds && !failed.empty() && !exhausted_; ++round) {
    bool improved = false;
    std::vector<int> stillFailed;
    for (int f : failed) {
      if (exhausted_) {   // the rest of this round is not tried
        stillFailed.push_back(f);
        continue;
      }
      std::vector<int> victims;
      if (!contestedRoute(f, victims)) {
        if (exhausted_) {
          stillFailed.push_back(f);
          continue;
        }
        nets_[f].failure += "; none even through other nets' wires (blockages, reservations or other "
                            "nets' pins cut it off)";
        hopeless[f] = 1;
        continue;
      }
      byRank(victims);
      std::string reason = nets_[f].failure;
      std::vector<NetState> saved;
      for (int v : victims) {
        saved.push_back(nets_[v]);
        ripUp(v);
      }
      bool kept = routeNet(f);
      for (size_t i = 0; kept && i < victims.size(); ++i) kept = routeNet(victims[i]);
      if (kept) {
        improved = true;
        continue;
      }
      ripUp(f);
      for (int v : victims) ripUp(v);
      for (size_t i = 0; i < victims.size(); ++i) restore(victims[i], saved[i]);
      nets_[f].failure = reason;
      stillFailed.push_back(f);
    }
    failed = stillFailed;
    if (!improved) {
      ++round;
      break;
    }
  }
  for (int f : failed) {
    if (exhausted_ && nets_[f].failure.find("work limit") == std::string::npos)
      nets_[f].failure += "; rip-up " + limitMessage();
    else if (!hopeless[f] && round > 0)
      nets_[f].failure += "; rip-up and reroute found no room (" + std::to_string(round) + " round" +
                          (round > 1 ? "s" : "") + ")";
  }

  if (options_.twoCutVias)
    for (int n = 0; n < count; ++n)
      if (nets_[n].routed) addSecondCuts(n);

  Result result;
  for (int n = 0; n < count; ++n) {
    const NetState& ns = nets_[n];
    NetResult out;
    out.name = requests_[n].name;
    out.routed = ns.routed;
    for (int cell : ns.terminalCells) out.cells.push_back(toCell(cell));
    for (int cell : ns.routeCells) out.cells.push_back(toCell(cell));
    for (const auto& s : ns.steps) out.steps.push_back({toCell(s.first), toCell(s.second)});
    out.vias = ns.vias;
    out.wirelength = static_cast<int>(out.steps.size());
    out.failure = ns.routed ? "" : ns.failure;
    result.nets.push_back(std::move(out));
  }
  return result;
}

}  // namespace

Result routeNets(const Grid& grid, const std::vector<NetRequest>& nets, const Options& options) {
  Router router(grid, nets, options);
  return router.run();
}

}  // namespace rotlay::route
