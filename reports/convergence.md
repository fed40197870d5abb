# Bench convergence on any node order of the parasitic netlists (issue 22)

Magic writes a parasitic netlist's passives and subnode numbers in another order on every
build; ngspice numbers nodes in order of first appearance, so pivots and round-off follow
the line order.  `py/acmira/pexorder.py` writes seeded orders of a netlist: the R and C
lines shuffled and merged at random among the device lines, terminals exchanged at random
with spec `s`.  Device lines keep their relative order: the `_mm` models draw each
device's mismatch in instantiation order, so shuffling them makes another chip (order `5d`
below: other bits).  The passives are first sorted by kind, value and net base names, so a
seed gives the same circuit order from any build (checked on two builds of srampuf_1 and
hdrtg_1).  `ACMIRA_PEX_PERMUTE=<seed>[s]` makes `benchlib.pex_path`, `fresh.hs_pex` and
`arbsim.pex` read permuted copies written to build/permute/<spec>/.

## Orders tried (fresh power-up deck: `fresh.py --chips 1 --bits 4 --cycles 100`)

| options | orders | aborted | note |
|---|---|---|---|
| default (before) | 25 (canonical, 1..12, 1s..12s) | 13 | "Timestep too small", step 2.5e-23 s, at an EN fall 134..224 ns; trouble with node vbank#, vclr# or vload#branch; the canonical order of this build among them |
| `abstol=1e-10` | 42 (the 12 failing ones above + 2 that completed, 13..27, 13s..27s) | 0 | 64.82 fJ/bit/cycle, bits 1111, clear 0.32 ns, settle 0.68 ns on every order |
| `abstol=3e-11` | 10 failing orders | 1 (7) | |
| `abstol=1e-11` | 10 failing orders | 4 | |
| `reltol=1e-4` | 10 failing + 2 | 0 | energy 63.36 fJ (-2.3 %): moves the figures; run time the same |
| `klu` | 10 failing + 2 | 3 (one of them completes with the default) | |
| `pivrel=0.1` | 10 failing + 2 | 7 | |
| `itl4=100` | 10 failing + 2 | 10 | more Newton iterations do not help |
| `method=gear`, `xmu=0.49` | 7 (6 failing, 1 completing) | 7 | earlier permutation (devices shuffled too) |
| `rshunt=1e12` | same 7 | 2 | earlier permutation |

Where the default completed, every order gave the same bits and energies to 4 digits: the
orders change whether a run completes, not its numbers.

## Chosen: `.option abstol=1e-10` (py/acmira/benchopts.py, BENCH_OPTIONS)

More iterations change nothing and a larger current tolerance removes the aborts, which fits
a round-off floor on the ideal sources' branch currents: the supply nets hold sub-ohm
extracted resistors (0.06 ohm in hdrtg_1, 0.12 ohm in srampuf_1, 8-16 S), so eps x 16 S x
1.8 V is 6e-15 A before a pivot growth that depends on the order; 1e-12 A was within reach.
100 pA is 1e-5 of the bank's mean supply current (7 uA) and 0.9 aJ over a 5 ns cycle.  One
line, in every deck of fresh, mc (hence stability and stability_nf), trng, cycle_energy,
offset and the arb benches (arbsim.header, offset_proof); `ACMIRA_BENCH_OPTIONS` overrides it.

Effect on the figures (this build, against cells/*/figures.tsv made with the default):
fresh_energy 40.54 fJ (+0.0 %), cycle energies trng_1 73.01, arbsw_2 1276, ropuf_1 1473,
hdrtg_1 89.69, hdrtg_2 124.6 fJ (all +-0.0 %), arb energies arbsw_2 1005 (+0.0 %), ropuf_1
1484 (-0.0 %), hdrtg_1 45.19 (-0.0 %), hdrtg_2 76.14 fJ (+0.1 %); arbiter skews, offset proof
and header figures PASS as before; STABILITY_LINE
Run time: 100-readout fresh deck 29 s median over 42 orders, the same as the default's
completed runs (28-30 s).  The 100-readout test of build/store/fresh.result, which aborted
at 149 ns on this build's own order with the default, passes.

## Test (make test: build/permute.result, stage puf_benches)

scripts/store/permute_test.py runs the fresh deck (4 bits, 40 readouts), the mc deck
(srampuf_1, 8 chips x 8 bits) and stability.py's test point (tt, -40 C, 1.62 V; srampuf_1
and cspuf_1, 8 x 8) on the canonical order and orders 7, 12s, 3s (each aborted the fresh
deck with the default): all complete, the same bits, figures within 3 %.  Noise is off:
ngspice-45's trnoise cannot be seeded (TOOLCHAIN.md), so noisy runs differ on any order.
Damaged cases, each caught: order 7 with the default options (aborts at 134 ns); order 5d
(devices shuffled: 64 bits differ); the fresh figures x 1.031 (FAIL) and x 1.029 (PASS).
Cost: 18 bench runs, 170 CPU-s (86 s wall on 2 cores).

Not covered: the arbiter/ropuf stability decks (scripts/arb/mc.py) run on permuted netlists
through arbsim.pex but are not in the test (CPU budget).
