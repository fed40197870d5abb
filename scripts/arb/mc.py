#!/usr/bin/env python3
"""(d) Monte-Carlo PUF bench on extracted netlists, tt_mm (per-device mismatch).

Arbiter: a chain of NST acmira__arbsw_1 + acmira__arblatch_1; one edge enters
A and B of stage 0 together; response bit = 1 when Q ends low (top path, into
latch A, first).  NINST instances = `setseed k; reset` inside ONE ngspice
process (reproducible: the same seeds redraw the same instances); for each,
every challenge of tests/cases/arb/challenges.txt.
Reports ones-ratio, mean inter-instance Hamming distance (fraction), and the
fraction of unstable bits of a repeated instance (must be 0: reproducibility).
usage: mc.py [NINST] [report.md]
"""
import sys, os, itertools
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *

NST = 16
def challenges():
    with open(os.path.join(ROOT, "tests", "cases", "arb", "challenges.txt")) as f:
        return [l.strip() for l in f if l.strip() and not l.startswith("#")]

def arbiter(ninst):
    ch = challenges()
    net = [header("tt_mm", ["acmira__arbsw_1", "acmira__arblatch_1"]),
           "VIN IN 0 PWL(0 0 0.2n 0 0.25n 1.8)", "RA IN T0 1", "RB IN B0 1"]
    for k in range(NST):
        net.append(f"XS{k} T{k} B{k} C{k} T{k+1} B{k+1} VPWR VGND VPWR VGND acmira__arbsw_1")
        net.append(f"VC{k} C{k} 0 0")
    net.append(f"XL T{NST} B{NST} Q QN VPWR VGND VPWR VGND acmira__arblatch_1")
    ctl = [".control"]
    seeds = list(range(1, ninst + 1)) + [1]          # instance 1 drawn again at the end
    for i, s in enumerate(seeds):
        ctl += [f"setseed {s}", "reset"]
        for j, c in enumerate(ch):
            ctl += [f"alter VC{k} dc={1.8 if b == '1' else 0}" for k, b in enumerate(c)]
            ctl += ["tran 2p 3n", "let qe = v(q)[length(v(q))-1]", f"echo RES {i} {j} $&qe", "destroy all"]
    ctl += [".endc", ".end"]
    res, t = run("mc_arbiter", "\n".join(net + ctl) + "\n", timeout=3600)
    bits = {}
    for i, j, q in res:
        bits.setdefault(int(i), {})[int(j)] = 1 if float(q) < 0.9 else 0
    return bits, len(ch), t, ninst

def stats(bits, nch, ninst):
    rows = [[bits[i][j] for j in range(nch)] for i in range(ninst)]
    ones = sum(map(sum, rows)) / (ninst * nch)
    hd = [sum(a != b for a, b in zip(rows[x], rows[y])) / nch for x, y in itertools.combinations(range(ninst), 2)]
    rep = sum(a != b for a, b in zip(rows[0], [bits[ninst][j] for j in range(nch)])) / nch
    return ones, sum(hd) / len(hd), rep, rows

if __name__ == "__main__":
    ninst = int(sys.argv[1]) if len(sys.argv) > 1 else 32
    bits, nch, t, ninst = arbiter(ninst)
    ones, hd, rep, rows = stats(bits, nch, ninst)
    lines = [f"arbiter: {NST} x arbsw_1 + arblatch_1, extracted (pex), tt_mm, 25 C; {ninst} instances x {nch} challenges",
             f"ones-ratio {ones:.3f}; mean inter-instance Hamming distance {hd:.3f}; repeated instance 1 differs in {rep:.3f} of bits; runtime {t:.0f} s"]
    print("\n".join("INFO arb/mc " + l for l in lines))
    print(("PASS" if rep == 0 else "FAIL") + f" arb/mc_arbiter_reproducible: instance 1 redrawn gives {rep:.3f} differing bits")
    print(("PASS" if 0 < hd else "FAIL") + f" arb/mc_arbiter_instances_differ: mean HD {hd:.3f}")
    if len(sys.argv) > 2:
        with open(sys.argv[2], "w") as f:
            f.write("# Arbiter PUF Monte-Carlo (scripts/arb/mc.py)\n\n" + "\n".join("- " + l for l in lines) + "\n\nresponses (instance per row, challenge per column):\n\n```\n" +
                    "\n".join("".join(map(str, r)) for r in rows) + "\n```\n")
