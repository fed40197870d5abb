# char/ — Acmira Liberty characteriser (Tcl + ngspice)

## Usage

Characterise one cell at one corner:

    tclsh char/characterize.tcl -spice <netlist with .subckt> -cell <subckt name> \
        -desc <desc.tcl> -corner tt -temp 25 -vdd 1.8 -out <file> \
        [-libname acmira] [-work build/char/<cell>_<tag>]

* `-out x.lib` writes a complete one-cell library; any other extension
  (`.frag`) writes a cell fragment for merging.
* `-corner` is a section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
  (tt, ss, ff, sf, fs, ...). The subckt is extracted from `-spice` into the
  run folder at run time (kit files are read in place, never copied).
* Run folders (testbench `tb.sp`, `.spiceinit`, `tb.log`, `results.txt`) go to
  `-work`, default `build/char/<cell>_<corner>_<temp>C_<vdd>` — not committed.

Merge fragments of one corner into a library:

    tclsh char/characterize.tcl -merge -corner tt -temp 25 -vdd 1.8 \
        [-libname acmira] [-out lib/acmira__tt_025C_1v80.lib] a.frag b.frag ...

The library is named `<libname>__<corner>_<TTT>C_<v>v<vv>` (e.g.
`acmira__tt_025C_1v80`, `acmira__ss_n40C_1v60`). Fragments carry a metadata
comment; merging fragments of another corner/temp/vdd is an error.

`make -C char lib [CORNER=ss TEMP=100 VDD=1.6 LIBDIR=lib]` characterises every
`tests/cases/char/*.desc.tcl` kit cell and merges to `$(LIBDIR)/acmira__$(CORNER).lib`
(LIBDIR defaults to `build/char/lib`).

## Cell description (Tcl dict, `#` comment lines allowed)

    pins {
        A    {direction input}
        Y    {direction output function "!A"}     ;# Liberty syntax: ! ' & * | + ^ ( ) juxtaposition
        VPWR {direction power  role VPWR}
        VGND {direction ground role VGND}
        VPB  {direction power  role VPB}          ;# pg_type nwell
        VNB  {direction ground role VNB}          ;# pg_type pwell
    }
    pin_order {A VGND VNB VPB VPWR Y}   ;# optional; checked against the .subckt line
    arcs { {A Y negative_unate} }       ;# or dicts {from A to Y sense non_unate side {B 1}}
    area 3.7536
    footprint sky130_fd_sc_hd__inv
    max_capacitance 0.18                ;# optional (0.2): last load index
    slews {...} loads {...}             ;# optional explicit indexes (>= 5 each)
    settle_ns 0.3                       ;# optional settling window at zero load (a delay cell needs its delay)
    settle_ns_per_pf 30                 ;# optional settling window per pF of load
    tstep_points 50                     ;# optional print-step resolution

Side inputs of each arc are found from the function (boolean difference); the
declared unateness is checked against it. `non_unate` arcs are simulated
once per output polarity (one side-input state each) and written as the kit
writes its xor2/mux2 select arcs: one `timing` group per sense
(`positive_unate`, `negative_unate`) and, unlike the kit's hd Liberty (which
writes one `internal_power` group per related pin and no `when` on these
cells), one `internal_power` group per simulated case.  Both carry
`when` (and timing `sdf_cond`, e.g. `"A == 1'b1 && B == 1'b0"`): the
condition true in **every** side-input state that gives that sense (one is
simulated; a narrower condition would leave STA with no arc under case
analysis of another).  Each power group's rise+fall is therefore one real
input cycle (the old single group kept max-of-rise + max-of-fall over the
cases, which is no cycle: +66 % on kit xor2_1).  Unate arcs: one group of
each, no `when`, as before.  `::char::lib_cell` (the reader used by
compare_kit, resim_check and the views) keeps the worst delay over timing
groups and, per point, the power group with the larger rise+fall.

Cell kinds (`kind`, default `logic`):

