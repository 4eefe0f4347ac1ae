// The stick description of a leaf cell (cells/<function>/<cell>.stick).
// Grammar: docs/stick-format.md.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "common/geometry.hpp"
#include "common/layout.hpp"

namespace rotlay {

enum class CellClass { Core, WellTap, EndCap, Spacer };

struct StickDevice {
  std::string name;
  char type = 'n';            // 'n' = sky130_fd_pr__nfet_01v8, 'p' = sky130_fd_pr__pfet_01v8_hvt
  std::string gate, a, b;     // gate net and the two diffusion nets
  Coord width = 0;            // W of one finger
  int fingers = 1;            // parallel fingers, each of width W
  int line = 0;
};

struct StickPin {
  std::string net;
  PinDirection direction = PinDirection::Input;
  int line = 0;
};

struct StickCell {
  std::string file;
  std::string name;
  CellClass cls = CellClass::Core;
  std::vector<StickDevice> devices;
  std::vector<std::pair<std::string, std::string>> pairs;   // (n gate, p gate) sharing a poly column
  std::vector<int> pairLines;                               // source line of each pair
  std::vector<StickPin> pins;
  std::string order;          // the expected column order ("" = not stated)
  int orderLine = 0;
  int widthSites = 0;         // cells without devices: width in sites; others: minimum width
  std::vector<int> reservedMet1Rows;   // met1 tracks kept free for routing over the cell
  int reserveLine = 0;
  int cellLine = 0;                    // the `cell` line (generator failures are reported there)
  std::vector<std::string> headerComments;

  const StickPin* pin(const std::string& net) const {
    for (const auto& p : pins)
      if (p.net == net) return &p;
    return nullptr;
  }
};

// The supply and bulk nets every cell has.
inline bool isSupply(const std::string& net) {
  return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

// The stick files are named by the cells of the first library: cells/<f>/rotlay_sc__<cell>.stick
// holds <library>__<cell> of every library.
inline const char* kStickFileLibrary = "rotlay_sc";

// The library a stick is read for: the cell becomes <library>__<function>_<drive>,
// and the device sizes given for that library (`<library>:w=`, `<library>:m=`) apply.
struct StickLibrary {
  std::string name;                    // the library generated
  std::vector<std::string> known;      // every library of the tech directory (a cell's prefix, a size's)
  Coord minWidth = 0;                  // its device.width.min (also what `w=min` means)
};

// Parses and validates a stick file; throws InputError with file and line.
// Bounds: at most kMaxTransistorsPerSide transistors (fingers counted) on each side,
// the Euler solver's limit; at most kMaxStickPins pins and kMaxStickPairs pairs.
constexpr int kMaxTransistorsPerSide = 64;
constexpr int kMaxStickPins = 128;
constexpr int kMaxStickPairs = 256;
StickCell parseStick(const std::string& path, const StickLibrary& library);

}  // namespace rotlay
