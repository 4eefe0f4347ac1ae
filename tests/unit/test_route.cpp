// Lee router: every tests/cases/route/*.grid case against its `# expect` lines,
// malformed cases in bad/, the verifier itself, conflict properties on random
// grids, and a performance run.
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <functional>
#include <map>
#include <queue>
#include <random>
#include <set>
#include <sstream>

#include "check.hpp"
#include "common/diag.hpp"
#include "route/route.hpp"

using namespace rotlay;
using namespace rotlay::route;
namespace fs = std::filesystem;

namespace {

std::vector<fs::path> filesIn(const fs::path& dir) {
  std::vector<fs::path> out;
  for (const auto& e : fs::directory_iterator(dir))
    if (e.path().extension() == ".grid") out.push_back(e.path());
  std::sort(out.begin(), out.end());
  return out;
}

// Runs `body` with std::cout (and std::cerr) captured; returns the output.
std::string captured(const std::function<void()>& body, std::string* errors = nullptr) {
  std::ostringstream out, err;
  auto* oldOut = std::cout.rdbuf(out.rdbuf());
  auto* oldErr = std::cerr.rdbuf(err.rdbuf());
  body();
  std::cout.rdbuf(oldOut);
  std::cerr.rdbuf(oldErr);
  if (errors) *errors = err.str();
  return out.str();
}

std::vector<std::string> lastLines(const std::string& text, size_t n) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  if (lines.size() > n) lines.erase(lines.begin(), lines.end() - n);
  return lines;
}

// The `# expect ...` comment lines of a case file (text after "expect ").
std::vector<std::pair<int, std::string>> expectations(const fs::path& file) {
  std::vector<std::pair<int, std::string>> out;
  for (const TextLine& tl : readTextLines(file.string()))
    if (tl.comment.rfind("expect ", 0) == 0) out.push_back({tl.number, tl.comment.substr(7)});
  return out;
}

struct Outcome {
  const GridCase* gridCase = nullptr;
  Result result;          // with the case's options
  Result withoutRipup;    // same, maxRipupRounds = 0
  int exitCode = -1;      // of routeCommand
};

const NetResult* findNet(const Result& r, const std::string& name) {
  for (const auto& n : r.nets)
    if (n.name == name) return &n;
  return nullptr;
}

std::string counted(const Result& r) {
  return std::to_string(r.routedCount()) + "/" + std::to_string(r.nets.size());
}

// Empty when the expectation holds, otherwise what went wrong.
std::string evaluate(const std::string& text, const Outcome& o) {
  std::vector<std::string> w = splitWords(text);
  auto mismatch = [&](const std::string& got) { return "expected '" + text + "', got " + got; };
  auto number = [](const std::string& s) { return std::stoi(s); };
  if (w.size() == 2 && w[0] == "routed:")
    return w[1] == counted(o.result) ? "" : mismatch(counted(o.result));
  if (w.size() == 3 && w[0] == "noripup" && w[1] == "routed:")
    return w[2] == counted(o.withoutRipup) ? "" : mismatch(counted(o.withoutRipup));
  if (w.size() == 2 && w[0] == "wirelength:")
    return number(w[1]) == o.result.wirelength() ? "" : mismatch(std::to_string(o.result.wirelength()));
  if (w.size() == 4 && w[0] == "vias:" && w[2] == "single:") {
    bool ok = number(w[1]) == o.result.viaCount() && number(w[3]) == o.result.singleCutCount();
    return ok ? "" : mismatch(std::to_string(o.result.viaCount()) + " / " + std::to_string(o.result.singleCutCount()));
  }
  if (w.size() == 2 && w[0] == "exit:")
    return number(w[1]) == o.exitCode ? "" : mismatch(std::to_string(o.exitCode));
  if (w.size() >= 3 && w[0] == "net") {
    const NetResult* net = findNet(o.result, w[1]);
    if (!net) return "no net " + w[1];
    if (w.size() == 4 && w[2] == "length:")
      return number(w[3]) == net->wirelength ? "" : mismatch(std::to_string(net->wirelength));
    if (w.size() == 4 && w[2] == "vias:")
      return number(w[3]) == static_cast<int>(net->vias.size()) ? "" : mismatch(std::to_string(net->vias.size()));
    if (w.size() == 4 && w[2] == "routed:" && (w[3] == "yes" || w[3] == "no"))
      return (w[3] == "yes") == net->routed ? "" : mismatch(net->routed ? "yes" : "no");
    if (w.size() == 6 && (w[2] == "uses:" || w[2] == "avoids:")) {
      int layer = o.gridCase->grid.layerIndex(w[3]);
      if (layer < 0) return "unknown layer in '" + text + "'";
      Cell c{layer, number(w[4]), number(w[5])};
      bool used = std::find(net->cells.begin(), net->cells.end(), c) != net->cells.end();
      return used == (w[2] == "uses:") ? "" : mismatch(used ? "used" : "not used");
    }
  }
  return "unknown expectation '" + text + "'";
}

