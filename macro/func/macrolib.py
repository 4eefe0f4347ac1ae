"""Shared helpers of macro/func and macro/char: build rotlay_dp<W>, extract it with
parasitics (Magic, flow/extract_rc), run ngspice, and the behavioural model
in Icarus.  Standard library + numpy; char/rchar is imported read-only for raw files.
"""
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, 'char'))
from rchar.spice import read_raw, read_subckt  # noqa: E402,F401

PDK = os.environ.get('PDK_ROOT') or sys.exit('PDK_ROOT is not set: the kit is read from $PDK_ROOT/sky130A')
SPINIT = os.path.join(PDK, 'sky130A/libs.tech/combined/spinit')
ROTLAY = os.path.join(ROOT, 'build', 'cmake', 'rotlay')
BEHAV = os.path.join(ROOT, 'macro', 'rotlay_dp_behav.v')

sys.path.insert(0, os.path.join(ROOT, 'flow'))
import corners as cornertab  # noqa: E402  (tech/sky130/corners.txt)
import spice_models  # noqa: E402  (the kit models, one flattened file per section)


def models_line(section):
    """The netlist line of the kit models of a corner section (flow/spice_models.py)."""
    return spice_models.model_line(section)

# short name: (model section, VDD, temperature C, Liberty corner name), every corner of the table
CORNERS = {c.short: (c.section, c.vdd, c.temp, c.name) for c in cornertab.or_exit(cornertab.load)}


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def name_of(width):
    return 'rotlay_dp%d' % width


def signal_ports(width):
    """(inputs, outputs) in bit order, as the extracted .subckt names them."""
    ins = ['A%d[%d]' % (k, i) for k in range(4) for i in range(width)]
    ins += ['S[0]', 'S[1]', 'SH[0]', 'SH[1]', 'SH[2]', 'OE_N']
    outs = ['Y[%d]' % i for i in range(width)]
    return ins, outs


def node(port):
    """ngspice-safe node name for a port: A0[3] -> a0_3."""
    return re.sub(r'\[(\d+)\]', r'_\1', port).lower()


def build_macro(width, outdir):
    """rotlay assemble macro/slice.txt --width W --out outdir (no LEF/Verilog written)."""
    if not os.access(ROTLAY, os.X_OK):
        raise RuntimeError('%s missing: run `make tool` first' % ROTLAY)
    os.makedirs(outdir, exist_ok=True)
    t0 = time.time()
    r = subprocess.run([ROTLAY, 'assemble', os.path.join(ROOT, 'macro', 'slice.txt'),
                        '--width', str(width), '--out', outdir],
                       cwd=ROOT, capture_output=True, text=True)
    gds = os.path.join(outdir, name_of(width) + '.gds')
    if r.returncode or not os.path.exists(gds):
        raise RuntimeError('rotlay assemble failed:\n' + r.stdout + r.stderr)
    return gds, time.time() - t0


def extract_rc(gds, cell, out, work, mode='rc'):
    """Magic RC extraction by flow/extract_rc (hierarchical extract + extresist, flat
    netlist, reproducible: see there).  Returns dict(seconds, R, C, X, ports)."""
    if os.path.isdir(work):
        shutil.rmtree(work)
    t0 = time.time()
    r = subprocess.run([os.path.join(ROOT, 'flow', 'extract_rc'), cell, gds, out, '--work', work,
                        '--mode', mode], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    dt = time.time() - t0
    if r.returncode != 0 or not os.path.exists(out) or os.path.getsize(out) == 0:
        raise RuntimeError('no netlist from Magic (see %s/magic.log): %s' % (work, (r.stdout + r.stderr).strip()))
    ports, body = read_subckt(out, cell)
    lines = body.splitlines()
    return dict(seconds=dt, ports=ports,
                R=sum(1 for l in lines if l[:1] in 'Rr'),
                C=sum(1 for l in lines if l[:1] in 'Cc'),
                X=sum(1 for l in lines if l[:1] in 'XxMm'))


def dut_text(netlist, cell, width):
    """The .subckt renamed <cell>_dut; checks that every port of the macro is on it.
    Returns (ports, text)."""
    ports, body = read_subckt(netlist, cell)
    ins, outs = signal_ports(width)
    missing = [p for p in ins + outs + ['VPWR', 'VGND'] if p not in ports]
    extra = [p for p in ports if p not in ins + outs + ['VPWR', 'VGND']]
    if missing or extra:
        raise RuntimeError('%s: .subckt %s ports missing %s, unexpected %s'
                           % (netlist, cell, missing, extra))
    text = '.subckt %s_dut %s%s.ends %s_dut\n' % (cell, ' '.join(ports), body, cell)
    return ports, text


def instance_line(ports, cell, nodemap):
    """X line connecting every port by name (nodemap: port -> node, default node(port))."""
    conn = []
    for p in ports:
        if p == 'VPWR':
            conn.append('vpwr')
        elif p == 'VGND':
            conn.append('0')
        else:
            conn.append(nodemap.get(p, node(p)))
    return 'Xdut %s %s_dut' % (' '.join(conn), cell)


LAST_CPU = {}   # workdir -> CPU seconds (user + sys) of the last ngspice run there


def run_ngspice(workdir, deck, name='tb.cir'):
    """ngspice -b in workdir (with .spiceinit copied at run time). Returns (seconds, log).
    OMP_WAIT_POLICY=PASSIVE: ngspice starts a second OpenMP thread even with
    OMP_NUM_THREADS=1, and its busy-wait doubled the CPU time of every run."""
    os.makedirs(workdir, exist_ok=True)
    shutil.copyfile(SPINIT, os.path.join(workdir, '.spiceinit'))
    with open(os.path.join(workdir, name), 'w') as f:
        f.write(deck)
    t0 = time.time()
    with open(os.path.join(workdir, 'ngspice.log'), 'w') as lf:
        pr = subprocess.Popen(['ngspice', '-b', name], cwd=workdir, stdout=lf, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS='1', OMP_WAIT_POLICY='PASSIVE'))
        _, status, ru = os.wait4(pr.pid, 0)
        pr.returncode = os.waitstatus_to_exitcode(status)
    dt = time.time() - t0
    LAST_CPU[workdir] = ru.ru_utime + ru.ru_stime
    with open(os.path.join(workdir, 'ngspice.log')) as f:
        text = f.read()
    r = pr
    bad = [l for l in text.splitlines()
           if re.search(r'error|timestep too small|singular matrix|no such|unknown|redefinition|'
                        r'could not|aborted|not found', l, re.I)
           and not l.startswith(' Reference value')]
    if r.returncode or bad:
        raise RuntimeError('ngspice failed in %s (rc %d):\n%s' % (
            workdir, r.returncode, '\n'.join((bad or text.splitlines())[-15:])))
    return dt, text


