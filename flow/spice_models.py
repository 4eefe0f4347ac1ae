#!/usr/bin/python3
"""The kit's device models of one corner section as one plain file, for every ngspice bench.

ngspice takes about 5.6 s to read `.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
tt` and 0.2 s to read the same section written out as one file: the section's `.include`s
resolved recursively (relative to the including file, as ngspice does), in order, nothing
else changed.  The simulation results are the same to the bit (`check` below proves it per
section).  The file is made at run time under build/models/ (never committed) and made again
when any kit file it was made from, or this script, changes.

  model_line(section)   the netlist line every bench writes instead of `.lib ... <section>`
  flat(section)         the path of the flattened file (made or refreshed first)

  flow/spice_models.py path SECTION...      make (if needed) and print the path(s)
  flow/spice_models.py check [SECTION...]   a bench with `.lib` and with the flattened file
                                            must give bit-identical raw data, and a damaged
                                            copy of the flattened file must change it
                                            (default: every section of tech/sky130/corners.txt)
"""
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # flow/modeltrim.py
OUTDIR = os.path.join(ROOT, 'build', 'models')
INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+("?)([^"\s]+)\1\s*$', re.I)
LIB = re.compile(r'^\s*\.lib\s+("?)([^"\s]+)\1\s+(\S+)\s*$', re.I)
SECTION = re.compile(r'^\s*\.lib\s+(\S+)\s*$', re.I)
ENDL = re.compile(r'^\s*\.endl\b', re.I)


class ModelError(Exception):
    """A kit file that cannot be flattened; str() is `file:line: message`."""


def pdk():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise ModelError('PDK_ROOT is not set: the kit is read from $PDK_ROOT/sky130A')
    return os.path.join(root, 'sky130A')


def combined():
    """The kit's combined model library (what benches used to name in `.lib`)."""
    return os.path.join(pdk(), 'libs.tech', 'combined', 'sky130.lib.spice')


def spinit():
    """The kit's ngspice start-up file (copied to .spiceinit in every run directory)."""
    return os.path.join(pdk(), 'libs.tech', 'combined', 'spinit')


def _read(path, where):
    try:
        with open(path, errors='replace') as f:
            return f.read().splitlines()
    except OSError as e:
        raise ModelError('%s: cannot read %s: %s' % (where, path, e.strerror))


def _section(path, name, where):
    """(first line number, lines) of section `name` of a .lib file."""
    lines = _read(path, where)
    for n, l in enumerate(lines):
        m = SECTION.match(l)
        if m and m.group(1).lower() == name.lower():
            for k in range(n + 1, len(lines)):
                if ENDL.match(lines[k]):
                    return n + 2, lines[n + 1:k]
            raise ModelError('%s:%d: section %s has no .endl' % (path, n + 1, name))
    raise ModelError('%s: no section %s in %s' % (where, name, path))


def _expand(path, first, lines, out, deps, stack):
    """Append lines to out, every include replaced by the file's own expansion."""
    for n, l in enumerate(lines, first):
        where = '%s:%d' % (path, n)
        m = INCLUDE.match(l)
        lm = LIB.match(l)
        if m:
            sub = os.path.normpath(os.path.join(os.path.dirname(path), m.group(2)))
            if sub in stack:
                raise ModelError('%s: include loop through %s' % (where, sub))
            deps.append(sub)
            out.append('* ---- begin %s' % _portable(sub))
            _expand(sub, 1, _read(sub, where), out, deps, stack + [sub])
            out.append('* ---- end %s' % _portable(sub))
        elif lm:
            sub = os.path.normpath(os.path.join(os.path.dirname(path), lm.group(2)))
            deps.append(sub)
            f0, body = _section(sub, lm.group(3), where)
            out.append('* ---- begin %s section %s' % (_portable(sub), lm.group(3)))
            _expand(sub, f0, body, out, deps, stack + [sub])
            out.append('* ---- end %s section %s' % (_portable(sub), lm.group(3)))
        elif re.match(r'^\s*\.(endl|end)\b', l, re.I):
            raise ModelError('%s: %s inside an included file is not supported' % (where, l.strip()))
        else:
            out.append(l)


