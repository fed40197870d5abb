#!/usr/bin/env python3
"""Peer characterisers side by side (issue 15).

Characterises, on the same netlist, the same models (combined
sky130.lib.spice, tt, 25 C, 1.80 V) and the same 7x7 grid (the kit hd
Liberty's own index values, passed explicitly to every tool):
  kit sky130_fd_sc_hd inv_1, nand2_1, mux2_1 (kit SPICE),
  acmira__inv_1, acmira__arbsw_2 (their extraction, build/cells/<c>/<c>.pex.spice)
with
  ours     char/characterize.tcl, called as a black box with an explicit grid
  charlib  CharLib (PyPI `charlib`) in the venv build/peers/venv
  lctime   LibreCell lctime (PyPI `lctime`), when installed in that venv
and writes char/reports/peers.md: per cell and table the median and max
difference between each pair of tools, each tool's wall/CPU time and peak
memory (/usr/bin/time -v), and the measurements that explain the systematic
differences (ramp definition, pin-capacitance window, energy convention).

  python3 char/peers/run_peers.py                  # everything (make peers)
  python3 char/peers/run_peers.py --cells sky130_fd_sc_hd__inv_1 --tools ours,charlib
  python3 char/peers/run_peers.py --report-only    # report from the stored runs
  python3 char/peers/run_peers.py --check          # make test: reduced run (PASS/FAIL lines)

Each run is stored in build/peers/<cell>/<tool>/ (Liberty, time -v output,
the command, a digest of what it depends on); a run whose digest matches is
not repeated unless --force.  CharLib runs one at a time, under an address-
space cap (--as-cap-gb, default 18); its mux2_1 and arbsw_2 run alone.
"""
import argparse
import hashlib
import json
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "py"))
import libparse as L  # noqa: E402
from acmira import sim  # noqa: E402
from acmira.wave import read_wrdata  # noqa: E402

if not os.environ.get("PDK_ROOT"):
    sys.exit("run_peers.py: PDK_ROOT is not set (export it; `make` exports it from env.mk)")
PDK = os.environ["PDK_ROOT"]
KIT_SPICE = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIB = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
CORNER, TEMP, VDD = "tt", 25, 1.8
VENV = Path(os.environ.get("PEERS_VENV", ROOT / "build/peers/venv"))
WORK = ROOT / "build/peers"
REPORT = ROOT / "char/reports/peers.md"
TOOLS = ("ours", "ours06", "capbench", "charlib", "lctime")

# cell -> netlist (repo-relative or kit), our desc, the kit cell whose grid is used
CELLS = {
    "sky130_fd_sc_hd__inv_1": dict(netlist="KIT", desc="tests/cases/char/sky130_fd_sc_hd__inv_1.desc.tcl",
                                   grid="sky130_fd_sc_hd__inv_1"),
    "sky130_fd_sc_hd__nand2_1": dict(netlist="KIT", desc="tests/cases/char/sky130_fd_sc_hd__nand2_1.desc.tcl",
                                     grid="sky130_fd_sc_hd__nand2_1"),
    "sky130_fd_sc_hd__mux2_1": dict(netlist="KIT", desc="tests/cases/peers/sky130_fd_sc_hd__mux2_1.desc.tcl",
                                    grid="sky130_fd_sc_hd__mux2_1"),
    "acmira__inv_1": dict(netlist="build/cells/acmira__inv_1/acmira__inv_1.pex.spice",
                          desc="cells/acmira__inv_1/acmira__inv_1.desc.tcl", grid="sky130_fd_sc_hd__inv_1"),
    "acmira__arbsw_2": dict(netlist="build/cells/acmira__arbsw_2/acmira__arbsw_2.pex.spice",
                            desc="cells/acmira__arbsw_2/acmira__arbsw_2.desc.tcl", grid="sky130_fd_sc_hd__mux2_1"),
}
# cells whose CharLib run must be alone among our jobs (slow, memory hungry)
ALONE = {"sky130_fd_sc_hd__mux2_1", "acmira__arbsw_2"}
# CharLib 1.0.0 (with PySpice 1.5, the release on PyPI) simulates every point
# in one shared ngspice that rereads the models each time, and each simulation
# costs about 20 CPU s more than the one before it (measured: see the report):
# a full 7x7 inv_1 would take days.  So CharLib gets one process per grid
# point (a fresh ngspice each time) on a subset of the grid; the comparison is
# at the points both tools have, ours always runs the whole 7x7 grid.
CHARLIB_POINTS = {"sky130_fd_sc_hd__inv_1": [(3, 3), (0, 0), (6, 6)], "acmira__inv_1": [(3, 3), (0, 0), (6, 6)],
                  "sky130_fd_sc_hd__nand2_1": [(3, 3)],
                  "sky130_fd_sc_hd__mux2_1": [(3, 3)], "acmira__arbsw_2": [(3, 3)]}
# cells whose CharLib runs used CharLib's default step (the point's slew / 4)
CHARLIB_DEFAULT_STEP = {"sky130_fd_sc_hd__mux2_1"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "energy", "pin_cap")
TARGET = {"cell_rise": 3.0, "cell_fall": 3.0, "rise_transition": 3.0, "fall_transition": 3.0,
          "energy": 5.0, "pin_cap": 5.0}


def log(msg):
    print(f"[peers {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def die(msg):
    sys.stderr.write(f"run_peers: ERROR: {msg}\n")
    sys.exit(2)


def rel(p):
    """A path as written in the report: repo-relative, $PDK_ROOT for the kit."""
    s = str(p)
    if s.startswith(PDK):
        return "$PDK_ROOT" + s[len(PDK):]
    a = os.path.abspath(s)
    if a.startswith(str(ROOT) + os.sep):
        return a[len(str(ROOT)) + 1:]
    return s


# ------------------------------------------------------------ inputs
def netlist_of(cell):
    n = CELLS[cell]["netlist"]
    return KIT_SPICE if n == "KIT" else str(ROOT / n)


def subckt_text(path, cell):
    """The .subckt ... .ends block of `cell` (with + continuations) and its pins."""
    lines, on = [], False
    with open(path) as f:
        for ln in f:
            if not on and re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", ln, re.I):
                on = True
            if on:
                lines.append(ln.rstrip("\n"))
                if re.match(r"\.ends", ln, re.I):
                    break
    if not lines:
        die(f"cell {cell}: no .subckt {cell} in {rel(path)}")
    head = []
    for ln in lines:
        if ln is lines[0] or ln.startswith("+"):
            head.append(ln.lstrip("+"))
        else:
            break
    pins = " ".join(head).split()[2:]
    pins = [p for p in pins if "=" not in p]
    return "\n".join(lines) + "\n", pins


DESC_TCL = r'''
set f [open [lindex $argv 0]]; set d [read $f]; close $f
set d [join [lmap l [split $d \n] {if {[regexp {^\s*#} $l]} {string cat ""} else {string cat $l}}] \n]
dict for {p pd} [dict get $d pins] {
    set r [expr {[dict exists $pd role] ? [dict get $pd role] : "-"}]
    set fn [expr {[dict exists $pd function] ? [dict get $pd function] : "-"}]
    puts "$p\t[dict get $pd direction]\t$r\t$fn"
}
puts "area\t[dict get $d area]"
foreach a [dict get $d arcs] {
    if {[llength $a] == 3} { lassign $a fr to se } else { set fr [dict get $a from]; set to [dict get $a to]; set se [dict get $a sense] }
    puts "arc\t$fr\t$to\t$se"
}
'''


def read_desc(desc):
    out = subprocess.run(["tclsh", "/dev/stdin", str(ROOT / desc)], input=DESC_TCL, text=True,
                         capture_output=True)
    if out.returncode:
        die(f"desc {desc}: {out.stderr.strip()}")
    pins, area, arcs = {}, 0.0, []
    for ln in out.stdout.splitlines():
        f = ln.split("\t")
        if f[0] == "area":
            area = float(f[1])
        elif f[0] == "arc":
            arcs.append(tuple(f[1:4]))
        else:
            pins[f[0]] = dict(direction=f[1], role=f[2], function=f[3])
    return pins, area, arcs


def eval_func(expr, vals, where):
    """Value (0/1) of a desc function (! & | and parentheses) for pin values."""
    if "^" in expr:
        die(f"{where}: function {expr!r}: '^' is not handled by the peer harness")
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(int(vals[m.group(0)])), expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}})))


