// Common Euler path search: IDA* over column sequences with a transposition table;
// the search picks the order and which n and p devices share a column together.
// See docs/euler.md for the method, its complexity and the heuristic fallback.
#include <algorithm>
#include <array>
#include <cstdint>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>
#include <unordered_map>

#include <boost/graph/adjacency_list.hpp>
#include <boost/pending/disjoint_sets.hpp>

#include "euler/euler.hpp"

namespace rotlay::euler {

namespace {

using Mask = std::uint64_t;
constexpr int kMaxDevicesPerSide = 64;   // one bit per device in a Mask
constexpr size_t kBoundCacheLimit = 1u << 22;   // remembered side bounds (~100 MB at most)
constexpr int kMaxNets = 2 * kMaxDevicesPerSide;   // two diffusion nets per device at most
using Cost = std::int64_t;

// One diffusion side as a Boost multigraph: vertices are nets, each edge carries
// its device index (parallel transistors are parallel edges).
struct SideGraph {
  using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS,
                                      boost::no_property, int>;
  using Edge = Graph::edge_descriptor;
  Graph graph;
  std::vector<int> netA, netB;   // per device
  Mask allDevices = 0;
  struct KeyHash {
    size_t operator()(const std::pair<Mask, int>& k) const {
      return std::hash<Mask>()(k.first) * 31u + static_cast<size_t>(k.second + 1);
    }
  };
  mutable std::unordered_map<std::pair<Mask, int>, int, KeyHash> boundCache;

  explicit SideGraph(const std::vector<Transistor>& devices) {
    std::map<std::string, int> ids;
    auto id = [&](const std::string& net) {
      auto it = ids.find(net);
      if (it != ids.end()) return it->second;
      int v = static_cast<int>(boost::add_vertex(graph));
      ids[net] = v;
      return v;
    };
    for (size_t d = 0; d < devices.size(); ++d) {
      netA.push_back(id(devices[d].a));
      netB.push_back(id(devices[d].b));
      boost::add_edge(netA.back(), netB.back(), static_cast<int>(d), graph);
    }
    allDevices = devices.size() >= 64 ? ~Mask{0} : (Mask{1} << devices.size()) - 1;
  }


  // Lower bound on the breaks still to come on this side, when the devices in
  // `used` are placed and the diffusion currently ends at `endNet` (-1: nothing
  // placed yet). A connected component with k odd-degree nets needs at least
  // max(1, k/2) trails; each trail but one that continues from endNet starts
  // with a break. Continuing is free only if endNet can start a trail of a
  // minimum cover: it is odd, or its component is Eulerian (k = 0).
  int lowerBound(Mask used, int endNet) const {
    // One side's state recurs under many states of the other side: remember it.
    const auto key = std::make_pair(used, endNet);
    auto hit = boundCache.find(key);
    if (hit != boundCache.end()) return hit->second;
    if (boundCache.size() > kBoundCacheLimit) boundCache.clear();   // bounded memory
    return boundCache[key] = computeLowerBound(used, endNet);
  }

