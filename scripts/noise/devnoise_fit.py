#!/usr/bin/env python3
"""Fit the constants of the transient device-noise model (scripts/noise/devnoise.py)
to the kit's own `.noise` analysis (issue 18 part 1; issue 24 part 2: every drawn device).

Devices: every (model, w, l) of a transistor in the extracted netlists of our
cells (--from-pex, default build/cells/*/*.pex.spice; no match is a FAIL), one
fit each: the lead's devnoise.instrument() takes the entry of the same model
with l within 0.005 um and w within 0.5 % of w_fit and refuses any other
device, so the run FAILs naming every drawn device that has no entry of its
own (w and l equal to w_fit and l_fit) in the written file.  --only
model:w:l[,model:w:l] fits a subset and merges it into the existing file;
--jobs N runs N devices at a time (one ngspice process each, numpy on one
thread).  --check fits nothing: it checks the existing file against the
netlists and the limits below (make test).

For each device one ngspice process (combined models, section tt, 25 C; the
instance inside the kit's subcircuit is m.x1.m<model> for every model and
bin, read back before the sweep) sweeps Vgs 0..1.8 V (0.1 V; to 2.4 V at
Vsb = 0), Vds {1e-6, 1e-5, 1e-4, 1e-3, 0.02 .. 1.8} V and Vsb {0, 0.6, 1.2} V.  At each point the drain
current noise density is read from `.noise` of a bench whose drain is held by
a voltage source and whose drain current is turned into a voltage by a
noiseless CCVS (H, 1 MOhm), at 1e5, 1e6, 1e7, 1e8, 3.16e8, 1e9, 3.16e9 and
1e10 Hz.
Each spectrum is split into
  S(f) = A + B f^-EF + C (f/1e10)^2
(EF read from the device's own model card with showmod: 0.84 nfet_01v8, 1.2
nfet_01v8_lvt, 1.0 pfet_01v8, 0.88 pfet_01v8_hvt; the f^2 part is the
body-resistance network, rbodymod=1, coupling through the junction
capacitances).  A is the white channel noise, B f^-EF the flicker noise.

The white model (numpy: white_density_np below; it is devnoise.py's form with
one more coefficient c2 in ce):
  vte = UT (1 + a sqrt(|Id|/I0) + a2 |Id|/I0),  I0 = exp(li0) W/L
  I_F = |Id| / (1 - exp(-|Vds|/vte)),  I_R = I_F - |Id|,  IC = I_F/I0
  S_white = q (I_F + I_R) y(IC) (ce + (1 - ce) |Id|/I_F)
  y(IC) = exp(p0 + p1 x + p2 x^2 + p3 x^3 + p4 x^4),  ce = exp(c0 + c1 x + c2 x^2),
  x = log10(IC) clipped to [-4, 3]
In weak inversion with y = ce = 1 this is 2q(I_F + I_R) (shot noise of the
forward and reverse currents; 4kT g_ds0 at Vds = 0); y carries what the kit's
BSIM4 thermal-noise model (tnoimod=1) adds on top, ce the share at Vds -> 0.
Id is the channel current, @m.x1.m<model>[id] (the drain terminal current
also carries the drain junction's gmin current, 1 pA a volt: at Vds = 1e-5 V
that is most of a long pfet's current at Vsb = 1.2 V).  Because vte follows
|Id|, the model at Vds = 1 mV and at Vds -> 0 differ; the kit does not (its
S/(4kT Id/Vds) at 1e-6 V is within FLAT_TOL of its value at 1 mV, checked for
every device, else FAIL): the equilibrium (kT/C) points are all of Vds = 1e-6,
1e-5, 1e-4 and 1e-3 V (1e-6 V stands for Vds -> 0: the model is there within
about 1 % of its limit).

Fitted points: |Id| > 0.1 nA, and every point with Vds <= 1 mV and Vgs >= 1.2 V,
also those above the rail (Vsb = 0, Vgs 1.9-2.4 V: up to 1.5-1.8x the current at
1.8 V, which the corners reach; fitted so that the model does not extrapolate
in current).  Cost: mean of log(model/A)^2 over them, plus PEN times the mean
squared excess of log(model/A) beyond the limits drawn in by a margin (M_EQ,
M_SAT), on the points within the rails (Vgs <= 1.8 V):
  equilibrium, strong inversion (Vds <= 1 mV, Vgs >= 1.2 V, every Vsb): model/kit within 0.90-1.10
  saturation (Vds >= 0.2 V, |Id| > 1 nA, every Vgs and Vsb):            model/kit within 0.75-1.25
(the figures above the rail are recorded, over_ratio_min/max, not limited).
Nelder-Mead (6 rounds of 2500 steps each stage): first the plain least
squares from the fixed start P_START, then the penalised cost from that
result and from the fixed start P_WIDE (constants a development run of this
fit found for pfet_01v8 w=1.07 l=0.15: the large-vte region in which the
wider pfets meet the saturation limit); the lower penalised cost wins.  No random draw: same sweep, same constants.

The saturation Vds term (issue 39): where that fit misses the limits, the fit is
run again with two more constants, S_white times (1 + |Vds|/0.1 V)^(q0 + q1 x)
(devnoise.va lnsw, devnoise._white_one), from the first fit with q0 = q1 = 0 and
from the same starts; it is kept when its penalised cost is lower (the entry's
fit.vds_term records both figures).  Every other fit has no q0/q1 (0).  Each fit
also records vsb_spread: the largest ratio of the kit's white density between
two body biases at the same |Id| and |Vds| on the saturation points (log-log
interpolation along each Vsb's Vgs sweep).  The model sees |Id| and |Vds| only:
where vsb_spread exceeds 1.25/0.75, no density of |Id| and |Vds| meets the
saturation limit, and the <corner>_unfitted note says so.

Flicker at f0 (1 GHz for EF < 1, else 10 MHz), fitted on the points where it
is at least 2 % of the white part at f0, if they are at least 8 at 4 or more
values of V (else, as in the long and the hvt devices, on the points where it
is at least 2 % of the white part at 100 kHz, with the same minimum; the
entry records which):
  ln S_fl(f0) = kf + af ln|Id| + bf ln V + cf lc^2 + df lc ln V,
  V = max(|Vds|, 10 mV), lc = ln|Id| clipped to the fitted range (outside it
  the density goes as Id^2 below and Id above),
injected as S_fl(f0) f0 / f (trnoise alpha = 1).

Self-check after fitting (and --check): every drawn device has its entry,
every entry has every constant, and its recorded figures are within the limits
above (saturation, equilibrium strong inversion) with the flicker minimum (8
points at 4 values of V); else one FAIL line naming the device and the
figure, exit 1.

Writes scripts/noise/devnoise_params.json.  About 20-60 s a device, 25
CPU-minutes for the 38 drawn devices (6 min with --jobs 4).
Usage: python3 scripts/noise/devnoise_fit.py [--jobs N] [--only model:w:l,...]
                                             [--from-pex GLOB] [--out FILE] [--check]
"""
import argparse
import glob
import json
import os
import re
import sys
import time

