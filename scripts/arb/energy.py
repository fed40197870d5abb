#!/usr/bin/env python3
"""(e) Energy per readout bit on extracted netlists, tt, 25 C, VPWR 1.8 V.

arbiter   the MC chain (16 x acmira__arbsw_2 + acmira__arblatch_1), challenge 0
          of tests/cases/arb/challenges.txt: one evaluation = input edge up
          (race, latch decides) and back down (chain and latch return to the
          rest state).  Energy = supply energy from VPWR + energy from the
          edge source; one response bit per evaluation.
ro        one pair of 5-stage acmira__ropuf_1 rings enabled for the MC window
          (NEDGE periods + start, as scripts/arb/mc.py) and stopped: energy
          from VPWR + EN per bit (a pair gives one bit; the edge counters are
          outside this library and not included).
header    acmira__hdrtg_1/_2: one EN 0 -> 1 -> 0 cycle, VSW unloaded: energy
          from VPWR + EN (the switch's own overhead per readout; charging the
          switched domain is the load's cost); off leakage power; conduction
          loss at 100 uA.
Prints INFO lines, plus a PASS/FAIL that each energy is positive and
finite (a sign error or failed measurement shows), and a PASS/FAIL that it
equals the figure committed in cells/<cell>/figures.tsv within 3 % (the
datasheets quote those; a stale figure fails).  --update writes them.
"""
import sys, os, math
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *
import mc
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import figures

UPDATE = "--update" in sys.argv[1:]
# run folders build/arb/<TAG>_<bench> (--tag TAG; default energy)
TAG = sys.argv[sys.argv.index("--tag") + 1] if "--tag" in sys.argv[1:] else "energy"
TOL = 0.03

def record(cell, key, e, unit_desc):
    """Committed-figure check (or --update) of one energy, in fJ."""
    fj = e * 1e15
    name = cell.split("__")[1]
    if UPDATE:
        figures.update(cell, "scripts/arb/energy.py", [(key, f"{fj:.1f}", "fJ", unit_desc)])
        print(f"INFO arb/figure_{name}_{key}: {fj:.1f} fJ written to cells/{cell}/figures.tsv")
        return
    good, msg = figures.check(cell, key, fj, TOL)
    print(("PASS" if good else "FAIL") + f" arb/figure_{name}_{key}_current: {msg}")

def arbiter():
    ch = mc.challenges()[0]
    net = mc.chain("tt")
    net[1] = "VIN IN 0 PWL(0 0 0.2n 0 0.25n 1.8 3n 1.8 3.05n 0)"
    net = [l if not l.startswith("VC") else f"{l.split()[0]} {l.split()[1]} 0 {1.8 if ch[int(l.split()[0][2:])] == '1' else 0}" for l in net]
    net += [".control", "tran 5p 6n",
            "let ed = -integ(v(vpwr)*i(vdd))", "let ei = -integ(v(in)*i(vin))",
            "let e1 = ed[length(ed)-1]", "let e2 = ei[length(ei)-1]",
            "let qmid = v(q)[length(v(q))/2]",
            "echo RES arb $&e1 $&e2 $&qmid", ".endc", ".end"]
    return run(f"{TAG}_arbiter", "\n".join(net) + "\n")

def ro(per):
    t = 0.12e-9 + (mc.NEDGE + 3) * per * 1.1
    net = [header("tt", ["acmira__ropuf_1"]), f"VEN EN 0 PWL(0 0 0.1n 0 0.12n 1.8 {t:.3e} 1.8 {t+0.02e-9:.3e} 0)"]
    for r in range(2):
        for k in range(5):
            net.append(f"XR{r}_{k} R{r}_{k} {'EN' if k == 0 else 'VPWR'} R{r}_{(k+1)%5} VPWR VGND VPWR VGND acmira__ropuf_1")
    net += [".control", f"tran 5p {t+1e-9:.3e}",
            "let ed = -integ(v(vpwr)*i(vdd))", "let ei = -integ(v(en)*i(ven))",
            "let e1 = ed[length(ed)-1]", "let e2 = ei[length(ei)-1]",
            "echo RES ro $&e1 $&e2", ".endc", ".end"]
    return run(f"{TAG}_ro", "\n".join(net) + "\n")

def hdr(cell):
    net = [header("tt", [cell]), "VEN EN 0 PWL(0 0 0.5n 0 0.52n 1.8 10n 1.8 10.02n 0)",
           f"XH EN VSW VPWR VGND VPWR VGND {cell}",
           ".control", "tran 5p 20n",
           "let ed = -integ(v(vpwr)*i(vdd))", "let ei = -integ(v(en)*i(ven))",
           "let e1 = ed[length(ed)-1]", "let e2 = ei[length(ei)-1]",
           "echo RES hdr $&e1 $&e2", ".endc", ".end"]
    return run(f"{TAG}_" + cell.split("__")[1], "\n".join(net) + "\n")

def ok(e):
    return "PASS" if (e > 0 and math.isfinite(e)) else "FAIL"

def main():
    r, t = arbiter()
    e1, e2, qmid = map(float, r[0][1:])
    print(f"INFO arb/energy_arbiter: 16 x arbsw_2 + arblatch_1, one evaluation (edge up and down): VPWR {e1*1e15:.1f} fJ + edge source {e2*1e15:.1f} fJ = {(e1+e2)*1e15:.1f} fJ per response bit (runtime {t:.0f} s)")
    print(ok(e1 + e2) + f" arb/energy_arbiter_measured: {(e1+e2)*1e15:.1f} fJ/bit")
    record("acmira__arbsw_2", "energy_per_bit", e1 + e2,
           "arbiter chain of 16 arbsw_2 + arblatch_1 (energy.py, tt 25 C): energy per response bit, one evaluation (edge up and down), VPWR + edge source")
    per, _ = mc.ro_period()
    r, t = ro(per)
    e1, e2 = map(float, r[0][1:])
    print(f"INFO arb/energy_ro: two 5 x ropuf_1 rings for one MC window ({mc.NEDGE} edges, period {per*1e12:.0f} ps): VPWR {e1*1e15:.1f} fJ + EN {e2*1e15:.1f} fJ = {(e1+e2)*1e15:.1f} fJ per response bit")
    print(ok(e1 + e2) + f" arb/energy_ro_measured: {(e1+e2)*1e15:.1f} fJ/bit")
    record("acmira__ropuf_1", "energy_per_bit", e1 + e2,
           f"RO pair, two rings of 5 ropuf_1 for one MC window of {mc.NEDGE} edges (energy.py, tt 25 C): energy per response bit, VPWR + EN (counters not included)")
    for cell, ron in (("acmira__hdrtg_1", None), ("acmira__hdrtg_2", None)):
        r, t = hdr(cell)
        e1, e2 = map(float, r[0][1:])
        n = cell.split("__")[1]
        print(f"INFO arb/energy_{n}: one EN on/off cycle, VSW unloaded: VPWR {e1*1e15:.1f} fJ + EN {e2*1e15:.1f} fJ = {(e1+e2)*1e15:.1f} fJ per readout")
        print(ok(e1 + e2) + f" arb/energy_{n}_measured: {(e1+e2)*1e15:.1f} fJ")
        record(cell, "energy_per_readout", e1 + e2,
               "one EN on/off cycle, VSW unloaded (energy.py, tt 25 C): the switch's own cost per readout, VPWR + EN; charging the switched domain is the load's")
    return 0


if __name__ == "__main__":
    sys.exit(guard("arb/energy/run", main))
