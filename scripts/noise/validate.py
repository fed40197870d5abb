#!/usr/bin/env python3
"""Validate the transient device-noise model (scripts/noise/devnoise.va, the
compiled element, and scripts/noise/devnoise.py, its instrumenter and numpy
twin) against ngspice's `.noise` of the same devices, and against kT/C
(issue 18 part 1, issue 24 parts 1 and 3).

Every check below is a ratio (measured / reference) that passes within 1 +- TOL
(25 %); a statistical one also needs its 95 % t-interval no wider than
+- HALF_MAX (10 %), so that it can tell.  Every check has two negative
controls, the same check with the injected noise power scaled by 10 and by 0.5
(devnoise scale=10 / scale=0.5): each must FAIL by its ratio (a control that
passes is a FAIL of the validation).

1. unit_white, unit_flicker: the element's seeded unit sources.  The element
   alone (Vd source -> N element d,di,s -> resistor di-s as "channel") with a
   card of fixed, closed-form amplitude (white: every fit constant 0, so that
   S = q Id exactly at Vds >> UT; 1/f: white off, S_fl(f0) = exp(kf) at every
   bias).  Periodogram of its noise current i(Vd) (Welch, Hann window, linear
   detrend, on a uniform grid: ngspice's time points are linearized first; the
   white run takes steps of NT/10 so that this interpolation costs < 1 % in
   the band) against the density DN.unit_density_np says:
     white band  f in [4/segment, 0.2/NT]  (there sinc^4(f NT) >= 0.766)
     1/f band    f in [4/segment, 0.03/NT] (the octave sum is 1/(pi f) within 5 %),
                 mean weighted by 1/f (each octave counts the same).
2. element_<p>: the element with the fitted cards of scripts/noise/
   devnoise_params.json against its twin: at each point (type, width, Id, Vds,
   temperature) the bias is read from the .op and the target is
   white_density_np * unit_density/(2 NT) + flicker_f0_np * pi f0 *
   unit_density(flicker); white band [0.02/NT, 0.2/NT] and 1/f band as above.
   One point is flicker-dominated (its 1/f band mostly flicker).
3. repeat: one noisy bench (the inverter point, one copy) run twice in two
   ngspice processes gives byte-identical waveform files; in one process,
   seed 1, seed 2 and seed 1 again (reset + altermod, DN.reseed_lines) give
   run 3 = run 1 = the separate runs, and seed 2 other samples (at >= 99 % of
   the time points).  repeat_mismatch: a mismatch draw (tt_mm, setseed 7 and
   8 + reset) gives the same thresholds with and without the noise elements
   (the inverter with A = 0: no drain current, so the sense resistors drop
   nothing), and seed 8 moves every one.
4. devices_<point>_<cond>: the twin (white_density_np at each transistor's
   .op bias, Id and Vds of the instrumented circuit; the element injects no
   noise in an .op) against the kit's `.noise` of the same device alone at
   that bias (drain current through a noiseless CCVS; the spectrum at
   DEV_FREQ_DEC split into white + f^-EF flicker + f^2 body-network parts, as
   the fit does).  The bias is the terminal voltages of the transistor, what
   the element senses (V(di, s)); BSIM4's own [vds] lies inside its series
   resistances (at full drive and Vds -> 0 it is 0.8 of the terminal Vds).
   All points of a condition share one .op deck (each in a port-less
   wrapper subckt) and one kit deck.  PASS if the summed white density of the point and that of every
   conducting device (|Id| >= 1 nA, or at least 10 % of the point's largest
   density) agree within 25 %.  Points (extracted netlists):
     inv_trip   acmira__ropuf_1 with EN high, A held at the trip point
                (V(Y) = V(A), found by .op with A tied to Y).
     trng_meta  acmira__trng_1 evaluating (CLK = 1.8 V), Q and QB at the
                metastable point (a noiseless 2 kOhm Q-QB resistor).
     sram_ramp  acmira__srampuf_1 with VSW at 0.9 V (half way up its power-up
                ramp; CLR = 0; a noiseless 200 kOhm Q-QB resistor).
     arbsw_mid  acmira__arbsw_2 with its switch mid-transition: A = 1.8 V,
                B = 0, the select C where YT = YB (both transmission gates
                half on, carrying current from A to B).
     cspuf_race acmira__cspuf_1 racing: EN high, VBN from its bias diode
                (nfet W 0.42 L 4 fed by 1 uA, as scripts/store/mc.py), Q and QB
                at the same voltage (a noiseless 2 kOhm Q-QB resistor).
     ktcdev_<typ>_g<gate>  the kT/C devices alone at Vds = 0.2 mV (about
                sqrt(kT/C) of the 100 fF node), gate 0.9 V and at the rail.
     weak_nfet, weak_pfet  an nfet (w 0.42) and a pfet (w 0.55) alone in weak
                inversion: Vds 0.9 V, Vbs 0, the gate where |Id| = 10 nA at
                that condition (a gate sweep in the bias deck).
   Conditions: tt 25 C, tt -40 C, tt 125 C, ss 25 C, ff 25 C (kit section and
   circuit temperature; the twin at that temperature).
5. node_inv_trip: the inverter's output Y at the trip point, `.noise` density
   against the periodogram of V(Y) from a transient with the element on every
   transistor (NODE['copies'] independent copies in one deck; Welch, Hann,
   NODE['seg'] segments, band NODE['band']; each segment of each copy gives the
   band mean of periodogram/.noise, the ratio is their mean with a 95 %
   t-interval).  The extracted wiring resistors are noiseless in `.noise`
   (the model gives transistors noise, not wires).
6. ktc_<typ>_g<gate>: a 100 fF node held at a rail through one conducting
   transistor at Vds = 0 (gate 0.9 V, and at full drive: nfet gate 1.8 V, pfet
   gate 0 V), KTC_COPIES copies in one transient of KTC_TAUS node time
   constants (NT = tau/KTC_NT_TAU); variance of V(node) around its .op value
   in batches of KTC_BATCH_TAUS time constants, 95 % t-interval over the
   batches, against the kit's `.noise` of the node
   (input source Vg with an ac value; onoise_spectrum^2 integrated over
   1 kHz..10 THz by the trapezoid rule, ngspice's onoise_total printed beside).
   Also printed: the same integral weighted by the unit source's shape
   sinc^4(f NT) (what an ideal element of this NT gives), and var/(kT/C).

7. bench_<node> (issue 39): each bench's switch-held node (gate at the rail and at
   mid-rail) at the bench's held-node sample time and its decision node at its NT,
   variance against the kit's .noise over the band a run resolves (BENCH_NODES).
8. release_srampuf_q (issue 39): what srampuf_1's Q keeps when its clear opens, against
   the held variance carried by charge (RELEASE).

make test runs the reduced set (unit sources, two element points, repeat,
the device points at tt 25 C, the node, the nfet kT/C nodes, the bench nodes of
BENCH_TEST, and the x10/x0.5 controls of each); --full (make noise-report) adds the
other element points, the pfet kT/C nodes (also at 10 ps) and their devices, every
device point at the four other conditions, every bench node and the release.  A copy
of reports/noise_model.md naming another model hash must be refused.

usage: validate.py [--full] [--jobs N] [--report reports/noise_model.md] [--json F] [--cost cost.log]
                   [--only kinds] [--names bench nodes]
"""
import argparse
import copy
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
sys.path.insert(0, os.path.join(REPO, 'py'))
import devnoise as DN  # noqa: E402
import benchnoise as BN  # noqa: E402
import benchlib as B  # noqa: E402
from acmira.sim import GaveUpAtStop  # noqa: E402

TOL = 0.25
HALF_MAX = 0.10        # a statistical check needs its 95 % interval no wider than +- this
NEG_SCALES = (10.0, 0.5)
DEV_SHARE = 0.10       # devices checked one by one: conducting (|Id| >= ID_MIN) or at least this
ID_MIN = 1e-9          # share of the point's largest density (off devices at fA are not: the kit's
                       # BSIM4 gives them far less than shot noise, and they do not matter to a node)
KB = DN.KB
Q = DN.Q
VDD = 1.8
SEED = 1               # the noise seed of every bench here (repeat: 1 and 2)
NFET, PFET = 'sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8'
COND = {'tt25': ('tt', 25.0), 'tt-40': ('tt', -40.0), 'tt125': ('tt', 125.0), 'ss25': ('ss', 25.0),
        'ff25': ('ff', 25.0)}
BASE = 'tt25'
DEV_FREQ_DEC = (4, 1e6, 1e10)     # kit .noise of the devices alone: points a decade, from, to
# --- the circuit points
INV_CELL = 'acmira__ropuf_1'
INV_CONN = {'A': 'a', 'EN': 'vp', 'Y': 'y', 'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0'}
POINTS = [dict(name='inv_trip', cell=INV_CELL, inst='xi'),
          dict(name='trng_meta', cell='acmira__trng_1', inst='xt'),
          dict(name='sram_ramp', cell='acmira__srampuf_1', inst='xs'),
          dict(name='arbsw_mid', cell='acmira__arbsw_2', inst='xw'),
          dict(name='cspuf_race', cell='acmira__cspuf_1', inst='xc')]
CS_IREF, CS_DIODE_L = 1e-6, 4.0   # the cspuf bias branch of scripts/store/mc.py
# --- unit sources (fixed-amplitude cards)
UNIT = {'white': dict(nt=10e-12, copies=8, tstop=64e-9, seg=8e-9, step_div=10, id=100e-6, vds=1.0),
        'flicker': dict(nt=10e-12, copies=8, tstop=800e-9, seg=100e-9, step_div=2, id=100e-6, vds=1.0,
                        s0=1e-22)}
# --- the element against its twin (fitted cards): (name, type, w, Id, Vds, temp, nt, copies, tstop, seg)
ELEMENT = [dict(name='nfet_sat', typ=NFET, w=0.42, id=10e-6, vds=0.5, temp=25.0, nt=10e-12, copies=8,
                tstop=64e-9, seg=8e-9, step_div=10),
           dict(name='nfet_flicker', typ=NFET, w=0.42, id=100e-6, vds=1.2, temp=25.0, nt=100e-12, copies=8,
                tstop=2.4e-6, seg=200e-9, step_div=10),
           dict(name='pfet_lin_cold', typ=PFET, w=0.55, id=1e-6, vds=0.05, temp=-40.0, nt=10e-12, copies=8,
                tstop=64e-9, seg=8e-9, step_div=10),
           dict(name='nfet_hot', typ=NFET, w=0.7, id=50e-6, vds=1.0, temp=125.0, nt=10e-12, copies=8,
                tstop=64e-9, seg=8e-9, step_div=10),
           dict(name='pfet_weak', typ=PFET, w=1.07, id=20e-9, vds=0.3, temp=25.0, nt=10e-12, copies=8,
                tstop=64e-9, seg=8e-9, step_div=10)]
ELEMENT_TEST = ('nfet_sat', 'nfet_flicker')
# --- node check and kT/C
NODE = dict(copies=4, nt=5e-12, band=(1e9, 10e9), seg=2e-9, skip=4e-9, tstop=36e-9)
KTC = [dict(name='ktc_nfet_g0.9', typ=NFET, w=0.42, rail=0.0, gate=0.9),
       dict(name='ktc_nfet_g1.8', typ=NFET, w=0.42, rail=0.0, gate=1.8),
       dict(name='ktc_pfet_g0.9', typ=PFET, w=0.55, rail=VDD, gate=0.9),
       dict(name='ktc_pfet_g0', typ=PFET, w=0.55, rail=VDD, gate=0.0),
       # the same nodes at a bench's sample time (issue 39: the ratio rose as NT fell, 1.40x the kit
       # for this pfet at 10 ps before the element read the bias through P/Q and the channel current)
       dict(name='ktc_pfet_g0.9_nt10', typ=PFET, w=0.55, rail=VDD, gate=0.9, nt=10e-12),
       dict(name='ktc_nfet_g0.9_nt10', typ=NFET, w=0.42, rail=0.0, gate=0.9, nt=10e-12)]
KTC_TEST = ('ktc_nfet_g0.9', 'ktc_nfet_g1.8')
KTC_C = 100e-15
KTC_NT_TAU = 20        # NT of a kT/C bench: the node time constant / this (1 significant digit, down)
KTC_COPIES = 8
KTC_TAUS = 400         # transient length per copy in node time constants (after 20 of settling)
KTC_BATCH_TAUS = 25    # batch length in node time constants
KTC_VDS = 2e-4         # the kT/C devices' bias for the device check: about sqrt(kT/C) of the 100 fF node
NEG_FRACTION = 0.25    # the negative controls of the statistical checks run this share of the length
TCRIT = {1: 12.71, 2: 4.30, 3: 3.18, 4: 2.78, 5: 2.57, 6: 2.45, 7: 2.36, 8: 2.31, 9: 2.26, 10: 2.23,
         11: 2.20, 12: 2.18, 13: 2.16, 14: 2.14, 15: 2.13, 16: 2.12, 17: 2.11, 18: 2.10, 19: 2.09, 20: 2.09,
         25: 2.06, 30: 2.04, 40: 2.02, 60: 2.00, 120: 1.98}


def tcrit(dof):
    for k in sorted(TCRIT):
        if dof <= k:
            return TCRIT[k]
    return 1.96


def interval(x):
    """mean and 95 % t-interval of the samples x."""
    x = np.asarray(x, float)
    K = len(x)
    m = float(x.mean())
    half = tcrit(K - 1) * float(x.std(ddof=1)) / math.sqrt(K) if K > 1 else float('inf')
    return m, m - half, m + half


def judge(mean, lo, hi):
    """point estimate within TOL of 1 and an interval tight enough to tell."""
    return abs(mean - 1) <= TOL and (hi - lo) / 2 <= HALF_MAX


def header(title, cond=BASE, lib=True):
    sec, temp = COND[cond]
    return ['* %s (%s)' % (title, cond)] + (['.lib %s %s' % (DN.LIB, sec)] if lib else []) + \
        ['.option temp=%g' % temp]


def quiet_r(text):
    """resistors noiseless (noisy=0) for .noise."""
    out = []
    for line in text.splitlines():
        if re.match(r'^R\S*\s', line, re.I) and 'noisy' not in line.lower():
            line += ' noisy=0'
        out.append(line)
    return '\n'.join(out)


