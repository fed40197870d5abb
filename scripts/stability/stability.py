#!/usr/bin/env python3
"""Stability of the PUF responses over temperature, supply, corner and
transient noise (issue 10, part 1).

The responses come from the `make mc` benches themselves, run at another
operating point through their options (--temp --vdd --corner --noise-seed --reps):
  srampuf_1  scripts/store/mc.py --cell srampuf      (32 chips x 32 bits)
  cspuf_1    scripts/store/mc.py --cell cspuf        (32 chips x 32 bits)
  arbiter    scripts/arb/mc.py --only arb            (32 instances x challenges)
  ropuf_1    scripts/arb/mc.py --only ro             (32 instances x 8 ring pairs)
same seeds (setseed k + reset) and mismatch sections (<corner>_mm) as
`make mc`, parasitic netlists.  The reference is the noise-free evaluation at
tt, 25 C, 1.80 V (the `make mc` deck).  At every point the responses are
evaluated with device noise REPS times: the benches' --noise-seed, the
bias-following source of scripts/noise/devnoise.py on every transistor
(scripts/noise/benchnoise.py).  The noise is seeded: every bench run (cell,
point) gets the noise seed job_seed(BASE, cell, point) = benchnoise.eval_seed(BASE,
'stability', cell, point name), and the bench derives one seed per evaluation
from it (instance, repetition, challenge), so a run repeats bit for bit.
BASE: TEST_SEED for `test`, FULL_SEED for `full`, BOUND_SEEDS for `bounds`.

Per cell and point:
  BER       mean over evaluations of the fraction of bits unequal to the reference
  unstable  fraction of bits unequal to the reference in at least one evaluation
  HD        mean inter-instance fractional Hamming distance (first evaluation)
  ones      ones ratio (first evaluation)
and over all points: the fraction of bits that flip anywhere.

usage: stability.py full  [--jobs N]      -> reports/stability.md, reports/stability.json
       stability.py test  [--jobs N]      -> PASS/FAIL stability/... lines (make test)
       stability.py report                (re-write the reports from build/stability/full)
       stability.py bounds [--seeds K] [--jobs N]
                                          (run the test plan with K noise seeds, BOUND_SEEDS[:K];
                                           print every seed's flips per cell; write
                                           tests/cases/stability/bounds.txt and its damaged copy's
                                           patch bounds_flip_off_by_one.patch; refused on a tree with
                                           uncommitted changes: each row names its commit)
       stability.py bounds-patch          (re-write that patch from bounds.txt, e.g. after
                                           REPEAT_SEEDS changed)

The bounds repeat: `test` also re-runs the noisy points (of REPEAT_CELLS) of bound seeds REPEAT_SEEDS
(run folders build/stability/<name>_r<seed>) and each cell's flips (bits unequal to
the noise-free reference) must equal the count bounds.txt lists for that seed, exactly;
a copy of bounds.txt with bounds_flip_off_by_one.patch applied must fail that check.
Each noisy cell's BER gate is also checked at its limit (the reference with the most
flips the bound allows: PASS; one more: FAIL).
"""
import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
PY = sys.executable
sys.path.insert(0, os.path.join(ROOT, 'scripts', 'noise'))
import benchnoise as BN  # noqa: E402

# noise seeds (BASE of job_seed): the reduced test of make test, the full run,
# and the seeds the test bounds are derived from (none of them the test's)
TEST_SEED = 1
FULL_SEED = 1
BOUND_SEEDS = tuple(range(101, 111))


# the reduced test of make test: its noisy point, (instances, bits) a cell (bits: the
# store benches' bank width, the arbiter's challenges, ropuf_1's ring pairs; 0 = all), and
# the cells evaluated with noise there (all four).  Bench CPU of a noisy run at this point
# (whole process, os.wait4; the current model; stability.py bounds prints each run's):
#   srampuf_1  8 x 16  about 100 s     cspuf_1  2 x 32  about 190 s (the whole 32-cell bank:
#     it shares one bias diode, and a smaller bank draws another VBN, hence other
#     reference bits than make mc's and the full run's)
#   arbiter    1 x 4   about 240 s (60 s a challenge: the 16-stage chain with devnoise on
#     every transistor; 4 bits are the fewest at which the BER bound, 2 x mean + 3 bits,
#     lets the gate fail; one instance: no inter-instance HD)
#   ropuf_1    2 x 8   about 200 s (174-220 in the bounds run at e848ff0, machine load 6-10;
#     2 x 4 ring pairs, scripts/arb/mc.py --pairs 4, cost about 60-90 s but its shifted-
#     reference case was not caught: the first 4 pairs of the two instances differ in 1 bit,
#     all 8 pairs in 3)
# The arbiter at 1 x 4 caught no wrong reference when the test's own noisy run flipped one of
# its bits (noise seed TEST_SEED: 1 of 4; the inverted reference then differed in 3 of 4, inside
# the bound 0.940 of the issue-39 element's bounds): the arbiter runs 1 x 8 challenges
# (about 2x the 1 x 4 run's CPU), where the bound, 2 x mean + 3 bits, leaves an inverted reference outside.
TEST_POINT = ('tt', 25, 1.62)
TEST_SIZE = {'srampuf_1': (8, 16), 'cspuf_1': (2, 32), 'arbiter': (1, 8), 'ropuf_1': (2, 8)}
TEST_NOISY = ('srampuf_1', 'cspuf_1', 'arbiter', 'ropuf_1')
# the bound seeds the reduced test re-runs: every noisy cell's flips must equal those
# bounds.txt lists for them, exactly.  The two cheapest of the bounds run that wrote
# bounds.txt by its load-free cost (bounds prints it: time points x the cell's mean CPU):
# 108 653, 101 655, 107 656 ... 102 680 CPU-s a seed (all four cells; within 4 %)
REPEAT_SEEDS = (101, 108)
# the cells whose noisy points the test re-runs at REPEAT_SEEDS: the two cheapest a run (srampuf_1,
# ropuf_1; the arbiter and cspuf_1 runs cost 2-4x theirs with the issue-39 element), for the CI budget
REPEAT_CELLS = ('srampuf_1', 'ropuf_1')


def noisy_points(mode, cell, pts):
    """The points CELL is evaluated with noise at (test: only the TEST_NOISY cells)."""
    return pts if mode != 'test' or cell in TEST_NOISY else []


def job_seed(base, cell, point):
    """--noise-seed of the bench run of CELL at POINT (the bench derives one seed an evaluation)."""
    return BN.eval_seed(base, 'stability', cell, pname(point))


# cell -> how its bench is called (its noise sample time: scripts/noise/benchnoise.py NT)
CELLS = {
    # bits read at the end of the transient: 3.5 ns = 1.5 ns after the VSW ramp
    # (make mc: 5 ns; slowest readout there 1.33 ns after the ramp start)
    'srampuf_1': dict(cmd=['scripts/store/mc.py', '--cell', 'srampuf', '--t-stop', '3.5'], kind='store'),
    # EN rises at 0.5 ns (the DC operating point with EN=0 is the precharged
    # state), bit at EN fall 4.5 ns: a 4 ns race (make mc: 2..22 ns; slowest
    # resolve there 1.56 ns); an unresolved bit counts as invalid
    'cspuf_1': dict(cmd=['scripts/store/mc.py', '--cell', 'cspuf', '--t-en', '0.5', '--t-off', '4.5', '--t-stop', '4.6'],
                    kind='store'),
    'arbiter': dict(cmd=['scripts/arb/mc.py', '--only', 'arb'], kind='arb'),
    'ropuf_1': dict(cmd=['scripts/arb/mc.py', '--only', 'ro'], kind='arb'),
}


PUBLISHED = ('65 nm static monostable PUF (issue 10): native unstable bits 1.9-5.8 %')


def pname(p):
    c, t, v = p
    return '%s_%sC_%.2fV' % (c, ('m%d' % -t) if t < 0 else '%d' % t, v)


