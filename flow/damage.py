#!/usr/bin/python3
"""Write a damaged copy of a cell GDS, to show that each sign-off check can fail.
(KLayout Python: run with /usr/bin/python3.)  Only the shapes of CELL itself are edited.

  damage.py spacing       IN OUT --cell C --layer 67/20 [--at X,Y] [--rule UM] [--gap UM]
        move one shape on LAYER towards its nearest neighbour on the same layer (same cell)
        so that their spacing becomes GAP (default: the rule minus 0.02 um; rules for the
        common layers are built in, else give --rule).  --at picks the shape under X,Y
        (um); otherwise the pair with the smallest spacing is taken.
  damage.py remove-contact IN OUT --cell C (--net NAME | --at X,Y)
        delete every licon1 (66/44) cut under the li1 net carrying the label NAME
        (traced from a met1 label through mcon to li1), or the cut(s) at X,Y.
  damage.py remove-cut    IN OUT --cell C [--layer 66/44] [--at X,Y]
        delete ONE cut of a pair: a cut on LAYER that shares both the conductor above and
        the one below with another cut (a redundant cut); --at picks it.
  damage.py swap-labels   IN OUT --cell C A B
        exchange the strings of every text A and B (all layers).
  damage.py move-label    IN OUT --cell C NAME --by DX,DY [--with-pin]
        move every text NAME by DX,DY um (with --with-pin: the pin box (xx/16) under it too).
  damage.py clip-layer    IN OUT --cell C --layer 64/20
        clip every shape on LAYER to the cell's prBoundary (235/4): what reaches past the
        cell's edges (the kit-style nwell overhang of a dense cell) is cut off.

Prints what it changed (one line) and exits 1 when it found nothing to damage.
"""
import argparse
import sys
import klayout.db as db

RULES = {  # min spacing, um (sky130 periphery rules)
    (66, 20): 0.21, (67, 20): 0.17, (68, 20): 0.14, (65, 20): 0.27, (65, 44): 0.27,
    (66, 44): 0.17, (67, 44): 0.19, (64, 20): 1.27, (93, 44): 0.38, (94, 20): 0.38,
    (78, 44): 0.38, (95, 20): 0.27, (69, 20): 0.14,
}
UP = {(66, 44): [(67, 20)], (67, 44): [(68, 20)], (68, 44): [(69, 20)], (69, 44): [(70, 20)]}
DOWN = {(66, 44): [(65, 20), (65, 44), (66, 20)], (67, 44): [(67, 20)], (68, 44): [(68, 20)], (69, 44): [(69, 20)]}


def die(msg):
    print("damage.py: " + msg, file=sys.stderr)
    sys.exit(1)


def lt(s):
    a, b = s.split("/")
    return int(a), int(b)


def pt(s, dbu):
    x, y = (float(v) for v in s.split(","))
    return db.Point(int(round(x / dbu)), int(round(y / dbu)))


def load(a):
    ly = db.Layout()
    ly.read(a.inp)
    if a.cell:
        if not ly.has_cell(a.cell):
            die("no cell %s" % a.cell)
        c = ly.cell(a.cell)
    else:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            die("several top cells (%s): give --cell" % " ".join(t.name for t in tops))
        c = tops[0]
    return ly, c


def shapes_on(ly, c, lay):
    li = ly.find_layer(*lay)
    if li is None:
        return None, []
    return li, [s for s in c.shapes(li).each() if not s.is_text()]


def region_of(ly, c, lay):
    li = ly.find_layer(*lay)
    r = db.Region()
    if li is not None:
        r.insert(c.begin_shapes_rec(li))
    return r.merged()


def gap_between(b1, b2):
    """(dx, dy, axis): spacing of two boxes along the axis where their projections overlap"""
    ox = min(b1.right, b2.right) - max(b1.left, b2.left)
    oy = min(b1.top, b2.top) - max(b1.bottom, b2.bottom)
    if oy > 0 and ox < 0:
        return -ox, "x"
    if ox > 0 and oy < 0:
        return -oy, "y"
    return None, None


