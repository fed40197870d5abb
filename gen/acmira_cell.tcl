# Acmira row-cell kit: the cell frame and the thin procs a cell source uses
# to paint devices on the row's standard vertical plan.
#
# Vertical plan of every row cell (all derived from tech/acmira.tcl):
#   VGND rail  | n band (nfets)  | middle band (input pads, two met1 tracks)
#              | p band (pfets, in nwell) | VPWR rail
# Gates are vertical poly running from the n band through the middle band to
# the p band; inputs are poly contacts in the middle band whose li pads cover
# two met1 track crossings, so the router can reach them.
#
# A cell source (cells/<cell>/<cell>.tcl) calls, inside Magic:
#   acmira::cell::begin <name> <sites>
#   ... acmira::cell::diff / gate / pcon / li / pin ...
#   acmira::cell::end

source [file join [file dirname [file normalize [info script]]] acmira_gen.tcl]

namespace eval acmira::cell {
    variable cur ""
    variable sites 0
    variable portno 0
    variable hints ""   ;# implant mask hints of the cell being built
    variable npcy {}    ;# y extent of the poly contacts' NPC in this cell
    variable lowpad 0   ;# 1 while a cell with a single low pad is painted (acmira::cell::chain)
}
proc acmira::cell::T {args} { return [::acmira::tech::get {*}$args] }
proc acmira::cell::R {n} { return [::acmira::tech::get rule $n] }
proc acmira::cell::rect {args} { return [::acmira::gen::rect {*}$args] }

# The plan of the row: every y (and the x of tracks and strips) a cell needs.
proc acmira::cell::plan {} {
    set H [T row height]
    set lr [expr {[T row li_rail_w]/2.0}]
    set ext [expr {[R li_licon_enc1] - [R diff_licon_enc1]}] ;# li past the diffusion edge
    set p [dict create H $H]
    # middle band li pads cover met1 tracks 3 and 4 (counted from the VGND rail)
    set t3 [track_y 3]; set t4 [track_y 4]
    dict set p mid0 [expr {$t3 - [R mcon]/2.0}]
    dict set p mid1 [expr {$t4 + [R mcon]/2.0}]
    # diffusion limits: li of a strip keeps li.3 to the rails and the pads
    # ... and the implant of a band keeps implant spacing to the same implant
    # of the flipped row across the rail (half the spacing on each side)
    set ie [expr {[R implant_sp]/2.0 + [R implant_enc]}]
    dict set p nbot [expr {max($lr + [R li_sp] + $ext, $ie)}]
    dict set p ntop [expr {[dict get $p mid0] - [R li_sp] - $ext}]
    # a cell whose only pad is low (lowpad: one pad at ylo, nothing else in the
    # middle band but drain columns and a join beside the pad) lets the p band
    # start below mid1, down to the nwell limit; the pad's contact then rises
    # by `lift` until its li (li.3) or its poly contact (licon.9 + psdm.5a)
    # meets that limit too: the pad li still covers met1 track 3, and the n
    # diffusion may rise with the contact
    variable lowpad
    set pnw [expr {[T row nwell_y] + [R nwell_pdiff_enc]}]
    set lift 0.0
    if {$lowpad} {
        set ptop_pad [expr {[dict get $p mid0] + 2*([R licon]/2.0 + [R li_licon_enc1])}]
        set pcon_lo [expr {[dict get $p mid0] + [R licon]/2.0 + [R li_licon_enc1] + [R licon]/2.0 + [R pcon_pdiff_sp]}]
        set lift [expr {max(0.0, min($pnw - ($ptop_pad + [R li_sp] + $ext), $pnw - $pcon_lo))}]
        set lift [expr {floor($lift / [T grid] + 1e-9) * [T grid]}]
        set ptop_pad [expr {$ptop_pad + $lift}]
        set pcon_lo [expr {$pcon_lo + $lift}]
    } else {
        set ptop_pad [dict get $p mid1]
        set pcon_lo 0
    }
    dict set p lift $lift
    dict set p pbot [expr {max($ptop_pad + [R li_sp] + $ext, $pnw, $pcon_lo)}]
    # ... and the n diffusion may rise up to the low pad (licon.14 to its
    # contact, poly.4 to its poly) where the source contacts stop at ntop
    # (their li keeps li.3 to the pad)
    set yl [expr {[dict get $p mid0] + [R licon]/2.0 + [R li_licon_enc1] + $lift}]
    dict set p ntop_lp [expr {$lowpad ? min($yl - [R licon]/2.0 - [R pcon_diff_sp], $yl - [R licon]/2.0 - [R poly_licon_enc1] - [R poly_diff_sp]) : [dict get $p ntop]}]
    dict set p ptop [expr {min($H - $lr - [R li_sp] - $ext, $H - $ie)}]
    # first strip centre: diffusion keeps half the diff spacing to the edge
    dict set p strip0 [expr {[R diff_sp]/2.0 + [R diff_licon_enc] + [R licon]/2.0}]
    return $p
}
proc acmira::cell::track_x {k} { return [expr {[T row li_offset] + $k*[T row li_pitch]}] }
proc acmira::cell::track_y {k} { return [expr {[T row m1_offset] + $k*[T row m1_pitch]}] }
# Strip centre k for gate length L (strips and gates alternate at min pitch).
proc acmira::cell::strip {k {L ""}} {
    if {$L eq ""} { set L [T device lmin] }
    set pitch [expr {$L + 2*[R licon_gate_sp] + [R licon]}]
    return [expr {[dict get [plan] strip0] + $k*$pitch}]
}

