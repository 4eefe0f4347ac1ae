"""Liberty text of a sequential cell (results of rchar/sequential.py), in the layout of the
combinational cells (libwrite.py) and of the kit's flip-flops and latches: the ff/latch
group, clock pins, setup/hold tables (`vio_3_3_1`: index_1 clock slew, index_2 data slew),
edge and transparent arcs, internal power, leakage per state; an asynchronous pin's clear or
preset arc, its recovery/removal tables (`vio_3_3_1`) and its min_pulse_width
(`constraint_3_0_1`: index_1 the pin's slew), as the kit's dfrtp/dfstp (rchar/seqasync.py)."""
from . import libwrite as lw
from .cellmodel import function_of
from .corners import slew_index

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import cellcfg  # noqa: E402

FLIP = {'rising_edge': 'falling_edge', 'falling_edge': 'rising_edge', 'setup_rising': 'setup_falling',
        'setup_falling': 'setup_rising', 'hold_rising': 'hold_falling', 'hold_falling': 'hold_rising',
        'positive_unate': 'negative_unate', 'negative_unate': 'positive_unate', 'non_unate': 'non_unate',
        'combinational': 'combinational'}


def templates():
    return ['    lu_table_template ("constraint_3_0_1") {',
            '        variable_1 : "related_pin_transition";',
            '        index_1("1, 2, 3");',
            '    }',
            '    lu_table_template ("vio_3_3_1") {',
            '        variable_1 : "related_pin_transition";',
            '        variable_2 : "constrained_pin_transition";',
            '        index_1("1, 2, 3");',
            '        index_2("1, 2, 3");',
            '    }']


def tables(m, r):
    """Timing groups of the output pins (the form libwrite.max_capacitance reads)."""
    out = []
    res = r['arc_res']
    for p, o, kind, sense, base in r['arcs']:
        slews, loads = r['grids'][o]
        n1, n2 = len(slews), len(loads)

        def grid(rise, field):
            return [[res[(p, o, rise, i, j)][field] for j in range(n2)] for i in range(n1)]
        g = dict(out=o, related=p, type=kind, sense=sense, index=(slews, loads),
                 cell_rise=grid(True, 'delay'), cell_fall=grid(False, 'delay'),
                 rise_transition=grid(True, 'tran'), fall_transition=grid(False, 'tran'),
                 rise_power=grid(True, 'energy'), fall_power=grid(False, 'energy'))
        out.append(g)
        for c, t in sorted(m.comps.items()):
            if t == p:
                out.append(dict(g, related=c, type=FLIP[kind], sense=FLIP[sense] if kind == 'combinational' else sense,
                                complement_of=p, rise_power=None, fall_power=None))
    forcing = r.get('forcing') or {}
    for p, o, kind, sense, base in forcing.get('arcs', []):
        # clear/preset: the one output edge the pin forces (the kit writes that edge's tables only)
        slews, loads = r['grids'][o]
        (rise, _), = base.items()
        e = 'rise' if rise else 'fall'
        res = forcing['arc_res']

        def grid(field):
            return [[res[(p, o, rise, i, j)][field] for j in range(len(loads))] for i in range(len(slews))]
        out.append({'out': o, 'related': p, 'type': kind, 'sense': sense, 'index': (slews, loads),
                    'cell_' + e: grid('delay'), e + '_transition': grid('tran'), e + '_power': grid('energy')})
    return out


def _timing(L, g, ind):
    L.append(ind + 'timing () {')
    i2 = ind + '    '
    for name in ('cell_fall', 'cell_rise', 'fall_transition'):
        if name in g:
            lw._table(L, i2, name, 'del_1_7_7', g['index'], g[name])
    L.append(i2 + 'related_pin : "%s";' % g['related'])
    if 'rise_transition' in g:
        lw._table(L, i2, 'rise_transition', 'del_1_7_7', g['index'], g['rise_transition'])
    if g.get('complement_of'):
        L.append(i2 + '/* measured with %s driven as !%s */' % (g['related'], g['complement_of']))
    L.append(i2 + 'timing_sense : "%s";' % g['sense'])
    L.append(i2 + 'timing_type : "%s";' % g['type'])
    L.append(ind + '}')


def _constraints(L, m, r, pin, ind):
    ck = m.seq.clock
    ref = 'rising' if m.seq.edge == 'posedge' else 'falling'
    vio = r['vio']
    for kind in ('setup', 'hold'):
        rise, fall = r['constraints'].get((pin, kind, 1)), r['constraints'].get((pin, kind, 0))
        if rise is None:
            continue
        for rel, typ in [(ck, '%s_%s' % (kind, ref))] + [
                (c, FLIP['%s_%s' % (kind, ref)]) for c, t in sorted(m.comps.items()) if t == ck]:
            L.append(ind + 'timing () {')
            i2 = ind + '    '
            lw._table(L, i2, 'fall_constraint', 'vio_3_3_1', (vio, vio), fall)
            L.append(i2 + 'related_pin : "%s";' % rel)
            lw._table(L, i2, 'rise_constraint', 'vio_3_3_1', (vio, vio), rise)
            if rel != ck:
                L.append(i2 + '/* measured with %s driven as !%s */' % (rel, ck))
            L.append(i2 + 'timing_type : "%s";' % typ)
            L.append(ind + '}')


