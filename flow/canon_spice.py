#!/usr/bin/python3
"""Puts an extracted flat netlist in a canonical order, in place.

  canon_spice.py FILE

Magic writes the elements of a netlist in an order (and with names, C0 C1 ...) that
follow its hash tables, and those changed between runs on the same GDS even with ASLR
off (seen on rotlay_sc__buf_1 in one CI run out of three).  The element order changes
ngspice's matrix order and so the last digits of every characterised number.  Here the
element lines inside each .subckt are sorted by type and by their text without the name
(the two nodes of an R or C in sorted order), then renamed <type><index>; node names (which come from the layout) are kept.  The same
set of elements then gives the same file, whatever order Magic wrote them in."""
import re
import sys


def canonical(lines):
    out, elems, inside = [], [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ''
        if word == '.subckt':
            inside = True
            out.append(line)
        elif word == '.ends':
            out += rename(elems)
            elems = []
            inside = False
            out.append(line)
        elif inside and re.match(r'[A-Za-z]', line) and not line.startswith('.'):
            elems.append(line)
        else:                      # comments, '+' continuations of the .subckt line, blanks
            out.append(line)
    if elems:
        raise SystemExit('canon_spice: element lines outside a .subckt/.ends')
    return out


def rename(elems):
    parts = []
    for line in elems:
        name, _, rest = line.rstrip('\n').partition(' ')
        kind = name[0].upper()
        if kind in 'RC':           # two-terminal, symmetric: the nodes in sorted order too
            w = rest.split(' ')
            rest = ' '.join(sorted(w[:2]) + w[2:])
        parts.append((kind, rest))
    parts.sort()
    count = {}
    res = []
    for kind, rest in parts:
        k = count.get(kind, 0)
        count[kind] = k + 1
        res.append('%s%d %s\n' % (kind, k, rest))
    return res


if __name__ == '__main__':
    path = sys.argv[1]
    text = open(path).readlines()
    open(path, 'w').writelines(canonical(text))
