#!/usr/bin/env python3
"""Cost of the device-noise sources in a bench transient (issue 18 part 1).

A bank of N acmira__srampuf_1 instances (extracted netlist, tt_mm, 25 C) on a
shared VSW ramp 0 -> 1.8 V in 1 ns, as scripts/store/mc.py runs it, 5 ns
transient, three ways in three ngspice processes:
  none     no noise sources
  fixed_gn the previous injection: a trnoise current of 4kT gamma g_n
           (g_n = 100 uS) on Q and QB of every instance (benchlib.noise_src)
  devnoise every transistor its bias-following source (devnoise.instrument)
Each prints ngspice's own analysis time (rusage), timepoints and iterations;
model loading is left out (it is the same for all three).
usage: cost.py [--n 32] [--nt 10e-12] [--out file.md]
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.normpath(os.path.join(HERE, '..', '..'))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'store'))
import devnoise as DN  # noqa: E402
import benchlib as B  # noqa: E402

CELL = 'acmira__srampuf_1'


def deck(n, mode, nt):
    txt, ports = B.tb_subckt(B.pex_path(CELL), CELL)
    L = ['* cost %s' % mode, '.lib %s tt_mm' % B.LIB, '.option temp=25']
    body = [txt, 'Vp vp 0 %g' % B.VDD, 'Vsw vsw 0 PWL(0 0 0.5n 0 1.5n %g)' % B.VDD, 'Vclr clr 0 0']
    for b in range(n):
        conn = {'VPWR': 'vp', 'VGND': '0', 'VPB': 'vp', 'VNB': '0', 'VSW': 'vsw', 'Y': 'y%d' % b, 'CLR': 'clr',
                'Q': 'q%d' % b, 'QB': 'qb%d' % b}
        body.append(B.inst('b%d' % b, CELL, ports, conn))
        if mode == 'fixed_gn':
            body += [B.noise_src('q%d' % b, 'q%d' % b, 100e-6, 25, nt), B.noise_src('qb%d' % b, 'qb%d' % b, 100e-6, 25, nt)]
    text = '\n'.join(body)
    ndev = 0
    if mode == 'devnoise':
        text, ndev = DN.instrument(text, 25.0, nt=nt)
    L += [text, '.control', 'tran %g 5n 0 %g' % (nt, nt), 'rusage all', 'quit', '.endc', '.end']
    return '\n'.join(L) + '\n', ndev


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--n', type=int, default=32)
    ap.add_argument('--nt', type=float, default=10e-12)
    ap.add_argument('--rundir', default=os.path.join(REPO, 'build', 'noise', 'cost'))
    a = ap.parse_args()
    import concurrent.futures as cf
    res = {}

    def one(mode):
        d, ndev = deck(a.n, mode, a.nt)
        log, wall = B.run_ngspice(os.path.join(a.rundir, mode), 'cost', d)
        g = lambda k: float(re.search(r'%s\s*=\s*(\S+)' % k, log).group(1)) if re.search(r'%s\s*=\s*(\S+)' % k, log) else float('nan')
        return mode, dict(analysis=g(r'Total analysis time \(seconds\)'), points=g('Transient timepoints'),
                          iters=g('Transient iterations'), wall=wall, devices=ndev)
    with cf.ThreadPoolExecutor(2) as ex:   # at most 2 ngspice at once
        for mode, r in ex.map(one, ('none', 'fixed_gn', 'devnoise')):
            res[mode] = r
    base = res['none']['analysis']
    for mode in ('none', 'fixed_gn', 'devnoise'):
        r = res[mode]
        print('COST %s: %d srampuf_1 instances, %s transistors with sources, analysis %.1f s (%.1fx none), '
              '%d timepoints, %d iterations, wall %.0f s%s' % (
                  mode, a.n, r['devices'] * a.n if r['devices'] else '-', r['analysis'], r['analysis'] / base,
                  r['points'], r['iters'], r['wall'], '' if r['points'] > 0 else ' (FAILED: no timepoint)'))


if __name__ == '__main__':
    sys.exit(B.guard('noise/cost', main))