def _portable(path):
    root = os.environ.get('PDK_ROOT', '')
    return '$PDK_ROOT' + path[len(root):] if root and path.startswith(root + os.sep) else path


def _stamp(paths):
    """What decides staleness: every file read (size, mtime) and this script's own text."""
    me = hashlib.sha1(open(os.path.abspath(__file__), 'rb').read()).hexdigest()
    files = []
    for p in paths:
        try:
            st = os.stat(p)
            files.append([p, st.st_size, st.st_mtime_ns])
        except OSError:
            files.append([p, None, None])
    return dict(script=me, files=files)


def flatten(section, out_path, top=None):
    """Write the flattened section of `top` (default: the kit's combined library) to
    out_path; returns the list of files read."""
    top = top or combined()
    first, body = _section(top, section, top)
    lines = ['* sky130A model section %s, flattened by flow/spice_models.py from' % section,
             '* $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (every .include resolved in order).',
             '* Generated at run time; never committed, never edited.']
    deps = [top]
    _expand(top, first, body, lines, deps, [top])
    tmp = tempfile.NamedTemporaryFile('w', dir=os.path.dirname(out_path), delete=False,
                                      prefix='.tmp_', suffix='.spice')
    with tmp:
        tmp.write('\n'.join(lines) + '\n')
    os.replace(tmp.name, out_path)
    return deps


def flat(section, outdir=OUTDIR):
    """Path of the flattened model file of `section`, made or refreshed under a lock (many
    benches start at once)."""
    if not re.match(r'^[A-Za-z0-9_]+$', section):
        raise ModelError('<section>: bad model section name %r' % section)
    os.makedirs(outdir, exist_ok=True)
    path = os.path.join(outdir, 'sky130A_%s.spice' % section)
    stampf = path + '.stamp'
    with open(os.path.join(outdir, '.lock'), 'w') as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            old = json.load(open(stampf))
        except (OSError, ValueError):
            old = None
        if old is None or not os.path.exists(path) or _stamp([f[0] for f in old['files']]) != old:
            deps = flatten(section, path)
            with open(stampf + '.tmp', 'w') as f:
                json.dump(_stamp(deps), f)
            os.replace(stampf + '.tmp', stampf)
    return path


_PARSED = {}   # flattened file path -> (stamp, modeltrim.Models): one parse per process
_LEAN = {}     # (path, cut text id) -> the lean file written


def lean(section, netlist, outdir=OUTDIR):
    """Path of the flattened models of `section` cut to what `netlist` (the text of every
    netlist line the bench holds: its own and its DUT's) uses (flow/modeltrim.py): ngspice
    parses 0.3 MB instead of 2.9 MB, 0.08 s instead of 0.5 s of CPU per run, with results
    the same to the bit.  Files are named by their content, so benches share them."""
    import modeltrim
    path = flat(section, outdir)
    st = os.stat(path)
    key = (st.st_size, st.st_mtime_ns)
    if path not in _PARSED or _PARSED[path][0] != key:
        with open(path) as f:
            try:
                _PARSED[path] = (key, modeltrim.Models(f.read(), path))
            except ValueError as e:
                raise ModelError(str(e))
    text = _PARSED[path][1].cut(netlist)
    if (path, id(text)) in _LEAN:
        return _LEAN[(path, id(text))][1]
    digest = hashlib.sha1(text.encode()).hexdigest()[:16]
    out = os.path.join(outdir, 'sky130A_%s.lean_%s.spice' % (section, digest))
    if not os.path.exists(out):
        tmp = tempfile.NamedTemporaryFile('w', dir=outdir, delete=False, prefix='.tmp_', suffix='.spice')
        with tmp:
            tmp.write(text)
        os.replace(tmp.name, out)
    _LEAN[(path, id(text))] = (text, out)    # the text kept: its id stays its own
    return out


def model_line(section, netlist=None):
    """The line a bench writes for the models of `section`; given the text of the bench's
    netlist (with its DUT), the models cut to what it uses (lean)."""
    return '.include "%s"' % (flat(section) if netlist is None else lean(section, netlist))


