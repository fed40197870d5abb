# Acmira device-generator kit for Magic (sky130A).
#
# One namespace, thin per-generator procs over shared bodies, parameters as
# Tcl dicts, and a check proc that refuses bad input.  Every generator paints
# into the current edit cell and returns a dict describing what it drew
# (bbox and terminal boxes) so that callers can route to it.
#
# All numbers come from tech/acmira.tcl; coordinates are micrometres.

set _acmira_here [file dirname [file normalize [info script]]]
source [file join $_acmira_here .. tech acmira.tcl]

namespace eval acmira::gen {
    namespace import ::acmira::tech::*
    variable quiet 0
}

proc acmira::gen::T {args} { return [::acmira::tech::get {*}$args] }
proc acmira::gen::R {name} { return [::acmira::tech::get rule $name] }

# ---------------------------------------------------------------- geometry
# Snap a coordinate to the manufacturing grid (nearest) and format for Magic.
proc acmira::gen::snap {v} {
    set g [T grid]
    return [expr {round($v / $g) * $g}]
}
proc acmira::gen::um {v} { return [format "%.3fum" [snap $v]] }

# Paint one rectangle of a Magic layer (coordinates in um, any corner order).
proc acmira::gen::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    return [list $x0 $y0 $x1 $y1]
}

# Label a rectangle (text on a layer); optional port index makes it a port.
proc acmira::gen::pin {name layer b {port ""}} {
    lassign $b x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port ne ""} {
        port make $port
    }
}

proc acmira::gen::bbox_union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] \
                 [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}
proc acmira::gen::bbox_grow {b d} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

# ---------------------------------------------------------------- checking
# check gen params spec: refuse unknown keys, missing keys, bad types and
# values below their minimum; snap sizes up to the grid (reported) so a snap
# can never shrink a value below a rule.  Returns the completed dict.
#
# spec: key -> {kind default ?min?}; kind: size pos int enum:<a|b> bool any
# A default of REQ marks the key as required.
proc acmira::gen::fail {gen msg} {
    error "$gen: $msg" {} [list ACMIRA PARAM $gen]
}
proc acmira::gen::check {gen params spec} {
    variable quiet
    if {[catch {dict size $params}]} {
        fail $gen "parameter list '$params' is not a Tcl dict (key value pairs)"
    }
    dict for {k v} $params {
        if {![dict exists $spec $k]} {
            fail $gen "unknown parameter '$k' (allowed: [lsort [dict keys $spec]])"
        }
    }
    set out [dict create]
    dict for {k s} $spec {
        lassign $s kind def min
        if {[dict exists $params $k]} {
            set v [dict get $params $k]
        } elseif {$def ne "REQ"} {
            set v $def
        } else {
            fail $gen "required parameter '$k' is missing"
        }
        switch -glob -- $kind {
            size - pos {
                if {![string is double -strict $v]} {
                    fail $gen "parameter $k = '$v' is not a number"
                }
                if {$v <= 0} {
                    fail $gen "parameter $k = $v must be greater than zero"
                }
                if {$kind eq "size"} {
                    # sizes snap up: a snap can never shrink below a rule
                    set g [T grid]
                    set s [expr {ceil($v / $g - 1e-6) * $g}]
                    set s [expr {double(round($s / $g)) * $g}]
                    if {abs($s - $v) > 1e-9} {
                        if {!$quiet} {
                            puts "$gen: $k = $v is off the $g um grid, snapped up to [format %.3f $s]"
                        }
                        set v [format %.3f $s]
                    }
                }
                if {$min ne "" && $v < $min - 1e-9} {
                    fail $gen "parameter $k = $v is below the minimum $min"
                }
            }
            int {
                if {![string is integer -strict $v]} {
                    fail $gen "parameter $k = '$v' is not an integer"
                }
                if {$min ne "" && $v < $min} {
                    fail $gen "parameter $k = $v is below the minimum $min"
                }
            }
            bool {
                if {![string is boolean -strict $v]} {
                    fail $gen "parameter $k = '$v' is not a boolean"
                }
                set v [expr {$v ? 1 : 0}]
            }
            coord {
                if {![string is double -strict $v]} {
                    fail $gen "parameter $k = '$v' is not a number"
                }
            }
            enum:* {
                set allowed [split [string range $kind 5 end] |]
                if {$v ni $allowed} {
                    fail $gen "parameter $k = '$v' is not one of: [join $allowed {, }]"
                }
            }
            any {}
        }
        dict set out $k $v
    }
    return $out
}

# Device rules: type allowed, L and W minima (the sc nfet minimum only when
# the caller asserts the device sits under areaid.standardc).
proc acmira::gen::check_device {gen p} {
    set type [dict get $p type]
    if {[regexp {^nfet.*hvt} $type]} {
        fail $gen "parameter type = $type: there is no hvt nfet in this library (rule: device types)"
    }
    if {$type ni [T device types]} {
        fail $gen "parameter type = $type is not an allowed device (rule: device types = [T device types])"
    }
    set lmin [T device lmin]
    if {[dict exists [T device] lmin_$type]} { set lmin [T device lmin_$type] }
    if {[dict get $p l] < $lmin - 1e-9} {
        fail $gen "parameter l = [dict get $p l] is below the device minimum L $lmin um for $type (rule: device lmin)"
    }
    set wmin [T device wmin]
    set rule "device wmin"
    if {[dict exists $p sc] && [dict get $p sc] && [string match nfet* $type]} {
        set wmin [T device wmin_sc_nfet]
        set rule "device wmin_sc_nfet (nfet under areaid.standardc)"
    }
    if {[dict get $p w] < $wmin - 1e-9} {
        fail $gen "parameter w = [dict get $p w] is below the device minimum W $wmin um for $type (rule: $rule)"
    }
}

