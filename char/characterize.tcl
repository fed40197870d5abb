#!/usr/bin/env tclsh
# Acmira Liberty characteriser (ngspice batch, sky130 combined models).
#
# Characterise one cell at one corner:
#   tclsh char/characterize.tcl -spice <netlist with .subckt> -cell <name>
#        -desc <desc.tcl dict> -corner tt -temp 25 -vdd 1.8 -out <file>
#        [-libname acmira] [-work build/char/<cell>_<corner>]
#   -out ending in ".lib" writes a complete one-cell library; any other
#   extension (e.g. .frag) writes a fragment for the merge mode.
#
# Merge fragments of one corner into a library:
#   tclsh char/characterize.tcl -merge -corner tt -temp 25 -vdd 1.8
#        [-libname acmira] [-out lib/acmira__tt_025C_1v80.lib] frag1 frag2 ...
#
# The description file format is documented in char/README.md.

source [file join [file dirname [file normalize [info script]]] charlib.tcl]

set opts [::char::parse_opts $argv {
    spice "" cell "" desc "" corner tt temp 25 vdd 1.8 out "" libname acmira work ""
} {merge}]
dict with opts {}

if {[dict exists $opts merge]} {
    if {$out eq ""} { set out lib/${libname}__[::char::corner_tag $corner $temp $vdd].lib }
    if {[llength $args] == 0} { ::char::die "merge: no fragments given" }
    set frags [lmap f $args {::char::readfile $f}]
    ::char::writefile $out [::char::library_text $libname $corner $temp $vdd $frags]
    puts "characterize: merged [llength $frags] fragment(s) -> $out"
    exit 0
}

foreach k {cell desc out} {
    if {[set $k] eq ""} { ::char::die "missing -$k" }
}
if {$work eq ""} { set work build/char/${cell}_[::char::corner_tag $corner $temp $vdd] }

set t0 [clock milliseconds]
if {$spice eq ""} {
    # only a device-less physical cell (fill, tap) may come without a netlist:
    # its pins are those of the desc, its leakage is 0
    set d [::char::load_desc $desc {}]
    if {[dict get $d kind] ne "physical"} { ::char::die "missing -spice (only physical cells may omit it)" }
    set r [dict create leak {} arcs {} cap {}]
} else {
    lassign [::char::extract_subckt $spice $cell] - spins
    set d [::char::load_desc $desc $spins]
    set r [::char::characterize $d $cell $spice $corner $temp $vdd $work]
}
set frag [::char::fragment_text $d $cell $r $corner $temp $vdd]
if {[file extension $out] eq ".lib"} {
    ::char::writefile $out [::char::library_text $libname $corner $temp $vdd [list $frag]]
} else {
    ::char::writefile $out $frag
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "characterize: $cell $corner ${temp}C ${vdd}V -> $out ([format %.1f $dt] s)"