def lib_line(section):
    """The kit's own form (the slow reference, used by `check` only)."""
    return '.lib "%s" %s' % (combined(), section)


# ------------------------------------------------------------------ check
def _bench(models_line, temp, vdd):
    """An inverter and a nand2 of the kit's devices (the two our cells use): a transient of
    both edges and a DC sweep; every node and supply current is saved."""
    return '\n'.join([
        '* flow/spice_models.py check bench',
        models_line,
        '.temp %g' % temp,
        '.option nomod nopage',
        'Vdd vdd 0 %g' % vdd,
        'Vin in 0 PWL(0 0 0.1n 0 0.2n %g 1.2n %g 1.3n 0)' % (vdd, vdd),
        'Xp1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15',
        'Xn1 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15',
        'Xp2 y out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15',
        'Xp3 y in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15',
        'Xn2 y out m 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15',
        'Xn3 m in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15',
        'Cl out 0 5f',
        'Cy y 0 2f',
        '.control',
        'tran 2p 2.5n',
        'write tran.raw all',
        'dc Vin 0 %g %g' % (vdd, vdd / 36),
        'write dc.raw all',
        'quit',
        '.endc',
        '.end']) + '\n'


def _run(deck, wd):
    sys.path.insert(0, os.path.join(ROOT, 'char'))
    from rchar.spice import read_raw
    os.makedirs(wd, exist_ok=True)
    with open(spinit()) as f, open(os.path.join(wd, '.spiceinit'), 'w') as g:
        g.write(f.read())
    with open(os.path.join(wd, 'deck.cir'), 'w') as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE')
    import time
    t0 = time.time()
    r = subprocess.run(['ngspice', '-b', 'deck.cir'], cwd=wd, capture_output=True, text=True, env=env)
    dt = time.time() - t0
    if r.returncode or not os.path.exists(os.path.join(wd, 'dc.raw')):
        raise ModelError('%s: ngspice failed (rc %d): %s' % (os.path.join(wd, 'deck.cir'), r.returncode,
                                                             (r.stdout + r.stderr)[-400:]))
    return {k: read_raw(os.path.join(wd, k + '.raw')) for k in ('tran', 'dc')}, dt


def _differences(a, b):
    """Names of the arrays that are not identical to the bit (and the largest difference)."""
    diff = []
    for an in ('tran', 'dc'):
        if set(a[an]) != set(b[an]):
            diff.append('%s: different vectors' % an)
            continue
        for k in sorted(a[an]):
            x, y = a[an][k], b[an][k]
            if x.shape != y.shape:
                diff.append('%s %s: %d points against %d' % (an, k, len(x), len(y)))
            elif (x != y).any():
                diff.append('%s %s: largest difference %.3g' % (an, k, float(abs(x - y).max())))
    return diff


def _damage(path, out):
    """A copy of the flattened file with vth0 of every nfet_01v8 bin (nshort_model.*) raised by
    10 mV: what a flattening that dropped or mixed up one kit file would do to the devices."""
    lines = open(path).read().splitlines()
    model = ''
    n = 0
    for k, l in enumerate(lines):
        m = re.match(r'^\.model\s+(\S+)', l, re.I)
        if m:
            model = m.group(1).lower()
        elif model.startswith('nshort_model.'):
            m = re.search(r'\bvth0\s*=\s*([-+0-9.eE]+)', l)
            if m:
                lines[k] = l[:m.start(1)] + repr(float(m.group(1)) + 0.01) + l[m.end(1):]
                n += 1
                model = ''
    if not n:
        raise ModelError('%s: no nfet_01v8 (nshort_model) vth0 to damage' % path)
    with open(out, 'w') as f:
        f.write('\n'.join(lines) + '\n')
    return n