// Variants of an expectation that must NOT hold, to show each check can fail.
std::vector<std::string> broken(const std::string& text) {
  std::vector<std::string> w = splitWords(text), out;
  auto join = [](std::vector<std::string> v) {
    std::string s;
    for (const auto& x : v) s += (s.empty() ? "" : " ") + x;
    return s;
  };
  auto bumped = [&](size_t i) {
    auto v = w;
    v[i] = std::to_string(std::stoi(v[i]) + 1);
    return join(v);
  };
  auto bumpedRatio = [&](size_t i) {   // "k/n" -> "k+1/n" and "k-1/n"
    auto slash = w[i].find('/');
    int k = std::stoi(w[i].substr(0, slash));
    std::vector<std::string> res;
    for (int d : {1, -1}) {
      auto v = w;
      v[i] = std::to_string(k + d) + w[i].substr(slash);
      res.push_back(join(v));
    }
    return res;
  };
  if (w[0] == "routed:") return bumpedRatio(1);
  if (w[0] == "noripup") return bumpedRatio(2);
  if (w[0] == "wirelength:" || w[0] == "exit:") return {bumped(1)};
  if (w[0] == "vias:") return {bumped(1), bumped(3)};
  if (w[0] == "net" && (w[2] == "length:" || w[2] == "vias:")) return {bumped(3)};
  if (w[0] == "net" && w[2] == "routed:") {
    auto v = w;
    v[3] = v[3] == "yes" ? "no" : "yes";
    return {join(v)};
  }
  if (w[0] == "net" && (w[2] == "uses:" || w[2] == "avoids:")) {
    auto v = w;
    v[2] = v[2] == "uses:" ? "avoids:" : "uses:";
    return {join(v)};
  }
  return {};
}

// Checks written apart from verify(): no shared cell, every routed net's
// terminals reachable from its first terminal through its steps and vias.
void independentChecks(const std::string& name, const std::vector<NetRequest>& nets, const Result& r) {
  std::map<Cell, std::string> owner;
  for (const auto& n : r.nets)
    for (const Cell& c : n.cells) {
      auto [it, fresh] = owner.emplace(c, n.name);
      if (!fresh && it->second != n.name) {
        std::cerr << name << ": cell shared by " << it->second << " and " << n.name << "\n";
        CHECK(false);
      }
    }
  for (size_t i = 0; i < nets.size(); ++i) {
    const NetResult& n = r.nets[i];
    if (!n.routed) continue;
    std::map<Cell, std::vector<Cell>> adjacent;
    auto link = [&](const Cell& a, const Cell& b) {
      adjacent[a].push_back(b);
      adjacent[b].push_back(a);
    };
    for (const auto& [a, b] : n.steps) link(a, b);
    for (const Via& v : n.vias) {
      link({v.lower, v.col, v.row}, {v.lower + 1, v.col, v.row});
      if (v.twoCut) {   // the pad joins both cuts on both layers
        link({v.lower, v.col, v.row}, {v.lower, v.col2, v.row2});
        link({v.lower + 1, v.col, v.row}, {v.lower + 1, v.col2, v.row2});
      }
    }
    for (const auto& t : nets[i].terminals)
      for (const Cell& c : t.cells) link(t.cells.front(), c);
    std::set<Cell> seen{nets[i].terminals.front().cells.front()};
    std::queue<Cell> todo;
    todo.push(nets[i].terminals.front().cells.front());
    while (!todo.empty()) {
      Cell c = todo.front();
      todo.pop();
      for (const Cell& d : adjacent[c])
        if (seen.insert(d).second) todo.push(d);
    }
    for (const auto& t : nets[i].terminals) {
      bool reached = seen.count(t.cells.front()) > 0;
      if (!reached) std::cerr << name << ": net " << n.name << " leaves a terminal unconnected\n";
      CHECK(reached);
    }
    for (const auto& [a, b] : n.steps) {
      CHECK(owner.count(a) && owner[a] == n.name);
      CHECK(owner.count(b) && owner[b] == n.name);
    }
  }
}