def job_args(cell, point, ninst, nbits_or_ch, noise, reps, out, mode):
    """The command line of one bench run at one point; noise: its --noise-seed (0: noise-free)."""
    c = CELLS[cell]
    corner, temp, vdd = point
    tag = 'stab_%s_%s_%s_%s' % (os.path.basename(os.path.dirname(os.path.dirname(out))), cell,
                                pname(point), 'n' if noise else 'q')
    js = out
    args = [PY] + [os.path.join(ROOT, c['cmd'][0])] + c['cmd'][1:]
    if c['kind'] == 'store':
        args += ['--chips', str(ninst), '--bits', str(nbits_or_ch), '--tag', tag]
    else:
        args += [str(ninst), '--tag', tag]
        if cell == 'arbiter' and nbits_or_ch:
            args += ['--challenges', str(nbits_or_ch)]
        if cell == 'ropuf_1' and nbits_or_ch:   # the first ring pairs only
            args += ['--pairs', str(nbits_or_ch)]
    args += ['--temp', '%g' % temp, '--vdd', '%g' % vdd, '--corner', corner, '--reps', str(reps),
             '--bits-json', js]
    if noise:   # the repeat draw is checked on the noise-free reference
        args += ['--noise-seed', str(int(noise)), '--no-repeat']
    elif mode == 'test':
        # make test: reproducibility is checked against make mc's and the full run's bits
        args += ['--no-repeat']
    return args


def job(cell, point, ninst, nbits_or_ch, noise, reps, out, mode):
    """Run one bench at one point; noise: its --noise-seed (0: noise-free); returns
    (json path, wall seconds, CPU seconds).  CPU: user + system of the bench process
    and every process it waited for (its ngspice runs), from os.wait4; also the
    last line of <json>.log."""
    js = out
    args = job_args(cell, point, ninst, nbits_or_ch, noise, reps, out, mode)
    env = dict(os.environ, NPROC='1')
    t0 = time.time()
    if os.path.exists(js):
        os.remove(js)
    log = js + '.log'
    with open(log, 'w') as f:
        f.write(' '.join(args) + '\n')
        f.flush()
        p = subprocess.Popen(args, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             text=True, env=env)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        cpu = ru.ru_utime + ru.ru_stime
        f.write('%s %d\n%s %.1f\n' % (EXIT_TAG, p.returncode, CPU_TAG, cpu))
    return js, time.time() - t0, cpu


EXIT_TAG = 'stability.py: bench exit'
CPU_TAG = 'stability.py: bench CPU s'


def bench_failure(js):
    """Why the bench that writes js failed (its FAIL line: the deck and why), or None."""
    if os.path.isfile(js):
        return None
    log = js + '.log'
    if not os.path.isfile(log):
        return 'not run (no %s)' % os.path.relpath(log, ROOT)
    txt = open(log).read().splitlines()
    fails = [l for l in txt if l.startswith('FAIL ')]
    code = [l for l in txt if l.startswith(EXIT_TAG)]
    return '%s (%s; log %s)' % (fails[0] if fails else 'no responses written',
                                code[-1][len('stability.py: '):] if code else 'no exit status',
                                os.path.relpath(log, ROOT))


def load(js):
    """-> dict(runs=[rep][inst][bit], repeat=(inst index, bits) or None, invalid=n)."""
    if not os.path.isfile(js):
        # a bank run in parallel shares (scripts/store/mc.py --first-chip): <point>.part<k>.json
        parts = []   # consecutive shares from part0 (chips 1..): instance i stays instance i
        while os.path.isfile(js[:-5] + '.part%d.json' % len(parts)):
            parts.append(js[:-5] + '.part%d.json' % len(parts))
        if not parts:
            raise FileNotFoundError(js)
        ds = [json.load(open(f)) for f in parts]
        assert all(x['reps'] == 1 for x in ds)
        d = dict(ds[0], chips=sum(x['chips'] for x in ds), bits=[b for x in ds for b in x['bits'][:x['chips']]],
                 invalid=[v for x in ds for v in x['invalid']], ngspice_s=max(x['ngspice_s'] for x in ds))
        return dict(runs=[d['bits']], repeat=None, invalid=len(d['invalid']), raw=d)
    d = json.load(open(js))
    if 'runs' in d:      # arb/ro
        return dict(runs=d['runs'], repeat=(0, d['repeat']) if d['repeat'] else None,
                    invalid=d.get('unresolved', 0), raw=d)
    n, r = d['chips'], d['reps']
    b = d['bits']
    runs = [[b[k * n + i] for i in range(n)] for k in range(r)]
    return dict(runs=runs, repeat=(0, b[n * r]) if len(b) > n * r else None, invalid=len(d['invalid']), raw=d)


def hd(a, b):
    return sum(x != y for x, y in zip(a, b)) / len(a)


def metrics(ref, run):
    """ref: [inst][bit]; run: load() dict."""
    R = run['runs']
    n, nb = len(R[0]), len(ref[0])     # a point may hold the first n instances only (a partial parallel run)
    ref = ref[:n]
    ber = sum(hd(R[k][i], ref[i]) for k in range(len(R)) for i in range(n)) / (len(R) * n)
    flip = [[any(R[k][i][b] != ref[i][b] for k in range(len(R))) for b in range(nb)] for i in range(n)]
    unstable = sum(map(sum, flip)) / (n * nb)
    pairs = list(itertools.combinations(range(n), 2))
    ihd = sum(hd(R[0][x], R[0][y]) for x, y in pairs) / len(pairs) if pairs else None   # None: one instance
    ones = sum(map(sum, R[0])) / (n * nb)
    # flips: bits unequal to the reference, summed over the evaluations (an integer: what
    # the bounds' repeat check compares exactly); nbits: the bits evaluated
    flips = sum(x != y for k in range(len(R)) for i in range(n) for x, y in zip(R[k][i], ref[i]))
    return dict(ber=ber, unstable=unstable, hd=ihd, ones=ones, invalid=run['invalid'], evals=len(R), ninst=n, flip=flip,
                flips=flips, nbits=len(R) * n * nb)


def run_all(jobs, workers):
    t0 = time.time()
    with ThreadPoolExecutor(workers) as ex:
        res = list(ex.map(lambda j: job(*j), jobs))
    return res, time.time() - t0


def plan(mode):
    tt = [('tt', t, v) for t in (-40, 25, 85, 125) for v in (1.62, 1.80, 1.98)]
    if mode == 'full':
        pts = tt + [('ss', -40, 1.62), ('ss', 125, 1.62), ('ff', -40, 1.98), ('ff', 125, 1.98)]
        size = {'srampuf_1': (32, 32), 'cspuf_1': (32, 32), 'arbiter': (32, 4), 'ropuf_1': (32, 0)}
        reps_ref = 3
    else:
        # one point: the lowest supply at tt 25 C.  It was the coldest point
        # (-40 C 1.62 V, the worst tt point of the withdrawn full run for srampuf,
        # arbiter and ropuf); the device-noise fits serve 25 +- 2 C until fits at a
        # cold and a hot temperature exist (devnoise.instrument refuses a bench
        # outside them: no extrapolation in temperature), so the noisy point is at
        # 25 C.  Sizes: the 2-core CI budget with device noise on every transistor
        # (about 3-14x the analysis time of the noise-free deck, scripts/noise/cost.py;
        # before issue 24: 8 x 32, 8 x 32, 8 x 4, 4 with the cheaper fixed-g_n injection)
        pts = [TEST_POINT]
        size = TEST_SIZE
        reps_ref = 1
    return pts, size, reps_ref


def running(js):
    """True when a bench writing js is running (a resumed run leaves it alone)."""
    p = subprocess.run(['pgrep', '-f', '--', '--bits-json ' + js], capture_output=True, text=True)
    return bool(p.stdout.strip())


def plan_jobs(mode, cells, base, out, refs=True):
    """The bench runs of MODE's plan into folder OUT: (cell, point, instances, bits or
    challenges, noise seed, reps, json, mode); refs: with the noise-free references."""
    pts, size, reps_ref = plan(mode)
    jobs = []
    for cell in cells:
        os.makedirs(os.path.join(out, cell), exist_ok=True)
        n, m = size[cell]
        ref = ('tt', 25, 1.80)
        if refs:   # noise-free reference (the make mc evaluation)
            jobs.append((cell, ref, n, m, 0, 1, os.path.join(out, cell, 'ref.json'), mode))
        for p in noisy_points(mode, cell, pts):
            jobs.append((cell, p, n, m, job_seed(base, cell, p), reps_ref if p == ref else 1,
                         os.path.join(out, cell, pname(p) + '.json'), mode))
    return jobs


def repeat_out(out, seed):
    """The run folder of the test's re-run of bound seed SEED (beside the test's own)."""
    return '%s_r%d' % (out, seed)