for _v in ('OMP_NUM_THREADS', 'OPENBLAS_NUM_THREADS', 'MKL_NUM_THREADS'):
    os.environ.setdefault(_v, '1')   # one core per fitting process (--jobs counts the cores)
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'py'))
import devnoise as DN  # noqa: E402
from acmira import sim  # noqa: E402

PREFIX = 'sky130_fd_pr__'
VGS = [round(0.1 * i, 2) for i in range(0, 19)]
# Vsb = 0 also above the rail, up to 1.5-1.8x the current at 1.8 V: the drive the corners
# reach (ff, -40 C, 1.98 V: nfet_01v8 1.64x, nfet_01v8_lvt 1.55x, pfet_01v8_hvt 1.53x,
# pfet_01v8 1.39x of tt, 25 C, 1.8 V).  These points are fitted (least squares) so that the
# model does not extrapolate in current, but are outside the limits (not a bias of our cells)
VGS_OVER = [1.9, 2.0, 2.1, 2.2, 2.3, 2.4]
VDS = [1e-6, 1e-5, 1e-4, 0.001, 0.02, 0.05, 0.1, 0.2, 0.4, 0.9, 1.8]
VSB = [0, 0.6, 1.2]
FREQ = np.array([1e5, 1e6, 1e7, 1e8, 3.16227766e8, 1e9, 3.16227766e9, 1e10])
FIDX = (0, 2, 4, 6, 7, 8, 9, 10)   # indices in `noise ... dec 2 1e5 1e10`
F_LOW = 1e5            # Hz: where a weak flicker is still resolved
C_GM, C_ID, NCOL = 5, 6, 7   # sweep row columns: gm, channel current id; the spectrum from NCOL
TEMP = 25.0
CORNER = 'tt'      # model section of the sweep (--corner: a ss or ff set at 25 C)
TEMPS = {'cold': -40.0, 'hot': 125.0}
CORNERS = ('ss', 'ff')   # the model sections fitted at 25 C besides tt
# a corner where the model form does not reach the limits for some devices (wide l=0.15 pfets at
# ff: saturation 0.70-1.45): such an entry carries '<corner>_unfitted' (why) instead of the set,
# and devnoise.instrument refuses the device at that corner
CORNERS_OPTIONAL = ('ff',)
# further starting points of a --temp fit, (name, constants): the device's own 25 C fit and
# the fits of the same model and length at this temperature (set in main before the workers fork)
EXTRA_STARTS = {}   # the other fit temperatures (C): the ends of the stability grid
FIT_KEYS = DN.WHITE_KEYS + ('c2',)
FLICKER_KEYS = ('kf', 'af', 'bf', 'cf', 'df', 'li_lo', 'li_hi', 'f0')
# the limits (issue 24 part 2) and the point sets they hold on
I_FIT = 1e-10          # A: white points fitted
I_SAT = 1e-9           # A: conducting points of the saturation limit
VDS_SAT = 0.2          # V
VDS_EQ = 0.001         # V: Vds <= this is the equilibrium (kT/C) case
VGS_EQ = 1.2           # V: strong inversion
EQ_LIM = (0.90, 1.10)
SAT_LIM = (0.75, 1.25)
MIN_FLICKER = 8        # flicker fit: points and distinct V = max(|Vds|, 10 mV) values (ln V is not
MIN_FLICKER_V = 4      # clipped in the model: fewer values leave its extrapolation to 10 mV free)
FLAT_TOL = 0.02        # the kit's S/(4kT Id/Vds), Vgs >= 1.2 V: Vds = 1e-6 V against 1 mV
# the fit: penalty weight and margins (log) inside the limits
PEN = 1000.0
M_EQ = 0.02
M_SAT = 0.03
ROUNDS, ITERS = 6, 2500
P_START = dict(li0=float(np.log(1e-6)), a=0.5, p0=0.5, p1=0.0, p2=0.0, p3=0.0, c0=0.0, c1=0.0, p4=0.0, a2=0.0, c2=0.0)
P_WIDE = dict(li0=-8.9961, a=5.0869, p0=0.2776, p1=4.0469, p2=3.6629, p3=1.0635, c0=4.4948, c1=2.9489,
              p4=0.0984, a2=1.4213, c2=0.496)
STEP = dict(li0=1, a=0.3, p0=0.3, p1=0.1, p2=0.05, p3=0.02, c0=0.2, c1=0.1, p4=0.005, a2=0.1, c2=0.02,
            q0=0.05, q1=0.02)
# the saturation Vds term (issue 39): S_white times (1 + |Vds|/VQ)^(q0 + q1 x).  Fitted only
# when the form without it misses the limits (then from that fit with q0 = q1 = 0 and from the
# starts); kept when its penalised cost is lower.  0 in every other fit
Q_KEYS = DN.Q_KEYS
for _k in Q_KEYS:
    P_START[_k] = P_WIDE[_k] = 0.0


def white_density_np(par, vds, idd, w, l, temp):
    """The white model with ce = exp(c0 + c1 x + c2 x^2) and the saturation Vds term
    (q0, q1; 0 when par has none) (devnoise._white_one, devnoise.va lnsw): A^2/Hz."""
    u = DN.ut(temp)
    i0 = np.exp(par['li0']) * w / l
    vd = np.abs(vds) + 1e-9
    idd = np.abs(idd) + 1e-18
    vte = u * (1 + par['a'] * np.sqrt(idd / i0) + par['a2'] * idd / i0)
    with np.errstate(over='ignore', divide='ignore', invalid='ignore'):
        i_f = idd / (-np.expm1(-vd / vte))
        x = np.clip(np.log(i_f / i0) / np.log(10), -4, 3)
        y = np.exp(par['p0'] + x * (par['p1'] + x * (par['p2'] + x * (par['p3'] + x * par['p4']))))
        r = idd / i_f
        ce = np.exp(par['c0'] + x * (par['c1'] + x * par['c2']))
        q = (par.get('q0', 0.0) + par.get('q1', 0.0) * x) * np.log1p(vd / DN.VQ)
        return DN.Q * i_f * (2 - r) * y * (ce + (1 - ce) * r) * np.exp(q)


