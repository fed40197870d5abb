# The project's one Magic sign-off recipe: DRC count, LVS extraction and
# parasitic extraction, used by every flow (generator cases, row cells, cell
# contexts, arrays, blocks, kit cells, the square-root loop, damaged copies).
#
#   source scripts/signoff/recipe.tcl
#   acmira::signoff::drc_count <file>      ;# drc(full) of the loaded cell
#   acmira::signoff::lvs <cell> <spice file>  ;# connectivity netlist for netgen
#   acmira::signoff::pex <cell> [<dir>]       ;# simulation netlist (R + C)
#   acmira::signoff::conly <cell> [<dir>]     ;# C-only netlist
#   acmira::signoff::save_mag <cell>          ;# .mag with the fixed timestamp
#   acmira::signoff::gds_write <file>         ;# GDS with the fixed date stamps
#
# drc: Magic's default style drc(fast) has no tap or latch-up rules, so the
# full deck always; `drc count` can say "error tiles" yet 0, so the count is
# `drc list count total`.  Writes "MAGIC_DRC <n>" and one line per rule.
#
# pex writes into <dir>:
#   <cell>.c.spice       C-only extraction (cthresh 0): the capacitance reference
#   <cell>.rc_raw.spice  Magic's R+C netlist as Magic writes it (kept for the
#                        consistency test's negative control)
#   <cell>.pex.spice     the simulation netlist: Magic's R network and devices,
#                        every capacitance of the C-only extraction once
#   (.c.spice and .pex.spice in canonical form, see Determinism below)
#
# Why two extractions: with `extract do resistance` Magic's extresist adds each
# coupling capacitance of a net to that net's ground capacitance again and
# splits it over the subnodes, while ext2spice keeps both the coupling
# capacitors and the net's lumped substrate capacitor (upstream issue
# "extresist converts coupling capacitance to substrate capacitance and can
# double-count preserved coupling caps").  The per-net total grows 1.3-2x
# (TOOLCHAIN.md).  scripts/signoff/pex_assemble.py keeps Magic's resistor
# network and devices, writes the coupling capacitors of the C-only
# extraction once, and distributes each net's C-only substrate capacitance
# over the net's subnodes in the proportions extresist gave them.
# scripts/signoff/capcheck.py proves the per-net totals against the C-only
# extraction (make test).
#
# Determinism: Magic writes the elements of an extraction, the terminals of
# its capacitors and the numbers of extresist's subnodes (N.t3, N.n0) in an
# order that follows memory addresses, which change from run to run.  The
# C-only and the simulation netlists are therefore rewritten in a canonical
# form (scripts/signoff/pex_canon.py: subnodes named by colour refinement of
# the network, terminals of R and C sorted, elements sorted and renumbered):
# one layout, one text, on every run and machine.  Magic stamps .mag files
# and GDS structures with the time: save_mag and gds_write put the fixed stamp
# (SOURCE_DATE_EPOCH, or 1) there instead (tests: build/determinism.result).
namespace eval acmira::signoff {
    variable here [file dirname [file normalize [info script]]]
}

# the time stamp written into .mag and GDS: SOURCE_DATE_EPOCH if set, else 1
# (Magic reads a zero .mag timestamp as "never written")
proc acmira::signoff::stamp {} {
    if {[info exists ::env(SOURCE_DATE_EPOCH)] && [string is digit -strict $::env(SOURCE_DATE_EPOCH)]} {
        return $::env(SOURCE_DATE_EPOCH)
    }
    return 1
}

# save CELL (the edit cell) as <cell>.mag with the fixed timestamp instead of
# the time of the last edit
proc acmira::signoff::save_mag {cell} {
    cellname timestamp $cell [stamp]
    save $cell
}