def arc_states(cell, pins, arcs):
    """The side-input states ours simulates for each arc (as char/charlib.tcl
    `sensitize`: others in desc order, bit k of m = others[k]; a unate arc
    its first sensitising state, a non_unate arc the first of each polarity)."""
    inputs = [p for p, v in pins.items() if v["direction"] == "input"]
    out = []
    for fr, to, sense in arcs:
        others = [p for p in inputs if p != fr]
        found = {}
        for m in range(1 << len(others)):
            side = {p: (m >> k) & 1 for k, p in enumerate(others)}
            y0 = eval_func(pins[to]["function"], dict(side, **{fr: 0}), cell)
            y1 = eval_func(pins[to]["function"], dict(side, **{fr: 1}), cell)
            if y0 == y1:
                continue
            pol = "positive_unate" if y1 else "negative_unate"
            found.setdefault(pol, side)
        if sense in found:
            sel = {sense: found[sense]}
        elif sense == "non_unate":
            sel = found
        else:
            die(f"cell {cell}: arc {fr}->{to} declared {sense}, function gives {list(found)}")
        for pol, side in sel.items():
            tag = f"{fr}_{to}_" + ("".join(str(side[p]) for p in others) or "x")
            out.append(dict(pin=fr, out=to, sense=pol, side=side, tag=tag.upper()))
    return out


def kit_grid(kitcell):
    """index_1/index_2 of the kit cell's cell_rise table (only the cell's
    group of the kit Liberty is parsed)."""
    text = open(KIT_LIB).read()
    m = re.search(r'cell\s*\(\s*"?' + re.escape(kitcell) + r'"?\s*\)\s*\{', text)
    if not m:
        die(f"grid: {kitcell} not in {rel(KIT_LIB)}")
    depth, k = 0, m.end() - 1
    while True:
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                break
        k += 1
    c = L.groups(L.parse(text[m.start():k + 1]), "cell")[0]
    for (_, _), ts in L.timing_arcs(c).items():
        i1, i2, _ = L.table(L.groups(ts[0], "cell_rise")[0])
        return i1, i2
    die(f"grid: {kitcell} has no timing table")


def digest(*items):
    h = hashlib.sha256()
    for it in items:
        if isinstance(it, Path):
            h.update(it.read_bytes() if it.is_file() else b"<missing>")
        else:
            h.update(str(it).encode())
    return h.hexdigest()[:16]


def char_sources():
    return sorted((ROOT / "char").glob("*.tcl"))


# ------------------------------------------------------------ setup
def write_desc(cell, d, slews, loads, tag):
    """Our desc: the cell's desc plus the explicit grid (a later key wins)."""
    grid = f"slews {{{' '.join(f'{s:.7g}' for s in slews)}}}\nloads {{{' '.join(f'{c:.7g}' for c in loads)}}}\n"
    p = d / f"ours{tag}.desc.tcl"
    p.write_text(f"# {CELLS[cell]['desc']} with the peer grid (char/peers/run_peers.py)\n"
                 + (ROOT / CELLS[cell]["desc"]).read_text() + "\n" + grid
                 + f"max_capacitance {loads[-1]:.7g}\n")
    return p


def setup(cell, slews, loads):
    """Write the run folder's inputs: the subckt, our desc with the grid, the
    CharLib wrapper and YAML.  Returns a dict of paths and facts."""
    spec = CELLS[cell]
    d = WORK / cell
    d.mkdir(parents=True, exist_ok=True)
    text, spins = subckt_text(netlist_of(cell), cell)
    (d / "cell.sp").write_text(f"* {cell} from {rel(netlist_of(cell))}\n" + text)
    pins, area, arcs = read_desc(spec["desc"])
    for p in spins:
        if p not in pins:
            die(f"cell {cell}: subckt pin {p} not in desc {spec['desc']}")
    byrole = {v["role"]: p for p, v in pins.items() if v["role"] != "-"}
    inputs = [p for p in spins if pins[p]["direction"] == "input"]
    outputs = [p for p in spins if pins[p]["direction"] == "output"]
    ours_desc = write_desc(cell, d, slews, loads, "")
    write_desc(cell, d, [x * 0.6 for x in slews], loads, "_x0.6")
    # CharLib: a wrapper subckt with the wells tied to the rails (CharLib
    # floats every port it does not know; VPB/VNB would float)
    w = "PEERW_" + cell.upper()
    sig = inputs + outputs
    conn = []
    for p in spins:
        r = pins[p]["role"]
        conn.append(byrole["VPWR"] if r == "VPB" else byrole["VGND"] if r == "VNB" else p)
    wrap = (f"* CharLib wrapper of {cell}: VPB tied to {byrole['VPWR']}, VNB to {byrole['VGND']}\n"
            f".subckt {w} {' '.join(sig)} {byrole['VPWR']} {byrole['VGND']}\n"
            f"xcell {' '.join(conn)} {cell}\n.ends\n" + text)
    # one wrapper per arc and side-input state: the arc's input and output
    # free, the other inputs tied to the rails (CharLib then runs 2 test
    # vectors, not all of the cell's: its cost grows with every simulation)
    states = []
    for st in arc_states(cell, pins, arcs):
        c2 = []
        for p in spins:
            r = pins[p]["role"]
            if r == "VPB":
                c2.append(byrole["VPWR"])
            elif r == "VNB":
                c2.append(byrole["VGND"])
            elif r in ("VPWR", "VGND"):
                c2.append(p)
            elif p in st["side"]:
                c2.append(byrole["VPWR"] if st["side"][p] else byrole["VGND"])
            elif p in (st["pin"], st["out"]):
                c2.append(p)
            else:
                c2.append(f"nc_{p}")
        wn = f"PEERW_{cell.upper()}_{st['tag']}"
        side = ", ".join(f"{p}={v}" for p, v in st["side"].items()) or "none"
        st["wname"] = wn
        st["wrapper"] = (f"* CharLib wrapper of {cell}, arc {st['pin']}->{st['out']} with {side}"
                         f" (tied to the rails); VPB tied to {byrole['VPWR']}, VNB to {byrole['VGND']}\n"
                         f".subckt {wn} {st['pin']} {st['out']} {byrole['VPWR']} {byrole['VGND']}\n"
                         f"xcell {' '.join(c2)} {cell}\n.ends\n" + text)
        st["function"] = f"{st['out']}={'' if st['sense'] == 'positive_unate' else '!'}{st['pin']}"
        states.append(st)
    return dict(dir=d, spins=spins, pins=pins, area=area, inputs=inputs, outputs=outputs, byrole=byrole,
                ours_desc=ours_desc, wrapper=wrap, wname=w, slews=slews, loads=loads, states=states)


def charlib_step(cell, s):
    """CharLib's simulation_timestep (ns): its default is min(slews)/4 of the
    grid it is given; a per-point run is given the whole grid's, min/4, so
    that each point is simulated as in a run over the whole grid.  mux2_1 was
    run once (as asked) before this was set: CHARLIB_DEFAULT_STEP."""
    return None if cell in CHARLIB_DEFAULT_STEP else min(s["slews"]) / 4.0


def charlib_config(s, rundir, slews, loads, st, step=None):
    """CharLib's YAML for the wrapper of arc state st."""
    (rundir / "cell.sp").write_text(st["wrapper"])
    funcs = st["function"]
    inputs, outputs = [st["pin"]], [st["out"]]
    cfg = {
        "settings": {
            "lib_name": "peers_charlib",
            "results_dir": str(rundir / "results"),
            "temperature": TEMP,
            "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
            "named_nodes": {"vdd": {"name": s["byrole"]["VPWR"], "voltage": VDD},
                            "vss": {"name": s["byrole"]["VGND"], "voltage": 0}},
            "cell_defaults": {"models": [f"{MODELS} {CORNER}"], "slews": list(slews), "loads": list(loads)},
        },
        "cells": {st["wname"]: {"netlist": str(rundir / "cell.sp"), "inputs": inputs,
                                "outputs": outputs, "functions": funcs, "area": s["area"]}},
    }
    if step is not None:
        cfg["cells"][st["wname"]]["simulation_timestep"] = step
    # YAML written by hand (JSON is YAML): no PyYAML in the system python
    (rundir / "config.yml").write_text(json.dumps(cfg, indent=1) + "\n")


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# ------------------------------------------------------------ running
def parse_time(path):
    t = {}
    try:
        txt = Path(path).read_text()
    except OSError:
        return t
    for k, pat in (("wall", r"Elapsed \(wall clock\) time.*: (.*)"), ("user", r"User time \(seconds\): (.*)"),
                   ("sys", r"System time \(seconds\): (.*)"), ("rss_kb", r"Maximum resident set size \(kbytes\): (.*)"),
                   ("exit", r"Exit status: (.*)")):
        m = re.search(pat, txt)
        if m:
            v = m.group(1).strip()
            if k == "wall":
                parts = [float(x) for x in v.split(":")]
                v = sum(x * 60 ** i for i, x in enumerate(reversed(parts)))
            t[k] = float(v)
    if "Command terminated by signal" in txt:
        t["signal"] = re.search(r"Command terminated by signal (\d+)", txt).group(1)
    return t


