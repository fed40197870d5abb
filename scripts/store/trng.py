#!/usr/bin/env python3
"""(b) acmira__trng_1 on its parasitic netlist: resolution time over mismatch
seeds and supply current in the reset and evaluate phases, at tt and ss
(mismatch sections tt_mm / ss_mm; one ngspice process per corner, each seed
drawn with setseed + reset).

Cycle: CLK=0 0-2 ns (reset: precharged), CLK=1 2-6 ns (evaluate), CLK=0
6-8 ns (reset again).  Resolution time: CLK rising 50 % to |V(Q)-V(QB)| >
90 % VDD.  Static currents: mean I(VPWR) over 1.5-2 ns (reset), 5.5-6 ns
(evaluate, after resolution), 7.5-8 ns (reset after a bit).  Energy per
bit: VDD * integral of I(VPWR) over one whole cycle (2-8 ns), which holds
the evaluate and the precharge-restore charge.
Bounds (stated in cells/acmira__trng_1/README.md): see BOUNDS below.
--noise-seed S (default 0 = no noise, the deck unchanged): the device-noise
source of scripts/noise/devnoise.py on every transistor (sample time
benchnoise.NT['trng']); the transient of seed s at corner c gets the noise
seed eval_seed(S, c, s).  The figures of cells/acmira__trng_1/figures.tsv
are the noise-free ones: with a seed, the figure comparison is left out and
--update refused.
"""
import argparse
import os
import statistics as st
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import benchlib as B  # noqa: E402
import figures  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'noise'))
import benchnoise as BN  # noqa: E402

CELL = 'acmira__trng_1'
# corner: (max resolution time s, max static reset/evaluate current A,
#          max energy per bit J, max reset current 1.5-2 ns after a bit A:
#          the foot node of the winning side still charging through its
#          latch nfet in subthreshold)
BOUNDS = {'tt_mm': (1.0e-9, 1e-9, 50e-15, 50e-9), 'ss_mm': (1.5e-9, 1e-9, 50e-15, 50e-9)}
T_REL = 2.025e-9
TEMP = 25.0         # C, the bench's (its deck and its noise)


