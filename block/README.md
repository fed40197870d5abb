# block/ — banks of Acmira cells, placed, routed and signed off

| file | what |
|---|---|
| `pufbank.v` | structural bank: every row cell at every drive (8 lanes inv_1→inv_2→inv_4→buf_2, tiehi, tielo, decap_4/8; arbiter chain arbsw_1/arbsw_2 ×2 → arblatch_1; ropuf ring pair; hdrtg_1/hdrtg_2 → srampuf_1 ×3 over VSW signal nets; cspuf_1; trng_1; the hard macro `acmira__arbpuf64` (challenge `pc[63:0]`, `puf_trig`, `puf_en` from ports, Q/QN → buf_2 → `r_puf`/`r_pufn`); responses buffered to ports); taps and fillers come from the flow |
| `mixbank.v`, `synth.tcl` | RTL mixing our cells with logic that yosys maps to `sky130_fd_sc_hs` (hs tt Liberty); tie constant → `acmira__tiehi_1` |
| `pnr.tcl` | plain OpenROAD: floorplan on site `unit`, hard macros placed fixed (cfg `MACRO_PLACE`, halo `MACRO_HALO`: placement blockage, rows cut by `tapcell -halo_width_x/y`), platform tracks and pins, `tapcell -distance 14` with `acmira__tap_1`, global connect, platform-like PDN (met1 followpins 0.48, met4/met5 straps; the macro's met2 VPWR/VGND pins tied to the met4 stripes by met3 straps, below), `set_dont_touch` on every cell, placement, global/detailed route (met1–met5), `filler_placement` with `acmira__fill_*`, DEF/ODB/Verilog (+ power pins), OpenRCX SPEF |
| `pnr_common.tcl` | procs shared by `pnr.tcl` and `macro/pnr.tcl`: design load (`pnr_load`), tracks + pins (`pnr_tracks_pins`), routing (`pnr_route`), fill (`pnr_fill`), outputs incl. SPEF and the macro's abstract LEF (`pnr_outputs`), figures (`pnr_figures`; hard macros counted apart) |
| `sta.tcl` | OpenSTA, one corner per run, SPEF, virtual clock 2 ns; reports worst slack, the count of timed outputs and of untimed cell output pins; output pins with no arc by design (blackbox PUF/TRNG responses) are listed (`NOARC_PINS`, count checked against the cfg `NOARC`) and timed as read-path startpoints; arcs cut on purpose (ring-oscillator feedback, cfg `DISABLE_ARCS`) are reported |
| `merge_gds.py` | KLayout: DEF + tech LEF + cell LEFs (+ macro LEF) through `sky130A.map` (not the platform .lyt), abstracts replaced by the cells' GDS and by a hard macro's own merged GDS (`build/macro/acmira__arbpuf64.gds`, with the cells and vias it places: a cell of the same name with other content is refused); checks no empty cell and routing on met1/met2 (+vias), no stray layers |
| `magic_signoff.tcl` | Magic: drc(full) on a flattened copy, `extract no all` hierarchical extraction |
| `lvs.sh` | netgen: extracted block vs routed Verilog with power pins + cell subckts (+ a hard macro's routed Verilog with power pins as its subckt, a `.v` reference); refuses to run if a cell of the block or of the macro has no subckt (netgen would black-box it) |
| `hs_extract.tcl` | reference subckts of the used hs cells, extracted by Magic from the kit GDS (no hs SPICE installed) |
| `damage.py` | damaged GDS copies: met1 sliver to a rail (DRC + short), li1–met1 pin via removed (open), the macro's met3 VPWR strap removed (`macro_strap`, cfg `MACRO_FAULTS`: LVS) |
| `drop_arc.py` | Liberty copy without buf_2's arcs: the STA check must see untimed pins |
| `run_block.sh` | one block end to end, PASS/FAIL lines; config `tests/cases/block/<name>.cfg` (or `CFG=<path>`), faults `tests/cases/block/faults.txt`; cfg keys beyond the blocks': `PNR` (P&R script, default `block/pnr.tcl`), `CLK_PERIOD` (STA virtual clock, default 2 ns), `ARC_CELL` (cell whose arcs the negative STA check drops, default buf_2), `LEF_COMMITTED`/`LEF_INTERNAL` (macro abstract LEF check), `VSW_FAULT_INST` (switched-supply LVS fault); used by `tests/cases/macro/arbpuf64.cfg` (macro/README.md).  Hard-macro keys (pufbank): `MACRO_LEF`, `MACRO_LIB_TT`/`MACRO_LIB_SS` (read by P&R and STA), `MACRO_GDS`/`MACRO_REF` (the macro flow's signed-off GDS and routed Verilog with power pins, copied to `build/macro/` by `make build/macro/pnr.result`), `MACRO_PLACE`, `MACRO_HALO`, `MACRO_STRAP`, `MACRO_VSW_FAULT_INST` (LVS of the block must fail with that macro stage's VPWR moved off VSW in the macro's reference), `MACRO_FAULTS` (extra damaged copies) |

`make -C block test` (LIBDIR=lib by default; pufbank needs the macro built first: `make build/macro/pnr.result`, which `make build/block.result` does). Outputs in `build/block/<name>/` and `build/macro/` (never committed).

## Hard macro acmira__arbpuf64 in pufbank

* **Floorplan.** Core 67.20 × 73.26 um (140 sites × 22 rows).  The macro
  (61.44 × 39.96 um, 12 row heights) sits FIRM at the top of the core,
  2.88 um (6 sites) from the core's left edge, on the row grid (y = core +
  10 rows), orientation R0: its C[63:0] pins (met2, its top edge) face the
  die's top edge, where `place_pins` (run after the macro is placed) puts
  `pc[63:0]`; EN/TRIG/Q/QN (its bottom edge) face the row cells.  Halo 2.88
  um left/right, 3.33 um (one row) below, none above (core edge): a hard
  placement blockage over macro + halo, and `tapcell -halo_width_x 2.88
  -halo_width_y 3.33` cuts the rows under it (rows 0–8 remain, 140 sites
  each).
