#!/usr/bin/python3
"""The cells a design is there to prove are in its routed netlist (block/gcd/run --design, step
cells).

  expect_cells.py NETLIST EXPECT

EXPECT: one `CELL N` a line (`#` comments): the Verilog NETLIST must hold at least N
instances of CELL.  Prints one line, "CELL got (>= N), ...", and exits 0 when every count is
met, 1 when one is short, 2 when NETLIST or EXPECT cannot be read or EXPECT names no cell or
has a malformed line (a check that cannot run does not pass).
"""
import re
import sys


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip())
        return 2
    netlist, expect = argv
    try:
        text = open(netlist).read()
        lines = open(expect).read().splitlines()
    except OSError as e:
        print('expect_cells: %s: %s' % (e.filename, e.strerror))
        return 2
    want = []
    for n, raw in enumerate(lines, 1):
        w = raw.split('#', 1)[0].split()
        if not w:
            continue
        if len(w) != 2 or not re.fullmatch(r'[A-Za-z_]\w*', w[0]) or not w[1].isdigit() or int(w[1]) < 1:
            print('expect_cells: %s:%d: want `CELL N` (N >= 1), got %r' % (expect, n, raw.strip()))
            return 2
        want.append((w[0], int(w[1])))
    if not want:
        print('expect_cells: %s names no cell' % expect)
        return 2
    out, short = [], False
    for cell, n in want:
        got = len(re.findall(r'^\s*%s\s+\S+\s*\(' % re.escape(cell), text, re.M))
        out.append('%s %d (>= %d)' % (cell, got, n))
        short |= got < n
    print(', '.join(out))
    return 1 if short else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
