#!/usr/bin/env python3
"""The block's STA verdict from block/scripts/sta.tcl's output (block/run step sta, block/selftest).

sta.tcl prints one `STA <corner> <max|min> worst_slack_ns <x> path ...` line per path group
(find_timing_paths -group_path_count 1): a block with an asynchronous reset has a group of its
own for the recovery/removal checks beside the clock's.  The verdict of a corner and kind is the
smallest slack over all its lines, whatever their order.

  sta_verdict.py verdict STA_TXT "SETUP CORNERS" "HOLD CORNERS" "LIBS"
      one line of parts; exit 0 when every setup corner's max and every hold corner's min
      slack >= 0, no max slew or capacitance violation and every signal driver annotated
  sta_verdict.py worst STA_TXT CORNER KIND
      the line with the smallest slack of that corner and kind; exit 2 when there is none
An `STA ... worst_slack_ns` line whose slack does not parse fails (exit 2)."""
import sys


def worst_lines(lines):
    """{(corner, kind): the tokens of its line with the smallest slack}."""
    worst = {}
    for line in lines:
        t = line.split()
        if len(t) < 5 or t[0] != "STA" or t[3] != "worst_slack_ns":
            continue
        try:
            s = float(t[4])
        except ValueError:
            raise SystemExit("sta_verdict: unparsed slack %r in: %s" % (t[4], line.strip()))
        key = (t[1], t[2])
        if key not in worst or s < float(worst[key][4]):
            worst[key] = t
    return worst


def verdict(lines, setup, hold, order):
    """(ok, the parts of the result line)."""
    r = worst_lines(lines)
    ok, parts = True, []
    for c in order:
        for k in [k for k, cs in (("max", setup), ("min", hold)) if c in cs]:
            t = r.get((c, k))
            if not t:
                ok = False
                parts.append("%s %s: no path" % (c, k))
                continue
            ok &= float(t[4]) >= 0
            parts.append("%s %s slack %s ns (arrival %s)" % (c, k, t[4], t[9] if len(t) > 9 else "?"))
    una = None
    for line in lines:
        t = line.split()
        if t[:2] == ["STA", "spef_unannotated_signal_drivers"]:
            una = int(t[2])
        if t[:2] in (["STA", "max_slew_violations"], ["STA", "max_cap_violations"]):
            ok &= int(t[2]) == 0
            parts.append("%s %s" % (t[1], t[2]))
    ok &= una == 0
    parts.append("unannotated signal drivers %s" % una)
    return ok, parts


def main(argv):
    if len(argv) == 5 and argv[0] == "verdict":
        lines = open(argv[1]).read().splitlines()
        order = [kv.split("=")[0] for kv in argv[4].split()]      # the corner table's order
        ok, parts = verdict(lines, argv[2].split(), argv[3].split(), order)
        print("; ".join(parts))
        return 0 if ok else 1
    if len(argv) == 4 and argv[0] == "worst":
        t = worst_lines(open(argv[1]).read().splitlines()).get((argv[2], argv[3]))
        if not t:
            print("no STA %s %s line" % (argv[2], argv[3]))
            return 2
        print(" ".join(t))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
