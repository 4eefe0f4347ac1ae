#include "io/mag.hpp"

#include <boost/polygon/polygon.hpp>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "common/diag.hpp"
#include "common/output.hpp"

namespace rotlay {

namespace gtl = boost::polygon;
using PolySet = gtl::polygon_90_set_data<Coord>;
using GtlRect = gtl::rectangle_data<Coord>;

namespace {

constexpr Coord kMagUnit = 5;   // nm per Magic internal unit at magscale 1 2

Coord magUnits(Coord nm, const std::string& what) {
  if (nm % kMagUnit) throw LayoutError(what + ": coordinate " + formatMicrons(nm) + " um is off the 5 nm grid");
  return nm / kMagUnit;
}

std::string rectLine(const Box& b, const std::string& what) {
  std::ostringstream s;
  s << "rect " << magUnits(b.x0, what) << " " << magUnits(b.y0, what) << " " << magUnits(b.x1, what) << " "
    << magUnits(b.y1, what);
  return s.str();
}

const char* portClass(PinDirection d) {
  switch (d) {
    case PinDirection::Input: return "signal input";
    case PinDirection::Output: return "signal output";
    case PinDirection::Tristate: return "signal output";
    case PinDirection::InOut: return "signal bidirectional";
    case PinDirection::Power: return "power bidirectional";
    case PinDirection::Ground: return "ground bidirectional";
  }
  return "signal";
}

}  // namespace

std::string magText(const CellLayout& cell, const LayerMap& layers) {
  std::map<std::string, PolySet> byLayer;
  for (const auto& r : cell.rects) {
    layers.gds(r.layer);  // unknown layers are an error, not silently dropped
    byLayer[r.layer].insert(GtlRect(r.box.x0, r.box.y0, r.box.x1, r.box.y1));
  }
  std::ostringstream out;
  out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  for (const auto& t : layers.magicTypes()) {
    PolySet acc;
    auto get = [&](const std::string& l) {
      auto it = byLayer.find(l);
      return it == byLayer.end() ? PolySet() : it->second;
    };
    acc = get(t.expr[0]);
    for (size_t i = 1; i + 1 < t.expr.size(); i += 2) {
      PolySet rhs = get(t.expr[i + 1]);
      using namespace boost::polygon::operators;
      if (t.expr[i] == "&") acc = acc & rhs;
      else acc = acc - rhs;
    }
    std::vector<GtlRect> rects;
    acc.get_rectangles(rects);
    if (rects.empty()) continue;
    std::sort(rects.begin(), rects.end(), [](const GtlRect& a, const GtlRect& b) {
      if (gtl::yl(a) != gtl::yl(b)) return gtl::yl(a) < gtl::yl(b);
      return gtl::xl(a) < gtl::xl(b);
    });
    out << "<< " << t.type << " >>\n";
    for (const auto& r : rects)
      out << rectLine(Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)), cell.name + " " + t.type) << "\n";
  }
  for (const auto& inst : cell.instances) {
    // transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f
    int a = 1, b = 0, d = 0, e = 1;
    if (inst.mirrorX) e = -1;
    for (int k = 0; k < (inst.rotation / 90) % 4; ++k) {   // rotate 90 degrees counter-clockwise
      int na = -d, nb = -e, nd = a, ne = b;
      a = na; b = nb; d = nd; e = ne;
    }
    out << "use " << inst.cell << " " << (inst.name.empty() ? inst.cell + "_0" : inst.name) << "\n";
    out << "timestamp 0\n";
    out << "transform " << a << " " << b << " " << magUnits(inst.origin.x, inst.name) << " " << d << " " << e
        << " " << magUnits(inst.origin.y, inst.name) << "\n";
    out << "box 0 0 0 0\n";
  }
  if (!cell.pins.empty()) {
    out << "<< labels >>\n";
    std::map<std::string, int> portOf;   // one port number per name, whatever the layers
    for (const auto& p : cell.pins) {
      int port = portOf.emplace(p.name, static_cast<int>(portOf.size()) + 1).first->second;
      std::string type = layers.magicLabelType(p.layer);
      for (const auto& s : p.shapes) {
        out << "flabel " << type << " s " << magUnits(s.x0, p.name) << " " << magUnits(s.y0, p.name) << " "
            << magUnits(s.x1, p.name) << " " << magUnits(s.y1, p.name) << " 0 FreeSans 200 0 0 0 " << p.name
            << "\n";
        out << "port " << port << " nsew " << portClass(p.direction) << "\n";
      }
    }
  }
  out << "<< properties >>\n";
  if (!cell.boundary.empty())
    out << "string FIXED_BBOX " << magUnits(cell.boundary.x0, "bbox") << " " << magUnits(cell.boundary.y0, "bbox")
        << " " << magUnits(cell.boundary.x1, "bbox") << " " << magUnits(cell.boundary.y1, "bbox") << "\n";
  for (const auto& [k, v] : cell.properties) out << "string " << k << " " << v << "\n";
  out << "<< end >>\n";
  return out.str();
}

void writeMag(const CellLayout& cell, const LayerMap& layers, const std::string& dir) {
  writeFileAtomically(dir + "/" + cell.name + ".mag", magText(cell, layers));
}

}  // namespace rotlay
