# Blocks report (issue 8)

Measured on this machine (2 cores used by `make -C block test`), OpenROAD 26Q2,
OpenSTA 3.1.0, KLayout 0.30.8, Magic 8.3.629, Netgen 1.5.321, Yosys 0.69.
**Liberty: stand-in** `build/block/tmplib` (`block/tmplib.sh`: inv/buf
characterised by `char/characterize.tcl` from the cells' extracted netlists,
tt 25 C 1.80 V and ss 100 C 1.60 V) because `lib/acmira__*.lib` did not exist
yet; the test target reads `lib/` and must be re-run when it lands.

| | pufbank | mixbank |
|---|---|---|
| content | 8 × (inv_1, inv_2, inv_4, buf_2), tiehi_1, tielo_1, 2 × decap_4, 2 × decap_8 | 4 × (inv_1..buf_2), decap_4/8, tiehi_1 + 15 hs cells (xor2, xnor2, nand2, o21ai) from yosys |
| die | 49.44 × 46.62 um = 2304.9 um² | 41.76 × 46.62 um = 1946.9 um² |
| core | 39.84 × 33.30 um (10 rows) | 32.16 × 33.30 um (10 rows, every row mixed hs/acmira but the top) |
| instances (taps) / fillers | 50 (12 acmira__tap_1) / 139 acmira__fill_* | 46 (12) / 123 |
| utilisation (cells incl. taps / core) | 19.5 % | 25.8 % |
| signal wire length (detailed route) | 357 um | 413 um |
| detailed-route violations | 0 | 0 |
| worst slack tt max / min (2 ns virtual clock, SPEF) | 1.3605 / 0.6321 ns | 0.8151 / 0.4816 ns |
| worst slack ss max / min | 1.2748 / 0.7115 ns | 0.7301 / 0.4884 ns (ours ss_100C + hs tt_100C: no hs ss Liberty installed) |
| untimed cell output pins / STA warnings | 0 / 0 | 0 / 0 |
| Magic drc(full) on merged GDS | 0 | 0 |
| KLayout deck (feol beol offgrid) | 0 | **12** (nsdm.1 6, psdm.1 6: hs/acmira implant step between rows, see README) |
| netgen LVS | Circuits match uniquely | Circuits match uniquely |
| faults caught (sliver: Magic, KLayout, LVS; via cut: LVS; Liberty arc removed: STA) | all | all |
| run time (whole block, incl. faults) | 12.4 s | 18.7 s |

`make -C block test` wall time: 18.7 s (blocks in parallel).
Step times (pufbank / mixbank, s, both blocks running at once): synth – / 0.8,
pnr 0.7 / 2.2, STA (2 corners + negative) 0.2 / 3.3, merge 0.2 / 0.3, hs
extraction – / 0.5, sign-off (Magic DRC + extraction, KLayout, LVS) 3.6 / 3.6,
faults (2 damaged copies, full sign-off each) 7.7 / 8.0.

Placement uses one site of padding between cells (PAD=1): with PAD=0 the
merged pufbank GDS has 50 KLayout errors (nsdm.1 24, psdm.1 24, npc.2 2)
because the cells' implants/NPC stop short of their edges (README).