def timed(cmd, rundir, env_extra=None, cap_bytes=None):
    """Run cmd in rundir under /usr/bin/time -v; returns (rc, time dict)."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONUNBUFFERED="1")
    env.update(env_extra or {})
    full = ["/usr/bin/time", "-v", "-o", str(rundir / "time.txt")]
    if cap_bytes:
        full += ["prlimit", f"--as={cap_bytes}", "--"]
    full += cmd
    (rundir / "cmd.txt").write_text(" ".join(shlex.quote(rel(c)) for c in cmd) + "\n")
    with open(rundir / "run.log", "w") as lo:
        rc = subprocess.run(full, cwd=rundir, stdout=lo, stderr=subprocess.STDOUT, env=env).returncode
    return rc, parse_time(rundir / "time.txt")


def stamp_ok(rundir, dg):
    st = rundir / "status.json"
    if not st.is_file():
        return False
    j = json.loads(st.read_text())
    return j.get("digest") == dg and j.get("state") in ("ok",)


def write_status(rundir, dg, state, t, note=""):
    (rundir / "status.json").write_text(json.dumps(dict(digest=dg, state=state, time=t, note=note,
                                                        date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())),
                                                   indent=1) + "\n")


def run_ours(cell, s, variant="ours", slew_scale=1.0, force=False):
    rundir = s["dir"] / variant
    slews = [x * slew_scale for x in s["slews"]]
    if slew_scale != 1.0:
        s = dict(s, ours_desc=s["dir"] / f"ours_x{slew_scale:g}.desc.tcl")
    dg = digest(s["ours_desc"], s["dir"] / "cell.sp", *char_sources(), Path(MODELS))
    if not force and stamp_ok(rundir, dg):
        log(f"{cell} {variant}: up to date")
        return
    shutil.rmtree(rundir, ignore_errors=True)
    rundir.mkdir(parents=True)
    log(f"{cell} {variant}: characterising ({len(slews)}x{len(s['loads'])})")
    cmd = ["tclsh", str(ROOT / "char/characterize.tcl"), "-spice", str(s["dir"] / "cell.sp"), "-cell", cell,
           "-desc", str(s["ours_desc"]), "-corner", CORNER, "-temp", str(TEMP), "-vdd", str(VDD),
           "-libname", "peers", "-out", str(rundir / "out.lib"), "-work", str(rundir / "work")]
    rc, t = timed(cmd, rundir)
    ok = rc == 0 and (rundir / "out.lib").is_file()
    write_status(rundir, dg, "ok" if ok else "failed", t, "" if ok else f"exit {rc}, see run.log")
    log(f"{cell} {variant}: {'done' if ok else 'FAILED'} in {t.get('wall', 0):.1f} s, peak {t.get('rss_kb', 0)/1024:.0f} MB")
    if not ok:
        shutil.rmtree(rundir / "work", ignore_errors=True)


def charlib_available():
    py = VENV / "bin/python"
    if not py.is_file():
        return False, f"no venv at {rel(VENV)} (make peers-venv)"
    r = subprocess.run([str(py), "-c", "import charlib, PySpice; from importlib.metadata import version as v; "
                        "print(v('charlib'), v('PySpice'))"], capture_output=True, text=True)
    if r.returncode:
        return False, f"charlib not importable in {rel(VENV)}: {r.stderr.strip().splitlines()[-1:]}"
    return True, "CharLib %s, PySpice %s" % tuple(r.stdout.split())


def lctime_available():
    py = VENV / "bin/python"
    if not py.is_file():
        return False, f"no venv at {rel(VENV)}"
    r = subprocess.run([str(py), "-c", "import lctime; from importlib.metadata import version as v; print(v('lctime'))"],
                       capture_output=True, text=True)
    if r.returncode:
        return False, "lctime is not installed in the venv"
    return True, "lctime " + r.stdout.strip()


def run_charlib_points(cell, s, cap_gb, force=False, points=None, variant="charlib", only=None):
    """CharLib for every arc state of the cell (or those tagged in `only`), at
    each grid point (i, j), each in its own process."""
    points = points if points is not None else CHARLIB_POINTS[cell]
    for i, j in points:
        for st in s["states"]:
            if only and st["tag"] not in only:
                continue
            run_charlib(cell, s, cap_gb, force, f"{variant}/{st['tag']}/p{i}{j}", [s["slews"][i]], [s["loads"][j]], st)


def run_charlib(cell, s, cap_gb, force, variant, slews, loads, st):
    rundir = s["dir"] / variant
    step = charlib_step(cell, s)
    dg = digest(st["wrapper"], st["function"], str(slews), str(loads), str(step) if step is not None else "",
                Path(MODELS), VENV / "bin/charlib", HERE / "charlib_run.py")
    if not force and stamp_ok(rundir, dg):
        log(f"{cell} {variant}: up to date")
        return
    shutil.rmtree(rundir, ignore_errors=True)
    rundir.mkdir(parents=True)
    charlib_config(s, rundir, slews, loads, st, step)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    log(f"{cell} {variant}: CharLib ({len(slews)}x{len(loads)}, {st['function']} with"
        f" {st['side'] or 'no side inputs'}), address space capped at {cap_gb} GB")
    # CharLib's own entry point, with the .meas results PySpice 1.5 drops
    # passed back to it (char/peers/charlib_run.py says why)
    cmd = [str(VENV / "bin/python"), str(HERE / "charlib_run.py"), "run", str(rundir)]
    rc, t = timed(cmd, rundir, cap_bytes=int(cap_gb * 1024 ** 3))
    libs = list((rundir / "results").glob("*.lib"))
    ok = rc == 0 and libs
    note = ""
    if not ok:
        tail = (rundir / "run.log").read_text(errors="replace")[-2000:]
        if "MemoryError" in tail or "Cannot allocate" in tail or "bad_alloc" in tail or t.get("signal") in ("6", "9", "11"):
            note = f"died at the {cap_gb} GB address-space cap (exit {rc}, signal {t.get('signal', '-')})"
        else:
            note = f"exit {rc}: " + (tail.strip().splitlines() or ["?"])[-1][:200]
    else:
        shutil.copy(libs[0], rundir / "out.lib")
    write_status(rundir, dg, "ok" if ok else "failed", t, note)
    log(f"{cell} {variant}: {'done' if ok else 'FAILED ' + note} in {t.get('wall', 0):.1f} s, "
        f"peak {t.get('rss_kb', 0)/1024:.0f} MB")


# ------------------------------------------------------------ CharLib cost probe
PROBE_PY = r"""
import json, os, sys, time
from PySpice.Spice.Netlist import Circuit
from PySpice.Unit import u_V, u_ns, u_pF
out = []
for k in range(int(sys.argv[2])):
    t0, c0 = time.time(), time.process_time()
    c = Circuit("probe")
    c.lib(sys.argv[1], "tt")
    c.include(os.path.abspath("cell.sp"))
    c.PieceWiseLinearVoltageSource("in", "vin", c.gnd, values=[(0, 0 @ u_V), (0.1 @ u_ns, 0 @ u_V),
                                   (0.2 @ u_ns, 1.8 @ u_V), (1000 @ u_ns, 1.8 @ u_V)])
    c.V("dd", "vdd", c.gnd, 1.8 @ u_V)
    c.C("0", "vout", c.gnd, 0.0005 @ u_pF)
    c.X("dut", sys.argv[3], "vin", "vout", "vdd", c.gnd)
    sim = c.simulator(temperature=25, nominal_temperature=25, simulator="ngspice-shared")
    sim.options("autostop", "nopage", "nomod", post=1, ingold=2, trtol=1)
    sim.measure("tran", "prop", "trig v(vin) val=0.9 rise=1", "targ v(vout) val=0.9 fall=1")
    a = sim.transient(step_time=0.0025 @ u_ns, end_time=1000 @ u_ns)
    out.append(dict(cpu=time.process_time() - c0, wall=time.time() - t0, points=len(a.time)))
    print(json.dumps(out[-1]), flush=True)