* `logic` — needs `arcs`; timing/power tables as below.
* `tie` — outputs with function `"1"`/`"0"`, no inputs, no arcs: pins,
  `max_capacitance`, `cell_leakage_power` (one DC state).
* `physical` — supply pins only (decap, tap, fill): area, footprint, pg_pins,
  leakage from the netlist if there is one; `-spice ""` is allowed for a
  device-less cell (leakage 0).

* `blackbox` — inputs and outputs, but the outputs are **not functions of the
  inputs** (PUF/TRNG responses: srampuf_1, cspuf_1, trng_1).  An output with a
  `function` is refused.  Written: direction, measured input capacitance,
  `max_capacitance`/`max_transition` on outputs, leakage per input state,
  pg_pins; no `function`, no timing or power arcs.
* `switch` — coarse-grain header switch (hdrtg_1/2): inputs plus pins of
  `direction switched` with `switch_function` (an expression of inputs) and
  `pg_function` (a supply pin), e.g.
  `VSW {direction switched switch_function "EN" pg_function VPWR}`.  Written
  as `switch_cell_type : coarse_grain`, `pg_pin (VSW) { pg_type :
  internal_power; direction : output; switch_function; pg_function;
  voltage_name : <role of pg_function> }`, the switch inputs with
  `switch_pin : true`; no signal outputs, no arcs.  OpenSTA 3.1.0 and Yosys
  0.69 read this with no warning (Yosys, like for every pg_pin, leaves VSW
  out of its cell interface).

  For both: input capacitance = charge drawn from the input source during
  its own ramp / VDD at every slew index (other inputs at 0 V), median;
  leakage per input state = mean supply power over 9..10 us after the inputs
  step from the all-0 DC state at 1 ns (supplies VPWR+VPB **and** any input
  held high, since srampuf VSW powers its latch).  A DC `op` is not used: a
  symmetric latch has a metastable operating point (trng_1 with CLK=1 gives
  Q=QB=0.87 V, 30 uA); the transient lets the extracted netlist resolve.  Each
  signal output must end within 10 % of a rail and move < 0.5 % VDD over the
  window (switched pins: the latter), else the run fails.  `leak_hold {PIN
  0|1}` holds an input (an analog bias: cspuf VBN at its idle 0 V) instead of
  enumerating it.  `response {Y {enable EN idle 0}}` is read by
  `scripts/views/gen_verilog.tcl` for blackbox models (Y = idle while the
  enable input is low, parameter FORCE while high).

Extra keys read by `scripts/views/` (ignored by the characteriser):
`kit_ref` (kit cell for the datasheet comparison), `tie_load_ua` /
`tie_margin_v` (tie DC check), `decap_cap_ff` / `decap_leak_nw` (decap bounds).
The Acmira libraries are built by `scripts/views/build_libs.sh` from
`cells/<cell>/<cell>.desc.tcl` and the `.pex.spice` netlists.

Every ngspice run (characteriser, `scripts/views/run_vectors.tcl`, the
datasheets) goes through the project's runner `py/acmira/sim.py`
(`::char::sim` / `::char::run_ngspice`): it writes the `.spiceinit` (hsa, no
model check, `set num_threads=1`: ngspice's default OpenMP threads
oversubscribe the CPUs when several characterisations run in parallel and
make results vary run to run) and accepts a run only if ngspice exited 0,
printed no "Timestep too small" / "simulation(s) aborted" and every `tran`
reached its stop time (an aborted run still writes its data up to the abort
and may exit 0).  A rejected run stops the characterisation with the
runner's reason, which names the deck; no Liberty is written.  Every `tran`
stop the benches write is a number (the runner compares each tran's end with
it).  `ACMIRA_NGSPICE_DAMAGE=abort` makes every transient abort half-way
(the damaged copies in `make test`).

## What is measured (conventions, also stated in the library header)

