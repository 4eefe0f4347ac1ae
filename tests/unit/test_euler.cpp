// Gate ordering: every case in tests/cases/euler/ is solved, checked as a path
// cover of both graphs, compared with its stated optimum and, when small, with an
// exhaustive search over all column orders and device orientations.
#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "check.hpp"
#include "common/diag.hpp"
#include "euler/euler.hpp"

namespace fs = std::filesystem;
using namespace rotlay;
using namespace rotlay::euler;

namespace {

std::vector<std::string> graphFiles(const fs::path& dir) {
  std::vector<std::string> out;
  for (const auto& entry : fs::directory_iterator(dir))
    if (entry.is_regular_file() && entry.path().extension() == ".graph") out.push_back(entry.path().string());
  std::sort(out.begin(), out.end());
  return out;
}

// The `# expect breaks: n=K p=M` comment of a case; false if it has none.
bool expectedBreaks(const std::string& path, int& n, int& p) {
  for (const auto& line : readTextLines(path))
    if (std::sscanf(line.comment.c_str(), "expect breaks: n=%d p=%d", &n, &p) == 2) return true;
  return false;
}

// The `# expect columns: N` comment of a case; false if it has none.
bool expectedColumns(const std::string& path, int& columns) {
  for (const auto& line : readTextLines(path))
    if (std::sscanf(line.comment.c_str(), "expect columns: %d", &columns) == 1) return true;
  return false;
}

// The pairing rule, written out independently of the solver: an n gate and a p
// gate may share a column if they are equal or declared by a `pair` line.
struct Pairing {
  std::set<std::pair<std::string, std::string>> declared;
  explicit Pairing(const Problem& pr) : declared(pr.pairs.begin(), pr.pairs.end()) {}
  bool allowed(const std::string& ng, const std::string& pg) const {
    return ng == pg || declared.count({ng, pg}) > 0;
  }
};

// Checks that `s` is a legal column sequence for `pr` (every device once, paired
// columns only under the pairing rule, labels as documented) and that its
// reported breaks are the ones its placements produce.
void checkValid(const Problem& pr, const Solution& s, const std::string& name) {
  Pairing pairing(pr);
  std::vector<int> nSeen(pr.n.size(), 0), pSeen(pr.p.size(), 0);
  std::string nEnd, pEnd;
  int nBreaks = 0, pBreaks = 0;
  bool ok = true;
  for (const Column& c : s.columns) {
    if (c.n.device < 0 && c.p.device < 0) { ok = false; continue; }
    if (c.n.device >= static_cast<int>(pr.n.size()) || c.p.device >= static_cast<int>(pr.p.size())) {
      ok = false;
      continue;
    }
    const std::string ng = c.n.device >= 0 ? pr.n[c.n.device].gate : "";
    const std::string pg = c.p.device >= 0 ? pr.p[c.p.device].gate : "";
    std::string label = ng.empty() ? pg : pg.empty() || ng == pg ? ng : ng + "/" + pg;
    if (!ng.empty() && !pg.empty() && !pairing.allowed(ng, pg)) ok = false;
    if (c.label != label) ok = false;
    if (c.n.device >= 0) {
      ++nSeen[c.n.device];
      auto nets = placedNets(pr, true, c.n);
      bool brk = !nEnd.empty() && nets.first != nEnd;
      if (brk != c.breakBeforeN) ok = false;
      nBreaks += brk;
      nEnd = nets.second;
    } else if (c.breakBeforeN) {
      ok = false;
    }
    if (c.p.device >= 0) {
      ++pSeen[c.p.device];
      auto nets = placedNets(pr, false, c.p);
      bool brk = !pEnd.empty() && nets.first != pEnd;
      if (brk != c.breakBeforeP) ok = false;
      pBreaks += brk;
      pEnd = nets.second;
    } else if (c.breakBeforeP) {
      ok = false;
    }
  }
  for (int seen : nSeen) ok = ok && seen == 1;
  for (int seen : pSeen) ok = ok && seen == 1;
  if (!ok) std::cerr << name << ": not a valid path cover / column sequence\n";
  CHECK(ok);
  CHECK_EQ(nBreaks, s.nBreaks);
  CHECK_EQ(pBreaks, s.pBreaks);
}

// Fewest breaks of one side's device sequence over all 2^k orientations.
int fewestBreaks(const std::vector<Transistor>& side, const std::vector<int>& seq) {
  int best = 1 << 30;
  for (unsigned flips = 0; flips < (1u << seq.size()); ++flips) {
    int breaks = 0;
    std::string end;
    for (size_t i = 0; i < seq.size(); ++i) {
      const Transistor& t = side[seq[i]];
      bool flipped = (flips >> i) & 1;
      const std::string& left = flipped ? t.b : t.a;
      if (i > 0 && left != end) ++breaks;
      end = flipped ? t.a : t.b;
    }
    best = std::min(best, breaks);
  }
  return best;
}

// Every device order of one side (all permutations, each with its best
// orientation): the fewest breaks, and the gate sequences of the orders reaching it.
struct SideOrders {
  int fewest = 1 << 30;
  std::set<std::vector<std::string>> gateSequences;
  explicit SideOrders(const std::vector<Transistor>& side) {
    std::vector<int> seq(side.size());
    for (size_t i = 0; i < seq.size(); ++i) seq[i] = static_cast<int>(i);
    long sampled = 0;
    do {
      // Fewest breaks of this order over all orientations: best[f] = fewest
      // breaks so far with the latest device flipped (f = 1) or not.
      int best[2] = {0, 0};
      for (size_t i = 1; i < seq.size(); ++i) {
        const Transistor &prev = side[seq[i - 1]], &t = side[seq[i]];
        int next[2];
        for (int f = 0; f < 2; ++f) {
          const std::string& left = f ? t.b : t.a;
          next[f] = std::min(best[0] + (prev.b != left), best[1] + (prev.a != left));
        }
        best[0] = next[0];
        best[1] = next[1];
      }
      int b = std::min(best[0], best[1]);
      if (++sampled % 97 == 0) CHECK_EQ(b, fewestBreaks(side, seq));   // the DP against all 2^k flips
      if (b > fewest) continue;
      if (b < fewest) { fewest = b; gateSequences.clear(); }
      std::vector<std::string> gates;
      for (int d : seq) gates.push_back(side[d].gate);
      gateSequences.insert(gates);
    } while (std::next_permutation(seq.begin(), seq.end()));
  }
};

// Exhaustive optimum over all column sequences, with no pruning by the solver's
// rules. A column sequence is an n device order, a p device order and a merge of
// the two in which some n and p devices share a column; its breaks are those of
// its n order plus those of its p order, whatever the merge. So the fewest
// breaks are the two sides' minima (over every permutation and orientation), and
// the fewest columns at that break count are Nn + Np - the most shared columns of
// any merge of a minimal n order with a minimal p order. mostShared() goes
// through every merge of two sequences: each step places the next n device alone,
// the next p device alone, or both in one column if their gates may pair (the
// recursion is memoised on the two positions, which fixes its result).
struct BruteForce {
  int nBreaks = 0, pBreaks = 0, columns = 0;
  explicit BruteForce(const Problem& pr) {
    Pairing pairing(pr);
    SideOrders n(pr.n), p(pr.p);
    nBreaks = pr.n.empty() ? 0 : n.fewest;
    pBreaks = pr.p.empty() ? 0 : p.fewest;
    int shared = 0;
    for (const auto& ns : n.gateSequences)
      for (const auto& ps : p.gateSequences) shared = std::max(shared, mostShared(pairing, ns, ps));
    columns = static_cast<int>(pr.n.size() + pr.p.size()) - shared;
  }
  static int mostShared(const Pairing& pairing, const std::vector<std::string>& ns,
                        const std::vector<std::string>& ps) {
    std::vector<std::vector<int>> memo(ns.size() + 1, std::vector<int>(ps.size() + 1, -1));
    std::function<int(size_t, size_t)> merge = [&](size_t i, size_t j) -> int {
      if (i == ns.size() || j == ps.size()) return 0;
      int& m = memo[i][j];
      if (m >= 0) return m;
      m = std::max(merge(i + 1, j), merge(i, j + 1));
      if (pairing.allowed(ns[i], ps[j])) m = std::max(m, 1 + merge(i + 1, j + 1));
      return m;
    };
    return merge(0, 0);
  }
};

// Fewest breaks of a given label order, for cases where every label names one device a side.
int breaksOfOrder(const Problem& pr, const std::vector<std::string>& labels) {
  std::vector<int> nSeq, pSeq;
  for (const auto& l : labels) {
    for (size_t d = 0; d < pr.n.size(); ++d) if (pr.n[d].gate == l) nSeq.push_back(d);
    for (size_t d = 0; d < pr.p.size(); ++d) if (pr.p[d].gate == l) pSeq.push_back(d);
  }
  if (nSeq.size() != pr.n.size() || pSeq.size() != pr.p.size()) return -1;
  return fewestBreaks(pr.n, nSeq) + fewestBreaks(pr.p, pSeq);
}

std::string runCommand(const std::string& path, int& status, std::string& errors) {
  std::ostringstream out, err;
  auto* oldOut = std::cout.rdbuf(out.rdbuf());
  auto* oldErr = std::cerr.rdbuf(err.rdbuf());
  status = eulerCommand(path);
  std::cout.rdbuf(oldOut);
  std::cerr.rdbuf(oldErr);
  errors = err.str();
  return out.str();
}

std::vector<std::string> lastLines(const std::string& text, size_t count) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  if (lines.size() > count) lines.erase(lines.begin(), lines.end() - count);
  return lines;
}

