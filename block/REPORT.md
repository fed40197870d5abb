# Blocks report (issue 8)

Measured on this machine (2 cores used by `make -C block test`), OpenROAD 26Q2,
OpenSTA 3.1.0, KLayout 0.30.8, Magic 8.3.629, Netgen 1.5.321, Yosys 0.69.
Liberty: the committed `lib/acmira__tt_025C_1v80.lib` and
`lib/acmira__ss_100C_1v80.lib` (every row cell, including the PUF cells:
arbsw/arblatch/ropuf with arcs, srampuf/cspuf/trng as `blackbox` cells
without function or arcs, hdrtg_1/2 as coarse-grain switch cells).

| | pufbank | mixbank |
|---|---|---|
| content | 8 × (inv_1, inv_2, inv_4, buf_2), tiehi_1, tielo_1, 2 × decap_4, 2 × decap_8; arbiter arbsw_1, arbsw_2, arbsw_1, arbsw_2 → arblatch_1; ropuf_1 ring pair (2 × ropuf_1 + 4 × inv_1); hdrtg_1 + hdrtg_2 → 3 × srampuf_1 (VSW signal nets); cspuf_1; trng_1; 9 read/response buf_2 | 4 × (inv_1..buf_2), decap_4/8, tiehi_1 + 15 hs cells (xor2, xnor2, nand2, o21ai) from yosys |
| die | 57.60 × 53.28 um = 3068.9 um² | 41.76 × 46.62 um = 1946.9 um² |
| core | 48.00 × 39.96 um (12 rows) | 32.16 × 33.30 um (10 rows, every row mixed hs/acmira but the top) |
| instances (taps) / fillers | 86 (21 acmira__tap_1) / 170 acmira__fill_* | 46 (12) / 97 |
| utilisation (cells incl. taps / core) | 30.3 % | 25.8 % |
| signal wire length (detailed route) | 1035 um | 352 um |
| detailed-route violations | 0 | 0 |
| worst slack tt max / min (2 ns virtual clock, SPEF) | 0.9540 / 0.4802 ns | 0.8171 / 0.4812 ns |
| worst slack ss max / min | 0.8456 / 0.4970 ns | 0.7871 / 0.4880 ns (ours ss_100C + hs tt_100C: no hs ss Liberty installed) |
| timed output ports | 17 of 19 (hi/lo are tie outputs) | 5 |
| untimed cell output pins / STA warnings | 0 / 0 | 0 / 0 |
| no-arc response pins (blackbox, timed as read-path startpoints) | 5 (u_sram_0..2/Y, u_cs_0/Y, u_trng_0/Y) | 0 |
| arcs cut on purpose | 2 (ropuf A→Y, ring feedback) | 0 |
| Magic drc(full) on merged GDS | 0 | 0 |
| KLayout deck (feol beol offgrid) | 0 | 0 |
| netgen LVS | Circuits match uniquely | Circuits match uniquely |
| faults caught (sliver: Magic, KLayout, LVS; via cut: LVS; Liberty arc removed: STA; VSW pin moved to the other header's net in the reference: LVS) | all | all (no VSW) |
| run time (whole block, incl. faults) | 23.0 s | 23.4 s |

`make -C block test` wall time: 23.5 s (blocks in parallel), 31 passed, 0 failed.
Step times (pufbank / mixbank, s, both blocks running at once): synth – / 1.0,
pnr 5.5 / 3.1, STA (2 corners + negative) 0.3 / 4.0, merge 0.3 / 0.3, hs
extraction – / 0.6, sign-off (Magic DRC + extraction, KLayout, LVS) 5.0 / 4.8,
faults (2 damaged copies, full sign-off each; pufbank + VSW reference LVS)
11.6 / 9.5.

## Modelling choices seen by STA

* **Responses without arcs.** srampuf_1, cspuf_1 and trng_1 outputs are not
  functions of their inputs; their Liberty has no `function` and no timing
  arcs.  `block/sta.tcl` finds every cell output pin with no incoming timing
  edge (tie cells excepted), lists it (`NOARC_PINS`) and gives it the ports'
  input delay (0.2 ns on the virtual clock), so the read path response →
  buf_2 → port is timed and no pin is left untimed.  When a response becomes
  valid is the cell's own figure (cells/*/README.md), not STA's.  The count
  is checked against `NOARC=5` in `tests/cases/block/pufbank.cfg`.
* **Ring oscillator.** The ropuf ring is a combinational loop; the cfg cuts
  it at ropuf A→Y (`DISABLE_ARCS`), so ro_en → ropuf → inv → inv → buf → ro[k]
  is timed.  The ring's period is not an STA figure.
* **Header switch.** In the Liberty, hdrtg VSW is a coarse-grain switch
  pg_pin; STA sees no driver on `vsw_a`/`vsw_b` and the srampuf VSW inputs
  have no arcs, so nothing there is timed (consistently, no warning).

## VSW (header → SRAM PUF)

VSW reaches the bank as two **signal nets** declared in `pufbank.v`
(`vsw_a`: hdrtg_1 → u_sram_0; `vsw_b`: hdrtg_2 → u_sram_1, u_sram_2), routed
by the detailed router with default width (the LEF VSW pins are USE SIGNAL).
LVS proves both connections, and a reference with u_sram_0 moved to `vsw_b`
must fail LVS (it does).  Only the srampuf latch is on VSW (its read inverter
is on VPWR).  Not done: a switched row region / power domain with its own
rails, wide routing sized for the load current, IR drop on VSW (README plan).

Placement padding: PAD=0 (run_block.sh default); the merged GDS of both
blocks is clean in both DRC engines without padding.
