// The rule table (tech/sky130/rules.txt), the layer map (layers.txt) and the row
// template parameters (stdcell.txt): technology kept as data, as in Magic's .tech.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "common/geometry.hpp"

namespace rotlay {

enum class RuleMode { Min, Relaxed };

struct Rule {
  std::string name;
  Coord min = 0, relaxed = 0;   // nm; rules named *.area are held in nm^2
  std::string source;   // the kit's rule id
  int line = 0;
};

struct TwoCutLanding {
  std::string name;       // "licon1.diff"
  std::string cut;        // rule prefix of the cut: "licon", "mcon", "via", "via2"
  std::string enclosure;  // enclosure rule of the landing layer
  Coord min = 0, relaxed = 0;
  int line = 0;
};

class RuleTable {
 public:
  static RuleTable load(const std::string& path, RuleMode mode);
  RuleMode mode() const { return mode_; }
  // The value we draw with (min or relaxed, per the mode); throws LayoutError if absent.
  Coord operator()(const std::string& name) const;
  Coord min(const std::string& name) const;
  Coord relaxed(const std::string& name) const;
  bool has(const std::string& name) const { return rules_.count(name) > 0; }
  const Rule& rule(const std::string& name) const;
  const std::map<std::string, Rule>& all() const { return rules_; }
  // Smallest landing width that holds two cuts (per the mode).
  Coord twoCutLanding(const std::string& name) const;
  const std::map<std::string, TwoCutLanding>& twoCuts() const { return twoCuts_; }
  // Cuts of width `cut` spaced `space` that fit in `span` with `enclosure` each side.
  static int cutsThatFit(Coord span, Coord cut, Coord space, Coord enclosure);
  std::string path() const { return path_; }

 private:
  RuleMode mode_ = RuleMode::Relaxed;
  std::map<std::string, Rule> rules_;
  std::map<std::string, TwoCutLanding> twoCuts_;
  std::string path_;
  int lastLine_ = 1;   // where a rule the generator needs but the file lacks is reported
};

struct GdsLayer {
  int layer = 0, datatype = 0;
};

class LayerMap {
 public:
  static LayerMap load(const std::string& path);
  bool has(const std::string& name) const { return layers_.count(name) > 0; }
  GdsLayer gds(const std::string& name) const;   // throws InputError (end of the file) for an unknown layer
  const std::map<std::string, GdsLayer>& all() const { return layers_; }
  // Magic types in file order: (type, expression tokens)
  struct MagicType {
    std::string type;
    std::vector<std::string> expr;   // layer ('&' or '-') layer ...
  };
  const std::vector<MagicType>& magicTypes() const { return magic_; }
  // A cut layer and the layers it joins (for the single-cut audit).
  struct CutSpec {
    std::string cut;
    std::vector<std::string> lower;
    std::string upper;
  };
  const std::vector<CutSpec>& cuts() const { return cuts_; }
  std::string path() const { return path_; }
  // Layer name of a GDS layer/datatype, "" when not in the map.
  std::string nameOf(int layer, int datatype) const;
  // Magic type that carries a label drawn on `layer` (li1 -> locali).
  std::string magicLabelType(const std::string& layer) const;

 private:
  std::map<std::string, GdsLayer> layers_;
  std::vector<MagicType> magic_;
  std::map<std::string, std::string> magicLabel_;
  std::vector<CutSpec> cuts_;
  std::string path_;
  int lastLine_ = 1;
};

// A row template (tech/sky130/stdcell*.txt): one library's track grid, and where the
// kit fixes them, its well and implant edges.
struct StdCellParams {
  std::string library;           // the cells' prefix: <library>__<function>_<drive>
  std::string site;              // LEF site name
  bool siteIsKit = false;        // the kit's tech LEF defines the site (ours does not)
  RuleMode rules = RuleMode::Relaxed;   // the rule set the library is drawn with
  Coord siteWidth = 0, trackPitch = 0, trackOffset = 0, columnPitch = 0;
  int rowTracks = 0;
  std::vector<int> gateRows;     // the tracks the gate pads' li1 reaches
  std::vector<Coord> gateY;      // y of the gate-contact rows (licon centres): the tracks unless gate.y
  Coord railMet1Width = 0, railLi1Width = 0;
  Coord deviceWidthMin = 0, deviceLength = 0;
  // Well and implant edges given by the template (measured from the kit's cells, so that
  // our cells abut the kit's); 0 = computed from the strips and the rules.
  Coord nwellBottom = 0, nsdmTop = 0, psdmBottom = 0, hvtpBottom = 0;
  bool fillRailCuts = true;      // fillers (spacers, end caps) strap their rails with an mcon per site
  int widthStep = 4;
  bool pinRoomLanding = false;   // a pin's landing keeps other nets' vias off its met1 cells too             // half-tracks between two gates whose devices differ in width       // met1 cells kept for a via on every pin: the via's (1), or with its row neighbours (3)
  Coord nwellOverhang = 0;       // nwell past the cell's left, right and top edges (the kit's)
  bool fixedImplants() const { return nwellBottom > 0; }
  Coord rowHeight() const { return trackPitch * rowTracks; }
  Coord rowY(int row) const { return trackOffset + trackPitch * row; }
  Coord colX(int col) const { return columnPitch * col; }
  static StdCellParams load(const std::string& path);
  // Where each parameter was given, for errors found later (the row template).
  std::string path;
  std::map<std::string, int> lines;
  int lineOf(const std::string& name) const {
    auto it = lines.find(name);
    return it == lines.end() ? 1 : it->second;
  }
};

// The row templates of a tech directory: every stdcell*.txt, by the library it names.
// Throws InputError for a template that does not load or a library named twice.
std::map<std::string, std::string> rowTemplates(const std::string& dir);

// Everything a generator needs, loaded from one tech directory: the rule table, the
// layer map and one library's row template. `library` "" is the template stdcell.txt;
// no `mode` draws with the rule set the template names.
struct Tech {
  RuleTable rules;
  LayerMap layers;
  StdCellParams cell;
  std::string dir;
  std::vector<std::string> libraries;   // every library the directory has a template for
  static Tech load(const std::string& dir, RuleMode mode, const std::string& library = "");
  static Tech load(const std::string& dir, const std::string& library = "");
  // The same for a command's options: `--library` (at word libraryArg) and `--rules`
  // (none: the template's); an unknown library is the command line's fault.
  static Tech forCommandLine(const std::string& dir, std::optional<RuleMode> mode, const std::string& library,
                             int libraryArg);
};

}  // namespace rotlay
