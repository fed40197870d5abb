# acmira_sqrt: subthreshold square-root circuit (schematic level)

`acmira_sqrt` computes Iout = sqrt(I1·I2·I3/I5). It is a translinear loop of six nfet_01v8 devices in
weak inversion (W/L 15/0.5, nf = 4), each with bulk tied to its source, plus two cascodes that balance the drain voltages.
M7 copies I4 and a PFET mirror (1.5/6) drives IOUT. The reference paper is "A new CMOS current-mode controllable-gain square rooting circuit using MOSFET in subthreshold" (Al-Suhaibani, Al-Absi, 2015), section 2 (Proposed circuit).
Design rationale, device and well list, and the derivation of the error bound are in `DESIGN.md`. The LVS reference is `sqrt_loop.cdl`.

- Pin order: `VDD GND I1 I2 I3 I5 IOUT`.
- Pin directions: I3 is pushed in; I1, I2 and I5 are pulled out; Iout comes out of IOUT.

## How to run

| command | what it does | wall time |
|---|---|---|
| `make -C analog/sqrt test` | tt/25 C DC sweep plus gain control; prints PASS/FAIL lines and exits nonzero on any FAIL | about 4 s |
| `make -C analog/sqrt test NETLIST=/abs/path/extracted.spice` | same test on the Magic-extracted `acmira_sqrt` | |
| `make -C analog/sqrt report` | corners, temperatures and tt_mm Monte Carlo, twice: on the schematic (64 seeds, `results.md`) and on the layout's R+C extracted netlist (builds the layout first; 32 seeds, `results_extracted.md`); plots in `build/sqrt/` | about 50 s + 140 s here (2 ngspice processes, `JOBS=2`; measured with the machine shared, load average 15-19) |
| `make -C analog/sqrt report-schematic` / `report-extracted` | one half of `report` | |
| `make -C analog/sqrt/layout test` | layout sign-off (DRC both engines, LVS incl. dummies, the tt DC test and gain control on the extracted netlist) | about 25 s |
| `make -C analog/sqrt bound` | re-derives the error bound from single-device curves | about 4 s |

Plotting needs `pip install -r analog/sqrt/requirements.txt`.

## Test conditions and error metric

- Supply and biases: VDD = 1.8 V, I3 = I5 = 30 nA, I2 = 30, 90 or 150 nA.
- Sweep: I1 from 0 to 500 nA in 5 nA steps.
- Load: IOUT is held at 0.9 V by a voltage source.
- Models: combined sky130 library, one ngspice process per corner, KLU solver (`.option klu`: same operating
  points as the default solver to 1e-5 relative, 2-3x faster on the parasitic netlist).
- Error: e = (Iout − Iideal)/Iideal with Iideal = sqrt(I1·I2·I3/I5), for **10 nA ≤ I1 ≤ 500 nA**. The figure quoted is max|e| over that range.

## Results (measured here, tt 25 C unless noted)

"Extracted" is the Magic R+C netlist of the layout (`analog/sqrt/layout`, with end dummies, 54 devices,
865 R, 600 C); `make -C analog/sqrt/layout test` asserts the same bounds on it at tt for all three I2.

| I2 | max abs e, schematic | max abs e, extracted | worst point (schematic) | asserted bound (derived in `DESIGN.md`) |
|---|---|---|---|---|
| 30 nA | 1.73 % | 1.75 % | +1.73 % at 500 nA (Iout 124.60 nA vs ideal 122.47 nA) | 2.4 % |
| 90 nA | 1.11 % | 1.11 % | | 1.4 % |
| 150 nA | 1.48 % | 1.46 % | | 1.9 % |

- Iout at I1 = 0 is 1.7 pA.
- Supply current at I1 = 500 nA is 964 nA including the bias currents, which is 1.74 µW at 1.8 V.

Corners and temperatures, max abs e (all rows in `results.md` and `results_extracted.md`):

| netlist | I2 | tt 25 | ss 25 | ff 25 | sf 25 | fs 25 | tt −40 | tt 85 |
|---|---|---|---|---|---|---|---|---|
| schematic | 30 nA | 1.73 % | 1.82 % | 1.62 % | 1.72 % | 1.75 % | 2.92 % | 1.46 % |
| extracted | 30 nA | 1.75 % | 1.84 % | 1.64 % | 1.74 % | 1.77 % | 2.95 % | 1.48 % |
| schematic | 90 nA | 1.11 % | 1.05 % | 1.20 % | 1.15 % | 1.08 % | 1.25 % | 1.01 % |
| extracted | 90 nA | 1.11 % | 1.05 % | 1.19 % | 1.14 % | 1.07 % | 1.25 % | 1.01 % |
| schematic | 150 nA | 1.48 % | 1.39 % | 1.59 % | 1.51 % | 1.44 % | 1.71 % | 1.40 % |
| extracted | 150 nA | 1.46 % | 1.38 % | 1.58 % | 1.50 % | 1.43 % | 1.71 % | 1.39 % |

