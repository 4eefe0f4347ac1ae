#!/usr/bin/python3
"""No script that the gate runs draws what it checks from the date, the clock or the commit.

  flow/seed_scan.py [--root DIR] [PATH...]

Scans the scripts under DIR (default: this repository; PATH: files or folders relative to it,
default the gate's folders: .ci flow char macro block compare tests and the Makefile) for a
reading of the date, the clock, the commit hash or the commit count that reaches a seed:

* Python (parsed with `ast`): a call of date.today, datetime.now/today/utcnow, time.time,
  time.time_ns, time.monotonic, time.perf_counter, time.localtime/gmtime/strftime, or a call
  with a 'rev-parse', 'rev-list', 'describe' or 'log' git argument, is a clock reading; a name
  assigned from an expression that holds one is tainted, and so is the call of a function that
  returns one.  A reading reaches a seed when a tainted expression is an argument of
  random.Random / random.seed / numpy's seed or default_rng, the value of a `seed=` or
  `random_state=` keyword, the default of an argparse option whose name holds 'seed', or the
  value assigned to a name that holds 'seed' or 'rng'.
* Shell, Make and Tcl (line by line): $(date ...), `date ...`, git rev-parse / rev-list, $RANDOM,
  $SRANDOM, $EPOCHSECONDS, [clock seconds|clicks|milliseconds] are readings; a variable assigned
  from one is tainted; a reading or a tainted variable on a line that names a seed (seed, SEED,
  srand) reaches it.

Timing lines and report headers may read the clock and the commit: only a reading that
reaches a seed is a finding.  Each finding is printed as `FILE:LINE: message`; exit 1 on a
finding, 2 when a file cannot be read or parsed or a PATH does not exist (a scan that cannot
run does not pass), 0 otherwise.
"""
import argparse
import ast
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = ['.ci', 'flow', 'char', 'macro', 'block', 'compare', 'tests', 'Makefile']
SKIP_DIRS = {'.git', 'build', '__pycache__'}

CLOCK_CALLS = ('date.today', 'datetime.now', 'datetime.today', 'datetime.utcnow', 'time.time', 'time.time_ns',
               'time.monotonic', 'time.perf_counter', 'time.localtime', 'time.gmtime', 'time.strftime')
GIT_WORDS = ('rev-parse', 'rev-list', 'describe', 'log')
SEED_CALLS = ('random.Random', 'random.seed', 'Random', 'seed', 'np.random.seed', 'numpy.random.seed',
              'np.random.default_rng', 'numpy.random.default_rng', 'default_rng', 'np.random.RandomState',
              'numpy.random.RandomState')
SEED_NAME = re.compile(r'seed|rng', re.I)

SH_READ = re.compile(r'\$\(\s*date\b|`\s*date\b|\$\$\(\s*date\b|\bgit\b[^\n]*\b(rev-parse|rev-list|describe)\b|'
                     r'\$\{?S?RANDOM\b|\$\{?EPOCHSECONDS\b|\[\s*clock\s+(seconds|clicks|milliseconds)\b')
SH_ASSIGN = re.compile(r'^\s*(?:export\s+|local\s+|set\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(?::?=|\s)')
SH_SEED = re.compile(r'seed|srand', re.I)


class Unreadable(Exception):
    pass


def dotted(node):
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        base = dotted(node.value)
        return (base + '.' + node.attr) if base else node.attr
    return ''


def is_reading(node, funcs, module=''):
    """A call that reads the clock or the commit, or of a function that returns such a value:
    funcs holds (file's module name, function name); a bare call is one of this file's, a
    call X.f one of module X's."""
    if not isinstance(node, ast.Call):
        return False
    name = dotted(node.func)
    if any(name == c or name.endswith('.' + c) for c in CLOCK_CALLS):
        return True
    parts = name.split('.')
    if (module if len(parts) == 1 else parts[-2], parts[-1]) in funcs:
        return True
    strings = [n.value for a in node.args for n in ast.walk(a) if isinstance(n, ast.Constant) and isinstance(n.value, str)]
    return 'git' in strings and any(w in strings for w in GIT_WORDS)


