# acmira__srampuf_1 Monte Carlo summary

Made by `scripts/store/mc.py --cell srampuf` (`make mc`): tt_mm, 25 C, VDD 1.80 V, parasitic netlist
(build/cells/acmira__srampuf_1/acmira__srampuf_1.pex.spice), 32 chips (setseed 1..32 + reset in one
ngspice process), each a bank of 32 cells sharing VSW ramped 0 -> VDD in 1 ns; 1 fF on every Y.

| figure | value |
|---|---|
| ones ratio (all 1024 bits) | 0.523 |
| ones ratio per chip: mean / sd / min / max | 0.523 / 0.086 / 0.375 / 0.719 |
| inter-chip Hamming distance (496 pairs): mean / sd | 0.503 / 0.091 |
| inter-chip HD min / max | 0.250 / 0.812 |
| same seed -> same bits (seeds 1, 2 redrawn) | yes |
| invalid readouts | 0 |
| energy per readout bit, cell (VPWR + VDD x VSW charge, ramp start to last valid Y) | 16.07 fJ |
| same, VSW energy as drawn from the ideal ramp (integral v*i) | 12.99 fJ |
| header switch overhead per bit (21.7 fJ per EN cycle / 32 bits, assumed) | 0.68 fJ |
| **energy per readout bit incl. header** | **16.75 fJ** |
| readout time (ramp start to last valid Y): mean / max | 1199 / 1325 ps |

Chip 1 bits (Y, bit 0 first): `11000110111011101111100111111101`
Chip 2 bits: `11010011100001000010010100010111`

Run time: 103 s (ngspice 103 s) on this machine.
## Layout bias: fixed (was 0.693)

| layout | ones ratio (32 x 32) | inter-chip HD mean |
|---|---|---|
| before: li rows A (gate A -> QB) and B (gate B -> Q) at two heights | 0.693 | 0.429 |
| now: row B on met1, leaving the Q column at row A's height | 0.523 | 0.503 |

The cross-coupling rows tapped their drain columns at different heights,
and the column's li and contact resistance carries the crowbar current
while the pair powers up, so the two gates saw different points of the
p-drain -> n-drain divider.  Row B is now met1 (mcon on the Q column at
the height where row A joins the QB column, mcon on gate pad B); both
gates tap their columns at the same height.  The cell outline, the pins
and every device are unchanged; met1 over the middle band now appears as
an OBS (x 1.865..3.025, tracks 3 and 4).

What is still not mirrored: the two gate pads stay at the heights of rows
A and B (the crossing), and row B's met1 adds about 0.1 fF to Q.  A variant
with both pads on one row (row A's li rising to row B, met1 from the Q
column at row B's height) was tried and gave 0.383 on 8 chips x 32 bits: the
sensitivity to tens of ohms in the extracted networks is high, and that
variant is not used.  Same seed set, 8 chips: C-only of the old layout
0.50; the present layout with the gate-branch R shorted 0.47, with the
column R shorted 0.54.

## Energy per readout bit

The cell's own energy is counted as a header would deliver it: VPWR energy
plus VDD x the charge through VSW (16.07 fJ); the ideal VSW ramp of the
bench hands back part of that (12.99 fJ as integral of v*i).  The header
switch's own overhead is taken from cells/acmira__hdrtg_1/README.md (21.7
fJ per EN on/off cycle, tt, VSW unloaded; that cell is being reworked by
another helper), shared by the 32-bit bank: 0.68 fJ per bit.  The header's
Ron (about 1.5 kohm) is not in this bench: it slows the VSW ramp, not the
charge the bank draws.  Total 16.75 fJ per bit, bound 39 fJ
(store/mc/energy_per_bit).