// Under the sanitizers (flow/sanitize) every search runs some 30 times slower: the two
// cases of more than 24 devices (millions of nodes) then run on a budget of 10^5
// nodes, which takes the abort and fallback paths instead, and are checked for
// validity only; the determinism re-solve is skipped.
#if defined(__SANITIZE_ADDRESS__)
constexpr bool kSanitized = true;
#else
constexpr bool kSanitized = false;
#endif
constexpr long kSanitizedNodes = 100000;
bool heavy(const Problem& pr) { return kSanitized && pr.n.size() + pr.p.size() > 24; }

void testCases(const fs::path& dir) {
  auto files = graphFiles(dir);
  CHECK(files.size() >= 20);
  int bruteForced = 0, withColumns = 0;
  for (const auto& file : files) {
    const std::string name = fs::path(file).filename().string();
    int wantN = -1, wantP = -1;
    bool stated = expectedBreaks(file, wantN, wantP);
    if (!stated) std::cerr << name << ": no '# expect breaks: n=.. p=..' line\n";
    CHECK(stated);
    Problem pr = parseGraph(file);
    if (heavy(pr)) {
      Solution budget = solve(pr, kSanitizedNodes);
      checkValid(pr, budget, name + " (node budget)");
      ++withColumns;
      std::cout << name << ": sanitized build, " << kSanitizedNodes << " nodes: " << budget.method << "\n";
      continue;
    }
    Solution s = solve(pr);
    checkValid(pr, s, name);
    int wantColumns = -1;
    if (expectedColumns(file, wantColumns)) {
      ++withColumns;
      if (static_cast<int>(s.columns.size()) != wantColumns)
        std::cerr << name << ": got " << s.columns.size() << " columns, expected " << wantColumns
                  << " (order " << formatOrder(s) << ")\n";
      CHECK_EQ(static_cast<int>(s.columns.size()), wantColumns);
    }
    if (s.nBreaks != wantN || s.pBreaks != wantP)
      std::cerr << name << ": got n=" << s.nBreaks << " p=" << s.pBreaks << ", expected n=" << wantN
                << " p=" << wantP << " (order " << formatOrder(s) << ")\n";
    CHECK_EQ(s.nBreaks, wantN);
    CHECK_EQ(s.pBreaks, wantP);
    CHECK(s.optimal);
    CHECK_EQ(s.method, std::string("exact"));
    if (!kSanitized) {
      Solution again = solve(pr);   // deterministic
      CHECK_EQ(formatOrder(again), formatOrder(s));
    }
    if (pr.n.size() <= 8 && pr.p.size() <= 8) {
      ++bruteForced;
      BruteForce best(pr);
      if (best.nBreaks != s.nBreaks || best.pBreaks != s.pBreaks ||
          best.columns != static_cast<int>(s.columns.size()))
        std::cerr << name << ": brute force finds n=" << best.nBreaks << " p=" << best.pBreaks << " in "
                  << best.columns << " columns\n";
      CHECK_EQ(s.nBreaks, best.nBreaks);
      CHECK_EQ(s.pBreaks, best.pBreaks);
      CHECK_EQ(static_cast<int>(s.columns.size()), best.columns);
    }
  }
  CHECK_EQ(withColumns, static_cast<int>(files.size()));   // every case here states its columns
  std::cout << files.size() << " cases (" << withColumns << " with a column count), " << bruteForced
            << " confirmed by brute force\n";
}

