"""Leakage of a sequential cell in every known state of its walk (rchar/sequential.py).

reference  leakage(): one run walks every state, LEAK_STEP x tscale each, at a fixed step;
           a state's leakage is the mean of the supply-current samples over its window's
           last 20 %.
fast       leakage_captured(): each state from its captured deck (rchar/seqrun.py) held
           LEAK_HOLD x tscale with no edge: the state's DC leakage.
`when` as the kit writes it (inputs and outputs); positive = drawn from VPWR.
"""
from .bench import ramp_time

LEAK_STEP = 1000.0    # ns x tscale: each walk step of the leakage run (internal nodes settle by leakage: us)
LEAK_HOLD = 1e8       # ns x tscale: the fast method holds each captured state this long (floating
                      # nodes settle by leakage over ms: lat_1 tt held 1 us, 10 us, 1 ms, 10 ms:
                      # 0.0612, 0.0082, 0.00289, 0.00288 nW)


def leakage(run, model):
    """[(when, nW)] over the distinct known states of the walk."""
    from .sequential import FAST, Timeline, copy_of, known
    w = model.seq.walk
    step = LEAK_STEP * run.ts
    tl = Timeline(model, w[0][0])
    for i in range(1, len(w)):
        for p in model.true_inputs:
            if w[i][0][p] != w[i - 1][0][p]:
                tl.change(i * step, p, w[i][0][p], ramp_time(FAST))
    c = copy_of(tl, {})
    states = {}
    for i, (s, outs) in enumerate(w):
        if known(outs):
            when = '&'.join([p if s[p] else '!' + p for p in model.inputs] +
                            [o if outs[o] == '1' else '!' + o for o in model.outputs])
            states.setdefault(when, []).append(i)
            c.meas.append(dict(type='leak', name=i, t0=i * step + 0.2 * step, t1=(i + 1) * step))
    res, _ = run.run(c, len(w) * step, step / 50, leak=True)
    return [(when, sum(res[i] for i in idx) / len(idx)) for when, idx in sorted(states.items())]


def leak_states(model):
    """{when: [walk steps]} of the distinct known states of the walk (`when` as the kit writes it)."""
    from .sequential import known
    states = {}
    for i, (s, outs) in enumerate(model.seq.walk):
        if known(outs):
            when = '&'.join([p if s[p] else '!' + p for p in model.inputs] +
                            [o if outs[o] == '1' else '!' + o for o in model.outputs])
            states.setdefault(when, []).append(i)
    return states


def leakage_captured(run, model):
    """[(when, nW)], the fast method: each state from its captured deck (rchar/seqrun.py), held
    LEAK_HOLD x tscale with no edge (Gear, gmin 1e-15, as leakage()), the supply current's
    time-weighted mean over the last 20 %: the DC leakage of that state (kit: dfxtp_1 tt
    0.0084 nW, dlxtp_1 0.0079).  leakage() walks every state in one run, 1 us each at a fixed
    step, and its sample means are noise that moves with the step (lat_1 tt -27..190 nW at
    the reference's step, -74..36 at a tenth of it)."""
    from .bench import _integ
    from .sequential import copy_of
    out = []
    T = LEAK_HOLD * run.ts
    for when, idx in sorted(leak_states(model).items()):
        tl, _ = run.prefix(model, idx[0], run.ts)
        _, raw = run.run(copy_of(tl, {}), T, T / 50, leak=True)
        t = raw['time'] * 1e9
        i = _integ(t, raw['i(vp0)'], 0.8 * T, T) / (0.2 * T)
        out.append((when, -i * run.vdd * 1e9))
    return out