void testCases() {
  fs::path dir = fs::path(testing::sourceDir()) / "tests/cases/route";
  auto files = filesIn(dir);
  CHECK(files.size() >= 15);
  bool sawRipupCase = false;
  for (const fs::path& file : files) {
    std::string name = file.filename().string();
    GridCase gc = parseGridCase(file.string());
    Outcome o;
    o.gridCase = &gc;
    o.result = routeNets(gc.grid, gc.nets, gc.options);
    Options noRipup = gc.options;
    noRipup.maxRipupRounds = 0;
    o.withoutRipup = routeNets(gc.grid, gc.nets, noRipup);
    std::string output = captured([&] { o.exitCode = routeCommand(file.string(), false); });

    for (const auto& p : verify(gc.grid, gc.nets, o.result)) {
      std::cerr << name << ": verify: " << p << "\n";
      CHECK(false);
    }
    CHECK(verify(gc.grid, gc.nets, o.withoutRipup).empty());
    independentChecks(name, gc.nets, o.result);

    // Deterministic: a second run gives the same routes.
    Result again = routeNets(gc.grid, gc.nets, gc.options);
    for (size_t i = 0; i < again.nets.size(); ++i) {
      CHECK(again.nets[i].steps == o.result.nets[i].steps);
      CHECK(again.nets[i].cells == o.result.nets[i].cells);
    }

    // The command's last lines are exactly the summary.
    std::vector<std::string> tail = lastLines(output, 3);
    CHECK_EQ(tail.size(), 3u);
    if (tail.size() == 3) {
      CHECK_EQ(tail[0], "routed: " + counted(o.result) + " nets");
      CHECK_EQ(tail[1], "wirelength: " + std::to_string(o.result.wirelength()));
      CHECK_EQ(tail[2], "vias: " + std::to_string(o.result.viaCount()) + " single: " +
                            std::to_string(o.result.singleCutCount()));
    }
    bool allRouted = o.result.routedCount() == static_cast<int>(o.result.nets.size());
    CHECK_EQ(o.exitCode, allRouted ? 0 : 1);
    CHECK_EQ(static_cast<int>(o.result.singleCutList(gc.grid).size()), o.result.singleCutCount());
    for (const auto& n : o.result.nets)
      if (!n.routed) {
        CHECK(!n.failure.empty());
        CHECK(output.find("net " + n.name + ": FAILED: " + n.failure) != std::string::npos);
      }

    auto expects = expectations(file);
    if (expects.empty()) std::cerr << name << ": no expectations\n";
    CHECK(!expects.empty());
    for (const auto& [line, text] : expects) {
      std::string problem = evaluate(text, o);
      if (!problem.empty()) std::cerr << name << ":" << line << ": " << problem << "\n";
      CHECK(problem.empty());
      auto variants = broken(text);
      CHECK(!variants.empty());
      for (const auto& wrong : variants) {
        bool caught = !evaluate(wrong, o).empty();
        if (!caught) std::cerr << name << ":" << line << ": broken expectation '" << wrong << "' passes\n";
        CHECK(caught);
      }
      if (text.rfind("noripup", 0) == 0) sawRipupCase = true;
    }
  }
  CHECK(sawRipupCase);
}

void testRipupNeeded() {
  GridCase gc = parseGridCase((fs::path(testing::sourceDir()) / "tests/cases/route/ripup.grid").string());
  Options none;
  none.maxRipupRounds = 0;
  Result failing = routeNets(gc.grid, gc.nets, none);
  CHECK_EQ(failing.routedCount(), 1);
  CHECK(!failing.nets[1].routed);                   // B: the longer net, routed second
  CHECK(failing.nets[1].failure.find("no free path") != std::string::npos);
  Result fixed = routeNets(gc.grid, gc.nets, Options{});
  CHECK_EQ(fixed.routedCount(), 2);
  CHECK(verify(gc.grid, gc.nets, fixed).empty());
}