def cmd_spacing(a):
    ly, c = load(a)
    lay = lt(a.layer)
    dbu = ly.dbu
    li, shp = shapes_on(ly, c, lay)
    if len(shp) < 2:
        die("fewer than two shapes on %s in %s" % (a.layer, c.name))
    rule = a.rule if a.rule else RULES.get(lay)
    if rule is None:
        die("no built-in spacing rule for %s: give --rule" % a.layer)
    target = int(round((a.gap if a.gap is not None else rule - 0.02) / dbu))
    merged = region_of(ly, c, lay)
    best = None
    cand = shp
    if a.at:
        p = pt(a.at, dbu)
        cand = [s for s in shp if s.polygon.inside(p) or s.bbox().contains(p)]
        if not cand:
            die("no %s shape at %s" % (a.layer, a.at))
    for s in cand:
        for o in shp:
            if o == s:
                continue
            # only neighbours on a different merged polygon (a real spacing)
            if db.Region(s.polygon).interacting(db.Region(o.polygon)).count():
                continue
            g, ax = gap_between(s.bbox(), o.bbox())
            if g is None or g <= target:
                continue
            ps = merged.interacting(db.Region(s.polygon))
            if ps.interacting(db.Region(o.polygon)).count():
                continue
            if best is None or g < best[0]:
                best = (g, ax, s, o)
    if best is None:
        die("no shape pair on %s with a spacing above %.3f um" % (a.layer, target * dbu))
    g, ax, s, o = best
    if not a.at and o.polygon.area() < s.polygon.area():
        s, o = o, s          # move the smaller shape of the pair
    d = g - target
    bs, bo = s.bbox(), o.bbox()
    if ax == "x":
        v = db.Vector(d if bs.right <= bo.left else -d, 0)
    else:
        v = db.Vector(0, d if bs.top <= bo.bottom else -d)
    before = s.bbox()
    s.transform(db.Trans(v))
    ly.write(a.out)
    print("spacing: moved %s shape %s by (%.3f,%.3f) um: spacing to %s %.3f -> %.3f um (rule %.3f)" % (
        a.layer, before.to_dtype(dbu), v.x * dbu, v.y * dbu, bo.to_dtype(dbu), g * dbu,
        target * dbu, rule))


def label_points(ly, c, name):
    pts = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string == name:
                pts.append(((info.layer, info.datatype), s.text_pos))
    return pts


def cmd_remove_contact(a):
    ly, c = load(a)
    dbu = ly.dbu
    cut = ly.find_layer(66, 44)
    if cut is None:
        die("no licon1 66/44 layer")
    li_r = region_of(ly, c, (67, 20))
    if a.net:
        pts = label_points(ly, c, a.net)
        if not pts:
            die("no label %s" % a.net)
        net = db.Region()
        for lay, p in pts:
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            if lay[0] == 68:              # met1 label: down through mcon to li1
                m1 = region_of(ly, c, (68, 20)).interacting(probe)
                mc = region_of(ly, c, (67, 44)) & m1
                net += li_r.interacting(mc)
            elif lay[0] == 67:
                net += li_r.interacting(probe)
        if net.is_empty():
            die("label %s sits on no li1/met1 shape" % a.net)
        victims = [s for s in c.shapes(cut).each()
                   if not s.is_text() and (db.Region(s.polygon) & net).area() == s.polygon.area()]
        what = "under net %s" % a.net
    else:
        p = pt(a.at, dbu)
        victims = [s for s in c.shapes(cut).each() if not s.is_text() and s.bbox().contains(p)]
        what = "at %s" % a.at
    if not victims:
        die("no licon1 cut %s" % what)
    boxes = [str(s.bbox().to_dtype(dbu)) for s in victims]
    for s in victims:
        c.shapes(cut).erase(s)
    ly.write(a.out)
    print("remove-contact: deleted %d licon1 cuts %s: %s" % (len(boxes), what, " ".join(boxes)))


def cmd_remove_cut(a):
    ly, c = load(a)
    dbu = ly.dbu
    lay = lt(a.layer)
    li, cuts = shapes_on(ly, c, lay)
    if not cuts:
        die("no cuts on %s" % a.layer)
    ups = db.Region()
    for l in UP.get(lay, []):
        ups += region_of(ly, c, l)
    downs = db.Region()
    for l in DOWN.get(lay, []):
        downs += region_of(ly, c, l)
    ups.merge()
    downs.merge()

    def key(s):
        r = db.Region(s.polygon)
        u = [i for i, p in enumerate(ups.each()) if db.Region(p).interacting(r).count()]
        d = [i for i, p in enumerate(downs.each()) if db.Region(p).interacting(r).count()]
        return tuple(u), tuple(d)
    groups = {}
    for s in cuts:
        groups.setdefault(key(s), []).append(s)
    pick = None
    if a.at:
        p = pt(a.at, dbu)
        for s in cuts:
            if s.bbox().contains(p):
                pick = s
        if pick is None:
            die("no cut at %s" % a.at)
        if len(groups[key(pick)]) < 2:
            print("remove-cut: note: the cut at %s is the only one between its conductors" % a.at,
                  file=sys.stderr)
    else:
        for k, g in groups.items():
            if len(g) >= 2 and k[0] and k[1]:
                pick = g[-1]
                break
        if pick is None:
            die("no redundant cut on %s" % a.layer)
    b = pick.bbox()
    n = len(groups[key(pick)])
    c.shapes(li).erase(pick)
    ly.write(a.out)
    print("remove-cut: deleted %s cut %s (%d -> %d cuts between the same conductors)" % (
        a.layer, b.to_dtype(dbu), n, n - 1))


