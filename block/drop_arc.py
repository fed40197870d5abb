#!/usr/bin/env python3
"""Copy a Liberty file with every timing() group of one cell removed (for the
negative STA check: a missing arc must be noticed).
usage: drop_arc.py in.lib cell out.lib"""
import sys
src, cell, dst = sys.argv[1:4]
t = open(src).read()
i = t.find('cell ("%s")' % cell)
if i < 0:
    i = t.find('cell (%s)' % cell)
if i < 0:
    sys.exit('drop_arc: no cell %s in %s' % (cell, src))
# end of the cell group
depth = 0; j = t.index('{', i)
k = j
while True:
    if t[k] == '{': depth += 1
    elif t[k] == '}':
        depth -= 1
        if depth == 0: break
    k += 1
body = t[i:k]; out = []; p = 0; n = 0
while True:
    s = body.find('timing ()', p)
    if s < 0: s = body.find('timing()', p)
    if s < 0: break
    b = body.index('{', s); d = 0; e = b
    while True:
        if body[e] == '{': d += 1
        elif body[e] == '}':
            d -= 1
            if d == 0: break
        e += 1
    out.append(body[p:s]); p = e + 1; n += 1
out.append(body[p:])
if n == 0:
    sys.exit('drop_arc: cell %s has no timing group' % cell)
open(dst, 'w').write(t[:i] + ''.join(out) + t[k:])
print('dropped %d timing groups of %s' % (n, cell))
