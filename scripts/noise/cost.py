#!/usr/bin/env python3
"""Cost of the device-noise model in every bench family, and the noise sample
time of each (issue 24 part 5, re-measured for issue 39; make noise-report
quotes this output in reports/noise_model.md through read_log()).

cost: each family's own bench deck (the functions the benches run, small
sizes), built twice: without noise (--noise-seed 0, the deck as the bench runs
it) and with devnoise on every transistor (--noise-seed 1).  RUNS rounds (3 by
default); in each round every family's two decks run, each in its own ngspice
process, one process at a time (one ngspice thread a run: the runner's
.spiceinit).  Per run:
  analysis  ngspice's own "Transient analysis time" (`rusage trantime` right
            before and after every transient of the deck; the counters add up
            over a circuit's transients and `reset` zeroes them, so each
            transient counts after minus before), summed over the deck
  cpu       user + sys CPU of the whole ngspice process (model loading and
            netlist parsing included): the RUSAGE_CHILDREN difference around
            the run
  timepoints, iterations (the same counters), wall time
The decks (N bits, CHIPS mismatch draws where the bench takes several):
  srampuf   scripts/store/mc.py deck: CHIPS chips (setseed 1..CHIPS + reset), a bank of N srampuf_1, 5 ns (make mc)
  cspuf     scripts/store/mc.py deck_cspuf: 1 chip, a bank of N cspuf_1 and the bias diode, 26 ns (make mc;
            chip 2 of an 8-bit bank makes ngspice give up at its stop time, see decks())
  arbiter   scripts/arb/mc.py arb_deck: 1 instance of the 16-stage arbsw_2 chain + arblatch_1,
            1 challenge, the window of make mc (from the nominal chain delay)
  ropuf     scripts/arb/mc.py ro_deck: 1 instance (16 rings of 5 ropuf_1), the window of make mc
  trng      scripts/store/trng.py deck: seeds 1..CHIPS, tt_mm, 8 ns each
  fresh     scripts/store/fresh.py deck: 1 instance, N bits on hdrtg_1, drivers, kit hs inv_1
            loads, 3 readouts (two transients: the readouts and the single power-up)
bandwidth: the decision node of each family self-biased at its trip point
(tt, 25 C, extracted netlists, noise-free): its admittance at 100 MHz from an
.ac, g = Re Y, C = Im Y / omega, f_n = g / (2 pi C), and the share F of a
first-order node's variance that the unit source of the bench's NT gives
(scripts/noise/benchnoise.py NT; F from devnoise.unit_density_np).
  latches (srampuf_1 at VSW 1.25 and 1.54 V, cspuf_1 racing, trng_1 evaluating):
            Q tied to QB (the metastable point), current into Q
  ropuf     a stage with A tied to Y, the next stage as its load
  arbiter   an arbsw_2 stage (straight path) with the next stage as load: g = the
            short-circuit transconductance A -> YT (YT held at the trip point), C from
            YT's admittance with A held (tying A to YT closes a loop through the TG
            whose admittance has no single pole); arblatch_1: Q tied to QN, both inputs high
Output (the cost log; every line one of these, read back by read_log()):
  COST nt <family>: ...          a decision node's bandwidth
  COSTHEAD runs R, chips C, bits N; ...
  COSTDECK <family>: <deck>; <n> transistors, <n> with devnoise (nt <x> ps)
  COSTRUN <family> none|noise run <k>: analysis <s> s, cpu <s> s, wall <s> s, timepoints <n>, iterations <n>, transients <n>
read_log() refuses a log with a line of another form, a family, deck line or
run missing, fewer than RUNS_MIN runs, or runs of one deck that disagree in
their timepoints, iterations or transients (validate.py's report step fails).
usage: cost.py [--n 8] [--chips 4] [--runs 3] [--only cost|bandwidth] [--rundir build/noise/cost]
       cost.py --read LOG     (the report lines of a cost log, or FAIL)
"""
import argparse
import contextlib
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import types

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
import devnoise as DN  # noqa: E402
import benchnoise as BN  # noqa: E402
import benchlib as B  # noqa: E402

