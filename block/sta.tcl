# OpenSTA on the routed netlist with OpenRCX SPEF, one corner per run.
# env: TOP NETLIST SPEF LIBS (list) OUT (report file prefix)
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SPEF) ne ""} { read_spef $::env(SPEF) }
# virtual clock: the bank is combinational between ports
create_clock -name vclk -period 2.0
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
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
