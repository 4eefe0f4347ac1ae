#!/usr/bin/python3
"""The unmet list: every promised figure of targets.txt read from the generated reports.

  targets.py [--root DIR] [--file TARGETS] [--all] [--only ID,...] [--require-met]

Reads TARGETS (default DIR/targets.txt; DIR defaults to this repository), reads each
figure from its report under DIR (flow/targets_read.py says how a row is found), prints
every unmet row with its measured value and goal (with --all also the met ones), and ends
with the line `N unmet`.  A target whose report, section, row or column is missing, or
whose cell holds no measurement, is unmet and says so.

Exit status: 0 (unmet rows are the honest record, not an error); 1 with --require-met when
N > 0 (`make release`); 2 on a malformed TARGETS line, reported as `file:line: message`
with nothing else printed.

targets.txt: one target a line, `#` comments, eight fields separated by `|` (`\\|` inside one):
  id | what | report | section | row | column | op | goal
op is <=, >= or ==; goal a number, or a word (only with ==) that every cell must equal.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import targets_read  # noqa: E402

OPS = {"<=": lambda a, b: a <= b, ">=": lambda a, b: a >= b, "==": lambda a, b: a == b}
FIELDS = ("id", "what", "report", "section", "row", "column", "op", "goal")


class Malformed(Exception):
    pass


class Target:
    def __init__(self, fields, where):
        for k, v in zip(FIELDS, fields):
            setattr(self, k, v)
        self.where = where
        try:
            self.goal_num = float(self.goal)
        except ValueError:
            self.goal_num = None


def parse(path):
    """The targets of `path`; Malformed('file:line: message') on the first bad line."""
    out, ids = [], set()
    with open(path, encoding="utf-8") as f:
        for n, raw in enumerate(f, 1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            where = "%s:%d" % (path, n)

            def bad(msg):
                raise Malformed("%s: %s" % (where, msg))
            fields = [x.strip().replace("\\|", "|") for x in re.split(r"(?<!\\)\|", line)]
            if len(fields) != len(FIELDS):
                bad("%d fields, expected %d (%s)" % (len(fields), len(FIELDS), " | ".join(FIELDS)))
            t = Target(fields, where)
            for k in FIELDS:
                if not getattr(t, k):
                    bad("empty field %s" % k)
            if not re.fullmatch(r"[a-z0-9][a-z0-9.-]*", t.id):
                bad("id %r: lower-case letters, digits, '.' and '-' only" % t.id)
            if t.id in ids:
                bad("duplicate id %s" % t.id)
            ids.add(t.id)
            if os.path.isabs(t.report) or ".." in t.report.split("/") or not t.report.endswith(".md"):
                bad("report %r: a markdown file relative to the repository" % t.report)
            if t.op not in OPS:
                bad("op %r: one of %s" % (t.op, ", ".join(OPS)))
            if t.goal_num is None:
                if not re.fullmatch(r"[A-Za-z][\w-]*", t.goal):
                    bad("goal %r: a number or a word" % t.goal)
                if t.op != "==":
                    bad("a word goal (%s) takes ==, not %s" % (t.goal, t.op))
            if t.row.startswith("/"):
                if not (t.row.endswith("/") and len(t.row) > 2):
                    bad("row %r: a regular expression is written /.../" % t.row)
                try:
                    rx = re.compile(t.row[1:-1])
                except re.error as e:
                    bad("row %s: %s" % (t.row, e))
                if rx.groups < 1:
                    bad("row %s: the regular expression needs a group (the figure)" % t.row)
                if t.column != "-":
                    bad("row %s is a line, its column must be -" % t.row)
            elif t.column == "-":
                bad("column - is only for a /regex/ row")
            out.append(t)
    return out


def evaluate(t, root):
    """(met, measured text, values) for one target; values hold where each figure was read."""
    try:
        values = targets_read.read(os.path.join(root, t.report), t.section, t.row, t.column)
    except targets_read.Missing as e:
        return False, str(e), []
    bad = []
    for v in values:
        if t.goal_num is None:
            ok = v.text.replace("**", "").strip() == t.goal
        else:
            x = targets_read.number(v.text)
            ok = x is not None and OPS[t.op](x, t.goal_num)
            if x is None:
                v.text = "not measured (%r)" % v.text
        if not ok:
            bad.append(v)
    if len(values) == 1:
        return not bad, values[0].text.replace("**", "").strip(), values
    if not bad:
        return True, "all %d rows" % len(values), values
    shown = ", ".join("%s: %s" % (v.label, v.text or "(empty)") for v in bad[:3])
    return False, "%d of %d rows: %s%s" % (len(bad), len(values), shown, ", ..." if len(bad) > 3 else ""), values


def source(t):
    s = t.report + ("" if t.section == "-" else ' § "%s"' % t.section)
    return s + (", %s" % t.row if t.column == "-" else ', row "%s", column "%s"' % (t.row, t.column))


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    tfile, show_all, only, require = None, False, None, False
    i = 0
    while i < len(argv):
        a = argv[i]
        if a in ("--root", "--file", "--only") and i + 1 < len(argv):
            if a == "--root":
                root = argv[i + 1]
            elif a == "--file":
                tfile = argv[i + 1]
            else:
                only = set(argv[i + 1].split(","))
            i += 2
            continue
        if a == "--all":
            show_all = True
        elif a == "--require-met":
            require = True
        else:
            print("targets: unknown argument %s" % a, file=sys.stderr)
            return 2
        i += 1
    tfile = tfile or os.path.join(root, "targets.txt")
    try:
        targets = parse(tfile)
    except (Malformed, OSError) as e:
        print(e, file=sys.stderr)
        return 2
    if only:
        unknown = only - {t.id for t in targets}
        if unknown:
            print("%s: no target %s" % (tfile, ", ".join(sorted(unknown))), file=sys.stderr)
            return 2
        targets = [t for t in targets if t.id in only]
    unmet = 0
    for t in targets:
        met, measured, _ = evaluate(t, root)
        unmet += not met
        if show_all or not met:
            print("%-5s %-24s %s: %s, goal %s %s  [%s]" % ("met" if met else "UNMET", t.id, t.what,
                                                         measured, t.op, t.goal, source(t)))
    print("%d unmet" % unmet)
    return 1 if require and unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
