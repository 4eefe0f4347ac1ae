#!/usr/bin/python3
"""block/gcd/scripts/expect_cells.py (block/gcd/run --design, step cells) on a hand-written
netlist (tests/cases/expect_cells/routed.v: two dfrtp_1, one dfstp_1, one cell whose name only
begins like dfrtp_1): counts met pass; a count one past the netlist's fails, for either cell
while the other is met; a missing netlist, a missing or empty expectation and a malformed line
cannot run and exit 2.  Each case prints one line; exit 0 only if every case holds."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOOL = os.path.join(ROOT, 'block', 'gcd', 'scripts', 'expect_cells.py')
NET = os.path.join(ROOT, 'tests', 'cases', 'expect_cells', 'routed.v')


def run(netlist, expect_text, work):
    path = os.path.join(work, 'expect.txt')
    if expect_text is None:
        path = os.path.join(work, 'no_such_expect.txt')
    else:
        with open(path, 'w') as f:
            f.write(expect_text)
    r = subprocess.run([sys.executable, TOOL, netlist, path], capture_output=True, text=True)
    return r.returncode, r.stdout.strip()


def main():
    cases = [
        ('both counts met', NET, 'rotlay_sd__dfrtp_1 2\nrotlay_sd__dfstp_1 1\n', 0, 'rotlay_sd__dfrtp_1 2 (>= 2)'),
        ('dfrtp one past the netlist, dfstp met', NET, 'rotlay_sd__dfrtp_1 3\nrotlay_sd__dfstp_1 1\n', 1,
         'rotlay_sd__dfrtp_1 2 (>= 3)'),
        ('dfstp one past the netlist, dfrtp met', NET, '# c\nrotlay_sd__dfrtp_1 2\nrotlay_sd__dfstp_1 2\n', 1,
         'rotlay_sd__dfstp_1 1 (>= 2)'),
        ('a netlist that does not exist', NET + '.missing', 'rotlay_sd__dfrtp_1 1\n', 2, 'expect_cells:'),
        ('an expectation that does not exist', NET, None, 2, 'expect_cells:'),
        ('an expectation naming no cell', NET, '# nothing\n', 2, 'names no cell'),
        ('a malformed line', NET, 'rotlay_sd__dfrtp_1 two\n', 2, 'want `CELL N`'),
        ('a count of zero', NET, 'rotlay_sd__dfrtp_1 0\n', 2, 'want `CELL N`'),
    ]
    ok = True
    with tempfile.TemporaryDirectory(prefix='expect_cells') as work:
        for name, net, text, rc_want, must in cases:
            rc, out = run(net, text, work)
            good = rc == rc_want and must in out
            ok &= good
            print('%s expect-cells %s: exit %d (want %d), %s' % ('PASS' if good else 'FAIL', name, rc, rc_want, out))
    print('%s expect-cells tests' % ('PASS' if ok else 'FAIL'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