def cmd_swap(a):
    ly, c = load(a)
    n = 0
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in (a.A, a.B):
                t = s.text
                t.string = a.B if s.text_string == a.A else a.A
                s.text = t
                n += 1
    if n == 0:
        die("no text %s or %s" % (a.A, a.B))
    ly.write(a.out)
    print("swap-labels: exchanged %s <-> %s on %d texts" % (a.A, a.B, n))


def cmd_move(a):
    ly, c = load(a)
    dbu = ly.dbu
    dx, dy = (float(v) for v in a.by.split(","))
    v = db.Vector(int(round(dx / dbu)), int(round(dy / dbu)))
    n = 0
    moved = []
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string == a.NAME:
                p = s.text_pos
                if a.with_pin:
                    for pl in ly.layer_indexes():
                        if ly.get_info(pl).datatype == 16:
                            for b in c.shapes(pl).each():
                                if not b.is_text() and b.bbox().contains(p) and b not in moved:
                                    moved.append(b)
                s.transform(db.Trans(v))
                n += 1
    for b in moved:
        b.transform(db.Trans(v))
    if n == 0:
        die("no text %s" % a.NAME)
    ly.write(a.out)
    print("move-label: moved %d texts %s%s by (%.3f,%.3f) um" % (
        n, a.NAME, " and %d pin boxes" % len(moved) if a.with_pin else "", dx, dy))


def cmd_clip(a):
    ly, c = load(a)
    bl = ly.find_layer(235, 4)
    if bl is None or db.Region(c.shapes(bl)).is_empty():
        die("cell %s has no prBoundary" % c.name)
    box = db.Region(c.shapes(bl)).bbox()
    li = ly.find_layer(*lt(a.layer))
    if li is None:
        die("no layer %s" % a.layer)
    before = db.Region(c.shapes(li))
    after = before & db.Region(box)
    if (before - after).is_empty():
        die("nothing on %s reaches past the boundary of %s" % (a.layer, c.name))
    c.shapes(li).clear()
    c.shapes(li).insert(after)
    ly.write(a.out)
    print("clip-layer: %s clipped to the boundary, %.4f um2 removed" % (a.layer, (before - after).area() * ly.dbu ** 2))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)

    def common(p):
        p.add_argument("inp", metavar="IN")
        p.add_argument("out", metavar="OUT")
        p.add_argument("--cell")
        return p
    p = common(sub.add_parser("spacing"))
    p.add_argument("--layer", required=True)
    p.add_argument("--at")
    p.add_argument("--rule", type=float)
    p.add_argument("--gap", type=float)
    p.set_defaults(f=cmd_spacing)
    p = common(sub.add_parser("remove-contact"))
    g = p.add_mutually_exclusive_group(required=True)
    g.add_argument("--net")
    g.add_argument("--at")
    p.set_defaults(f=cmd_remove_contact)
    p = common(sub.add_parser("remove-cut"))
    p.add_argument("--layer", default="66/44")
    p.add_argument("--at")
    p.set_defaults(f=cmd_remove_cut)
    p = common(sub.add_parser("swap-labels"))
    p.add_argument("A")
    p.add_argument("B")
    p.set_defaults(f=cmd_swap)
    p = common(sub.add_parser("move-label"))
    p.add_argument("NAME")
    p.add_argument("--by", required=True)
    p.add_argument("--with-pin", action="store_true")
    p.set_defaults(f=cmd_move)
    p = common(sub.add_parser("clip-layer"))
    p.add_argument("--layer", required=True)
    p.set_defaults(f=cmd_clip)
    a = ap.parse_args()
    a.f(a)


if __name__ == "__main__":
    main()
