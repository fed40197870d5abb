#!/usr/bin/env python3
"""Make a damaged copy of a LEF for the lefcheck fault cases (written under build/ only).

usage: damage_lef.py in.lef out.lef KIND ARGS...
  move_pin  PIN DX DY     shift every PORT RECT of PIN by (DX, DY) um
  swap_pins P1 P2         exchange the PORT sections of two pins
  set_size  W H           replace the macro SIZE
  none                    plain copy
The line layout of the file is kept; numbers are written with 3 decimals.
"""
import sys


def _pin_spans(lines, pin):
    """(first PORT line, last line before END pin) of PIN."""
    p = next(i for i, l in enumerate(lines) if l.split()[:2] == ["PIN", pin])
    q = next(i for i in range(p, len(lines)) if lines[i].split() == ["END", pin])
    first = next(i for i in range(p, q) if lines[i].split()[:1] == ["PORT"])
    return p, q, first


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    src, dst, kind, args = argv[1], argv[2], argv[3], argv[4:]
    lines = open(src).read().split("\n")
    if kind == "move_pin":
        pin, dx, dy = args[0], float(args[1]), float(args[2])
        p, q, _ = _pin_spans(lines, pin)
        n = 0
        for i in range(p, q):
            t = lines[i].split()
            if t[:1] == ["RECT"]:
                x1, y1, x2, y2 = (float(v) for v in t[1:5])
                ind = lines[i][: len(lines[i]) - len(lines[i].lstrip())]
                lines[i] = ind + "RECT %.3f %.3f %.3f %.3f ;" % (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                n += 1
        if not n:
            sys.exit("damage_lef: pin %s has no RECT" % pin)
    elif kind == "swap_pins":
        a, b = args
        pa, qa, fa = _pin_spans(lines, a)
        pb, qb, fb = _pin_spans(lines, b)
        sa, sb = lines[fa:qa], lines[fb:qb]
        if pa < pb:
            lines[fb:qb] = sa
            lines[fa:qa] = sb
        else:
            lines[fa:qa] = sb
            lines[fb:qb] = sa
    elif kind == "set_size":
        w, h = float(args[0]), float(args[1])
        i = next(i for i, l in enumerate(lines) if l.split()[:1] == ["SIZE"])
        ind = lines[i][: len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = ind + "SIZE %.3f BY %.3f ;" % (w, h)
    elif kind != "none":
        sys.exit("damage_lef: unknown kind %s" % kind)
    open(dst, "w").write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
