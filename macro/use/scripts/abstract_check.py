#!/usr/bin/python3
"""Does the macro's LEF abstract cover its GDS?  For every routing layer (li1, met1..met5)
the drawn GDS shapes of the macro (whole hierarchy) must lie inside the union of the
LEF's PIN and OBS rectangles on that layer; anything outside is metal that the router
does not know about (a short or spacing fault waiting to happen).  Also: every LEF pin
rectangle must be inside the drawn metal (else the router connects to nothing), and the
SIZE must equal the prBoundary.

And every signal pin's centre line lies on the platform's routing track of its layer
(make_tracks.tcl, given with --tracks): met2 pins at x = offset + k*pitch, met3 pins at
y = offset + k*pitch, relative to the macro origin (the block then places the macro on
a multiple of the pitch).

  abstract_check.py LEF GDS TOP [--tracks make_tracks.tcl] [--json OUT]   exit 1 on any problem
"""
import json
import sys
import klayout.db as db

LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
          "met4": (71, 20), "met5": (72, 20)}


def parse_lef(path, top):
    pins, obs, size = {}, {}, None
    cur = None          # ("PIN", name) or ("OBS",)
    layer = None
    inmacro = False
    for raw in open(path):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            inmacro = (w[1] == top)
        if not inmacro:
            continue
        if w[0] == "SIZE":
            size = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            cur = ("PIN", w[1])
        elif w[0] == "OBS":
            cur = ("OBS",)
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and cur:
            r = tuple(float(v) for v in w[1:5])
            if cur[0] == "PIN":
                pins.setdefault(cur[1], {}).setdefault(layer, []).append(r)
            else:
                obs.setdefault(layer, []).append(r)
        elif w[0] == "END" and len(w) > 1 and w[1] == top:
            inmacro = False
    return size, pins, obs


def main():
    lef, gds, top = sys.argv[1:4]
    out = sys.argv[sys.argv.index("--json") + 1] if "--json" in sys.argv else None
    size, pins, obs = parse_lef(lef, top)
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    dbu = ly.dbu
    problems = []

    def region(rects):
        r = db.Region()
        for x1, y1, x2, y2 in rects:
            r.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        return r.merged()

    pb = ly.find_layer(235, 4)
    bb = db.Region(cell.begin_shapes_rec(pb)).bbox().to_dtype(dbu) if pb is not None else None
    if size is None or bb is None or abs(bb.width() - size[0]) > 1e-6 or abs(bb.height() - size[1]) > 1e-6 \
            or abs(bb.left) > 1e-6 or abs(bb.bottom) > 1e-6:
        problems.append("SIZE %s vs prBoundary %s" % (size, bb))
    stats = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        drawn = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        cover = region(obs.get(name, []))
        for p in pins.values():
            cover += region(p.get(name, []))
        cover.merge()
        uncovered = drawn - cover
        stats[name] = {"drawn_um2": drawn.area() * dbu * dbu, "uncovered": uncovered.count()}
        for poly in list(uncovered.each())[:10]:
            problems.append("%s: drawn metal outside every PIN/OBS rectangle at %s" % (name, poly.bbox().to_dtype(dbu)))
        if uncovered.count() > 10:
            problems.append("%s: ... %d uncovered pieces in all" % (name, uncovered.count()))
    for pname, by_layer in pins.items():
        for name, rects in by_layer.items():
            if name not in LAYERS:
                continue
            li = ly.find_layer(*LAYERS[name])
            drawn = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            miss = region(rects) - drawn
            if not miss.is_empty():
                problems.append("PIN %s %s: rectangle not on drawn metal at %s" % (pname, name, miss.bbox().to_dtype(dbu)))
    if "--tracks" in sys.argv:
        tracks = {}
        for line in open(sys.argv[sys.argv.index("--tracks") + 1]):
            w = line.split()
            if len(w) >= 10 and w[0] == "make_tracks":
                o = dict(zip(w[2::2], (float(v) for v in w[3::2])))
                tracks[w[1]] = o
        ntr = 0
        for pname, by_layer in pins.items():
            if pname in ("VPWR", "VGND"):
                continue
            for name, rects in by_layer.items():
                t = tracks.get(name)
                if t is None:
                    problems.append("PIN %s on %s: no tracks for that layer" % (pname, name))
                    continue
                for x1, y1, x2, y2 in rects:
                    # the pin's long side says which coordinate must be on a track
                    if (x2 - x1) <= (y2 - y1):      # narrow in x: vertical access, x on a track
                        c, off, pitch, ax = (x1 + x2) / 2, t["-x_offset"], t["-x_pitch"], "x"
                    else:
                        c, off, pitch, ax = (y1 + y2) / 2, t["-y_offset"], t["-y_pitch"], "y"
                    k = (c - off) / pitch
                    ntr += 1
                    if abs(k - round(k)) > 1e-6:
                        problems.append("PIN %s %s: centre %s=%.3f is off the %s track grid (offset %.3f pitch %.3f)"
                                        % (pname, name, ax, c, name, off, pitch))
        on_tracks = ntr
    for p in problems:
        print("  " + p)
    res = {"problems": problems, "layers": stats, "pins": len(pins)}
    if "--tracks" in sys.argv:
        res["pins_on_tracks_checked"] = on_tracks
    if out:
        json.dump(res, open(out, "w"), indent=1)
    print("%s abstract_check %s: %d pins, %d problem(s)" % ("PASS" if not problems else "FAIL", top, len(pins), len(problems)))
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
