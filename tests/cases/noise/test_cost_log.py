#!/usr/bin/env python3
"""The cost log of scripts/noise/cost.py as reports/noise_model.md's report step
reads it (cost.read_log, called by validate.py --cost before any check runs);
no ngspice.

  complete   tests/cases/noise/cost_complete.txt: every family, its deck line, its
             decision-node rows (all but fresh) and exactly 3 runs (the least
             accepted) without and with the model: cost.py --read PASSes, gives
             the six family rows, and the srampuf row's figures equal the ones
             worked out by hand from the case's numbers; validate.py's reader
             accepts it too
  damaged    copies of it made here, each must make validate.py --full --report
             --cost FAIL (exit status not 0, a "FAIL noise/report" line naming
             why, no report written): one run missing (cspuf with the model, run
             3), a family missing (every fresh line), 2 runs a deck (just below
             the 3), a run beyond the header's count, a garbled number, a line
             of another form, runs of one deck with different timepoints, a
             decision-node row missing (trng), the log cut in half, an empty
             log, no log file

Prints PASS/FAIL noise/costlog/... lines; exit 1 on any FAIL."""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..', '..'))
COST = os.path.join(REPO, 'scripts', 'noise', 'cost.py')
VALIDATE = os.path.join(REPO, 'scripts', 'noise', 'validate.py')
CASE = os.path.join(HERE, 'cost_complete.txt')
FAMILIES = ('srampuf', 'cspuf', 'arbiter', 'ropuf', 'trng', 'fresh')
FAILS = 0


def res(name, ok, info):
    global FAILS
    print('%s noise/costlog/%s: %s' % ('PASS' if ok else 'FAIL', name, info), flush=True)
    FAILS += not ok


def damaged(lines):
    """(name, log text or None for no file, words the FAIL line must hold)."""
    txt = '\n'.join(lines) + '\n'
    drop = lambda pat: '\n'.join(l for l in lines if not re.match(pat, l)) + '\n'  # noqa: E731
    run3 = [l for l in lines if l.startswith('COSTRUN srampuf none run 3:')][0]
    first = [l for l in lines if l.startswith('COSTRUN arbiter noise run 1:')][0]
    return [
        ('run_missing', drop(r'COSTRUN cspuf noise run 3:'), ['run 3 of cspuf noise missing']),
        ('family_missing', drop(r'(COSTDECK|COSTRUN) fresh\b'), ['fresh']),
        ('two_runs', drop(r'COSTRUN \S+ \S+ run 3:').replace('COSTHEAD runs 3,', 'COSTHEAD runs 2,'),
         ['2 runs a deck, fewer than 3']),
        ('run_beyond_header', txt + run3.replace(' run 3:', ' run 4:') + '\n', ['run 4 of srampuf none beyond']),
        ('garbled_number', txt.replace(first, first.replace('analysis 8.000 s', 'analysis 8.0O0 s')),
         ['not a number']),
        ('foreign_line', txt.replace(first, first + '\nINFO arbiter: a line of another form'), ['none of cost.py']),
        ('timepoints_differ', txt.replace(first, first.replace('timepoints 600,', 'timepoints 601,')),
         ['arbiter noise: points differ']),
        ('nt_row_missing', drop(r'COST nt trng:'), ['COST nt', 'trng']),
        ('cut_in_half', '\n'.join(lines[:len(lines) // 2]) + '\n', ['missing']),
        ('empty', '', ['no COSTHEAD']),
        ('no_file', None, ['No such file']),
    ]


def main():
    lines = open(CASE).read().splitlines()
    # complete: exactly the least number of runs accepted
    p = subprocess.run([sys.executable, COST, '--read', CASE], capture_output=True, text=True)
    rows = [l for l in p.stdout.splitlines() if l.startswith('| ') and l.split('|')[1].strip() in FAMILIES]
    sram = [l for l in rows if l.startswith('| srampuf |')]
    # the case's srampuf runs: analysis without 1.0 1.1 0.9 s, with 5.0 5.5 4.95 s (ratios 5.0 5.0 5.5);
    # CPU without 8 9 10 s, with 12 18 11 s (ratios 1.5 2.0 1.1)
    want = ['1.00 (0.90-1.10)', '5.00 (4.95-5.50)', '5.0x (5.0-5.5)', '9.00 (8.00-10.00)', '12.00 (11.00-18.00)',
            '1.5x (1.1-2.0)']
    cells = [c.strip() for c in sram[0].split('|')[5:11]] if sram else []
    res('complete', p.returncode == 0 and len(rows) == len(FAMILIES) and cells == want,
        'cost.py --read: exit %d, %d family rows, srampuf %s (by hand: %s)' % (
            p.returncode, len(rows), cells or p.stdout[-300:] + p.stderr[-300:], want))
    sys.path.insert(0, os.path.join(REPO, 'scripts', 'noise'))
    import validate as V
    try:
        got = V.cost_lines(CASE)
        res('complete_validate_reader', any(l.startswith('| srampuf |') for l in got),
            "validate.py's reader gives %d lines with the srampuf row" % len(got))
    except SystemExit as e:
        res('complete_validate_reader', False, "validate.py's reader refused the complete case: %s" % e)
    with tempfile.TemporaryDirectory() as td:
        for name, text, words in damaged(lines):
            path = os.path.join(td, name + '.log')
            if text is not None:
                with open(path, 'w') as f:
                    f.write(text)
            rep = os.path.join(td, name + '.md')
            p = subprocess.run([sys.executable, VALIDATE, '--full', '--report', rep, '--cost', path,
                                '--rundir', os.path.join(td, 'run')], capture_output=True, text=True)
            out = p.stdout + p.stderr
            hit = [l for l in out.splitlines() if l.startswith('FAIL noise/report') and all(w in l for w in words)]
            res(name, p.returncode != 0 and bool(hit) and not os.path.exists(rep),
                ('caught: %s' % hit[0][:200]) if hit and p.returncode and not os.path.exists(rep) else
                'not caught: exit %d, report written %s, output %r' % (p.returncode, os.path.exists(rep), out[-300:]))
    return 1 if FAILS else 0


if __name__ == '__main__':
    sys.exit(main())
