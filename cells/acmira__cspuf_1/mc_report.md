# acmira__cspuf_1 Monte Carlo summary

Made by `scripts/store/mc.py --cell cspuf` (`make mc`): tt_mm, 25 C, VDD 1.80 V, parasitic netlist
(build/cells/acmira__cspuf_1/acmira__cspuf_1.pex.spice), 32 chips (setseed 1..32 + reset in one
ngspice process), each a bank of 32 cells sharing EN and VBN (one diode nfet W 0.42 L 0.15 fed by
4000 nA; VBN 0.782 V); EN high 2..22 ns, bit = Y at EN fall; 1 fF on every Y.

| figure | value |
|---|---|
| ones ratio (all 1024 bits) | 0.493 |
| ones ratio per chip: mean / sd / min / max | 0.493 / 0.103 / 0.219 / 0.688 |
| inter-chip Hamming distance (496 pairs): mean / sd | 0.498 / 0.088 |
| inter-chip HD min / max | 0.250 / 0.750 |
| same seed -> same bits (seeds 1, 2 redrawn) | yes |
| invalid readouts | 1 |
| energy per evaluation (VPWR+VPB one cycle, + IREF x VDD x cycle / 32) | 141.99 fJ |
| energy per evaluation min / max | 83.61 / 346.50 fJ |
| resolve time (EN rise to Y valid): mean / max | 7.69 / 20.00 ns |

Chip 1 bits (Y, bit 0 first): `10000101011000111111011001010100`
Chip 2 bits: `00101101011010000000111001111001`

Run time: 502 s (ngspice 501 s) on this machine.
