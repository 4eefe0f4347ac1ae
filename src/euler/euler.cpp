// Parsing of .graph cases, formatting of solutions and the `rotlay euler` command.
#include "euler/euler.hpp"

#include <iostream>
#include <map>
#include <stdexcept>

#include "common/diag.hpp"
#include "common/parse.hpp"

namespace rotlay::euler {

namespace {

// Labels of a .graph case: names as in a stick file, but a net may also be a number.
void checkLabel(const std::string& w, const std::string& what, const std::string& path, int line) {
  if (!w.empty() && w[0] >= '0' && w[0] <= '9') checkName("n" + w, what, path, line, "[]");
  else checkName(w, what, path, line, "[]");
}

Transistor parseTransistor(const std::string& path, const TextLine& line) {
  const auto& w = line.words;
  if (w.size() != 4)
    throw InputError(path, line.number,
                     "expected '" + w[0] + " <gate> <net> <net>', got " +
                         std::to_string(w.size() - 1) + " argument(s)");
  for (size_t i = 1; i < 4; ++i) checkLabel(w[i], i == 1 ? "gate name" : "net name", path, line.number);
  if (w[2] == w[3])
    throw InputError(path, line.number,
                     "transistor '" + w[1] + "' has both terminals on net '" + w[2] + "'");
  Transistor t;
  t.gate = w[1];
  t.a = w[2];
  t.b = w[3];
  t.line = line.number;
  return t;
}

bool hasGate(const std::vector<Transistor>& side, const std::string& gate) {
  for (const auto& t : side)
    if (t.gate == gate) return true;
  return false;
}

}  // namespace

Problem parseGraph(const std::string& path) {
  Problem pr;
  pr.source = path;
  const auto lines = readTextLines(path);
  struct PairLine { std::string n, p; int line; };
  std::vector<PairLine> pairLines;
  for (const auto& line : lines) {
    if (line.words.empty()) continue;   // comment-only line
    const std::string& key = line.words[0];
    if (key == "n" || key == "p") {
      auto& side = key == "n" ? pr.n : pr.p;
      if (side.size() >= static_cast<size_t>(kMaxTransistorsPerSide))
        throw InputError(path, line.number, "more than " + std::to_string(kMaxTransistorsPerSide) + " " + key +
                                                " transistors (the solver's limit)");
      side.push_back(parseTransistor(path, line));
    } else if (key == "pair") {
      if (line.words.size() != 3)
        throw InputError(path, line.number, "expected 'pair <ngate> <pgate>'");
      for (size_t i = 1; i < 3; ++i) checkLabel(line.words[i], "gate name", path, line.number);
      pairLines.push_back({line.words[1], line.words[2], line.number});
    } else {
      throw InputError(path, line.number, "unknown keyword '" + key + "' (expected n, p or pair)");
    }
  }
  if (pr.n.empty() && pr.p.empty())
    throw InputError(path, 1, "no transistors in file");

  // Pairs are checked after all devices are read, so a pair may precede its devices.
  // A label may appear in several pairs; only an exact repeat is an error.
  std::map<std::pair<std::string, std::string>, int> pairedAt;
  for (const auto& pl : pairLines) {
    if (!hasGate(pr.n, pl.n))
      throw InputError(path, pl.line, "pair names n gate '" + pl.n + "', but no nfet has that gate");
    if (!hasGate(pr.p, pl.p))
      throw InputError(path, pl.line, "pair names p gate '" + pl.p + "', but no pfet has that gate");
    auto [it, fresh] = pairedAt.emplace(std::make_pair(pl.n, pl.p), pl.line);
    if (!fresh)
      throw InputError(path, pl.line, "pair " + pl.n + " " + pl.p + " repeats line " +
                                          std::to_string(it->second));
    pr.pairs.emplace_back(pl.n, pl.p);
  }
  return pr;
}

std::pair<std::string, std::string> placedNets(const Problem& pr, bool nSide, const Placed& pl) {
  if (pl.device < 0) return {"", ""};
  const Transistor& t = (nSide ? pr.n : pr.p).at(pl.device);
  return pl.flipped ? std::make_pair(t.b, t.a) : std::make_pair(t.a, t.b);
}

std::string formatOrder(const Solution& s) {
  std::string out;
  for (size_t i = 0; i < s.columns.size(); ++i) {
    const Column& c = s.columns[i];
    if (i > 0) out += (c.breakBeforeN || c.breakBeforeP) ? " | " : " ";
    out += c.label;
  }
  return out;
}

int eulerCommand(const std::string& path) {
  Problem pr;
  Solution s;
  try {
    pr = parseGraph(path);
    s = solve(pr);
  } catch (const InputError& e) {
    std::cerr << e.what() << "\n";
    return 2;
  } catch (const std::invalid_argument& e) {   // the parser's checks should have caught it
    std::cerr << path << ":1: " << e.what() << "\n";
    return 2;
  }
  auto side = [&](bool nSide, const Placed& pl, bool brk) {
    if (pl.device < 0) return std::string("-");
    auto nets = placedNets(pr, nSide, pl);
    return (brk ? "| " : "") + nets.first + " " + nets.second;
  };
  for (const Column& c : s.columns)
    std::cout << c.label << "\tn: " << side(true, c.n, c.breakBeforeN)
              << "\tp: " << side(false, c.p, c.breakBeforeP) << "\n";
  std::cout << "method: " << s.method << (s.optimal ? " (optimal)" : " (not proven optimal)") << "\n";
  for (const auto& note : s.notes) std::cout << "note: " << note << "\n";
  std::cout << "columns: " << s.columns.size() << "\n";
  std::cout << "order: " << formatOrder(s) << "\n";
  std::cout << "breaks: n=" << s.nBreaks << " p=" << s.pBreaks << "\n";
  return 0;
}

}  // namespace rotlay::euler
