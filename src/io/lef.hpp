// LEF abstract writer: the site, and per cell its class, size, pins with their real
// shapes, and obstructions (every other shape on the routing layers).
#pragma once
#include <string>
#include <vector>

#include "common/layout.hpp"

namespace rotlay {

struct LefOptions {
  std::string site = "rotlay_site";
  Coord siteWidth = 460, siteHeight = 4080;
  bool writeSite = true;
  std::vector<std::string> obstructionLayers{"li1", "met1", "met2", "met3"};
};

// LEF class of a cell from its "LEFclass" property (CORE, CORE WELLTAP, ENDCAP PRE, ...).
std::string lefText(const std::vector<CellLayout>& cells, const LefOptions& opt);
void writeLef(const std::vector<CellLayout>& cells, const LefOptions& opt, const std::string& path);

}  // namespace rotlay
