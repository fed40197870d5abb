# PUF response stability (issue 10, part 1)

**Withdrawn:** every figure of this report is withdrawn until the stability grid issue (issue 25) re-measures it on the device-noise model.  The figures were made with the earlier fixed-g_n trnoise injection (a current source of one assumed conductance on each decision node, unseeded; see How measured), which is gone from every bench.

Made by `make stability` (scripts/stability/stability.py full); machine-readable: reports/stability.json (per cell: every point, and a `summary` for the datasheet).  The reduced version in `make test` is build/stability.result (8 instances, 4 for the rings; tt -40 C 1.62 V against the reference; bounds in tests/cases/stability/bounds.txt).

## How measured

- Benches: the `make mc` benches with their operating-point options, on the parasitic netlists (build/cells/<cell>/<cell>.pex.spice): scripts/store/mc.py (srampuf_1: bank of 32 sharing VSW, 1 ns ramp, bits read at 3.5 ns; cspuf_1: bank of 32 sharing EN/VBN, EN high 0.5..4.5 ns, bit at EN fall) and scripts/arb/mc.py (arbiter: 16 x arbsw_2 + arblatch_1, window from the nominal chain delay at the point; ropuf_1: 16 rings of 5, 8 pairs, bit = first ring to its 4th rising edge).  `make mc` reads srampuf at 5 ns and keeps cspuf EN high 2..22 ns; the shorter windows here give the same reference bits (chips 1 and 2 against the mc_report.md lines, checked in `make test`), and a bit not at a full level at its read time counts as invalid.
- Instances: the same mismatch draws as `make mc` (setseed 1..32 + reset; rings 1000..1031), section <corner>_mm of libs.tech/combined/sky130.lib.spice (tt_mm, ss_mm and ff_mm all exist there; ss/ff are run at the slow and fast extremes).
- Arbiter: the first 4 of the 32 challenges of tests/cases/arb/challenges.txt per instance (run time: the whole 32 x 32 arbiter takes about 1000 s per point).
- Reference: the noise-free evaluation at tt, 25 C, 1.80 V (the `make mc` evaluation).
- Transient noise (the withdrawn method, used for these figures and gone from every bench since): ngspice computes no device noise in a transient, so every decision node got a trnoise current source of white density 4 k T gamma g_n (gamma 2/3, g_n 100 uS, T the point's temperature), sampled every 50 ps (band 10 GHz).  On a node whose own conductance is g_n that is gamma k T / C of voltage noise; g_n was an order-of-magnitude estimate of the devices on a node while it decides, not extracted, and the BER and unstable figures scale with it.  Nodes: Q and QB of every srampuf/cspuf cell; T and B after every arbiter stage and the latch outputs Q/QN; every ring node.  ngspice trnoise is not reproducible by seed: each evaluation saw new noise, the mismatch draw stayed the same (checked: the noise-free repeat draw is identical).
- Each instance is evaluated with noise once per point (`make stability` plans 3 evaluations at the reference point; the evals column gives what this run did).
- BER = mean fraction of bits unequal to the reference (intra-instance HD); unstable = fraction of bits unequal to the reference in at least one evaluation at that point; HD = mean inter-instance fractional Hamming distance at that point (first evaluation); "any point" = bits that flipped at any point or evaluation.
- trng_1 is not evaluated: it is a random-bit source whose output is meant to change at every clock, not a PUF.

## srampuf_1

32 instances x 32 bits; reference: invalid/unresolved 0, repeat draw identical: yes.

| corner | T (C) | VDD (V) | instances | evals | BER | unstable | inter-instance HD | ones | invalid |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 32 | 1 | 5.57 % | 5.57 % | 0.496 | 0.569 | 0 |
| tt | 125 | 1.98 | 32 | 1 | 6.25 % | 6.25 % | 0.496 | 0.572 | 0 |
| ss | -40 | 1.62 | 32 | 1 | 5.86 % | 5.86 % | 0.494 | 0.574 | 6 |
| ff | 125 | 1.98 | 32 | 1 | 6.45 % | 6.45 % | 0.489 | 0.584 | 0 |

Bits that flipped at any evaluated point or evaluation: 16.11 %.

Not evaluated in the run that wrote this report (stopped for time; `make stability` plans them): tt -40 C 1.80 V, tt -40 C 1.98 V, tt 25 C 1.62 V, tt 25 C 1.80 V, tt 25 C 1.98 V, tt 85 C 1.62 V, tt 85 C 1.80 V, tt 85 C 1.98 V, tt 125 C 1.62 V, tt 125 C 1.80 V, ss 125 C 1.62 V, ff -40 C 1.98 V.

## cspuf_1

32 instances x 32 bits; reference: invalid/unresolved 0, repeat draw identical: yes.

| corner | T (C) | VDD (V) | instances | evals | BER | unstable | inter-instance HD | ones | invalid |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 32 | 1 | 1.17 % | 1.17 % | 0.509 | 0.497 | 0 |
| tt | 125 | 1.98 | 32 | 1 | 0.59 % | 0.59 % | 0.509 | 0.485 | 0 |
| ss | -40 | 1.62 | 32 | 1 | 1.37 % | 1.37 % | 0.509 | 0.495 | 1 |
| ff | 125 | 1.98 | 32 | 1 | 0.88 % | 0.88 % | 0.509 | 0.484 | 0 |

Bits that flipped at any evaluated point or evaluation: 2.64 %.

Not evaluated in the run that wrote this report (stopped for time; `make stability` plans them): tt -40 C 1.80 V, tt -40 C 1.98 V, tt 25 C 1.62 V, tt 25 C 1.80 V, tt 25 C 1.98 V, tt 85 C 1.62 V, tt 85 C 1.80 V, tt 85 C 1.98 V, tt 125 C 1.62 V, tt 125 C 1.80 V, ss 125 C 1.62 V, ff -40 C 1.98 V.

## arbiter

32 instances x 4 bits; reference: invalid/unresolved 0, repeat draw identical: yes.

| corner | T (C) | VDD (V) | instances | evals | BER | unstable | inter-instance HD | ones | invalid |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 32 | 1 | 4.69 % | 4.69 % | 0.501 | 0.516 | 0 |
| tt | 125 | 1.98 | 32 | 1 | 4.69 % | 4.69 % | 0.511 | 0.531 | 0 |
| ss | -40 | 1.62 | 32 | 1 | 7.03 % | 7.03 % | 0.496 | 0.508 | 2 |
| ff | 125 | 1.98 | 32 | 1 | 6.25 % | 6.25 % | 0.511 | 0.516 | 0 |

Bits that flipped at any evaluated point or evaluation: 13.28 %.

Not evaluated in the run that wrote this report (stopped for time; `make stability` plans them): tt -40 C 1.80 V, tt -40 C 1.98 V, tt 25 C 1.62 V, tt 25 C 1.80 V, tt 25 C 1.98 V, tt 85 C 1.62 V, tt 85 C 1.80 V, tt 85 C 1.98 V, tt 125 C 1.62 V, tt 125 C 1.80 V, ss 125 C 1.62 V, ff -40 C 1.98 V.

## ropuf_1

32 instances x 8 bits; reference: invalid/unresolved 0, repeat draw identical: yes.

| corner | T (C) | VDD (V) | instances | evals | BER | unstable | inter-instance HD | ones | invalid |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 32 | 1 | 3.12 % | 3.12 % | 0.509 | 0.539 | 0 |
| tt | 125 | 1.98 | 32 | 1 | 3.91 % | 3.91 % | 0.507 | 0.531 | 0 |
| ss | -40 | 1.62 | 32 | 1 | 3.91 % | 3.91 % | 0.511 | 0.531 | 0 |
| ff | 125 | 1.98 | 32 | 1 | 3.52 % | 3.52 % | 0.507 | 0.535 | 0 |

Bits that flipped at any evaluated point or evaluation: 7.81 %.

Not evaluated in the run that wrote this report (stopped for time; `make stability` plans them): tt -40 C 1.80 V, tt -40 C 1.98 V, tt 25 C 1.62 V, tt 25 C 1.80 V, tt 25 C 1.98 V, tt 85 C 1.62 V, tt 85 C 1.80 V, tt 85 C 1.98 V, tt 125 C 1.62 V, tt 125 C 1.80 V, ss 125 C 1.62 V, ff -40 C 1.98 V.

## The noise level

The withdrawn injection put g_n = 100 uS on every decision node.  The g_m of the deciding devices at the metastable (trip) point, tt 25 C (scripts/stability/gn_estimate.py):

| cell | deciding inverter (W n/p, um) | supply (V) | trip point (V) | g_m,n + g_m,p (uS) |
|---|---|---|---|---|
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 0.80 | 0.464 | 0.102 |
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 1.00 | 0.535 | 0.701 |
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 1.20 | 0.610 | 4.62 |
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 1.40 | 0.693 | 23.6 |
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 1.60 | 0.775 | 70.5 |
| srampuf_1 | latch XMNA/XMPA, VSW ramping, 0.42/0.55 | 1.80 | 0.852 | 134 |
| cspuf_1 | latch XMNA/XMPA (the foot starves it: an upper bound), 0.42/0.55 | 1.62 | 0.783 | 76.4 |
| cspuf_1 | latch XMNA/XMPA (the foot starves it: an upper bound), 0.42/0.55 | 1.80 | 0.852 | 134 |
| cspuf_1 | latch XMNA/XMPA (the foot starves it: an upper bound), 0.42/0.55 | 1.98 | 0.918 | 188 |
| arbiter (arbsw_2) | stage inverter XNT/XPT, 0.705/1.075 | 1.62 | 0.788 | 147 |
| arbiter (arbsw_2) | stage inverter XNT/XPT, 0.705/1.075 | 1.80 | 0.861 | 251 |
| arbiter (arbsw_2) | stage inverter XNT/XPT, 0.705/1.075 | 1.98 | 0.931 | 345 |
| ropuf_1 | ring inverter XNA/XPA, 0.7/1.07 | 1.62 | 0.788 | 146 |
| ropuf_1 | ring inverter XNA/XPA, 0.7/1.07 | 1.80 | 0.861 | 249 |
| ropuf_1 | ring inverter XNA/XPA, 0.7/1.07 | 1.98 | 0.931 | 342 |

srampuf_1 bank of `make mc`, chip 1, 32 bits, tt_mm 25 C, noise-free: the latch resolves (|Q - QB| > 0.1 VSW, VSW > 0.2 V) at VSW 1.11 V (10th percentile), 1.25 V (median), 1.54 V (90th percentile); 0 of 32 bits already before VSW = 1.0 V.


For the race cells (cspuf_1, arbiter, ropuf_1), which decide at the full supply, 100 uS is within a factor 0.5-3.5 of the devices' own g_m.  The srampuf_1 latches that are not already set before the ramp (by their leakage state) resolve late in the VSW ramp, at 1.4-1.8 V, where the latch g_m is 24-134 uS: 100 uS is at the upper end there.  How much of the nominal srampuf BER the assumed level makes: the reference point re-evaluated with g_n scaled down:

| cell | g_n (uS) | evals | BER | unstable | inter-instance HD |
|---|---|---|---|---|---|

## Beside the published figure

| design | unstable bits at nominal (repeated evaluations) | unstable over all points |
|---|---|---|
| 65 nm static monostable PUF (published figure quoted in issue 10) | 1.9-5.8 % (native) | - |

Our figures are simulations (mismatch draw, model corner, injected channel-noise currents; no aging, no supply noise, no package); the published one is a silicon measurement.

## Run time

Wall time 8662 s with up to 2 parallel ngspice processes on an 8-core machine shared with other jobs (load average 10 when this report was written).  Summed job time (wall, per job) per cell:

This run was stopped and resumed (jobs re-started by hand on the loaded machine); the wall time spans the first job's start to the last job's end, and the job times are those of the runs kept.

- srampuf_1: 5 jobs, 5857 s
- cspuf_1: 5 jobs, 6987 s
- arbiter: 5 jobs, 3828 s
- ropuf_1: 5 jobs, 1561 s
