#!/usr/bin/env python3
"""Merge per-cell LEF files into one library LEF (to be committed as lef/acmira.lef).

usage: lef_merge.py out.lef cell1.lef [cell2.lef ...]

Output: one header (VERSION, DIVIDERCHAR, BUSBITCHARS; Magic's NOWIREEXTENSIONATPIN is
dropped: obsolete since LEF 5.6, OpenROAD warns on it), every MACRO block copied verbatim (Unix line ends, trailing blanks cut),
sorted by macro name, then END LIBRARY.  Deterministic: the result depends only on
the macro texts, not on argument order, dates or paths.
FAILs (and writes nothing) on: inputs whose VERSION/BUSBITCHARS/DIVIDERCHAR differ,
a macro name given twice, a file with no MACRO, and any pin still on LAYER nwell or
pwell (run lef_fix.py first: the hs tech LEF has no well layers).
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lefcommon import Reporter, _strip_comment, macro_spans, parse_macros  # noqa: E402

HEADER_KEYS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")


def header_of(lines):
    h = {}
    for line in lines:
        t = _strip_comment(line).split()
        if not t:
            continue
        if t[0] == "MACRO":
            break
        if t[0] in HEADER_KEYS:
            h[t[0]] = " ".join(t[1:]).rstrip(" ;").strip()
    return h


def main(argv):
    rep = Reporter()
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    out, srcs = argv[1], argv[2:]
    headers = {}
    macros = {}
    for src in srcs:
        with open(src) as f:
            text = f.read()
        lines = [l.rstrip() for l in text.splitlines()]
        h = header_of(lines)
        for k in HEADER_KEYS:
            if k not in h:
                rep.fail("merge", "%s has no %s" % (src, k))
        for k, v in h.items():
            if k in headers and headers[k] != v:
                rep.fail("merge", "%s: %s %s differs from %s in an earlier file" % (src, k, v, headers[k]))
            headers.setdefault(k, v)
        spans = list(macro_spans(lines))
        if not spans:
            rep.fail("merge", "%s: no MACRO" % src)
        for name, s, e in spans:
            if name in macros:
                rep.fail("merge", "MACRO %s given twice (%s and %s)" % (name, macros[name][0], src))
                continue
            macros[name] = (src, lines[s:e + 1])
        for m in parse_macros(text):
            for pin, ports in m.pins.items():
                for layer, _ in ports:
                    if layer in ("nwell", "pwell"):
                        rep.fail("merge", "%s pin %s on LAYER %s: run lef_fix.py first" % (m.name, pin, layer))
    if rep.fails:
        rep.exit()
    body = []
    body.append("VERSION %s ;" % headers["VERSION"])
    body.append("  DIVIDERCHAR %s ;" % headers["DIVIDERCHAR"])
    body.append("  BUSBITCHARS %s ;" % headers["BUSBITCHARS"])
    for name in sorted(macros):
        body.append("")
        body.extend(macros[name][1])
    body.append("")
    body.append("END LIBRARY")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w", newline="\n") as f:
        f.write("\n".join(body) + "\n")
    os.replace(out + ".tmp", out)
    rep.ok("merge", "%d macros -> %s (%s)" % (len(macros), out, ", ".join(sorted(macros))))
    rep.exit()


if __name__ == "__main__":
    main(sys.argv)
