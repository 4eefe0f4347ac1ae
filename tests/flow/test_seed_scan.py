#!/usr/bin/python3
"""Gate stage seed-scan: nothing the gate checks is drawn from the date, the clock or the commit.

1. flow/seed_scan.py on this repository's scripts must pass.
2. Every planted bug of tests/faults/seed_scan/*.patch (each says in its first lines that it is
   a deliberate test bug, and names its expected finding `Expected finding: FILE:TEXT`) is
   applied with `patch` to a copy of its file in a scratch folder; the patch must apply, the
   copy must differ from the original, the scan of the copy must end with its summary line,
   exit 1 and report a finding in FILE whose message holds TEXT.
3. A scan that cannot run fails: a Python file that does not parse and a path that does not
   exist must give exit status 2, not a pass.
Exit 0 only if every case holds; each case prints one line.
"""
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCAN = os.path.join(ROOT, 'flow', 'seed_scan.py')
FAULTS = os.path.join(ROOT, 'tests', 'faults', 'seed_scan')


def scan(*args):
    r = subprocess.run([sys.executable, SCAN] + list(args), capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def planted(patch, work):
    """(ok, message) of one planted bug."""
    text = open(patch).read()
    m = re.search(r'^Expected finding: ([^:\s]+):(.+)$', text, re.M)
    if not text.lower().startswith('a deliberate test bug') or not m:
        return False, 'its first line must say it is a deliberate test bug and it must name its expected finding'
    rel, expect = m.group(1), m.group(2).strip()
    files = re.findall(r'^\+\+\+ b/(\S+)', text, re.M)
    if files != [rel]:
        return False, 'it patches %s, its expected finding names %s' % (files, rel)
    copy = os.path.join(work, os.path.basename(patch)[:-6])
    os.makedirs(os.path.dirname(os.path.join(copy, rel)), exist_ok=True)
    shutil.copyfile(os.path.join(ROOT, rel), os.path.join(copy, rel))
    r = subprocess.run(['patch', '-p1', '-s', '--no-backup-if-mismatch', '-d', copy, '-i', patch],
                       capture_output=True, text=True)
    if r.returncode != 0:
        return False, 'the patch does not apply: %s' % (r.stdout + r.stderr).strip()[:300]
    if open(os.path.join(copy, rel)).read() == open(os.path.join(ROOT, rel)).read():
        return False, 'the patched copy equals the original'
    rc, out = scan('--root', copy, rel)
    if not re.search(r'^(PASS|FAIL) seed-scan: \d+ scripts', out, re.M):
        return False, 'the scan did not run to its end: %s' % out.strip()[-300:]
    hits = [l for l in out.splitlines() if l.startswith('FAIL seed-scan: %s:' % rel) and expect in l]
    if rc != 1 or not hits:
        return False, 'not reported (exit %d, expected a finding in %s holding %r): %s' % (rc, rel, expect,
                                                                                          out.strip()[-300:])
    return True, hits[0][len('FAIL seed-scan: '):]


def main():
    ok = True
    rc, out = scan()
    print(out.strip().splitlines()[-1] if out.strip() else 'FAIL seed-scan: no output')
    if rc != 0:
        print(out.strip())
        ok = False
    patches = sorted(glob.glob(os.path.join(FAULTS, '*.patch')))
    if not patches:
        print('FAIL seed-scan-test: no planted bug in %s' % os.path.relpath(FAULTS, ROOT))
        ok = False
    with tempfile.TemporaryDirectory(prefix='seedscan') as work:
        for p in patches:
            good, msg = planted(p, work)
            ok &= good
            print('%s planted %s: %s' % ('CAUGHT' if good else 'MISSED', os.path.basename(p), msg))
        # a scan that cannot run fails
        bad = os.path.join(work, 'garbled')
        os.makedirs(os.path.join(bad, 'char'))
        with open(os.path.join(bad, 'char', 'broken.py'), 'w') as f:
            f.write('def broken(:\n    return datetime.date.today()\n')
        for what, args in (('a Python file that does not parse', ('--root', bad, 'char')),
                           ('a path that does not exist', ('--root', bad, 'no_such_folder'))):
            rc, out = scan(*args)
            good = rc == 2 and out.startswith('FAIL seed-scan:')
            ok &= good
            print('%s unreadable input (%s): exit %d, %s' % ('CAUGHT' if good else 'MISSED', what, rc,
                                                              out.strip().splitlines()[0] if out.strip() else ''))
    print('%s seed-scan-test' % ('PASS' if ok else 'FAIL'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
