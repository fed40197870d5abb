"""Shared helpers of the arbiter/PUF/header benches (scripts/arb/).

Decks are written into build/arb/<name>/deck.sp and run by the project's
ngspice runner (py/acmira/sim.py: a failed, aborted or short run raises
NgspiceError naming the deck), and their RES lines parsed.  Models: the combined library
(TOOLCHAIN.md), section given per bench.  Netlists: the parasitic
extraction build/cells/<cell>/<cell>.pex.spice of `make build/cells/...`.
"""
import os, re, sys, time


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("arbsim.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "py"))
from acmira import sim
from acmira.sim import NgspiceError, GaveUpAtStop, guard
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


def results(log):
    """The RES lines of a run's output, each split into fields."""
    return [m.group(1).split() for m in (re.match(r"\s*RES\s+(.*)", l) for l in log.splitlines()) if m]


def run(name, deck):
    """Run deck in build/arb/<name>/ (deck.sp, deck.log): (RES lines, seconds)."""
    d = os.path.join(ROOT, "build", "arb", name)
    t0 = time.time()
    log = sim.run(d, "deck", deck)
    res = results(log)
    if not res:
        raise NgspiceError(f"deck {d}/deck.sp: no RES lines in its output (log {d}/deck.log)")
    return res, time.time() - t0
