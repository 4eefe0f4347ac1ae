// The macro's written views: the structural Verilog, the SPICE netlist for LVS (from the
// leaves' hand CDL), GDS and .mag, the LEF abstract and the statistics.
#include <filesystem>
#include <fstream>
#include <sstream>

#include "assemble/builder.hpp"
#include "common/diag.hpp"
#include "common/parse.hpp"
#include "io/gds.hpp"
#include "io/lef.hpp"
#include "io/mag.hpp"

namespace rotlay {

namespace fs = std::filesystem;

std::string MacroBuilder::structuralVerilog() const {
  std::ostringstream v;
  v << "// " << name_ << ": structural netlist of " << P_.library << " leaves, written by `rotlay assemble` from\n"
    << "// " << spec_.file << " (width " << width_ << "). The behaviour it must have is macro/"
    << spec_.macro.substr(0, spec_.macro.find("{width}")) << "_behav.v.\n";
  v << "`timescale 1ns/1ps\n";
  v << "module " << name_ << " (";
  std::vector<std::string> ports = spec_.ports;
  for (size_t i = 0; i < ports.size(); ++i) v << (i ? ", " : "") << ports[i];
  v << "\n`ifdef USE_POWER_PINS\n  , VPWR, VGND\n`endif\n);\n";
  // widths of the buses from the pin list
  std::map<std::string, int> busWidth;
  std::map<std::string, bool> output;
  for (const auto& mp : pins_) {
    auto open = mp.net.find('[');
    std::string base = mp.net.substr(0, open);
    int idx = open == std::string::npos ? -1 : std::stoi(mp.net.substr(open + 1));
    busWidth[base] = std::max(busWidth[base], idx + 1);
    if (pinDirection(mp.net) != PinDirection::Input) output[base] = true;
  }
  for (const auto& p : ports) {
    int w = busWidth.count(p) ? busWidth.at(p) : 0;
    v << "  " << (output.count(p) ? "output" : "input") << " " << (w > 0 ? "[" + std::to_string(w - 1) + ":0] " : "")
      << p << ";\n";
  }
  v << "`ifdef USE_POWER_PINS\n  inout VPWR, VGND;\n`else\n  supply1 VPWR;\n  supply0 VGND;\n`endif\n";
  std::set<std::string> wires;
  for (const auto& p : placed_)
    for (const auto& [pin, net] : p.netOf) {
      std::string base = net.substr(0, net.find('['));
      if (!busWidth.count(base)) wires.insert(net);
    }
  std::map<std::string, int> wireBus;
  for (const auto& w : wires) {
    auto open = w.find('[');
    if (open == std::string::npos) wireBus[w] = 0;
    else wireBus[w.substr(0, open)] = std::max(wireBus[w.substr(0, open)], std::stoi(w.substr(open + 1)) + 1);
  }
  for (const auto& [w, n] : wireBus) v << "  wire " << (n ? "[" + std::to_string(n - 1) + ":0] " : "") << w << ";\n";
  // A port bit that an inout leaf pin (the bus keeper) drives goes through a scalar
  // wire and a tran: simulators handle bidirectional bit-selects of ports poorly.
  std::map<std::string, std::string> scalarOf;
  for (const auto& p : placed_) {
    const CellLayout& c = const_cast<MacroBuilder*>(this)->leaf(p.cell);
    for (const auto& pin : c.pins)
      if (pin.direction == PinDirection::InOut && pin.use == "SIGNAL") {
        const std::string& net = p.netOf.at(pin.name);
        if (net.find('[') == std::string::npos || scalarOf.count(net)) continue;
        std::string scalar = net;
        for (char& ch : scalar)
          if (ch == '[' || ch == ']') ch = '_';
        scalarOf[net] = scalar + "io";
      }
  }
  for (const auto& [net, scalar] : scalarOf) v << "  wire " << scalar << ";\n  tran (" << net << ", " << scalar << ");\n";
  for (const auto& p : placed_) {
    v << "  " << p.cell << " " << p.inst << " (";
    bool first = true;
    for (const auto& [pin, net] : p.netOf) {
      auto sc = scalarOf.find(net);
      v << (first ? "" : ", ") << "." << pin << "(" << (sc == scalarOf.end() ? net : sc->second) << ")";
      first = false;
    }
    const CellLayout& c = const_cast<MacroBuilder*>(this)->leaf(p.cell);
    std::vector<std::string> supplies;
    for (const auto& pin : c.pins)
      if (pin.use != "SIGNAL") supplies.push_back(pin.name);
    if (!supplies.empty()) {
      v << "\n`ifdef USE_POWER_PINS\n    ";
      for (const auto& s : supplies) {
        std::string net = s == "VPB" ? "VPWR" : s == "VNB" ? "VGND" : s;
        v << (first ? "" : ", ") << "." << s << "(" << net << ")";
        first = false;
      }
      v << "\n`endif\n  ";
    }
    v << ");\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::string MacroBuilder::spiceNetlist() const {
  // Leaf subckt port orders come from the hand CDL (the reference for LVS).
  std::map<std::string, std::vector<std::string>> ports;
  std::ostringstream s;
  s << "* " << name_ << ": macro netlist for LVS, from macro/slice.txt and the leaves' hand CDL\n";
  std::set<std::string> cells;
  for (const auto& p : placed_) cells.insert(p.cell);
  for (const auto& cell : cells) {
    std::string path = leafCdl_.at(cell);
    s << ".include " << fs::absolute(path).string() << "\n";
    std::ifstream in(path);
    std::string line;
    while (std::getline(in, line)) {
      auto w = splitWords(line);
      if (w.size() >= 2 && (w[0] == ".SUBCKT" || w[0] == ".subckt") && w[1] == cell) {
        ports[cell].assign(w.begin() + 2, w.end());
        break;
      }
    }
    if (!ports.count(cell)) throw LayoutError("no .SUBCKT " + cell + " in " + path);
  }
  std::set<std::string> macroPorts;
  for (const auto& mp : pins_) macroPorts.insert(mp.net);
  s << ".SUBCKT " << name_;
  for (const auto& p : macroPorts) s << " " << p;
  s << " VGND VPWR\n";
  for (const auto& p : placed_) {
    s << "X" << p.inst;
    for (const auto& port : ports.at(p.cell)) {
      auto it = p.netOf.find(port);
      std::string net = it != p.netOf.end() ? it->second
                        : port == "VPB" ? "VPWR"
                        : port == "VNB" ? "VGND"
                                        : port;
      if (it == p.netOf.end() && port != "VPB" && port != "VNB" && port != "VPWR" && port != "VGND")
        throw LayoutError(p.inst + ": CDL port " + port + " is not connected");
      s << " " << net;
    }
    s << " " << p.cell << "\n";
  }
  s << ".ENDS\n";
  return s.str();
}

void MacroBuilder::write(OutputBatch& batch, const std::string& outDir, const std::string& lefPath,
                         const std::string& verilogPath, const std::string& statsPath) {
  Library lib;
  lib.name = name_;
  for (const auto& [name, c] : leaves_) lib.cells.push_back(c);
  lib.cells.push_back(top_);
  batch.add(outDir + "/" + name_ + ".gds", gdsBytes(lib, tech_.layers));
  for (const auto& [name, c] : leaves_) batch.add(outDir + "/" + c.name + ".mag", magText(c, tech_.layers));
  batch.add(outDir + "/" + top_.name + ".mag", magText(top_, tech_.layers));
  batch.add(outDir + "/" + name_ + ".spice", spiceNetlist());
  if (!verilogPath.empty()) batch.add(verilogPath, structuralVerilog());
  if (!lefPath.empty()) {
    // The abstract: pins, li1 and met1 obstructed over the rows (the leaves' own
    // layers), met2 and met3 obstructed where the routes run.
    CellLayout abs;
    abs.name = name_;
    abs.boundary = top_.boundary;
    abs.properties["LEFclass"] = "BLOCK";
    abs.pins = top_.pins;
    Box core(0, y0_ - P_.railMet1Width / 2, macroW_, y0_ + rows_ * H_ + P_.railMet1Width / 2);
    abs.add("li1", core);
    abs.add("met1", core);
    for (const auto& r : top_.rects)
      if (r.layer == "met2" || r.layer == "met3") abs.rects.push_back(r);
    LefOptions opt;
    opt.writeSite = false;
    batch.add(lefPath, lefText({abs}, opt));
  }
  // Statistics for reports/macro.md.
  std::ostringstream st;
  st << "macro " << name_ << "\nwidth_bits " << width_ << "\n";
  st << "bbox_um " << formatMicrons(macroW_) << " " << formatMicrons(macroH_) << "\n";
  st << "bit_pitch_um " << formatMicrons(H_) << "\nrow_width_um " << formatMicrons(rowWidth_) << "\n";
  st << "instances " << placed_.size() << "\nnets_routed " << routes_.routedCount() << "\n";
  std::map<int, long> steps;
  std::map<int, long> stepLen;
  for (const auto& nr : routes_.nets)
    for (const auto& [a, b] : nr.steps) {
      ++steps[a.layer];
      stepLen[a.layer] += a.col != b.col ? px() : py();
    }
  for (int l = 1; l < 4; ++l) st << "wirelength_um " << kLayers[l] << " " << formatMicrons(stepLen[l]) << "\n";
  std::map<int, int> viaCount, single;
  for (const auto& nr : routes_.nets)
    for (const auto& v : nr.vias) {
      ++viaCount[v.lower];
      if (!v.twoCut && !doubled_.count({v.lower, v.col, v.row})) ++single[v.lower];
    }
  for (int v = 0; v < 3; ++v) st << "router_vias " << kCuts[v] << " " << viaCount[v] << " single " << single[v] << "\n";
  st << "second_cuts_added " << doubled_.size() << "\n";
  for (const auto& [net, spans] : verticalSpans_) {
    Coord total = 0;
    for (const auto& [a, b] : spans) total += b - a;
    st << "vertical_um " << net << " " << formatMicrons(total) << "\n";
  }
  // What no assignment of nets to tracks can beat (docs/lemon.md): a net that leaves its
  // row has at least the span between its lowest and highest terminal of vertical wire,
  // an mcon for each terminal that offers only li1, and a via down from the vertical
  // wire in every row it serves.
  for (size_t k = 0; k < requests_.size() && k < routes_.nets.size(); ++k) {
    const auto& rq = requests_[k];
    int lo = 1 << 30, hi = -1, liOnly = 0;
    std::set<int> rowsServed;
    for (const auto& term : rq.terminals) {
      int top = 0;
      for (const auto& c : term.cells) {
        lo = std::min(lo, c.row);
        hi = std::max(hi, c.row);
        top = std::max(top, c.layer);
        rowsServed.insert(c.row / P_.rowTracks);
      }
      liOnly += top == 0;
    }
    if (hi - lo < P_.rowTracks) continue;   // stays in its row: no vertical wire between bits
    st << "vertical_bound_um " << rq.name << " " << formatMicrons(gy(hi) - gy(lo)) << " vias "
       << routes_.nets[k].vias.size() << " min_vias " << liOnly + rowsServed.size() << "\n";
  }
  if (!statsPath.empty()) batch.add(statsPath, st.str());
}

}  // namespace rotlay
