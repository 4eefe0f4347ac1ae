#include "assemble/slice.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include "common/diag.hpp"
#include "common/parse.hpp"

namespace rotlay {

namespace {

bool identifier(const std::string& s) { return isIdentifier(s); }

std::string baseOf(const std::string& expr) { return expr.substr(0, expr.find('[')); }

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

std::string expandNet(const std::string& expr, int bit, int width, const std::string& file, int line) {
  auto open = expr.find('[');
  if (open == std::string::npos) {
    if (!identifier(expr)) throw InputError(file, line, "bad net '" + expr + "'");
    return expr;
  }
  if (expr.back() != ']') throw InputError(file, line, "bad net '" + expr + "': missing ']'");
  std::string base = expr.substr(0, open), index = expr.substr(open + 1, expr.size() - open - 2);
  if (!identifier(base)) throw InputError(file, line, "bad net name '" + base + "'");
  auto number = [&](const std::string& w) {
    if (w.empty() || w.size() > 4 || w.find_first_not_of("0123456789") != std::string::npos)
      throw InputError(file, line, "bad index '" + index + "' in '" + expr + "' (i, i+K, i-K or a number 0.." +
                                       std::to_string(kMaxNetIndex) + ")");
    int v = std::stoi(w);
    if (v > kMaxNetIndex) throw InputError(file, line, "index out of range in '" + expr + "'");
    return v;
  };
  int value = 0;
  if (!index.empty() && index[0] == 'i') {
    if (index.size() == 1) value = bit;
    else if (index[1] == '+' || index[1] == '-') {
      int k = number(index.substr(2));
      value = index[1] == '+' ? bit + k : bit - k;
    } else {
      number("x");   // reports the bad index
    }
    value = ((value % width) + width) % width;   // bits wrap around: a rotator
  } else {
    value = number(index);
  }
  return base + "[" + std::to_string(value) + "]";
}

std::string macroName(const SliceSpec& spec, int width) {
  std::string name = spec.macro;
  auto at = name.find("{width}");
  if (at != std::string::npos) name.replace(at, 7, std::to_string(width));
  return name;
}

SliceSpec parseSlice(const std::string& path, const StickLibrary& library) {
  SliceSpec s;
  s.file = path;
  std::set<std::string> insts;
  std::map<std::string, int> keyLine;
  std::set<std::string> usedBases;                       // nets the leaves connect
  std::map<std::string, std::string> folded;             // lower case -> net base (SPICE folds case)
  std::map<std::pair<std::string, std::string>, int> pinAt;
  int portsLine = 0;
  int driverRow = 0, driverRowLine = 0;                  // the current `driverrow`
  std::map<int, int> rowDrivers;                         // driver row -> its driver lines
  auto noCaseTwin = [&](const std::string& base, int line) {
    auto [it, fresh] = folded.emplace(lower(base), base);
    if (!fresh && it->second != base)
      throw InputError(path, line, "nets " + it->second + " and " + base + " differ only in case (SPICE folds case)");
  };
  for (const auto& l : readTextLines(path)) {
    const auto& w = l.words;
    if (w.empty()) continue;
    if (w[0] == "macro" || w[0] == "width" || w[0] == "ports" || w[0] == "group") {
      auto [it, fresh] = keyLine.emplace(w[0], l.number);
      if (!fresh)
        throw InputError(path, l.number, "second " + w[0] + " line (first at line " + std::to_string(it->second) + ")");
    }
    if (w[0] == "macro") {
      if (w.size() != 2) throw InputError(path, l.number, "expected: macro <name pattern>");
      s.macro = w[1];
      s.macroLine = l.number;
      // The name is a GDS structure, a LEF macro, a Verilog module and file names.
      checkName(macroName(s, 8), "macro name (with {width} as a number)", path, l.number);
      if (s.macro.find("{width}") != s.macro.rfind("{width}"))
        throw InputError(path, l.number, "{width} more than once in the macro name");
    } else if (w[0] == "width") {
      if (w.size() != 2) throw InputError(path, l.number, "expected: width <bits>");
      s.width = parseInt(w[1], 2, 64, "width", path, l.number);
    } else if (w[0] == "group") {
      if (w.size() != 2) throw InputError(path, l.number, "expected: group <bits>");
      s.group = parseInt(w[1], 1, 64, "group", path, l.number);
      s.groupLine = l.number;
    } else if (w[0] == "ports") {
      if (w.size() < 2) throw InputError(path, l.number, "expected: ports <bus> ...");
      for (size_t i = 1; i < w.size(); ++i) {
        checkName(w[i], "port", path, l.number);
        for (const auto& p : s.ports)
          if (p == w[i]) throw InputError(path, l.number, "port " + w[i] + " listed twice");
        s.ports.push_back(w[i]);
      }
      portsLine = l.number;
    } else if (w[0] == "pinaccess") {
      // The met1 grid cells over the driver pins' li1 are kept for the pins' own nets, so
      // that a bus routed first along a dense decoder row cannot cut a pin off.
      if (w.size() != 2 || w[1] != "drivers") throw InputError(path, l.number, "expected: pinaccess drivers");
      auto [it, fresh] = keyLine.emplace(w[0], l.number);
      if (!fresh)
        throw InputError(path, l.number, "second pinaccess line (first at line " + std::to_string(it->second) + ")");
      s.driverPinAccess = true;
    } else if (w[0] == "driverrow") {
      // The driver lines that follow go into driver row K of every group (0: the row
      // under the group's first bit, as without this statement; K + 1 under row K).
      if (w.size() != 2) throw InputError(path, l.number, "expected: driverrow <row>");
      driverRow = parseInt(w[1], 0, kMaxDriverRows - 1, "driverrow", path, l.number);
      driverRowLine = l.number;
      s.driverRows = std::max(s.driverRows, driverRow + 1);
    } else if (w[0] == "leaf" || w[0] == "driver") {
      if (w.size() < 3) throw InputError(path, l.number, "expected: " + w[0] + " <instance> <cell> [pin=net]...");
      if (static_cast<int>(s.leaves.size() + s.drivers.size()) >= kMaxSliceLeaves)
        throw InputError(path, l.number, "more than " + std::to_string(kMaxSliceLeaves) + " leaf and driver lines");
      SliceLeaf leaf{w[1], w[2], {}, l.number, w[0] == "driver" ? driverRow : 0};
      if (w[0] == "driver") ++rowDrivers[driverRow];
      if (!identifier(leaf.inst)) throw InputError(path, l.number, "bad instance name '" + leaf.inst + "'");
      if (!insts.insert(leaf.inst).second) throw InputError(path, l.number, "instance " + leaf.inst + " given twice");
      auto sep = leaf.cell.find("__");
      const std::string prefix = sep == std::string::npos ? "" : leaf.cell.substr(0, sep);
      const std::string rest = sep == std::string::npos ? "" : leaf.cell.substr(sep + 2);
      auto drive = rest.rfind('_');
      bool known = std::find(library.known.begin(), library.known.end(), prefix) != library.known.end();
      if (!known || rest.empty() || drive == std::string::npos || drive == 0 || drive + 1 == rest.size())
        throw InputError(path, l.number, "leaves are <library>__<function>_<drive> cells, not '" + leaf.cell + "'");
      checkName(leaf.cell, "cell name", path, l.number);
      leaf.cell = library.name + "__" + rest;
      std::set<std::string> pins;
      for (size_t i = 3; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        if (eq == std::string::npos || eq == 0 || eq + 1 == w[i].size())
          throw InputError(path, l.number, "expected pin=net, found '" + w[i] + "'");
        std::string pin = w[i].substr(0, eq), net = w[i].substr(eq + 1);
        checkName(pin, "pin name", path, l.number, "[]");
        if (!pins.insert(pin).second) throw InputError(path, l.number, "pin " + pin + " connected twice");
        expandNet(net, 0, 8, path, l.number);   // syntax check now
        noCaseTwin(baseOf(net), l.number);
        usedBases.insert(baseOf(net));
        leaf.conns.emplace_back(pin, net);
      }
      (w[0] == "leaf" ? s.leaves : s.drivers).push_back(leaf);
    } else if (w[0] == "pin") {
      if (w.size() != 4) throw InputError(path, l.number, "expected: pin <net> west|east|south|north met2|met3");
      if (static_cast<int>(s.pins.size()) >= kMaxSlicePins)
        throw InputError(path, l.number, "more than " + std::to_string(kMaxSlicePins) + " pin lines");
      SlicePin p{w[1], w[2], w[3], l.number};
      if (p.edge != "west" && p.edge != "east" && p.edge != "south" && p.edge != "north")
        throw InputError(path, l.number, "unknown edge '" + p.edge + "'");
      if (p.layer != "met2" && p.layer != "met3") throw InputError(path, l.number, "pins are on met2 or met3");
      bool horizontal = p.edge == "west" || p.edge == "east";
      if (horizontal != (p.layer == "met3"))
        throw InputError(path, l.number, "west/east pins are on met3 (horizontal), south/north on met2 (vertical)");
      expandNet(p.net, 0, 8, path, l.number);
      auto [it, fresh] = pinAt.emplace(std::make_pair(p.net, p.edge), l.number);
      if (!fresh)
        throw InputError(path, l.number, "pin " + p.net + " " + p.edge + " repeats line " + std::to_string(it->second));
      s.pins.push_back(p);
    } else {
      throw InputError(path, l.number, "unknown keyword '" + w[0] + "'");
    }
  }
  if (s.macro.empty()) throw InputError(path, 1, "no macro line");
  if (s.width == 0) throw InputError(path, 1, "no width line");
  if (s.leaves.empty()) throw InputError(path, 1, "no leaf lines");
  // Every driver row up to the last one named holds a driver (no empty row of spacers).
  for (int k = 0; driverRowLine > 0 && k < s.driverRows; ++k)
    if (!rowDrivers.count(k))
      throw InputError(path, driverRowLine, "driver row " + std::to_string(k) + " has no driver line (rows 0.." +
                                                std::to_string(s.driverRows - 1) + " are used)");
  // Pins and ports name nets of the leaves, and every port is a pin.
  std::set<std::string> pinBases;
  for (const auto& p : s.pins) {
    if (!usedBases.count(baseOf(p.net)))
      throw InputError(path, p.line, "pin " + p.net + ": no leaf or driver connects net " + baseOf(p.net));
    pinBases.insert(baseOf(p.net));
  }
  for (const auto& port : s.ports)
    if (!pinBases.count(port)) throw InputError(path, portsLine, "port " + port + " has no pin line");
  if (!s.ports.empty())
    for (const auto& p : s.pins)
      if (std::find(s.ports.begin(), s.ports.end(), baseOf(p.net)) == s.ports.end())
        throw InputError(path, p.line, "pin " + p.net + " is not in the ports line");
  return s;
}

}  // namespace rotlay
