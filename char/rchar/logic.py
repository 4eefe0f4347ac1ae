"""Pin functions from a cell's Verilog model, by exhaustive simulation (iverilog).

The truth table is the only source of the cell's logic: the Liberty function,
three_state condition, timing arcs, their unateness and side-input states are
all derived from it.  What the model cannot say (dual-rail complement pairs,
bus-hold) comes from char/cellcfg.py.
"""
import itertools
import os
import re
import subprocess

POWER = ('VPWR', 'VGND', 'VPB', 'VNB', 'KAPWR')


def module_ports(vtext, module):
    """(name, direction) of the module's ports, in declaration order."""
    m = re.search(r'\bmodule\s+%s\b' % re.escape(module), vtext)
    if not m:
        raise KeyError('module %s not found' % module)
    end = vtext.index('endmodule', m.end())
    body = re.sub(r'//[^\n]*|/\*.*?\*/', '', vtext[m.end():end], flags=re.S)
    hdr_end = body.index(';')
    header = body[:hdr_end]
    dirs = {}
    order = []
    # ANSI style inside the header, or plain declarations in the body
    for text in (header, body[hdr_end:]):
        for d in re.finditer(r'\b(input|output|inout)\b([^;()]*?)(?=;|\)|\b(?:input|output|inout)\b)', text):
            names = re.sub(r'\b(wire|reg|logic|signed|tri|supply0|supply1)\b|\[[^\]]*\]', ' ', d.group(2))
            for n in re.findall(r'[A-Za-z_][A-Za-z0-9_$]*', names):
                if n not in dirs:
                    dirs[n] = d.group(1)
                    order.append(n)
    hdr_names = re.findall(r'[A-Za-z_][A-Za-z0-9_$]*', re.sub(r'\b(input|output|inout|wire|reg|logic)\b|\[[^\]]*\]', ' ', header))
    ports = [n for n in hdr_names if n in dirs]
    seen = set()
    res = []
    for n in ports + order:
        if n not in seen and n in dirs:
            seen.add(n)
            res.append((n, dirs[n]))
    return res


def truth_table(module, vfiles, inputs, outputs, workdir, defines=()):
    """Simulate every input combination. Returns {input-tuple: {out: '0'|'1'|'z'|'x'}}."""
    os.makedirs(workdir, exist_ok=True)
    n = len(inputs)
    tb = ['`timescale 1ns/1ps', 'module rchar_tb;', '  reg [%d:0] v;' % max(n - 1, 0)]
    for o in outputs:
        tb.append('  wire o_%s;' % o)
    conns = ['.%s(v[%d])' % (p, i) for i, p in enumerate(inputs)]
    conns += ['.%s(o_%s)' % (o, o) for o in outputs]
    tb.append('  %s dut (%s);' % (module, ', '.join(conns)))
    tb.append('  integer i;')
    tb.append('  initial begin')
    tb.append('    for (i = 0; i < %d; i = i + 1) begin' % (1 << n))
    tb.append('      v = i; #1;')
    fmt = ' '.join(['%b'] * len(outputs))
    tb.append('      $display("TT %%0d %s", i%s);' % (fmt, ''.join(', o_%s' % o for o in outputs)))
    tb.append('    end')
    tb.append('    $finish;')
    tb.append('  end')
    tb.append('endmodule')
    tt = {}
    for line in run_bench('\n'.join(tb) + '\n', vfiles, workdir, 'tb_%s' % module, defines, top='rchar_tb'):
        if line.startswith('TT '):
            f = line.split()
            i = int(f[1])
            vec = tuple((i >> k) & 1 for k in range(n))
            tt[vec] = {o: f[2 + j].lower() for j, o in enumerate(outputs)}
    if len(tt) != (1 << n):
        raise RuntimeError('truth table of %s incomplete (%d rows)' % (module, len(tt)))
    return tt


def run_bench(text, vfiles, workdir, name, defines=(), top=None):
    """Compile a bench with the models (iverilog) and run it; returns its output lines."""
    os.makedirs(workdir, exist_ok=True)
    tbf = os.path.join(workdir, name + '.v')
    with open(tbf, 'w') as f:
        f.write(text)
    exe = os.path.join(workdir, name + '.vvp')
    cmd = ['iverilog', '-g2012', '-o', exe] + (['-s', top] if top else [])
    cmd += ['-D' + d for d in defines] + list(vfiles) + [tbf]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError('iverilog failed for %s:\n%s' % (name, r.stderr[-3000:]))
    r = subprocess.run(['vvp', '-n', exe], capture_output=True, text=True)
    return r.stdout.splitlines()


# ----------------------------------------------------------------- minimisation
def _qm(n, ones, dcs):
    """Quine-McCluskey + deterministic greedy cover. Terms are (mask, value)."""
    ones = sorted(set(ones))
    if not ones:
        return []
    full = (1 << n) - 1
    terms = {(full, m) for m in set(ones) | set(dcs)}
    primes = set()
    while terms:
        nxt = set()
        used = set()
        tl = sorted(terms)
        for i, (m1, v1) in enumerate(tl):
            for (m2, v2) in tl[i + 1:]:
                if m1 != m2:
                    continue
                d = v1 ^ v2
                if d and not (d & (d - 1)):
                    nxt.add((m1 & ~d, v1 & ~d))
                    used.add((m1, v1))
                    used.add((m2, v2))
        primes |= terms - used
        terms = nxt

    def covers(t, m):
        return (m & t[0]) == t[1]

    def cost(t):
        return bin(t[0]).count('1')
    remaining = set(ones)
    chosen = []
    # essential primes first, then greedy by coverage, fewest literals, stable order
    plist = sorted(primes, key=lambda t: (cost(t), t))
    for m in ones:
        cov = [t for t in plist if covers(t, m)]
        if len(cov) == 1 and cov[0] not in chosen:
            chosen.append(cov[0])
    for t in chosen:
        remaining -= {m for m in remaining if covers(t, m)}
    while remaining:
        best = max(plist, key=lambda t: (sum(1 for m in remaining if covers(t, m)), -cost(t)))
        chosen.append(best)
        remaining -= {m for m in remaining if covers(best, m)}
    return chosen


def sop(inputs, ones, dcs=()):
    """Liberty expression of the minimised sum of products of `ones` over `inputs`
    (`dcs`: don't-care minterms)."""
    n = len(inputs)
    ones = sorted(set(ones))
    if not ones:
        return '0'
    if len(set(ones) | set(dcs)) == (1 << n):
        return '1'
    terms = _qm(n, ones, list(dcs))
    out = []
    for mask, val in sorted(terms, key=lambda t: [((t[0] >> i) & 1, (t[1] >> i) & 1) for i in range(n)]):
        lits = []
        for i, p in enumerate(inputs):
            if mask & (1 << i):
                lits.append(p if val & (1 << i) else '!' + p)
        out.append('&'.join(lits))
    if len(out) == 1:
        return '(%s)' % out[0]
    return ' | '.join('(%s)' % t for t in out)


def vec_index(vec):
    return sum(b << i for i, b in enumerate(vec))


def when_expr(inputs, vec):
    return '&'.join(p if b else '!' + p for p, b in zip(inputs, vec))