  int computeLowerBound(Mask used, int endNet) const {
    // Hot path of the search (called for every node): the components of the
    // unplaced edges come from a union-find over fixed arrays, with no allocation
    // (Boost's connected_components on a filtered graph spent most of mux4s_1's time
    // allocating its colour map and stack).
    const int nv = static_cast<int>(boost::num_vertices(graph));
    std::array<int, kMaxNets> parent, rank, degree, odd;
    boost::disjoint_sets<int*, int*> sets(rank.data(), parent.data());
    for (int v = 0; v < nv; ++v) {
      sets.make_set(v);
      degree[v] = 0;
    }
    for (Mask rest = ~used & allDevices; rest; rest &= rest - 1) {
      const int d = __builtin_ctzll(rest);
      ++degree[netA[d]];
      ++degree[netB[d]];
      sets.union_set(netA[d], netB[d]);
    }
    // Per component root: odd-degree nets, and whether it has an edge at all.
    for (int v = 0; v < nv; ++v) odd[v] = -1;
    for (int v = 0; v < nv; ++v) {
      if (degree[v] == 0) continue;
      const int root = sets.find_set(v);
      if (odd[root] < 0) odd[root] = 0;
      odd[root] += degree[v] % 2;
    }
    int trails = 0;
    for (int v = 0; v < nv; ++v)
      if (odd[v] >= 0) trails += std::max(1, odd[v] / 2);
    if (trails == 0) return 0;
    bool continues = endNet < 0 ||
                     (degree[endNet] > 0 &&
                      (degree[endNet] % 2 == 1 || odd[sets.find_set(endNet)] == 0));
    return trails - (continues ? 1 : 0);
  }
};

// One possible column: an n device, a p device, or an allowed pair of both,
// with orientations. All of them are listed once, in tie-break order.
struct Choice {
  int label = -1;               // rank of the column label in sorted order
  int nDevice = -1, pDevice = -1;
  bool nFlipped = false, pFlipped = false;
};

struct State {
  Mask nUsed = 0, pUsed = 0;
  int nEnd = -1, pEnd = -1;   // net at the right end of each side's diffusion so far
  bool operator==(const State& o) const {
    return nUsed == o.nUsed && pUsed == o.pUsed && nEnd == o.nEnd && pEnd == o.pEnd;
  }
};

struct StateHash {
  size_t operator()(const State& s) const {
    size_t h = std::hash<Mask>()(s.nUsed);
    h = h * 1000003u ^ std::hash<Mask>()(s.pUsed);
    h = h * 1000003u ^ static_cast<size_t>(s.nEnd + 1);
    return h * 1000003u ^ static_cast<size_t>(s.pEnd + 1);
  }
};

struct SearchAborted {};

class Solver {
 public:
  Solver(const Problem& pr, long nodeLimit, long workLimit)
      : problem_(pr), nGraph_(pr.n), pGraph_(pr.p), nodeLimit_(nodeLimit), workLimit_(workLimit) {
    if (pr.n.size() > kMaxDevicesPerSide || pr.p.size() > kMaxDevicesPerSide)
      throw std::invalid_argument("more than " + std::to_string(kMaxDevicesPerSide) +
                                  " transistors on one side; split the cell");
    buildPairing();
    buildChoices();
    nTwin_ = previousTwins(pr.n);
    pTwin_ = previousTwins(pr.p);
    nAll_ = pr.n.size() == 64 ? ~Mask(0) : (Mask(1) << pr.n.size()) - 1;
    pAll_ = pr.p.size() == 64 ? ~Mask(0) : (Mask(1) << pr.p.size()) - 1;
    maxColumns_ = static_cast<Cost>(pr.n.size() + pr.p.size());
    std::map<std::string, int> pNet;
    for (size_t d = 0; d < pr.p.size(); ++d) {
      pNet[pr.p[d].a] = pGraph_.netA[d];
      pNet[pr.p[d].b] = pGraph_.netB[d];
    }
    nToPNet_.assign(boost::num_vertices(nGraph_.graph), -1);
    for (size_t d = 0; d < pr.n.size(); ++d) {
      auto a = pNet.find(pr.n[d].a), b = pNet.find(pr.n[d].b);
      if (a != pNet.end()) nToPNet_[nGraph_.netA[d]] = a->second;
      if (b != pNet.end()) nToPNet_[nGraph_.netB[d]] = b->second;
    }
  }

