// The redundancy audit: every contact and via node of a layout with the number of
// cuts that join it, read from the GDS itself (ours, a damaged copy, or a routed
// block with kit cells), so that the same count is made on both sides of a comparison.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "io/gds_read.hpp"
#include "rules/rules.hpp"

namespace rotlay {

struct CutAuditNode {
  std::string cutLayer;
  std::string lowerLayer;
  Box at;          // bounding box of the node's cuts
  int cuts = 0;
  bool betweenLeaves = false;   // its cut lies outside every library cell (the routing)
  bool secondFits = false;      // a second cut with its landings fits beside it (audit/fits)
};

struct CutAudit {
  std::map<std::string, int> cutsByLayer;       // cut instances
  std::map<std::string, int> nodesByLayer;      // nodes (groups of cuts joining the same two shapes)
  std::map<std::string, int> singlesByLayer;    // nodes with one cut
  std::vector<CutAuditNode> singles;
  // With a FitQuery: the nodes whose cuts lie outside every library cell (the wiring
  // between leaves), its single-cut nodes, and those of them where a second cut fits.
  std::map<std::string, int> betweenNodesByLayer, betweenSinglesByLayer, fitsByLayer;
  int singleCount() const;
  int fitCount() const;
};

// What the second-cut test needs: the rule table (tested at the kit's minimum) and the
// cuts of the wiring between leaves (the cuts of a flattening without library cells).
struct FitQuery {
  const RuleTable* rules = nullptr;
  std::map<std::string, std::vector<Box>> routingCuts;   // by cut layer
};

// A library cell is one whose name is <library>__<cell> (rotlay_sc__mux2i_1,
// sky130_fd_sc_hd__mux4_2); via cells and the top are not.
bool isLibraryCell(const std::string& name);

// The shapes of `top` without those of library cells: the wiring between leaves.
std::vector<GdsShape> flattenWiring(const GdsLibrary& lib, const std::string& top);

// Components of touching boxes (edge or overlap), for large layouts (bucketed).
std::vector<int> touchingComponents(const std::vector<Box>& boxes);

CutAudit auditCuts(const std::vector<GdsShape>& flat, const LayerMap& layers, const FitQuery* fits = nullptr);

// `rotlay audit GDS [--top CELL] [--expect-singles N] [--list] [--fits [--expect-fits N]]`
int auditCommand(const std::vector<std::string>& args);

}  // namespace rotlay
