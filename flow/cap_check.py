#!/usr/bin/python3
"""Does an RC netlist hold the same capacitance per net as the C-only extraction?

  cap_check.py RC.spice CONLY.spice [--aliases FILE.al] [--cell NAME] [--table]

For every net of the C-only netlist (flow/extract_rc --mode c): its total capacitance,
each C counted for both of its nets (ground and coupling alike), against the same total
in the RC netlist, where the resistor-split subnodes of a net (A0.n0, A0.t1, ...) are
summed back to their net (flow/rc_nets.py).  Both netlists come from the same geometry
and the same extraction rules, so a resistor network changes where a net's capacitance
sits, never how much there is: the totals must be equal.  The only difference allowed is
what the printed digits can hide, for every C element of that net in both netlists:
Magic prints 5 decimals of fF (0.02071f), i.e. +-0.005 aF, and a bare 0 below 1 aF.

Prints `PASS cap_check <cell>: ...` or `FAIL cap_check <cell>: ...` with the worst nets;
exit 0/1.  Bad input: `file:line: message`, exit 2.  --table: every net, to stdout."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rc_nets import Netlist, NetlistError, net_of_nodes, net_totals, read_aliases, value  # noqa: E402


def half_quantum(token, where):
    """What the printing of one value can hide (in farads).  Magic (esSIvalue) scales a
    value to f, p, n... and prints 5 decimals with trailing zeros dropped, so 0.0022f
    stands for anything within 0.005 aF of it; below 1 aF it prints a bare 0."""
    num = token.rstrip('abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ')
    unit = token[len(num):]
    if not unit:
        return 1e-18
    return 0.5e-5 * value('1' + unit, where)


def per_net_slack(path, caps, net_of=None):
    """Per net: the sum of the half quanta of its C elements."""
    lines = open(path).read().split('\n')
    slack = {}
    for a, b, _, no in caps:
        q = half_quantum(lines[no - 1].split()[3], '%s:%d' % (path, no))
        for n in (a, b):
            net = net_of[n] if net_of else n
            slack[net] = slack.get(net, 0.0) + q
    return slack


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('rc')
    ap.add_argument('conly')
    ap.add_argument('--cell')
    ap.add_argument('--aliases', help="Magic's node aliases (ext2sim alias on), for hierarchical layouts")
    ap.add_argument('--table', action='store_true')
    a = ap.parse_args()
    try:
        rc = Netlist(a.rc, a.cell)
        co = Netlist(a.conly, a.cell)
        if co.res:
            raise NetlistError('%s:%d: the C-only netlist holds resistors' % (a.conly, co.res[0][3]))
        net_of = net_of_nodes(rc, co.nodes, read_aliases(a.aliases) if a.aliases else None)
    except (NetlistError, OSError) as e:
        print('%s' % e, file=sys.stderr)
        cell = a.cell or '?'
        print('FAIL cap_check %s: %s' % (cell, e))
        return 2
    want, _ = net_totals(co.caps)
    have, _ = net_totals(rc.caps, net_of)
    slack = per_net_slack(a.conly, co.caps)
    for net, s in per_net_slack(a.rc, rc.caps, net_of).items():
        slack[net] = slack.get(net, 0.0) + s
    rows = []
    for net in sorted(set(want) | set(have)):
        w, h = want.get(net, 0.0), have.get(net, 0.0)
        rows.append((net, w, h, h - w, slack.get(net, 0.0)))
    bad = [r for r in rows if abs(r[3]) > r[4]]
    if a.table:
        print('%-40s %12s %12s %8s' % ('net', 'C-only fF', 'RC fF', 'RC/C'))
        for net, w, h, d, s in rows:
            print('%-40s %12.5f %12.5f %8.4f%s' % (net, w * 1e15, h * 1e15, h / w if w else float('inf'),
                                                 '' if abs(d) <= s else '  FAIL'))
    tw = sum(v for _, _, v, _ in co.caps)
    th = sum(v for _, _, v, _ in rc.caps)
    ratios = [r[2] / r[1] for r in rows if r[1] > 0]
    summary = ('%d nets, C in all elements %.4g fF (RC) vs %.4g fF (C-only), ratio %.4f; '
               'per net RC/C-only %.4f..%.4f'
               % (len(rows), th * 1e15, tw * 1e15, th / tw if tw else 0, min(ratios), max(ratios)))
    if bad:
        bad.sort(key=lambda r: -abs(r[3]))
        worst = ', '.join('%s %.5f fF vs %.5f fF (allowed +-%.5f)' % (n, h * 1e15, w * 1e15, s * 1e15)
                          for n, w, h, d, s in bad[:3])
        print('FAIL cap_check %s: %d of %d nets differ from the C-only extraction: %s; %s'
              % (rc.cell, len(bad), len(rows), worst, summary))
        return 1
    print('PASS cap_check %s: every net equal to the C-only extraction within its printed '
          'digits; %s' % (rc.cell, summary))
    return 0


if __name__ == '__main__':
    sys.exit(main())