void testBadCases() {
  auto files = filesIn(fs::path(testing::sourceDir()) / "tests/cases/route/bad");
  CHECK(files.size() >= 8);
  for (const fs::path& file : files) {
    int line = -1;
    std::string message;
    for (const auto& [n, text] : expectations(file)) {
      if (text.rfind("error line: ", 0) == 0) line = std::stoi(text.substr(12));
      if (text.rfind("error: ", 0) == 0) message = text.substr(7);
    }
    CHECK(line >= 0 && !message.empty());
    bool threw = false;
    try {
      parseGridCase(file.string());
    } catch (const InputError& e) {
      threw = true;
      if (e.line != line || std::string(e.what()).find(message) == std::string::npos)
        std::cerr << file.filename() << ": got '" << e.what() << "', want line " << line << " '" << message << "'\n";
      CHECK_EQ(e.line, line);
      CHECK_EQ(e.file, file.string());
      CHECK(std::string(e.what()).find(message) != std::string::npos);
    }
    if (!threw) std::cerr << file.filename() << ": no InputError\n";
    CHECK(threw);
    std::string errors;
    int code = 0;
    captured([&] { code = routeCommand(file.string(), false); }, &errors);
    CHECK_EQ(code, 2);
    CHECK(errors.find(file.string() + ":" + std::to_string(line) + ":") != std::string::npos);
  }
  bool threw = false;
  try { parseGridCase("/nonexistent/x.grid"); } catch (const InputError&) { threw = true; }
  CHECK(threw);
}

// verify() must find planted faults, or it proves nothing.
void testVerifierCatchesFaults() {
  std::vector<LayerSpec> layers{{"li1", Direction::Horizontal, {{1, 0}, {-1, 0}}, {}},
                                {"met1", Direction::Vertical, {}, {}}};
  std::vector<ViaSpec> vias{{"mcon", {{1, 0}, {-1, 0}, {0, 1}, {0, -1}}, {{1, 0}}}};
  Grid grid(6, 4, layers, vias);
  grid.block({0, 5, 3});
  std::vector<NetRequest> nets{{"A", {{{{0, 0, 0}}}, {{{0, 2, 0}}}}}, {"B", {{{{0, 0, 3}}}, {{{0, 3, 3}}}}}};
  auto good = [] {
    Result r;
    NetResult a{"A", true, {{0, 0, 0}, {0, 2, 0}, {0, 1, 0}}, {{{0, 0, 0}, {0, 1, 0}}, {{0, 1, 0}, {0, 2, 0}}}, {}, 2, ""};
    NetResult b{"B", true, {{0, 0, 3}, {0, 3, 3}, {0, 1, 3}, {0, 2, 3}},
                {{{0, 0, 3}, {0, 1, 3}}, {{0, 1, 3}, {0, 2, 3}}, {{0, 2, 3}, {0, 3, 3}}}, {}, 3, ""};
    r.nets = {a, b};
    return r;
  };
  auto has = [&](const Result& r, const std::string& what) {
    for (const auto& p : verify(grid, nets, r))
      if (p.find(what) != std::string::npos) return true;
    return false;
  };
  CHECK(verify(grid, nets, good()).empty());
  Result shared = good();
  shared.nets[1].cells.push_back({0, 1, 0});
  CHECK(has(shared, "shared by nets A and B"));
  Result near = good();   // B's wire next to A's pin at (2,0) under li1's (+-1,0) rule
  near.nets[1].cells.push_back({0, 3, 0});
  CHECK(has(near, "wire conflict"));
  Result broken = good();
  broken.nets[0].steps.pop_back();
  broken.nets[0].wirelength = 1;
  CHECK(has(broken, "not connected"));
  Result lengthLie = good();
  lengthLie.nets[0].wirelength = 5;
  CHECK(has(lengthLie, "wirelength"));
  Result badStep = good();
  badStep.nets[0].steps.push_back({{0, 2, 0}, {0, 4, 0}});
  CHECK(has(badStep, "bad step"));
  Result blocked = good();
  blocked.nets[1].cells.push_back({0, 5, 3});
  CHECK(has(blocked, "blocked cell"));
  Result cuts = good();   // two vias of A side by side: cut spacing
  cuts.nets[0].cells.insert(cuts.nets[0].cells.end(), {{1, 0, 0}, {1, 1, 0}});
  cuts.nets[0].vias = {{0, 0, 0, false, 0, 0}, {0, 1, 0, false, 0, 0}};
  CHECK(has(cuts, "cut conflict"));
  Result partner = good();  // but the two cuts of one via may touch
  partner.nets[0].cells.insert(partner.nets[0].cells.end(), {{1, 0, 0}, {1, 1, 0}});
  partner.nets[0].vias = {{0, 0, 0, true, 1, 0}};
  CHECK(verify(grid, nets, partner).empty());
  Result unpadded = good();
  unpadded.nets[0].vias = {{0, 0, 0, false, 0, 0}};
  CHECK(has(unpadded, "not occupied"));
}

