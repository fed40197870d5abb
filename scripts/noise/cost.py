#!/usr/bin/env python3
"""Cost of the device-noise model in every bench family, and the noise sample
time of each (issue 24 part 5; make noise-report quotes the COST lines in
reports/noise_model.md).

cost: each family's own bench deck (the functions the benches run, small
sizes, one transient each unless said), built twice: without noise
(--noise-seed 0, the deck as the bench runs it) and with devnoise on every
transistor (--noise-seed 1); each in its own ngspice process, at most two at
once.  `rusage all` after every transient: ngspice's analysis time (model
loading left out; summed over the deck), timepoints and iterations (summed).
  srampuf   scripts/store/mc.py deck: 1 chip, a bank of N srampuf_1, 5 ns (make mc)
  cspuf     scripts/store/mc.py deck_cspuf: 1 chip, a bank of N cspuf_1 and the bias diode, 26 ns (make mc)
  arbiter   scripts/arb/mc.py arb_deck: 1 instance of the 16-stage arbsw_2 chain + arblatch_1,
            1 challenge, the window of make mc (from the nominal chain delay)
  ropuf     scripts/arb/mc.py ro_deck: 1 instance (16 rings of 5 ropuf_1), the window of make mc
  trng      scripts/store/trng.py deck: 1 seed, tt_mm, 8 ns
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
Prints `COST <family>: ...` lines (the format reports/noise_model.md quotes)
and `COST nt <family>: ...` lines.
usage: cost.py [--n 8] [--only cost|bandwidth] [--rundir build/noise/cost]
"""
import argparse
import math
import os
import re
import sys
import types
from concurrent.futures import ThreadPoolExecutor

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
NT_OF = {'srampuf': 'srampuf', 'cspuf': 'cspuf', 'arbiter': 'arb', 'ropuf': 'ro', 'trng': 'trng', 'fresh': 'fresh'}


def with_rusage(deck):
    """`rusage all` after every control-block tran."""
    out, ctl = [], False
    for line in deck.split('\n'):
        out.append(line)
        s = line.strip().lower()
        ctl = True if s.startswith('.control') else (False if s.startswith('.endc') else ctl)
        if ctl and s.startswith('tran '):
            out.append('rusage all')
    return '\n'.join(out)


def decks(fam, n, seed, rundir):
    """(deck text, what) of one family without (seed 0) or with noise."""
    if fam in ('srampuf', 'cspuf'):
        mc = bench('mc_store', 'store', 'mc.py')
        op = types.SimpleNamespace(corner='tt', temp=25.0, noise_seed=seed, bench=fam, eval_keys=[(1, 0)])
        if fam == 'srampuf':
            return mc.deck(B.pex_path(mc.CELL), n, [1], op), '1 chip, bank of %d srampuf_1, %g ns' % (n, mc.TSTOP * 1e9)
        return mc.deck_cspuf(B.pex_path(mc.CS_CELL), n, [1], op), \
            '1 chip, bank of %d cspuf_1 + bias diode, %g ns' % (n, mc.CS_TSTOP * 1e9)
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
        return trng.deck('tt_mm', B.pex_path(trng.CELL), [1], noise_seed=seed), '1 seed, tt_mm, 8 ns'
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


def measure(fam, n, seed, rundir):
    d, what = decks(fam, n, seed, rundir)
    nfet = BN.audit(d)
    log, wall = B.run_ngspice(os.path.join(rundir, fam), 'noise' if seed else 'none', with_rusage(d))
    an = re.findall(r'Total analysis time \(seconds\)\s*=\s*(\S+)', log)
    pts = [int(x) for x in re.findall(r'Transient timepoints\s*=\s*(\d+)', log)]
    its = [int(x) for x in re.findall(r'Transient iterations\s*=\s*(\d+)', log)]
    return dict(what=what, analysis=float(an[-1]) if an else float('nan'), points=sum(pts), iters=sum(its),
                trans=len(pts), wall=wall, fets=nfet['fets'], nz=nfet['nz'])


def cost(n, rundir):
    # the nominal windows first (noise-free runs of their own), then every deck
    amc = bench('mc_arb', 'arb', 'mc.py')
    amc.OP.tag = 'cost'
    amc_window(amc, 'arb')
    amc_window(amc, 'ro')
    jobs = [(f, s) for f in FAMILIES for s in (0, 1)]
    with ThreadPoolExecutor(2) as ex:      # at most two ngspice processes at once
        res = dict(zip(jobs, ex.map(lambda j: measure(j[0], n, j[1], rundir), jobs)))
    L = []
    for f in FAMILIES:
        a, b = res[(f, 0)], res[(f, 1)]
        L.append('COST %s: %s; %d transistors, %d with devnoise (nt %g ps); analysis %.2f s without noise, %.2f s with '
                 '(%.1fx); timepoints %d / %d, iterations %d / %d (%d transient%s); wall %.0f / %.0f s' % (
                     f, a['what'], b['fets'], b['nz'], BN.NT[NT_OF[f]] * 1e12, a['analysis'], b['analysis'],
                     b['analysis'] / a['analysis'], a['points'], b['points'], a['iters'], b['iters'], a['trans'],
                     '' if a['trans'] == 1 else 's', a['wall'], b['wall']))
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
    ap.add_argument('--only', choices=['cost', 'bandwidth'], default=None)
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'cost'))
    a = ap.parse_args()
    L = []
    if a.only != 'cost':
        L += bandwidth(a.rundir)
    if a.only != 'bandwidth':
        L += cost(a.n, a.rundir)
    print('\n'.join(L))
    return 0


if __name__ == '__main__':
    sys.exit(B.guard('noise/cost', main))
