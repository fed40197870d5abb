#!/usr/bin/env python3
"""Assemble the simulation netlist from Magic's R+C and C-only extractions.

usage: pex_assemble.py RC_RAW.spice C_ONLY.spice -o OUT.spice

Keeps every line of the R+C netlist but its capacitors (devices, resistor
network, subckt header).  Writes instead:
  - every capacitor of the C-only extraction between two nets, once, as the
    R+C netlist has them (on the net's own node);
  - each net's C-only capacitance to the substrate node, split over the net's
    nodes (the net node and its extresist subnodes) in the proportion
    extresist gave the subnodes.  The net node's own share is its R+C value
    less the C-only value that ext2spice lumped onto it (negative shares, an
    extresist defect, count as 0).  The R+C values are read to 3 significant
    digits (below).
So every net carries exactly its C-only total (scripts/signoff/capcheck.py
checks it) and the resistor network sees it where the layout has it.
The result is written in canonical form (pex_canon.py).
See scripts/signoff/recipe.tcl for why.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pex_canon  # noqa: E402
import spicecaps as S  # noqa: E402


# Magic's extresist capacitances carry floating-point noise: between two runs
# on one layout a value's last printed digit can differ (acmira__arbsw_1, 1
# build in 30: A.n2 0.12205f / 0.12204f, rnode 122.046 / 122.045 aF in its
# .res.ext).  The distribution therefore reads each node's R+C value to
# DIGITS significant digits: a last-digit change reaches the netlist only
# when the value lies on a rounding edge (about 1 in 100 of such changes).
# A node moves by at most half a unit of the 3rd digit of its R+C value
# (at most 6 aF in our cells, on the rails' net nodes); every net keeps its
# C-only total exactly.
DIGITS = 3


def _coarse(x):
    return float('%.*g' % (DIGITS, x))


def assemble(rc_path, c_path):
    lines, rc_caps = S.read(rc_path)
    _cl, c_caps = S.read(c_path)
    sub = S.substrate(rc_caps)
    # C-only: coupling caps between nets and each net's substrate cap
    # (sums by math.fsum: exactly rounded, whatever order Magic wrote them in)
    cgl = {}
    couple = []
    for _, a, b, c in c_caps:
        if sub is not None and (a == sub or b == sub):
            n = b if a == sub else a
            cgl.setdefault(n, []).append(c)
        else:
            couple.append((a, b, c))
    cg = {n: math.fsum(v) for n, v in cgl.items()}
    # extresist's distribution: R+C substrate caps per node
    sharel = {}
    for _, a, b, c in rc_caps:
        if sub is not None and (a == sub or b == sub):
            n = b if a == sub else a
            sharel.setdefault(n, []).append(c)
    share = {n: _coarse(math.fsum(v)) for n, v in sharel.items()}
    nodes_of = {}
    for n in share:
        nodes_of.setdefault(S.net_of(n), []).append(n)
    out_caps = [(a, b, c) for a, b, c in couple]
    for net, total in sorted(cg.items()):
        nodes = nodes_of.get(net, [net])
        w = {}
        for n in nodes:
            v = share.get(n, 0.0)
            if n == net:       # the lumped C-only value sits on the net node
                v -= total
            w[n] = max(v, 0.0)
        s = math.fsum(w.values())
        if s <= 0:
            w = {net: 1.0}
            s = 1.0
        for n in sorted(w):
            if w[n] > 0:
                out_caps.append((n, sub, total * w[n] / s))
    # nets with subnodes but no C-only substrate cap keep none
    body = [l for i, l in enumerate(lines) if i not in {k for k, *_ in rc_caps}]
    end = max(i for i, l in enumerate(body) if l.strip().lower() == '.ends')
    caps = ['C%d %s %s %.6gf' % (k, a, b, c) for k, (a, b, c) in enumerate(out_caps)]
    head = ['* assembled by scripts/signoff/pex_assemble.py: R network of %s,'
            % os.path.basename(rc_path),
            '* capacitances of %s (each net its C-only total)' % os.path.basename(c_path)]
    return head + body[:end] + caps + body[end:]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('rc')
    ap.add_argument('c')
    ap.add_argument('-o', required=True)
    a = ap.parse_args()
    out = pex_canon.canon(assemble(a.rc, a.c))
    with open(a.o, 'w') as f:
        f.write('\n'.join(out) + '\n')


if __name__ == '__main__':
    main()