void testGridApi() {
  Grid grid(4, 3, {{"li1", Direction::Horizontal, {}, {}}, {"met1", Direction::Vertical, {}, {}}}, {{"mcon", {}, {}}});
  CHECK_EQ(grid.layerIndex("met1"), 1);
  CHECK_EQ(grid.layerIndex("met2"), -1);
  grid.reserve({0, 1, 1}, "A");
  CHECK_EQ(grid.reservedFor({0, 1, 1}), std::string("A"));
  CHECK(!grid.blocked({0, 1, 1}));
  grid.reserve({0, 1, 1}, "A");
  CHECK_EQ(grid.reservedFor({0, 1, 1}), std::string("A"));
  grid.reserve({0, 1, 1}, "B");                 // wanted by two nets: nobody gets it
  CHECK(grid.blocked({0, 1, 1}));
  grid.reserveVia(0, 2, 2, "B");
  CHECK_EQ(grid.viaReservedFor(0, 2, 2), std::string("B"));
  grid.blockVia(0, 3, 2);
  CHECK(grid.viaBlocked(0, 3, 2));
  bool threw = false;
  try { grid.block({0, 4, 0}); } catch (const std::out_of_range&) { threw = true; }
  CHECK(threw);
  threw = false;
  try { Grid bad(3, 3, {{"li1", Direction::Any, {}, {}}}, {{"mcon", {}, {}}}); } catch (const std::invalid_argument&) { threw = true; }
  CHECK(threw);
  threw = false;   // a client bug (terminal on a blocked cell) is an exception, not a crash
  grid.block({0, 0, 0});
  try { routeNets(grid, {{"A", {{{{0, 0, 0}}}, {{{0, 3, 0}}}}}}); } catch (const std::invalid_argument&) { threw = true; }
  CHECK(threw);
}

// Reservations and via-site reservations are respected by the router.
void testReservedVia() {
  Grid grid(5, 3, {{"li1", Direction::Horizontal, {}, {}}, {"met1", Direction::Vertical, {}, {}}}, {{"mcon", {}, {}}});
  grid.reserveVia(0, 0, 1, "B");   // A's direct via site belongs to B
  std::vector<NetRequest> nets{{"A", {{{{0, 0, 1}}}, {{{1, 0, 1}}}}}};
  Result r = routeNets(grid, nets, Options{});
  CHECK_EQ(r.routedCount(), 1);
  CHECK(verify(grid, nets, r).empty());
  CHECK(r.nets[0].vias.size() == 1 && !(r.nets[0].vias[0].col == 0 && r.nets[0].vias[0].row == 1));
  CHECK_EQ(r.nets[0].wirelength, 2);   // over and back on the other layer
}