PEX_GLOB = os.path.join('build', 'cells', '*', '*.pex.spice')   # relative to the repository
PEX_DEV_RE = re.compile(r'^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S*fet\S*)(.*)$', re.I)


def _num(rest, key):
    m = re.search(r'(?:^|\s)%s\s*=\s*(\S+)' % key, rest, re.I)
    return m.group(1) if m else None


def pex_devices(pattern):
    """{(model, w, l): [cells]} of every transistor in the extracted netlists matching pattern."""
    files = sorted(glob.glob(pattern))
    if not files:
        raise SystemExit('FAIL noise/fit: no extracted netlist matches %s (build the cells first)' % pattern)
    devs = {}
    for fn in files:
        cell = os.path.basename(fn).split('.')[0]
        with open(fn) as f:
            for line in f:
                m = PEX_DEV_RE.match(line.strip())
                if not m:
                    continue
                model, rest = m.groups()
                try:
                    w, l = float(_num(rest, 'w')), float(_num(rest, 'l'))
                except (TypeError, ValueError):
                    raise SystemExit('FAIL noise/fit: cell %s: device line without numeric w=/l=: %s' % (cell, line.strip()))
                for k in ('m', 'nf', 'mult'):
                    if _num(rest, k) not in (None, '1'):
                        raise SystemExit('FAIL noise/fit: cell %s: device with %s=%s (rule: the fit is per single '
                                         'device; extend the fit first): %s' % (cell, k, _num(rest, k), line.strip()))
                devs.setdefault((model, w, l), set()).add(cell)
    return {k: sorted(v) for k, v in sorted(devs.items())}


def sweep(typ, w, l, rundir):
    """rows [vgs, vds, vsb, i(Vs), gds, gm, id, onoise at FIDX ...] and the model card's EF.
    id is the channel current (i(Vs), the drain terminal current, also carries the drain
    junction's gmin current, 1 pA a volt of Vdb: at Vds = 1e-5 V that is the whole current
    of a long pfet); the kit's channel noise and the model go with id."""
    sgn = 1 if 'nfet' in typ else -1
    dev = '@m.x1.m%s' % typ
    L = ['* kit noise sweep %s w=%g l=%g' % (typ, w, l), '.lib %s %s' % (DN.LIB, CORNER), '.option temp=%g' % TEMP,
         'Vg g 0 dc 0 ac 1', 'Vd d 0 dc 0', 'Vss s 0 dc 0', 'Vs dd d 0',
         'X1 dd g s 0 %s w=%g l=%g' % (typ, w, l), 'H1 out 0 Vs 1e6', '.control',
         'op', 'showmod m.x1.m%s : ef' % typ, 'echo INST $&%s[gm]' % dev]
    pts = []
    for vsb in VSB:
        for vgs in VGS + (VGS_OVER if vsb == 0 else []):
            for vds in VDS:
                k = len(pts)
                pts.append((vgs, vds, vsb))
                # %.12g: Vsb + 1 uV must not round to Vsb
                L += ['alter Vss dc = %.12g' % (sgn * vsb), 'alter Vg dc = %.12g' % (sgn * (vsb + vgs)),
                      'alter Vd dc = %.12g' % (sgn * (vsb + vds)), 'op',
                      'echo PT %d $&i(Vs) $&%s[gds] $&%s[gm] $&%s[id]' % (k, dev, dev, dev),
                      'noise v(out) Vg dec 2 1e5 1e10', 'setplot previous', 'echo NZ %d' % k]
                L += ['print onoise_spectrum[%d]' % j for j in FIDX]
                L += ['setplot previous', 'destroy all']
    L += ['quit', '.endc', '.end']
    name = '%s_w%g_l%g' % (typ.split('__')[1], w, l)
    where = '%s w=%g l=%g' % (typ, w, l)
    out = sim.run(os.path.join(rundir, name), name, '\n'.join(L) + '\n')
    ef = re.findall(r'^\s*ef\s+(\S+)\s*$', out, re.M)
    inst = re.findall(r'^INST (\S+)', out, re.M)
    if len(ef) != 1 or sim.spice_number(ef[0]) is None:
        raise SystemExit('FAIL noise/fit: %s: the model card\'s EF not read (showmod m.x1.m%s)' % (where, typ))
    if len(inst) != 1 or sim.spice_number(inst[0]) is None:
        raise SystemExit('FAIL noise/fit: %s: instance %s not found (its gm read %s)' % (where, dev, inst))
    rows, cur = {}, None
    for line in out.splitlines():
        v = line.split()
        try:
            if v and v[0] in ('PT', 'NZ'):
                cur = int(v[1])
                rows.setdefault(cur, []).extend(float(x) for x in v[2:])
            elif v and v[0].startswith('onoise_spectrum['):
                rows[cur].append(float(v[2]))
        except (ValueError, KeyError, IndexError):
            raise SystemExit('FAIL noise/fit: %s: unreadable sweep line %r' % (where, line))
    bad = [k for k in range(len(pts)) if len(rows.get(k, [])) != NCOL - 3 + len(FIDX)]
    if bad:
        raise SystemExit('FAIL noise/fit: %s: %d sweep points without data (first %s)' % (where, len(bad), pts[bad[0]]))
    return np.array([list(pts[k]) + rows[k] for k in range(len(pts))]), float(ef[0])


def decompose(a, ef):
    """rows -> (A white, B flicker coefficient, C f^2 coefficient)."""
    S = (a[:, NCOL:NCOL + len(FIDX)] * 1e-6) ** 2          # H = 1 MOhm: V/rtHz -> A/rtHz
    X = np.vstack([np.ones(len(FREQ)), FREQ ** -ef, (FREQ / 1e10) ** 2]).T
    out = []
    for s in S:
        out.append(np.linalg.lstsq(X / s[:, None], np.ones(len(FREQ)), rcond=None)[0])
    return np.array(out)


