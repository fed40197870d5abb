# Placement helpers for layouts drawn with the acmira generators.
#   measure gen params  -> bbox {x0 y0 x1 y1} (um) the generator paints with x=y=0
#   place gen params x y -> draws with the bbox's lower-left at (x,y); returns
#                           {info bbox} (generator result, placed bbox)
set _pl_here [file dirname [file normalize [info script]]]
set _pl_root [file normalize [file join $_pl_here .. .. ..]]
source [file join $_pl_root gen acmira_gen.tcl]
source [file join $_pl_root gen acmira_dnw.tcl]

namespace eval acmira::place { variable n 0 }

proc acmira::place::cell_bbox {} {
    select top cell
    set g [acmira::tech::get grid]
    lassign [select bbox] x0 y0 x1 y1
    select clear
    return [list [expr {$x0*$g}] [expr {$y0*$g}] [expr {$x1*$g}] [expr {$y1*$g}]]
}

proc acmira::place::measure {gen params} {
    variable n
    set here [cellname list self]
    set tmp _acmira_measure_[incr n]
    load $tmp -silent
    set q $acmira::gen::quiet; set acmira::gen::quiet 1
    acmira::gen::$gen [dict merge $params {x 0 y 0}]
    set acmira::gen::quiet $q
    set b [cell_bbox]
    load $here
    cellname delete $tmp
    return $b
}

proc acmira::place::place {gen params x y} {
    lassign [measure $gen $params] bx0 by0 bx1 by1
    set ox [acmira::gen::snap [expr {$x - $bx0}]]
    set oy [acmira::gen::snap [expr {$y - $by0}]]
    set info [acmira::gen::$gen [dict merge $params [list x $ox y $oy]]]
    return [list $info [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]] $ox $oy]
}

# Size of the ring stack a pocket adds around its box on each side, and
# from the box to the deep n-well edge.
proc acmira::place::pocket_margin {} {
    set tw [acmira::gen::tap_width]
    set a [expr {$tw + [acmira::tech::get rule nwell_ndiff_sp]}]
    return [dict create dnw [expr {$a + [acmira::tech::get rule nwell_dnwell_in]}] \
                        outer [expr {$a + [acmira::tech::get rule nwell_dnwell_in] + [acmira::tech::get rule nwell_dnwell_out]}]]
}
