// Lee maze router on a 3-D track grid (layers x columns x rows).
//
// The router knows nothing of microns: a client (the leaf generator, the slice
// assembler, or a hand-written .grid case) describes the grid, which cells are
// blocked or reserved for one net (keep-outs around fixed shapes), and which
// neighbouring cells conflict under the spacing rules (offset lists, computed by
// the client from tech/sky130/rules.txt). The wave expansion is a weighted Lee
// (Dijkstra on a bucket queue) with step, bend, via and wrong-way costs.
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace rotlay::route {

struct Offset {
  int dc = 0, dr = 0;
  bool operator==(const Offset& o) const { return dc == o.dc && dr == o.dr; }
};

enum class Direction { Horizontal, Vertical, Any };

struct LayerSpec {
  std::string name;                       // "li1", "met1", "met2"
  Direction preferred = Direction::Any;
  // A wire of one net at a cell conflicts with a wire of another net at any of
  // these offsets (the cell itself always conflicts). Symmetric lists expected.
  std::vector<Offset> wireConflicts;
  // A via landing pad on this layer (larger than a wire) conflicts with another
  // net's wire or pad at any of these offsets.
  std::vector<Offset> padConflicts;
  // ...and, in addition, with another net's via pad (not a wire) at these offsets:
  // two pads, of vias above and below this layer, are larger than a pad and a wire.
  std::vector<Offset> padPadConflicts;
};

struct ViaSpec {                           // between layer i and i+1
  std::string name;                        // "mcon", "via", "via2"
  // Another via cut on this via layer at any of these offsets (any net, except the
  // partner cut of the same two-cut via) is illegal.
  std::vector<Offset> cutConflicts;
  // Where a second cut may go, in order of preference. The second cut and every
  // cell strictly between the two cuts are occupied on both layers by the net.
  std::vector<Offset> secondCut;
};

struct Costs {
  int step = 1;       // one grid step along the preferred direction
  int wrongway = 2;   // extra per step against the preferred direction
  int bend = 1;       // extra per change of direction
  int via = 4;        // one via
};

struct Cell {
  int layer = 0, col = 0, row = 0;
  bool operator==(const Cell& o) const { return layer == o.layer && col == o.col && row == o.row; }
  bool operator<(const Cell& o) const {
    if (layer != o.layer) return layer < o.layer;
    if (col != o.col) return col < o.col;
    return row < o.row;
  }
};

struct Via {
  int lower = 0;               // via between layer `lower` and `lower+1`
  int col = 0, row = 0;
  bool twoCut = false;
  int col2 = 0, row2 = 0;      // the second cut, when twoCut
};

// A terminal: a set of cells already connected to each other (a pin shape that
// covers several grid cells). Reaching any of them connects the terminal.
struct Terminal {
  std::vector<Cell> cells;
};

struct NetRequest {
  std::string name;
  std::vector<Terminal> terminals;   // at least one; a net with one terminal is trivially routed
};

struct NetResult {
  std::string name;
  bool routed = false;
  std::vector<Cell> cells;                       // every cell the net occupies (terminals included)
  std::vector<std::pair<Cell, Cell>> steps;      // same-layer unit steps of the routed wires
  std::vector<Via> vias;
  int wirelength = 0;                            // number of steps
  std::string failure;                           // why, when not routed
};

struct Result {
  std::vector<NetResult> nets;                   // in the order of the requests
  int routedCount() const;
  int wirelength() const;
  int viaCount() const;
  int singleCutCount() const;
  // "net n at layer/col/row" for every via left with one cut
  std::vector<std::string> singleCutList(const class Grid& grid) const;
};

class Grid {
 public:
  Grid(int cols, int rows, std::vector<LayerSpec> layers, std::vector<ViaSpec> vias, Costs costs = {});
  int cols() const { return cols_; }
  int rows() const { return rows_; }
  int layerCount() const { return static_cast<int>(layers_.size()); }
  const LayerSpec& layer(int i) const { return layers_.at(i); }
  const ViaSpec& via(int lower) const { return vias_.at(lower); }
  const Costs& costs() const { return costs_; }
  int layerIndex(const std::string& name) const;   // -1 when absent

  bool inside(int col, int row) const { return col >= 0 && row >= 0 && col < cols_ && row < rows_; }
  // No net may use this cell.
  void block(const Cell& c);
  // Only `net` may use this cell (keep-out around a fixed shape of that net).
  void reserve(const Cell& c, const std::string& net);
  // No via (of any net) may sit at col,row on via layer `lower`.
  void blockVia(int lower, int col, int row);
  // Only `net` may put a via here.
  void reserveVia(int lower, int col, int row, const std::string& net);

  bool blocked(const Cell& c) const;
  const std::string& reservedFor(const Cell& c) const;   // "" when free for all
  bool viaBlocked(int lower, int col, int row) const;
  const std::string& viaReservedFor(int lower, int col, int row) const;

  // Raw encodings, so the router can copy them into flat arrays: -1 blocked,
  // 0 free, k>0 reserved for codeNet(k). Reserving a cell for a second net, or a
  // blocked cell for any net, leaves it blocked (nobody may use it).
  int cellCode(const Cell& c) const { return state_[index(c)]; }
  int viaCode(int lower, int col, int row) const { return viaState_[viaIndex(lower, col, row)]; }
  const std::string& codeNet(int code) const { return netNames_.at(code); }

 private:
  int cols_, rows_;
  std::vector<LayerSpec> layers_;
  std::vector<ViaSpec> vias_;
  Costs costs_;
  std::vector<int> state_;                   // per layer*cell: -1 blocked, 0 free, k>0 reserved for netNames_[k]
  std::vector<int> viaState_;                // per via layer*cell, same encoding
  std::vector<std::string> netNames_{""};
  int netId(const std::string& net);
  size_t index(const Cell& c) const;
  size_t viaIndex(int lower, int col, int row) const;
};

struct Options {
  int maxRipupRounds = 20;     // rip-up and reroute passes before giving up
  bool twoCutVias = true;      // add second cuts where the grid allows
  // Work limit of one routeNets call: wave states closed, summed over every wave of
  // the first pass and of rip-up. When it is spent, the nets not yet routed fail
  // with a message naming this limit (an overfull grid otherwise floods for hours).
  long maxWaveSteps = 50000000;
};

// Routes all nets. Deterministic for the same input.
Result routeNets(const Grid& grid, const std::vector<NetRequest>& nets, const Options& options = {});

// A hand-written case (tests/cases/route/*.grid); throws InputError with file and line.
struct GridCase {
  Grid grid;
  std::vector<NetRequest> nets;
  Options options = {};        // from `option` lines
};
// Bounds of a case, checked as it is read (each stops with file:line):
constexpr int kMaxGridSide = 100000;           // columns or rows
constexpr long kMaxGridCells = 2000000;        // columns x rows x layers
constexpr int kMaxGridLayers = 16;
constexpr int kMaxGridNets = 5000;
constexpr long kMaxGridCoveredCells = 20000000; // cells named by all rectangle statements together
constexpr long kMaxTerminalCells = 1000000;    // cells of all pins and terminals together
constexpr int kMaxCost = 1000;                 // each of step, wrongway, bend, via
constexpr int kMaxOffset = 32;                 // |dc|, |dr| of conflict and second-cut offsets
constexpr int kMaxRipupRounds = 1000;
GridCase parseGridCase(const std::string& path);

// Checks a result against the grid and the requests: cells inside the grid, not
// blocked and not reserved for another net; no cell shared by two nets; no
// wire, pad or cut conflict (pairs of two fixed terminal cells are the client's
// business and are not reported); steps and vias join cells of their own net;
// every terminal of a routed net connected. Returns the problems, empty = clean.
std::vector<std::string> verify(const Grid& grid, const std::vector<NetRequest>& nets, const Result& result);

// Human-readable routes (segments, vias, failures, single cuts) followed by the
// three summary lines; with `verbose` also an ASCII picture per layer.
void printRoutes(std::ostream& out, const Grid& grid, const std::vector<NetRequest>& nets,
                 const Result& result, bool verbose);

// `rotlay route FILE`: prints the routes and the summary lines; returns 0 when all
// nets route, 1 when some fail, 2 on a malformed file.
int routeCommand(const std::string& path, bool verbose);

}  // namespace rotlay::route
