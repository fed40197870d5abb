#!/usr/bin/env tclsh
# Generate one-page datasheets (markdown) from measured numbers.
#
#   tclsh scripts/views/gen_datasheets.tcl [-out build/datasheets]
#        [-lib lib/acmira__tt_025C_1v80.lib] [-ss lib/acmira__ss_100C_1v80.lib]
#        [-kitpex build/views/kit_pex] [-cells "..."]
#
# Needs the built cells (build/cells/<cell>/) and, for cells whose desc names
# a kit_ref, that kit cell's parasitic netlist in KITPEX (and, where the kit
# cell's pins differ from the cell's, scripts/views/kit_desc/<kit>.tcl) (made by
# scripts/views/kit_pex.tcl from the kit GDS, same Magic recipe as ours).
#
# Stated point ("the bench"): tt, 25 C, 1.8 V; input ramp 20-80 % = SLEW ns;
# load LOAD pF; one ngspice transient per cell with the characteriser's own
# testbench (char/charlib.tcl), identical for our cell and the kit cell.
# Energy per operation = supply energy of one output transition averaged over
# rise and fall, load charge included: (E_int,rise + E_int,fall + C*VDD^2)/2.
# Leakage: mean over input states of VDD*(I(VPWR)+I(VPB)) at DC (same run).
# Writes OUT/<cell>.md; scripts/views/install_views.sh copies them to
# cells/<cell>/datasheet.md.  No dates, no paths: regeneration is reproducible.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char charlib.tcl]
set root [file normalize [file join $here .. ..]]
cd $root

set SLEW 0.05
set LOAD 0.01
set VDD 1.8
source [file join $root tech acmira.tcl]
set ROW [acmira::tech::get row height]
set SITE [acmira::tech::get row site_w]

set o [::char::parse_opts $argv [list out build/datasheets lib lib/acmira__tt_025C_1v80.lib \
        ss lib/acmira__ss_100C_1v80.lib kitpex build/views/kit_pex cells "" work build/views/ds]]
dict with o {}
if {$cells eq ""} { set cells [lsort [lmap d [glob -directory cells -type d acmira__*] {file tail $d}]] }
global env
if {![info exists env(PDK_ROOT)]} { error "gen_datasheets.tcl: PDK_ROOT is not set (export it; `make` exports it from env.mk)" }
set pdk $env(PDK_ROOT)
set kitlef $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

