#!/usr/bin/python3
"""Fails on a machine path in a committed text file (flow/machine_paths.py says what
counts as one).

  check_paths.py [--root DIR] [FILE ...]

Without FILEs: every file `git ls-files` lists in DIR (default: this repository), binary
files (a NUL byte in the first 8 KiB) left out.  Prints `file:line: machine path P` for each
hit and `FAIL machine-paths: N ...` with exit 1, or one PASS line with exit 0.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import machine_paths  # noqa: E402


def committed(root):
    out = subprocess.run(["git", "-C", root, "ls-files", "-z"], capture_output=True, check=True)
    return [f for f in out.stdout.decode().split("\0") if f]


def is_text(path):
    with open(path, "rb") as f:
        return b"\0" not in f.read(8192)


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    files = []
    i = 0
    while i < len(argv):
        if argv[i] == "--root":
            root = os.path.abspath(argv[i + 1])
            i += 2
        elif argv[i].startswith("-"):
            print("check_paths: unknown option %s" % argv[i], file=sys.stderr)
            return 2
        else:
            files.append(argv[i])
            i += 1
    explicit = bool(files)
    if not explicit:
        files = committed(root)
    hits = 0
    checked = 0
    for rel in files:
        path = rel if os.path.isabs(rel) or explicit else os.path.join(root, rel)
        if not os.path.isfile(path) or not is_text(path):
            continue
        checked += 1
        with open(path, encoding="utf-8", errors="replace") as f:
            for n, line in enumerate(f, 1):
                for p in machine_paths.find(line, root):
                    print("%s:%d: machine path %s" % (rel, n, p))
                    hits += 1
    if hits:
        print("FAIL machine-paths: %d machine path(s) in %d text files" % (hits, checked))
        return 1
    print("PASS machine-paths: no machine path in %d %stext files" % (checked, "" if explicit else "committed "))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
