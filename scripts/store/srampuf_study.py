#!/usr/bin/env python3
"""Noise-free decision study of the SRAM power-up PUF cells (issue 19 part 4).

A bank of BITS cells sharing VSW (the make mc bench: VSW ramped 0 -> VDD in
RAMP ns from 1 ns, CLR high until the ramp starts, 1 fF on every Y), chips
drawn with `setseed <chip>` + `reset` from <corner>_mm of the combined
models, exactly as scripts/store/mc.py.  What this bench adds:

- mismatch groups: the sky130 _mm models vary only vth0, scaled by
  1/sqrt(l*w*mult); `mult` multiplies nothing else (TOOLCHAIN.md), so a
  device given mult=1e6 keeps its drawn sample but its mismatch is 1000x
  smaller.  --mm names the groups that keep their mismatch:
    latn  the latch nfets        latp  the latch pfets (source VSW)
    clr   the clear nfets        rd    the read / dummy inverters
  Every device keeps its draw order, so a chip's samples are the same in
  every mode and the modes decompose one and the same draw.
- decision margin: a differential gate offset OFS on one latch pair
  (--knob n: the nfets, p: the pfets): +OFS/2 in series with the gate of the
  device that pulls Q towards 0 (nfet MNA, drain Q: stronger; pfet MPA,
  drain Q: weaker), -OFS/2 on its partner's.  OFS > 0 pushes the bit to
  Q = 0, Y = 1, exactly as a vth0 difference of OFS between the pair would.
  Per bit, bisection (STEPS steps in +-RANGE V, all bits of a bank at once
  in one transient) finds the OFS* at which the bit changes; the margin is
  m = -OFS* (m > 0: Y = 1 with that much vth0 difference to spare), in the
  units of the knob pair's vth0 difference, the quantity the mismatch draws.
- decision point: the VSW voltage at which |V(Q) - V(QB)| first exceeds
  0.1 V (where the pair has left its common-mode rise), per bit.

usage: srampuf_study.py --cell acmira__srampuf_1 [--netlist pex|cdl]
         [--mm latn,latp,clr,rd] [--points tt:25:1.8,tt:-40:1.8]
         [--chips 1-8] [--bits 32] [--margin] [--json out.json]
Writes one JSON record per point: bits[chip][bit], margin[chip][bit] (V, with
--margin), vsw_dec[chip][bit] (V), the command.  Run time: a 32-bit pex bank
is ~5-10 s a transient.  Use taskset -c 2-7 on the shared machine.
"""
import argparse
import json
import os
import re
import sys
import time
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as B  # noqa: E402

T0 = 1e-9
GROUPS = ('latn', 'latp', 'clr', 'rd')


def base(n):
    """Net name without the extraction's subnode suffix (Q.t1 -> Q)."""
    return re.sub(r'\.[a-z]+\d+$', '', n)


def classify(d, g, s, model):
    ds = {base(d), base(s)}
    g = base(g)
    if 'pfet' in model:
        if 'VSW' in ds:
            return 'latp'
        return 'rd'
    if g == 'CLR':
        return 'clr'
    if ds & {'Y', 'YD'}:
        return 'rd'
    if g in ('Q', 'QB') and ds & {'Q', 'QB'}:
        return 'latn'
    raise SystemExit('unclassified nfet %s %s %s' % (d, g, s))


def study_subckt(path, cell, keep, knob):
    """The cell's subckt with ports Q QB OFS added, mult=1e6 on the groups
    not in keep, and the offset sources on the latch pair of the knob (n:
    nfets, p: pfets): +OFS/2 on the gate of the device that pulls Q towards
    0 (nfet MNA, drain Q; pfet MPA, drain Q: its gate up = weaker), -OFS/2 on
    its partner's.  Returns (text, ports, {group: count})."""
    txt = open(path).read().replace('\n+', ' ')
    m = re.search(r'^\.subckt\s+' + re.escape(cell) + r'\s+(.*)$', txt, re.M | re.I)
    if not m:
        raise SystemExit('no .subckt %s in %s' % (cell, path))
    end = re.search(r'^\.ends', txt[m.end():], re.M | re.I)
    body = txt[m.end():m.end() + end.start()]
    ports = m.group(1).split()
    for p in ('VPB', 'VNB'):
        if p not in ports:
            ports.append(p)
    ports += ['Q', 'QB', 'OFS']
    out, count, ofs = [], dict((g, 0) for g in GROUPS), []
    for line in body.splitlines():
        t = line.split()
        if t and t[0][0] in 'Xx' and len(t) > 5 and 'fet_01v8' in t[5]:
            d, g, s, b, model = t[1:6]
            grp = classify(d, g, s, model)
            count[grp] += 1
            if grp == 'lat' + knob:
                side = 'a' if (base(g) == 'QB' and 'Q' in (base(d), base(s))) else 'b'
                t[2] = 'g_ofs' + side
                ofs.append((side, base(g)))
            if grp not in keep:
                t = [x for x in t if not x.lower().startswith('mult=')] + ['mult=1e6']
            line = ' '.join(t)
        out.append(line)
    if sorted(ofs) != [('a', 'QB'), ('b', 'Q')]:
        raise SystemExit('%s: latch %sfets by gate %s (want one with drain Q gate QB, one with drain QB gate Q)' % (path, knob, ofs))
    out += ['Eofsa g_ofsa QB OFS 0 0.5', 'Eofsb g_ofsb Q OFS 0 -0.5']
    return '.subckt %s_st %s\n%s\n.ends\n' % (cell, ' '.join(ports), '\n'.join(out)), ports, count


