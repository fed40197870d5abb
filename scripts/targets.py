#!/usr/bin/env python3
"""The one list of the project's target figures: reports/targets.tsv.

usage: targets.py check [FILE]     PASS/FAIL lines (make test: build/targets.result)
       targets.py unmet [FILE]     the rows not met, under one heading (end of make test)
       targets.py selftest         damaged copies of the file must fail `check`
       targets.py update [FILE]    re-read every figure that has a locator from its
                                   source and set its status by the bound (after a
                                   report is regenerated); rows without a locator are
                                   left as they are

FILE (default reports/targets.tsv): tab-separated, the header line
    id  target  bound  unit  stated_in  measured  source  locator  status
one row a target figure the project states (its issues, README, datasheets):
  bound     `<= x`, `< x`, `>= x`, `> x` or `a..b` (inclusive)
  measured  the value as the source gives it, or `-` when nothing measures it yet
  source    the report it is read from (repo-relative; build/... for a result
            of make test), or `-` (then `stated_in` says where the value comes from)
  locator   how the value is found in the source, or `-`:
              json:a/b/[key=val]/c   a path into a JSON file ([key=val] picks the
                                     list element whose `key` is `val`)
              tsv:KEY                the `value` column of a figures.tsv row
              re:REGEX               the first group of the first match
              count:GLOB             the number of files matching GLOB (source = GLOB)
  status    `met`, `unmet` or `withdrawn`: met only when measured is a number within
            bound; withdrawn: the figure rests on a method since withdrawn (the
            target text says why and which issue re-measures it: it must hold
            "withdrawn:" and "re-measured by issue"); a withdrawn row is not
            met, whatever its value, and stays in the unmet list
check: the file is well formed (header, 9 fields, unique ids, bound, status,
number or `-`, source present, locator form), every figure with a locator
equals what its source gives now (a copied figure cannot go stale), and every
status is what the bound says (withdrawn rows: only that they say why).  A row
whose measured value is `-` is unmet.
unmet: the rows not met (unmet and withdrawn), with the value read from the source now.
The README says no release is tagged while this list has a row.
"""
import glob
import json
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
HEADER = ["id", "target", "bound", "unit", "stated_in", "measured", "source", "locator", "status"]
STATUSES = ("met", "unmet", "withdrawn")
# a withdrawn row's target text must say why and who re-measures it
WITHDRAWN_WHY = re.compile(r"withdrawn: .*re-measured by issue \d+")
BOUND = re.compile(r"^(<=|<|>=|>) (-?[0-9.]+(?:e-?[0-9]+)?)$|^(-?[0-9.]+(?:e-?[0-9]+)?)\.\.(-?[0-9.]+(?:e-?[0-9]+)?)$")


class Bad(Exception):
    pass


def num(s):
    try:
        return float(s)
    except ValueError:
        return None


def within(v, bound):
    m = BOUND.match(bound)
    if m.group(1):
        x = float(m.group(2))
        return {"<=": v <= x, "<": v < x, ">=": v >= x, ">": v > x}[m.group(1)]
    return float(m.group(3)) <= v <= float(m.group(4))


def read_rows(path):
    """Rows as dicts; raises Bad naming the line on any malformation."""
    lines = open(path).read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0].split("\t") != HEADER:
        raise Bad("%s:1: header is not %s" % (path, "\\t".join(HEADER)))
    rows, ids = [], set()
    for n, l in enumerate(lines[1:], 2):
        if not l.strip() or l.startswith("#"):
            continue
        f = l.split("\t")
        if len(f) != len(HEADER):
            raise Bad("%s:%d: %d fields, want %d" % (path, n, len(f), len(HEADER)))
        r = dict(zip(HEADER, f))
        r["line"] = n
        if not re.match(r"^[a-z0-9_]+$", r["id"]) or r["id"] in ids:
            raise Bad("%s:%d: id %r empty, not [a-z0-9_] or repeated" % (path, n, r["id"]))
        ids.add(r["id"])
        if not BOUND.match(r["bound"]):
            raise Bad("%s:%d (%s): bound %r is not `<= x`, `< x`, `>= x`, `> x` or `a..b`" % (path, n, r["id"], r["bound"]))
        if r["status"] not in STATUSES:
            raise Bad("%s:%d (%s): status %r is not met/unmet/withdrawn" % (path, n, r["id"], r["status"]))
        if r["measured"] != "-" and num(r["measured"]) is None:
            raise Bad("%s:%d (%s): measured %r is not a number or -" % (path, n, r["id"], r["measured"]))
        for k in ("target", "unit", "stated_in", "source"):
            if not r[k].strip():
                raise Bad("%s:%d (%s): empty %s" % (path, n, r["id"], k))
        loc = r["locator"]
        if loc != "-" and not re.match(r"^(json|tsv|re|count):.+", loc):
            raise Bad("%s:%d (%s): locator %r is not json:/tsv:/re:/count: or -" % (path, n, r["id"], loc))
        if loc != "-" and r["source"] == "-":
            raise Bad("%s:%d (%s): a locator without a source" % (path, n, r["id"]))
        rows.append(r)
    if not rows:
        raise Bad("%s: no rows" % path)
    return rows


