# Acmira parametric inverters and buffers (in the manner of OpenRAM's pinv):
# one body for every inverter, buffer, clock buffer and delay cell of the
# library.  A cell source is a single call, e.g.
#
#   acmira::cell::pinv acmira__inv_2 {nf 2 wn 0.65 wp 1.0 ntype nfet_01v8_lvt}
#   acmira::cell::pbuf acmira__buf_4 {stages {{nf 1 ...} {nf 4 ...}}}
#
# Stage parameters (a Tcl dict; every key checked, sizes snapped up):
#   nf     fingers of each device (strips S D S D ..., drains odd strips)
#   wn wp  width of one finger (um)
#   l      gate length (default the device minimum of tech/acmira.tcl)
#   ntype  nfet_01v8 | nfet_01v8_lvt          (default nfet_01v8)
#   ptype  pfet_01v8 | pfet_01v8_hvt | pfet_01v8_lvt  (default pfet_01v8)
# Devices sit at the top of the n band and the bottom of the p band (beside
# the middle band); the stage's diffusion is one strip row, sources on the
# even strips to the rails.
#
# Input of a stage: a poly contact in the middle band.  The first stage's pad
# (the pin A) lies on li track 0; a later stage's pad on its own first (source)
# strip, linked in li from the previous stage's drain column.  An inverter
# (one stage) has its pad low (ylo) and, with three or more fingers, its drain
# columns joined at the same height right of the pad: one li row in the
# middle band, so its diffusions reach further into it.  In a buffer, a
# stage of one or two fingers takes its input at the middle of the band;
# with three or more, its pad sits low (ylo) and its drain columns are
# joined high (yhi), where the next stage's pad then sits.
# Stages are separate diffusions, diff_sp apart.  The output pin is the
# last stage's drain column nearest an li track, widened for a whole mcon at
# met1 track 4 (pin access, acmira::cell::reach).
# Cell width: the last diffusion plus half of diff_sp, rounded up to sites.

namespace eval acmira::cell {}

# parameter spec of one stage (acmira::gen::check)
proc acmira::cell::stage_spec {} {
    return [dict create nf {int 1 1} wn {size REQ} wp {size REQ} l [list size [T device lmin]] \
                ntype {enum:nfet_01v8|nfet_01v8_lvt nfet_01v8} \
                ptype {enum:pfet_01v8|pfet_01v8_hvt|pfet_01v8_lvt pfet_01v8}]
}
# strip pitch of gate length L
proc acmira::cell::pitch_of {L} { return [expr {$L + 2*[R licon_gate_sp] + [R licon]}] }

# Strip centres of every stage of a chain of checked stages (list of lists)
# and the cell width in sites.  A later stage starts diff_sp after the
# previous diffusion; the last stage of a buffer moves right until its first
# drain strip sits on an li track, so that the output pin holds a whole mcon
# without widening towards its input pad.
proc acmira::cell::chain_xs {stages} {
    set x [dict get [plan] strip0]
    set all {}
    set k 0
    foreach s $stages {
        set pt [pitch_of [dict get $s l]]
        if {$k > 0} { set x [expr {$x + [R licon] + 2*[R diff_licon_enc] + [R diff_sp]}] }
        if {$k > 0 && $k == [llength $stages] - 1} {
            set xd [expr {$x + $pt}]
            set kk [expr {int(ceil(($xd - [T row li_offset]) / [T row li_pitch] - 1e-9))}]
            set x [::acmira::gen::snap [expr {$x + [track_x $kk] - $xd}]]
        }
        set xs {}
        for {set i 0} {$i <= [dict get $s nf]} {incr i} { lappend xs [expr {$x + $i*$pt}] }
        lappend all $xs
        set x [lindex $xs end]
        incr k
    }
    set edge [expr {$x + [R licon]/2.0 + [R diff_licon_enc] + [R diff_sp]/2.0}]
    return [list $all [expr {int(ceil($edge / [T row site_w] - 1e-9))}]]
}

