#!/usr/bin/env tclsh
# resim_check: independent spot check of a Liberty table value.
#
# Given a Liberty file, a cell, an arc (from input -> to output), a timing
# table (cell_rise, cell_fall, rise_transition, fall_transition) and a point
# (slew ns, load pF) -- which need not be an index point -- interpolate the
# Liberty table there, re-simulate exactly that one point in ngspice and
# return the error of the library in percent: 100 * (lib - sim) / sim.
#
# As a library (source this file):
#   ::char::resim_check lib cell from to table slew load spice desc \
#         ?corner tt? ?temp 25? ?vdd 1.8? ?work build/char/resim?
# As a command (prints "PASS <name>" / "FAIL <name>: ..." against -tol %):
#   tclsh char/resim_check.tcl -lib L -cell C -from A -to Y -table cell_rise
#        -slew 0.2 -load 0.01 -spice S -desc D [-corner tt -temp 25 -vdd 1.8]
#        [-tol 10] [-name label] [-work dir]

source [file join [file dirname [file normalize [info script]]] charlib.tcl]

proc ::char::resim_check {lib cell from to table slew load spice desc
                          {corner tt} {temp 25} {vdd 1.8} {work build/char/resim}} {
    # library value (bilinear interpolation, as an STA tool would do)
    set L [lib_cell $lib $cell]
    if {![dict exists $L pins $to tables $from $table]} {
        error "no $table for $from->$to of $cell in $lib"
    }
    set libval [interp2 [dict get $L pins $to tables $from $table] $slew $load]
    # simulation of the single point with the characteriser's own machinery
    lassign [extract_subckt $spice $cell] sub spins
    set d [load_desc $desc $spins]
    set arcs [lmap a [dict get $d arcs] {
        expr {[dict get $a from] eq $from && [dict get $a to] eq $to ? $a : [continue]}
    }]
    if {![llength $arcs]} { error "arc $from->$to not in $desc" }
    dict set d arcs $arcs
    dict set d slews [list $slew]
    dict set d loads [list $load]
    file mkdir $work
    writefile $work/cell.sp $sub
    set jobs [make_jobs $d [list [list 0 0 $slew $load]]]
    set res [parse_results [run_ngspice $work [make_tb $d $cell $corner $temp $vdd $jobs 0 $sub]]]
    if {[llength [failed_points $jobs $res]]} { error "resim: measurement failed (see $work/tb.log)" }
    set r [assemble $d $jobs $res $vdd]
    set simval [lindex [dict get [lindex [dict get $r arcs] 0] tables $table] 0 0]
    return [list [expr {100.0 * ($libval - $simval) / $simval}] $libval $simval]
}

# ---- command-line use
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set o [::char::parse_opts $argv {lib "" cell "" from "" to "" table cell_rise slew "" load ""
        spice "" desc "" corner tt temp 25 vdd 1.8 tol 10 name "" work build/char/resim}]
    dict with o {}
    if {$name eq ""} { set name "resim_${cell}_${from}_${to}_$table" }
    if {[catch {::char::resim_check $lib $cell $from $to $table $slew $load $spice $desc \
                    $corner $temp $vdd $work} r]} {
        puts "FAIL $name: $r"
        exit 1
    }
    lassign $r err lv sv
    set msg [format "lib %.5f ns, sim %.5f ns, error %+.2f%% at slew %s load %s" $lv $sv $err $slew $load]
    puts "resim_check: $msg"
    if {abs($err) <= $tol} { puts "PASS $name" } else { puts "FAIL $name: $msg (tol $tol%)" }
}
