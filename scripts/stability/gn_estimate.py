#!/usr/bin/env python3
"""How large is the g_n of the injected noise currents? (scripts/stability)

stability.py puts a white noise current of density 4 k T gamma g_n on every
decision node, g_n fixed at 100 uS.  The channel noise a node really sees is
that of the devices driving it, 4 k T gamma (g_m,n + g_m,p), and their g_m
depends on the supply at the moment of the decision.  This prints g_m,n + g_m,p
of each PUF's deciding inverter at its trip point (input tied to output: the
metastable point of a latch), tt, 25 C, for the supplies at which the cells
decide: the race cells (cspuf_1, arbiter stage, ring stage) at the full
supply; srampuf_1 while VSW ramps (the latch resolves during the ramp).

usage: gn_estimate.py            -> markdown table on stdout
"""
import os
import sys
import re

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'py'))
from acmira import sim  # noqa: E402
from acmira.wave import read_wrdata  # noqa: E402

# run folder (decks and logs stay for a look after a failed run)
RUNDIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'build', 'stability', 'gn_estimate')


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("gn_estimate.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

LIB = os.path.join(env_dir('PDK_ROOT'), 'sky130A', 'libs.tech', 'combined', 'sky130.lib.spice')
NF, PF = 'sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8'
# cell: (deciding inverter nfet W, pfet W (um), L 0.15; supplies at the decision; where the W come from)
CELLS = [
    ('srampuf_1', 0.42, 0.55, (0.8, 1.0, 1.2, 1.4, 1.6, 1.8), 'latch XMNA/XMPA, VSW ramping'),
    ('cspuf_1', 0.42, 0.55, (1.62, 1.8, 1.98), 'latch XMNA/XMPA (the foot starves it: an upper bound)'),
    ('arbiter (arbsw_2)', 0.705, 1.075, (1.62, 1.8, 1.98), 'stage inverter XNT/XPT'),
    ('ropuf_1', 0.70, 1.07, (1.62, 1.8, 1.98), 'ring inverter XNA/XPA'),
]


def gm(wn, wp, vdd):
    deck = '\n'.join([
        '* trip-point g_m', '.lib %s tt' % LIB, '.temp 25',
        'vdd vdd 0 %g' % vdd,
        'xmn q q 0 0 %s W=%g L=0.15' % (NF, wn),
        'xmp q q vdd vdd %s W=%g L=0.15' % (PF, wp),
        '.control', 'op',
        'print v(q) @m.xmn.m%s[gm] @m.xmp.m%s[gm]' % (NF, PF),
        '.endc', '.end', ''])
    out = sim.run(RUNDIR, 'gm', deck)
    v = [float(x) for x in re.findall(r'^(?:v\(q\)|@m\.\S+\[gm\])\s*=\s*([-+0-9.eE]+)\s*$', out, re.M)]
    if len(v) != 3:
        raise SystemExit('gn_estimate: ngspice gave no operating point for W %g/%g at %g V:\n%s' % (wn, wp, vdd, out))
    return v[0], v[1] + v[2]


def decision_vsw(nbits=32):
    """[VSW (V) when |Q-QB| > 0.1 VSW] per bit of chip 1 of the srampuf bank (tt_mm, 25 C)."""
    import sys
    import types
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'store'))
    import mc
    # noise on only to bring Q/QB out as ports; its sources are left out
    op = types.SimpleNamespace(corner='tt', temp=25.0, noise=1e-4, nt=50e-12)
    txt = mc.deck(mc.B.pex_path(mc.CELL), nbits, [1], op)
    txt = txt.split('.control')[0]
    txt = '\n'.join(l for l in txt.splitlines() if not l.startswith('In')) + '\n'
    vec = ' '.join('v(q%d) v(qb%d)' % (b, b) for b in range(nbits))
    txt += '.control\nset wr_singlescale\nset wr_vecnames\nsetseed 1\nreset\ntran 5p %g\nwrdata dec.txt v(vsw) %s\nquit\n.endc\n.end\n' % (mc.TSTOP, vec)
    sim.run(RUNDIR, 'dec', txt)
    c = read_wrdata(os.path.join(RUNDIR, 'dec.txt'), stop=mc.TSTOP)
    vsw = c['v(vsw)']
    out = []
    for b in range(nbits):
        q, qb = c['v(q%d)' % b], c['v(qb%d)' % b]
        # VSW above 0.2 V: below it the nodes sit at the leakage-set levels
        v = [x for x, a, b_ in zip(vsw, q, qb) if x > 0.2 and abs(a - b_) > 0.1 * x]
        out.append(v[0] if v else float('nan'))
    return out


def table():
    L = ['| cell | deciding inverter (W n/p, um) | supply (V) | trip point (V) | g_m,n + g_m,p (uS) |',
         '|---|---|---|---|---|']
    for cell, wn, wp, vs, what in CELLS:
        for v in vs:
            vt, g = gm(wn, wp, v)
            L.append('| %s | %s, %g/%g | %.2f | %.3f | %.3g |' % (cell, what, wn, wp, v, vt, g * 1e6))
    v = sorted(decision_vsw())
    q = lambda f: v[min(len(v) - 1, int(f * len(v)))]
    L += ['', 'srampuf_1 bank of `make mc`, chip 1, 32 bits, tt_mm 25 C, noise-free: the latch resolves '
          '(|Q - QB| > 0.1 VSW, VSW > 0.2 V) at VSW %.2f V (10th percentile), %.2f V (median), %.2f V (90th percentile); '
          '%d of 32 bits already before VSW = 1.0 V.' % (q(0.1), q(0.5), q(0.9), sum(x < 1.0 for x in v))]
    return '\n'.join(L) + '\n'


if __name__ == '__main__':
    print(table(), end='')