FAMILIES = ('srampuf', 'cspuf', 'arbiter', 'ropuf', 'trng', 'fresh')
RUNS_MIN = 3
NT_OF = {'srampuf': 'srampuf', 'cspuf': 'cspuf', 'arbiter': 'arb', 'ropuf': 'ro', 'trng': 'trng', 'fresh': 'fresh'}


class CostError(RuntimeError):
    """A cost run or a cost log that cannot be read; the report step fails on it."""


MARK = 'ACMIRA_COST'
RUSAGE = 'rusage trantime traniter tranpoints'
STAT = (('tran', r'Transient analysis time\s*=\s*(\S+)', float),
        ('iters', r'Transient iterations\s*=\s*(\d+)', int),
        ('points', r'Transient timepoints\s*=\s*(\d+)', int))


def with_rusage(deck):
    """ngspice's own counters (`rusage trantime traniter tranpoints`) right
    before and right after every control-block tran, each behind a marker line:
    ngspice sums them over the transients of a circuit and `reset` zeroes
    them, so each transient's share is its after minus its before."""
    out, ctl, k = [], False, 0
    for line in deck.split('\n'):
        s = line.strip().lower()
        ctl = True if s.startswith('.control') else (False if s.startswith('.endc') else ctl)
        if ctl and s.startswith('tran '):
            out += ['echo %s before %d' % (MARK, k), RUSAGE, line, 'echo %s after %d' % (MARK, k), RUSAGE]
            k += 1
        else:
            out.append(line)
    return '\n'.join(out), k


def tran_stats(log, ntran, where):
    """(analysis s, iterations, timepoints) summed over the ntran transients of
    a run of a with_rusage deck; a marker or counter missing raises CostError."""
    marks = list(re.finditer(r'^%s (before|after) (\d+)\s*$' % MARK, log, re.M))
    want = [(w, str(k)) for k in range(ntran) for w in ('before', 'after')]
    if [(m.group(1), m.group(2)) for m in marks] != want:
        raise CostError('%s: the rusage markers are not the %d before/after pairs of its transients' % (where, ntran))
    val = []
    for i, m in enumerate(marks):
        seg = log[m.end():marks[i + 1].start() if i + 1 < len(marks) else len(log)]
        v = {}
        for key, pat, conv in STAT:
            f = re.search(pat, seg)
            if not f:
                raise CostError('%s: no "%s" after marker %s %s' % (where, pat.split('\\')[0], m.group(1), m.group(2)))
            v[key] = conv(f.group(1))
        val.append(v)
    tot = {key: sum(val[2 * k + 1][key] - val[2 * k][key] for k in range(ntran)) for key, _, _ in STAT}
    return tot['tran'], tot['iters'], tot['points']


