// GDSII reader of our own: boundaries (as rectangles), texts and references, and a
// flattener, enough to audit any GDS (ours, or a routed block with kit cells).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "common/layout.hpp"
#include "rules/rules.hpp"

namespace rotlay {

struct GdsShape {
  int layer = 0, datatype = 0;
  Box box;
};
struct GdsText {
  int layer = 0, datatype = 0;
  Point at;
  std::string text;
};
struct GdsRef {
  std::string cell;
  Point origin;
  bool mirrorX = false;
  int rotation = 0;   // multiples of 90
  int cols = 1, rows = 1;
  Point colStep, rowStep;   // AREF lattice vectors (per column / per row)
  long at = 0;              // byte of its SREF/AREF record, for messages
};
struct GdsCell {
  std::string name;
  long at = 0;                   // byte of its BGNSTR record
  long flatShapes = 0;           // shapes once flattened (saturates at kMaxGdsFlatShapes + 1)
  int depth = 0;                 // levels of references below it
  std::vector<GdsShape> shapes;
  std::vector<GdsText> texts;
  std::vector<GdsRef> refs;
};
struct GdsLibrary {
  std::string path;
  double dbuInMeters = 1e-9;
  std::map<std::string, GdsCell> cells;
  std::vector<std::string> order;   // cells in file order
  std::vector<std::string> topCells() const;
};

// Bounds, each reported as "FILE: byte N: message":
constexpr long kMaxGdsBytes = 1L << 30;           // file size
constexpr int kMaxGdsDepth = 64;                  // levels of references
constexpr long kMaxGdsArraySize = 1L << 22;       // columns x rows of one AREF
constexpr long kMaxGdsFlatShapes = 10000000;      // shapes of a flattened top cell
constexpr double kMinGdsDbu = 1e-12, kMaxGdsDbu = 1e-6;   // database unit in metres

// Throws InputError::atByte on a malformed stream (records out of place, a reference
// loop or a missing cell, an AREF or hierarchy beyond the bounds). Manhattan polygons
// are cut into rectangles; a non-Manhattan one is an error.
GdsLibrary readGds(const std::string& path);

// All shapes of `top` and its descendants in top coordinates (database units of
// the file scaled to nm). Throws InputError::atByte when the flattened cell would hold
// more than kMaxGdsFlatShapes shapes, LayoutError for a cell not in the library.
std::vector<GdsShape> flatten(const GdsLibrary& lib, const std::string& top, std::vector<GdsText>* texts = nullptr);

}  // namespace rotlay
