# Bad parameter lists must be refused with the right message.
# usage: tclsh scripts/bad_cases.tcl tests/cases/bad/*.case
# Each case sets gen, params and expect (a regexp the error must match).
# Parameter checks run before any painting, so plain tclsh suffices; a case
# that is NOT refused reaches Magic's `box` command, which is undefined here
# and is reported as "accepted".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root gen acmira_gen.tcl]
set acmira::gen::quiet 1
foreach f $argv {
    set name [file rootname [file tail $f]]
    unset -nocomplain gen params expect
    source $f
    set code [catch {acmira::gen::$gen $params} msg opts]
    set ec [dict get $opts -errorcode]
    if {$code == 0 || [lindex $ec 0] ne "ACMIRA"} {
        puts "FAIL bad/$name: not refused by a parameter check ([string range $msg 0 120])"
    } elseif {![regexp -- $expect $msg]} {
        puts "FAIL bad/$name: wrong message: $msg"
    } else {
        puts "PASS bad/$name refused: $msg"
    }
}