def decks(fam, n, chips, seed, rundir):
    """(deck text, what) of one family without (seed 0) or with noise."""
    cs = list(range(1, chips + 1))
    if fam in ('srampuf', 'cspuf'):
        mc = bench('mc_store', 'store', 'mc.py')
        op = types.SimpleNamespace(corner='tt', temp=25.0, noise_seed=seed, bench=fam, eval_keys=mc.eval_keys(cs, 1, []))
        if fam == 'srampuf':
            return mc.deck(B.pex_path(mc.CELL), n, cs, op), '%d chips, a bank of %d srampuf_1 each, %g ns' % (
                chips, n, mc.TSTOP * 1e9)
        # one chip: chip 2 of an 8-bit bank (tt_mm 25 C, noise-free, alone or with chips 1..4 in one deck)
        # makes ngspice give up at the stop time of its transient (trouble with vpb#branch; the runner
        # refuses the run); chips 1, 3 and 4 alone run.  The cost keeps chip 1, as before
        op.eval_keys = mc.eval_keys([1], 1, [])
        return mc.deck_cspuf(B.pex_path(mc.CS_CELL), n, [1], op), \
            '1 chip, a bank of %d cspuf_1 + bias diode, %g ns' % (n, mc.CS_TSTOP * 1e9)
    if fam in ('arbiter', 'ropuf'):
        amc = bench('mc_arb', 'arb', 'mc.py')
        amc.OP.noise_seed, amc.OP.tag = seed, 'cost'
        if fam == 'arbiter':
            tstop = amc_window(amc, 'arb')
            return amc.arb_deck([(0, 1, [0], amc.STEP)], amc.challenges(), tstop), \
                '1 instance of %d arbsw_2 + arblatch_1, 1 challenge, %.2f ns' % (amc.NST, tstop * 1e9)
        tstop = amc_window(amc, 'ro')
        return amc.ro_deck([(0, 1000)], tstop), '1 instance, %d rings of 5 ropuf_1, %.2f ns' % (amc.NRING, tstop * 1e9)
    if fam == 'trng':
        trng = bench('trng', 'store', 'trng.py')
        return trng.deck('tt_mm', B.pex_path(trng.CELL), cs, noise_seed=seed), '%d seeds, tt_mm, 8 ns each' % chips
    fresh = bench('fresh', 'store', 'fresh.py')
    a = types.SimpleNamespace(bits=n, ton=fresh.T_ON, toff=fresh.T_OFF, hdr='acmira__hdrtg_1', damage='none',
                              noise_seed=seed)
    tstop = fresh.T0 + 3 * (a.ton + a.toff)
    return fresh.deck(a, [1], tstop), '1 instance, %d bits on hdrtg_1, 3 readouts + 1 single power-up, %g ns' % (
        n, (tstop + fresh.T0 + a.ton + 0.1e-9) * 1e9)


_WIN = {}


def amc_window(amc, kind):
    """The make-mc window of the arbiter / ring (from their noise-free nominal runs)."""
    if kind not in _WIN:
        seed = amc.OP.noise_seed
        amc.OP.noise_seed = 0
        if kind == 'arb':
            tin, tt, tb, tq, _ = amc.chain_delay()
            _WIN[kind] = tq + (tq - (tt + tb) / 2) + 0.5e-9
        else:
            per, _ = amc.ro_period()
            _WIN[kind] = 0.12e-9 + (amc.NEDGE + 3) * per * 1.1
        amc.OP.noise_seed = seed
    return _WIN[kind]


import threading  # noqa: E402
_LOAD = threading.Lock()


def bench(name, folder, script):
    """A bench script loaded by its path as module NAME (scripts/store/mc.py and
    scripts/arb/mc.py share a file name); loaded once."""
    with _LOAD:   # the two measuring threads: a module half loaded by the other is not read
        if name not in sys.modules:
            import importlib.util
            spec = importlib.util.spec_from_file_location(name, os.path.join(REPO, 'scripts', folder, script))
            m = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(m)
            sys.modules[name] = m
        return sys.modules[name]


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def measure(fam, seed, run, deck, rundir):
    """One ngspice process of a family's deck: ngspice's transient analysis time,
    the whole process's CPU time (user + sys, model loading and netlist parsing
    included; the RUSAGE_CHILDREN difference around the run, exact because the
    runs are made one at a time from this thread and nothing else is started
    meanwhile), wall time, timepoints and iterations."""
    text, ntran = with_rusage(deck)
    name = '%s_run%d' % ('noise' if seed else 'none', run)
    c0 = cpu_children()
    log, wall = B.run_ngspice(os.path.join(rundir, fam), name, text)
    cpu = cpu_children() - c0
    tran, iters, points = tran_stats(log, ntran, 'cost %s %s' % (fam, name))
    return dict(tran=tran, cpu=cpu, wall=wall, iters=iters, points=points, trans=ntran)


RUN_FMT = ('COSTRUN {fam} {noise} run {run}: analysis {tran:.3f} s, cpu {cpu:.3f} s, wall {wall:.1f} s, '
           'timepoints {points}, iterations {iters}, transients {trans}')
RUN_RE = re.compile(r'^COSTRUN (\S+) (none|noise) run (\d+): analysis (\S+) s, cpu (\S+) s, wall (\S+) s, '
                    r'timepoints (\d+), iterations (\d+), transients (\d+)$')
