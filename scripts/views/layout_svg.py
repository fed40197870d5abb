#!/usr/bin/env python3
"""Layout picture of a cell for its datasheet: an SVG drawn from the cell's
built GDS (build/cells/<cell>/<cell>.gds) with KLayout's Python module.

Drawn (merged per layer, bottom to top): nwell, diff, tap, poly, li1, met1,
met2 (outlines and translucent fill), contacts (licon, mcon, via) as solid
squares, the cell boundary (the LEF SIZE; prBoundary) dashed.  Coordinates
are rounded to 1 nm (the grid is 5 nm), polygons sorted, so the file is
byte-for-byte reproducible and `make test` compares it with the committed one.

usage: layout_svg.py GDS CELL OUT.svg
"""
import sys
import klayout.db as kdb

# (name, layer, datatype, fill, opacity, stroke)
LAYERS = [
    ('nwell', 64, 20, '#c8e6c9', 0.6, '#2e7d32'),
    ('diff', 65, 20, '#66bb6a', 0.7, '#1b5e20'),
    ('tap', 65, 44, '#26a69a', 0.7, '#004d40'),
    ('poly', 66, 20, '#e53935', 0.6, '#b71c1c'),
    ('li1', 67, 20, '#90caf9', 0.45, '#1565c0'),
    ('met1', 68, 20, '#7e57c2', 0.35, '#4527a0'),
    ('met2', 69, 20, '#ff8a65', 0.35, '#bf360c'),
]
CUTS = [('licon', 66, 44, '#212121'), ('mcon', 67, 44, '#3949ab'), ('via', 68, 44, '#6a1b9a')]
BOUND = (235, 4)
SCALE = 100  # px per um


def main():
    gds, cell, out = sys.argv[1:4]
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit('layout_svg: no cell %s in %s' % (cell, gds))
    dbu = ly.dbu

    def region(l, d):
        li = ly.find_layer(l, d)
        if li is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li)).merged()

    b = region(*BOUND).bbox()
    if b.empty():
        raise SystemExit('layout_svg: %s has no prBoundary (235/4)' % cell)
    x0, y0, x1, y1 = b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu
    pad = 0.2
    W, H = (x1 - x0 + 2 * pad) * SCALE, (y1 - y0 + 2 * pad) * SCALE

    def pt(p):
        return '%.1f,%.1f' % ((p.x * dbu - x0 + pad) * SCALE, (y1 - p.y * dbu + pad) * SCALE)

    def paths(reg):
        out = []
        for poly in reg.each():
            hull = ' '.join(pt(p) for p in poly.each_point_hull())
            out.append('M' + hull + 'Z')
            for h in range(poly.holes()):
                out.append('M' + ' '.join(pt(p) for p in poly.each_point_hole(h)) + 'Z')
        return sorted(out)

    s = ['<svg xmlns="http://www.w3.org/2000/svg" width="%.0f" height="%.0f" viewBox="0 0 %.1f %.1f">' % (W, H, W, H),
         '<title>%s</title>' % cell, '<rect width="100%" height="100%" fill="white"/>']
    for name, l, d, fill, op, stroke in LAYERS:
        p = paths(region(l, d))
        if p:
            s.append('<path id="%s" fill="%s" fill-opacity="%s" stroke="%s" stroke-width="1" fill-rule="evenodd" d="%s"/>'
                     % (name, fill, op, stroke, ' '.join(p)))
    for name, l, d, fill in CUTS:
        p = paths(region(l, d))
        if p:
            s.append('<path id="%s" fill="%s" d="%s"/>' % (name, fill, ' '.join(p)))
    s.append('<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="black" stroke-dasharray="6,4"/>'
             % (pad * SCALE, pad * SCALE, (x1 - x0) * SCALE, (y1 - y0) * SCALE))
    s.append('</svg>')
    with open(out, 'w') as f:
        f.write('\n'.join(s) + '\n')


if __name__ == '__main__':
    main()