  Solution run() {
    Solution s;
    nLowerBound_ = nGraph_.lowerBound(0, -1);
    pLowerBound_ = pGraph_.lowerBound(0, -1);
    columnLowerBound_ = columnBound(State{});
    std::vector<Choice> order;
    // Phase 1 minimises breaks, then columns (a column costs less than a break:
    // there are never more than maxColumns_). Phase 2 keeps both and minimises
    // the boundaries carrying a break. Separate phases keep the iterative
    // deepening from stepping through every boundary count of every column count.
    const Cost wide = maxColumns_ + 1;
    try {
      setWeights(wide, 1, 0);
      order = deepen(lowerBound(State{}));
      s.method = "exact";
      s.optimal = true;
      const Cost phase1 = cost(order);
      setWeights(wide * wide, wide, 1);
      try {
        order = deepen(phase1 * wide + std::max(nLowerBound_, pLowerBound_));
      } catch (const SearchAborted&) {
        s.method = "exact breaks and columns (boundary tie-break stopped at " + limitHit() + ")";
      }
      // Phase 3 prefers aligned columns (an n and a p device on the same two nets,
      // e.g. the two halves of a transmission gate) to crossing ones, whose nets the
      // router must swap between the strips. It ranks below everything that costs
      // width, runs on a fresh node budget, and keeps phase 2's order if it stops.
      if (s.method == "exact") {
        const Cost phase2 = cost(order);
        std::vector<Choice> phase2Order = order;
        long spent = nodes_, spentWork = work_;
        nodes_ = 0;
        work_ = 0;
        setWeights(wide * wide * wide, wide * wide, wide, 1);
        try {
          order = deepen(phase2 * wide);
        } catch (const SearchAborted&) {
          order = phase2Order;
          s.notes.push_back("aligned-column tie-break stopped at " + limitHit());
        }
        nodes_ += spent;
        work_ += spentWork;
      }
    } catch (const SearchAborted&) {
      setWeights(wide * wide * wide, wide * wide, wide, 1);
      order = greedy();
      s.method = "greedy (exact search stopped at " + limitHit() + ")";
    }
    build(order, s);
    if (!s.optimal && s.nBreaks + s.pBreaks == nLowerBound_ + pLowerBound_ &&
        static_cast<int>(s.columns.size()) == columnLowerBound_)
      s.optimal = true;
    annotate(s);
    return s;
  }

 private:
  // Which budget stopped the search, for Solution::method.
  std::string limitHit() {
    std::string which = workHit_ ? "its work limit of " + std::to_string(workLimit_) + " column evaluations"
                                 : "its limit of " + std::to_string(nodeLimit_) + " nodes";
    workHit_ = false;
    return which;
  }

  void setWeights(Cost perBreak, Cost perColumn, Cost perBoundary, Cost perCrossing = 0) {
    breakWeight_ = perBreak;
    columnWeight_ = perColumn;
    boundaryWeight_ = perBoundary;
    crossingWeight_ = perCrossing;
    failed_.clear();   // failures are measured in the old units
  }

  // Iterative deepening from `threshold`; returns the first column sequence in
  // tie-break order whose cost is minimal.
  std::vector<Choice> deepen(Cost threshold) {
    for (;;) {
      nextThreshold_ = std::numeric_limits<Cost>::max();
      path_.clear();
      if (search(State{}, 0, threshold)) return path_;
      if (nextThreshold_ == std::numeric_limits<Cost>::max())
        throw std::logic_error("euler: search space exhausted without a solution");
      threshold = nextThreshold_;
    }
  }

  Cost cost(const std::vector<Choice>& order) const {
    State s;
    Cost total = 0;
    for (const Choice& ch : order) total += apply(ch, s);
    return total;
  }

  static std::string pairLabel(const std::string& ng, const std::string& pg) {
    return ng == pg ? ng : ng + "/" + pg;
  }

  // Allowed (n gate, p gate) column pairs: equal labels plus every declared pair.
  // partners_[d] is the mask of p devices that n device d may share a column with.
  void buildPairing() {
    std::set<std::string> nGates, pGates;
    for (const auto& t : problem_.n) nGates.insert(t.gate);
    for (const auto& t : problem_.p) pGates.insert(t.gate);
    for (const auto& [ng, pg] : problem_.pairs)
      if (!nGates.count(ng) || !pGates.count(pg))
        throw std::invalid_argument("pair " + ng + " " + pg + " names a gate with no device");
    std::set<std::pair<std::string, std::string>> allowed(problem_.pairs.begin(), problem_.pairs.end());
    for (const auto& g : nGates)
      if (pGates.count(g)) allowed.emplace(g, g);
    partners_.assign(problem_.n.size(), 0);
    for (size_t a = 0; a < problem_.n.size(); ++a)
      for (size_t b = 0; b < problem_.p.size(); ++b)
        if (allowed.count({problem_.n[a].gate, problem_.p[b].gate})) partners_[a] |= Mask(1) << b;
  }

