# acmira_sqrt layout, drawn only with the acmira generators (gen/acmira_gen.tcl,
# gen/acmira_dnw.tcl) and plain routing rectangles (acmira::gen::rect).
# LVS reference: analog/sqrt/sqrt_loop.cdl.
#
# Floorplan (one row, two routing channels):
#
#   top channel    met1 tracks, one per net that has a terminal facing up
#   row            MC3 | M2 | M1 | M5 | M4 | MC7     six isolated p-well pockets,
#                  deep n-wells abutted, mirror-symmetric about M1|M5 so the
#                  loop partners (M1,M5) (M2,M4) (MC3,MC7) sit side by side
#                  at equal distance from the centre;
#                  [M3 M6 interdigitated | M7] in one grounded p+ ring, the
#                  sources joined to the ring's met1 (the common GND strap);
#                  [Mb | Ma] pfets in one n-well with an n+ ring (VDD)
#   bottom channel met1 tracks for the terminals facing down
#
# Every terminal (met2 strap, or a gate's li bar brought out to a via stack)
# gets a via2 and a vertical met3 line to its net's track in the nearest
# channel; nets used in both channels are bridged by a met3 line left of the
# row.  Every matched group carries one dummy finger at each end of its
# diffusion (the generators' `dummies 1`): gate, drain and source of a dummy
# tied to the group's S net, which is also the bulk (pocket p+ ring, GND ring,
# VDD n-well), so a dummy carries no current.  Pocket devices cannot share a
# diffusion (different bulks), so each pocket has its own two end dummies.
# Dummies are real devices in LVS: sqrt_loop.cdl lists them (XD*).
#
# env: OUT (build folder).  Writes acmira_sqrt.{mag,gds}, the Magic DRC report.
set here [file dirname [file normalize [info script]]]
source [file join $here place_lib.tcl]
proc rect {args} { return [acmira::gen::rect {*}$args] }

set out [file normalize $env(OUT)]
file mkdir $out
cd $out
drc off
cellname rename (UNNAMED) acmira_sqrt
load acmira_sqrt
set acmira::gen::quiet 1

proc R {k} { return [acmira::tech::get rule $k] }
proc snap {v} { return [acmira::gen::snap $v] }

# ---------------------------------------------------------------- via helpers
set v2d 0.28         ;# Magic's via2 (cut 0.2 + via2.4 border), as its width rule
set v2m2 0.045       ;# via2.4a - via2.4: met2 extra in one direction
set v2m3 0.025       ;# met3.4 beyond Magic's via2
set m3w [expr {$v2d + 2*$v2m3}]     ;# met3 line = the via2 pad
set m3sp 0.3         ;# met3.2
set m3pitch [expr {$m3w + $m3sp + 0.05}]
proc via2_at {x y} {
    global v2d v2m2 v2m3
    set h [expr {$v2d/2.0}]
    rect metal2 [expr {$x-$h}] [expr {$y-$h-$v2m2}] [expr {$x+$h}] [expr {$y+$h+$v2m2}]
    rect metal3 [expr {$x-$h-$v2m3}] [expr {$y-$h-$v2m3}] [expr {$x+$h+$v2m3}] [expr {$y+$h+$v2m3}]
    rect via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc via1_at {x y} {
    set h [expr {[R via1]/2.0}]
    acmira::gen::via1_box [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]] y
}
proc m3_line {x y0 y1} {
    global m3w
    rect metal3 [expr {$x-$m3w/2.0}] $y0 [expr {$x+$m3w/2.0}] $y1
}

