#!/usr/bin/env python3
"""Independent re-simulation of reports/kit_fo4.md (make test: build/kit_fo4.result).

Shares nothing with scripts/views/kit_fo4.tcl but the extracted netlists it
measures: its own subckt reader, deck, ngspice call (.spiceinit: one thread)
and waveform arithmetic (numpy on wrdata output).  For each ROW cell (ours and
its hs counterpart) at each CORNER:
  - the chain of the report: ideal ramp -> hs driver (+3 hs copies) -> DUT ->
    4 hs copies; delays from linear interpolation of the 50 % crossings of the
    second cycle; energy = VDD x the DUT supply charge over the second cycle / 2;
  - leakage with A held low and held high (.op, GMIN 1e-15 S);
and compares with the committed table: delay and energy within 2 %, leakage
within 5 % (the report prints 3 decimals of pW).  Printed as PASS/FAIL lines.
Damaged tables, each must FAIL: rise and fall swapped, energy doubled,
leakage of A=0 and A=1 swapped.

usage: indep.py [--report reports/kit_fo4.md] [--rundir build/kit_fo4/indep]
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', '..'))
VDD = 1.8
P = 2e-9                     # period of the inverter/buffer rows
ROWS = [('acmira__inv_2', 'sky130_fd_sc_hs__inv_2'), ('acmira__buf_4', 'sky130_fd_sc_hs__buf_4')]
CORNERS = [('tt', 25, 'tt 25 C', 'tt25'), ('ss', 100, 'ss 100 C', 'ss100')]
TOL_T, TOL_L = 0.02, 0.05


def netlist(cell):
    if cell.startswith('sky130_fd_sc_hs__'):
        return os.path.join(ROOT, 'build', 'views', 'kit_fo4_hs', cell + '.pex.spice')
    return os.path.join(ROOT, 'build', 'cells', cell, cell + '.pex.spice')


def subckt(cell):
    """(text, pins) of .subckt cell in its extracted netlist."""
    lines = open(netlist(cell)).read().split('\n')
    out, on = [], False
    for l in lines:
        if not on and re.match(r'\s*\.subckt\s+%s\s' % re.escape(cell), l + ' ', re.I):
            on = True
        if on:
            out.append(l)
            if re.match(r'\s*\.ends', l, re.I):
                break
    if not on:
        sys.exit('FAIL kit_fo4/indep: no subckt %s in %s' % (cell, netlist(cell)))
    head = ' '.join([out[0]] + [l[1:] for l in out[1:] if l.startswith('+')])
    pins = [t for t in head.split()[2:] if '=' not in t]
    return '\n'.join(out) + '\n', pins


def inst(name, cell, pins, a, o, v):
    m = {'A': a, 'Y': o, 'X': o, 'VPWR': v, 'VPB': v, 'VGND': '0', 'VNB': '0'}
    return 'X%s %s %s' % (name, ' '.join(m[p.upper()] for p in pins), cell)


def run(rundir, name, deck):
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, '.spiceinit'), 'w') as f:
        f.write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
    with open(os.path.join(rundir, name + '.sp'), 'w') as f:
        f.write(deck)
    p = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=rundir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(rundir, name + '.log'), 'w') as f:
        f.write(log)
    if p.returncode or re.search(r'timestep too small|simulation\(s\) aborted', log, re.I):
        sys.exit('FAIL kit_fo4/indep: ngspice failed on %s (log %s.log)' % (os.path.join(rundir, name + '.sp'), name))
    return log


def cross(t, v, lvl, t0, t1, rising):
    s = np.sign(v - lvl)
    for i in range(len(t) - 1):
        if t[i] < t0 or t[i + 1] > t1:
            continue
        if (rising and s[i] < 0 <= s[i + 1]) or (not rising and s[i] > 0 >= s[i + 1]):
            return t[i] + (lvl - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    raise SystemExit('FAIL kit_fo4/indep: no %s crossing in %.3g..%.3g s' % ('rising' if rising else 'falling', t0, t1))


def measure(rundir, dut, drv, sec, temp):
    sd, pd = subckt(drv)
    sx, px = subckt(dut) if dut != drv else (sd, pd)
    lib = os.path.join(os.environ['PDK_ROOT'], 'sky130A', 'libs.tech', 'combined', 'sky130.lib.spice')
    inv = 'Y' in [p.upper() for p in px]
    body = ['.lib %s %s' % (lib, sec), '.option temp=%g' % temp, sd] + ([sx] if dut != drv else [])
    chain = ['Vd vd 0 %g' % VDD, 'Vdut vdut 0 %g' % VDD,
             'Vin in 0 PULSE(0 %g 0.2n 60p 60p %gn %gn)' % (VDD, P / 2e-9 - 0.06, P * 1e9),
             inst('d', drv, pd, 'in', 'a', 'vd')] + [inst('s%d' % i, drv, pd, 'a', 's%d' % i, 'vd') for i in range(3)] + \
            [inst('u', dut, px, 'a', 'y', 'vdut')] + [inst('l%d' % i, drv, pd, 'y', 'l%d' % i, 'vd') for i in range(4)]
    tstop = 2 * P + 0.2e-9
    deck = '\n'.join(['* indep tran %s %s' % (dut, sec)] + body + chain +
                     ['.control', 'tran 1p %g 0 1p' % tstop, 'set wr_singlescale',
                      'wrdata tr.txt v(a) v(y) i(vdut)', 'quit', '.endc', '.end']) + '\n'
    tag = '%s_%s' % (dut, sec)
    run(rundir, 'tr_' + tag, deck.replace('tr.txt', 'tr_%s.txt' % tag))
    d = np.loadtxt(os.path.join(rundir, 'tr_%s.txt' % tag))
    if d[-1, 0] < tstop * (1 - 1e-6):
        raise SystemExit('FAIL kit_fo4/indep: %s data end at %.4g s before %.4g s' % (tag, d[-1, 0], tstop))
    t, a, y, i = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    h = VDD / 2
    c0, c1 = P + 0.1e-9, 2 * P + 0.1e-9          # the second cycle
    cm = P * 1.5 + 0.1e-9
    # input of the DUT rises in the first half when the driver is a buffer, falls when an inverter
    drv_inv = 'Y' in [p.upper() for p in pd]
    ta1 = cross(t, a, h, c0, cm, not drv_inv)
    ta2 = cross(t, a, h, cm, c1, drv_inv)
    ty1 = cross(t, y, h, ta1, cm + 0.5 * P, (not drv_inv) != inv)
    ty2 = cross(t, y, h, ta2, c1 + 0.5 * P, drv_inv != inv)
    # output rise delay is the one whose output edge rises
    out1_rises = (not drv_inv) != inv
    rise, fall = (ty1 - ta1, ty2 - ta2) if out1_rises else (ty2 - ta2, ty1 - ta1)
    sel = (t >= c0) & (t <= c1)
    ts, its = t[sel], i[sel]
    energy = -VDD * float(np.sum((ts[1:] - ts[:-1]) * (its[1:] + its[:-1]) / 2)) / 2
    leak = []
    for va in (0, VDD):
        dk = '\n'.join(['* indep leak %s %s A=%g' % (dut, sec, va)] + body +
                       ['Vk vk 0 %g' % VDD, 'Va ka 0 %g' % va, inst('k', dut, px, 'ka', 'ko', 'vk'),
                        '.control', 'option gmin=1e-15', 'op', 'let lk = -%g*i(vk)' % VDD, 'echo LEAK $&lk',
                        'quit', '.endc', '.end']) + '\n'
        log = run(rundir, 'lk_%s_%d' % (tag, va > 0), dk)
        m = re.search(r'^LEAK\s+(\S+)', log, re.M)
        if not m:
            raise SystemExit('FAIL kit_fo4/indep: no leakage in %s' % os.path.join(rundir, 'lk_%s_%d.log' % (tag, va > 0)))
        leak.append(float(m.group(1)))
    return dict(rise=rise, fall=fall, energy=energy, lk0=leak[0], lk1=leak[1])


def table(path):
    """{(cell, corner tag): {rise, fall, energy, lk0, lk1}} from the report."""
    T, sec = {}, None
    labels = {c[2]: c[3] for c in CORNERS}
    allc = ['tt25', 'ss100', 'ffm40', 'tt100']
    for l in open(path):
        m = re.match(r'^## Equal load, (.*)$', l)
        if m:
            sec = ('fo4', labels.get(m.group(1).strip()))
            continue
        if l.startswith('## Leakage per input state'):
            sec = ('leak', None)
            continue
        if not l.startswith('| ') or l.startswith('| cell') or sec is None:
            continue
        f = [x.strip() for x in l.strip().strip('|').split('|')]
        cell = f[0].strip('*')
        if sec[0] == 'fo4' and sec[1]:
            T.setdefault((cell, sec[1]), {}).update(rise=float(f[3]) * 1e-12, fall=float(f[4]) * 1e-12,
                                                    energy=float(f[5]) * 1e-15)
        elif sec[0] == 'leak':
            for k, c in enumerate(allc):
                T.setdefault((cell, c), {}).update(lk0=float(f[2 + 2 * k]) * 1e-12, lk1=float(f[3 + 2 * k]) * 1e-12)
    return T


def compare(T, got, worst=None):
    bad = []
    for (cell, c), g in sorted(got.items()):
        r = T.get((cell, c))
        if r is None or not all(k in r for k in g):
            bad.append('%s %s: not in the report' % (cell, c))
            continue
        for k, v in g.items():
            tol = TOL_L if k.startswith('lk') else TOL_T
            floor = 0.002e-12 if k.startswith('lk') else 0     # the report's last printed digit of pW
            if worst is not None and not k.startswith('lk'):
                worst.append((abs(r[k] - v) / abs(v), '%s %s %s' % (cell, c, k)))
            if abs(r[k] - v) > tol * abs(v) + floor:
                bad.append('%s %s %s: report %.4g, independent %.4g' % (cell, c, k, r[k], v))
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--report', default=os.path.join(ROOT, 'reports', 'kit_fo4.md'))
    ap.add_argument('--rundir', default=os.path.join(ROOT, 'build', 'kit_fo4', 'indep'))
    a = ap.parse_args()
    T = table(a.report)
    got = {}
    for dut, drv in ROWS:
        for sec, temp, label, tag in CORNERS:
            for cell in (dut, drv):
                got[(cell, tag)] = measure(a.rundir, cell, drv, sec, temp)
    worst = []
    bad = compare(T, got, worst)
    n = sum(len(g) for g in got.values())
    w = max(worst)
    print(('PASS kit_fo4/indep: %d figures of %d cells x %d corners re-simulated independently, within %g %% '
           '(delay, energy; worst %.2f %%, %s) and %g %% (leakage)' % (n, len(got) // len(CORNERS), len(CORNERS),
                                                                     TOL_T * 100, w[0] * 100, w[1], TOL_L * 100))
          if not bad else 'FAIL kit_fo4/indep: ' + '; '.join(bad[:6]))
    # damaged tables
    def damaged(fn):
        D = {k: dict(v) for k, v in T.items()}
        for v in D.values():
            fn(v)
        return compare(D, got)
    cases = [('rise_fall_swapped', lambda v: v.update(rise=v.get('fall'), fall=v.get('rise')) if 'rise' in v else None),
             ('energy_doubled', lambda v: v.update(energy=2 * v['energy']) if 'energy' in v else None),
             ('leakage_states_swapped', lambda v: v.update(lk0=v['lk1'], lk1=v['lk0']) if 'lk0' in v else None)]
    for name, fn in cases:
        b = damaged(fn)
        print(('PASS faults/kit_fo4_indep_%s caught: %s' % (name, b[0])) if b else
              'FAIL faults/kit_fo4_indep_%s: a damaged table passed the independent check' % name)
    return 0


if __name__ == '__main__':
    sys.exit(main())
