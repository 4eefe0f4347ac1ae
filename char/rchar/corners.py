"""Corners and index grids.

The corners come from tech/sky130/corners.txt (flow/corners.py reads it): every corner
with the use `liberty`, in the table's order.  CORNERS[name] has section, temp, vdd,
max_tran (the largest input slew of the tables: the table's slew_ns column),
default_max_tran (the Liberty max_transition limit: maxtr_ns) and tscale (bench time
scale, tt = 1).

Index choice (taken from the kit's Liberty, sky130_fd_sc_hd inv_1 / mux2_1 / ebufn_1):
* input slew: 7 points, geometric from 0.01 ns to the corner's largest slew
  (tt and ff: 0.01 .. 1.5 ns; ss: 0.01 .. 5.0 ns) -- the same for every hd cell
  of that corner;
* output load: 7 points, geometric from 0.0005 pF to the cell's max_capacitance,
  which the kit sets to the load at which the output transition reaches the
  corner's max_transition at the largest input slew (inv_1 tt: 0.1812840 pF,
  rise_transition there 1.4984 ns).  We find that load with a probe
  simulation (bench.probe_cmax) and build the same geometric grid.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), 'flow'))
import corners as _table  # noqa: E402  (flow/corners.py: the table reader)

_LIB = _table.or_exit(_table.corners, 'liberty')
CORNERS = {c.name: dict(section=c.section, temp=c.temp, vdd=c.vdd, max_tran=c.slew,
                        default_max_tran=c.maxtr, tscale=c.tscale, short=c.short) for c in _LIB}
ORDER = [c.name for c in _LIB]

LOAD_MIN = 0.0005  # pF
NPTS = 7


def geom(a, b, n=NPTS):
    return [float('%.7g' % (a * (b / a) ** (k / (n - 1)))) for k in range(n)]


def slew_index(corner):
    return geom(0.01, CORNERS[corner]['max_tran'])


def load_index(cmax):
    return geom(LOAD_MIN, cmax)


def round_sig(x, n=4):
    return float('%.*g' % (n, x))
