# Netlist of an ORFS result for OpenSTA, written from the final database
# (the one ORFS extracted 6_final.spef from).
# ORFS's 6_final.v leaves out every physical-only master (ORFS's
# find_physical_only_masters: LEF class CORE WELLTAP / SPACER / ANTENNACELL /
# ENDCAP), the antenna diodes included; but the SPEF lists the diodes' pins on
# the nets they sit on.  With 6_final.v OpenSTA warns on each of them
# ("net ANTENNA_<n> not found") and times those nets without the diodes' pin
# capacitance.  This netlist keeps every instance whose master has a Liberty
# cell (the diodes: sky130_fd_sc_hs__diode_2 has one) and leaves out only the
# masters with no Liberty cell; those must have no signal pin (taps, fill):
# an instanced master with a signal pin and no Liberty cell is an error, it
# could not be timed.
# env: ODB LIBS (the Liberty files STA reads) OUT
# Prints "STA_NETLIST instances <kept> removed <n> (<masters>)".
read_db $::env(ODB)
foreach l $::env(LIBS) { read_liberty $l }
set block [[[ord::get_db] getChip] getBlock]
set used [dict create]
foreach inst [$block getInsts] { dict incr used [[$inst getMaster] getName] }
set drop {}; set bad {}; set nrem 0
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        set name [$m getName]
        if {[get_lib_cells -quiet */$name] ne ""} { continue }
        set sig 0
        foreach mt [$m getMTerms] {
            if {[$mt getSigType] ni {POWER GROUND}} { set sig 1 }
        }
        if {$sig && [dict exists $used $name]} { lappend bad "$name=[dict get $used $name]"; continue }
        lappend drop $name
        if {[dict exists $used $name]} { incr nrem [dict get $used $name] }
    }
}
if {[llength $bad]} {
    puts "STA_NETLIST error: instanced masters with signal pins and no Liberty cell: $bad"
    exit 1
}
write_verilog -remove_cells $drop $::env(OUT)
set kept [expr {[llength [$block getInsts]] - $nrem}]
set rm {}
foreach n [lsort [dict keys $used]] { if {$n in $drop} { lappend rm "$n=[dict get $used $n]" } }
puts "STA_NETLIST instances $kept removed $nrem ($rm)"
