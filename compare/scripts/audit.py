#!/usr/bin/python3
"""Run `rotlay audit GDS --top TOP --list --fits` and write its per-layer counts as JSON.
usage: audit.py ROTLAY GDS TOP OUT.json
Lines 'cuts <layer> <n> nodes <n> single <n>' -> {layer: {cuts, nodes, single}};
'between-leaves <layer> nodes <n> single <n> fits <n>' -> between_leaves: {layer: {nodes, single, fits}}
(the wiring outside library cells, and its single cuts where a second cut fits, src/audit/fits);
'fits <layer> on <lower> at x,y between-leaves' -> fits_at: ["<layer> x,y", ...]."""
import json
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))

rotlay, gds, top, out = (os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2]), sys.argv[3], os.path.abspath(sys.argv[4]))
cmd = [rotlay, 'audit', gds, '--top', top, '--list', '--fits']
r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)   # reads tech/sky130/
if r.returncode != 0 and 'cuts' not in r.stdout:
    sys.exit(f'FAIL audit {gds}: {r.stderr.strip()[:300]}')
res, between, fits_at = {}, {}, []
for l in r.stdout.splitlines():
    t = l.split()
    if len(t) == 7 and t[0] == 'cuts' and t[3] == 'nodes' and t[5] == 'single':
        res[t[1]] = dict(cuts=int(t[2]), nodes=int(t[4]), single=int(t[6]))
    elif len(t) == 8 and t[0] == 'between-leaves':
        between[t[1]] = dict(nodes=int(t[3]), single=int(t[5]), fits=int(t[7]))
    elif len(t) == 7 and t[0] == 'fits' and t[6] == 'between-leaves':
        fits_at.append(f'{t[1]} {t[5]}')
if not res or not between:
    sys.exit(f'FAIL audit {gds}: no counts in the output')
json.dump(dict(cmd=' '.join(cmd), layers=res, between_leaves=between, fits_at=fits_at), open(out, 'w'), indent=1)
print(f"PASS audit {gds}: " + ', '.join(f"{k} {v['cuts']} cuts/{v['nodes']} nodes/{v['single']} single" for k, v in res.items()))
