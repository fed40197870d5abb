"""Copy kit cells (read in place from the installed kit GDS) into a small GDS
in the build folder, for use beside our cells in tests.  Never committed.
usage: python3 scripts/kit_cell.py source.gds out.gds cell [cell ...]"""
import sys
import klayout.db as db

src, out, names = sys.argv[1], sys.argv[2], sys.argv[3:]
ly = db.Layout()
ly.read(src)
keep = set()
for n in names:
    c = ly.cell(n)
    if c is None:
        sys.exit(f"kit_cell: no cell {n} in {src}")
    keep.add(c.cell_index())
    keep.update(c.called_cells())
for ci in [c.cell_index() for c in ly.each_cell()]:
    if ci not in keep:
        ly.delete_cell(ci)
ly.write(out)
