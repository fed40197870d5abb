#!/usr/bin/env python3
"""(a) Extracted arbsw_1 / arbsw_2 top-vs-bottom delay difference and arblatch_1 bias, tt, 25 C.

arbsw: A and B driven by identical acmira__inv_1 (extracted) from one edge,
YT and YB each loaded by a second stage of the same cell (C=0) whose outputs
carry 2 fF.  Delay of each path = input 50 % -> output 50 % (first and second
crossing: arbsw_1 passes the edge, arbsw_2 inverts it; "fall"/"rise" below
name the edge at the stage input).  Skew = d(YT) - d(YB), for
C=0 (straight) and C=1 (crossed), rising and falling edges.
Bound: |skew| <= 2 % of the mean stage delay (a matched pair).
The check can fail: the same bench reports the skew of a deliberately
unbalanced load (+1 fF on YT) and requires it to be detected (> bound).

latch: A and B ramps (50 ps) with B delayed by dt; dt swept in 0.25 ps
steps; bias = dt at which the decision flips (Q low <=> A first).
Bound: |bias| <= 2 ps.
"""
import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *

def arbsw(cell):
    deck = header("tt", [cell, "acmira__inv_1"]) + """
VIN IN 0 PWL(0 0 0.5n 0 0.55n 1.8 2.5n 1.8 2.55n 0)
XIA IN AN VPWR VGND VPWR VGND acmira__inv_1
XIB IN BN VPWR VGND VPWR VGND acmira__inv_1
XS AN BN C YT YB VPWR VGND VPWR VGND CELL
XL YT YB VGND LT LB VPWR VGND VPWR VGND CELL
CLT LT 0 2f
CLB LB 0 2f
CX YT 0 1f
VC C 0 0
.control
foreach extra 0 1
  if $extra eq 0
    alter CX c=1e-21
  else
    alter CX c=1e-15
  end
  foreach cv 0 1.8
    alter VC dc=$cv
    tran 0.5p 5n
    meas tran fa when v(an)=0.9 fall=1
    meas tran fb when v(bn)=0.9 fall=1
    meas tran rt when v(yt)=0.9 cross=1
    meas tran rb when v(yb)=0.9 cross=1
    meas tran ra2 when v(an)=0.9 rise=1
    meas tran rb2 when v(bn)=0.9 rise=1
    meas tran ft when v(yt)=0.9 cross=2
    meas tran fb2 when v(yb)=0.9 cross=2
    echo RES $extra $cv $&fa $&fb $&rt $&rb $&ra2 $&rb2 $&ft $&fb2
  end
end
.endc
.end
""".replace("CELL", cell)
    res, dt = run(cell.split("__")[1] + "_delay", deck)
    out = {}
    for r in res:
        extra, cv = int(r[0]), float(r[1])
        fa, fb, yt, yb, ra, rb, yt2, yb2 = map(float, r[2:])
        # C=0: YT follows A, YB follows B; C=1: YT follows B, YB follows A
        it, ib = (fa, fb) if cv == 0 else (fb, fa)
        it2, ib2 = (ra, rb) if cv == 0 else (rb, ra)
        dT, dB = yt - it, yb - ib          # falling output edge
        dT2, dB2 = yt2 - it2, yb2 - ib2    # rising output edge
        out[(extra, cv)] = (dT, dB, dT2, dB2)
    return out, dt

def latch(stop="3n", name="latch_bias"):
    steps = [i * 0.25e-12 for i in range(-40, 41)]
    deck = header("tt", ["acmira__arblatch_1"]) + """
.param dt=0
VA A 0 PWL(0 0 1n 0 1.05n 1.8)
VB B 0 PWL(0 0 '1n+dt' 0 '1.05n+dt' 1.8)
XL A B Q QN VPWR VGND VPWR VGND acmira__arblatch_1
CQ Q 0 2f
CQN QN 0 2f
.control
foreach d %s
  alterparam dt=$d
  reset
  tran 1p %s
  let qe = v(q)[length(v(q))-1]
  let qne = v(qn)[length(v(qn))-1]
  echo RES $d $&qe $&qne
end
.endc
.end
""" % (" ".join(f"{s:.4e}" for s in steps), stop)
    try:
        res, t = run(name, deck)
    except GaveUpAtStop as e:
        # ngspice gave up on the last step of a race at its stop time (data
        # complete, but the run is not read): the races once more with a
        # longer window, read the same way (the outputs at the end)
        if stop != "3n":
            raise
        print(f"INFO arb/arblatch_1 races: {e}; run again with the window to 4 ns")
        return latch("4n", "latch_bias_4n")
    pts = [(float(d), float(q), float(qn)) for d, q, qn in res]
    return pts, t


def arbsw_report(cell, bound):
    n = cell.split("__")[1]
    out, t1 = arbsw(cell)
    for (extra, cv), (dT, dB, dT2, dB2) in sorted(out.items()):
        mean = (dT + dB + dT2 + dB2) / 4
        for edge, a, b in (("fall", dT, dB), ("rise", dT2, dB2)):
            sk = a - b
            tag = f"{n}_skew_C{int(cv > 0)}_{edge}"
            msg = f"d(YT)={a*1e12:.2f} ps d(YB)={b*1e12:.2f} ps skew={sk*1e12:+.3f} ps ({abs(sk)/mean*100:.2f} % of {mean*1e12:.2f} ps)"
            if extra == 0:
                print(("PASS" if abs(sk) <= bound * mean else "FAIL") + f" arb/{tag}: {msg}" +
                      ("" if abs(sk) <= bound * mean else f" > {bound*100:.0f} %"))
            else:
                # the unbalanced copy must be caught by the same bound
                ok = abs(sk) > bound * mean
                print(("PASS" if ok else "FAIL") + f" arb/{tag}_unbalanced_detected: +1 fF on YT gives {msg}")
    print(f"INFO arb/{n}_delay runtime {t1:.1f} s")

def latch_report():
    pts, t2 = latch()
    # A first (dt>0) must give Q low; find the flip
    flips = [i for i in range(1, len(pts)) if (pts[i][1] < 0.9) != (pts[i-1][1] < 0.9)]
    dec_ok = all((q < 0.2 and qn > 1.6) or (q > 1.6 and qn < 0.2) for _, q, qn in pts)
    print(("PASS" if dec_ok else "FAIL") + f" arb/arblatch_1_decides: every one of {len(pts)} races resolved to full levels")
    far = pts[-1][1] < 0.9 and pts[0][1] > 0.9
    print(("PASS" if far else "FAIL") + f" arb/arblatch_1_polarity: A first by 10 ps -> Q={pts[-1][1]:.2f} V, B first -> Q={pts[0][1]:.2f} V")
    if len(flips) != 1:
        print(f"FAIL arb/arblatch_1_bias: {len(flips)} decision flips in the sweep")
    else:
        i = flips[0]
        bias = (pts[i][0] + pts[i-1][0]) / 2
        ok = abs(bias) <= 2e-12
        print(("PASS" if ok else "FAIL") + f" arb/arblatch_1_bias: decision flips at dt(B-A) = {bias*1e12:+.3f} ps (+-0.125 ps) bound 2 ps")
    print(f"INFO arb/latch_bias runtime {t2:.1f} s")

def main():
    bound = 0.02
    for cell in ("acmira__arbsw_1", "acmira__arbsw_2"):
        arbsw_report(cell, bound)
    latch_report()
    return 0


if __name__ == "__main__":
    sys.exit(guard("arb/bench_arbsw/run", main))