void testSeedOrder(const fs::path& dir) {
  Problem pr = parseGraph((dir / "complex5_seed.graph").string());
  CHECK_EQ(breaksOfOrder(pr, {"E", "D", "A", "B", "C"}), 0);   // the textbook's common path
  CHECK_EQ(breaksOfOrder(pr, {"A", "D", "E", "B", "C"}), 1);   // p: Y-p2-p1-VDD | Y-p3-VDD
}

void testCommand(const fs::path& dir) {
  int status = -1;
  std::string errors;
  auto out = runCommand((dir / "no_common_path.graph").string(), status, errors);
  CHECK_EQ(status, 0);
  auto last = lastLines(out, 3);
  CHECK_EQ(last.size(), 3u);
  if (last.size() == 3) {
    CHECK_EQ(last[0], std::string("columns: 4"));
    CHECK_EQ(last[1], std::string("order: A C B A"));
    CHECK_EQ(last[2], std::string("breaks: n=0 p=0"));
  }
  out = runCommand((dir / "tg_mux2_inverter.graph").string(), status, errors);
  last = lastLines(out, 3);
  CHECK_EQ(status, 0);
  CHECK_EQ(last.size(), 3u);
  if (last.size() == 3) {
    CHECK_EQ(last[0], std::string("columns: 3"));
    CHECK_EQ(last[1], std::string("order: S | S/S_B S_B/S"));   // aligned transmission gates
    CHECK_EQ(last[2], std::string("breaks: n=1 p=1"));
  }
  const std::string bad = (dir / "bad" / "self_loop.graph").string();
  out = runCommand(bad, status, errors);
  CHECK_EQ(status, 2);
  CHECK(errors.find(bad + ":4:") != std::string::npos);
}

