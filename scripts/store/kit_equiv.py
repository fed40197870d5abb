#!/usr/bin/env python3
"""Kit-cell equivalents of the storage PUF bits, on the same bench as ours.

The bench, seeds, bank size, loads, supply ramps and energy accounting are
those of scripts/store/mc.py (its deck and run functions are used as they
are); only the bit is replaced by a wrapper built from the kit's
sky130_fd_sc_hd__inv_1, extracted from the kit GDS with our own Magic recipe
(build/views/kit_pex/, scripts/views/kit_pex.tcl):

  kit_srambit  two hd inv_1 cross-coupled with their VPWR pins on VSW (the
               latch), a third inv_1 from Q on VPWR as read buffer (Y) and a
               fourth on QB as its mirror dummy: the srampuf_1 schematic
               with kit inverters.
  kit_csbit    the cspuf_1 race with its cross-coupled latch made of two hd
               inv_1 whose VGND pins are the race tails TA/TB; precharge
               pfets, EN switches and VBN feet as in cells/acmira__cspuf_1
               (schematic devices, W/L of our CDL), read inv_1 + dummy.
  kit_trngbit  the trng_1 cell likewise: two cross-coupled hd inv_1 with
               VGND pins on the CLK feet, CLK precharge pfets, read inv_1 +
               dummy; the bench of scripts/store/trng.py (48 seeds, tt_mm).

Writes the figures to cells/<our cell>/figures.tsv (source kit_equiv) with
--update, and prints the comparison with our cell's committed figures.
usage: kit_equiv.py [--cell srampuf|cspuf|trng|all] [--chips 32] [--bits 32] [--update]
"""
import argparse
import itertools
import os
import statistics as st
import sys
import types
sys.dont_write_bytecode = True
here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.path.insert(0, os.path.join(here, '..'))
import benchlib as B  # noqa: E402
import mc  # noqa: E402
import trng  # noqa: E402
import figures  # noqa: E402

KIT = 'sky130_fd_sc_hd__inv_1'
SRC = 'scripts/store/kit_equiv.py'


def kit_pex():
    p = os.path.join(B.REPO, 'build', 'views', 'kit_pex', KIT + '.pex.spice')
    if not os.path.isfile(p):
        raise SystemExit('FAIL store/kit_equiv: %s missing (scripts/views/kit_pex.tcl; make figures builds it)' % p)
    return p


def kinv(name, a, y, vpwr, vgnd):
    # kit port order: VPB VNB VGND VPWR A Y (checked against the extracted subckt)
    return 'X%s VPB VNB %s %s %s %s %s' % (name, vgnd, vpwr, a, y, KIT)


def wrapper(kind, out):
    txt = open(kit_pex()).read()
    hdr = [l for l in txt.splitlines() if l.lower().startswith('.subckt %s ' % KIT.lower())]
    if not hdr or hdr[0].split()[2:] != ['VPB', 'VNB', 'VGND', 'VPWR', 'A', 'Y']:
        raise SystemExit('FAIL store/kit_equiv: unexpected port list of %s: %s' % (KIT, hdr))
    if kind == 'srampuf':
        L = ['.subckt kit_srambit Y VSW VPWR VGND VPB VNB',
             kinv('a', 'QB', 'Q', 'VSW', 'VGND'), kinv('b', 'Q', 'QB', 'VSW', 'VGND'),
             kinv('y', 'Q', 'Y', 'VPWR', 'VGND'), kinv('d', 'QB', 'YD', 'VPWR', 'VGND'), '.ends']
    elif kind == 'trng':
        f = 'sky130_fd_pr__%s W=%s L=0.15'
        L = ['.subckt kit_trngbit CLK Y VPWR VGND VPB VNB',
             'XPPA Q CLK VPWR VPB ' + f % ('pfet_01v8', 0.55), 'XPPB QB CLK VPWR VPB ' + f % ('pfet_01v8', 0.55),
             kinv('a', 'QB', 'Q', 'VPWR', 'TA'), kinv('b', 'Q', 'QB', 'VPWR', 'TB'),
             'XMFA TA CLK VGND VNB ' + f % ('nfet_01v8', 0.42), 'XMFB TB CLK VGND VNB ' + f % ('nfet_01v8', 0.42),
             kinv('y', 'Q', 'Y', 'VPWR', 'VGND'), kinv('d', 'QB', 'YD', 'VPWR', 'VGND'), '.ends']
    else:
        f = 'sky130_fd_pr__%s W=%s L=0.15'
        L = ['.subckt kit_csbit EN VBN Y VPWR VGND VPB VNB',
             'XPPA Q EN VPWR VPB ' + f % ('pfet_01v8', 0.55), 'XPPB QB EN VPWR VPB ' + f % ('pfet_01v8', 0.55),
             kinv('a', 'QB', 'Q', 'VPWR', 'TA'), kinv('b', 'Q', 'QB', 'VPWR', 'TB'),
             'XMEA TA EN SA VNB ' + f % ('nfet_01v8', 0.42), 'XMEB TB EN SB VNB ' + f % ('nfet_01v8', 0.42),
             'XMFA SA VBN VGND VNB ' + f % ('nfet_01v8', 0.42), 'XMFB SB VBN VGND VNB ' + f % ('nfet_01v8', 0.42),
             kinv('y', 'Q', 'Y', 'VPWR', 'VGND'), kinv('d', 'QB', 'YD', 'VPWR', 'VGND'), '.ends']
    os.makedirs(out, exist_ok=True)
    p = os.path.join(out, 'kit_%s.spice' % kind)
    with open(p, 'w') as fh:
        fh.write(txt[txt.lower().index('.subckt'):] + '\n' + '\n'.join(L) + '\n')
    return p


