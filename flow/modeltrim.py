"""The kit's flattened models of one corner (flow/spice_models.py) cut to what a netlist uses.

Why: ngspice parses and sets up every model of the file in every run; the flattened file of
a corner holds 545 models in 221 device subcircuits and 318 parameters, of which a cell of
ours uses two devices at one gate length.  Parsing took 0.45-0.6 s of CPU per run, more than
most benches simulate, and the gate starts some 3000 runs.

trim(models, netlist) keeps, in their order and unchanged:
  * every top-level line that is not a `.param`, a `.model` or inside a `.subckt` block
    (options, comments, blank lines);
  * each `.subckt ... .ends` block, top-level `.model` card and `.param` line that the
    netlist names, or that a kept block, card or parameter names (the closure);
  * inside a kept block, a binned model card (`.model NAME.N`, BSIM binning) only where its
    [lmin, lmax] holds a gate length of an instance in the netlist (times the file's
    `.option scale`); every card when a length cannot be read as a number.
A device so sees the same text: the results are the same to the bit (flow/spice_models.py
check runs a bench on both).  A card wrongly dropped cannot pass silently: ngspice stops
with "could not find a valid modelname" when no bin holds an instance.
"""
import re

SUBCKT = re.compile(r'^\s*\.subckt\s+(\S+)', re.I)
ENDS = re.compile(r'^\s*\.ends\b', re.I)
MODEL = re.compile(r'^\s*\.model\s+(\S+)', re.I)
PARAM = re.compile(r'^\s*\.param\b', re.I)
OPTION_SCALE = re.compile(r'^\s*\.options?\b.*\bscale\s*=\s*(\S+)', re.I)
IDENT = re.compile(r'[A-Za-z_][\w.]*')
SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'mil': 25.4e-6, 'u': 1e-6,
          'n': 1e-9, 'p': 1e-12, 'f': 1e-15}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$', re.I)


def _logical(lines):
    """(line number, [line and its '+' continuations]) entries.  As in ngspice, a '+' line
    continues the last line that is not a comment or blank: the comments and blank lines
    between them belong to that entry (the kit has commented lines inside model cards)."""
    out, last = [], None      # last: index in out of the last statement
    for n, line in enumerate(lines, 1):
        if line.startswith('+') and last is not None:
            for _, more in out[last + 1:]:
                out[last][1].extend(more)
            del out[last + 1:]
            out[last][1].append(line)
            continue
        out.append((n, [line]))
        if line.strip() and not line.lstrip().startswith('*'):
            last = len(out) - 1
    return out


def _words(text):
    """Identifiers of a text, lower case; a binned model name also as its base (a.1 -> a)."""
    out = set()
    for w in IDENT.findall(text.lower()):
        out.add(w)
        if '.' in w:
            out.update(w.split('.'))
    return out


def spice_number(text):
    """A SPICE number with its scale suffix (150000u -> 0.15), or None."""
    m = NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get((m.group(2) or '').lower(), 1.0)


def blocks(text, name='model file'):
    """[(name or None, [lines])]: the file as top-level logical lines and subcircuit blocks; a
    nested or unclosed .subckt is a ValueError `name:line: message` (the kit's files have none)."""
    out, cur, start = [], None, 0
    for n, entry in _logical(text.splitlines(keepends=True)):
        m = SUBCKT.match(entry[0])
        if m and cur is not None:
            raise ValueError('%s:%d: .subckt %s inside .subckt %s (line %d)' % (name, n, m.group(1), cur[0], start))
        if m:
            cur, start = (m.group(1).lower(), list(entry)), n
            continue
        if cur is not None:
            cur[1].extend(entry)
            if ENDS.match(entry[0]):
                out.append(cur)
                cur = None
            continue
        out.append((None, entry))
    if cur is not None:
        raise ValueError('%s:%d: .subckt %s without .ends' % (name, start, cur[0]))
    return out


def _param_names(text):
    """The names a `.param` line defines (the words before '=' outside braces)."""
    flat = re.sub(r'\{[^}]*\}', ' ', ' '.join(l.lstrip('+') for l in text.splitlines()))
    flat = re.sub(r'^\s*\.param\b', ' ', flat, flags=re.I)
    return {n.lower() for n in re.findall(r'([A-Za-z_]\w*)\s*=', flat)}