def deck(corner, pex, seeds, cell=CELL, noise_seed=0):
    txt, ports = B.tb_subckt(pex, cell)
    conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'Q': 'q', 'QB': 'qb', 'Y': 'y', 'CLK': 'clk'}
    body = [txt,
            'Vp vp 0 %g' % B.VDD,
            'Vclk clk 0 PWL(0 0 2n 0 2.05n {v} 6n {v} 6.05n 0)'.replace('{v}', '%g' % B.VDD),
            'Cy y 0 2f', B.inst('t', cell, ports, conn)]
    if noise_seed:
        # CLK rises (the precharge pfets open) from 2 to 2.05 ns
        body = [BN.instrument('\n'.join(body), noise_seed, 'trng', 8e-9, cell, TEMP, corner, release=(2e-9, 2.05e-9))]
    L = ['* trng bench %s' % corner, '.lib %s %s' % (B.LIB, corner), '.option temp=%g' % TEMP, B.BENCH_OPTIONS] + body + [
         '.control', 'set wr_singlescale', 'set wr_vecnames']
    for s in seeds:
        L += ['setseed %d' % s, 'reset']
        if noise_seed:
            L += BN.reseed(body[0], BN.eval_seed(noise_seed, corner, s))
        L += ['tran 5p 8n', 'wrdata s%d.txt v(q) v(qb) v(y) i(vp)' % s]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def measure(corner, pex, seeds, rd, cell=CELL, noise_seed=0):
    """One ngspice process, every seed: (resolution times, ones, reset/evaluate/
    after-bit currents, energies per bit, unresolved seeds, ngspice time)."""
    log, dt = B.run_ngspice(rd, 'trng', deck(corner, pex, seeds, cell, noise_seed))
    tres, ones, ir, ie, ir2, eb, bad = [], 0, [], [], [], [], []
    for s in seeds:
        d = B.read_wrdata(os.path.join(rd, 's%d.txt' % s), stop=8e-9)
        t = d['time']
        dd = [abs(x - y) for x, y in zip(d['v(q)'], d['v(qb)'])]
        tr = B.cross(t, dd, 0.9 * B.VDD, after=T_REL, rising=True)
        y = B.at(t, d['v(y)'], 5.9e-9)
        if tr is None or not (y < 0.1 * B.VDD or y > 0.9 * B.VDD):
            bad.append('seed %d: unresolved (Y=%.2f)' % (s, y)); continue
        tres.append(tr - T_REL)
        ones += y > B.VDD / 2
        i = [-x for x in d['i(vp)']]          # current out of the supply
        ir.append(B.integ(t, i, 1.5e-9, 2e-9) / 0.5e-9)
        ie.append(B.integ(t, i, 5.5e-9, 6e-9) / 0.5e-9)
        ir2.append(B.integ(t, i, 7.5e-9, 8e-9) / 0.5e-9)
        eb.append(B.VDD * B.integ(t, i, 2e-9, 8e-9))
    return tres, ones, ir, ie, ir2, eb, bad, dt


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(B.REPO, 'build', 'store', 'trng'))
    ap.add_argument('--seeds', type=int, default=48)
    ap.add_argument('--pex', default=None)
    ap.add_argument('--update', action='store_true',
                    help='write the figures to cells/acmira__trng_1/figures.tsv (else: compare with them, 3 %%)')
    ap.add_argument('--noise-seed', type=int, default=0,
                    help='device noise on every transistor with this seed (scripts/noise/benchnoise.py); 0 = off')
    a = ap.parse_args()
    if a.update and a.noise_seed:
        print('FAIL store/trng/update: the committed figures are the noise-free ones (--update with --noise-seed %d)' % a.noise_seed)
        return 1
    rows = []
    pex = a.pex or B.pex_path(CELL)
    seeds = list(range(1, a.seeds + 1))
    fails = 0
    for corner in ('tt_mm', 'ss_mm'):
        try:
            tres, ones, ir, ie, ir2, eb, bad, dt = measure(corner, pex, seeds, os.path.join(a.out, corner),
                                                           noise_seed=a.noise_seed)
        except B.NgspiceError as e:
            print('FAIL store/trng/%s/run: ngspice: %s' % (corner, e))
            fails += 1
            continue
        tmax, imax, emax, itail = BOUNDS[corner]
        n = len(tres)
        if bad or n == 0:
            print('FAIL store/trng/%s/resolve: %d of %d seeds: %s' % (corner, len(bad), len(seeds), '; '.join(bad[:4])))
            fails += 1
            continue
        tq = sorted(tres)
        summ = 'n=%d min %.0f ps median %.0f ps p90 %.0f ps max %.0f ps (mean %.0f sd %.0f ps), ones %d/%d' % (
            n, tq[0] * 1e12, st.median(tq) * 1e12, tq[int(0.9 * (n - 1))] * 1e12, tq[-1] * 1e12,
            st.mean(tq) * 1e12, st.pstdev(tq) * 1e12, ones, n)
        name = 'store/trng/%s/resolution_time' % corner
        if tq[-1] > tmax:
            print('FAIL %s: max %.0f ps > bound %.0f ps: %s' % (name, tq[-1] * 1e12, tmax * 1e12, summ)); fails += 1
        elif len(set(round(x * 1e14) for x in tq)) < 2:
            print('FAIL %s: every seed gives the same time (mismatch not drawn?): %s' % (name, summ)); fails += 1
        else:
            print('PASS %s: %s (bound %.0f ps)' % (name, summ, tmax * 1e12))
        for nm, v, lim in (('reset_current', ir, imax), ('evaluate_current', ie, imax),
                           ('reset_current_after_bit', ir2, itail)):
            name = 'store/trng/%s/%s' % (corner, nm)
            m = max(v)
            info = 'max %.3g A mean %.3g A over %d seeds (bound %.0e A)' % (m, st.mean(v), n, lim)
            if m > lim:
                print('FAIL %s: %s' % (name, info)); fails += 1
            else:
                print('PASS %s: %s' % (name, info))
        name = 'store/trng/%s/energy_per_bit' % corner
        info = 'mean %.2f fJ max %.2f fJ per cycle (bound %.0f fJ)' % (st.mean(eb) * 1e15, max(eb) * 1e15, emax * 1e15)
        if max(eb) > emax or min(eb) <= 0:
            print('FAIL %s: %s' % (name, info)); fails += 1
        else:
            print('PASS %s: %s' % (name, info))
        print('  note: %s ngspice %.1f s for %d seeds' % (corner, dt, len(seeds)))
        c = corner.split('_')[0]
        figs = [('res_median_ps_' + c, st.median(tq) * 1e12, 'ps', 'resolution time CLK -> abs(Q-QB) > 90 %% VDD, median over %d seeds (%s, 25 C)' % (n, corner)),
                ('res_max_ps_' + c, tq[-1] * 1e12, 'ps', 'same, maximum (%s)' % corner),
                ('energy_per_bit_' + c, st.mean(eb) * 1e15, 'fJ', 'energy per random bit, one CLK cycle, mean (%s)' % corner)]
        for k, v, u, d in figs:
            if a.update:
                rows.append((k, '%.2f' % v, u, d))
            elif a.noise_seed:
                print('  note: %s %.2f %s with device noise (seed %d; the committed figure is noise-free)' % (k, v, u, a.noise_seed))
            else:
                good, msg = figures.check(CELL, k, v, 0.03)
                print('%s store/trng/figure_%s_current: %s' % ('PASS' if good else 'FAIL', k, msg))
                fails += not good
    if a.update and not fails:
        figures.update(CELL, 'scripts/store/trng.py', rows)
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(B.guard('store/trng/run', main))