def nelder_mead(fun, x0, step, iters):
    n = len(x0)
    P = [np.array(x0, float)] + [np.array(x0, float) + np.eye(n)[i] * step[i] for i in range(n)]
    V = [fun(x) for x in P]
    for _ in range(iters):
        o = np.argsort(V)
        P, V = [P[i] for i in o], [V[i] for i in o]
        c = np.mean(P[:-1], axis=0)
        xr = c + (c - P[-1]); fr = fun(xr)
        if fr < V[0]:
            xe = c + 2 * (c - P[-1]); fe = fun(xe)
            P[-1], V[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < V[-2]:
            P[-1], V[-1] = xr, fr
        else:
            xc = c + 0.5 * (P[-1] - c); fc = fun(xc)
            if fc < V[-1]:
                P[-1], V[-1] = xc, fc
            else:
                P = [P[0] + 0.5 * (x - P[0]) for x in P]
                V = [fun(x) for x in P]
    i = int(np.argmin(V))
    return P[i], V[i]


def point_sets(d, A):
    """(fitted, equilibrium strong inversion, saturation) point masks; the last two
    only within the rails (Vgs <= 1.8 V)."""
    vgs, vds, I = d[:, 0], d[:, 1], np.abs(d[:, C_ID])
    rail = vgs <= VGS[-1] + 1e-9
    eq_si = (vds <= VDS_EQ) & (vgs >= VGS_EQ) & (A > 0) & rail
    sel = ((I > I_FIT) | eq_si) & (A > 0)
    sat = (vds >= VDS_SAT) & (I > I_SAT) & (A > 0) & rail
    return sel, eq_si, sat


def fit_white(d, A, w, l, starts=(), keys=FIT_KEYS):
    """(constants, start name, penalised cost) of the white model; keys: the constants
    fitted (the others 0)."""
    vds, I = d[:, 1], np.abs(d[:, C_ID])
    sel, eq_si, sat = point_sets(d, A)
    v_, i_, a_ = vds[sel], I[sel], A[sel]
    e_eq, e_sat = eq_si[sel], sat[sel]
    lo_eq, hi_eq = np.log(EQ_LIM[0]) + M_EQ, np.log(EQ_LIM[1]) - M_EQ
    lo_sat, hi_sat = np.log(SAT_LIM[0]) + M_SAT, np.log(SAT_LIM[1]) - M_SAT

    def cost(p, pen):
        S = white_density_np(dict(zip(keys, p)), v_, i_, w, l, TEMP)
        if not np.all(np.isfinite(S)) or np.any(S <= 0):
            return 1e9
        e = np.log(S / a_)
        c = float(np.mean(e ** 2))
        if pen:
            h_eq = np.maximum(lo_eq - e[e_eq], 0) + np.maximum(e[e_eq] - hi_eq, 0)
            h_sat = np.maximum(lo_sat - e[e_sat], 0) + np.maximum(e[e_sat] - hi_sat, 0)
            c += pen * (float(np.mean(h_eq ** 2)) + float(np.mean(h_sat ** 2)))
        return c

    def run(p, pen):
        v = None
        for _ in range(ROUNDS):
            p, v = nelder_mead(lambda q: cost(q, pen), p, [STEP[k] for k in keys], ITERS)
        return p, v
    p_ls, _ = run([P_START[k] for k in keys], 0.0)
    best = None
    for name, p in [('least squares', p_ls), ('P_WIDE', [P_WIDE[k] for k in keys])] + [
            (n, [q.get(k, 0.0) for k in keys]) for n, q in starts]:
        p, v = run(p, PEN)
        if best is None or v < best[2]:
            best = (p, name, v)
    return {k: float(x) for k, x in zip(keys, best[0])}, best[1], float(best[2])


def limit_ranges(par, d, A, w, l):
    """(saturation min, max, equilibrium strong inversion min, max) of model/kit."""
    _, eq_si, sat = point_sets(d, A)
    r = white_density_np(par, d[:, 1], np.abs(d[:, C_ID]), w, l, TEMP) / A
    return float(r[sat].min()), float(r[sat].max()), float(r[eq_si].min()), float(r[eq_si].max())


def within(rng):
    return SAT_LIM[0] <= rng[0] and rng[1] <= SAT_LIM[1] and EQ_LIM[0] <= rng[2] and rng[3] <= EQ_LIM[1]


def same_bias_spread(d, A):
    """(ratio, Vds, |Id|): the largest ratio of the kit's white density between two body
    biases (Vsb) at the same |Id| and |Vds| on the saturation points (log-log interpolation
    in |Id| along each Vsb's Vgs sweep, 40 points over the common range).  The model sees
    only |Id| and |Vds|: where this exceeds SAT_LIM[1] / SAT_LIM[0], no white density of
    |Id| and |Vds| meets the saturation limit."""
    vgs, vds, vsb, I = d[:, 0], d[:, 1], d[:, 2], np.abs(d[:, C_ID])
    best = (1.0, float('nan'), float('nan'))
    for v in VDS:
        if v < VDS_SAT:
            continue
        cur = []
        for sb in VSB:
            k = np.where((vds == v) & (vsb == sb) & (vgs <= VGS[-1] + 1e-9) & (I > I_SAT) & (A > 0))[0]
            k = k[np.argsort(I[k])]
            if len(k) >= 2:
                cur.append((np.log(I[k]), np.log(A[k])))
        if len(cur) < 2:
            continue
        lo, hi = max(c[0].min() for c in cur), min(c[0].max() for c in cur)
        if not hi > lo:
            continue
        g = np.linspace(lo, hi, 40)
        vals = np.array([np.interp(g, *c) for c in cur])
        s = np.exp(vals.max(0) - vals.min(0))
        j = int(s.argmax())
        if s[j] > best[0]:
            best = (float(s[j]), v, float(np.exp(g[j])))
    return best


def flicker_span(vds, I, fsel):
    """(distinct V = max(|Vds|, 10 mV) values, decades of |Id|) of the selected points."""
    if not fsel.any():
        return 0, 0.0
    v = np.unique(np.round(np.maximum(vds[fsel], 0.01), 6))
    return len(v), float(np.log10(I[fsel].max() / I[fsel].min()))


def fit_flicker(d, c, A, ef):
    """(constants, points, rms log error, f0, selection, span) of the flicker density at f0."""
    vds, I = d[:, 1], np.abs(d[:, C_ID])
    f0 = 1e9 if ef < 1 else 1e7
    fl = c[:, 1] * f0 ** -ef
    how = 'f0'
    fsel = (fl > 0.02 * A) & (I > 1e-9)
    nv, dec = flicker_span(vds, I, fsel)
    if fsel.sum() < MIN_FLICKER or nv < MIN_FLICKER_V:
        # below 2 % of the white part at f0 nearly everywhere (the long decap devices): fitted
        # where it is resolved, at least 2 % of the white part at F_LOW
        how = '%g Hz' % F_LOW
        fsel = (c[:, 1] * F_LOW ** -ef > 0.02 * A) & (I > 1e-9)
        nv, dec = flicker_span(vds, I, fsel)
    if fsel.sum() < MIN_FLICKER or nv < MIN_FLICKER_V:
        return None, int(fsel.sum()), None, f0, how, (nv, dec)
    li = np.log(I[fsel])
    lo_, hi_ = float(li.min()), float(li.max())
    lc = np.clip(li, lo_, hi_)
    lv = np.log(np.maximum(vds[fsel], 0.01))
    X = np.vstack([np.ones(fsel.sum()), lc, lv, lc ** 2, lc * lv]).T
    co = np.linalg.lstsq(X, np.log(fl[fsel]), rcond=None)[0]
    frms = float(np.std(np.log(fl[fsel]) - X @ co))
    par = dict(kf=float(co[0]), af=float(co[1]), bf=float(co[2]), cf=float(co[3]), df=float(co[4]), li_lo=lo_, li_hi=hi_)
    return par, int(fsel.sum()), frms, f0, how, (nv, dec)


def fit_device(typ, w, l, rundir):
    """Sweep and fit one device: (its json entry {params, fit}, seconds)."""
    t0 = time.time()
    d, ef = sweep(typ, w, l, rundir)
    c = decompose(d, ef)
    vgs, vds, vsb, I = d[:, 0], d[:, 1], d[:, 2], np.abs(d[:, C_ID])
    A = c[:, 0]
    sel, eq_si, sat = point_sets(d, A)
    # the kit's equilibrium density does not depend on Vds <= 1 mV (so the points at 1e-6 V
    # stand for Vds -> 0); a channel current not read cleanly would show here
    k6 = np.where((vds == VDS[0]) & (vgs >= VGS_EQ))[0]
    k3 = np.array([np.where((vds == VDS_EQ) & (vgs == vgs[k]) & (vsb == vsb[k]))[0][0] for k in k6])
    flat = (A[k6] / I[k6]) / (A[k3] / I[k3]) * VDS[0] / VDS_EQ
    if not (np.all(flat > 1 - FLAT_TOL) and np.all(flat < 1 + FLAT_TOL)):
        raise SystemExit('FAIL noise/fit: %s w=%g l=%g: kit S/(4kT Id/Vds) at Vds = %g V is %.3f-%.3f of its value '
                         'at %g V (rule: flat within %g %%)' % (typ, w, l, VDS[0], flat.min(), flat.max(), VDS_EQ,
                                                                 100 * FLAT_TOL))
    par, start, pcost = fit_white(d, A, w, l, EXTRA_STARTS.get((typ, w, l), ()))
    rng0 = limit_ranges(par, d, A, w, l)
    qnote = None
    if not within(rng0):
        # the saturation Vds term, only where the form without it misses the limits
        pq, sq, cq = fit_white(d, A, w, l, [('the fit without the Vds term', par)] + list(
            EXTRA_STARTS.get((typ, w, l), ())), FIT_KEYS + Q_KEYS)
        rq = limit_ranges(pq, d, A, w, l)
        qnote = ('without the Vds term: saturation %.3f-%.3f, equilibrium %.3f-%.3f (penalised cost %.4g); with it: '
                 '%.3f-%.3f, %.3f-%.3f (%.4g)%s' % (rng0 + (pcost,) + rq + (cq, '' if cq < pcost else '; not kept')))
        if cq < pcost:
            par, start, pcost = pq, sq + ' (with the Vds term)', cq
    spread = same_bias_spread(d, A)
    fpar, fpoints, frms, f0, fhow, (fnv, fdec) = fit_flicker(d, c, A, ef)
    if fpar is None:
        raise SystemExit('FAIL noise/fit: %s w=%g l=%g: flicker not resolvable at %g Hz nor %g Hz (%d points at %d '
                         'Vds values; need %d, %d)' % (typ, w, l, f0, F_LOW, fpoints, fnv, MIN_FLICKER, MIN_FLICKER_V))
    par.update(fpar)
    par.update(f0=f0, w_fit=w, l_fit=l, ef_kit=ef)
    r = white_density_np(par, vds, I, w, l, TEMP) / A
    fitted = sel
    over = fitted & (vgs > VGS[-1] + 1e-9) & (vds >= VDS_SAT)
    sel = fitted & (vgs <= VGS[-1] + 1e-9)     # the figures below: within the rails
    rs = r[sel]
    eq = sel & (vds <= VDS_EQ)
    hi = (vds == VDS_EQ) & (vgs == 1.8) & (vsb == 0)
    kT = DN.KB * (TEMP + 273.15)
    # weak inversion: saturated, Vsb = 0, the lowest three Vgs steps that conduct (|Id| > 0.1 nA)
    on = (I > I_FIT) & (vds >= 0.2) & (vsb == 0)
    wk = on & (vgs <= vgs[on].min() + 0.25)
    i0 = np.exp(par['li0']) * w / l
    xs = np.log10(np.abs(I[fitted] / (-np.expm1(-(vds[fitted] + 1e-9) / (DN.ut(TEMP) * (
        1 + par['a'] * np.sqrt(I[fitted] / i0) + par['a2'] * I[fitted] / i0))))) / i0)
    stats = dict(points=int(sel.sum()), rms_log=float(np.sqrt(np.mean(np.log(rs) ** 2))),
                 ratio_p5=float(np.percentile(rs, 5)), ratio_p50=float(np.percentile(rs, 50)),
                 ratio_p95=float(np.percentile(rs, 95)),
                 sat_points=int(sat.sum()), sat_ratio_min=float(r[sat].min()), sat_ratio_max=float(r[sat].max()),
                 eq_ratio_min=float(r[eq].min()), eq_ratio_max=float(r[eq].max()),
                 eq_si_points=int(eq_si.sum()), eq_si_ratio_min=float(r[eq_si].min()),
                 eq_si_ratio_max=float(r[eq_si].max()),
                 eq_kit_over_4kTg_hi=float(A[hi][0] / (4 * kT * I[hi][0] / VDS_EQ)),
                 eq_kit_flat_min=float(flat.min()), eq_kit_flat_max=float(flat.max()),
                 flicker_points=fpoints, flicker_rms_log=frms, flicker_selected_at=fhow,
                 flicker_vds_values=fnv, flicker_id_decades=fdec,
                 strong_inv_sat_S_over_4kTgm=float(np.median((A / (4 * kT * d[:, C_GM]))[
                     sel & (vgs >= 1.2) & (vds >= 0.9) & (vsb == 0)])),
                 weak_inv_S_over_2qI=float(np.median((A / (2 * DN.Q * I))[wk])),
                 over_points=int(over.sum()), over_ratio_min=float(r[over].min()), over_ratio_max=float(r[over].max()),
                 over_id_max=float(I[over].max() / I[sel].max()),
                 x_fit_min=float(np.clip(xs, -4, 3).min()), x_fit_max=float(np.clip(xs, -4, 3).max()),
                 start=start, cost=pcost, vds_term=qnote, q0=par.get('q0', 0.0), q1=par.get('q1', 0.0),
                 vsb_spread=spread[0], vsb_spread_vds=spread[1], vsb_spread_id=spread[2])
    return dict(params=par, fit=stats), time.time() - t0


def dev_name(typ, w, l):
    return '%s w=%g l=%g' % (typ, w, l)


def parse_only(specs):
    out = []
    for spec in specs:
        for item in spec.split(','):
            f = item.strip().split(':')
            try:
                typ, w, l = f[0], float(f[1]), float(f[2])
                if len(f) != 3:
                    raise ValueError
            except (IndexError, ValueError):
                raise SystemExit('FAIL noise/fit: --only %r: expected model:w:l (e.g. nfet_01v8:0.42:0.15)' % item)
            out.append((typ if typ.startswith(PREFIX) else PREFIX + typ, w, l))
    return sorted(set(out))


def find_entry(types, typ, w, l):
    """The entry fitted at exactly this model, w and l (None if there is none)."""
    for e in types.get(typ, []):
        if abs(e['params']['w_fit'] - w) < 1e-9 and abs(e['params']['l_fit'] - l) < 1e-9:
            return e
    return None


def verify(types, drawn, out):
    """FAIL lines (and PASS lines) for the file `out` against the drawn devices and the limits."""
    fails, passes = [], []
    for (typ, w, l), cells in drawn.items():
        if find_entry(types, typ, w, l) is None:
            fails.append('FAIL noise/fit/coverage: %s (drawn in %s) has no fitted entry of its own '
                         'in %s (rule: every drawn model, w and l is fitted)' % (
                             dev_name(typ, w, l), ', '.join(cells), os.path.relpath(out, REPO)))
    if not fails:
        passes.append('PASS noise/fit/coverage: all %d drawn devices (model, w, l) have their own fit' % len(drawn))
    for typ in sorted(types):
        for e0 in types[typ]:
            base = dev_name(typ, e0.get('params', {}).get('w_fit', float('nan')), e0.get('params', {}).get('l_fit', float('nan')))
            for side in ('cold', 'hot'):
                if 'params_' + side not in e0 or 'fit_' + side not in e0:
                    fails.append('FAIL noise/fit/%s: no %s set (rule: every device fitted at %s C as well as 25 C; '
                                 '--temp)' % (base, side, TEMPS[side]))
            for side in CORNERS:
                if 'params_' + side in e0 and 'fit_' + side in e0:
                    continue
                if side in CORNERS_OPTIONAL and e0.get(side + '_unfitted'):
                    continue    # written down as not fitted within the limits; instrument refuses the corner
                fails.append('FAIL noise/fit/%s: no %s set (rule: every device fitted in the %s models at 25 C, '
                             'or its %s_unfitted note; --corner)' % (base, side, side, side))
            for p, f, tag in ((e0.get('params', {}), e0.get('fit', {}), ''),
                              (e0.get('params_cold'), e0.get('fit_cold'), ' cold'),
                              (e0.get('params_hot'), e0.get('fit_hot'), ' hot'),
                              (e0.get('params_ss'), e0.get('fit_ss'), ' ss'),
                              (e0.get('params_ff'), e0.get('fit_ff'), ' ff')):
                if p is None or f is None:
                    continue
                name = base + ('%s %g C' % (tag, p.get('temp_fit', float('nan'))) if tag else '')
                verify_one(p, f, name, fails, passes)
    return passes, fails


def verify_one(p, f, name, fails, passes):
    """FAIL/PASS lines of one fit (params p, figures f) against the limits."""
    miss = [k for k in FIT_KEYS + FLICKER_KEYS + ('w_fit', 'l_fit', 'ef_kit') if k not in p]
    miss += ['fit.' + k for k in ('sat_ratio_min', 'sat_ratio_max', 'eq_si_ratio_min', 'eq_si_ratio_max',
                                   'flicker_points', 'flicker_vds_values') if k not in f]
    if miss:
        fails.append('FAIL noise/fit/%s: constants or figures missing: %s (rule: every entry complete)' % (
            name, ' '.join(miss)))
        return
    bad = []
    for fig, lim, what in (('sat', SAT_LIM, 'saturation (Vds >= %g V, |Id| > %g A)' % (VDS_SAT, I_SAT)),
                           ('eq_si', EQ_LIM, 'equilibrium strong inversion (Vds <= %g V, Vgs >= %g V)' % (
                               VDS_EQ, VGS_EQ))):
        lo, hi = f[fig + '_ratio_min'], f[fig + '_ratio_max']
        if not lo >= lim[0]:
            bad.append('%s model/kit min %.4f < %g' % (what, lo, lim[0]))
        if not hi <= lim[1]:
            bad.append('%s model/kit max %.4f > %g' % (what, hi, lim[1]))
    if not f['flicker_points'] >= MIN_FLICKER:
        bad.append('flicker points %d < %d' % (f['flicker_points'], MIN_FLICKER))
    if not f['flicker_vds_values'] >= MIN_FLICKER_V:
        bad.append('flicker fitted at %d Vds values < %d' % (f['flicker_vds_values'], MIN_FLICKER_V))
    for b in bad:
        fails.append('FAIL noise/fit/%s: %s' % (name, b))
    if not bad:
        passes.append('PASS noise/fit/%s: saturation %.3f-%.3f, equilibrium strong inversion %.3f-%.3f, '
                      'flicker points %d' % (name, f['sat_ratio_min'], f['sat_ratio_max'],
                                             f['eq_si_ratio_min'], f['eq_si_ratio_max'], f['flicker_points']))


GMAX_FACTOR = 3.0   # the ff -40 C 1.98 V channel is at most about 1.7x the tt 25 C 1.8 V one


def write_gmax(out, rundir):
    """gmax of every entry: GMAX_FACTOR x |Id|/Vds of the device at Vds = 1 mV, |Vgs| = 1.8 V,
    Vsb = 0, tt 25 C (one ngspice run).  The element bounds I_F by |Id| + gmax vte: the
    sensed terminal current carries the device's charge currents, and near Vds = 0 their
    ratio to |Vds| is no channel conductance.  A bias of the fit (Vgs <= 1.8 V, Vds <= 1 mV)
    never reaches the bound."""
    with open(out) as f:
        doc = json.load(f)
    devs = [(typ, e) for typ in sorted(doc['types']) for e in doc['types'][typ]]
    L = ['* gmax', '.lib %s tt' % DN.LIB, '.option temp=25']
    for k, (typ, e) in enumerate(devs):
        sg = 1 if 'nfet' in typ else -1
        L += ['Vg%d g%d 0 %g' % (k, k, sg * 1.8), 'Vd%d d%d 0 %g' % (k, k, sg * 1e-3),
              'X%d d%d g%d 0 0 %s w=%g l=%g' % (k, k, k, typ, e['params']['w_fit'], e['params']['l_fit'])]
    L += ['.control', 'op'] + ['echo GM %d $&i(Vd%d)' % (k, k) for k in range(len(devs))] + ['quit', '.endc', '.end']
    log = sim.run(os.path.join(rundir, 'gmax'), 'gmax', '\n'.join(L) + '\n')
    got = {int(v[1]): abs(float(v[2])) / 1e-3 for v in (ln.split() for ln in log.splitlines()) if v[:1] == ['GM']}
    if len(got) != len(devs):
        raise SystemExit('FAIL noise/fit/gmax: %d of %d devices read' % (len(got), len(devs)))
    for k, (typ, e) in enumerate(devs):
        g = GMAX_FACTOR * got[k]
        for key in ('params', 'params_cold', 'params_hot'):
            if key in e:
                e[key]['gmax'] = float('%.6g' % g)
        print('gmax: %s: %.4g S (channel %.4g S at Vds 1 mV, |Vgs| 1.8 V)' % (
            dev_name(typ, e['params']['w_fit'], e['params']['l_fit']), g, got[k]))
    with open(out, 'w') as f:
        json.dump(doc, f, indent=1, sort_keys=True)
        f.write('\n')
    return 0


def _work(job):
    typ, w, l, rundir = job
    try:
        entry, secs = fit_device(typ, w, l, rundir)
        return entry, secs, None
    except SystemExit as e:
        return None, 0, str(e)
    except sim.NgspiceError as e:
        return None, 0, 'FAIL noise/fit: %s: ngspice: %s' % (dev_name(typ, w, l), e)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=os.path.join(HERE, 'devnoise_params.json'))
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'fit'))
    ap.add_argument('--from-pex', default=os.path.join(REPO, PEX_GLOB),
                    help='glob of the extracted netlists whose devices must all be fitted')
    ap.add_argument('--only', action='append', default=[], help='model:w:l[,model:w:l]: fit these, merge into --out')
    ap.add_argument('--jobs', type=int, default=1)
    ap.add_argument('--check', action='store_true', help='fit nothing: check --out against the netlists and limits')
    ap.add_argument('--gmax', action='store_true',
                    help='fit nothing: write every entry\'s gmax (GMAX_FACTOR x its channel conductance at Vds = 1 mV, '
                         '|Vgs| = 1.8 V, tt 25 C) into --out')
    ap.add_argument('--corner', default='tt', choices=('tt', 'ss', 'ff'),
                    help='fit in this model section at 25 C: the result is the entry\'s params_<corner>/fit_<corner> '
                         '(the base set of a bench at that corner; its cold and hot sets stay the tt ones)')
    ap.add_argument('--temp', type=float, default=25.0,
                    help='fit at this temperature (C): below 25 the result is the entry\'s cold set (params_cold, '
                         'fit_cold), above 25 its hot set (params_hot, fit_hot); the 25 C entry must exist')
    a = ap.parse_args()
    if a.gmax:
        return write_gmax(a.out, a.rundir)
    global TEMP, CORNER
    TEMP, CORNER = a.temp, a.corner
    if CORNER != 'tt' and TEMP != 25.0:
        raise SystemExit('FAIL noise/fit: --corner %s is fitted at 25 C only (rule: corner sets at 25 C)' % CORNER)
    if TEMP != 25.0:
        a.rundir = os.path.join(a.rundir, 't%g' % TEMP)
    if CORNER != 'tt':
        a.rundir = os.path.join(a.rundir, CORNER)
    t0 = time.time()
    drawn = pex_devices(a.from_pex)
    print('fit: %d drawn devices (model, w, l) in %s' % (len(drawn), os.path.relpath(a.from_pex, REPO)
                                                       if os.path.isabs(a.from_pex) else a.from_pex), flush=True)
    if a.check:
        if not os.path.isfile(a.out):
            print('FAIL noise/fit: %s missing (python3 scripts/noise/devnoise_fit.py)' % a.out)
            return 1
        with open(a.out) as f:
            types = json.load(f).get('types', {})
    else:
        todo = parse_only(a.only) if a.only else sorted(drawn)
        if a.jobs < 1:
            raise SystemExit('FAIL noise/fit: --jobs %d (at least 1)' % a.jobs)
        jobs = [(typ, w, l, a.rundir) for typ, w, l in todo]
        if (TEMP != 25.0 or CORNER != 'tt') and os.path.isfile(a.out):
            with open(a.out) as f:
                have = json.load(f).get('types', {})
            side = 'params_' + (CORNER if CORNER != 'tt' else 'cold' if TEMP < 25.0 else 'hot')
            for typ, w, l in todo:
                e = find_entry(have, typ, w, l)
                st = [('own 25 C fit', e['params'])] if e else []
                st += [('%s w=%g at %g C' % (typ.split('__')[-1], o['params']['w_fit'], TEMP), o[side])
                       for o in have.get(typ, []) if side in o and abs(o['params']['l_fit'] - l) < 1e-9
                       and abs(o['params']['w_fit'] - w) > 1e-9]
                EXTRA_STARTS[(typ, w, l)] = st
        print('fit: %d devices, %d at a time' % (len(jobs), a.jobs), flush=True)
        if a.jobs == 1:
            results = map(_work, jobs)
        else:
            import multiprocessing
            pool = multiprocessing.get_context('fork').Pool(a.jobs)
            results = pool.imap(_work, jobs)
        done, errors = {}, []
        for (typ, w, l, _), (entry, secs, err) in zip(jobs, results):
            if err:
                print(err, flush=True)
                errors.append(err)
                continue
            f = entry['fit']
            print('fit: %s: white rms log error %.3f (5-95 %% %.2f-%.2f), saturation %.3f-%.3f, equilibrium '
                  'strong inversion %.3f-%.3f, flicker %d points (rms log %.2f), start %s; %.0f s' % (
                      dev_name(typ, w, l), f['rms_log'], f['ratio_p5'], f['ratio_p95'], f['sat_ratio_min'],
                      f['sat_ratio_max'], f['eq_si_ratio_min'], f['eq_si_ratio_max'], f['flicker_points'],
                      f['flicker_rms_log'], f['start'], secs), flush=True)
            done[(typ, w, l)] = entry
        if a.jobs > 1:
            pool.close()
            pool.join()
        if errors:
            print('FAIL noise/fit: %d device(s) not fitted; %s not written' % (len(errors), os.path.relpath(a.out, REPO)))
            return 1
        types = {}
        if (a.only or TEMP != 25.0 or CORNER != 'tt') and os.path.isfile(a.out):
            with open(a.out) as f:
                types = json.load(f).get('types', {})
        for (typ, w, l), entry in done.items():
            if TEMP != 25.0 or CORNER != 'tt':    # the cold, hot or corner set of the tt 25 C entry
                base = find_entry(types, typ, w, l)
                if base is None:
                    raise SystemExit('FAIL noise/fit: %s: no tt 25 C entry for the %s %g C fit (rule: fit tt 25 C '
                                     'first)' % (dev_name(typ, w, l), CORNER, TEMP))
                side = CORNER if CORNER != 'tt' else 'cold' if TEMP < 25.0 else 'hot'
                if CORNER in CORNERS_OPTIONAL:
                    bad = []
                    verify_one(entry['params'], entry['fit'], 'x', bad, [])
                    if bad:
                        f = entry['fit']
                        why = ''
                        if f['vsb_spread'] > SAT_LIM[1] / SAT_LIM[0]:
                            why = (' (the kit\'s white density at the same |Id| and |Vds| differs %.3fx between body '
                                   'biases, at Vds %g V, |Id| %.3g A, more than the %.3fx the saturation limit spans: '
                                   'no density of |Id| and |Vds| alone meets it)' % (
                                       f['vsb_spread'], f['vsb_spread_vds'], f['vsb_spread_id'], SAT_LIM[1] / SAT_LIM[0]))
                        base[CORNER + '_unfitted'] = (
                            'the %s 25 C fit reaches saturation %.3f-%.3f, equilibrium %.3f-%.3f (limits %g-%g, %g-%g)%s: '
                            'not kept; instrument refuses this device at %s' % (
                                CORNER, f['sat_ratio_min'], f['sat_ratio_max'], f['eq_si_ratio_min'],
                                f['eq_si_ratio_max'], SAT_LIM[0], SAT_LIM[1], EQ_LIM[0], EQ_LIM[1], why, CORNER))
                        base.pop('params_' + CORNER, None)
                        base.pop('fit_' + CORNER, None)
                        continue
                    base.pop(CORNER + '_unfitted', None)
                entry['params']['temp_fit'] = TEMP
                entry['params']['corner_fit'] = CORNER
                if 'gmax' in base['params']:
                    entry['params']['gmax'] = base['params']['gmax']
                base['params_' + side], base['fit_' + side] = entry['params'], entry['fit']
                continue
            entry['params']['temp_fit'] = 25.0
            old = find_entry(types, typ, w, l)
            if old is not None:    # a refit at 25 C keeps the entry's cold, hot and corner sets
                entry.update({k: v for k, v in old.items() if k.endswith(('_cold', '_hot', '_ss', '_ff', '_unfitted'))})
            types[typ] = [e for e in types.get(typ, []) if find_entry({typ: [e]}, typ, w, l) is None] + [entry]
        for typ in types:
            types[typ].sort(key=lambda e: (e['params']['l_fit'], e['params']['w_fit']))
        res = {'_how': 'python3 scripts/noise/devnoise_fit.py (kit combined models, section tt, 25 C, .noise '
                       'of each drawn device; see the docstring)',
               '_white_form': 'ce = exp(c0 + c1 x + c2 x^2), times (1 + |Vds|/0.1 V)^(q0 + q1 x) where an entry '
                              'has q0, q1 (devnoise_fit.white_density_np)',
               '_unit_flicker': 'trnoise(0 NT 1 1) has a one-sided density 1/(pi f) V^2/Hz (measured: '
                                'S*f = 0.33 at 0.1-10 GHz, NT 10 ps); trnoise(1 NT 0 0) has 2 NT V^2/Hz',
               'types': types}
        with open(a.out, 'w') as f:
            json.dump(res, f, indent=1, sort_keys=True)
            f.write('\n')
        print('wrote %s (%d entries)' % (os.path.relpath(a.out, REPO), sum(len(v) for v in types.values())))
    passes, fails = verify(types, drawn, a.out)
    for line in passes + fails:
        print(line)
    print('fit: %.0f s' % (time.time() - t0))
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(sim.guard('noise/fit', main))
