#!/usr/bin/env python3
"""The PUF benches on permuted parasitic netlists (issue 22; make test:
build/permute.result).

Magic writes a parasitic netlist's nodes and elements in another order on
every build, and ngspice's pivots and round-off follow that order.  The
benches must complete and agree on any order.  Every netlist a bench reads
is permuted (py/acmira/pexorder.py through ACMIRA_PEX_PERMUTE: passives
shuffled among the devices, spec 's': terminals swapped too) and the bench
is run on the canonical order (the netlists as built) and on three seeded
orders, each of which aborts the fresh power-up deck below with the options
before issue 22 ("Timestep too small ... trouble with node vclr#branch"):
4 and 18 at the EN fall at 149 ns, 24s at the EN fall at 194 ns.  They were
re-found after issue 23 redrew acmira__inv_1 and acmira__inv_2 (the deck's
EN and CLR drivers), on which the orders of issue 22 (7, 12s, 3s) run to the
end: of orders 1..30 and 1s..30s, in that order (scripts/store/permute_scan.py),
5 of 60 aborted (4, 18, 24, 4s, 24s), the canonical order does not
(reports/convergence.md).

  fresh  scripts/store/fresh.py --chips 1 --bits 4 --cycles 40 (the make
         test deck, 40 of its 100 readouts: past the aborts of these orders)
  mc     scripts/store/mc.py --cell srampuf --chips 8 --bits 8 (make mc's
         deck, reduced)
  stab   the noise-free evaluations of scripts/stability/stability.py's test
         point (tt, -40 C, 1.62 V): its srampuf_1 and cspuf_1 commands, 8
         chips x 8 bits.  The noisy evaluations are left out (written when
         the noise was an unseeded trnoise injection; the seeded device noise
         of issue 24 repeats on one order, scripts/noise/bench_test.py, but
         whether a noisy bit agrees across orders is not what this test asks).

Per bench, every order against the canonical one:
  complete  no "Timestep too small" / aborted simulation in the log, and
            the bench wrote its data
  bits      the same bits (fresh: every readout's, and each must equal the
            single power-up; mc, stab: every chip's)
  figures   energies and times within 3 % (the benches' tolerance against
            cells/*/figures.tsv)
Damaged cases, each must make the check FAIL:
  old_options      order 4 with the options before (ACMIRA_BENCH_OPTIONS='')
                   in the fresh deck: the run aborts (at 149 ns); caught
                   only as an abort, not by any other failure
  devices_shuffled order 5d of the mc deck: the device lines shuffled too,
                   so every device draws another mismatch: other bits
  figures_past_bound  the canonical fresh figures against themselves x 1.031
                   (FAIL) and x 1.029 (the control: PASS)

usage: permute_test.py [--jobs 2]
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'scripts', 'stability'))
sys.path.insert(0, os.path.join(ROOT, 'py'))
import stability  # noqa: E402
from acmira import sim  # noqa: E402

PY = sys.executable
ORDERS = ['0', '4', '18', '24s']
# the damaged case's order: with the options before issue 22 it aborts
OLD_OPT_ORDER = '4'
TOL = 0.03
FRESH_CYCLES = 40
NCH, NBITS = 8, 8
STAB_POINT = ('tt', -40, 1.62)


def bench_cmd(bench, tag, js):
    """(argv, folder of its run) of one bench."""
    if bench == 'fresh':
        return ([PY, 'scripts/store/fresh.py', '--chips', '1', '--bits', '4', '--cycles', str(FRESH_CYCLES),
                 '--tag', tag], os.path.join(ROOT, 'build', 'store', tag))
    if bench == 'mc':
        cmd = ['scripts/store/mc.py', '--cell', 'srampuf']
        extra = []
    else:   # stab_<cell>: stability.py's command at its test point, noise off
        cell = bench[len('stab_'):]
        cmd = list(stability.CELLS[cell]['cmd'])
        c, t, v = STAB_POINT
        extra = ['--temp', '%g' % t, '--vdd', '%g' % v, '--corner', c]
    return ([PY] + cmd + ['--chips', str(NCH), '--bits', str(NBITS), '--no-repeat', '--tag', tag,
                          '--bits-json', js] + extra, os.path.join(ROOT, 'build', 'store', tag))


def run(bench, spec, opts=None):
    """Run BENCH on order SPEC ('0': as built); returns a result dict."""
    tag = 'permute_%s_%s%s' % (bench, spec, '_oldopt' if opts is not None else '')
    js = os.path.join(ROOT, 'build', 'permute', tag + '.json')
    os.makedirs(os.path.dirname(js), exist_ok=True)
    if os.path.exists(js):
        os.remove(js)
    argv, rundir = bench_cmd(bench, tag, js)
    env = dict(os.environ)
    env.pop('ACMIRA_PEX_PERMUTE', None)
    env.pop('ACMIRA_BENCH_OPTIONS', None)
    if spec != '0':
        env['ACMIRA_PEX_PERMUTE'] = spec
    if opts is not None:
        env['ACMIRA_BENCH_OPTIONS'] = opts
    t0 = time.time()
    p = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    with open(os.path.join(ROOT, 'build', 'permute', tag + '.txt'), 'w') as f:
        f.write(' '.join(argv) + '\n' + out)
    r = dict(bench=bench, spec=spec, secs=time.time() - t0, why=None, bits=None, figs={})
    logs = [os.path.join(rundir, x) for x in sorted(os.listdir(rundir)) if x.endswith('.log')] \
        if os.path.isdir(rundir) else []
    for lg in logs:
        m = sim.ABORT_PAT.search(open(lg, errors='replace').read())
        if m:
            line = [x for x in open(lg, errors='replace') if sim.ABORT_PAT.search(x)][0]
            r['why'] = 'aborted: ' + line.strip()[:140]
            return r
    if not logs:
        r['why'] = 'no ngspice log in %s (exit %d: %s)' % (os.path.relpath(rundir, ROOT), p.returncode,
                                                          out.strip().splitlines()[-1:] if out.strip() else '')
        return r
    if bench == 'fresh':
        m = re.search(r'chip1_fresh_bits: (\d+) readouts x (\d+) bits equal the single power-up ([01]+): '
                      r'(\d+) differ, (\d+) invalid', out)
        e = re.search(r'chip1_energy: ([0-9.]+) fJ per bit', out)
        c = re.search(r'clear time .* max ([0-9.inf]+) ns; Y settle .* max ([0-9.]+) ns', out)
        if not (m and e and c):
            r['why'] = 'no results in its output (%s)' % (out.strip().splitlines()[-1:] if out.strip() else 'none')
            return r
        if int(m.group(4)) or int(m.group(5)):
            r['why'] = 'readouts unequal to the single power-up: %s differ, %s invalid' % (m.group(4), m.group(5))
        r['bits'] = m.group(3)
        r['figs'] = {'energy_fJ': float(e.group(1)), 'clear_ns': float(c.group(1)), 'settle_ns': float(c.group(2))}
        return r
    if not os.path.isfile(js):
        r['why'] = 'no bits written (%s)' % (out.strip().splitlines()[-1:] if out.strip() else 'none')
        return r
    d = json.load(open(js))
    r['bits'] = ' '.join(''.join(map(str, x)) for x in d['bits'])
    if d['invalid']:
        r['why'] = '%d invalid readouts' % len(d['invalid'])
    r['figs']['readout_max_ns'] = d['tvalid_max'] * 1e9
    e = re.search(r'(?:energy_per_bit|energy_per_eval): mean ([0-9.]+) fJ', out)
    if e:
        r['figs']['energy_fJ'] = float(e.group(1))
    return r


def compare(ref, rs):
    """(complete ok, msg), (bits ok, msg), (figures ok, msg) of runs RS against REF."""
    bad = [(x['spec'], x['why']) for x in [ref] + rs if x['why']]
    comp = (not bad, '%d of %d orders (%s) ran to the end%s' % (
        len(rs) + 1 - len(bad), len(rs) + 1, ' '.join(x['spec'] for x in [ref] + rs),
        '' if not bad else '; order ' + '; order '.join('%s %s' % b for b in bad)))
    diff = [x['spec'] for x in rs if x['bits'] is None or x['bits'] != ref['bits']]
    nb = len((ref['bits'] or '').replace(' ', ''))
    bits = (ref['bits'] is not None and not diff, '%d bits of the canonical order %s%s' % (
        nb, 'equal on every order' if not diff else 'DIFFER on order(s) ' + ' '.join(diff),
        ' (%s)' % ref['bits'][:40] if ref['bits'] else ''))
    worst, info = 0.0, []
    for k, v0 in sorted(ref['figs'].items()):
        vs = [x['figs'].get(k) for x in rs]
        if any(v is None for v in vs) or v0 in (0, float('inf')):
            worst = float('inf')
            info.append('%s %s: missing' % (k, v0))
            continue
        dev = max(abs(v - v0) / abs(v0) for v in vs)
        worst = max(worst, dev)
        info.append('%s %.4g (max deviation %.2f %%)' % (k, v0, dev * 100))
    figs = (bool(ref['figs']) and worst <= TOL, '%s; bound %.0f %%' % ('; '.join(info) or 'no figures', TOL * 100))
    return comp, bits, figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--jobs', type=int, default=2)
    a = ap.parse_args()
    t0 = time.time()
    benches = ['fresh', 'mc', 'stab_srampuf_1', 'stab_cspuf_1']
    jobs = [(b, s, None) for b in benches for s in ORDERS]
    # damaged cases
    jobs += [('fresh', OLD_OPT_ORDER, ''), ('mc', '5d', None)]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda j: run(*j), jobs))
    got = {(j[0], j[1], j[2]): r for j, r in zip(jobs, res)}
    lines = []

    def out(name, ok, msg):
        lines.append('%s %s: %s' % ('PASS' if ok else 'FAIL', name, msg))
    for b in benches:
        ref = got[(b, '0', None)]
        comp, bits, figs = compare(ref, [got[(b, s, None)] for s in ORDERS[1:]])
        out('permute/%s_complete' % b, *comp)
        out('permute/%s_same_bits' % b, *bits)
        out('permute/%s_figures' % b, *figs)
    # damaged: the same checks must fail
    # caught only by the failure the case is about: the run aborts (another
    # failure, e.g. a missing netlist, would be no evidence for the option)
    old = got[('fresh', OLD_OPT_ORDER, '')]
    comp, bits, figs = compare(got[('fresh', '0', None)], [old])
    caught = not comp[0] and (old['why'] or '').startswith('aborted')
    out('faults/permute_old_options', caught, ('caught: ' if caught else 'NOT caught: ') +
        'order %s, fresh deck with the options before issue 22: ' % OLD_OPT_ORDER + comp[1])
    comp, bits, figs = compare(got[('mc', '0', None)], [got[('mc', '5d', None)]])
    caught = not (comp[0] and bits[0] and figs[0])
    out('faults/permute_devices_shuffled', caught, ('caught: ' if caught else 'NOT caught: ') +
        'order 5d (device lines shuffled too: other mismatch draws), mc deck: ' + bits[1])
    # the figures bound itself: the canonical fresh run against a copy of it
    # with every figure 0.1 % past the bound (must FAIL) and inside it (PASS)
    ref = got[('fresh', '0', None)]
    for name, f, want in (('past', 1 + TOL + 0.001, False), ('inside', 1 + TOL - 0.001, True)):
        moved = dict(ref, spec='0x%.3f' % f, figs={k: v * f for k, v in ref['figs'].items()})
        ok, msg = compare(ref, [moved])[2]
        out('faults/permute_figures_%s_bound' % name, ok == want and bool(ref['figs']),
            '%s: fresh figures x %.3f: check %s (%s)' % ('caught' if not want else 'control', f,
                                                         'passes' if ok else 'fails', msg))
    print('\n'.join(lines))
    print('INFO permute: %d bench runs, %.0f s wall (%d jobs), %.0f s in the benches' % (
        len(jobs), time.time() - t0, a.jobs, sum(r['secs'] for r in res)))
    return 0


if __name__ == '__main__':
    sys.exit(main())
