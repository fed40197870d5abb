#!/usr/bin/env python3
"""Validate the transient device-noise model (scripts/noise/devnoise.py) against
ngspice's `.noise` of the same devices at the same bias, and against kT/C
(issue 18 part 1).

Operating points (extracted netlists build/cells/<cell>/<cell>.pex.spice, tt,
25 C, every source held constant):
  inv_trip   the ring-oscillator stage acmira__ropuf_1 with EN held high (an
             inverter of standard-Vt devices, a series nfet below it), A held
             at the trip point (V(Y) = V(A), found by .op with A tied to Y).
             (Until issue 23 this was acmira__inv_1; its pull-down is now an
             nfet_01v8_lvt, a type the model has no fit for.)
  trng_meta  acmira__trng_1 evaluating (CLK = 1.8 V), Q and QB at the
             metastable point (held there by a noiseless 2 kOhm Q-QB resistor).
  sram_ramp  acmira__srampuf_1 with VSW held at 0.9 V (half way up its power-up
             ramp, the latch pair in weak inversion; VPWR = VPB = 1.8 V, CLR = 0;
             noiseless 200 kOhm Q-QB resistor).

1. Devices (noise/devices_<point>): the instrumented circuit's .op gives every
   transistor's bias (vgs, vds, vbs, id) and the amplitude its noise source
   injects (node nza<k>: white density = (1e-6 v)^2 2 NT; node nzb<k>: flicker
   at f0).  Each transistor is then rebuilt alone at that bias (drain current
   through a noiseless CCVS) and the kit's `.noise` spectrum at 1e7..1e10 Hz
   split into white + f^-EF flicker + f^2 body-network parts (as the fit does).
   PASS if the summed white density of the point and every conducting device
   (|Id| >= 1 nA, or at least 10 % of the point's largest density) agree with
   the kit within 25 %.
2. Node (noise/node_inv_trip): the inverter's output Y, `.noise` density
   against the periodogram of V(Y) from a transient with the injected sources
   (four independent copies of the inverter in one deck; Welch, Hann window,
   2 ns segments, band 1-10 GHz, NT 5 ps; each segment of each copy gives the
   band mean of periodogram/.noise, the ratio is their mean with a 95 %
   t-interval).  This checks the unit sources, the B-source chain and the
   circuit together.  The extracted wiring resistors are noisy=0 in `.noise`
   (the model gives transistors noise, not wires).
3. kT/C (noise/ktc_*): four copies of a 100 fF node (plus the device's own,
   measured by .ac) held at a rail through one conducting transistor at Vds = 0
   (gate at VDD/2; nfet to ground, pfet to VDD), transient variance (batch
   means, 95 % interval) against kT/C of the node; the kit's `.noise`
   integrated over the node's band is printed beside it.
A statistical check passes when its ratio lies within 1 +- 25 % and its 95 %
interval is no wider than +- 10 % (enough samples to tell).
Negative controls: the device check, the node check and the kT/C check with a
source ten times too large in power (devnoise.instrument(scale=10), amplitude x
3.16) must FAIL by their ratio (the node and kT/C controls on shorter runs); a copy of reports/noise_model.md naming another model hash
must be refused.

make test runs the nfet kT/C node; --full (make noise-report) adds the pfet one.
usage: validate.py [--full] [--report reports/noise_model.md] [--json F] [--cost cost.log]
"""
import argparse
import json
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
sys.path.insert(0, os.path.join(REPO, 'py'))
import devnoise as DN  # noqa: E402
import benchlib as B  # noqa: E402
from acmira.sim import GaveUpAtStop  # noqa: E402

TOL = 0.25
HALF_MAX = 0.10        # a statistical check needs its 95 % interval no wider than +- this
DEV_SHARE = 0.10       # devices checked one by one: conducting (|Id| >= ID_MIN) or at least this
ID_MIN = 1e-9          # share of the point's largest density (off devices at fA are not: the kit's
                       # BSIM4 gives them far less than shot noise, and they do not matter to a node)
TEMP = 25.0
KB = DN.KB
VDD = 1.8
FREQ = np.array([1e7, 1e8, 3.16227766e8, 1e9, 3.16227766e9, 1e10])
FIDX = (0, 2, 3, 4, 5, 6)   # in `noise ... dec 2 1e7 1e10`
INST = {'inv_trip': 'xi', 'trng_meta': 'xt', 'sram_ramp': 'xs'}
INV_CELL = 'acmira__ropuf_1'
INV_CONN = {'A': 'a', 'EN': 'vp', 'Y': 'y', 'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0'}
POINTS = [dict(name='inv_trip', cell=INV_CELL, node='y'),
          dict(name='trng_meta', cell='acmira__trng_1', node='q'),
          dict(name='sram_ramp', cell='acmira__srampuf_1', node='q')]
