# block/ — banks of Acmira cells, placed, routed and signed off

| file | what |
|---|---|
| `pufbank.v` | structural bank: every row cell at every drive (8 lanes inv_1→inv_2→inv_4→buf_2, tiehi, tielo, decap_4/8; arbiter chain arbsw_1/arbsw_2 ×2 → arblatch_1; ropuf ring pair; hdrtg_1/hdrtg_2 → srampuf_1 ×3 over VSW signal nets; cspuf_1; trng_1; responses buffered to ports); taps and fillers come from the flow |
| `mixbank.v`, `synth.tcl` | RTL mixing our cells with logic that yosys maps to `sky130_fd_sc_hs` (hs tt Liberty); tie constant → `acmira__tiehi_1` |
| `pnr.tcl` | plain OpenROAD: floorplan on site `unit`, platform tracks, `tapcell -distance 14` with `acmira__tap_1`, global connect, platform-like PDN (met1 followpins 0.48, met4/met5 straps), `set_dont_touch` on every cell, placement, global/detailed route (met1–met5), `filler_placement` with `acmira__fill_*`, DEF/ODB/Verilog (+ power pins), OpenRCX SPEF |
| `sta.tcl` | OpenSTA, one corner per run, SPEF, virtual clock 2 ns; reports worst slack, the count of timed outputs and of untimed cell output pins; output pins with no arc by design (blackbox PUF/TRNG responses) are listed (`NOARC_PINS`, count checked against the cfg `NOARC`) and timed as read-path startpoints; arcs cut on purpose (ring-oscillator feedback, cfg `DISABLE_ARCS`) are reported |
| `merge_gds.py` | KLayout: DEF + tech LEF + cell LEFs through `sky130A.map` (not the platform .lyt), abstracts replaced by the cells' GDS; checks no empty cell and routing on met1/met2 (+vias), no stray layers |
| `magic_signoff.tcl` | Magic: drc(full) on a flattened copy, `extract no all` hierarchical extraction |
| `lvs.sh` | netgen: extracted block vs routed Verilog with power pins + cell subckts; refuses to run if a cell has no subckt (netgen would black-box it) |
| `hs_extract.tcl` | reference subckts of the used hs cells, extracted by Magic from the kit GDS (no hs SPICE installed) |
| `damage.py` | damaged GDS copies: met1 sliver to a rail (DRC + short), li1–met1 pin via removed (open) |
| `drop_arc.py` | Liberty copy without buf_2's arcs: the STA check must see untimed pins |
| `run_block.sh` | one block end to end, PASS/FAIL lines; config `tests/cases/block/<name>.cfg` (or `CFG=<path>`), faults `tests/cases/block/faults.txt`; cfg keys beyond the blocks': `PNR` (P&R script, default `block/pnr.tcl`), `CLK_PERIOD` (STA virtual clock, default 2 ns), `ARC_CELL` (cell whose arcs the negative STA check drops, default buf_2), `LEF_COMMITTED`/`LEF_INTERNAL` (macro abstract LEF check), `VSW_FAULT_INST` (switched-supply LVS fault); used by `tests/cases/macro/arbpuf64.cfg` (macro/README.md) |
| `tmplib.sh` | stand-in Liberty in build/ for development only (`make -C block tmplib`, then `LIBDIR=build/block/tmplib`) |

`make -C block test` (LIBDIR=lib by default). Outputs in `build/block/<name>/` (never committed).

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
  with the ports' 0.2 ns input delay (`NOARC_PINS`, expected `NOARC=5`).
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
