#!/usr/bin/env python3
"""Check one cell's LEF against its GDS.

usage: lef_vs_gds.py cell.lef cell.gds cellname

Checks (one PASS/FAIL line each, name lefcheck/<cell>/<check>):
  size      SIZE height = tech `row height`, width a whole number of `row site_w`,
            ORIGIN 0 0, SITE = tech `row site_name`
  boundary  LEF SIZE box = bbox of the prBoundary 235/4 in the GDS (Magic's FIXED_BBOX)
  pin_<P>   every PORT RECT of pin P on li1/met1/met2 lies inside ONE merged polygon of
            that layer's drawing (67/20, 68/20, 69/20); the net of that shape (KLayout
            extraction over li1-mcon-met1-via-met2) carries a label (67|68|69 / 5, 16, 20)
            with the text P, and no label of another pin (short).
            VPB/VNB on met1 (see lef_fix.py): the square must lie inside the met1 polygon
            labelled VPWR (VPB) / VGND (VNB).  VPB/VNB still on nwell/pwell: inside the
            nwell 64/20 / outside it.  Any other layer, POLYGON or VIA port: FAIL.
  body_VPB  the GDS carries a text VPB on a 64/* layer, placed inside nwell 64/20
  body_VNB  the GDS carries a text VNB (any layer), inside the boundary, outside nwell
  body_pins the LEF has pins VPB and VNB; a CLASS CORE WELLTAP macro may have neither
            (as sky130_fd_sc_hs__tapvpwrvgnd_1), but not just one
  labels    every pin label of the GDS (li1/met1/met2 label/pin purposes) is a LEF pin
"""
import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lefcommon import Reporter, TableError, is_welltap, parse_macros, tech_value, tech_word  # noqa: E402

ROUTING = {"li1": 67, "met1": 68, "met2": 69}
NWELL = (64, 20)
BOUNDARY = (235, 4)


def flat_region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def texts(layout, cell, layer_filter):
    """[(text, Point, (layer, datatype))] of flattened texts whose layer passes the filter."""
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if not layer_filter(info.layer, info.datatype):
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y), (info.layer, info.datatype)))
            it.next()
    return out


def polygon_containing(region, box):
    """The merged polygon of region that contains box entirely, or None."""
    rb = db.Region(box)
    for poly in region.each_merged():
        pr = db.Region(poly)
        if (rb - pr).is_empty():
            return poly
    return None