NODE = dict(copies=4, nt=5e-12, band=(1e9, 10e9), seg=2e-9, skip=4e-9, tstop=36e-9)
NEG_TSTOP = dict(node=12e-9, ktc=150e-9)   # the x10 controls: shorter runs (a 10x source is far outside)
KTC = [dict(name='ktc_nfet', typ='sky130_fd_pr__nfet_01v8', w=0.42, rail=0.0, gate=0.9),
       dict(name='ktc_pfet', typ='sky130_fd_pr__pfet_01v8', w=0.55, rail=VDD, gate=0.9)]
KTC_C = 100e-15
KTC_NT = 50e-12
KTC_T = 500e-9
KTC_COPIES = 4
DEV_NT = 10e-12        # NT of the .op deck (the white density does not depend on it)


def quiet_r(text):
    """resistors noiseless (noisy=0) for .noise."""
    out = []
    for line in text.splitlines():
        if re.match(r'^R\S*\s', line, re.I) and 'noisy' not in line.lower():
            line += ' noisy=0'
        out.append(line)
    return '\n'.join(out)


def bench(p):
    """(netlist body without analyses, input source for .noise)."""
    pex = B.pex_path(p['cell'])
    if p['name'] == 'inv_trip':
        txt, ports = B.tb_subckt(pex, p['cell'], extra=())
        return [txt, 'Vp vp 0 %g' % VDD, 'Va a 0 dc {vtrip} ac 1', B.inst('i', p['cell'], ports, INV_CONN)], 'Va'
    if p['name'] == 'trng_meta':
        txt, ports = B.tb_subckt(pex, p['cell'])
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'Q': 'q', 'QB': 'qb', 'Y': 'y', 'CLK': 'clk'}
        return [txt, 'Vp vp 0 %g' % VDD, 'Vclk clk 0 dc %g ac 1' % VDD, 'Cy y 0 2f',
                'Rhold q qb 2k noisy=0', B.inst('t', p['cell'], ports, conn)], 'Vclk'
    txt, ports = B.tb_subckt(pex, p['cell'])
    conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y', 'CLR': 'clr',
            'Q': 'q', 'QB': 'qb'}
    return [txt, 'Vp vp 0 %g' % VDD, 'Vsw vsw 0 dc 0.9 ac 1', 'Vclr clr 0 dc 0',
            'Rhold q qb 200k noisy=0', B.inst('s', p['cell'], ports, conn)], 'Vsw'


def header(title):
    return ['* %s' % title, '.lib %s tt' % DN.LIB, '.option temp=%g' % TEMP]


