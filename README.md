# Acmira — a SKY130 standard-cell library

Cells, device generators and sign-off checks for sky130A, abutting the
`sky130_fd_sc_hs` cells of the ORFS sky130hs platform (3.33 um rows, 0.48 um
site `unit`).

## Two commands

    make          # build every view the library has, into build/ only
    make test     # the whole test suite; ends with "N passed, N failed"

`make` builds, on a fresh clone, every view into `build/` and runs no check:
each cell's GDS and LEF (`build/cells/<cell>/`), the merged GDS
`build/acmira.gds`, the merged CDL `build/acmira.cdl`, the merged LEF
`build/lef/acmira.lef`, Liberty at the library's corners (`build/lib/`, ngspice;
the longest part), Verilog (`build/verilog/`) and datasheets with layout SVGs
(`build/datasheets/`).  It writes no tracked file, so `git status` stays clean.
The committed copies (`lef/acmira.lef`, `lib/`, `cells/*/{*.v,datasheet.md,layout.svg}`,
`verilog/acmira.v`, `reports/area.md`, `reports/faults.md`, `reports/kit_fo4.md`)
are compared with regenerated ones in `make test`, and written only on
request: `make views`, `make lef/acmira.lef` (copies `build/lef/acmira.lef`
only when it differs), `make reports/area.md`, `make reports/faults.md`,
`make reports/kit_fo4.md`.  No check has one of them as a prerequisite (make
would regenerate it first and the check would compare a file with itself),
and `make test` ends by checking that it wrote no tracked file
(`ci/tracked_files_unchanged`, scripts/tree_check.sh, with a self-test on a
scratch repository).

CI (`.ci/run`) first installs what the suite uses beyond the tools
preinstalled on this kind of machine (magic, netgen, klayout, ngspice,
openroad, sta, yosys, iverilog, python3): the Debian packages named in
`.ci/apt-packages.txt` that are missing (`apt-get`), and the Python packages of
`requirements.txt` (`python3 -m pip install -r requirements.txt`: klayout,
numpy, matplotlib); then it runs `make test` on the clean clone and ends with
the suite's closing line.  It needs nothing from `$HOME` (it passes with
`HOME=$(mktemp -d)`).  `PDK_ROOT` (the open_pdks install holding sky130A) and
`FLOW_HOME` (ORFS's `flow/`) have their defaults for this kind of machine
written once, in `env.mk`; set them in the environment to override.  Scripts
read the environment only and stop with a message naming the variable when it
is unset.  `make test JOBS=2` limits the parallelism.

Checked with: Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45,
OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog 13, Tcl 8.6.16,
Python 3.11. No tool named in the statement of work is replaced.

## Layout of the tree

| folder | what |
|---|---|
| `tech/acmira.tcl` | the one table of invariants (row, site, tracks, rails, wells, device minima, allowed devices) and the sky130A rule values the generators size from |
| `py/acmira/` | the project's Python package: `sim.py`, the one ngspice runner of every bench and of the characteriser (fails naming the deck when ngspice exits non-zero, aborts or stops short of a transient's stop time) |
| `env.mk` | where PDK_ROOT and FLOW_HOME default to on this kind of machine (the one place) |
| `gen/acmira_gen.tcl` | the Magic Tcl device-generator kit (namespace `acmira::gen`) |
| `scripts/` | sign-off harness: Magic drc(full)/GDS/extraction per structure, the kit's KLayout deck, netgen LVS, summary |
| `tests/cases/gen/` | generator parameter lists, each built, DRC'd in both engines and LVS'd |
| `tests/cases/bad/` | parameter lists that must be refused, with the message expected |
| `gen/acmira_cell.tcl` | the row-cell kit: row plan, frame (rails, wells, full-width implants and NPC), device bands, pads; `acmira_cell_pinv.tcl`: the parametric inverter/buffer (`pinv`, `pbuf`) every inverter, buffer, clock buffer, delay and low-leakage cell is one call of; `acmira_cell_arb.tcl`, `acmira_cell_store.tcl`: shared bodies of the PUF cells; `acmira_dnw.tcl`: deep-nwell pocket generator |
| `cells/<cell>/` | one folder a cell: `<cell>.tcl` (Magic source), `<cell>.cdl` (hand schematic), `report.md` (area beside the kit), desc/Verilog/datasheet as they land |
| `lef/acmira.lef` | merged LEF (committed; `make test` checks it equals the regenerated one) |
| `reports/` | area beside the kit, the fault table (damage class x cell), the target figures (`targets.tsv`) |
| `char/` | Liberty characteriser (ngspice) |
| `analog/sqrt/` | the square-root translinear matching structure (schematic, layout, DC tests, report) |
| `block/` | P&R blocks (OpenROAD) with STA and merged-GDS sign-off |
| `macro/` | the 64-stage arbiter-PUF macro `acmira__arbpuf64` (netlist, P&R script, abstract LEF, Liberty tt/ss, simulation model, Monte-Carlo report) |
| `scripts/faults/` | damaged copies of every cell and the checks that must catch them |
| `scripts/lefcheck/` | LEF fix/merge, LEF-vs-layout, OpenROAD load, XOR against every kit cell |

