#!/usr/bin/python3
"""Build abutment test layouts from a cell GDS (KLayout Python, /usr/bin/python3).

  arrays.py --gds IN.gds --cell CELL --out OUT.gds [--tap TAP] [--rows N] [--cols M]
            [--pairs C2,C3,...] [--libdir DIR] [--kit-gds GDS] [--pairs-row-um 20]

OUT.gds holds every cell of IN.gds plus new top cells
  CELL__taprow    tap . CELL . tap, abutted on the prBoundary (235/4) boxes
  CELL__array     N rows x M columns of CELL, a tap at both ends of each row;
                  row r is R0 when r is even and MX (mirrored about the x axis) when r
                  is odd, so rows 0/1 share the VPWR rail and rows 1/2 share VGND
  CELL__pairs     (only with --pairs) rows in which every ordered pair (a,b) of
                  {CELL, C2, C3, ...} occurs abutted side by side (a left of b), incl. a=b;
                  rows alternate R0/MX and carry a tap at both ends
  CELL__signoff   all of the above, side by side with a 20 um gap, for one KLayout run

Cells named in --pairs are taken from IN.gds, or else from DIR/<C>.gds (--libdir,
default build/cells), or else from the kit's library GDS (--kit-gds: kit cells as
neighbours of ours). Cells that already exist are kept (never merged twice); OUT.gds
holds only what the test layouts use.
Prints one line per top cell: name, bbox (um) and instance count. Exit 1 on error.
"""
import argparse
import os
import sys
import klayout.db as db

BOUND = (235, 4)
AREAID_SC = (81, 4)
KIT_PREFIX = "sky130_fd_sc_"
GAP_UM = 20.0


def die(msg):
    print("arrays.py: ERROR: " + msg, file=sys.stderr)
    sys.exit(1)


def boundary(ly, cell):
    """the abutment box: prBoundary 235/4, or for a kit cell without one its areaid.sc 81/4"""
    kit = cell.name.startswith(KIT_PREFIX)
    for layer in (BOUND, AREAID_SC) if kit else (BOUND,):
        li = ly.find_layer(*layer)
        boxes = [s.bbox() for s in cell.shapes(li).each() if not s.is_text()] if li is not None else []
        if boxes:
            break
    if kit and boxes:   # some kit cells draw their boundary in pieces
        return db.Region(boxes).bbox()
    if len(boxes) != 1:
        die("cell %s has %d prBoundary 235/4 shapes (need exactly 1)" % (cell.name, len(boxes)))
    return boxes[0]


def merge_in(ly, path, names):
    """read path into ly, keeping existing cells; return True if any of names appeared"""
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    ly.read(path, opt)


class Builder:
    def __init__(self, ly, height):
        self.ly = ly
        self.H = height

    def place_row(self, top, names, r, x0=0):
        """names placed left to right in row r; returns the row width (dbu)."""
        ly, H = self.ly, self.H
        x = x0
        for n in names:
            c = ly.cell(n)
            b = boundary(ly, c)
            if b.height() != H:
                die("cell %s boundary height %d dbu differs from %d" % (n, b.height(), H))
            if r % 2 == 0:
                t = db.Trans(db.Trans.R0, x - b.left, r * H - b.bottom)
            else:   # MX: y -> -y + dy; want the mirrored box bottom at r*H
                t = db.Trans(db.Trans.M0, x - b.left, r * H + b.top)
            top.insert(db.CellInstArray(c.cell_index(), t))
            x += b.width()
        return x - x0


def euler_pairs(cells):
    """sequence in which every ordered pair (a,b), a==b included, is adjacent once:
    an Euler circuit of the complete digraph with loops (Hierholzer)."""
    n = len(cells)
    if n == 1:
        return [cells[0], cells[0]]
    adj = {i: [j for j in range(n)] for i in range(n)}
    stack, circ = [0], []
    while stack:
        v = stack[-1]
        if adj[v]:
            stack.append(adj[v].pop())
        else:
            circ.append(stack.pop())
    circ.reverse()
    return [cells[i] for i in circ]


