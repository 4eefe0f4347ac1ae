#!/usr/bin/python3
"""Check (1): the committed Liberty equals a regenerated one.

  lib_diff.py --mode full            regenerate every cell at every Liberty corner; compare whole files
  lib_diff.py --mode fast [--cells]  regenerate a few cells (default rotlay_sc__inv_1,
                                     rotlay_sc__tap_1, rotlay_sc__lat_1); compare the library
                                     header and those cells' groups with the committed files
                                     (a sequential cell among them: the header holds the
                                     setup/hold template only where the run has one, and
                                     without lat_1 the header never matched)
  lib_diff.py --mode fast --sample N --seed S
                                     the --cells plus N more cells drawn from the library
                                     with the seed S (a score run by hand, not in the gate;
                                     nothing draws a seed from the commit or the date)
  lib_diff.py --compare A B          compare two files
Prints a unified diff (first lines) when they differ; exit 0 only when equal.
"""
import argparse
import difflib
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from rchar import liberty, sources  # noqa: E402
from rchar.corners import ORDER  # noqa: E402

ROOT = os.path.dirname(HERE)


def show_diff(a, b, na, nb, limit=40):
    d = list(difflib.unified_diff(a.splitlines(), b.splitlines(), na, nb, lineterm='', n=1))
    for line in d[:limit]:
        print(line)
    if len(d) > limit:
        print('... (%d more diff lines)' % (len(d) - limit))


def compare_text(a, b, na, nb):
    if a == b:
        print('PASS lib_diff %s == %s' % (na, nb))
        return True
    print('FAIL lib_diff %s != %s' % (na, nb))
    show_diff(a, b, na, nb)
    return False


def parts(text, cells):
    m = re.search(r'^\s*cell\s*\(', text, re.M)
    res = {'<header>': text[:m.start()] if m else text}
    for c in cells:
        mm = re.search(r'^\s*cell\s*\(\s*"%s"\s*\)' % re.escape(c), text, re.M)
        res[c] = text[mm.start():liberty._match_brace(text, mm.start())] if mm else '<missing>'
    return res


def fets_of(cell):
    """Transistor count of a cell from its hand CDL (the cost of characterising it)."""
    import glob
    for p in glob.glob(os.path.join(ROOT, 'cells', '*', cell + '.cdl')):
        return sum(1 for l in open(p) if l[:1].upper() in ('M', 'X'))
    return 0


def draw_cells(fixed, n, seed, budget=30):
    """fixed + up to n cells of the library (sticks in cells/) drawn with the seed, the
    drawn cells holding at most `budget` transistors together (a time bound for CI:
    characterising is roughly linear in the transistor count)."""
    import glob
    import random
    names = sorted(os.path.basename(p)[:-len('.stick')] for p in glob.glob(os.path.join(ROOT, 'cells', '*', '*.stick')))
    rest = [c for c in names if c not in fixed]
    random.Random(seed).shuffle(rest)
    pick, cost = [], 0
    for c in rest:
        if len(pick) == n:
            break
        if cost + fets_of(c) <= budget:
            pick.append(c)
            cost += fets_of(c)
    print('lib_diff: seed %s draws %s (%d transistors)' % (seed[:12], ', '.join(sorted(pick)), cost))
    return fixed + sorted(pick)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('--mode', choices=['full', 'fast'], default='fast')
    ap.add_argument('--library', default='rotlay_sc')
    ap.add_argument('--cells', help='fast mode (default <library>__inv_1,<library>__tap_1,<library>__lat_1)')
    ap.add_argument('--compare', nargs=2)
    ap.add_argument('--sample', type=int, default=0, help='N more cells drawn with --seed (fast mode)')
    ap.add_argument('--seed', help='seed of the draw (required with --sample)')
    ap.add_argument('--jobs', type=int, default=os.cpu_count())
    args = ap.parse_args()
    if args.sample and args.seed is None:
        ap.error('--sample draws its cells with --seed S: give the seed')
    if args.compare:
        a, b = args.compare
        return 0 if compare_text(open(a).read(), open(b).read(), a, b) else 1
    import charlib
    if not args.cells:
        args.cells = '%s__inv_1,%s__tap_1,%s__lat_1' % (args.library, args.library, args.library)
    committed = {c: os.path.join(ROOT, 'lib', '%s__%s.lib' % (args.library, c)) for c in ORDER}
    for c, p in committed.items():
        if not os.path.exists(p):
            print('FAIL lib_diff: %s missing' % p)
            return 1
    out = os.path.join(ROOT, 'build', 'char', 'regen_' + args.mode + ('' if args.library == 'rotlay_sc' else '_' + args.library))
    argv = ['--library', args.library, '--outdir', out, '--work', os.path.join(out, 'work'), '--jobs', str(args.jobs)]
    if args.mode == 'fast' and args.sample:
        args.cells = ','.join(draw_cells(args.cells.split(','), args.sample, args.seed))
    if args.mode == 'fast':
        print('lib_diff: regenerating %s' % args.cells)
        argv += ['--cells', args.cells]
    if charlib.main(argv) != 0:
        print('FAIL lib_diff: regeneration failed')
        return 1
    ok = True
    for c, p in committed.items():
        new = os.path.join(out, '%s__%s.lib' % (args.library, c))
        a, b = open(p).read(), open(new).read()
        if args.mode == 'full':
            ok &= compare_text(a, b, os.path.relpath(p, ROOT), os.path.relpath(new, ROOT))
        else:
            cells = args.cells.split(',')
            pa, pb = parts(a, cells), parts(b, cells)
            for k in ['<header>'] + cells:
                ok &= compare_text(pa[k], pb[k], '%s:%s' % (os.path.relpath(p, ROOT), k),
                                   '%s:%s' % (os.path.relpath(new, ROOT), k))
    print('%s lib_diff (%s)' % ('PASS' if ok else 'FAIL', args.mode))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