def collect(mode, workers, cells, only=None, resume=False, name=None):
    pts, size, reps_ref = plan(mode)
    out = os.path.join(ROOT, 'build', 'stability', name or mode)
    jobs = plan_jobs(mode, cells, TEST_SEED if mode == 'test' else FULL_SEED, out)
    if mode == 'test':    # the bound seeds re-run (their flips against bounds.txt's)
        for sd in REPEAT_SEEDS:
            jobs += plan_jobs(mode, [c for c in cells if c in REPEAT_CELLS], sd, repeat_out(out, sd), refs=False)
    # references first, then the extremes, the reference with noise, the rest
    # of the grid; within a rank the longest first
    cost = {'arbiter': 4, 'cspuf_1': 2, 'srampuf_1': 1.5, 'ropuf_1': 1}
    first = [('tt', -40, 1.62), ('tt', 125, 1.98), ('ss', -40, 1.62), ('ff', 125, 1.98), ('tt', 25, 1.80)]

    def rank(j):
        if j[6].endswith('ref.json'):
            return 0
        return 2 + (first.index(j[1]) if j[1] in first else len(first))
    jobs.sort(key=lambda j: (rank(j), -cost[j[0]]))
    if only:      # these points only, in this order (the reference always)
        jobs = [j for j in jobs if j[6].endswith('ref.json') or pname(j[1]) in only]
        jobs.sort(key=lambda j: (-1 if j[6].endswith('ref.json') else only.index(pname(j[1])), -cost[j[0]]))
    if resume:    # keep what an earlier run wrote or is still writing
        jobs = [j for j in jobs if not os.path.isfile(j[6]) and not os.path.isfile(j[6][:-5] + '.part0.json')
                and not running(j[6])]
    res, wall = run_all(jobs, workers)
    collect.cpu = dict((j[6], c) for j, (_, _, c) in zip(jobs, res))
    return pts, size, out, dict((j[6], s) for j, (_, s, _) in zip(jobs, res)), wall


def analyse(cells, pts, out):
    data = {}
    for cell in cells:
        refj = os.path.join(out, cell, 'ref.json')
        if not os.path.isfile(refj):
            data[cell] = dict(error='reference not evaluated (see %s.log)' % os.path.relpath(refj, ROOT))
            continue
        r = load(refj)
        ref = r['runs'][0]
        rep_ok = r['repeat'][1] == ref[r['repeat'][0]]
        cd = dict(ref_invalid=r['invalid'], ref_repeat_identical=rep_ok, ninst=len(ref), nbits=len(ref[0]),
                  ref_bits=[''.join(map(str, x)) for x in ref], points={})
        anyflip = [[False] * len(ref[0]) for _ in ref]
        for p in pts:
            js = os.path.join(out, cell, pname(p) + '.json')
            if not os.path.isfile(js) and not os.path.isfile(js[:-5] + '.part0.json'):
                cd['points'][pname(p)] = dict(error='not evaluated (see %s.log)' % os.path.relpath(js, ROOT))
                continue
            m = metrics(ref, load(js))
            for i, row in enumerate(m.pop('flip')):   # instances not evaluated at a point count as not flipped there
                for b, f in enumerate(row):
                    anyflip[i][b] |= f
            cd['points'][pname(p)] = m
        cd['unstable_any_point'] = sum(map(sum, anyflip)) / (len(ref) * len(ref[0]))
        data[cell] = cd
    return data


def fmt_pct(x):
    return '%.2f %%' % (100 * x)


def summary(cd, pts):
    """Short per-cell figures (for a datasheet)."""
    ms = [(pname(p), cd['points'][pname(p)]) for p in pts if 'ber' in cd['points'].get(pname(p), {})]
    if not ms:
        return {}
    worst = max(ms, key=lambda x: x[1]['ber'])
    ref = cd['points'].get(pname(('tt', 25, 1.80)), {})
    return dict(points_evaluated=len(ms), points_planned=len(pts), worst_ber=round(worst[1]['ber'], 4),
                worst_point=worst[0], native_unstable_25C_1V80=round(ref['unstable'], 4) if 'unstable' in ref else None,
                unstable_any_point=round(cd['unstable_any_point'], 4),
                hd_min=round(min(m['hd'] for _, m in ms), 3), hd_max=round(max(m['hd'] for _, m in ms), 3),
                invalid=sum(m['invalid'] for _, m in ms))