# ---------------------------------------------------------------- device blocks
# A device block: the generator's device plus a via stack beside each gate
# bar (the bar's li carried out to the left of the diffusion).  Returns
# {info terms links}: terms = list of {net side x y} (a met2 point for a
# via2), links = the x ranges of the outer S strips (met1 down to a ring).
set stack_w 0.32     ;# via_stack minimum for one cut per level (its own check)
proc dev_block {gen params nets x y} {
    global stack_w
    set info [acmira::gen::$gen [dict merge $params [list x $x y $y labels {}]]]
    set row [lindex [dict get $info rows] 0]
    lassign [dict get $row diff] dx0 dy0 dx1 dy1
    set ymid [expr {($dy0+$dy1)/2.0}]
    set terms {}
    # straps
    set strips [dict get $row strips]
    dict for {n b} [dict get $row straps] {
        lassign $b a bb c d
        set side [expr {$bb > $ymid ? "top" : "bottom"}]
        set yc [expr {($bb+$d)/2.0}]
        if {$n eq "S" && [dict exists $row straps DB]} {
            # S shares the bottom with DB (centred): take S at its first strip
            set xc [expr {([lindex [lindex $strips 0] 1 0] + [lindex [lindex $strips 0] 1 2])/2.0}]
        } else {
            set xc [snap [expr {($a+$c)/2.0}]]
        }
        if {[dict get $nets $n] ne ""} { lappend terms [list [dict get $nets $n] $side $xc $yc] }
    }
    # gate bars -> via stacks left of the diffusion
    set k 0
    dict for {g b} [dict get $row gates] {
        lassign $b a bb c d
        set side [expr {$bb > $ymid ? "top" : "bottom"}]
        set yc [expr {($bb+$d)/2.0}]
        set sx1 [snap [expr {$dx0 - 0.45}]]
        set sx0 [expr {$sx1 - $stack_w}]
        set sy0 [snap [expr {$yc - $stack_w/2.0}]]
        acmira::gen::via_stack [list x $sx0 y $sy0 w $stack_w h $stack_w top met2]
        rect locali $sx0 $bb $a $d
        lappend terms [list [dict get $nets $g] $side [expr {($sx0+$sx1)/2.0}] [expr {$sy0 + $stack_w/2.0}]]
    }
    set links {}
    foreach s [list [lindex $strips 0] [lindex $strips end]] {
        lassign $s n li
        if {$n eq "S"} { lappend links [list [lindex $li 0] [lindex $li 2] $dy0] }
    }
    return [list $info $terms $links]
}

# Draw a block with its bbox lower-left at (x,y): measured first in a scratch
# cell, then drawn for real.
proc place_block {gen params nets x y} {
    load _sqrt_scratch -silent
    dev_block $gen $params $nets 0 0
    set b [acmira::place::cell_bbox]
    load acmira_sqrt
    cellname delete _sqrt_scratch
    lassign $b bx0 by0 bx1 by1
    set ox [snap [expr {$x - $bx0}]]; set oy [snap [expr {$y - $by0}]]
    lassign [dev_block $gen $params $nets $ox $oy] info terms links
    return [list $terms $links [list $x $y [expr {$x+$bx1-$bx0}] [expr {$y+$by1-$by0}]]]
}

# met1 from each outer S strip down to the middle of a ring's bottom side
proc ring_links {links ring} {
    lassign [dict get $ring bbox] rx0 ry0 rx1 ry1
    set ym [expr {$ry0 + [acmira::gen::tap_width]/2.0}]
    set e [R m1_mcon_enc]
    foreach l $links {
        lassign $l a c y
        rect metal1 [expr {$a-$e}] $ym [expr {$c+$e}] [expr {$y + [R diff_licon_enc1]}]
    }
}
# a terminal on the met1 of a ring side: via1 + via2 there
proc ring_term {net ring side x} {
    lassign [dict get $ring bbox] rx0 ry0 rx1 ry1
    set tw [acmira::gen::tap_width]
    set y [expr {$side eq "top" ? $ry1 - $tw/2.0 : $ry0 + $tw/2.0}]
    via1_at $x $y
    via2_at $x $y
    return [list $net $side $x $y]
}

