#!/usr/bin/env python3
"""Writes reports/block.md from the outputs of block/run (measured data only).

  report.py OUTDIR REPORT.md PNGNAME

Every number comes from a file in OUTDIR; a missing file gives "(not run)". Exit 1 when
the report could not be written.
"""
import os
import re
import sys
from collections import Counter

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow"))
import machine_paths  # noqa: E402  (what a machine path is, and its portable form)


def read(path, default=None):
    try:
        return open(path).read()
    except OSError:
        return default


def first_line(path, default="(not run)"):
    t = read(path)
    return t.splitlines()[0].strip() if t and t.strip() else default


def kv(path):
    d = {}
    for line in (read(path) or "").splitlines():
        t = line.split(" ", 1)
        if len(t) == 2:
            d[t[0]] = t[1].strip()
    return d


def main():
    out, rep, pngname = sys.argv[1:]
    info = kv(os.path.join(out, "run_info.txt"))
    steps = [l.rstrip() for l in (read(os.path.join(out, "steps.txt")) or "").splitlines() if l.strip()]
    L = []
    w = L.append
    w("# rotlay_blk: the rotlay_sc block (generated)")
    w("")
    w("Written by `block/run` (`make -C block`); do not edit. Every number below is read from the")
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))  # the repository
    w("run's output files in `%s`." % (os.path.relpath(out, root) if out.startswith(root) else out))
    w("")
    w("| run | |")
    w("|---|---|")
    w("| date (UTC) | %s |" % info.get("date", "?"))
    w("| git HEAD | %s (plus the working tree) |" % info.get("git", "?"))
    lef = info.get("lef", "?")
    w("| cell LEF | `%s` (sha1 %s) |" % (os.path.relpath(lef, root) if lef.startswith(root) else lef, info.get("lef_sha1", "?")))
    w("| jobs / cores visible / CPU affinity | %s / %s / %s |" % (info.get("jobs"), info.get("nproc"), info.get("affinity")))
    w("| total wall time | %s s |" % info.get("total_s", "?"))
    w("")
    w("## Steps")
    w("")
    w("| result | step | wall time | detail |")
    w("|---|---|---|---|")
    for s in steps:
        m = re.match(r"(\S+)\s+(\S+)\s+(\S+(?: s)?)\s*(.*)", s)
        if m:
            w("| %s | %s | %s | %s |" % (m.group(1), m.group(2), m.group(3), m.group(4).replace("|", "\\|")))
    w("")

    # ---------------------------------------------------------------- failure detail
    pnrlog = read(os.path.join(out, "pnr.log")) or ""
    acc = re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)", pnrlog)
    if acc:
        w("## Pin access failures (detailed router, DRT-0073)")
        w("")
        w("The router found no access point on these pins (a cell defect: see the cell's LEF PIN).")
        w("")
        w("| cell | pin | instances named by the router |")
        w("|---|---|---|")
        c = Counter((m, p) for _, p, m in acc)
        for (m, p), n in sorted(c.items()):
            insts = sorted(i for i, pp, mm in acc if mm == m and pp == p)
            w("| %s | %s | %d (%s) |" % (m, p, n, ", ".join(insts)))
        w("")

    # ---------------------------------------------------------------- design
    w("## Block")
    w("")
    w("Three ports drive one tri-state result bus held by bus keepers (`block/rtl/`). Port P,")
    w("`rot(A[S], SH)`, is behavioural Verilog synthesised by Yosys onto rotlay_sc with the arbiter")
    w("and decoders (the read port wins; P drives when GNT=0, Q when GNT=1, neither when OE_N) and")
    w("the constant `ID` (tie cells); port Q, `rot(A[T], TH)`, is hand-written gate level with the")
    w("dual-rail muxes and their `seldrv` select drivers; port R is a two-word register file of")
    w("the register-file leaves (`lat_1` bits and master latches, `wckdrv_1` word clocks, `einvd_1`")
    w("read ports), written from the bus at a rising edge of CLK. `RD = bus`, `SGN_N = !bus[7]`; the")
    w("registers `RQ` (the bus) and `FQ` (its flags, from the synthesis gates) are `dff_1`, clocked")
    w("through `clkbuf_1`/`clkbuf_4`.")
    w("")
    w("Liberty (OpenSTA, `block/scripts/lib_check.tcl`): %s." % first_line(os.path.join(out, "liberty.result")))
    w("")
    w("Synthesis: %s." % first_line(os.path.join(out, "synth.result")))
    w("")
    w("Function (Icarus, cell models `cells/*/*.v`, random vectors against the specification):")
    w("")
    w("* synthesised netlist: %s" % first_line(os.path.join(out, "sim-synth.result")))
    w("* routed netlist: %s" % first_line(os.path.join(out, "sim-routed.result")))
    w("")

    # ---------------------------------------------------------------- cells
    cov = read(os.path.join(out, "coverage.txt"))
    if cov:
        w("## Cells")
        w("")
        w("| cell | class | instances |")
        w("|---|---|---|")
        for m in re.finditer(r"^CELL (\S+) (\d+) (\S+)", cov, re.M):
            w("| %s | %s | %s |" % (m.group(1), m.group(3).replace("_", " "), m.group(2)))
        w("")
        verdict = [l for l in cov.splitlines() if l.startswith(("PASS", "FAIL"))]
        w(verdict[0] if verdict else "(no coverage verdict)")
        w("")

    # ---------------------------------------------------------------- physical
    met = {}
    for line in (read(os.path.join(out, "pnr", "pnr_metrics.txt")) or "").splitlines():
        t = line.split(" ")
        if t[0] == "cell":
            continue
        if t[0] == "wirelength_um" and len(t) == 3:
            met["wl " + t[1]] = t[2]
        else:
            met[t[0]] = " ".join(t[1:])
    if met:
        w("## Floorplan, utilisation, wires")
        w("")
        w("| quantity | value |")
        w("|---|---|")
        for k, label in [("die_um", "die (um)"), ("core_um", "core (um)"), ("rows", "rows of rotlay_site (0.46 x 4.08 um)"),
                         ("core_area_um2", "core area (um2)"), ("area_logic_um2", "logic cells area (um2)"),
                         ("area_tap_endcap_um2", "taps + end caps area (um2)"), ("area_spacer_um2", "spacers area (um2)"),
                         ("util_logic_pct", "utilisation, logic cells (%)"),
                         ("util_with_phys_pct", "utilisation, with taps and end caps (%)"),
                         ("util_with_fill_pct", "row fill with spacers (%)"),
                         ("wirelength_um", "routed signal wire length (um)")]:
            if k in met:
                w("| %s | %s |" % (label, met[k]))
        for k in sorted(x for x in met if x.startswith("wl ")):
            w("| wire length on %s (um) | %s |" % (k[3:], met[k]))
        for k, label in [("route_drc", "detailed-route DRC violations (TritonRoute)"), ("unrouted_nets", "unrouted signal nets")]:
            if k in met:
                w("| %s | %s |" % (label, met[k]))
        w("")
        w("Power: our met1 rails are the followpins (0.48 um); met4 vertical and met5 horizontal straps")
        w("(1.6 um, pitch 27.14 / 27.2 um, as sky130hd) with met1-met4 and met4-met5 vias; the power pins")
        w("are on met5.")
        w("")

    # ---------------------------------------------------------------- timing
    sta = read(os.path.join(out, "sta.txt"))
    if sta:
        w("## Timing (OpenSTA, routed netlist, OpenRCX parasitics)")
        w("")
        sdc = read(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rotlay_blk.sdc")) or ""
        per = re.search(r"-period\s+([0-9.]+)", sdc)
        ind = re.search(r"set_input_delay\s+([0-9.]+)", sdc)
        outd = re.search(r"set_output_delay\s+([0-9.]+)", sdc)
        w("Constraints `block/rotlay_blk.sdc`: clock `clk` on CLK, period %s ns, propagated through its buffers;"
          % (per.group(1) if per else "?"))
        w("inputs %s ns after the clock edge (driven by `buf_2`), outputs required %s ns before the next one"
          % (ind.group(1) if ind else "?", outd.group(1) if outd else "?"))
        w("(5 fF load). Max rows: setup; min rows: hold (the earliest arrival against the capturing edge).")
        w("")
        w("| corner | check | worst slack (ns) | arrival (ns) | from | to |")
        w("|---|---|---|---|---|---|")
        for m in re.finditer(r"^STA (\S+) (max|min) worst_slack_ns (\S+) path (\S+) (\S+) arrival_ns (\S+)", sta, re.M):
            w("| %s | %s | %s | %s | %s | %s |" % (m.group(1), m.group(2), m.group(3), m.group(6), m.group(4), m.group(5)))
        w("")
        for key, label in [("max_slew_violations", "max slew violations (all corners)"),
                           ("max_cap_violations", "max capacitance violations (all corners)"),
                           ("spef_unannotated_signal_drivers", "signal drivers without parasitics")]:
            m = re.search(r"^STA %s (\S+)" % key, sta, re.M)
            w("* %s: %s" % (label, m.group(1) if m else "(not run)"))
        w("")
        m = re.search(r"==== (\S+) max\n(.*?)\n\n\n", sta, re.S)   # the first setup corner in the table
        if m:
            w("Worst %s path:" % m.group(1))
            w("")
            w("```")
            w(m.group(2).strip())
            w("```")
            w("")

    # ---------------------------------------------------------------- signoff
    w("## DRC and LVS of the merged GDS")
    w("")
    w("The routed DEF merged with `build/cells/<cell>.gds` by KLayout (`block/scripts/merge_gds.py`):")
    w("%s" % first_line(os.path.join(out, "merge.result")))
    w("")
    w("| check | result |")
    w("|---|---|")
    w("| Magic `drc(full)`, hierarchical | %s |" % first_line(os.path.join(out, "magic.result")))
    w("| KLayout, kit deck (feol, beol, offgrid) | %s |" % first_line(os.path.join(out, "klayout-drc.result")))
    w("| netgen LVS (Magic extraction vs routed Verilog + hand CDL) | %s |" % first_line(os.path.join(out, "lvs.result")))
    w("")

    # ---------------------------------------------------------------- pnr sub-steps
    sub = re.findall(r"^PNR-STEP (\S+)\s+([0-9.]+) s", pnrlog, re.M)
    if sub:
        w("OpenROAD sub-steps (s): " + ", ".join("%s %s" % s for s in sub))
        w("")
    if os.path.exists(os.path.join(out, "block.png")):
        w("## Layout")
        w("")
        w("![rotlay_blk routed (KLayout, flow/klayout/render.py)](%s)" % pngname)
        w("")
    os.makedirs(os.path.dirname(os.path.abspath(rep)), exist_ok=True)
    # log lines quote the tools' absolute paths: the report names them portably
    open(rep, "w").write(machine_paths.portable("\n".join(L) + "\n", root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