def report(data, pts, size, times):
    """reports/stability.md.  data: per cell, as analyse() gives or as reports/stability.json
    holds it; with a `_how` that names the fixed-g_n injection (withdrawn()) the report opens
    with the withdrawn note and tells that injection in the past tense."""
    # the first lines of a withdrawn reports/stability.md, and its one (past-tense) account of the injection
    wd_note = ('**Withdrawn:** every figure of this report is withdrawn until the stability grid issue (issue 25) '
                      're-measures it on the device-noise model.  The figures were made with the earlier fixed-g_n trnoise '
                      'injection (a current source of one assumed conductance on each decision node, unseeded; see How '
                      'measured), which is gone from every bench.')
    wd_how = ('- Transient noise (the withdrawn method, used for these figures and gone from every bench since): '
                     'ngspice computes no device noise in a transient, so every decision node got a trnoise current source '
                     'of white density 4 k T gamma g_n (gamma 2/3, g_n %g uS, T the point\'s temperature), sampled every '
                     '50 ps (band 10 GHz).  On a node whose own conductance is g_n that is gamma k T / C of voltage noise; '
                     'g_n was an order-of-magnitude estimate of the devices on a node while it decides, not extracted, and '
                     'the BER and unstable figures scale with it.  Nodes: Q and QB of every srampuf/cspuf cell; T and B '
                     'after every arbiter stage and the latch outputs Q/QN; every ring node.  ngspice trnoise is not '
                     'reproducible by seed: each evaluation saw new noise, the mismatch draw stayed the same (checked: the '
                     'noise-free repeat draw is identical).')
    how = data.get('_how')
    wd = withdrawn(how)
    data = {k: v for k, v in data.items() if not k.startswith('_')}
    full = plan('full')
    tpts, tsize, _ = plan('test')
    L = ['# PUF response stability (issue 10, part 1)', '']
    if wd:
        L += [wd_note, '']
    L += [
         'Made by `make stability` (scripts/stability/stability.py full); machine-readable: reports/stability.json '
         '(per cell: every point, and a `summary` for the datasheet).  The reduced version in `make test` is '
         'build/stability.result (%s; %s against the reference; bounds in tests/cases/stability/bounds.txt).' % (
             ', '.join('%s %d x %s' % (c, n, m or 'all') for c, (n, m) in tsize.items()),
             ', '.join('%s %g C %.2f V' % p for p in tpts)), '',
         '## How measured', '',
         '- Benches: the `make mc` benches with their operating-point options, on the parasitic netlists '
         '(build/cells/<cell>/<cell>.pex.spice): scripts/store/mc.py (srampuf_1: bank of 32 sharing VSW, 1 ns ramp, bits '
         'read at 3.5 ns; cspuf_1: bank of 32 sharing EN/VBN, EN high 0.5..4.5 ns, bit at EN fall) and scripts/arb/mc.py '
         '(arbiter: 16 x arbsw_2 + arblatch_1, window from the nominal chain delay at the point; ropuf_1: 16 rings of 5, '
         '8 pairs, bit = first ring to its 4th rising edge).  `make mc` reads srampuf at 5 ns and keeps cspuf EN high '
         '2..22 ns; the shorter windows here give the same reference bits (chips 1 and 2 against the mc_report.md '
         'lines, checked in `make test`), and a bit not at a full level at its read time counts as invalid.',
         '- Instances: the same mismatch draws as `make mc` (setseed 1..32 + reset; rings 1000..1031), '
         'section <corner>_mm of libs.tech/combined/sky130.lib.spice (tt_mm, ss_mm and ff_mm all exist there; ss/ff '
         'are run at the slow and fast extremes).',
         '- Arbiter: the first %d of the 32 challenges of tests/cases/arb/challenges.txt per instance (run time: '
         'the whole 32 x 32 arbiter takes about 1000 s per point).' % size['arbiter'][1],
         '- Reference: the noise-free evaluation at tt, 25 C, 1.80 V (the `make mc` evaluation).',
         (wd_how % (1e6 * how['noise_gn_S'])) if wd else
         '- Transient noise: ngspice computes no device noise in a transient; every transistor of every bench deck '
         '(the cells\' and the bench\'s own) gets the drain-current noise source of scripts/noise/devnoise.py, whose '
         'white and 1/f densities follow the device\'s own bias at every time point (fitted to the kit\'s `.noise`, '
         'validated in reports/noise_model.md).  Sample time per bench: %s (scripts/noise/benchnoise.py, from the '
         'decision node\'s bandwidth).  The noise is seeded (noise seed %d; every bench run and every evaluation its '
         'own seed derived from it): a run repeats bit for bit, and the mismatch draw is the noise-free one.' % (
             ', '.join('%s %g ps' % (k, v * 1e12) for k, v in sorted(BN.NT.items())), FULL_SEED),
         '- Each instance is evaluated with noise once per point (`make stability` plans %d evaluations at the '
         'reference point; the evals column gives what this run did).' % full[2],
         '- BER = mean fraction of bits unequal to the reference (intra-instance HD); unstable = fraction of bits '
         'unequal to the reference in at least one evaluation at that point; HD = mean inter-instance fractional '
         'Hamming distance at that point (first evaluation); "any point" = bits that flipped at any point or evaluation.',
         '- trng_1 is not evaluated: it is a random-bit source whose output is meant to change at every clock, not a PUF.',
         '']
    for cell, cd in data.items():
        L += ['## %s' % cell, '']
        if 'error' in cd:
            L += ['Not evaluated: %s' % cd['error'], '']
            continue
        L += ['%d instances x %d bits; reference: invalid/unresolved %d, repeat draw identical: %s.' % (
            cd['ninst'], cd['nbits'], cd['ref_invalid'], 'yes' if cd['ref_repeat_identical'] else 'NO'), '',
            '| corner | T (C) | VDD (V) | instances | evals | BER | unstable | inter-instance HD | ones | invalid |',
            '|---|---|---|---|---|---|---|---|---|---|']
        missing = []
        for p in pts:
            m = cd['points'].get(pname(p), {})
            if 'ber' not in m:
                missing.append('%s %g C %.2f V' % p)
                continue
            L.append('| %s | %g | %.2f | %d | %d | %s | %s | %.3f | %.3f | %d |' % (
                p[0], p[1], p[2], m['ninst'], m['evals'], fmt_pct(m['ber']), fmt_pct(m['unstable']), m['hd'], m['ones'], m['invalid']))
        L += ['', 'Bits that flipped at any evaluated point or evaluation: %s.' % fmt_pct(cd['unstable_any_point'])]
        r0 = cd['points'].get(pname(('tt', 25, 1.80)), {})
        if 'ber' in r0:
            L += ['Every point\'s BER includes the share of the noise alone, %s at the reference point (%d noisy '
                  'evaluations there); what a point has beyond that comes from its temperature, supply and corner.'
                  % (fmt_pct(r0['ber']), r0['evals'])]
        L += ['']
        if any(cd['points'][pname(p)].get('ninst', cd['ninst']) < cd['ninst'] for p in pts if 'ber' in cd['points'].get(pname(p), {})):
            L += ['A point with fewer instances is a partial run (the first instances of a bank run in parallel shares; '
                  'the others had not finished when the run was stopped).', '']
        if missing:
            L += ['Not evaluated in the run that wrote this report (stopped for time; `make stability` plans them): '
                  + ', '.join(missing) + '.', '']
    L += ['## Beside the published figure', '',
          '| design | unstable bits at nominal (repeated evaluations) | unstable over all points |', '|---|---|---|',
          '| 65 nm static monostable PUF (published figure quoted in issue 10) | 1.9-5.8 % (native) | - |']
    for cell, cd in data.items():
        m = cd.get('points', {}).get(pname(('tt', 25, 1.80)), {})
        if 'unstable' in m:
            L.append('| acmira %s, simulated (%d noisy evaluations, tt 25 C 1.80 V) | %s | %s |' % (
                cell, m['evals'], fmt_pct(m['unstable']), fmt_pct(cd['unstable_any_point'])))
    L += ['', 'Our figures are simulations (mismatch draw, model corner, device noise; no aging, '
          'no supply noise, no package); the published one is a silicon measurement.', '',
          '## Run time', '',
          'Wall time %.0f s with up to %d parallel ngspice processes on an 8-core machine shared with other '
          'jobs (load average %.0f when this report was written).  Summed job time (wall, per job) per cell:' % (times['wall'], times['workers'], os.getloadavg()[0]), '']
    if times.get('resumed'):
        L += ['This run was stopped and resumed (jobs re-started by hand on the loaded machine); the wall time '
              'spans the first job\'s start to the last job\'s end, and the job times are those of the runs kept.', '']
    for cell in data:
        v = [t for k, t in times['secs'].items() if os.sep + cell + os.sep in k]
        L.append('- %s: %d jobs, %.0f s' % (cell, len(v), sum(v)))
    return '\n'.join(L) + '\n'


# the datasheet of each PUF cell renders cells/<cell>/stability.tsv
# (scripts/views/gen_datasheets.tcl); written from reports/stability.json
DS_CELL = {'srampuf_1': 'acmira__srampuf_1', 'cspuf_1': 'acmira__cspuf_1',
           'arbiter': 'acmira__arbsw_2', 'ropuf_1': 'acmira__ropuf_1'}
DS_BENCH = {'srampuf_1': 'bank of 32 bits on one header-switched VSW, one bit a readout',
            'cspuf_1': 'bank of 32 bits sharing EN and the bias, one bit an evaluation',
            'arbiter': 'arbiter chain of 16 acmira__arbsw_2 + acmira__arblatch_1, the first 4 challenges of the Monte Carlo',
            'ropuf_1': 'pairs of 5-stage rings (16 rings, 8 pairs), bit = the faster ring of a pair'}
TSV_HEAD = 'corner\ttemp_C\tvdd_V\tinstances\tbits\tevals\tber\tunstable\thd\tones\tinvalid'
# a report whose noise was the fixed-g_n injection (its `_how` names noise_gn_S, issue 10)
# is withdrawn (issue 24): the table says so until the stability issue re-measures it
WITHDRAWN = ('rest on the fixed-g_n trnoise injection (100 uS on the decision nodes, unseeded); '
             're-measured by issue 25 with the device-noise model')


def withdrawn(how):
    return 'noise_gn_S' in (how or {})


def stability_tsv(cell, cd, how=None):
    """One row a point of the full plan that was evaluated; last row 'any' =
    bits flipped at any point (ber/hd/ones columns empty).  A withdrawn report
    (see withdrawn()): a first row `withdrawn<TAB>why`."""
    pts, _, _ = plan('full')
    rows = ['# ' + DS_BENCH[cell], TSV_HEAD]
    if withdrawn(how):
        rows.append('withdrawn\t' + WITHDRAWN)
    for p in pts:
        m = cd['points'].get(pname(p), {})
        if 'ber' not in m:
            continue
        rows.append('%s\t%g\t%.2f\t%d\t%d\t%d\t%.4f\t%.4f\t%.3f\t%.3f\t%d' % (
            p[0], p[1], p[2], m['ninst'], cd['nbits'], m['evals'], m['ber'], m['unstable'], m['hd'], m['ones'], m['invalid']))
    rows.append('any\t\t\t%d\t%d\t\t\t%.4f\t\t\t' % (cd['ninst'], cd['nbits'], cd['unstable_any_point']))
    return '\n'.join(rows) + '\n'


def write_tsvs(data):
    for cell, cd in data.items():
        if cell in DS_CELL and 'points' in cd:
            with open(os.path.join(ROOT, 'cells', DS_CELL[cell], 'stability.tsv'), 'w') as f:
                f.write(stability_tsv(cell, cd, data.get('_how')))


def mc_bits(cell):
    """Responses that `make mc` committed: {instance index: bit string}."""
    if cell in ('srampuf_1', 'cspuf_1'):
        txt = open(os.path.join(ROOT, 'cells', 'acmira__' + cell, 'mc_report.md')).read()
        out = {}
        for i, tag in ((0, 'Chip 1 bits'), (1, 'Chip 2 bits')):
            line = [l for l in txt.splitlines() if l.startswith(tag)][0]
            out[i] = line.split('`')[1]
        return out
    txt = open(os.path.join(ROOT, 'cells', 'acmira__arbsw_1', 'mc_report.md')).read()
    blocks = txt.split('```')
    rows = blocks[1 if cell == 'arbiter' else 3].split()
    return dict(enumerate(rows))