# Paint a chain of inverter stages into cell `name`; inputs A, output `out`.
# Returns the list of stage dicts as drawn (with strips).
proc acmira::cell::chain {name stages out} {
    variable cur
    set chk {}
    set k 0
    foreach s $stages {
        lappend chk [::acmira::gen::check "cell $name: stage $k" $s [stage_spec]]
        incr k
    }
    set stages $chk
    # an inverter has one pad (A, low in the middle band, met1 track 3) and,
    # with three or more fingers, its drain join at the pad's height (right
    # of the pad, over the poly bar): one li row in the middle band, so its
    # bands may reach further into it (plan: lowpad)
    variable lowpad [expr {[llength $stages] == 1}]
    set p [plan]
    set ntop [dict get $p ntop_lp]; set pbot [dict get $p pbot]
    set ec [R poly_endcap]
    set ym [expr {([dict get $p mid0]+[dict get $p mid1])/2.0}]
    set h [expr {[R li_w]/2.0}]
    lassign [chain_xs $stages] allxs nsites
    begin $name $nsites
    set prev {}   ;# previous stage: drain column boxes and the y of its join
    set drawn {}
    set k 0
    foreach s $stages {
        dict with s {}
        set xs [lindex $allxs $k]
        set ton {}; set top {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend ton [expr {$i % 2 ? "-" : "VGND"}]
            lappend top [expr {$i % 2 ? "-" : "VPWR"}]
        }
        # the n diffusion sits at the top of its band, but no higher than keeps
        # one whole source contact below the plan's ntop (a narrow device under
        # the lifted pad would otherwise have no room for one)
        set nt [expr {min($ntop, [dict get $p ntop] + $wn - [R licon] - 2*[R diff_licon_enc1])}]
        set nb [diff n [expr {$nt-$wn}] $nt $xs $ton $l $ntype]
        set pb [diff p $pbot [expr {$pbot+$wp}] $xs $top $l $ptype]
        for {set i 0} {$i < $nf} {incr i} {
            gate [gx $xs $i] [expr {$nt-$wn-$ec}] [expr {$pbot+$wp+$ec}] $l
        }
        # input pad: the pin on track 0 (first stage), else on this stage's
        # first strip at the height of the previous stage's output join
        if {$k == 0} {
            set px [track_x 0]
            set py [expr {$lowpad ? [ylo] + [dict get $p lift] : $nf >= 3 ? [ylo] : $ym}]
        } else {
            set px [lindex $xs 0]
            set py [dict get $prev y]
        }
        set pad [pcon $px $py]
        lassign $pad ax0 ay0 ax1 ay1
        poly_link [gx $xs [expr {$nf-1}]] $px $py $l
        if {$k == 0} {
            # the pin: the pad stretched over the middle band (met1 tracks 3, 4)
            set a [li $ax0 [dict get $p mid0] $ax1 [expr {$nf >= 3 || $lowpad ? $ay1 : [dict get $p mid1]}]]
        } else {
            # link from the previous stage's drain column to this pad
            set c [lindex [dict get $prev cols] end]
            li [lindex $c 0] $ay0 $ax1 $ay1
        }
        # drain columns (odd strips) from the n to the p diffusion
        set cols {}
        for {set i 1} {$i <= $nf} {incr i 2} {
            lassign [lindex $nb $i] cx0 cy0 cx1 -
            lassign [lindex $pb $i] - - - cy1
            lappend cols [li $cx0 $cy0 $cx1 $cy1]
        }
        set jy $ym
        if {[llength $cols] > 1 && $lowpad} {
            # an inverter's join: as tall as the pin A beside it (li.3 to the
            # source strips above and below, as the pin)
            set jy $py
            li [lindex $cols 0 0] [dict get $p mid0] [lindex $cols end 2] [expr {$jy+[padh]}]
        } elseif {[llength $cols] > 1} {
            set jy [yhi]
            li [lindex $cols 0 0] [expr {$jy-$h}] [lindex $cols end 2] [expr {$jy+$h}]
        }
        set prev [dict create cols $cols y $jy]
        dict set s xs $xs
        lappend drawn $s
        incr k
    }
    # output: the drain column nearest an li track, widened for a whole mcon
    set best ""; set bd 1e9
    foreach c [dict get $prev cols] {
        set xc [expr {([lindex $c 0]+[lindex $c 2])/2.0}]
        set kk [expr {round(($xc - [T row li_offset]) / [T row li_pitch])}]
        set d [expr {abs([track_x $kk] - $xc)}]
        if {$d < $bd - 1e-9} { set bd $d; set best $c }
    }
    # (an inverter's join fills the middle band's low row: its mcon at met1
    # track 3, inside the join, leaves no notch; elsewhere track 4)
    reach $best [expr {$lowpad && [llength [dict get $prev cols]] > 1 ? 3 : 4}]
    pin A $a input
    pin $out $best output
    end
    set lowpad 0
    return $drawn
}

# Inverter: one stage, output Y.
proc acmira::cell::pinv {name p} {
    return [chain $name [list $p] Y]
}
# Buffer (clock buffer, delay cell): stages {s1 s2 ...}, an even count, output X.
proc acmira::cell::pbuf {name p} {
    set p [::acmira::gen::check "cell $name: acmira::cell::pbuf" $p {stages {any REQ}}]
    set st [dict get $p stages]
    if {[llength $st] < 2 || [llength $st] % 2} {
        ::acmira::gen::fail acmira::cell::pbuf "cell $name: parameter stages has [llength $st] stages (rule: a buffer has an even number of inverting stages, at least 2)"
    }
    return [chain $name $st X]
}
