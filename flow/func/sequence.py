"""Sequential cells in flow/func/check: which input is the clock, the walk of input
changes that writes and reads every state, and the expected outputs from the model.

A cell is sequential when its Verilog model has a timing check `$setuphold (posedge|negedge
PIN, ...)`: PIN is the clock (the gate of a latch) and the edge is its reference edge (the
capturing edge of a flip-flop, the closing edge of a latch).  The walk changes one input per
step, so that no two edges race in ngspice; a complement input P_B of P follows P.  For each
data input it clocks in 0, 1, 1, 0, 0 (every value after every value), toggles the data
input before the reference edge (at the clock's resting level) and after it (at the other
level, ending at the next value), and returns the clock to rest: a flip-flop must hold
through both and ignore the return edge, a latch must follow in its transparent phase, hold
in its opaque one, and take the new value when it opens again.  The expected outputs at every step come
from simulating the same walk on the model (iverilog); steps before the first write give
'x and are not checked, and every output must take both 0 and 1 in the checked steps.

An asynchronous pin (a reset or set: the model's `$recrem (posedge|negedge PIN, ...)`, the edge
its release) is held released through the data walk; then, for each such pin and each value v
of the first data input, the walk writes v by the clock and forces the pin against it: a pulse
with the clock at rest and one at its other level (the forced value must hold after each
release), the pin asserted at rest with a reference edge during it and released after that
edge (the edge ignored: the removal order), a capture of v, the pin asserted at the clock's
other level and released at rest just before the next reference edge (the recovery order),
which captures v again.  With v opposite to the forced value a reset that misses a latch
shows: one that misses the slave leaves Q alone with the clock at rest, one that misses the
master lets the slave take the master's old value when the pin is released at the other level.
"""
import re

TARGETS = (0, 1, 1, 0, 0)   # values clocked in, in order: 0->1, 1->1, 1->0, 0->0


def model_clock(vfile, cell):
    """(pin, 'posedge'|'negedge') of the model's first $setuphold reference, or None."""
    t = open(vfile).read()
    t = re.sub(r"//[^\n]*", "", t)
    t = re.sub(r"/\*.*?\*/", "", t, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(cell), t, re.S)
    if not m:
        return None
    c = re.search(r"\$setuphold\s*\(\s*(posedge|negedge)\s+([A-Za-z_]\w*)", m.group(1))
    return (c.group(2), c.group(1)) if c else None


def model_async(vfile, cell):
    """[(pin, its released level)] of the model's $recrem checks (a reset or set pin, released
    at the check's edge: posedge, released at 1), in the model's order."""
    t = open(vfile).read()
    t = re.sub(r"//[^\n]*", "", t)
    t = re.sub(r"/\*.*?\*/", "", t, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(cell), t, re.S)
    res = []
    for e, p in re.findall(r"\$recrem\s*\(\s*(posedge|negedge)\s+([A-Za-z_]\w*)", m.group(1) if m else ""):
        if p not in [q for q, _ in res]:
            res.append((p, 1 if e == "posedge" else 0))
    return res


def walk(clock, edge, free, asyncs=()):
    """Input states over the independent inputs `free`, one input changed per step; asyncs:
    [(pin, released level)] of the asynchronous pins (see the module's docstring)."""
    released = dict(asyncs)
    data = [p for p in free if p != clock and p not in released]
    rest = 0 if edge == "posedge" else 1     # the clock's level before its reference edge
    on = 1 - rest
    cur = {p: 0 for p in free}
    cur[clock] = rest
    cur.update(released)
    steps = [dict(cur)]

    def change(p, v):
        if cur[p] != v:
            cur[p] = v
            steps.append(dict(cur))
    for d in data:
        for k, t in enumerate(TARGETS):
            nxt = TARGETS[k + 1] if k + 1 < len(TARGETS) else 0
            change(d, 1 - t)
            change(d, t)             # data activity with the clock at rest, ending at t
            change(clock, 1 - rest)  # the reference edge (a latch: closes here)
            change(d, 1 - nxt)
            change(d, nxt)           # data activity at the clock's other level, ending at the next value
            change(clock, rest)      # back (a latch opens onto the next value)
        change(d, 0)
    for r, off in asyncs:
        d = data[0]
        for v in (1, 0):
            change(d, v)
            change(clock, on)
            change(clock, rest)      # v written
            change(r, 1 - off)
            change(r, off)           # a pulse with the clock at rest: forced, held after it
            change(clock, on)        # captures v
            change(r, 1 - off)
            change(r, off)           # a pulse at the clock's other level: forced, held after it
            change(clock, rest)
            change(r, 1 - off)       # asserted at rest
            change(clock, on)        # a reference edge while asserted: ignored
            change(r, off)           # released after it (removal order)
            change(clock, rest)
            change(clock, on)        # captures v
            change(r, 1 - off)       # asserted at the clock's other level
            change(clock, rest)
            change(r, off)           # released just before the next edge (recovery order)
            change(clock, on)        # captures v
            change(clock, rest)
    return steps


def walk_table(work, vfile, cell, ins, outs, clock, edge, comp, iverilog_run, Fail):
    """(free, comp, table): table = [(input state, {out: '0'|'1'|'z'|'x'})] in walk order.
    comp: complement input -> true input; iverilog_run(work, vfile, bench text, name) gives
    the bench's "V ..." lines split into words (without the V)."""
    free = [p for p in ins if p not in comp]
    if clock not in free:
        raise Fail("clock %s of the model's $setuphold is not an independent input (%s)" % (
            clock, " ".join(free)))
    steps = []
    for s in walk(clock, edge, free, model_async(vfile, cell)):
        v = dict(s)
        for p, q in comp.items():
            v[p] = 1 - v[q]
        steps.append(v)
    L = ["`timescale 1ns/1ps", "module tb;", "    reg %s;" % ", ".join(ins),
         "    wire %s;" % ", ".join(outs),
         "    %s dut (%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in outs + ins)),
         "    initial begin"]
    for v in steps:
        L.append("        %s #1 $display(\"V %s\", %s);" % (
            " ".join("%s = 1'b%d;" % (p, v[p]) for p in ins),
            " ".join(["%b"] * len(outs)), ", ".join(outs)))
    L += ["        $finish;", "    end", "endmodule", ""]
    rows = iverilog_run(work, vfile, "\n".join(L), "model_walk")
    if len(rows) != len(steps):
        raise Fail("model walk printed %d rows for %d steps" % (len(rows), len(steps)))
    table = [(v, dict(zip(outs, [x.lower() for x in r]))) for v, r in zip(steps, rows)]
    for o in outs:
        seen = {e[o] for _, e in table}
        if not {"0", "1"} <= seen:
            raise Fail("the walk never reads %s as %s (model gives %s)" % (
                o, " and ".join(x for x in "01" if x not in seen), "/".join(sorted(seen))))
    with open("%s/truth.txt" % work, "w") as f:
        f.write("# expected outputs along the walk (clock %s, %s), from %s (iverilog)\n# %s | %s\n" % (
            clock, edge, vfile, " ".join(ins), " ".join(outs)))
        for v, e in table:
            f.write("%s | %s\n" % (" ".join(str(v[p]) for p in ins), " ".join(e[o] for o in outs)))
    return free, comp, table