def load_bounds():
    """tests/cases/stability/bounds.txt: cell point ber_max hd_margin invalid_max."""
    b = {}
    for line in open(BOUNDS_TXT):
        v = line.split('#')[0].split()
        if v:
            b[(v[0], v[1])] = (float(v[2]), None if v[3] == '-' else float(v[3]), int(v[4]))
    return b


def ber_gate_cases(nbits, bound):
    """[(name, flipped bits, must pass)]: the most flips the BER bound allows and one
    more; (name, None, False) when one more than allowed is more than the sample has."""
    k = max(n for n in range(nbits + 1) if n / nbits <= bound)
    return [('just_inside', k, True), ('just_past', k + 1 if k < nbits else None, False)]


def synthetic_run(ref, k):
    """A load() dict: the reference bits with the first k bits (instance after instance) flipped."""
    bits, left = [], k
    for row in ref:
        r = list(row)
        for b in range(len(r)):
            if left:
                r[b], left = 1 - r[b], left - 1
        bits.append(r)
    return dict(runs=[bits], repeat=None, invalid=0)


def check_ber(m, bound):
    return m['ber'] <= bound, 'BER %.4f (bound %.3f), unstable %.4f' % (m['ber'], bound, m['unstable'])


def check_hd(m, margin):
    return abs(m['hd'] - 0.5) <= margin, 'inter-instance HD %.3f (bound 0.5 +- %.2f)' % (m['hd'], margin)


def check_prefix(got, want):
    """got: list of bit strings (instances 0..); want: {index: string}; compare common prefixes."""
    bad = [i for i, w in want.items() if i < len(got) and not w.startswith(got[i][:len(w)]) and
           not got[i].startswith(w[:len(got[i])])]
    n = sum(1 for i in want if i < len(got))
    return (n > 0 and not bad), '%d instances compared, %d differ %s' % (n, len(bad), bad[:4])


def noisy_decks(out, cell, point):
    """The decks a noisy bench run of the test wrote (the runner keeps each as
    <deck>.orig): scripts/store/mc.py's mc.sp, scripts/arb/mc.py's Monte-Carlo
    decks (not its noise-free nominal delay/period runs)."""
    import glob
    tag = 'stab_%s_%s_%s_n' % (os.path.basename(out), cell, pname(point))
    if CELLS[cell]['kind'] == 'store':
        return sorted(glob.glob(os.path.join(ROOT, 'build', 'store', tag, 'mc.sp.orig')))
    kind = 'arbiter' if cell == 'arbiter' else 'ro'
    return sorted(glob.glob(os.path.join(ROOT, 'build', 'arb', '%s_%s_[0-9]*' % (tag, kind), 'deck.sp.orig')))


def check_devnoise(decks, seed):
    """(ok, message): every deck has devnoise on every transistor, no other noise
    source, and every transient its own noise seed (none repeated)."""
    if not decks:
        return False, 'no deck found'
    nf, nz, seeds, bad = 0, 0, [], []
    for d in decks:
        a = BN.audit(open(d).read())
        nf += a['fets']
        nz += a['nz']
        seeds += a['seeds']
        if not a['fets'] or a['nz'] != a['fets'] or a['bare'] or a['other'] or a['osdi'] != 1 or None in a['seeds']:
            bad.append('%s: %d transistors, %d devnoise, bare %s, other %s, pre_osdi %d, unseeded trans %d' % (
                os.path.relpath(d, ROOT), a['fets'], a['nz'], a['bare'][:3], a['other'][:2], a['osdi'],
                a['seeds'].count(None)))
    dup = len(seeds) - len(set(seeds))
    ok = not bad and not dup and seeds
    return ok, ('bench noise seed %d: %d deck(s), %d transistor lines each behind a devnoise source, %d transients '
                'with %d distinct noise seeds%s' % (seed, len(decks), nf, len(seeds), len(set(seeds)),
                                                    ('; ' + '; '.join(bad)) if bad else ''))


def test(workers, cells, resume=False, name=None):
    t0 = time.time()
    pts, size, out, secs, wall = collect('test', workers, cells, None, resume, name)
    # a bench that failed (its ngspice run aborted, ...) ends the test: one FAIL
    # line a failed bench, naming its deck, and none of the checks
    failed = []
    for cell in cells:
        for p in [('ref',)] + noisy_points('test', cell, pts):
            js = os.path.join(out, cell, ('ref' if p == ('ref',) else pname(p)) + '.json')
            why = bench_failure(js)
            if why:
                failed.append('FAIL stability/%s/%s_run: %s' % (cell, os.path.basename(js)[:-5], why))
        for sd in (REPEAT_SEEDS if cell in REPEAT_CELLS else ()):
            for p in noisy_points('test', cell, pts):
                why = bench_failure(os.path.join(repeat_out(out, sd), cell, pname(p) + '.json'))
                if why:
                    failed.append('FAIL stability/%s/%s_seed%d_run: %s' % (cell, pname(p), sd, why))
    if failed:
        print('\n'.join(failed))
        return 1
    bounds = load_bounds()
    sj = os.path.join(ROOT, 'reports', 'stability.json')
    summ = json.load(open(sj)) if os.path.isfile(sj) else {}
    lines = []

    def res(name, ok, msg):
        lines.append('%s stability/%s: %s' % ('PASS' if ok else 'FAIL', name, msg))
    gated = set()     # cells whose noisy point was evaluated with a BER gate that can fail and catches a wrong reference
    for cell in cells:
        tsv = os.path.join(ROOT, 'cells', DS_CELL[cell], 'stability.tsv')
        want = stability_tsv(cell, summ[cell], summ.get('_how')) if 'points' in summ.get(cell, {}) else None
        got = open(tsv).read() if os.path.isfile(tsv) else None
        res('%s/datasheet_table_equals_report' % cell, want is not None and got == want,
            '%s against reports/stability.json' % os.path.relpath(tsv, ROOT))
        if want is not None:   # negative: a figure changed in the table is seen
            bad = want.replace('\t0.', '\t1.', 1)
            res('%s/negative_changed_table_caught' % cell, bad != want and bad != got, 'one figure changed')
        refj = os.path.join(out, cell, 'ref.json')
        if not os.path.isfile(refj):
            res('%s/run' % cell, False, 'reference not evaluated (see %s.log)' % refj)
            continue
        r = load(refj)
        ref = r['runs'][0]
        refs = [''.join(map(str, x)) for x in ref]
        # the same instances as make mc and as the committed full run
        res('%s/reference_equals_make_mc' % cell, *check_prefix(refs, mc_bits(cell)))
        res('%s/reference_equals_full_run' % cell,
            *check_prefix(refs, dict(enumerate(summ.get(cell, {}).get('ref_bits', [])))))
        res('%s/reference_valid' % cell, r['invalid'] == 0, 'invalid/unresolved %d' % r['invalid'])
        if not noisy_points('test', cell, pts):
            lines.append('INFO stability/%s: no noisy point in the reduced test (stability.py TEST_NOISY: its noisy '
                         'evaluation is too slow for make test; the noisy deck is audited in build/noise/benches.result)'
                         % cell)
        for p in noisy_points('test', cell, pts):
            js = os.path.join(out, cell, pname(p) + '.json')
            if not os.path.isfile(js):
                res('%s/%s' % (cell, pname(p)), False, 'not evaluated (see %s.log)' % js)
                continue
            run = load(js)
            sd = job_seed(TEST_SEED, cell, p)
            ok, msg = check_devnoise(noisy_decks(out, cell, p), sd)
            res('%s/%s_devnoise' % (cell, pname(p)), ok and run['raw'].get('noise_seed') == sd,
                msg + '; the bench says noise seed %s' % run['raw'].get('noise_seed'))
            m = metrics(ref, run)
            if (cell, pname(p)) not in bounds:
                res('%s/%s_bounds' % (cell, pname(p)), False, 'no bound for this point in %s (stability.py bounds)'
                    % os.path.relpath(BOUNDS_TXT, ROOT))
                continue
            bmax, hmar, imax = bounds[(cell, pname(p))]
            res('%s/%s_ber' % (cell, pname(p)), *check_ber(m, bmax))
            if hmar is None and m['hd'] is None:
                lines.append('INFO stability/%s/%s_hd: one instance, no inter-instance HD' % (cell, pname(p)))
            elif hmar is None or m['hd'] is None:
                res('%s/%s_hd' % (cell, pname(p)), False, 'bounds.txt HD margin %s, the run\'s HD %s (one instance '
                    'on one side only: the test plan and the bounds differ)' % (hmar, m['hd']))
            else:
                res('%s/%s_hd' % (cell, pname(p)), *check_hd(m, hmar))
            # the BER gate at its limit: the reference with k bits flipped, k the most the
            # bound allows (must PASS) and one more (must FAIL)
            gated.add(cell)
            for name, k, want in ber_gate_cases(m['nbits'], bmax):
                if k is None:
                    gated.discard(cell)
                    res('%s/%s_ber_gate_%s' % (cell, pname(p), name), False, 'the BER bound %.3f lets every one of the '
                        '%d bits flip: the gate cannot fail at this sample' % (bmax, m['nbits']))
                    continue
                ok, msg = check_ber(metrics(ref, synthetic_run(ref[:m['ninst']], k)), bmax)
                res('%s/%s_ber_gate_%s' % (cell, pname(p), name), ok == want,
                    '%d of %d bits flipped: %s (must %s)' % (k, m['nbits'], msg, 'pass' if want else 'fail'))
            res('%s/%s_valid' % (cell, pname(p)), m['invalid'] <= imax,
                '%d invalid/unresolved bits (bound %d)' % (m['invalid'], imax))
            if p == pts[0]:
                # negative: the same check against a wrong reference (instance i
                # against instance i+1's reference) must fail
                # (one instance: its reference with every bit inverted)
                wrong = ref[1:] + ref[:1] if len(ref) > 1 else [[1 - x for x in ref[0]]]
                ok, msg = check_ber(metrics(wrong, run), bmax)
                res('%s/negative_wrong_reference_caught' % cell, not ok,
                    ('shifted reference: ' if len(ref) > 1 else 'inverted reference: ') + msg)
                if ok:    # a gate that passes a wrong reference does not count as a noisy point
                    gated.discard(cell)
                bad = list(refs)
                bad[0] = ('1' if bad[0][0] == '0' else '0') + bad[0][1:]
                ok, msg = check_prefix(bad, mc_bits(cell))
                res('%s/negative_flipped_bit_caught' % cell, not ok, 'one reference bit flipped: ' + msg)
    lines += repeat_checks(cells, pts, out)
    # reports/targets.tsv stability_test_noisy_cells reads this line
    res('noisy_cells', len(gated) == len(CELLS), '%d of %d PUF cells with a noisy point in this test whose BER gate '
        'can fail and fails on a wrong reference (%s)' % (len(gated), len(CELLS),
                                                           ', '.join(c for c in CELLS if c in gated) or 'none'))
    cpu = getattr(collect, 'cpu', {})
    for cell in cells:
        mine = dict((j, c) for j, c in cpu.items() if os.sep + cell + os.sep in j)
        own = sum(c for j, c in mine.items() if j.startswith(out + os.sep))
        lines.append('INFO stability/%s: bench CPU %.0f s in the test\'s runs (reference and noisy point), %.0f s in the '
                     'bound seeds\' re-runs (%s)' % (cell, own, sum(mine.values()) - own,
                                                     ' '.join(map(str, REPEAT_SEEDS))))
    lines.append('INFO stability/test: %.0f s wall (%d workers), %.0f s CPU in the bench runs (benches and their '
                 'ngspice runs; %d runs%s)' % (time.time() - t0, workers, sum(cpu.values()), len(cpu),
                                               ', resumed: runs kept are not counted' if resume else ''))
    print('\n'.join(lines))
    return 1 if any(l.startswith('FAIL ') for l in lines) else 0


