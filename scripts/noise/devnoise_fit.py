#!/usr/bin/env python3
"""Fit the constants of the transient device-noise model (scripts/noise/devnoise.py)
to the kit's own `.noise` analysis (issue 18 part 1).

For each device type the cells use (sky130_fd_pr__nfet_01v8 w=0.42 l=0.15,
sky130_fd_pr__pfet_01v8 w=0.55 l=0.15, combined models section tt, 25 C) one
ngspice process sweeps Vgs 0..1.8 V (0.1 V), Vds {0.02 .. 1.8} V and Vsb
{0, 0.6, 1.2} V.  At each point the drain current noise density is read from
`.noise` of a bench whose drain is held by a voltage source and whose drain
current is turned into a voltage by a noiseless CCVS (H, 1 MOhm), at 1e7,
1e8, 3.16e8, 1e9, 3.16e9 and 1e10 Hz.  Each spectrum is split into
  S(f) = A + B f^-EF + C (f/1e10)^2
(EF the model's own flicker exponent; the f^2 part is the body-resistance
network, rbodymod=1, coupling through the junction capacitances).  A is the
white channel noise, B f^-EF the flicker noise.

The model fitted to A (every point with |Id| > 0.1 nA, least squares on
log(model/A), Nelder-Mead):
  vte = UT (1 + a sqrt(|Id|/I0) + a2 |Id|/I0),  I0 = exp(li0) W/L
  I_F = |Id| / (1 - exp(-|Vds|/vte)),  I_R = I_F - |Id|,  IC = I_F/I0
  S_white = q (I_F + I_R) y(IC) (ce + (1 - ce) |Id|/I_F)
  y(IC) = exp(p0 + p1 x + p2 x^2 + p3 x^3 + p4 x^4),  ce = exp(c0 + c1 x),  x = log10(IC) in [-4, 3]
In weak inversion with y = ce = 1 this is 2q(I_F + I_R) (shot noise of
the forward and reverse currents; 4kT g_ds0 at Vds = 0); y carries what the
kit's BSIM4 thermal-noise model (tnoimod=1) adds on top.
Vds = 1 mV stands for Vds = 0 (equilibrium: the kT/C case).
Flicker at f0 (1 GHz for EF < 1, else 10 MHz), fitted on the points where it
is at least 2 % of the white part:
  ln S_fl(f0) = kf + af ln|Id| + bf ln V + cf lc^2 + df lc ln V,
  V = max(|Vds|, 10 mV), lc = ln|Id| clipped to the fitted range (outside it
  the density goes as Id^2 below and Id above),
injected as S_fl(f0) f0 / f (trnoise alpha = 1).
One fit per device type and drawn width (the widths the cells use).
Writes scripts/noise/devnoise_params.json.  About 1.5 min (2 ngspice runs).
Usage: python3 scripts/noise/devnoise_fit.py [--out FILE]
"""
import argparse
import json
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'py'))
import devnoise as DN  # noqa: E402
from acmira import sim  # noqa: E402

# the widths our cells draw (0.42/0.425/0.7 nfet, 0.55/1.0/1.07/1.075 pfet): one fit per width
# (the kit's noise per width does not scale with W: a pfet fit at 0.55 is 0.82x the kit at 1.07)
TYPES = [('sky130_fd_pr__nfet_01v8', 0.42, 0.15, 0.84), ('sky130_fd_pr__nfet_01v8', 0.7, 0.15, 0.84),
         ('sky130_fd_pr__pfet_01v8', 0.55, 0.15, 1.0), ('sky130_fd_pr__pfet_01v8', 1.07, 0.15, 1.0)]
VGS = [round(0.1 * i, 2) for i in range(0, 19)]
VDS = [0.001, 0.02, 0.05, 0.1, 0.2, 0.4, 0.9, 1.8]
VSB = [0, 0.6, 1.2]
FREQ = np.array([1e7, 1e8, 3.16227766e8, 1e9, 3.16227766e9, 1e10])
FIDX = (0, 2, 3, 4, 5, 6)   # indices in `noise ... dec 2 1e7 1e10`