* **Power.** The macro's VPWR (×2) and VGND (×3) pins are vertical met2
  stripes (macro y 3.09–36.87); its met3 obstruction covers almost all of
  them and its met4 obstruction part of them.  pdngen's macro grid refuses
  such pins (PDN-0006, "blocked by obstructions on met3, met4"), so
  `pnr.tcl` draws the connection after pdngen: one met3 strap per net,
  0.8 um tall, across the full macro width at macro y 4.0 (VGND) and 5.8
  (VPWR), where the macro's LEF has no met3 at all (the script stops when a
  strap comes within 0.3 um of a met3 obstruction); two M2M3_PR cuts on every
  pin of the net (5 pins), three M3M4_PR vias where a block met4 stripe of
  the same net crosses the strap (2 per net).  The block's met4 stripes over
  the macro are cut by pdngen where the macro has met4 obstruction; met5
  crosses it (the macro has no met5).  LVS proves the connection: a copy
  with the VPWR strap removed must fail (`fault_macro_strap_lvs`).
* **GDS.** `merge_gds.py` takes the macro's own merged GDS
  (`build/macro/acmira__arbpuf64.gds`, written by the macro flow and copied
  only when every macro check passed) in place of its abstract; the cells
  and via cells it brings must equal the block's (checked; a damaged copy
  of the macro GDS with one cell changed must be refused:
  `fault_merge_cell_conflict`).
* **LVS.** Magic extracts the macro as a subcircuit of the block; the
  reference for it is the macro's routed Verilog with power pins
  (`build/macro/acmira__arbpuf64.pwr.v`, cells from the CDLs), so netgen
  compares the macro's 64 stages, latch and 2 headers with the internal
  VSW net (the VPWR and VPB pins of the 64 stages, the latch and the
  SW-row taps, the 2 header VSW pins), then the block with the macro as
  one device.  A reference with stage `u_st_0`'s VPWR moved from VSW to VPWR
  must fail (`fault_macro_vsw_lvs`).