DECK_FMT = 'COSTDECK {fam}: {what}; {fets} transistors, {nz} with devnoise (nt {nt:g} ps)'
DECK_RE = re.compile(r'^COSTDECK (\S+): (.+); (\d+) transistors, (\d+) with devnoise \(nt (\S+) ps\)$')
NT_RE = re.compile(r'^COST nt (\S+): (.+)$')
HEAD_RE = re.compile(r'^COSTHEAD runs (\d+), chips (\d+), bits (\d+); (.+)$')


def cost(n, chips, runs, rundir):
    """The deck of every family without and with the model, then RUNS rounds of
    every family's two decks, one ngspice process at a time (the runs of one
    round close in time, so a change of the machine's load falls on both)."""
    made = commit()   # before anything is built or run
    amc = bench('mc_arb', 'arb', 'mc.py')
    amc.OP.tag = 'cost'
    with contextlib.redirect_stdout(sys.stderr):   # the benches' own output: not in the cost log
        amc_window(amc, 'arb')
        amc_window(amc, 'ro')
        dk = {(f, s): decks(f, n, chips, s, rundir) for f in FAMILIES for s in (0, 1)}
    L = ['COSTHEAD runs %d, chips %d, bits %d; commit %s, ngspice %s, one thread a run (.spiceinit num_threads=1), '
         'one ngspice process at a time, on %d cores (load average %.1f at the start)' % (
             runs, chips, n, made, ngspice_version(), os.cpu_count(), os.getloadavg()[0])]
    for f in FAMILIES:
        au = BN.audit(dk[(f, 1)][0])
        L.append(DECK_FMT.format(fam=f, what=dk[(f, 0)][1], fets=au['fets'], nz=au['nz'], nt=BN.NT[NT_OF[f]] * 1e12))
    for r in range(1, runs + 1):
        for f in FAMILIES:
            for s in (0, 1):
                with contextlib.redirect_stdout(sys.stderr):
                    m = measure(f, s, r, dk[(f, s)][0], rundir)
                L.append(RUN_FMT.format(fam=f, noise='noise' if s else 'none', run=r, **m))
                print(L[-1], file=sys.stderr, flush=True)
    return L


def commit():
    """The commit the run was made from (a label in the log; nothing is chosen by it), and
    whether the scripts the decks come from had changes not committed."""
    g = lambda *a: subprocess.run(['git', '-C', REPO] + list(a), capture_output=True, text=True)  # noqa: E731
    h = g('rev-parse', '--short=12', 'HEAD')
    if h.returncode:
        raise CostError('git rev-parse: %s' % h.stderr.strip())
    dirty = g('status', '--porcelain', '--', 'scripts', 'py').stdout.strip()
    return h.stdout.strip() + (' with uncommitted changes in scripts/ or py/' if dirty else '')