def read_value(r):
    """The value the row's source gives now (a string), or raise Bad."""
    loc, src = r["locator"], r["source"]
    kind, _, arg = loc.partition(":")
    if kind == "count":
        return str(len(glob.glob(os.path.join(ROOT, arg))))
    p = os.path.join(ROOT, src)
    if not os.path.exists(p):
        raise Bad("%s: source %s does not exist" % (r["id"], src))
    if kind == "json":
        d = json.load(open(p))
        for part in arg.split("/"):
            m = re.match(r"^\[(\w+)=(.+)\]$", part)
            if m:
                hit = [e for e in d if isinstance(e, dict) and str(e.get(m.group(1))) == m.group(2)]
                if len(hit) != 1:
                    raise Bad("%s: %s: %d elements with %s" % (r["id"], src, len(hit), part))
                d = hit[0]
            elif isinstance(d, dict) and part in d:
                d = d[part]
            else:
                raise Bad("%s: %s: no %r on the path %s" % (r["id"], src, part, arg))
        return str(d)
    if kind == "tsv":
        for l in open(p):
            f = l.rstrip("\n").split("\t")
            if f and f[0] == arg:
                return f[1]
        raise Bad("%s: %s: no key %s" % (r["id"], src, arg))
    if kind == "re":
        m = re.search(arg, open(p).read(), re.M)
        if not m:
            raise Bad("%s: %s: no match for %s" % (r["id"], src, arg))
        return m.group(1)
    raise Bad("%s: locator kind %s" % (r["id"], kind))


def check(path, out=print):
    """PASS/FAIL lines; returns the number of FAILs."""
    name = os.path.relpath(path, ROOT)
    try:
        rows = read_rows(path)
    except (Bad, OSError) as e:
        out("FAIL targets/well_formed: %s" % e)
        return 1
    out("PASS targets/well_formed %s: %d rows, %d met, %d unmet, %d withdrawn" % (
        name, len(rows), sum(r["status"] == "met" for r in rows), sum(r["status"] == "unmet" for r in rows),
        sum(r["status"] == "withdrawn" for r in rows)))
    bad, nq = [], 0
    for r in rows:
        if r["locator"] == "-":
            continue
        nq += 1
        try:
            v = read_value(r)
        except (Bad, OSError, ValueError) as e:
            bad.append(str(e))
            continue
        if r["measured"] == "-" or num(v) is None or num(v) != num(r["measured"]):
            bad.append("%s: quotes %s, %s gives %s" % (r["id"], r["measured"], r["source"], v))
    if bad:
        out("FAIL targets/quotes_equal_reports: %s" % "; ".join(bad))
    else:
        out("PASS targets/quotes_equal_reports %d figures equal their reports" % nq)
    wrong = []
    for r in rows:
        if r["status"] == "withdrawn":
            if not WITHDRAWN_WHY.search(r["target"]):
                wrong.append("%s: withdrawn, but its target does not say why and which issue re-measures it "
                             "(\"withdrawn: ... re-measured by issue N\")" % r["id"])
            continue
        v = num(r["measured"]) if r["measured"] != "-" else None
        st = "met" if v is not None and within(v, r["bound"]) else "unmet"
        if st != r["status"]:
            wrong.append("%s: says %s, measured %s against %s is %s" % (r["id"], r["status"], r["measured"], r["bound"], st))
    if wrong:
        out("FAIL targets/status_follows_bound: %s" % "; ".join(wrong))
    else:
        out("PASS targets/status_follows_bound")
    return len(bad) + len(wrong)


def unmet(path):
    try:
        rows = read_rows(path)
    except (Bad, OSError) as e:
        print("\n== targets not yet met: %s unreadable (%s) ==" % (path, e))
        return
    todo = []
    for r in rows:
        v = r["measured"]
        if r["locator"] != "-":
            try:
                v = read_value(r)
            except (Bad, OSError, ValueError):
                v = "-"
        x = num(v) if v != "-" else None
        if r["status"] == "withdrawn" or x is None or not within(x, r["bound"]):
            todo.append((r, v))
    print("\n== targets not yet met (reports/targets.tsv: %d of %d rows; no release is tagged while this list has a row) =="
          % (len(todo), len(rows)))
    for r, v in todo:
        print("  %-26s %s%s %s %s; measured %s (%s%s)" % (
            r["id"], "WITHDRAWN " if r["status"] == "withdrawn" else "", r["target"], r["bound"], r["unit"],
            "missing" if v == "-" else v, r["source"] if r["source"] != "-" else "",
            r["stated_in"] if r["source"] == "-" else ""))