// The leaf generator's rules on random small grids: whatever routes must be legal.
void testRandomLeafLikeGrids() {
  std::mt19937 rng(20240611);
  int routedTotal = 0, netsTotal = 0, twoCuts = 0;
  for (int trial = 0; trial < 60; ++trial) {
    int cols = 10 + static_cast<int>(rng() % 20), rows = 12;
    LayerSpec li1{"li1", Direction::Vertical, {{1, 0}, {-1, 0}}, {{1, 0}, {-1, 0}}};
    LayerSpec met1{"met1", Direction::Horizontal, {}, {{0, 1}, {0, -1}}};
    ViaSpec mcon{"mcon", {{1, 0}, {-1, 0}, {0, 1}, {0, -1}, {1, 1}, {1, -1}, {-1, 1}, {-1, -1}}, {{2, 0}, {-2, 0}}};
    Grid grid(cols, rows, {li1, met1}, {mcon});
    std::vector<NetRequest> nets;
    std::set<std::pair<int, int>> taken;   // planar positions used by pins (kept apart)
    int netCount = 3 + static_cast<int>(rng() % 5);
    for (int n = 0; n < netCount; ++n) {
      NetRequest req{"n" + std::to_string(n), {}};
      int pins = 2 + static_cast<int>(rng() % 3);
      for (int p = 0; p < pins; ++p) {
        for (int attempt = 0; attempt < 50; ++attempt) {
          int c = static_cast<int>(rng() % cols), r = static_cast<int>(rng() % (rows - 1));
          bool clear = true;
          for (int dc = -1; dc <= 1; ++dc)
            for (int dr = -1; dr <= 2; ++dr) clear = clear && !taken.count({c + dc, r + dr});
          if (!clear) continue;
          taken.insert({c, r});
          taken.insert({c, r + 1});
          // a two-cell li1 strip (a diffusion contact), kept clear of other pins
          req.terminals.push_back({{{0, c, r}, {0, c, r + 1}}});
          break;
        }
      }
      if (req.terminals.size() >= 2) nets.push_back(req);
    }
    for (int b = 0; b < cols; ++b)
      if (rng() % 4 == 0 && !taken.count({b, 6})) grid.block({1, b, 6});
    Result r = routeNets(grid, nets, Options{});
    auto problems = verify(grid, nets, r);
    for (const auto& p : problems) std::cerr << "random trial " << trial << ": " << p << "\n";
    CHECK(problems.empty());
    independentChecks("random trial " + std::to_string(trial), nets, r);
    routedTotal += r.routedCount();
    netsTotal += static_cast<int>(nets.size());
    twoCuts += r.viaCount() - r.singleCutCount();
  }
  std::cout << "random leaf-like grids: " << routedTotal << "/" << netsTotal << " nets routed, " << twoCuts
            << " two-cut vias\n";
  CHECK(routedTotal * 10 >= netsTotal * 9);   // nearly all of them
  CHECK(twoCuts > 0);
}

void testLargeRandomGrid() {
  const int cols = 300, rows = 100;
  std::vector<LayerSpec> layers{{"li1", Direction::Horizontal, {}, {}},
                                {"met1", Direction::Vertical, {}, {}},
                                {"met2", Direction::Horizontal, {}, {}}};
  Grid grid(cols, rows, layers, {{"mcon", {}, {{1, 0}, {-1, 0}}}, {"via", {}, {{0, 1}, {0, -1}}}});
  std::mt19937 rng(12345);   // raw draws (not distributions) so every platform gets the same nets
  std::set<Cell> used;
  std::vector<NetRequest> nets;
  auto freshCell = [&] {
    for (;;) {
      Cell c{static_cast<int>(rng() % 2), static_cast<int>(rng() % cols), static_cast<int>(rng() % rows)};
      if (used.insert(c).second) return c;
    }
  };
  for (int n = 0; n < 300; ++n) nets.push_back({"n" + std::to_string(n), {{{freshCell()}}, {{freshCell()}}}});
  auto start = std::chrono::steady_clock::now();
  Result r = routeNets(grid, nets, Options{});
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "large grid: 300x100x3, 300 random two-pin nets: " << r.routedCount() << "/300 routed, wirelength "
            << r.wirelength() << ", vias " << r.viaCount() << ", " << seconds << " s\n";
  // The time is printed, never asserted: speed is measured in benchmarks, not in tests.
  CHECK(r.routedCount() >= 290);
  CHECK(verify(grid, nets, r).empty());
}

}  // namespace

TEST_MAIN({
  testGridApi();
  testVerifierCatchesFaults();
  testReservedVia();
  testCases();
  testRipupNeeded();
  testBadCases();
  testRandomLeafLikeGrids();
  testLargeRandomGrid();
})