def sweep(typ, w, l, rundir):
    sgn = 1 if 'nfet' in typ else -1
    dev = '@m.x1.m%s' % typ
    L = ['* kit noise sweep %s w=%g l=%g' % (typ, w, l), '.lib %s tt' % DN.LIB, '.option temp=25',
         'Vg g 0 dc 0 ac 1', 'Vd d 0 dc 0', 'Vss s 0 dc 0', 'Vs dd d 0',
         'X1 dd g s 0 %s w=%g l=%g' % (typ, w, l), 'H1 out 0 Vs 1e6', '.control']
    pts = []
    for vsb in VSB:
        for vgs in VGS:
            for vds in VDS:
                k = len(pts)
                pts.append((vgs, vds, vsb))
                L += ['alter Vss dc = %g' % (sgn * vsb), 'alter Vg dc = %g' % (sgn * (vsb + vgs)),
                      'alter Vd dc = %g' % (sgn * (vsb + vds)), 'op',
                      'echo PT %d $&i(Vs) $&%s[gds] $&%s[gm]' % (k, dev, dev),
                      'noise v(out) Vg dec 2 1e7 1e10', 'setplot previous', 'echo NZ %d' % k]
                L += ['print onoise_spectrum[%d]' % j for j in FIDX]
                L += ['setplot previous', 'destroy all']
    L += ['quit', '.endc', '.end']
    name = '%s_w%g' % (typ.split('__')[1], w)
    out = sim.run(rundir, name, '\n'.join(L) + '\n')
    rows, cur = {}, None
    for line in out.splitlines():
        v = line.split()
        if v and v[0] in ('PT', 'NZ'):
            cur = int(v[1])
            rows.setdefault(cur, []).extend(float(x) for x in v[2:])
        elif v and v[0].startswith('onoise_spectrum['):
            rows[cur].append(float(v[2]))
    bad = [k for k in range(len(pts)) if len(rows.get(k, [])) != 3 + len(FIDX)]
    if bad:
        raise SystemExit('FAIL noise/fit: %s: %d sweep points without data (first %s)' % (typ, len(bad), pts[bad[0]]))
    return np.array([list(pts[k]) + rows[k] for k in range(len(pts))])


