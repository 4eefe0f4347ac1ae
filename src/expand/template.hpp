// The row template: every y coordinate of a leaf, computed from the rule table and
// stdcell.txt by rule formulas (in the style width = Max(C + 2*OD, M)).
#pragma once
#include <string>
#include <vector>

#include "rules/rules.hpp"

namespace rotlay {

// A gate-contact row: where its licons sit, the track its li1 pad reaches, and what a
// column with a pad on it may hold (the strips keep licon.14 and licon.9 + psd.5a).
struct GateRow {
  int track = 0;
  Coord y = 0;               // licon centre
  Coord nTopMax = 0;         // n strip top of a column with a pad here
  Coord pBottomMin = 0;      // p strip bottom of a column with a pad here
  bool inBand = true;        // inside the npc band between the full strips
  bool psdmNotch = false;    // its licons come within licon.9 of psdm: psdm steps around them
};

struct RowTemplate {
  Coord height = 0;              // row height (bit pitch)
  Coord nDiffBottom = 0;         // every n strip starts here (bottom-aligned)
  Coord nDiffTopMax = 0;         // and ends at most here (below the gate-contact band)
  Coord pDiffBottomMin = 0;      // every p strip ends at the top, starts no lower than this
  Coord pDiffTop = 0;
  std::vector<Coord> gateRowY;   // y of the gate-contact rows
  std::vector<int> gateRows;     // their tracks
  std::vector<GateRow> rows;     // the same rows, in full
  bool twoCutPadStacked = true;  // a lone gate's two cuts: on two tracks (else side by side)
  Coord nwellBottom = 0;         // nwell from here to the top edge
  Coord nwellOverhang = 0;       // and this far past the left, right and top edges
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
  Coord psdmNotchHalf = 0;       // half width of a psdm notch around a gate licon
  Coord npcPatchHalf = 0;        // half width of an npc patch around a gate licon off the band
  const GateRow& row(int track) const;
  Coord wMaxN() const { return nDiffTopMax - nDiffBottom; }
  Coord wMaxP() const { return pDiffTop - pDiffBottomMin; }
  // Every value with the formula that gave it, for docs/pitch.md and the log.
  std::vector<std::string> derivation;

  static RowTemplate compute(const Tech& tech);
};

}  // namespace rotlay
