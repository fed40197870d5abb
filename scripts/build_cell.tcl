# Build one row cell from its Magic Tcl source: .mag, GDS, LEF and the
# extracted netlists (connectivity for LVS; R+C for simulation).
# env: CELL (name), OUT (build folder of the cell)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root gen acmira_cell.tcl]
source [file join $root scripts signoff recipe.tcl]
set cell $env(CELL)
set out [file normalize $env(OUT)]
file mkdir $out
cd $out
# start from nothing: `load` would read a stale .mag of an earlier build
file delete -force $cell.mag
# SRC overrides the source (tests of bad cell sources)
set src [expr {[info exists env(SRC)] ? [file normalize $env(SRC)] : [file join $root cells $cell $cell.tcl]}]
if {[catch {source $src} msg]} {
    puts stderr "ERROR building $cell: $msg"
    exit 1
}
# fixed time stamps in .mag and GDS (scripts/signoff/recipe.tcl)
acmira::signoff::save_mag $cell
acmira::signoff::gds_write $cell.gds
lef write $cell.lef
# connectivity extraction for LVS
acmira::signoff::lvs $cell $cell.spice
# parasitic extraction (R and C) for simulation: the project's one recipe,
# scripts/signoff/recipe.tcl.  Cells without devices (tap, fill) have nothing to
# simulate, and extresist crashes on them.
set f [open $cell.spice]; set net [read $f]; close $f
if {![regexp -line {^X} $net]} { quit -noprompt }
acmira::signoff::pex $cell $out
quit -noprompt
