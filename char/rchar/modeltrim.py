"""The kit's flattened models of one corner (flow/spice_models.py) cut to what a netlist uses.

The sequential fast method loads one deck per captured state (rchar/seqrun.py), and ngspice
parses the whole model file for each: 545 models in 221 device subcircuits, of which a cell
uses two (nfet_01v8, pfet_01v8_hvt).  trim() keeps every line outside a `.subckt` block
(the `.param` and top-level `.model` lines, in their order) and every `.subckt ... .ends`
block that the netlist instantiates or that a kept block instantiates, and drops the other
blocks whole; nothing else changes, so a device sees the same text.
"""
import re

SUBCKT = re.compile(r'^\s*\.subckt\s+(\S+)', re.I)
ENDS = re.compile(r'^\s*\.ends\b', re.I)


def _logical(lines):
    """(line number, [line and its '+' continuations]) entries."""
    out = []
    for n, line in enumerate(lines, 1):
        if line.startswith('+') and out:
            out[-1][1].append(line)
        else:
            out.append((n, [line]))
    return out


def _words(text):
    return set(w.lower() for w in re.split(r'[\s=(),]+', text) if w)


def blocks(text, name='model file'):
    """[(name or None, [lines])]: the file as top-level lines and subcircuit blocks; a nested
    or unclosed .subckt is a ValueError `name:line: message` (the kit's files have none)."""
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


def trim(models_text, netlist_text, name='model file'):
    """models_text cut to the subcircuits netlist_text needs (see the module doc)."""
    parts = blocks(models_text, name)
    names = {n for n, _ in parts if n}
    body = {n: ''.join(lines[1:]) for n, lines in parts if n}
    need, todo = set(), list(_words(netlist_text) & names)
    while todo:
        n = todo.pop()
        if n in need:
            continue
        need.add(n)
        todo.extend((_words(body[n]) & names) - need)
    return ''.join(''.join(lines) for n, lines in parts if n is None or n in need)