def behav_outputs(width, vectors, work):
    """Simulate macro/rotlay_dp_behav.v over vectors (dicts A0..A3 ints, S, SH, OE_N)
    and return the printed Y per vector as strings MSB first (0/1/x/z)."""
    os.makedirs(work, exist_ok=True)
    L = ['`timescale 1ns/1ps', 'module tb;',
         '  reg [%d:0] A0, A1, A2, A3; reg [1:0] S; reg [2:0] SH; reg OE_N;' % (width - 1),
         '  wire [%d:0] Y;' % (width - 1),
         '  rotlay_dp_behav #(.WIDTH(%d)) dut(.A0(A0), .A1(A1), .A2(A2), .A3(A3), .S(S), '
         '.SH(SH), .OE_N(OE_N), .Y(Y));' % width,
         '  initial begin']
    for n, v in enumerate(vectors):
        L.append("    A0 = %d'h%x; A1 = %d'h%x; A2 = %d'h%x; A3 = %d'h%x; S = 2'd%d; SH = 3'd%d; "
                 "OE_N = 1'b%d; #1 $display(\"V %d %%b\", Y);" % (
                     width, v['A0'], width, v['A1'], width, v['A2'], width, v['A3'],
                     v['S'], v['SH'], v['OE_N'], n))
    L += ['    $finish;', '  end', 'endmodule']
    tb = os.path.join(work, 'tb_behav.v')
    with open(tb, 'w') as f:
        f.write('\n'.join(L) + '\n')
    exe = os.path.join(work, 'tb_behav.vvp')
    r = subprocess.run(['iverilog', '-g2012', '-o', exe, tb, BEHAV], capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError('iverilog failed:\n' + r.stdout + r.stderr)
    r = subprocess.run(['vvp', '-n', exe], capture_output=True, text=True)
    out = {}
    for l in r.stdout.splitlines():
        t = l.split()
        if len(t) == 3 and t[0] == 'V':
            out[int(t[1])] = t[2]
    if r.returncode or len(out) != len(vectors):
        raise RuntimeError('vvp failed or short output:\n' + r.stdout + r.stderr)
    with open(os.path.join(work, 'truth.txt'), 'w') as f:
        for n, v in enumerate(vectors):
            f.write('%d A0=%x A1=%x A2=%x A3=%x S=%d SH=%d OE_N=%d -> Y=%s\n' % (
                n, v['A0'], v['A1'], v['A2'], v['A3'], v['S'], v['SH'], v['OE_N'], out[n]))
    return [out[n] for n in range(len(vectors))]


def pwl(points, vdd):
    """points: [(t_ns, level01)] -> PWL text."""
    return 'PWL(%s)' % ' '.join('%.6gn %.6g' % (t, v * vdd) for t, v in points)


def wave(levels, starts, edge):
    """Piecewise-linear wave of a 0/1 signal that takes levels[k] from starts[k]
    (ramp of `edge` ns starting at starts[k])."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts.append((starts[k], levels[k - 1]))
            pts.append((starts[k] + edge, levels[k]))
    return pts
