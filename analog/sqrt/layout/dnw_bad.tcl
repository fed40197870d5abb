# dnw_pocket must refuse bad parameter lists with the expected message.
# usage: tclsh dnw_bad.tcl tests/cases/sqrt/dnw_bad.cases
# (checks run before painting; a list that is not refused reaches Magic's
# `box`, undefined in plain tclsh, and is reported as accepted)
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. gen acmira_dnw.tcl]
set acmira::gen::quiet 1
set f [open [lindex $argv 0]]
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign [lmap s [split $line |] {string trim $s}] name params expect
    set params [lindex $params 0]; set expect [lindex $expect 0]
    set code [catch {acmira::gen::dnw_pocket $params} msg opts]
    if {$code == 0 || [lindex [dict get $opts -errorcode] 0] ne "ACMIRA"} {
        puts "FAIL sqrt/dnw_bad_$name: not refused by a parameter check ([string range $msg 0 120])"
    } elseif {![regexp -- $expect $msg]} {
        puts "FAIL sqrt/dnw_bad_$name: wrong message: $msg"
    } else {
        puts "PASS sqrt/dnw_bad_$name refused: $msg"
    }
}