def ngspice_version():
    p = subprocess.run(['ngspice', '-v'], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(r'ngspice-(\S+)', p.stdout + p.stderr)
    if not m:
        raise CostError('ngspice -v: no version line')
    return m.group(1)


# ---- the cost log (cost.py's output) read back: validate.py's report quotes it
def spread(v):
    return min(v), statistics.median(v), max(v)


def read_log(text, runs_min=RUNS_MIN):
    """The cost log as report lines (markdown).  Raises CostError unless every
    line is one of cost.py's forms and every family has its deck line, its
    decision-node rows (all but fresh) and runs 1..R (R >= runs_min) both
    without and with the model, the same R for all, with one transient count
    and one count of timepoints and iterations a deck across its runs (the same
    deck run again)."""
    head, dk, nt, runs = None, {}, [], {}
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = HEAD_RE.match(line)
        if m and head is None:
            head = m
            continue
        m = DECK_RE.match(line)
        if m and m.group(1) in FAMILIES and m.group(1) not in dk:
            dk[m.group(1)] = m
            continue
        m = NT_RE.match(line)
        if m and m.group(1) in FAMILIES:
            nt.append(m)
            continue
        m = RUN_RE.match(line)
        if m and m.group(1) in FAMILIES:
            key = (m.group(1), m.group(2), int(m.group(3)))
            if key in runs:
                raise CostError('cost log line %d: run %d of %s %s given twice' % (i, key[2], key[0], key[1]))
            try:
                runs[key] = dict(tran=float(m.group(4)), cpu=float(m.group(5)), wall=float(m.group(6)),
                                 points=int(m.group(7)), iters=int(m.group(8)), trans=int(m.group(9)))
            except ValueError:
                raise CostError('cost log line %d: not a number in %r' % (i, line[:100]))
            continue
        raise CostError('cost log line %d is none of cost.py\'s lines: %r' % (i, line[:100]))
    if head is None:
        raise CostError('cost log: no COSTHEAD line')
    R = int(head.group(1))
    if R < runs_min:
        raise CostError('cost log: %d runs a deck, fewer than %d' % (R, runs_min))
    for f in FAMILIES:
        if f not in dk:
            raise CostError('cost log: no COSTDECK line for %s' % f)
        if f != 'fresh' and not any(m.group(1) == f for m in nt):
            raise CostError('cost log: no decision-node (COST nt) line for %s' % f)
        for s in ('none', 'noise'):
            for r in range(1, R + 1):
                if (f, s, r) not in runs:
                    raise CostError('cost log: run %d of %s %s missing (COSTHEAD says %d runs)' % (r, f, s, R))
            rs = [runs[(f, s, r)] for r in range(1, R + 1)]
            for key in ('points', 'iters', 'trans'):
                if len({x[key] for x in rs}) != 1:
                    raise CostError('cost log: %s %s: %s differ between runs of the same deck (%s)' % (
                        f, s, key, ', '.join(str(x[key]) for x in rs)))
            for x in rs:
                if not (x['tran'] > 0 and x['cpu'] > 0):
                    raise CostError('cost log: %s %s: an analysis or CPU time not above 0' % (f, s))
    extra = sorted(k for k in runs if k[2] > R)
    if extra:
        raise CostError('cost log: run %d of %s %s beyond the %d of COSTHEAD' % (extra[0][2], extra[0][0], extra[0][1], R))
    fmt = lambda v: '%.2f (%.2f-%.2f)' % (v[1], v[0], v[2])  # noqa: E731
    rat = lambda v: '%.1fx (%.1f-%.1f)' % (v[1], v[0], v[2])  # noqa: E731
    L = ['%d runs a deck without and with the model; %d chips (mismatch draws) of %d bits in the srampuf deck, %d '
         'seeds in the trng deck; %s.  Each cell: median (min-max) over the runs; a ratio is run k with the model over run k '
         'without, median (min-max) over k.  Analysis: ngspice\'s own "Transient analysis time" (rusage, summed over '
         'the deck\'s transients); process CPU: user + sys of the whole ngspice process (model loading and netlist '
         'parsing included).' % (R, int(head.group(2)), int(head.group(3)), int(head.group(2)), head.group(4)), '',
         '| family | deck | transistors (with devnoise) | nt | analysis without (s) | analysis with (s) | analysis ratio '
         '| CPU without (s) | CPU with (s) | CPU ratio | timepoints | iterations |',
         '|---|---|---|---|---|---|---|---|---|---|---|---|']
    for f in FAMILIES:
        a = [runs[(f, 'none', r)] for r in range(1, R + 1)]
        b = [runs[(f, 'noise', r)] for r in range(1, R + 1)]
        d = dk[f]
        L.append('| %s | %s | %s (%s) | %s ps | %s | %s | %s | %s | %s | %s | %d / %d | %d / %d |' % (
            f, d.group(2), d.group(3), d.group(4), d.group(5),
            fmt(spread([x['tran'] for x in a])), fmt(spread([x['tran'] for x in b])),
            rat(spread([y['tran'] / x['tran'] for x, y in zip(a, b)])),
            fmt(spread([x['cpu'] for x in a])), fmt(spread([x['cpu'] for x in b])),
            rat(spread([y['cpu'] / x['cpu'] for x, y in zip(a, b)])),
            a[0]['points'], b[0]['points'], a[0]['iters'], b[0]['iters']))
    L += ['', 'Decision-node bandwidth behind each bench\'s noise sample time nt:', '']
    L += ['- %s: %s' % (m.group(1), m.group(2)) for m in nt]
    return L


# ---- decision-node bandwidth
def ac_admittance(rd, name, body, node, extra=()):
    """(g, C) of node from an .ac at 100 MHz (current into node); extra: lines before .control."""
    L = ['* decision node %s' % name, '.lib %s tt' % B.LIB, '.option temp=25', B.BENCH_OPTIONS] + body + list(extra) + [
        'Iac 0 %s dc 0 ac 1' % node, '.control', 'op', 'ac lin 1 1e8 1e8', 'let y = 1/v(%s)' % node,
        'let yr = real(y)', 'let yi = imag(y)', 'echo RES $&yr $&yi', 'quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, name, '\n'.join(L) + '\n')
    m = re.search(r'^RES\s+(\S+)\s+(\S+)', log, re.M)
    return float(m.group(1)), float(m.group(2)) / (2 * math.pi * 1e8)


def transconductance(rd, name, body, inp, out, vtrip):
    """Short-circuit transconductance inp -> out (out held at vtrip), and C of out with inp held."""
    L = ['* transconductance %s' % name, '.lib %s tt' % B.LIB, '.option temp=25', B.BENCH_OPTIONS] + body + [
        'Vin %s 0 dc %g ac 1' % (inp, vtrip), 'Vout %s 0 dc %g' % (out, vtrip), '.control', 'op', 'ac lin 1 1e8 1e8',
        'let gm = real(i(vout))', 'echo RES $&gm', 'quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, name + '_gm', '\n'.join(L) + '\n')
    gm = abs(float(re.search(r'^RES\s+(\S+)', log, re.M).group(1)))
    _, c = ac_admittance(rd, name + '_c', body, out, ['Vin %s 0 dc %g' % (inp, vtrip)])
    return gm, c


def trip(rd, name, body, node):
    L = ['* trip %s' % name, '.lib %s tt' % B.LIB, '.option temp=25', B.BENCH_OPTIONS] + body + [
        '.control', 'op', 'echo RES $&v(%s)' % node, 'quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, name + '_trip', '\n'.join(L) + '\n')
    return float(re.search(r'^RES\s+(\S+)', log, re.M).group(1))


def captured(fn, nt):
    """Share of a first-order node's variance (pole fn) that the white unit source of nt gives."""
    f = np.linspace(0, 400 * fn, 400001)
    s = DN.unit_density_np(f, nt) / (2 * nt)
    return float(np.trapezoid(s / (1 + (f / fn) ** 2), f) / (math.pi / 2 * fn))


def bandwidth(rundir):
    rd = os.path.join(rundir, 'bandwidth')
    v = '%g' % B.VDD
    pw = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0'}
    rows = []

    def latch(fam, cell, conn, lines, label):
        txt, ports = B.tb_subckt(B.pex_path(cell), cell)
        body = [txt, 'Vp vp 0 %s' % v, 'Vtie q qb 0'] + lines + [B.inst('x', cell, ports, dict(pw, Q='q', QB='qb', **conn))]
        g, c = ac_admittance(rd, '%s_%s' % (fam, label.split()[0].replace('.', 'p')), body, 'q')
        rows.append((fam, '%s: Q tied to QB, %s' % (cell, label), g, c))
    for vsw, what in ((1.25, 'median'), (1.54, '90th percentile')):
        latch('srampuf', 'acmira__srampuf_1', dict(VSW='vsw', Y='y', CLR='0'), ['Vsw vsw 0 %g' % vsw, 'Cy y 0 1f'],
              '%g V VSW (the %s decision of the make mc bank)' % (vsw, what))
    latch('cspuf', 'acmira__cspuf_1', dict(EN='vp', VBN='vbn', Y='y'),
          ['Vb vbp 0 %s' % v, 'Iref vbp vbn 1u', 'XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4', 'Cy y 0 1f'],
          'EN high, VBN from the bank\'s bias diode')
    latch('trng', 'acmira__trng_1', dict(CLK='vp', Y='y'), ['Cy y 0 2f'], 'CLK high (evaluating)')
    txt, ports = B.tb_subckt(B.pex_path('acmira__ropuf_1'), 'acmira__ropuf_1', extra=())
    body = [txt, 'Vp vp 0 %s' % v, B.inst('a', 'acmira__ropuf_1', ports, dict(pw, A='q', EN='vp', Y='q')),
            B.inst('b', 'acmira__ropuf_1', ports, dict(pw, A='q', EN='vp', Y='y2'))]
    g, c = ac_admittance(rd, 'ro_stage', body, 'q')
    rows.append(('ropuf', 'acmira__ropuf_1 stage: A tied to Y, the next stage as load', g, c))
    txt, ports = B.tb_subckt(B.pex_path('acmira__arbsw_2'), 'acmira__arbsw_2', extra=())
    st = lambda nm, a, y: B.inst(nm, 'acmira__arbsw_2', ports, dict(pw, A=a, B='b', C='0', YT=y, YB='yb' + nm))
    vt = trip(rd, 'arb_stage', [txt, 'Vp vp 0 %s' % v, 'Vb b 0 0', st('s', 'q', 'q')], 'q')
    gm, c = transconductance(rd, 'arb_stage', [txt, 'Vp vp 0 %s' % v, 'Vb b 0 0', st('s', 'a', 'q'), st('n', 'q', 'y2')],
                             'a', 'q', vt)
    rows.append(('arbiter', 'acmira__arbsw_2 stage A -> YT (trip %.3f V), the next stage as load' % vt, gm, c))
    txt, ports = B.tb_subckt(B.pex_path('acmira__arblatch_1'), 'acmira__arblatch_1', extra=())
    g, c = ac_admittance(rd, 'arblatch', [txt, 'Vp vp 0 %s' % v, B.inst('l', 'acmira__arblatch_1', ports,
                                                                          dict(pw, A='vp', B='vp', Q='q', QN='q'))], 'q')
    rows.append(('arbiter', 'acmira__arblatch_1: Q tied to QN, both inputs high', g, c))
    out = []
    for fam, what, g, c in rows:
        nt = BN.NT[NT_OF[fam]]
        fn = g / (2 * math.pi * c)
        out.append('COST nt %s: %s: g %.3g uS, C %.3g fF, f_n %.3g GHz; nt %g ps: f_n nt %.3f, %.0f %% of the '
                   'node variance of a flat source' % (fam, what, g * 1e6, c * 1e15, fn / 1e9, nt * 1e12, fn * nt,
                                                       100 * captured(fn, nt)))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--n', type=int, default=8, help='bank size (bits) of the store and fresh decks')
    ap.add_argument('--chips', type=int, default=4, help='mismatch draws (chips, seeds) of the srampuf and trng decks')
    ap.add_argument('--runs', type=int, default=RUNS_MIN, help='runs of every deck (at least %d)' % RUNS_MIN)
    ap.add_argument('--only', choices=['cost', 'bandwidth'], default=None)
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'cost'))
    ap.add_argument('--read', default=None, help='print the report lines of this cost log (or FAIL) and stop')
    a = ap.parse_args()
    try:
        if a.read:
            print('\n'.join(read_log(open(a.read).read())))
            return 0
        if a.runs < RUNS_MIN and a.only != 'bandwidth':
            raise CostError('--runs %d: at least %d runs a deck' % (a.runs, RUNS_MIN))
        L = []
        if a.only != 'cost':
            with contextlib.redirect_stdout(sys.stderr):
                L += bandwidth(a.rundir)
        if a.only != 'bandwidth':
            L += cost(a.n, a.chips, a.runs, a.rundir)
    except (CostError, OSError) as e:
        print('FAIL noise/cost: %s' % e, flush=True)
        return 1
    print('\n'.join(L))
    return 0


if __name__ == '__main__':
    sys.exit(B.guard('noise/cost', main))
