#!/usr/bin/python3
"""The dense row template against the kit: tech/sky130/stdcell_sd.txt states the rails,
the nwell and the implant edges of sky130_fd_sc_hd's row (so that our cells abut the
kit's); this measures them in the kit's GDS and LEF and fails where the template differs.

  kit_row.py [--template FILE] [--kit-gds GDS] [--kit-lef LEF]

Measured in every hd cell whose box (areaid.sc, else prBoundary) is one row tall, along the line 0.01 um
inside its left edge (where a neighbour abuts): the extent of nwell, nsdm, psdm, hvtp and
of the met1 and li1 shapes that hold each rail; the value stated is the one most cells
have (the row's). Site and row height from the tech LEF's SITE unithd. Reading positions, not
copying shapes. Exit 0, or 1 with one line per parameter that differs.
"""
import argparse
import collections
import os
import re
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PDK = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.ref/sky130_fd_sc_hd")
L = {"nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "met1": (68, 20),
     "li1": (67, 20)}
BOUND = [(81, 4), (235, 4)]   # the kit's cell box: areaid.sc (most hd cells draw no prBoundary)


def template(path):
    vals = {}
    for line in open(path):
        w = line.split("#")[0].split()
        if len(w) >= 2:
            vals[w[0]] = w[1:]
    return vals


def spans_at(region, x, dbu):
    """y intervals (um) of `region` along the vertical line at x (dbu)."""
    probe = db.Region(db.Box(x, -10 ** 7, x + 1, 10 ** 7)) & region
    return sorted((round(p.bbox().bottom * dbu, 3), round(p.bbox().top * dbu, 3)) for p in probe.merged().each())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--template", default=os.path.join(ROOT, "tech/sky130/stdcell_sd.txt"))
    ap.add_argument("--kit-gds", default=os.path.join(PDK, "gds/sky130_fd_sc_hd.gds"))
    ap.add_argument("--kit-lef", default=os.path.join(PDK, "techlef/sky130_fd_sc_hd__nom.tlef"))
    a = ap.parse_args()
    t = template(a.template)
    lef = open(a.kit_lef).read()
    m = re.search(r"^SITE\s+(unithd)\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S | re.M)
    site, sw, sh = m.group(1), float(m.group(2)), float(m.group(3))
    ly = db.Layout()
    ly.read(a.kit_gds)
    dbu = ly.dbu
    seen = collections.defaultdict(collections.Counter)
    ncells = 0
    for c in ly.each_cell():
        bs = []
        for layer in BOUND:
            li = ly.find_layer(*layer)
            bs = [s.bbox() for s in c.shapes(li).each() if not s.is_text()] if li is not None else []
            if bs:
                break
        if not bs:
            continue
        b = db.Region(bs).bbox()
        if abs(b.height() * dbu - sh) > 1e-6:
            continue
        ncells += 1
        x = b.left + 10
        reg = {k: db.Region(c.begin_shapes_rec(ly.find_layer(*v))) if ly.find_layer(*v) is not None else db.Region()
               for k, v in L.items()}
        for k in ("nwell", "psdm", "hvtp"):
            sp = spans_at(reg[k], x, dbu)
            if sp:
                seen[k + ".bottom"][sp[0][0]] += 1
                seen[k + ".top"][sp[-1][1]] += 1
        sp = spans_at(reg["nsdm"], x, dbu)
        if sp:
            seen["nsdm.top"][sp[0][1]] += 1
        for k in ("met1", "li1"):
            sp = spans_at(reg[k], x, dbu)
            rails = [s for s in sp if s[0] < 0 < s[1]]   # the shape across the VGND edge
            if rails:
                seen["rail.%s.width" % k][round(2 * rails[0][1], 3)] += 1
        nw = reg["nwell"].merged()
        if not nw.is_empty():
            seen["nwell.overhang"][round((b.left - nw.bbox().left) * dbu, 3)] += 1
    row = {k: v.most_common(1)[0][0] for k, v in seen.items()}
    checks = [
        ("site.name", t.get("site.name", ["?"])[0], site),
        ("site.width", float(t["site.width"][0]), sw),
        ("row height (row.tracks x track.pitch)", round(int(t["row.tracks"][0]) * float(t["track.pitch"][0]), 3), sh),
        ("nwell.bottom", float(t["nwell.bottom"][0]), row["nwell.bottom"]),
        ("nwell.overhang", float(t["nwell.overhang"][0]), row["nwell.overhang"]),
        ("nsdm.top", float(t["nsdm.top"][0]), row["nsdm.top"]),
        ("psdm.bottom", float(t["psdm.bottom"][0]), row["psdm.bottom"]),
        ("hvtp.bottom", float(t["hvtp.bottom"][0]), row["hvtp.bottom"]),
        ("rail.met1.width", float(t["rail.met1.width"][0]), row["rail.met1.width"]),
        ("rail.li1.width", float(t["rail.li1.width"][0]), row["rail.li1.width"]),
    ]
    bad = 0
    for name, ours, kits in checks:
        ok = ours == kits if isinstance(ours, str) else abs(ours - kits) < 1e-6
        print("%s kit_row %s: template %s, kit %s" % ("PASS" if ok else "FAIL", name, ours, kits))
        bad += not ok
    print("%s kit_row: %s against %d cells of %s, %d of %d parameters differ" % (
        "FAIL" if bad else "PASS", os.path.relpath(a.template, ROOT), ncells, os.path.basename(a.kit_gds), bad,
        len(checks)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
