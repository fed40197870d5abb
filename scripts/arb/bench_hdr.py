#!/usr/bin/env python3
"""(b) Header switches acmira__hdrtg_1 / _2 on their extracted netlists, tt, 25 C, VPWR 1.8 V.

  ron       EN=1, 10 uA drawn from VSW: (VPWR - VSW) / 10 uA
  vsw       EN=1, VSW at the stated load current (100 uA)
  leak      EN=0, VSW held at 0 V: current out of VPWR into VSW
  ton       EN 0->1 (20 ps edge), VSW from 0 V into 1 pF: time to 90 % of VPWR
Bounds (set from a hand estimate before simulating: pfet about 2.8 kOhm*um at
L=0.15, off current tens of pA/um) per cell below.
"""
import sys, os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arbsim import *

BOUNDS = {  # ron_max ohm, vsw_min V at 100 uA, leak_max A, ton_max s
    "acmira__hdrtg_1": (2000, 1.60, 1e-9, 6e-9),
    "acmira__hdrtg_2": (1000, 1.70, 2e-9, 3e-9),
}

def bench(cell):
    deck = header("tt", [cell]) + f"""
VEN EN 0 1.8
XH EN VSW VPWR VGND VPWR VGND {cell}
VM VSW VS 0
IL VS 0 10u
.control
op
let rr = (1.8 - v(vsw)) / 10e-6
echo RES ron $&rr
alter IL dc=100u
op
let v100 = v(vsw)
echo RES v100 $&v100
.endc
.end
"""
    r1, t1 = run(cell + "_dc", deck)
    deck = header("tt", [cell]) + f"""
VEN EN 0 0
XH EN VSW VPWR VGND VPWR VGND {cell}
VM VSW 0 0
.control
op
let il = i(vm)
echo RES leak $&il
.endc
.end
"""
    r2, t2 = run(cell + "_leak", deck)
    deck = header("tt", [cell]) + f"""
VEN EN 0 PWL(0 0 1n 0 1.02n 1.8)
XH EN VSW VPWR VGND VPWR VGND {cell}
CL VSW 0 1p
.ic v(vsw)=0
.control
tran 5p 20n uic
meas tran t90 when v(vsw)=1.62 rise=1
let ton = t90 - 1.01e-9
echo RES ton $&ton
.endc
.end
"""
    r3, t3 = run(cell + "_ton", deck)
    v = {r[0]: float(r[1]) for r in r1 + r2 + r3}
    return v, t1 + t2 + t3

def main():
    for cell, (rmax, vmin, lmax, tmax) in BOUNDS.items():
        v, t = bench(cell)
        n = cell.split("__")[1]
        for key, ok, msg in (
            ("ron", v["ron"] <= rmax, f"{v['ron']:.0f} ohm (bound <= {rmax})"),
            ("vsw_100uA", v["v100"] >= vmin, f"VSW = {v['v100']:.4f} V at 100 uA (bound >= {vmin})"),
            ("off_leakage", 0 <= v["leak"] <= lmax, f"{v['leak']*1e12:.2f} pA at VSW=0, EN=0 (bound <= {lmax*1e12:.0f} pA)"),
            ("ton_90pct_1pF", 0 < v["ton"] <= tmax, f"{v['ton']*1e9:.3f} ns to 90 % into 1 pF (bound <= {tmax*1e9:.0f} ns)"),
        ):
            print(("PASS" if ok else "FAIL") + f" arb/{n}_{key}: {msg}")
        print(f"INFO arb/{n} bench runtime {t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(guard("arb/bench_hdr/run", main))
