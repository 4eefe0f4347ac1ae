#!/usr/bin/python3
"""One GDS of a library's cells for ORFS's merge (ADDITIONAL_GDS): every
build/cells/<library>__*.gds, each cell once.   lib_gds.py LIBRARY OUT.gds"""
import glob
import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..")


def main():
    library, out = sys.argv[1:3]
    files = sorted(glob.glob(os.path.join(ROOT, "build", "cells", library + "__*.gds")))
    if not files:
        print("lib_gds.py: no build/cells/%s__*.gds (make cells)" % library, file=sys.stderr)
        return 1
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for f in files:
        ly.read(f, opt)
    names = sorted(c.name for c in ly.each_cell())
    strays = [n for n in names if not n.startswith(library + "__")]
    if strays:
        print("lib_gds.py: cells of another library: %s" % " ".join(strays), file=sys.stderr)
        return 1
    ly.write(out)
    print("lib_gds.py: %d cells of %s in %s" % (len(names), library, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