def gate_lengths(netlist_text, devices):
    """Gate lengths (the netlist's unit) of every instance of `devices`; None when one of
    them has no plain numeric l=."""
    lengths = set()
    for _, entry in _logical(netlist_text.splitlines()):
        line = ' '.join(l.lstrip('+') for l in entry)
        if not line[:1].isalpha() or line[:1] in '.*':
            continue
        words = line.lower().split()
        if not any(w in devices for w in words[1:]):
            continue
        m = re.search(r'\bl\s*=\s*(\S+)', line, re.I)
        v = spice_number(m.group(1)) if m else None
        if v is None:
            return None
        lengths.add(v)
    return lengths


def _bin_range(card):
    """(lmin, lmax) of a model card's text, or None."""
    got = {}
    for key in ('lmin', 'lmax'):
        m = re.search(r'\b%s\s*=\s*(\S+)' % key, card, re.I)
        v = spice_number(m.group(1)) if m else None
        if v is None:
            return None
        got[key] = v
    return got['lmin'], got['lmax']


def _trim_bins(lines, lengths, scale):
    """A kept subckt block without the binned cards that hold none of the lengths."""
    out, dropped = [], 0
    for _, entry in _logical(lines):
        m = MODEL.match(entry[0])
        if m and re.search(r'\.\d+$', m.group(1)) and lengths is not None and scale:
            rng = _bin_range(''.join(entry))
            if rng is not None and not any(rng[0] * (1 - 1e-9) <= l * scale <= rng[1] * (1 + 1e-9)
                                           for l in lengths):
                dropped += 1
                continue
        out.extend(entry)
    return out, dropped


class Models:
    """A model file parsed once: its entities (subckt blocks, top-level model cards and
    parameter lines), what each one names, and the file's scale; cut() many netlists."""

    def __init__(self, models_text, name='model file'):
        self.parts = blocks(models_text, name)
        self.entity = {}         # index in parts -> set of names it defines
        for i, (n, lines) in enumerate(self.parts):
            if n:
                self.entity[i] = {n}
            elif MODEL.match(lines[0]):
                self.entity[i] = {MODEL.match(lines[0]).group(1).lower()}
            elif PARAM.match(lines[0]):
                self.entity[i] = _param_names(''.join(lines))
        self.by_name = {}
        for i, names in self.entity.items():
            for nm in names:
                self.by_name.setdefault(nm, []).append(i)
        self.deps = {i: self._named(_words(self._text(i))) for i in self.entity}
        # options and other top-level lines may name parameters too
        self.base = set()
        for i, (n, lines) in enumerate(self.parts):
            if i not in self.entity:
                self.base |= self._named(_words(self._text(i)))
        self.scale = None
        for n, lines in self.parts:
            m = n is None and OPTION_SCALE.match(lines[0])
            if m:
                self.scale = spice_number(m.group(1))
        self._cuts = {}

    def _text(self, i):
        return ''.join(l for l in self.parts[i][1] if not l.lstrip().startswith('*'))

    def _named(self, words):
        return {i for w in words for i in self.by_name.get(w, ())}

    def cut(self, netlist_text, stats=None):
        need, todo = set(), list(self.base | self._named(_words(netlist_text)))
        while todo:
            i = todo.pop()
            if i not in need:
                need.add(i)
                todo.extend(self.deps[i] - need)
        devices = {self.parts[i][0] for i in need if self.parts[i][0]}
        lengths = gate_lengths(netlist_text, devices)
        key = (frozenset(need), None if lengths is None else frozenset(lengths))
        if key not in self._cuts:
            out, dropped_bins = [], 0
            for i, (n, lines) in enumerate(self.parts):
                if i in self.entity and i not in need:
                    continue
                if n:
                    lines, d = _trim_bins(lines, lengths, self.scale)
                    dropped_bins += d
                out.append(''.join(lines))
            self._cuts[key] = (''.join(out), dict(
                kept=len(need), dropped=len(self.entity) - len(need), dropped_bins=dropped_bins,
                lengths=sorted(lengths) if lengths is not None else None))
        text, st = self._cuts[key]
        if stats is not None:
            stats.update(st)
        return text


def trim(models_text, netlist_text, name='model file', stats=None):
    """models_text cut to what netlist_text needs (see the module doc).  stats, a dict, gets
    the counts kept and dropped."""
    return Models(models_text, name).cut(netlist_text, stats)
