#!/usr/bin/env python3
"""A one-corner Liberty with the cells another corner's Liberty lacks.

usage: lib_missing.py corner.lib source.lib out.lib

Writes out.lib: source.lib's library header (units, templates, operating
conditions) under the name <source library>__missing_in_<corner library>,
and only the cells of source.lib that corner.lib does not have.  Every such
cell must have no output pin (no arc, a load only: the antenna diode
sky130_fd_sc_hs__diode_2, missing from the platform's hs tt_100C Liberty):
a cell with an output would be timed at the wrong corner, so exits 1 naming
it.  Prints "LIB_MISSING <n> <cells>".  sta.tcl reads out.lib last
(FALLBACK_LIBS), after the corner's Liberty files.
"""
import re
import sys


def groups(txt):
    """(name, start, end) of every top-level cell group of a Liberty text."""
    out = []
    for m in re.finditer(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', txt, re.M):
        i, depth = m.end(), 1
        while depth:
            c = txt[i]
            if c == '"':
                i = txt.index('"', i + 1)
            elif txt.startswith('/*', i):
                i = txt.index('*/', i) + 1
            elif c == '{':
                depth += 1
            elif c == '}':
                depth -= 1
            i += 1
        out.append((m.group(1), m.start(), i))
    return out


corner, src, dst = sys.argv[1:4]
have = {g[0] for g in groups(open(corner).read())}
txt = open(src).read()
cells = groups(txt)
if not cells:
    sys.exit('lib_missing: no cell in %s' % src)
miss = [g for g in cells if g[0] not in have]
bad = [n for n, a, b in miss if re.search(r'direction\s*:\s*"?(output|inout)"?', txt[a:b])]
if bad:
    print('LIB_MISSING error: cells of %s missing from %s have outputs: %s' % (src, corner, ' '.join(bad)))
    sys.exit(1)
lm = re.search(r'^\s*library\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', txt, re.M)
cm = re.search(r'library\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', open(corner).read())
name = '%s__missing_in_%s' % (lm.group(1), cm.group(1))
head = txt[:cells[0][1]]
head = head[:lm.start()] + head[lm.start():].replace(lm.group(1), name, 1)
with open(dst, 'w') as f:
    f.write(head)
    for n, a, b in miss:
        f.write(txt[a:b] + '\n')
    f.write('}\n')
print('LIB_MISSING %d %s' % (len(miss), ' '.join(n for n, a, b in miss)))
