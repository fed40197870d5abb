# Acmira isolated p-well pocket (deep n-well) for Magic (sky130A).
#
#   acmira::gen::dnw_pocket {box {x0 y0 x1 y1} label <bulk net> ring_label <nwell net>}
#
# Paints, around the inner box (the area the devices of the pocket use):
#   - a p+ guard ring (acmira::gen::guardring kind ptap) whose inner edge is
#     the box, labelled `label`: the only contact of the isolated p-well, so
#     the devices' bulk extracts as that net;
#   - the isolated p-well (Magic pwell) over the ring and the box;
#   - an n-well ring over the deep n-well edge, overlapping it by the sky130
#     minimum inside (nwell.5a / nwell.6, 1.03 um) and outside (0.4 um), with
#     an n+ tap ring (acmira::gen::guardring kind ntap) labelled `ring_label`;
#   - the deep n-well (Magic dnwell).
# Two pockets may be placed with their deep n-wells abutting (the dnwell
# boxes touch): the n-well bands then merge and both tap rings keep their
# diff spacing.  Otherwise their deep n-wells must be dnwell_sp apart.
#
# Requires gen/acmira_gen.tcl (sourced here if it is not loaded yet).
# Returns a dict: bbox (outer n-well edge), dnwell, pwell, nwell_hole,
# pring {bbox li}, nring {bbox li}.

if {[info commands ::acmira::gen::guardring] eq ""} {
    source [file join [file dirname [file normalize [info script]]] acmira_gen.tcl]
}

# Deep n-well rules are in tech/acmira.tcl (rule dnwell_*, nwell_dnwell_*).

proc acmira::gen::dnw_pocket {params} {
    set gen acmira::gen::dnw_pocket
    set p [check $gen $params {box {any REQ} label {any REQ} ring_label {any VDD}
                               met1 {bool 0} pmet1 {bool 0}}]
    set b [dict get $p box]
    if {[llength $b] != 4 || [catch {lassign $b x0 y0 x1 y1; expr {$x1 > $x0 && $y1 > $y0}} ok] || !$ok} {
        fail $gen "parameter box = '$b' must be {x0 y0 x1 y1} with x1 > x0 and y1 > y0"
    }
    foreach k {label ring_label} {
        set v [dict get $p $k]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $v]} {
            fail $gen "parameter $k = '$v' must be a net name (rule: the isolated p-well and its n-well ring are named nodes)"
        }
    }
    if {[dict get $p label] eq [dict get $p ring_label]} {
        fail $gen "parameter label = ring_label = '[dict get $p label]': the isolated p-well and the n-well ring must be different nets (rule: p-well isolation)"
    }
    lassign [lmap v $b {snap $v}] x0 y0 x1 y1

    set tw  [tap_width]
    set sp  [R nwell_ndiff_sp]            ;# p+ ring to the n-well hole edge
    set nin [R nwell_dnwell_in]
    set nout [R nwell_dnwell_out]
    # n-well hole (the isolated p-well), deep n-well and n-well outer edge
    set hole [lmap v [bbox_grow [list $x0 $y0 $x1 $y1] [expr {$tw + $sp}]] {snap $v}]
    set dnw  [lmap v [bbox_grow $hole $nin] {snap $v}]
    set outer [lmap v [bbox_grow $dnw $nout] {snap $v}]
    lassign $dnw d0 d1 d2 d3
    foreach {k v} [list width [expr {$d2 - $d0}] height [expr {$d3 - $d1}]] {
        if {$v < [R dnwell_w] - 1e-9} {
            fail $gen "parameter box = '$b' gives a deep n-well $k $v below the minimum [R dnwell_w] (rule: dnwell.2)"
        }
    }

    # wells: deep n-well, isolated p-well over the hole, n-well ring around it
    rect dnwell {*}$dnw
    rect pwell {*}$hole
    lassign $hole h0 h1 h2 h3
    lassign $outer o0 o1 o2 o3
    rect nwell $o0 $o1 $o2 $h1
    rect nwell $o0 $h3 $o2 $o3
    rect nwell $o0 $h1 $h0 $h3
    rect nwell $h2 $h1 $o2 $h3

    # n+ tap ring centred in the part of the n-well band inside the deep
    # n-well (>= nwell_tap_enc from the hole; abutting pockets keep diff_sp)
    set c [snap [expr {($nin - $tw)/2.0}]]
    if {$c < [R nwell_tap_enc] - 1e-9 || 2*($nin - $c - $tw) < [R diff_sp] - 1e-9} {
        fail $gen "n-well band [format %.3f $nin] um cannot hold the n+ ring (rules diff/tap.10, difftap.3)"
    }
    set nbox [bbox_grow $hole $c]
    set nr [guardring [list kind ntap box $nbox met1 [dict get $p met1] well 0 label [dict get $p ring_label]]]
    set pr [guardring [list kind ptap box [list $x0 $y0 $x1 $y1] met1 [dict get $p pmet1] well 0 label [dict get $p label]]]

    return [dict create bbox $outer dnwell $dnw pwell $hole nwell_hole $hole pring $pr nring $nr]
}

# The netlist a pocket promises: nothing but its two named nodes (pins).
proc acmira::gen::dnw_pins {params} {
    set p [check acmira::gen::dnw_pocket $params {box {any {}} label {any REQ} ring_label {any VDD}
                               met1 {bool 0} pmet1 {bool 0}}]
    return [list {*}[dict get $p label] [dict get $p ring_label]]
}
