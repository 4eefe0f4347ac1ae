"""What counts as a machine path, and how a report generator writes a path portably.

A machine path is an absolute path that is true on one machine only: the repository's own
location, $HOME, the values of $PDK_ROOT and $FLOW_HOME, anything under the usual roots of
user and install trees (ROOTS below: work, home, opt, ... at the top of the file system) and
any named file or directory under /tmp.  The bare /tmp (the system's
scratch directory, the same on every machine) and system programs such as
/usr/bin/python3 or /bin/bash are not machine paths.

`portable(text, root)` rewrites the paths a generator knows: the repository becomes a
relative path, the kit $PDK_ROOT and ORFS $FLOW_HOME.  `find(line, root)` lists the machine
paths left in a line (flow/check_paths.py, the gate's `machine-paths` stage).
"""
import os
import re

ROOTS = ("work", "home", "opt", "root", "Users", "mnt", "media", "scratch", "srv", "nix",
         "usr/local")
# A path starts at a '/' that does not continue a word, a URL, a variable or ~.
_START = r"(?<![\w.$}~/-])"
_GENERIC = re.compile(_START + r"/(?:%s)(?=/|\b)[^\s`'\"|),;:]*" % "|".join(ROOTS))
_TMP_NAMED = re.compile(_START + r"/tmp/[\w.-][^\s`'\"|),;:]*")
_ENV = ("PDK_ROOT", "FLOW_HOME", "HOME")


def _env_values(root):
    """(value, name) of the machine-specific directories, longest first."""
    vals = []
    for name in _ENV:
        v = os.environ.get(name, "").rstrip("/")
        if v.startswith("/") and len(v) > 1:
            vals.append((v, "$" + name))
    if root:
        root = os.path.abspath(root).rstrip("/")
        if root:
            vals.append((root, "the repository"))
    return sorted(set(vals), key=lambda x: -len(x[0]))


def find(line, root=None):
    """The machine paths in `line` (strings, in order of appearance)."""
    hits = []
    for value, _ in _env_values(root):
        for m in re.finditer(_START + re.escape(value) + r"(?=/|\b|$)[^\s`'\"|),;:]*", line):
            hits.append((m.start(), m.group(0)))
    for rx in (_GENERIC, _TMP_NAMED):
        for m in rx.finditer(line):
            hits.append((m.start(), m.group(0)))
    seen, out = set(), []
    for pos, text in sorted(hits):
        if not any(pos >= s and pos < e for s, e in seen):
            out.append(text)
            seen.add((pos, pos + len(text)))
    return out


def portable(text, root, pdk_root=None, flow_home=None):
    """`text` with the repository `root` made relative and the kit and ORFS written as
    $PDK_ROOT and $FLOW_HOME (their values from the arguments or the environment)."""
    root = os.path.abspath(root).rstrip("/")
    text = re.sub(r"\bcd %s && " % re.escape(root), "", text)
    text = text.replace(root + "/", "")
    text = re.sub(re.escape(root) + r"(?![\w.-])", ".", text)
    subs = [(flow_home or os.environ.get("FLOW_HOME", ""), "$FLOW_HOME"),
            (pdk_root or os.environ.get("PDK_ROOT", ""), "$PDK_ROOT")]
    for value, name in sorted(subs, key=lambda x: -len(x[0])):
        value = value.rstrip("/")
        if value.startswith("/") and len(value) > 1:
            text = re.sub(re.escape(value) + r"(?![\w.-])", name, text)
    return text