BOUNDS_TXT = os.path.join(ROOT, 'tests', 'cases', 'stability', 'bounds.txt')


def repeat_flips(cells, pts, out):
    """{(cell, point): {seed: (flips, bits)}} of the test's re-runs of REPEAT_SEEDS."""
    got = {}
    for cell in [c for c in cells if c in REPEAT_CELLS]:
        ref = load(os.path.join(out, cell, 'ref.json'))['runs'][0]
        for p in noisy_points('test', cell, pts):
            for sd in REPEAT_SEEDS:
                m = metrics(ref, load(os.path.join(repeat_out(out, sd), cell, pname(p) + '.json')))
                got.setdefault((cell, pname(p)), {})[sd] = (m['flips'], m['nbits'])
    return got


def compare_flips(got, listed):
    """[(cell, point, seed, ok, message)]: every re-run against the listed flips."""
    res = []
    for (cell, pn), by in sorted(got.items()):
        for sd, (n, nb) in sorted(by.items()):
            want = listed.get((cell, pn), {}).get(sd)
            res.append((cell, pn, sd, want == n, 'bound seed %d: %d flips of %d bits, the bounds list %s' % (
                sd, n, nb, 'none for this seed' if want is None else want)))
    return res


def repeat_checks(cells, pts, out):
    """The bounds repeat: the re-runs of REPEAT_SEEDS must give bounds.txt's flips exactly
    (one PASS/FAIL line a cell and seed), and the damaged copy of bounds.txt (the patch
    bounds_flip_off_by_one.patch applied to a copy) must be caught."""
    lines = []
    got = repeat_flips(cells, pts, out)
    listed, commit = load_flips()
    for cell, pn, sd, ok, msg in compare_flips(got, listed):
        lines.append('%s stability/%s/%s_repeat_seed%d: %s (%s, derived at commit %s)' % (
            'PASS' if ok else 'FAIL', cell, pn, sd, msg, os.path.relpath(BOUNDS_TXT, ROOT),
            commit.get((cell, pn), 'not named')))
    # negative: the damaged copy
    d = os.path.join(out, 'bounds_damaged')
    os.makedirs(os.path.join(d, 'tests', 'cases', 'stability'), exist_ok=True)
    cp = os.path.join(d, 'tests', 'cases', 'stability', 'bounds.txt')
    with open(cp, 'w') as f:
        f.write(open(BOUNDS_TXT).read())
    p = subprocess.run(['patch', '-p1', '--no-backup-if-mismatch', '-i', BOUNDS_PATCH], cwd=d, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    name = 'stability/negative_bounds_flip_off_by_one_caught'
    if p.returncode:
        lines.append('FAIL %s: %s did not apply to a copy of bounds.txt (%s)' % (
            name, os.path.relpath(BOUNDS_PATCH, ROOT), (p.stdout + p.stderr).strip()[:200]))
        return lines
    bad_listed, _ = load_flips(cp)
    if bad_listed == listed:
        lines.append('FAIL %s: the patched copy lists the same flips (the patch changed no count)' % name)
        return lines
    changed = [(c, pn, sd) for (c, pn), by in bad_listed.items() for sd, v in by.items()
               if listed.get((c, pn), {}).get(sd) != v]
    caught = [(c, pn, sd, msg) for c, pn, sd, ok, msg in compare_flips(got, bad_listed)
              if not ok and (c, pn, sd) in changed]
    lines.append('%s %s: %s' % ('PASS' if caught else 'FAIL', name, (
        'the copy with %s seed %d\'s count changed: %s' % (changed[0][0], changed[0][2], caught[0][3])) if caught else
        'the copy with %s changed gives no repeat mismatch' % (changed,)))
    return lines


def bound_of(bers, hds, invs, nbits):
    """The test bounds from K noise seeds' evaluations of the test plan:
      BER bound  = 2 x the mean BER + 3 bits of the test sample, rounded up to 0.005
      HD margin  = the largest |HD - 0.5| + 0.05, at least 0.10, rounded up to 0.01
      invalid    = 2 x the mean invalid/unresolved count + 1, rounded up.
    HD margin None: no HD (a sample of one instance)."""
    import math
    ber = math.ceil(round((2 * sum(bers) / len(bers) + 3.0 / nbits) / 0.005, 9)) * 0.005
    hdm = max(0.10, math.ceil(round((max(abs(h - 0.5) for h in hds) + 0.05) / 0.01, 9)) * 0.01) if hds else None
    inv = math.ceil(round(2 * sum(invs) / len(invs), 9)) + 1
    return ber, hdm, inv


# the damaged copy of bounds.txt the reduced test must catch: one listed flip count off by
# one (written by `bounds` beside bounds.txt, applied by the test to a copy with patch(1))
BOUNDS_PATCH = os.path.join(ROOT, 'tests', 'cases', 'stability', 'bounds_flip_off_by_one.patch')
# files `bounds` itself writes: the only tracked files that may differ from HEAD when it runs
BOUNDS_OUTPUTS = ('tests/cases/stability/bounds.txt', 'tests/cases/stability/bounds_flip_off_by_one.patch')
FLIPS_RE = re.compile(r'flips by seed ((?:\d+:\d+ ?)+)')
COMMIT_RE = re.compile(r'derived at commit (\w+)')


def source_state():
    """(commit, [tracked files that differ from it, bounds' own outputs left out])."""
    head = subprocess.run(['git', 'rev-parse', 'HEAD'], cwd=ROOT, capture_output=True, text=True)
    st = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], cwd=ROOT, capture_output=True,
                        text=True)
    if head.returncode or st.returncode:
        raise SystemExit('FAIL stability/bounds: git cannot say the commit (%s)' % (head.stderr + st.stderr).strip())
    dirty = [l[3:] for l in st.stdout.splitlines() if l[3:] not in BOUNDS_OUTPUTS]
    return head.stdout.strip(), dirty


