#include "expand/physical.hpp"

#include "common/diag.hpp"

namespace rotlay {

void addSupplyPins(CellLayout& cell, const RowTemplate& tpl, const StdCellParams& P, bool bulkPins) {
  const Coord W = cell.boundary.width(), H = tpl.height;
  Pin vgnd{"VGND", PinDirection::Ground, "met1", {Box(0, -P.railMet1Width / 2, W, P.railMet1Width / 2)}, "GROUND"};
  Pin vpwr{"VPWR", PinDirection::Power, "met1", {Box(0, H - P.railMet1Width / 2, W, H + P.railMet1Width / 2)}, "POWER"};
  cell.pins.push_back(vgnd);
  cell.pins.push_back(vpwr);
  if (!bulkPins) return;
  // Bulk labels sit on a track column inside the well (VPB) and over the substrate (VNB).
  Coord xc = P.columnPitch, half = P.columnPitch / 2;
  Coord yb = snapDown((tpl.nwellBottom + H) / 2, kManufacturingGrid);
  cell.pins.push_back({"VPB", PinDirection::InOut, "nwell", {boxAround({xc, yb}, half, half)}, "POWER"});
  cell.pins.push_back({"VNB", PinDirection::InOut, "pwell", {boxAround({xc, snapDown(tpl.nwellBottom / 2, kManufacturingGrid)}, half, half)}, "GROUND"});
}

CellLayout generatePhysical(const StickCell& stick, const Tech& tech, LeafReport& report) {
  const RuleTable& R = tech.rules;
  const StdCellParams& P = tech.cell;
  RowTemplate tpl = RowTemplate::compute(tech);
  CellLayout cell;
  cell.name = stick.name;
  const Coord W = stick.widthSites * P.siteWidth, H = tpl.height;
  cell.boundary = Box(0, 0, W, H);
  Coord cut = R("licon.width"), mcut = R("mcon.width");

  // Rails, with an mcon every site as in every cell (a filler: see fill.mcon).
  for (int rail = 0; rail < 2; ++rail) {
    Coord yc = rail ? H : 0;
    std::string net = rail ? "VPWR" : "VGND";
    cell.add("met1", Box(0, yc - P.railMet1Width / 2, W, yc + P.railMet1Width / 2), net);
    cell.add("li1", Box(0, yc - P.railLi1Width / 2, W, yc + P.railLi1Width / 2), net);
    // A filler's rails are strapped by the cells beside it where the template says so
    // (fill.mcon none); a tap's always carry their cuts.
    if (stick.cls != CellClass::WellTap && !P.fillRailCuts) continue;
    int n = 0;
    for (Coord xc = P.columnPitch; xc < W; xc += P.siteWidth, ++n)
      cell.add("mcon", boxAround({xc, yc}, mcut / 2, mcut / 2), net);
    report.cutNodes.push_back({net, "mcon rail", {W / 2, yc}, n, n == 1 ? "one site wide" : ""});
  }
  cell.add("nwell", Box(-tpl.nwellOverhang, tpl.nwellBottom, W + tpl.nwellOverhang, H + tpl.nwellOverhang));

  if (stick.cls == CellClass::WellTap) {
    // p tap to VGND in the n zone, n tap to VPWR in the p zone, each a column of
    // cuts under an li1 strip down (up) to the rail. Implants swap: psdm below,
    // nsdm above, so each tap sits in the implant of its own type.
    Coord xc = W / 2;
    Coord halfX = std::max<Coord>(cut / 2 + R("tap.enclosure.licon.end"), R("tap.width") / 2);
    // keep the taps clear of the neighbour's diffusion: half a diff spacing from the edge
    if (xc - halfX < R("diff.spacing") / 2) throw LayoutError(stick.name + ": too narrow for a tap (width in sites)");
    // The swapped implants stop half a band short of the row edges: the band across each
    // edge carries the row's own implant (below), as in every other cell.
    Coord margin = tpl.implantEdgeBand;
    Coord enc = std::max(R("nsdm.enclosure.diff"), R("psdm.enclosure.diff"));
    struct Tap { Coord y0, y1; std::string net; const char* implant; };
    // The swapped implants keep their spacing to the row's implant of the same type in
    // the neighbouring cells (corner to corner where the row's nsdm and psdm are closer
    // than that, as in the kit's row).
    Coord psdmTop = std::min(tpl.nsdmTop, tpl.psdmBottom - R("psdm.spacing"));
    Coord nsdmBottom = std::max(tpl.psdmBottom, tpl.nsdmTop + R("nsdm.spacing"));
    Tap taps[2] = {{std::max(tpl.nDiffBottom, margin + enc), std::min(tpl.nDiffTopMax, psdmTop - enc), "VGND", "psdm"},
                   {std::max(tpl.pDiffBottomMin, nsdmBottom + enc), std::min(tpl.pDiffTop, H - margin - enc), "VPWR", "nsdm"}};
    for (const auto& t : taps) {
      cell.add("tap", Box(xc - halfX, t.y0, xc + halfX, t.y1), t.net);
      Coord span = t.y1 - t.y0;
      int k = RuleTable::cutsThatFit(span, cut, R("licon.spacing"), R("tap.enclosure.licon.end"));
      Coord stack = k * cut + (k - 1) * R("licon.spacing");
      Coord c0 = t.y0 + snapDown((span - stack) / 2, kManufacturingGrid);
      for (int i = 0; i < k; ++i) {
        Coord cy = c0 + i * (cut + R("licon.spacing"));
        cell.add("licon1", Box(xc - cut / 2, cy, xc + cut / 2, cy + cut), t.net);
      }
      Coord liEnd = R("li1.enclosure.licon.end");
      Box li(xc - cut / 2, c0 - liEnd, xc + cut / 2, c0 + stack + liEnd);
      li = t.net == "VGND" ? li.united(Box(li.x0, 0, li.x1, li.y1)) : li.united(Box(li.x0, li.y0, li.x1, H));
      cell.add("li1", li, t.net);
      report.cutNodes.push_back({t.net, "licon1 tap", {xc, c0 + stack / 2}, k, k == 1 ? "tap too short" : ""});
    }
    cell.add("psdm", Box(0, margin, W, psdmTop));
    cell.add("nsdm", Box(0, nsdmBottom, W, H - margin));
    // Every other cell has nsdm across its VGND edge and psdm with hvtp across its VPWR
    // edge; so has the tap, so diagonal neighbours in mirrored rows never meet the tap's
    // margin at a corner (nsdm.1, psdm.1, hvtp.1).
    cell.add("nsdm", Box(0, -margin, W, margin));
    cell.add("psdm", Box(0, H - margin, W, H + margin));
    // In the kit's row hvtp is one band along the row, the taps' included (as the kit's
    // tap has it): a tap with hvtp only at its edge would leave a neck beside a kit cell.
    cell.add("hvtp", Box(0, P.fixedImplants() ? tpl.hvtpBottom : H - margin, W, H + margin));
  } else {
    // End caps and spacers carry the row's wells and implants to keep them continuous.
    const Coord band = tpl.implantEdgeBand;
    cell.add("hvtp", Box(0, tpl.hvtpBottom, W, H + band));
    cell.add("nsdm", Box(0, -band, W, tpl.nsdmTop));
    cell.add("psdm", Box(0, tpl.psdmBottom, W, H + band));
  }
  addSupplyPins(cell, tpl, P, stick.cls != CellClass::WellTap);
  std::string cls = stick.cls == CellClass::WellTap ? "welltap" : stick.cls == CellClass::EndCap ? "endcap" : "spacer";
  report.notes.push_back(cls + " cell, " + std::to_string(stick.widthSites) + " sites");
  return cell;
}

}  // namespace rotlay
