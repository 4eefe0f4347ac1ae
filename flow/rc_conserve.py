#!/usr/bin/python3
"""Puts the C-only extraction's capacitance on Magic's resistor network, once.

  rc_conserve.py RAW_RC.spice CONLY.spice OUT.spice [--aliases FILE.al] [--cell NAME]

Why: Magic 8.3.629's `extresist` adds every coupling capacitor of a net to the net's
"node capacitance" (resis/ResReadExt.c, ResReadCapacitor under ResOpt_Signal; upstream
issue #550) and writes that sum, spread over the net's resistor subnodes, as capacitors to
the substrate.  ext2spice then also keeps the original coupling capacitors and the net's
own substrate capacitance when the net keeps its name, and drops both (coupling to it from
the other nets too) when extresist replaced the node ("killnode").  An RC netlist so holds
1.2-2.9x the C-only capacitance on kept nets and 0.8-0.96x on replaced ones.

What is kept from the RC netlist: every device and resistor, and where Magic put the
capacitance along each net (the subnode capacitances, its area split), used as weights.
What is taken from the C-only netlist (the same .ext files, without extresist): every
capacitor value.  Per C-only capacitor between nets A and B:
  * to the substrate (the node Magic writes the subnode capacitances to): spread over A's
    nodes in proportion to their weights, each piece to the substrate's anchor node;
  * between two other nets: one capacitor between their anchor nodes, as Magic itself
    writes the coupling of every net it does not replace.
A net's weights: a subnode's capacitance to the substrate in the RC netlist; for the node
that keeps the net's name, its capacitance to the substrate minus the C-only one (Magic
adds its share onto the original).  A net's anchor: the node with the net's name, else its
heaviest node (then the first name).  So every net holds exactly its C-only total,
coupling stays coupling, and no capacitor is counted twice (flow/cap_check.py checks it).

Writes OUT (the RC netlist with its C elements replaced); prints one summary line.
Bad input: `file:line: message`, exit 2, nothing written."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rc_nets import Netlist, NetlistError, net_of_nodes, read_aliases  # noqa: E402


def substrate_of(rc, conly_nodes, net_of):
    """The net that Magic wrote the subnode capacitances to (None if no subnode has one)."""
    subs = {}
    for a, b, v, no in rc.caps:
        ga, gb = a not in conly_nodes, b not in conly_nodes
        if ga and gb:
            raise NetlistError('%s:%d: a capacitor between two resistor subnodes (%s, %s)'
                               % (rc.path, no, a, b))
        if ga or gb:
            subs.setdefault(net_of[b if ga else a], no)
    if len(subs) > 1:
        raise NetlistError('%s:%d: subnode capacitors go to %d nets (%s), not to one substrate'
                           % (rc.path, min(subs.values()), len(subs), ' '.join(sorted(subs))))
    return next(iter(subs), None)


def weights(rc, co, net_of, sub):
    """RC node -> Magic's share of its net's capacitance (farads, >= 0)."""
    w = {}
    for a, b, v, _ in rc.caps:
        if sub is None or (net_of[a] == sub) == (net_of[b] == sub):
            continue
        node = b if net_of[a] == sub else a
        w[node] = w.get(node, 0.0) + v
    for a, b, v, _ in co.caps:            # the original substrate C Magic kept on named nodes
        if (a == sub) != (b == sub):
            net = b if a == sub else a
            if net in w:
                w[net] -= v
    return {n: max(x, 0.0) for n, x in w.items()}


def conserve(rc, co, net_of):
    # Magic's element order varies from run to run: sums in a fixed order give the same digits
    rc.caps.sort(key=lambda c: (tuple(sorted(c[:2])), c[2]))
    co.caps.sort(key=lambda c: (tuple(sorted(c[:2])), c[2]))
    sub = substrate_of(rc, co.nodes, net_of)
    w = weights(rc, co, net_of, sub)
    members = {}
    for n in sorted(rc.nodes):
        members.setdefault(net_of[n], []).append(n)
    anchor = {}
    for net, nodes in members.items():
        # nodes are sorted: max() keeps the first name among equal weights
        anchor[net] = net if net in nodes else max(nodes, key=lambda n: w.get(n, 0.0))
    caps = {}

    def add(a, b, v):
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + v
    for a, b, v, no in co.caps:
        if v == 0.0:
            continue
        for n in (a, b):
            if n not in members:
                raise NetlistError('%s:%d: net %s is not in the RC netlist' % (co.path, no, n))
        if sub is not None and (a == sub) != (b == sub):
            net = b if a == sub else a
            total = sum(w.get(n, 0.0) for n in members[net])
            if total > 0.0:
                for n in members[net]:
                    if w.get(n, 0.0) > 0.0:
                        add(n, anchor[sub], v * w[n] / total)
                continue
        add(anchor[a], anchor[b], v)
    return sub, caps


def write(rc, caps, out):
    lines = open(rc.path).read().split('\n')
    drop = {no for _, _, _, no in rc.caps}
    body = []
    for i, l in enumerate(lines, 1):
        if i in drop:
            continue
        if l.split()[:1] and l.split()[0].lower() == '.ends' and caps is not None:
            for k, ((a, b), v) in enumerate(sorted(caps.items())):
                body.append('C%d %s %s %sf' % (k, a, b, ('%.9f' % (v * 1e15)).rstrip('0').rstrip('.')))
            caps = None
        body.append(l)
    with open(out, 'w') as f:
        f.write('\n'.join(body))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('raw')
    ap.add_argument('conly')
    ap.add_argument('out')
    ap.add_argument('--aliases')
    ap.add_argument('--cell')
    a = ap.parse_args()
    try:
        rc = Netlist(a.raw, a.cell)
        co = Netlist(a.conly, a.cell)
        net_of = net_of_nodes(rc, co.nodes, read_aliases(a.aliases) if a.aliases else None)
        sub, caps = conserve(rc, co, net_of)
    except (NetlistError, OSError) as e:
        print(e, file=sys.stderr)
        return 2
    write(rc, caps, a.out)
    before = sum(v for _, _, v, _ in rc.caps)
    after = sum(caps.values())
    print('rc_conserve %s: %d C (%.4g fF) from Magic replaced by %d C (%.4g fF, the C-only total); '
          'substrate %s' % (rc.cell, len(rc.caps), before * 1e15, len(caps), after * 1e15, sub))
    return 0


if __name__ == '__main__':
    sys.exit(main())
