#!/usr/bin/python3
"""Runs every malformed-input case in tests/cases/bad/ through `rotlay` and checks, for
each: exit status 2, the one error line it must produce (FILE:LINE: message, or
FILE: byte N: message for GDS), and that nothing was written.

A case is one small file. Its leading comment lines say how to run it and what it
must produce:

    # run: cell {case} --tech {tech} --out {out} --reports {out}
    # tech: rules.txt replace ^rule poly.width => rule poly.width 0 0 poly.1a
    # expect: {tech}/rules.txt:{edit}: poly.width must be greater than 0

{case} is the case file (a .gdst case is first assembled into a GDS, see gdstext.py),
{root} the repository, {tech} a private copy of tech/sky130 with the `tech:` edits
(replace the first line matching a regular expression, append a line, or delete the
first matching line), {edit} the line the last edit touched, {out} a folder in the
case's empty working folder, {cmd} the name of command-line errors. `expect:` is the
start of the error line up to its message, then text the message must contain.
Nothing may appear in the working folder (where {out} and every default output path
lie), nor in the input folder.

    run_cases.py ROTLAY ROOT [--selftest] [--cases DIR] [NAME...]

--selftest runs each case with its expected line and its message damaged, and a valid
input posing as a bad one, and passes only if the checker rejects every damaged case.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdstext  # noqa: E402

CMDLINE = '<command line>'
TIMEOUT = 120


def header(path):
    runs, techs, expects = [], [], []
    with open(path, 'rb') as f:
        for raw in f:
            line = raw.decode('utf-8', 'replace').rstrip('\n')
            if not line.startswith('#'):
                if line.strip():
                    break
                continue
            m = re.match(r'#\s*(run|tech|expect):\s?(.*)$', line)
            if m:
                {'run': runs, 'tech': techs, 'expect': expects}[m.group(1)].append(m.group(2).strip())
    return runs, techs, expects


def edit_tech(tech, edit):
    """'FILE replace REGEX => TEXT', 'FILE append => TEXT', 'FILE delete REGEX'; returns the line."""
    m = re.match(r'(\S+)\s+(replace|append|delete)\s*(.*?)\s*(?:=>\s?(.*))?$', edit)
    if not m:
        raise ValueError('bad tech edit: ' + edit)
    name, op, regex, text = m.groups()
    path = os.path.join(tech, name)
    lines = open(path).read().split('\n')
    if lines and lines[-1] == '':
        lines.pop()
    if op == 'append':
        lines.append(text)
        at = len(lines)
    else:
        at = next((i for i, l in enumerate(lines) if re.search(regex, l)), None)
        if at is None:
            raise ValueError('tech edit matches no line: ' + edit)
        if op == 'replace':
            lines[at] = text
        else:
            del lines[at]
            at = len(lines)   # a missing line is reported at the end of the file
        at += 1 if op == 'replace' else 0
    open(path, 'w').write('\n'.join(lines) + '\n')
    return at


def listing(folder):
    found = []
    for base, dirs, files in os.walk(folder):
        found += [os.path.relpath(os.path.join(base, n), folder) for n in dirs + files]
    return sorted(found)


def run_case(rotlay, root, case, damage=None):
    """Returns (ok, what). damage: None, 'line' or 'text' (the expectation is altered)."""
    runs, techs, expects = header(case)
    if len(runs) != 1 or len(expects) != 1:
        return False, 'needs exactly one "# run:" and one "# expect:" line'
    work = tempfile.mkdtemp(prefix='rotlay-bad-')
    try:
        inputs, cwd = os.path.join(work, 'in'), os.path.join(work, 'cwd')
        os.makedirs(inputs)
        os.makedirs(cwd)
        tech = os.path.join(inputs, 'tech')
        shutil.copytree(os.path.join(root, 'tech', 'sky130'), tech)
        edit = 0
        for t in techs:
            edit = edit_tech(tech, t)
        target = case
        if case.endswith('.gdst'):
            target = os.path.join(inputs, os.path.basename(case)[:-5] + '.gds')
            with open(target, 'wb') as f:
                f.write(gdstext.assemble(open(case).read()))
        subst = {'case': target, 'root': root, 'tech': tech, 'out': os.path.join(cwd, 'out'),
                 'cmd': CMDLINE, 'edit': str(edit)}
        fill = lambda s: re.sub(r'\{(\w+)\}', lambda m: subst[m.group(1)], s)
        args = [fill(a) for a in runs[0].split()]
        expect = fill(expects[0])
        m = re.match(r'(.*?:(?: byte)? ?)(\d+): (.*)$', expect)
        if not m:
            return False, 'expect line is not "FILE:LINE: text" or "FILE: byte N: text": ' + expect
        where, number, text = m.groups()
        if damage == 'line':
            number = str(int(number) + 1)
        if damage == 'text':
            text = text + ' (damaged)'
        before = listing(inputs)
        try:
            r = subprocess.run([rotlay] + args, cwd=cwd, capture_output=True, text=True, errors='replace',
                               timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            return False, 'no answer within %d s' % TIMEOUT
        problems = []
        if r.returncode != 2:
            problems.append('exit status %d, not 2' % r.returncode)
        lines = [l for l in r.stderr.splitlines() if l.strip()]
        prefix = where + number + ': '
        hit = [l for l in lines if l.startswith(prefix) and text in l[len(prefix):]]
        if not hit:
            problems.append('no error line "%s...%s"; stderr: %s' % (prefix, text, ' | '.join(lines)[:300]))
        if re.search(r'runtime error|AddressSanitizer|LeakSanitizer', r.stderr):
            problems.append('sanitizer report')
        written = listing(cwd)
        if written:
            problems.append('wrote ' + ', '.join(written[:5]))
        if listing(inputs) != before:
            problems.append('changed its inputs')
        return not problems, '; '.join(problems) or (lines[0] if lines else '')
    finally:
        shutil.rmtree(work, ignore_errors=True)


def cases(folder):
    return sorted(os.path.join(folder, n) for n in os.listdir(folder) if not n.endswith('.md'))


def main():
    rotlay, root = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2])
    rest = sys.argv[3:]
    selftest = '--selftest' in rest
    folder = os.path.join(root, 'tests', 'cases', 'bad')
    if '--cases' in rest:   # another folder of cases (flow/damages runs a damaged copy)
        folder = os.path.abspath(rest[rest.index('--cases') + 1])
        del rest[rest.index('--cases'):rest.index('--cases') + 2]
    only = [a for a in rest if not a.startswith('--')]
    failed = 0
    todo = [c for c in cases(folder) if not only or any(o in c for o in only)]
    for case in todo:
        name = os.path.relpath(case, root)
        if not selftest:
            ok, what = run_case(rotlay, root, case)
            print('%s %s: %s' % ('PASS' if ok else 'FAIL', name, what))
            failed += not ok
            continue
        for damage in ('line', 'text'):
            ok, what = run_case(rotlay, root, case, damage)
            print('%s %s with its %s damaged: %s' % ('CAUGHT' if not ok else 'MISSED', name, damage,
                                                     'rejected' if not ok else 'accepted'))
            failed += ok
    if selftest:
        # A valid input posing as a bad case: it exits 0 and writes its outputs.
        with tempfile.NamedTemporaryFile('w', suffix='.stick', delete=False) as f:
            f.write('# run: cell {root}/cells/inv/rotlay_sc__inv_1.stick --tech {tech} --out {out} --reports {out}\n')
            f.write('# expect: {root}/cells/inv/rotlay_sc__inv_1.stick:1: anything\n')
            fake = f.name
        ok, what = run_case(rotlay, root, fake)
        os.unlink(fake)
        print('%s a valid stick posing as a bad case: %s' % ('CAUGHT' if not ok else 'MISSED', what))
        failed += ok
    print('%d of %d %s' % (len(todo) - failed if not selftest else failed, len(todo),
                           'cases pass' if not selftest else 'checks missed'))
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
