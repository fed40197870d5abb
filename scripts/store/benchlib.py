"""Shared helpers of the storage-cell benches (srampuf, cspuf, trng).

Benches run on the parasitic netlists build/cells/<cell>/<cell>.pex.spice.
A bench copy of the subckt (written into the run folder, never into the
source tree) adds the named internal nets Q/QB as ports so that an offset
can be injected and the latch observed, and restores body ports VPB/VNB
when the R extraction left them off the port list (the nodes are in the
netlist under those names).
"""
import os
import sys
import re
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'py'))
from acmira import sim  # noqa: E402
# waveform look-ups that refuse to extrapolate (a run that stopped short is not read)
from acmira.wave import WaveError, at, cross, integ, read_wrdata, window_max  # noqa: E402,F401
from acmira.sim import NgspiceError  # noqa: E402,F401


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("benchlib.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, os.path.join(REPO, 'py'))
from acmira import pexorder  # noqa: E402
# the simulator options every bench deck carries (issue 22: converges on any
# node order of the parasitic netlists); why each: py/acmira/benchopts.py
from acmira.benchopts import BENCH_OPTIONS  # noqa: E402,F401
PDK = env_dir('PDK_ROOT')
LIB = os.path.join(PDK, 'sky130A', 'libs.tech', 'combined', 'sky130.lib.spice')
VDD = 1.8


def tb_subckt(pex, cell, extra=('Q', 'QB')):
    """Return (text of <cell>_tb subckt, its port list)."""
    txt = open(pex).read()
    m = re.search(r'^\.subckt\s+' + re.escape(cell) + r'\s+(.*)$', txt, re.M | re.I)
    if not m:
        raise SystemExit('no .subckt %s in %s' % (cell, pex))
    ports = m.group(1).split()
    body = txt[m.end():]
    for p in ('VPB', 'VNB') + tuple(extra):
        if p not in ports:
            if not re.search(r'(^|\s)%s(\s|$)' % re.escape(p), body, re.M):
                raise SystemExit('net %s not found in %s' % (p, pex))
            ports.append(p)
    new = txt[:m.start()] + '.subckt %s_tb %s' % (cell, ' '.join(ports)) + body
    # keep only the subckt (drop the header comment lines before it)
    return new[new.index('.subckt'):], ports


def inst(name, cell, ports, conn):
    """Instance line of <cell>_tb; conn maps port -> net (VPB/VNB default VPWR/VGND nets)."""
    nets = []
    for p in ports:
        if p not in conn:
            raise SystemExit('bench for %s does not connect port %s' % (cell, p))
        nets.append(conn[p])
    return 'X%s %s %s_tb' % (name, ' '.join(nets), cell)


def pex_path(cell):
    p = os.path.join(REPO, 'build', 'cells', cell, cell + '.pex.spice')
    if not os.path.isfile(p):
        raise SystemExit('FAIL: %s not built (make build/cells/%s/%s.gds)' % (p, cell, cell))
    return permuted(p)


def permuted(path):
    """PATH, or its permuted copy under ACMIRA_PEX_PERMUTE (py/acmira/pexorder.py)."""
    return pexorder.permuted(path, REPO)


def run_ngspice(rundir, name, deck):
    """Write RUNDIR/NAME.sp and run it with the project's runner (py/acmira/sim.py):
    returns (ngspice's output, seconds).  A run that failed, aborted or stopped
    short raises NgspiceError naming the deck: nothing of it is read."""
    t0 = time.time()
    log = sim.run(rundir, name, deck)
    return log, time.time() - t0


guard = sim.guard