void testOneSidedColumns(const fs::path& dir) {
  Problem pr = parseGraph((dir / "tristate_inv.graph").string());
  Solution s = solve(pr);
  CHECK_EQ(s.columns.size(), 3u);
  int nOnly = 0, pOnly = 0;
  for (const Column& c : s.columns) {
    nOnly += c.p.device < 0;
    pOnly += c.n.device < 0;
  }
  CHECK_EQ(nOnly, 1);
  CHECK_EQ(pOnly, 1);
  CHECK_EQ(formatOrder(s), std::string("A EN EN_B"));
  Problem paired = parseGraph((dir / "tristate_inv_paired.graph").string());
  CHECK_EQ(formatOrder(solve(paired)), std::string("A EN/EN_B"));
}

// The n device and p device of `gate` between `net` and a rail share one column.
bool inverterPaired(const Problem& pr, const Solution& s, const std::string& gate, const std::string& net) {
  auto isInverter = [&](const Transistor& t) {
    return t.gate == gate && (t.a == net || t.b == net) &&
           (t.a == "VGND" || t.b == "VGND" || t.a == "VPWR" || t.b == "VPWR");
  };
  for (const Column& c : s.columns)
    if (c.n.device >= 0 && c.p.device >= 0 && isInverter(pr.n[c.n.device]) && isInverter(pr.p[c.p.device]))
      return true;
  return false;
}