def split_rows(seq, widths, max_w):
    """cut seq into rows no wider than max_w; consecutive rows overlap by one cell so
    that no adjacent pair is lost at a cut."""
    rows, cur, w = [], [], 0
    i = 0
    while i < len(seq):
        cw = widths[seq[i]]
        if cur and w + cw > max_w and len(cur) >= 2:
            rows.append(cur)
            cur, w = [cur[-1]], widths[cur[-1]]
            continue
        cur.append(seq[i])
        w += cw
        i += 1
    if len(cur) >= 2 or not rows:
        rows.append(cur)
    return rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--tap", default="rotlay_sc__tap_1")
    ap.add_argument("--rows", type=int, default=3)
    ap.add_argument("--cols", type=int, default=3)
    ap.add_argument("--pairs", default="")
    ap.add_argument("--libdir", default="build/cells")
    ap.add_argument("--kit-gds", default="")
    ap.add_argument("--pairs-row-um", type=float, default=20.0)
    ap.add_argument("--tap-every-um", type=float, default=25.0)
    a = ap.parse_args()

    ly = db.Layout()
    ly.read(a.gds)
    for n in (a.cell, a.tap):
        if not ly.has_cell(n):
            die("cell %s not found in %s (cells: %s)" % (
                n, a.gds, " ".join(c.name for c in ly.each_cell())))
    pairs = [p for p in a.pairs.split(",") if p]
    kit = [p for p in pairs if not ly.has_cell(p) and not os.path.exists(os.path.join(a.libdir, p + ".gds"))]
    if kit and a.kit_gds:
        merge_in(ly, a.kit_gds, kit)
    for p in pairs:
        if not ly.has_cell(p):
            f = os.path.join(a.libdir, p + ".gds")
            if not os.path.exists(f):
                die("pair cell %s is neither in %s nor in %s%s" % (
                    p, a.gds, f, " nor in " + a.kit_gds if a.kit_gds else ""))
            merge_in(ly, f, [p])
            if not ly.has_cell(p):
                die("pair cell %s not found in %s" % (p, f))

    H = boundary(ly, ly.cell(a.cell)).height()
    um = ly.dbu
    bld = Builder(ly, H)
    tops = []

    for suffix in ("__taprow", "__array", "__pairs", "__signoff"):
        if ly.has_cell(a.cell + suffix):
            die("input already holds a cell named %s" % (a.cell + suffix))

    taprow = ly.create_cell(a.cell + "__taprow")
    bld.place_row(taprow, [a.tap, a.cell, a.tap], 0)
    tops.append(taprow)

    arr = ly.create_cell(a.cell + "__array")
    # Latch-up (LU.2/LU.3) wants a tap within 15 um of every diffusion: a wide cell's
    # row gets a tap wherever a tap-to-tap run would pass --tap-every-um, but never
    # between the first two cells, so cell-to-cell abutment is always in the array.
    cw = boundary(ly, ly.cell(a.cell)).width()
    limit = a.tap_every_um / um
    row, run, since = [a.tap], 0, 0
    for k in range(a.cols):
        if since >= 2 and run + cw > limit:
            row.append(a.tap)
            run, since = 0, 0
        row.append(a.cell)
        run += cw
        since += 1
    row.append(a.tap)
    for r in range(a.rows):
        bld.place_row(arr, row, r)
    tops.append(arr)

    if pairs:
        allc = [a.cell] + pairs
        widths = {n: boundary(ly, ly.cell(n)).width() for n in allc}
        seq = euler_pairs(allc)
        rows = split_rows(seq, widths, a.pairs_row_um / um)
        pc = ly.create_cell(a.cell + "__pairs")
        for r, row in enumerate(rows):
            bld.place_row(pc, [a.tap] + row + [a.tap], r)
        # every ordered pair present?
        seen = {(row[i], row[i + 1]) for row in rows for i in range(len(row) - 1)}
        missing = [(x, y) for x in allc for y in allc if (x, y) not in seen]
        if missing:
            die("pairs: missing %s" % missing)
        print("arrays.py: pairs: %d cells, %d rows, %d ordered pairs" % (
            len(allc), len(rows), len(seen)))
        tops.append(pc)

    so = ly.create_cell(a.cell + "__signoff")
    x = 0
    for t in tops:
        bb = t.bbox()
        so.insert(db.CellInstArray(t.cell_index(), db.Trans(x - bb.left, -bb.bottom)))
        x += bb.width() + int(GAP_UM / um)
    opt = db.SaveLayoutOptions()
    opt.select_cell(so.cell_index())   # the test layouts and what they use, not the whole kit
    ly.write(a.out, opt)
    for t in tops:
        bb = t.bbox()
        print("arrays.py: %s bbox (%.3f %.3f %.3f %.3f) um, %d instances" % (
            t.name, bb.left * um, bb.bottom * um, bb.right * um, bb.top * um,
            t.child_instances()))


if __name__ == "__main__":
    main()