# ---------------------------------------------------------------- frame
proc acmira::cell::begin {name nsites} {
    variable cur; variable sites; variable portno; variable hints
    set cur $name; set sites $nsites; set portno 0
    variable npcy {}
    # implants drawn full width, n+ below the nwell edge and p+ above (as the
    # hs cells), so that abutting cells' implants merge in any merged GDS,
    # not only where Magic patches a parent cell
    set W [expr {$nsites * [T row site_w]}]
    set ne [T row nwell_ext]
    set hints [dict create NSDM [list [list 0 [expr {-$ne}] $W [T row nwell_y]]] \
                           PSDM [list [list 0 [T row nwell_y] $W [expr {[T row height]+$ne}]]]]
    drc off
    load $name
    # sc device types are locked by default (TOOLCHAIN.md)
    tech unlock scnfet
    tech unlock scpfet
    tech unlock scpfethvt
    set W [expr {$nsites * [T row site_w]}]
    set H [T row height]
    set rw [expr {[T row rail_w]/2.0}]
    set lr [expr {[T row li_rail_w]/2.0}]
    set ne [T row nwell_ext]
    # wells: nwell over the p band (overhanging like the hs cells), pwell below
    rect nwell [expr {-$ne}] [T row nwell_y] [expr {$W+$ne}] [expr {$H+$ne}]
    rect pwell 0 [expr {-$ne}] $W [T row nwell_y]
    # rails: met1 and li, mcons on the li tracks
    foreach y [list 0 $H] net {VGND VPWR} {
        rect metal1 0 [expr {$y-$rw}] $W [expr {$y+$rw}]
        rect locali 0 [expr {$y-$lr}] $W [expr {$y+$lr}]
        for {set k 0} {$k < $nsites} {incr k} {
            set x [track_x $k]; set h [expr {[R mcon]/2.0}]
            rect mcon [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        }
    }
    return [dict create W $W H $H]
}

# Ports in the hs order: signal pins first (given by the cell), then power.
proc acmira::cell::end {} {
    variable cur; variable sites
    set W [expr {$sites * [T row site_w]}]
    set H [T row height]
    set rw [expr {[T row rail_w]/2.0}]
    pinbox VPWR metal1 [list 0 [expr {$H-$rw}] $W [expr {$H+$rw}]] inout power
    pinbox VGND metal1 [list 0 [expr {-$rw}] $W $rw] inout ground
    pinbox VPB nwell [list 0 [T row nwell_y] $W $H] inout power
    pinbox VNB pwell [list 0 0 $W [T row nwell_y]] inout ground
    # boundary in lambda (0.01 um): FIXED_BBOX also makes areaid.standardc
    set lam 0.01
    variable hints
    # NPC as one full-width band over the cell's poly contacts (the hs cells
    # draw it full width too), so abutting cells' NPC merge instead of
    # facing each other closer than npc.2
    variable npcy
    if {[llength $npcy] && ![dict exists $hints NPC]} {
        # every cell's band spans at least the NPC of both pad rows, so two
        # abutting bands never meet with small offsets (npc.1 at the step)
        set e [expr {[R licon]/2.0 + [R npc_enc]}]
        set ys [lsort -real [concat $npcy [expr {[ylo] - $e}] [expr {[yhi] + $e}]]]
        dict set hints NPC [list [list 0 [lindex $ys 0] $W [lindex $ys end]]]
    }
    dict for {layer boxes} $hints {
        set v {}
        foreach b $boxes { foreach x $b { lappend v [expr {round($x/$lam)}] } }
        property MASKHINTS_$layer $v
    }
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($W/$lam)}] [expr {round($H/$lam)}]]
    property LEFclass "CORE"
    property LEFsite [T row site_name]
    property LEFsymmetry "X Y"
    select top cell
}