def _forcing(L, m, r, pin, corner, ind):
    """An asynchronous pin's recovery and removal against the clock (the constraint of its
    release edge) and its min_pulse_width (the pulse of its asserted level)."""
    from . import seqasync
    forcing = r.get('forcing') or {}
    for p, off, _, _ in seqasync.pins(m):
        if p != pin:
            continue
        vio, ref = r['vio'], 'rising' if m.seq.edge == 'posedge' else 'falling'
        release = 'rise_constraint' if off else 'fall_constraint'
        for what in ('recovery', 'removal'):
            L.append(ind + 'timing () {')
            i2 = ind + '    '
            L.append(i2 + 'related_pin : "%s";' % m.seq.clock)
            lw._table(L, i2, release, 'vio_3_3_1', (vio, vio), forcing['constraints'][(p, what)])
            L.append(i2 + 'timing_type : "%s_%s";' % (what, ref))
            L.append(ind + '}')
        L.append(ind + 'timing () {')
        i2 = ind + '    '
        L.append(i2 + '/* the shortest %s pulse (50 %% to 50 %%, both edges of the index slew) that forces %s as a '
                      'long one does (10 %% pushout) and leaves it forced, at either clock level */'
                 % ('low' if off else 'high', ' '.join(m.outputs)))
        lw._table(L, i2, 'rise_constraint' if not off else 'fall_constraint', 'constraint_3_0_1', (vio, None),
                  [forcing['pulse'][p]])
        L.append(i2 + 'related_output_pin : "%s";' % m.outputs[0])
        L.append(i2 + 'related_pin : "%s";' % p)
        L.append(i2 + 'timing_type : "min_pulse_width";')
        L.append(ind + '}')


def cell_text(m, r, corner):
    desc = cellcfg.SEQUENTIAL[function_of(m.name)]
    L = lw.cell_head(m, r)
    group, attrs = desc['group']
    L.append('        %s ("IQ","IQ_N") {' % group)
    for k in sorted(attrs):
        L.append('            %s : "%s";' % (k, attrs[k]))
    L.append('        }')
    lw._pg_pins(m, L)
    clocks = {m.seq.clock} | {c for c, t in m.comps.items() if t == m.seq.clock}
    si = slew_index(corner)
    for p in sorted(m.inputs + m.outputs):
        L.append('        pin ("%s") {' % p)
        if p in m.inputs:
            caps = r['caps'].get(p)
            L.append('            capacitance : %s;' % lw.f7((caps['rise'] + caps['fall']) / 2))
            L.append('            clock : "%s";' % ('true' if p in clocks else 'false'))
            L.append('            direction : "input";')
            L.append('            fall_capacitance : %s;' % lw.f7(caps['fall']))
            hid = r['hidden'].get(p)
            if hid:
                L.append('            internal_power () {')
                for e in ('fall', 'rise'):
                    lw._table(L, '                ', '%s_power' % e, 'power_inputs_1', (si, None),
                              [[hid[e][i] for i in range(len(si))]])
                for c, t in sorted(m.comps.items()):
                    if t == p:
                        L.append('                /* includes the energy of %s, which toggles with it */' % c)
                L.append('            }')
            L.append('            max_transition : %s;' % lw.f7(lw.max_tran_limit(corner)))
            L.append('            related_ground_pin : "VGND";')
            L.append('            related_power_pin : "VPWR";')
            L.append('            rise_capacitance : %s;' % lw.f7(caps['rise']))
            if p in m.comps:
                L.append('            rotlay_complement_of : "%s";' % m.comps[p])
            if p in m.seq.constrained:
                _constraints(L, m, r, p, '            ')
            _forcing(L, m, r, p, corner, '            ')
        else:
            L.append('            direction : "output";')
            L.append('            function : "%s";' % desc['functions'][p])
            for g in r['tables']:
                if g['out'] == p and (g.get('rise_power') is not None or g.get('fall_power') is not None):
                    L.append('            internal_power () {')
                    if g.get('fall_power') is not None:
                        lw._table(L, '                ', 'fall_power', 'power_outputs_1', g['index'], g['fall_power'])
                    L.append('                related_pin : "%s";' % g['related'])
                    if g.get('rise_power') is not None:
                        lw._table(L, '                ', 'rise_power', 'power_outputs_1', g['index'], g['rise_power'])
                    L.append('            }')
            mc = lw.max_capacitance(r, p)
            if mc is not None:
                L.append('            max_capacitance : %s;' % lw.f7(mc))
            L.append('            max_transition : %s;' % lw.f7(lw.max_tran_limit(corner)))
            L.append('            power_down_function : "(!VPWR + VGND)";')
            L.append('            related_ground_pin : "VGND";')
            L.append('            related_power_pin : "VPWR";')
            for g in r['tables']:
                if g['out'] == p:
                    _timing(L, g, '            ')
        L.append('        }')
    L.append('    }')
    return L
