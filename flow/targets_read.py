"""Reading one figure out of a generated markdown report (flow/targets.py).

A report is split into sections by its headings; a section holds markdown tables.  A figure
is found by (section, row, column):

* section: a glob on the heading text (any level; `-` = the whole file); the section runs
  to the next heading of the same or a higher level;
* row `LABEL`: the table row whose first cell matches; `HEADER=LABEL`: the row whose cell
  under HEADER matches; `*`: every row of the table (each must meet the goal);
  `/REGEX/`: the first line of the section that matches, the figure is group 1 (column `-`);
* column: a glob on the header cell.

Labels are compared after dropping `**`, backticks and repeated blanks, case-insensitively;
`*` and `?` in them are globs.  A figure is the first number of its cell (thousands commas
allowed), or the cell's word when the goal is a word (PASS).  Every result carries where it
was read (file line and column index) so that a damage can change exactly that cell.
"""
import fnmatch
import os
import re

NUMBER = re.compile(r"[-+]?\d[\d,]*(?:\.\d+)?(?:[eE][-+]?\d+)?")
UNMEASURED = {"", "n/a", "na", "?", "-", "—", "(not run)"}


def norm(text):
    text = text.replace("**", "").replace("`", "")
    return re.sub(r"\s+", " ", text).strip().lower()


def match(pattern, text):
    return fnmatch.fnmatchcase(norm(text), norm(pattern))


def split_row(line):
    """Cells of a markdown table line (a `\\|` stays inside its cell)."""
    body = line.strip()
    if body.startswith("|"):
        body = body[1:]
    if body.endswith("|") and not body.endswith("\\|"):
        body = body[:-1]
    return [c.replace("\\|", "|").strip() for c in re.split(r"(?<!\\)\|", body)]


class Table:
    def __init__(self, header, rows):
        self.header = header          # list of cells
        self.rows = rows              # list of (line number, cells)

    def column(self, pattern):
        hits = [i for i, h in enumerate(self.header) if match(pattern, h)]
        return hits[0] if hits else None


class Report:
    """The headings and tables of one markdown file."""

    def __init__(self, path):
        with open(path, encoding="utf-8", errors="replace") as f:
            self.lines = f.read().splitlines()
        self.headings = []            # (line index, level, text)
        for i, l in enumerate(self.lines):
            m = re.match(r"^(#{1,6})\s+(.*?)\s*#*\s*$", l)
            if m:
                self.headings.append((i, len(m.group(1)), m.group(2)))

    def sections(self, pattern):
        """(first, end) line ranges of the sections whose heading matches."""
        if pattern == "-":
            return [(0, len(self.lines))]
        out = []
        for k, (i, level, text) in enumerate(self.headings):
            if match(pattern, text):
                end = len(self.lines)
                for j, lv, _ in self.headings[k + 1:]:
                    if lv <= level:
                        end = j
                        break
                out.append((i + 1, end))
        return out

    def tables(self, first, end):
        out, i = [], first
        while i < end:
            if self.lines[i].lstrip().startswith("|"):
                block = []
                while i < end and self.lines[i].lstrip().startswith("|"):
                    block.append(i)
                    i += 1
                if len(block) >= 2 and re.fullmatch(r"[\s|:-]+", self.lines[block[1]]):
                    rows = [(n + 1, split_row(self.lines[n])) for n in block[2:]]
                    out.append(Table(split_row(self.lines[block[0]]), rows))
            else:
                i += 1
        return out


class Missing(Exception):
    """The figure is not in the report (the target counts as unmet, with this reason)."""


class Value:
    """One figure read: its text, the number in it (None for a word), where it was read."""

    def __init__(self, label, text, line, col):
        self.label, self.text, self.line, self.col = label, text, line, col


def read(path, section, row, column):
    """The Values the locator names (one, or one per row for `*`).  Raises Missing."""
    if not os.path.isfile(path):
        raise Missing("report missing")
    rep = Report(path)
    ranges = rep.sections(section)
    if not ranges:
        raise Missing('report has no section "%s"' % section)
    if row.startswith("/") and row.endswith("/") and len(row) > 2:
        rx = re.compile(row[1:-1])
        for first, end in ranges:
            for n in range(first, end):
                m = rx.search(rep.lines[n])
                if m:
                    return [Value(row, m.group(1), n + 1, None)]
        raise Missing("no line matches %s" % row)
    key = None
    if "=" in row and row != "*":
        key, row = row.split("=", 1)
    seen_column = False
    for first, end in ranges:
        for t in rep.tables(first, end):
            c = t.column(column)
            k = 0 if key is None else t.column(key)
            if c is None or k is None:
                continue
            seen_column = True
            if row == "*":
                rows = [(n, cells) for n, cells in t.rows if any(x.strip() for x in cells)]
                if rows:
                    lab = 1 if c == 0 else 0      # a row is named by its first other cell
                    return [Value(cells[lab] if lab < len(cells) else "?", cells[c] if c < len(cells) else "", n, c)
                            for n, cells in rows]
                continue
            hits = [(n, cells) for n, cells in t.rows if k < len(cells) and match(row, cells[k])]
            if len(hits) > 1:
                raise Missing("%d rows match \"%s\"" % (len(hits), row))
            if hits:
                n, cells = hits[0]
                return [Value(row, cells[c] if c < len(cells) else "", n, c)]
    if not seen_column:
        raise Missing('no table with column "%s"%s' % (column, ' and "%s"' % key if key else ""))
    raise Missing('no row "%s"' % (row if key is None else key + "=" + row))


def number(text):
    """The first number of a cell, or None when the cell holds no measurement."""
    if norm(text) in UNMEASURED:
        return None
    m = NUMBER.search(text.replace("**", ""))
    return float(m.group(0).replace(",", "")) if m else None
