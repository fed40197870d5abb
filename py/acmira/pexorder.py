#!/usr/bin/env python3
"""Seeded permutations of a parasitic netlist's line order (issue 22).

Magic's R extraction writes a different node and element order on every
build (TOOLCHAIN.md).  ngspice numbers the nodes in the order they first
appear, so the sparse-matrix ordering, the pivots and the round-off of a
transient depend on that order.  This writes the same circuit in another
order: the resistor and capacitor lines inside every .subckt shuffled and
merged at random among the device lines (which keep their relative order:
the mismatch draws of the _mm models follow instantiation order), a
continuation line "+" staying with its element, and with --swap the two
terminals of every capacitor and resistor exchanged at random.  The
.subckt line (port order), the .ends line, the header comments and every
value are kept.

The passives are first put in an order of their own (kind, value, nets'
base names), so a seed gives the same order from any build of a cell
(Magic's builds differ in passive order and subnode numbering only), then
shuffled.  Seed 0 is the identity (the file as extracted, the "canonical" order;
--swap is ignored with it).

    python3 py/acmira/pexorder.py IN OUT SEED [--swap]

From a bench: set ACMIRA_PEX_PERMUTE=<seed>[s][d] (s: --swap, d: --devices) and
scripts/store/benchlib.py (pex_path) and scripts/arb/arbsim.py (pex) read
permuted copies written under build/permute/<spec>/ instead of the
extracted netlists.
"""
import argparse
import os
import random
import re
import sys

# two-terminal passives: free to move and to swap terminals
PASSIVE = 'RC'
SUBNODE = re.compile(r'\.[tn]\d+$')


def value_key(group):
    """Sort key of a passive that does not depend on Magic's order or on its
    numbering of subnodes (X.t3, X.n0): kind, value, the two nets' base names."""
    t = group[0].split()
    nets = sorted(SUBNODE.sub('', x) for x in t[1:3])
    return (t[0][0].upper(), t[3] if len(t) > 3 else '', nets)


def permute(text, seed, swap=False, devices=False):
    """The netlist text with its subckt bodies permuted by SEED (0: unchanged).

    devices=True also shuffles the device lines: the damaged case of the
    permutation test (another mismatch draw per device, hence other bits)."""
    if seed == 0:
        return text
    rng = random.Random(seed)
    out, body, in_sub = [], [], False

    def flush():
        # body: list of element groups (an element line and its continuations).
        # Passives (R, C) are shuffled and merged at random among the other
        # elements, which keep their relative order: in the _mm model sections
        # every device instance draws its mismatch in instantiation order, so
        # reordering devices would make another chip, not another node order
        # (Magic's builds differ in passives and node names; devices keep order).
        pas = sorted((g for g in body if g[0].lstrip()[:1].upper() in PASSIVE), key=value_key)
        dev = [g for g in body if g[0].lstrip()[:1].upper() not in PASSIVE]
        rng.shuffle(pas)
        if devices:
            rng.shuffle(dev)
        slots = [0] * len(dev) + [1] * len(pas)
        rng.shuffle(slots)
        it = (iter(dev), iter(pas))
        for k in slots:
            g = next(it[k])
            if k:
                # terminals in the order of their nets' base names, then with
                # --swap exchanged at random
                t = g[0].split()
                flip = SUBNODE.sub('', t[2]) < SUBNODE.sub('', t[1])
                if swap and rng.random() < 0.5:
                    flip = not flip
                if flip:
                    t[1], t[2] = t[2], t[1]
                    g = [' '.join(t)] + g[1:]
            out.extend(g)
        body.clear()

    for line in text.split('\n'):
        s = line.strip().lower()
        if s.startswith('.subckt'):
            in_sub = True
            out.append(line)
        elif s.startswith('.ends'):
            flush()
            in_sub = False
            out.append(line)
        elif not in_sub:
            out.append(line)
        elif s.startswith('+') and body:
            body[-1].append(line)
        elif not s or s.startswith('*'):
            # comments and blank lines inside a subckt carry nothing: drop them
            # so that the shuffled body is a plain element list
            continue
        elif s.startswith('.'):
            raise SystemExit('permute_pex: control line inside a subckt not handled: %r' % line)
        else:
            body.append([line])
    if in_sub:
        raise SystemExit('permute_pex: .subckt without .ends')
    return '\n'.join(out)


def parse_spec(spec):
    """'<seed>[s][d]' -> (seed, swap, devices)."""
    m = re.match(r'^(\d+)(s?)(d?)$', spec.strip())
    if not m:
        raise SystemExit('ACMIRA_PEX_PERMUTE=%r: expected <seed>[s][d]' % spec)
    return int(m.group(1)), bool(m.group(2)), bool(m.group(3))


def permuted(path, root):
    """PATH, or with ACMIRA_PEX_PERMUTE=<seed>[s] in the environment a permuted
    copy of it written to <root>/build/permute/<spec>/ (never beside the
    source)."""
    spec = os.environ.get('ACMIRA_PEX_PERMUTE')
    if not spec:
        return path
    seed, swap, devices = parse_spec(spec)
    d = os.path.join(root, 'build', 'permute', spec)
    os.makedirs(d, exist_ok=True)
    out = os.path.join(d, os.path.basename(path))
    with open(path) as f:
        text = permute(f.read(), seed, swap, devices)
    # parallel benches may write the same copy: same text, atomic replace
    tmp = '%s.%d.tmp' % (out, os.getpid())
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, out)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('inp')
    ap.add_argument('out')
    ap.add_argument('seed', type=int)
    ap.add_argument('--swap', action='store_true', help='also exchange R and C terminals at random')
    ap.add_argument('--devices', action='store_true',
                    help='also shuffle the device lines (another mismatch draw: a damaged case)')
    a = ap.parse_args()
    txt = open(a.inp).read()
    with open(a.out, 'w') as f:
        f.write(permute(txt, a.seed, a.swap, a.devices))
    return 0


if __name__ == '__main__':
    sys.exit(main())
