#include "rules/rules.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <stdexcept>

#include "common/diag.hpp"
#include "common/parse.hpp"

namespace rotlay {

namespace {

// Every length in the tech files lies in 0..100 um: far beyond any rule, and small
// enough that no product or sum of them can overflow.
constexpr Coord kMaxTechLength = 100 * kDbuPerMicron;

bool endsWith(const std::string& s, const std::string& tail) {
  return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

// Enclosures and extensions may be 0 (the kit has li.5 = 0); every other rule
// (widths, spacings, areas) must be positive to mean anything.
bool mayBeZero(const std::string& rule) {
  return rule.find(".enclosure") != std::string::npos || rule.find(".extension") != std::string::npos;
}

// The row template of `library` in `dir` ("" = stdcell.txt, the project's first library).
std::string templatePath(const std::string& dir, const std::string& library) {
  if (library.empty()) return dir + "/stdcell.txt";
  auto all = rowTemplates(dir);
  auto it = all.find(library);
  if (it == all.end()) {
    std::string names;
    for (const auto& [n, f] : all) names += (names.empty() ? "" : ", ") + n;
    throw InputError(kCommandLine, 1, "no row template in " + dir + " for library '" + library + "' (there are: " +
                                          names + ")");
  }
  return it->second;
}

}  // namespace

int RuleTable::cutsThatFit(Coord span, Coord cut, Coord space, Coord enclosure) {
  Coord room = span - 2 * enclosure;
  if (room < cut) return 0;
  return static_cast<int>((room - cut) / (cut + space)) + 1;
}

RuleTable RuleTable::load(const std::string& path, RuleMode mode) {
  RuleTable t;
  t.mode_ = mode;
  t.path_ = path;
  for (const auto& l : readTextLines(path)) {
    if (l.words.empty()) continue;
    const auto& w = l.words;
    if (w[0] == "rule") {
      if (w.size() < 5)
        throw InputError(path, l.number, "expected: rule <name> <min> <relaxed> <kit rule id>");
      Rule r;
      r.name = w[1];
      checkName(r.name, "rule name", path, l.number, ".");
      bool area = endsWith(r.name, ".area");
      auto value = [&](const std::string& word, const char* which) {
        std::string what = r.name + " " + which;
        if (!area) return parseLength(word, 0, kMaxTechLength, what, path, l.number);
        Coord v = 0;
        try {
          v = parseSquareMicrons(word);   // areas are kept in nm^2
        } catch (const std::invalid_argument& e) {
          throw InputError(path, l.number, what + ": " + e.what());
        }
        if (v > kMaxTechLength * kMaxTechLength)
          throw InputError(path, l.number, what + " must be at most 10000 um^2, not " + word);
        return v;
      };
      r.min = value(w[2], "min");
      r.relaxed = value(w[3], "relaxed");
      for (size_t i = 4; i < w.size(); ++i) r.source += (i > 4 ? " " : "") + w[i];
      r.line = l.number;
      if (r.min <= 0 && !mayBeZero(r.name))
        throw InputError(path, l.number, r.name + " must be greater than 0 (only enclosures and extensions may be 0)");
      if (r.relaxed < r.min)
        throw InputError(path, l.number, "relaxed value of " + r.name + " is below the kit's minimum");
      if (!area && (r.min % kManufacturingGrid || r.relaxed % kManufacturingGrid))
        throw InputError(path, l.number, r.name + " is off the 5 nm manufacturing grid");
      if (t.rules_.count(r.name))
        throw InputError(path, l.number, "rule " + r.name + " defined twice (first at line " +
                                             std::to_string(t.rules_[r.name].line) + ")");
      t.rules_[r.name] = r;
    } else if (w[0] == "twocut") {
      if (w.size() != 6)
        throw InputError(path, l.number, "expected: twocut <name> <cut> <enclosure rule> <min> <relaxed>");
      for (size_t i = 1; i <= 3; ++i) checkName(w[i], "twocut name", path, l.number, ".");
      TwoCutLanding c{w[1], w[2], w[3], parseLength(w[4], 1, kMaxTechLength, "twocut min", path, l.number),
                      parseLength(w[5], 1, kMaxTechLength, "twocut relaxed", path, l.number), l.number};
      if (t.twoCuts_.count(c.name))
        throw InputError(path, l.number, "twocut " + c.name + " defined twice (first at line " +
                                             std::to_string(t.twoCuts_[c.name].line) + ")");
      t.twoCuts_[c.name] = c;
    } else {
      throw InputError(path, l.number, "unknown keyword '" + w[0] + "' (expected rule or twocut)");
    }
  }
  t.lastLine_ = lastLineOf(path);
  if (t.rules_.empty()) throw InputError(path, 1, "no rules in file");
  // The recorded two-cut landings must agree with the rules they come from.
  for (auto& entry : t.twoCuts_) {   // not a structured binding: lambdas capture `c` (clang)
    const std::string& name = entry.first;
    const TwoCutLanding& c = entry.second;
    for (const std::string& need : {c.cut + ".width", c.cut + ".spacing", c.enclosure})
      if (!t.rules_.count(need))
        throw InputError(path, c.line, "twocut " + name + " needs missing rule " + need);
    auto landing = [&](bool relaxed) {
      auto v = [&](const std::string& n) { return relaxed ? t.rules_[n].relaxed : t.rules_[n].min; };
      return 2 * v(c.cut + ".width") + v(c.cut + ".spacing") + 2 * v(c.enclosure);
    };
    if (landing(false) != c.min || landing(true) != c.relaxed)
      throw InputError(path, c.line,
                       "twocut " + name + " disagrees with the rules: expected " +
                           formatMicrons(landing(false)) + " " + formatMicrons(landing(true)));
  }
  return t;
}

const Rule& RuleTable::rule(const std::string& name) const {
  auto it = rules_.find(name);
  if (it == rules_.end()) throw InputError(path_, lastLine_, "no rule '" + name + "' (the generator needs it)");
  return it->second;
}
Coord RuleTable::operator()(const std::string& name) const {
  const Rule& r = rule(name);
  return mode_ == RuleMode::Min ? r.min : r.relaxed;
}
Coord RuleTable::min(const std::string& name) const { return rule(name).min; }
Coord RuleTable::relaxed(const std::string& name) const { return rule(name).relaxed; }
Coord RuleTable::twoCutLanding(const std::string& name) const {
  auto it = twoCuts_.find(name);
  if (it == twoCuts_.end()) throw InputError(path_, lastLine_, "no twocut '" + name + "' (the generator needs it)");
  return mode_ == RuleMode::Min ? it->second.min : it->second.relaxed;
}

LayerMap LayerMap::load(const std::string& path) {
  LayerMap m;
  m.path_ = path;
  std::map<std::pair<int, int>, std::pair<std::string, int>> byNumber;   // GDS pair -> (layer, line)
  std::map<std::string, int> magicAt, cutAt, labelAt;
  auto once = [&](std::map<std::string, int>& seen, const std::string& key, const std::string& what, int line) {
    auto [it, fresh] = seen.emplace(key, line);
    if (!fresh)
      throw InputError(path, line, what + " " + key + " given twice (first at line " + std::to_string(it->second) + ")");
  };
  for (const auto& l : readTextLines(path)) {
    if (l.words.empty()) continue;
    const auto& w = l.words;
    if (w[0] == "layer") {
      if (w.size() != 4) throw InputError(path, l.number, "expected: layer <name> <gds layer> <datatype>");
      checkName(w[1], "layer name", path, l.number, ".");
      GdsLayer g{parseInt(w[2], 0, 255, "GDS layer", path, l.number),
                 parseInt(w[3], 0, 255, "GDS datatype", path, l.number)};
      if (m.layers_.count(w[1])) throw InputError(path, l.number, "layer " + w[1] + " defined twice");
      auto [it, fresh] = byNumber.emplace(std::make_pair(g.layer, g.datatype), std::make_pair(w[1], l.number));
      if (!fresh)
        throw InputError(path, l.number, "GDS " + w[2] + "/" + w[3] + " of layer " + w[1] + " is already layer " +
                                             it->second.first + " (line " + std::to_string(it->second.second) + ")");
      m.layers_[w[1]] = g;
    } else if (w[0] == "magic") {
      if (w.size() < 4 || w[2] != "=" || w.size() % 2 != 0)
        throw InputError(path, l.number, "expected: magic <type> = <layer> [&|- <layer>]...");
      checkName(w[1], "Magic type", path, l.number);
      once(magicAt, w[1], "magic type", l.number);
      MagicType t{w[1], {}};
      for (size_t i = 3; i < w.size(); ++i) {
        bool op = (i - 3) % 2 == 1;
        if (op && w[i] != "&" && w[i] != "-")
          throw InputError(path, l.number, "expected '&' or '-', found '" + w[i] + "'");
        if (!op && !m.layers_.count(w[i]))
          throw InputError(path, l.number, "unknown layer '" + w[i] + "' in magic type " + w[1]);
        t.expr.push_back(w[i]);
      }
      m.magic_.push_back(t);
    } else if (w[0] == "cut") {
      if (w.size() != 4) throw InputError(path, l.number, "expected: cut <cut layer> <lower,...> <upper>");
      CutSpec c{w[1], {}, w[3]};
      once(cutAt, w[1], "cut layer", l.number);
      std::string lower = w[2];
      size_t start = 0;
      while (start <= lower.size()) {
        size_t comma = lower.find(',', start);
        std::string name = lower.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        c.lower.push_back(name);
        if (comma == std::string::npos) break;
        start = comma + 1;
      }
      for (const auto& n : c.lower)
        if (!m.layers_.count(n)) throw InputError(path, l.number, "unknown layer '" + n + "'");
      for (const auto& n : {c.cut, c.upper})
        if (!m.layers_.count(n)) throw InputError(path, l.number, "unknown layer '" + n + "'");
      for (const auto& n : c.lower)
        if (n == c.cut || n == c.upper) throw InputError(path, l.number, "cut " + c.cut + " joins layer " + n + " to itself");
      if (c.cut == c.upper) throw InputError(path, l.number, "cut " + c.cut + " is its own upper layer");
      m.cuts_.push_back(c);
    } else if (w[0] == "magiclabel") {
      if (w.size() != 3) throw InputError(path, l.number, "expected: magiclabel <layer> <magic type>");
      checkName(w[1], "layer name", path, l.number, ".");
      checkName(w[2], "Magic type", path, l.number);
      once(labelAt, w[1], "magiclabel for layer", l.number);
      m.magicLabel_[w[1]] = w[2];
    } else {
      throw InputError(path, l.number, "unknown keyword '" + w[0] + "' (expected layer, magic, magiclabel or cut)");
    }
  }
  m.lastLine_ = lastLineOf(path);
  if (m.layers_.empty()) throw InputError(path, 1, "no layers in file");
  return m;
}

GdsLayer LayerMap::gds(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw InputError(path_, lastLine_, "no layer '" + name + "' (the generator needs it)");
  return it->second;
}

std::string LayerMap::nameOf(int layer, int datatype) const {
  for (const auto& [name, g] : layers_)
    if (g.layer == layer && g.datatype == datatype) return name;
  return "";
}

std::string LayerMap::magicLabelType(const std::string& layer) const {
  auto it = magicLabel_.find(layer);
  if (it == magicLabel_.end())
    throw InputError(path_, lastLine_, "no magiclabel for layer '" + layer + "' (the .mag writer needs it)");
  return it->second;
}

StdCellParams StdCellParams::load(const std::string& path) {
  StdCellParams p;
  p.path = path;
  std::map<std::string, int>& seen = p.lines;
  for (const auto& l : readTextLines(path)) {
    if (l.words.empty()) continue;
    const auto& w = l.words;
    auto one = [&]() {
      if (w.size() != 2) throw InputError(path, l.number, w[0] + " takes one value");
      return w[1];
    };
    // A length on the manufacturing grid, > 0 unless `zero` (0..100 um).
    auto lengthOf = [&](const std::string& word, bool zero) {
      Coord v = parseLength(word, zero ? 0 : kManufacturingGrid, kMaxTechLength, w[0], path, l.number);
      if (v % kManufacturingGrid) throw InputError(path, l.number, w[0] + " is off the 5 nm manufacturing grid");
      return v;
    };
    auto length = [&](bool zero = false) { return lengthOf(one(), zero); };
    if (seen.count(w[0]))
      throw InputError(path, l.number, w[0] + " given twice (first at line " + std::to_string(seen[w[0]]) + ")");
    if (w[0] == "library") {
      p.library = one();
      checkName(p.library, "library name", path, l.number);
      if (p.library.find("__") != std::string::npos)
        throw InputError(path, l.number, "library name " + p.library + " holds '__', the cell-name separator");
    } else if (w[0] == "site.name") {
      // `site.name <name> kit`: the kit's tech LEF defines the site, ours must not
      if (w.size() != 2 && !(w.size() == 3 && w[2] == "kit"))
        throw InputError(path, l.number, "expected: site.name <name> [kit]");
      p.site = w[1];
      p.siteIsKit = w.size() == 3;
      checkName(p.site, "site name", path, l.number);
    } else if (w[0] == "rules") {
      std::string r = one();
      if (r != "min" && r != "relaxed") throw InputError(path, l.number, "rules takes min or relaxed, not '" + r + "'");
      p.rules = r == "min" ? RuleMode::Min : RuleMode::Relaxed;
    }
    else if (w[0] == "site.width") p.siteWidth = length();
    else if (w[0] == "track.pitch") p.trackPitch = length();
    else if (w[0] == "track.offset") p.trackOffset = length(true);
    else if (w[0] == "row.tracks") p.rowTracks = parseInt(one(), 4, 100, "row.tracks", path, l.number);
    else if (w[0] == "column.pitch") p.columnPitch = length();
    else if (w[0] == "rail.met1.width") p.railMet1Width = length();
    else if (w[0] == "rail.li1.width") p.railLi1Width = length();
    else if (w[0] == "device.width.min") p.deviceWidthMin = length();
    else if (w[0] == "device.length") p.deviceLength = length();
    else if (w[0] == "fill.mcon") {
      std::string v = one();
      if (v != "site" && v != "none") throw InputError(path, l.number, "fill.mcon takes site or none, not '" + v + "'");
      p.fillRailCuts = v == "site";
    }
    else if (w[0] == "pin.room") {
      std::string v = one();
      if (v != "via" && v != "landing") throw InputError(path, l.number, "pin.room takes via or landing, not '" + v + "'");
      p.pinRoomLanding = v == "landing";
    }
    else if (w[0] == "width.step") p.widthStep = parseInt(one(), 2, 16, "width.step (half-tracks)", path, l.number);
    else if (w[0] == "nwell.bottom") p.nwellBottom = length();
    else if (w[0] == "nwell.overhang") p.nwellOverhang = length(true);
    else if (w[0] == "nsdm.top") p.nsdmTop = length();
    else if (w[0] == "psdm.bottom") p.psdmBottom = length();
    else if (w[0] == "hvtp.bottom") p.hvtpBottom = length();
    else if (w[0] == "gate.rows") {
      if (w.size() < 2) throw InputError(path, l.number, "gate.rows needs at least one row");
      if (w.size() > 101) throw InputError(path, l.number, "gate.rows: more rows than a row has tracks");
      for (size_t i = 1; i < w.size(); ++i) p.gateRows.push_back(parseInt(w[i], 0, 100, "gate row", path, l.number));
    } else if (w[0] == "gate.y") {
      if (w.size() < 2) throw InputError(path, l.number, "gate.y needs at least one y");
      if (w.size() > 101) throw InputError(path, l.number, "gate.y: more rows than a row has tracks");
      for (size_t i = 1; i < w.size(); ++i) p.gateY.push_back(lengthOf(w[i], false));
    } else {
      throw InputError(path, l.number, "unknown parameter '" + w[0] + "'");
    }
    seen[w[0]] = l.number;
  }
  for (const char* need : {"library", "site.name", "rules", "site.width", "track.pitch", "track.offset",
                           "row.tracks", "column.pitch", "gate.rows", "rail.met1.width", "rail.li1.width",
                           "device.width.min", "device.length"})
    if (!seen.count(need)) throw InputError(path, lastLineOf(path), std::string("missing parameter ") + need);
  if (p.siteWidth != 2 * p.columnPitch)
    throw InputError(path, seen["column.pitch"], "column.pitch must be half of site.width");
  if (p.trackOffset >= p.trackPitch)
    throw InputError(path, seen["track.offset"], "track.offset must be below track.pitch");
  if (p.rowHeight() > kMaxTechLength) throw InputError(path, seen["row.tracks"], "row taller than 100 um");
  for (int r : p.gateRows)
    if (r <= 0 || r >= p.rowTracks - 1) throw InputError(path, seen["gate.rows"], "gate row outside the row");
  if (p.railMet1Width >= p.rowHeight() || p.railLi1Width >= p.rowHeight())
    throw InputError(path, seen[p.railMet1Width >= p.rowHeight() ? "rail.met1.width" : "rail.li1.width"],
                     "rail as wide as the row");
  // gate.y moves each gate row's contacts off its track (the li1 pad still reaches the
  // track); one y per row, inside the row, in the rows' order.
  if (seen.count("gate.y")) {
    if (p.gateY.size() != p.gateRows.size())
      throw InputError(path, seen["gate.y"], "gate.y gives " + std::to_string(p.gateY.size()) + " values for " +
                                                 std::to_string(p.gateRows.size()) + " gate.rows");
    for (size_t i = 0; i < p.gateY.size(); ++i) {
      if (p.gateY[i] >= p.rowHeight()) throw InputError(path, seen["gate.y"], "gate.y outside the row");
      if (std::abs(p.gateY[i] - p.rowY(p.gateRows[i])) >= p.trackPitch)
        throw InputError(path, seen["gate.y"], "gate.y " + formatMicrons(p.gateY[i]) + " is a track or more from its gate row " +
                                                   std::to_string(p.gateRows[i]));
    }
  } else {
    for (int r : p.gateRows) p.gateY.push_back(p.rowY(r));
  }
  // The kit's edges come as a set: all four or none.
  int given = 0;
  for (const char* k : {"nwell.bottom", "nsdm.top", "psdm.bottom", "hvtp.bottom"}) given += seen.count(k) > 0;
  if (given != 0 && given != 4) {
    for (const char* k : {"nwell.bottom", "nsdm.top", "psdm.bottom", "hvtp.bottom"})
      if (!seen.count(k))
        throw InputError(path, lastLineOf(path), std::string("missing parameter ") + k +
                                                     " (the well and implant edges come as a set)");
  }
  if (given) {
    const std::pair<const char*, Coord> edges[] = {
        {"nwell.bottom", p.nwellBottom}, {"nsdm.top", p.nsdmTop}, {"psdm.bottom", p.psdmBottom}, {"hvtp.bottom", p.hvtpBottom}};
    for (const auto& [k, v] : edges)
      if (v >= p.rowHeight()) throw InputError(path, seen[k], std::string(k) + " outside the row");
    if (p.nsdmTop > p.psdmBottom)
      throw InputError(path, seen["nsdm.top"], "nsdm.top above psdm.bottom: the implants would overlap");
  }
  return p;
}

std::map<std::string, std::string> rowTemplates(const std::string& dir) {
  std::map<std::string, std::string> out;
  std::error_code ec;
  std::vector<std::string> files;
  for (const auto& e : std::filesystem::directory_iterator(dir, ec)) {
    std::string name = e.path().filename().string();
    if (name.rfind("stdcell", 0) == 0 && name.size() > 4 && name.compare(name.size() - 4, 4, ".txt") == 0)
      files.push_back(e.path().string());
  }
  std::sort(files.begin(), files.end());
  for (const auto& f : files) {
    StdCellParams p = StdCellParams::load(f);
    auto [it, fresh] = out.emplace(p.library, f);
    if (!fresh)
      throw InputError(f, p.lineOf("library"), "library " + p.library + " already has the row template " + it->second);
  }
  return out;
}

Tech Tech::load(const std::string& dir, const std::string& library) {
  return load(dir, StdCellParams::load(templatePath(dir, library)).rules, library);
}

Tech Tech::load(const std::string& dir, RuleMode mode, const std::string& library) {
  std::string rowFile = templatePath(dir, library);
  Tech t{RuleTable::load(dir + "/rules.txt", mode), LayerMap::load(dir + "/layers.txt"),
         StdCellParams::load(rowFile), dir, {}};
  for (const auto& [name, file] : rowTemplates(dir)) t.libraries.push_back(name);
  // The row template's numbers against the rules they must meet (the kit's minimum
  // where a dimension is a width, the drawn value where we draw exactly that).
  const StdCellParams& p = t.cell;
  const RuleTable& r = t.rules;
  auto at = [&](const char* name, const std::string& msg) { return InputError(p.path, p.lineOf(name), msg); };
  auto um = [](Coord v) { return formatMicrons(v) + " um"; };
  if (p.deviceLength != r("poly.width"))
    throw at("device.length", "device.length " + um(p.deviceLength) + " is not the drawn gate length poly.width " +
                                  um(r("poly.width")) + " (" + r.path() + ")");
  if (p.deviceWidthMin < r.min("diff.width"))
    throw at("device.width.min", "device.width.min " + um(p.deviceWidthMin) + " is below diff.width " +
                                     um(r.min("diff.width")));
  if (p.railMet1Width < r.min("met1.width"))
    throw at("rail.met1.width", "rail.met1.width " + um(p.railMet1Width) + " is below met1.width " + um(r.min("met1.width")));
  if (p.railLi1Width < r.min("li1.width"))
    throw at("rail.li1.width", "rail.li1.width " + um(p.railLi1Width) + " is below li1.width " + um(r.min("li1.width")));
  // Gates and diffusion contacts alternate every column pitch: a contact must clear the gate.
  Coord contactToGate = r("licon.width") / 2 + r("licon.spacing.gate") + r("poly.width") / 2;
  if (p.columnPitch < contactToGate)
    throw at("column.pitch", "column.pitch " + um(p.columnPitch) + " is below licon.width/2 + licon.spacing.gate + "
                             "poly.width/2 = " + um(contactToGate));
  // Where the width changes along a strip, the wider device keeps poly.7 and its contact
  // its enclosure up to the step, and the narrower gate keeps poly.4 from it.
  Coord wideSide = std::max(r("poly.width") / 2 + r("diff.extension.poly"),
                            p.columnPitch + r("licon.width") / 2 + r("diff.enclosure.licon"));
  Coord stepNeed = wideSide + r("poly.spacing.diff") + r("poly.width") / 2;
  if (p.widthStep * p.columnPitch < stepNeed)
    throw at("width.step", "width.step " + std::to_string(p.widthStep) + " half-tracks is below the width step's " +
                               um(stepNeed) + " (poly.7 or the contact's enclosure, then poly.4)");
  for (const char* layer : {"li1", "met1"}) {
    std::string l = layer;
    if (p.trackPitch < r.min(l + ".width") + r.min(l + ".spacing"))
      throw at("track.pitch", "track.pitch " + um(p.trackPitch) + " is below " + l + ".width + " + l + ".spacing");
  }
  return t;
}

// The tech directory for one library (`--library`, default the stdcell.txt template) and
// rule set (`--rules`, default the one the template names). An unknown library is the
// command line's fault, at the word that named it.
Tech Tech::forCommandLine(const std::string& techDir, std::optional<RuleMode> mode, const std::string& library, int libraryArg) {
  if (!library.empty()) {
    auto all = rowTemplates(techDir);
    if (!all.count(library)) {
      std::string names;
      for (const auto& [n, f] : all) names += (names.empty() ? "" : ", ") + n;
      throw InputError(kCommandLine, libraryArg, "no row template for library '" + library + "' in " + techDir +
                                                     " (there are: " + names + ")");
    }
  }
  return mode ? Tech::load(techDir, *mode, library) : Tech::load(techDir, library);
}

}  // namespace rotlay
