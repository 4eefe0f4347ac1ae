"""A small Liberty reader: enough to read the kit's libraries and our own.

Only the library header and the cells asked for are parsed (the kit files are
13 MB); cells are located by text search and brace matching.
"""
import re

# The state groups of a sequential cell (Liberty syntax; the flip-flop group's name is not
# a process corner: flow/corners_check.py lets this file spell it)
FF_GROUP = 'ff'
LATCH_GROUP = 'latch'

_TOK = re.compile(r'''
    (?P<ws>\s+|\\\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<str>"(?:[^"\\]|\\.|\\\n)*") |
    (?P<punct>[{}();:,]) |
    (?P<word>[^\s{}();:,"]+)
''', re.S | re.X)


class Group:
    def __init__(self, gtype, args):
        self.type = gtype
        self.args = args          # list of str
        self.attrs = {}           # simple attributes name -> str
        self.complex = []         # (name, [args])
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ''

    def sub(self, gtype, name=None):
        return [g for g in self.groups
                if g.type == gtype and (name is None or g.name == name)]

    def first(self, gtype, name=None):
        s = self.sub(gtype, name)
        return s[0] if s else None

    def cx(self, name):
        for n, a in self.complex:
            if n == name:
                return a
        return None

    def __repr__(self):
        return 'Group(%s %s)' % (self.type, self.args)


def _tokens(text):
    for m in _TOK.finditer(text):
        k = m.lastgroup
        if k in ('ws', 'comment'):
            continue
        v = m.group(k)
        if k == 'str':
            v = v[1:-1].replace('\\\n', '')
            yield ('s', v)
        elif k == 'punct':
            yield ('p', v)
        else:
            yield ('w', v)


def parse(text):
    """Parse text holding one or more top-level groups; returns a list."""
    toks = list(_tokens(text))
    pos = 0

    def body(g):
        nonlocal pos
        while True:
            t = toks[pos]
            if t == ('p', '}'):
                pos += 1
                return
            name = t[1]
            pos += 1
            t = toks[pos]
            if t == ('p', ':'):
                pos += 1
                vals = []
                while toks[pos] != ('p', ';') and toks[pos] != ('p', '}'):
                    vals.append(toks[pos][1])
                    pos += 1
                if toks[pos] == ('p', ';'):
                    pos += 1
                g.attrs[name] = ' '.join(vals)
            elif t == ('p', '('):
                pos += 1
                args = []
                while toks[pos] != ('p', ')'):
                    if toks[pos] != ('p', ','):
                        args.append(toks[pos][1])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == ('p', '{'):
                    pos += 1
                    child = Group(name, args)
                    body(child)
                    g.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ('p', ';'):
                        pos += 1
                    g.complex.append((name, args))
            else:
                raise ValueError('liberty parse error near %r' % (toks[pos - 2:pos + 3],))

    root = Group('<root>', [])
    toks.append(('p', '}'))
    body(root)
    return root.groups


def _match_brace(text, start):
    depth = 0
    i = text.index('{', start)
    n = len(text)
    while i < n:
        c = text[i]
        if c == '{':
            depth += 1
        elif c == '}':
            depth -= 1
            if depth == 0:
                return i + 1
        elif c == '"':
            i = text.index('"', i + 1)
        elif c == '/' and text.startswith('/*', i):
            i = text.index('*/', i) + 1
        i += 1
    raise ValueError('unbalanced braces')


class Library:
    """Header attributes + lazily parsed cells of one Liberty file."""

    def __init__(self, path):
        self.path = path
        with open(path) as f:
            self.text = f.read()
        first = re.search(r'^\s*cell\s*\(', self.text, re.M)
        hdr = self.text[:first.start()] if first else self.text
        # parse the header as a group with its body closed artificially
        self.header = parse(hdr + '\n}')[0]
        self._cells = {}

    def cell_names(self):
        return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', self.text, re.M)

    def cell(self, name):
        if name not in self._cells:
            m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(name), self.text, re.M)
            if not m:
                raise KeyError(name)
            end = _match_brace(self.text, m.start())
            self._cells[name] = parse(self.text[m.start():end])[0]
        return self._cells[name]


def floats(s):
    return [float(x) for x in re.split(r'[,\s]+', s.strip()) if x]


def table(g):
    """A lookup-table group -> (index_1, index_2, values 2-D list)."""
    i1 = g.cx('index_1')
    i2 = g.cx('index_2')
    vals = g.cx('values')
    rows = [floats(v) for v in vals]
    return (floats(i1[0]) if i1 else None,
            floats(i2[0]) if i2 else None,
            rows)
