# OpenSTA on the routed netlist with OpenRCX SPEF, one corner per run.
# env: TOP NETLIST SPEF LIBS (list) OUT (report file prefix)
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SPEF) ne ""} { read_spef $::env(SPEF) }
# arcs disabled on purpose (env DISABLE_ARCS, "inst:from:to ..." from the
# block cfg): the feedback input of a ring oscillator, where a combinational
# loop must be cut; stated in the cfg, reported here
set ndis 0
if {[info exists ::env(DISABLE_ARCS)]} {
    foreach a $::env(DISABLE_ARCS) {
        lassign [split $a :] inst from to
        set_disable_timing -from $from -to $to [get_cells $inst]
        incr ndis
    }
}
puts "DISABLED_ARCS $ndis"
# virtual clock: the bank is combinational between ports
# virtual clock period: env CLK_PERIOD (block cfg), default 2 ns
create_clock -name vclk -period [expr {[info exists ::env(CLK_PERIOD)] && $::env(CLK_PERIOD) ne "" ? $::env(CLK_PERIOD) : 2.0}]
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
# Cells whose outputs have no timing arc by design (Liberty kind blackbox:
# PUF/TRNG responses, not functions of the inputs -- srampuf_1, cspuf_1,
# trng_1): the response is asynchronous to every input, so the read path
# from the response pin to the port is timed as if the response were an
# input (same 0.2 ns input delay); when the response becomes valid is the
# cell's own figure (its README), not STA's.  Tie cells (no inputs) are left
# alone.  NOARC_PINS lists them; run_block.sh checks the count.
set noarc {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} { continue }
    set inst [get_cells -of_objects $pin]
    if {[regexp {tie|conb} [get_property $inst ref_name]]} { continue }
    if {[llength [get_timing_edges -to $pin]] == 0} { lappend noarc $pin }
}
if {[llength $noarc]} { set_input_delay 0.2 -clock vclk $noarc }
puts "NOARC_PINS [llength $noarc] [lsort [lmap p $noarc {get_full_name $p}]]"
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# every output port driven through logic (not a tie cell) must have a timed
# path from an input port: a missing timing arc in the Liberty leaves it
# unconstrained and the count short.  EXPECT_TIMED is the number expected.
set timed 0
foreach p [get_ports -filter "direction == output"] {
    set paths [find_timing_paths -to $p -path_delay max]
    foreach path $paths {
        set sl [get_property $path slack]
        if {$sl ne "INF" && [string is double $sl]} { incr timed; break }
    }
}
puts "TIMED_OUTPUTS $timed"
# every output pin of every cell with logic (tie cells have no arcs) must lie
# on a timed path: a missing arc in the Liberty leaves its pin untimed
set untimed {}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "output"} { continue }
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    if {[regexp {tie|conb} $cell]} { continue }
    set paths [find_timing_paths -through $pin -path_delay max]
    set ok 0
    foreach path $paths { if {[string is double [get_property $path slack]]} { set ok 1 } }
    if {!$ok} { lappend untimed [get_full_name $pin] }
}
puts "UNTIMED_PINS [llength $untimed] [lrange $untimed 0 4]"
