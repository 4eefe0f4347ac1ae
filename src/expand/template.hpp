// The row template: every y coordinate of a leaf, computed from the rule table and
// stdcell.txt by rule formulas (in the style width = Max(C + 2*OD, M)).
#pragma once
#include <string>
#include <vector>

#include "rules/rules.hpp"

namespace rotlay {

struct RowTemplate {
  Coord height = 0;              // row height (bit pitch)
  Coord nDiffBottom = 0;         // every n strip starts here (bottom-aligned)
  Coord nDiffTopMax = 0;         // and ends at most here (below the gate-contact band)
  Coord pDiffBottomMin = 0;      // every p strip ends at the top, starts no lower than this
  Coord pDiffTop = 0;
  std::vector<Coord> gateRowY;   // y of the gate-contact rows
  std::vector<int> gateRows;
  Coord nwellBottom = 0;         // nwell from here to the top edge
  Coord nsdmTop = 0;             // nsdm from the bottom edge to here
  Coord psdmBottom = 0;          // psdm from here to the top edge
  Coord hvtpBottom = 0;
  Coord implantEdgeBand = 0;     // implants reach this far past the row edges (half a band)
  Coord npcBottom = 0, npcTop = 0;
  Coord firstContactX = 0;       // leftmost diffusion-contact column
  // Derived sizes used everywhere
  Coord licon = 0, liconHalf = 0;
  Coord diffEndExtension = 0;    // diffusion beyond the last contact centre
  Coord gatePadHalfX = 0, gatePadHalfY = 0;   // poly pad around a gate licon
  Coord gateLiHalfX = 0, gateLiHalfY = 0;     // li1 pad around a gate licon
  Coord wMaxN() const { return nDiffTopMax - nDiffBottom; }
  Coord wMaxP() const { return pDiffTop - pDiffBottomMin; }
  // Every value with the formula that gave it, for docs/pitch.md and the log.
  std::vector<std::string> derivation;

  static RowTemplate compute(const Tech& tech);
};

}  // namespace rotlay
