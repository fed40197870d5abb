"""The simulator options every bench deck carries (issue 22; reports/convergence.md).

    from acmira.benchopts import BENCH_OPTIONS     # one '.option ...' line

Put into the decks of scripts/store (fresh, mc, trng, cycle_energy, offset,
hence scripts/stability) through benchlib, and of scripts/arb through
arbsim.header.

.option abstol=1e-10   (ngspice default 1e-12 A)
    The parasitic netlists hold sub-ohm resistors (0.06 ohm in acmira__hdrtg_1,
    0.12 ohm in acmira__srampuf_1: 8-16 S) on the supply nets fed by the ideal
    sources.  The Newton test of a source's branch current asks |delta i| <
    reltol |i| + abstol; the round-off of that current (about eps x 16 S x
    1.8 V x the pivot growth, which depends on the node order) reached the
    default 1e-12 A, so with 14 of 25 node orders of the fresh power-up deck
    the step was cut down to 2.5e-23 s and the run aborted ("Timestep too
    small ... vbank#branch / vclr#branch / vload#branch") at an EN fall
    (134-224 ns).  With 1e-10 A every order tried completed (3e-11: 2 of 10
    failing orders still abort, 1e-11: 4 of 10).  The figures did not move:
    the completed runs give the same bits and energies to 4 digits with
    either value (100 pA is 1e-5 of the bank's mean supply current and
    0.9 aJ over a 5 ns cycle at 1.8 V).  Not chosen: method=gear (every
    order aborted), itl4=100, pivrel=0.1, rshunt=1e12, klu (some orders
    still abort), reltol=1e-4 (completes, but 2.3 % lower energy and 1.2x
    run time: a change of the figures, not of the convergence).

ACMIRA_BENCH_OPTIONS in the environment replaces the line (experiments, and
the permutation test's damaged case: '' = the options before issue 22).
"""
import os

BENCH_OPTIONS = os.environ.get('ACMIRA_BENCH_OPTIONS', '.option abstol=1e-10')
