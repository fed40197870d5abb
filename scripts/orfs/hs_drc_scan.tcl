# Magic drc(full) of every scan__<hs cell> row of scripts/orfs/hs_scan_gds.py
# (the kit cell abutted between two hs taps, flattened).
# env: GDS CELLS OUT.  Writes one line a cell: "<cell> <count> <rule>: <n> ..."
drc off
gds readonly true
gds read $env(GDS)
set fo [open $env(OUT) w]
drc style drc(full)
foreach c $env(CELLS) {
    load $c
    select top cell
    flatten ${c}_flat
    load ${c}_flat
    select top cell
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set rules {}
    foreach {why boxes} [drc listall why] { lappend rules "$why: [llength $boxes]" }
    drc off
    puts $fo "[string range $c 6 end] $n [join $rules { | }]"
    flush $fo
}
close $fo
quit -noprompt
