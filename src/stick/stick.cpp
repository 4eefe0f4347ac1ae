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

StickCell parseStick(const std::string& path, Coord minWidth) {
  StickCell c;
  c.file = path;
  std::set<std::string> deviceNames;
  std::map<std::string, int> keyLine;   // statements that may appear once
  bool headerDone = false;
  int side[2] = {0, 0};                 // transistors so far, n and p
  for (const auto& l : readTextLines(path)) {
    if (l.words.empty()) {
      if (!headerDone) c.headerComments.push_back(l.comment);
      continue;
    }
    headerDone = true;
    const auto& w = l.words;
    auto need = [&](size_t n, const char* form) {
      if (w.size() != n) throw InputError(path, l.number, std::string("expected: ") + form);
    };
    if (w[0] == "cell" || w[0] == "class" || w[0] == "order" || w[0] == "width" || w[0] == "reserve") {
      auto [it, fresh] = keyLine.emplace(w[0], l.number);
      if (!fresh)
        throw InputError(path, l.number, "second " + w[0] + " line (first at line " + std::to_string(it->second) + ")");
    }
    if (w[0] == "cell") {
      need(2, "cell <name>");
      checkName(w[1], "cell name", path, l.number);
      const std::string rest = w[1].rfind("rotlay_sc__", 0) == 0 ? w[1].substr(11) : "";
      auto drive = rest.rfind('_');
      if (rest.empty() || drive == std::string::npos || drive == 0 || drive + 1 == rest.size())
        throw InputError(path, l.number, "cell names are rotlay_sc__<function>_<drive>");
      c.name = w[1];
      c.cellLine = l.number;
    } else if (w[0] == "class") {
      need(2, "class core|welltap|endcap|spacer");
      if (w[1] == "core") c.cls = CellClass::Core;
      else if (w[1] == "welltap") c.cls = CellClass::WellTap;
      else if (w[1] == "endcap") c.cls = CellClass::EndCap;
      else if (w[1] == "spacer") c.cls = CellClass::Spacer;
      else throw InputError(path, l.number, "unknown class '" + w[1] + "'");
    } else if (w[0] == "device") {
      if (w.size() < 7 || w.size() > 8)
        throw InputError(path, l.number, "expected: device <name> n|p <gate> <net> <net> w=<um> [m=<fingers>]");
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
      if (w[6].rfind("w=", 0) != 0) throw InputError(path, l.number, "expected w=<um>, found '" + w[6] + "'");
      d.width = parseLength(w[6].substr(2), 0, 100 * kDbuPerMicron, "w=", path, l.number);
      if (d.width < minWidth)
        throw InputError(path, l.number, "W=" + formatMicrons(d.width) + " um is below the library minimum " +
                                             formatMicrons(minWidth) + " um");
      if (d.width % kManufacturingGrid) throw InputError(path, l.number, "W is off the 5 nm grid");
      if (w.size() == 8) {
        if (w[7].rfind("m=", 0) != 0) throw InputError(path, l.number, "expected m=<fingers>, found '" + w[7] + "'");
        d.fingers = parseInt(w[7].substr(2), 1, 16, "finger count m=", path, l.number);
      }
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
      c.pairs.emplace_back(w[1], w[2]);
      c.pairLines.push_back(l.number);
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
      for (size_t i = 1; i < w.size(); ++i) c.order += (i > 1 ? " " : "") + w[i];
      c.orderLine = l.number;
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
  for (size_t i = 0; i < c.pairs.size(); ++i) {
    const auto& [ng, pg] = c.pairs[i];
    int line = c.pairLines[i];
    if (!nGates.count(ng)) throw InputError(path, line, "pair names n gate '" + ng + "', but no n device has that gate");
    if (!pGates.count(pg)) throw InputError(path, line, "pair names p gate '" + pg + "', but no p device has that gate");
    auto [it, fresh] = pairedAt.emplace(c.pairs[i], line);
    if (!fresh) throw InputError(path, line, "pair " + ng + " " + pg + " repeats line " + std::to_string(it->second));
  }
  if (c.cls == CellClass::Core && c.devices.empty())
    throw InputError(path, cellLine, "a core cell needs devices (use class spacer for fill)");
  if (c.cls != CellClass::Core && !c.devices.empty())
    throw InputError(path, c.devices.front().line, "only core cells have devices");
  if (c.cls != CellClass::Core && !c.pairs.empty())
    throw InputError(path, c.pairLines.front(), "only core cells have pairs");
  if (c.cls != CellClass::Core && !c.order.empty()) throw InputError(path, c.orderLine, "only core cells have an order");
  if (c.cls != CellClass::Core && c.widthSites == 0) throw InputError(path, cellLine, "cells without devices need a width line");
  return c;
}

}  // namespace rotlay
