# acmira__cspuf_1 Monte Carlo summary

Made by `scripts/store/mc.py --cell cspuf` (`make mc`): tt_mm, 25 C, VDD 1.80 V, parasitic netlist
(build/cells/acmira__cspuf_1/acmira__cspuf_1.pex.spice), 32 chips (setseed 1..32 + reset in one
ngspice process), each a bank of 32 cells sharing EN and VBN (one diode nfet W 0.42 L 4 fed by
1000 nA; VBN 0.846 V); EN high 2..22 ns, bit = Y at EN fall; 1 fF on every Y.

| figure | value |
|---|---|
| ones ratio (all 1024 bits) | 0.490 |
| ones ratio per chip: mean / sd / min / max | 0.490 / 0.098 / 0.344 / 0.719 |
| inter-chip Hamming distance (496 pairs): mean / sd | 0.509 / 0.088 |
| inter-chip HD min / max | 0.281 / 0.781 |
| same seed -> same bits (seeds 1, 2 redrawn) | yes |
| invalid readouts | 0 |
| energy per evaluation (VPWR+VPB one cycle, + IREF x VDD x cycle / 32) | 36.50 fJ |
| energy per evaluation min / max | 35.17 / 38.40 fJ |
| resolve time (EN rise to Y valid): mean / max | 0.91 / 1.56 ns |

Chip 1 bits (Y, bit 0 first): `11011111001000101000100000100001`
Chip 2 bits: `10111111011000111000000110001111`

Run time: 4259 s (ngspice 4258 s) on this machine.