def _drop_bin(path, out, length):
    """A copy of a model file without the binned cards whose [lmin, lmax] holds `length` (m)."""
    import modeltrim
    kept, n = [], 0
    for _, entry in modeltrim._logical(open(path).read().splitlines(keepends=True)):
        rng = modeltrim.MODEL.match(entry[0]) and modeltrim._bin_range(''.join(entry))
        if rng and rng[0] <= length <= rng[1]:
            n += 1
            continue
        kept.extend(entry)
    with open(out, 'w') as f:
        f.write(''.join(kept))
    return n


def check(sections, work):
    sys.path.insert(0, os.path.join(ROOT, 'flow'))
    import corners as cornertab
    table = cornertab.or_exit(cornertab.load)
    ok = True
    for sec in sections:
        c = [x for x in table if x.section == sec][0]
        path = flat(sec)
        ref, t_lib = _run(_bench(lib_line(sec), c.temp, c.vdd), os.path.join(work, sec, 'lib'))
        new, t_flat = _run(_bench('.include "%s"' % path, c.temp, c.vdd), os.path.join(work, sec, 'flat'))
        d = _differences(ref, new)
        ntran = len(ref['tran']['time'])
        print('%s models %s: `.lib` (%.1f s) and the flattened file (%.1f s) give %s (%d transient '
              'points, %d vectors)' % ('PASS' if not d else 'FAIL', sec, t_lib, t_flat,
                                       'bit-identical results' if not d else 'different results: ' + '; '.join(d[:4]),
                                       ntran, len(ref['tran'])))
        ok &= not d
        bench = _bench('', c.temp, c.vdd)
        lpath = lean(sec, bench)
        cut, t_lean = _run(_bench('.include "%s"' % lpath, c.temp, c.vdd), os.path.join(work, sec, 'lean'))
        d = _differences(ref, cut)
        print('%s models %s: the models cut to the bench (%d of %d bytes, %.2f s) give %s' % (
            'PASS' if not d else 'FAIL', sec, os.path.getsize(lpath), os.path.getsize(path), t_lean,
            'bit-identical results' if not d else 'different results: ' + '; '.join(d[:4])))
        ok &= not d
        # a cut that drops a bin an instance needs must stop ngspice, never pick another bin
        nopath = os.path.join(work, sec, 'lean_damaged.spice')
        nbin = _drop_bin(lpath, nopath, 0.15e-6)
        try:
            _run(_bench('.include "%s"' % nopath, c.temp, c.vdd), os.path.join(work, sec, 'lean_damaged'))
            print('FAIL models %s: the cut models without the L = 0.15 bins (%d dropped) ran' % (sec, nbin))
            ok = False
        except ModelError:
            print('PASS models %s: the cut models without the L = 0.15 bins (%d dropped) stop ngspice' % (sec, nbin))
        dpath = os.path.join(work, sec, 'damaged.spice')
        nb = _damage(path, dpath)
        bad, _ = _run(_bench('.include "%s"' % dpath, c.temp, c.vdd), os.path.join(work, sec, 'damaged'))
        dd = _differences(ref, bad)
        print('%s models %s damaged (nfet_01v8 vth0 +10 mV in %d bins): %s' % (
            'PASS' if dd else 'FAIL', sec, nb, ('caught: ' + dd[0]) if dd else 'NOT caught'))
        ok &= bool(dd)
    print('%s models: %s' % ('PASS' if ok else 'FAIL', ', '.join(sections)))
    return ok


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('what', choices=['path', 'check'])
    ap.add_argument('sections', nargs='*')
    ap.add_argument('--work', default=os.path.join(ROOT, 'build', 'models', 'check'))
    args = ap.parse_args(argv)
    try:
        if args.what == 'path':
            if not args.sections:
                raise ModelError('<command line>:2: no section given')
            for s in args.sections:
                print(flat(s))
            return 0
        sections = args.sections
        if not sections:
            sys.path.insert(0, os.path.join(ROOT, 'flow'))
            import corners as cornertab
            sections = []
            for c in cornertab.or_exit(cornertab.load):
                if c.section not in sections:
                    sections.append(c.section)
        return 0 if check(sections, args.work) else 1
    except ModelError as e:
        print(e, file=sys.stderr)
        return 2


if __name__ == '__main__':
    sys.exit(main())
