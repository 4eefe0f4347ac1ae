#!/usr/bin/python3
"""The corner table tech/sky130/corners.txt, the one place the corners are written.

Python scripts import this module (sys.path gets flow/); shell, make and Tcl call it:

  flow/corners.py list [--use U]... [--field F[,F...]] [--sep S] [--table FILE]
      one corner per line (table order), fields separated by a tab (or S); --use keeps the
      corners that have every given use.  Fields: name short section temp vdd slew
      maxtr tscale uses.  Default field: name.
  flow/corners.py one USE [--field ...]       the single corner with USE (e.g. impl)
  flow/corners.py check [--table FILE]        parse and validate; prints the table
  flow/corners.py plan [--table FILE]         what every check does at which corner (dry run)

A bad table stops every caller with `file:line: message` and exit 2.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, 'tech', 'sky130', 'corners.txt')

COLUMNS = ('name', 'short', 'section', 'temp', 'vdd', 'slew', 'maxtr', 'tscale', 'uses')
USES = ('impl', 'liberty', 'func', 'macro-func', 'macro-liberty', 'setup', 'hold', 'delay', 'energy')
SECTIONS = ('tt', 'ss', 'ff', 'sf', 'fs')
# a use that needs another use at the same corner (the files it reads)
NEEDS = {'impl': ('liberty', 'macro-liberty'), 'setup': ('liberty', 'macro-liberty'),
         'hold': ('liberty', 'macro-liberty'), 'macro-liberty': ('liberty',)}
NAME_RE = re.compile(r'^([a-z]{2})_(n?)(\d+)C_(\d)v(\d\d)$')


class CornerError(Exception):
    """A bad line of the table; str() is `file:line: message`."""


class Corner:
    def __init__(self, name, short, section, temp, vdd, slew, maxtr, tscale, uses, where):
        self.name, self.short, self.section = name, short, section
        self.temp, self.vdd, self.slew, self.maxtr, self.tscale = temp, vdd, slew, maxtr, tscale
        self.uses = uses          # tuple, in the table's order
        self.where = where        # file:line, for messages of the scripts that use it

    def has(self, *uses):
        return all(u in self.uses for u in uses)

    def field(self, f):
        v = getattr(self, f)
        if f == 'uses':
            return ','.join(v)
        return ('%g' % v) if isinstance(v, float) else v

    def label(self):
        """Human label for report rows: 'ff 1.95 V -40 C'."""
        return '%s %g V %g C' % (self.short, self.vdd, self.temp)

    def __repr__(self):
        return 'Corner(%s)' % self.name


def _num(tok, what, where, lo=None):
    try:
        v = float(tok)
    except ValueError:
        raise CornerError('%s: %s %r is not a number' % (where, what, tok))
    if lo is not None and not v > lo:
        raise CornerError('%s: %s %s must be above %g' % (where, what, tok, lo))
    return v


def parse(text, path):
    """Corners of a table text, in order; raises CornerError on the first bad line."""
    rows, names, shorts = [], {}, {}
    for n, raw in enumerate(text.splitlines(), 1):
        where = '%s:%d' % (path, n)
        line = raw.split('#', 1)[0].split()
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise CornerError('%s: %d fields, expected %d (%s)' % (where, len(line), len(COLUMNS), ' '.join(COLUMNS)))
        name, short, section = line[:3]
        temp = _num(line[3], 'temperature', where)
        vdd = _num(line[4], 'supply', where, 0)
        slew = _num(line[5], 'largest slew', where, 0.01)
        maxtr = _num(line[6], 'max_transition', where, 0)
        tscale = _num(line[7], 'time scale', where, 0)
        uses = tuple(line[8].split(','))
        m = NAME_RE.match(name)
        if not m:
            raise CornerError('%s: corner name %r is not <section>_<temp>C_<v>v<mv> (e.g. ff_n40C_1v95)' % (where, name))
        if section not in SECTIONS:
            raise CornerError('%s: model section %r is not one of %s' % (where, section, ' '.join(SECTIONS)))
        ntemp = (-1 if m.group(2) else 1) * int(m.group(3))
        nvdd = int(m.group(4)) + int(m.group(5)) / 100.0
        if m.group(1) != section:
            raise CornerError('%s: name %s says section %s, the section column %s' % (where, name, m.group(1), section))
        if ntemp != temp:
            raise CornerError('%s: name %s says %d C, the temperature column %g' % (where, name, ntemp, temp))
        if abs(nvdd - vdd) > 1e-9:
            raise CornerError('%s: name %s says %.2f V, the supply column %g' % (where, name, nvdd, vdd))
        if not re.match(r'^[a-z][a-z0-9]*$', short):
            raise CornerError('%s: short name %r must be lower-case letters and digits' % (where, short))
        for u in uses:
            if u not in USES:
                raise CornerError('%s: unknown use %r (known: %s)' % (where, u, ' '.join(USES)))
        if len(set(uses)) != len(uses):
            raise CornerError('%s: a use is listed twice' % where)
        for u in uses:
            for need in NEEDS.get(u, ()):
                if need not in uses:
                    raise CornerError('%s: use %s needs %s at the same corner' % (where, u, need))
        if name in names:
            raise CornerError('%s: corner %s already on line %d' % (where, name, names[name]))
        if short in shorts:
            raise CornerError('%s: short name %s already on line %d' % (where, short, shorts[short]))
        names[name], shorts[short] = n, n
        rows.append(Corner(name, short, section, temp, vdd, slew, maxtr, tscale, uses, where))
    if not rows:
        raise CornerError('%s:1: no corners' % path)
    impl = [c for c in rows if 'impl' in c.uses]
    if len(impl) != 1:
        raise CornerError('%s: use impl on %d lines (%s), expected exactly one' % (
            impl[1].where if len(impl) > 1 else path + ':1', len(impl), ' '.join(c.name for c in impl)))
    return rows


_CACHE = {}


def load(path=TABLE):
    path = os.path.abspath(path)
    if path not in _CACHE:
        try:
            text = open(path).read()
        except OSError as e:
            raise CornerError('%s:1: %s' % (path, e.strerror))
        _CACHE[path] = parse(text, os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path)
    return _CACHE[path]


def corners(*uses, path=TABLE):
    """Corners that have every one of `uses`, in table order."""
    return [c for c in load(path) if c.has(*uses)]


def by_name(name, path=TABLE):
    for c in load(path):
        if c.name == name:
            return c
    raise KeyError('no corner %s in %s' % (name, path))


def by_short(short, path=TABLE):
    for c in load(path):
        if c.short == short:
            return c
    raise KeyError('no corner %s in %s' % (short, path))


def impl(path=TABLE):
    return corners('impl', path=path)[0]


def select(arg, use, path=TABLE):
    """A --corner argument: 'all' (every corner with `use`) or a comma list of short or full
    names; returns Corners, or raises KeyError naming the bad one."""
    pool = corners(use, path=path)
    if arg == 'all':
        return pool
    out = []
    for a in arg.split(','):
        hit = [c for c in pool if a in (c.short, c.name)]
        if not hit:
            raise KeyError('corner %r has no use %s in %s (corners: %s)' % (
                a, use, path if path != TABLE else 'tech/sky130/corners.txt', ' '.join(c.short for c in pool)))
        out.append(hit[0])
    return out


def or_exit(fn, *a, **k):
    """Call fn; on a bad table print `file:line: message` and exit 2 (for scripts)."""
    try:
        return fn(*a, **k)
    except CornerError as e:
        print(str(e), file=sys.stderr)
        sys.exit(2)


# ---------------------------------------------------------------------------- dry run
def plan(path=TABLE):
    """What each check does at which corner: the files and result lines it makes."""
    cs = load(path)
    sc = lambda c: 'lib/rotlay_sc__%s.lib' % c.name    # noqa: E731
    dp = lambda c: 'lib/rotlay_dp8__%s.lib' % c.name   # noqa: E731
    L = []
    for c in cs:
        L.append('corner %s (%s): .lib %s, %g C, %g V, slews 0.01..%g ns, max_transition %g ns, time scale %g'
                 % (c.name, c.short, c.section, c.temp, c.vdd, c.slew, c.maxtr, c.tscale))
    L.append('impl: synthesis and place-and-route on %s and %s' % (sc(impl(path)), dp(impl(path))))
    for u, what in (('liberty', lambda c: 'char/charlib.py -> %s (check_resim, lib_diff, sta_check)' % sc(c)),
                    ('func', lambda c: 'flow/func/check <cell> at %s -> build/func/<cell>/%s/' % (c.short, c.short)),
                    ('macro-func', lambda c: 'macro/func/check at %s' % c.short),
                    ('macro-liberty', lambda c: 'macro/char/mchar.py -> %s (check, sta_check)' % dp(c)),
                    ('setup', lambda c: 'block STA max and macro/use setup at %s' % c.short),
                    ('hold', lambda c: 'block STA min and macro/use hold at %s' % c.short),
                    ('delay', lambda c: 'compare sim/delay_%s.json (both sides), sta_%s.txt (baseline)' % (c.short, c.short)),
                    ('energy', lambda c: 'compare sim/energy_%s.json (both sides)' % c.short)):
        for c in corners(u, path=path):
            L.append('%-13s %s' % (u, what(c)))
    return L


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('cmd', choices=['list', 'one', 'check', 'plan'])
    ap.add_argument('use', nargs='?', help='for `one`: the use')
    ap.add_argument('--use', action='append', default=[], dest='uses')
    ap.add_argument('--field', default='name')
    ap.add_argument('--sep', default='\t', help='between fields (make wants one word per corner: --sep :)')
    ap.add_argument('--table', default=TABLE)
    a = ap.parse_args(argv)
    fields = a.field.split(',')
    for f in fields:
        if f not in COLUMNS:
            ap.error('unknown field %s (fields: %s)' % (f, ' '.join(COLUMNS)))
    for u in a.uses + ([a.use] if a.use else []):
        if u not in USES:
            ap.error('unknown use %s (uses: %s)' % (u, ' '.join(USES)))
    try:
        if a.cmd == 'check':
            for c in load(a.table):
                print('\t'.join(c.field(f) for f in COLUMNS))
        elif a.cmd == 'plan':
            print('\n'.join(plan(a.table)))
        else:
            if a.cmd == 'one':
                if not a.use:
                    ap.error('`one` needs a use')
                sel = corners(a.use, path=a.table)
                if len(sel) != 1:
                    print('%s: %d corners with use %s, expected one' % (a.table, len(sel), a.use), file=sys.stderr)
                    return 2
            else:
                sel = corners(*a.uses, path=a.table)
            for c in sel:
                print(a.sep.join(c.field(f) for f in fields))
    except CornerError as e:
        print(str(e), file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