  // Every column that can ever be placed, sorted in tie-break order: label,
  // n device (none first), n flip, p device (none first), p flip.
  void buildChoices() {
    struct Raw { std::string label; Choice ch; };
    std::vector<Raw> raw;
    const int nn = static_cast<int>(problem_.n.size()), np = static_cast<int>(problem_.p.size());
    for (int a = -1; a < nn; ++a)
      for (int b = -1; b < np; ++b) {
        if (a < 0 && b < 0) continue;
        if (a >= 0 && b >= 0 && !((partners_[a] >> b) & 1)) continue;
        std::string label = a < 0   ? problem_.p[b].gate
                            : b < 0 ? problem_.n[a].gate
                                    : pairLabel(problem_.n[a].gate, problem_.p[b].gate);
        for (int nf = 0; nf < (a < 0 ? 1 : 2); ++nf)
          for (int pf = 0; pf < (b < 0 ? 1 : 2); ++pf) raw.push_back({label, {-1, a, b, nf == 1, pf == 1}});
      }
    std::sort(raw.begin(), raw.end(), [](const Raw& x, const Raw& y) {
      return std::tie(x.label, x.ch.nDevice, x.ch.nFlipped, x.ch.pDevice, x.ch.pFlipped) <
             std::tie(y.label, y.ch.nDevice, y.ch.nFlipped, y.ch.pDevice, y.ch.pFlipped);
    });
    for (const Raw& r : raw) {
      if (labels_.empty() || labels_.back() != r.label) labels_.push_back(r.label);
      Choice ch = r.ch;
      ch.label = static_cast<int>(labels_.size()) - 1;
      all_.push_back(ch);
    }
  }

  // Devices with the same gate and the same two nets are interchangeable; only
  // the lowest-numbered unplaced one of such twins is ever tried.
  static std::vector<int> previousTwins(const std::vector<Transistor>& devices) {
    std::vector<int> twin(devices.size(), -1);
    std::map<std::tuple<std::string, std::string, std::string>, int> last;
    for (size_t d = 0; d < devices.size(); ++d) {
      const auto& t = devices[d];
      auto key = std::make_tuple(t.gate, std::min(t.a, t.b), std::max(t.a, t.b));
      auto it = last.find(key);
      if (it != last.end()) twin[d] = it->second;
      last[key] = static_cast<int>(d);
    }
    return twin;
  }

  static bool placeable(int device, Mask used, const std::vector<int>& twin) {
    if ((used >> device) & 1) return false;
    return twin[device] < 0 || ((used >> twin[device]) & 1);
  }

  // Maximum bipartite matching (Kuhn's augmenting paths on bit masks) between
  // the unplaced n and p devices under the allowed pairs.
  bool augment(int nd, Mask pFree, Mask& visited, std::vector<int>& owner) const {
    for (Mask cand = partners_[nd] & pFree & ~visited; cand; cand = partners_[nd] & pFree & ~visited) {
      int pd = __builtin_ctzll(cand);
      visited |= Mask(1) << pd;
      if (owner[pd] < 0 || augment(owner[pd], pFree, visited, owner)) {
        owner[pd] = nd;
        return true;
      }
    }
    return false;
  }

  // Columns still needed: each column holds at most one device a side and two
  // only if they pair, so >= nLeft + pLeft - (maximum matching of the rest).
  int columnBound(const State& s) const {
    const Mask nRest = nAll_ & ~s.nUsed, pRest = pAll_ & ~s.pUsed;
    std::vector<int> owner(problem_.p.size(), -1);
    int matched = 0;
    for (Mask m = nRest; m; m &= m - 1) {
      Mask visited = 0;
      matched += augment(__builtin_ctzll(m), pRest, visited, owner);
    }
    return __builtin_popcountll(nRest) + __builtin_popcountll(pRest) - matched;
  }

  Cost lowerBound(const State& s) const {
    int n = nGraph_.lowerBound(s.nUsed, s.nEnd);
    int p = pGraph_.lowerBound(s.pUsed, s.pEnd);
    // Each column boundary can carry at most one n and one p break.
    return static_cast<Cost>(n + p) * breakWeight_ + columnBound(s) * columnWeight_ +
           std::max(n, p) * boundaryWeight_;
  }

