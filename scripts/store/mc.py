#!/usr/bin/env python3
"""(d) `make mc`: acmira__srampuf_1 mismatch Monte Carlo on the parasitic
netlist (tt_mm, 25 C, one ngspice process).

Each of NCHIP instances ("chips") is a bank of NBITS srampuf cells sharing
VSW (ramped 0 -> VDD in 1 ns, as the header switch would) drawn with
`setseed <chip>` + `reset`; its bits are the Y outputs.  Reported: ones
ratio (overall and per chip), inter-chip fractional Hamming distance over
all pairs (mean, sd, min, max), reproducibility (chips 1 and 2 drawn again
at the end must give the same bits), energy per readout bit (VSW and VPWR
supply energy from the start of the VSW ramp to the time the last Y is
valid, divided by NBITS), and the readout time.
Bounds: ones ratio in [0.40, 0.60], mean HD in [0.40, 0.60], every bit
valid, repeat draws identical, at least one bit differs between any two
chips.
usage: mc.py [--chips 32] [--bits 32] [--report file.md] [--pex file] [--tag mc]
"""
import argparse
import itertools
import os
import statistics as st
import sys
import time
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as B  # noqa: E402

CELL = 'acmira__srampuf_1'
T0, T1, TSTOP = 1e-9, 2e-9, 5e-9


