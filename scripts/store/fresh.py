#!/usr/bin/env python3
"""Fresh power-up of every SRAM PUF readout, and the whole-cycle energy per bit.

Bench (extracted netlists build/cells/<cell>/<cell>.pex.spice, combined
models, tt_mm, 25 C, 1.8 V): a bank of NBITS acmira__srampuf_1 on one header
switch (acmira__hdrtg_1 by default), all drivers real cells of ours:

    VIN (ideal pulse) -> acmira__inv_1 -> enb -> acmira__inv_2 -> EN  (header EN)
                                                  EN -> acmira__inv_2 -> CLR (bank CLR)
    every Y -> the input of an extracted sky130_fd_sc_hs__inv_1 (its own
    supply VLOAD, not counted: only its input charge, drawn through Y, is)

EN is high for T_ON (power-up, bits read at EN fall), low for T_OFF (the
header's discharge nfet pulls VSW to VGND, CLR clears Q and QB).  The
readout cycle is T_ON + T_OFF.  NCYC consecutive readouts per instance
(mismatch draw `setseed <chip>` + `reset`), then a single power-up of the
same instance from the DC state (EN = 0) as its reference.

Checks per instance:
  nodes   every storage node (Q, QB of every bit) and VSW below VSTATED
          over the last T_CHK before every EN rise (the state each readout
          starts from)
  fresh   the bits of every readout equal the single power-up's, every Y valid
Energy (--energy): one cycle, EN rise to the next EN rise (steady state:
the mean over cycles 2..NCYC of the supply energy of VDRV (drivers), VHDR
(header, hence VSW), VBANK (bank VPWR: read buffers, clear path) and VIN),
divided by NBITS.  It includes header, discharge, EN and CLR drivers, the
leakage over the whole window and the hs inv_1 input load.
Damaged copies (--damage): nodis (the header's discharge nfet removed from
its netlist), noclr (CLR tied to VGND): each must FAIL the nodes check.

--noise-seed S (default 0 = no noise, the deck unchanged): the device-noise
source of scripts/noise/devnoise.py on every transistor of the deck (bank,
header, drivers, the kit hs inv_1 loads; sample time benchnoise.NT['fresh']);
instance s gets the noise seeds eval_seed(S, s, 'long') for its NCYC readouts
and eval_seed(S, s, 'single') for its single power-up.  The committed energy
figures are noise-free: with a seed --energy only prints the energy and
--update is refused.

usage: fresh.py [--chips 1,2,3,4] [--bits 8] [--cycles 100] [--damage none|nodis|noclr]
                [--energy] [--update] [--tag name] [--noise-seed S]
"""
import argparse
import os
import re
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
HS_INV = 'sky130_fd_sc_hs__inv_1'
T_ON = 3e-9          # EN high: VSW up, bank resolves, bits read at EN fall
T_OFF = 2e-9         # EN low: VSW discharged, Q/QB cleared
T_CHK = 0.5e-9       # the nodes are checked over this window before each EN rise
VSTATED = 0.02       # V: every storage node and VSW below this before each EN
T0 = 1e-9            # first EN rise
TR = 50e-12          # VIN edges
TOL = 0.03
TEMP = 25.0          # C, the bench's (its deck and its noise)
SECTION = 'tt_mm'    # the model section of its deck (and of its noise cards)


def hs_pex():
    p = os.path.join(B.REPO, 'build', 'views', 'kit_pex_hs', HS_INV + '.pex.spice')
    if not os.path.isfile(p):
        raise SystemExit('FAIL store/fresh: %s not built (make %s)' % (p, os.path.relpath(p, B.REPO)))
    return B.permuted(p)


def sub(cell):
    """Plain subckt text of one of our extracted cells."""
    txt = open(B.pex_path(cell)).read()
    return txt[txt.index('.subckt'):]


def header_sub(hdr, damage):
    txt = sub(hdr)
    if damage != 'nodis':
        return txt
    # remove the discharge nfet: the one device with terminals on VSW and VGND
    out, n = [], 0
    for line in txt.splitlines():
        t = line.split()
        if t and t[0].upper().startswith('X') and 'nfet' in line:
            nets = [re.sub(r'\.t\d+$', '', x) for x in t[1:5]]
            if 'VSW' in (nets[0], nets[2]) and 'VGND' in (nets[0], nets[2]):
                out.append('* damaged copy: discharge removed: ' + line)
                n += 1
                continue
        out.append(line)
    if n != 1:
        raise SystemExit('FAIL store/fresh: %d discharge devices found in %s (expected 1)' % (n, hdr))
    return '\n'.join(out) + '\n'


