#!/usr/bin/python3
"""A damaged copy of a routed gcd netlist, for block/gcd/selftest.

    damage_netlist.py MODE IN.v OUT.v

MODE
  swap-in-out   the first instance of a cell of the library with an input pin A* and an
                output pin Y or X: the nets of those two pins exchanged (LVS must fail)
  swap-inputs   the first instance of a cell whose inputs are not interchangeable (A1 and B1
                of an and-or/or-and gate, or A0 and S of a multiplexer): the nets of those
                two pins exchanged (the bench must fail)
Prints what it changed; exit 1 when no instance fits (nothing written).
"""
import re
import sys

INST = re.compile(r"^\s*(rotlay_sd__\w+|sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
PAIRS = {"swap-in-out": [("A", "Y"), ("A", "X"), ("A1", "Y"), ("A1", "X")],
         "swap-inputs": [("A1", "B1"), ("A0", "S")]}


def main(argv):
    if len(argv) != 4 or argv[1] not in PAIRS:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    mode, src, dst = argv[1:]
    text = open(src).read()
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
