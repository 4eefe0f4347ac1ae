#!/usr/bin/python3
"""The kit's KLayout deck once over the test layouts of many cells (flow/signoff_lib).

  batch_drc.py --work DIR [--threads N] WORKDIR...

Each WORKDIR is a flow/signoff --klayout-later work folder: its arrays.gds and
klayout/tops.txt ("TAG TOP" per test layout).  Why: the deck costs about 6 s per run
whatever the layout's size (one cell: 5.7 s; ten cells' layouts together: 6.2 s), so one
run per cell spent some 500 s of CPU of the gate on start-up.  Every test layout (its
cell tree copied, so that no two layouts share a cell; its top renamed B<n>__<top>) is placed under one top cell,
BATCH, in a row with GAP um between neighbours, more than any rule of the deck reaches:
the layouts cannot interact.  Every item of the report is counted for the layout that
holds it (attribute(): where its cell is placed in BATCH); one that no layout holds
counts against every layout.

Writes WORKDIR/klayout/summary.txt with the lines flow/signoff would print
("PASS|FAIL klayout-drc CELL TAG: ...") and prints them; exit 0 only when all pass.
"""
import argparse
import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
GAP = 10.0   # um between two test layouts


def layouts_of(work):
    """[(cell, tag, top)] of a signoff work folder."""
    cell = os.path.basename(os.path.normpath(work))
    out = []
    with open(os.path.join(work, 'klayout', 'tops.txt')) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if len(w) != 3:
                raise SystemExit('%s:%d: want "CELL TAG TOP"' % (f.name, n))
            out.append((w[0], w[1], w[2]))
    return out or [(cell, '?', '?')]


def merge(works, out_gds):
    """Every test layout of every work folder under BATCH; returns [(work, cell, tag, top,
    its box in BATCH in um)]."""
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell('BATCH')
    placed, x = [], 0
    for w in works:
        src = db.Layout()
        src.read(os.path.join(w, 'arrays.gds'))
        if abs(src.dbu - lay.dbu) > 1e-12:
            raise SystemExit('%s: database unit %g, not %g' % (os.path.join(w, 'arrays.gds'), src.dbu, lay.dbu))
        for cell, tag, name in layouts_of(w):
            s = src.cell(name)
            if s is None:
                raise SystemExit('%s: no cell %s' % (os.path.join(w, 'arrays.gds'), name))
            # a batch may hold the same cell twice (damaged copies): its own top name
            name = 'B%d__%s' % (len(placed), name)
            t = lay.create_cell(name)
            t.copy_tree(s)
            bb = t.bbox()
            tr = db.Trans(x - bb.left, -bb.bottom)
            top.insert(db.CellInstArray(t.cell_index(), tr))
            x += bb.width() + int(GAP / lay.dbu)
            placed.append((w, cell, tag, name, bb.transformed(tr).to_dtype(lay.dbu)))
    lay.write(out_gds)
    return placed


def attribute(rdb, placed):
    """{top: (n, {category: n})}: every item of the report to the test layout that holds it.
    KLayout names the cell an item lies in and that cell's placements in BATCH (its
    references, with the transformation to BATCH); the item's centre, placed so, falls in
    one layout's box.  An item that falls in none counts against every layout."""
    import xml.etree.ElementTree as ET
    sys.path.insert(0, HERE)
    from lyrdb_count import item_bbox, strip
    root = ET.parse(rdb).getroot()
    refs = {}
    for c in root.find('cells') or []:
        trs = []
        for ref in (c.find('references') or []):
            if strip(ref.findtext('parent')) == 'BATCH':
                trs.append(db.DCplxTrans.from_s(strip(ref.findtext('trans'))))
        refs[strip(c.findtext('name'))] = trs
    tops = {p[3]: p[4] for p in placed}
    counts = {p[3]: [0, {}] for p in placed}

    def add(name, cat):
        counts[name][0] += 1
        counts[name][1][cat] = counts[name][1].get(cat, 0) + 1
    items = root.find('items')
    for it in ([] if items is None else items.findall('item')):
        cat, cell = strip(it.findtext('category')), strip(it.findtext('cell'))
        if cell in tops:
            add(cell, cat)
            continue
        bb = item_bbox(it)
        centre = db.DPoint((bb[0] + bb[2]) / 2, (bb[1] + bb[3]) / 2) if bb else db.DPoint(0, 0)
        trs = refs.get(cell, []) if cell != 'BATCH' else [db.DCplxTrans()]
        hit = set()
        for tr in trs:
            pt = tr * centre
            hit |= {n for n, box in tops.items() if box.contains(pt)}
        for n in (hit or tops):
            add(n, cat)
    return {n: (v[0], v[1]) for n, v in counts.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--work', required=True)
    ap.add_argument('--threads', type=int, default=1)
    ap.add_argument('workdirs', nargs='+')
    a = ap.parse_args(argv)
    a.work = os.path.abspath(a.work)
    os.makedirs(a.work, exist_ok=True)
    gds = os.path.join(a.work, 'batch.gds')
    rdb = os.path.join(a.work, 'drc.lyrdb')
    if os.path.exists(rdb):
        os.remove(rdb)
    placed = merge(a.workdirs, gds)
    deck = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/klayout/drc/sky130A_mr.drc')
    with open(os.path.join(a.work, 'drc.log'), 'w') as log:
        rc = subprocess.run(['klayout', '-b', '-r', deck, '-rd', 'input=' + gds, '-rd', 'top_cell=BATCH',
                             '-rd', 'report=' + rdb, '-rd', 'feol=1', '-rd', 'beol=1', '-rd', 'offgrid=1',
                             '-rd', 'floating_met=0', '-rd', 'seal=0', '-rd', 'thr=%d' % a.threads],
                            stdout=log, stderr=subprocess.STDOUT).returncode
    ok_report = rc == 0 and os.path.exists(rdb)
    counts = attribute(rdb, placed) if ok_report else {}
    bad = 0
    per_work = {}
    for w, cell, tag, name, _ in placed:
        if not ok_report:
            line = 'FAIL klayout-drc %s %s: deck failed (see %s)' % (cell, tag, os.path.join(a.work, 'drc.log'))
        elif name not in counts:
            line = 'FAIL klayout-drc %s %s: no count for %s' % (cell, tag, name)
        elif counts[name][0] == 0:
            line = 'PASS klayout-drc %s %s: 0' % (cell, tag)
        else:
            det = ', '.join('%s x%d' % kv for kv in sorted(counts[name][1].items()))
            line = 'FAIL klayout-drc %s %s: %d (%s) see %s' % (cell, tag, counts[name][0], det, rdb)
        bad += line.startswith('FAIL')
        per_work.setdefault(w, []).append(line)
    for w, lines in per_work.items():
        with open(os.path.join(w, 'klayout', 'summary.txt'), 'w') as f:
            f.write('\n'.join(lines) + '\n')
        print('\n'.join(lines))
    print('%s batch_drc: %d test layouts of %d cells in one deck run, %d failing' % (
        'PASS' if not bad else 'FAIL', len(placed), len(per_work), bad))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
