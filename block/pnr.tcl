# Plain OpenROAD place and route of a block of Acmira cells (optionally mixed
# with sky130_fd_sc_hs cells) on the sky130hs rows.
# env: TOP VERILOG OUT LIB_TT (Liberty list) EXTRA_LEF (list, optional)
#      CORE_W CORE_ROWS (core size: width in um, rows of 3.33 um)
set plat $::env(FLOW_HOME)/platforms/sky130hs
set top  $::env(TOP)
set out  $::env(OUT)
set t0 [clock milliseconds]
proc step {msg} { puts "STEP [format %.1f [expr {([clock milliseconds]-$::t0)/1000.0}]]s $msg" }

read_lef $plat/lef/sky130_fd_sc_hs.tlef
foreach l [split [string trim [expr {[info exists ::env(EXTRA_LEF)] ? $::env(EXTRA_LEF) : ""}]]] { if {$l ne ""} { read_lef $l } }
read_lef $::env(ACMIRA_LEF)
foreach l $::env(LIB_TT) { read_liberty $l }
read_verilog $::env(VERILOG)
link_design $top

# ---- floorplan: site unit, core CORE_W x CORE_ROWS rows, 4.8 um / 2 rows margin
set sx 0.48; set rh 3.33
set cw [expr {round($::env(CORE_W)/$sx)*$sx}]
set ch [expr {$::env(CORE_ROWS)*$rh}]
set mx [expr {10*$sx}]; set my [expr {2*$rh}]
initialize_floorplan -site unit \
    -die_area  [list 0 0 [expr {$cw+2*$mx}] [expr {$ch+2*$my}]] \
    -core_area [list $mx $my [expr {$mx+$cw}] [expr {$my+$ch}]]
source $plat/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
step floorplan

# ---- well taps: our acmira__tap_1, at most 14 um apart
tapcell -distance 14 -tapcell_master acmira__tap_1
step tapcell

# ---- power: connect every cell first (set_dont_touch instances are skipped
# by a later global_connect), then the platform-like grid
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 6.66 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe -grid grid -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
step pdn

# ---- protect every cell from removal / resizing
set_dont_touch [get_cells *]

# ---- placement
# PAD sites of padding right of every movable cell (default 1): the cells'
# standalone GDS stop NSDM/PSDM 0.01 um (left) and up to 0.17 um (right) short
# of the cell edge, and some have NPC 0.055 um from it, so two abutted cells
# leave implant/NPC gaps below nsdm.2/psdm.2/npc.2 in the merged GDS (Magic's
# own hierarchical GDS write patches them at the top level; a DEF merge does
# not).  With one site between cells (filled by acmira__fill_1, which has no
# implant) the gaps are >= 0.5 um.  Set PAD=0 once the cells reach their edges.
set pad [expr {[info exists ::env(PAD)] ? $::env(PAD) : 0}]
if {$pad > 0} { set_placement_padding -global -right $pad }
global_placement -skip_initial_place -density [expr {[info exists ::env(DENSITY)] ? $::env(DENSITY) : 0.5}]
detailed_placement
check_placement -verbose
step placement

# ---- routing (platform layers: signals met1..met5)
source $plat/setRC.tcl
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route
detailed_route -output_drc $out/$top.drt_drc.rpt -verbose 1
step route

# ---- fill with our fill cells (none of the hs fillers)
# (the padding has done its job; the fillers go into it)
set_placement_padding -global -right 0
filler_placement {acmira__fill_8 acmira__fill_4 acmira__fill_2 acmira__fill_1}
global_connect
check_placement -verbose
step fill

# ---- outputs
write_def $out/$top.def
write_db  $out/$top.odb
write_verilog -include_pwr_gnd $out/$top.pwr.v
# timing netlist: physical-only cells (fill, tap, decap) left out, so STA
# needs Liberty only for cells with logic
set phys {}
foreach m [[ord::get_db] getLibs] { foreach c [$m getMasters] {
    if {[regexp {__(fill|tap|decap|tapvpwrvgnd)} [$c getName]]} { lappend phys [$c getName] } } }
write_verilog -remove_cells $phys $out/$top.v
# parasitics from OpenRCX with the platform rules
if {[catch {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $plat/rcx_patterns.rules
    write_spef $out/$top.spef
} err]} { puts "SPEF_ERROR $err" }
step outputs

# ---- figures for the report
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dw [expr {([$die xMax]-[$die xMin])/1000.0}]; set dh [expr {([$die yMax]-[$die yMin])/1000.0}]
set kw [expr {([$core xMax]-[$core xMin])/1000.0}]; set kh [expr {([$core yMax]-[$core yMin])/1000.0}]
set std 0.0; set n 0; set nfill 0; set ntap 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]; set a [expr {[$m getWidth]*[$m getHeight]/1e6}]
    if {[string match acmira__fill_* [$m getName]]} { incr nfill; continue }
    if {[string match acmira__tap_1 [$m getName]]} { incr ntap }
    set std [expr {$std+$a}]; incr n
}
set fh [open $out/$top.figures w]
puts $fh "die_um [format %.2f $dw] x [format %.2f $dh]"
puts $fh "die_area_um2 [format %.1f [expr {$dw*$dh}]]"
puts $fh "core_um [format %.2f $kw] x [format %.2f $kh]"
puts $fh "instances $n (taps $ntap) fillers $nfill"
puts $fh "utilisation_pct [format %.1f [expr {100.0*$std/($kw*$kh)}]]"
close $fh
puts [exec cat $out/$top.figures]
step done