def tainted(expr, names, funcs, module=''):
    """The expression holds a reading, but for a difference of two readings (an elapsed time,
    `time.time() - t0`: a duration to print, not a date)."""
    if isinstance(expr, ast.BinOp) and isinstance(expr.op, ast.Sub) and \
            tainted(expr.left, names, funcs, module) and tainted(expr.right, names, funcs, module):
        return False
    if is_reading(expr, funcs, module) or (isinstance(expr, ast.Name) and expr.id in names):
        return True
    return any(tainted(c, names, funcs, module) for c in ast.iter_child_nodes(expr))


def targets_of(node):
    if isinstance(node, ast.Assign):
        return [t for tgt in node.targets for t in ast.walk(tgt) if isinstance(t, ast.Name)], node.value
    if isinstance(node, (ast.AugAssign, ast.AnnAssign)) and node.value is not None:
        return [t for t in ast.walk(node.target) if isinstance(t, ast.Name)], node.value
    return [], None


def scope_nodes(scope):
    """The nodes of one scope (a module or a function), not those of the functions inside it."""
    out, todo = [], list(ast.iter_child_nodes(scope))
    while todo:
        n = todo.pop()
        out.append(n)
        if not isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda, ast.ClassDef)):
            todo.extend(ast.iter_child_nodes(n))
    return out


def scopes(tree):
    return [tree] + [n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))]


def parse(text, path):
    try:
        return ast.parse(text, filename=path)
    except SyntaxError as e:
        raise Unreadable('%s:%s: cannot parse: %s' % (path, e.lineno, e.msg))


def scope_taint(scope, start, funcs, mod):
    """The names of one scope that hold a reading (to a fixed point: it may pass through several)."""
    names = set(start)
    nodes = scope_nodes(scope)
    while True:
        n0 = len(names)
        for node in nodes:
            tg, value = targets_of(node)
            if value is not None and tainted(value, names, funcs, mod):
                names.update(t.id for t in tg)
        if len(names) == n0:
            return names


def reading_functions(files):
    """(module, name) of the functions, in every file scanned [(module, tree)], that return a
    reading."""
    funcs = set()
    while True:
        n0 = len(funcs)
        for mod, tree in files:
            top = scope_taint(tree, (), funcs, mod)
            for f in scopes(tree)[1:]:
                names = scope_taint(f, top, funcs, mod)
                if any(isinstance(r, ast.Return) and r.value is not None and tainted(r.value, names, funcs, mod)
                       for r in scope_nodes(f)):
                    funcs.add((mod, f.name))
        if len(funcs) == n0:
            return funcs


def scan_python(tree, funcs, mod):
    found = []
    top = scope_taint(tree, (), funcs, mod)
    for scope in scopes(tree):
        names = top if scope is tree else scope_taint(scope, top, funcs, mod)

        def t(x):
            return tainted(x, names, funcs, mod)
        for node in scope_nodes(scope):
            if isinstance(node, ast.Call):
                name = dotted(node.func)
                if any(name == c or name.endswith('.' + c) for c in SEED_CALLS):
                    if any(t(a) for a in node.args):
                        found.append((node.lineno, 'the clock or the commit seeds %s()' % name))
                for kw in node.keywords:
                    if kw.arg in ('seed', 'random_state') and t(kw.value):
                        found.append((node.lineno, 'the clock or the commit is the %s= of %s()' % (kw.arg, name)))
                if name.endswith('add_argument') and any(isinstance(a, ast.Constant) and isinstance(a.value, str) and
                                                         'seed' in a.value.lower() for a in node.args):
                    for kw in node.keywords:
                        if kw.arg == 'default' and t(kw.value):
                            found.append((node.lineno, 'the default of a seed option reads the clock or the commit'))
            tg, value = targets_of(node)
            if value is not None and any(SEED_NAME.search(x.id) for x in tg) and t(value):
                found.append((node.lineno, 'a seed (%s) is assigned from the clock or the commit' %
                              ', '.join(x.id for x in tg if SEED_NAME.search(x.id))))
    return sorted(set(found))


