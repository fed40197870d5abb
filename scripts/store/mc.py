#!/usr/bin/env python3
"""(d) `make mc`: mismatch Monte Carlo of the PUF cells on their parasitic
netlists (tt_mm, 25 C, one ngspice process per cell).

--cell srampuf (default): acmira__srampuf_1; --cell srampuf2: acmira__srampuf_2
(the long-pfet redesign; same bench, deck and figures).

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
Energy per readout bit is given twice: as drawn from the ideal VSW ramp
(integral of v*i) and as VDD times the charge through VSW (what a header
switch from VPWR delivers), each plus the VPWR energy; the header's own
overhead per EN cycle (HDR_FJ, stated in the report) is added per bit of
the bank.

--cell cspuf: acmira__cspuf_1, a bank of NBITS cells sharing EN and VBN;
VBN from one diode-connected nfet (W 0.42, L 4) fed by IREF from VPWR
(the bias scheme of cells/acmira__cspuf_1/README.md).  Cycle: EN=0
(precharge) to T_EN, EN=1 (race) to T_OFF, EN=0 again to TSTOP.  Bit = Y
at T_OFF.  Energy per evaluation: VPWR energy over one cycle (T_EN ..
TSTOP: race, latch, precharge restore) per cell, plus the bias branch
(IREF x VDD x cycle) shared by the bank.  Same bounds.
Operating point (scripts/stability): --temp (C, default 25), --vdd (V, default
1.8), --corner (model section tt|ss|ff, the _mm mismatch section is used;
default tt), --noise-seed S (default 0 = no noise, the deck unchanged; else
the device-noise source of scripts/noise/devnoise.py on every transistor of the
deck, cells and bias diode, the noise cards those of the corner (a transistor
without a noise fit there: `FAIL noise: cell ... device ... (rule: ...)`, exit 1),
sample time benchnoise.NT; transient k, chip seed c,
repetition r gets the noise seed eval_seed(S, c, r): the repeat draws of chips
1 and 2 re-run their first evaluation, same mismatch and same noise, and must
give the same bits), --reps R (each chip is
evaluated R times, all reps of chips 1..N, then the repeat draws), --t-en,
--t-off (cspuf: EN rise, EN fall = bit time; ns; default 2, 22), --t-stop
(end of the transient, ns; srampuf 5, cspuf 26: the cspuf energy figure
needs the 4 ns after EN fall), --bits-json (write every
readout), --no-repeat (no repeat draws), --first-chip (seeds from here).  The defaults give the `make mc` deck unchanged.
usage: mc.py [--cell srampuf|cspuf] [--chips 32] [--bits 32] [--report file.md] [--pex file] [--tag mc]
"""
import argparse
import itertools
import os
import statistics as st
import sys
import time
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
import benchlib as B  # noqa: E402
import figures  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'noise'))
import benchnoise as BN  # noqa: E402

CELL = 'acmira__srampuf_1'
T0, T1, TSTOP = 1e-9, 2e-9, 5e-9
# header switch overhead per EN on/off cycle (fJ): acmira__hdrtg_1's committed
# figure (scripts/arb/energy.py, tt, VSW unloaded; re-measured in make test);
# shared by the bank
HDR_FJ = float(figures.load('acmira__hdrtg_1')['energy_per_readout'][0])
# CLR falls this long before the VSW ramp starts (s)
CLR_LEAD = float(os.environ.get('MC_CLR_LEAD', '0'))
CS_CELL = 'acmira__cspuf_1'
# bank bias (cells/acmira__cspuf_1/README.md): one diode-connected nfet W 0.42
# L CS_DIODE_L fed by CS_IREF; the feet (L 0.15) run several times IREF
CS_IREF = 1e-6
CS_DIODE_L = 4.0
CS_T_EN, CS_T_OFF, CS_TSTOP = 2e-9, 22e-9, 26e-9


def noisy(op):
    return bool(getattr(op, 'noise_seed', 0))


def with_noise(op, body, tstop, cell, release):
    """The bench netlist lines BODY (no analyses) as they go into the deck:
    unchanged without a noise seed, else with devnoise on every transistor, the
    cards those of the model section the deck loads (section(op)); release: when
    the bench's clear or precharge switch opens (benchnoise.window)."""
    if not noisy(op):
        return body
    return [BN.instrument('\n'.join(body), op.noise_seed, op.bench, tstop, cell, op.temp, section(op),
                          release=release)]