# ---------------------------------------------------------------- the row
set W 3.75; set L 0.5; set NF 4
set loop [list type nfet_01v8 w $W l $L nf $NF dummies 1]
set gap 0.3           ;# block to the p+ ring (difftap.3, li.3, m1.2 kept)
set m [acmira::place::pocket_margin]
set terms {}
set x 0.0
set y0 0.0
# pocket devices: name {S D G}
set pockets {
    MC3 {D3 I3 I1}
    M2  {I2 VDD I1}
    M1  {I1 VDD I3}
    M5  {I5 VDD I3}
    M4  {E  VDD I5}
    MC7 {D7 B   I5}
}
set dnw_last {}
set row_top -1e9; set row_bot 1e9
foreach {dev snets} $pockets {
    lassign $snets s d g
    set bx [expr {$x + [dict get $m dnw] + $gap}]
    lassign [place_block fet $loop [list S $s DA $d GA $g] $bx $y0] t links bb
    lappend terms {*}$t
    set pk [acmira::gen::dnw_pocket [list box [acmira::gen::bbox_grow $bb $gap] label PW_$dev ring_label NW_DNW met1 1 pmet1 1]]
    ring_links $links [dict get $pk pring]
    lassign [dict get $pk nring bbox] nx0 ny0 nx1 ny1
    lappend terms [ring_term VDD [dict get $pk nring] top [expr {$nx1 - 0.8}]]
    set dnw_last [dict get $pk dnwell]
    set x [lindex $dnw_last 2]        ;# next deep n-well abuts this one
    lassign [dict get $pk bbox] o0 o1 o2 o3
    set row_top [expr {max($row_top, $o3)}]; set row_bot [expr {min($row_bot, $o1)}]
    set row_x0 [expr {[info exists row_x0] ? $row_x0 : $o0}]
    set pocket_x1 $o2
}

# grounded island: M3/M6 interdigitated (shared source GND), M7 beside it
set tw [acmira::gen::tap_width]
set gx0 [expr {$pocket_x1 + 1.0}]
set bx [expr {$gx0 + $tw + $gap}]
lassign [place_block fet_matched $loop [list S "" DA D3 DB E GA I2 GB E] $bx $y0] t1 l1 bb1
lassign [place_block fet $loop [list S "" DA D7 GA E] [expr {[lindex $bb1 2] + 0.6}] $y0] t2 l2 bb2
lappend terms {*}$t1 {*}$t2
set gbox [acmira::gen::bbox_grow [acmira::gen::bbox_union $bb1 $bb2] $gap]
set gr [acmira::gen::guardring [list kind ptap box $gbox met1 1 label PSUB]]
ring_links [concat $l1 $l2] $gr
lassign [dict get $gr bbox] r0 r1 r2 r3
lappend terms [ring_term GND $gr bottom [expr {[lindex $bb2 0] + 0.25}]]
lassign [dict get $gr well] w0 w1 w2 w3
set row_top [expr {max($row_top, $w3)}]; set row_bot [expr {min($row_bot, $w1)}]

# output mirror: Mb (diode) and Ma in one n-well, n+ ring at VDD
set pfet [list type pfet_01v8 w 1.5 l 6 nf 1]
set px0 [expr {max($w2 + 1.0, [lindex $dnw_last 2] + [R dnwell_nwell_sp] + 0.2)}]
set bx [expr {$px0 + [R nwell_tap_enc] + $tw + $gap}]
lassign [place_block fet $pfet [list S VDD DA B GA B] $bx $y0] t1 l1 bb1
lassign [place_block fet $pfet [list S VDD DA IOUT GA B] [expr {[lindex $bb1 2] + 0.6}] $y0] t2 l2 bb2
lappend terms {*}$t1 {*}$t2
set pbox [acmira::gen::bbox_grow [acmira::gen::bbox_union $bb1 $bb2] $gap]
set pr [acmira::gen::guardring [list kind ntap box $pbox met1 1 label NW_P]]
lassign [dict get $pr bbox] r0 r1 r2 r3
lappend terms [ring_term VDD $pr bottom [expr {$r0 + 0.6}]]
lassign [dict get $pr well] w0 w1 w2 w3
set row_top [expr {max($row_top, $w3)}]; set row_bot [expr {min($row_bot, $w1)}]
set row_x1 $w2

