#!/usr/bin/env python3
"""Whole-cycle energy per readout bit of the PUF/TRNG cells and the header
switches, with real drivers and a real output load (issue 19).

Every control input (EN, CLK, the arbiter's edge and challenge bits) is driven
by cells of ours, extracted: ideal pulse VIN -> acmira__inv_1 -> acmira__inv_2
(banks and headers) or acmira__inv_1 (one cell: trng, ring pair, arbiter edge,
each challenge bit) -> the input.
Each response output drives the input of an extracted sky130_fd_sc_hs__inv_1
(scripts/views/kit_pex.tcl on the sky130hs GDS; powered from VLOAD, which is
not counted: only its input charge, drawn through our output, is).  Energy =
integral over one whole cycle, from the start of a readout to the point where
the next can start, of the supply energy of the drivers (VDRV), the cells
(VCELL, incl. bias branches) and VIN, in the steady state (the second of
three cycles; the first starts from the DC state), divided by the bits the
cycle gives.  Leakage over the window is in the integral.  Extracted
netlists build/cells/<cell>/<cell>.pex.spice, combined models, 25 C, 1.8 V;
tt_mm seed 1 where a latch must resolve (a symmetric latch stays metastable
on the nominal models).

  cspuf    bank of 32 acmira__cspuf_1 sharing EN and VBN (one diode nfet W 0.42
           L 4 fed by 1 uA from VCELL, as scripts/store/mc.py): EN low 4 ns
           (precharge), high 20 ns (race; bit at EN fall): cycle 24 ns
  trng     one acmira__trng_1: CLK low 2 ns (precharge), high 4 ns: cycle 6 ns
  arbiter  16 acmira__arbsw_2 + acmira__arblatch_1 (scripts/arb/mc.py chain):
           challenge set at the cycle start, edge up at 0.5 ns, down at 3.5 ns:
           cycle 6 ns.  Run twice: challenge constant, and every challenge bit
           toggling every cycle; a random challenge toggles each bit with
           probability 1/2: E = E_const + (E_toggle - E_const) / 2
  ropuf    two rings of 5 acmira__ropuf_1 (one bit), EN high for the MC window
           (scripts/arb/mc.py: NEDGE + 3 periods x 1.1), low 1 ns; counters not
           included (the hs inv_1 load on each ring output stands for their input)
  hdrtg_1/_2  the header alone, VSW unloaded, with its EN driver: EN high 3 ns,
           low 2 ns (the srampuf readout cycle of scripts/store/fresh.py)
The srampuf_1 figure (bank on the header, discharge and CLR) is made by
scripts/store/fresh.py.

usage: cycle_energy.py [--cells cspuf,trng,arbiter,ropuf,hdrtg_1,hdrtg_2] [--update] [--tag cycle]
Without --update: PASS/FAIL of each figure against cells/<cell>/figures.tsv (3 %).
"""
import argparse
import os
import sys
import time
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import benchlib as B  # noqa: E402
import figures  # noqa: E402
import fresh  # noqa: E402

TOL = 0.03
V = B.VDD
SRC = 'scripts/store/cycle_energy.py'
# run folders build/store/<tag>_<bench> (--tag; default cycle)
RUN = {'tag': 'cycle'}
WHAT = ('whole cycle (%s), drivers acmira__inv_1/_2 (extracted) included, leakage over the cycle, '
        'hs inv_1 input on each output (cycle_energy.py, %s 25 C)')


def common(section, cells):
    hs = open(fresh.hs_pex()).read()
    L = ['* cycle energy', '.lib %s %s' % (B.LIB, section), '.option temp=25', B.BENCH_OPTIONS,
         hs[hs.index('.subckt'):], fresh.sub('acmira__inv_1'), fresh.sub('acmira__inv_2')]
    L += [fresh.sub(c) for c in cells]
    L += ['Vdrv vdrv 0 %g' % V, 'Vcell vcell 0 %g' % V, 'Vload vload 0 %g' % V]
    return L


def driver(name, src_pwl, out, last='acmira__inv_2'):
    """ideal source -> inv_1 -> last -> out; energy of the source measured via i(v<name>)."""
    return ['V%s %s_in 0 %s' % (name, name, src_pwl),
            'Xd%s1 %s_in %s_b vdrv 0 vdrv 0 acmira__inv_1' % (name, name, name),
            'Xd%s2 %s_b %s vdrv 0 vdrv 0 %s' % (name, name, out, last)]


def load(name, node):
    return 'Xl%s 0 vload vload 0 %s_l %s sky130_fd_sc_hs__inv_1' % (name, name, node)


def pulse(t_rise, width, per, delay=0.0):
    return 'PULSE(0 %g %g 50p 50p %g %g)' % (V, delay + t_rise, width - 50e-12, per)


