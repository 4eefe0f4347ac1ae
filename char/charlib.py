#!/usr/bin/python3
"""make -C char lib: characterise our cells and write lib/rotlay_sc__<corner>.lib.

Cells: every cells/*/rotlay_sc__*.stick whose GDS exists (build/cells/<cell>.gds,
or inside another cell's GDS as the tap is).  A logic cell without its Verilog
model (cells/<f>/<cell>.v) is skipped with a message, unless --verilog-dir has one.
"""
import argparse
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import sources, characterise as ch, libwrite, sequential  # noqa: E402
from rchar.corners import ORDER  # noqa: E402
from rchar.cellmodel import function_of, cellcfg  # noqa: E402

ROOT = os.path.dirname(HERE)


def load_models(cells, work, verilog_dir=None, quiet=False):
    models = []
    skipped = []
    for c in cells:
        try:
            models.append(sources.our_model(c, work, verilog_dir))
        except FileNotFoundError as e:
            skipped.append((c, str(e)))
            if not quiet:
                print('SKIP %s' % e, file=sys.stderr)
    return models, skipped


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--cells', help='comma list (default: all available)')
    ap.add_argument('--corners', default=','.join(ORDER))
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--outdir', default=os.path.join(ROOT, 'lib'))
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'char', 'lib'))
    ap.add_argument('--verilog-dir', help='extra place for <cell>.v models (development stand-ins)')
    args = ap.parse_args(argv)
    t0 = time.time()
    cells = args.cells.split(',') if args.cells else sources.available_cells()
    corners = args.corners.split(',')
    models, skipped = load_models(cells, args.work, args.verilog_dir)
    if not models:
        print('FAIL charlib: no cell to characterise')
        return 1
    print('charlib: %d cells (%s), corners %s, %d jobs in parallel' % (
        len(models), ' '.join(m.name for m in models), ' '.join(corners), args.jobs), file=sys.stderr)
    # combinational cells by rchar/characterise.py, sequential ones by rchar/sequential.py
    res = ch.characterise([m for m in models if m.kind != 'seq'], corners, args.work, args.jobs)
    seq = [m for m in models if m.kind == 'seq']
    if seq:
        res.update(sequential.characterise(seq, corners, args.work, args.jobs))
    os.makedirs(args.outdir, exist_ok=True)
    times = {}
    for corner in corners:
        text = libwrite.library_text('rotlay_sc__%s' % corner, corner, models, res)
        p = os.path.join(args.outdir, 'rotlay_sc__%s.lib' % corner)
        with open(p, 'w') as f:
            f.write(text)
        print('wrote %s (%d cells)' % (os.path.relpath(p, ROOT), len(models)))
    print('\n| cell | corner | devices | arcs | static (s) | arcs (s, sum of runs) |')
    print('|---|---|---|---|---|---|')
    for m in models:
        for corner in corners:
            r = res[(m.name, corner)]
            narcs = len(m.arcs()) if m.kind == 'logic' else 0
            if m.kind == 'seq':
                r = dict(r, static_seconds=0, arc_seconds=r['seconds'])
            times['%s %s' % (m.name, corner)] = dict(static=r.get('static_seconds', 0),
                                                     arcs=r.get('arc_seconds', 0))
            print('| %s | %s | %d | %d | %.1f | %.1f |' % (m.name, corner, m.ndev, narcs,
                                                         r.get('static_seconds', 0), r.get('arc_seconds', 0)))
    for c, why in skipped:
        print('| %s | skipped: %s |' % (c, why))
    with open(os.path.join(args.work, 'times.json'), 'w') as f:
        json.dump(times, f, indent=1, sort_keys=True)
    print('charlib: done in %.0f s wall' % (time.time() - t0))
    return 0


if __name__ == '__main__':
    sys.exit(main())
