"""Cells without logic that have devices (the decap) in flow/func/check: a stated DC and
small-signal test instead of a truth table.

Bench: VPWR = VPB at VDD, VGND = VNB = 0 (the corner's models, supply and temperature).
  * DC (`op`): every supply current below IDC_MAX: the capacitor devices and their tie
    make no path between the rails.
  * AC at 1 MHz on VPWR: C = -Im(I(VPWR)) / (2 pi f) at VDD and again with the supplies at
    V_OFF (0.1 V, below every threshold).  The MOS capacitors add their gate capacitance
    only when inverted, i.e. when the internal tie holds their gates at the rails: the cell
    passes when C(VDD) >= C_RATIO x C(V_OFF).  A tie that does not hold (gates floating or
    at the wrong rail) leaves only the wiring and junction capacitance, a ratio near 1.
"""
import re

F_AC = 1e6           # Hz
V_OFF = 0.1          # V: the supplies below every threshold
C_RATIO = 1.3        # C(VDD) / C(V_OFF) at least this (clean decap_7, extracted: ~1.5)


def bench(header_lines, sub_ports, cell, vdd):
    L = list(header_lines)
    for p in sub_ports:
        if p not in ("VPWR", "VGND", "VPB", "VNB"):
            raise ValueError("unexpected port %s for a cell without logic" % p)
    L += ["V_VPWR VPWR 0 dc {vdd} ac 1",
          "V_VPB VPB VPWR 0",
          "V_VGND VGND 0 0",
          "V_VNB VNB VGND 0",
          "Xdut %s %s_dut" % (" ".join(sub_ports), cell),
          ".control",
          "op",
          "print i(V_VPWR) i(V_VPB) i(V_VGND) i(V_VNB)",
          "ac lin 1 %g %g" % (F_AC, F_AC),
          "let c_on = -imag(i(V_VPWR))/(2*pi*%g)" % F_AC,
          "print c_on",
          "alterparam vdd=%g" % V_OFF,
          "reset",
          "ac lin 1 %g %g" % (F_AC, F_AC),
          "let c_off = -imag(i(V_VPWR))/(2*pi*%g)" % F_AC,
          "print c_off",
          ".endc", ".end", ""]
    return "\n".join(L)


def judge(tag, cell, corner, logtxt, ndev, cdl_devs, vdd, idc_max):
    cur = {}
    for m in re.finditer(r"(?im)^\s*i\(v_(\w+)\)\s*=\s*([-+0-9.eE]+)", logtxt):
        cur[m.group(1).upper()] = float(m.group(2))
    caps = {}
    for m in re.finditer(r"(?im)^\s*(c_on|c_off)\s*=\s*([-+0-9.eE]+)", logtxt):
        caps[m.group(1).lower()] = float(m.group(2))
    bad = []
    if ndev != cdl_devs:
        bad.append("%d devices in the netlist, %d in the CDL" % (ndev, cdl_devs))
    if not cur:
        bad.append("no currents printed")
    for p, i in sorted(cur.items()):
        if abs(i) >= idc_max:
            bad.append("I(%s) = %.3g A >= %.3g A (path between the rails)" % (p, i, idc_max))
    con, coff = caps.get("c_on"), caps.get("c_off")
    if con is None or coff is None or coff <= 0:
        bad.append("capacitance not measured")
        ratio = None
    else:
        ratio = con / coff
        if ratio < C_RATIO:
            bad.append("C(VDD) = %.2f fF is %.2fx C(%g V) = %.2f fF < %.2fx: the capacitors are not on"
                       % (con * 1e15, ratio, V_OFF, coff * 1e15, C_RATIO))
    if bad:
        return ["FAIL %s %s %s: decap: %s" % (tag, cell, corner, "; ".join(bad))]
    return ["PASS %s %s %s: decap: %d devices, supply currents < %.0e A, C(VPWR-VGND) %.2f fF at %g V, "
            "%.2fx C at %g V (>= %.2fx)" % (tag, cell, corner, ndev, idc_max, con * 1e15, vdd, ratio,
                                            V_OFF, C_RATIO)]
