#!/usr/bin/env python3
"""A GDS with one small row per sky130_fd_sc_hs cell of the platform, to see
which kit cells carry Magic drc(full) errors of their own (scripts/orfs/hs_drc_scan.sh).

usage: hs_scan_gds.py kit.gds platform.lef out.gds
Every core cell of the platform LEF (CLASS CORE, not the tap itself) is
placed between two sky130_fd_sc_hs__tapvpwrvgnd_1 taps, abutted, as a top
cell scan__<cell>, and all rows in one top cell scan__all; the kit cells are read in place from the kit GDS (build/
only, never committed).  Prints the scan cells' names.
"""
import re
import sys
import klayout.db as db

kit, lef, out = sys.argv[1:4]
TAP = 'sky130_fd_sc_hs__tapvpwrvgnd_1'
macros = re.findall(r'^MACRO (\S+)\s*\n\s*CLASS ([^;\n]*?)\s*;[^\n]*\n.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)', open(lef).read(), re.M | re.S)
ly = db.Layout(); ly.read(kit)
tap = ly.cell(TAP)
names = []
# the tap cell's width from its own LEF SIZE
tapw = [float(w) for name, cls, w, h in macros if name == TAP]
if len(tapw) != 1:
    sys.exit('hs_scan_gds.py: %s has no single SIZE in %s' % (TAP, lef))
tapw = tapw[0]
for name, cls, w, h in macros:
    if cls != 'CORE' or name == TAP or ly.cell(name) is None:
        continue
    top = ly.create_cell('scan__' + name)
    wdb = int(round(float(w) / ly.dbu))
    tdb = int(round(tapw / ly.dbu))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ly.cell(name).cell_index(), db.Trans(tdb, 0)))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(tdb + wdb, 0)))
    names.append(top.name)
# every row once more in one top cell (rows 10 um apart) for one KLayout run
allc = ly.create_cell('scan__all')
for i, n in enumerate(names):
    allc.insert(db.CellInstArray(ly.cell(n).cell_index(), db.Trans(0, int(round(10.0 * i / ly.dbu)))))
keep = {allc.cell_index()}
for n in names:
    c = ly.cell(n); keep.add(c.cell_index()); keep.update(c.called_cells())
for ci in [c.cell_index() for c in ly.each_cell()]:
    if ci not in keep:
        ly.delete_cell(ci)
ly.write(out)
print(' '.join(names))
