# acmira__srampuf_1 Monte Carlo summary

Made by `scripts/store/mc.py` (`make mc`): tt_mm, 25 C, VDD 1.80 V, parasitic netlist
(build/cells/acmira__srampuf_1/acmira__srampuf_1.pex.spice), 32 chips (setseed 1..32 + reset in one
ngspice process), each a bank of 32 cells sharing VSW ramped 0 -> VDD in 1 ns; 1 fF on every Y.

| figure | value |
|---|---|
| ones ratio (all 1024 bits) | 0.693 |
| ones ratio per chip: mean / sd / min / max | 0.693 / 0.076 / 0.531 / 0.875 |
| inter-chip Hamming distance (496 pairs): mean / sd | 0.429 / 0.087 |
| inter-chip HD min / max | 0.188 / 0.688 |
| same seed -> same bits (seeds 1, 2 redrawn) | yes |
| invalid readouts | 0 |
| energy per readout bit (VSW+VPWR, ramp start to last valid Y) | 12.68 fJ |
| readout time (ramp start to last valid Y): mean / max | 1184 / 1495 ps |

Chip 1 bits (Y, bit 0 first): `11111111111011101111110111111101`
Chip 2 bits: `11010011110001110111010101011111`

Run time: 148 s (ngspice 148 s) on this machine.
## Status: ones-ratio bound FAILS (systematic bias, open)

The ones ratio 0.69 is outside the 0.40..0.60 bound, so the
`store/mc/ones_ratio` check fails, and the bound stays where it is.
Where the bias comes from, as far as we know:

- The hand CDL and the C-only LVS netlist give 0.54 and 0.50 (4 chips x 32
  bits, same seeds).
- The R+C parasitic netlist gives 0.75 on the same 4 chips. With every C
  removed it still gives 0.78.
- Shorting just the R networks of Q and QB brings it back to 0.54.

So the bias comes from the Q/QB wiring resistance as extracted. The most
likely cause is that the cross-coupling rows tap their columns at different
heights: row A (gate A to QB) is near the n drains, and row B (gate B to Q)
is near the p drains. The power-up crowbar current through each column
then sets the two gates at different points of the column's divider. This
is the one non-mirrored part of the layout. The proposed fix is to make
both cross-couplings on met1, with mcons at the same column height.