def read_arr(path, stop):
    """wrdata columns (scale first) as one array; the scale must reach stop
    (benchlib.read_wrdata: a run that stopped short is not read)."""
    c = B.read_wrdata(path, stop=stop)
    return np.column_stack([np.array(c[k]) for k in sorted(c)])


def uniform(t, where):
    dt = np.diff(t)
    h = float(np.median(dt))
    if np.max(np.abs(dt - h)) > 1e-6 * h:
        raise SystemExit('FAIL %s: the waveform is not on a uniform grid (steps %.4g..%.4g s; linearize first)' % (
            where, dt.min(), dt.max()))
    return h


def periodograms(t, v, t0, seg, where):
    """(f, [one-sided periodogram of each whole segment after t0]): Hann window,
    linear detrend, on the uniform grid of t."""
    m = t >= t0 - 1e-18
    t, v = t[m], v[m]
    dt = uniform(t, where)
    n = int(round(seg / dt))
    K = len(v) // n
    w = np.hanning(n)
    U = (w ** 2).sum()
    f = np.fft.rfftfreq(n, dt)
    x = np.arange(n)
    out = []
    for k in range(K):
        s = v[k * n:(k + 1) * n]
        s = s - np.polyval(np.polyfit(x, s, 1), x)
        out.append(np.abs(np.fft.rfft(s * w)) ** 2 * 2 * dt / U)
    return f, out


def band_ratios(f, Ps, target, band, log_weight=False):
    """per segment: band mean of periodogram / target (weights 1/f: each octave the same)."""
    b = (f >= band[0]) & (f <= band[1])
    if b.sum() < 4:
        raise SystemExit('FAIL noise: band %.3g-%.3g Hz holds %d periodogram bins' % (band[0], band[1], b.sum()))
    tg = target(f[b])
    wt = 1 / f[b] if log_weight else np.ones(b.sum())
    wt = wt / wt.sum()
    return [float(np.sum(wt * P[b] / tg)) for P in Ps]


def model_hash():
    import hashlib
    h = hashlib.sha256()
    for f in ('devnoise.va', 'devnoise.py', 'devnoise_params.json', 'validate.py'):
        with open(os.path.join(HERE, f), 'rb') as fh:
            h.update(fh.read())
    return h.hexdigest()[:16]


def report_current(path, want):
    """the report names the hash of the model files it was made from."""
    if not os.path.isfile(path):
        return False, '%s missing (make noise-report)' % os.path.relpath(path, REPO)
    m = re.search(r'model files hash `([0-9a-f]+)`', open(path).read())
    if not m:
        return False, '%s names no model files hash' % os.path.relpath(path, REPO)
    if m.group(1) != want:
        return False, '%s made from model files %s, now %s (make noise-report)' % (os.path.relpath(path, REPO), m.group(1), want)
    return True, '%s made from the current model files (%s)' % (os.path.relpath(path, REPO), want)


# ---------------------------------------------------------------- the element alone
def element_text(typ, w, l, par, nt, scale, flicker, tstop, name):
    """(pre_osdi lines, the model card renamed to `name`) as DN.instrument writes them."""
    P = {typ: [dict(params=par)]}
    txt, _ = DN.instrument('X0 d g s b %s w=%g l=%g' % (typ, w, l), nt=nt, scale=scale, flicker=flicker,
                           params=P, seed=SEED, tstop=tstop)
    head, card = [], None
    lines = txt.splitlines()
    k = lines.index('.endc')
    head = lines[:k + 1]
    cards = [x for x in lines if x.startswith('.model ')]
    if len(cards) != 1:
        raise SystemExit('FAIL noise: devnoise.instrument wrote %d model cards for one device' % len(cards))
    card = re.sub(r'^\.model\s+\S+', '.model %s' % name, cards[0])
    return head, card


def element_run(rd, tag, typ, w, par, nt, scale, flicker, temp, vd, r, copies, tstop, step):
    """the element alone on a resistor channel, `copies` copies (device ids 0..);
    returns (Id, Vds of the .op, t, [i(Vd) of each copy])."""
    head, card = element_text(typ, w, 0.15, par, nt, scale, flicker, tstop, 'nzm_' + tag.replace('.', 'p'))
    mn = card.split()[1]
    L = ['* element alone: %s' % tag, '.option temp=%g' % temp] + head
    for k in range(copies):
        L += ['Vd%d d%d 0 dc %.9g' % (k, k, vd), 'N%d d%d di%d 0 si%d %s w=%g l=0.15 m=1 dev=%d' % (k, k, k, k, mn, w, k),
              'R%d di%d si%d %.9g' % (k, k, k, r)]
    iv = ' '.join('i(Vd%d)' % k for k in range(copies))
    L += [card, '.option method=trap', '.control', 'op', 'echo OPB $&i(Vd0) $&v(di0)', 'set wr_singlescale',
          'tran %g %g 0 %g' % (step, tstop, step), 'linearize ' + iv, 'wrdata el_%s.txt %s' % (tag, iv),
          'quit', '.endc', '.end']
    log, dt = B.run_ngspice(rd, 'el_' + tag, '\n'.join(L) + '\n')
    m = re.search(r'^OPB\s+(\S+)\s+(\S+)', log, re.M)
    if not m:
        raise SystemExit('FAIL noise/%s: no operating point (%s)' % (tag, os.path.join(rd, 'el_%s.log' % tag)))
    d = read_arr(os.path.join(rd, 'el_%s.txt' % tag), tstop)
    return abs(float(m.group(1))), abs(float(m.group(2))), d[:, 0], [d[:, 1 + k] for k in range(copies)], dt


def unit_card(kind, base):
    """a card of closed-form amplitude: white S = q Id (Vds >> UT), or 1/f S_fl(f0) = exp(kf)."""
    par = dict(base)
    for k in ('a', 'a2', 'p1', 'p2', 'p3', 'p4', 'c0', 'c1', 'af', 'bf', 'cf', 'df'):
        par[k] = 0.0
    par['p0'] = 0.0 if kind == 'white' else -60.0
    par['li_lo'], par['li_hi'] = -60.0, 10.0
    par['kf'] = math.log(UNIT['flicker']['s0']) if kind == 'flicker' else -200.0
    return par


def unit_check(kind, rd, scale=1.0, frac=1.0):
    U = UNIT[kind]
    nt, tstop = U['nt'], U['tstop'] * frac
    tstop = max(U['seg'] * math.ceil(tstop / U['seg']), 2 * U['seg'])
    base = DN.pick(DN.load_params(), NFET, 0.42, 0.15)
    par = unit_card(kind, base)
    r = U['vds'] / U['id']
    tag = 'unit_%s_x%g' % (kind, scale)
    idd, vds, t, ivs, secs = element_run(rd, tag, NFET, 0.42, par, nt, scale, kind == 'flicker', 25.0,
                                         U['id'] * r + U['id'] * 0.1, r, U['copies'], tstop + U['seg'] / 2,
                                         nt / U['step_div'])
    noct = DN.noct_for(tstop + U['seg'] / 2, nt)
    if kind == 'white':
        amp2 = Q * idd     # S = q Id at Vds >> UT with every fit constant 0 (devnoise.va)
        target = lambda f: amp2 / (2 * nt) * DN.unit_density_np(f, nt)  # noqa: E731
        band, logw = (4 / U['seg'], 0.2 / nt), False
    else:
        amp2 = math.pi * base['f0'] * U['s0']
        target = lambda f: amp2 * DN.unit_density_np(f, nt, noct, 'flicker')  # noqa: E731
        band, logw = (4 / U['seg'], 0.03 / nt), True
    rs = []
    for v in ivs:
        f, Ps = periodograms(t, v, U['seg'] / 2, U['seg'], 'noise/' + tag)
        rs += band_ratios(f, Ps, target, band, logw)
    m, lo, hi = interval(rs)
    return dict(name='unit_' + kind, kind='unit', ratio=m, lo=lo, hi=hi, segments=len(rs), band=band, nt=nt,
                noct=noct, scale=scale, tstop=tstop, secs=secs, ok=judge(m, lo, hi),
                what='unit %s source, fixed amplitude (%s), NT %g ps, %d copies x %g ns' % (
                    kind, 'S = q Id, Id %g uA' % (idd * 1e6) if kind == 'white' else 'S_fl(f0) = %g A^2/Hz' % U['s0'],
                    nt * 1e12, U['copies'], tstop * 1e9))


def element_check(e, rd, scale=1.0, frac=1.0):
    """the element with its fitted card against the twin at (Id, Vds, temp): white and 1/f bands."""
    P = DN.load_params()
    par = DN.pick(P, e['typ'], e['w'], 0.15)
    if abs(e['w'] / par['w_fit'] - 1) > DN.W_TOL:
        raise SystemExit('FAIL noise/element_%s: no fit of %s at w=%g' % (e['name'], e['typ'], e['w']))
    nt, seg = e['nt'], e['seg']
    tstop = max(seg * math.ceil(e['tstop'] * frac / seg), 2 * seg) + seg / 2
    r = e['vds'] / e['id']
    tag = 'element_%s_x%g' % (e['name'], scale)
    idd, vds, t, ivs, secs = element_run(rd, tag, e['typ'], e['w'], par, nt, scale, True, e['temp'],
                                         e['id'] * (r + 0.1), r, e['copies'], tstop, nt / e['step_div'])
    noct = DN.noct_for(tstop, nt)
    sw = float(DN.white_density_np(par, np.array([vds]), np.array([idd]), e['w'], 0.15, e['temp'])[0])
    sf = float(DN.flicker_f0_np(par, np.array([vds]), np.array([idd]), e['temp'])[0])
    tw = lambda f: sw / (2 * nt) * DN.unit_density_np(f, nt)  # noqa: E731
    tf = lambda f: sf * math.pi * par['f0'] * DN.unit_density_np(f, nt, noct, 'flicker')  # noqa: E731
    target = lambda f: tw(f) + tf(f)  # noqa: E731
    bands = dict(white=((0.02 / nt, 0.2 / nt), False), flicker=((4 / seg, 0.03 / nt), True))
    out = dict(name='element_' + e['name'], kind='element', point=e, id=idd, vds=vds, sw=sw, sf=sf, scale=scale,
               tstop=tstop, secs=secs, bands={})
    for bn, (band, logw) in bands.items():
        rs = []
        for v in ivs:
            f, Ps = periodograms(t, v, seg / 2, seg, 'noise/' + tag)
            rs += band_ratios(f, Ps, target, band, logw)
        m, lo, hi = interval(rs)
        fb = np.geomspace(band[0], band[1], 50)
        share = float(np.mean(tf(fb) / target(fb)))
        out['bands'][bn] = dict(band=band, ratio=m, lo=lo, hi=hi, segments=len(rs), flicker_share=share,
                                ok=judge(m, lo, hi))
    out['ok'] = all(b['ok'] for b in out['bands'].values())
    # a control is caught when the ratio of every band is off by more than TOL
    out['ratio'] = out['bands']['white']['ratio']
    out['ratio_fl'] = out['bands']['flicker']['ratio']
    return out


# ---------------------------------------------------------------- repeatability
def repeat_check(rd, cache):
    """the inverter bench (one copy) run twice, another seed, and reseeding in one process."""
    body = inv_body(biases(BASE, rd, cache)['vtrip'])
    nt, tstop = NODE['nt'], 3e-9
    res = []

    def deck(seed, extra=()):
        txt, n = DN.instrument('\n'.join(body), nt=nt, seed=seed, tstop=tstop)
        return '\n'.join(header('repeat: inverter trip point, seed %d' % seed) + [
            txt, '.option method=trap', '.control', 'set wr_singlescale', 'tran %g %g 0 %g' % (nt / 2, tstop, nt / 2),
            'linearize v(y)', 'wrdata rep.txt v(y)'] + list(extra) + ['quit', '.endc', '.end']) + '\n', txt
    d1, txt = deck(SEED)
    B.run_ngspice(os.path.join(rd, 'repeat_a'), 'rep', d1)
    B.run_ngspice(os.path.join(rd, 'repeat_b'), 'rep', d1)
    a = open(os.path.join(rd, 'repeat_a', 'rep.txt'), 'rb').read()
    b = open(os.path.join(rd, 'repeat_b', 'rep.txt'), 'rb').read()
    va = read_arr(os.path.join(rd, 'repeat_a', 'rep.txt'), tstop)
    res.append(dict(name='repeat_same_seed', ok=(a == b and len(a) > 0),
                    what='same deck (seed %d) in two ngspice processes: %d bytes, %s' % (
                        SEED, len(a), 'byte-identical' if a == b else 'DIFFERENT')))
    # one process: seed 1, seed 2, seed 1 again (reset + altermod)
    L = header('repeat: reseeding in one process') + [txt, '.option method=trap', '.control', 'set wr_singlescale']
    for k, s in enumerate((SEED, SEED + 1, SEED)):
        if k:
            L += ['reset'] + DN.reseed_lines(txt, s)
        L += ['tran %g %g 0 %g' % (nt / 2, tstop, nt / 2), 'linearize v(y)', 'wrdata rs%d.txt v(y)' % k]
    L += ['quit', '.endc', '.end']
    B.run_ngspice(os.path.join(rd, 'repeat_d'), 'rep', '\n'.join(L) + '\n')
    r = [open(os.path.join(rd, 'repeat_d', 'rs%d.txt' % k), 'rb').read() for k in range(3)]
    vc = read_arr(os.path.join(rd, 'repeat_d', 'rs1.txt'), tstop)
    m = va[:, 0] > nt
    same_grid = va.shape == vc.shape and np.array_equal(va[:, 0], vc[:, 0])
    diff = float(np.mean(va[m, 1] != vc[m, 1])) if same_grid else 0.0
    rms = float(np.std(va[m, 1] - vc[m, 1])) if same_grid else float('nan')
    res.append(dict(name='repeat_other_seed', ok=same_grid and diff >= 0.99 and r[1] != a,
                    what='seed %d against seed %d: %.1f %% of the samples after the first noise sample differ '
                         '(rms difference %.3g V)' % (SEED + 1, SEED, 100 * diff, rms)))
    ok = r[0] == r[2] and r[0] == a
    res.append(dict(name='repeat_reseed', ok=ok,
                    what='one process, seeds %d, %d, %d (reset + altermod): run 3 %s run 1, run 1 %s the separate '
                         'runs' % (SEED, SEED + 1, SEED, '=' if r[0] == r[2] else '!=', '=' if r[0] == a else '!=')))
    return res