def measure(tag, L, srcs, per, ncyc=3, cyc=1):
    """Run; energy over cycle `cyc` (0-based) of VDRV + VCELL + the named ideal sources."""
    x0, x1 = cyc * per, (cyc + 1) * per
    ctl = ['.control', 'tran 10p %g' % (ncyc * per)]
    names = ['vdrv', 'vcell'] + srcs
    for n in names:
        node = {'vdrv': 'vdrv', 'vcell': 'vcell'}.get(n, n[1:] + '_in' if n.startswith('v') else n)
        ctl.append('let e_%s = -integ(v(%s)*i(%s))' % (n, node, n))
    for n in names:
        ctl.append('meas tran a_%s find e_%s at=%g' % (n, n, x0))
        ctl.append('meas tran b_%s find e_%s at=%g' % (n, n, x1))
        ctl.append('let d_%s = b_%s - a_%s' % (n, n, n))
        ctl.append('echo RES %s $&d_%s' % (n, n))
    ctl += ['.endc', '.end']
    out = os.path.join(B.REPO, 'build', 'store', '%s_%s' % (RUN['tag'], tag))
    log, dt = B.run_ngspice(out, 'deck', '\n'.join(L + ctl) + '\n')
    res = {}
    for line in log.splitlines():
        t = line.split()
        if len(t) == 3 and t[0] == 'RES':
            res[t[1]] = float(t[2])
    if set(res) != set(names):
        raise SystemExit('FAIL store/cycle_energy/%s: no results (see %s/deck.log)' % (tag, out))
    return res, dt


def cspuf():
    per, tpre = 24e-9, 4e-9
    # the cell through its test-bench wrapper (B.tb_subckt), not as plain text
    # (a fixed index into the list here once replaced inv_2's subckt instead)
    txt, ports = B.tb_subckt(B.pex_path('acmira__cspuf_1'), 'acmira__cspuf_1', extra=())
    L = common('tt_mm', []) + [txt]
    L += driver('en', pulse(tpre, per - tpre, per), 'en')
    L += ['Iref vcell vbn 1u', 'XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4']
    for b in range(32):
        L.append(B.inst('b%d' % b, 'acmira__cspuf_1', ports,
                        {'VPWR': 'vcell', 'VGND': '0', 'VPB': 'vcell', 'VNB': '0', 'EN': 'en', 'VBN': 'vbn', 'Y': 'y%d' % b}))
        L.append(load('y%d' % b, 'y%d' % b))
    L.insert(3, '.option seed=1')
    r, dt = measure('cspuf', L, ['ven'], per)
    return [('acmira__cspuf_1', sum(r.values()) / 32, '24 ns: EN low 4 ns, high 20 ns; bank of 32, bias branch share', r, dt)]


def trng():
    per, tpre = 6e-9, 2e-9
    L = common('tt_mm', ['acmira__trng_1'])
    L += driver('clk', pulse(tpre, per - tpre, per), 'clk', 'acmira__inv_1')
    L += ['Xt clk y vcell 0 vcell 0 acmira__trng_1', load('y', 'y'), '.option seed=1']
    r, dt = measure('trng', L, ['vclk'], per)
    return [('acmira__trng_1', sum(r.values()), '6 ns: CLK low 2 ns, high 4 ns', r, dt)]


def arb_mc():
    """scripts/arb/mc.py (a module of the same name as scripts/store/mc.py)."""
    import importlib.util
    p = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'arb', 'mc.py')
    sys.path.insert(0, os.path.dirname(p))
    spec = importlib.util.spec_from_file_location('arb_mc', p)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def arbiter():
    amc = arb_mc()
    per = 6e-9
    ch = amc.challenges()[0]
    out = []
    for mode in ('const', 'toggle'):
        L = common('tt_mm', ['acmira__arbsw_2', 'acmira__arblatch_1'])
        L += driver('in', pulse(0.5e-9, 3e-9, per), 'in_d', 'acmira__inv_1')
        L += ['RA in_d T0 1', 'RB in_d B0 1']
        for k in range(amc.NST):
            L.append('XS%d T%d B%d C%d T%d B%d vcell 0 vcell 0 acmira__arbsw_2' % (k, k, k, k, k + 1, k + 1))
            # challenge bit: ideal source -> inv_1 -> inv_1 -> C (a challenge register's output stage)
            b = ch[k] == '1'
            if mode == 'const':
                src = '%g' % (V if b else 0)
            else:
                hi, lo = (V, 0) if b else (0, V)
                src = 'PULSE(%g %g 0 50p 50p %g %g)' % (lo, hi, per - 50e-12, 2 * per)
            L += ['Vc%d c%d_in 0 %s' % (k, k, src),
                  'Xc%d1 c%d_in c%d_b vdrv 0 vdrv 0 acmira__inv_1' % (k, k, k),
                  'Xc%d2 c%d_b C%d vdrv 0 vdrv 0 acmira__inv_1' % (k, k, k)]
        L += ['XL T%d B%d Q QN vcell 0 vcell 0 acmira__arblatch_1' % (amc.NST, amc.NST), load('q', 'Q'),
              '.option seed=1']
        r, dt = measure('arbiter_' + mode, L, ['vin'] + ['vc%d' % k for k in range(amc.NST)], per)
        out.append((mode, r, dt))
    ec, et = sum(out[0][1].values()), sum(out[1][1].values())
    r = dict(out[1][1])
    r['const_total'] = ec
    return [('acmira__arbsw_2', ec + (et - ec) / 2,
             '6 ns per response: 16 arbsw_2 + arblatch_1, edge up and down, 16 challenge-bit drivers (a random '
             'challenge: each bit toggles with probability 1/2; constant %.1f fJ, all toggling %.1f fJ)' % (ec * 1e15, et * 1e15),
             r, out[0][2] + out[1][2])]