* Index grid default 7x7, as the kit's hd/hs libraries: slew (index_1)
  = the kit's own values 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108,
  0.6507428, 1.5 ns (`del_1_7_7` / `power_outputs_1` tables of
  `sky130_fd_sc_hd__tt_025C_1v80.lib`, geometric 0.01..1.5); load (index_2)
  geometric 0.0005 … max_capacitance pF, like the kit's per-cell index_2
  (0.0005 … the cell's max_capacitance).  No cell overrides it any more
  (arbsw_1/2 were 5x5).
* Thresholds as the kit hd Liberty: delay 50 %→50 %; transition 20 %–80 %
  with `slew_derate_from_library : 1.0` — table values are raw 20–80 times.
  Stimulus: linear ramp with 0–100 % time = slew/0.6 (so its 20–80 time is the
  index value; same as the kit's `ramp` driver waveform).
* One ngspice process per cell/corner: models loaded once, then every
  (arc, sensitisation, slew, load) point is one transient with `alter` of the
  PULSE source and load cap (input rises then falls ⇒ both edges per run),
  `meas` results `echo`ed to `results.txt`, parsed in Tcl. Leakage `op`s for
  every input state are in the same process.  Before each arc every other
  output is set back to the smallest load (it used to keep the previous
  arc's largest load: arbsw YB arcs were measured with 50 fF on YT).
* Models: only the FET part of the combined section is loaded (its `.param`
  lines, `continuous/parameters_*`, `models_global`, `models_fet`), read in
  place; the BJT/diode/R/C and legacy discrete files are skipped when the
  cell uses none of their devices (else, or with `ACMIRA_CHAR_MODELS=full`,
  the whole section via `.lib`).  That saves ~7 s of CPU per ngspice process
  and changes no result (`char/test_models.tcl`: identical result lines).
* Time step: print step = max(1 ps, min(ramp, 0.2 ns)/tstep_points); maximum
  internal step = max(print step, settling window/1600) instead of
  ngspice's min(print step, span/50).  On kit inv_1 every delay/transition
  is identical within 0.01 % and every energy within 0.02 fJ of a 5x finer
  reference (the forced print step: 0.012 fJ).
* Each window must settle (output within 0.5 % of the rail before the next
  edge and at the end); the failing **points** (not their whole arc) are
  re-run with 4x, then 16x longer windows, else the run fails.  Points whose
  transient aborted in the grid run (the runner rejects the run; its log
  tells which transients ended before their stop or gave up where their data
  end) join them: their data never count, they are re-run once alone with
  the 4x window (the same window aborts again: ngspice is deterministic),
  and a failure of that deck stops the characterisation naming it.  Seen on
  the pass-gate test case tgmux2: 3 points give up within ulps of their stop
  ("Timestep too small; time = 1.092e-08, timestep = 5e-24"); re-run at 4x
  they pass, and the Liberty is unchanged.  An abort that no transient
  accounts for (a leakage `op`) stops the run at once.
* Internal energy (pJ, per output transition), over the window of one input
  edge:
  `E = E_supply + E_drivers − E_load − E_pin` where
  `E_supply = VDD·∫(I(VPWR)+I(VPB))dt`;
  `E_drivers = VDD·` (net charge the input sources deliver into the cell while
  their level is rising or high) — each input is taken as driven by a CMOS
  driver whose pull-up draws that charge from VDD, the pull-down (falling or
  low) costing nothing; the switching input counts on its rising edge, an
  input held high on both, an input held low never;
  `E_load = VDD·∫I(C_load)dt` on an **output rise** (the load charge at VDD,
  = C_load·VDD·swing, integrated on the same time points as the supplies),
  0 on a fall;
  `E_pin = C_pin,rise·VDD²` on the **input rise** of the switching pin.
  The STA tool adds ½·C_load·VDD² per output transition and ½·C_pin·VDD² per
  input transition (on the driving net), so rise+fall of one group = energy
  of one real input cycle − C_load·VDD² − C_pin·VDD² = what the cell itself
  dissipates, never negative.  A transmission-gate output charged from its
  input is paid from `E_drivers` (before: the load charge was taken out of
  the VPWR energy that never supplied it, rise_power ≈ −C·VDD², arbsw_1
  rise+fall down to −0.162 pJ).  For a CMOS gate `E_drivers − E_pin` is the
  input charge beyond C_pin (Miller charge after the ramp), small.  The kit
  writes the same rise+fall sums (its rise_power ≈ +½CV², fall_power ≈ −½CV²
  at large loads on inv_1, mux2_1, mux2i_1, xor2_1); it has no output-side
  pass-gate cell to compare with.
  `char/lint_lib.tcl` checks rise_power+fall_power ≥ −1e-4 pJ at every point
  of every internal_power group (`energy_cycle_nonneg_*`).
* Pin capacitance: charge drawn from the input source during its own ramp /
  VDD, extrapolated to zero load from the two smallest load indexes, median
  over the slews (and the pin's arcs/cases), rise and fall separately.  A
  CMOS input hardly depends on the load; a pass-gate input's ramp charge
  includes the load behind the gate, which is not the pin's capacitance (it
  was the median over the whole grid: arbsw_1 A 7.2 fF).
* Leakage: `VDD*(I(VPWR)+I(VPB))` at DC per input state (nW); cell_leakage_power
  = mean over states.
* Not covered: sequential cells / constraints, hidden (non-switching) input
  power, multi-output cells load only the arc's output with the swept cap.

## Source layout

`char/charlib.tcl` holds the namespace `::char` constants (thresholds, default
grid, energy convention text) and sources one file per concern:
`charlib_util.tcl` (errors, files, geometric series, corner tag),
`charlib_opts.tcl` (option parsing), `charlib_expr.tcl` (Liberty function
parser), `charlib_desc.tcl` (cell descriptions, sensitisation, sense
conditions), `charlib_subckt.tcl` (subckt extraction), `charlib_testbench.tcl`
(models, testbench), `charlib_runner.tcl` (ngspice runner, jobs,
characterize), `charlib_results.tcl` (result parser, failed points, table
assembly), `charlib_libwrite.tcl` (Liberty writer), `charlib_libread.tcl`
(Liberty reader, interpolation).  Scripts source only `charlib.tcl`.

## Tests (`make -C char test`, ~30 s of CPU)

PASS/FAIL lines, summary, non-zero exit on any FAIL:
unit checks (`test_units.tcl`: function parser, sensitisation, naming,
interpolation; synthetic results through the real assemble/cell_text: a
non-unate arc gives one timing group per sense with `when`/`sdf_cond` and one
internal_power group per case, each a real cycle; a pass-gate energy account
gives the small internal energy, not −C·VDD²; only failed points are re-run;
`failed_points` finds missing/-999/unsettled points; no output but the arc's
is off the smallest load in any transient; the aborted transients found
from the runner's log, every tran stop a number);
`test_abort.tcl` (the kit inv_1 run below with every transient aborted,
`ACMIRA_NGSPICE_DAMAGE=abort`: its points re-run once, then it must exit
non-zero naming `retry4/tb.sp`, no Liberty; control: the same run undamaged);
`test_models.tcl` (FET subset =
whole section, the ss subset must differ); kit inv_1 characterisation +
comparison with the kit Liberty (`compare_kit.tcl`, report
`reports/kit_inv1_compare.md`); OpenSTA and Yosys read the generated libs with
no warning and every internal_power group has rise+fall ≥ −1e-4 pJ
(`lint_lib.tcl`); `test_negative.tcl` checks `resim_check` (in
`resim_check.tcl`) accepts the lib and catches a halved interior cell_rise
value; nand2_1 + inv_1 fragments merge into a library that both tools read;
the pass-gate mux `tests/cases/char/passgate/tgmux2` (hand SPICE) is
characterised, linted, its groups checked, and a copy with rise+fall = −1 fJ
at one point must fail the energy lint (`test_passgate.tcl`).
