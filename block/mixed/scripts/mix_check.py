#!/usr/bin/python3
"""Is the routed block mixed: kit logic cells and dense cells in the same rows, the dense
cells in both row orientations, and every dense cell the hand-written port instantiates
placed?   mix_check.py PLACEMENT RTL FACTS
PLACEMENT: "<master> <x> <y> <orient>" lines (scripts/mix.tcl); RTL: the Verilog whose
rotlay_sd instances must all be placed. Prints one line PASS/FAIL with the counts."""
import collections
import re
import sys

KIT = "sky130_fd_sc_hd__"
PHYSICAL = re.compile(r"__(tapvpwrvgnd|fill|decap|tap|endcap|spacer)_")


def main():
    place, rtl, facts = sys.argv[1:4]
    rows = collections.defaultdict(lambda: {"kit": 0, "sd": 0, "orient": set()})
    masters = collections.Counter()
    for line in open(place):
        w = line.split()
        if len(w) != 4:
            continue
        m, y, o = w[0], round(float(w[2]), 3), w[3]
        masters[m] += 1
        if PHYSICAL.search(m):
            continue
        if m.startswith(KIT):
            rows[y]["kit"] += 1
        elif m.startswith("rotlay_sd__"):
            rows[y]["sd"] += 1
            rows[y]["orient"].add(o)
    wanted = collections.Counter(re.findall(r"^\s*(rotlay_sd__\w+)\s+\w+\s*\(", open(rtl).read(), re.M))
    missing = [c for c, n in wanted.items() if masters[c] < n]
    mixed = [y for y, r in rows.items() if r["kit"] and r["sd"]]
    orients = set().union(*(r["orient"] for r in rows.values())) if rows else set()
    kit = sum(n for m, n in masters.items() if m.startswith(KIT) and not PHYSICAL.search(m))
    sd = sum(n for m, n in masters.items() if m.startswith("rotlay_sd__"))
    with open(facts, "w") as f:
        f.write("kit_logic_cells %d\nsd_cells %d\nrows %d\nmixed_rows %d\nsd_orients %s\n" % (
            kit, sd, len(rows), len(mixed), ",".join(sorted(orients))))
        for m, n in sorted(masters.items()):
            f.write("master %s %d\n" % (m, n))
    ok = mixed and len(orients) >= 2 and not missing
    print("%s mix: %d kit logic cells and %d rotlay_sd cells; %d of %d rows hold both; rotlay_sd orientations %s%s" % (
        "PASS" if ok else "FAIL", kit, sd, len(mixed), len(rows), ",".join(sorted(orients)) or "none",
        "; not placed: " + " ".join(missing) if missing else ""))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
