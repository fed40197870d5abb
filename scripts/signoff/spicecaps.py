"""Read the capacitors of a Magic ext2spice netlist (one .subckt, flat).

Shared by pex_assemble.py and capcheck.py.  A node name `N.t3` / `N.n0` is a
subnode that extresist made of net N (Magic's naming); every other name is a
net of its own.
"""
import re

# a subnode: (net, kind t or n, index)
SUBNODE = re.compile(r'^(.*)\.([tn])(\d+)$')
_UNIT = {'a': 1e-3, 'f': 1.0, 'p': 1e3, 'n': 1e6, '': 1e15}


def net_of(node):
    m = SUBNODE.match(node)
    return m.group(1) if m else node


def value_ff(tok):
    m = re.fullmatch(r'([-+\d.eE]+)([afpn]?)[fF]?', tok)
    if not m:
        raise ValueError('capacitor value %r not understood' % tok)
    return float(m.group(1)) * _UNIT[m.group(2)]


def read(path):
    """(lines, caps): caps a list of (line index, node1, node2, fF)."""
    lines = open(path).read().splitlines()
    caps = []
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 4 and t[0][0] in 'Cc' and not l.startswith('*'):
            caps.append((i, t[1], t[2], value_ff(t[3])))
    return lines, caps


def net_totals(caps):
    """Total capacitance on each net (subnodes folded into their net); a
    capacitor between two subnodes of one net adds nothing."""
    tot = {}
    for _, a, b, c in caps:
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        tot[na] = tot.get(na, 0.0) + c
        tot[nb] = tot.get(nb, 0.0) + c
    return tot


def substrate(caps):
    """The node the subnodes' capacitors go to (Magic writes a subnode's
    share of ground capacitance to the substrate node); None if no subnode."""
    other = set()
    for _, a, b, _c in caps:
        for x, y in ((a, b), (b, a)):
            if net_of(x) != x and net_of(y) == y:
                other.add(y)
    if len(other) > 1:
        raise ValueError('subnode capacitors go to more than one node: %s' % sorted(other))
    return other.pop() if other else None
