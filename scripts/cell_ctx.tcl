# A row cell between two tap cells, for the tap and latch-up rules: once with
# our acmira__tap_1 and once with the kit's sky130_fd_sc_hs__tapvpwrvgnd_1.
# Writes OUT/<ctx>.gds and OUT/<ctx>.magic_drc.txt for ctx = <cell>__ctx_acmira
# and <cell>__ctx_hs.  env: CELL, OUT, KITGDS (small GDS with the hs tap).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech acmira.tcl]
set cell $env(CELL)
set out [file normalize $env(OUT)]
set kitgds [file normalize $env(KITGDS)]
set cellgds [expr {[info exists env(CELLGDS)] ? [file normalize $env(CELLGDS)] : ""}]
cd $out
# CELLGDS: take the cell from a GDS (a damaged copy) instead of its .mag
if {[info exists env(CELLGDS)]} {
    gds read $cellgds
} else {
    addpath [file join $root build cells $cell]
}
addpath [file join $root build cells acmira__tap_1]
gds read $kitgds
set site [acmira::tech::get row site_w]

proc ctx_drc {name} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set f [open $name.magic_drc.txt w]
    puts $f "MAGIC_DRC $n"
    foreach {why boxes} [drc listall why] { puts $f "  $why: [llength $boxes]" }
    close $f
    gds write $name.gds
}

load $cell
select top cell
# FIXED_BBOX comes back in internal units: scale it by the row height
lassign [property FIXED_BBOX] - - bx by
set w [expr {$bx * [acmira::tech::get row height] / double($by)}]
foreach {tag tap tw} [list acmira acmira__tap_1 $site hs sky130_fd_sc_hs__tapvpwrvgnd_1 $site] {
    set name ${cell}__ctx_$tag
    load $name
    box values 0 0 0 0
    getcell $tap child 0 0 parent 0 0
    getcell $cell child 0 0 parent ${tw}um 0
    getcell $tap child 0 0 parent [expr {$tw + $w}]um 0
    ctx_drc $name
}
# EXTRACT: also extract the cell itself (connectivity) for LVS
if {[info exists env(EXTRACT)]} {
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice $cell
}
quit -noprompt
