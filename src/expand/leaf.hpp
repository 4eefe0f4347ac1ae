// The leaf generator: a stick description becomes a layout. Gate order from the
// Euler solver, diffusion strips and contacts from the row template, in-cell nets
// wired by the Lee router, every stick expanded to rectangles by the rule table.
#pragma once
#include <string>
#include <vector>

#include "common/layout.hpp"
#include "expand/template.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"

namespace rotlay {

// A contact or via node and how many cuts it got.
struct CutNode {
  std::string net;
  std::string kind;      // "licon1 diff", "licon1 poly", "licon1 tap", "mcon"
  Point at;
  int cuts = 0;
  std::string why;       // when one cut: what limited it
};

struct LeafReport {
  std::string order;                 // columns, '|' at breaks
  int nBreaks = 0, pBreaks = 0;
  std::vector<CutNode> cutNodes;     // every contact node
  int transistors = 0;
  int routedNets = 0, wirelength = 0, vias = 0;
  std::vector<std::string> sticks;   // ASCII stick diagram
  std::vector<std::string> notes;
  int singleCutNodes() const {
    int n = 0;
    for (const auto& c : cutNodes) n += c.cuts == 1;
    return n;
  }
};

CellLayout generateLeaf(const StickCell& stick, const Tech& tech, LeafReport& report);

// The library a tech's row template builds, for reading sticks into it.
inline StickLibrary stickLibraryOf(const Tech& tech) {
  return {tech.cell.library, tech.libraries, tech.cell.deviceWidthMin};
}

}  // namespace rotlay