proc acmira::cell::pinbox {name layer b {dir input} {use signal}} {
    variable portno
    lassign $b x0 y0 x1 y1
    box values [::acmira::gen::um $x0] [::acmira::gen::um $y0] [::acmira::gen::um $x1] [::acmira::gen::um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make [incr portno]
    port class $dir
    port use $use
}
# A signal pin on li: dir input|output.
proc acmira::cell::pin {name b dir} { pinbox $name locali $b $dir signal }

# ---------------------------------------------------------------- devices
# One diffusion band with strips at x centres xs; gates between consecutive
# strips (L wide, centred in the gap); each strip's li runs over the contact
# and optionally on to a rail (to = VGND|VPWR) or to a y (a number).
#   pol n|p   y0 y1 diffusion extent   to: list per strip (- for no extension)
#   type: the device (default nfet_01v8 / pfet_01v8); nfet_01v8_lvt,
#   pfet_01v8_hvt and pfet_01v8_lvt get their LVTN/HVTP from Magic (the fet
#   grown by vt_gate_enc), so the band keeps half of vt_sp plus vt_gate_enc
#   to the rail beside it and to the cell edges (abutting and flipped rows).
proc acmira::cell::diff {pol y0 y1 xs to {L ""} {type ""}} {
    if {$L eq ""} { set L [T device lmin] }
    set c [R licon]; set e [R diff_licon_enc]; set e1 [R diff_licon_enc1]
    set w [format %g [::acmira::gen::snap [expr {$y1 - $y0}]]]
    if {$type eq ""} { set type [expr {$pol eq "n" ? "nfet_01v8" : "pfet_01v8"}] }
    variable cur
    if {[string index $type 0] ne $pol} {
        ::acmira::gen::fail acmira::cell::diff "cell $cur: parameter type = $type in the $pol band (rule: nfets in the n band, pfets in the p band)"
    }
    # Magic paint type: the standard-cell types where the kit's Magic tech has
    # them (nfet W down to wmin_sc_nfet), the plain lvt types otherwise
    set magic {nfet_01v8 scnfet pfet_01v8 scpfet pfet_01v8_hvt scpfethvt nfet_01v8_lvt nfetlvt pfet_01v8_lvt pfetlvt}
    set sc [expr {[string match sc* [expr {[dict exists $magic $type] ? [dict get $magic $type] : ""}]]}]
    ::acmira::gen::check_device "cell $cur: acmira::cell::diff" [dict create type $type w $w l $L sc $sc]
    # the band limits of the row plan (rails, pads, implants, nwell)
    set pl [plan]
    set lo [dict get $pl [expr {$pol eq "n" ? "nbot" : "pbot"}]]
    set hi [dict get $pl [expr {$pol eq "n" ? "ntop_lp" : "ptop"}]]
    # contacts of source strips (to a rail) stay below the plan's ntop
    set ctop [expr {$pol eq "n" ? [dict get $pl ntop] - $e1 : $y1}]
    set vt [expr {$type in {nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt}}]
    set ve [expr {[R vt_sp]/2.0 + [R vt_gate_enc]}]
    set why "rails, pads, implant spacing"
    if {$vt} {
        if {$pol eq "n"} { set lo [expr {max($lo, $ve)}] } else { set hi [expr {min($hi, [T row height] - $ve)}] }
        set why "rails, pads, implant spacing; [string range $type 10 end] implant: vt_sp/2 + vt_gate_enc to the rail"
    }
    if {$y0 < $lo - 1e-9 || $y1 > $hi + 1e-9} {
        ::acmira::gen::fail acmira::cell::diff "cell $cur: $pol diffusion [format %g $y0]..[format %g $y1] leaves the $pol band [format %g $lo]..[format %g $hi] of the row plan ($why)"
    }
    if {$vt} {
        variable sites
        set W [expr {$sites * [T row site_w]}]
        set g0 [expr {([lindex $xs 0] + [lindex $xs 1] - $L)/2.0}]
        set g1 [expr {([lindex $xs end-1] + [lindex $xs end] + $L)/2.0}]
        if {$g0 < $ve - 1e-9 || $g1 > $W - $ve + 1e-9} {
            ::acmira::gen::fail acmira::cell::diff "cell $cur: $type gates $g0..$g1 closer than vt_sp/2 + vt_gate_enc = $ve to a cell edge (0..$W) (rule: lvtn.2/hvtp.2 with abutting cells)"
        }
    }
    set fet [dict get $magic $type]
    set d [expr {$pol eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$pol eq "n" ? "ndiffc" : "pdiffc"}]
    rect $d [expr {[lindex $xs 0]-$c/2.0-$e}] $y0 [expr {[lindex $xs end]+$c/2.0+$e}] $y1
    set H [T row height]
    set lis {}
    foreach x $xs t $to {
        set cy1 [expr {$t in {VGND VPWR} ? min($y1-$e1, $ctop) : $y1-$e1}]
        # a contact area lower than one cut gets no cut in the GDS (Magic
        # paints the contact type but writes no licon): the strip would float
        if {$cy1 - ($y0+$e1) < $c - 1e-9} {
            ::acmira::gen::fail acmira::cell::diff "cell $cur: $pol diffusion [format %g $y0]..[format %g $y1]: the contact of the strip at x [format %g $x] spans [format %g [expr {$cy1-$y0-$e1}]] um below the plan's ntop, less than one licon ([format %g $c]) with diff_licon_enc1 ([format %g $e1]) (rule licon.1/licon.5c: no cut, the strip floats)"
        }
        rect $dc [expr {$x-$c/2.0}] [expr {$y0+$e1}] [expr {$x+$c/2.0}] $cy1
        set ly0 [expr {$y0+$e1-[R li_licon_enc1]}]; set ly1 [expr {$cy1+[R li_licon_enc1]}]
        switch -- $t {
            VGND { set ly0 0 }
            VPWR { set ly1 $H }
            - {}
            default { set ly0 [expr {min($ly0,$t)}]; set ly1 [expr {max($ly1,$t)}] }
        }
        lappend lis [rect locali [expr {$x-$c/2.0}] $ly0 [expr {$x+$c/2.0}] $ly1]
    }
    # gate regions: the sc device type over the diffusion between strips
    for {set i 0} {$i+1 < [llength $xs]} {incr i} {
        set m [expr {([lindex $xs $i] + [lindex $xs $i+1])/2.0}]
        rect $fet [expr {$m-$L/2.0}] $y0 [expr {$m+$L/2.0}] $y1
    }
    return $lis
}
# Gate centre between strips i and i+1.
proc acmira::cell::gx {xs i} { return [expr {([lindex $xs $i] + [lindex $xs $i+1])/2.0}] }
# Vertical gate poly centred at x from y0 to y1.
proc acmira::cell::gate {x y0 y1 {L ""}} {
    if {$L eq ""} { set L [T device lmin] }
    return [rect poly [expr {$x-$L/2.0}] $y0 [expr {$x+$L/2.0}] $y1]
}
# Poly contact centred at (x,y) with its poly pad and li pad (li box returned).
# Pads are narrow in x (enclosures along y) so that a pad on track 0 keeps
# half of poly.2 / li.3 to the cell edge and to any abutting neighbour.
# Near a cell edge the contact moves inward so its NPC keeps half of npc.2 to
# the edge; the li pad still covers the track at x.
proc acmira::cell::pcon {x y} {
    variable sites
    set W [expr {$sites * [T row site_w]}]
    set m [expr {[R npc_sp]/2.0 + [R npc_enc] + [R licon]/2.0}]
    set xc [::acmira::gen::snap [expr {min(max($x, $m), $W - $m)}]]
    lassign [::acmira::gen::polycont_at $xc $y 0 y] x0 y0 x1 y1
    variable npcy
    set e [expr {[R licon]/2.0 + [R npc_enc]}]
    lappend npcy [expr {$y - $e}] [expr {$y + $e}]
    set h [expr {[R li_w]/2.0}]
    return [rect locali [expr {min($x0, $x-$h)}] $y0 [expr {max($x1, $x+$h)}] $y1]
}
proc acmira::cell::li {x0 y0 x1 y1} { return [rect locali $x0 $y0 $x1 $y1] }
# Pin access: widen the vertical li column b = {x0 y0 x1 y1} at met1 track j
# so that a whole mcon centred on the li track nearest to the column lies in
# the li (the crossing a router lands on; li encloses mcon by 0 in the kit's
# tech LEF).  Refused if track j is not on the column or the track is too far
# to reach without a separate li piece.  Returns the li box painted.
proc acmira::cell::reach {b j} {
    variable cur
    lassign $b x0 y0 x1 y1
    set h [expr {[R mcon]/2.0}]
    set k [expr {round((($x0+$x1)/2.0 - [T row li_offset]) / [T row li_pitch])}]
    set tx [track_x $k]; set ty [track_y $j]
    if {$ty - $h < $y0 - 1e-9 || $ty + $h > $y1 + 1e-9} {
        ::acmira::gen::fail acmira::cell::reach "cell $cur: met1 track $j (y $ty) leaves the li column $y0..$y1 (mcon $h either side)"
    }
    if {$tx - $h > $x1 + 1e-9 || $tx + $h < $x0 - 1e-9} {
        ::acmira::gen::fail acmira::cell::reach "cell $cur: li track $k (x $tx) does not touch the li column $x0..$x1"
    }
    return [li [expr {min($x0, $tx-$h)}] [expr {$ty-$h}] [expr {max($x1, $tx+$h)}] [expr {$ty+$h}]]
}
# li -> met1 contact centred at (x,y); returns the met1 box.
proc acmira::cell::mcon {x y {dir y}} {
    set h [expr {[R mcon]/2.0}]
    return [::acmira::gen::mcon_box [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]] $dir]
}

