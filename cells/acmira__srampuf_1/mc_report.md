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

Run time: 484 s (ngspice 484 s) on this machine.