def mismatch_check(rd):
    """a mismatch draw (tt_mm, setseed + reset) is the same with and without the noise
    elements (they draw nothing from ngspice's generator): the inverter with A = 0 (no
    drain current, so the sense resistors drop nothing) and every transistor's threshold
    from the .op, at setseed 7 and 8, in a plain and an instrumented deck."""
    txt0, ports = B.tb_subckt(B.pex_path(INV_CELL), INV_CELL, extra=())
    body = [txt0, 'Vp vp 0 %g' % VDD, 'Va a 0 dc 0', B.inst('i', INV_CELL, ports, INV_CONN)]
    info = []
    ntxt, n = DN.instrument('\n'.join(body), nt=NODE['nt'], seed=SEED, info=info)
    out = {}
    for tag, txt in (('plain', '\n'.join(body)), ('noise', ntxt)):
        L = ['* mismatch draw with and without noise (%s)' % tag, '.lib %s tt_mm' % DN.LIB, '.option temp=25', txt,
             '.control']
        for sd in (7, 8):
            L += ['setseed %d' % sd, 'reset', 'op']
            L += ['echo VTH %d %s $&@m.xi.%s.m%s[vth]' % (sd, d['name'], d['name'].lower(), d['model']) for d in info]
        L += ['quit', '.endc', '.end']
        log, _ = B.run_ngspice(rd, 'mismatch_' + tag, '\n'.join(L) + '\n')
        out[tag] = {(int(a), b): c for a, b, c in re.findall(r'^VTH\s+(\d+)\s+(\S+)\s+(\S+)', log, re.M)}
        if len(out[tag]) != 2 * len(info):
            raise SystemExit('FAIL noise/repeat_mismatch: %d of %d thresholds (%s)' % (
                len(out[tag]), 2 * len(info), os.path.join(rd, 'mismatch_%s.log' % tag)))
    same = all(out['plain'][k] == out['noise'][k] for k in out['plain'])
    moved = sum(out['plain'][(7, d['name'])] != out['plain'][(8, d['name'])] for d in info)
    spread = max(abs(float(out['plain'][(7, d['name'])]) - float(out['plain'][(8, d['name'])])) for d in info)
    return dict(name='repeat_mismatch', ok=same and moved == len(info),
                what='tt_mm, %s with A = 0: thresholds of the %d transistors at setseed 7 and 8 %s with and without '
                     'the noise elements; seed 8 moves %d of %d (up to %.1f mV)' % (
                         INV_CELL, len(info), 'identical' if same else 'DIFFER', moved, len(info), 1e3 * spread))


# ---------------------------------------------------------------- circuit points
ARB_CELL = 'acmira__arbsw_2'
ARB_CONN = {'A': 'vp', 'B': '0', 'C': 'c', 'YT': 'yt', 'YB': 'yb', 'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0'}
DEV_NT = 10e-12        # NT of the .op deck (no noise in an .op; the twin does not depend on it)


def biases(cond, rd, cache):
    """the biases that define the points, one ngspice process a condition: the
    inverter's trip point (a copy with A tied to Y), the cspuf bias diode's VBN,
    and the arbiter switch's select C where YT = YB (A = 1.8 V, B = 0: both
    transmission gates half on)."""
    if ('bias', cond) in cache:
        return cache[('bias', cond)]
    inv, inv_ports = B.tb_subckt(B.pex_path(INV_CELL), INV_CELL, extra=())
    arb, arb_ports = B.tb_subckt(B.pex_path(ARB_CELL), ARB_CELL, extra=())
    L = header('biases of the noise points', cond) + [
        inv, arb, 'Vp vp 0 %g' % VDD, B.inst('i', INV_CELL, inv_ports, dict(INV_CONN, A='ya', Y='ya')),
        'Iref vp vbn %g' % CS_IREF, 'XMbias vbn vbn 0 0 %s w=0.42 l=%g' % (NFET, CS_DIODE_L),
        'Vc c 0 0', B.inst('w', ARB_CELL, arb_ports, ARB_CONN)]
    for j, k in enumerate(WEAK):
        L += weak_lines(k, '_w%d' % j, k['rail'])
    L += ['.control', 'op', 'echo VTRIP $&v(ya)', 'echo VBN $&v(vbn)', 'dc Vc 0 1.8 0.002',
          'let dy = v(yt) - v(yb)', 'set wr_singlescale', 'wrdata bias_%s.txt dy' % cond]
    for j, k in enumerate(WEAK):   # the gate from the rail 1 V into the channel
        sg = 1 if 'nfet' in k['typ'] else -1
        L += ['dc Vg_w%d %g %g %g' % (j, k['rail'], k['rail'] + sg * 1.0, sg * 0.001),
              'let iw = abs(i(Vd_w%d))' % j, 'wrdata bias_%s_w%d.txt iw' % (cond, j)]
    L += ['quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, 'bias_' + cond, '\n'.join(L) + '\n')
    where = os.path.join(rd, 'bias_%s.log' % cond)
    try:
        vt = float(re.search(r'^VTRIP\s+(\S+)', log, re.M).group(1))
        vbn = float(re.search(r'^VBN\s+(\S+)', log, re.M).group(1))
    except (AttributeError, ValueError):
        raise SystemExit('FAIL noise/biases_%s: no trip point or VBN (%s)' % (cond, where))
    d = read_arr(os.path.join(rd, 'bias_%s.txt' % cond), 1.8)
    c, y = d[:, 0], d[:, 1]
    k = np.where(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(k) != 1:
        raise SystemExit('FAIL noise/devices_arbsw_mid_%s: YT - YB crosses 0 %d times over C 0..1.8 V (%s)' % (
            cond, len(k), where))
    k = k[0]
    vc = float(c[k] - y[k] * (c[k + 1] - c[k]) / (y[k + 1] - y[k]))
    cache[('bias', cond)] = dict(vtrip=vt, vbn=vbn, vc=vc)
    for j, k in enumerate(WEAK):
        d = read_arr(os.path.join(rd, 'bias_%s_w%d.txt' % (cond, j)), None)
        if len(d) != 1001:
            raise SystemExit('FAIL noise/devices_%s_%s: the gate sweep has %d of 1001 points (%s)' % (
                k['name'], cond, len(d), where))
        g, li = d[:, 0], np.log(np.maximum(d[:, 1], 1e-30))
        x = np.where((li[:-1] < math.log(WEAK_ID)) & (li[1:] >= math.log(WEAK_ID)))[0]
        if len(x) != 1:
            raise SystemExit('FAIL noise/devices_%s_%s: |Id| crosses %g A %d times over the gate sweep (%s)' % (
                k['name'], cond, WEAK_ID, len(x), where))
        x = x[0]
        cache[('bias', cond)][k['name']] = float(g[x] + (math.log(WEAK_ID) - li[x]) * (g[x + 1] - g[x]) / (li[x + 1] - li[x]))
    return cache[('bias', cond)]


def inv_body(vt):
    """the inverter point at top level (nets a, y, vp; Va with an ac value): node and repeat checks."""
    txt, ports = B.tb_subckt(B.pex_path(INV_CELL), INV_CELL, extra=())
    return [txt, 'Vp vp 0 %g' % VDD, 'Va a 0 dc %.6f ac 1' % vt, B.inst('i', INV_CELL, ports, INV_CONN)]


def point_circuit(p, bias):
    """(cell subckt text or None, the point's own lines, instance name of the cell, bias text):
    the point's lines go into a port-less wrapper subckt (nets are local to it)."""
    if 'body' in p:      # a device alone (kT/C and weak-inversion points)
        return None, p['body'], None, p['bias']
    pex = B.pex_path(p['cell'])
    name = p['name']
    if name == 'inv_trip':
        txt, ports = B.tb_subckt(pex, p['cell'], extra=())
        lines = ['Vp vp 0 %g' % VDD, 'Va a 0 dc %.6f' % bias['vtrip'], B.inst('i', p['cell'], ports, INV_CONN)]
        what = 'A = Y = %.4f V' % bias['vtrip']
    elif name == 'trng_meta':
        txt, ports = B.tb_subckt(pex, p['cell'])
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'Q': 'q', 'QB': 'qb', 'Y': 'y', 'CLK': 'clk'}
        lines = ['Vp vp 0 %g' % VDD, 'Vclk clk 0 dc %g' % VDD, 'Cy y 0 2f', 'Rhold q qb 2k',
                 B.inst('i', p['cell'], ports, conn)]
        what = 'CLK = 1.8 V, Q-QB held by a noiseless 2 kOhm'
    elif name == 'sram_ramp':
        txt, ports = B.tb_subckt(pex, p['cell'])
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y', 'CLR': 'clr',
                'Q': 'q', 'QB': 'qb'}
        lines = ['Vp vp 0 %g' % VDD, 'Vsw vsw 0 dc 0.9', 'Vclr clr 0 dc 0', 'Rhold q qb 200k',
                 B.inst('i', p['cell'], ports, conn)]
        what = 'VSW = 0.9 V, CLR = 0, Q-QB held by a noiseless 200 kOhm'
    elif name == 'arbsw_mid':
        txt, ports = B.tb_subckt(pex, p['cell'], extra=())
        lines = ['Vp vp 0 %g' % VDD, 'Vc c 0 dc %.6f' % bias['vc'], 'Cyt yt 0 1f', 'Cyb yb 0 1f',
                 B.inst('i', p['cell'], ports, ARB_CONN)]
        what = 'A = 1.8 V, B = 0, C = %.4f V (YT = YB)' % bias['vc']
    elif name == 'cspuf_race':
        txt, ports = B.tb_subckt(pex, p['cell'])
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'EN': 'en', 'VBN': 'vbn', 'Y': 'y', 'Q': 'q',
                'QB': 'qb'}
        lines = ['Vp vp 0 %g' % VDD, 'Ven en 0 dc %g' % VDD, 'Vbn vbn 0 dc %.6f' % bias['vbn'], 'Cy y 0 1f',
                 'Rhold q qb 2k', B.inst('i', p['cell'], ports, conn)]
        what = 'EN = 1.8 V, VBN = %.4f V (diode W 0.42 L %g at %g uA), Q-QB held by a noiseless 2 kOhm' % (
            bias['vbn'], CS_DIODE_L, CS_IREF * 1e6)
    else:
        raise SystemExit('FAIL noise: unknown point %s' % name)
    return txt, lines, 'xi', what


