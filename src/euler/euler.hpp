// Gate ordering from a common Euler path of the pull-down (n) and pull-up (p) graphs.
//
// Nodes are nets, edges are transistors labelled by their gate. A column of the
// cell carries one n edge, one p edge, or one of each whose gate labels may pair:
// equal labels always may, and so may every (n gate, p gate) declared with
// `pair ngate pgate` (pairs add to the equal-label rule, they replace nothing).
// Walking the columns left to right, each side's devices form diffusion runs; a
// break falls between two consecutive devices of a side when the right-hand net
// of the first differs from the left-hand net of the next. The solver chooses
// the order and which devices share a column together, minimising, in this
// order: n+p breaks, columns, column boundaries carrying a break (docs/euler.md).
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace rotlay::euler {

struct Transistor {
  std::string gate, a, b;   // gate label and the two diffusion nets (source/drain are symmetric)
  int line = 0;             // source line, for messages
};

struct Problem {
  std::vector<Transistor> n, p;
  std::vector<std::pair<std::string, std::string>> pairs;   // (n gate, p gate) that may also share a column
  std::string source;                                      // file name, for messages
};

// One device placed in a column: index into Problem::n or ::p (-1 = none),
// and its orientation (flipped: the left-hand net is `b`).
struct Placed {
  int device = -1;
  bool flipped = false;
};

struct Column {
  std::string label;        // "A" (both gates A, or a one-sided column), "S/S_b" when the n and p gates differ
  Placed n, p;
  bool breakBeforeN = false;   // the n diffusion breaks between the previous n device and this one
  bool breakBeforeP = false;
};

struct Solution {
  std::vector<Column> columns;
  int nBreaks = 0, pBreaks = 0;
  bool optimal = false;       // proven optimal by the exact search
  std::string method;         // "exact" or the heuristic used
  std::vector<std::string> notes;   // e.g. "no common Euler path: 1 break on n"
};

// Parses the .graph format (see tests/cases/euler/README); throws InputError.
// At most kMaxTransistorsPerSide transistors a side (the solver's bit masks).
constexpr int kMaxTransistorsPerSide = 64;
Problem parseGraph(const std::string& path);
// Solves; throws std::invalid_argument for a pair naming a gate with no device.
Solution solve(const Problem& problem);
// Search-node budget of the exact search; beyond it solve() falls back to a
// greedy order (Solution::method says so, Solution::optimal may be false).
constexpr long kDefaultNodeLimit = 2000000;
// A second budget: the columns the search considers, summed over its nodes (a node of
// a cell with many devices and pairs lists thousands). Keeps a large cell to seconds.
constexpr long kSearchWorkLimit = 2000000000L;
Solution solve(const Problem& problem, long nodeLimit);
Solution solve(const Problem& problem, long nodeLimit, long workLimit);
// The column assignment of a given order ("A0 S_B/S | m", as formatOrder writes it):
// devices and orientations with the fewest breaks and then the fewest crossing
// columns; '|' must stand exactly where a strip breaks. Throws std::invalid_argument
// when the order covers the devices in no way.
// Gives up (std::invalid_argument) after kFixedOrderStepLimit placements.
constexpr long kFixedOrderStepLimit = 2000000;
Solution solveFixedOrder(const Problem& problem, const std::string& order);
// "E D A B C" with " |" where either side breaks
std::string formatOrder(const Solution& s);
// Left- and right-hand nets of a placed device.
std::pair<std::string, std::string> placedNets(const Problem& pr, bool nSide, const Placed& pl);

// `rotlay euler FILE`: prints the columns and, last, `columns: N`, `order: ...`
// and `breaks: n=.. p=..`.
// Returns 0, or 2 on a malformed file.
int eulerCommand(const std::string& path);

}  // namespace rotlay::euler
