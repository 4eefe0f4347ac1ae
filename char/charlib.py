#!/usr/bin/python3
"""make -C char lib: characterise our cells and write lib/<library>__<corner>.lib.

Cells: every stick (cells/*/rotlay_sc__*.stick) as a cell of --library (default
rotlay_sc; rotlay_sd is the dense library) whose GDS exists (build/cells/<cell>.gds,
or inside another cell's GDS as the tap is).  A logic cell without its Verilog
model (cells/<f>/<cell>.v) is skipped with a message, unless --verilog-dir has one.
The library of a cell is its name's prefix (rotlay_sc__inv_1: rotlay_sc); one Liberty
file per library and corner.
"""
import argparse
import json
import os
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import sources, characterise as ch, libwrite, sequential, spice  # noqa: E402
from rchar.corners import ORDER  # noqa: E402
from rchar.cellmodel import library_of  # noqa: E402
from rchar import method as methods  # noqa: E402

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


def write_libs(models, res, corners, outdir):
    """lib/<library>__<corner>.lib of every library the models belong to; returns the paths."""
    os.makedirs(outdir, exist_ok=True)
    paths = []
    for lib in sorted({library_of(m.name) for m in models}):
        mine = [m for m in models if library_of(m.name) == lib]
        for corner in corners:
            p = sources.lib_file(lib, corner, outdir)
            with open(p, 'w') as f:
                f.write(libwrite.library_text('%s__%s' % (lib, corner), corner, mine, res))
            print('wrote %s (%d cells)' % (os.path.relpath(p, ROOT), len(mine)))
            paths.append(p)
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--library', default=sources.STICK_LIBRARY, help='the library (rotlay_sc, rotlay_sd)')
    ap.add_argument('--cells', help='comma list (default: all available)')
    ap.add_argument('--corners', default=','.join(ORDER))
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    ap.add_argument('--outdir', default=os.path.join(ROOT, 'lib'))
    ap.add_argument('--work', help='work folder (default build/char/lib, build/char/lib_<library> for another)')
    ap.add_argument('--verilog-dir', help='extra place for <cell>.v models (development stand-ins)')
    ap.add_argument('--method', default='fast', choices=sorted(methods.METHODS),
                    help='fast (default) or reference: the slow method kept to check the fast one '
                         '(rchar/method.py)')
    args = ap.parse_args(argv)
    t0 = time.time()
    if not args.work:
        args.work = os.path.join(ROOT, 'build', 'char', 'lib' + ('' if args.library == sources.STICK_LIBRARY
                                                                  else '_' + args.library))
    cells = args.cells.split(',') if args.cells else sources.available_cells(args.library)
    corners = args.corners.split(',')
    models, skipped = load_models(cells, args.work, args.verilog_dir)
    if not models:
        print('FAIL charlib: no cell to characterise')
        return 1
    print('charlib: %d cells (%s), corners %s, method %s, %d jobs in parallel' % (
        len(models), ' '.join(m.name for m in models), ' '.join(corners), args.method, args.jobs),
          file=sys.stderr)
    # combinational cells by rchar/characterise.py, sequential ones by rchar/sequential.py,
    # side by side: both pools share --jobs ngspice places (spice.set_slots), so that no core
    # waits for the end of one phase while the other has work
    spice.set_slots(args.jobs)
    seq = [m for m in models if m.kind == 'seq']
    seq_out = {}

    def run_seq():
        try:
            seq_out['res'] = sequential.characterise(seq, corners, os.path.abspath(args.work), args.jobs,
                                                     method=methods.by_name(args.method))
        except Exception as e:  # noqa: re-raised in the main thread
            seq_out['error'] = e
    th = threading.Thread(target=run_seq)
    if seq:
        th.start()
    try:
        res = ch.characterise([m for m in models if m.kind != 'seq'], corners, os.path.abspath(args.work),
                              args.jobs, method=methods.by_name(args.method))
    finally:
        if seq:
            th.join()
        spice.set_slots(None)
    if 'error' in seq_out:
        raise seq_out['error']
    res.update(seq_out.get('res', {}))
    write_libs(models, res, corners, args.outdir)
    times = {}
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