def scan_lines(text):
    """Shell, Make, Tcl: readings, tainted variables, seed lines."""
    found, names = [], set()
    lines = text.splitlines()
    for _ in range(5):
        for line in lines:
            code = line.split('#', 1)[0] if not line.lstrip().startswith('#!') else ''
            m = SH_ASSIGN.match(code)
            if m and (SH_READ.search(code) or any(re.search(r'\$\$?\{?\(?%s\b' % re.escape(n), code) for n in names)):
                names.add(m.group(1))
    for n, line in enumerate(lines, 1):
        code = line.split('#', 1)[0]
        if not SH_SEED.search(code):
            continue
        if SH_READ.search(code) or any(re.search(r'\$\$?\{?\(?%s\b' % re.escape(v), code) for v in names):
            found.append((n, 'a seed on this line reads the clock or the commit'))
    return found


def kind(path):
    base = os.path.basename(path)
    ext = os.path.splitext(base)[1]
    if ext == '.py':
        return 'python'
    if ext in ('.sh', '.tcl', '.mk', '.bash') or base == 'Makefile' or base.startswith('Makefile.'):
        return 'lines'
    if ext:
        return None
    try:
        with open(path, 'rb') as f:
            first = f.readline(200)
    except OSError as e:
        raise Unreadable('%s: %s' % (path, e.strerror))
    if first.startswith(b'#!'):
        return 'python' if b'python' in first else 'lines'
    return None


def files_of(root, paths):
    out = []
    for p in paths:
        full = os.path.join(root, p)
        if os.path.isfile(full):
            out.append(full)
        elif os.path.isdir(full):
            for d, dirs, fs in os.walk(full):
                dirs[:] = sorted(x for x in dirs if x not in SKIP_DIRS)
                out += [os.path.join(d, f) for f in sorted(fs)]
        else:
            raise Unreadable('%s: no such file or folder' % p)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('paths', nargs='*')
    ap.add_argument('--root', default=ROOT)
    args = ap.parse_args(argv)
    findings, scanned, texts = [], 0, []
    try:
        for path in files_of(args.root, args.paths or DEFAULT):
            k = kind(path)
            if k is None:
                continue
            rel = os.path.relpath(path, args.root)
            try:
                with open(path, encoding='utf-8') as f:
                    text = f.read()
            except (OSError, UnicodeDecodeError) as e:
                raise Unreadable('%s: cannot read: %s' % (rel, e))
            texts.append((rel, k, parse(text, rel) if k == 'python' else text))
        scanned = len(texts)
        # a function that returns a reading, in any file, taints its calls in every file
        mods = [(os.path.splitext(os.path.basename(rel))[0], t) for rel, k, t in texts if k == 'python']
        funcs = reading_functions(mods)
        for rel, k, t in texts:
            if k == 'python':
                hits = scan_python(t, funcs, os.path.splitext(os.path.basename(rel))[0])
            else:
                hits = scan_lines(t)
            findings += ['%s:%d: %s' % (rel, n, msg) for n, msg in hits]
    except Unreadable as e:
        print('FAIL seed-scan: %s' % e)
        return 2
    for f in findings:
        print('FAIL seed-scan: %s' % f)
    if not scanned:
        print('FAIL seed-scan: no script found')
        return 2
    print('%s seed-scan: %d scripts, %d readings of the date, the clock or the commit that reach a seed' % (
        'FAIL' if findings else 'PASS', scanned, len(findings)))
    return 1 if findings else 0


if __name__ == '__main__':
    sys.exit(main())
