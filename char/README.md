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
* Run folders (testbench, `.spiceinit`, `ngspice.log`, `results.txt`) go to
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
    settle_ns_per_pf 30                 ;# optional settling window per pF of load
    tstep_points 50                     ;# optional print-step resolution

Side inputs of each arc are found from the function (boolean difference); the
declared unateness is checked against it. `non_unate` arcs are simulated
for both side-input polarities and the element-wise worst (max) is kept, for
power too (conservative).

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

ngspice runs with `set num_threads=1` (`.spiceinit`): its default OpenMP
threads oversubscribe the CPUs when several characterisations run in
parallel (minutes instead of seconds) and make results vary run to run.

## What is measured (conventions, also stated in the library header)

* Index grid default 7x7: slew 0.01 … 1.5 ns (geometric, = kit), load
  0.0005 … max_capacitance pF (geometric).
* Thresholds as the kit hd Liberty: delay 50 %→50 %; transition 20 %–80 %
  with `slew_derate_from_library : 1.0` — table values are raw 20–80 times.
  Stimulus: linear ramp with 0–100 % time = slew/0.6 (so its 20–80 time is the
  index value; same as the kit's `ramp` driver waveform).
* One ngspice process per cell/corner: models loaded once, then every
  (arc, sensitisation, slew, load) point is one transient with `alter` of the
  PULSE source and load cap (input rises then falls ⇒ both edges per run),
  `meas` results `echo`ed to `results.txt`, parsed in Tcl. Leakage `op`s for
  every input state are in the same process.
* Each window must settle (output within 0.5 % of the rail before the next
  edge and at the end); failing points are re-run with 4x, then 16x longer
  windows, else the run fails.
* Internal energy (pJ, per output transition):
  `E = VDD * ∫ (I(VPWR)+I(VPB)) dt` over the edge window, minus — for an
  output **rise** only — the load charge energy `C_load * VDD * ΔV_out`
  (≈ C·VDD²). Output falls subtract nothing. The STA tool adds ½·C·VDD² per
  transition. rise+fall = cycle supply energy − C·VDD².
* Pin capacitance: charge drawn from the input source during its own ramp /
  VDD (median over the grid), rise and fall separately.
* Leakage: `VDD*(I(VPWR)+I(VPB))` at DC per input state (nW); cell_leakage_power
  = mean over states.
* Not covered: sequential cells / constraints, hidden (non-switching) input
  power, multi-output cells load only the arc's output with the swept cap.

## Tests (`make -C char test`, ~30–35 s)

PASS/FAIL lines, summary, non-zero exit on any FAIL:
unit checks (function parser, sensitisation, naming, interpolation);
kit inv_1 characterisation + comparison with the kit Liberty
(`compare_kit.tcl`, report `reports/kit_inv1_compare.md`); OpenSTA and Yosys
read the generated libs with no warning (`lint_lib.tcl`); `test_negative.tcl`
checks `resim_check` (in `resim_check.tcl`) accepts the lib and catches a
halved interior cell_rise value; nand2_1 + inv_1 fragments merge into a library
that both tools read.