def vtrip(rd):
    pex = B.pex_path(INV_CELL)
    txt, ports = B.tb_subckt(pex, INV_CELL, extra=())
    conn = dict(INV_CONN, A='y')
    L = header('inverter trip point') + [txt, 'Vp vp 0 %g' % VDD, B.inst('i', INV_CELL, ports, conn),
                                         '.control', 'op', 'echo VTRIP $&v(y)', 'quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, 'vtrip', '\n'.join(L) + '\n')
    m = re.search(r'^VTRIP\s+(\S+)', log, re.M)
    if not m:
        raise SystemExit('FAIL noise/inv_trip: no trip point (%s)' % os.path.join(rd, 'vtrip.log'))
    return float(m.group(1))


def read_arr(path, stop):
    """wrdata columns (scale first) as one array; the scale must reach stop
    (benchlib.read_wrdata: a run that stopped short is not read)."""
    c = B.read_wrdata(path, stop=stop)
    return np.column_stack([np.array(c[k]) for k in sorted(c)])


def welch_ratio(t, v, t0, seg, band, fref, sref):
    """per-segment band-mean of periodogram/reference -> list over segments."""
    m = t >= t0
    t, v = t[m], v[m]
    dt = t[1] - t[0]
    n = int(round(seg / dt))
    K = len(v) // n
    w = np.hanning(n)
    U = (w ** 2).sum()
    f = np.fft.rfftfreq(n, dt)
    b = (f >= band[0]) & (f <= band[1])
    ref = np.exp(np.interp(np.log(f[b]), np.log(fref), np.log(sref)))
    r = []
    for k in range(K):
        s = v[k * n:(k + 1) * n]
        x = np.arange(n)
        s = s - np.polyval(np.polyfit(x, s, 1), x)
        P = np.abs(np.fft.rfft(s * w)) ** 2 * 2 * dt / U
        r.append(float(np.mean(P[b] / ref)))
    return r


def tcrit(dof):
    table = {1: 12.71, 2: 4.30, 3: 3.18, 4: 2.78, 5: 2.57, 6: 2.45, 7: 2.36, 8: 2.31, 9: 2.26, 10: 2.23,
             12: 2.18, 15: 2.13, 19: 2.09, 20: 2.09, 25: 2.06, 30: 2.04, 40: 2.02, 60: 2.00}
    ks = sorted(table)
    for k in ks:
        if dof <= k:
            return table[k]
    return 1.96


def model_hash():
    import hashlib
    h = hashlib.sha256()
    for f in ('devnoise.py', 'devnoise_params.json', 'validate.py'):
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



def judge(mean, lo, hi):
    """point estimate within TOL of 1 and an interval tight enough to tell."""
    return abs(mean - 1) <= TOL and (hi - lo) / 2 <= HALF_MAX


def body_of(p, rd, cache):
    if p['name'] not in cache:
        body, src = bench(p)
        vt = None
        if p['name'] == 'inv_trip':
            vt = vtrip(rd)
            body = [x.replace('{vtrip}', '%.6f' % vt) for x in body]
        cache[p['name']] = dict(body=body, src=src, vtrip=vt)
    return cache[p['name']]


def kit_spectra(devs, rd, tag):
    """single-device .noise of each device at its bias -> (white A, flicker at f0, body f^2 at 10 GHz)."""
    L = header('kit .noise of the devices of %s' % tag)
    for j, d in enumerate(devs):
        L += ['Vg%d g%d 0 dc %.6g ac 1' % (j, j, d['vgs']), 'Vd%d d%d 0 dc %.6g' % (j, j, d['vds']),
              'Vb%d b%d 0 dc %.6g' % (j, j, d['vbs']), 'Vs%d dd%d d%d 0' % (j, j, j),
              'X%d dd%d g%d 0 b%d %s w=%g l=%g' % (j, j, j, j, d['model'], d['w'], d['l']),
              'H%d out%d 0 Vs%d 1e6' % (j, j, j)]
    L += ['.control', 'op'] + ['echo KID %d $&i(Vs%d)' % (j, j) for j in range(len(devs))]
    for j in range(len(devs)):
        L += ['noise v(out%d) Vg%d dec 2 1e7 1e10' % (j, j), 'setplot previous',
              'echo KNZ %d' % j] + ['print onoise_spectrum[%d]' % i for i in FIDX] + ['setplot previous']
    L += ['quit', '.endc', '.end']
    log, _ = B.run_ngspice(rd, 'kit_' + tag, '\n'.join(L) + '\n')
    rows, cur = {}, None
    for line in log.splitlines():
        v = line.split()
        if v and v[0] in ('KID', 'KNZ'):
            cur = int(v[1])
            rows.setdefault(cur, []).extend(float(x) for x in v[2:])
        elif v and v[0].startswith('onoise_spectrum['):
            rows[cur].append(float(v[2]))
    out = []
    for j, d in enumerate(devs):
        r = rows.get(j, [])
        if len(r) != 1 + len(FIDX):
            raise SystemExit('FAIL noise/devices_%s: no kit .noise for device %s (%s)' % (
                tag, d['name'], os.path.join(rd, 'kit_%s.log' % tag)))
        S = (np.array(r[1:]) * 1e-6) ** 2
        par = DN.pick(DN.load_params(), d['model'], d['w'])
        X = np.vstack([np.ones(len(FREQ)), FREQ ** -par['ef_kit'], (FREQ / 1e10) ** 2]).T
        c = np.linalg.lstsq(X / S[:, None], np.ones(len(FREQ)), rcond=None)[0]
        out.append(dict(id_kit=r[0], white=c[0], flicker_f0=c[1] * par['f0'] ** -par['ef_kit'], body10=c[2]))
    return out


def device_point(p, rd, scale, cache):
    c = body_of(p, rd, cache)
    info = []
    txt, n = DN.instrument('\n'.join(c['body']), TEMP, nt=DEV_NT, scale=scale, info=info)
    inst = INST[p['name']]
    L = header('devices of %s' % p['name']) + [txt, '.control', 'op']
    for d in info:
        m = '@m.%s.%s.m%s' % (inst, d['name'].lower(), d['model'])
        L.append('echo DEV %d $&v(%s.nza%d) $&v(%s.nzb%d) $&%s[vgs] $&%s[vds] $&%s[vbs] $&%s[id]' % (
            d['k'], inst, d['k'], inst, d['k'], m, m, m, m))
    L += ['quit', '.endc', '.end']
    tag = '%s_x%g' % (p['name'], scale)
    log, _ = B.run_ngspice(rd, 'dev_' + tag, '\n'.join(L) + '\n')
    vals = {}
    for line in log.splitlines():
        v = line.split()
        if len(v) == 8 and v[0] == 'DEV':
            vals[int(v[1])] = [float(x) for x in v[2:]]
    if len(vals) != len(info):
        raise SystemExit('FAIL noise/devices_%s: .op gave %d of %d devices (%s)' % (
            p['name'], len(vals), len(info), os.path.join(rd, 'dev_%s.log' % tag)))
    for d in info:
        nza, nzb, vgs, vds, vbs, idd = vals[d['k']]
        if 'pfet' in d['model']:      # BSIM4 reports a pfet's vgs/vds/vbs with the type sign folded in
            vgs, vds, vbs = -vgs, -vds, -vbs
        par = DN.pick(DN.load_params(), d['model'], d['w'])
        d.update(vgs=vgs, vds=vds, vbs=vbs, id=idd, inj_white=(1e-6 * nza) ** 2 * 2 * DEV_NT,
                 inj_flicker_f0=(1e-6 * nzb) ** 2 / (math.pi * par['f0']))
    kit = kit_spectra(info, rd, tag)
    for d, k in zip(info, kit):
        d.update(k)
        d['ratio'] = d['inj_white'] / d['white']
        # flicker compared where the kit's is resolvable (>= 2 % of its white part at f0)
        d['fl_ratio'] = d['inj_flicker_f0'] / d['flicker_f0'] if d['flicker_f0'] > 0.02 * d['white'] else float('nan')
    top = max(d['white'] for d in info)
    tot = sum(d['inj_white'] for d in info) / sum(d['white'] for d in info)
    for d in info:
        d['checked'] = abs(d['id']) >= ID_MIN or d['white'] >= DEV_SHARE * top
    bad = [d for d in info if d['checked'] and abs(d['ratio'] - 1) > TOL]
    return dict(name=p['name'], cell=p['cell'], devices=info, total=tot, bad=bad, scale=scale,
                ok=abs(tot - 1) <= TOL and not bad, vtrip=c['vtrip'])


def node_point(rd, scale, cache, tstop=None):
    """inverter output: .noise against the transient periodogram, NODE['copies'] copies."""
    tstop = tstop or NODE['tstop']
    p = POINTS[0]
    c = body_of(p, rd, cache)
    nc = NODE['copies']
    body = list(c['body'])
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
        f, v = d[:, 0], d[:, 1]
        cache['noise_ref'] = (f, v ** 2)
    fref, sref = cache['noise_ref']
    txt, n = DN.instrument('\n'.join(body), TEMP, nt=NODE['nt'], scale=scale)
    nodes = ['y'] + ['y%d' % j for j in range(1, nc)]
    tag = 'inv_x%g' % scale
    L = header('transient noise inv_trip') + [txt, '.option method=trap', '.control', 'set wr_singlescale',
                                              'tran %g %g 0 %g' % (NODE['nt'], tstop, NODE['nt']),
                                              'linearize ' + ' '.join('v(%s)' % x for x in nodes),
                                              'wrdata tran_%s.txt %s' % (tag, ' '.join('v(%s)' % x for x in nodes)),
                                              'rusage all', 'quit', '.endc', '.end']
    log, dt = B.run_ngspice(rd, 'tran_' + tag, '\n'.join(L) + '\n')
    d = read_arr(os.path.join(rd, 'tran_%s.txt' % tag), tstop)
    t = d[:, 0]
    rs = []
    for j in range(nc):
        rs += welch_ratio(t, d[:, 1 + j], NODE['skip'], NODE['seg'], NODE['band'], fref, sref)
    rs = np.array(rs)
    K = len(rs)
    mean = float(rs.mean())
    half = tcrit(K - 1) * rs.std(ddof=1) / math.sqrt(K)
    fmid = math.sqrt(NODE['band'][0] * NODE['band'][1])
    smid = float(np.exp(np.interp(math.log(fmid), np.log(fref), np.log(sref))))
    an = re.search(r'Total analysis time \(seconds\)\s*=\s*(\S+)', log)
    return dict(name='node_inv_trip', devices=n, noise_mid=smid, inj_mid=smid * mean, fmid=fmid, ratio=mean,
                lo=mean - half, hi=mean + half, segments=K, tran_s=dt, analysis_s=float(an.group(1)) if an else None,
                scale=scale, ok=judge(mean, mean - half, mean + half))


def ktc_point(k, rd, scale, cache, tstop=None):
    tstop = tstop or KTC_T
    body = ['Vr r 0 dc %g' % k['rail'], 'Vg g 0 dc %g ac 1' % k['gate']]
    for j in range(KTC_COPIES):
        body += ['X%d n%d g r %s %s w=%g l=0.15' % (j, j, '0' if 'nfet' in k['typ'] else 'r', k['typ'], k['w']),
                 'Cn%d n%d 0 %g' % (j, j, KTC_C)]
    if k['name'] not in cache:
        L = header('kT/C %s' % k['name']) + body + ['Iac 0 n0 dc 0 ac 1', '.control', 'op',
                                                     'ac lin 1 1e6 1e6', 'let yim = imag(1/v(n0))',
                                                     'let yre = real(1/v(n0))', 'echo YIM $&yim', 'echo YRE $&yre',
                                                     'noise v(n0) Vg dec 40 1e3 1e13',
                                                     'echo NTOT $&onoise_total', 'quit', '.endc', '.end']
        log, _ = B.run_ngspice(rd, 'ktc_' + k['name'], '\n'.join(L) + '\n')
        try:
            yim = float(re.search(r'^YIM\s+(\S+)', log, re.M).group(1))
            yre = float(re.search(r'^YRE\s+(\S+)', log, re.M).group(1))
            ntot = float(re.search(r'^NTOT\s+(\S+)', log, re.M).group(1))
        except (AttributeError, ValueError):
            raise SystemExit('FAIL noise/%s: no .ac/.noise result (%s)' % (k['name'], os.path.join(rd, 'ktc_%s.log' % k['name'])))
        cache[k['name']] = dict(C=yim / (2 * math.pi * 1e6), G=yre, kit=ntot ** 2)
    c = cache[k['name']]
    tag = '%s_x%g' % (k['name'], scale)
    txt, n = DN.instrument('\n'.join(body), TEMP, nt=KTC_NT, scale=scale)
    nodes = ' '.join('v(n%d)' % j for j in range(KTC_COPIES))
    def deck(stop):
        return '\n'.join(header('kT/C transient %s' % k['name']) + [
            txt, '.option method=trap', '.control', 'set wr_singlescale',
            'tran %g %g 0 %g' % (KTC_NT, stop, KTC_NT),
            'linearize ' + nodes, 'wrdata tran_%s.txt %s' % (tag, nodes), 'quit', '.endc', '.end']) + '\n'
    try:
        log, dt = B.run_ngspice(rd, 'tran_' + tag, deck(tstop))
    except GaveUpAtStop as e:
        # ngspice gave up on the very last step (seen once on the pfet node:
        # "Timestep too small" at 500 ns): the same deck once more, 20 noise
        # steps longer, read up to the planned stop as before
        print('INFO noise/%s: %s; run again 20 steps longer' % (k['name'], e), flush=True)
        log, dt = B.run_ngspice(rd, 'tran_' + tag, deck(tstop + 20 * KTC_NT))
    d = read_arr(os.path.join(rd, 'tran_%s.txt' % tag), tstop)
    d = d[d[:, 0] <= tstop * (1 + 1e-9)]
    t = d[:, 0]
    tau = c['C'] / c['G']
    m = t >= 20 * tau
    nb = 10
    var_b = []
    for j in range(KTC_COPIES):
        v = d[m, 1 + j]
        Lb = len(v) // nb
        var_b += [np.var(v[i * Lb:(i + 1) * Lb]) for i in range(nb)]
    var_b = np.array(var_b)
    K = len(var_b)
    mean = float(var_b.mean())
    half = tcrit(K - 1) * var_b.std(ddof=1) / math.sqrt(K)
    ktc = KB * (TEMP + 273.15) / c['C']
    r, lo, hi = mean / ktc, (mean - half) / ktc, (mean + half) / ktc
    return dict(name=k['name'], typ=k['typ'], gate=k['gate'], C=c['C'], G=c['G'], tau=tau, var=mean,
                ktc=ktc, ratio=r, lo=lo, hi=hi, kit_ratio=c['kit'] / ktc, scale=scale, tran_s=dt, batches=K,
                ok=judge(r, lo, hi))


def fmt_dev(r):
    ch = [d for d in r['devices'] if d['checked']]
    worst = max(ch, key=lambda d: abs(math.log(d['ratio'])))
    return ('%s: %d devices (%d conducting, checked), summed white density injected/kit %.3f; checked device '
            'ratios %.3f-%.3f (worst %s %s, kit %.3g A^2/Hz)%s' % (
                r['cell'], len(r['devices']), len(ch), r['total'], min(d['ratio'] for d in ch),
                max(d['ratio'] for d in ch), worst['name'], worst['model'].split('__')[1], worst['white'],
                '' if not r['bad'] else '; outside 25 %%: %s' % ', '.join('%s %.2f' % (d['name'], d['ratio']) for d in r['bad'])))


def fmt_node(r):
    return ('%s Y at the trip point: band %.2g-%.2g GHz, .noise %.3g V^2/Hz at %.2g GHz, injected/.noise '
            '%.3f (95 %% %.3f-%.3f, %d segments), transient %.0f s' % (
                INV_CELL, NODE['band'][0] / 1e9, NODE['band'][1] / 1e9, r['noise_mid'], r['fmid'] / 1e9, r['ratio'], r['lo'],
                r['hi'], r['segments'], r['tran_s']))


def fmt_ktc(r):
    return ('%s at Vds=0, gate %.2f V: C %.2f fF, var %.4g V^2 = %.3f kT/C (95 %% %.3f-%.3f, %d batches); kit '
            '.noise integrated %.3f kT/C; transient %.0f s' % (r['typ'], r['gate'], r['C'] * 1e15, r['var'], r['ratio'],
                                                              r['lo'], r['hi'], r['batches'], r['kit_ratio'], r['tran_s']))


def report(path, devs, node, ktcs, negs, params, cmd, secs, cost=None):
    P = params
    L = ['# Device-noise model for transients: validation', '',
         'Made from model files hash `%s` (scripts/noise/devnoise.py, devnoise_params.json, validate.py; '
         'make test checks it).' % model_hash(), '',
         'Generated by `%s` (%.0f s on this machine). Model: `scripts/noise/devnoise.py`; constants: '
         '`scripts/noise/devnoise_params.json` from `python3 scripts/noise/devnoise_fit.py`; check: '
         '`make build/noise.result`.' % (cmd, secs), '',
         'Every transistor gets a drain-current noise source (B-source times a unit trnoise) whose density '
         'follows its own sensed drain current and Vds at each time point: the shot noise of the forward and '
         'reverse channel currents, 2q(I_F + I_R) (2qI in weak inversion, 4kT g_ds0 at Vds = 0), times factors '
         'fitted to the kit\'s BSIM4 `.noise` (tnoimod=1), plus 1/f flicker fitted at f0. Extracted netlists, '
         'tt, 25 C.', '',
         '## 1. Injected white density against the kit\'s `.noise` of the same devices at the same bias', '',
         'Bias and injected amplitude of every transistor from the `.op` of the instrumented circuit; the kit\'s '
         'density from `.noise` of the same device alone at that bias (white part of 1e7-1e10 Hz). inv_trip: '
         'A = Y = %.4f V; trng_meta: CLK = 1.8 V, Q-QB held by a noiseless 2 kOhm; sram_ramp: VSW = 0.9 V, '
         'Q-QB held by a noiseless 200 kOhm.' % (devs[0]['vtrip'] or 0), '',
         '| point | device | type, W | Vgs, Vds, Vbs (V) | Id (A) | kit white (A^2/Hz) | injected/kit | checked | '
         'flicker at f0 injected/kit |', '|---|---|---|---|---|---|---|---|---|']
    for r in devs:
        for d in r['devices']:
            L.append('| %s | %s | %s %g | %.3f, %.3f, %.3f | %.3g | %.3g | %.3g | %s | %s |' % (
                r['name'], d['name'], d['model'].split('__')[1], d['w'], d['vgs'], d['vds'], d['vbs'], d['id'],
                d['white'], d['ratio'], 'yes' if d['checked'] else 'no (off)',
                '%.2f' % d['fl_ratio'] if d['fl_ratio'] == d['fl_ratio'] else '-'))
    L += ['', '| point | summed white density injected/kit | checked devices (|Id| >= %g A or >= %d %% of the '
          'largest) outside 25 %% | within 25 %% |' % (ID_MIN, DEV_SHARE * 100), '|---|---|---|---|']
    for r in devs:
        L.append('| %s | %.3f | %s | %s |' % (r['name'], r['total'], ', '.join(d['name'] for d in r['bad']) or 'none',
                                            'yes' if r['ok'] else '**no**'))
    L += ['', '## 2. Node density: transient periodogram against `.noise` of the circuit', '',
          '| node | band | `.noise` at band centre (V^2/Hz) | injected (V^2/Hz) | injected/.noise (95 % interval) | '
          'within 25 % |', '|---|---|---|---|---|---|',
          '| %s Y at the trip point | %.2g-%.2g GHz | %.3g | %.3g | %.3f (%.3f-%.3f) | %s |' % (INV_CELL,
              NODE['band'][0] / 1e9, NODE['band'][1] / 1e9, node['noise_mid'], node['inj_mid'], node['ratio'],
              node['lo'], node['hi'], 'yes' if node['ok'] else '**no**'), '',
          '%d copies of the inverter in one transient (NT %g ps, %g ns), Welch with Hann window and %g ns '
          'segments; the interval is a t-interval over the %d segments. The extracted wiring resistors are '
          'noiseless in `.noise` (the model gives noise to transistors only).' % (
              NODE['copies'], NODE['nt'] * 1e12, NODE['tstop'] * 1e9, NODE['seg'] * 1e9, node['segments']), '',
          '## 3. Integrated noise against kT/C', '',
          '| node | C (fF, from .ac) | variance (V^2) | variance / (kT/C) (95 % interval) | kit `.noise` '
          'integrated / (kT/C) | within 25 % |', '|---|---|---|---|---|---|']
    for r in ktcs:
        L.append('| %s, Vds = 0, gate %.2f V | %.2f | %.4g | %.3f (%.3f-%.3f) | %.3f | %s |' % (
            r['typ'], r['gate'], r['C'] * 1e15, r['var'], r['ratio'], r['lo'], r['hi'], r['kit_ratio'],
            'yes' if r['ok'] else '**no**'))
    eqs = ', '.join('%.2f (%s w=%g)' % (d['fit']['eq_kit_over_4kTg_hi'], t.split('__')[1], d['params']['w_fit'])
                    for t, ds in sorted(P.items()) for d in ds)
    L += ['', 'The kit\'s own thermal noise at Vds = 0 is below 4kT g_ds0 (BSIM4 tnoimod=1 with rnoib > 0): its '
          '`.noise` integrates to the fraction of kT/C in the fifth column. At full gate drive (Vgs 1.8 V, Vds 1 mV) '
          'the sweep of devnoise_fit gives S/(4kT Id/Vds) = %s. The model follows the kit.' % eqs, '',
          '## Negative controls: a source ten times too large in power (amplitude x 3.16)', '',
          '| check | ratio | verdict |', '|---|---|---|']
    for r in negs:
        v = r.get('total', r.get('ratio'))
        L.append('| %s x10 power | %.3f | %s |' % (r['name'], v, 'caught (FAIL)' if not r['ok'] else '**not caught**'))
    L += ['', '## Fit of the model to the kit (devnoise_fit.py)', '',
          '| device | points | white: rms log error | model/kit 5 %-95 % | saturation (Vds >= 0.2) min-max | '
          'Vds = 1 mV min-max | kit S/(4kT gm), Vgs >= 1.2 V, Vds >= 0.9 V | weak inversion kit S/2qI | flicker f0 | '
          'flicker points, rms log error |',
          '|---|---|---|---|---|---|---|---|---|---|']
    for typ, ds in sorted(P.items()):
        for d in ds:
            f, p = d['fit'], d['params']
            L.append('| %s w=%g l=%g | %d | %.3f | %.2f-%.2f | %.2f-%.2f | %.2f-%.2f | %s | %.2f | %g Hz | %d, %.2f |' % (
                typ, p['w_fit'], p['l_fit'], f['points'], f['rms_log'], f['ratio_p5'], f['ratio_p95'],
                f['sat_ratio_min'], f['sat_ratio_max'], f['eq_ratio_min'], f['eq_ratio_max'],
                '%.2f' % f['strong_inv_sat_S_over_4kTgm'] if 'strong_inv_sat_S_over_4kTgm' in f else '-',
                f['weak_inv_S_over_2qI'], p['f0'], f['flicker_points'], f['flicker_rms_log']))
    L += ['', 'Constants: k = 1.380649e-23 J/K, q = 1.602176634e-19 C (SI exact); UT = kT/q at the bench '
          'temperature. gamma is not one number here: the kit\'s S/(4kT gm) in strong-inversion saturation and '
          'its S/2qI in weak inversion (2qI physics would be 1) are in the table above; the model assumes '
          'neither, it follows the kit through y(IC) and ce(IC). The fit is at tt, 25 C; at other corners and '
          'temperatures the model moves with the sensed current and UT, not with a refit.',
          'Unit sources (measured with ngspice 45 here): trnoise(1 NT 0 0) has a one-sided density 2 NT V^2/Hz; '
          'trnoise(0 NT 1 1) has 1/(pi f) V^2/Hz (S f = 0.33 over 0.1-10 GHz). The amplitudes reach the noise '
          'current through an RC low-pass of %g NT (the density follows the bias with that lag).' % DN.TAU_NT, '']
    if cost:
        L += ['## Cost in a bench', '',
              'From `python3 scripts/noise/cost.py` (ngspice analysis time, model loading left out; '
              'measured on the shared 8-core machine under load, so the ratios matter more than the seconds):', '']
        L += ['- ' + line[5:] for line in open(cost).read().splitlines() if line.startswith('COST ')]
        L.append('')
    with open(path, 'w') as f:
        f.write('\n'.join(L))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--report', default=None)
    ap.add_argument('--json', default=None)
    ap.add_argument('--cost', default=None, help='output of cost.py to quote in the report')
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'validate'))
    ap.add_argument('--full', action='store_true', help='also the pfet kT/C node (make noise-report)')
    a = ap.parse_args()
    t0 = time.time()
    params = DN.load_params()
    fails = 0
    cache = {}
    devs, ktcs, negs = [], [], []
    for p in POINTS:
        print('[noise] %s: device biases and amplitudes, kit .noise ...' % p['name'], flush=True)
        r = device_point(p, a.rundir, 1.0, cache)
        devs.append(r)
        print('%s noise/devices_%s: %s' % ('PASS' if r['ok'] else 'FAIL', p['name'], fmt_dev(r)), flush=True)
        fails += not r['ok']
    print('[noise] node_inv_trip: .noise and transient ...', flush=True)
    node = node_point(a.rundir, 1.0, cache)
    print('%s noise/node_inv_trip: %s' % ('PASS' if node['ok'] else 'FAIL', fmt_node(node)), flush=True)
    fails += not node['ok']
    for k in (KTC if a.full else KTC[:1]):
        print('[noise] %s: .ac, .noise and transient ...' % k['name'], flush=True)
        r = ktc_point(k, a.rundir, 1.0, cache)
        ktcs.append(r)
        print('%s noise/%s: %s' % ('PASS' if r['ok'] else 'FAIL', k['name'], fmt_ktc(r)), flush=True)
        fails += not r['ok']
    print('[noise] negative controls (x10 power) ...', flush=True)
    negs = [device_point(POINTS[0], a.rundir, 10.0, cache), node_point(a.rundir, 10.0, cache, NEG_TSTOP['node']),
            ktc_point(KTC[0], a.rundir, 10.0, cache, NEG_TSTOP['ktc'])]
    negs[0]['name'] = 'devices_inv_trip'
    for r in negs:
        v = r.get('total', r.get('ratio'))
        # caught by the ratio itself (not only by a wide interval of the shorter run)
        caught = not r['ok'] and abs(v - 1) > TOL
        print('%s noise/negative_control_%s_x10: ratio %.3f %s' % (
            'PASS' if caught else 'FAIL', r['name'], v,
            'fails the check as it must' if caught else 'passes the check: the check cannot see a 10x source'))
        fails += not caught
    # the committed report must come from the current model files; a copy naming
    # another hash must be refused (negative control)
    rep = os.path.join(REPO, 'reports', 'noise_model.md')
    if not a.report:
        ok, msg = report_current(rep, model_hash())
        print('%s noise/report_current: %s' % ('PASS' if ok else 'FAIL', msg))
        fails += not ok
        if os.path.isfile(rep):
            bad = os.path.join(a.rundir, 'stale_report.md')
            with open(bad, 'w') as f:
                f.write(re.sub(r'model files hash `[0-9a-f]+`', 'model files hash `0000000000000000`', open(rep).read()))
            ok2, _ = report_current(bad, model_hash())
            print('%s noise/negative_control_stale_report: %s' % (
                'PASS' if not ok2 else 'FAIL', 'a report naming another hash is refused' if not ok2 else 'a stale report passed'))
            fails += ok2
    secs = time.time() - t0
    if a.report:
        report(a.report, devs, node, ktcs, negs, params, 'python3 scripts/noise/validate.py%s --report %s%s' % (
            ' --full' if a.full else '',
            os.path.relpath(a.report, REPO), ' --cost %s' % a.cost if a.cost else ''), secs, a.cost)
    if a.json:
        with open(a.json, 'w') as f:
            json.dump(dict(devices=devs, node=node, ktc=ktcs, negative=negs), f, indent=1, default=str)
    print('  note: noise validation %.0f s, %d failed' % (secs, fails))
    return 0


if __name__ == '__main__':
    sys.exit(B.guard('noise/run', main))
