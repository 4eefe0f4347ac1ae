#include "expand/template.hpp"

#include <algorithm>

#include "common/diag.hpp"

namespace rotlay {

const GateRow& RowTemplate::row(int track) const {
  for (const auto& g : rows)
    if (g.track == track) return g;
  throw LayoutError("internal: no gate row on track " + std::to_string(track));
}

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
  t.gateRowY = P.gateY;
  if (t.gateRows.size() != 2 || t.gateRows[0] == t.gateRows[1] || t.gateRowY[0] >= t.gateRowY[1])
    throw InputError(P.path, P.lineOf("gate.rows"), "gate.rows must name two different rows, the lower first (staggered pads)");

  // Poly of this row and of the mirrored row meet across the rail: keep half a poly
  // spacing to the edge, then the endcap extension below the diffusion.
  t.nDiffBottom = snapUp(R("poly.spacing") / 2, kManufacturingGrid) + R("poly.extension.diff");
  note("n diffusion bottom", t.nDiffBottom, "poly.spacing/2 + poly.extension.diff");
  t.pDiffTop = t.height - t.nDiffBottom;
  note("p diffusion top", t.pDiffTop, "height - (poly.spacing/2 + poly.extension.diff)");
  const Coord gateLow = t.gateRowY[0], gateHigh = t.gateRowY[1];
  // What a gate licon at y leaves for the strips: licon.14 below, licon.9 + psd.5a above.
  auto nTopAt = [&](Coord y) { return y - t.liconHalf - R("licon.poly.spacing.ndiff"); };
  auto pBottomAt = [&](Coord y) { return y + t.liconHalf + R("licon.poly.spacing.pdiff"); };
  auto um = [](Coord v) { return formatMicrons(v); };
  if (!P.fixedImplants()) {
    // Both gate rows lie between the full strips; the wells and implants follow them.
    t.nDiffTopMax = nTopAt(gateLow);
    note("n diffusion top max", t.nDiffTopMax, "lower gate row - licon/2 - licon.poly.spacing.ndiff");
    t.pDiffBottomMin = pBottomAt(gateHigh);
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
  } else {
    // The kit's edges (so that our cells abut the kit's): the full strips end where the
    // implants and the well leave room; the lower gate row must fit between them.
    t.nwellBottom = P.nwellBottom;
    t.nwellOverhang = P.nwellOverhang;
    t.nsdmTop = P.nsdmTop;
    t.psdmBottom = P.psdmBottom;
    t.hvtpBottom = P.hvtpBottom;
    note("nwell bottom", t.nwellBottom, "nwell.bottom of " + P.path + " (the kit's)");
    note("nsdm top", t.nsdmTop, "nsdm.top (the kit's)");
    note("psdm bottom", t.psdmBottom, "psdm.bottom (the kit's)");
    note("hvtp bottom", t.hvtpBottom, "hvtp.bottom (the kit's)");
    // each edge must leave its strip device.width.min
    const Coord wMin = tech.cell.deviceWidthMin;
    const std::pair<const char*, Coord> nLimits[] = {{"nsdm.top", t.nsdmTop - R("nsdm.enclosure.diff")},
                                                     {"nwell.bottom", t.nwellBottom - R("nwell.spacing.ndiff")}};
    const std::pair<const char*, Coord> pLimits[] = {{"psdm.bottom", t.psdmBottom + R("psdm.enclosure.diff")},
                                                     {"nwell.bottom", t.nwellBottom + R("nwell.enclosure.pdiff")}};
    for (const auto& [k, top] : nLimits)
      if (top - t.nDiffBottom < wMin)
        throw InputError(P.path, P.lineOf(k), std::string(k) + " leaves the n strip " + um(top - t.nDiffBottom) +
                                                  " um, below device.width.min");
    for (const auto& [k, bottom] : pLimits)
      if (t.pDiffTop - bottom < wMin)
        throw InputError(P.path, P.lineOf(k), std::string(k) + " leaves the p strip " + um(t.pDiffTop - bottom) +
                                                  " um, below device.width.min");
    t.nDiffTopMax = std::min({nTopAt(gateLow), t.nsdmTop - R("nsdm.enclosure.diff"),
                              t.nwellBottom - R("nwell.spacing.ndiff")});
    note("n diffusion top max", t.nDiffTopMax,
         "min(lower gate row - licon/2 - licon.poly.spacing.ndiff, nsdm top - nsdm.enclosure.diff, "
         "nwell bottom - nwell.spacing.ndiff)");
    t.pDiffBottomMin = std::max({pBottomAt(gateLow), t.psdmBottom + R("psdm.enclosure.diff"),
                                 t.nwellBottom + R("nwell.enclosure.pdiff")});
    note("p diffusion bottom min", t.pDiffBottomMin,
         "max(lower gate row + licon/2 + licon.poly.spacing.pdiff, psdm bottom + psdm.enclosure.diff, "
         "nwell bottom + nwell.enclosure.pdiff)");
    if (t.hvtpBottom > t.psdmBottom)
      throw InputError(P.path, P.lineOf("hvtp.bottom"), "hvtp.bottom above psdm.bottom: some pfet would lie outside hvtp");
  }
  // Each gate row: what a column with a pad on it may hold. A row above the band (its
  // licon within licon.9 of psdm) is for columns with a narrow p device only: psdm steps
  // around its licons and npc reaches up to them.
  for (size_t i = 0; i < t.gateRows.size(); ++i) {
    GateRow g;
    g.track = t.gateRows[i];
    g.y = t.gateRowY[i];
    g.nTopMax = std::min(t.nDiffTopMax, nTopAt(g.y));
    g.pBottomMin = std::max(t.pDiffBottomMin, pBottomAt(g.y));
    g.psdmNotch = g.y + t.liconHalf + R("licon.poly.spacing.psdm") > t.psdmBottom;
    g.inBand = !g.psdmNotch;
    if (g.nTopMax - t.nDiffBottom < tech.cell.deviceWidthMin || t.pDiffTop - g.pBottomMin < tech.cell.deviceWidthMin)
      throw InputError(P.path, P.lines.count("gate.y") ? P.lineOf("gate.y") : P.lineOf("gate.rows"),
                       "gate row " + std::to_string(g.track) + " at y " + um(g.y) +
                                                          " leaves a strip narrower than device.width.min");
    if (!g.inBand)
      note("gate row " + std::to_string(g.track) + " p width max", t.pDiffTop - g.pBottomMin,
           "above the band (licon within licon.9 of psdm): p top - (row + licon/2 + licon.poly.spacing.pdiff)");
    t.rows.push_back(g);
  }
  const int gateLine = P.lines.count("gate.y") ? P.lineOf("gate.y") : P.lineOf("gate.rows");
  if (!t.rows[0].inBand) throw InputError(P.path, gateLine, "the lower gate row lies above psdm.bottom - licon.9");
  // A lone gate's two cuts stack on two tracks when the lower row sits on its track and
  // the track above is still in the band; else they sit side by side.
  t.twoCutPadStacked = t.rows[0].y == P.rowY(t.rows[0].track) && t.rows[1].inBand &&
                       P.rowY(t.rows[0].track + 1) <= t.rows[1].y;
  // A notch is at least psdm.spacing wide (the psdm on its two sides are apart by it).
  t.psdmNotchHalf = snapUp(std::max(t.liconHalf + R("licon.poly.spacing.psdm"), (R("psdm.spacing") + 1) / 2),
                           kManufacturingGrid);
  t.npcPatchHalf = snapUp(std::max(t.liconHalf + R("npc.enclosure.licon"), (R("npc.width") + 1) / 2), kManufacturingGrid);
  Coord bandLow = t.rows[0].y, bandHigh = t.rows[0].y;
  for (const auto& g : t.rows)
    if (g.inBand) bandLow = std::min(bandLow, g.y), bandHigh = std::max(bandHigh, g.y);
  t.npcBottom = bandLow - t.liconHalf - R("npc.enclosure.licon");
  t.npcTop = bandHigh + t.liconHalf + R("npc.enclosure.licon");
  // Every cell, the tap included, carries nsdm across its VGND edge and psdm with hvtp
  // across its VPWR edge, half a band beyond it: the mirrored rows then share one band of
  // one implant at every row edge, whatever the cells at a corner are.
  t.implantEdgeBand = std::max({R("nsdm.width"), R("psdm.width"), R("hvtp.width"),
                                R("nsdm.spacing"), R("psdm.spacing")}) / 2;
  note("implant edge band", t.implantEdgeBand, "max(nsdm/psdm/hvtp width, nsdm/psdm spacing) / 2");
  note("npc band", t.npcTop - t.npcBottom, "gate rows in the band +- (licon/2 + npc.enclosure.licon)");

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
