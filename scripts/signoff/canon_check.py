#!/usr/bin/env python3
"""The canonical form (scripts/signoff/pex_canon.py) names one circuit one
way, and two circuits two ways.

usage: canon_check.py [--n 20] NETLIST...

For each netlist (a flat R+C extraction):
  determinism/canon_<name>         N seeded random rewrites of it (order of
                                   the resistors and capacitors among the
                                   devices, R/C terminal order, element
                                   numbers, subnode numbers within each net
                                   and kind; the devices keep their order)
                                   all give the canonical text of the original
  faults/canon_<name>_rvalue       one resistor's value changed in its last
                                   digit must give a different text
  faults/canon_<name>_capmove      one capacitor moved from a subnode to
                                   another node of the same net (net totals
                                   unchanged) must give a different text
  faults/canon_<name>_devswap      the first two devices swapped (another
                                   chip under the mismatch models, which
                                   draw per device in order) must give a
                                   different text
Prints PASS/FAIL lines; a damaged copy that gives the same text is a FAIL.
"""
import argparse
import os
import random
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pex_canon as P  # noqa: E402
import spicecaps as S  # noqa: E402


def write(head, elems, tail, names=None):
    """Netlist text of parsed elements; names: element numbers (default in order)."""
    out = list(head)
    for i, (k, ns, rest) in enumerate(elems):
        out.append('%s%d %s %s' % (k, names[i] if names else i, ' '.join(ns), rest))
    return out + list(tail)


def rewrite(head, elems, tail, seed):
    """The same circuit written as Magic might on another run."""
    rnd = random.Random(seed)
    groups = {}
    for _k, ns, _r in elems:
        for n in ns:
            m = S.SUBNODE.match(n)
            if m:
                groups.setdefault((m.group(1), m.group(2)), set()).add(n)
    ren = {}
    for (net, kind), ns in sorted(groups.items()):
        ns = sorted(ns)
        idx = rnd.sample(range(3 * len(ns)), len(ns))
        for n, i in zip(ns, idx):
            ren[n] = '%s.%s%d' % (net, kind, i)
    new = []
    for k, ns, rest in elems:
        ns = [ren.get(n, n) for n in ns]
        if k in 'RC' and rnd.random() < 0.5:
            ns = ns[::-1]
        new.append([k, ns, rest])
    # passives shuffled among the devices, the devices in their order
    dev = [e for e in new if e[0] == 'X']
    pas = [e for e in new if e[0] != 'X']
    rnd.shuffle(pas)
    slots = sorted(rnd.sample(range(len(new)), len(dev)))
    it_d, it_p = iter(dev), iter(pas)
    new = [next(it_d) if i in slots else next(it_p) for i in range(len(new))]
    names = rnd.sample(range(3 * len(new)), len(new))
    return write(head, new, tail, names)


def damage_rvalue(elems):
    """Copy with the first resistor's value changed in its last digit."""
    out = [list(e) for e in elems]
    for e in out:
        if e[0] == 'R':
            v = e[2]
            m = re.search(r'(\d)(\D*)$', v)
            d = int(m.group(1)) + (1 if m.group(1) != '9' else -1)
            e[2] = v[:m.start(1)] + str(d) + m.group(2)
            return out, 'R %s %s: %s -> %s' % (e[1][0], e[1][1], v, e[2])
    return None, 'no resistor'


def damage_capmove(elems):
    """Copy with the first capacitor on a subnode moved to another node of
    its net (the net's first other node by name)."""
    nodes = sorted({n for _k, ns, _r in elems for n in ns}, key=P.natkey)
    out = [list(e) for e in elems]
    for e in out:
        if e[0] != 'C':
            continue
        for j, n in enumerate(e[1]):
            if S.net_of(n) == n:
                continue
            other = [x for x in nodes if x != n and S.net_of(x) == S.net_of(n)]
            if other:
                was = ' '.join(e[1])
                e[1] = list(e[1])
                e[1][j] = other[0]
                return out, 'C %s -> %s' % (was, ' '.join(e[1]))
    return None, 'no capacitor on a subnode'


def damage_devswap(elems):
    """Copy with the first two devices of different text swapped in order."""
    out = [list(e) for e in elems]
    xs = [i for i, e in enumerate(out) if e[0] == 'X']
    for j in xs[1:]:
        a, b = out[xs[0]], out[j]
        if (a[1], a[2]) != (b[1], b[2]):
            out[xs[0]], out[j] = b, a
            return out, 'devices %s and %s swapped' % (' '.join(a[1]), ' '.join(b[1]))
    return None, 'fewer than two distinct devices'


def check(path, n):
    name = os.path.basename(path).split('.')[0]
    lines = open(path).read().splitlines()
    head, elems, tail = P.parse(lines)
    ref = P.canon(lines)
    texts = {tuple(P.canon(rewrite(head, elems, tail, seed))) for seed in range(1, n + 1)}
    differ = sum(1 for t in texts if list(t) != ref)
    nsub = len({x for _k, ns, _r in elems for x in ns if S.SUBNODE.match(x)})
    if differ == 0:
        print('PASS determinism/canon_%s: %d seeded rewrites (element order, R/C terminals, element numbers, '
              '%d subnodes renumbered) give the one canonical text (%d elements)' % (name, n, nsub, len(elems)))
    else:
        print('FAIL determinism/canon_%s: %d seeded rewrites give %d texts other than the canonical one'
              % (name, n, len(texts) - (1 if tuple(ref) in texts else 0)))
    for tag, fn in (('rvalue', damage_rvalue), ('capmove', damage_capmove), ('devswap', damage_devswap)):
        bad, what = fn(elems)
        if bad is None:
            print('FAIL faults/canon_%s_%s: no damage possible (%s)' % (name, tag, what))
            continue
        t = P.canon(rewrite(head, bad, tail, 1))
        if t != ref:
            print('PASS faults/canon_%s_%s caught: %s gives another canonical text' % (name, tag, what))
        else:
            print('FAIL faults/canon_%s_%s: %s gives the same canonical text (the difference was erased)'
                  % (name, tag, what))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--n', type=int, default=20)
    ap.add_argument('netlist', nargs='+')
    a = ap.parse_args()
    for p in a.netlist:
        try:
            check(p, a.n)
        except (ValueError, RuntimeError, OSError) as e:
            print('FAIL determinism/canon_%s: %s' % (os.path.basename(p).split('.')[0], e))


if __name__ == '__main__':
    main()
