#!/usr/bin/python3
"""Damaged copies of an extracted macro netlist (flat, Magic ext2spice + extresist),
to show that macro/func/check and macro/char/check fail.

  netcut.py IN OUT cut-leaf PORT LEAFTYPE
        cut the leaf pin net of type LEAFTYPE (e.g. ebufn_1) that is wired to PORT
        (e.g. Y[3]) away from it: every resistor between a node of that leaf net
        (rotlay_sc__<LEAFTYPE>_<n>/<pin>[.x]) and a node of another net is deleted.
  netcut.py IN OUT cut-leaves PORT LEAFTYPE
        the same for every leaf of that type wired to PORT (the eight read ports of a
        rotlay_dprf8 bit, macro/func/damage_dprf.sh).
  netcut.py IN OUT drop-keepers
        delete the keeper feedback devices (w = 0.42) of every bushold_1 instance whose
        drain/source is the held net (rotlay_sc__bushold_1_<n>/A): the bus then floats
        when released.

Prints one line saying what changed; exit 1 when nothing matched.
"""
import re
import sys


def base(n):
    return re.sub(r'\.[nt]\d+$', '', n)


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    inp, out, op = sys.argv[1:4]
    a = sys.argv[4:]
    text = open(inp).read()
    lines = text.split('\n')
    res, done = [], []
    if op in ('cut-leaf', 'cut-leaves'):
        port, leaf = a[0], a[1]
        pat = re.compile(r'^rotlay_sc__%s_\d+/\w+$' % re.escape(leaf))
        nets = set()
        for l in lines:
            t = l.split()
            if l[:1] == 'R' and len(t) >= 4:
                b1, b2 = base(t[1]), base(t[2])
                if b1 == port and pat.match(b2):
                    nets.add(b2)
                if b2 == port and pat.match(b1):
                    nets.add(b1)
        if len(nets) != 1 and not (op == 'cut-leaves' and nets):
            print('netcut: %d %s nets on %s: %s' % (len(nets), leaf, port, sorted(nets)), file=sys.stderr)
            sys.exit(1)
        for l in lines:
            t = l.split()
            if l[:1] == 'R' and len(t) >= 4 and ((base(t[1]) in nets) != (base(t[2]) in nets)):
                done.append(t[0])
                continue
            res.append(l)
        msg = 'cut %s from %s: deleted %d resistors (%s)' % (' '.join(sorted(nets)), port, len(done), ' '.join(done))
    elif op == 'drop-keepers':
        for l in lines:
            t = l.split()
            if l[:1] == 'X' and len(t) > 5 and re.search(r'\bw=0\.42\b', l) and \
                    any(re.match(r'^rotlay_sc__bushold_1_\d+/A(\.[nt]\d+)?$', n) for n in (t[1], t[3])):
                done.append(t[0])
                continue
            res.append(l)
        msg = 'dropped %d keeper devices (%s)' % (len(done), ' '.join(done))
    else:
        sys.exit('netcut: unknown op %s' % op)
    if not done:
        print('netcut: nothing matched', file=sys.stderr)
        sys.exit(1)
    open(out, 'w').write('\n'.join(res))
    print(msg)


if __name__ == '__main__':
    main()
