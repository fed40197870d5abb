#!/usr/bin/env python3
"""Canonical form of a flat extracted netlist (one .subckt of X, R and C).

usage: pex_canon.py NETLIST [-o OUT] [--no-caps]

Magic orders the elements of an extraction, the terminals of its capacitors
and the names of extresist's subnodes (N.t3, N.n0) by memory address, so two
runs on one layout write different text.  This writes one text for one
circuit, whatever the input order and subnode names:
  - subnode names: the nodes, devices, resistors and capacitors are a graph
    (device terminals by position, two-terminal elements symmetric); colour
    refinement starts from (net, t/n) for subnodes, the name for every other
    node (nets are Magic's fixed names), the model and parameters of a device
    and the value of a resistor or capacitor, and refines until the colours
    are stable.  Subnodes of one net and kind are then numbered in colour
    order.  Where colours still tie, each tied subnode is taken first in turn
    (individualised, refined again) and the labelling giving the smallest
    text is kept;
  - resistor and capacitor terminals sorted (symmetric elements); device
    terminals kept in their order (they mean drain, gate, source, body);
  - devices kept in the order Magic writes them (the order of its .ext
    file, the same on every build: checked on all 18 cells of two builds),
    and their position is part of their colour: the mismatch sections
    (tt_mm ...) draw each device's offset in instantiation order, so
    another device order is another chip (scripts/signoff/canon_check.py
    checks that a swap of two devices gives another text);
  - elements: devices (in that order), then resistors, then capacitors
    (each sorted on its text after the name), renamed X0.., R0.., C0.. in
    that order.
Values are written as read: the circuit is unchanged (same nets, devices,
resistor network and capacitances; scripts/signoff/test_pex.sh and
tests/cases/determinism check it).  --no-caps drops the capacitors first
(compares two netlists' resistor networks and devices).
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicecaps as S  # noqa: E402

# individualisation leaves tried at most (by count); past it the netlist is
# refused rather than written in an order that could depend on the input
MAX_LEAVES = 4096


def natkey(s):
    """Sort key of a name or value: digit runs as numbers (n2 < n10)."""
    parts = re.split(r'(\d+)', s)
    return tuple(int(p) if i % 2 else p for i, p in enumerate(parts)) + (s,)


def parse(lines):
    """(head, elems, tail): head up to and with the .subckt line, tail from
    .ends on; elems a list of [kind, nodes, rest] (kind X, R or C)."""
    # join continuation lines
    joined = []
    for l in lines:
        if l.startswith('+') and joined:
            joined[-1] += ' ' + l[1:].strip()
        else:
            joined.append(l)
    starts = [i for i, l in enumerate(joined) if l.split()[:1] and l.split()[0].lower() == '.subckt']
    ends = [i for i, l in enumerate(joined) if l.strip().lower() == '.ends']
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError('expected one .subckt ... .ends (flat netlist)')
    head, body, tail = joined[:starts[0] + 1], joined[starts[0] + 1:ends[0]], joined[ends[0]:]
    elems = []
    for l in body:
        t = l.split()
        if not t:
            continue
        k = t[0][0].upper()
        if k in 'RC':
            if len(t) < 4:
                raise ValueError('two-terminal element without value: %r' % l)
            elems.append([k, t[1:3], ' '.join(t[3:])])
        elif k == 'X':
            p = [i for i, x in enumerate(t) if '=' in x]
            m = (p[0] if p else len(t)) - 1     # the model: last token before parameters
            if m < 2:
                raise ValueError('device without terminals: %r' % l)
            elems.append([k, t[1:m], ' '.join(t[m:])])
        else:
            raise ValueError('line not understood in a flat extraction: %r' % l)
    return head, elems, tail


def _rank(sigs):
    order = {s: i for i, s in enumerate(sorted(set(sigs)))}
    return [order[s] for s in sigs]


class Graph:
    def __init__(self, elems):
        self.elems = elems
        names = sorted({n for _k, ns, _r in elems for n in ns}, key=natkey)
        self.names = names
        idx = {n: i for i, n in enumerate(names)}
        self.enodes = [[idx[n] for n in ns] for _k, ns, _r in elems]
        self.sym = [k in 'RC' for k, _n, _r in elems]
        self.inc = [[] for _ in names]          # node -> [(role, element)]
        for e, ns in enumerate(self.enodes):
            for pos, v in enumerate(ns):
                self.inc[v].append((-1 if self.sym[e] else pos, e))
        self.sub = []                             # node -> (net, kind) or None
        init = []
        for n in names:
            m = S.SUBNODE.match(n)
            self.sub.append((m.group(1), m.group(2)) if m else None)
            init.append(('1', m.group(1), m.group(2)) if m else ('0', n, ''))
        self.ncol0 = _rank(init)
        # a device's colour holds its position among the devices (their
        # order is kept: see above); resistors and capacitors their value
        xpos, n = [], 0
        for k, _n, _r in elems:
            xpos.append(n if k == 'X' else -1)
            n += k == 'X'
        self.ecol = _rank([(k, r, x) for (k, _n, r), x in zip(elems, xpos)])

    def refine(self, ncol):
        """Stable colour refinement from node colours ncol (lists of ranks)."""
        ecol = self.ecol
        nn, ne = len(set(ncol)), len(set(ecol))
        while True:
            esig = []
            for e, ns in enumerate(self.enodes):
                t = [ncol[v] for v in ns]
                esig.append((ecol[e], tuple(sorted(t)) if self.sym[e] else tuple(t)))
            ecol = _rank(esig)
            nsig = [(ncol[v], tuple(sorted((r, ecol[e]) for r, e in self.inc[v])))
                    for v in range(len(ncol))]
            ncol = _rank(nsig)
            n2, e2 = len(set(ncol)), len(set(ecol))
            if (n2, e2) == (nn, ne):
                return ncol
            nn, ne = n2, e2

    def text(self, ncol):
        """Element lines under the labelling given by discrete colours."""
        groups = {}
        for v, s in enumerate(self.sub):
            if s is not None:
                groups.setdefault(s, []).append(v)
        label = list(self.names)
        for (net, kind), vs in groups.items():
            for i, v in enumerate(sorted(vs, key=lambda v: ncol[v])):
                label[v] = '%s.%s%d' % (net, kind, i)
        rows = {'X': [], 'R': [], 'C': []}
        for (k, _n, rest), ns in zip(self.elems, self.enodes):
            t = [label[v] for v in ns]
            if k in 'RC':
                t.sort(key=natkey)
            rows[k].append(t + [rest])
        out = []
        for k in 'XRC':
            ts = rows[k] if k == 'X' else sorted(rows[k], key=lambda t: tuple(map(natkey, t)))
            for i, t in enumerate(ts):
                out.append('%s%d %s' % (k, i, ' '.join(t)))
        return out


def _tied(g, ncol):
    """The first (by colour) class of two or more subnodes, or None."""
    cls = {}
    for v, c in enumerate(ncol):
        if g.sub[v] is not None:
            cls.setdefault(c, []).append(v)
    tied = [c for c, vs in cls.items() if len(vs) > 1]
    return cls[min(tied)] if tied else None


def canon_elems(elems):
    """Canonical element lines of a parsed element list."""
    g = Graph(elems)
    best = [None]
    leaves = [0]

    def search(ncol):
        ncol = g.refine(ncol)
        cell = _tied(g, ncol)
        if cell is None:
            leaves[0] += 1
            if leaves[0] > MAX_LEAVES:
                raise RuntimeError('canonical labelling needs more than %d leaves' % MAX_LEAVES)
            t = g.text(ncol)
            if best[0] is None or t < best[0]:
                best[0] = t
            return
        for v in cell:   # individualise v: its own colour just below its class
            search(_rank([(c, 0 if u == v else 1) for u, c in enumerate(ncol)]))

    search(g.ncol0)
    return best[0], leaves[0]


def canon(lines, caps=True):
    head, elems, tail = parse(lines)
    if not caps:
        elems = [e for e in elems if e[0] != 'C']
    body, _ = canon_elems(elems)
    return head + body + tail


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('-o', help='output (default: rewrite NETLIST)')
    ap.add_argument('--no-caps', action='store_true')
    a = ap.parse_args()
    out = canon(open(a.netlist).read().splitlines(), caps=not a.no_caps)
    with open(a.o or a.netlist, 'w') as f:
        f.write('\n'.join(out) + '\n')


if __name__ == '__main__':
    main()
