#!/usr/bin/env tclsh
# Read a generated Liberty file with OpenSTA and with Yosys; any warning or
# error is a failure.  Also checks that both tools see every cell.
#   tclsh char/lint_lib.tcl <lib> [work dir]

source [file join [file dirname [file normalize [info script]]] charlib.tcl]

set lib [file normalize [lindex $argv 0]]
set work [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/char/lint"}]
file mkdir $work
set base [file rootname [file tail $lib]]
set ncells [regexp -all {\n\s*cell\s*\(} [::char::readfile $lib]]

proc check {name ok reason} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $reason" }
}
proc problems {log} {
    lmap l [split $log \n] { if {[regexp -nocase {warning|error} $l]} {string cat $l} else continue }
}

# --- OpenSTA
set sta $work/$base.sta.tcl
::char::writefile $sta "read_liberty $lib\nputs \"ACMIRA_CELLS \[llength \[get_lib_cells */*\]\]\"\n"
catch {exec sta -no_init -exit $sta 2>@1} log
::char::writefile $work/$base.sta.log $log
set p [problems $log]
regexp {ACMIRA_CELLS (\d+)} $log -> n
if {![info exists n]} { set n -1 }
check sta_read_liberty_$base [expr {![llength $p] && $n == $ncells}] \
    "[llength $p] warning/error line(s), $n/$ncells cells: [lindex $p 0]"

# --- Yosys
catch {exec yosys -p "read_liberty -lib $lib" 2>@1} log
::char::writefile $work/$base.yosys.log $log
set p [problems $log]
set ny -1
regexp {Imported (\d+) cell types} $log -> ny
check yosys_read_liberty_$base [expr {![llength $p] && $ny == $ncells}] \
    "[llength $p] warning/error line(s), $ny/$ncells cells: [lindex $p 0]"