def connectivity(layout, cell):
    """KLayout net extraction over li1-mcon-met1-via-met2 with the label texts attached."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    lay = {}
    for name, ld in (("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20))):
        lay[name] = l2n.make_layer(layout.layer(*ld), name)
        l2n.connect(lay[name])
    for a, b in (("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    return l2n, lay


def um_box(rect, dbu):
    x1, y1, x2, y2 = rect
    return db.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu)))


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    lef, gds, cname = argv[1:]
    rep = Reporter()
    tag = cname
    try:
        row_h = tech_value("row", "height")
        site_w = tech_value("row", "site_w")
    except TableError as e:
        rep.fail("%s/size" % tag, str(e))
        rep.exit()
    site_name = tech_word("row", "site_name")

    macros = [m for m in parse_macros(open(lef).read()) if m.name == cname]
    if len(macros) != 1:
        rep.fail("%s/lef" % tag, "%s has %d MACRO %s (want 1)" % (lef, len(macros), cname))
        rep.exit()
    mac = macros[0]
    layout = db.Layout()
    layout.read(gds)
    dbu = layout.dbu
    cell = layout.cell(cname)
    if cell is None:
        rep.fail("%s/gds" % tag, "%s has no cell %s" % (gds, cname))
        rep.exit()

    # ---- size
    if mac.size is None:
        rep.fail("%s/size" % tag, "no SIZE")
        rep.exit()
    w, h = mac.size
    wd, hd, sd, rd = (int(round(v / dbu)) for v in (w, h, site_w, row_h))
    problems = []
    if hd != rd:
        problems.append("height %.3f != row height %.3f" % (h, row_h))
    if wd <= 0 or wd % sd:
        problems.append("width %.3f is not a whole number of %.3f sites" % (w, site_w))
    if mac.origin != (0.0, 0.0):
        problems.append("ORIGIN %g %g (want 0 0)" % mac.origin)
    if site_name and mac.site != site_name:
        problems.append("SITE %s (want %s)" % (mac.site, site_name))
    rep.check(not problems, "%s/size" % tag, "%.3f x %.3f = %d sites, SITE %s" % (w, h, wd // sd if sd else 0, mac.site),
              "; ".join(problems))

    # ---- boundary
    bnd = flat_region(layout, cell, BOUNDARY)
    want = db.Box(0, 0, wd, hd)
    if bnd.is_empty():
        rep.fail("%s/boundary" % tag, "GDS has no prBoundary 235/4 (FIXED_BBOX not set?)")
    else:
        rep.check(bnd.bbox() == want, "%s/boundary" % tag, "235/4 = LEF SIZE %s" % want,
                  "235/4 bbox %s != LEF SIZE box %s (dbu)" % (bnd.bbox(), want))

    # ---- pins
    draw = {name: flat_region(layout, cell, (ln, 20)) for name, ln in ROUTING.items()}
    # pin labels: texts on a routing layer that sit on a pin shape (datatype
    # 16, what Magic writes for ports); other texts only name internal nets
    all_labels = texts(layout, cell, lambda l, d: l in ROUTING.values() and d in (5, 16, 20))
    pinshapes = {}
    for lname, l in ROUTING.items():
        pinshapes[l] = flat_region(layout, cell, (l, 16))
    pin_labels = [(s_, p, ld) for s_, p, ld in all_labels
                  if not pinshapes[ld[0]].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()]
    l2n, mlay = connectivity(layout, cell)
    net_labels = {}  # cluster id -> set of label texts on that net
    for s_, p, (l, d) in pin_labels:
        lname = next(k for k, v in ROUTING.items() if v == l)
        net = l2n.probe_net(mlay[lname], db.DPoint(p.x * dbu, p.y * dbu))
        if net is not None:
            net_labels.setdefault(net.cluster_id, set()).add(s_)
    nwell = flat_region(layout, cell, NWELL)
    rails = {"VPB": "VPWR", "VNB": "VGND"}
    for pin in mac.pin_order:
        ports = mac.pins[pin]
        bad = []
        if not ports:
            bad.append("no PORT RECT")
        for layer, rect in ports:
            if rect is None:
                bad.append("POLYGON/VIA port on %s not supported" % layer)
                continue
            box = um_box(rect, dbu)
            rs = "%s %.3f %.3f %.3f %.3f" % ((layer,) + rect)
            if layer in ROUTING:
                poly = polygon_containing(draw[layer], box)
                if poly is None:
                    bad.append("RECT %s not inside one drawn %s polygon" % (rs, layer))
                    continue
                c = box.center()
                net = l2n.probe_net(mlay[layer], db.DPoint(c.x * dbu, c.y * dbu))
                names = sorted(net_labels.get(net.cluster_id, set())) if net is not None else []
                expect = rails[pin] if pin in rails and layer == "met1" else pin
                if expect not in names:
                    bad.append("RECT %s: the net of its %s shape carries labels %s, not %s" % (rs, layer, names or "none", expect))
                others = [n for n in names if n != expect]
                if others:
                    bad.append("RECT %s: its net also carries %s (short?)" % (rs, others))
            elif layer == "nwell" and pin == "VPB":
                if not (db.Region(box) - nwell).is_empty():
                    bad.append("RECT %s not inside nwell 64/20" % rs)
            elif layer == "pwell" and pin == "VNB":
                if not (db.Region(box) & nwell).is_empty():
                    bad.append("RECT %s overlaps nwell" % rs)
            else:
                bad.append("RECT %s: layer %s not allowed for pin %s" % (rs, layer, pin))
        rep.check(not bad, "%s/pin_%s" % (tag, pin), "%d rect(s) on drawn shapes of its labelled net" % len(ports), "; ".join(bad))

    # ---- body labels
    vpb = [(p, ld) for s, p, ld in texts(layout, cell, lambda l, d: l == 64) if s == "VPB"]
    ok_vpb = [x for x in vpb if any(poly.inside(x[0]) for poly in nwell.each_merged())]
    rep.check(bool(ok_vpb), "%s/body_VPB" % tag, "VPB text on %d/%d inside nwell" % ok_vpb[0][1] if ok_vpb else "",
              "no VPB text on a 64/* layer inside nwell 64/20 (found %d VPB text(s) on 64/*)" % len(vpb))
    vnb = [(p, ld) for s, p, ld in texts(layout, cell, lambda l, d: True) if s == "VNB"]
    ok_vnb = [x for x in vnb if want.contains(x[0]) and not any(poly.inside(x[0]) for poly in nwell.each_merged())]
    rep.check(bool(ok_vnb), "%s/body_VNB" % tag, "VNB text on %d/%d outside nwell" % ok_vnb[0][1] if ok_vnb else "",
              "no VNB text inside the boundary and outside nwell (found %d VNB text(s))" % len(vnb))
    missing = [p for p in ("VPB", "VNB") if p not in mac.pins]
    if not missing:
        rep.ok("%s/body_pins" % tag, "VPB and VNB present")
    elif len(missing) == 2 and is_welltap(mac.cls):
        rep.ok("%s/body_pins" % tag, "CLASS %s without VPB/VNB (as sky130_fd_sc_hs__tapvpwrvgnd_1)" % mac.cls)
    else:
        rep.fail("%s/body_pins" % tag, "LEF (CLASS %s) lacks pin(s) %s" % (mac.cls, missing))

    # ---- every GDS pin label is a LEF pin
    extra = sorted({s for s, p, ld in pin_labels if s not in mac.pins})
    rep.check(not extra, "%s/labels" % tag, "%d GDS pin labels, all LEF pins" % len(pin_labels),
              "GDS labels without LEF pin: %s" % extra)
    rep.exit()


if __name__ == "__main__":
    main(sys.argv)
