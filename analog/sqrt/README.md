# acmira_sqrt: subthreshold square-root circuit (schematic level)

`acmira_sqrt` computes Iout = sqrt(I1·I2·I3/I5). It is a translinear loop of six nfet_01v8 devices in
weak inversion (W/L 15/0.5, nf = 4), each with bulk tied to its source, plus two cascodes that balance the drain voltages.
M7 copies I4 and a PFET mirror (1.5/6) drives IOUT. The reference paper is `/work/shared/refs/000_7083c0e55e5bb615.txt`.
Design rationale, device and well list, and the derivation of the error bound are in `DESIGN.md`. The LVS reference is `sqrt_loop.cdl`.

- Pin order: `VDD GND I1 I2 I3 I5 IOUT`.
- Pin directions: I3 is pushed in; I1, I2 and I5 are pulled out; Iout comes out of IOUT.

## How to run

| command | what it does | wall time |
|---|---|---|
| `make -C analog/sqrt test` | tt/25 C DC sweep plus gain control; prints PASS/FAIL lines and exits nonzero on any FAIL | about 4 s |
| `make -C analog/sqrt test NETLIST=/abs/path/extracted.spice` | same test on the Magic-extracted `acmira_sqrt` | |
| `make -C analog/sqrt report` | corners, temperatures and a 64-seed tt_mm Monte Carlo; writes `results.md` and `build/sqrt/sqrt_dc.png` | about 45 s |
| `make -C analog/sqrt bound` | re-derives the error bound from single-device curves | about 4 s |

Plotting needs `pip install -r analog/sqrt/requirements.txt`.

## Test conditions and error metric

- Supply and biases: VDD = 1.8 V, I3 = I5 = 30 nA, I2 = 30, 90 or 150 nA.
- Sweep: I1 from 0 to 500 nA in 5 nA steps.
- Load: IOUT is held at 0.9 V by a voltage source.
- Models: combined sky130 library, one ngspice process per corner.
- Error: e = (Iout − Iideal)/Iideal with Iideal = sqrt(I1·I2·I3/I5), for **10 nA ≤ I1 ≤ 500 nA**. The figure quoted is max|e| over that range.

## Results (measured here, tt 25 C unless noted)

| I2 | max abs e | worst point | asserted bound (derived in `DESIGN.md`) |
|---|---|---|---|
| 30 nA | 1.73 % | +1.73 % at 500 nA (Iout 124.60 nA vs ideal 122.47 nA) | 2.4 % |
| 90 nA | 1.11 % | | 1.4 % |
| 150 nA | 1.48 % | | 1.9 % |

- Iout at I1 = 0 is 1.7 pA.
- Supply current at I1 = 500 nA is 964 nA including the bias currents, which is 1.74 µW at 1.8 V.

Corners and temperatures, max abs e at I2 = 30 nA (90 / 150 nA are in `results.md`):

| tt 25 | ss 25 | ff 25 | sf 25 | fs 25 | tt −40 | tt 85 |
|---|---|---|---|---|---|---|
| 1.73 % | 1.82 % | 1.62 % | 1.72 % | 1.75 % | 2.92 % | 1.46 % |

These corner and temperature runs are reported only; they are checked against a loose 10 % sanity limit, not the tt bound.

Mismatch Monte Carlo: tt_mm, 25 C, seeds 1 to 64 (`setseed` then `reset` in one ngspice process, checked to be
reproducible). Values are mean ± σ over the seeds.

| I2 | per-seed mean abs e | per-seed max abs e | signed e at 500 nA | worst seed |
|---|---|---|---|---|
| 30 nA | 4.48 ± 3.59 % | 5.59 ± 3.75 % | +1.50 ± 5.65 % | 21.8 % |
| 90 nA | 4.25 ± 3.56 % | 5.43 ± 3.81 % | −0.58 ± 5.34 % | 21.8 % |
| 150 nA | 4.27 ± 3.52 % | 5.71 ± 3.70 % | −1.37 ± 5.22 % | 22.1 % |

## Comparison with the paper (for reference only, nothing below is asserted)

| | this work (SKY130, 1.8 V, schematic) | paper (0.18 µm, 1 V, Tanner/BSIM3) |
|---|---|---|
| systematic relative error, I2 = 30 nA | 1.73 % max over 10–500 nA | "about 2.4 %" (metric not stated precisely) |
| MC average error, I2 = 30 / 90 / 150 nA | 4.48 / 4.25 / 4.27 % (mean abs e, 64 seeds) | 2.31 / 1.10 / 2.56 % (500 runs) |
| MC standard deviation | 3.59 / 3.56 / 3.52 % | 0.43 / 0.45 / 0.47 % |
| power at I1 = 500 nA | 1.74 µW (1.8 V) | 1.73 µW maximum (1 V) |

Our Monte Carlo spread is about 8× larger than the paper's. The sky130 tt_mm section gives every device its own
threshold offset, and in weak inversion a σVth of a few mV is a few percent of current. The paper's spread of
0.5 % looks like process variation rather than device-to-device mismatch. So the MC rows are not like-for-like.

**Layout needs.** The layout must provide six isolated p-wells (deep n-well, tied to VDD) for M1, M2, M4, M5, MC3 and MC7,
each with bulk tied to its own source. M3, M6 and M7 sit in grounded substrate and should share one short GND strap.
Ma and Mb go in one n-well tied to VDD. Device list: see `DESIGN.md`.