def run_trng(update):
    out = os.path.join(B.REPO, 'build', 'store', 'kit_trng')
    pex = wrapper('trng', out)
    seeds = list(range(1, 49))   # trng.py's default
    tres, ones, ir, ie, ir2, eb, bad, dt = trng.measure('tt_mm', pex, seeds, out, cell='kit_trngbit')
    ok = not bad and tres
    if not ok:
        print('FAIL store/kit_equiv_trng/measured: %d unresolved: %s' % (len(bad), bad[:3]))
        return 1
    tq = sorted(tres)
    med, mx, e = st.median(tq) * 1e12, tq[-1] * 1e12, st.mean(eb) * 1e15
    print('INFO store/kit_equiv_trng: %d seeds tt_mm: resolution median %.0f ps, max %.0f ps; energy per bit %.2f fJ; '
          'ones %d/%d; ngspice %.0f s' % (len(seeds), med, mx, e, ones, len(tres), dt))
    print('PASS store/kit_equiv_trng/measured: every seed resolved')
    if update:
        d = 'hd inv_1-based equivalent: '
        figures.update('acmira__trng_1', SRC, [
            ('kit_res_median_ps_tt', '%.2f' % med, 'ps', d + 'resolution time, median (tt_mm)'),
            ('kit_res_max_ps_tt', '%.2f' % mx, 'ps', d + 'resolution time, maximum (tt_mm)'),
            ('kit_energy_per_bit_tt', '%.2f' % e, 'fJ', d + 'energy per random bit (tt_mm)')])
    return 0


def run(kind, chips, nbits, update):
    if kind == 'trng':
        return run_trng(update)
    out = os.path.join(B.REPO, 'build', 'store', 'kit_' + kind)
    pex = wrapper(kind, out)
    # the operating point of make mc (mc.py's defaults): tt_mm, 25 C, no noise
    a = types.SimpleNamespace(out=out, bits=nbits, corner='tt', temp=25.0, noise_seed=0)
    seeds = list(range(1, chips + 1))
    if kind == 'srampuf':
        mc.CELL, ours, fn = 'kit_srambit', 'acmira__srampuf_1', mc.run_srampuf
    else:
        mc.CS_CELL, ours, fn = 'kit_csbit', 'acmira__cspuf_1', mc.run_cspuf
    r, err = fn(a, pex, seeds)
    if r is None:
        print('FAIL store/kit_equiv_%s/run: %s' % (kind, err))
        return 1
    bits = r['bits']
    ones = sum(map(sum, bits)) / (chips * nbits)
    hd = st.mean(sum(x != y for x, y in zip(bits[i], bits[j])) / nbits
                 for i, j in itertools.combinations(range(chips), 2))
    e = st.mean(r['energy'])
    if kind == 'srampuf':
        e += mc.HDR_FJ * 1e-15 / nbits   # the same header share as ours
        what = 'energy per readout bit incl. header share (same bench as ours)'
    else:
        what = 'energy per evaluation, VPWR+VPB one cycle + bias share (same bench as ours)'
    inval = len(r['invalid'])
    print('INFO store/kit_equiv_%s: %d chips x %d bits: ones %.3f, HD %.3f, %s %.2f fJ, invalid %d, '
          'readout mean %.0f ps, ngspice %.0f s' % (kind, chips, nbits, ones, hd, what, e * 1e15, inval,
                                                   st.mean(r['tvalid']) * 1e12, r['dt']))
    ok = inval == 0 and e > 0
    print('%s store/kit_equiv_%s/measured: %d invalid readouts, energy %.2f fJ' % ('PASS' if ok else 'FAIL', kind, inval, e * 1e15))
    if update:
        d = 'hd inv_1-based equivalent: '
        figures.update(ours, SRC, [
            ('kit_energy_per_bit', '%.2f' % (e * 1e15), 'fJ', d + what),
            ('kit_ones_ratio', '%.3f' % ones, '', d + 'ones ratio, %d chips x %d bits' % (chips, nbits)),
            ('kit_hd_mean', '%.3f' % hd, '', d + 'mean inter-instance HD'),
            ('kit_readout_ps', '%.0f' % (st.mean(r['tvalid']) * 1e12), 'ps', d + 'readout time, mean'),
            ('kit_invalid', '%d' % inval, '', d + 'invalid readouts'),
        ])
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cell', choices=['srampuf', 'cspuf', 'trng', 'all'], default='all')
    ap.add_argument('--chips', type=int, default=32)
    ap.add_argument('--bits', type=int, default=32)
    ap.add_argument('--update', action='store_true', help='write cells/<cell>/figures.tsv')
    a = ap.parse_args()
    rc = 0
    for k in (['srampuf', 'cspuf', 'trng'] if a.cell == 'all' else [a.cell]):
        rc |= run(k, a.chips, a.bits, a.update)
    return rc


if __name__ == '__main__':
    sys.exit(B.guard('store/kit_equiv/run', main))