def tran_lines(op, text, seed, k):
    """setseed + reset of the draw; with noise, the noise seed of transient k:
    eval_seed(S, chip seed, repetition), the keys in op.eval_keys."""
    L = ['setseed %d' % seed, 'reset']
    if noisy(op):
        chip, rep = op.eval_keys[k]
        assert chip == seed, 'evaluation keys out of step with the seeds'
        L += BN.reseed(text, BN.eval_seed(op.noise_seed, chip, rep))
    return L


def eval_keys(chips, reps, repeat):
    """(chip seed, repetition) of every transient: all chips rep 0, all chips rep 1, ...,
    then the repeat draws (chips 1 and 2), which repeat their repetition 0."""
    return [(c, r) for r in range(reps) for c in chips] + [(c, 0) for c in repeat]


def section(op):
    """The model section of the deck: the corner's mismatch section."""
    return '%s_mm' % op.corner


def header_lines(op):
    return ['.lib %s %s' % (B.LIB, section(op)), '.option temp=%g rshunt=1e12' % op.temp, B.BENCH_OPTIONS]


def deck(pex, nbits, seeds, op):
    txt, ports = B.tb_subckt(pex, CELL, extra=())
    body = [txt,
            'Vp vp 0 %g' % B.VDD, 'Vsw vsw 0 PWL(0 0 %g 0 %g %g)' % (T0, T1, B.VDD),
            # CLR (acmira__srampuf_1) high while VSW is off, released as the ramp starts
            'Vclr clr 0 PWL(0 %g %g %g %g 0)' % (B.VDD, T0 - CLR_LEAD - 50e-12, B.VDD, T0 - CLR_LEAD)]
    for b in range(nbits):
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y%d' % b, 'CLR': 'clr'}
        body.append(B.inst('b%d' % b, CELL, ports, conn))
        body.append('Cy%d y%d 0 1f' % (b, b))
    # CLR falls (the clear nfets open) over the 50 ps before T0 - CLR_LEAD
    body = with_noise(op, body, TSTOP, CELL, (T0 - CLR_LEAD - 50e-12, T0 - CLR_LEAD))
    L = ['* srampuf bank MC'] + header_lines(op) + body
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    ys = ' '.join('v(y%d)' % b for b in range(nbits))
    for k, s in enumerate(seeds):
        L += tran_lines(op, body[0], s, k) + ['tran 10p %g' % TSTOP, 'wrdata run%d.txt i(vp) i(vsw) %s' % (k, ys)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def deck_cspuf(pex, nbits, seeds, op):
    txt, ports = B.tb_subckt(pex, CS_CELL, extra=())
    v = B.VDD
    body = [txt,
            'Vp vp 0 %g' % v, 'Vpb vpb 0 %g' % v,
            'Ven en 0 PWL(0 0 %g 0 %g %g %g %g %g 0)' % (CS_T_EN, CS_T_EN + 50e-12, v, CS_T_OFF, v, CS_T_OFF + 50e-12),
            'Vb vpbias 0 %g' % v, 'Iref vpbias vbn %g' % CS_IREF,
            'XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=%g' % CS_DIODE_L]
    for b in range(nbits):
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vpb', 'VNB': '0', 'EN': 'en', 'VBN': 'vbn', 'Y': 'y%d' % b}
        body.append(B.inst('b%d' % b, CS_CELL, ports, conn))
        body.append('Cy%d y%d 0 1f' % (b, b))
    # EN rises (the precharge pfets open) over the 50 ps after CS_T_EN
    body = with_noise(op, body, CS_TSTOP, CS_CELL, (CS_T_EN, CS_T_EN + 50e-12))
    L = ['* cspuf bank MC'] + header_lines(op) + body
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    ys = ' '.join('v(y%d)' % b for b in range(nbits))
    for k, s in enumerate(seeds):
        L += tran_lines(op, body[0], s, k) + ['tran 20p %g' % CS_TSTOP,
                                                'wrdata run%d.txt i(vp) i(vpb) i(vb) v(vbn) %s' % (k, ys)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def settle(t, y, v, start):
    """Time Y is last outside its final band (10 % for 0, 90 % for 1)."""
    lvl = 0.1 * B.VDD if v == 0 else 0.9 * B.VDD
    last = start
    for i in range(1, len(t)):
        if (y[i] > lvl) != (v == 1):
            last = t[i]
    return last


def run_srampuf(a, pex, seeds):
    try:
        log, dt = B.run_ngspice(a.out, 'mc', deck(pex, a.bits, seeds, a))
    except B.NgspiceError as e:
        return None, 'ngspice: %s' % e
    bits, invalid, e_ramp, e_hdr, tvalid = [], [], [], [], []
    for k, s in enumerate(seeds):
        d = B.read_wrdata(os.path.join(a.out, 'run%d.txt' % k), stop=TSTOP)
        t = d['time']
        row, tv = [], T0
        for b in range(a.bits):
            y = d['v(y%d)' % b]
            yl = B.at(t, y, TSTOP)
            if not (yl < 0.1 * B.VDD or yl > 0.9 * B.VDD):
                invalid.append((s, b, yl))
            v = 1 if yl > B.VDD / 2 else 0
            row.append(v)
            # Y starts high (Q=0 while VSW is down)
            tv = max(tv, settle(t, y, v, T0))
        bits.append(row)
        tvalid.append(tv - T0)
        vsw = [B.at([0, T0, T1, 1], [0, 0, B.VDD, B.VDD], x) for x in t]
        pvp = [-B.VDD * ip for ip in d['i(vp)']]
        e_vp = B.integ(t, pvp, T0, tv)
        e_ramp.append((e_vp + B.integ(t, [-vs * iw for vs, iw in zip(vsw, d['i(vsw)'])], T0, tv)) / a.bits)
        e_hdr.append((e_vp + B.VDD * B.integ(t, [-iw for iw in d['i(vsw)']], T0, tv)) / a.bits)
    return dict(bits=bits, invalid=invalid, energy=e_hdr, e_ramp=e_ramp, tvalid=tvalid, dt=dt), None


def run_cspuf(a, pex, seeds):
    try:
        log, dt = B.run_ngspice(a.out, 'mc', deck_cspuf(pex, a.bits, seeds, a))
    except B.NgspiceError as e:
        return None, 'ngspice: %s' % e
    bits, invalid, energy, tvalid, vbn = [], [], [], [], []
    for k, s in enumerate(seeds):
        d = B.read_wrdata(os.path.join(a.out, 'run%d.txt' % k), stop=CS_TSTOP)
        t = d['time']
        row, tv = [], CS_T_EN
        for b in range(a.bits):
            y = d['v(y%d)' % b]
            yl = B.at(t, y, CS_T_OFF)
            if not (yl < 0.1 * B.VDD or yl > 0.9 * B.VDD):
                invalid.append((s, b, yl))
            v = 1 if yl > B.VDD / 2 else 0
            row.append(v)
            # Y starts low (Q precharged high); settle before EN falls
            tv = max(tv, settle([x for x in t if x <= CS_T_OFF], y, v, CS_T_EN))
        bits.append(row)
        tvalid.append(tv - CS_T_EN)
        p = [-B.VDD * (ip + ib) for ip, ib in zip(d['i(vp)'], d['i(vpb)'])]
        ebias = B.integ(t, [-B.VDD * i for i in d['i(vb)']], CS_T_EN, CS_TSTOP)
        energy.append((B.integ(t, p, CS_T_EN, CS_TSTOP) + ebias) / a.bits)
        vbn.append(B.at(t, d['v(vbn)'], CS_T_EN))
    return dict(bits=bits, invalid=invalid, energy=energy, tvalid=tvalid, dt=dt, vbn=vbn), None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cell', choices=['srampuf', 'srampuf2', 'cspuf'], default='srampuf')
    ap.add_argument('--chips', type=int, default=32)
    ap.add_argument('--bits', type=int, default=32)
    ap.add_argument('--out', default=None)
    ap.add_argument('--report', default=None, help='also write the summary here')
    ap.add_argument('--pex', default=None)
    ap.add_argument('--tag', default=None)
    ap.add_argument('--temp', type=float, default=25.0)
    ap.add_argument('--vdd', type=float, default=B.VDD)
    ap.add_argument('--corner', choices=['tt', 'ss', 'ff'], default='tt')
    ap.add_argument('--noise-seed', type=int, default=0,
                    help='device noise on every transistor with this seed (scripts/noise/benchnoise.py); 0 = off')
    ap.add_argument('--reps', type=int, default=1)
    ap.add_argument('--t-en', type=float, default=None, help='cspuf: EN rise (ns; default 2)')
    ap.add_argument('--t-off', type=float, default=None, help='cspuf: EN fall / bit time (ns; default 22)')
    ap.add_argument('--t-stop', type=float, default=None, help='end of the transient (ns; srampuf default 5, cspuf EN fall + 4)')
    ap.add_argument('--bits-json', default=None)
    ap.add_argument('--no-repeat', action='store_true', help='skip the repeat draws of chips 1 and 2')
    ap.add_argument('--first-chip', type=int, default=1, help='seed of the first chip (a share of a bank run in parallel)')
    a = ap.parse_args()
    if a.report and a.noise_seed:
        print('FAIL store/mc/report: the committed Monte-Carlo figures are the noise-free ones '
              '(--report with --noise-seed %d)' % a.noise_seed)
        return 1
    global CS_T_EN, CS_T_OFF, CS_TSTOP
    B.VDD = a.vdd
    if a.t_en is not None:
        CS_T_EN = a.t_en * 1e-9
    if a.t_off is not None:
        CS_TSTOP = a.t_off * 1e-9 + (CS_TSTOP - CS_T_OFF)
        CS_T_OFF = a.t_off * 1e-9
    global TSTOP
    if a.t_stop is not None:
        CS_TSTOP = a.t_stop * 1e-9
        TSTOP = a.t_stop * 1e-9
    global CELL
    if a.cell == 'srampuf2':
        CELL = 'acmira__srampuf_2'
        a.cell = 'srampuf'      # the same bench
    cell = CELL if a.cell == 'srampuf' else CS_CELL
    a.tag = a.tag or ({'acmira__srampuf_1': 'mc', 'acmira__srampuf_2': 'mc_srampuf2'}[CELL] if a.cell == 'srampuf' else 'mc_cspuf')
    a.out = a.out or os.path.join(B.REPO, 'build', 'store', a.tag)
    pex = a.pex or B.pex_path(cell)
    chips = list(range(a.first_chip, a.first_chip + a.chips))
    seeds = chips * a.reps + ([] if a.no_repeat else [1, 2])
    a.bench = 'srampuf' if a.cell == 'srampuf' else 'cspuf'
    a.eval_keys = eval_keys(chips, a.reps, [] if a.no_repeat else [1, 2])
    t0 = time.time()
    r, err = (run_srampuf if a.cell == 'srampuf' else run_cspuf)(a, pex, seeds)
    if r is None:
        print('FAIL store/%s/run: %s' % (a.tag, err))
        return 1
    bits, invalid, energy, tvalid, dt = r['bits'], r['invalid'], r['energy'], r['tvalid'], r['dt']
    n = a.chips
    main_bits = bits[:n]
    ones = [sum(x) / a.bits for x in main_bits]
    allones = sum(map(sum, main_bits)) / (n * a.bits)
    hd = [sum(x != y for x, y in zip(main_bits[i], main_bits[j])) / a.bits
          for i, j in itertools.combinations(range(n), 2)]
    nr = n * a.reps
    rep_ok = a.no_repeat or (bits[nr] == bits[0] and bits[nr + 1] == bits[1])
    if a.bits_json:
        import json
        with open(a.bits_json, 'w') as f:
            json.dump(dict(cell=cell, temp=a.temp, vdd=a.vdd, corner=a.corner, noise_seed=a.noise_seed,
                           nt=BN.NT[a.bench] if a.noise_seed else None,
                           noise_seeds=[BN.eval_seed(a.noise_seed, *k) for k in a.eval_keys] if a.noise_seed else None,
                           reps=a.reps, chips=n, nbits=a.bits, seeds=seeds, bits=bits,
                           invalid=[list(x) for x in invalid], tvalid_max=max(tvalid), ngspice_s=dt), f)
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
    if a.cell == 'srampuf':
        etot = emean + HDR_FJ * 1e-15 / a.bits
        res('energy_per_bit', 0 < etot < 39e-15,
            'mean %.2f fJ per readout bit incl. header share %.2f fJ (%.1f fJ / %d bits); cell alone %.2f fJ '
            '(min %.2f max %.2f) with VSW charge at VDD, %.2f fJ from the ideal ramp; readout %.0f ps mean, %.0f ps max '
            '(bound 39 fJ)' % (
                etot * 1e15, HDR_FJ / a.bits, HDR_FJ, a.bits, emean * 1e15, min(energy) * 1e15, max(energy) * 1e15,
                st.mean(r['e_ramp']) * 1e15, st.mean(tvalid) * 1e12, max(tvalid) * 1e12))
    else:
        res('energy_per_eval', 0 < emean < 100e-15,
            'mean %.2f fJ (min %.2f max %.2f) per evaluation, VPWR+VPB over one cycle + bias share; resolve %.2f ns mean, %.2f ns max '
            '(bound 100 fJ)' % (emean * 1e15, min(energy) * 1e15, max(energy) * 1e15,
                                st.mean(tvalid) * 1e9, max(tvalid) * 1e9))
    el = time.time() - t0
    print('  note: %d chips x %d bits, ngspice %.1f s' % (n, a.bits, dt))
    md = ['# %s Monte Carlo summary' % cell, '',
          'Made by `scripts/store/mc.py --cell %s` (`make mc`): %s_mm, %g C, VDD %.2f V, parasitic netlist' % (
              a.cell + ('2' if CELL.endswith('_2') else ''), a.corner, a.temp, B.VDD),
          '(build/cells/%s/%s.pex.spice), %d chips (setseed 1..%d + reset in one' % (cell, cell, n, n)]
    if a.cell == 'srampuf':
        md += ['ngspice process), each a bank of %d cells sharing VSW ramped 0 -> VDD in %.0f ns; 1 fF on every Y.' % (a.bits, (T1 - T0) * 1e9)]
    else:
        md += ['ngspice process), each a bank of %d cells sharing EN and VBN (one diode nfet W 0.42 L %g fed by' % (a.bits, CS_DIODE_L),
               '%.0f nA; VBN %.3f V); EN high %.0f..%.0f ns, bit = Y at EN fall; 1 fF on every Y.' % (
                   CS_IREF * 1e9, st.mean(r['vbn']), CS_T_EN * 1e9, CS_T_OFF * 1e9)]
    md += ['', '| figure | value |', '|---|---|',
           '| ones ratio (all %d bits) | %.3f |' % (n * a.bits, allones),
           '| ones ratio per chip: mean / sd / min / max | %.3f / %.3f / %.3f / %.3f |' % (st.mean(ones), st.pstdev(ones), min(ones), max(ones)),
           '| inter-chip Hamming distance (%d pairs): mean / sd | %.3f / %.3f |' % (len(hd), st.mean(hd), st.pstdev(hd)),
           '| inter-chip HD min / max | %.3f / %.3f |' % (min(hd), max(hd)),
           '| same seed -> same bits (seeds 1, 2 redrawn) | %s |' % ('yes' if rep_ok else 'NO'),
           '| invalid readouts | %d |' % len(invalid)]
    if a.cell == 'srampuf':
        md += ['| energy per readout bit, cell (VPWR + VDD x VSW charge, ramp start to last valid Y) | %.2f fJ |' % (emean * 1e15),
               '| same, VSW energy as drawn from the ideal ramp (integral v*i) | %.2f fJ |' % (st.mean(r['e_ramp']) * 1e15),
               '| header switch overhead per bit (%.1f fJ per EN cycle / %d bits, assumed) | %.2f fJ |' % (HDR_FJ, a.bits, HDR_FJ / a.bits),
               '| **energy per readout bit incl. header** | **%.2f fJ** |' % (etot * 1e15),
               '| readout time (ramp start to last valid Y): mean / max | %.0f / %.0f ps |' % (st.mean(tvalid) * 1e12, max(tvalid) * 1e12)]
    else:
        md += ['| energy per evaluation (VPWR+VPB one cycle, + IREF x VDD x cycle / %d) | %.2f fJ |' % (a.bits, emean * 1e15),
               '| energy per evaluation min / max | %.2f / %.2f fJ |' % (min(energy) * 1e15, max(energy) * 1e15),
               '| resolve time (EN rise to Y valid): mean / max | %.2f / %.2f ns |' % (st.mean(tvalid) * 1e9, max(tvalid) * 1e9)]
    md += ['', 'Chip 1 bits (Y, bit 0 first): `%s`' % ''.join(map(str, main_bits[0])),
           'Chip 2 bits: `%s`' % ''.join(map(str, main_bits[1])),
           '', 'Run time: %.0f s (ngspice %.0f s) on this machine.' % (el, dt), '']
    with open(os.path.join(a.out, 'mc_report.md'), 'w') as f:
        f.write('\n'.join(md))
    if a.report:
        with open(a.report, 'w') as f:
            f.write('\n'.join(md))
        # the figures the datasheet quotes (cells/<cell>/figures.tsv)
        src = 'scripts/store/mc.py'
        e_fj, e_what = (etot, 'energy per readout bit incl. header share') if a.cell == 'srampuf' else \
            (emean, 'energy per evaluation (one response bit), incl. bias share')
        figures.update(cell, src, [
            ('energy_per_bit', '%.2f' % (e_fj * 1e15), 'fJ', e_what + ' (tt_mm, 25 C, 1.8 V)'),
            ('ones_ratio', '%.3f' % allones, '', 'ones ratio, %d chips x %d bits' % (n, a.bits)),
            ('hd_mean', '%.3f' % st.mean(hd), '', 'mean inter-instance HD'),
            ('readout_ps', '%.0f' % (st.mean(tvalid) * 1e12), 'ps', 'readout time, mean'),
            ('invalid', '%d' % len(invalid), '', 'invalid readouts'),
        ])
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(B.guard('store/mc/run', main))
