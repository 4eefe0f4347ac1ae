// The slice description (macro/slice.txt): the leaves of one bit in row order, the
// select drivers of the row below the stack, and the macro pins. Grammar in
// docs/slice-format.md.
#pragma once
#include "stick/stick.hpp"
#include <string>
#include <utility>
#include <vector>

namespace rotlay {

struct SliceLeaf {
  std::string inst, cell;
  std::vector<std::pair<std::string, std::string>> conns;   // leaf pin -> net expression
  int line = 0;
  int row = 0;          // drivers: the driver row (0 under the bits, 1 under it, ...)
};

struct SlicePin {
  std::string net;      // net expression, e.g. "A0[i]" or "S[0]"
  std::string edge;     // west, east, south, north
  std::string layer;    // met2 or met3
  int line = 0;
};

struct SliceSpec {
  std::string file;
  std::string macro;          // name pattern, "rotlay_dp{width}" -> rotlay_dp8
  int width = 0;
  int group = 0;              // bits per driver row (0: one driver row for the whole width)
  int groupLine = 0;
  std::vector<SliceLeaf> leaves;    // one bit, left to right
  std::vector<SliceLeaf> drivers;   // the driver rows under bit 0
  int driverRows = 1;
  bool driverPinAccess = false;     // `pinaccess drivers`: met1 over driver pins kept for their nets               // driver rows per group (`driverrow K` sets K + 1)
  std::vector<SlicePin> pins;
  std::vector<std::string> ports;   // port buses in order: "A0", "S", ...
  int macroLine = 1;                // where a macro that cannot be built is reported
};

// Bounds: at most kMaxSliceLeaves leaf and driver lines, kMaxSlicePins pin lines,
// net indices and offsets 0..kMaxNetIndex.
constexpr int kMaxSliceLeaves = 256;
constexpr int kMaxSlicePins = 256;
constexpr int kMaxNetIndex = 1023;
constexpr int kMaxDriverRows = 4;
// Leaves are named <library>__<function>_<drive> with one of `library.known`; the spec
// names the same cells of `library.name` (a slice is drawn in either library).
SliceSpec parseSlice(const std::string& path, const StickLibrary& library);

// "op[i-1]" at bit 0 of 8 -> "op[7]"; "S[1]" -> "S[1]"; "OE_N" -> "OE_N".
// Throws InputError(file, line) on a malformed expression.
std::string expandNet(const std::string& expr, int bit, int width, const std::string& file, int line);

// The macro name for a width: "rotlay_dp{width}" -> "rotlay_dp8".
std::string macroName(const SliceSpec& spec, int width);

}  // namespace rotlay
