// The .grid case format (tests/cases/route/README.md) and `rotlay route FILE`.
#include <algorithm>
#include <iostream>
#include <map>
#include <optional>

#include "common/diag.hpp"
#include "common/parse.hpp"
#include "route/route.hpp"

namespace rotlay::route {
namespace {

// Usual SKY130 names for the cut between two metal layers.
std::string viaName(const std::string& lower, const std::string& upper) {
  static const std::map<std::string, std::string> names = {
      {"li1", "mcon"}, {"met1", "via"}, {"met2", "via2"}, {"met3", "via3"}, {"met4", "via4"}};
  auto it = names.find(lower);
  return it != names.end() ? it->second : lower + "-" + upper;
}

struct Rect { int layer, c0, r0, c1, r1, line; std::string net; };

class CaseParser {
 public:
  explicit CaseParser(const std::string& path) : path_(path) {}
  GridCase parse();

 private:
  std::string path_;
  int line_ = 0;
  int cols_ = 0, rows_ = 0;
  std::vector<LayerSpec> layers_;
  std::vector<ViaSpec> vias_;
  std::vector<bool> secondCutGiven_;
  Costs costs_;
  Options options_;
  std::vector<Rect> blocks_, reserves_, viaBlocks_, terminals_;

  mutable long cellsCovered_ = 0;   // cells named by block/reserve/blockvia/terminal lines so far
  long terminalCells_ = 0;
  std::map<std::string, int> netLine_;   // first line of each net
  std::map<std::string, int> onceAt_;    // dir <layer>, option <name>: given once

