#!/usr/bin/env python3
"""Damaged copy of an ORFS sky130hs GDS: one instance of a kit cell replaced
by another kit cell of the same width, read in place from the kit GDS
(build/ only, never committed).

usage: kit_cell_swap.py in.gds TOP kit.gds FROM TO out.gds
The instance of FROM lowest, then leftmost in TOP becomes TO (same
orientation and origin); the widths (the cells' GDS extents) must match.
test_orfs.sh puts sky130_fd_sc_hs__dlygate4sd3_1 in place of a fill_8: the
cell ORFS's hold repair picks when the hs delay cells are not banned, whose
own layout has licon.11 errors in Magic drc(full); the sign-off must see them.
Prints what was changed; exits 1 if nothing could be swapped.
"""
import sys
import klayout.db as db

src, top, kit, frm, to, dst = sys.argv[1:7]
ly = db.Layout(); ly.read(src)
t = ly.cell(top)
fc = ly.cell(frm)
if t is None or fc is None:
    print('SWAP none: no cell %s or %s in %s' % (top, frm, src)); sys.exit(1)
insts = sorted((i for i in t.each_inst() if i.cell_index == fc.cell_index()),
               key=lambda i: (i.trans.disp.y, i.trans.disp.x))
if not insts:
    print('SWAP none: no instance of %s in %s' % (frm, top)); sys.exit(1)
kl = db.Layout(); kl.read(kit)
kc = kl.cell(to)
if kc is None:
    print('SWAP none: no cell %s in %s' % (to, kit)); sys.exit(1)
tc = ly.cell(to)
if tc is None:
    tc = ly.create_cell(to)
    tc.copy_tree(kc)
# widths from the kit cells' extents (both carry their full-height outline)
wf, wt = fc.bbox().width(), tc.bbox().width()
if wf != wt:
    print('SWAP none: %s is %.3f um wide, %s %.3f um' % (frm, wf * ly.dbu, to, wt * ly.dbu)); sys.exit(1)
i = insts[0]
x, y = i.trans.disp.x * ly.dbu, i.trans.disp.y * ly.dbu
i.cell_index = tc.cell_index()
ly.write(dst)
print('%s at (%.3f, %.3f) um replaced by %s' % (frm, x, y, to))
