# Test case of the STA netlist (scripts/orfs/test_orfs.sh --diode-case): an
# ORFS routed result with antenna diodes in it.  The design is routed clean
# of antenna violations as it is, so diodes are forced: repair_antennas with
# a 90 % ratio margin (every net above a tenth of its antenna limit gets one),
# then detailed routing again to connect them, OpenRCX as ORFS's final step
# runs it, the SPEF, the database, and a netlist written as ORFS writes
# 6_final.v (ORFS's own find_physical_only_masters removed, diodes with them).
# env: ODB (5_2_route.odb) LIBS RCX OUT SPEFOUT V [NUM_CORES]
# Prints "DIODE_CASE diodes <n>".
set ::env(REPORTS_DIR) [file dirname $::env(OUT)]
source $::env(FLOW_HOME)/scripts/util.tcl
if {[info exists ::env(NUM_CORES)]} { set_thread_count $::env(NUM_CORES) }
read_db $::env(ODB)
foreach l $::env(LIBS) { read_liberty $l }
source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
set n [repair_antennas sky130_fd_sc_hs__diode_2 -ratio_margin 90]
detailed_route -verbose 0
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef $::env(SPEFOUT)
write_db $::env(OUT)
write_verilog -remove_cells [find_physical_only_masters] $::env(V)
set nd [llength [get_cells -quiet -filter {ref_name == sky130_fd_sc_hs__diode_2} *]]
puts "DIODE_CASE diodes $nd (repair_antennas: $n)"
