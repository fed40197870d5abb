#!/usr/bin/env tclsh
# Damaged copy of a characterisation (make -C char test): the run of
# char_characterize_inv_1 (its control: the same characterize.tcl command
# in the same test, undamaged, which must PASS) with ACMIRA_NGSPICE_DAMAGE=abort,
# so that the runner (py/acmira/sim.py) makes every transient really abort
# half-way ("Timestep too small"; ngspice still writes the data up to the
# abort and may exit 0).  The characterisation must then
#   * re-run the aborted points once alone (with the failed points' 4x window,
#     retry4/), and stop when they abort again: exit non-zero with
#     "ERROR: ngspice: deck <work>/retry4/tb.sp ...: ngspice aborted";
#   * write no Liberty.
#   tclsh char/test_abort.tcl -spice S -cell C -desc D -out LIB -work DIR
#        [-corner tt -temp 25 -vdd 1.8]
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

set o [::char::parse_opts $argv {spice "" cell "" desc "" out "" work "" corner tt temp 25 vdd 1.8}]
dict with o {}
foreach k {spice cell desc out work} { if {[set $k] eq ""} { ::char::die "test_abort: missing -$k" } }
set work [file normalize $work]
file delete -force $out $work
set env(ACMIRA_NGSPICE_DAMAGE) abort
set rc [catch {exec tclsh [file join $::char::dir characterize.tcl] -spice $spice -cell $cell -desc $desc \
                   -corner $corner -temp $temp -vdd $vdd -out $out -work $work 2>@1} log]
unset env(ACMIRA_NGSPICE_DAMAGE)
set err [lindex [lmap l [split $log \n] {expr {[string match "characterize: ERROR: *" $l] ? $l : [continue]}}] 0]
set deck $work/retry4/tb.sp
set why {}
if {!$rc} { lappend why "characterize.tcl exited 0" }
if {[file exists $out]} { lappend why "$out written" }
if {![regexp {point\(s\) aborted } $log] || ![regexp {retrying them with 4.0x} $log]} { lappend why "the aborted points were not re-run alone" }
if {[regexp {retrying them with 16.0x} $log]} { lappend why "the aborted points were re-run more than once" }
if {[string first "ERROR: ngspice: deck $deck " $err] < 0 || ![regexp {aborted} $err]} {
    lappend why "no error naming the aborted deck $deck (got: [expr {$err ne "" ? $err : [lindex [split $log \n] end]}])"
}
if {[llength $why]} {
    puts "FAIL char_abort_caught_$cell: [join $why {; }]"
} else {
    puts "PASS char_abort_caught_$cell: every transient aborted (ACMIRA_NGSPICE_DAMAGE=abort), retried once alone, stopped naming [file tail [file dirname $deck]]/tb.sp, no Liberty"
}
