#include "io/lef.hpp"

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

namespace {

std::string um(Coord v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", v / 1000.0);
  return buf;
}

std::string rect(const Box& b) {
  return "RECT " + um(b.x0) + " " + um(b.y0) + " " + um(b.x1) + " " + um(b.y1) + " ;";
}

const char* direction(PinDirection d) {
  switch (d) {
    case PinDirection::Input: return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::Tristate: return "OUTPUT TRISTATE";
    default: return "INOUT";
  }
}

std::vector<Box> rectangles(const PolySet& ps) {
  std::vector<gtl::rectangle_data<Coord>> rs;
  ps.get_rectangles(rs);
  std::vector<Box> out;
  for (const auto& r : rs) out.push_back(Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)));
  std::sort(out.begin(), out.end());
  return out;
}

}  // namespace

std::string lefText(const std::vector<CellLayout>& cells, const LefOptions& opt) {
  std::ostringstream out;
  out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  if (opt.writeSite) {
    out << "SITE " << opt.site << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(opt.siteWidth) << " BY "
        << um(opt.siteHeight) << " ;\nEND " << opt.site << "\n\n";
  }
  for (const auto& c : cells) {
    auto cls = c.properties.find("LEFclass");
    out << "MACRO " << c.name << "\n";
    out << "  CLASS " << (cls == c.properties.end() ? "CORE" : cls->second) << " ;\n";
    out << "  ORIGIN " << um(-c.boundary.x0) << " " << um(-c.boundary.y0) << " ;\n";
    out << "  FOREIGN " << c.name << " " << um(c.boundary.x0) << " " << um(c.boundary.y0) << " ;\n";
    out << "  SIZE " << um(c.boundary.width()) << " BY " << um(c.boundary.height()) << " ;\n";
    auto site = c.properties.find("LEFsite");
    if (site != c.properties.end()) out << "  SYMMETRY X Y ;\n  SITE " << site->second << " ;\n";
    else out << "  SYMMETRY X Y ;\n";
    std::map<std::string, PolySet> pinArea;   // per layer, for the obstructions
    std::vector<std::string> order;            // pin names in first-seen order
    std::map<std::string, std::vector<const Pin*>> byName;
    for (const auto& p : c.pins) {
      if (!byName.count(p.name)) order.push_back(p.name);
      byName[p.name].push_back(&p);
    }
    for (const auto& name : order) {
      const Pin& first = *byName[name].front();
      out << "  PIN " << name << "\n";
      out << "    DIRECTION " << direction(first.direction) << " ;\n";
      out << "    USE " << first.use << " ;\n";
      if (first.direction == PinDirection::Power || first.direction == PinDirection::Ground)
        out << "    SHAPE ABUTMENT ;\n";
      out << "    PORT\n";
      for (const Pin* p : byName[name]) {
        out << "      LAYER " << p->layer << " ;\n";
        PolySet ps;
        for (const auto& b : p->shapes) ps.insert(gtl::rectangle_data<Coord>(b.x0, b.y0, b.x1, b.y1));
        for (const auto& b : rectangles(ps)) out << "        " << rect(b) << "\n";
        using namespace gtl::operators;
        pinArea[p->layer] += ps;
      }
      out << "    END\n  END " << name << "\n";
    }
    std::ostringstream obs;
    for (const auto& layer : opt.obstructionLayers) {
      PolySet drawn;
      for (const auto& r : c.rects)
        if (r.layer == layer) drawn.insert(gtl::rectangle_data<Coord>(r.box.x0, r.box.y0, r.box.x1, r.box.y1));
      {
        using namespace gtl::operators;
        drawn -= pinArea[layer];
      }
      auto rs = rectangles(drawn);
      if (rs.empty()) continue;
      obs << "      LAYER " << layer << " ;\n";
      for (const auto& b : rs) obs << "        " << rect(b) << "\n";
    }
    if (!obs.str().empty()) out << "  OBS\n" << obs.str() << "  END\n";
    out << "END " << c.name << "\n\n";
  }
  out << "END LIBRARY\n";
  return out.str();
}

void writeLef(const std::vector<CellLayout>& cells, const LefOptions& opt, const std::string& path) {
  writeFileAtomically(path, lefText(cells, opt));
}

}  // namespace rotlay