  // All columns that may come next, in tie-break order.
  std::vector<Choice> choices(const State& s) const {
    std::vector<Choice> out;
    for (const Choice& ch : all_) {
      if (ch.nDevice >= 0 && !placeable(ch.nDevice, s.nUsed, nTwin_)) continue;
      if (ch.pDevice >= 0 && !placeable(ch.pDevice, s.pUsed, pTwin_)) continue;
      out.push_back(ch);
    }
    return out;
  }

  // Applies a choice; returns its cost and whether each side breaks.
  Cost apply(const Choice& ch, State& s, bool* nBreak = nullptr, bool* pBreak = nullptr) const {
    bool nb = false, pb = false;
    if (ch.nDevice >= 0) {
      int left = ch.nFlipped ? nGraph_.netB[ch.nDevice] : nGraph_.netA[ch.nDevice];
      nb = s.nEnd >= 0 && left != s.nEnd;
      s.nEnd = ch.nFlipped ? nGraph_.netA[ch.nDevice] : nGraph_.netB[ch.nDevice];
      s.nUsed |= Mask(1) << ch.nDevice;
    }
    if (ch.pDevice >= 0) {
      int left = ch.pFlipped ? pGraph_.netB[ch.pDevice] : pGraph_.netA[ch.pDevice];
      pb = s.pEnd >= 0 && left != s.pEnd;
      s.pEnd = ch.pFlipped ? pGraph_.netA[ch.pDevice] : pGraph_.netB[ch.pDevice];
      s.pUsed |= Mask(1) << ch.pDevice;
    }
    if (nBreak) *nBreak = nb;
    if (pBreak) *pBreak = pb;
    bool crossing = false;
    if (ch.nDevice >= 0 && ch.pDevice >= 0) {
      int nl = ch.nFlipped ? nGraph_.netB[ch.nDevice] : nGraph_.netA[ch.nDevice];
      int nr = ch.nFlipped ? nGraph_.netA[ch.nDevice] : nGraph_.netB[ch.nDevice];
      int pl = ch.pFlipped ? pGraph_.netB[ch.pDevice] : pGraph_.netA[ch.pDevice];
      int pr = ch.pFlipped ? pGraph_.netA[ch.pDevice] : pGraph_.netB[ch.pDevice];
      crossing = nToPNet_[nl] != pl || nToPNet_[nr] != pr;
    }
    // Breaks dominate columns, columns dominate boundaries, boundaries crossings (see run()).
    return (nb + pb) * breakWeight_ + columnWeight_ + ((nb || pb) ? boundaryWeight_ : 0) +
           (crossing ? crossingWeight_ : 0);
  }

  // Depth-first search for a completion with total cost <= threshold; tries
  // columns in tie-break order, so the first completion found is the preferred one.
  bool search(const State& s, Cost spent, Cost threshold) {
    if (s.nUsed == nAll_ && s.pUsed == pAll_) return true;
    if (++nodes_ > nodeLimit_) throw SearchAborted{};
    work_ += static_cast<long>(all_.size() + 16 * (problem_.n.size() + problem_.p.size()));
    if (work_ > workLimit_) {
      workHit_ = true;
      throw SearchAborted{};
    }
    const Cost allowance = threshold - spent;
    auto known = failed_.find(s);
    if (known != failed_.end() && known->second >= allowance) {
      nextThreshold_ = std::min(nextThreshold_, spent + known->second + 1);
      return false;
    }
    const Cost bound = lowerBound(s);
    if (bound > allowance) {
      nextThreshold_ = std::min(nextThreshold_, spent + bound);
      return false;
    }
    for (const Choice& ch : choices(s)) {
      State next = s;
      Cost step = apply(ch, next);
      if (step > allowance) {
        nextThreshold_ = std::min(nextThreshold_, spent + step);
        continue;
      }
      path_.push_back(ch);
      if (search(next, spent + step, threshold)) return true;
      path_.pop_back();
    }
    Cost& entry = failed_[s];   // no completion within this allowance
    entry = std::max(entry, allowance);
    return false;
  }