## Generators (`source gen/acmira_gen.tcl` inside Magic)

Each takes a Tcl dict, paints into the edit cell and returns a dict of what it
drew (bbox, strips, gate bars, straps) for routing. Coordinates in um.

| proc | parameters |
|---|---|
| `acmira::gen::fet` | `type w l nf` (+ `sc dummies straps well x y labels`); `w` is the width of one finger |
| `acmira::gen::fet_matched` | two devices A/B interdigitated A B B A ..., `nf` per device (even); pins S DA DB GA GB B |
| `acmira::gen::fet_cc` | common centroid ABBA/BAAB in two rows with end dummies, `nf` per device a multiple of 4 |
| `acmira::gen::tap` | `kind ptap|ntap len dir h|v met1` |
| `acmira::gen::guardring` | `kind box {x0 y0 x1 y1} met1` |
| `acmira::gen::via_stack` | `w h top met1|met2 redundant` (redundant = at least two cuts at every level, else refused) |

Device types: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt,
pfet_01v8_lvt. Anything below a minimum, an unknown type or key, an hvt nfet,
a finger count a pattern cannot use, or a size <= 0 is refused with an error
naming the generator, parameter, value and rule. Sizes off the 0.005 um grid
are snapped *up* (never below a rule) and the snap is printed.

## Inverters and buffers (`gen/acmira_cell_pinv.tcl`)

Every inverter and buffer is one call of a parametric body, in the manner of
OpenRAM's pinv: `acmira::cell::pinv <cell> {nf wn wp l ntype ptype}` (one
inverting stage, output Y) and `acmira::cell::pbuf <cell> {stages {{...} {...}}}`
(an even number of stages, output X).  Each stage is a strip row S D S ...
with `nf` fingers of `wn`/`wp` um; `ntype` nfet_01v8 or nfet_01v8_lvt,
`ptype` pfet_01v8, pfet_01v8_hvt or pfet_01v8_lvt; `l` the gate length.  The
lvt/hvt devices get their LVTN/HVTP from Magic (the gate grown by
`vt_gate_enc`) and keep `vt_sp/2 + vt_gate_enc` to the rail and the cell
edges, so abutting and flipped rows (ours or hs) keep lvtn.2/hvtp.2.  An
inverter keeps one li row in the middle band: its pad low (the pin on met1
track 3) and, with three or more fingers, its drain join beside the pad, as
tall as the pin; the pad's contact is lifted until its li and its poly contact
meet the nwell limit of the p band (plan key `lift`, 0.11 um), so the n band
reaches 1.21 um (an lvt nfet up to 0.84 um) and the p band runs 1.84-3.015 um
(a standard-Vt pfet up to 1.175 um, hvt 1.12).  Unknown keys, an hvt nfet, an odd
stage count or a device leaving its band are refused naming cell, parameter
and rule (tests/cases/badcell).

| cells | stages (fingers x W n/p, um) | for |
|---|---|---|
| inv_1, inv_2, inv_4 | 1 x 0.78/1.17, 2 x 0.78/1.15, 4 x 0.80/1.17, lvt pull-downs | logic: rise, fall and energy no more than the hs inverter at equal load |
| buf_1, buf_2, buf_4, buf_8 | 0.55/0.84 + 0.65/1.07; 0.55/0.84 + 2 x 0.65/1.0; 2 x 0.55/0.84 + 4 x 0.65/1.07; 4 x 0.55/0.84 + 8 x 0.65/1.07; lvt pull-downs | buffering (buf_1: ORFS min buffer / ABC driver); no slower than hs |
| clkbuf_2, clkbuf_8 | 0.45/0.92 + 2 x 0.5/1.0; 2 x 0.45/1.07 + 8 x 0.5/1.05 | clock trees; no slower than hs at less energy |
| dlygate_1 | 4 stages, the middle two L 0.5 at minimum width, standard Vt | hold fixing (about 0.5 ns) |
| invlp_1, invlp_2, buflp_2 | pfet_01v8_hvt pull-ups, L 0.16-0.2 | always-on glue: leakage below hd inv_1 / hd buf_2 in each input state |

