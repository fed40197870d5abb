#!/usr/bin/env tclsh
# Estimated characterisation cost of a cell (arbitrary units, for ordering
# the parallel jobs of scripts/views/build_libs.sh longest first):
#   logic      simulated cases (non_unate arcs: 2) x time steps of the grid
#              (/1000)
#   blackbox / switch  each leakage state's 10 us transient (50000 steps)
#              ~ 50, each pin-cap ramp 1
#   tie / physical     1
# times the netlist size (lines of the .pex.spice, i.e. devices + R + C).
#   tclsh scripts/views/char_cost.tcl <desc> <spice or ->
source [file join [file dirname [file normalize [info script]]] .. .. char charlib.tcl]
lassign $argv desc spice
set d [::char::load_desc $desc {}]
set np [expr {[llength [dict get $d slews]] * [llength [dict get $d loads]]}]
switch -- [dict get $d kind] {
    logic {
        set n 0
        foreach a [dict get $d arcs] { incr n [llength [dict get $a sens]] }
        # time steps of one grid pass: window / max step, as make_tb sets them
        # (+100 per transient for the rest), in units of 1000 steps
        set steps 0.0
        foreach slew [dict get $d slews] {
            foreach load [dict get $d loads] {
                set full [expr {$slew / 0.6}]
                set settle [expr {[dict get $d settle_ns] + [dict get $d settle_ns_per_pf] * $load}]
                set tstop [expr {0.02 + 2 * (2 * $full + $settle)}]
                set tstep [expr {max(0.001, min($full, 0.2) / double([dict get $d tstep_points]))}]
                set steps [expr {$steps + $tstop / max($tstep, $settle / 1600.0) + 100}]
            }
        }
        set pts [expr {$n * $steps / 1000.0}]
    }
    blackbox - switch {
        set ni [llength [dict get $d inputs]]
        set nh [expr {[dict exists $d leak_hold] ? [dict size [dict get $d leak_hold]] : 0}]
        set pts [expr {50 * (1 << ($ni - $nh)) + $ni * [llength [dict get $d slews]]}]
    }
    default { set pts 1 }
}
set size [expr {$spice eq "-" || $spice eq "" ? 1 : [llength [split [::char::readfile $spice] \n]]}]
puts [expr {round($pts * $size)}]
