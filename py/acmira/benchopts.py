"""The simulator options every bench deck carries (issue 22; reports/convergence.md).

    from acmira.benchopts import BENCH_OPTIONS     # one '.option ...' line

Put into the decks of scripts/store (fresh, mc, trng, cycle_energy, offset,
hence scripts/stability) through benchlib, and of scripts/arb through
arbsim.header.

.option abstol=1e-10   (ngspice default 1e-12 A)
    With the default, 13 of 25 node orders of the fresh power-up deck
    (scripts/store/fresh.py, 100 readouts) aborted at an EN fall (134-224
    ns): the step was cut to 2.5e-23 s, "Timestep too small ... trouble with
    node vbank#branch" (or vclr#, vload#: the ideal sources' branch
    currents).  More Newton iterations (itl4=100) change nothing; a larger
    abstol does: 1e-11 A still aborts 4 of 10 of those orders, 3e-11 A 1 of
    10, 1e-10 A none of 42 orders.  This fits a round-off floor on those
    currents: the extracted supply nets hold sub-ohm resistors (0.06 ohm in
    acmira__hdrtg_1, 0.12 ohm in acmira__srampuf_1: 8-16 S), so the Newton
    test |delta i| < reltol |i| + abstol of a source's branch current meets
    eps x 16 S x 1.8 V (6e-15 A) times the pivot growth, which depends on
    the node order.  abstol is also the floor of the truncation-error
    tolerance on capacitor currents.  100 pA is 1e-5 of the bank's mean
    supply current (7 uA) and 0.9 aJ over a 5 ns cycle at 1.8 V: every
    completed run gives the same bits and the same energies to 4 digits
    with either value, and the run time is the same.
    Not chosen: method=gear (7 of 7 orders abort, one that completes with
    trap among them); itl4=100, pivrel=0.1, klu: 10, 7 and 3 of 12 orders
    abort (10 that abort with the default, 2 that complete); rshunt=1e12
    (2 of 7);
    reltol=1e-4 (completes, but moves the energy by -2.3 %: a change of the
    figures, not of the convergence).

ACMIRA_BENCH_OPTIONS in the environment replaces the line (experiments, and
the permutation test's damaged case: '' = the options before issue 22).
"""
import os

BENCH_OPTIONS = os.environ.get('ACMIRA_BENCH_OPTIONS', '.option abstol=1e-10')