# GDS date fields of unix time T in UTC: years since 1900, month, day, hour,
# minute, second (Magic's Tcl has no `clock`; civil date from the day count)
proc acmira::signoff::gds_date {t} {
    set z [expr {$t / 86400 + 719468}]
    set sec [expr {$t % 86400}]
    set era [expr {$z / 146097}]
    set doe [expr {$z - $era * 146097}]
    set yoe [expr {($doe - $doe / 1460 + $doe / 36524 - $doe / 146096) / 365}]
    set doy [expr {$doe - (365 * $yoe + $yoe / 4 - $yoe / 100)}]
    set mp [expr {(5 * $doy + 2) / 153}]
    set d [expr {$doy - (153 * $mp + 2) / 5 + 1}]
    set m [expr {$mp < 10 ? $mp + 3 : $mp - 9}]
    set y [expr {$yoe + $era * 400 + ($m <= 2)}]
    return [list [expr {$y - 1900}] $m $d [expr {$sec / 3600}] [expr {$sec % 3600 / 60}] [expr {$sec % 60}]]
}

# gds write FILE, then its date stamps fixed: Magic 8.3 writes the time of
# writing as every structure's (and the library's) modification date;
# `gds datestamp` sets only the creation date.  Every BGNLIB and BGNSTR
# record gets the fixed stamp (UTC) as both dates.
proc acmira::signoff::gds_write {file} {
    gds write $file
    set date [binary format S6 [gds_date [stamp]]]
    set f [open $file rb]; set d [read $f]; close $f
    set n [string length $d]
    set i 0
    set out {}
    while {$i + 4 <= $n} {
        binary scan $d @${i}SuSu len type
        if {$len < 4 || $i + $len > $n} { error "gds_write: $file: bad record at byte $i" }
        if {($type == 0x0102 || $type == 0x0502) && $len == 28} {
            append out [string range $d $i [expr {$i + 3}]] $date $date
        } else {
            append out [string range $d $i [expr {$i + $len - 1}]]
        }
        incr i $len
        if {$type == 0x0400} break   ;# ENDLIB
    }
    # keep any padding after ENDLIB
    append out [string range $d $i end]
    set f [open $file wb]; puts -nonewline $f $out; close $f
}

# drc(full) of the cell under the box (select top cell first); writes the
# count and the rules to FILE and returns the count
proc acmira::signoff::drc_count {file} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set f [open $file w]
    puts $f "MAGIC_DRC $n"
    foreach {why boxes} [drc listall why] { puts $f "  $why: [llength $boxes]" }
    close $f
    return $n
}

# connectivity extraction for LVS (netgen): devices and nets, no parasitics;
# the .ext files go beside FILE.
# args: extra `extract` options before `extract all` (blocks: `no all`)
proc acmira::signoff::lvs {cell file args} {
    set dir [file dirname [file normalize $file]]
    extract path $dir
    foreach o $args { extract {*}$o }
    extract all
    ext2spice lvs
    ext2spice -p $dir -o $file $cell
}

# C-only extraction of the loaded cell into <dir>/<cell>.c.spice (flat, every
# capacitance, no threshold); also the reference of the cross-check
# (scripts/signoff/pex_crosscheck.py)
proc acmira::signoff::conly {cell {dir .}} {
    set dir [file normalize $dir]
    file mkdir $dir
    extract path $dir
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    # (ext2spice keeps `extresist on` from an earlier R+C netlist of the session)
    ext2spice extresist off
    ext2spice -p $dir -o [file join $dir $cell.c.spice] $cell
    canon [file join $dir $cell.c.spice]
}

# rewrite an extracted netlist in canonical form (scripts/signoff/pex_canon.py)
proc acmira::signoff::canon {file} {
    variable here
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    exec $py [file join $here pex_canon.py] $file
}

proc acmira::signoff::pex {cell {dir .}} {
    variable here
    set dir [file normalize $dir]
    # 1. C only: the capacitance reference
    conly $cell $dir
    # 2. R + C: the resistor network (extresist inside extract)
    extresist tolerance 10
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p $dir -o [file join $dir $cell.rc_raw.spice] $cell
    extract no resistance
    # 3. one capacitance set: Magic's R network + the C-only capacitances,
    #    in canonical form (one text for one layout)
    set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    exec $py [file join $here pex_assemble.py] [file join $dir $cell.rc_raw.spice] \
        [file join $dir $cell.c.spice] -o [file join $dir $cell.pex.spice]
}