* **STA.** The macro's Liberty (`macro/acmira__arbpuf64__{tt_025C,ss_100C}_1v80.lib`)
  is read at tt and ss; Q/QN have no arcs (as the other PUF responses), so
  they are `NOARC` pins (7 now) and the read paths Q → buf_2 → `r_puf`,
  QN → buf_2 → `r_pufn` are timed (`TIMED` 24 with the lanes y[7:0] and x[3:0]).  The challenge, TRIG and EN
  inputs end at the macro pins (no setup/hold in its Liberty: the race is
  the macro's own figure, macro/README.md).

## Placement padding (PAD, default 1 site)

The cells' own GDS stop NSDM/PSDM 0.01 um inside the left edge and up to
0.17 um inside the right edge, and some put NPC 0.055 um from an edge. Two of
our cells abutted in a merged GDS therefore leave implant gaps of 0.01–0.18 um
(nsdm/psdm spacing 0.38) and NPC gaps of 0.11 um: with PAD=0 the KLayout deck
reports 50 errors on pufbank (nsdm.1 24, psdm.1 24, npc.2 2). The repo's
abutment array is clean only because Magic's hierarchical GDS writer adds
patch shapes in the parent cell (the array's top cell has 154 NSDM shapes of
its own); a DEF merge has no such step. One empty site (filled with
`acmira__fill_1`, no implant) between cells makes the gaps >= 0.5 um. PAD=0
is the goal once the cells draw implants to their edges.

Vertically the padding cannot help: the hs cells draw NSDM from y=-0.19 to
1.66 and PSDM from 1.66 to 3.52 (0.19 um past the rail lines), ours NSDM
0.195–1.145 and PSDM 1.815–3.135. An hs cell in the row next to one of ours
leaves a 0.005 um implant step: mixbank gets 12 KLayout errors (nsdm.1 6,
psdm.1 6). Fix in the cells: implants full width, reaching y=-0.19 / 3.52 like
hs (then PAD=0 works as well).

## PUF cells in pufbank (as built)

* arbiter: `a[0]` launches both paths of arbsw_1 → arbsw_2 → arbsw_1 →
  arbsw_2 (challenge `c[3:0]`) → arblatch_1; Q/QN → buf_2 → `r_arb`/`r_arbn`.
* ring-oscillator pair: ropuf_1 (EN = `ro_en`) → inv_1 → inv_1 → back to A;
  the last inverter → buf_2 → `ro[k]`.  STA cuts the loop at ropuf A→Y
  (`DISABLE_ARCS` in the cfg): ro_en → … → ro[k] is timed, the ring period
  is not an STA figure.
* srampuf_1 ×3, cspuf_1, trng_1: their Liberty has no function and no arcs
  (char kind `blackbox`); `sta.tcl` starts the read path at each response pin
  with the ports' 0.2 ns input delay (`NOARC_PINS`, expected `NOARC=7`
  with the macro's Q and QN).
* arbiter-PUF macro `u_puf` (acmira__arbpuf64, above): `pc[63:0]`,
  `puf_trig`, `puf_en` → C, TRIG, EN; Q/QN → buf_2 → `r_puf`/`r_pufn`.
* header switches: hdrtg_1 (EN = `sram_en`) → net `vsw_a` → srampuf `u_sram_0`;
  hdrtg_2 → `vsw_b` → `u_sram_1`, `u_sram_2`.  VSW is a **signal net** here:
  the LEF pins are USE SIGNAL, the router draws it with default width, LVS
  proves the connection (hdrtg VSW and srampuf VSW pins on one net).  In the
  Liberty VSW of hdrtg is a coarse-grain switch pg_pin (internal_power), so
  STA sees no driver on `vsw_*` and the srampuf VSW inputs are unconstrained
  (no arcs there anyway).  Only the srampuf latch is on VSW (its read
  inverter is on VPWR), so the shared-row problem below does not arise.
  Not done (future work): the switched row region below, wide/NDR routing of
  VSW sized for the load current, an IR-drop check of the VSW net.

## Slotting in the PUF cells

A new cell is picked up by `cover` as soon as it is in `lef/acmira.lef`: the
test fails until `pufbank.v` instances it. Add a section per cell family with
ports for its inputs (challenge/enable) and outputs (response), so every pin
is on a routed net that STA and LVS see:
* arbiter: `a[0]` launch → chain of `arbsw_1`/`arbsw_2` (challenge bits from
  a new input `c[]`) → `arblatch_1` → output `r_arb`;
* `ropuf_1`, `srampuf_1`, `cspuf_1`, `trng_1`: enable/challenge from inputs,
  response to outputs;
* Liberty: cells without a combinational function (latch, oscillator, TRNG)
  need their arcs/`sequential` groups in lib/ so that the untimed-pin check
  stays at 0, or are listed as tie-like (no arc) cells in `sta.tcl` with a
  reason.

## Switched rail (hdrtg_1/2, output VSW) — plan for a real domain (future work)

Chosen: **a switched row region**, not a wide signal net.
* Floorplan: a `create_voltage_domain SW -area {...}` region whose rows get
  their own followpin met1 rails `VSW`/`VGND`; `set_voltage_domain -name SW
  -power VPWR -ground VGND -switched_power VSW` plus
  `define_power_switch_cell -name acmira__hdrtg_1 -control <EN> -power_switchable VSW -power VPWR -ground VGND`
  and `add_pdn_stripe` in the SW grid; pdngen then places the header cells
  along the region's rows and ties VSW to the rails of that region only.
* Cells inside the region connect VPWR→VSW (`add_global_connection -net VSW
  -region`), VPB stays on the always-on VPWR (body not switched), so the
  region's nwell must be VPWR: cells that tie VPB to VPWR inside (taps!)
  need a tap variant whose n-tap goes to VPB only, or VPB is brought in as
  the always-on rail — to be settled with the hdrtg cell owner.
* A wide signal net (NDR, met2/met3, routed from an hdrtg output to the VPWR
  pins of a handful of cells) is the fallback for one or two PUF cells: it
  cannot share rows with always-on cells (the met1 followpin rail would
  short VSW to VPWR), so it still needs a separate row.
* Sign-off: LVS with VSW as a top-level net (pin), STA per domain; a
  damaged copy shorting VSW to VPWR must fail LVS.