# ---------------------------------------------------------------- contacts
# A contact strip: cut layer `ctype` over the box, with the lower layer already
# present.  Magic generates the cut array from the drawn contact area.

# li1 -> met1 contact (mcon) over box b, li and met1 sized to enclose it.
proc acmira::gen::norm {b} {
    lassign $b x0 y0 x1 y1
    return [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]]
}
proc acmira::gen::mcon_box {b {m1dir y}} {
    lassign [norm $b] x0 y0 x1 y1
    rect locali $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
    set e [R m1_mcon_enc]; set e1 [R m1_mcon_enc1]
    if {$m1dir eq "y"} { set ex $e; set ey $e1 } else { set ex $e1; set ey $e }
    return [rect metal1 [expr {$x0-$ex}] [expr {$y0-$ey}] [expr {$x1+$ex}] [expr {$y1+$ey}]]
}
# met1 -> met2 via over box b (box = cut area), met1/met2 enclosures.
proc acmira::gen::via1_box {b {dir y}} {
    # b is the cut; Magic's via1 type is drawn as cut + via.4a border, and
    # the metals add the directional extra of via.5a / m2.5.
    lassign [norm $b] x0 y0 x1 y1
    set e [R m1_via_enc]
    set vx0 [expr {$x0-$e}]; set vy0 [expr {$y0-$e}]; set vx1 [expr {$x1+$e}]; set vy1 [expr {$y1+$e}]
    set d1 [expr {[R m1_via_enc1]-$e}]; set d2 [expr {[R m2_via_enc1]-[R m2_via_enc]}]
    if {$dir eq "y"} { set m1 [list $vx0 [expr {$vy0-$d1}] $vx1 [expr {$vy1+$d1}]]
                       set m2 [list $vx0 [expr {$vy0-$d2}] $vx1 [expr {$vy1+$d2}]]
    } else {           set m1 [list [expr {$vx0-$d1}] $vy0 [expr {$vx1+$d1}] $vy1]
                       set m2 [list [expr {$vx0-$d2}] $vy0 [expr {$vx1+$d2}] $vy1] }
    rect metal1 {*}$m1
    rect metal2 {*}$m2
    rect via1 $vx0 $vy0 $vx1 $vy1
    return [list $m1 $m2]
}

# Poly contact centred at (xc,yc): poly pad, polycont, li pad.  Returns li box.
# dir x: the one-direction enclosures (poly licon.8a, li.5) along x;
# dir y: along y (a pad narrow in x, as row cells need between tracks).
proc acmira::gen::polycont_at {xc yc {len 0} {dir x}} {
    set c [R licon]
    set h [expr {$c/2.0}]
    set hl [expr {max($h, $len/2.0)}]
    rect polycont [expr {$xc-$hl}] [expr {$yc-$h}] [expr {$xc+$hl}] [expr {$yc+$h}]
    set e1 [R poly_licon_enc1]; set e [R poly_licon_enc]; set l1 [R li_licon_enc1]
    if {$dir eq "x"} { set ex $e1; set ey $e; set lx $l1; set ly 0 } else { set ex $e; set ey $e1; set lx 0; set ly $l1 }
    rect poly [expr {$xc-$hl-$ex}] [expr {$yc-$h-$ey}] [expr {$xc+$hl+$ex}] [expr {$yc+$h+$ey}]
    return [rect locali [expr {$xc-$hl-$lx}] [expr {$yc-$h-$ly}] [expr {$xc+$hl+$lx}] [expr {$yc+$h+$ly}]]
}

# Number of cuts of size c at min spacing s that fit in length len.
proc acmira::gen::ncuts {len c s} {
    return [expr {int(floor(($len + $s) / ($c + $s) + 1e-6))}]
}