# ---------------------------------------------------------------- channels
set tpitch 0.6
set nets_top {}; set nets_bot {}
foreach t $terms {
    lassign $t n side
    if {$side eq "top"} { if {$n ni $nets_top} { lappend nets_top $n } } else { if {$n ni $nets_bot} { lappend nets_bot $n } }
}
set both {}
foreach n $nets_top { if {$n in $nets_bot} { lappend both $n } }
# pins first in CDL order, then the rest
set order {VDD GND I1 I2 I3 I5 IOUT E D3 D7 B}
set nets_top [lmap n $order {expr {$n in $nets_top ? $n : [continue]}}]
set nets_bot [lmap n $order {expr {$n in $nets_bot ? $n : [continue]}}]
set both     [lmap n $order {expr {$n in $both ? $n : [continue]}}]
set ytrack [dict create]
set k 0
foreach n $nets_top { dict set ytrack top,$n [snap [expr {$row_top + 0.8 + $k*$tpitch}]]; incr k }
set k 0
foreach n $nets_bot { dict set ytrack bot,$n [snap [expr {$row_bot - 0.8 - $k*$tpitch}]]; incr k }
# bridges left of the row
set bridge_x [dict create]
set k 0
foreach n $both { dict set bridge_x $n [snap [expr {$row_x0 - 1.0 - $k*$m3pitch}]]; incr k }
set xleft [expr {$row_x0 - 1.0 - [llength $both]*$m3pitch - 0.5}]

# landing: met3 -> via2 -> met2 -> via1 -> met1 track
proc land {x y} { via2_at $x $y; via1_at $x $y }
set th [expr {[R via1] + 2*[R m1_via_enc1]}]   ;# track height: via1 + via.5a
# two met3 lines of different nets must not come closer than met3.2
set spans {}
foreach t $terms {
    lassign $t n side x y
    set yt [dict get $ytrack [expr {$side eq "top" ? "top" : "bot"}],$n]
    lappend spans [list $n $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
}
dict for {n bxx} $bridge_x { lappend spans [list $n $bxx [dict get $ytrack bot,$n] [dict get $ytrack top,$n]] }
foreach a $spans {
    foreach b $spans {
        lassign $a na xa a0 a1; lassign $b nb xb b0 b1
        if {$na ne $nb && abs($xa-$xb) < $m3w + $m3sp && $a0 < $b1 + $m3sp && $b0 < $a1 + $m3sp} {
            error "sqrt_layout: met3 lines of $na (x $xa) and $nb (x $xb) collide"
        }
    }
}
# LAYOUT_DAMAGE=open_e: the via2 of one terminal of net E left out (LVS must fail)
set damage [expr {[info exists env(LAYOUT_DAMAGE)] ? $env(LAYOUT_DAMAGE) : ""}]
set xs [dict create]
foreach t $terms {
    lassign $t n side x y
    set key [expr {$side eq "top" ? "top" : "bot"}],$n
    set yt [dict get $ytrack $key]
    if {$damage eq "open_e" && $n eq "E"} {
        set damage done
        rect metal3 [expr {$x-$m3w/2.0}] [expr {$y-$m3w/2.0}] [expr {$x+$m3w/2.0}] [expr {$y+$m3w/2.0}]
    } else {
        via2_at $x $y
    }
    m3_line $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]
    land $x $yt
    dict lappend xs $key $x
}
dict for {n bxx} $bridge_x {
    set a [dict get $ytrack top,$n]; set b [dict get $ytrack bot,$n]
    m3_line $bxx $b $a
    land $bxx $a; land $bxx $b
    dict lappend xs top,$n $bxx
    dict lappend xs bot,$n $bxx
}
set pad [expr {[R via1]/2.0 + [R m1_via_enc1]}]
set port 0
set ported {}
dict for {key xl} $xs {
    lassign [split $key ,] ch n
    set yt [dict get $ytrack $key]
    set xa [expr {min([tcl::mathfunc::min {*}$xl], $xleft)}]
    set xb [expr {[tcl::mathfunc::max {*}$xl] + $pad}]
    set tb [rect metal1 $xa [expr {$yt-$th/2.0}] $xb [expr {$yt+$th/2.0}]]
    if {$n in {VDD GND I1 I2 I3 I5 IOUT} && $n ni $ported} {
        lappend ported $n
        set pb [list $xa [lindex $tb 1] [expr {$xa+0.5}] [lindex $tb 3]]
        acmira::gen::pin $n metal1 $pb [expr {[lsearch {VDD GND I1 I2 I3 I5 IOUT} $n] + 1}]
    }
}

select top cell
set bb [acmira::place::cell_bbox]
puts "LAYOUT_BBOX $bb size [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
save acmira_sqrt