def deck(a, seeds, tstop_long):
    txt, ports = B.tb_subckt(B.pex_path(CELL), CELL, extra=('Q', 'QB'))
    hs = open(hs_pex()).read()
    per = a.ton + a.toff
    body = [txt, hs[hs.index('.subckt'):], sub('acmira__inv_1'), sub('acmira__inv_2'), header_sub(a.hdr, a.damage),
            'Vdrv vdrv 0 %g' % B.VDD, 'Vhdr vhdr 0 %g' % B.VDD, 'Vbank vbank 0 %g' % B.VDD, 'Vload vload 0 %g' % B.VDD,
            # VIN -> enb -> EN: EN follows VIN (two inversions)
            'Vin vin 0 PULSE(0 %g %g %g %g %g %g)' % (B.VDD, T0, TR, TR, a.ton - TR, per),
            'Xd1 vin enb vdrv 0 vdrv 0 acmira__inv_1',
            'Xd2 enb en vdrv 0 vdrv 0 acmira__inv_2',
            'Xd3 en clrd vdrv 0 vdrv 0 acmira__inv_2',
            'Vclr clrd clr 0' if a.damage != 'noclr' else 'Vclr clr 0 0',
            'Xh en vsw vhdr 0 vhdr 0 %s' % a.hdr]
    for b in range(a.bits):
        conn = {'VPWR': 'vbank', 'VGND': '0', 'VPB': 'vbank', 'VNB': '0', 'VSW': 'vsw', 'CLR': 'clr',
                'Y': 'y%d' % b, 'Q': 'q%d' % b, 'QB': 'qb%d' % b}
        body.append(B.inst('b%d' % b, CELL, ports, conn))
        # hs inv_1 ports: VNB VPB VPWR VGND Y A
        body.append('Xl%d 0 vload vload 0 yl%d y%d %s' % (b, b, b, HS_INV))
    if a.noise_seed:
        # every readout: VIN rises at T0 + k per, CLR (three inverters on) falls within 0.15 ns after its edge
        body = [BN.instrument('\n'.join(body), a.noise_seed, 'fresh', tstop_long, 'fresh bench', TEMP,
                              SECTION, release=(T0, T0 + TR + 0.15e-9, per))]
    L = ['* srampuf fresh power-up bench', '.lib %s %s' % (B.LIB, SECTION), '.option temp=%g' % TEMP, B.BENCH_OPTIONS] + body
    vecs = ' '.join('v(y%d) v(q%d) v(qb%d)' % (b, b, b) for b in range(a.bits))
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    for k, s in enumerate(seeds):
        L += ['setseed %d' % s, 'reset'] + noise_seed_lines(a, body, s, 'long') + [
              'tran 20p %g' % tstop_long,
              'wrdata long%d.txt v(vin) v(vsw) i(vdrv) i(vhdr) i(vbank) i(vin) %s' % (k, vecs)] + \
            noise_seed_lines(a, body, s, 'single') + [
              # single power-up of the same draw from the DC state (EN = 0)
              'tran 20p %g' % (T0 + a.ton + 0.1e-9),
              'wrdata single%d.txt v(vin) v(vsw) %s' % (k, vecs)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def noise_seed_lines(a, body, s, which):
    return BN.reseed(body[0], BN.eval_seed(a.noise_seed, s, which)) if a.noise_seed else []


window_max = B.window_max


def bits_at(d, nbits, x):
    out, bad = [], []
    for b in range(nbits):
        v = B.at(d['time'], d['v(y%d)' % b], x)
        if not (v < 0.1 * B.VDD or v > 0.9 * B.VDD):
            bad.append((b, round(v, 3)))
        out.append(1 if v > B.VDD / 2 else 0)
    return out, bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--chips', default='1,2,3,4')
    ap.add_argument('--bits', type=int, default=8)
    ap.add_argument('--cycles', type=int, default=100)
    ap.add_argument('--hdr', default='acmira__hdrtg_1')
    ap.add_argument('--ton', type=float, default=T_ON * 1e9, help='EN high (ns)')
    ap.add_argument('--toff', type=float, default=T_OFF * 1e9, help='EN low (ns)')
    ap.add_argument('--damage', choices=['none', 'nodis', 'noclr'], default='none')
    ap.add_argument('--energy', action='store_true', help='check the energy per bit against figures.tsv')
    ap.add_argument('--update', action='store_true', help='write the figures to cells/<cell>/figures.tsv')
    ap.add_argument('--tag', default=None)
    ap.add_argument('--noise-seed', type=int, default=0,
                    help='device noise on every transistor with this seed (scripts/noise/benchnoise.py); 0 = off')
    a = ap.parse_args()
    if a.update and a.noise_seed:
        print('FAIL store/fresh/update: the committed figures are the noise-free ones (--update with --noise-seed %d)' % a.noise_seed)
        return 1
    a.ton *= 1e-9
    a.toff *= 1e-9
    seeds = [int(x) for x in a.chips.split(',')]
    tag = a.tag or ('fresh' if a.damage == 'none' else 'fresh_' + a.damage)
    out = os.path.join(B.REPO, 'build', 'store', tag)
    per = a.ton + a.toff
    tstop = T0 + a.cycles * per
    t0 = time.time()
    print('INFO store/%s: %d instance(s) x %d bits x %d readouts, cycle %.1f ns (EN high %.1f, low %.1f), header %s, damage %s'
          % (tag, len(seeds), a.bits, a.cycles, per * 1e9, a.ton * 1e9, a.toff * 1e9, a.hdr, a.damage), flush=True)
    fails = 0

    def res(name, ok, info):
        nonlocal fails
        print('%s store/%s/%s: %s' % ('PASS' if ok else 'FAIL', tag, name, info))
        fails += (not ok)

    try:
        log, dt = B.run_ngspice(out, 'fresh', deck(a, seeds, tstop))
    except B.NgspiceError as e:
        res('run', False, 'ngspice: %s' % e)
        return 1

    worst_v, worst_vsw, nbad, emean_all, ebrk = -1, -1, 0, [], None
    tclear, tsettle = [], []
    for k, s in enumerate(seeds):
        d = B.read_wrdata(os.path.join(out, 'long%d.txt' % k), stop=tstop)
        d1 = B.read_wrdata(os.path.join(out, 'single%d.txt' % k), stop=T0 + a.ton + 0.1e-9)
        t = d['time']
        ref, bad1 = bits_at(d1, a.bits, T0 + a.ton - 0.05e-9)
        nodes = [d['v(q%d)' % b] for b in range(a.bits)] + [d['v(qb%d)' % b] for b in range(a.bits)]
        vmax_c, vsw_c, diff, invalid = [], [], 0, len(bad1)
        for c in range(a.cycles):
            ton = T0 + c * per
            if c > 0:
                # the state this readout starts from
                vmax_c.append(window_max(t, nodes, ton - T_CHK, ton))
                vsw_c.append(window_max(t, [d['v(vsw)']], ton - T_CHK, ton))
            bits, bad = bits_at(d, a.bits, ton + a.ton - 0.05e-9)
            invalid += len(bad)
            diff += sum(x != y for x, y in zip(bits, ref))
        # clear time (EN fall to every node and VSW below VSTATED) and Y settle
        # time (EN rise to the last Y in its final band), cycles 1..N
        allv = nodes + [d['v(vsw)']]
        for c in range(a.cycles):
            ton = T0 + c * per
            tf = ton + a.ton
            tc = None
            for i, x in enumerate(t):
                if x > tf and all(abs(y[i]) < VSTATED for y in allv):
                    tc = x - tf
                    break
            tclear.append(tc if tc is not None else float('inf'))
            ts = ton
            for b in range(a.bits):
                y = d['v(y%d)' % b]
                yf = B.at(t, y, tf - 0.05e-9)
                for i, x in enumerate(t):
                    if ton <= x <= tf and ((y[i] > B.VDD / 2) != (yf > B.VDD / 2) or 0.1 * B.VDD < y[i] < 0.9 * B.VDD):
                        ts = max(ts, x)
            tsettle.append(ts - ton)
        # the state after the last readout (before a 101st EN)
        tend = T0 + a.cycles * per
        vmax_c.append(window_max(t, nodes, tend - T_CHK, tend - 1e-12))
        vsw_c.append(window_max(t, [d['v(vsw)']], tend - T_CHK, tend - 1e-12))
        worst_v = max(worst_v, max(vmax_c))
        worst_vsw = max(worst_vsw, max(vsw_c))
        nbad += sum(v >= VSTATED for v in vmax_c + vsw_c)
        res('chip%d_nodes_cleared' % s, max(vmax_c) < VSTATED and max(vsw_c) < VSTATED,
            'before each of %d EN rises: storage nodes max %.1f mV, VSW max %.1f mV (bound < %.0f mV); %d over'
            % (len(vmax_c), max(vmax_c) * 1e3, max(vsw_c) * 1e3, VSTATED * 1e3,
               sum(v >= VSTATED for v in vmax_c) + sum(v >= VSTATED for v in vsw_c)))
        res('chip%d_fresh_bits' % s, diff == 0 and invalid == 0,
            '%d readouts x %d bits equal the single power-up %s: %d differ, %d invalid'
            % (a.cycles, a.bits, ''.join(map(str, ref)), diff, invalid))
        # energy per cycle, EN rise (VIN rise) to the next EN rise, cycles 2..N
        e = []
        names = ('i(vdrv)', 'i(vhdr)', 'i(vbank)')
        brk = [[], [], [], []]
        for c in range(1, a.cycles):
            x0, x1 = T0 + c * per, T0 + (c + 1) * per
            parts = [B.integ(t, [-B.VDD * i for i in d[n]], x0, x1) for n in names]
            parts.append(B.integ(t, [-v * i for v, i in zip(d['v(vin)'], d['i(vin)'])], x0, x1))
            for j in range(4):
                brk[j].append(parts[j])
            e.append(sum(parts) / a.bits)
        if e:
            emean_all.append(st.mean(e))
            ebrk = [st.mean(x) / a.bits for x in brk]
            print('INFO store/%s/chip%d_energy: %.2f fJ per bit per cycle (cycles 2..%d: min %.2f max %.2f); '
                  'drivers %.2f, header+VSW %.2f, bank VPWR %.2f, VIN %.3f fJ per bit'
                  % (tag, s, st.mean(e) * 1e15, a.cycles, min(e) * 1e15, max(e) * 1e15,
                     *(x * 1e15 for x in ebrk)))
    print('INFO store/%s: clear time (EN fall to every node and VSW < %.0f mV) max %.3f ns; Y settle (EN rise to last Y '
          'in its final band) max %.3f ns; cycle %.1f ns' % (tag, VSTATED * 1e3, max(tclear) * 1e9, max(tsettle) * 1e9, per * 1e9))
    print('INFO store/%s: worst storage node %.2f mV, worst VSW %.2f mV before an EN; ngspice %.0f s, total %.0f s'
          % (tag, worst_v * 1e3, worst_vsw * 1e3, dt, time.time() - t0))
    if a.energy or a.update:
        em = st.mean(emean_all)
        key = 'energy_cycle_per_bit'
        desc = ('whole readout cycle (%.0f ns: EN high %.0f, low %.0f) per bit, bank of %d on %s: header, discharge, EN '
                'and CLR drivers (acmira__inv_1/_2), leakage over the cycle, hs inv_1 input on Y (fresh.py, tt_mm 25 C)'
                % (per * 1e9, a.ton * 1e9, a.toff * 1e9, a.bits, a.hdr))
        if a.update:
            figures.update(CELL, 'scripts/store/fresh.py', [
                (key, '%.2f' % (em * 1e15), 'fJ', desc),
                ('readout_cycle_ns', '%.1f' % (per * 1e9), 'ns',
                 'readout cycle (EN period) with the discharge: every storage node and VSW below %.0f mV before the next EN '
                 '(fresh.py; make figures runs 4 instances x 100 readouts of 8 bits; in this %d-bit bank the nodes are clear %.2f ns '
                 'after EN fall and Y settled %.2f ns after EN rise, worst)'
                 % (VSTATED * 1e3, a.bits, max(tclear) * 1e9, max(tsettle) * 1e9)),
                ('clear_level_mv', '%.0f' % (VSTATED * 1e3), 'mV', 'stated level every storage node and VSW are below before each EN'),
            ])
            print('INFO store/%s: %.2f fJ written to cells/%s/figures.tsv' % (tag, em * 1e15, CELL))
        elif a.noise_seed:
            print('INFO store/%s: %.2f fJ per bit per cycle with device noise (seed %d; the committed figure is noise-free)'
                  % (tag, em * 1e15, a.noise_seed))
        else:
            good, msg = figures.check(CELL, key, em * 1e15, TOL)
            res('energy_cycle_per_bit_current', good, msg)
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(B.guard('store/fresh/run', main))
