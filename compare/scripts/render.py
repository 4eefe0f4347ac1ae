#!/usr/bin/python3
"""PNG of one side's layout at a scale shared by all sides of one width.
usage: render.py BUILD/wN SIDE TOP OUT.png
The scale is PX_MAX pixels for the widest bounding box among the sides of the width
that have a geom.json (ours and every baseline that ran), so the pictures can be
compared by size.  Drawn by the
project's flow/klayout/render.py (KLayout, kit layer colours)."""
import json
import os
import subprocess
import sys

PX_MAX = 900
d, side, top, out = sys.argv[1:5]
root = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
bbs = {s: json.load(open(os.path.join(d, s, 'geom.json')))['bbox_um'] for s in sorted(os.listdir(d))
       if os.path.exists(os.path.join(d, s, 'geom.json'))}
scale = PX_MAX / max(b[0] for b in bbs.values())
w = max(50, int(round(bbs[side][0] * scale)))
cmd = ['klayout', '-zz', '-r', os.path.join(root, 'flow/klayout/render.py'),
       '-rd', f'gds={os.path.join(d, side, "layout.gds")}', '-rd', f'cell={top}',
       '-rd', f'png={out}', '-rd', f'width={w}']
r = subprocess.run(cmd, capture_output=True, text=True)
if r.returncode or not os.path.exists(out):
    sys.exit(f'FAIL render {side}: {r.stderr[-400:]}')
json.dump(dict(px_per_um=scale, width_px=w, cmd=' '.join(cmd)), open(out + '.json', 'w'))
print(f'PASS render {side}: {w} px wide, {scale:.2f} px/um -> {out}')
