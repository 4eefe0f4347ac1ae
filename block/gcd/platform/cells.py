#!/usr/bin/python3
"""The cells of a library that the ORFS platform of block/gcd/platform gives each role.

    cells.py LEF LIBERTY ROLE      prints the role's cells (one line, space-separated)

The candidates of each role are read from cells/ (the functions below name a role, never a
cell): a cell serves only if the library's LEF has it and, for a cell with a function, the
Liberty too, so that a cell not yet drawn or characterised in the library is never handed to
ORFS.  A role left without a cell is an error (`cells.py: ...`, exit 1): the platform's
config.mk then stops ORFS at once instead of a stage failing later for a missing cell.

Roles:
  dont_use  the cells neither Yosys/abc nor the resizer may make: the dual-rail cells (a
            select and its complement, char/cellcfg.py COMPLEMENT), the select drivers
            (seldrv), the keeper (bushold), the tri-state drivers (ebufn, einv*) and the
            register file's word-clock gate (wckdrv); the
            same set block/run keeps abc from, plus the tri-states that gcd has no bus for
  tap endcap  the well tap and the end cap (LEF class CORE WELLTAP, ENDCAP)
  fill      the fillers: every CORE SPACER cell, then the decap cells (ORFS's filler
            placement takes the list widest first)
  tie_hi tie_lo  the tie cell and its port ("CELL PORT")
  min_buf   the strongest plain buffer, "CELL A X" (MIN_BUF_CELL_AND_PORTS: the sky130hd
            platform gives its buf_4)
  abc_driver  the unit buffer (ABC_DRIVER_CELL)
  cts_buf   the clock buffers (CTS_BUF_LIST)
"""
import glob
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..")
sys.path.insert(0, os.path.join(ROOT, "char"))
import cellcfg  # noqa: E402

NOT_FOR_SYNTHESIS = ("seldrv", "bushold", "ebufn", "einvn", "einvp", "einvd", "wckdrv")


def lef_macros(path):
    """{macro: class} of a LEF."""
    macros, cur = {}, None
    for line in open(path):
        t = line.split()
        if t[:1] == ["MACRO"]:
            cur = t[1]
        elif cur and t[:1] == ["CLASS"]:
            macros[cur] = " ".join(x for x in t[1:] if x != ";")
        elif t[:1] == ["END"] and len(t) > 1 and t[1] == cur:
            cur = None
    return macros


def liberty_cells(path):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', open(path).read(), re.M))


def library_of(lef):
    return os.path.basename(lef)[:-4]


def functions_in_cells(library):
    """{function: [cell names of the library drawn from cells/<function>/]} (stick names renamed)."""
    out = {}
    for stick in sorted(glob.glob(os.path.join(ROOT, "cells", "*", "rotlay_sc__*.stick"))):
        fn = os.path.basename(os.path.dirname(stick))
        out.setdefault(fn, []).append(os.path.basename(stick)[:-6].replace("rotlay_sc__", library + "__", 1))
    return out


def drive(cell):
    return int(cell.rsplit("_", 1)[1])


def role(name, lef, lib):
    library = library_of(lef)
    macros = lef_macros(lef)
    libcells = liberty_cells(lib)
    fns = functions_in_cells(library)
    ready = lambda c: c in macros and (c in libcells or macros[c] in ("CORE WELLTAP", "ENDCAP PRE", "CORE SPACER"))

    def of(fn, need=True):
        cells = sorted((c for c in fns.get(fn, []) if ready(c)), key=drive)
        if need and not cells:
            raise LookupError("no %s cell of %s in both %s and %s" % (fn, library, os.path.basename(lef), os.path.basename(lib)))
        return cells

    if name == "dont_use":
        return sorted(c for fn, cs in fns.items() for c in cs
                      if (fn in cellcfg.COMPLEMENT or fn in NOT_FOR_SYNTHESIS) and c in macros)
    if name in ("tap", "endcap"):
        want = "CORE WELLTAP" if name == "tap" else "ENDCAP PRE"
        cells = sorted(c for c, k in macros.items() if k == want)
        if len(cells) != 1:
            raise LookupError("%d %s cells in %s (want 1)" % (len(cells), want, os.path.basename(lef)))
        return cells
    if name == "fill":
        spacers = sorted((c for c, k in macros.items() if k == "CORE SPACER"), key=drive, reverse=True)
        if not spacers:
            raise LookupError("no CORE SPACER cell in %s" % os.path.basename(lef))
        return of("decap", need=False) + spacers
    if name in ("tie_hi", "tie_lo"):
        return [of("tie")[0], "HI" if name == "tie_hi" else "LO"]
    if name == "min_buf":
        return [of("buf")[-1], "A", "X"]
    if name == "abc_driver":
        return [of("buf")[0]]
    if name == "cts_buf":
        return of("clkbuf")
    raise LookupError("unknown role %s" % name)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        print(" ".join(role(argv[3], argv[1], argv[2])))
    except (LookupError, OSError) as e:
        print("cells.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