def kit_spectra(devs, rd, tag, cond):
    """single-device .noise of each device at its bias -> white, flicker at f0, body f^2 at 10 GHz (A^2/Hz)."""
    L = header('kit .noise of the devices of %s' % tag, cond)
    for j, d in enumerate(devs):
        L += ['Vg%d g%d 0 dc %.9g ac 1' % (j, j, d['vgs']), 'Vd%d d%d 0 dc %.9g' % (j, j, d['vds']),
              'Vb%d b%d 0 dc %.9g' % (j, j, d['vbs']), 'Vs%d dd%d d%d 0' % (j, j, j),
              'X%d dd%d g%d 0 b%d %s w=%g l=%g' % (j, j, j, j, d['model'], d['w'], d['l']),
              'H%d out%d 0 Vs%d 1e6' % (j, j, j)]
    npd, f1, f2 = DEV_FREQ_DEC
    L += ['.control', 'op'] + ['echo KID %d $&i(Vs%d)' % (j, j) for j in range(len(devs))] + ['set wr_singlescale']
    for j in range(len(devs)):
        L += ['noise v(out%d) Vg%d dec %d %g %g' % (j, j, npd, f1, f2), 'setplot previous',
              'wrdata kit_%s_%d.txt onoise_spectrum' % (tag, j), 'setplot previous']
    L += ['quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, 'kit_' + tag, '\n'.join(L) + '\n')
    ids = {int(a): float(b) for a, b in re.findall(r'^KID\s+(\d+)\s+(\S+)', log, re.M)}
    P = DN.load_params()
    out = []
    for j, d in enumerate(devs):
        if j not in ids:
            raise SystemExit('FAIL noise/devices_%s: no kit .op for device %s (%s)' % (
                tag, d['name'], os.path.join(rd, 'kit_%s.log' % tag)))
        a = read_arr(os.path.join(rd, 'kit_%s_%d.txt' % (tag, j)), f2)
        f, S = a[:, 0], (a[:, 1] * 1e-6) ** 2
        par = DN.pick(P, d['model'], d['w'], d['l'])
        ef = par.get('ef_kit')
        efs = [ef] if ef else list(np.arange(0.6, 1.41, 0.02))
        best = None
        for e in efs:
            X = np.vstack([np.ones(len(f)), f ** -e, (f / 1e10) ** 2]).T
            c = np.linalg.lstsq(X / S[:, None], np.ones(len(f)), rcond=None)[0]
            res = float(np.sum((X @ c / S - 1) ** 2))
            if best is None or res < best[0]:
                best = (res, e, c)
        res, e, c = best
        out.append(dict(id_kit=ids[j], white=c[0], flicker_f0=c[1] * par['f0'] ** -e, body10=c[2], ef=e,
                        kit_f=f, kit_S=S, fit_rms=math.sqrt(res / len(f))))
    return out


def safe(name):
    return re.sub(r'[^A-Za-z0-9_]', 'p', name)


def device_points(pts, cond, rd, cache):
    """every point of `pts` at `cond` in one .op deck (each in its own port-less subckt, the
    element on every transistor: the bias of the instrumented circuit), the twin at each
    transistor's bias, and the kit's .noise of every transistor alone (one deck).
    Returns (results, missing): a point the fits do not cover is refused by
    devnoise.instrument naming the device and the rule, and lands in missing."""
    bias = biases(cond, rd, cache) if any('body' not in p for p in pts) else None
    cells, blocks, missing, use = {}, [], [], []
    for p in pts:
        txt, lines, inst, what = point_circuit(p, bias)
        wrap = ['.subckt pt_%s' % safe(p['name'])] + lines + ['.ends', 'Xp_%s pt_%s' % (safe(p['name']), safe(p['name']))]
        try:
            DN.instrument('\n'.join(([txt] if txt else []) + wrap), nt=DEV_NT, cell=p.get('cell'), corner=COND[cond][0])
        except SystemExit as e:
            missing.append(dict(name=p['name'], cond=cond, why=str(e).replace('FAIL noise: ', '')))
            continue
        if txt:
            cells[p['cell']] = txt
        blocks += wrap
        # the cell's ports -> the wrapper's nets (the terminal voltages are read by node name)
        conn = {}
        if inst:
            ports = re.match(r'^\.subckt\s+\S+\s+(.*)$', txt.splitlines()[0]).group(1).split()
            xl = [x for x in lines if x.split()[0].lower() == 'x' + inst[1:]][0].split()
            conn = {q.lower(): net.lower() for q, net in zip(ports, xl[1:1 + len(ports)])}
        use.append(dict(p=p, inst=inst, what=what, conn=conn))
    if not use:
        return [], missing
    info = []
    txt, n = DN.instrument('\n'.join(list(cells.values()) + blocks), nt=DEV_NT, info=info, corner=COND[cond][0])
    nets = {int(k): (g, s_, b) for k, g, s_, b in re.findall(
        r'^X\S*\s+nzd(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__', txt, re.M | re.I)}
    owner = {}
    for u in use:
        owner[('%s_tb' % u['p']['cell']).lower() if u['inst'] else 'pt_%s' % safe(u['p']['name']).lower()] = u

    def node(u, net):
        """the hierarchical node name of a net of the point's cell (or wrapper); '0' is ground."""
        net = net.lower()
        wrap = 'xp_%s' % safe(u['p']['name']).lower()
        if u['inst']:
            if net in u['conn']:
                net = u['conn'][net]
            else:
                return '%s.%s.%s' % (wrap, u['inst'], net)
        return None if net == '0' else '%s.%s' % (wrap, net)

    def v(x):
        return 'v(%s)' % x if x else '0'
    L = header('devices of the noise points', cond) + [txt, '.control', 'op']
    for d in info:
        u = owner.get(d['subckt'].lower())
        if u is None or d['k'] not in nets:
            raise SystemExit('FAIL noise/devices_%s: device %s of subckt %s belongs to no point' % (cond, d['name'], d['subckt']))
        path = 'xp_%s.%s%s' % (safe(u['p']['name']), (u['inst'] + '.') if u['inst'] else '', d['name'])
        m = '@m.%s.m%s' % (path.lower(), d['model'])
        d['point'] = u['p']['name']
        g, s_, b = nets[d['k']]
        dn = node(u, 'nzd%d' % d['k'])
        # the element senses Vds at the transistor's terminals (outside BSIM4's series resistances,
        # whose [vds] is the inner one): the twin and the kit's bench take the terminal voltages
        k = d['k']
        vs_ = v(node(u, s_))
        # differences taken in ngspice (a drain at a rail and Vds of uV: printed node voltages would lose it)
        L += ['let nzvd%d = %s - %s' % (k, v(dn), vs_), 'let nzvg%d = %s - %s' % (k, v(node(u, g)), vs_),
              'let nzvb%d = %s - %s' % (k, v(node(u, b)), vs_),
              'echo DEV %d $&%s[id] $&nzvd%d $&nzvg%d $&nzvb%d $&%s[vds]' % (k, m, k, k, k, m)]
    L += ['quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, 'dev_' + cond, '\n'.join(L) + '\n')
    vals = {}
    for line in log.splitlines():
        x = line.split()
        if len(x) == 7 and x[0] == 'DEV':
            vals[int(x[1])] = [float(y) for y in x[2:]]
    if len(vals) != len(info):
        raise SystemExit('FAIL noise/devices_%s: .op gave %d of %d devices (%s)' % (
            cond, len(vals), len(info), os.path.join(rd, 'dev_%s.log' % cond)))
    sec, temp = COND[cond]
    P = DN.load_params()
    for d in info:
        idd, vds, vgs, vbs, vds_in = vals[d['k']]
        par = DN.pick(P, d['model'], d['w'], d['l'], sec)
        d.update(vgs=vgs, vds=vds, vbs=vbs, id=idd, vds_inner=abs(vds_in),
                 twin_white=float(DN.white_density_np(par, np.array([vds]), np.array([idd]), d['w'], d['l'], temp)[0]),
                 twin_flicker_f0=float(DN.flicker_f0_np(par, np.array([vds]), np.array([idd]), temp)[0]), f0=par['f0'])
    kit = kit_spectra(info, rd, cond, cond)
    for d, k in zip(info, kit):
        d.update(k)
    out = []
    for u in use:
        devs = [d for d in info if d['point'] == u['p']['name']]
        top = max(d['white'] for d in devs)
        for d in devs:
            d['checked'] = abs(d['id']) >= ID_MIN or d['white'] >= DEV_SHARE * top
            # flicker compared where the kit's is resolvable (>= 2 % of its white part at f0)
            d['fl_ratio'] = d['twin_flicker_f0'] / d['flicker_f0'] if d['flicker_f0'] > 0.02 * d['white'] else float('nan')
        # the twin's whole density (white + flicker) against the kit's spectrum, summed over the point
        f = devs[0]['kit_f']
        tw = sum(d['twin_white'] + d['twin_flicker_f0'] * d['f0'] / f for d in devs)
        ks = sum(d['kit_S'] for d in devs)
        bandr = {}
        for lo, hi in ((1e8, 1e9), (1e9, 3.2e9)):
            b = (f >= lo * 0.999) & (f <= hi * 1.001)
            bandr['%g-%g' % (lo, hi)] = float(np.mean(tw[b] / ks[b]))
        out.append(dict(name=u['p']['name'], cond=cond, cell=u['p'].get('cell') or '-', bias=u['what'],
                        devices=devs, band=bandr))
    return out, missing


def judge_devices(r, scale):
    """summed white density and every checked device within TOL (the twin's density times scale)."""
    ch = [d for d in r['devices'] if d['checked']]
    tot = scale * sum(d['twin_white'] for d in r['devices']) / sum(d['white'] for d in r['devices'])
    bad = [d for d in ch if abs(scale * d['twin_white'] / d['white'] - 1) > TOL]
    return dict(ratio=tot, bad=bad, ok=abs(tot - 1) <= TOL and not bad,
                rmin=min(scale * d['twin_white'] / d['white'] for d in ch),
                rmax=max(scale * d['twin_white'] / d['white'] for d in ch), nchecked=len(ch))


# single devices in weak inversion (the pfet at -40 C): Vds 0.9 V, Vbs 0, the gate where
# |Id| = WEAK_ID at that condition (found in the bias deck)
WEAK = [dict(name='weak_nfet', typ=NFET, w=0.42, rail=0.0, vds=0.9),
        dict(name='weak_pfet', typ=PFET, w=0.55, rail=VDD, vds=-0.9)]
WEAK_ID = 10e-9


def weak_lines(k, tag, vg):
    """a weak-inversion device alone: rail, gate vg, drain rail + vds (Vd<tag> reads Id)."""
    nf = 'nfet' in k['typ']
    return ['Vr%s r%s 0 dc %g' % (tag, tag, k['rail']), 'Vg%s g%s 0 dc %.6f' % (tag, tag, vg),
            'Vd%s n%s 0 dc %g' % (tag, tag, k['rail'] + k['vds']),
            'X0%s n%s g%s r%s %s %s w=%g l=0.15' % (tag, tag, tag, tag, '0' if nf else 'r' + tag, k['typ'], k['w'])]


def weak_dev_point(k, bias):
    vg = bias[k['name']]
    return dict(name=k['name'], body=[x.replace('_wk', '') for x in weak_lines(k, '_wk', vg)], cell=None,
                bias='%s w=%g alone, Vgs %.4f V (|Id| %g nA), Vds %g V, Vbs 0' % (
                    k['typ'].split('__')[1], k['w'], vg - k['rail'], WEAK_ID * 1e9, k['vds']))


def ktc_dev_point(k):
    """the kT/C device alone at its gate drive and Vds = KTC_VDS (a point of device_points)."""
    nf = 'nfet' in k['typ']
    vd = k['rail'] + (KTC_VDS if nf else -KTC_VDS)
    body = ['Vr r 0 dc %g' % k['rail'], 'Vg g 0 dc %g' % k['gate'], 'Vdd n 0 dc %.6g' % vd,
            'X0 n g r %s %s w=%g l=0.15' % ('0' if nf else 'r', k['typ'], k['w'])]
    return dict(name='ktcdev_' + k['name'][4:], body=body, cell=None,
                bias='%s w=%g, gate %g V, rail %g V, Vds %g mV' % (k['typ'].split('__')[1], k['w'], k['gate'],
                                                                  k['rail'], KTC_VDS * 1e3))


# ---------------------------------------------------------------- node and kT/C transients
def node_point(rd, scale, cache, frac=1.0):
    """inverter output: .noise against the transient periodogram, NODE['copies'] copies."""
    p = POINTS[0]
    nc = NODE['copies']
    tstop = NODE['skip'] + max(2, round((NODE['tstop'] - NODE['skip']) * frac / NODE['seg'])) * NODE['seg']
    body = inv_body(biases(BASE, rd, cache)['vtrip'])
    ports = B.tb_subckt(B.pex_path(p['cell']), p['cell'], extra=())[1]
    assert body[-1] == B.inst('i', p['cell'], ports, INV_CONN)
    for j in range(1, nc):
        body.append(B.inst('i%d' % j, p['cell'], ports, dict(INV_CONN, Y='y%d' % j)))
    if 'noise_ref' not in cache:
        L = header('.noise inv_trip') + [quiet_r('\n'.join(body)), '.control', 'op',
                                         'noise v(y) Va dec 40 1e8 1e11', 'setplot previous',
                                         'set wr_singlescale', 'wrdata noise_inv.txt onoise_spectrum',
                                         'quit', '.endc', '.end']
        B.run_ngspice(rd, 'noise_inv', '\n'.join(L) + '\n')
        d = read_arr(os.path.join(rd, 'noise_inv.txt'), 1e11)
        cache['noise_ref'] = (d[:, 0], d[:, 1] ** 2)
    fref, sref = cache['noise_ref']
    txt, n = DN.instrument('\n'.join(body), nt=NODE['nt'], scale=scale, seed=SEED, tstop=tstop)
    nodes = ['y'] + ['y%d' % j for j in range(1, nc)]
    tag = 'inv_x%g' % scale
    L = header('transient noise inv_trip') + [txt, '.option method=trap', '.control', 'set wr_singlescale',
                                              'tran %g %g 0 %g' % (NODE['nt'] / 2, tstop, NODE['nt'] / 2),
                                              'linearize ' + ' '.join('v(%s)' % x for x in nodes),
                                              'wrdata tran_%s.txt %s' % (tag, ' '.join('v(%s)' % x for x in nodes)),
                                              'quit', '.endc', '.end']
    log, dt = B.run_ngspice(rd, 'tran_' + tag, '\n'.join(L) + '\n')
    d = read_arr(os.path.join(rd, 'tran_%s.txt' % tag), tstop)
    t = d[:, 0]
    ref = lambda f: np.exp(np.interp(np.log(f), np.log(fref), np.log(sref)))  # noqa: E731
    rs = []
    for j in range(nc):
        f, Ps = periodograms(t, d[:, 1 + j], NODE['skip'], NODE['seg'], 'noise/node_inv_trip')
        rs += band_ratios(f, Ps, ref, NODE['band'])
    m, lo, hi = interval(rs)
    fmid = math.sqrt(NODE['band'][0] * NODE['band'][1])
    smid = float(ref(np.array([fmid]))[0])
    fb = np.geomspace(NODE['band'][0], NODE['band'][1], 50)
    return dict(name='node_inv_trip', kind='node', devices=n, noise_mid=smid, inj_mid=smid * m, fmid=fmid, ratio=m,
                lo=lo, hi=hi, segments=len(rs), tran_s=dt, scale=scale, tstop=tstop, ok=judge(m, lo, hi),
                unit_shape=float(np.mean(DN.unit_density_np(fb, NODE['nt']) / (2 * NODE['nt']))))


def ktc_nt(tau):
    """NT of a kT/C bench: tau / KTC_NT_TAU, one significant digit, rounded down."""
    x = tau / KTC_NT_TAU
    e = 10 ** math.floor(math.log10(x))
    return math.floor(x / e) * e


def ktc_point(k, rd, scale, cache, frac=1.0):
    """variance of a 100 fF node held through one transistor at Vds = 0, against the kit's .noise."""
    nf = 'nfet' in k['typ']
    body = ['Vr r 0 dc %g' % k['rail'], 'Vg g 0 dc %g ac 1' % k['gate']]
    for j in range(KTC_COPIES):
        body += ['X%d n%d g r %s %s w=%g l=0.15' % (j, j, '0' if nf else 'r', k['typ'], k['w']),
                 'Cn%d n%d 0 %g' % (j, j, KTC_C)]
    if k['name'] not in cache:
        L = header('kT/C %s' % k['name']) + body + ['Iac 0 n0 dc 0 ac 1', '.control', 'op', 'echo VOP $&v(n0)',
                                                     'ac lin 1 1e6 1e6', 'let yim = imag(1/v(n0))',
                                                     'let yre = real(1/v(n0))', 'echo YIM $&yim', 'echo YRE $&yre',
                                                     'noise v(n0) Vg dec 40 1e3 1e13', 'echo NTOT $&onoise_total',
                                                     'setplot previous', 'set wr_singlescale',
                                                     'wrdata ktc_%s.txt onoise_spectrum' % k['name'],
                                                     'quit', '.endc', '.end']
        log, _ = B.run_ngspice(rd, 'ktc_' + k['name'], '\n'.join(L) + '\n')
        try:
            yim = float(re.search(r'^YIM\s+(\S+)', log, re.M).group(1))
            yre = float(re.search(r'^YRE\s+(\S+)', log, re.M).group(1))
            ntot = float(re.search(r'^NTOT\s+(\S+)', log, re.M).group(1))
            vop = float(re.search(r'^VOP\s+(\S+)', log, re.M).group(1))
        except (AttributeError, ValueError):
            raise SystemExit('FAIL noise/%s: no .ac/.noise result (%s)' % (k['name'], os.path.join(rd, 'ktc_%s.log' % k['name'])))
        a = read_arr(os.path.join(rd, 'ktc_%s.txt' % k['name']), 1e13)
        f, S = a[:, 0], a[:, 1] ** 2
        C, G = yim / (2 * math.pi * 1e6), yre
        nt = k.get('nt') or ktc_nt(C / G)
        kit = float(np.trapezoid(S, f))
        kit_nt = float(np.trapezoid(S * DN.unit_density_np(f, nt) / (2 * nt), f))
        cache[k['name']] = dict(C=C, G=G, nt=nt, kit=kit, kit_nt=kit_nt, kit_total=ntot ** 2, vop=vop)
    c = cache[k['name']]
    tau, nt = c['C'] / c['G'], c['nt']
    tstop = nt * math.ceil((20 + KTC_TAUS * frac) * tau / nt)
    tag = '%s_x%g' % (k['name'], scale)
    txt, n = DN.instrument('\n'.join(body), nt=nt, scale=scale, seed=SEED, tstop=tstop)
    nodes = ' '.join('v(n%d)' % j for j in range(KTC_COPIES))

    def deck(stop):
        return '\n'.join(header('kT/C transient %s' % k['name']) + [
            txt, '.option method=trap', '.control', 'set wr_singlescale',
            'tran %g %g 0 %g' % (nt / 2, stop, nt / 2),
            'linearize ' + nodes, 'wrdata tran_%s.txt %s' % (tag, nodes), 'quit', '.endc', '.end']) + '\n'
    try:
        log, dt = B.run_ngspice(rd, 'tran_' + tag, deck(tstop))
    except GaveUpAtStop as e:
        # ngspice gave up on the very last step: the same deck once more, 20
        # noise steps longer, read up to the planned stop as before
        print('INFO noise/%s: %s; run again 20 steps longer' % (k['name'], e), flush=True)
        log, dt = B.run_ngspice(rd, 'tran_' + tag, deck(tstop + 20 * nt))
    d = read_arr(os.path.join(rd, 'tran_%s.txt' % tag), tstop)
    d = d[d[:, 0] <= tstop * (1 + 1e-9)]
    t = d[:, 0]
    m = t >= 20 * tau
    Lb = int(round(KTC_BATCH_TAUS * tau / uniform(t, 'noise/' + k['name'])))
    var_b = []
    for j in range(KTC_COPIES):
        v = d[m, 1 + j] - c['vop']
        var_b += [float(np.mean(v[i * Lb:(i + 1) * Lb] ** 2)) for i in range(len(v) // Lb)]
    mean, lo, hi = interval(var_b)
    ktc = KB * (COND[BASE][1] + 273.15) / c['C']
    return dict(name=k['name'], kind='ktc', typ=k['typ'], gate=k['gate'], C=c['C'], G=c['G'], tau=tau, var=mean,
                ktc=ktc, ratio=mean / c['kit'], lo=lo / c['kit'], hi=hi / c['kit'], var_ktc=mean / ktc,
                kit_ktc=c['kit'] / ktc, kit_nt_ktc=c['kit_nt'] / ktc, kit_total_ktc=c['kit_total'] / ktc,
                ratio_nt=mean / c['kit_nt'], scale=scale, tran_s=dt, batches=len(var_b), tstop=tstop, nt=nt,
                ok=judge(mean / c['kit'], lo / c['kit'], hi / c['kit']))


# --- 7. the benches' own nodes at the benches' own sample times (issue 39)
# A node of a bench's cell (the extracted netlist), BENCH_COPIES copies in one deck:
#   held      the node held at a rail through the bench's own switch (clear nfet,
#             precharge pfet, enable pfet, transmission gate), its gate at the rail
#             (fully on) and at mid-rail (0.9 V), the rest of the cell as in the bench
#             while it holds; sample time: the bench's held-node one (benchnoise.NT_HELD,
#             the fine window around the release), NT where the bench has none
#   decision  the node a bench's decision is taken on, biased at its trip point
#             (a latch with Q tied to QB, a stage with its input held at its trip
#             point); sample time: the bench's NT
# Each: .op and .ac (C and G of the node: tau, f_n), the kit's `.noise` of the node
# integrated over BENCH_BAND (the whole spectrum of the node: the physical variance),
# and a transient with devnoise on every transistor: variance of the node around its
# .op value in batches of KTC_BATCH_TAUS time constants; var/kit within 25 %, 95 %
# interval within +-10 %, x10/x0.5 controls.  Printed beside: the kit's variance weighted
# by the unit source's shape (what an ideal element of that sample time gives) and f_n NT.
BENCH_COPIES = 8
BENCH_BAND = (1e3, 1e13)
BENCH_TAUS = 200          # transient length per copy in node time constants (after 20 of settling)
_PW = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0'}
_CS_BIAS = ['Vb vbp 0 1.8', 'Iref vbp vbn 1u', 'XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4']


def _held(fam, cell, gate, node, conn, lines, what, extra=('Q', 'QB')):
    return dict(name='%s_%s_g%g' % (fam, node.lower().strip('_').replace('#', ''), gate), fam=fam, kind='held', cell=cell,
                gate=gate, conn=conn, lines=lines, node=node, what=what, extra=extra)


BENCH_NODES = []
for _g in (1.8, 0.9):
    BENCH_NODES.append(_held('srampuf', 'acmira__srampuf_1', _g, '_q', dict(VSW='0', Y='_y', CLR='g', Q='_q', QB='_qb'),
                             ['Cy_ _y 0 1f'], 'Q held by its clear nfet (CLR = gate, VSW 0)'))
for _g in (0.0, 0.9):
    BENCH_NODES.append(_held('cspuf', 'acmira__cspuf_1', _g, '_q', dict(EN='g', VBN='vbn', Y='_y', Q='_q', QB='_qb'),
                             ['Cy_ _y 0 1f'], 'Q held by its precharge pfet (EN = gate), VBN from the bias diode'))
    BENCH_NODES.append(_held('trng', 'acmira__trng_1', _g, '_q', dict(CLK='g', Y='_y', Q='_q', QB='_qb'),
                             ['Cy_ _y 0 2f'], 'Q held by its precharge pfet (CLK = gate)'))
    BENCH_NODES.append(_held('ro', 'acmira__ropuf_1', _g, '_y', dict(A='vp', EN='g', Y='_y'),
                             ['Xn_ _y vp _y2 vp 0 vp 0 acmira__ropuf_1_tb'],
                             'stage 0 output held high by its enable pfet (EN = gate, A high), stage 1 as load', extra=()))
for _g in (0.0, 0.9):
    BENCH_NODES.append(_held('arb', 'acmira__arbsw_2', _g, '_mt', dict(A='0', B='vp', C='g', YT='_yt', YB='_yb', **{'a_225_119#': '_mt'}),
                             ['Cyt_ _yt 0 1f', 'Cyb_ _yb 0 1f'],
                             'MT (the mux node driving YT) held at A = 0 through its transmission gate (C = gate, CB from '
                             'the cell\'s own inverter)', extra=('a_225_119#',)))
BENCH_NODES += [
    dict(name='srampuf_q_decision', fam='srampuf', kind='decision', cell='acmira__srampuf_1', gate=None, extra=('Q', 'QB'),
         conn=dict(VSW='vsw', Y='_y', CLR='0', Q='_q', QB='_qb'), lines=['Vt_ _q _qb 0', 'Cy_ _y 0 1f'], node='_q',
         what='Q tied to QB at VSW 1.25 V (the median decision of the make mc bank)', shared=['Vsw vsw 0 1.25']),
    dict(name='cspuf_q_decision', fam='cspuf', kind='decision', cell='acmira__cspuf_1', gate=None, extra=('Q', 'QB'),
         conn=dict(EN='vp', VBN='vbn', Y='_y', Q='_q', QB='_qb'), lines=['Vt_ _q _qb 0', 'Cy_ _y 0 1f'], node='_q',
         what='Q tied to QB racing (EN high, VBN from the bias diode)'),
    dict(name='trng_q_decision', fam='trng', kind='decision', cell='acmira__trng_1', gate=None, extra=('Q', 'QB'),
         conn=dict(CLK='vp', Y='_y', Q='_q', QB='_qb'), lines=['Vt_ _q _qb 0', 'Cy_ _y 0 2f'], node='_q',
         what='Q tied to QB evaluating (CLK high)'),
    dict(name='ro_y_decision', fam='ro', kind='decision', cell='acmira__ropuf_1', gate=None, extra=(),
         conn=dict(A='_y', EN='vp', Y='_y'), lines=['Xn_ _y vp _y2 vp 0 vp 0 acmira__ropuf_1_tb'], node='_y',
         what='a stage with A tied to Y (its trip point), the next stage as load'),
    dict(name='arb_yt_decision', fam='arb', kind='decision', cell='acmira__arbsw_2', gate=None, extra=(),
         conn=dict(A='va', B='0', C='0', YT='_yt', YB='_yb'), lines=['Cyb_ _yb 0 1f', 'Xn_ _yt 0 0 _nyt _nyb vp 0 vp 0 acmira__arbsw_2_tb'],
         node='_yt', what='YT of a stage with A held at its trip point (straight path), the next stage as load',
         trip=True),
    dict(name='arb_latch_decision', fam='arb', kind='decision', cell='acmira__arblatch_1', gate=None, extra=(),
         conn=dict(A='vp', B='vp', Q='_q', QN='_q'), lines=[], node='_q',
         what='arblatch_1 with Q tied to QN, both inputs high'),
]
# make test's share (the CI budget): a node held at NT_HELD through an nfet and through a pfet, two decision nodes
BENCH_TEST = ('srampuf_q_g1.8', 'trng_q_g0', 'cspuf_q_decision', 'arb_yt_decision')


def _copy(text, j):
    """the per-copy names of a spec line or net: a token starting with '_' (or a name ending
    in '_') gets the copy number."""
    out = []
    for tok in text.split(' '):
        if tok.startswith('_'):
            tok = tok[1:] + str(j)
        elif tok.endswith('_') and not tok.startswith('acmira'):
            tok = tok + str(j)
        out.append(tok)
    return ' '.join(out)


def bench_nt(spec):
    """the sample time of the check: the bench's held-node one for a held node (NT where the
    bench has none), the bench's NT for a decision node."""
    if spec['kind'] == 'held' and spec['fam'] in BN.NT_HELD:
        return BN.NT_HELD[spec['fam']]
    return BN.NT[spec['fam']]


def bench_body(spec, rd, cache, copies):
    txt, ports = B.tb_subckt(B.pex_path(spec['cell']), spec['cell'], extra=spec['extra'])
    body = [txt, 'Vp vp 0 %g' % VDD] + list(spec.get('shared', []))
    if spec['cell'] == 'acmira__cspuf_1':
        body += _CS_BIAS
    if spec['gate'] is not None:
        body.append('Vg g 0 dc %g' % spec['gate'])
    if spec['cell'] != 'acmira__ropuf_1' and any('acmira__ropuf_1_tb' in l for l in spec['lines']):
        body.append(B.tb_subckt(B.pex_path('acmira__ropuf_1'), 'acmira__ropuf_1', extra=())[0])
    if spec.get('trip'):
        if 'trip_' + spec['name'] not in cache:
            # A at the trip point of the stage with A tied to YT (the straight path)
            L = header('trip %s' % spec['name']) + [B.BENCH_OPTIONS, txt, 'Vp vp 0 %g' % VDD,
                                                     B.inst('s', spec['cell'], ports, dict(_PW, A='q', B='0', C='0', YT='q', YB='yb')),
                                                     '.control', 'op', 'echo RES $&v(q)', 'quit', '.endc', '.end']
            log, _ = B.run_ngspice(rd, 'trip_' + safe(spec['name']), '\n'.join(L) + '\n')
            m = re.search(r'^RES\s+(\S+)', log, re.M)
            if not m:
                raise SystemExit('FAIL noise/%s: no trip point (%s)' % (spec['name'], rd))
            cache['trip_' + spec['name']] = float(m.group(1))
        body.append('Va va 0 dc %.6f' % cache['trip_' + spec['name']])
    for j in range(copies):
        conn = dict(_PW, **{k: _copy(v, j) for k, v in spec['conn'].items()})
        body.append(B.inst('c%d' % j, spec['cell'], ports, conn))
        body += [_copy(l, j) for l in spec['lines']]
    return body


def bench_point(spec, rd, scale, cache, frac=1.0):
    """variance of a bench's node (held or decision) at the bench's sample time against the
    kit's .noise of the node integrated over BENCH_BAND."""
    name, nt = spec['name'], bench_nt(spec)
    node0 = _copy(spec['node'], 0)
    if name not in cache:
        body = bench_body(spec, rd, cache, BENCH_COPIES)
        # the wiring resistors noiseless (the model gives transistors noise, not wires); the .noise
        # input a source driving nothing (the output noise does not depend on it)
        L = header('bench node %s' % name) + [B.BENCH_OPTIONS, quiet_r('\n'.join(body)), 'Vnz nz 0 dc 0 ac 1', 'Rnz nz 0 1k',
                                               'Iac 0 %s dc 0 ac 1' % node0, '.control', 'op'] + [
            'echo VOP%d $&v(%s)' % (j, _copy(spec['node'], j)) for j in range(BENCH_COPIES)] + [
            'ac lin 1 1e6 1e6', 'let yim = imag(1/v(%s))' % node0, 'let yre = real(1/v(%s))' % node0,
            'echo YIM $&yim', 'echo YRE $&yre',
            'noise v(%s) Vnz dec 40 %g %g' % (node0, BENCH_BAND[0], BENCH_BAND[1]), 'echo NTOT $&onoise_total',
            'setplot previous', 'set wr_singlescale', 'wrdata bn_%s.txt onoise_spectrum' % safe(name),
            'quit', '.endc', '.end']
        log, _ = B.run_ngspice(rd, 'bn_' + safe(name), '\n'.join(L) + '\n')
        try:
            yim = float(re.search(r'^YIM\s+(\S+)', log, re.M).group(1))
            yre = float(re.search(r'^YRE\s+(\S+)', log, re.M).group(1))
            vop = [float(re.search(r'^VOP%d\s+(\S+)' % j, log, re.M).group(1)) for j in range(BENCH_COPIES)]
        except (AttributeError, ValueError):
            raise SystemExit('FAIL noise/%s: no .op/.ac/.noise result (%s)' % (name, os.path.join(rd, 'bn_%s.log' % safe(name))))
        a = read_arr(os.path.join(rd, 'bn_%s.txt' % safe(name)), BENCH_BAND[1])
        f, S = a[:, 0], a[:, 1] ** 2
        C, G = yim / (2 * math.pi * 1e6), yre
        if not (C > 0 and G > 0):
            raise SystemExit('FAIL noise/%s: the node has no positive C and G (C %.3g F, G %.3g S): not a held or '
                             'self-biased node' % (name, C, G))
        cache[name] = dict(C=C, G=G, f=f, S=S, vop=vop)
    c = cache[name]
    tau = c['C'] / c['G']
    tstop = nt * math.ceil((20 + BENCH_TAUS * frac) * tau / nt)
    if 'kit' not in c:
        # the band the bench resolves: from 1/T (T the transient's length: the element's 1/f octaves
        # reach it, and nothing slower is in a run) to the Nyquist frequency of its white samples,
        # 1/(2 NT).  The kit's spectrum of a cell-sized node keeps a tail to 10 THz (the thermal noise
        # of the body and gate resistance networks through the junction and overlap capacitances),
        # which no bench resolves and the model does not inject, and a decision node's flicker runs
        # on below 1/T: the kit's integral over 1 kHz-10 THz is printed beside, not judged
        f, S = c['f'], c['S']
        fa, fb = 1 / tstop, 1 / (2 * nt)
        mb = (f > fa) & (f < fb)
        edge = lambda x: float(np.exp(np.interp(np.log(x), np.log(f), np.log(S))))  # noqa: E731
        fe, Se = np.concatenate([[fa], f[mb], [fb]]), np.concatenate([[edge(fa)], S[mb], [edge(fb)]])
        c.update(kit=float(np.trapezoid(Se, fe)), kit_all=float(np.trapezoid(S, f)), band=(fa, fb),
                 kit_nt=float(np.trapezoid(S * DN.unit_density_np(f, nt) / (2 * nt), f)))
    tag = '%s_x%g' % (safe(name), scale)
    body = bench_body(spec, rd, cache, BENCH_COPIES)
    txt, n = DN.instrument('\n'.join(body), nt=nt, scale=scale, seed=SEED, tstop=tstop, cell=spec['cell'])
    nodes = ' '.join('v(%s)' % _copy(spec['node'], j) for j in range(BENCH_COPIES))
    L = header('bench node transient %s' % name) + [B.BENCH_OPTIONS, txt, '.option method=trap', '.control',
                                                     'set wr_singlescale', 'tran %g %g 0 %g' % (nt / 2, tstop, nt / 2),
                                                     'linearize ' + nodes, 'wrdata btr_%s.txt %s' % (tag, nodes),
                                                     'quit', '.endc', '.end']
    log, dt = B.run_ngspice(rd, 'btr_' + tag, '\n'.join(L) + '\n')
    d = read_arr(os.path.join(rd, 'btr_%s.txt' % tag), tstop)
    d = d[d[:, 0] <= tstop * (1 + 1e-9)]
    t = d[:, 0]
    m = t >= 20 * tau
    Lb = int(round(KTC_BATCH_TAUS * tau / uniform(t, 'noise/' + name)))
    var_b = []
    for j in range(BENCH_COPIES):
        v = d[m, 1 + j] - c['vop'][j]
        var_b += [float(np.mean(v[i * Lb:(i + 1) * Lb] ** 2)) for i in range(len(v) // Lb)]
    mean, lo, hi = interval(var_b)
    ktc = KB * (COND[BASE][1] + 273.15) / c['C']
    fn = c['G'] / (2 * math.pi * c['C'])
    return dict(name=name, kind='bench', fam=spec['fam'], node_kind=spec['kind'], cell=spec['cell'], what=spec['what'],
                gate=spec['gate'], C=c['C'], G=c['G'], tau=tau, fn=fn, nt=nt, fn_nt=fn * nt, var=mean, ktc=ktc,
                ratio=mean / c['kit'], lo=lo / c['kit'], hi=hi / c['kit'], var_ktc=mean / ktc, kit_ktc=c['kit'] / ktc,
                kit_nt_ktc=c['kit_nt'] / ktc, kit_all_ktc=c['kit_all'] / ktc, band=c['band'], scale=scale, tran_s=dt,
                batches=len(var_b), tstop=tstop,
                ok=judge(mean / c['kit'], lo / c['kit'], hi / c['kit']))


# --- 8. the release: what a held node keeps when its switch opens (issue 39)
# acmira__srampuf_1's Q held by its clear nfet (VSW 0, as the srampuf and fresh benches
# hold it), CLR falling in 50 ps as in the bench, Q floating, CLR rising again: RELEASE
# periods in one transient of BENCH_COPIES copies, the sample times the bench's (NT, and
# NT_HELD in a window from HOLD_PRE before each release to HOLD_POST after it).  Sampled:
# V(Q) at the end of each float (held: at the end of each hold), around its mean over the
# periods (the clear's charge injection is the same every time).  The switch opening
# conserves the node's charge: the sampled variance is the held one times C_on/C_off (C of
# Q with CLR high and low, .ac).  Judged: sampled / (held C_on/C_off) within 25 %, 95 %
# interval (over batches of RELEASE_BATCH periods a copy) within +-10 %, x10/x0.5 controls
# on the sampled variance against the held one of the unscaled run.  The held variance itself
# is checked against the kit in section 6 (srampuf_q_g1.8).
RELEASE = dict(name='release_srampuf_q', fam='srampuf', cell='acmira__srampuf_1', hold=400e-12, edge=50e-12,
               float=100e-12, periods=100, batch=25)


def release_point(rd, scale, cache, held_ref=None, frac=1.0):
    R_ = RELEASE
    name = R_['name']
    cell = R_['cell']
    per = R_['hold'] + 2 * R_['edge'] + R_['float']
    nper = max(2 * R_['batch'], int(round(R_['periods'] * frac)))
    txt, ports = B.tb_subckt(B.pex_path(cell), cell, extra=('Q', 'QB'))
    def body(clr):
        b = [txt, 'Vp vp 0 %g' % VDD, clr]
        for j in range(BENCH_COPIES):
            b.append(B.inst('c%d' % j, cell, ports, dict(_PW, VSW='0', Y='y%d' % j, CLR='clr', Q='q%d' % j, QB='qb%d' % j)))
            b.append('Cy%d y%d 0 1f' % (j, j))
        return b
    if 'c_' + name not in cache:
        cs = []
        for v in (VDD, 0.0):
            L = header('release C %g' % v) + [B.BENCH_OPTIONS] + body('Vclr clr 0 %g' % v) + [
                'Iac 0 q0 dc 0 ac 1', '.control', 'op', 'ac lin 1 1e6 1e6', 'let yim = imag(1/v(q0))', 'echo YIM $&yim',
                'quit', '.endc', '.end']
            log, _ = B.run_ngspice(rd, 'relc_%g' % v, '\n'.join(L) + '\n')
            m = re.search(r'^YIM\s+(\S+)', log, re.M)
            if not m:
                raise SystemExit('FAIL noise/%s: no .ac result (%s)' % (name, rd))
            cs.append(float(m.group(1)) / (2 * math.pi * 1e6))
        cache['c_' + name] = cs
    c_on, c_off = cache['c_' + name]
    clr = 'Vclr clr 0 PULSE(%g 0 %g %g %g %g %g)' % (VDD, R_['hold'], R_['edge'], R_['edge'], R_['float'], per)
    tstop = nper * per
    fine = BN.window(R_['fam'], (R_['hold'], R_['hold'] + R_['edge'], per))
    nt = BN.NT[R_['fam']]
    txtn, n = DN.instrument('\n'.join(body(clr)), nt=nt, scale=scale, seed=SEED, tstop=tstop, cell=cell, fine=fine)
    nodes = ' '.join('v(q%d)' % j for j in range(BENCH_COPIES))
    tag = '%s_x%g' % (name, scale)
    L = header('release %s' % name) + [B.BENCH_OPTIONS, txtn, '.option method=trap', '.control', 'set wr_singlescale',
                                       'tran %g %g' % (fine[0] / 2, tstop), 'wrdata rel_%s.txt %s' % (tag, nodes),
                                       'quit', '.endc', '.end']
    log, dt = B.run_ngspice(rd, 'rel_' + tag, '\n'.join(L) + '\n')
    d = read_arr(os.path.join(rd, 'rel_%s.txt' % tag), tstop)
    t = d[:, 0]
    th = np.array([k * per + R_['hold'] - 2e-12 for k in range(nper)])
    # the end of the float: just before CLR starts to rise again (the PULSE's rise at hold + edge + float)
    ts = np.array([k * per + R_['hold'] + R_['edge'] + R_['float'] - 2e-12 for k in range(nper)])
    S = np.array([[np.interp(x, t, d[:, 1 + j]) for x in ts[1:]] for j in range(BENCH_COPIES)])
    H = np.array([[np.interp(x, t, d[:, 1 + j]) for x in th[1:]] for j in range(BENCH_COPIES)])
    S -= S.mean(axis=1, keepdims=True)
    H -= H.mean(axis=1, keepdims=True)
    nb = S.shape[1] // R_['batch']
    vs = [float(np.mean(S[j, i * R_['batch']:(i + 1) * R_['batch']] ** 2)) for j in range(BENCH_COPIES) for i in range(nb)]
    vh = [float(np.mean(H[j, i * R_['batch']:(i + 1) * R_['batch']] ** 2)) for j in range(BENCH_COPIES) for i in range(nb)]
    held = float(np.mean(vh)) if held_ref is None else held_ref
    ref = held * c_on / c_off
    mean, lo, hi = interval([v / ref for v in vs])
    ktc = KB * (COND[BASE][1] + 273.15) / c_off
    return dict(name=name, kind='release', cell=cell, C_on=c_on, C_off=c_off, held=held, sampled=float(np.mean(vs)),
                ratio=mean, lo=lo, hi=hi, sampled_ktc=float(np.mean(vs)) / ktc, batches=len(vs), nt=nt, ntf=fine[0], scale=scale, tran_s=dt,
                shift=float(np.mean([np.interp(x, t, d[:, 1]) for x in ts[1:]]) - np.mean([np.interp(x, t, d[:, 1]) for x in th[1:]])),
                ok=judge(mean, lo, hi))


def fmt_release(r):
    return ('%s: Q held by its clear nfet, CLR falling in %g ps, floating %g ps (NT %g ps, NT_HELD %g ps in the window): '
            'held variance %.3g V^2, sampled %.3g V^2 (%.3f kT/C_off), C_on %.2f fF, C_off %.2f fF, mean shift at the '
            'release %.1f mV; sampled / (held C_on/C_off) %.3f (95 %% %.3f-%.3f, %d batches); transient %.0f s' % (
                r['cell'], RELEASE['edge'] * 1e12, RELEASE['float'] * 1e12, r['nt'] * 1e12, r['ntf'] * 1e12, r['held'],
                r['sampled'], r['sampled_ktc'], r['C_on'] * 1e15, r['C_off'] * 1e15, r['shift'] * 1e3, r['ratio'], r['lo'],
                r['hi'], r['batches'], r['tran_s']))


# ---------------------------------------------------------------- output
def fmt_unit(r):
    return ('%s: periodogram/unit_density_np %.3f (95 %% %.3f-%.3f, %d segments) over %.3g-%.3g GHz' % (
        r['what'], r['ratio'], r['lo'], r['hi'], r['segments'], r['band'][0] / 1e9, r['band'][1] / 1e9))


def fmt_element(r):
    e = r['point']
    s = ['%s w=%g at Id %.3g A, Vds %.3g V, %g C, NT %g ps (twin white %.3g A^2/Hz, flicker at f0 %.3g A^2/Hz)' % (
        e['typ'].split('__')[1], e['w'], r['id'], r['vds'], e['temp'], e['nt'] * 1e12, r['sw'], r['sf'])]
    for bn, b in r['bands'].items():
        s.append('%s band %.3g-%.3g GHz (flicker %.0f %% of the target): %.3f (95 %% %.3f-%.3f, %d segments)' % (
            bn, b['band'][0] / 1e9, b['band'][1] / 1e9, 100 * b['flicker_share'], b['ratio'], b['lo'], b['hi'], b['segments']))
    return '; '.join(s)


def fmt_dev(r, j):
    ch = [d for d in r['devices'] if d['checked']]
    worst = max(ch, key=lambda d: abs(math.log(d['twin_white'] / d['white'])))
    return ('%s at %s: %d devices (%d checked), summed white density twin/kit %.3f; checked devices %.3f-%.3f '
            '(worst %s %s, kit %.3g A^2/Hz)%s' % (
                r['cell'] if r['cell'] != '-' else r['name'], r['cond'], len(r['devices']), j['nchecked'], j['ratio'],
                j['rmin'], j['rmax'], worst['name'], worst['model'].split('__')[1], worst['white'],
                '' if not j['bad'] else '; outside 25 %%: %s' % ', '.join(
                    '%s %.2f' % (d['name'], d['twin_white'] / d['white']) for d in j['bad'])))


def fmt_node(r):
    return ('%s Y at the trip point: band %.2g-%.2g GHz, .noise %.3g V^2/Hz at %.2g GHz, injected/.noise '
            '%.3f (95 %% %.3f-%.3f, %d segments), transient %.0f s' % (
                INV_CELL, NODE['band'][0] / 1e9, NODE['band'][1] / 1e9, r['noise_mid'], r['fmid'] / 1e9, r['ratio'],
                r['lo'], r['hi'], r['segments'], r['tran_s']))


def fmt_ktc(r):
    return ('%s at Vds=0, gate %.2f V: C %.2f fF, tau %.0f ps, NT %g ps, var %.4g V^2 = %.3f kT/C; kit .noise integrated '
            '%.3f kT/C (x sinc^4(f NT) %.3f, ngspice onoise_total %.3f); var/kit %.3f (95 %% %.3f-%.3f, %d batches); '
            'transient %.0f s' % (r['typ'], r['gate'], r['C'] * 1e15, r['tau'] * 1e12, r['nt'] * 1e12, r['var'], r['var_ktc'],
                                  r['kit_ktc'], r['kit_nt_ktc'], r['kit_total_ktc'], r['ratio'], r['lo'], r['hi'],
                                  r['batches'], r['tran_s']))


def fmt_bench(r):
    return ('%s %s node, %s: C %.2f fF, G %.3g uS, tau %.1f ps, f_n %.2f GHz; NT %g ps (f_n NT %.3f); var %.4g V^2 = '
            '%.3f kT/C; kit .noise %.3g MHz-%.0f GHz (1/T to 1/(2 NT)) %.3f kT/C (1 kHz-10 THz %.3f, x sinc^4(f NT) %.3f); '
            'var/kit %.3f (95 %% %.3f-%.3f, %d batches); transient %.0f s' % (
                r['cell'], r['node_kind'], r['what'] + ('' if r['gate'] is None else ', gate %.2f V' % r['gate']),
                r['C'] * 1e15, r['G'] * 1e6, r['tau'] * 1e12, r['fn'] / 1e9, r['nt'] * 1e12, r['fn_nt'],
                r['var'], r['var_ktc'], r['band'][0] / 1e6, r['band'][1] / 1e9, r['kit_ktc'], r['kit_all_ktc'], r['kit_nt_ktc'], r['ratio'], r['lo'],
                r['hi'], r['batches'], r['tran_s']))


def yes(ok):
    return 'yes' if ok else '**no**'


def targets_lines(R):
    """the figures reports/targets.tsv reads from this report (one `- name: value` line each)."""
    ok = dict(R['verdicts'])
    pos = [n for n, _ in R['verdicts'] if not n.startswith('negative_control_')]
    # a ratio check counts with both its controls caught; the repeat checks compare samples
    # bit for bit and have no power control
    with_ctl = [n for n in pos if ok[n] and (n.startswith('repeat_') or (
        ok.get('negative_control_%s_x10' % n) and ok.get('negative_control_%s_x0.5' % n)))]
    full = [r for r in R.get('ktc', []) if (r['typ'].endswith('nfet_01v8') and r['gate'] >= 1.8 - 1e-9)
            or (r['typ'].endswith('pfet_01v8') and r['gate'] <= 1e-9)]
    pmid = [r for r in R.get('ktc', []) if r['typ'].endswith('pfet_01v8') and abs(r['gate'] - 0.9) < 1e-9]
    circ = [j['ratio'] for r, j in R.get('devices', []) if r['cond'] == BASE and r['name'] in ('inv_trip', 'trng_meta', 'sram_ramp')]
    L = ['## Figures for reports/targets.tsv', '']
    L.append('- checks within 25 %% with both their x10 and x0.5 controls caught: %d of %d' % (len(with_ctl), len(pos)))
    L.append('- checks failing (outside 25 %%, or a control not caught): %d%s' % (
        len(pos) - len(with_ctl), (' (' + ', '.join(n for n in pos if n not in with_ctl) + ')') if len(pos) > len(with_ctl) else ''))
    if full:
        L.append('- kT/C at full gate drive, worst deviation from the kit: %.1f %%' % max(100 * abs(r['ratio'] - 1) for r in full))
    if pmid:
        L.append('- kT/C pfet at gate 0.90 V, 95 %% interval half-width in kT/C: %.3f' % (
            (pmid[0]['hi'] - pmid[0]['lo']) / 2 * pmid[0]['kit_ktc']))
    if len(circ) == 3:
        L.append('- the three circuit points at tt 25 C, worst summed deviation from the kit: %.1f %%' % max(
            100 * abs(x - 1) for x in circ))
    bn = [n for n in pos if n.startswith('bench_')]
    if bn:
        bad = [n for n in bn if n not in with_ctl]
        L.append('- bench-node checks (section 6) failing: %d of %d%s' % (len(bad), len(bn), (' (' + ', '.join(bad) + ')')
                                                                          if bad else ''))
    for r in R.get('release', []):
        L.append('- release of %s Q, sampled / (held C_on/C_off): %.3f' % (r['cell'], r['ratio']))
    return L + ['']


def cost_lines(path):
    """The report lines of cost.py's log (scripts/noise/cost.py read_log); a
    log that is missing, short or garbled ends the run with FAIL noise/report."""
    import cost as COST
    try:
        return COST.read_log(open(path).read())
    except (COST.CostError, OSError) as e:
        raise SystemExit('FAIL noise/report: cost log %s: %s' % (path, e))


def report(path, R, params, cmd, secs, cost=None):
    P = params
    L = ['# Device-noise model for transients: validation', '',
         'Made from model files hash `%s` (scripts/noise/devnoise.va, devnoise.py, devnoise_params.json, validate.py; '
         'make test checks it).' % model_hash(), '',
         'Generated by `%s` (%.0f s on this machine). Element: `scripts/noise/devnoise.va` (OpenVAF -> OSDI); '
         'instrumenter and numpy twin: `scripts/noise/devnoise.py`; constants: `scripts/noise/devnoise_params.json` '
         'from `python3 scripts/noise/devnoise_fit.py`; check: `make build/noise.result`; the method: the docstring '
         'of `scripts/noise/validate.py`.' % (cmd, secs), '',
         'Every transistor gets one compiled element: a drain-current noise source whose density follows its own '
         'sensed drain current and Vds at each time point (the shot noise of the forward and reverse channel '
         'currents times factors fitted to the kit\'s BSIM4 `.noise`, plus 1/f flicker fitted at f0), driven by '
         'seeded counter-based unit noise (the same seed gives the same samples bit for bit). Every check is a '
         'ratio that passes within 25 %%; a statistical one also needs its 95 %% interval no wider than +-%d %%. '
         'Every check has a x10 and a x0.5 power control that must fail.' % (HALF_MAX * 100), '',
         'Result: %d checks (negative controls included), %d pass, %d fail%s.' % (
             len(R['verdicts']), sum(ok for _, ok in R['verdicts']), sum(not ok for _, ok in R['verdicts']),
             ': ' + ', '.join('`%s`' % n for n, ok in R['verdicts'] if not ok) if not all(ok for _, ok in R['verdicts'])
             else ''), '',
         '## 1. Unit sources and the element against its twin', '',
         '| check | what | band | ratio (95 % interval) | within 25 % |', '|---|---|---|---|---|']
    for r in R['unit']:
        L.append('| %s | %s | %.3g-%.3g GHz | %.3f (%.3f-%.3f) | %s |' % (
            r['name'], r['what'], r['band'][0] / 1e9, r['band'][1] / 1e9, r['ratio'], r['lo'], r['hi'], yes(r['ok'])))
    for r in R['element']:
        e = r['point']
        for bn, b in r['bands'].items():
            L.append('| %s (%s band) | %s w=%g, Id %.3g A, Vds %.3g V, %g C, NT %g ps; flicker %.0f %% of the target '
                     '| %.3g-%.3g GHz | %.3f (%.3f-%.3f) | %s |' % (
                         r['name'], bn, e['typ'].split('__')[1], e['w'], r['id'], r['vds'], e['temp'], e['nt'] * 1e12,
                         100 * b['flicker_share'], b['band'][0] / 1e9, b['band'][1] / 1e9, b['ratio'], b['lo'], b['hi'],
                         yes(b['ok'])))
    L += ['', 'Unit white: a card with every fit constant 0 gives S = q Id at Vds >> UT; target '
          '`S unit_density_np(f, NT)/(2 NT)` = S sinc^4(f NT). Unit 1/f: white off, S_fl(f0) = exp(kf) at every bias; '
          'target `S_fl(f0) pi f0 unit_density_np(f, NT, noct, "flicker")` (mean weighted 1/f). Element: the fitted '
          'cards at the bias of the .op, target twin white x sinc^4(f NT) + twin flicker x the octave sum. The noise '
          'current i(Vd) of 8 copies (device ids 0-7), linearized to a uniform grid of NT/10 (NT/2 for the unit 1/f '
          'run), Welch with Hann window and linear detrend; the interval is a t-interval over the segments.', '',
          '## 2. Repeatability', '', '| check | result | verdict |', '|---|---|---|']
    for r in R['repeat']:
        L.append('| %s | %s | %s |' % (r['name'], r['what'], 'PASS' if r['ok'] else '**FAIL**'))
    L += ['', '## 3. Device points: the twin at the .op bias against the kit\'s `.noise` of the same device', '',
          'Bias of every transistor from the `.op` of the instrumented circuit (the element injects nothing in an '
          '.op); the kit\'s density from `.noise` of the same device alone at that bias, split into white + '
          'f^-EF flicker + f^2 body parts (%d points a decade, %g-%g Hz). Summed white density and every checked '
          'device (|Id| >= %g A or >= %d %% of the point\'s largest density) within 25 %%. The last two columns: '
          'the twin\'s whole density (white + flicker) summed over the point against the kit\'s whole spectrum, '
          'band means (information, not judged).' % (DEV_FREQ_DEC[0], DEV_FREQ_DEC[1], DEV_FREQ_DEC[2], ID_MIN,
                                                      DEV_SHARE * 100), '',
          '| point | condition | bias | summed white twin/kit | checked devices min-max | outside 25 % | within 25 % | '
          'whole 0.1-1 GHz | whole 1-3.2 GHz |', '|---|---|---|---|---|---|---|---|---|']
    for r, j in R['devices']:
        L.append('| %s | %s | %s | %.3f | %.3f-%.3f | %s | %s | %.2f | %.2f |' % (
            r['name'], r['cond'], r['bias'], j['ratio'], j['rmin'], j['rmax'],
            ', '.join('%s %.2f' % (d['name'], d['twin_white'] / d['white']) for d in j['bad']) or 'none',
            yes(j['ok']), r['band']['1e+08-1e+09'], r['band']['1e+09-3.2e+09']))
    for r in R['devices_missing']:
        L.append('| %s | %s | - | - | - | %s | **no** | - | - |' % (r['name'], r['cond'], r['why']))
    L += ['', '<details><summary>every device</summary>', '',
          '| point | condition | device | type, W | Vgs, Vds, Vbs (V, terminals) | BSIM4 inner Vds (V) | Id (A) | kit white '
          '(A^2/Hz) | twin/kit | checked | flicker at f0 twin/kit |', '|---|---|---|---|---|---|---|---|---|---|---|']
    for r, j in R['devices']:
        for d in r['devices']:
            L.append('| %s | %s | %s | %s %g | %.4g, %.4g, %.4g | %.4g | %.3g | %.3g | %.3g | %s | %s |' % (
                r['name'], r['cond'], d['name'], d['model'].split('__')[1], d['w'], d['vgs'], d['vds'], d['vbs'],
                d['vds_inner'], d['id'], d['white'], d['twin_white'] / d['white'], 'yes' if d['checked'] else 'no (off)',
                '%.2f' % d['fl_ratio'] if d['fl_ratio'] == d['fl_ratio'] else '-'))
    L += ['', '</details>', '']
    nd = R['node']
    L += ['## 4. Node density: transient periodogram against `.noise` of the circuit', '',
          '| node | band | `.noise` at band centre (V^2/Hz) | injected (V^2/Hz) | injected/.noise (95 % interval) | '
          'within 25 % |', '|---|---|---|---|---|---|',
          '| %s Y at the trip point | %.2g-%.2g GHz | %.3g | %.3g | %.3f (%.3f-%.3f) | %s |' % (
              INV_CELL, NODE['band'][0] / 1e9, NODE['band'][1] / 1e9, nd['noise_mid'], nd['inj_mid'], nd['ratio'],
              nd['lo'], nd['hi'], yes(nd['ok'])), '',
          '%d copies of the inverter in one transient (NT %g ps, %g ns), Welch with Hann window and %g ns segments; '
          'the interval is a t-interval over the %d segments. The extracted wiring resistors are noiseless in '
          '`.noise` (the model gives noise to transistors only). The unit source\'s own shape, sinc^4(f NT), is %.3f '
          'on average over the band (not divided out).' % (
              NODE['copies'], NODE['nt'] * 1e12, NODE['tstop'] * 1e9, NODE['seg'] * 1e9, nd['segments'],
              nd['unit_shape']), '',
          '## 5. Integrated noise of a 100 fF node held at a rail (kT/C)', '',
          '| node | C (fF) | tau (ps) | NT (ps) | variance / (kT/C) | kit `.noise` integrated / (kT/C) | same x '
          'sinc^4(f NT) | variance / kit (95 % interval) | within 25 % |', '|---|---|---|---|---|---|---|---|---|']
    for r in R['ktc']:
        L.append('| %s, Vds = 0, gate %.2f V | %.2f | %.0f | %g | %.3f | %.3f | %.3f | %.3f (%.3f-%.3f) | %s |' % (
            r['typ'], r['gate'], r['C'] * 1e15, r['tau'] * 1e12, r['nt'] * 1e12, r['var_ktc'], r['kit_ktc'], r['kit_nt_ktc'],
            r['ratio'], r['lo'], r['hi'], yes(r['ok'])))
    L += ['', '%d copies a node in one transient (NT = tau/%d, one significant digit down, or the 10 ps a bench uses '
          'where the row says so; %d node time constants '
          'after 20 of settling), variance '
          'around the .op value in batches of %d time constants, t-interval over the batches. The kit\'s `.noise` of '
          'the node (input Vg with ac 1) integrated over 1 kHz-10 THz (trapezoid rule on 40 points a decade); the '
          'column "x sinc^4(f NT)" weights it with the unit source\'s shape (what an ideal element of this NT '
          'delivers; not judged). C from an .ac admittance at 1 MHz (the device\'s own capacitance included).' % (
              KTC_COPIES, KTC_NT_TAU, KTC_TAUS, KTC_BATCH_TAUS), '',
          '## 6. The benches\' own nodes at their own sample times', '',
          'Every noisy bench (scripts/noise/benchnoise.py) holds its sample time NT, and a finer one NT_HELD in a window '
          'around each release of a node held through a switch. The checks that justify them: each bench\'s switch-held '
          'node (its clear, precharge or enable device, or the arbiter\'s transmission gate), gate at the rail and at '
          'mid-rail, at NT_HELD (NT where the bench has no window), and its decision node at its trip point, at NT; '
          'variance of the node (%d copies, %d node time constants after 20 of settling, batches of %d) against the kit\'s '
          '`.noise` of the same node integrated over the band a run resolves, from 1/T (T the transient\'s length; the '
          'element\'s 1/f octaves reach it, nothing slower is in a run) to the Nyquist frequency of its samples, 1/(2 NT) '
          '(wiring resistors noiseless). The kit\'s spectrum of a cell-sized node keeps a tail to 10 THz (the thermal '
          'noise of the body and gate resistance networks through the junction and overlap capacitances), which no '
          'bench resolves and the model does not inject, and a decision node\'s flicker runs on below 1/T: the '
          'integral over %g Hz-10 THz is printed beside, not judged. f_n = G/(2 pi C) from an .ac at 1 MHz; "x sinc^4" is the kit\'s variance weighted by the '
          'unit source\'s shape (what an ideal element of that NT gives; not judged).' % (
              BENCH_COPIES, BENCH_TAUS, KTC_BATCH_TAUS, BENCH_BAND[0]), '',
          '| bench | node | gate (V) | C (fF) | tau (ps) | f_n (GHz) | NT (ps) | f_n NT | variance / (kT/C) | kit 1/T-1/(2 NT) '
          '/ (kT/C) | kit 1 kHz-10 THz / (kT/C) | kit x sinc^4 / (kT/C) | variance / kit (95 % interval) | within 25 % |',
          '|---|---|---|---|---|---|---|---|---|---|---|---|---|---|']
    for r in R.get('bench', []):
        L.append('| %s | %s %s: %s | %s | %.2f | %.1f | %.2f | %g | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f (%.3f-%.3f) | %s |' % (
            r['fam'], r['cell'], r['node_kind'], r['what'], '-' if r['gate'] is None else '%.2f' % r['gate'],
            r['C'] * 1e15, r['tau'] * 1e12, r['fn'] / 1e9, r['nt'] * 1e12, r['fn_nt'], r['var_ktc'], r['kit_ktc'],
            r['kit_all_ktc'], r['kit_nt_ktc'], r['ratio'], r['lo'], r['hi'], yes(r['ok'])))
    L += ['', 'Sample times of the benches (benchnoise.py): ' + ', '.join(
              '%s NT %g ps%s' % (k, v * 1e12, ', NT_HELD %g ps' % (BN.NT_HELD[k] * 1e12) if k in BN.NT_HELD else '')
              for k, v in sorted(BN.NT.items())) + '; the window opens %g ns before a release starts and closes %g ns '
          'after it ends.' % (BN.HOLD_PRE * 1e9, BN.HOLD_POST * 1e9), '',
          '## 7. The release of a held node', '',
          '| check | held variance (V^2) | sampled (V^2) | C_on / C_off (fF) | sampled / (held C_on/C_off) (95 % interval) | '
          'within 25 % |', '|---|---|---|---|---|---|']
    for r in R.get('release', []):
        L.append('| %s | %.3g | %.3g | %.2f / %.2f | %.3f (%.3f-%.3f) | %s |' % (
            r['name'], r['held'], r['sampled'], r['C_on'] * 1e15, r['C_off'] * 1e15, r['ratio'], r['lo'], r['hi'],
            yes(r['ok'])))
    L += ['', '%s: %d copies of acmira__srampuf_1 with VSW 0, CLR high %g ps, falling in %g ps as in the srampuf bench, '
          'low %g ps (Q floats), rising again; %d periods, the sample times of the srampuf bench (NT, and NT_HELD in the '
          'window around each release). Held: V(Q) just before CLR falls; sampled: just before it rises again; each '
          'around its mean over the periods (the clear\'s charge injection is the same every time). The opening '
          'conserves the node\'s charge, so the sampled variance should be the held one times C_on/C_off (C of Q with '
          'CLR high and low, .ac at 1 MHz); the interval is a t-interval over batches of %d periods a copy; the held '
          'variance itself is checked against the kit in section 6.' % (
              RELEASE['name'], BENCH_COPIES, RELEASE['hold'] * 1e12, RELEASE['edge'] * 1e12, RELEASE['float'] * 1e12,
              RELEASE['periods'], RELEASE['batch']), '',
          '## Negative controls: the same checks with the injected power x10 and x0.5', '',
          '| check | power | ratio | verdict |', '|---|---|---|---|']
    for r in R['negative']:
        if not r['name'].startswith('devices_'):
            L.append('| %s | x%g | %s | %s |' % (r['name'], r['scale'], r['ratio_txt'],
                                                 'caught (FAIL)' if r['caught'] else '**not caught**'))
    for sc in NEG_SCALES:
        dv = [r for r in R['negative'] if r['name'].startswith('devices_') and r['scale'] == sc]
        if dv:
            v = [float(r['ratio_txt']) for r in dv]
            bad = [r['name'] for r in dv if not r['caught']]
            L.append('| devices, every point and condition (%d) | x%g | %.3f-%.3f | %s |' % (
                len(dv), sc, min(v), max(v), 'caught (FAIL) in all' if not bad else '**not caught**: ' + ', '.join(bad)))
    L += ['', '## Fit of the model to the kit (devnoise_fit.py)', '',
          '| device | points | white: rms log error | model/kit 5 %-95 % | saturation (Vds >= 0.2) min-max | '
          'Vds = 1 mV min-max | flicker f0 | flicker points, rms log error |', '|---|---|---|---|---|---|---|---|']
    for typ, ds in sorted(P.items()):
        for d in ds:
            f, p = d.get('fit', {}), d['params']
            g = lambda k, fmt='%.2f': fmt % f[k] if k in f else '-'  # noqa: E731
            L.append('| %s w=%g l=%g | %s | %s | %s-%s | %s-%s | %s-%s | %g Hz | %s, %s |' % (
                typ, p['w_fit'], p['l_fit'], g('points', '%d'), g('rms_log', '%.3f'), g('ratio_p5'), g('ratio_p95'),
                g('sat_ratio_min'), g('sat_ratio_max'), g('eq_ratio_min'), g('eq_ratio_max'), p['f0'],
                g('flicker_points', '%d'), g('flicker_rms_log')))
    L += ['', 'Constants: k = 1.380649e-23 J/K, q = 1.602176634e-19 C (SI exact); UT = kT/q at the circuit '
          'temperature. Each device is fitted at tt -40, 25 and 125 C (ln S interpolated in temperature between them) '
          'and in the ss and ff models at 25 C (the base set at that corner; a device whose ff fit misses the limits '
          'is refused at ff); between fits the model also moves with the sensed '
          'current and UT, not with a refit: section 3 checks it there.', '']
    L += targets_lines(R)
    if cost:
        L += ['## Cost in a bench', '',
              'From `python3 scripts/noise/cost.py --n 8` (make noise-report; the commit it ran on is named below); '
              'measured on an 8-core machine shared with other jobs, so the ratios matter more than the seconds.', '']
        L += cost_lines(cost) + ['']
    with open(path, 'w') as f:
        f.write('\n'.join(L))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--report', default=None)
    ap.add_argument('--json', default=None)
    ap.add_argument('--cost', default=None, help='output of cost.py to quote in the report')
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'validate'))
    ap.add_argument('--full', action='store_true', help='every point, condition and kT/C node (make noise-report)')
    ap.add_argument('--only', default=None, help='comma list of check kinds (unit,element,repeat,devices,node,ktc,bench,release)')
    ap.add_argument('--jobs', type=int, default=2, help='bench nodes run this many at a time (one ngspice each)')
    ap.add_argument('--names', default=None, help='bench: comma list of bench-node names (BENCH_NODES) to run')
    a = ap.parse_args()
    if a.cost:
        cost_lines(a.cost)   # a cost log the report cannot quote fails before the checks run
    t0 = time.time()
    params = DN.load_params()
    only = set(a.only.split(',')) if a.only else {'unit', 'element', 'repeat', 'devices', 'node', 'ktc', 'bench', 'release'}
    names = set(a.names.split(',')) if a.names else None
    fails = 0
    cache = {}
    R = dict(unit=[], element=[], repeat=[], devices=[], devices_missing=[], node=None, ktc=[], bench=[], release=[],
             negative=[],
             verdicts=[])

    def verdict(label, ok, text):
        nonlocal fails
        print('%s noise/%s: %s' % ('PASS' if ok else 'FAIL', label, text), flush=True)
        fails += not ok
        R['verdicts'].append((label, bool(ok)))

    def control(label, ratios, scale, txt=None):
        """a negative control is caught when every ratio is more than TOL off 1."""
        caught = all(abs(v - 1) > TOL for v in ratios)
        R['negative'].append(dict(name=label, scale=scale, caught=caught,
                                  ratio_txt=txt or ', '.join('%.3f' % v for v in ratios)))
        verdict('negative_control_%s_x%g' % (label, scale), caught, 'ratio %s %s' % (
            txt or ', '.join('%.3f' % v for v in ratios),
            'fails the check as it must' if caught else 'passes the check: the check cannot see this source'))

    if 'unit' in only:
        for kind in ('white', 'flicker'):
            print('[noise] unit %s source ...' % kind, flush=True)
            r = unit_check(kind, a.rundir)
            R['unit'].append(r)
            verdict(r['name'], r['ok'], fmt_unit(r))
            for s in NEG_SCALES:
                n = unit_check(kind, a.rundir, s, NEG_FRACTION)
                control(r['name'], [n['ratio']], s)
    if 'element' in only:
        for e in ELEMENT:
            if not a.full and e['name'] not in ELEMENT_TEST:
                continue
            print('[noise] element %s ...' % e['name'], flush=True)
            r = element_check(e, a.rundir)
            R['element'].append(r)
            verdict(r['name'], r['ok'], fmt_element(r))
            for s in NEG_SCALES:
                n = element_check(e, a.rundir, s, NEG_FRACTION)
                control(r['name'], [n['ratio'], n['ratio_fl']], s)
    if 'repeat' in only:
        print('[noise] repeatability ...', flush=True)
        R['repeat'] = repeat_check(a.rundir, cache) + [mismatch_check(a.rundir)]
        for r in R['repeat']:
            verdict(r['name'], r['ok'], r['what'])
    if 'devices' in only:
        for cond in (list(COND) if a.full else [BASE]):
            bias = biases(cond, a.rundir, cache)
            pts = list(POINTS) + [ktc_dev_point(k) for k in KTC if 'nt' not in k and (a.full or k['name'] in KTC_TEST)] + \
                [weak_dev_point(k, bias) for k in WEAK]
            print('[noise] devices of %d points at %s: biases, .op, kit .noise ...' % (len(pts), cond), flush=True)
            res, missing = device_points(pts, cond, a.rundir, cache)
            for m in missing:
                # a point the fits do not cover (devnoise.instrument refuses it, naming the rule) fails
                R['devices_missing'].append(m)
                verdict('devices_%s_%s' % (m['name'], cond), False, m['why'])
            for r in res:
                j = judge_devices(r, 1.0)
                R['devices'].append((r, j))
                verdict('devices_%s_%s' % (r['name'], cond), j['ok'], fmt_dev(r, j))
                for s in NEG_SCALES:
                    n = judge_devices(r, s)
                    control('devices_%s_%s' % (r['name'], cond), [n['ratio']], s)
    if 'node' in only:
        print('[noise] node_inv_trip: .noise and transient ...', flush=True)
        R['node'] = node_point(a.rundir, 1.0, cache)
        verdict('node_inv_trip', R['node']['ok'], fmt_node(R['node']))
        for s in NEG_SCALES:
            n = node_point(a.rundir, s, cache, NEG_FRACTION)
            control('node_inv_trip', [n['ratio']], s)
    if 'ktc' in only:
        for k in KTC:
            if not a.full and k['name'] not in KTC_TEST:
                continue
            print('[noise] %s: .ac, .noise and transient ...' % k['name'], flush=True)
            r = ktc_point(k, a.rundir, 1.0, cache)
            R['ktc'].append(r)
            verdict(k['name'], r['ok'], fmt_ktc(r))
            for s in NEG_SCALES:
                n = ktc_point(k, a.rundir, s, cache, NEG_FRACTION)
                control(k['name'], [n['ratio']], s)
    if 'bench' in only:
        specs = [sp for sp in BENCH_NODES if (sp['name'] in names if names else (a.full or sp['name'] in BENCH_TEST))]
        print('[noise] bench nodes (%d, %d at a time): .ac, .noise and transients ...' % (len(specs), a.jobs), flush=True)

        def bench_job(sp):
            # one run folder a worker; a check that cannot run is a FAIL line naming why, not a crash
            rd = os.path.join(a.rundir, 'bench', safe(sp['name']))
            try:
                r = bench_point(sp, rd, 1.0, cache)
                return r, [bench_point(sp, rd, sc, cache, NEG_FRACTION) for sc in NEG_SCALES], None
            except (SystemExit, Exception) as e:   # noqa: B902
                return None, None, '%s: %s' % (type(e).__name__, e)
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            done = list(ex.map(bench_job, specs))
        for sp, (r, negs, err) in zip(specs, done):
            if err:
                verdict('bench_' + sp['name'], False, 'the check did not run: %s' % err[:400])
                continue
            R['bench'].append(r)
            verdict('bench_' + sp['name'], r['ok'], fmt_bench(r))
            for sc, n in zip(NEG_SCALES, negs):
                control('bench_' + sp['name'], [n['ratio']], sc)
    if 'release' in only and (a.full or a.only):
        # the full set only (make noise-report): one run is about 10 CPU minutes
        print('[noise] %s: periodic release, transient ...' % RELEASE['name'], flush=True)
        r = release_point(a.rundir, 1.0, cache)
        R['release'] = [r]
        verdict(RELEASE['name'], r['ok'], fmt_release(r))
        for sc in NEG_SCALES:
            n = release_point(a.rundir, sc, cache, held_ref=r['held'], frac=NEG_FRACTION)
            control(RELEASE['name'], [n['ratio']], sc)
    # the committed report must come from the current model files; a copy naming
    # another hash must be refused (negative control)
    rep = os.path.join(REPO, 'reports', 'noise_model.md')
    if not a.report:
        ok, msg = report_current(rep, model_hash())
        verdict('report_current', ok, msg)
        if os.path.isfile(rep):
            bad = os.path.join(a.rundir, 'stale_report.md')
            os.makedirs(a.rundir, exist_ok=True)
            with open(bad, 'w') as f:
                f.write(re.sub(r'model files hash `[0-9a-f]+`', 'model files hash `0000000000000000`', open(rep).read()))
            ok2, _ = report_current(bad, model_hash())
            verdict('negative_control_stale_report', not ok2,
                    'a report naming another hash is refused' if not ok2 else 'a stale report passed')
    secs = time.time() - t0
    if a.report:
        if not (a.full and a.only is None):
            raise SystemExit('FAIL noise/report: the report is made by a --full run of every check')
        report(a.report, R, params, 'python3 scripts/noise/validate.py --full --report %s%s' % (
            os.path.relpath(a.report, REPO), ' --cost %s' % a.cost if a.cost else ''), secs, a.cost)
    if a.json:
        with open(a.json, 'w') as f:
            json.dump(R, f, indent=1, default=str)
    print('  note: noise validation %.0f s, %d failed' % (secs, fails))
    return 0


if __name__ == '__main__':
    sys.exit(B.guard('noise/run', main))