# ---------------------------------------------------------------- FET body
# Shared body of every FET generator: one diffusion row of gates.
#
#   gates  list of device tags per gate, e.g. {A A A} or {X A A B B A A X};
#          X is a dummy (gate, source and drain tied to S).
#   side   dict tag -> top|bottom: where that device's gate bar sits.
#   ox oy  lower-left of the diffusion; flip mirrors the row about its
#          diffusion centre line (used for the second row of a common
#          centroid).
#
# Diffusion strips between gates alternate S, D, S, D ...: strip k (k odd) is
# the drain of the device of gate k-1, which must own gate k too, so devices
# come in pairs of fingers around their drains.  Each strip carries licon+li,
# and with straps on, mcon + a met1 stub to a met2 strap per net: drains of
# top-gate devices above, drains of bottom-gate devices and S below.
proc acmira::gen::fet_row {p gates side ox oy flip straps} {
    set W [dict get $p w]; set L [dict get $p l]
    set c [R licon]; set lgs [R licon_gate_sp]
    set enc [R diff_licon_enc]; set enc1 [R diff_licon_enc1]
    set pe1 [R poly_licon_enc1]; set pe [R poly_licon_enc]
    set pitch [expr {$L + 2*$lgs + $c}]
    set halfbar [expr {max($L/2.0, $c/2.0 + $pe1)}]
    # A dummy's poly passes the neighbour's gate bar level: keep poly.2 there.
    set pitch_d [expr {max($pitch, $L + $halfbar + [R poly_sp])}]
    set dev [dict get [T device magic] [dict get $p type]]
    set fet [dict get $dev fet]
    if {[dict get $p sc]} {
        set fet [dict get {nfet_01v8 scnfet pfet_01v8 scpfet pfet_01v8_hvt scpfethvt} [dict get $p type]]
    }
    set diff [dict get $dev diff]; set diffc [dict get $dev diffc]

    # y transform (local y -> layout y)
    set ty [list apply {{oy W flip y} {expr {$flip ? $oy + $W - $y : $oy + $y}}} $oy $W $flip]
    set r [list apply {{ty layer x0 y0 x1 y1} {
        ::acmira::gen::rect $layer $x0 [{*}$ty $y0] $x1 [{*}$ty $y1]}} $ty]

    # strip centres xs and gate left edges gl, all on the grid: strips are
    # licon wide, gates L wide, licon-to-gate space lgs (wider next to a dummy)
    set g2 [expr {2*[T grid]}]
    set lgs_d [expr {$lgs + ceil(($pitch_d - $pitch)/$g2 - 1e-6)*[T grid]}]
    set n [llength $gates]
    set edge [expr {max($enc, [R diff_ext] - $lgs - $c)}]
    set sx [snap [expr {$ox + $edge}]]
    set xs [list [expr {$sx + $c/2.0}]]
    set gl {}; set gc {}
    for {set g 0} {$g < $n} {incr g} {
        set isd [expr {[lindex $gates $g] eq "X" || ($g+1 < $n && [lindex $gates $g+1] eq "X")
                       || ($g > 0 && [lindex $gates $g-1] eq "X")}]
        set sp [expr {$isd ? $lgs_d : $lgs}]
        set l0 [snap [expr {$sx + $c + $sp}]]
        lappend gl $l0
        lappend gc [expr {$l0 + $L/2.0}]
        set sx [snap [expr {$l0 + $L + $sp}]]
        lappend xs [expr {$sx + $c/2.0}]
    }
    # nets of the strips: S before the first real gate, then S/D alternate
    # across each real gate; a dummy has S on both sides.
    set nets {S}
    for {set k 1} {$k <= $n} {incr k} {
        set t [lindex $gates $k-1]
        set next [expr {$k < $n ? [lindex $gates $k] : ""}]
        if {$t eq "X"} {
            lappend nets S
        } elseif {[lindex $nets end] eq "S"} {
            if {$next ne "" && $next ne $t} {
                error "acmira::gen::fet_row: gate pattern $gates puts a drain between $t and $next"
            }
            lappend nets D$t
        } else {
            lappend nets S
        }
    }
    set x0d [expr {[lindex $xs 0] - $c/2.0 - max($enc, [R diff_ext] - $lgs - $c)}]
    set x1d [expr {[lindex $xs end] + $c/2.0 + max($enc, [R diff_ext] - $lgs - $c)}]
    {*}$r $diff $x0d 0 $x1d $W

    # levels beyond the diffusion edge
    set e [expr {max([R pcon_diff_sp] - $pe, [R poly_endcap] + [R poly_sp])}]
    set barh [expr {$c + 2*$pe}]
    set lvl2 [expr {$e + $barh + [R poly_sp]}]
    set strap_pitch 0.5
    set strap0 [expr {$e + $barh/2.0}]

    # gates and bars
    set info [dict create gates {} bbox {}]
    foreach t [lsort -unique $gates] {
        set idx [lsearch -all -exact $gates $t]
        foreach i $idx {
            set x [lindex $gc $i]
            set xl [lindex $gl $i]
            if {$t eq "X"} {
                set y0 [expr {-($lvl2 + $barh)}]; set y1 [expr {$W + [R poly_endcap]}]
            } elseif {[dict get $side $t] eq "top"} {
                set y0 [expr {-[R poly_endcap]}]; set y1 [expr {$W + $e + $barh}]
            } else {
                set y0 [expr {-($e + $barh)}]; set y1 [expr {$W + [R poly_endcap]}]
            }
            {*}$r poly $xl $y0 [expr {$xl+$L}] $y1
            {*}$r $fet $xl 0 [expr {$xl+$L}] $W
        }
        if {$t eq "X"} continue
        set bx0 [lindex $gl [lindex $idx 0]]
        set bx1 [expr {[lindex $gl [lindex $idx end]] + $L}]
        set need [expr {2*$halfbar}]
        if {$bx1 - $bx0 < $need} {
            set d [expr {ceil(($need - ($bx1 - $bx0))/$g2 - 1e-6)*[T grid]}]
            set bx0 [expr {$bx0 - $d}]; set bx1 [expr {$bx1 + $d}]
        }
        if {[dict get $side $t] eq "top"} {
            set by0 [expr {$W + $e}]
        } else {
            set by0 [expr {-$e - $barh}]
        }
        {*}$r poly $bx0 $by0 $bx1 [expr {$by0 + $barh}]
        {*}$r polycont [expr {$bx0+$pe1}] [expr {$by0+$pe}] [expr {$bx1-$pe1}] [expr {$by0+$pe+$c}]
        set lib [{*}$r locali $bx0 [expr {$by0+$pe}] $bx1 [expr {$by0+$pe+$c}]]
        dict set info gates G$t $lib
    }

    # strap levels per net
    set top {}; set bot {}
    foreach t [lsort -unique $gates] {
        if {$t eq "X"} continue
        if {[dict get $side $t] eq "top"} { lappend top D$t } else { lappend bot D$t }
    }
    lappend bot S
    set strapy [dict create]
    set k 0; foreach net $top { dict set strapy $net [expr {$W + $strap0 + $k*$strap_pitch}]; incr k }
    set k 0; foreach net $bot { dict set strapy $net [expr {-$strap0 - $k*$strap_pitch}]; incr k }

    # diffusion contacts, li, and (with straps) mcon + met1 stubs + via1
    set strips {}
    for {set k 0} {$k <= $n} {incr k} {
        set x [lindex $xs $k]; set net [lindex $nets $k]
        set cx0 [expr {$x-$c/2.0}]; set cx1 [expr {$x+$c/2.0}]
        {*}$r $diffc $cx0 $enc1 $cx1 [expr {$W-$enc1}]
        set li [{*}$r locali $cx0 [expr {$enc1-[R li_licon_enc1]}] $cx1 [expr {$W-$enc1+[R li_licon_enc1]}]]
        lappend strips [list $net $li]
        if {!$straps} continue
        # mcon inset so the cut array sits inside the li strip
        {*}$r mcon $cx0 $enc1 $cx1 [expr {$W-$enc1}]
        set ys [dict get $strapy $net]
        set me [R m1_mcon_enc]; set me1 [R m1_mcon_enc1]
        set sy0 [expr {min($enc1-$me1, $ys)}]; set sy1 [expr {max($W-$enc1+$me1, $ys)}]
        # S strips next to a dummy reach the dummy's contact level too
        if {$net eq "S" && (([lindex $gates $k-1] eq "X" && $k > 0) || [lindex $gates $k] eq "X")} {
            set sy0 [expr {min($sy0, -$lvl2 - $barh + $pe)}]
        }
        {*}$r metal1 [expr {$cx0-$me}] $sy0 [expr {$cx1+$me}] $sy1
        set vh [expr {[R via1]/2.0}]
        set vb [list [expr {$x-$vh}] [{*}$ty [expr {$ys-$vh}]] [expr {$x+$vh}] [{*}$ty [expr {$ys+$vh}]]]
        via1_box $vb y
    }
    dict set info strips $strips

    # dummy gate contacts at level 2, bridged in met1 to the S stubs beside it
    foreach i [lsearch -all -exact $gates X] {
        set x [lindex $gc $i]
        set yc [expr {-($lvl2 + $barh/2.0)}]
        set lib [polycont_at $x [{*}$ty $yc]]
        set h [expr {$c/2.0}]
        lassign [mcon_box [list [expr {$x-$h}] [{*}$ty [expr {$yc-$h}]] [expr {$x+$h}] [{*}$ty [expr {$yc+$h}]]] x] m0 m1 m2 m3
        {*}$r metal1 [expr {[lindex $xs $i] - $c/2.0}] [expr {$yc-$h-[R m1_mcon_enc]}] \
                     [expr {[lindex $xs $i+1] + $c/2.0}] [expr {$yc+$h+[R m1_mcon_enc]}]
    }

    # met2 straps
    if {$straps} {
        set sx0 [expr {[lindex $xs 0] - [R via1]/2.0 - [R m2_via_enc1]}]
        set sx1 [expr {[lindex $xs end] + [R via1]/2.0 + [R m2_via_enc1]}]
        set sh [expr {[R via1]/2.0 + [R m1_via_enc1]}]
        dict for {net ys} $strapy {
            # first and last strip of this net bound the strap
            set ks [lsearch -all -exact $nets $net]
            set a [expr {[lindex $xs [lindex $ks 0]] - [R via1]/2.0 - [R m2_via_enc1]}]
            set b [expr {[lindex $xs [lindex $ks end]] + [R via1]/2.0 + [R m2_via_enc1]}]
            set sb [{*}$r metal2 $a [expr {$ys-$sh}] $b [expr {$ys+$sh}]]
            dict set info straps $net $sb
        }
    }
    dict set info xs $xs
    dict set info gc $gc
    dict set info nets $nets
    dict set info diff [list $x0d [{*}$ty 0] $x1d [{*}$ty $W]]
    return $info
}

