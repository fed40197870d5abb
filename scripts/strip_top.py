"""Remove the shapes Magic adds in a parent cell when it writes GDS (implant
and NPC patches between abutting children), keeping only the instances.
What remains is what a router's merged GDS holds: the cells' own GDS side by
side, so the KLayout deck checks the abutment as a real block will see it.
usage: strip_top.py in.gds top out.gds"""
import sys

import klayout.db as db

src, top, out = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
c = ly.cell(top)
if c is None:
    sys.exit(f"strip_top: no cell {top} in {src}")
n = 0
for li in ly.layer_indexes():
    n += c.shapes(li).size()
    c.shapes(li).clear()
ly.write(out)
print(f"strip_top: removed {n} parent-cell shapes from {top}")