json.dump(out, open("probe.json", "w"))
"""


def pyspice_probe(s, n=3):
    """The same inverter transient n times in one process, as CharLib runs
    its points (PySpice NgSpiceShared): CPU time of each."""
    rundir = WORK / "pyspice_probe"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "cell.sp").write_text(s["wrapper"])
    (rundir / "probe.py").write_text(PROBE_PY)
    dg = digest(rundir / "probe.py", s["wrapper"], str(n))
    st = rundir / "status.json"
    if st.is_file() and json.loads(st.read_text()).get("digest") == dg:
        return json.loads((rundir / "probe.json").read_text())
    log(f"CharLib cost probe: {n} transients in one PySpice/ngspice-shared process")
    r = subprocess.run([str(VENV / "bin/python"), "probe.py", MODELS, str(n), s["wname"]], cwd=rundir,
                       capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if r.returncode or not (rundir / "probe.json").is_file():
        log("CharLib cost probe failed: " + r.stderr.strip()[-300:])
        return None
    st.write_text(json.dumps(dict(digest=dg)))
    return json.loads((rundir / "probe.json").read_text())


# ------------------------------------------------------------ reading results
def load_lib(path, cellname):
    """{(out, related, table): {"i1", "i2", "rows"}} of one cell; pin_cap as
    {(pin, "", "pin_cap"): 1x1 table}."""
    lib = L.groups(L.parse(Path(path).read_text()), "library")[0]
    c = L.find_cell(lib, cellname)
    if c is None:
        raise ValueError(f"{rel(path)}: no cell {cellname}")

    def emax(mats):
        # several groups for one arc (per sense / `when`): the element-wise
        # max, as a single-group tool reports the worst case
        return [[max(m[i][j] for m in mats) for j in range(len(mats[0][0]))] for i in range(len(mats[0]))]

    tabs = {}
    for (o, r), ts in L.timing_arcs(c).items():
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            got = [L.table(L.groups(t, tab)[0]) for t in ts if L.groups(t, tab)]
            if got:
                tabs[(o, r, tab)] = dict(i1=got[0][0], i2=got[0][1], rows=emax([g[2] for g in got]))
    for (o, r), ps in L.power_arcs(c).items():
        mats, idx = [], None
        for p in ps:
            if L.groups(p, "rise_power") and L.groups(p, "fall_power"):
                i1, i2, a = L.table(L.groups(p, "rise_power")[0])
                b = L.table(L.groups(p, "fall_power")[0])[2]
                mats.append([[a[i][j] + b[i][j] for j in range(len(a[0]))] for i in range(len(a))])
                idx = (i1, i2)
        if mats:
            tabs[(o, r, "energy")] = dict(i1=idx[0], i2=idx[1], rows=emax(mats))
    for p, v in L.pin_caps(c).items():
        if v.get("capacitance") is not None:
            tabs[(p, "", "pin_cap")] = dict(i1=[0.0], i2=[0.0], rows=[[v["capacitance"]]])
    return tabs


def merge_points(subs):
    """One result from CharLib's per-point runs: tables over the slews and
    loads that were run (None where a point is missing), times summed, peak
    memory the max."""
    out = dict(state="ok", time=dict(wall=0.0, user=0.0, sys=0.0, rss_kb=0.0), note="", tabs={}, cmd="",
               date="", npoints=len(subs))
    notes = []
    for r in subs:
        for k in ("wall", "user", "sys"):
            out["time"][k] += r.get("time", {}).get(k, 0.0)
        out["time"]["rss_kb"] = max(out["time"]["rss_kb"], r.get("time", {}).get("rss_kb", 0.0))
        out["date"] = max(out["date"], r.get("date", ""))
        if r["state"] != "ok":
            out["state"] = "partial"
            notes.append(r.get("note", ""))
            continue
        out["cmd"] = r["cmd"]
        for k, T in r["tabs"].items():
            M = out["tabs"].setdefault(k, dict(pts={}))
            for i, sl in enumerate(T["i1"]):
                for j, cl in enumerate(T["i2"]):
                    v, old = T["rows"][i][j], M["pts"].get((sl, cl))
                    if k[2] == "pin_cap":
                        # a pin's capacitance from its first arc state
                        M["pts"].setdefault((sl, cl), v)
                    else:
                        # both states of a non_unate arc: the element-wise max, as ours
                        M["pts"][(sl, cl)] = v if old is None else max(old, v)
    for k, M in out["tabs"].items():
        i1 = sorted({p[0] for p in M["pts"]})
        i2 = sorted({p[1] for p in M["pts"]})
        rows = [[M["pts"].get((a, b)) for b in i2] for a in i1]
        out["tabs"][k] = dict(i1=i1, i2=i2, rows=rows)
    if notes:
        out["note"] = f"{len(notes)} of {len(subs)} points failed: {notes[0]}"
    if all(r["state"] != "ok" for r in subs):
        out["state"] = "failed"
    return out


def tool_result(cell, variant, s, name=None):
    rundir = s["dir"] / variant
    if variant in ("charlib", "charlib_coarse"):
        # every arc state's per-point runs (in the order of s["states"])
        subs = [tool_result(cell, f"{variant}/{st['tag']}/{p.name}", s, st["wname"]) for st in s["states"]
                for p in sorted((rundir / st["tag"]).glob("p*")) if (p / "status.json").is_file()]
        return merge_points(subs) if subs else None
    st = rundir / "status.json"
    if not st.is_file():
        return None
    j = json.loads(st.read_text())
    j["cmd"] = (rundir / "cmd.txt").read_text().strip().replace(str(ROOT) + os.sep, "") \
        if (rundir / "cmd.txt").is_file() else ""
    # a run made in another checkout names its venv by that checkout's path: keep it repo-relative
    j["cmd"] = re.sub(r"(?<![\w.])/\S*?/(build/peers/)", r"\1", j["cmd"])
    if j["state"] == "ok":
        j["tabs"] = load_lib(rundir / "out.lib", name or cell)
    return j


def _match(x, idx):
    """Position of the index value within 0.5 % of x (tables are printed to
    6 decimals), else None."""
    for k, v in enumerate(idx):
        if abs(x - v) <= 0.005 * max(abs(v), 1e-12) or x == v:
            return k
    return None


def compare(ta, tb, table, a_slew_scale=1.0):
    """Relative differences (a-b)/|b| in % at every grid point that both
    tables have (matched by index value; a's slews divided by a_slew_scale),
    over every arc of `table`."""
    d = []
    for k, A in ta.items():
        if k[2] != table or k not in tb:
            continue
        B = tb[k]
        for i, sa in enumerate(A["i1"]):
            ib = _match(sa / a_slew_scale, B["i1"])
            if ib is None:
                continue
            for j, ca in enumerate(A["i2"]):
                jb = _match(ca, B["i2"])
                if jb is None:
                    continue
                a, b = A["rows"][i][j], B["rows"][ib][jb]
                if a is not None and b is not None and b != 0:
                    d.append(100.0 * (a - b) / abs(b))
    if not d:
        return None
    ab = [abs(x) for x in d]
    return dict(n=len(d), med=statistics.median(ab), max=max(ab), bias=statistics.median(d))


# ------------------------------------------------------------ pin-cap bench
def capbench(cell, s):
    """Input capacitance of every input by CharLib's method, repeated in plain
    ngspice on the wrapper CharLib gets for that input (its first arc state:
    the other inputs tied to the rails as there): an AC current source into
    the input, biased at DC 0 V (CharLib) or VDD, the output 1 pF || 10 GOhm to
    ground, C = least-squares slope of |Y(f)|/2pi over 10 Hz..10 GHz."""
    rundir = s["dir"] / "capbench"
    rundir.mkdir(exist_ok=True)
    res = {}
    for pin in s["inputs"]:
        st = next((x for x in s["states"] if x["pin"] == pin), None)
        if st is None:
            continue
        (rundir / f"{pin}.sp").write_text(st["wrapper"])
        for mode in ("ac0", "acvdd"):
            dc = 0 if mode == "ac0" else VDD
            t = [f"* capbench {cell} {pin} {mode}", f".lib {MODELS} {CORNER}", f".include {pin}.sp",
                 f".option temp={TEMP} tnom={TEMP}", f"vdd vdd 0 {VDD}", "vss vss 0 0",
                 "iin 0 vin dc 0 ac 1u", "rin vb vin 10g", f"vb vb 0 {dc}",
                 "c_out n_out 0 1p", "r_out n_out 0 10g",
                 f"xdut vin n_out vdd vss {st['wname']}",
                 ".control", "ac dec 100 10 10g", "let y = 1u/abs(v(vin))/(2*pi)",
                 "wrdata cap.txt y", "quit", ".endc", ".end"]
            deck = rundir / f"{pin}_{mode}.sp"
            deck.write_text("\n".join(t) + "\n")
            (rundir / "cap.txt").unlink(missing_ok=True)
            sim.run_file(str(rundir), deck.name)     # raises sim.NgspiceError naming the deck
            c = read_wrdata(str(rundir / "cap.txt"), stop=10e9)     # the sweep reaches 10 GHz
            f, y = c[0], c[1]
            if len(f) < 10:
                log(f"{cell} capbench {pin} {mode}: ngspice gave no AC result")
                continue
            # least-squares slope of y(f) as numpy.polyfit(f, y, 1) (CharLib)
            n = len(f)
            mf, my = sum(f) / n, sum(y) / n
            slope = sum((a - mf) * (b - my) for a, b in zip(f, y)) / sum((a - mf) ** 2 for a in f)
            res[(pin, mode)] = slope * 1e12  # pF
    (rundir / "caps.json").write_text(json.dumps({f"{k[0]} {k[1]}": v for k, v in res.items()}, indent=1))
    return res


# ------------------------------------------------------------ report
def fmt_pct(c):
    if c is None:
        return "-", "-", "-"
    return f"{c['med']:.2f}", f"{c['max']:.2f}", f"{c['bias']:+.2f}"


def harness_digest():
    """Digest of what the report depends on besides the simulations: the
    harness, its Liberty reader and every cell's desc."""
    return digest(HERE / "run_peers.py", HERE / "libparse.py", *[ROOT / CELLS[c]["desc"] for c in CELLS])


PROBE_RESULT = {}


def report(cells, setups, argv, avail):
    R = {c: {v: tool_result(c, v, setups[c]) for v in ("ours", "ours_x0.6", "charlib", "lctime", "charlib_coarse")}
         for c in cells}
    out = []
    w = out.append
    w("# Peer characterisers side by side (issue 15)")
    w("")
    w("Generated by `python3 char/peers/run_peers.py " + " ".join(argv) + "`"
      f" on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} from the runs stored in build/peers/ (the command"
      " of each run is listed at the end; `make peers` makes every run and this report).")
    w(f"Harness digest: `{harness_digest()}` (run_peers.py, libparse.py, the descs; checked by `make test`).")
    w(f"Characteriser digest (char/*.tcl): `{digest(*char_sources())}`.")
    w("")
    w("Same netlist, same models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` tt, 25 C, 1.80 V),"
      " same 7x7 grid (the kit hd Liberty's index values, passed to every tool). Kit cells from"
      " `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, ours from"
      " `build/cells/<cell>/<cell>.pex.spice`. CharLib gets a wrapper subckt with VPB tied to VPWR and VNB"
      " to VGND (it floats every port it does not know); ours gets the subckt itself.")
    w("")
    summary_at = len(out)
    w("Tools:")
    w(f"- ours: `char/characterize.tcl` (black box, explicit `slews`/`loads` in a copy of the cell's desc).")
    w(f"- CharLib: {avail['charlib'][1]} (PyPI), started through `char/peers/charlib_run.py`: CharLib 1.0.0"
      " reads its `.meas` results as items of the PySpice analysis, which its README gets from a PySpice fork"
      " on git (not on PyPI); PySpice 1.5 keeps no such vector, and CharLib stops with `IndexError:"
      " prop_in_out` after its first simulation (seen here). The wrapper hands back the values ngspice prints"
      " for CharLib's own `.meas` statements and changes nothing else.")
    w(f"- lctime: {avail['lctime'][1]}: PyPI answered `403 Forbidden` to `pip install lctime` on 2026-12-16,"
      " so it is not installed and not asked for again by another name or route; the harness has no lctime"
      " runner (none could be tried). Every comparison below is therefore ours against CharLib only.")
    w("")
    w("CharLib is given one wrapper subckt per arc and side-input state, the arc's input and output free and"
      " the other inputs tied to the rails in the state ours simulates (`sensitize` of char/charlib.tcl: a"
      " unate arc its first sensitising state, a non_unate arc one state per polarity); CharLib then has two"
      " test vectors per run instead of all of the cell's (see its cost below). CharLib's grid points:")
    w("")
    w("| cell | arc state (input_output_side-values) | CharLib grid points run (slew index, load index) |")
    w("|---|---|---|")
    for c in cells:
        for st in setups[c]["states"]:
            ran = sorted(p.parent.name[1:] for p in (setups[c]["dir"] / "charlib" / st["tag"]).glob("p*/status.json"))
            w(f"| {c} | {st['tag']} | {', '.join(f'({x[0]},{x[1]})' for x in ran) or 'none'} |")
    w("")
    w("## Grids")
    w("")
    w("| cell | slews (ns, index_1) | loads (pF, index_2) | from |")
    w("|---|---|---|---|")
    for c in cells:
        s = setups[c]
        w(f"| {c} | {', '.join(f'{x:g}' for x in s['slews'])} | {', '.join(f'{x:g}' for x in s['loads'])} |"
          f" {CELLS[c]['grid']} |")
    w("")
    w("## Differences per cell and table")
    w("")
    w("Relative difference (a - b)/|b| in % at every grid point of every arc (pin capacitance: every input);"
      " median and max of |difference|, and the median signed difference (bias). Energy = rise_power +"
      " fall_power of each internal_power arc. Where a tool writes several groups for one arc, the"
      " element-wise max is compared.")
    w("")
    w("| cell | table | pair | points | median % | max % | bias % |")
    w("|---|---|---|---:|---:|---:|---:|")
    verdict = {}
    pairs = (("ours", "charlib"), ("ours", "lctime"), ("charlib", "lctime"), ("ours_x0.6", "charlib"))
    for c in cells:
        for tab in TABLES:
            for a, b in pairs:
                if a == "ours_x0.6" and tab in ("energy", "pin_cap"):
                    continue  # the ramp comparison is about the timing tables
                ra, rb = R[c][a], R[c][b]
                if not (ra and rb and "tabs" in ra and "tabs" in rb):
                    continue
                cmp = compare(ra["tabs"], rb["tabs"], tab, 0.6 if a == "ours_x0.6" else 1.0)
                if cmp is None:
                    continue
                md, mx, bi = fmt_pct(cmp)
                w(f"| {c} | {tab} | {a} vs {b} | {cmp['n']} | {md} | {mx} | {bi} |")
                verdict.setdefault((c, tab), {})[(a, b)] = cmp
    w("")
    w("`ours_x0.6` is ours run with every slew index multiplied by 0.6, i.e. with CharLib's stimulus"
      " (see the ramp definition below), its tables compared at the same positions.")
    w("")
    # ---------------- definitions, measured
    w("## Systematic differences and what explains them")
    w("")
    w("**Thresholds.** The threshold attributes each tool writes in its Liberty:")
    w("")
    thr = ("input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
           "slew_upper_threshold_pct_rise", "slew_derate_from_library")
    hd = {}
    for v in ("ours", "charlib"):
        for c in cells:
            r = R[c][v]
            if not r or r.get("state") not in ("ok", "partial"):
                continue
            f = setups[c]["dir"] / v / "out.lib"
            if not f.is_file():
                f = next(iter(sorted((setups[c]["dir"] / v).glob("*/p*/out.lib"))), None)
            if f:
                lib = L.groups(L.parse(f.read_text()), "library")[0]
                hd[v] = {k: lib["attrs"].get(k, "(not written)") for k in thr}
                break
    w("| attribute | ours | CharLib |")
    w("|---|---|---|")
    for k in thr:
        w(f"| {k} | {hd.get('ours', {}).get(k, '-')} | {hd.get('charlib', {}).get(k, '-')} |")
    w("")
    w("Both measure delay 50 % to 50 % and transitions 20 % to 80 % (CharLib's defaults"
      " logic_threshold low 0.2, high 0.8, 0.5 for delays; ours the kit's).")
    w("")
    w("**Input ramp.** CharLib 1.0.0 drives the input with a PWL ramp from 0 % at t = slew to 100 % at"
      " t = 2 x slew (`TestManager._run_delay_trial`): the index value is its 0-100 % time, so the"
      " input's 20-80 % time is 0.6 x the index it writes, although its header says slews are 20-80 %."
      " Ours ramps 0-100 % in index/0.6, so the 20-80 % time equals the index (the kit's definition)."
      " Measured: ours run again with every slew index x 0.6 (`ours_x0.6`, the very stimulus CharLib"
      " applies) against CharLib at the same grid points:")
    w("")
    w("| cell | table | ours vs CharLib: median (bias) % | same ramp (ours_x0.6 vs CharLib): median (bias) % |")
    w("|---|---|---:|---:|")
    for c in cells:
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = verdict.get((c, tab), {})
            a, b = v.get(("ours", "charlib")), v.get(("ours_x0.6", "charlib"))
            if a or b:
                fa = f"{a['med']:.2f} ({a['bias']:+.2f})" if a else "-"
                fb = f"{b['med']:.2f} ({b['bias']:+.2f})" if b else "-"
                w(f"| {c} | {tab} | {fa} | {fb} |")
    w("")
    w("**CharLib's time step.** CharLib's transient step is min(slews)/4 of the grid it is given"
      " (`simulation_timestep`), and its `.meas` interpolate between the points of that step. Each per-point"
      " run here is given the whole grid's value, 0.0025 ns, so a point is simulated as in a CharLib run over"
      " the whole grid; run with its default (the point's own slew / 4) it measures otherwise:")
    w("")
    w("| cell | table | ours_x0.6 vs CharLib, step 0.0025 ns: median (bias) % | ours_x0.6 vs CharLib, default step: median (bias) % |")
    w("|---|---|---:|---:|")
    for c in cells:
        rc = R[c].get("charlib_coarse")
        if not (rc and "tabs" in rc and R[c]["ours_x0.6"] and "tabs" in R[c]["ours_x0.6"]):
            continue
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            a = verdict.get((c, tab), {}).get(("ours_x0.6", "charlib"))
            b = compare(R[c]["ours_x0.6"]["tabs"], rc["tabs"], tab, 0.6)
            fa = f"{a['med']:.2f} ({a['bias']:+.2f})" if a else "-"
            fb = f"{b['med']:.2f} ({b['bias']:+.2f})" if b else "-"
            w(f"| {c} | {tab} | {fa} | {fb} |")
    if CHARLIB_DEFAULT_STEP & set(cells):
        w("")
        w(f"{', '.join(sorted(CHARLIB_DEFAULT_STEP & set(cells)))}: CharLib was run once, as asked, before this was"
          " found, i.e. with its default step (the point's slew / 4 = 0.031 ns at slew index 3); its"
          " transitions carry that step's error.")
    w("")
    w("**Energy.** Ours: internal energy per output transition = VDD x the charge drawn from VPWR and VPB"
      " over the edge window, minus C_load x VDD x the output swing on an output rise; rise + fall = the"
      " cycle's supply energy - C_load x VDD^2. CharLib 1.0.0 writes no internal_power group at all"
      " (its energy measurement is a TODO in its source), and lctime could not be installed, so no peer"
      " energy exists to compare with; the energy target cannot be assessed here.")
    w("")
    w("**Side-input state.** Left to itself CharLib simulates every side-input state of an arc and keeps"
      " the one with the largest mean delay over its grid; ours simulates the first sensitising state of a"
      " unate arc and both polarities of a non_unate arc (element-wise max). The wrappers give CharLib"
      " exactly ours' states, so this difference is excluded here by construction (and not measured).")
    w("")
    w("**CharLib's cost.** CharLib characterises each point with a new PySpice `Circuit` in one"
      " shared ngspice (PySpice 1.5 `NgSpiceShared`), which reads the model library again for each"
      " simulation. The same inverter transient run repeatedly in one such process (the probe below,"
      " CPU seconds of each run) costs more every time:")
    w("")
    pr = PROBE_RESULT.get("probe")
    if pr:
        w("| run | CPU s | wall s | time points |")
        w("|---:|---:|---:|---:|")
        for k, x in enumerate(pr):
            w(f"| {k + 1} | {x['cpu']:.1f} | {x['wall']:.1f} | {x['points']} |")
        w("")
        w("so one CharLib process over a whole 7x7 grid (98 simulations for inv_1, 588 for mux2_1) grows"
          " quadratically in time. The harness therefore runs CharLib once per grid point (a fresh"
          " process), on a subset of the grid (listed per cell below); the timing figures are those"
          " per-point runs added up, i.e. CharLib at its cheapest.")
    else:
        w("(probe not run)")
    w("")
    # ---------------- missing tables
    w("Tables without a peer value (energy: CharLib 1.0.0 writes no internal_power, lctime not installed):")
    for c in cells:
        miss = [tab for tab in TABLES if not any(p[0] == "ours" for p in verdict.get((c, tab), {}))]
        if miss:
            w(f"- {c}: {', '.join(miss)}")
    w("")
    # ---------------- time and memory
    w("## Time and memory (`/usr/bin/time -v`)")
    w("")
    w("Wall time on a shared machine (load from other jobs varies), CPU = user + system of the whole"
      " process tree, peak = the largest resident set of one process in it.")
    w("")
    w("A unit of work is one grid point of one arc state (side-input state): ours simulates both input"
      " edges of it in one transient (49 points x every arc state), CharLib runs one process per grid point"
      " and arc state (its input-capacitance AC run and one transient per edge).")
    w("")
    w("| cell | tool | state | units | wall s | CPU s | peak MB | CPU s per unit | CharLib / ours per unit |")
    w("|---|---|---|---:|---:|---:|---:|---:|---:|")
    speed = {}
    for c in cells:
        nst = len(setups[c]["states"])
        per_ours = None
        for v in ("ours", "ours_x0.6", "charlib", "lctime"):
            r = R[c][v]
            if not r:
                continue
            t = r.get("time", {})
            cpu = t.get("user", 0) + t.get("sys", 0)
            units = r.get("npoints") if v == "charlib" else 49 * nst
            per = cpu / units if units else 0
            if v == "ours" and r.get("state") == "ok":
                per_ours = (per, t.get("wall", 0) / units)
            ratio = ""
            if v == "charlib" and per_ours and per_ours[0] > 0 and r.get("state") in ("ok", "partial") and units:
                ratio = f"{per / per_ours[0]:.0f}x"
                speed[c] = (per / per_ours[0], (t.get("wall", 0) / units) / max(per_ours[1], 1e-9), units)
            st = r.get("state") + (f" ({r['note']})" if r.get("note") else "")
            w(f"| {c} | {v} | {st} | {units} | {t.get('wall', 0):.1f} | {cpu:.1f} | {t.get('rss_kb', 0) / 1024:.0f} |"
              f" {per:.2f} | {ratio} |")
    w("")
    # ---------------- pin-cap explanation
    w("## Pin capacitance: integration window")
    w("")
    w("CharLib 1.0.0 measures an input's capacitance small-signal: an AC current source into the input at"
      " DC 0 V, every other port 1 pF || 10 GOhm to ground, C = slope of |Y(f)|/2pi over 10 Hz..10 GHz."
      " Ours integrates the charge drawn from the input source during its own ramp (so the Miller charge of"
      " the switching output is in it), divided by VDD, median over the grid. The bench below repeats"
      " CharLib's method on the same wrapper (the input's first arc state) in plain ngspice, at DC 0 V as"
      " CharLib and at DC VDD:")
    w("")
    repro, ratios = [], []
    w("| cell | pin | CharLib | bench AC @0 V | bench AC @VDD | ours (rise+fall)/2 | ours / AC@0 V |")
    w("|---|---|---:|---:|---:|---:|---:|")
    for c in cells:
        cb = s_caps = None
        p = setups[c]["dir"] / "capbench/caps.json"
        if p.is_file():
            cb = json.loads(p.read_text())
        for pin in setups[c]["inputs"]:
            cl = R[c]["charlib"]["tabs"].get((pin, "", "pin_cap"), {"rows": [[None]]})["rows"][0][0] if R[c]["charlib"] and "tabs" in R[c]["charlib"] else None
            ou = R[c]["ours"]["tabs"].get((pin, "", "pin_cap"), {"rows": [[None]]})["rows"][0][0] if R[c]["ours"] and "tabs" in R[c]["ours"] else None
            a0 = cb.get(f"{pin} ac0") if cb else None
            av = cb.get(f"{pin} acvdd") if cb else None
            f = lambda x: "-" if x is None else f"{x * 1000:.3f} fF"
            ratio = f"{ou / a0:.3f}" if (ou and a0) else "-"
            w(f"| {c} | {pin} | {f(cl)} | {f(a0)} | {f(av)} | {f(ou)} | {ratio} |")
            if cl and a0:
                repro.append(abs(cl / a0 - 1))
            if ou and a0:
                ratios.append(ou / a0)
    w("")
    if repro:
        w(f"CharLib's value and the bench's AC @0 V agree within {100 * max(repro):.2f} % on every pin CharLib ran:"
          " the bench is CharLib's method. Its capacitance depends on the bias (0 V against VDD above), and with"
          " the output AC-grounded by 1 pF it has no Miller charge; ours is the charge over the whole swing with"
          f" the output switching, {min(ratios):.3f}..{max(ratios):.3f} x the small-signal value at 0 V here."
          " The two are different quantities, so the pin-capacitance figure compares definitions, not accuracy.")
        w("")
    # ---------------- targets
    w("## Targets (issue 15)")
    w("")
    w("Median |difference| to the closer peer (only CharLib here), as the tables are written, and with the"
      " input ramp aligned (ours_x0.6: ours given CharLib's stimulus):")
    w("")
    w("| cell | table | target | ours vs CharLib | met | same ramp | met |")
    w("|---|---|---:|---:|---|---:|---|")
    for c in cells:
        for tab in TABLES:
            v = verdict.get((c, tab), {})
            a, b = v.get(("ours", "charlib")), v.get(("ours_x0.6", "charlib"))
            if not a:
                w(f"| {c} | {tab} | {TARGET[tab]:.0f} % | no peer value | not assessable | - | - |")
                continue
            fb = f"{b['med']:.2f} %" if b else "-"
            mb = ("yes" if b["med"] <= TARGET[tab] else "NO") if b else "-"
            w(f"| {c} | {tab} | {TARGET[tab]:.0f} % | {a['med']:.2f} % | {'yes' if a['med'] <= TARGET[tab] else 'NO'} |"
              f" {fb} | {mb} |")
    w("")
    w("Speed, per unit of work (CharLib's units run as separate processes, i.e. at its cheapest; one"
      " CharLib process over the whole grid costs more per unit, see its cost above):")
    w("")
    w("| cell | target: ours >= 10x faster than CharLib | CharLib units | CPU ratio | wall ratio | met |")
    w("|---|---|---:|---:|---:|---|")
    for c in cells:
        if c in speed:
            cr, wr, nu = speed[c]
            w(f"| {c} | 10x | {nu} | {cr:.0f}x | {wr:.0f}x | {'yes' if cr >= 10 and wr >= 10 else 'NO'} |")
        else:
            w(f"| {c} | 10x | - | - | - | not assessable (no CharLib run) |")
    w("")
    w("## Runs")
    w("")
    for c in cells:
        for v in ("ours", "ours_x0.6", "charlib", "lctime"):
            r = R[c][v]
            if r:
                w(f"- {c} {v} ({r.get('date', '')}): `{r.get('cmd', '')}`")
    w("")
    # summary, placed before "Tools:"
    sm = ["## Summary", ""]
    tt = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    sm.append("| cell | CharLib points x arc states | median % ours vs CharLib (rise, fall, rise tr., fall tr.)"
              " | same with CharLib's ramp (ours_x0.6) | pin cap % | speed (CPU per unit) |")
    sm.append("|---|---:|---|---|---:|---:|")
    for c in cells:
        v = verdict.get((c, "cell_rise"), {})
        if not v:
            sm.append(f"| {c} | 0 | no CharLib result | - | - | - |")
            continue
        f1 = ", ".join(f"{verdict[(c, t)][('ours', 'charlib')]['med']:.1f}" if ('ours', 'charlib') in verdict.get((c, t), {})
                       else "-" for t in tt)
        f2 = ", ".join(f"{verdict[(c, t)][('ours_x0.6', 'charlib')]['med']:.1f}" if ('ours_x0.6', 'charlib') in verdict.get((c, t), {})
                       else "-" for t in tt)
        pc = verdict.get((c, "pin_cap"), {}).get(("ours", "charlib"))
        sp = f"{speed[c][0]:.0f}x" if c in speed else "-"
        n = R[c]["charlib"].get("npoints", 0) if R[c]["charlib"] else 0
        sm.append(f"| {c} | {n} | {f1} | {f2} | {pc['med']:.1f} |" if pc else f"| {c} | {n} | {f1} | {f2} | - |")
        sm[-1] += f" {sp} |"
    sm += ["", "Targets: see the end of this report. Energy has no peer value (CharLib writes none, lctime could"
           " not be installed). Every number comes from the runs listed at the end.", ""]
    out[summary_at:summary_at] = sm
    return "\n".join(out) + "\n", R, verdict


# ------------------------------------------------------------ make test
CHECK_CELL = "sky130_fd_sc_hd__inv_1"
FIXTURES = ROOT / "tests/fixtures/peers" / CHECK_CELL


def check(cap_gb):
    """The fast check of `make test` (PASS/FAIL/NOTE lines):
    1. char/reports/peers.md was made by the current harness (digest line);
       negative control: a desc changed by one character changes the digest.
    2. kit inv_1 by ours now, on the kit grid with slews x 0.6 (CharLib's
       stimulus, see the report), against CharLib's results stored in
       tests/fixtures/peers/ (no venv needed): at the points both have, the
       median |difference| of cell_rise, cell_fall and both transitions must
       be <= 3 % (the issue's target).  Negative control: ours' cell_rise
       scaled by 1.06 must fail the same test.
    3. when CharLib is installed: CharLib run now at one grid point (slew
       and load index 3; a few CPU minutes), the same test and control;
       otherwise a NOTE line says it did not run."""
    global WORK
    res = []
    ok = lambda n, m="": res.append(f"PASS peers/{n}" + (f" {m}" if m else ""))
    bad = lambda n, m: res.append(f"FAIL peers/{n}: {m}")
    cur = harness_digest()
    txt = REPORT.read_text() if REPORT.is_file() else ""
    m = re.search(r"Harness digest: `(\w+)`", txt)
    if not m:
        bad("report_current", f"{rel(REPORT)} missing or without a harness digest (make peers)")
    elif m.group(1) != cur:
        bad("report_current", f"{rel(REPORT)} was made by another harness ({m.group(1)} != {cur}; make peers)")
    else:
        ok("report_current", f"{rel(REPORT)} made by the current harness ({cur})")
    m2 = re.search(r"Characteriser digest \(char/\*\.tcl\): `(\w+)`", txt)
    if m2 and m2.group(1) != digest(*char_sources()):
        res.append(f"NOTE peers/report_char: char/*.tcl changed since {rel(REPORT)} was made (make peers refreshes it)")
    # negative control: a one-character change of a desc must change the digest
    d0 = ROOT / CELLS[CHECK_CELL]["desc"]
    tmp = ROOT / "build/peers/check/digest_probe"
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "desc.tcl").write_text(d0.read_text() + " ")
    probe = digest(HERE / "run_peers.py", HERE / "libparse.py",
                   *[(tmp / "desc.tcl") if c == CHECK_CELL else ROOT / CELLS[c]["desc"] for c in CELLS])
    if probe != cur:
        ok("faults/report_digest_probe", "a desc changed by one character is seen as a stale report")
    else:
        bad("faults/report_digest_probe", "a changed desc gives the same digest")
    # ours now: kit inv_1, whole kit grid with CharLib's stimulus (slews x 0.6)
    WORK = ROOT / "build/peers/check"
    sl, lo = kit_grid(CELLS[CHECK_CELL]["grid"])
    s = setup(CHECK_CELL, sl, lo)
    run_ours(CHECK_CELL, s, "ours_x0.6", 0.6, force=True)
    ro = tool_result(CHECK_CELL, "ours_x0.6", s)
    if not (ro and ro.get("state") == "ok"):
        bad("ours_run", f"ours failed on {CHECK_CELL} ({ro and ro.get('note')})")
        return res
    t_o = ro["time"].get("user", 0) + ro["time"].get("sys", 0)
    res.append(f"NOTE peers/ours_time: {CHECK_CELL} 7x7 {t_o:.1f} CPU s")

    def agree(peer_tabs, label, what):
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            c = compare(ro["tabs"], peer_tabs, tab, 0.6)
            if c is None or c["n"] < 1:
                bad(f"{label}_{tab}", f"no common points with {what}")
            elif c["med"] <= TARGET[tab]:
                ok(f"{label}_{tab}", f"inv_1 ours (same ramp) vs {what}, {c['n']} points: median {c['med']:.2f} %"
                   f" (max {c['max']:.2f} %) <= {TARGET[tab]:.0f} %")
            else:
                bad(f"{label}_{tab}", f"inv_1 ours (same ramp) vs {what}: median {c['med']:.2f} % > {TARGET[tab]:.0f} %")
        # negative control: ours' cell_rise x 1.06 must fail the same test
        damaged = {k: (dict(v, rows=[[x * 1.06 for x in r] for r in v["rows"]]) if k[2] == "cell_rise" else v)
                   for k, v in ro["tabs"].items()}
        c = compare(damaged, peer_tabs, "cell_rise", 0.6)
        if c and c["med"] > TARGET["cell_rise"]:
            ok(f"faults/{label}_scaled_cell_rise", f"ours' cell_rise x1.06 caught: median {c['med']:.2f} % > 3 %")
        else:
            bad(f"faults/{label}_scaled_cell_rise", f"ours' cell_rise x1.06 not caught ({c})")

    # stored CharLib results (tests/fixtures/peers/, made by make peers): no venv needed
    fx = sorted(FIXTURES.glob("*.lib"))
    if not fx:
        bad("fixture", f"no CharLib results in {rel(FIXTURES)}")
    else:
        subs = []
        for f in fx:
            wn = re.search(r'cell \(\s*"?([A-Za-z0-9_]+)', f.read_text()).group(1)
            subs.append(dict(state="ok", time={}, tabs=load_lib(f, wn), cmd="", date=""))
        agree(merge_points(subs)["tabs"], "fixture", f"CharLib's stored results ({len(fx)} runs)")
    # CharLib itself, one grid point, when installed (PEERS_LIVE=0 skips it)
    have, why = charlib_available()
    if not have:
        res.append(f"NOTE peers/live: CharLib not run: {why} (make peers-venv installs char/peers/requirements.txt)")
        return res
    if os.environ.get("PEERS_LIVE", "1") == "0":
        res.append("NOTE peers/live: CharLib installed but not run (PEERS_LIVE=0)")
        return res
    run_charlib_points(CHECK_CELL, s, cap_gb, True, points=[(3, 3)])
    rc = tool_result(CHECK_CELL, "charlib", s)
    if not (rc and rc.get("state") == "ok"):
        bad("live_charlib", f"CharLib failed ({rc and rc.get('note')})")
        return res
    agree(rc["tabs"], "live", "CharLib run now (1 point)")
    t_c = rc["time"].get("user", 0) + rc["time"].get("sys", 0)
    res.append(f"NOTE peers/live_time: CharLib 1 point {t_c:.1f} CPU s, {rc['time'].get('wall', 0):.0f} s wall"
               f" (peak {rc['time'].get('rss_kb', 0) / 1024:.0f} MB)")
    return res
    WORK = ROOT / "build/peers/check"
    sl, lo = kit_grid(CELLS[CHECK_CELL]["grid"])
    s = setup(CHECK_CELL, sl[:5], lo[:5])
    run_ours(CHECK_CELL, s, "ours_x0.6", 0.6, force=True)
    run_charlib_points(CHECK_CELL, s, cap_gb, True, points=[(3, 3)])
    ro, rc = tool_result(CHECK_CELL, "ours_x0.6", s), tool_result(CHECK_CELL, "charlib", s)
    if not (ro and ro.get("state") == "ok"):
        bad("live_ours", f"ours failed ({ro and ro.get('note')})")
        return res
    if not (rc and rc.get("state") == "ok"):
        bad("live_charlib", f"CharLib failed ({rc and rc.get('note')})")
        return res
    t_o = ro["time"].get("user", 0) + ro["time"].get("sys", 0)
    t_c = rc["time"].get("user", 0) + rc["time"].get("sys", 0)
    for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        c = compare(ro["tabs"], rc["tabs"], tab, 0.6)
        if c is None or c["n"] < 1:
            bad(f"live_{tab}", f"no common points ({c})")
        elif c["med"] <= TARGET[tab]:
            ok(f"live_{tab}", f"inv_1 ours vs CharLib (same ramp), {c['n']} points: median {c['med']:.2f} % "
               f"(max {c['max']:.2f} %) <= {TARGET[tab]:.0f} %")
        else:
            bad(f"live_{tab}", f"inv_1 ours vs CharLib (same ramp): median {c['med']:.2f} % > {TARGET[tab]:.0f} %")
    damaged = {k: (dict(v, rows=[[x * 1.06 for x in r] for r in v["rows"]]) if k[2] == "cell_rise" else v)
               for k, v in ro["tabs"].items()}
    c = compare(damaged, rc["tabs"], "cell_rise", 0.6)
    if c and c["med"] > TARGET["cell_rise"]:
        ok("faults/live_scaled_cell_rise", f"ours' cell_rise x1.06 caught: median {c['med']:.2f} % > 3 %")
    else:
        bad("faults/live_scaled_cell_rise", f"ours' cell_rise x1.06 not caught ({c})")
    res.append(f"NOTE peers/live_time: ours 5x5 {t_o:.1f} CPU s, CharLib 1 point {t_c:.1f} CPU s "
               f"(peak {rc['time'].get('rss_kb', 0) / 1024:.0f} MB)")
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--tools", default=",".join(TOOLS), help="ours, ours06 (ours with CharLib's ramp), capbench,"
                    " charlib, lctime")
    ap.add_argument("--as-cap-gb", type=float, default=18.0)
    ap.add_argument("--jobs", type=int, default=3, help="parallel runs of ours (CharLib: always one at a time)")
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--check", action="store_true", help="the fast check of make test")
    ap.add_argument("--probe", type=int, default=1, help="run the CharLib cost probe (1) or not (0)")
    ap.add_argument("--states", default="", help="CharLib: only these arc states (tags, comma separated)")
    ap.add_argument("--points", default="", help="CharLib: only these grid points (e.g. 33,00)")
    a = ap.parse_args()
    if a.check:
        for ln in check(a.as_cap_gb):
            print(ln, flush=True)
        return
    cells = a.cells.split(",")
    for c in cells:
        if c not in CELLS:
            die(f"unknown cell {c} (known: {', '.join(CELLS)})")
    tools = a.tools.split(",")
    for t in tools:
        if t not in TOOLS:
            die(f"unknown tool {t} (known: {', '.join(TOOLS)})")
    avail = {"charlib": charlib_available(), "lctime": lctime_available()}
    for k, (ok, why) in avail.items():
        log(f"{k}: {'available, ' if ok else 'NOT available: '}{why}")
    setups = {}
    for c in cells:
        if CELLS[c]["netlist"] != "KIT" and not (ROOT / CELLS[c]["netlist"]).is_file():
            die(f"cell {c}: {CELLS[c]['netlist']} missing (make build/cells/{c}/{c}.gds)")
        sl, lo = kit_grid(CELLS[c]["grid"])
        setups[c] = setup(c, sl, lo)
    if not a.report_only:
        # ours (kit grid), ours_x0.6 (CharLib's ramp), the pin-capacitance bench
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = [ex.submit(run_ours, c, setups[c], "ours", 1.0, a.force) for c in cells if "ours" in tools]
            futs += [ex.submit(capbench, c, setups[c]) for c in cells if "capbench" in tools]
            futs += [ex.submit(run_ours, c, setups[c], "ours_x0.6", 0.6, a.force) for c in cells if "ours06" in tools]
            for f in futs:
                f.result()
        if "charlib" in tools:
            if not avail["charlib"][0]:
                log("charlib: skipped, not installed: " + avail["charlib"][1])
            else:
                # small cells first; the slow ones alone (nothing else of ours runs meanwhile)
                pts = [(int(p[0]), int(p[1])) for p in a.points.split(",")] if a.points else None
                for c in sorted(cells, key=lambda c: c in ALONE):
                    run_charlib_points(c, setups[c], a.as_cap_gb, a.force, pts,
                                       only=set(a.states.upper().split(",")) if a.states else None)
        if "lctime" in tools and not avail["lctime"][0]:
            log("lctime: skipped, " + avail["lctime"][1])
    if not a.report_only and "charlib" in tools and avail["charlib"][0] and a.probe:
        pyspice_probe(setups[cells[0]])
    pj = WORK / "pyspice_probe/probe.json"
    if pj.is_file():
        PROBE_RESULT["probe"] = json.loads(pj.read_text())
    text, _, _ = report(cells, setups, sys.argv[1:], avail)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    log(f"report: {rel(a.report)}")


if __name__ == "__main__":
    main()