def deck(sub, cell, ports, a, corner, temp, vdd, seeds):
    T1 = T0 + a.ramp * 1e-9
    L = ['* srampuf decision study', '.lib %s %s_mm' % (B.LIB, corner), '.option temp=%g rshunt=1e12' % temp, sub,
         'Vp vp 0 %g' % vdd, 'Vsw vsw 0 PWL(0 0 %g 0 %g %g)' % (T0, T1, vdd),
         'Vclr clr 0 PWL(0 %g %g %g %g 0)' % (vdd, T0 - 50e-12, vdd, T0)]
    nb = a.bits
    for b in range(nb):
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y%d' % b, 'CLR': 'clr',
                'Q': 'q%d' % b, 'QB': 'qb%d' % b, 'OFS': 'ofs%d' % b}
        L.append('X%d %s %s_st' % (b, ' '.join(conn[p] for p in ports), cell))
        if a.cy > 0:
            L.append('Cy%d y%d 0 %gf' % (b, b, a.cy))
        L.append('Vofs%d ofs%d 0 dc 0' % (b, b))
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    half = vdd / 2
    for k, s in enumerate(seeds):
        f = 'res%d.txt' % k
        L += ['setseed %d' % s, 'reset']
        for b in range(nb):
            L += ['alter vofs%d dc = 0' % b]
        L += ['tran 10p %g' % (a.tstop * 1e-9), 'let n = length(time)']
        # bit at OFS = 0 and the decision point (VSW where |Q-QB| > 0.1 V)
        for b in range(nb):
            L += ['let yb = v(y%d)[n-1]' % b, 'let dq = abs(v(q%d)-v(qb%d))' % (b, b),
                  'meas tran td%d when dq=0.1 cross=1' % b,
                  'echo "bit %d $&yb $&td%d" >> %s' % (b, b, f)]
        if a.margin:
            # bisection state in shell variables: a `let` vector lives in the
            # plot of its transient and is gone after the next one
            for b in range(nb):
                L += ['set lo%d = %g' % (b, -a.range), 'set hi%d = %g' % (b, a.range)]
            L += ['repeat %d' % a.steps]
            for b in range(nb):
                L += ['let tmp = ($lo%d+$hi%d)/2' % (b, b), 'set mid%d = "$&tmp"' % b, 'alter vofs%d dc = $mid%d' % (b, b)]
            L += ['tran 10p %g' % (a.tstop * 1e-9), 'let n = length(time)']
            for b in range(nb):
                L += ['if v(y%d)[n-1] gt %g' % (b, half), 'set hi%d = "$mid%d"' % (b, b), 'else',
                      'set lo%d = "$mid%d"' % (b, b), 'end']
            L += ['end']
            for b in range(nb):
                L += ['echo "mar %d $lo%d $hi%d" >> %s' % (b, b, b, f)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def parse_chips(s):
    out = []
    for part in s.split(','):
        if '-' in part:
            x, y = part.split('-')
            out += list(range(int(x), int(y) + 1))
        else:
            out.append(int(part))
    return out


def run_point(a, sub, ports, corner, temp, vdd, seeds, rundir):
    t0 = time.time()
    log, dt = B.run_ngspice(rundir, 'study', deck(sub, a.cell, ports, a, corner, temp, vdd, seeds))
    bits, margin, vdec = [], [], []
    T1 = T0 + a.ramp * 1e-9
    for k, s in enumerate(seeds):
        f = os.path.join(rundir, 'res%d.txt' % k)
        if not os.path.isfile(f):
            raise SystemExit('ngspice wrote no result for seed %d (%s/study.log)' % (s, rundir))
        row, mrow, vrow = [None] * a.bits, [None] * a.bits, [None] * a.bits
        for line in open(f):
            t = line.split()
            if t[0] == 'bit':
                b, y = int(t[1]), float(t[2])
                if not (y < 0.1 * vdd or y > 0.9 * vdd):
                    raise SystemExit('chip %d bit %d: Y %.3f V not a valid level at %g ns' % (s, b, y, a.tstop))
                row[b] = 1 if y > vdd / 2 else 0
                try:
                    td = float(t[3])
                    vrow[b] = round(vdd * min(max((td - T0) / (T1 - T0), 0), 1), 4)
                except (IndexError, ValueError):
                    vrow[b] = None
            elif t[0] == 'mar':
                b, lo, hi = int(t[1]), float(t[2]), float(t[3])
                # threshold OFS* in [lo, hi]; at a range end it is outside
                mrow[b] = None if (lo <= -a.range + 1e-9 or hi >= a.range - 1e-9) else round(-(lo + hi) / 2, 5)
        bits.append(row)
        margin.append(mrow)
        vdec.append(vrow)
        if a.margin:   # consistency: the margin's sign is the bit
            for b in range(a.bits):
                if mrow[b] is not None and (mrow[b] > 0) != (row[b] == 1) and abs(mrow[b]) > 2 * a.range / 2 ** a.steps:
                    raise SystemExit('chip %d bit %d: margin %g disagrees with bit %d' % (s, b, mrow[b], row[b]))
    print('  %s %g C %.2f V: %d chips, ngspice %.0f s' % (corner, temp, vdd, len(seeds), dt), flush=True)
    return dict(corner=corner, temp=temp, vdd=vdd, chips=seeds, bits=bits, margin=margin if a.margin else None,
                vsw_dec=vdec, seconds=round(time.time() - t0, 1))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--cell', default='acmira__srampuf_1')
    ap.add_argument('--netlist', default='pex', help='pex | cdl | a path')
    ap.add_argument('--mm', default='latn,latp,clr,rd', help='groups that keep their mismatch (none: no group)')
    ap.add_argument('--points', default='tt:25:1.8')
    ap.add_argument('--chips', default='1-8')
    ap.add_argument('--bits', type=int, default=32)
    ap.add_argument('--ramp', type=float, default=1.0, help='VSW ramp time (ns)')
    ap.add_argument('--tstop', type=float, default=3.5, help='bit read time (ns)')
    ap.add_argument('--cy', type=float, default=1.0, help='load on every Y (fF; make mc: 1)')
    ap.add_argument('--margin', action='store_true')
    ap.add_argument('--knob', choices=['n', 'p'], default='n', help='the latch pair that takes the offset')
    ap.add_argument('--steps', type=int, default=10)
    ap.add_argument('--range', type=float, default=0.4, help='bisection range +- (V)')
    ap.add_argument('--tag', default=None)
    ap.add_argument('--json', required=True)
    a = ap.parse_args()
    keep = set() if a.mm == 'none' else set(a.mm.split(','))
    if keep - set(GROUPS):
        raise SystemExit('--mm: unknown group(s) %s (groups %s)' % (sorted(keep - set(GROUPS)), ', '.join(GROUPS)))
    if a.netlist == 'pex':
        path = B.pex_path(a.cell)
    elif a.netlist == 'cdl':
        path = os.path.join(B.REPO, 'cells', a.cell, a.cell + '.cdl')
    else:
        path = a.netlist
    sub, ports, count = study_subckt(path, a.cell, keep, a.knob)
    if count['latn'] != 2 or count['latp'] != 2:
        raise SystemExit('%s: %s devices per group (want 2 latch nfets and 2 latch pfets)' % (path, count))
    seeds = parse_chips(a.chips)
    tag = a.tag or os.path.splitext(os.path.basename(a.json))[0]
    recs = []
    for p in a.points.split(','):
        corner, temp, vdd = p.split(':')
        rd = os.path.join(B.REPO, 'build', 'store', 'study', tag, p.replace(':', '_'))
        recs.append(run_point(a, sub, ports, corner, float(temp), float(vdd), seeds, rd))
    os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
    with open(a.json, 'w') as f:
        json.dump(dict(cell=a.cell, netlist=a.netlist, mm=sorted(keep), groups=count, ramp_ns=a.ramp,
                       tstop_ns=a.tstop, cy_fF=a.cy, knob=a.knob, steps=a.steps if a.margin else None, range=a.range,
                       command=' '.join(['scripts/store/srampuf_study.py'] + sys.argv[1:]), points=recs), f)
    return 0


if __name__ == '__main__':
    sys.exit(B.guard('store/srampuf_study/run', main))
