#!/usr/bin/python3
"""A damaged copy of a routed gcd netlist, for block/gcd/selftest.

    damage_netlist.py MODE IN.v OUT.v

MODE
  swap-in-out   the first instance of a cell of the library with an input pin A* and an
                output pin Y or X: the nets of those two pins exchanged (LVS must fail)
  swap-outputs  the cells driving the output ports resp_msg[0] and resp_msg[1] (ORFS's output
                buffers): the nets of their input pins A exchanged, so that the two result
                bits trade places (the bench must fail).  A pin swap inside the logic is not
                enough for a bench: gcd's mapped logic has swaps that no input sequence can
                see (an o21ai whose A1 and B1 differ only in states where its mux does not
                select it)
Prints what it changed; exit 1 when no instance fits (nothing written).
"""
import re
import sys

INST = re.compile(r"^\s*(rotlay_sd__\w+|sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
PAIRS = {"swap-in-out": [("A", "Y"), ("A", "X"), ("A1", "Y"), ("A1", "X")]}
OUTPUT_BITS = ("resp_msg[0]", "resp_msg[1]")


def swap_outputs(text, dst):
    found = {}
    for m in INST.finditer(text):
        pins = {k: v.strip() for k, v in PIN.findall(m.group(3))}
        for bit in OUTPUT_BITS:
            if pins.get("X") == bit and "A" in pins:
                found[bit] = (m, pins)
    if len(found) != 2:
        print("damage_netlist.py: no buffers with X on %s" % " and ".join(OUTPUT_BITS), file=sys.stderr)
        return 1
    (m0, p0), (m1, p1) = found[OUTPUT_BITS[0]], found[OUTPUT_BITS[1]]
    edits = sorted([(m0, p0["A"], p1["A"]), (m1, p1["A"], p0["A"])], key=lambda e: e[0].start(3), reverse=True)
    for m, old, new in edits:
        body = re.sub(r"\.A\(\s*%s\s*\)" % re.escape(old), ".A(%s)" % new, m.group(3), count=1)
        text = text[:m.start(3)] + body + text[m.end(3):]
    with open(dst, "w") as f:
        f.write(text)
    print("%s %s (X %s) and %s %s (X %s): inputs A %s and %s exchanged" % (
        m0.group(1), m0.group(2), OUTPUT_BITS[0], m1.group(1), m1.group(2), OUTPUT_BITS[1], p0["A"], p1["A"]))
    return 0


def main(argv):
    if len(argv) != 4 or argv[1] not in list(PAIRS) + ["swap-outputs"]:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    mode, src, dst = argv[1:]
    text = open(src).read()
    if mode == "swap-outputs":
        return swap_outputs(text, dst)
    for m in INST.finditer(text):
        pins = dict(PIN.findall(m.group(3)))
        for a, b in PAIRS[mode]:
            if a in pins and b in pins and pins[a].strip() != pins[b].strip():
                body = m.group(3)
                body = body.replace(".%s(%s)" % (a, pins[a]), ".%s(@@A@@)" % a)
                body = body.replace(".%s(%s)" % (b, pins[b]), ".%s(%s)" % (b, pins[a]))
                body = body.replace("@@A@@", pins[b])
                out = text[:m.start(3)] + body + text[m.end(3):]
                with open(dst, "w") as f:
                    f.write(out)
                print("%s %s: .%s(%s) and .%s(%s) exchanged" % (m.group(1), m.group(2), a, pins[a].strip(), b, pins[b].strip()))
                return 0
    print("damage_netlist.py: no instance with pins %s in %s" % (PAIRS[mode], src), file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
