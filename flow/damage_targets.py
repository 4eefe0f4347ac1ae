#!/usr/bin/python3
"""Damaged copies for the unmet list (flow/damages, tests/targets): each must be caught.

  damage_targets.py row ROOT OUT ID     copy ROOT's targets.txt and the report of target ID
                                        to OUT, and change the cell ID is read from so that
                                        it misses its goal (the target must be met in ROOT)
  damage_targets.py malformed ROOT OUT  copy targets.txt to OUT with one line broken (a
                                        wrong comparison), which must give file:line

Prints what it changed; exit 1 when the damage cannot be made (ID unmet in ROOT).
"""
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import targets  # noqa: E402
import targets_read  # noqa: E402


def missed(t):
    """A figure that misses the goal of `t`, as text."""
    if t.goal_num is None:
        return "FAIL" if t.goal != "FAIL" else "PASS"
    g = t.goal_num
    x = {"<=": g * 2 + 1, ">=": g - abs(g) - 1, "==": g + 1}[t.op]
    return "%g" % x


def damage_row(root, out, tid):
    ts = {t.id: t for t in targets.parse(os.path.join(root, "targets.txt"))}
    if tid not in ts:
        sys.exit("damage_targets: no target %s" % tid)
    t = ts[tid]
    met, measured, values = targets.evaluate(t, root)
    if not met:
        print("damage_targets: %s is not met in %s (%s): nothing to damage" % (tid, root, measured))
        return 1
    os.makedirs(os.path.join(out, os.path.dirname(t.report)), exist_ok=True)
    shutil.copyfile(os.path.join(root, "targets.txt"), os.path.join(out, "targets.txt"))
    lines = open(os.path.join(root, t.report), encoding="utf-8").read().split("\n")
    v = values[0]
    old = lines[v.line - 1]
    new_fig = missed(t)
    if v.col is None:      # a /regex/ row: replace group 1 in its line
        m = re.compile(t.row[1:-1]).search(old)
        new = old[:m.start(1)] + new_fig + old[m.end(1):]
    else:
        cells = targets_read.split_row(old)
        cell = cells[v.col]
        if t.goal_num is None:
            cells[v.col] = new_fig
        else:
            cells[v.col] = targets_read.NUMBER.sub(new_fig, cell.replace("**", ""), count=1)
        new = "| " + " | ".join(cells) + " |"
    lines[v.line - 1] = new
    open(os.path.join(out, t.report), "w", encoding="utf-8").write("\n".join(lines))
    print("%s line %d: %r -> %r" % (t.report, v.line, old.strip(), new.strip()))
    return 0


def damage_malformed(root, out):
    os.makedirs(out, exist_ok=True)
    src = open(os.path.join(root, "targets.txt"), encoding="utf-8").read().split("\n")
    for i, l in enumerate(src):
        f = l.split("|")
        if not l.strip().startswith("#") and len(f) == len(targets.FIELDS):
            f[6] = " =< "
            src[i] = "|".join(f)
            open(os.path.join(out, "targets.txt"), "w", encoding="utf-8").write("\n".join(src))
            print("targets.txt line %d: comparison written =<" % (i + 1))
            return 0
    sys.exit("damage_targets: no target line to break")


def main(argv):
    if len(argv) == 4 and argv[0] == "row":
        return damage_row(argv[1], argv[2], argv[3])
    if len(argv) == 3 and argv[0] == "malformed":
        return damage_malformed(argv[1], argv[2])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