def load_flips(path=None):
    """{(cell, point): {bound seed: flips}} and {(cell, point): commit} from the rows'
    comments of bounds.txt (or the file at path); a row without them is left out."""
    flips, commit = {}, {}
    for line in open(path or BOUNDS_TXT):
        v = line.split('#')[0].split()
        if not v or '#' not in line:
            continue
        m = FLIPS_RE.search(line)
        if m:
            flips[(v[0], v[1])] = dict((int(a), int(b)) for a, b in (x.split(':') for x in m.group(1).split()))
        c = COMMIT_RE.search(line.split('#', 1)[1])
        if c:
            commit[(v[0], v[1])] = c.group(1)
    return flips, commit


def damaged_bounds(text):
    """bounds.txt TEXT with the first row's listed flip count of REPEAT_SEEDS[0] one higher
    (the damaged copy the test must catch), or None when no row lists that seed."""
    L = text.splitlines(True)
    for i, line in enumerate(L):
        m = FLIPS_RE.search(line)
        if line.split('#')[0].split() and m:
            pairs = m.group(1).split()
            for k, x in enumerate(pairs):
                if int(x.split(':')[0]) == REPEAT_SEEDS[0]:
                    pairs[k] = '%d:%d' % (REPEAT_SEEDS[0], int(x.split(':')[1]) + 1)
                    L[i] = line[:m.start(1)] + ' '.join(pairs) + line[m.end(1):]
                    return ''.join(L)
    return None


def write_patch(text):
    """tests/cases/stability/bounds_flip_off_by_one.patch: bounds.txt TEXT -> damaged_bounds(TEXT)."""
    import difflib
    bad = damaged_bounds(text)
    if bad is None:
        raise SystemExit('FAIL stability/bounds: no row lists bound seed %d (REPEAT_SEEDS)' % REPEAT_SEEDS[0])
    diff = difflib.unified_diff(text.splitlines(True), bad.splitlines(True), 'a/tests/cases/stability/bounds.txt',
                                'b/tests/cases/stability/bounds.txt', n=1)
    with open(BOUNDS_PATCH, 'w') as f:
        f.write('DELIBERATE TEST BUG: a damaged copy of tests/cases/stability/bounds.txt, bound seed %d\'s\n'
                'listed flip count one higher in the first row that lists it.  stability.py test applies it to a\n'
                'copy (patch -p1) and the repeat check must FAIL on that copy.  Written by stability.py bounds\n'
                'together with bounds.txt.\n' % REPEAT_SEEDS[0])
        f.writelines(diff)


def time_points(out, cell, point):
    """Accepted time points of the noisy decks a bench run of the plan wrote into run
    folder OUT (ngspice's "No. of Data Rows", summed; the noise-free window-sizing runs
    of scripts/arb/mc.py left out): a cost of the run that does not depend on the
    machine's load, as its CPU seconds do.  None when a log has none."""
    import glob
    tag = 'stab_%s_%s_%s_n' % (os.path.basename(out), cell, pname(point))
    if CELLS[cell]['kind'] == 'store':
        logs = glob.glob(os.path.join(ROOT, 'build', 'store', tag, 'mc.log'))
    else:
        logs = glob.glob(os.path.join(ROOT, 'build', 'arb', '%s_%s_[0-9]*' % (
            tag, 'arbiter' if cell == 'arbiter' else 'ro'), 'deck.log'))
    rows = [int(m) for f in logs for m in re.findall(r'No\. of Data Rows : (\d+)', open(f).read())]
    return sum(rows) if logs and rows else None


def seed_costs(base, cells, seeds, pts, cpu):
    """{seed: estimated bench CPU s}: every cell's mean CPU over the seeds, scaled by
    the seed's time points against the cell's mean (a load-free ranking of the seeds)."""
    est = dict((sd, 0.0) for sd in seeds)
    for cell in cells:
        for p in pts:
            tp = dict((sd, time_points(os.path.join(base, 's%d' % sd), cell, p)) for sd in seeds)
            if None in tp.values():
                return None
            c = [cpu[os.path.join(base, 's%d' % sd, cell, pname(p) + '.json')] for sd in seeds]
            mc, mt = sum(c) / len(c), sum(tp.values()) / len(tp)
            for sd in seeds:
                est[sd] += mc * tp[sd] / mt
    return est


