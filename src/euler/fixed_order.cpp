// A designer's column order (the `order` line of a stick file) turned into a column
// assignment: which device of each side sits in each column, and which way round.
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "euler/euler.hpp"

namespace rotlay::euler {

Solution solveFixedOrder(const Problem& pr, const std::string& order) {
  // Parse "A0 S_B/S | S/S_B A1": labels, with '|' marking the expected breaks.
  std::vector<std::string> labels;
  std::vector<bool> breakBefore;
  {
    std::istringstream in(order);
    std::string w;
    bool pending = false;
    while (in >> w) {
      if (w == "|") {
        if (labels.empty() || pending) throw std::invalid_argument("misplaced '|' in order '" + order + "'");
        pending = true;
        continue;
      }
      labels.push_back(w);
      breakBefore.push_back(pending);
      pending = false;
    }
    if (pending || labels.empty()) throw std::invalid_argument("order '" + order + "' ends with '|' or is empty");
  }
  std::set<std::pair<std::string, std::string>> allowed(pr.pairs.begin(), pr.pairs.end());
  // Options of one label: (n gate, p gate), "" for an empty side.
  auto options = [&](const std::string& label) {
    std::vector<std::pair<std::string, std::string>> o;
    auto slash = label.find('/');
    if (slash != std::string::npos) {
      std::string ng = label.substr(0, slash), pg = label.substr(slash + 1);
      if (!allowed.count({ng, pg})) throw std::invalid_argument("column " + label + " pairs undeclared gates");
      o.push_back({ng, pg});
    } else {
      o.push_back({label, label});
      o.push_back({label, ""});
      o.push_back({"", label});
    }
    return o;
  };
  const size_t N = labels.size();
  std::vector<bool> nUsed(pr.n.size()), pUsed(pr.p.size());
  std::vector<Column> cur(N), best;
  long bestCost = std::numeric_limits<long>::max();
  long steps = 0;   // placements tried: the search is exponential in the worst case
  // cost: breaks first, then columns whose n and p nets differ
  std::function<void(size_t, std::string, std::string, long)> dfs = [&](size_t i, std::string nEnd, std::string pEnd,
                                                                       long cost) {
    if (cost >= bestCost) return;
    if (++steps > kFixedOrderStepLimit)
      throw std::invalid_argument("order '" + order + "': gave up after " + std::to_string(kFixedOrderStepLimit) +
                                  " placements (too many ways to read it; name the columns more precisely)");
    if (i == N) {
      for (bool u : nUsed)
        if (!u) return;
      for (bool u : pUsed)
        if (!u) return;
      bestCost = cost;
      best = cur;
      return;
    }
    for (const auto& [ng, pg] : options(labels[i])) {
      // candidate placements per side: (device, flipped) or none
      auto cands = [&](const std::vector<Transistor>& devs, std::vector<bool>& used, const std::string& gate) {
        std::vector<Placed> c;
        if (gate.empty()) {
          c.push_back(Placed{});
          return c;
        }
        std::set<std::tuple<std::string, std::string>> seen;   // twins are interchangeable
        for (size_t d = 0; d < devs.size(); ++d) {
          if (used[d] || devs[d].gate != gate) continue;
          auto key = std::make_tuple(std::min(devs[d].a, devs[d].b), std::max(devs[d].a, devs[d].b));
          if (!seen.insert(key).second) continue;
          c.push_back(Placed{static_cast<int>(d), false});
          c.push_back(Placed{static_cast<int>(d), true});
        }
        return c;
      };
      for (const Placed& np : cands(pr.n, nUsed, ng))
        for (const Placed& pp : cands(pr.p, pUsed, pg)) {
          if (np.device < 0 && pp.device < 0) continue;
          long add = 0;
          std::string ne = nEnd, pe = pEnd;
          Column col;
          col.label = labels[i];
          col.n = np;
          col.p = pp;
          std::pair<std::string, std::string> nn, pn;
          if (np.device >= 0) {
            nn = placedNets(pr, true, np);
            col.breakBeforeN = !nEnd.empty() && nn.first != nEnd;
            ne = nn.second;
          }
          if (pp.device >= 0) {
            pn = placedNets(pr, false, pp);
            col.breakBeforeP = !pEnd.empty() && pn.first != pEnd;
            pe = pn.second;
          }
          if ((col.breakBeforeN || col.breakBeforeP) != breakBefore[i]) continue;   // '|' must match
          add += 1000L * (col.breakBeforeN + col.breakBeforeP);
          if (np.device >= 0 && pp.device >= 0 && nn != pn) add += 1;
          if (np.device >= 0) nUsed[np.device] = true;
          if (pp.device >= 0) pUsed[pp.device] = true;
          cur[i] = col;
          dfs(i + 1, ne, pe, cost + add);
          if (np.device >= 0) nUsed[np.device] = false;
          if (pp.device >= 0) pUsed[pp.device] = false;
        }
    }
  };
  dfs(0, "", "", 0);
  if (best.empty())
    throw std::invalid_argument("order '" + order + "' places no valid path cover of the devices (or its '|' marks are not where the strips break)");
  Solution s;
  s.columns = best;
  for (const auto& c : best) {
    s.nBreaks += c.breakBeforeN;
    s.pBreaks += c.breakBeforeP;
  }
  s.method = "fixed order";
  return s;
}

}  // namespace rotlay::euler
