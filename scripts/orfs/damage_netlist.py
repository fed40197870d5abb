#!/usr/bin/env python3
"""Damaged copies of a powered Verilog netlist (LVS reference) of an ORFS result.

usage: damage_netlist.py in.v out.v swap|open

swap  the input nets (.A) of the first two input buffers (acmira__buf_<n>,
      clkbuf, buflp instances named input*) exchanged: two primary inputs cross over.
open  the first input buffer's .A connection removed: its input is open.
Prints what was changed; exits 1 if nothing could be damaged.
"""
import re
import sys

src, dst, kind = sys.argv[1:4]
txt = open(src).read()
# "acmira__buf_2 input1 (.A(d[0]),"
pat = re.compile(r'(^\s*acmira__(?:clk)?buf(?:lp)?_\d+\s+(input\d+)\s*\(\s*)\.A\(([^()]*)\)(,?)', re.M)
hits = list(pat.finditer(txt))
if kind == 'swap':
    if len(hits) < 2:
        print('DAMAGE none: fewer than two input buffers'); sys.exit(1)
    a, b = hits[0], hits[1]
    if a.group(3) == b.group(3):
        print('DAMAGE none: the two buffers share their input'); sys.exit(1)
    out = (txt[:a.start()] + a.group(1) + '.A(%s)' % b.group(3) + a.group(4) + txt[a.end():b.start()]
           + b.group(1) + '.A(%s)' % a.group(3) + b.group(4) + txt[b.end():])
    print('swapped .A of %s (%s) and %s (%s)' % (a.group(2), a.group(3), b.group(2), b.group(3)))
elif kind == 'open':
    if not hits:
        print('DAMAGE none: no input buffer'); sys.exit(1)
    a = hits[0]
    out = txt[:a.start()] + a.group(1) + txt[a.end():]
    print('removed .A(%s) of %s' % (a.group(3), a.group(2)))
else:
    print('DAMAGE unknown kind', kind); sys.exit(1)
open(dst, 'w').write(out)