`reports/kit_fo4.md` (`tclsh scripts/views/kit_fo4.tcl`, also `make
reports/kit_fo4.md`) sets each beside its sky130_fd_sc_hs and sky130_fd_sc_hd
counterpart **at equal load**: every DUT (ours, hs, hd) driven by the same hs
cell (the row's, with 3 more hs copies on the driver) and loaded by the same 4
hs cells, at tt 25 C, ss 100 C and ff -40 C (1.80 V), one extraction recipe:
area, rise/fall, energy per transition, input capacitance, and leakage per
input state (GMIN 1e-15 S) at those corners and tt 100 C.  `make test`
regenerates it (build/kit_fo4.result), checks that it equals the committed
table and the targets (every inverter, buffer and clock buffer: rise, fall and
energy <= hs at each of the three corners; invlp_1/2 <= hd inv_1 and buflp_2 <=
hd buf_2 in each input state at tt 25 C, tt 100 C, ss 100 C), that an inv_1
netlist with a standard-Vt pull-down and an invlp_1 netlist with a standard-Vt
pull-up fail them, and re-simulates the inv_2 and buf_4 rows and their hs
counterparts at tt and ss with independent code (tests/cases/kit_fo4/indep.py:
delay and energy within 2 %, leakage within 5 %; swapped edges, doubled
energy and swapped input states must fail).  Measured: worst ours/hs delay
0.995 (tt), 0.994 (ss 100 C), 0.998 (ff -40 C); worst energy 0.999, 1.000,
0.999 (inv_2 in each); worst low-leakage ratio 0.86 (invlp_1, A=1, ss 100 C).

## What `make test` checks (by level)

1. `invariants` — no source repeats a number of the tech table: every row
   and device number in the Tcl of gen/, cells/, block/, scripts/, char/,
   macro/ and analog/, the non-integer row numbers in their Python and shell
   (probes: a row height, a device minimum in Tcl, a site width in Python).
2. `bad` — every bad parameter list is refused with the expected message.
3. `gen` — every structure in `tests/cases/gen` (placed in a context that
   meets the tap rules: inside a guard ring, or with a FET whose only body or
   gate connection runs through the tap / via stack under test): Magic
   drc(full) 0 errors, KLayout `sky130A_mr.drc` (feol, beol, offgrid) 0 errors,
   netgen LVS against the netlist written from the parameter list.
4. `faults` — damaged copies: a poly spacing cut below poly.2 must be reported
   by both DRC engines; a node's only contact removed must fail LVS. For every
   cell: spacing cuts on poly, diff, li and met1 (both DRC engines), a node's
   only contact removed, an inner node cut, two inputs swapped (LVS), the
   nwell's edge pulled to 0.09 um from a p+ diffusion (`nwell_pull`), psdm or
   nsdm removed over one pfet or nfet (`implant_p`, `implant_n`; these three by
   `blind_drc` below), each with an undamaged control copy that must pass;
   table in `reports/faults.md`.
5. `cells` — every row cell between two of our taps and between two hs taps:
   Magic drc(full), the KLayout deck and `blind_drc` 0 errors; netgen LVS against the hand
   CDL (device-less cells: the nodes extraction must merge or keep apart).
   `badcell`: cell sources below a device minimum or with an unknown
   generator parameter must fail the build naming cell, parameter and rule.
   `pex`: every net of the simulation netlist (`<cell>.pex.spice`) carries
   its C-only capacitance, Magic's raw R+C netlist must fail that.
   `determinism`: acmira__srampuf_1, acmira__arblatch_1 and acmira__trng_1
   built twice in folders of different path length give byte-identical
   .pex.spice, .c.spice, .spice, .gds, .mag and .lef; the canonical form on
   tests/cases/determinism and on the built netlists, 20 seeded rewrites
   each (passives' order among the devices, terminal order, numbers,
   subnode names), one text; a resistor value changed in its last digit, a
   capacitor moved to another node of its net and two devices swapped must
   each change the text.
6. `array` — every cell beside every other in N and FS rows sharing rails,
   taps at the tap distance, and rows alternating with hs cells; the KLayout
   deck and `blind_drc` run on the cells' own GDS side by side (no Magic
   parent patches).

   `blind_drc` (scripts/signoff/blind_drc.py, KLayout on the flattened GDS)
   checks what both engines miss (TOOLCHAIN.md): every p+ diffusion (diff
   touching nwell) inside nwell with the enclosure of rule `nwell_pdiff_enc`
   (diff/tap.8, 0.18 um in tech/acmira.tcl; the KLayout deck has no such rule
   and Magic sees it only once the diffusion crosses the edge), every n+ tap
   likewise (`nwell_tap_enc`, diff/tap.10), and the implant of every device:
   a diffusion in nwell all psdm and no nsdm, one outside all nsdm and no
   psdm, taps the opposite (a diffusion without its implant gives 0 errors in
   both engines and is a missing device).
