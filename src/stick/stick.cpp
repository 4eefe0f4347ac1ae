#include "stick/stick.hpp"

#include <algorithm>
#include <set>

#include "common/diag.hpp"
#include "common/parse.hpp"

namespace rotlay {

namespace {

bool validNetName(const std::string& s) { return isSafeName(s, "[]"); }

PinDirection direction(const std::string& file, int line, const std::string& w) {
  if (w == "input") return PinDirection::Input;
  if (w == "output") return PinDirection::Output;
  if (w == "tristate") return PinDirection::Tristate;
  if (w == "inout") return PinDirection::InOut;
  if (w == "power") return PinDirection::Power;
  if (w == "ground") return PinDirection::Ground;
  throw InputError(file, line, "unknown pin direction '" + w + "' (input, output, tristate, inout, power, ground)");
}

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

StickCell parseStick(const std::string& path, const StickLibrary& library) {
  const Coord minWidth = library.minWidth;
  auto knownLibrary = [&](const std::string& name) {
    return std::find(library.known.begin(), library.known.end(), name) != library.known.end();
  };
  std::string libraries;
  for (const auto& k : library.known) libraries += (libraries.empty() ? "" : ", ") + k;
  StickCell c;
  c.file = path;
  std::set<std::string> deviceNames;
  std::map<std::string, int> keyLine;   // statements that may appear once
  bool headerDone = false;
  int side[2] = {0, 0};                 // transistors so far, n and p
  // `<library>:order` and `<library>:pair` hold in that library only: a library whose row
  // cannot draw the column order the others use (two pads of one split column the dense
  // row cannot reach both) states its own. Another library's are checked all the same.
  std::string genericOrder, ownOrder;
  int genericOrderLine = 0, ownOrderLine = 0;
  std::vector<std::pair<std::string, std::string>> otherPairs;
  std::vector<int> otherPairLines;
  for (const auto& l : readTextLines(path)) {
    if (l.words.empty()) {
      if (!headerDone) c.headerComments.push_back(l.comment);
      continue;
    }
    headerDone = true;
    std::vector<std::string> w = l.words;
    std::string scope;   // "" = every library
    if (auto colon = w[0].find(':'); colon != std::string::npos) {
      scope = w[0].substr(0, colon);
      std::string kw = w[0].substr(colon + 1);
      if (kw != "order" && kw != "pair")
        throw InputError(path, l.number, "only order and pair take a library (<library>:order, <library>:pair), not '" + w[0] + "'");
      if (!knownLibrary(scope))
        throw InputError(path, l.number, "statement for unknown library '" + scope + "' (the libraries are " + libraries + ")");
    }
    auto need = [&](size_t n, const char* form) {
      if (w.size() != n) throw InputError(path, l.number, std::string("expected: ") + form);
    };
    if (w[0] == "cell" || w[0] == "class" || w[0] == "order" || w[0] == "width" || w[0] == "reserve" ||
        (!scope.empty() && w[0] == scope + ":order")) {
      auto [it, fresh] = keyLine.emplace(w[0], l.number);
      if (!fresh)
        throw InputError(path, l.number, "second " + w[0] + " line (first at line " + std::to_string(it->second) + ")");
    }
    const bool own = scope.empty() || scope == library.name;
    if (!scope.empty()) w[0] = w[0].substr(scope.size() + 1);
    if (w[0] == "cell") {
      need(2, "cell <name>");
      checkName(w[1], "cell name", path, l.number);
      // <library>__<function>_<drive>, the library one of the tech directory's; the cell
      // generated is the same function and drive in the library being built.
      auto sep = w[1].find("__");
      const std::string prefix = sep == std::string::npos ? "" : w[1].substr(0, sep);
      const std::string rest = sep == std::string::npos ? "" : w[1].substr(sep + 2);
      auto drive = rest.rfind('_');
      if (!knownLibrary(prefix) || rest.empty() || drive == std::string::npos || drive == 0 || drive + 1 == rest.size())
        throw InputError(path, l.number, "cell names are <library>__<function>_<drive>, the library one of " + libraries);
      c.name = library.name + "__" + rest;
      c.cellLine = l.number;
    } else if (w[0] == "class") {
      need(2, "class core|welltap|endcap|spacer");
      if (w[1] == "core") c.cls = CellClass::Core;
      else if (w[1] == "welltap") c.cls = CellClass::WellTap;
      else if (w[1] == "endcap") c.cls = CellClass::EndCap;
      else if (w[1] == "spacer") c.cls = CellClass::Spacer;
      else throw InputError(path, l.number, "unknown class '" + w[1] + "'");
    } else if (w[0] == "device") {
      if (w.size() < 7 || w.size() > 7 + 2 * 8)
        throw InputError(path, l.number,
                         "expected: device <name> n|p <gate> <net> <net> w=<um> [m=<fingers>] [<library>:w=<um>] [<library>:m=<fingers>]");
      StickDevice d;
      d.name = w[1];
      d.line = l.number;
      checkName(d.name, "device name", path, l.number);
      if (!deviceNames.insert(d.name).second) throw InputError(path, l.number, "device " + d.name + " defined twice");
      if (w[2] != "n" && w[2] != "p") throw InputError(path, l.number, "device type must be n or p, not '" + w[2] + "'");
      d.type = w[2][0];
      d.gate = w[3];
      d.a = w[4];
      d.b = w[5];
      for (const auto* net : {&d.gate, &d.a, &d.b})
        if (!validNetName(*net)) checkName(*net, "net name", path, l.number, "[]");
      if (d.a == d.b) throw InputError(path, l.number, "device " + d.name + " has both diffusion ends on net " + d.a);
      // Sizes: w= (and m=) for every library; <library>:w= and <library>:m= for one
      // library, in place of those. `min` is the library's device.width.min.
      if (w[6].rfind("w=", 0) != 0) throw InputError(path, l.number, "expected w=<um>, found '" + w[6] + "'");
      std::map<std::string, std::string> sizes{{"w", w[6].substr(2)}};
      for (size_t i = 7; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        std::string key = eq == std::string::npos ? "" : w[i].substr(0, eq);
        auto colon = key.find(':');
        std::string lib = colon == std::string::npos ? "" : key.substr(0, colon);
        std::string what = colon == std::string::npos ? key : key.substr(colon + 1);
        if (what != "w" && what != "m")
          throw InputError(path, l.number, "expected m=<fingers>, <library>:w=<um> or <library>:m=<fingers>, found '" + w[i] + "'");
        if (colon != std::string::npos && !knownLibrary(lib))
          throw InputError(path, l.number, "size for unknown library '" + lib + "' (the libraries are " + libraries + ")");
        if (key == "w") throw InputError(path, l.number, "w= given twice");
        if (!sizes.emplace(key, w[i].substr(eq + 1)).second) throw InputError(path, l.number, key + "= given twice");
      }
      auto widthOf = [&](const std::string& key, const std::string& v) {
        if (v == "min") return minWidth;
        Coord width = parseLength(v, 0, 100 * kDbuPerMicron, key + "=", path, l.number);
        if (width % kManufacturingGrid) throw InputError(path, l.number, key + "=" + v + ": W is off the 5 nm grid");
        return width;
      };
      auto fingersOf = [&](const std::string& key, const std::string& v) {
        return parseInt(v, 1, 16, "finger count " + key + "=", path, l.number);
      };
      for (const auto& [key, v] : sizes) {   // every library's sizes are well formed
        if (key.back() == 'w') widthOf(key, v);
        else fingersOf(key, v);
      }
      auto own = [&](const std::string& what) {
        auto it = sizes.find(library.name + ":" + what);
        if (it == sizes.end()) it = sizes.find(what);
        return it;
      };
      d.width = widthOf(own("w")->first, own("w")->second);
      if (d.width < minWidth)
        throw InputError(path, l.number, "W=" + formatMicrons(d.width) + " um is below the library minimum " +
                                             formatMicrons(minWidth) + " um");
      if (own("m") != sizes.end()) d.fingers = fingersOf(own("m")->first, own("m")->second);
      // The supplies: gates never (no tie-offs, no bulk gates); VGND only on n
      // diffusion, VPWR only on p, the bulks VPB/VNB on no diffusion.
      if (isSupply(d.gate))
        throw InputError(path, l.number, "gate on supply net " + d.gate + " (tie-offs are not supported; use a tie cell)");
      for (const auto* net : {&d.a, &d.b}) {
        if (*net == "VPB" || *net == "VNB") throw InputError(path, l.number, "bulk net " + *net + " on a diffusion");
        if (*net == "VGND" && d.type != 'n') throw InputError(path, l.number, "VGND on a p diffusion is not supported");
        if (*net == "VPWR" && d.type != 'p') throw InputError(path, l.number, "VPWR on an n diffusion is not supported");
      }
      int& count = side[d.type == 'n' ? 0 : 1];
      count += d.fingers;
      if (count > kMaxTransistorsPerSide)
        throw InputError(path, l.number, std::string("more than ") + std::to_string(kMaxTransistorsPerSide) + " " +
                                             d.type + " transistors (fingers counted): split the cell");
      c.devices.push_back(d);
    } else if (w[0] == "pair") {
      need(3, "pair <n gate> <p gate>");
      for (size_t i = 1; i < 3; ++i) checkName(w[i], "gate name", path, l.number, "[]");
      if (static_cast<int>(c.pairs.size()) >= kMaxStickPairs)
        throw InputError(path, l.number, "more than " + std::to_string(kMaxStickPairs) + " pair lines");
      (own ? c.pairs : otherPairs).emplace_back(w[1], w[2]);
      (own ? c.pairLines : otherPairLines).push_back(l.number);
    } else if (w[0] == "pin") {
      need(3, "pin <net> input|output|tristate|inout|power|ground");
      checkName(w[1], "net name", path, l.number, "[]");
      if (c.pin(w[1])) throw InputError(path, l.number, "pin " + w[1] + " declared twice");
      if (static_cast<int>(c.pins.size()) >= kMaxStickPins)
        throw InputError(path, l.number, "more than " + std::to_string(kMaxStickPins) + " pins");
      PinDirection dir = direction(path, l.number, w[2]);
      bool supplyDir = dir == PinDirection::Power || dir == PinDirection::Ground;
      if (w[1] == "VPB" || w[1] == "VNB")
        throw InputError(path, l.number, "pin " + w[1] + ": the bulk pins are implied, not declared");
      if (w[1] == "VPWR" && dir != PinDirection::Power)
        throw InputError(path, l.number, "pin VPWR must be power, not " + w[2]);
      if (w[1] == "VGND" && dir != PinDirection::Ground)
        throw InputError(path, l.number, "pin VGND must be ground, not " + w[2]);
      if (supplyDir && !isSupply(w[1]))
        throw InputError(path, l.number, "pin " + w[1] + " is " + w[2] + ", but only VPWR (power) and VGND (ground) are supplies");
      c.pins.push_back({w[1], dir, l.number});
    } else if (w[0] == "order") {
      if (w.size() < 2) throw InputError(path, l.number, "expected: order <label> [| <label>]...");
      if (w.size() > 4 * kMaxTransistorsPerSide) throw InputError(path, l.number, "order line longer than any cell");
      std::string& order = scope.empty() ? genericOrder : ownOrder;
      if (own) {
        for (size_t i = 1; i < w.size(); ++i) order += (i > 1 ? " " : "") + w[i];
        (scope.empty() ? genericOrderLine : ownOrderLine) = l.number;
      }
    } else if (w[0] == "width") {
      need(2, "width <sites>");
      c.widthSites = parseInt(w[1], 1, 200, "width (sites)", path, l.number);
    } else if (w[0] == "reserve") {
      if (w.size() < 3 || w[1] != "met1") throw InputError(path, l.number, "expected: reserve met1 <row>...");
      if (w.size() > 102) throw InputError(path, l.number, "more reserved rows than a row has tracks");
      for (size_t i = 2; i < w.size(); ++i) {
        int r = parseInt(w[i], 0, 100, "reserved met1 row", path, l.number);
        if (std::find(c.reservedMet1Rows.begin(), c.reservedMet1Rows.end(), r) != c.reservedMet1Rows.end())
          throw InputError(path, l.number, "row " + w[i] + " reserved twice");
        c.reservedMet1Rows.push_back(r);
      }
      c.reserveLine = l.number;
    } else {
      throw InputError(path, l.number, "unknown keyword '" + w[0] + "'");
    }
  }
  if (c.name.empty()) throw InputError(path, 1, "no cell line");
  c.order = ownOrderLine ? ownOrder : genericOrder;
  c.orderLine = ownOrderLine ? ownOrderLine : genericOrderLine;
  int cellLine = c.cellLine;

  // Every net must be reachable from outside or connect at least two device terminals.
  std::map<std::string, int> uses;
  std::map<std::string, int> firstLine;
  for (const auto& d : c.devices)
    for (const auto* net : {&d.gate, &d.a, &d.b}) {
      uses[*net] += d.fingers;
      if (!firstLine.count(*net)) firstLine[*net] = d.line;
    }
  for (const auto& p : c.pins)
    if (!firstLine.count(p.net)) firstLine[p.net] = p.line;
  // SPICE and the LVS netlists fold case: two names that differ only in case are one net there.
  std::map<std::string, std::string> folded;
  for (const auto& [net, line] : firstLine) {
    auto [it, fresh] = folded.emplace(lower(net), net);
    if (!fresh && it->second != net)
      throw InputError(path, line, "nets " + it->second + " and " + net + " differ only in case (SPICE folds case)");
  }
  for (const auto& [net, n] : uses) {
    if (isSupply(net) || c.pin(net)) continue;
    if (n < 2) throw InputError(path, firstLine[net], "net " + net + " has no pin and only one connection");
  }
  std::set<std::string> driven;
  for (const auto& e : c.devices) {
    driven.insert(e.a);
    driven.insert(e.b);
  }
  for (const auto& d : c.devices)
    if (!isSupply(d.gate) && !c.pin(d.gate) && !driven.count(d.gate))
      throw InputError(path, d.line, "gate net " + d.gate + " has no pin and no driver");
  for (const auto& p : c.pins)
    if (!isSupply(p.net) && !uses.count(p.net))
      throw InputError(path, p.line, "pin " + p.net + " connects to no device");
  // A pair names an n gate and a p gate that exist, once.
  std::set<std::string> nGates, pGates;
  for (const auto& d : c.devices) (d.type == 'n' ? nGates : pGates).insert(d.gate);
  std::map<std::pair<std::string, std::string>, int> pairedAt;
  for (size_t i = 0; i < c.pairs.size() + otherPairs.size(); ++i) {
    const bool mine = i < c.pairs.size();
    const auto& pr = mine ? c.pairs[i] : otherPairs[i - c.pairs.size()];
    const auto& [ng, pg] = pr;
    int line = mine ? c.pairLines[i] : otherPairLines[i - c.pairs.size()];
    if (!nGates.count(ng)) throw InputError(path, line, "pair names n gate '" + ng + "', but no n device has that gate");
    if (!pGates.count(pg)) throw InputError(path, line, "pair names p gate '" + pg + "', but no p device has that gate");
    if (!mine) continue;   // another library's pair may repeat one of this library's
    auto [it, fresh] = pairedAt.emplace(pr, line);
    if (!fresh) throw InputError(path, line, "pair " + ng + " " + pg + " repeats line " + std::to_string(it->second));
  }
  if (c.cls == CellClass::Core && c.devices.empty())
    throw InputError(path, cellLine, "a core cell needs devices (use class spacer for fill)");
  if (c.cls != CellClass::Core && !c.devices.empty())
    throw InputError(path, c.devices.front().line, "only core cells have devices");
  if (c.cls != CellClass::Core && !(c.pairs.empty() && otherPairs.empty()))
    throw InputError(path, c.pairs.empty() ? otherPairLines.front() : c.pairLines.front(), "only core cells have pairs");
  if (c.cls != CellClass::Core)
    for (const auto& [key, line] : keyLine)   // any library's order
      if (key == "order" || key.find(":order") != std::string::npos)
        throw InputError(path, line, "only core cells have an order");
  if (c.cls != CellClass::Core && c.widthSites == 0) throw InputError(path, cellLine, "cells without devices need a width line");
  return c;
}

}  // namespace rotlay
