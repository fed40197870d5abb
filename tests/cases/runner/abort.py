#!/usr/bin/env python3
"""Damaged copies of the ngspice runs (make test: build/abort.result).

Each consumer of ngspice data runs with ACMIRA_NGSPICE_DAMAGE=abort in its
environment: py/acmira/sim.py then adds to every deck a node without a
solution after half of the shortest transient, so every transient really
aborts half-way ("Timestep too small"; ngspice may still exit 0 and leaves
the data up to the abort).  Each must end with at least one FAIL line that
names the aborted deck, no PASS line, and a non-zero exit status.

The undamaged control of each case (the same command without the damage
must PASS its checks):
  fresh         build/store/fresh.result, store/fresh/* (make test's case; own run folder here)
  fresh_energy  build/store/fresh.result, store/fresh_energy/*
  cycle_energy  build/store/fresh.result, store/cycle_energy_trng_* and _hdrtg_1_*
  arb_energy    build/arb.result, arb/energy_* and arb/figure_*
  trng          build/store/trng.result (make test's case, 48 seeds)
  stability     build/stability.result, stability/arbiter/* and ropuf_1/* (the
                same benches, scripts/arb/mc.py --only arb|ro): a FAIL line for
                each bench run (their references and their noisy points; the
                re-runs of the bound seeds fail the same way).  Its store
                cells run scripts/store/mc.py, whose
                failure line the mc case checks; left out here for the time
                (their damaged runs take about 3 CPU minutes)
  mc            run here (scripts/store/mc.py is not run alone in make test):
                4 chips x 16 bits must PASS every check undamaged; the same
                output must also not count as caught (the judge can fail)
Every case runs in its own run folders (tags abort_*), apart from make
test's.  Prints PASS/FAIL runner/abort_<case> lines with the seconds each
took; exit 1 on any FAIL.

usage: abort.py [case ...]
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..', '..'))
PY = sys.executable

# name, command (repo-relative script first), what each FAIL line set must name besides the deck
CASES = [
    ('fresh', ['scripts/store/fresh.py', '--chips', '1', '--bits', '4', '--cycles', '100', '--tag', 'abort_fresh'], []),
    ('fresh_energy', ['scripts/store/fresh.py', '--chips', '1,2', '--bits', '32', '--cycles', '3', '--energy',
                      '--tag', 'abort_fresh_energy'], []),
    ('cycle_energy', ['scripts/store/cycle_energy.py', '--cells', 'trng,hdrtg_1', '--tag', 'abort_cycle'],
     ['cycle_energy_trng/', 'cycle_energy_hdrtg_1/']),
    ('arb_energy', ['scripts/arb/energy.py', '--tag', 'abort_energy'], []),
    ('trng', ['scripts/store/trng.py', '--out', os.path.join('build', 'abort', 'trng')], ['trng/tt_mm/', 'trng/ss_mm/']),
    ('stability', ['scripts/stability/stability.py', 'test', '--jobs', '2', '--name', 'test_abort',
                   '--cells', 'arbiter,ropuf_1'],
     ['stability/arbiter/ref_run', 'stability/ropuf_1/ref_run', 'stability/arbiter/tt_25C_1.62V_run',
      'stability/ropuf_1/tt_25C_1.62V_run']),
    ('mc', ['scripts/store/mc.py', '--chips', '4', '--bits', '16', '--no-repeat', '--tag', 'abort_mc'], []),
]
# the undamaged control run here: mc
CONTROL = {'mc': ['scripts/store/mc.py', '--chips', '4', '--bits', '16', '--no-repeat', '--tag', 'abort_mc_control']}

# a FAIL line naming the deck that aborted: the runner's message
# "deck <path>.sp (log ...): ngspice aborted: ..." or "...: data end at ... before the stop time ..."
DECK_FAIL = re.compile(r'^FAIL \S+: .*\bdeck \S+\.(sp|cir)\b.*(ngspice aborted|before the stop time)')


def run(cmd, damage):
    env = dict(os.environ)
    env.pop('ACMIRA_NGSPICE_DAMAGE', None)
    if damage:
        env['ACMIRA_NGSPICE_DAMAGE'] = damage
    t0 = time.time()
    p = subprocess.run([PY, os.path.join(REPO, cmd[0])] + cmd[1:], cwd=REPO, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr, time.time() - t0


def judge(rc, out, need):
    """(caught, why): >= 1 FAIL line naming the aborted deck, no PASS line, exit != 0,
    and every string of need in one of those FAIL lines."""
    lines = out.splitlines()
    deck = [l for l in lines if DECK_FAIL.match(l)]
    npass = sum(l.startswith('PASS ') for l in lines)
    missing = [n for n in need if not any(n in l for l in deck)]
    ok = bool(deck) and npass == 0 and rc != 0 and not missing
    why = '%d FAIL line(s) naming the aborted deck, %d PASS, exit %d%s' % (
        len(deck), npass, rc, '; no deck FAIL line for %s' % missing if missing else '')
    return ok, why, deck


def main(argv):
    names = argv or [c[0] for c in CASES]
    fails = 0

    def res(name, ok, info):
        nonlocal fails
        print('%s runner/%s: %s' % ('PASS' if ok else 'FAIL', name, info), flush=True)
        fails += not ok

    for name, cmd, need in CASES:
        if name not in names:
            continue
        if name in CONTROL:
            rc, out, dt = run(CONTROL[name], None)
            lines = out.splitlines()
            npass, nfail = sum(l.startswith('PASS ') for l in lines), sum(l.startswith('FAIL ') for l in lines)
            res('abort_%s_control' % name, rc == 0 and npass > 0 and nfail == 0,
                'undamaged %s: %d PASS, %d FAIL, exit %d (%.0f s)%s' % (
                    ' '.join(CONTROL[name]), npass, nfail, rc, dt,
                    '' if nfail == 0 else ': ' + next(l for l in lines if l.startswith('FAIL '))[:200]))
            caught, why, _ = judge(rc, out, need)
            res('abort_%s_judge_control' % name, not caught, 'the undamaged run is not taken as caught: ' + why)
        rc, out, dt = run(cmd, 'abort')
        caught, why, deck = judge(rc, out, need)
        with open(os.path.join(REPO, 'build', 'abort', name + '.log'), 'w') as f:
            f.write(out)
        res('abort_%s' % name, caught, '%s: %s (%.0f s)%s' % (
            ' '.join(cmd), why, dt, ('; first: ' + deck[0][:240]) if deck else '; output in build/abort/%s.log' % name))
    return 1 if fails else 0


if __name__ == '__main__':
    os.makedirs(os.path.join(REPO, 'build', 'abort'), exist_ok=True)
    sys.exit(main(sys.argv[1:]))
