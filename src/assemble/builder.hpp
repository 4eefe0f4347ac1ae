// The macro assembler's state, shared by its parts: placement and routing (macro.cpp),
// the finishing passes and second cuts (finish.cpp), and the written views (views.cpp).
#pragma once
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "assemble/slice.hpp"
#include "common/layout.hpp"
#include "common/output.hpp"
#include "expand/gridrules.hpp"
#include "expand/template.hpp"
#include "route/route.hpp"
#include "rules/rules.hpp"

namespace rotlay {

inline const char* const kLayers[] = {"li1", "met1", "met2", "met3"};   // routing layers, li1 pins only
inline const char* const kCuts[] = {"mcon", "via", "via2"};

struct Placement {
  std::string inst;        // instance name in the macro
  std::string cell;
  Coord x = 0;             // left edge
  int row = 0;             // row from the bottom (driver rows and bits)
  bool mirror = false;
  int bit = 0;
  std::map<std::string, std::string> netOf;   // leaf pin net -> macro net
  bool driver = false;     // in a driver row
};

struct MacroPin {
  std::string net, layer, edge;
  Box shape;
  route::Cell cell;
};

class MacroBuilder {
 public:
  MacroBuilder(const SliceSpec& spec, int width, const Tech& tech, const std::string& cellsDir)
      : spec_(spec), width_(width), tech_(tech), R_(tech.rules), P_(tech.cell), cellsDir_(cellsDir) {
    tpl_ = RowTemplate::compute(tech);
    H_ = tpl_.height;
    name_ = macroName(spec, width);
  }

  void build();
  // Placement only (every leaf generated, rows planned and placed; no routing): the unit
  // tests of the driver rows read it.
  void placeOnly() {
    resolveLeaves();
    placeRows();
  }
  const std::vector<Placement>& placements() const { return placed_; }
  Coord cellWidth(const std::string& cell) { return leaf(cell).boundary.width(); }
  Coord rowHeight() const { return H_; }
  // Adds every output to `batch` (nothing is written here).
  void write(OutputBatch& batch, const std::string& outDir, const std::string& lefPath,
             const std::string& verilogPath, const std::string& statsPath);

 private:
  const SliceSpec& spec_;
  int width_;
  const Tech& tech_;
  const RuleTable& R_;
  const StdCellParams& P_;
  std::string cellsDir_;
  RowTemplate tpl_;
  Coord H_ = 0;
  std::string name_;

  std::map<std::string, CellLayout> leaves_;     // generated leaf cells by name
  std::map<std::string, std::string> leafCdl_;   // cell -> CDL path
  std::vector<Placement> placed_;
  Coord x0_ = 0, y0_ = 0, rowWidth_ = 0, macroW_ = 0, macroH_ = 0;
  int rows_ = 0;
  std::vector<int> rowOfBit_;      // bit -> row
  std::vector<int> driverRows_;    // group -> its driver row
  std::set<std::string> groupLocal_;   // nets made by the drivers, one per group
  std::vector<MacroPin> pins_;
  std::vector<std::pair<std::string, Box>> powerStraps_;
  CellLayout top_;
  std::vector<Rect> flat_;                       // leaves flattened, with macro nets
  route::Result routes_;
  std::vector<route::NetRequest> requests_;
  std::map<std::string, std::vector<std::pair<Coord, Coord>>> verticalSpans_;
  std::set<std::tuple<int, int, int>> doubled_;   // router vias given a second cut (lower, col, row)

  Coord px() const { return P_.columnPitch; }
  Coord py() const { return P_.trackPitch; }
  Coord gx(int c) const { return c * px(); }
  Coord gy(int r) const { return r * py(); }
  Coord rowY(int row) const { return y0_ + row * H_; }

  const CellLayout& leaf(const std::string& cell);
  Box place(const Placement& p, const Box& b) const {
    Coord ya = p.mirror ? rowY(p.row) + H_ - b.y1 : rowY(p.row) + b.y0;
    Coord yb = p.mirror ? rowY(p.row) + H_ - b.y0 : rowY(p.row) + b.y1;
    return Box(p.x + b.x0, ya, p.x + b.x1, yb);
  }
  void resolveLeaves();
  void planRows();
  std::string groupNet(const std::string& net, int group) const;
  int groupOfBit(int bit) const;
  void placeRows();
  void addPowerStraps();
  void flatten();
  void route();
  void draw();
  void finish();
  void doubleCuts();
  void addPins();
  std::string structuralVerilog() const;
  PinDirection pinDirection(const std::string& net) const;
  std::string spiceNetlist() const;
};

}  // namespace rotlay