def selftest():
    """Damaged copies of the file: each must FAIL the named check of `check`."""
    src = os.path.join(ROOT, "reports", "targets.tsv")
    work = os.path.join(ROOT, "build", "targets")
    os.makedirs(work, exist_ok=True)
    rows = read_rows(src)
    text = open(src).read()
    lines = text.split("\n")
    q = next(r for r in rows if r["locator"] != "-" and r["measured"] != "-")
    cases = []
    # a quoted figure changed by 10 %: the report no longer says it
    f = lines[q["line"] - 1].split("\t")
    f[5] = "%g" % (float(f[5]) * 1.1 if float(f[5]) else 1.0)
    cases.append(("changed_figure", "quotes_equal_reports", f))
    # a status that the bound contradicts
    m = next(r for r in rows if r["status"] == "unmet")
    f2 = lines[m["line"] - 1].split("\t")
    f2[8] = "met"
    cases.append(("status_flipped", "status_follows_bound", f2))
    # a row with a field missing
    f3 = lines[q["line"] - 1].split("\t")[:-1]
    cases.append(("field_missing", "well_formed", f3))
    # a row withdrawn without saying why (and by which issue it is re-measured)
    f4 = lines[m["line"] - 1].split("\t")
    f4[8] = "withdrawn"
    f4[1] = WITHDRAWN_WHY.sub("", f4[1])
    cases.append(("withdrawn_without_why", "status_follows_bound", f4))
    # a status that is none of met/unmet/withdrawn
    f5 = lines[m["line"] - 1].split("\t")
    f5[8] = "retired"
    cases.append(("status_unknown", "well_formed", f5))
    fails = 0
    for name, want, fields in cases:
        d = list(lines)
        line = m["line"] if name in ("status_flipped", "withdrawn_without_why", "status_unknown") else q["line"]
        d[line - 1] = "\t".join(fields)
        p = os.path.join(work, name + ".tsv")
        open(p, "w").write("\n".join(d))
        got = []
        check(p, got.append)
        hit = [g for g in got if g.startswith("FAIL targets/%s" % want)]
        if hit:
            print("PASS faults/targets_%s caught: %s" % (name, hit[0][5:][:160]))
        else:
            print("FAIL faults/targets_%s: not caught by targets/%s (%s)" % (name, want, " | ".join(got)[:200]))
            fails += 1
    # a withdrawn row is listed as not met even when its value is within the bound
    wd = [r for r in rows if r["status"] == "withdrawn"]
    # one whose value is within its bound if there is one (listed all the same)
    w = next((r for r in wd if num(r["measured"]) is not None and within(num(r["measured"]), r["bound"])),
             wd[0] if wd else None)
    if w is None:
        print("FAIL faults/targets_withdrawn_listed: no withdrawn row in %s to try" % os.path.relpath(src, ROOT))
        fails += 1
    else:
        import contextlib
        import io
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            unmet(src)
        hit = [l for l in buf.getvalue().splitlines() if l.split()[:1] == [w["id"]]]
        if hit and "WITHDRAWN" in hit[0]:
            print("PASS faults/targets_withdrawn_listed: %s (withdrawn, measured %s against %s) is in the unmet list"
                  % (w["id"], w["measured"], w["bound"]))
        else:
            print("FAIL faults/targets_withdrawn_listed: %s (withdrawn) is not in the unmet list" % w["id"])
            fails += 1
    return fails


def update(path):
    """Rewrite `measured` and `status` of every row with a locator from its source."""
    lines = open(path).read().split("\n")
    rows = {r["line"]: r for r in read_rows(path)}
    changed = 0
    for n, r in rows.items():
        if r["locator"] == "-":
            continue
        v = read_value(r)
        st = "met" if num(v) is not None and within(num(v), r["bound"]) else "unmet"
        if r["status"] == "withdrawn":   # stays withdrawn until its issue re-measures it (set by hand)
            st = "withdrawn"
        if (v, st) != (r["measured"], r["status"]):
            f = lines[n - 1].split("\t")
            f[HEADER.index("measured")], f[HEADER.index("status")] = v, st
            lines[n - 1] = "\t".join(f)
            print("UPDATE targets/%s: %s %s -> %s %s" % (r["id"], r["measured"], r["status"], v, st))
            changed += 1
    open(path, "w").write("\n".join(lines))
    print("targets: %d row(s) updated" % changed)


def main(argv):
    cmd = argv[1] if len(argv) > 1 else "check"
    path = argv[2] if len(argv) > 2 else os.path.join(ROOT, "reports", "targets.tsv")
    if cmd == "check":
        sys.exit(1 if check(path) else 0)
    if cmd == "unmet":
        unmet(path)
        return
    if cmd == "update":
        update(path)
        return
    if cmd == "selftest":
        sys.exit(1 if selftest() else 0)
    print(__doc__, file=sys.stderr)
    sys.exit(2)


if __name__ == "__main__":
    main(sys.argv)