// Pairing is additive: equal labels still pair when a label is also declared in a pair.
void testAdditivePairing(const fs::path& dir) {
  Problem mux2 = parseGraph((dir / "tg_mux2_inverter.graph").string());
  CHECK_EQ(mux2.pairs.size(), 2u);
  Solution s2 = solve(mux2);
  CHECK(inverterPaired(mux2, s2, "S", "S_B"));
  for (const Column& c : s2.columns) CHECK(c.n.device >= 0 && c.p.device >= 0);   // no one-sided column

  Problem mux4 = parseGraph((dir / "tg_mux4_inverters.graph").string());
  Solution s4 = solve(mux4);
  CHECK(inverterPaired(mux4, s4, "S0", "S0_B"));
  CHECK(inverterPaired(mux4, s4, "S1", "S1_B"));
  CHECK_EQ(s4.columns.size(), 8u);

  // A declared pair only adds: with `pair S S_B` alone the S_B/S_B columns stay possible.
  Problem one = parseGraph((dir / "tg_mux2_one_pair.graph").string());
  CHECK_EQ(solve(one).columns.size(), 2u);

  // Both kinds at once: the enable inverter needs EN/EN, the tri-state stack EN/EN_B.
  // Declared pairs alone (the old rule) or equal labels alone each leave 4 columns.
  Problem tri = parseGraph((dir / "tristate_inv_inverter.graph").string());
  Solution st = solve(tri);
  CHECK_EQ(st.columns.size(), 3u);
  int mixed = 0;   // an EN/EN_B column: the declared pair is used, next to an EN/EN one
  for (const Column& c : st.columns) mixed += c.label == "EN/EN_B";
  CHECK_EQ(mixed, 1);
  Problem triBare = tri;
  triBare.pairs.clear();
  CHECK_EQ(solve(triBare).columns.size(), 4u);

  // Repeated pairs in a Problem built in code (as the leaf generator does) are harmless.
  Problem twice = mux2;
  twice.pairs.insert(twice.pairs.end(), mux2.pairs.begin(), mux2.pairs.end());
  CHECK_EQ(formatOrder(solve(twice)), formatOrder(s2));
}

void testFallback(const fs::path& dir) {
  Problem pr = parseGraph((dir / "mirror_adder.graph").string());
  Solution exact = heavy(pr) ? solve(pr, kSanitizedNodes) : solve(pr);
  Solution quick = solve(pr, 1);   // node budget exhausted at once: greedy order
  checkValid(pr, quick, "mirror_adder (greedy)");
  CHECK(quick.method.rfind("greedy", 0) == 0);
  // Breaks decouple by side (any device may stand alone) and the per-side bound is
  // exact, so even the greedy order keeps the fewest breaks; only columns may grow.
  CHECK_EQ(quick.nBreaks, exact.nBreaks);
  CHECK_EQ(quick.pBreaks, exact.pBreaks);
  CHECK(quick.columns.size() >= exact.columns.size());
  // The second budget (column evaluations) stops the search too, and says so.
  Solution worked = solve(pr, kDefaultNodeLimit, 1000);
  checkValid(pr, worked, "mirror_adder (work limit)");
  CHECK(worked.method.find("greedy (exact search stopped at its work limit of 1000") == 0);
  CHECK(quick.method.find("its limit of 1 nodes") != std::string::npos);
  CHECK_EQ(worked.nBreaks, exact.nBreaks);
}

void testBadCases(const fs::path& dir) {
  const std::map<std::string, int> expectedLine = {
      {"empty.graph", 1},          {"comments_only.graph", 1},     {"unknown_keyword.graph", 3},
      {"wrong_arity.graph", 2},    {"pair_absent_gate.graph", 3},  {"pair_absent_n_gate.graph", 1},
      {"self_loop.graph", 4},      {"pair_duplicate.graph", 7},        {"pair_arity.graph", 2},
  };
  auto files = graphFiles(dir / "bad");
  CHECK_EQ(files.size(), expectedLine.size());
  for (const auto& file : files) {
    const std::string name = fs::path(file).filename().string();
    auto want = expectedLine.find(name);
    CHECK(want != expectedLine.end());   // every bad case has its line listed here
    if (want == expectedLine.end()) { std::cerr << "unlisted bad case " << name << "\n"; continue; }
    bool thrown = false;
    try {
      parseGraph(file);
    } catch (const InputError& e) {
      thrown = true;
      CHECK_EQ(e.file, file);
      if (e.line != want->second) std::cerr << name << ": " << e.what() << "\n";
      CHECK_EQ(e.line, want->second);
    }
    if (!thrown) std::cerr << name << ": no InputError\n";
    CHECK(thrown);
  }
  bool missing = false;
  try {
    parseGraph((dir / "bad" / "no_such_file.graph").string());
  } catch (const InputError& e) {
    missing = e.line == 0;
  }
  CHECK(missing);
}

}  // namespace

TEST_MAIN({
  const fs::path dir = fs::path(testing::sourceDir()) / "tests" / "cases" / "euler";
  testCases(dir);
  testSeedOrder(dir);
  testCommand(dir);
  testOneSidedColumns(dir);
  testAdditivePairing(dir);
  testFallback(dir);
  testBadCases(dir);
})