  // Fallback for cells too large for the exact search: one column at a time,
  // the one minimising (its cost + lower bound of the rest), ties by order.
  std::vector<Choice> greedy() const {
    std::vector<Choice> order;
    State s;
    while (!(s.nUsed == nAll_ && s.pUsed == pAll_)) {
      Cost best = std::numeric_limits<Cost>::max();
      Choice bestChoice;
      State bestState;
      for (const Choice& ch : choices(s)) {
        State next = s;
        Cost f = apply(ch, next) + lowerBound(next);
        if (f < best) {
          best = f;
          bestChoice = ch;
          bestState = next;
        }
      }
      order.push_back(bestChoice);
      s = bestState;
    }
    return order;
  }

  void build(const std::vector<Choice>& order, Solution& s) const {
    State st;
    for (const Choice& ch : order) {
      Column col;
      col.label = labels_[ch.label];
      col.n = {ch.nDevice, ch.nFlipped};
      col.p = {ch.pDevice, ch.pFlipped};
      apply(ch, st, &col.breakBeforeN, &col.breakBeforeP);
      s.nBreaks += col.breakBeforeN;
      s.pBreaks += col.breakBeforeP;
      s.columns.push_back(col);
    }
  }

  void annotate(Solution& s) const {
    if (s.nBreaks + s.pBreaks == 0) {
      s.notes.push_back("common Euler path: both diffusion strips unbroken");
    } else {
      s.notes.push_back("no common Euler path: " + std::to_string(s.nBreaks) + " break(s) on n, " +
                        std::to_string(s.pBreaks) + " on p");
      s.notes.push_back("odd-degree bound per side alone: n >= " + std::to_string(nLowerBound_) +
                        ", p >= " + std::to_string(pLowerBound_));
    }
    s.notes.push_back("columns: " + std::to_string(s.columns.size()) + " (matching bound " +
                      std::to_string(columnLowerBound_) + ")");
    std::string oneSided;
    for (const Column& c : s.columns)
      if (c.n.device < 0 || c.p.device < 0)
        oneSided += " " + c.label + (c.n.device < 0 ? "(p only)" : "(n only)");
    if (!oneSided.empty()) s.notes.push_back("one-sided column(s):" + oneSided);
    if (s.method == "exact") s.notes.push_back("search nodes: " + std::to_string(nodes_));
  }

  const Problem& problem_;
  SideGraph nGraph_, pGraph_;
  long nodeLimit_;
  std::vector<Mask> partners_;        // per n device: the p devices it may pair with
  std::vector<std::string> labels_;   // column labels, sorted
  std::vector<Choice> all_;           // every possible column, in tie-break order
  std::vector<int> nTwin_, pTwin_;
  Cost maxColumns_ = 0;
  Cost breakWeight_ = 1, columnWeight_ = 0, boundaryWeight_ = 0, crossingWeight_ = 0;
  std::vector<int> nToPNet_;   // n-graph net id -> p-graph net id of the same name (-1: none)
  Mask nAll_ = 0, pAll_ = 0;
  int nLowerBound_ = 0, pLowerBound_ = 0, columnLowerBound_ = 0;
  long nodes_ = 0;
  // Work of the search: columns considered, summed over the nodes. A node of a big
  // cell costs far more than one of a small cell (every device pair is a column), so
  // the node cap alone does not bound the time; this does.
  long work_ = 0, workLimit_;
  bool workHit_ = false;
  Cost nextThreshold_ = 0;
  std::vector<Choice> path_;
  std::unordered_map<State, Cost, StateHash> failed_;
};

}  // namespace

Solution solve(const Problem& problem, long nodeLimit, long workLimit) {
  if (problem.n.empty() && problem.p.empty()) return Solution{{}, 0, 0, true, "exact", {}};
  return Solver(problem, nodeLimit, workLimit).run();
}

Solution solve(const Problem& problem, long nodeLimit) { return solve(problem, nodeLimit, kSearchWorkLimit); }

Solution solve(const Problem& problem) { return solve(problem, kDefaultNodeLimit); }

}  // namespace rotlay::euler