7. `lefcheck`, `views` — LEF pins lie on their layout shapes, LEF loads in
   OpenROAD without warnings, no cell XORs equal to a kit cell (no exception:
   see "Fill cells"), committed
   LEF/reports equal the regenerated ones; body pins VPB/VNB DIRECTION INOUT
   and USE POWER/GROUND, CLASS as each cell description's `lef_class` (CORE
   SPACER for fill and decap, CORE WELLTAP for the tap), every signal pin with
   an li1 x met1 track crossing that holds a whole mcon inside the pin (and
   the library share >= 95 %; the hs kit's share printed beside it), each
   caught on damaged LEF copies.  `dontuse` — the cells marked `dont_use 1` in
   their descriptions are `dont_use : true` in every Liberty and in the ORFS
   fragment, and Yosys/ABC maps a small design (tests/cases/dontuse) without
   any of them; with the attribute stripped ABC takes acmira__ropuf_1 as a
   NAND2, which the check reports.
8. `sqrt`, `arb`, `store`, `stability`, `char` — the matched square-root loop
   (DC test on the extracted netlist with a stated bound), PUF benches and
   planted faults, PUF response stability (BER and inter-instance HD bounds,
   the reference equal to `make mc`'s, a wrong reference must fail), the
   characteriser.
9. `block` — OpenROAD place and route of blocks using every cell (pufbank
   also instances the macro below as a hard macro), OpenSTA,
   merged-GDS DRC and LVS, damaged routed copies.  `macro` — the arbiter-PUF
   macro through the same flow (header-switched VSW domain proven by LVS),
   its LEF and Liberty (committed = regenerated) and the model-vs-ngspice
   offset proof.  `orfs`, `orfs_gcd` — acc8 and ORFS's gcd through ORFS
   with our cells, signed off (see "Use in ORFS").

10. `security` — the project's SP 800-90B non-IID min-entropy estimators
   (scripts/entropy/sp80090b.py: all ten of section 6.3: most common value, collision, Markov,
   compression, t-tuple, LRS, MultiMCW, lag, MultiMMC, LZ78Y) on synthetic sources of known
   min-entropy, the refusal of too-short sequences, the RCT/APT health-test
   cutoffs and the Verilog health tests (rtl/health/) against the Python
   reference in iverilog (reports/sp80090b_validation.md); the key-cost
   arithmetic (scripts/keys/puf_keys.py, reports/puf_keys.md current); the
   arbiter-macro modelling attack reduced (macro/attack.md).  About 20 s.

11. `noise` — the transient device-noise model (issue 18 part 1, issue 24): every
   transistor of a netlist gets one compiled element (scripts/noise/devnoise.va,
   OpenVAF/OSDI; scripts/noise/devnoise.py instruments the netlist) whose
   drain-current noise follows its own drain current and Vds (shot noise
   of the forward and reverse channel currents times a factor fitted to the
   kit's BSIM4 `.noise`, plus 1/f flicker), driven by seeded counter-based
   unit noise (same seed, same samples bit for bit).  The element reads the
   bias through low-passed correlations, Id Vds and Vds^2, with Id half the
   difference of the drain and source terminal currents (issue 39): the
   device's own charge current, which the instantaneous |Id|/|Vds| of a node
   held at Vds = 0 mistook for conduction, averages out there, and the charge a
   moving gate pushes into both terminals cancels.  Each bench has
   a white sample time NT from its decision node's bandwidth and, where it holds
   a node through a switch and releases it (srampuf's clear, the precharge of
   cspuf and trng, the ring's enable), a finer NT_HELD in a window around each
   release (scripts/noise/benchnoise.py); every bench passes its model section
   (tt, ss, ff; a device without a fit at that corner fails the bench naming
   device and rule).  scripts/noise/validate.py
   checks the unit sources and the element against their numpy twin
   (periodograms), repeatability (two runs byte-identical, another seed
   differs, a mismatch draw unchanged by the elements), the twin against the
   kit's `.noise` at the transistors' bias in five extracted circuits (inverter
   trip point, TRNG pair at metastability, SRAM bit early in its supply ramp,
   arbiter switch mid-transition, cspuf pair racing), the kT/C devices and two
   weak-inversion devices, a node periodogram against `.noise`, and kT/C of a
   100 fF node held by an nfet or pfet at gate 0.9 V and at the rail; each
   bench's own nodes at its own sample time (the switch-held node, gate at the
   rail and at mid-rail, at NT_HELD; the decision node at NT) against the kit's
   `.noise` integrated to the band the bench resolves, 1/(2 NT); the release of
   srampuf_1's Q (what the node keeps when its clear opens, against the held
   variance carried by charge); each
   within 25 %, each with x10 and x0.5 power controls that must fail.  make
   test runs the reduced set at tt 25 C with three bench nodes (Makefile
   BENCH_NODES_TEST: srampuf_1's and cspuf_1's held Q, trng_1's decision node); `make
   noise-report` the full one at tt 25/-40/125 C and ss/ff 25 C into
   reports/noise_model.md (the fit, `make noise-fit`, writes
   scripts/noise/devnoise_params.json).  build/noise/benches.result: the
   one noise model in every noisy bench (store/mc.py, arb/mc.py, trng.py,
   fresh.py, stability.py through the first two; scripts/noise/bench_test.py):
   store/mc.py run twice with noise seed 5 in separate processes gives the same
   bits and byte-identical waveform files, seed 6 other waveforms, a changed
   seed filed under the same name is caught; every family's deck audited
   (devnoise on every transistor, no other noise source, a seed a transient).
   `make noise-report` also runs scripts/noise/cost.py: each family's bench deck
   without and with devnoise, 3 runs each, one ngspice process at a time
   (ngspice's transient analysis time and the whole process's CPU time, the
   with/without ratio and its spread), and the decision-node bandwidth behind
   each bench's noise sample time.  build/noise/costlog.result: the report
   step reads that log (cost.read_log) and FAILs on a family, deck or run
   missing, fewer than 3 runs, or a line it cannot read.

12. `peers` — char/reports/peers.md (`make peers`; `make peers-venv` installs
   char/peers/requirements.txt from PyPI) compares our characteriser with
   CharLib on the same netlists, models and kit grids (lctime: PyPI refused it).
   `make test` checks the report was made by the current harness and re-runs
   kit inv_1 against CharLib's stored results (tests/fixtures/peers/), 3 %,
   with a scaled copy as negative control; with the venv present it also runs
   CharLib at one point, otherwise a NOTE line says it did not.

13. `stability_nf` — acmira__srampuf_2 (srampuf_1 with a met1 trim that
   balances the extracted Q/QB load) noise-free against its committed run
   (cells/acmira__srampuf_2/stability_nf.json, scripts/store/stability_nf.py),
   and its layout offset within 1 mV (srampuf_1, 4.4 mV, must fail).

14. `abort` — every Python bench runs ngspice through py/acmira/sim.py (a run
   that exits non-zero, prints any abort line ("Timestep too small",
   "simulation(s) aborted") or whose transient ends before its stop time
   raises, naming the deck; a give-up on the last step exactly at the stop
   time raises too, as sim.GaveUpAtStop, which the arbiter latch races and the
   characteriser answer with one run on a longer window) and reads its data through py/acmira/wave.py
   (look-ups and wrdata reads refuse a time outside the data: an aborted run
   leaves data up to the abort).  build/abort.result: their unit tests, and
   each consumer (fresh, fresh --energy, cycle_energy, arb energy, trng, store
   mc, stability) re-run with ACMIRA_NGSPICE_DAMAGE=abort (every transient
   really aborts half-way) must print a FAIL line naming the deck, no PASS
   and exit non-zero (tests/cases/runner/).  About 3 min.

15. `permute` — the fresh, mc and stability decks on the canonical and three
   seeded node orders of every parasitic netlist they read
   (py/acmira/pexorder.py, `ACMIRA_PEX_PERMUTE`) must complete and agree
   (bits, figures within 3 %); the decks carry one `.option abstol=1e-10`
   (py/acmira/benchopts.py) without which about half of the orders aborted
   with the drivers of issue 22, 5 of 60 with the inverters redrawn in issue
   23 (reports/convergence.md).  The default options on a failing order and a
   copy with the device lines shuffled (other mismatch draws) must fail.

At the end `make test` prints a per-stage timing table and the closing line.
`make mc` runs the mismatch statistics of the PUF cells and of the macro (long; not in `make test`).
`make figures` runs `make mc` plus the energy benches and the kit-equivalent
benches (scripts/store/kit_equiv.py: the storage bits and the TRNG rebuilt
from the kit's hd inv_1, extracted from the kit GDS, on the same benches) and
writes each cell's `cells/<cell>/figures.tsv`; `make views` then regenerates
the datasheets (`cells/<cell>/datasheet.md` with `layout.svg`, drawn from the
built GDS by scripts/views/layout_svg.py), which quote those figures.  The
energy and TRNG figures are re-measured in `make test` and must agree with
the committed ones within 3 %; the datasheets and SVGs must equal the
regenerated ones.
`make puf-keys` writes reports/puf_keys.md/.json (cost of a 128-bit key per PUF cell) from reports/stability.json;
`make attack` the arbiter-macro attack (macro/attack.md, about 6 min) from macro/arbpuf64_models.json, which
`make arb-models` calibrates (ngspice, about 20 min on 2 cores).
`make stability` re-evaluates the same mismatch instances at -40..125 C, 1.62..1.98 V, tt/ss/ff
with device noise (scripts/stability/stability.py; reports/stability.md and .json): every bench
takes `--noise-seed S` (scripts/noise/benchnoise.py: the seeded source of scripts/noise/devnoise.py
on every transistor of the deck, one seed a transient derived from S; 0 = the noise-free deck), so a
noisy run repeats bit for bit.  `make test` runs a reduced version (the noise-free 25 C/1.80 V
reference against 25 C/1.62 V with device noise for all four PUF cells, noise seed TEST_SEED; the
sizes and their bench CPU in stability.py TEST_SIZE; bounds in tests/cases/stability/bounds.txt, derived
by `python3 scripts/stability/stability.py bounds --seeds 8 --jobs 2` from 8 other noise seeds on a
committed tree, which prints every seed's flips per cell and writes them into each row with the commit;
the test re-runs two of those seeds, REPEAT_SEEDS, and must get the listed flips exactly) into
build/stability.result.  The committed report and the key costs built on it
(reports/puf_keys.md) rest on the earlier fixed-g_n trnoise injection and are withdrawn
(reports/targets.tsv status `withdrawn`, the datasheets say so) until issue 25 re-measures them;
it holds 4 of its 16 points (the run before was made on the R+C extraction whose capacitance was
double-counted, and is withdrawn too).

## Extraction

scripts/signoff/recipe.tcl is the one recipe (`acmira::signoff::pex`): Magic's
resistor network and devices (extresist), every capacitance of the C-only
extraction once (scripts/signoff/pex_assemble.py, see the recipe for why).
One layout gives one netlist on every run and machine: Magic orders
elements, capacitor terminals and extresist's subnode numbers (N.t3, N.n0) by
memory address, so the recipe writes the C-only and the simulation netlists
in canonical form (scripts/signoff/pex_canon.py: subnodes named by colour
refinement of the network with device terminal roles, remaining ties by the
smallest text; R/C terminals sorted; resistors and capacitors sorted,
everything renumbered).  The devices keep the order Magic writes them (that of
its .ext file, the same on every build): the mismatch sections draw each
device's offset in instantiation order, so sorting the devices would make
every mismatch instance another chip (it did, until fixed: the stability,
TRNG and srampuf_2 references no longer held).  Magic's extresist capacitances also differ in their
last digit now and then (1 build in 30 of acmira__arbsw_1); the distribution
over subnodes reads them to 3 significant digits.  .mag and GDS carry a fixed
time stamp (SOURCE_DATE_EPOCH, or 1) instead of the build time: Magic's `gds
datestamp` fixes only the creation date, so `acmira::signoff::gds_write`
rewrites both dates of every structure.  No `setarch`: the form does not
depend on the address layout.  Three clean clones on 2 cores each gave
byte-identical cell GDS, .mag, LEF, LVS, C-only and simulation netlists; what
still differs is test scaffolding only: the context and merged GDS of the
cell checks (build dates) and Magic's raw R+C netlist `<cell>.rc_raw.spice`
(kept as written, as the capacitance check's negative control).

## Fill cells

acmira__fill_1/2/4/8 are rails, wells and implants only, and they stay in the
library because they differ from the kit's fill cells for a reason: their
nsdm/psdm boundary lies on the row's implant line (`row nwell_y`, 1.66 um in
tech/acmira.tcl, where every cell of ours puts it), while the hs fill and decap
cells put it at 1.655 um.  Measured (issue 17): with the blocks filled by
sky130_fd_sc_hs__fill_8/4/2/1 instead, the macro acmira__arbpuf64 gets 37
psdm.1 errors in the KLayout deck, each a 0.375 um implant step where an hs
fill abuts acmira__tap_1 (0.38 with our fill).  Everything else of a fill --
met1/li1 rails, nwell, pwell -- is fixed by the row and is the kit's geometry
too.  The XOR against the kit (scripts/lefcheck/xor_kit.py) therefore compares
the implants as well (nsdm 93/44, psdm 94/20, beside diff, tap, poly and met1)
and has no exception: a cell equal to a kit cell on those layers FAILs, rails
only or not; its self-test shows a copy of sky130_fd_sc_hs__fill_1 under our
name FAILs.  Our fills' XOR to the hs fills is the implant boundary step alone
(0.0048 um^2 for fill_1, 0.038 um^2 for fill_8).

## Use in ORFS

`make` builds `build/acmira.gds` (every cell in one GDS) and `build/acmira.cdl`
(every cell's hand CDL, for LVS); `lef/acmira.lef` and `lib/` are committed.
In a sky130hs design's `config.mk`, after `PLATFORM`:

    include <acmira checkout>/flow/orfs/acmira.mk

The fragment adds our LEF, tt Liberty and merged GDS (`ADDITIONAL_LEFS/LIBS/GDS`),
appends `ACMIRA_DONT_USE` (PUF and TRNG bits, arbiter cells, headers, tap, fill,
decap; also `dont_use : true` in the Liberty) to `DONT_USE_CELLS`, sets the kit's
`GDS_LAYER_MAP`, and uses `override export` for `TIEHI_CELL_AND_PORT`,
`TIELO_CELL_AND_PORT` (acmira__tiehi_1 / tielo_1), `MIN_BUF_CELL_AND_PORTS` and
`ABC_DRIVER_CELL` (acmira__buf_1: the platform's config.mk is read after the
design's and would set hs cells).

**Which hs cells to ban.**  The fragment alone leaves the hs cells usable, and
ORFS then mixes them with ours (gcd with only the fragment,
`tests/cases/orfs/gcd/unbanned.mk` to finish: 14 hs buf_4/8/16, clkbuf_8/16
(the clock tree), clkinv_2, inv_4 beside 217 of ours; Magic 0).  To have ours in place of
the hs ones, ban every drive of the hs inverters, buffers, clock buffers,
delay cells and the tie cell, as `tests/cases/orfs/config.mk` and
`tests/cases/orfs/gcd/config.mk` do:

    export DONT_USE_CELLS += sky130_fd_sc_hs__inv_* sky130_fd_sc_hs__clkinv_* \
        sky130_fd_sc_hs__buf_* sky130_fd_sc_hs__bufbuf_* sky130_fd_sc_hs__bufinv_* sky130_fd_sc_hs__clkbuf_* \
        sky130_fd_sc_hs__dlygate* sky130_fd_sc_hs__dlymetal* sky130_fd_sc_hs__clkdlyinv* sky130_fd_sc_hs__conb_*

(`sky130_fd_sc_hs__buf_*` alone does not ban dlygate/dlymetal/bufbuf, which
the resizer then takes.)  Whatever else a design allows, ban
`sky130_fd_sc_hs__dlygate4sd3_1`: its own layout has licon.11 errors in
Magic drc(full), and it is what ORFS's hold repair picks when the hs delay
cells are allowed and hold needs repair (issue 23 measured 80 errors on gcd
with the earlier library; with this one gcd needs no hold repair and the
fragment-only run picks no hs delay cell).  Of the
376 hs core cells, each between two taps, only dlygate4sd3_1 (licon.11, 3
boxes) and decap_8 (licon.11, 2; ORFS does not place it on sky130hs) have
Magic errors of their own, and the KLayout deck finds 0 on all
(`reports/hs_magic_drc.md`, `make hs-drc-scan`).  With the banned list above
gcd and acc8 are Magic-clean with ours in their place (buf_1 and the larger
buffers, clkbuf_8 in the clock tree; neither needed a hold buffer, so
dlygate_1 is not placed); the sign-off shows its Magic check catching the
kit cell on a copy with one fill_8 replaced by dlygate4sd3_1.

**Corners.**  The fragment gives ORFS our tt Liberty (the platform has only hs
tt_025C/tt_100C; ORFS repairs hold at that one corner).  Our sign-off times
every `lib/` corner; on gcd and acc8 hold is met at ss_100C too with no extra
set-up.  ORFS's multi-corner mechanism (`CORNERS = tt ss` with
`TT_LIB_FILES`/`SS_LIB_FILES`, scripts/read_liberty.tcl) does not run on this
platform with hs tt_100C as the ss partner: the hs tt_100C Liberty has no
`sky130_fd_sc_hs__diode_2` and ORFS stops at its first OpenROAD step
(synth_odb, STA-1112); not needed here.

`make orfs` runs `tests/cases/orfs` (acc8: 8-bit accumulator, parity, a
constant output; 5 ns clock) through ORFS's own Makefile to `finish`.
`make test` runs two designs through ORFS and signs each result off with the
same script (`scripts/orfs/test_orfs.sh GROUP CONFIG WORK`, stage
pnr_blocks): acc8 (`build/orfs.result`, log `build/orfs/test.log`) and ORFS's
own platform design gcd (`tests/cases/orfs/gcd/config.mk`: ORFS's
`designs/src/gcd/gcd.v` and `designs/sky130hs/gcd/constraint.sdc` read from
`$FLOW_HOME`, ORFS's settings of the design, the hs cells above banned;
`build/orfs_gcd.result`, log `build/orfs/gcd.log`).  Checks:

- `cells`: at least one acmira cell in 6_final.v and no master matching
  ORFS's resolved `DONT_USE_CELLS`;
- `drt`: the router's last violation count and `5_route_drc.rpt`;
- `magic_drc`, `klayout_drc`: Magic drc(full) (block/magic_signoff.tcl)
  and the kit's KLayout deck (feol, beol, offgrid) on 6_final.gds;
- `lvs`: netgen (block/lvs.sh) of Magic's extraction of 6_final.gds
  against a powered netlist written from 6_final.odb
  (`write_verilog -include_pwr_gnd`, scripts/orfs/pwr_netlist.tcl; 6_final.v
  has none), `build/acmira.cdl` and the hs cells extracted from the kit GDS;
- `sta_<corner>`: OpenSTA (scripts/orfs/sta.tcl) with ORFS's SPEF and
  6_final.sdc for every `lib/acmira__<corner>.lib`, each paired with the
  nearest hs Liberty (same process letter if there is one, else the nearest
  temperature: ss_100C -> hs tt_100C; so ss times *our* cells at ss and the
  hs logic at tt: no full-chip ss sign-off).  At every corner: hold >= 0,
  setup >= 0, every register data and asynchronous pin (OpenSTA's
  `all_registers`) and every output constrained for setup and hold, no
  warning, no slew or capacitance violator.  The endpoints were once the pins
  named `*/D`, which took the D input of 4-input gates (nand4/nor4 on gcd) for
  flop endpoints and missed the enable flop's DE and reset pins; unit cases
  in tests/cases/orfs/sta (`scripts/orfs/sta_cases.sh`).  STA reads a netlist
  written from 6_final.odb with every instance that has a Liberty cell
  (scripts/orfs/sta_netlist.tcl): ORFS's 6_final.v drops the antenna diodes
  (physical-only masters) that the SPEF names, and OpenSTA then warns and
  times those nets without the diode pins; tested on acc8 with diodes forced
  in (scripts/orfs/diode_case.tcl: 3 diodes; the 6_final.v-style netlist
  gives 12 warnings, ours 0).  At a corner whose hs Liberty lacks the diode
  (hs tt_100C) STA also reads a Liberty holding only the cells missing there,
  cut from the hs Liberty ORFS ran with (scripts/orfs/lib_missing.py; cells
  without an output only, and sta.tcl refuses anything else linked to it);
  without it the diode is a black box and STA warns (a damaged case).
  Reading the whole tt_025C Liberty after tt_100C would not do: OpenSTA then
  times every hs cell with the library read last (acc8 ss setup 2.283
  instead of 2.371 ns).
  gcd's SDC asks for a 1.4 ns clock, which ORFS's own gcd with the kit's
  cells does not meet here either (-1.04 ns at tt): for gcd the setup
  requirement is the worst setup slack of that kit flow (ORFS's unmodified
  `designs/sky130hs/gcd/config.mk`, run beside it, same STA, same corners;
  `--setup-ref`), for acc8 it is 0.
- damaged copies, each must fail its check: a 0.10 um met1 sliver from a pin
  via to a rail (Magic, KLayout and LVS), a fill_8 replaced by the kit's
  dlygate4sd3_1 (Magic licon.11), the powered netlist with two input nets
  swapped and with one input left open (LVS), a dont_use cell of ours put
  in the netlist, the same design with the hs cells *not* banned
  (`unbanned.mk`, through ORFS synthesis: the hs buffers it picks are
  reported), a route log/report with a short, a setup and a hold clock
  uncertainty each 0.001 ns larger than the margin at every corner, the
  diode case's netlist as ORFS writes 6_final.v and its ss corner without
  the diode's Liberty (STA warnings), a fallback Liberty cell with an output
  (tests/cases/orfs/sta);
- `fragment_min_buf` (ORFS resolved acmira__buf_1 as minimum buffer and ABC
  driver) and `all_checks` (every check of the design passed).

Measured (ORFS sky130hs, NUM_CORES 2, the library of issue 23 as committed):

| figure | gcd (ORFS's design, 1.4 ns clock) | acc8 (5 ns clock) |
|---|---|---|
| our cells in 6_final.v | 232: buf_2 113, buf_1 53, invlp_1 31, inv_1 12, buf_4 6, clkbuf_8 6 (clock tree), inv_2 4, invlp_2 3, buf_8 2, inv_4 2 | 24: buf_1 19, clkbuf_8 3 (clock tree), inv_2 1, tiehi_1 1 |
| hs cells in 6_final.v | 258 logic cells and flops (0 inverters, buffers, delay cells) | 40 |
| the kit flow (ORFS's gcd unmodified) | 482 instances, 223 of them hs inverters/buffers/delay cells | - |
| tt_025C_1v80 (hs tt_025C): setup WNS / hold worst | -0.810 / +0.151 ns (kit flow -1.044 / +0.189) | +2.239 / +0.346 ns |
| ss_100C_1v80 (hs tt_100C): setup WNS / hold worst | -0.937 / +0.142 ns (kit flow -1.070 / +0.185) | +2.360 / +0.361 ns |
| hold repair by ORFS | none needed (no violation at CTS or after global route) | none needed |
| detailed-route violations | 0 | 0 |
| 6_final.gds Magic drc(full) / KLayout deck | 0 / 0 | 0 / 0 |
| LVS (netgen) | match (490 devices, 528 nets) | match (64 devices, 84 nets) |
| design area / utilisation (ORFS) | 4945 um2, 81 % (kit flow 5351 um2, 86 %) | 921 um2, 30 % |
| ORFS flow, synth to finish | 118 s (shared 8-core machine; 86-119 s in 4 earlier runs) | 71 s |
| whole check in `make test` (8-core machine, shared) | 5.9 min: flow 118 s, kit reference flow 149 s, unbanned synthesis 10 s, sign-off 21 s, damaged copies 31 s, STA 19 s | 2.1 min: flow 71 s, unbanned synthesis 9 s, sign-off 10 s, damaged copies 10 s, STA 14 s, diode case 12 s |

Notes: with the library of 305406b (inverters and buf_2 only) gcd's hold
could not be repaired (-0.088 ns at tt: the enable flop's DE hold time was
0.53 ns behind a buf_2 clock tree with 0.20 ns slew); clkbuf_8 gives a sharp
clock and no hold repair is needed.  Synthesis takes invlp_1 for most
inverters with the library of bfac65f (same area as inv_1; ABC_AREA is set
for gcd), 31 of them now; with invlp/buflp banned setup was -0.770 (tt) /
-0.902 (ss) ns then, no better.  At
CORE_UTILIZATION 40 acc8's router left 3 met3 shorts between an output
route and a VSS via stack of the platform PDN (not at our cells); acc8
stays at 20.

## Targets

`reports/targets.tsv` is the one list of target figures the project states
(issues, README, datasheets): per row the bound, the measured value, the report
it is read from and how (a JSON path, a figures.tsv key, a regular expression,
a file count), and met/unmet.  `build/targets.result` (make test,
scripts/targets.py) checks the file is well formed, that every quoted figure
equals its report now and that every status follows its bound; damaged copies
(a quoted figure changed by 10 %, a status flipped, a field missing) must
fail.  A figure nothing measures yet is `-` and unmet.  The list also holds
a row for every cell, view, corner, figure and damaged copy that an open issue
asks for and that is not built yet (a cell's row counts its datasheet, a
report's row the file), each unmet until it is built and measured.  `make test` ends by
printing the unmet rows under one heading.  **No release is tagged while the
list has an unmet row.**