  [[noreturn]] void fail(const std::string& msg) const { throw InputError(path_, line_, msg); }
  int integer(const std::string& w, int lo = -kMaxGridSide, int hi = kMaxGridSide) const {
    size_t digits = w.size() > 1 && w[0] == '-' ? 1 : 0;
    if (w.size() == digits || w.find_first_not_of("0123456789", digits) != std::string::npos)
      fail("expected an integer, got '" + w + "'");
    return parseInt(w, lo, hi, "value", path_, line_);
  }
  void once(const std::string& key) {
    auto [it, fresh] = onceAt_.emplace(key, line_);
    if (!fresh) fail("'" + key + "' given twice (first at line " + std::to_string(it->second) + ")");
  }
  void netName(const std::string& net) {
    checkName(net, "net name", path_, line_, "[]");
    if (!netLine_.count(net)) {
      if (static_cast<int>(netLine_.size()) >= kMaxGridNets)
        fail("more than " + std::to_string(kMaxGridNets) + " nets");
      netLine_[net] = line_;
    }
  }
  int layer(const std::string& name) const {
    for (size_t i = 0; i < layers_.size(); ++i)
      if (layers_[i].name == name) return static_cast<int>(i);
    fail("unknown layer '" + name + "'");
  }
  int viaLayer(const std::string& name) const {
    int l = layer(name);
    if (l + 1 >= static_cast<int>(layers_.size())) fail("no via above layer '" + name + "' (it is the top layer)");
    return l;
  }
  void arity(const std::vector<std::string>& w, size_t lo, size_t hi, const char* usage) const {
    if (w.size() < lo || w.size() > hi) fail(std::string("wrong number of words; usage: ") + usage);
  }
  Rect rect(const std::vector<std::string>& w, size_t at, int layerIndex) const {
    Rect r{layerIndex, integer(w[at]), integer(w[at + 1]), 0, 0, line_, ""};
    r.c1 = w.size() > at + 2 ? integer(w[at + 2]) : r.c0;
    r.r1 = w.size() > at + 2 ? integer(w[at + 3]) : r.r0;
    for (auto [c, rr] : {std::pair{r.c0, r.r0}, std::pair{r.c1, r.r1}})
      if (c < 0 || rr < 0 || c >= cols_ || rr >= rows_)
        fail("cell " + std::to_string(c) + " " + std::to_string(rr) + " outside the " + std::to_string(cols_) +
             "x" + std::to_string(rows_) + " grid");
    if (r.c0 > r.c1) std::swap(r.c0, r.c1);
    if (r.r0 > r.r1) std::swap(r.r0, r.r1);
    long area = static_cast<long>(r.c1 - r.c0 + 1) * (r.r1 - r.r0 + 1);
    if ((cellsCovered_ += area) > kMaxGridCoveredCells)
      fail("the statements so far cover more than " + std::to_string(kMaxGridCoveredCells) + " cells in all");
    return r;
  }
  static void addMirrored(std::vector<Offset>& list, Offset o) {
    for (Offset x : {o, Offset{-o.dc, -o.dr}})
      if (std::find(list.begin(), list.end(), x) == list.end()) list.push_back(x);
  }
  void gridLine(const std::vector<std::string>& w);
  void line(const std::vector<std::string>& w);
};

void CaseParser::gridLine(const std::vector<std::string>& w) {
  if (!layers_.empty()) fail("second grid line");
  if (w.size() < 5 || w[3] != "layers") fail("usage: grid <cols> <rows> layers <layer> [<layer>...]");
  cols_ = integer(w[1], 1, kMaxGridSide);
  rows_ = integer(w[2], 1, kMaxGridSide);
  if (w.size() - 4 > static_cast<size_t>(kMaxGridLayers)) fail("more than " + std::to_string(kMaxGridLayers) + " layers");
  if (static_cast<long long>(cols_) * rows_ * (w.size() - 4) > kMaxGridCells)
    fail("grid too large: " + std::to_string(static_cast<long long>(cols_) * rows_ * (w.size() - 4)) +
         " cells, at most " + std::to_string(kMaxGridCells));
  for (size_t i = 4; i < w.size(); ++i) {
    checkName(w[i], "layer name", path_, line_);
    for (const auto& l : layers_)
      if (l.name == w[i]) fail("layer '" + w[i] + "' listed twice");
    LayerSpec spec;
    spec.name = w[i];
    spec.preferred = (i - 4) % 2 == 0 ? Direction::Horizontal : Direction::Vertical;
    layers_.push_back(spec);
  }
  for (size_t i = 0; i + 1 < layers_.size(); ++i) {
    ViaSpec v;
    v.name = viaName(layers_[i].name, layers_[i + 1].name);
    vias_.push_back(v);
  }
  secondCutGiven_.assign(vias_.size(), false);
}

void CaseParser::line(const std::vector<std::string>& w) {
  const std::string& key = w[0];
  if (key == "grid") return gridLine(w);
  static const char* known[] = {"block", "pin", "terminal", "reserve", "blockvia", "cost",
                                "dir", "conflict", "secondcut", "option"};
  if (std::find_if(std::begin(known), std::end(known), [&](const char* k) { return key == k; }) == std::end(known))
    fail("unknown keyword '" + key + "'");
  if (layers_.empty()) fail("missing grid line before '" + key + "'");

  if (key == "block") {
    arity(w, 4, 6, "block <layer> <col> <row> [<col2> <row2>]");
    if (w.size() == 5) fail("usage: block <layer> <col> <row> [<col2> <row2>]");
    blocks_.push_back(rect(w, 2, layer(w[1])));
  } else if (key == "pin") {
    arity(w, 5, 5, "pin <net> <layer> <col> <row>");
    netName(w[1]);
    Rect r = rect(w, 3, layer(w[2]));
    r.net = w[1];
    terminals_.push_back(r);
    ++terminalCells_;
  } else if (key == "terminal") {
    arity(w, 7, 7, "terminal <net> <layer> <col> <row> <col2> <row2>");
    netName(w[1]);
    Rect r = rect(w, 3, layer(w[2]));
    r.net = w[1];
    terminals_.push_back(r);
    terminalCells_ += static_cast<long>(r.c1 - r.c0 + 1) * (r.r1 - r.r0 + 1);
  } else if (key == "reserve") {
    arity(w, 5, 7, "reserve <net> <layer> <col> <row> [<col2> <row2>]");
    if (w.size() == 6) fail("usage: reserve <net> <layer> <col> <row> [<col2> <row2>]");
    checkName(w[1], "net name", path_, line_, "[]");
    Rect r = rect(w, 3, layer(w[2]));
    r.net = w[1];
    reserves_.push_back(r);
  } else if (key == "blockvia") {
    arity(w, 4, 6, "blockvia <lower-layer> <col> <row> [<col2> <row2>]");
    if (w.size() == 5) fail("usage: blockvia <lower-layer> <col> <row> [<col2> <row2>]");
    viaBlocks_.push_back(rect(w, 2, viaLayer(w[1])));
  } else if (key == "cost") {
    if (w.size() < 3 || w.size() % 2 == 0) fail("usage: cost <name> <n> [<name> <n>...]");
    for (size_t i = 1; i < w.size(); i += 2) {
      once("cost " + w[i]);
      int v = parseInt(w[i + 1], 0, kMaxCost, "cost", path_, line_);
      if (w[i] == "step") {
        if (v < 1) fail("step cost must be at least 1");
        costs_.step = v;
      } else if (w[i] == "bend") costs_.bend = v;
      else if (w[i] == "via") costs_.via = v;
      else if (w[i] == "wrongway") costs_.wrongway = v;
      else fail("unknown cost '" + w[i] + "' (step, bend, via, wrongway)");
    }
  } else if (key == "dir") {
    arity(w, 3, 3, "dir <layer> h|v|any");
    int l = layer(w[1]);
    once("dir " + w[1]);
    if (w[2] == "h") layers_[l].preferred = Direction::Horizontal;
    else if (w[2] == "v") layers_[l].preferred = Direction::Vertical;
    else if (w[2] == "any") layers_[l].preferred = Direction::Any;
    else fail("direction must be h, v or any");
  } else if (key == "conflict") {
    arity(w, 5, 5, "conflict wire|pad|padpad <layer> <dc> <dr>  or  conflict cut <lower-layer> <dc> <dr>");
    Offset o{integer(w[3], -kMaxOffset, kMaxOffset), integer(w[4], -kMaxOffset, kMaxOffset)};
    if (o.dc == 0 && o.dr == 0) fail("conflict offset 0 0 is implied");
    if (w[1] == "wire") addMirrored(layers_[layer(w[2])].wireConflicts, o);
    else if (w[1] == "pad") addMirrored(layers_[layer(w[2])].padConflicts, o);
    else if (w[1] == "padpad") addMirrored(layers_[layer(w[2])].padPadConflicts, o);
    else if (w[1] == "cut") addMirrored(vias_[viaLayer(w[2])].cutConflicts, o);
    else fail("conflict kind must be wire, pad, padpad or cut");
  } else if (key == "secondcut") {
    arity(w, 4, 4, "secondcut <lower-layer> <dc> <dr>");
    int l = viaLayer(w[1]);
    Offset o{integer(w[2], -kMaxOffset, kMaxOffset), integer(w[3], -kMaxOffset, kMaxOffset)};
    int n = std::max(std::abs(o.dc), std::abs(o.dr));
    if (n == 0 || o.dc % n != 0 || o.dr % n != 0) fail("second cut offset must be straight or diagonal, not 0 0");
    if (std::find(vias_[l].secondCut.begin(), vias_[l].secondCut.end(), o) != vias_[l].secondCut.end())
      fail("second cut offset given twice");
    secondCutGiven_[l] = true;
    vias_[l].secondCut.push_back(o);
  } else if (key == "option") {
    arity(w, 3, 3, "option ripup <n>  or  option twocut on|off");
    once("option " + w[1]);
    if (w[1] == "ripup") {
      options_.maxRipupRounds = parseInt(w[2], 0, kMaxRipupRounds, "rip-up rounds", path_, line_);
    } else if (w[1] == "twocut") {
      if (w[2] != "on" && w[2] != "off") fail("option twocut takes on or off");
      options_.twoCutVias = w[2] == "on";
    } else {
      fail("unknown option '" + w[1] + "' (ripup, twocut)");
    }
  }
}

GridCase CaseParser::parse() {
  std::vector<TextLine> lines = readTextLines(path_);
  for (const TextLine& tl : lines) {
    if (tl.words.empty()) continue;
    line_ = tl.number;
    line(tl.words);
    if (terminalCells_ > kMaxTerminalCells)
      fail("pins and terminals cover more than " + std::to_string(kMaxTerminalCells) + " cells in all");
  }
  if (layers_.empty()) {
    line_ = lines.empty() ? 1 : lines.front().number;
    fail("missing grid line");
  }
  // Default second cuts: one step along the lower layer's preferred direction
  // (+ then -), then along the upper layer's.
  auto along = [](Direction d, int sign) {
    return d == Direction::Horizontal ? Offset{sign, 0} : Offset{0, sign};
  };
  for (size_t v = 0; v < vias_.size(); ++v) {
    if (secondCutGiven_[v]) continue;
    for (const LayerSpec* l : {&layers_[v], &layers_[v + 1]}) {
      if (l->preferred == Direction::Any) continue;
      for (int sign : {1, -1}) {
        Offset o = along(l->preferred, sign);
        auto& list = vias_[v].secondCut;
        if (std::find(list.begin(), list.end(), o) == list.end()) list.push_back(o);
      }
    }
  }

  GridCase gc{Grid(cols_, rows_, layers_, vias_, costs_), {}, options_};
  Grid& grid = gc.grid;
  for (const Rect& b : blocks_)
    for (int c = b.c0; c <= b.c1; ++c)
      for (int r = b.r0; r <= b.r1; ++r) grid.block({b.layer, c, r});
  for (const Rect& b : reserves_)
    for (int c = b.c0; c <= b.c1; ++c)
      for (int r = b.r0; r <= b.r1; ++r) grid.reserve({b.layer, c, r}, b.net);
  for (const Rect& b : viaBlocks_)
    for (int c = b.c0; c <= b.c1; ++c)
      for (int r = b.r0; r <= b.r1; ++r) grid.blockVia(b.layer, c, r);

  std::map<Cell, std::string> pinOwner;
  for (const Rect& t : terminals_) {
    line_ = t.line;
    Terminal terminal;
    for (int c = t.c0; c <= t.c1; ++c)
      for (int r = t.r0; r <= t.r1; ++r) {
        Cell cell{t.layer, c, r};
        std::string at = layers_[t.layer].name + " " + std::to_string(c) + " " + std::to_string(r);
        if (grid.blocked(cell)) fail("pin of net " + t.net + " on blocked cell " + at);
        const std::string& reserved = grid.reservedFor(cell);
        if (!reserved.empty() && reserved != t.net)
          fail("pin of net " + t.net + " on cell " + at + " reserved for net " + reserved);
        auto [it, fresh] = pinOwner.emplace(cell, t.net);
        if (!fresh && it->second != t.net) fail("pins of nets " + it->second + " and " + t.net + " on cell " + at);
        terminal.cells.push_back(cell);
      }
    auto net = std::find_if(gc.nets.begin(), gc.nets.end(), [&](const NetRequest& n) { return n.name == t.net; });
    if (net == gc.nets.end()) {
      gc.nets.push_back({t.net, {}});
      net = gc.nets.end() - 1;
    }
    net->terminals.push_back(terminal);
  }
  return gc;
}

const char* directionName(Direction d) {
  return d == Direction::Horizontal ? "h" : d == Direction::Vertical ? "v" : "any";
}

// Merges unit steps into maximal straight segments for printing.
std::vector<std::string> segments(const Grid& grid, const NetResult& net) {
  std::vector<std::string> out;
  for (int l = 0; l < grid.layerCount(); ++l)
    for (bool horizontal : {true, false}) {
      std::vector<std::pair<int, int>> units;   // (line, position of the lower end)
      for (const auto& [a, b] : net.steps) {
        if (a.layer != l || (a.row == b.row) != horizontal) continue;
        units.push_back(horizontal ? std::pair{a.row, std::min(a.col, b.col)}
                                   : std::pair{a.col, std::min(a.row, b.row)});
      }
      std::sort(units.begin(), units.end());
      units.erase(std::unique(units.begin(), units.end()), units.end());
      for (size_t i = 0; i < units.size();) {
        size_t j = i;
        while (j + 1 < units.size() && units[j + 1].first == units[i].first &&
               units[j + 1].second == units[j].second + 1)
          ++j;
        int line = units[i].first, from = units[i].second, to = units[j].second + 1;
        auto point = [&](int p) {
          return horizontal ? "(" + std::to_string(p) + "," + std::to_string(line) + ")"
                            : "(" + std::to_string(line) + "," + std::to_string(p) + ")";
        };
        out.push_back(grid.layer(l).name + " " + point(from) + "-" + point(to));
        i = j + 1;
      }
    }
  return out;
}

}  // namespace

GridCase parseGridCase(const std::string& path) { return CaseParser(path).parse(); }

void printRoutes(std::ostream& out, const Grid& grid, const std::vector<NetRequest>& nets, const Result& result,
                 bool verbose) {
  for (const NetResult& n : result.nets) {
    if (!n.routed) {
      out << "net " << n.name << ": FAILED: " << n.failure << "\n";
      continue;
    }
    out << "net " << n.name << ": routed, length " << n.wirelength << ", vias " << n.vias.size() << "\n";
    for (const auto& s : segments(grid, n)) out << "  " << s << "\n";
    for (const Via& v : n.vias) {
      out << "  " << grid.via(v.lower).name << " at (" << v.col << "," << v.row << ")";
      if (v.twoCut) out << " + (" << v.col2 << "," << v.row2 << ")";
      out << "\n";
    }
  }
  if (verbose) {
    // One letter per net: lower case for wires, upper case for pins; '#' blocked.
    const std::string letters = "abcdefghijklmnopqrstuvwxyz";
    std::map<Cell, char> picture;
    for (size_t i = 0; i < result.nets.size(); ++i)
      for (const Cell& c : result.nets[i].cells) picture[c] = letters[i % letters.size()];
    for (const auto& n : nets)
      for (const auto& t : n.terminals)
        for (const Cell& c : t.cells) picture[c] = static_cast<char>(std::toupper(picture[c]));
    for (size_t i = 0; i < result.nets.size(); ++i)
      out << "legend: " << letters[i % letters.size()] << " = net " << result.nets[i].name << "\n";
    for (int l = grid.layerCount() - 1; l >= 0; --l) {
      out << "layer " << grid.layer(l).name << " (" << directionName(grid.layer(l).preferred) << "):\n";
      for (int r = grid.rows() - 1; r >= 0; --r) {
        out << (r < 10 ? "  " : r < 100 ? " " : "") << r << " ";
        for (int c = 0; c < grid.cols(); ++c) {
          auto it = picture.find({l, c, r});
          out << (it != picture.end() ? it->second : grid.blocked({l, c, r}) ? '#' : '.');
        }
        out << "\n";
      }
    }
  }
  for (const auto& s : result.singleCutList(grid)) out << "single-cut via: " << s << "\n";
  out << "routed: " << result.routedCount() << "/" << result.nets.size() << " nets\n";
  out << "wirelength: " << result.wirelength() << "\n";
  out << "vias: " << result.viaCount() << " single: " << result.singleCutCount() << "\n";
}

int routeCommand(const std::string& path, bool verbose) {
  std::optional<GridCase> gc;
  try {
    gc.emplace(parseGridCase(path));
  } catch (const InputError& e) {
    std::cerr << e.what() << "\n";
    return 2;
  }
  Result result = routeNets(gc->grid, gc->nets, gc->options);
  std::vector<std::string> problems = verify(gc->grid, gc->nets, result);
  for (const auto& p : problems) std::cerr << "router bug: " << p << "\n";
  printRoutes(std::cout, gc->grid, gc->nets, result, verbose);
  bool allRouted = result.routedCount() == static_cast<int>(result.nets.size());
  return allRouted && problems.empty() ? 0 : 1;
}

}  // namespace rotlay::route