def ropuf():
    amc = arb_mc()
    per, _ = amc.ro_period()
    win = (amc.NEDGE + 3) * per * 1.1
    cyc = win + 1e-9
    L = common('tt_mm', ['acmira__ropuf_1'])
    L += driver('en', pulse(0, win, cyc), 'en', 'acmira__inv_1')
    for r in range(2):
        for k in range(5):
            L.append('XR%d_%d R%d_%d %s R%d_%d vcell 0 vcell 0 acmira__ropuf_1'
                     % (r, k, r, k, 'en' if k == 0 else 'vcell', r, (k + 1) % 5))
        L.append(load('r%d' % r, 'R%d_0' % r))
    L.append('.option seed=1')
    r, dt = measure('ropuf', L, ['ven'], cyc)
    return [('acmira__ropuf_1', sum(r.values()),
             '%.2f ns: two rings of 5 enabled for the MC window (%d edges), 1 ns off; counters not included' % (cyc * 1e9, amc.NEDGE),
             r, dt)]


def hdr(cell):
    per, ton = 5e-9, 3e-9
    L = common('tt', [cell])
    L += driver('en', pulse(0, ton, per), 'en')
    L += ['Xh en vsw vcell 0 vcell 0 %s' % cell]
    r, dt = measure(cell.split('__')[1], L, ['ven'], per)
    return [(cell, sum(r.values()), '5 ns: EN high 3 ns, low 2 ns; VSW unloaded (the switched domain is the load\'s); '
             'discharge crowbar at the EN edges included', r, dt)]


BENCH = {'cspuf': cspuf, 'trng': trng, 'arbiter': arbiter, 'ropuf': ropuf,
         'hdrtg_1': lambda: hdr('acmira__hdrtg_1'), 'hdrtg_2': lambda: hdr('acmira__hdrtg_2')}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cells', default=','.join(BENCH))
    ap.add_argument('--update', action='store_true')
    ap.add_argument('--tag', default=RUN['tag'], help='run folders build/store/TAG_<bench>')
    a = ap.parse_args()
    RUN['tag'] = a.tag
    fails = 0
    for k in a.cells.split(','):
        t0 = time.time()
        try:
            runs = BENCH[k]()
        except B.NgspiceError as e:
            print('FAIL store/cycle_energy_%s/run: ngspice: %s' % (k, e))
            fails += 1
            continue
        for cell, e, what, parts, dt in runs:
            n = cell.split('__')[1]
            key = 'energy_cycle_per_bit' if not n.startswith('hdrtg') else 'energy_cycle_per_readout'
            brk = ', '.join('%s %.2f' % (p, v * 1e15) for p, v in sorted(parts.items()))
            print('INFO store/cycle_energy_%s: %.2f fJ (%s) [fJ: %s] ngspice %.0f s' % (n, e * 1e15, what, brk, dt))
            ok = 0 < e < 1e-11
            print('%s store/cycle_energy_%s_measured: %.2f fJ' % ('PASS' if ok else 'FAIL', n, e * 1e15))
            fails += not ok
            if a.update:
                sec = 'tt' if n.startswith('hdrtg') else 'tt_mm seed 1'
                figures.update(cell, SRC, [(key, '%.2f' % (e * 1e15), 'fJ', WHAT % (what, sec))])
            else:
                good, msg = figures.check(cell, key, e * 1e15, TOL)
                print('%s store/cycle_energy_%s_current: %s' % ('PASS' if good else 'FAIL', n, msg))
                fails += not good
        print('INFO store/cycle_energy_%s: %.0f s' % (k, time.time() - t0))
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(B.guard('store/cycle_energy/run', main))