# ---------------------------------------------------------------- shared bodies
# Middle-band pad centres: a pad (li 0.33 tall) sits in the bottom or the top
# of the band; thin li links run along the band's bottom or top edge.
proc acmira::cell::padh {} { return [expr {[R licon]/2.0 + [R li_licon_enc1]}] }
proc acmira::cell::ylo {} { return [expr {[dict get [plan] mid0] + [padh]}] }
proc acmira::cell::yhi {} { return [expr {[dict get [plan] mid1] - [padh]}] }
proc acmira::cell::lolink {} { set m [dict get [plan] mid0]; return [list $m [expr {$m + [R li_w]}]] }
proc acmira::cell::hilink {} { set m [dict get [plan] mid1]; return [list [expr {$m - [R li_w]}] $m] }

# Poly from a gate at gx to a pad at px, at the pad's height y.
proc acmira::cell::poly_link {gx px y {L ""}} {
    if {$L eq ""} { set L [T device lmin] }
    set h [expr {[R licon]/2.0 + [R poly_licon_enc1]}]
    rect poly [expr {min($gx-$L/2.0,$px)}] [expr {$y-$h}] [expr {max($gx+$L/2.0,$px)}] [expr {$y+$h}]
}

# Tie cell body (3 sites).  The nfet (VGND source) and the pfet (VPWR source)
# hold each other's gate: the pfet drain H is high, the nfet drain L is low.
#   n band: strip 0 VGND, strip 1 L;   nfet gate -> upper pad on track 0 -> H
#   p band: strip 1 H, strip 2 VPWR;   pfet gate -> lower pad on track 2 -> L
# Returns {H li box, L li box}.  tiehi exports H, tielo exports L.
proc acmira::cell::tie_body {name wn wp} {
    set p [plan]
    begin $name 3
    set ntop [dict get $p ntop]; set pbot [dict get $p pbot]
    set nb [diff n [expr {$ntop-$wn}] $ntop [list [strip 0] [strip 1]] {VGND -}]
    set pb [diff p $pbot [expr {$pbot+$wp}] [list [strip 1] [strip 2]] {- VPWR}]
    set gn [expr {([strip 0]+[strip 1])/2.0}]
    set gp [expr {([strip 1]+[strip 2])/2.0}]
    set ec [R poly_endcap]
    gate $gn [expr {$ntop-$wn-$ec}] [expr {[yhi]+[R licon]/2.0+[R poly_licon_enc1]}]
    gate $gp [expr {[ylo]-[R licon]/2.0-[R poly_licon_enc1]}] [expr {$pbot+$wp+$ec}]
    # nfet gate: upper pad on track 0, li over to the H column
    lassign [pcon [track_x 0] [yhi]] ux0 uy0 ux1 uy1
    poly_link $gn [track_x 0] [yhi]
    lassign [lindex $pb 0] hx0 hy0 hx1 hy1
    lassign [hilink] k0 k1
    set hcol [li $hx0 $k0 $hx1 $hy1]
    li $ux0 $k0 $hx1 $k1
    # pfet gate: lower pad on track 2, li over to the L column
    lassign [pcon [track_x 2] [ylo]] lx0 ly0 lx1 ly1
    poly_link $gp [track_x 2] [ylo]
    lassign [lindex $nb 1] cx0 cy0 cx1 cy1
    lassign [lolink] k0 k1
    set lcol [li $cx0 $cy0 $cx1 $k1]
    li $cx0 $k0 $lx1 $k1
    return [list $hcol $lcol]
}