proc lef_size {lef cell} {
    set t [::char::readfile $lef]
    if {![regexp "MACRO $cell\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $t -> w h]} { error "no SIZE for $cell in $lef" }
    return [list $w $h]
}
# measure one cell at the stated point: returns dict
proc measure {d cell spice work} {
    global SLEW LOAD VDD
    dict set d slews [list $SLEW]
    # two small loads first: the characteriser takes the pin capacitance at
    # zero load, extrapolated from the two smallest load indexes (the energy
    # account subtracts C_pin*VDD^2); the figures are read at LOAD (index 2)
    dict set d loads [list 0.0005 0.001 $LOAD]
    set r [::char::characterize $d $cell $spice tt 25 $VDD $work]
    set m [dict create]
    set s 0.0; foreach v [dict values [dict get $r leak]] { set s [expr {$s + $v}] }
    dict set m leak [expr {$s / max(1, [dict size [dict get $r leak]])}]
    set arc [lindex [dict get $r arcs] 0]
    if {$arc ne ""} {
        foreach tab {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set m $tab [lindex [dict get $arc tables $tab] 0 2]
        }
        dict set m eop [expr {([dict get $m rise_power] + [dict get $m fall_power] + $LOAD * $VDD * $VDD) / 2.0}]
        set p [dict get $arc from]
        dict set m cap [expr {([dict get $r cap $p rise] + [dict get $r cap $p fall]) / 2.0}]
    }
    return $m
}
# Bench figures (cells/<cell>/figures.tsv, written by `make figures`: the PUF
# Monte Carlo, energy and kit-equivalent benches): one table, the kit-equivalent
# column (keys kit_<key>) beside this cell's figure where both exist.
proc figures_section {cell} {
    set f cells/$cell/figures.tsv
    if {![file exists $f]} { return "" }
    set rows {}
    foreach line [lrange [split [string trimright [::char::readfile $f] \n] \n] 1 end] {
        lassign [split $line \t] k v u src d
        dict set rows $k [list $v $u $src $d]
    }
    set kit [expr {[llength [lsearch -all -glob [dict keys $rows] kit_*]] > 0}]
    # benches that also run in make test and compare with these figures
    set rechecked {scripts/arb/energy.py scripts/store/trng.py}
    set srcs [lsort -unique [lmap r [dict values $rows] {lindex $r 2}]]
    set t "## Figures from the cell's benches\n\n"
    append t "Written by the benches named in the source column (`make figures`)."
    set re [lmap x $srcs {expr {$x in $rechecked ? $x : [continue]}}]
    if {[llength $re]} {
        append t " The figures of [join $re { and }] are re-measured in `make test` and must agree within 3 %."
    }
    append t "\n\n"
    if {$kit} {
        append t "| figure | this cell | sky130_fd_sc_hd__inv_1-based equivalent, same bench | source |\n|---|---|---|---|\n"
    } else {
        append t "| figure | value | source |\n|---|---|---|\n"
    }
    dict for {k r} $rows {
        if {[string match kit_* $k]} continue
        lassign $r v u src d
        if {$kit} {
            set kv [expr {[dict exists $rows kit_$k] ? [string trim "[lindex [dict get $rows kit_$k] 0] $u"] : "-"}]
            append t "| $d | [string trim "$v $u"] | $kv | $src |\n"
        } else {
            append t "| $d | [string trim "$v $u"] | $src |\n"
        }
    }
    dict for {k r} $rows {
        if {![string match kit_* $k] || [dict exists $rows [string range $k 4 end]]} continue
        lassign $r v u src d
        append t "| $d | - | [string trim "$v $u"] | $src |\n"
    }
    if {$kit} {
        append t "\nThe equivalent: scripts/store/kit_equiv.py (the same bank, seeds, supplies and energy accounting as this cell's Monte Carlo; the latch and read inverters are kit hd inv_1 extracted from the kit GDS with our recipe).\n"
    }
    return "$t\n"
}
# Response stability (cells/<cell>/stability.tsv, written by `make stability`
# from reports/stability.json; make test checks the table equals the report).
proc stability_section {cell} {
    set f cells/$cell/stability.tsv
    if {![file exists $f]} { return "" }
    set lines [split [string trimright [::char::readfile $f] \n] \n]
    set bench [string range [lindex $lines 0] 2 end]
    set rows [lrange $lines 2 end]
    set t "## Response stability over temperature, supply and corner\n\n"
    # a withdrawn report (stability.py writes a first row `withdrawn<TAB>why`)
    set r0 [split [lindex $rows 0] \t]
    set wd [expr {[lindex $r0 0] eq "withdrawn"}]
    if {$wd} {
        append t "**Withdrawn:** the figures below [lindex $r0 1].\n\n"
        set rows [lrange $rows 1 end]
    }
    append t "From `make stability` (reports/stability.md says how it is measured): the same mismatch instances as the Monte Carlo, "
    if {$wd} {
        append t "on the bench: $bench. The responses are re-evaluated with injected transient noise (channel-noise currents of g_n 100 uS on the decision nodes, unless the corner column names another g_n) at each point and compared with the noise-free tt 25 C 1.80 V responses. "
    } else {
        append t "on the bench: $bench. The responses are re-evaluated with device noise (the seeded bias-following source of scripts/noise/devnoise.py on every transistor) at each point and compared with the noise-free tt 25 C 1.80 V responses. "
    }
    append t "BER = mean fraction of bits unlike the reference; unstable = bits unlike it in at least one evaluation; "
    append t "HD = mean inter-instance Hamming distance. Published figure for comparison: 65 nm static monostable PUF, 1.9-5.8 % native unstable bits (silicon).\n\n"
    append t "| corner | T (C) | VDD (V) | evaluations | BER | unstable | inter-instance HD | ones |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        lassign [split $r \t] c T v n b e ber un hd ones inv
        if {$c eq "any"} {
            append t "\n$n instances x $b bits; bits that flipped at any point: [format %.1f [expr {100.0 * $un}]] %.\n"
            continue
        }
        append t "| $c | $T | $v | $e | [format %.2f [expr {100.0 * $ber}]] % | [format %.2f [expr {100.0 * $un}]] % | $hd | $ones |\n"
    }
    return "$t\n"
}
proc ps {x} { format %.1f [expr {$x * 1000.0}] }
proc fj {x} { format %.2f [expr {$x * 1000.0}] }

file mkdir $out
foreach cell $cells {
    set df cells/$cell/$cell.desc.tcl
    if {![file exists $df]} { puts "NOTE datasheet/$cell: no desc, no datasheet"; continue }
    set d [::char::load_desc $df {}]
    set kind [dict get $d kind]
    lassign [lef_size build/cells/$cell/$cell.lef $cell] w h
    set spice build/cells/$cell/$cell.pex.spice
    set t "# $cell\n\n"
    append t "_Generated by scripts/views/gen_datasheets.tcl from measurements on the\n"
    append t "parasitic-extracted netlist; do not edit._\n\n"
    set func [join [lmap o [dict get $d outputs] {expr {[dict exists $d pins $o function] ? "$o = [dict get $d pins $o function]" : [continue]}}] ", "]
    switch $kind {
        logic    { append t "**Function:** $func (Liberty syntax).\n\n" }
        tie      { append t "**Function:** tie cell, $func (constant; no timing arcs).\n\n" }
        physical { append t "**Function:** physical-only cell ([dict get $d footprint]); no logic pins.\n\n" }
        blackbox { append t "**Function:** none in the Liberty: the output(s) [join [dict get $d outputs] {, }] are decided by the cell's own mismatch/noise, not by the inputs (no function, no timing arcs).  Verilog model: the idle value while the enable input is low, the bench-selected parameter FORCE while it is high.\n\n" }
        switch   { append t "**Function:** coarse-grain header switch (Liberty switch_cell_type coarse_grain): [join [lmap {p f} [dict get $d switched] {string cat "$p = $f while " [dict get $d pins $p switch_function] [expr {[dict exists $d pins $p off_function] ? ", pulled to [dict get $d pins $p off_function] otherwise (discharge)" : ", not driven otherwise"}]}] {; }].  No timing arcs.\n\n" }
    }
    append t "**Size:** [format %.2f $w] x [format %.2f $h] um = [format %.2f [expr {$w / $SITE}]] sites; area [format %.4f [expr {$w * $ROW}]] um^2 (width x $ROW).\n\n"
    # layout picture: SVG from the built GDS (scripts/views/layout_svg.py), beside the datasheet
    exec python3 scripts/views/layout_svg.py build/cells/$cell/$cell.gds $cell $out/$cell.svg
    append t "!\[layout of $cell\](layout.svg)\n\n"
    append t "_Layout (from the built GDS): nwell light green, diff green, tap teal, poly red, li1 light blue, met1 violet, met2 orange; contacts as squares; cell boundary dashed._\n\n"
    # pins
    set L [expr {$kind ne "physical" ? [::char::lib_cell $lib $cell] : ""}]
    append t "| pin | direction | notes |\n|---|---|---|\n"
    foreach p [dict get $d pin_order] {
        set pd [dict get $d pins $p]
        set note ""
        switch [dict get $pd direction] {
            input  { set note "C = [format %.2f [expr {1000 * [dict get $L pins $p attrs capacitance]}]] fF (tt Liberty)" }
            output { set note "[expr {[dict exists $pd function] ? "function [dict get $pd function]" : "no function (response)"}]; max_capacitance [dict get $d max_capacitance] pF" }
            switched { set note "switched supply (pg_pin internal_power): [dict get $pd pg_function] while [dict get $pd switch_function]" }
            default { set note "[dict get $pd role]" }
        }
        append t "| $p | [dict get $pd direction] | [string map {| \\|} $note] |\n"
    }
    append t "\n"
    if {$kind eq "logic"} {
        set m [measure $d $cell $spice $work/$cell]
        set arc [lindex [dict get $d arcs] 0]
        set from [dict get $arc from]; set to [dict get $arc to]
        set cols [list "$cell"]
        set ms [list $m]
        set sizes [list [list $w $h]]
        if {[dict exists $d kit_ref]} {
            set k [dict get $d kit_ref]
            set ks $kitpex/$k.pex.spice
            if {![file exists $ks]} { error "$ks missing: run scripts/views/kit_pex.tcl" }
            lassign [::char::extract_subckt $ks $k] - kpins
            set raw [join [lmap l [split [::char::readfile $df] \n] {if {[regexp {^\s*#} $l]} continue else {string cat $l}}] \n]
            # the kit cell's own pins and arcs (scripts/views/kit_desc/<kit>.tcl)
            # where its pins differ from ours (mux2_1 beside an arbiter stage)
            set kd [dict remove $raw pin_order kit_ref]
            set kdesc scripts/views/kit_desc/$k.tcl
            if {[lsort [lmap p $kpins {string toupper $p}]] ne [lsort [lmap p [dict get $d pin_order] {string toupper $p}]]} {
                if {![file exists $kdesc]} { error "$cell: kit_ref $k has other pins ($kpins) and there is no $kdesc" }
                set kd [dict merge $kd [join [lmap l [split [::char::readfile $kdesc] \n] {if {[regexp {^\s*#} $l]} continue else {string cat $l}}] \n]]
            }
            set kdf $work/$k.desc.tcl; ::char::writefile $kdf $kd
            set kdd [::char::load_desc $kdf $kpins]
            lappend ms [measure $kdd $k $ks $work/$k]
            lappend cols "$k (kit, extracted)"
            lappend sizes [lef_size $::kitlef $k]
        }
        append t "## Measured at tt, 25 C, 1.8 V: arc $from -> $to, input slew $SLEW ns (20-80), load $LOAD pF\n\n"
        append t "Same testbench and same extraction recipe for both columns.\n\n"
        append t "| quantity | [join $cols { | }] |\n|---|[string repeat ---| [llength $cols]]\n"
        foreach {lbl key fn} {
            "delay, output rise (ps)" cell_rise ps "delay, output fall (ps)" cell_fall ps
            "transition, rise 20-80 (ps)" rise_transition ps "transition, fall 20-80 (ps)" fall_transition ps
            "internal energy, rise (fJ)" rise_power fj "internal energy, fall (fJ)" fall_power fj
            "energy per operation (fJ)" eop fj "input capacitance (fF)" cap fj} {
            append t "| $lbl | [join [lmap mm $ms {$fn [dict get $mm $key]}] { | }] |\n"
        }
        append t "| leakage, mean over states (nW) | [join [lmap mm $ms {format %.4f [dict get $mm leak]}] { | }] |\n"
        append t "| cell area (um^2) | [join [lmap s $sizes {format %.3f [expr {[lindex $s 0] * [lindex $s 1]}]}] { | }] |\n\n"
        append t "Energy per operation = (E_int,rise + E_int,fall + C_load*VDD^2) / 2, i.e. the energy\n"
        append t "of one output transition averaged over both edges, drawn from the supplies and from the\n"
        append t "input drivers (each input taken as a CMOS driver on VDD; the input pin's own\n"
        append t "C_pin*VDD^2 left out, as in the Liberty: see char/README.md).\n\n"
        # ss from the Liberty at the same point
        set S [::char::lib_cell $ss $cell]
        set T [::char::lib_cell $lib $cell]
        append t "## Liberty at the same point (bilinear interpolation)\n\n| corner | rise (ps) | fall (ps) |\n|---|---|---|\n"
        foreach {nm LL} [list "tt 25 C 1.8 V" $T "ss 100 C 1.8 V" $S] {
            append t "| $nm | [ps [::char::interp2 [dict get $LL pins $to tables $from cell_rise] $SLEW $LOAD]] | [ps [::char::interp2 [dict get $LL pins $to tables $from cell_fall] $SLEW $LOAD]] |\n"
        }
        append t "\n"
    } elseif {$kind in {blackbox switch}} {
        set S [::char::lib_cell $ss $cell]
        append t "## Leakage from the Liberty (nW; supplies VPWR+VPB and any input held high, 9..10 us after the inputs step from 0)\n\n"
        append t "| state | tt 25 C 1.8 V | ss 100 C 1.8 V |\n|---|---|---|\n"
        dict for {w v} [dict get $L leak] { append t "| $w | $v | [dict get $S leak $w] |\n" }
        append t "| mean (cell_leakage_power) | [dict get $L attrs cell_leakage_power] | [dict get $S attrs cell_leakage_power] |\n\n"
        if {[dict exists $d leak_hold]} { append t "Inputs held for leakage: [dict get $d leak_hold] (see the desc).\n\n" }
        append t "Behaviour (resolution, bias, statistics, switch Ron) is characterised by the cell's own benches: see cells/$cell/README.md.\n"
    } elseif {$kind eq "tie"} {
        set leak [dict get $L attrs cell_leakage_power]
        append t "## Measured\n\n| quantity | value |\n|---|---|\n"
        append t "| leakage, tt 25 C (nW) | $leak (below the DC solver resolution, about 0.002 nW) |\n"
        append t "| DC load for the level check | [dict get $d tie_load_ua] uA; output within [dict get $d tie_margin_v] V of the rail at tt and ss (make test, vectors level) |\n\n"
        append t "Tie outputs are for gate loads; they are not meant to source DC current.\n"
    } else {
        if {[file exists $spice]} {
            append t "## Measured (make test, vectors level; bounds in the desc)\n\n"
            append t "| quantity | bounds |\n|---|---|\n"
            append t "| VPWR-VGND capacitance, AC 1 MHz (fF) | [join [dict get $d decap_cap_ff] { .. }] |\n"
            append t "| leakage (nW) | [join [dict get $d decap_leak_nw] { .. }] |\n\n"
            # measured value here too
            set dir $work/$cell; file mkdir $dir
            lassign [::char::extract_subckt $spice $cell] sub
            ::char::writefile $dir/cell.sp $sub
            set tb "* $cell\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include cell.sp\n.option temp=25\n"
            set n 0
            dict for {p role} [dict get $d supplies] {
                set v [expr {$role in {VPWR VPB} ? $VDD : 0}]
                append tb "v$n [::char::node $p] 0 [expr {$role eq "VPWR" ? "dc $v ac 1" : $v}]\n"
                if {$role eq "VPWR"} { set vp v$n }
                incr n
            }
            append tb "xdut [join [lmap p [dict get $d pin_order] {::char::node $p}] { }] $cell\n"
            append tb ".control\nac lin 1 1meg 1meg\nlet cf = abs(imag(i($vp)))/(2*pi*1e6)*1e15\necho \"cap \$&cf\" > results.txt\nquit\n.endc\n.end\n"
            set res [::char::run_ngspice $dir $tb]
            set cap [lindex [lsearch -inline $res "cap *"] 1]
            append t "Measured at tt, 25 C, 1.8 V: capacitance [format %.2f $cap] fF; leakage (tt Liberty) [dict get [::char::lib_cell $lib $cell] attrs cell_leakage_power] nW, i.e. zero within the solver resolution.\n"
        } else {
            append t "No devices: nothing to measure (leakage 0).\n"
        }
    }
    set fs [figures_section $cell]
    if {$fs ne "" && ![string match "*\n\n" $t]} { append t "\n" }
    append t $fs
    set stab [stability_section $cell]
    if {$stab ne "" && ![string match "*\n\n" $t]} { append t "\n" }
    append t $stab
    ::char::writefile $out/$cell.md $t
    puts "datasheet: $out/$cell.md"
}