# ---------------------------------------------------------------- public FETs
# Common parameters of every FET generator.
proc acmira::gen::fet_spec {} {
    return {
        type    {any REQ}
        w       {size REQ}
        l       {size REQ}
        nf      {int 1 1}
        sc      {bool 0}
        straps  {bool 1}
        dummies {bool 0}
        well    {bool 1}
        x       {coord 0}
        y       {coord 0}
    }
}

# Gate sequence of one row: u units (2 fingers each) per device, interleaved
# A B B A A B B A ... so that the row is balanced; `swap` exchanges A and B.
proc acmira::gen::unit_pattern {u swap} {
    set seq {}
    set base {A B B A}
    for {set i 0} {$i < 2*$u} {incr i} { lappend seq [lindex $base [expr {$i % 4}]] }
    set g {}
    foreach t $seq {
        if {$swap} { set t [expr {$t eq "A" ? "B" : "A"}] }
        lappend g $t $t
    }
    return $g
}

# Paint the device well over the diffusion extent (and label the body B).
proc acmira::gen::fet_well {p b} {
    if {![dict get $p well]} return
    set dev [dict get [T device magic] [dict get $p type]]
    set wb [bbox_grow $b [R nwell_pdiff_enc]]
    lassign $wb x0 y0 x1 y1
    set mw [R nwell_w]
    if {$x1 - $x0 < $mw} { set x1 [expr {$x0 + $mw}] }
    if {$y1 - $y0 < $mw} { set y1 [expr {$y0 + $mw}] }
    rect [dict get $dev well] $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

proc acmira::gen::fet_finish {gen p rows labels} {
    set diffbox {}
    foreach row $rows { set diffbox [bbox_union $diffbox [dict get $row diff]] }
    set info [dict create rows $rows diff $diffbox]
    dict set info well [fet_well $p $diffbox]
    if {[llength $labels]} {
        set row [lindex $rows 0]
        dict for {net b} [dict get $row straps] {
            if {[dict get $labels $net] ne ""} { pin [dict get $labels $net] metal2 $b }
        }
        dict for {g b} [dict get $row gates] {
            if {[dict get $labels $g] ne ""} { pin [dict get $labels $g] locali $b }
        }
        if {[dict get $p well] && [dict get $labels B] ne ""} {
            set dev [dict get [T device magic] [dict get $p type]]
            pin [dict get $labels B] [dict get $dev well] [dict get $info well]
        }
    }
    return $info
}

# Single fingered FET.  w is the width of one finger; nf fingers share
# alternating source/drain strips.  Terminals: S D G B.
proc acmira::gen::fet {params} {
    set gen acmira::gen::fet
    set p [check $gen $params [dict merge [fet_spec] {labels {any {S S DA D GA G B B}}}]]
    check_device $gen $p
    set g [lrepeat [dict get $p nf] A]
    if {[dict get $p dummies]} { set g [list X {*}$g X] }
    set row [fet_row $p $g {A top} [dict get $p x] [dict get $p y] 0 [dict get $p straps]]
    return [fet_finish $gen $p [list $row] [dict get $p labels]]
}

# Two matched devices A and B, interdigitated in one row (A B B A ...),
# nf fingers each (even).  Terminals: S (shared) DA DB GA GB B.
proc acmira::gen::fet_matched {params} {
    set gen acmira::gen::fet_matched
    set p [check $gen $params [dict merge [fet_spec] {labels {any {S S DA DA DB DB GA GA GB GB B B}}}]]
    check_device $gen $p
    set nf [dict get $p nf]
    if {$nf % 2} {
        fail $gen "parameter nf = $nf: an interdigitated pair needs an even finger count per device (rule: pattern A B B A, two fingers per drain)"
    }
    set g [unit_pattern [expr {$nf/2}] 0]
    if {[dict get $p dummies]} { set g [list X {*}$g X] }
    set row [fet_row $p $g {A top B bottom} [dict get $p x] [dict get $p y] 0 [dict get $p straps]]
    return [fet_finish $gen $p [list $row] [dict get $p labels]]
}

# Two matched devices in common centroid: two rows, A B B A over B A A B
# (nf per device, a multiple of 4), dummies at the row ends.  The second row
# is mirrored so that both rows' A gate bars and DA straps face each other
# and join in the middle; S and DB straps join by met1 links on the left; the
# B gate bars join by an li link on the right.
proc acmira::gen::fet_cc {params} {
    set gen acmira::gen::fet_cc
    set p [check $gen $params [dict merge [fet_spec] {dummies {bool 1} labels {any {S S DA DA DB DB GA GA GB GB B B}}}]]
    check_device $gen $p
    set nf [dict get $p nf]
    if {$nf % 4} {
        fail $gen "parameter nf = $nf: the common-centroid pattern ABBA/BAAB needs nf per device to be a multiple of 4 (two rows, two fingers per drain)"
    }
    if {![dict get $p straps]} {
        fail $gen "parameter straps = 0: the common-centroid pair is joined through its straps"
    }
    set u [expr {$nf/4}]
    set g1 [unit_pattern $u 0]; set g2 [unit_pattern $u 1]
    if {[dict get $p dummies]} { set g1 [list X {*}$g1 X]; set g2 [list X {*}$g2 X] }
    set W [dict get $p w]
    set x [dict get $p x]; set y [dict get $p y]
    set e [expr {max([R pcon_diff_sp] - [R poly_licon_enc], [R poly_endcap] + [R poly_sp])}]
    set barh [expr {[R licon] + 2*[R poly_licon_enc]}]
    set gap [expr {2*($e + $barh) + 0.3}]
    set r1 [fet_row $p $g1 {A top B bottom} $x $y 0 1]
    set r2 [fet_row $p $g2 {A top B bottom} $x [expr {$y + $W + $gap}] 1 1]

    # DA: both facing straps widened to their union and joined in met2 at
    # the middle; GA: likewise the facing li bars
    foreach {key layer w} [list straps\ DA metal2 [expr {[R via1] + 2*[R m2_via_enc]}] gates\ GA locali [R li_w]] {
        lassign [dict get $r1 {*}$key] a0 a1 a2 a3
        lassign [dict get $r2 {*}$key] b0 b1 b2 b3
        set u0 [expr {min($a0,$b0)}]; set u1 [expr {max($a2,$b2)}]
        rect $layer $u0 $a1 $u1 $a3
        rect $layer $u0 $b1 $u1 $b3
        set m [snap [expr {($u0+$u1)/2.0}]]
        rect $layer [expr {$m-$w/2.0}] $a3 [expr {$m+$w/2.0}] $b1
    }

    # S and DB: straps extended left to vertical met1 links
    lassign [dict get $r1 diff] dx0 - dx1 -
    set vh [expr {[R via1]/2.0}]
    set k 0
    foreach net {DB S} {
        set lx [expr {$dx0 - 0.5 - $k*0.5}]
        set ya [expr {([lindex [dict get $r1 straps $net] 1] + [lindex [dict get $r1 straps $net] 3])/2.0}]
        set yb [expr {([lindex [dict get $r2 straps $net] 1] + [lindex [dict get $r2 straps $net] 3])/2.0}]
        foreach yy [list $ya $yb] row [list $r1 $r2] {
            lassign [dict get $row straps $net] s0 s1 s2 s3
            rect metal2 [expr {$lx-$vh-[R m2_via_enc1]}] $s1 $s2 $s3
            via1_box [list [expr {$lx-$vh}] [expr {$yy-$vh}] [expr {$lx+$vh}] [expr {$yy+$vh}]] y
        }
        set hw [expr {$vh + [R m1_via_enc]}]
        rect metal1 [expr {$lx-$hw}] $ya [expr {$lx+$hw}] $yb
        incr k
    }
    # GB: li bars extended right to a vertical li link
    set lx [expr {$dx1 + [R li_sp] + [R li_w]/2.0 + 0.1}]
    set hw [expr {[R li_w]/2.0}]
    lassign [dict get $r1 gates GB] a0 a1 a2 a3
    lassign [dict get $r2 gates GB] b0 b1 b2 b3
    rect locali $a2 $a1 [expr {$lx+$hw}] $a3
    rect locali $b2 $b1 [expr {$lx+$hw}] $b3
    rect locali [expr {$lx-$hw}] [expr {min($a1,$b1)}] [expr {$lx+$hw}] [expr {max($a3,$b3)}]
    return [fet_finish $gen $p [list $r1 $r2] [dict get $p labels]]
}

# ---------------------------------------------------------------- taps, rings
# Tap strip body: a p+ (ptap, in pwell) or n+ (ntap, in nwell) strip with
# licon, li, and optionally mcon + met1, from (x0,y0) to (x1,y1) along its
# long side.  Returns the li box.
proc acmira::gen::tap_body {kind x0 y0 x1 y1 met1} {
    set c [R licon]
    if {$kind eq "ptap"} { set tap psubdiff; set tapc psubdiffcont } else { set tap nsubdiff; set tapc nsubdiffcont }
    rect $tap $x0 $y0 $x1 $y1
    set horiz [expr {($x1-$x0) >= ($y1-$y0)}]
    set e1 [R tap_licon_enc1]
    if {$horiz} {
        set ym [expr {($y0+$y1)/2.0}]
        set cb [list [expr {$x0+$e1}] [expr {$ym-$c/2.0}] [expr {$x1-$e1}] [expr {$ym+$c/2.0}]]
        set lb [list $x0 [expr {$ym-$c/2.0}] $x1 [expr {$ym+$c/2.0}]]
    } else {
        set xm [expr {($x0+$x1)/2.0}]
        set cb [list [expr {$xm-$c/2.0}] [expr {$y0+$e1}] [expr {$xm+$c/2.0}] [expr {$y1-$e1}]]
        set lb [list [expr {$xm-$c/2.0}] $y0 [expr {$xm+$c/2.0}] $y1]
    }
    rect $tapc {*}$cb
    rect locali {*}$lb
    if {$met1} {
        lassign $cb a b cc d
        set me1 [R m1_mcon_enc1]
        if {$horiz} { set mb [list [expr {$a+$me1}] $b [expr {$cc-$me1}] $d] } else { set mb [list $a [expr {$b+$me1}] $cc [expr {$d-$me1}]] }
        mcon_box $mb [expr {$horiz ? "x" : "y"}]
    }
    return $lb
}
proc acmira::gen::tap_width {} {
    return [expr {[R licon] + 2*[R diff_licon_enc1]}]
}
proc acmira::gen::tap_well {kind b} {
    lassign [bbox_grow $b [R nwell_tap_enc]] x0 y0 x1 y1
    # keep nwell.1 (minimum width) also for a narrow strip
    set mw [R nwell_w]
    if {$x1 - $x0 < $mw} { set d [expr {($mw - ($x1-$x0))/2.0}]; set x0 [snap [expr {$x0-$d}]]; set x1 [snap [expr {$x1+$d}]] }
    if {$y1 - $y0 < $mw} { set d [expr {($mw - ($y1-$y0))/2.0}]; set y0 [snap [expr {$y0-$d}]]; set y1 [snap [expr {$y1+$d}]] }
    set wb [list $x0 $y0 $x1 $y1]
    rect [expr {$kind eq "ptap" ? "pwell" : "nwell"}] {*}$wb
    return $wb
}

# Tap strip.  kind ptap|ntap, len along dir (h|v) from (x,y).  Pin: label.
proc acmira::gen::tap {params} {
    set gen acmira::gen::tap
    set p [check $gen $params {kind {enum:ptap|ntap REQ} len {size REQ 0.41} dir {enum:h|v h}
                               met1 {bool 0} well {bool 1} x {coord 0} y {coord 0} label {any B}}]
    set tw [tap_width]
    dict with p {
        if {$dir eq "h"} { set b [list $x $y [expr {$x+$len}] [expr {$y+$tw}]] } else { set b [list $x $y [expr {$x+$tw}] [expr {$y+$len}]] }
        set li [tap_body $kind {*}$b $met1]
        set info [dict create bbox $b li $li]
        if {$well} { dict set info well [tap_well $kind $b] }
        if {$label ne ""} { pin $label locali $li }
    }
    return $info
}

# Guard ring of tap around the box {x0 y0 x1 y1} (inner edge of the ring).
proc acmira::gen::guardring {params} {
    set gen acmira::gen::guardring
    set p [check $gen $params {kind {enum:ptap|ntap REQ} box {any REQ} met1 {bool 0} well {bool 1} label {any B}}]
    set b [dict get $p box]
    if {[llength $b] != 4 || [catch {lassign $b x0 y0 x1 y1; expr {$x1 > $x0 && $y1 > $y0}} ok] || !$ok} {
        fail $gen "parameter box = '$b' must be {x0 y0 x1 y1} with x1 > x0 and y1 > y0"
    }
    set tw [tap_width]
    set x0 [snap [expr {$x0 - $tw}]]; set y0 [snap [expr {$y0 - $tw}]]
    set x1 [snap [expr {$x1 + $tw}]]; set y1 [snap [expr {$y1 + $tw}]]
    set kind [dict get $p kind]; set m1 [dict get $p met1]
    set li [tap_body $kind $x0 $y0 $x1 [expr {$y0+$tw}] $m1]
    tap_body $kind $x0 [expr {$y1-$tw}] $x1 $y1 $m1
    # vertical sides: contacts kept licon_sp clear of the horizontal ones
    set inset [expr {$tw + [R licon_sp]}]
    foreach xa [list $x0 [expr {$x1-$tw}]] {
        set xb [expr {$xa + $tw}]
        if {$kind eq "ptap"} { rect psubdiff $xa $y0 $xb $y1 } else { rect nsubdiff $xa $y0 $xb $y1 }
        tap_body $kind $xa [expr {$y0+$inset-[R tap_licon_enc1]}] $xb [expr {$y1-$inset+[R tap_licon_enc1]}] $m1
        set xm [expr {($xa+$xb)/2.0}]
        rect locali [expr {$xm-[R licon]/2.0}] $y0 [expr {$xm+[R licon]/2.0}] $y1
        if {$m1} {
            set h [expr {[R licon]/2.0 + [R m1_mcon_enc]}]
            rect metal1 [expr {$xm-$h}] [expr {$y0+[R diff_licon_enc1]-[R m1_mcon_enc]}] [expr {$xm+$h}] [expr {$y1-[R diff_licon_enc1]+[R m1_mcon_enc]}]
        }
    }
    set outer [list $x0 $y0 $x1 $y1]
    set info [dict create bbox $outer li $li]
    if {[dict get $p well]} { dict set info well [tap_well $kind $outer] }
    if {[dict get $p label] ne ""} { pin [dict get $p label] locali $li }
    return $info
}

# ---------------------------------------------------------------- via stack
# li1 -> met1 (-> met2) stack over the footprint {x y w h}.  Single: exactly
# one cut per level, centred.  Redundant: the whole footprint filled, and at
# least two cuts at every level (else refused).
proc acmira::gen::via_stack {params} {
    set gen acmira::gen::via_stack
    set p [check $gen $params {x {coord 0} y {coord 0} w {size REQ} h {size REQ} top {enum:met1|met2 met2}
                               redundant {bool 0} label {any ""}}]
    dict with p {}
    set mc [R mcon]; set me [R m1_mcon_enc1]
    set vd [expr {[R via1] + 2*[R m1_via_enc]}]  ;# Magic's drawn via1 (cut + border)
    set ve [expr {[R m1_via_enc1] - [R m1_via_enc]}]
    set need [expr {max($mc + 2*$me, $vd + 2*$ve)}]
    foreach {k v} [list w $w h $h] {
        if {$v < $need - 1e-9} {
            fail $gen "parameter $k = $v is below the minimum $need for one cut per level (rules ct.1+m1.5, via.1a+via.5a)"
        }
    }
    set x1 [expr {$x+$w}]; set y1 [expr {$y+$h}]
    set cx [expr {$x+$w/2.0}]; set cy [expr {$y+$h/2.0}]
    if {!$redundant} {
        set mb [list [expr {$cx-$mc/2.0}] [expr {$cy-$mc/2.0}] [expr {$cx+$mc/2.0}] [expr {$cy+$mc/2.0}]]
        set vb [list [expr {$cx-$vd/2.0}] [expr {$cy-$vd/2.0}] [expr {$cx+$vd/2.0}] [expr {$cy+$vd/2.0}]]
        set cuts [dict create mcon 1 via1 [expr {$top eq "met2"}]]
    } else {
        set nm [expr {[ncuts [expr {$w-2*$me}] $mc [R mcon_sp]] * [ncuts [expr {$h-2*$me}] $mc [R mcon_sp]]}]
        set nv [expr {[ncuts [expr {$w-2*$ve-2*[R m1_via_enc]}] [R via1] [R via1_sp]] * [ncuts [expr {$h-2*$ve-2*[R m1_via_enc]}] [R via1] [R via1_sp]]}]
        if {$nm < 2 || ($top eq "met2" && $nv < 2)} {
            fail $gen "parameters w = $w h = $h hold $nm mcon and $nv via1 cuts: redundant needs at least 2 at every level (rules ct.2, via.2)"
        }
        set mb [list [expr {$x+$me}] [expr {$y+$me}] [expr {$x1-$me}] [expr {$y1-$me}]]
        set vb [list [expr {$x+$ve}] [expr {$y+$ve}] [expr {$x1-$ve}] [expr {$y1-$ve}]]
        set cuts [dict create mcon $nm via1 [expr {$top eq "met2" ? $nv : 0}]]
    }
    # pads first, contacts last (a contact painted over its layers keeps them)
    rect locali $x $y $x1 $y1
    rect metal1 $x $y $x1 $y1
    if {$top eq "met2"} { rect metal2 $x $y $x1 $y1 }
    rect mcon {*}$mb
    if {$top eq "met2"} { rect via1 {*}$vb }
    if {$label ne ""} { pin $label $top [list $x $y $x1 $y1] }
    return [dict create bbox [list $x $y $x1 $y1] cuts $cuts]
}

# ---------------------------------------------------------------- netlists
# The netlist a generator's parameter list promises, written from the
# parameters alone (never from the layout): the LVS reference of a test
# structure.  Returns SPICE text of subckt `cell`.
proc acmira::gen::model {p} {
    set t [dict get $p type]
    if {[dict get $p sc] && [string match nfet* $t] && [dict get $p w] < [T device wmin] - 1e-9} {
        return sky130_fd_pr__special_$t
    }
    return sky130_fd_pr__$t
}
proc acmira::gen::netlist {gen params cell} {
    set lines {}
    set pins {}
    switch -- $gen {
        fet - fet_matched - fet_cc {
            set spec [fet_spec]
            if {$gen eq "fet"} {
                dict set spec labels {any {S S DA D GA G B B}}
            } else {
                dict set spec labels {any {S S DA DA DB DB GA GA GB GB B B}}
            }
            if {$gen eq "fet_cc"} { dict set spec dummies {bool 1} }
            set p [check acmira::gen::$gen $params $spec]
            set lab [dict get $p labels]
            set m [model $p]
            set wl "W=[dict get $p w] L=[dict get $p l]"
            set devs [expr {$gen eq "fet" ? {A} : {A B}}]
            set n 0
            foreach d $devs {
                for {set i 0} {$i < [dict get $p nf]} {incr i} {
                    lappend lines "X[incr n] [dict get $lab D$d] [dict get $lab G$d] [dict get $lab S] [dict get $lab B] $m $wl"
                }
            }
            set ndum [expr {[dict get $p dummies] ? ($gen eq "fet_cc" ? 4 : 2) : 0}]
            for {set i 0} {$i < $ndum} {incr i} {
                lappend lines "X[incr n] [dict get $lab S] [dict get $lab S] [dict get $lab S] [dict get $lab B] $m $wl"
            }
            set pins [lsort -unique [dict values $lab]]
        }
        tap - guardring {
            set pins [list [expr {[dict exists $params label] ? [dict get $params label] : "B"}]]
        }
        via_stack {
            if {[dict exists $params label]} { set pins [list [dict get $params label]] }
        }
        default { error "acmira::gen::netlist: unknown generator $gen" }
    }
    return "* expected netlist of $cell from its $gen parameter list\n.subckt $cell [join $pins]\n[join $lines \n]\n.ends\n"
}
