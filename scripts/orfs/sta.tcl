# OpenSTA of an ORFS result at one corner: the routed netlist (written from
# 6_final.odb by scripts/orfs/sta_netlist.tcl: 6_final.v lacks the antenna
# diodes the SPEF names), ORFS's OpenRCX SPEF (6_final.spef) and the final SDC
# (propagated clock).
# env: LIBS (list: the hs Liberty paired with the corner, then ours) NETLIST
#      [FALLBACK_LIBS] SPEF (empty: no parasitics, for the unit cases in
#      tests/cases/orfs/sta)
#      SDC TOP [UNCERTAINTY_SETUP, UNCERTAINTY_HOLD: negative controls only,
#      a setup / hold clock uncertainty in ns that eats that much slack]
# Prints the reports, then PARASITICS, REGISTER_PINS, ENDPOINTS_CHECKED and
# UNCONSTRAINED_ENDPOINTS lines that scripts/orfs/test_orfs.sh reads.
foreach l $::env(LIBS) { read_liberty $l }
# FALLBACK_LIBS: read last, so that a cell links to them only when no
# Liberty of LIBS has it (OpenSTA links in read order).  The platform's hs
# tt_100C Liberty has no sky130_fd_sc_hs__diode_2: at that corner the antenna
# diodes take their pin capacitance from the Liberty ORFS ran with.  Only
# cells without an output pin (no arc, a load only) may come from there.
set fallback {}
if {[info exists ::env(FALLBACK_LIBS)]} {
    foreach l $::env(FALLBACK_LIBS) {
        set before [lmap x [get_libs *] {get_name $x}]
        read_liberty $l
        foreach x [get_libs *] { if {[get_name $x] ni $before} { lappend fallback [get_name $x] } }
    }
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set fb [dict create]
foreach c [get_cells *] {
    # (a black box, linked to no Liberty cell, has already been warned about)
    if {[catch {get_full_name [get_lib_cells -of_objects $c]} lc]} { continue }
    if {[lindex [split $lc /] 0] ni $fallback} { continue }
    dict incr fb $lc
}
dict for {lc n} $fb {
    set outs [lmap p [get_lib_pins -of_objects [get_lib_cells $lc]] {
        expr {[get_property $p direction] in {output bidirect tristate} ? [get_name $p] : [continue]}}]
    if {[llength $outs]} { puts "Error: $n instances link to the fallback Liberty cell $lc, which has output pins $outs" }
}
puts "FALLBACK_CELLS [llength [dict keys $fb]] [join [lmap {k v} $fb {string cat $k = $v}]]"
if {$::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
    puts "PARASITICS spef $::env(SPEF)"
} else {
    puts "PARASITICS none"
}
read_sdc $::env(SDC)
foreach {v opt} {UNCERTAINTY_SETUP -setup UNCERTAINTY_HOLD -hold} {
    if {[info exists ::env($v)] && $::env($v) ne ""} {
        set_clock_uncertainty $opt $::env($v) [all_clocks]
        puts "UNCERTAINTY $opt $::env($v)"
    }
}
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
# slew and capacitance limits (Liberty max_transition/max_capacitance):
# violators between the two markers, counted by test_orfs.sh
puts "LIMIT_VIOLATORS_BEGIN"
report_check_types -max_slew -max_capacitance -violators
puts "LIMIT_VIOLATORS_END"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
# endpoints: every register's data pin, every register's asynchronous
# set/reset pin and every output port must be constrained, for setup (max)
# and for hold (min).  The register pins are the ones OpenSTA holds timing
# checks on (all_registers), not pins named D: a pin name says nothing about
# a cell being a flop (the 4-input gates nand4/nor4/and4/or4 have a D input,
# and the enable flop edfxtp has a second data pin DE).  An output driven by a
# tie cell is a constant, with no arc, and is left out.
proc constrained {p} {
    foreach delay {max min} {
        set ok 0
        foreach path [find_timing_paths -to $p -path_delay $delay] {
            if {[string is double -strict [get_property $path slack]]} { set ok 1 }
        }
        if {!$ok} { return 0 }
    }
    return 1
}
set unc {}
# (a reset pin holds recovery and removal checks: it can be listed twice)
set regpins {}; set seen [dict create]
foreach p [concat [all_registers -data_pins] [all_registers -async_pins]] {
    if {![dict exists $seen [get_full_name $p]]} { dict set seen [get_full_name $p] 1; lappend regpins $p }
}
foreach p $regpins {
    if {![constrained $p]} { lappend unc [get_full_name $p] }
}
set outs {}
foreach p [get_ports -filter "direction == output"] {
    set tie 0
    foreach d [get_pins -quiet -of_objects [get_nets -quiet [get_full_name $p]] -filter "direction == output"] {
        if {[regexp {tie|conb} [get_property [get_cells -of_objects $d] ref_name]]} { set tie 1 }
    }
    if {$tie} { continue }
    lappend outs $p
    if {![constrained $p]} { lappend unc [get_full_name $p] }
}
puts "REGISTER_PINS [llength $regpins] OUTPUTS [llength $outs] REGISTERS [llength [all_registers -cells]]"
puts "ENDPOINTS_CHECKED [expr {[llength $regpins] + [llength $outs]}]"
puts "ENDPOINT_LIST [lsort [concat [lmap p $regpins {get_full_name $p}] [lmap p $outs {get_full_name $p}]]]"
puts "UNCONSTRAINED_ENDPOINTS [llength $unc] $unc"
