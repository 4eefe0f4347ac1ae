#include "expand/template.hpp"

#include <algorithm>

#include "common/diag.hpp"

namespace rotlay {

RowTemplate RowTemplate::compute(const Tech& tech) {
  const RuleTable& R = tech.rules;
  const StdCellParams& P = tech.cell;
  RowTemplate t;
  auto note = [&](const std::string& name, Coord v, const std::string& formula) {
    t.derivation.push_back(name + " = " + formatMicrons(v) + "  (" + formula + ")");
  };
  t.height = P.rowHeight();
  note("row height", t.height, "row.tracks x track.pitch");
  t.licon = R("licon.width");
  t.liconHalf = t.licon / 2;
  t.gateRows = P.gateRows;
  for (int r : P.gateRows) t.gateRowY.push_back(P.rowY(r));
  if (t.gateRows.size() != 2 || t.gateRows[0] == t.gateRows[1])
    throw InputError(P.path, P.lineOf("gate.rows"), "gate.rows must name two different rows (staggered pads)");

  // Poly of this row and of the mirrored row meet across the rail: keep half a poly
  // spacing to the edge, then the endcap extension below the diffusion.
  t.nDiffBottom = snapUp(R("poly.spacing") / 2, kManufacturingGrid) + R("poly.extension.diff");
  note("n diffusion bottom", t.nDiffBottom, "poly.spacing/2 + poly.extension.diff");
  t.pDiffTop = t.height - t.nDiffBottom;
  note("p diffusion top", t.pDiffTop, "height - (poly.spacing/2 + poly.extension.diff)");
  Coord gateLow = *std::min_element(t.gateRowY.begin(), t.gateRowY.end());
  Coord gateHigh = *std::max_element(t.gateRowY.begin(), t.gateRowY.end());
  t.nDiffTopMax = gateLow - t.liconHalf - R("licon.poly.spacing.ndiff");
  note("n diffusion top max", t.nDiffTopMax, "lower gate row - licon/2 - licon.poly.spacing.ndiff");
  t.pDiffBottomMin = gateHigh + t.liconHalf + R("licon.poly.spacing.pdiff");
  note("p diffusion bottom min", t.pDiffBottomMin, "upper gate row + licon/2 + licon.poly.spacing.pdiff");

  // nwell edge between the strips: far enough from n diffusion, enclosing p diffusion.
  Coord wellLow = t.nDiffTopMax + R("nwell.spacing.ndiff");
  Coord wellHigh = t.pDiffBottomMin - R("nwell.enclosure.pdiff");
  if (wellLow > wellHigh)
    throw InputError(P.path, P.lineOf("gate.rows"), "row template: no room for the nwell edge between the strips");
  t.nwellBottom = snapDown((wellLow + wellHigh) / 2, kManufacturingGrid);
  note("nwell bottom", t.nwellBottom, "midway between n top + nwell.spacing.ndiff and p bottom - nwell.enclosure.pdiff");
  t.nsdmTop = t.nDiffTopMax + R("nsdm.enclosure.diff");
  note("nsdm top", t.nsdmTop, "n diffusion top max + nsdm.enclosure.diff");
  t.psdmBottom = t.pDiffBottomMin - R("psdm.enclosure.diff");
  note("psdm bottom", t.psdmBottom, "p diffusion bottom min - psdm.enclosure.diff");
  t.hvtpBottom = t.psdmBottom;
  note("hvtp bottom", t.hvtpBottom, "= psdm bottom (covers every pfet)");
  // Every cell, the tap included, carries nsdm across its VGND edge and psdm with hvtp
  // across its VPWR edge, half a band beyond it: the mirrored rows then share one band of
  // one implant at every row edge, whatever the cells at a corner are.
  t.implantEdgeBand = std::max({R("nsdm.width"), R("psdm.width"), R("hvtp.width"),
                                R("nsdm.spacing"), R("psdm.spacing")}) / 2;
  note("implant edge band", t.implantEdgeBand, "max(nsdm/psdm/hvtp width, nsdm/psdm spacing) / 2");
  t.npcBottom = gateLow - t.liconHalf - R("npc.enclosure.licon");
  t.npcTop = gateHigh + t.liconHalf + R("npc.enclosure.licon");
  note("npc band", t.npcTop - t.npcBottom, "gate rows +- (licon/2 + npc.enclosure.licon)");

  t.diffEndExtension = t.liconHalf + R("diff.enclosure.licon.end");
  // The first contact column keeps half a diffusion spacing to the cell edge.
  Coord edgeRoom = R("diff.spacing") / 2 + t.diffEndExtension;
  t.firstContactX = snapUp(edgeRoom, P.columnPitch * 2);
  note("first contact column x", t.firstContactX, "diff.spacing/2 + licon/2 + diff.enclosure.licon.end, up to a site");

  t.gatePadHalfX = t.liconHalf + R("poly.enclosure.licon");
  t.gatePadHalfY = t.liconHalf + R("poly.enclosure.licon.end");
  t.gateLiHalfX = t.liconHalf + R("li1.enclosure.licon.end");
  t.gateLiHalfY = t.liconHalf + R("li1.enclosure.licon");

  // Checks the template must meet, with the rule each protects.
  auto require = [&](bool ok, const std::string& what) {
    if (!ok) throw InputError(P.path, P.lineOf("row.tracks"), "row template violates " + what);
  };
  require(t.nsdmTop <= t.psdmBottom, "nsdm/psdm overlap");
  require(t.psdmBottom - t.nsdmTop >= 0, "implant order");
  require(t.wMaxN() >= tech.cell.deviceWidthMin && t.wMaxP() >= tech.cell.deviceWidthMin, "device.width.min");
  require(t.npcTop - t.npcBottom >= R("npc.width"), "npc.width");
  require(gateHigh - gateLow >= 2 * t.gatePadHalfY + R("poly.spacing"), "poly.2 between staggered pads");
  note("max n width", t.wMaxN(), "n top max - n bottom");
  note("max p width", t.wMaxP(), "p top - p bottom min");
  return t;
}

}  // namespace rotlay