def deck(pex, nbits, seeds):
    txt, ports = B.tb_subckt(pex, CELL, extra=())
    L = ['* srampuf bank MC', '.lib %s tt_mm' % B.LIB, '.option temp=25 rshunt=1e12', txt,
         'Vp vp 0 %g' % B.VDD, 'Vsw vsw 0 PWL(0 0 %g 0 %g %g)' % (T0, T1, B.VDD)]
    for b in range(nbits):
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y%d' % b}
        L.append(B.inst('b%d' % b, CELL, ports, conn))
        L.append('Cy%d y%d 0 1f' % (b, b))
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    ys = ' '.join('v(y%d)' % b for b in range(nbits))
    for k, s in enumerate(seeds):
        L += ['setseed %d' % s, 'reset', 'tran 10p %g' % TSTOP, 'wrdata run%d.txt i(vp) i(vsw) %s' % (k, ys)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def read(path):
    rows = [l.split() for l in open(path) if l.strip()]
    return {h: [float(r[i]) for r in rows[1:]] for i, h in enumerate(rows[0])}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--chips', type=int, default=32)
    ap.add_argument('--bits', type=int, default=32)
    ap.add_argument('--out', default=os.path.join(B.REPO, 'build', 'store', 'mc'))
    ap.add_argument('--report', default=None, help='also write the summary here')
    ap.add_argument('--pex', default=None)
    ap.add_argument('--tag', default='mc')
    a = ap.parse_args()
    pex = a.pex or B.pex_path(CELL)
    chips = list(range(1, a.chips + 1))
    seeds = chips + [1, 2]
    t0 = time.time()
    log, dt = B.run_ngspice(a.out, 'mc', deck(pex, a.bits, seeds))
    bits, invalid, energy, tvalid = [], [], [], []
    for k, s in enumerate(seeds):
        f = os.path.join(a.out, 'run%d.txt' % k)
        if not os.path.isfile(f):
            print('FAIL store/%s/run: ngspice wrote no data for seed %d (see %s/mc.log)' % (a.tag, s, a.out))
            return 1
        d = read(f)
        t = d['time']
        row, tv = [], T0
        for b in range(a.bits):
            y = d['v(y%d)' % b]
            yl = y[-1]
            if not (yl < 0.1 * B.VDD or yl > 0.9 * B.VDD):
                invalid.append((s, b, yl))
            v = 1 if yl > B.VDD / 2 else 0
            row.append(v)
            # Y starts high (Q=0 while VSW is down); bits that end low settle
            # when Y last crosses 10 %; ones when Y is last outside 90 %
            lvl = 0.1 * B.VDD if v == 0 else 0.9 * B.VDD
            last = T0
            for i in range(1, len(t)):
                if (y[i] > lvl) != (v == 1):
                    last = t[i]
            tv = max(tv, last)
        bits.append(row)
        tvalid.append(tv - T0)
        ptot = [-(B.VDD * ip + vs * iw) for ip, iw, vs in
                zip(d['i(vp)'], d['i(vsw)'], [B.at([0, T0, T1, 1], [0, 0, B.VDD, B.VDD], x) for x in t])]
        energy.append(B.integ(t, ptot, T0, tv) / a.bits)
    n = a.chips
    main_bits = bits[:n]
    ones = [sum(r) / a.bits for r in main_bits]
    allones = sum(map(sum, main_bits)) / (n * a.bits)
    hd = [sum(x != y for x, y in zip(main_bits[i], main_bits[j])) / a.bits
          for i, j in itertools.combinations(range(n), 2)]
    rep_ok = bits[n] == bits[0] and bits[n + 1] == bits[1]
    fails = 0

    def res(name, ok, info):
        nonlocal fails
        print('%s store/%s/%s: %s' % ('PASS' if ok else 'FAIL', a.tag, name, info))
        fails += (not ok)

    res('valid_bits', not invalid, '%d of %d readouts invalid %s' % (len(invalid), len(seeds) * a.bits, invalid[:3]))
    res('ones_ratio', 0.40 <= allones <= 0.60,
        'overall %.3f; per chip mean %.3f sd %.3f min %.3f max %.3f (bound 0.40..0.60)' % (
            allones, st.mean(ones), st.pstdev(ones), min(ones), max(ones)))
    res('hamming_distance', 0.40 <= st.mean(hd) <= 0.60 and min(hd) > 0,
        'inter-chip mean %.3f sd %.3f min %.3f max %.3f over %d pairs (bound mean 0.40..0.60, min > 0)' % (
            st.mean(hd), st.pstdev(hd), min(hd), max(hd), len(hd)))
    res('same_seed_same_bits', rep_ok, 'seeds 1 and 2 drawn again in the same process: %s' % (
        'identical' if rep_ok else 'DIFFERENT'))
    emean = st.mean(energy)
    res('energy_per_bit', 0 < emean < 100e-15,
        'mean %.2f fJ (min %.2f max %.2f) per readout bit, VSW ramp start to last valid Y; readout %.0f ps mean, %.0f ps max' % (
            emean * 1e15, min(energy) * 1e15, max(energy) * 1e15, st.mean(tvalid) * 1e12, max(tvalid) * 1e12))
    el = time.time() - t0
    print('  note: %d chips x %d bits, ngspice %.1f s' % (n, a.bits, dt))
    md = ['# acmira__srampuf_1 Monte Carlo summary', '',
          'Made by `scripts/store/mc.py` (`make mc`): tt_mm, 25 C, VDD %.2f V, parasitic netlist' % B.VDD,
          '(build/cells/acmira__srampuf_1/acmira__srampuf_1.pex.spice), %d chips (setseed 1..%d + reset in one' % (n, n),
          'ngspice process), each a bank of %d cells sharing VSW ramped 0 -> VDD in %.0f ns; 1 fF on every Y.' % (a.bits, (T1 - T0) * 1e9),
          '', '| figure | value |', '|---|---|',
          '| ones ratio (all %d bits) | %.3f |' % (n * a.bits, allones),
          '| ones ratio per chip: mean / sd / min / max | %.3f / %.3f / %.3f / %.3f |' % (st.mean(ones), st.pstdev(ones), min(ones), max(ones)),
          '| inter-chip Hamming distance (%d pairs): mean / sd | %.3f / %.3f |' % (len(hd), st.mean(hd), st.pstdev(hd)),
          '| inter-chip HD min / max | %.3f / %.3f |' % (min(hd), max(hd)),
          '| same seed -> same bits (seeds 1, 2 redrawn) | %s |' % ('yes' if rep_ok else 'NO'),
          '| invalid readouts | %d |' % len(invalid),
          '| energy per readout bit (VSW+VPWR, ramp start to last valid Y) | %.2f fJ |' % (emean * 1e15),
          '| readout time (ramp start to last valid Y): mean / max | %.0f / %.0f ps |' % (st.mean(tvalid) * 1e12, max(tvalid) * 1e12),
          '', 'Chip 1 bits (Y, bit 0 first): `%s`' % ''.join(map(str, main_bits[0])),
          'Chip 2 bits: `%s`' % ''.join(map(str, main_bits[1])),
          '', 'Run time: %.0f s (ngspice %.0f s) on this machine.' % (el, dt), '']
    with open(os.path.join(a.out, 'mc_report.md'), 'w') as f:
        f.write('\n'.join(md))
    if a.report:
        with open(a.report, 'w') as f:
            f.write('\n'.join(md))
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(main())