def decompose(a, ef):
    """rows -> (A white, B flicker coefficient, C f^2 coefficient)."""
    S = (a[:, 6:12] * 1e-6) ** 2          # H = 1 MOhm: V/rtHz -> A/rtHz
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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(HERE, 'devnoise_params.json'))
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'fit'))
    a = ap.parse_args()
    res = {'_how': 'python3 scripts/noise/devnoise_fit.py (kit combined models, section tt, 25 C, .noise '
                   'of one device per type; see the docstring)',
           '_unit_flicker': 'trnoise(0 NT 1 1) has a one-sided density 1/(pi f) V^2/Hz (measured: '
                            'S*f = 0.33 at 0.1-10 GHz, NT 10 ps); trnoise(1 NT 0 0) has 2 NT V^2/Hz',
           'types': {}}
    for typ, w, l, ef in TYPES:
        t0 = time.time()
        print('fit: %s w=%g l=%g: sweeping %d points ...' % (typ, w, l, len(VGS) * len(VDS) * len(VSB)), flush=True)
        d = sweep(typ, w, l, a.rundir)
        c = decompose(d, ef)
        vgs, vds, vsb, I = d[:, 0], d[:, 1], d[:, 2], np.abs(d[:, 3])
        A = c[:, 0]
        sel = (I > 1e-10) & (A > 0)

        def cost(p):
            if p[1] < 0:
                return 1e9
            S = DN.white_density_np(dict(zip(DN.WHITE_KEYS, p)), vds[sel], I[sel], w, l, 25.0)
            return float(np.mean(np.log(S / A[sel]) ** 2))
        p = [np.log(1e-6), 0.5, 0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
        for _ in range(6):
            p, v = nelder_mead(cost, p, [1, 0.3, 0.3, 0.1, 0.05, 0.02, 0.2, 0.1, 0.005, 0.1], 2500)
        par = {k: float(x) for k, x in zip(DN.WHITE_KEYS, p)}
        r = DN.white_density_np(par, vds, I, w, l, 25.0) / A
        rs = r[sel]
        sat = sel & (vds >= 0.2)
        eq = sel & (vds <= 0.001)
        # flicker at f0
        f0 = 1e9 if ef < 1 else 1e7
        fl = c[:, 1] * f0 ** -ef
        fsel = (fl > 0.02 * A) & (I > 1e-9)
        if fsel.sum() >= 8:
            li = np.log(I[fsel])
            lo_, hi_ = float(li.min()), float(li.max())
            lc = np.clip(li, lo_, hi_)
            lv = np.log(np.maximum(vds[fsel], 0.01))
            X = np.vstack([np.ones(fsel.sum()), lc, lv, lc ** 2, lc * lv]).T
            co = np.linalg.lstsq(X, np.log(fl[fsel]), rcond=None)[0]
            frms = float(np.std(np.log(fl[fsel]) - X @ co))
            par.update(kf=float(co[0]), af=float(co[1]), bf=float(co[2]), cf=float(co[3]), df=float(co[4]),
                       li_lo=lo_, li_hi=hi_)
        else:
            raise SystemExit('FAIL noise/fit: %s: flicker not resolvable at %g Hz' % (typ, f0))
        par.update(f0=f0, w_fit=w, l_fit=l, ef_kit=ef)
        stats = dict(points=int(sel.sum()), rms_log=float(np.sqrt(np.mean(np.log(rs) ** 2))),
                     ratio_p5=float(np.percentile(rs, 5)), ratio_p50=float(np.percentile(rs, 50)),
                     ratio_p95=float(np.percentile(rs, 95)),
                     sat_ratio_min=float(r[sat].min()), sat_ratio_max=float(r[sat].max()),
                     eq_ratio_min=float(r[eq].min()), eq_ratio_max=float(r[eq].max()),
                     eq_kit_over_4kTg_hi=float(A[eq & (vgs == 1.8) & (vsb == 0)][0] /
                                               (4 * DN.KB * 298.15 * I[eq & (vgs == 1.8) & (vsb == 0)][0] / 0.001)),
                     flicker_points=int(fsel.sum()), flicker_rms_log=frms,
                     strong_inv_sat_S_over_4kTgm=float(np.median((A / (4 * DN.KB * 298.15 * d[:, 5]))[
                         sel & (vgs >= 1.2) & (vds >= 0.9) & (vsb == 0)])),
                     weak_inv_S_over_2qI=float(np.median((A / (2 * DN.Q * I))[sel & (vgs <= 0.4) & (vds >= 0.2) & (vsb == 0)])))
        res['types'].setdefault(typ, []).append(dict(params=par, fit=stats))
        print('fit: %s: white rms log error %.3f (model/kit 5-95 %% %.2f-%.2f, saturation %.2f-%.2f), '
              'flicker rms log error %.2f over %d points; %.0f s' % (
                  typ, stats['rms_log'], stats['ratio_p5'], stats['ratio_p95'], stats['sat_ratio_min'],
                  stats['sat_ratio_max'], frms, fsel.sum(), time.time() - t0), flush=True)
    with open(a.out, 'w') as f:
        json.dump(res, f, indent=1, sort_keys=True)
        f.write('\n')
    print('wrote %s' % os.path.relpath(a.out, REPO))


if __name__ == '__main__':
    sys.exit(sim.guard('noise/fit', main))
