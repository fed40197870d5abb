# Bench convergence on any node order of the parasitic netlists (issue 22)

Magic writes a parasitic netlist's passives and subnode numbers in another order on every
build, and ngspice's pivots and round-off follow the line order.  `py/acmira/pexorder.py`
writes seeded orders: R and C lines shuffled among the device lines (terminals swapped at
random with spec `s`), devices kept in order (the `_mm` models draw each device's mismatch
in instantiation order: order `5d`, devices shuffled, is another chip).  Passives are first
sorted by kind, value and net base names, so a seed gives the same order from any build
(checked on two builds of srampuf_1 and hdrtg_1).  `ACMIRA_PEX_PERMUTE=<seed>[s]` makes
benchlib.pex_path, fresh.hs_pex and arbsim.pex read copies written to build/permute/.

## Orders tried (fresh power-up deck: `fresh.py --chips 1 --bits 4 --cycles 100`)

| options | orders | aborted | note |
|---|---|---|---|
| default (before) | 25 (canonical, 1..12, 1s..12s) | 13 | "Timestep too small", step 2.5e-23 s, at an EN fall 134..224 ns; trouble with node vbank#, vclr# or vload#branch; the canonical order of this build among them |
| `abstol=1e-10` | 42 (10 failing and 2 completing of the above, 13..27, 13s..27s) | 0 | 64.82 fJ/bit/cycle, bits 1111, clear 0.32 ns, settle 0.68 ns on every order |
| `abstol=3e-11` | 10 failing orders | 1 (7) | |
| `abstol=1e-11` | 10 failing orders | 4 | |
| `reltol=1e-4` | 10 failing + 2 | 0 | energy 63.36 fJ (-2.3 %): moves the figures; run time the same |
| `klu` | 10 failing + 2 | 3 (one of them completes with the default) | |
| `pivrel=0.1` | 10 failing + 2 | 7 | |
| `itl4=100` | 10 failing + 2 | 10 | more Newton iterations do not help |
| `method=gear`, `xmu=0.49`; `rshunt=1e12` | 7 (6 failing, 1 completing) | 7; 2 | first permutation version (devices shuffled too) |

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

Effect (this build, against cells/*/figures.tsv and mc reports made with the default):
fresh_energy 40.54 fJ (+0.0 %); cycle energies trng_1, arbsw_2, ropuf_1, hdrtg_1, hdrtg_2
+-0.0 %; arb energies +-0.0 % (hdrtg_2 +0.1 %); skews, offset proof, header figures PASS;
build/stability.result 40 PASS (references equal make mc's and the full run bit for bit);
`make mc` srampuf_1 32 x 32: bits, ones 0.570, HD 0.496, cell energy 13.93 fJ, readout
1088/1225 ps as committed; cspuf_1 32 x 32 report identical; macro offset proof PASS.
Run time: fresh 100-readout deck 29 s median over 42 orders, as the default's (28-30 s).  build/store/fresh.result, whose
100-readout run aborted at 149 ns on this build's own order with the default, passes.

## Test (make test: build/permute.result, stage puf_benches)

scripts/store/permute_test.py runs the fresh deck (4 bits, 40 readouts), the mc deck
(srampuf_1, 8 chips x 8 bits) and stability.py's test point (tt, -40 C, 1.62 V; srampuf_1
and cspuf_1, 8 x 8) on the canonical order and orders 4, 18, 24s (each aborts the fresh
deck with the default; see the re-scan below): all complete, the same bits, figures within
3 %.  Noise is off: ngspice-45's trnoise cannot be seeded (TOOLCHAIN.md), so noisy runs
differ on any order.  Damaged cases, each caught: order 4 with the default options (aborts
at 149 ns; caught only as an abort, not by any other failure); order 5d (devices shuffled:
64 bits differ); the fresh figures x 1.031 (FAIL) and x 1.029 (PASS).  The short mc and
stability decks complete and agree on orders 0, 4, 18, 24s with the default as well.  Cost:
18 bench runs, 166-168 CPU-s (84-88 s wall on 2 cores).  Not in the test: the arbiter/ropuf decks.

## Orders re-found after issue 23 (inv_1, inv_2 redrawn)

The fresh deck's EN and CLR drivers are acmira__inv_1 and acmira__inv_2; their redraw
changed the parasitic netlists, and the orders chosen in issue 22 (7, 12s, 3s) ran to the
end with the default, so the damaged case was no longer caught.  Scan with the default
(`ACMIRA_BENCH_OPTIONS=''`), permute_test's fresh deck (`--chips 1 --bits 4 --cycles 40`),
orders 1..30 then 1s..30s, 2 at a time (`scripts/store/permute_scan.py`):

| orders | aborted ("Timestep too small", step 2.5e-23 s, trouble with node vclr#branch) |
|---|---|
| 0 (canonical) | none |
| 1..30 | 4 and 18 at 149 ns, 24 at 194 ns (EN falls of readouts 30 and 39) |
| 1s..30s | 4s at 149 ns, 24s at 194 ns |

5 of 60 seeded orders abort (issue 22, on the earlier drivers: 13 of 25, 100 readouts).
The 55 that complete all give bits 1010, 69.48 fJ, clear 0.32 ns, settle 0.64 ns.  An `s`
order has the line order of its plain seed (the swaps draw after the shuffles), and the
swaps changed no outcome here except at 18 (18s completes).  With `abstol=1e-10` orders 0,
4, 18, 24, 4s, 24s complete with those same bits and figures.  Chosen: 4, 18 (149 ns) and
24s (194 ns, terminals swapped); the damaged case runs 4.
