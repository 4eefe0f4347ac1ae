"""Reading flat extracted netlists, and which net each node of an RC netlist belongs to.
Used by flow/rc_conserve.py and flow/cap_check.py (standard library only).

An RC netlist (Magic `extresist`) splits a net into subnodes joined by resistors:
`A0`, `A0.n0`, `A0.t1`, or `a_337_55.n3` for a net called `a_337_55#` in the C-only
netlist when Magic dropped the original node ("killnode").  A node's net is found from
the resistor graph: each connected component of R elements must hold exactly one net of
the C-only netlist, named either by one of its nodes or by a node's base name (the name
without its `.nK`/`.tK` suffix, with or without Magic's trailing `#`), directly or through
Magic's alias list (`ext2sim alias on`: in a hierarchical layout the C-only netlist names
a net after one of its shapes, `m1_4890_6378#`, while the RC netlist names its pieces
after the subcell node `rotlay_sc__mux2i_1_3/a_153_55.t0`)."""
import re

UNITS = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'a': 1e-18}
SUFFIX = re.compile(r'\.[nt]\d+$')


class NetlistError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale letter (Magic writes 0.02071f, or 0)."""
    m = re.fullmatch(r'([-+0-9.eE]+)([a-zA-Z]*)', text)
    if not m:
        raise NetlistError('%s: not a value: %s' % (where, text))
    unit = m.group(2).lower()
    scale = 1.0
    if unit:
        if unit.startswith('meg'):
            scale = 1e6
        elif unit[0] in UNITS:
            scale = UNITS[unit[0]]
        else:
            raise NetlistError('%s: unknown scale %s' % (where, text))
    try:
        return float(m.group(1)) * scale
    except ValueError:
        raise NetlistError('%s: not a value: %s' % (where, text))


class Netlist:
    """The top .subckt of a flat netlist: ports, C and R elements (node1, node2, value),
    other element lines, and every node name."""

    def __init__(self, path, cell=None):
        self.path = path
        self.ports, self.caps, self.res, self.nodes = [], [], [], set()
        self.line_of = {}        # node -> the first line that names it
        self.other = []          # (line number, text) of the devices and other elements
        lines = open(path).read().split('\n')
        joined = []              # (first line number, text with '+' continuations joined)
        for i, l in enumerate(lines, 1):
            if l.startswith('+') and joined:
                joined[-1] = (joined[-1][0], joined[-1][1] + ' ' + l[1:])
            else:
                joined.append((i, l))
        inside = found = False
        for no, l in joined:
            t = l.split()
            where = '%s:%d' % (path, no)
            if not t or t[0].startswith('*'):
                continue
            word = t[0].lower()
            if word == '.subckt':
                if found or (cell and t[1] != cell):
                    continue
                inside = found = True
                self.cell = t[1]
                self.ports = [p for p in t[2:] if '=' not in p]
                self.add(self.ports, no)
            elif word == '.ends':
                inside = False
            elif inside and word[0] in 'cr':
                if len(t) < 4:
                    raise NetlistError('%s: %s needs two nodes and a value' % (where, t[0]))
                v = value(t[3], where)
                (self.caps if word[0] == 'c' else self.res).append((t[1], t[2], v, no))
                self.add(t[1:3], no)
            elif inside and word[0] == 'x':
                self.add(device_nodes(l), no)
                self.other.append((no, l))
            elif inside:
                self.other.append((no, l))
        if not found:
            raise NetlistError('%s:1: no .subckt%s' % (path, ' ' + cell if cell else ''))

    def add(self, nodes, no):
        for n in nodes:
            self.nodes.add(n)
            self.line_of.setdefault(n, no)


def device_nodes(line):
    """The node tokens of an X line (name, nodes..., model, params)."""
    t = [x for x in line.split() if '=' not in x]
    return t[1:-1]


def base_names(node):
    b = SUFFIX.sub('', node)
    return [node, b, b + '#'] if b != node else [node]


def read_aliases(path):
    """Magic's .al file (`= canonical alias` per line) -> dict alias -> canonical name."""
    out = {}
    for no, line in enumerate(open(path), 1):
        t = line.split()
        if not t:
            continue
        if len(t) != 3 or t[0] != '=':
            raise NetlistError('%s:%d: not an alias line (= NAME ALIAS)' % (path, no))
        out[t[2]] = t[1]
    return out


def net_of_nodes(rc, conly_nodes, aliases=None):
    """dict RC node -> C-only net.  Raises NetlistError naming a component that holds no
    net, or two."""
    aliases = aliases or {}
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for a, b, _, _ in rc.res:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    comps = {}
    for n in rc.nodes:
        comps.setdefault(find(n), []).append(n)
    out, errors = {}, []
    for members in comps.values():
        named = {n for n in members if n in conly_nodes}
        if not named:
            named = {aliases.get(b, b) for n in members for b in base_names(n)}
            named &= conly_nodes
        if len(named) != 1:
            first = min(members, key=lambda n: rc.line_of[n])
            errors.append((rc.line_of[first], '%d node(s) %s joined by resistors belong to %d C-only nets%s'
                           % (len(members), ' '.join(sorted(members)[:4]), len(named),
                              (': ' + ' '.join(sorted(named)[:4])) if named else '')))
            continue
        net = named.pop()
        for n in members:
            out[n] = net
    if errors:
        errors.sort()
        raise NetlistError('%s:%d: %s%s' % (rc.path, errors[0][0], errors[0][1],
                                            ' (and %d more such groups)' % (len(errors) - 1) if len(errors) > 1 else ''))
    return out


def net_totals(caps, net_of=None):
    """Total capacitance per net: each C counts for both of its nets (a C between two
    nodes of one net counts twice, as in the C-only netlist it cannot occur)."""
    tot, count = {}, {}
    for a, b, v, _ in caps:
        for n in (a, b):
            net = net_of[n] if net_of else n
            tot[net] = tot.get(net, 0.0) + v
            count[net] = count.get(net, 0) + 1
    return tot, count
