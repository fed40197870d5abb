#!/usr/bin/env python3
"""Error-bound estimate for acmira_sqrt from SINGLE-DEVICE data (see analog/sqrt/DESIGN.md).

Characterises one nfet_01v8 W=15 L=0.5 nf=4 (bulk = source) at tt/25 C:
  s(I)     = dVGS/dlnI (local subthreshold slope n*UT) on a log grid of I,
  sigma(V) = -dVGS/dVDS (DIBL) at fixed I,
then evaluates the first-order loop error
  eps = [h(I1) + h(I2) - 2 h(I4)] / (2 s0) - sum_k(+-sigma_k VDS_k) / (2 s0) + eps_mirror
with h(I) = integral_{I0}^{I} (s - s0) dlnI, I4 = sqrt(I1 I2 I3/I5), I0 = 30 nA, and the
VDS of each loop device written from the topology (not from the circuit simulation).
Prints the predicted error at the ends of the I1 range for I2 = 30, 90, 150 nA.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "..", "py"))
from acmira import sim  # noqa: E402
from acmira.wave import read_wrdata  # noqa: E402
# run folder (deck and log stay for a look after a failed run)
RUNDIR = os.path.join(HERE, "..", "..", "..", "build", "sqrt", "bound")


def env_dir(name):
    """PDK_ROOT / FLOW_HOME from the environment (held once, in env.mk); none typed here."""
    v = os.environ.get(name)
    if not v:
        sys.exit("bound_estimate.py: %s is not set (export it; `make` exports it from env.mk)" % name)
    return v

PDK_ROOT = env_dir("PDK_ROOT")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
I0 = 30e-9
VDD = 1.8
IGRID = np.exp(np.linspace(np.log(5e-9), np.log(700e-9), 60))
VDSGRID = [0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]


def characterise(rundir):
    lines = ["* nfet characterisation", f".lib {LIB} tt", ".option temp=25",
             "XN D G 0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=4",
             "VD D 0 0.4", "VG G 0 0.4", ".control", "set wr_singlescale"]
    for k, vd in enumerate(VDSGRID):
        lines += [f"alter VD dc = {vd}", "dc VG 0.2 0.65 0.0005", f"wrdata vd{k} -i(VD)"]
    lines += ["quit", ".endc", ".end", ""]
    sim.run(rundir, "ch", "\n".join(lines))
    vgs = []  # vgs[k][i]: VGS at VDSGRID[k], IGRID[i]
    for k in range(len(VDSGRID)):
        d = read_wrdata(os.path.join(rundir, f"vd{k}"), stop=0.65)   # the VG sweep's end
        vgs.append(np.interp(np.log(IGRID), np.log(d[1]), d[0]))
    return np.array(vgs)


def main():
    V = characterise(RUNDIR)
    lnI = np.log(IGRID)

    def vgs(i, vds):
        # bilinear in (ln I, VDS)
        col = np.array([np.interp(np.log(i), lnI, V[k]) for k in range(len(VDSGRID))])
        return float(np.interp(vds, VDSGRID, col))

    s0 = (vgs(I0 * 1.01, 1.0) - vgs(I0 / 1.01, 1.0)) / (2 * np.log(1.01))
    print(f"s0 = n*UT at 30 nA, VDS=1 V: {1e3*s0:.2f} mV  (n = {s0/0.025693:.3f})")
    for i in (10e-9, 125e-9, 500e-9):
        si = (vgs(i * 1.01, 1.0) - vgs(i / 1.01, 1.0)) / (2 * np.log(1.01))
        print(f"s at {i*1e9:.0f} nA: {1e3*si:.2f} mV")
    for vd in (0.4, 1.0):
        sg = -(vgs(I0, vd + 0.1) - vgs(I0, vd - 0.1)) / 0.2
        print(f"DIBL sigma at VDS={vd}: {1e3*sg:.1f} mV/V")

    # Loop: left  M3 (I3, bottom), M2 (I2), M1 (I1, top); right M6 (I4), M4 (I4), M5 (I5).
    # Solve VGS3+VGS2+VGS1 = VGS6+VGS4+VGS5 for I4 with each device's VDS from the topology,
    # iterating because VDS depends on the VGS values. (Single-device curves only.)
    # output path (M7/MC7 and Ma/Mb) adds eps_mirror in [-0.35 %, 0]; model allowance 0.3 %
    for i2 in (30e-9, 90e-9, 150e-9):
        res = []
        for i1 in np.linspace(10e-9, 500e-9, 50):
            i3 = i5 = I0
            i4 = np.sqrt(i1 * i2 * i3 / i5)
            ideal = i4
            if True:
                v3 = vgs(i3, 0.39); v2 = vgs(i2, 1.4); vm3 = vgs(i3, 0.8)
                d3 = v3 + v2 - vm3               # cascode MC3 gate at J+VGS2
                v3 = vgs(i3, d3)
                v2 = vgs(i2, VDD - v3)
                v1 = vgs(i1, VDD - v3 - v2)
                left = v3 + v2 + v1
                g = left                           # node G
                v5 = vgs(i5, VDD - (g - vgs(i5, 1.0)))
                v5 = vgs(i5, VDD - (g - v5))
                # right: VGS6(I4, VDS=VGS6) + VGS4(I4, VDD - VGS6) = G - VGS5
                target = g - v5
                lo, hi = np.log(1e-10), np.log(2e-6)
                for _ in range(60):
                    mid = 0.5 * (lo + hi)
                    i = np.exp(mid)
                    v6 = vgs(i, 0.4); v6 = vgs(i, v6)
                    v4 = vgs(i, VDD - v6)
                    if v6 + v4 > target:
                        hi = mid
                    else:
                        lo = mid
                i4 = np.exp(0.5 * (lo + hi))
            res.append((i1, i4 / ideal - 1))
        r = np.array(res)
        k = np.argmax(np.abs(r[:, 1]))
        emax, emin = r[:, 1].max(), r[:, 1].min()
        bound = max(emax + 0.003, -(emin - 0.0035 - 0.003))
        print(f"I2={i2*1e9:.0f} nA: loop-only predicted e(10n) = {100*r[0,1]:+.2f} %, "
              f"e(500n) = {100*r[-1,1]:+.2f} %, range [{100*emin:+.2f}, {100*emax:+.2f}] %, "
              f"bound = max(emax + 0.3, |emin - 0.35 - 0.3|) = {100*bound:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