def bounds(workers, cells, k):
    """Run the test plan with the first K of BOUND_SEEDS (the references once) for
    CELLS (those of them evaluated with noise in the test), print every seed's flips
    per cell, and write their rows of tests/cases/stability/bounds.txt with the
    derivation (bound_of), the flips by seed and the commit; the rows of other
    cells are kept as the file has them (each names its own commit).  Refused when
    a tracked file differs from the commit (the rows must come from one)."""
    if not 1 <= k <= len(BOUND_SEEDS):
        raise SystemExit('stability.py bounds: --seeds %d not in 1..%d (BOUND_SEEDS)' % (k, len(BOUND_SEEDS)))
    seeds = BOUND_SEEDS[:k]
    if TEST_SEED in seeds:
        raise SystemExit('stability.py bounds: the test seed %d is among the bound seeds' % TEST_SEED)
    if not set(REPEAT_SEEDS) <= set(seeds):
        raise SystemExit('stability.py bounds: --seeds %d leaves out the seeds the test re-runs (REPEAT_SEEDS %s)'
                         % (k, ' '.join(map(str, REPEAT_SEEDS))))
    commit, dirty = source_state()
    if dirty:
        raise SystemExit('FAIL stability/bounds: tracked files differ from commit %s (%s): commit them first, '
                         'the rows name the commit they come from' % (commit[:12], ', '.join(dirty[:5])))
    tpts, tsize, _ = plan('test')
    cells = [c for c in cells if noisy_points('test', c, tpts)]
    base = os.path.join(ROOT, 'build', 'stability', 'bounds')
    jobs = plan_jobs('test', cells, seeds[0], os.path.join(base, 'ref'))
    jobs = [j for j in jobs if j[4] == 0]
    for sd in seeds:
        jobs += plan_jobs('test', cells, sd, os.path.join(base, 's%d' % sd), refs=False)
    t0 = time.time()
    res, wall = run_all(jobs, workers)
    cpu = dict((j[6], c) for j, (_, _, c) in zip(jobs, res))
    bad = [bench_failure(j[6]) for j in jobs if bench_failure(j[6])]
    if bad:
        print('\n'.join('FAIL stability/bounds_run: %s' % x for x in bad))
        return 1
    keep = []
    if os.path.isfile(BOUNDS_TXT):
        keep = [l for l in open(BOUNDS_TXT).read().splitlines()
                if l.split('#')[0].split() and l.split()[0] not in cells and l.split()[0] in TEST_NOISY
                and l.split()[1] in [pname(p) for p in tpts]]
    cmd = 'python3 scripts/stability/stability.py bounds --seeds %d --jobs %d%s' % (
        k, workers, '' if set(cells) == set(TEST_NOISY) else ' --cells ' + ','.join(cells))
    L = ['# cell point ber_max hd_margin invalid_max   (%s)' % cmd,
         '# The reduced test of make test (build/stability.result) at its plan (%s; against the noise-free' % (
             ', '.join('%s %d x %s' % (c, n, m or 'all') for c, (n, m) in tsize.items() if c in TEST_NOISY)),
         '# reference at tt 25 C 1.80 V), evaluated with device noise (scripts/noise/devnoise.py on every transistor,',
         '# benchnoise.py) under %d noise seeds BOUND_SEEDS = %s; the test itself runs noise seed TEST_SEED = %d.' % (
             k, ' '.join(map(str, seeds)), TEST_SEED),
         '# Bench noise seed of a run: benchnoise.eval_seed(seed, "stability", cell, point).  Bounds:',
         '#   BER bound  = 2 x the mean BER over the seeds + 3 bits of the test sample, rounded up to 0.005',
         '#   HD margin  = the largest |HD - 0.5| over the seeds + 0.05, at least 0.10, rounded up to 0.01',
         '#   invalid    = 2 x the mean invalid/unresolved bits over the seeds + 1',
         '# Each row\'s comment: its sample, the flips by seed (bits unequal to the reference, seed:count),',
         '# the mean BER, the HD and invalid ranges, the bench CPU seconds by seed, and the commit the row was',
         '# derived at (a clean tree).  The test re-runs bound seeds %s (REPEAT_SEEDS) for %s (REPEAT_CELLS) and must get these flips' % (
             ' and '.join(map(str, REPEAT_SEEDS)), ' and '.join(REPEAT_CELLS)),
         '# exactly.  Rows of cells not in the run that wrote this header are kept as they were.'] + keep
    out = []
    for cell in cells:
        r = load(os.path.join(base, 'ref', cell, 'ref.json'))
        ref = r['runs'][0]
        for p in tpts:
            js = [os.path.join(base, 's%d' % sd, cell, pname(p) + '.json') for sd in seeds]
            ms = [metrics(ref, load(j)) for j in js]
            for sd, m, j in zip(seeds, ms, js):
                out.append('SEED %d %s %s: %d flips of %d bits (BER %.4f, HD %s, invalid %d); bench %.0f CPU-s' % (
                    sd, cell, pname(p), m['flips'], m['nbits'], m['ber'], '%.3f' % m['hd'] if m['hd'] is not None
                    else '-', m['invalid'], cpu[j]))
            nbits = ms[0]['nbits']
            hds = [m['hd'] for m in ms if m['hd'] is not None]
            ber, hdm, inv = bound_of([m['ber'] for m in ms], hds, [m['invalid'] for m in ms], nbits)
            L.append('%s %s %.3f %s %d   # %d x %d bits; flips by seed %s; BER mean %.4f; HD %s; invalid %d..%d; '
                     'bench CPU-s by seed %s; derived at commit %s' % (
                         cell, pname(p), ber, '%.2f' % hdm if hdm is not None else '-', inv, ms[0]['ninst'], len(ref[0]),
                         ' '.join('%d:%d' % (sd, m['flips']) for sd, m in zip(seeds, ms)),
                         sum(m['ber'] for m in ms) / k,
                         '%.3f..%.3f' % (min(hds), max(hds)) if hds else '- (one instance)',
                         min(m['invalid'] for m in ms), max(m['invalid'] for m in ms),
                         ' '.join('%d:%.0f' % (sd, cpu[j]) for sd, j in zip(seeds, js)), commit[:12]))
    text = '\n'.join(L) + '\n'
    with open(BOUNDS_TXT, 'w') as f:
        f.write(text)
    write_patch(text)
    tot = sum(cpu.values())
    est = seed_costs(base, cells, seeds, tpts, cpu)
    if est is None:
        out.append('FAIL stability/bounds_cost: a noisy run left no time-point count in its deck log')
    else:
        cheap = sorted(seeds, key=lambda sd: (est[sd], sd))[:2]
        out.append('INFO stability/bounds_cost: bench CPU by seed estimated from the time points (load-free): %s; '
                   'the two cheapest %s (REPEAT_SEEDS %s)' % (' '.join('%d:%.0f' % (sd, est[sd]) for sd in seeds),
                                                            ' '.join(map(str, sorted(cheap))),
                                                            ' '.join(map(str, REPEAT_SEEDS))))
    print('\n'.join(out + L))
    print('INFO stability/bounds: %d seeds, %d bench runs, %.0f s wall (%d workers), %.0f CPU-s (benches and their '
          'ngspice runs); per seed (cells summed): %s' % (
              k, len(jobs), time.time() - t0, workers, tot,
              ' '.join('%d:%.0f' % (sd, sum(c for j, c in cpu.items() if os.sep + 's%d' % sd + os.sep in j))
                       for sd in seeds)))
    return 1 if est is None else 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('mode', choices=['full', 'test', 'report', 'bounds', 'bounds-patch'])
    ap.add_argument('--jobs', type=int, default=int(os.environ.get('JOBS', '2')))
    ap.add_argument('--cells', default=','.join(CELLS))
    ap.add_argument('--points', default=None, help='full: only these points (names as in the json), in this order')
    ap.add_argument('--resume', action='store_true', help='skip jobs done or running (full; test: re-check saved runs)')
    ap.add_argument('--name', default=None, help='test: the run folder build/stability/NAME (default test; the '
                    'benches\' run folders are named after it)')
    ap.add_argument('--seeds', type=int, default=8, help='bounds: this many noise seeds (BOUND_SEEDS)')
    a = ap.parse_args()
    cells = a.cells.split(',')
    if a.mode == 'bounds':
        return bounds(a.jobs, cells, a.seeds)
    if a.mode == 'bounds-patch':
        write_patch(open(BOUNDS_TXT).read())
        print('INFO stability/bounds-patch: wrote %s (bound seed %d)' % (os.path.relpath(BOUNDS_PATCH, ROOT),
                                                                       REPEAT_SEEDS[0]))
        return 0
    if a.mode in ('full', 'report'):
        pts, size, _ = plan('full')
        out = os.path.join(ROOT, 'build', 'stability', 'full')
        tj = os.path.join(out, 'times.json')
        if a.mode == 'full':
            pts, size, out, secs, wall = collect('full', a.jobs, cells, a.points and a.points.split(','), a.resume)
            if not a.resume and not a.points:
                json.dump(dict(secs=secs, wall=wall, workers=a.jobs), open(tj, 'w'))
            elif os.path.isfile(tj):
                os.remove(tj)
        if os.path.isfile(tj):
            times = json.load(open(tj))
        else:   # a run stopped early: job times from the files each job wrote
            secs, spans = {}, []
            for cell in CELLS:
                d = os.path.join(out, cell)
                for f in (os.listdir(d) if os.path.isdir(d) else []):
                    if f.endswith('.json'):
                        js = json.load(open(os.path.join(d, f)))
                        t = js.get('seconds', js.get('ngspice_s', 0))
                        secs[os.path.join(d, f)] = t
                        m = os.path.getmtime(os.path.join(d, f))
                        spans.append((m - t, m))
            times = dict(secs=secs, wall=max(e for _, e in spans) - min(b for b, _ in spans) if spans else 0,
                         workers=a.jobs, resumed=True)
        data = analyse(list(CELLS), pts, out)
        for cd in data.values():
            if 'points' in cd:
                cd['summary'] = summary(cd, pts)
        os.makedirs(os.path.join(ROOT, 'reports'), exist_ok=True)
        txt = report(data, pts, size, times)
        with open(os.path.join(ROOT, 'reports', 'stability.md'), 'w') as f:
            f.write(txt)
        summ = dict(data)
        summ['_how'] = dict(reference='tt 25 C 1.80 V, noise-free',
                            noise='devnoise on every transistor (scripts/noise/devnoise.py, benchnoise.py)',
                            noise_seed=FULL_SEED, noise_nt_s=dict(BN.NT),
                            bits='ref_bits: reference responses, instance per string',
                            published=PUBLISHED, wall_s=round(times['wall']))
        with open(os.path.join(ROOT, 'reports', 'stability.json'), 'w') as f:
            json.dump(summ, f, indent=1, sort_keys=True)
            f.write('\n')
        # the datasheet tables, from the json as written (the test compares the same way)
        write_tsvs(json.load(open(os.path.join(ROOT, 'reports', 'stability.json'))))
        return 0
    return test(a.jobs, cells, a.resume, a.name)


if __name__ == '__main__':
    sys.exit(main())