These corner and temperature runs are reported only; they are checked against a loose 10 % sanity limit, not the tt bound.

Mismatch Monte Carlo: tt_mm, 25 C (`setseed` then `reset` per seed; the seeds are split over two ngspice
processes, and a seed's draw does not depend on the split: the 64-seed schematic table is the same as the
earlier single-process run, and the report redraws seed 1 and checks the curve is identical).
Values are mean ± σ over the seeds. Schematic: seeds 1-64; extracted: seeds 1-32, and the schematic's
seeds 1-32 for a like-sized sample.

| I2 | netlist (seeds) | per-seed mean abs e | per-seed max abs e | signed e at 500 nA | worst seed |
|---|---|---|---|---|---|
| 30 nA | schematic (1-64) | 4.48 ± 3.59 % | 5.59 ± 3.75 % | +1.50 ± 5.65 % | 21.8 % |
| 30 nA | schematic (1-32) | 4.23 ± 3.13 % | 5.26 ± 3.27 % | +0.47 ± 5.11 % | |
| 30 nA | extracted (1-32) | 5.03 ± 4.79 % | 6.04 ± 4.85 % | +2.25 ± 6.72 % | 22.3 % |
| 90 nA | schematic (1-64) | 4.25 ± 3.56 % | 5.43 ± 3.81 % | −0.58 ± 5.34 % | 21.8 % |
| 90 nA | schematic (1-32) | 4.15 ± 3.30 % | 5.26 ± 3.42 % | −1.65 ± 4.74 % | |
| 90 nA | extracted (1-32) | 4.79 ± 4.33 % | 6.05 ± 4.80 % | +0.11 ± 6.25 % | 22.0 % |
| 150 nA | schematic (1-64) | 4.27 ± 3.52 % | 5.71 ± 3.70 % | −1.37 ± 5.22 % | 22.1 % |
| 150 nA | schematic (1-32) | 4.21 ± 3.33 % | 5.60 ± 3.31 % | −2.47 ± 4.58 % | |
| 150 nA | extracted (1-32) | 4.74 ± 4.18 % | 6.31 ± 4.78 % | −0.71 ± 6.05 % | 22.4 % |

A seed is not the same draw in the two netlists: the schematic has one instance per device (W = 15, nf = 4),
the extracted netlist one instance per finger (W = 3.75) plus the dummies, so each finger draws its own
offset. The extracted σ is about 30 % larger than the schematic's on seeds 1-32; with 32 seeds the σ estimate
itself is uncertain by about ±13 %, and we have not separated the sampling from a difference in how the
mismatch model scales per finger. Either way the mismatch spread dwarfs the systematic error, as before.

## Comparison with the paper (for reference only, nothing below is asserted)

| | this work, schematic (SKY130, 1.8 V) | this work, extracted layout (R+C) | paper (0.18 µm, 1 V, Tanner/BSIM3) |
|---|---|---|---|
| systematic relative error, I2 = 30 nA | 1.73 % max over 10–500 nA | 1.75 % max over 10–500 nA | "about 2.4 %" (metric not stated precisely) |
| MC average error, I2 = 30 / 90 / 150 nA | 4.48 / 4.25 / 4.27 % (mean abs e, 64 seeds) | 5.03 / 4.79 / 4.74 % (mean abs e, 32 seeds) | 2.31 / 1.10 / 2.56 % (500 runs) |
| MC standard deviation | 3.59 / 3.56 / 3.52 % | 4.79 / 4.33 / 4.18 % | 0.43 / 0.45 / 0.47 % |
| power at I1 = 500 nA | 1.74 µW (1.8 V) | 1.74 µW (1.8 V) | 1.73 µW maximum (1 V) |

Our Monte Carlo spread is about 8× larger than the paper's. The sky130 tt_mm section gives every device its own
threshold offset, and in weak inversion a σVth of a few mV is a few percent of current. The paper's spread of
0.5 % looks like process variation rather than device-to-device mismatch. So the MC rows are not like-for-like.

**Layout.** Six isolated p-wells (deep n-well, tied to VDD) hold M1, M2, M4, M5, MC3 and MC7, each with bulk
tied to its own source. M3/M6 (interdigitated) and M7 sit in one grounded p+ ring whose met1 is the common GND
strap. Ma and Mb share one n-well tied to VDD. Every nfet group has one dummy finger at each end of its
diffusion, tied gate = drain = source = bulk, so it carries no current; the dummies are in `sqrt_loop.cdl` and
LVS counts them (`DESIGN.md`, section "Layout: dummies"). Layout size 107.6 x 21.8 µm.
