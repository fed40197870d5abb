"""Shared helpers of the arbiter/PUF/header benches (scripts/arb/).

Decks are written into build/arb/<name>/ with a .spiceinit, run with
ngspice -b, and their RES lines parsed.  Models: the combined library
(TOOLCHAIN.md), section given per bench.  Netlists: the parasitic
extraction build/cells/<cell>/<cell>.pex.spice of `make build/cells/...`.
"""
import os, re, subprocess, sys, time


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("arbsim.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "py"))
from acmira import pexorder  # noqa: E402  (ACMIRA_PEX_PERMUTE: benches on permuted netlists)
from acmira.benchopts import BENCH_OPTIONS  # noqa: E402  (every arb deck, through header())
PDK = env_dir("PDK_ROOT")
MODELS = os.path.join(PDK, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
VDD = 1.8


def pex(cell):
    p = os.path.join(ROOT, "build", "cells", cell, cell + ".pex.spice")
    if not os.path.isfile(p):
        raise SystemExit(f"FAIL arb/netlist: {p} missing (make build/cells/{cell}.result)")
    return pexorder.permuted(p, ROOT)


def header(section, cells, temp=25, vdd=VDD):
    t = [f".lib {MODELS} {section}"]
    t += [f".include {pex(c)}" for c in cells]
    t += [f".option temp={temp:g}", BENCH_OPTIONS, f"VDD VPWR 0 {vdd:g}", "VSS VGND 0 0"]
    return "\n".join(t) + "\n"


def run(name, deck, timeout=3000):
    d = os.path.join(ROOT, "build", "arb", name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")  # one thread: jobs run in parallel
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=timeout)
    dt = time.time() - t0
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    res = []
    for line in r.stdout.splitlines():
        m = re.match(r"\s*RES\s+(.*)", line)
        if m:
            res.append(m.group(1).split())
    if not res:
        raise RuntimeError(f"{name}: no results (see {d}/ngspice.log)")
    return res, dt