# Decoupling capacitor body: one long nfet (gate to VPWR, source and drain to
# VGND) and one long pfet (gate to VGND, source and drain to VPWR), their
# gate lengths filling the cell.  The nfet gate reaches VPWR through a pad on
# the last track (the pfet stops short of it); the pfet gate reaches VGND
# through a pad on track 0 (the nfet starts after it).
proc acmira::cell::decap_body {name nsites} {
    set p [plan]
    set f [begin $name $nsites]
    set W [dict get $f W]
    set lmin [T device lmin]
    set pitch [expr {[strip 1] - [strip 0]}]
    set s0 [strip 0]
    set xn [list [expr {$s0+$pitch}] [expr {$W-$s0}]]
    set xp [list $s0 [expr {$W-$s0-$pitch}]]
    set gap [expr {2*[R licon_gate_sp] + [R licon]}]
    set ln [expr {[lindex $xn 1]-[lindex $xn 0]-$gap}]
    set lp [expr {[lindex $xp 1]-[lindex $xp 0]-$gap}]
    # pads: nfet gate pad low on the last track, pfet gate pad above it
    set bh [expr {[R licon]/2.0 + [R poly_licon_enc1]}]
    set ynp [ylo]
    set ypp [expr {$ynp + 2*$bh + [R poly_sp]}]
    set ntop [expr {$ynp - [padh] - [R li_sp] - ([R li_licon_enc1] - [R diff_licon_enc1])}]
    set pbot [expr {max($ypp + [R licon]/2.0 + [R pcon_pdiff_sp],
                        $ypp + [padh] + [R li_sp] + [R li_licon_enc1] - [R diff_licon_enc1])}]
    set ptop [dict get $p ptop]
    diff n [dict get $p nbot] $ntop $xn {VGND VGND} $ln
    diff p $pbot $ptop $xp {VPWR VPWR} $lp
    set gn [expr {([lindex $xn 0]+[lindex $xn 1])/2.0}]
    set gpx [expr {([lindex $xp 0]+[lindex $xp 1])/2.0}]
    set ec [R poly_endcap]
    set xr [track_x [expr {$nsites-1}]]
    set xl [track_x 0]
    gate $gn [expr {[dict get $p nbot]-$ec}] [expr {$ynp+$bh}] $ln
    gate $gpx [expr {$ypp-$bh}] [expr {$ptop+$ec}] $lp
    lassign [pcon $xr $ynp] a0 a1 a2 a3
    poly_link $gn $xr $ynp $ln
    li [expr {$xr-[R li_w]/2.0}] $a1 [expr {$xr+[R li_w]/2.0}] [T row height]
    lassign [pcon $xl $ypp] b0 b1 b2 b3
    poly_link $gpx $xl $ypp $lp
    li [expr {$xl-[R li_w]/2.0}] 0 [expr {$xl+[R li_w]/2.0}] $b3
    return [list $ln $lp [expr {$ntop-[dict get $p nbot]}] [expr {$ptop-$pbot}]]
}
source [file join [file dirname [file normalize [info script]]] acmira_cell_pinv.tcl]
