#!/usr/bin/env python3
"""The macro's abstract LEF from OpenROAD's write_abstract_lef, with the
internal switched supply turned into obstruction.

usage: lef_abstract.py in.lef out.lef NET [NET..]

write_abstract_lef writes every special net with wires as a PIN; VSW of
acmira__arbpuf64 is internal (no port in the Verilog, no DEF pin): a pin of
that name would invite a block to connect to it.  Its rectangles (risers,
stripes, rail lines) are moved into the OBS section, its vias dropped (their
pads lie inside the moved rectangles or the cells' own obstruction); every
other line is copied unchanged.  Exits 1 when a named net is not a PIN of
the input.
"""
import sys, re

src, dst, nets = sys.argv[1], sys.argv[2], set(sys.argv[3:])
lines = open(src).read().split("\n")
out, moved, found = [], {}, set()
i = 0
while i < len(lines):
    m = re.match(r"\s*PIN (\S+)\s*$", lines[i])
    if m and m.group(1) in nets:
        name = m.group(1); found.add(name); layer = None
        i += 1
        while not re.match(r"\s*END %s\s*$" % re.escape(name), lines[i]):
            l = lines[i].strip()
            if l.startswith("LAYER"):
                layer = l.split()[1]
            elif l.startswith("RECT") and layer:
                moved.setdefault(layer, []).append(l)
            i += 1
        i += 1
        continue
    out.append(lines[i]); i += 1
missing = nets - found
if missing:
    sys.exit("lef_abstract: no PIN " + " ".join(sorted(missing)) + " in " + src)
k = next(j for j, l in enumerate(out) if l.strip() == "OBS")
add = []
for layer, rects in moved.items():
    add.append("    LAYER %s ;" % layer)
    add += ["     " + r for r in rects]
out[k + 1:k + 1] = add
open(dst, "w").write("\n".join(out))
print("moved %d rectangles of %s into OBS" % (sum(map(len, moved.values())), " ".join(sorted(nets))))
