#!/usr/bin/env python3
"""Does the routed block use every cell of the library, and use it as intended?

  coverage.py OUR.lef ROUTED.def SYNTH.v

Checks (each failure is listed):
  * every MACRO of the LEF has at least one component in the DEF;
  * taps and end caps were placed by tapcell (component names TAP_/PHY_ prefixes of
    OpenROAD), spacers by filler_placement (FILLER_), and none of them is in the netlist;
  * the dual-rail cells (every drive of mux2, mux2i, mux4, mux4i) are not made by synthesis
    (all of them are instances of the hand-written part, names q.*), and each select pair
    (S,S_B), (S0,S0_B), (S1,S1_B) is driven by the X and X_B of one select driver (seldrv_*).
Prints "PASS coverage: ..." or "FAIL coverage: ..." and a table "CELL name count"; exit 0/1.
"""
import re
import sys
from collections import Counter, defaultdict

# select pairs of the dual-rail functions (every drive)
DUAL_FUNCS = {"mux2": [("S", "S_B")], "mux2i": [("S", "S_B")],
              "mux4": [("S0", "S0_B"), ("S1", "S1_B")], "mux4i": [("S0", "S0_B"), ("S1", "S1_B")]}


def func_of(cell):
    """rotlay_sc__mux4i_2 -> mux4i"""
    return cell.split("__", 1)[-1].rsplit("_", 1)[0]


def dual_pairs(cell):
    return DUAL_FUNCS.get(func_of(cell), [])


def main():
    lef, deff, synth = sys.argv[1:]
    macros = {}
    cur = None
    for line in open(lef):
        t = line.split()
        if len(t) == 2 and t[0] == "MACRO":
            cur = t[1]
        elif cur and t[:1] == ["CLASS"]:
            macros[cur] = " ".join(t[1:]).rstrip(" ;")
            cur = None
    txt = open(deff).read()
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", txt, re.S | re.M).group(1)
    inst_master = {}
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", comps, re.M):
        inst_master[m.group(1).replace("\\", "")] = m.group(2)
    count = Counter(inst_master.values())
    why = []
    for mac in sorted(macros):
        if count[mac] == 0:
            why.append("%s not used" % mac)
    for inst, mac in inst_master.items():
        cls = macros.get(mac, "")
        if cls == "CORE WELLTAP" and not inst.startswith("TAP_"):
            why.append("tap %s not from tapcell" % inst)
        if cls.startswith("ENDCAP") and not inst.startswith("PHY_"):
            why.append("end cap %s not from tapcell" % inst)
        if cls == "CORE SPACER" and not inst.startswith("FILLER_"):
            why.append("spacer %s not from filler_placement" % inst)
    syn = open(synth).read()
    for mac in [m for m in macros if dual_pairs(m) or func_of(m) in ("seldrv", "bushold")]:
        for m in re.finditer(r"^\s*%s\s+(\S+)" % re.escape(mac), syn, re.M):
            if not m.group(1).lstrip("\\").startswith("q."):
                why.append("%s instance %s made by synthesis" % (mac, m.group(1)))
    # DEF nets: pin -> net
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", txt, re.S | re.M).group(1)
    pin_net = {}
    for m in re.finditer(r"^\s*-\s+(\S+)(.*?);", nets, re.S | re.M):
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", m.group(2)):
            pin_net[(inst.replace("\\", ""), pin)] = m.group(1)
    driver = {}
    for inst, mac in inst_master.items():
        if func_of(mac) == "seldrv":
            driver[pin_net.get((inst, "X"))] = (inst, "X")
            driver[pin_net.get((inst, "X_B"))] = (inst, "X_B")
    npairs = 0
    for inst, mac in inst_master.items():
        for s, sb in dual_pairs(mac):
            a, b = driver.get(pin_net.get((inst, s))), driver.get(pin_net.get((inst, sb)))
            if not a or not b or a[0] != b[0] or a[1] != "X" or b[1] != "X_B":
                why.append("%s %s/%s not driven by one seldrv X/X_B (%s, %s)" % (inst, s, sb, a, b))
            else:
                npairs += 1
    for mac in sorted(macros):
        print("CELL %s %d %s" % (mac, count[mac], macros[mac].replace(" ", "_")))
    if why:
        print("FAIL coverage: " + "; ".join(why[:12]) + (" ... (%d)" % len(why) if len(why) > 12 else ""))
        return 1
    print("PASS coverage: %d of %d library cells used, %d instances; %d dual-rail select pairs each from one seldrv"
          % (sum(1 for m in macros if count[m]), len(macros), sum(count.values()), npairs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
