#!/usr/bin/env tclsh
# Fast unit checks of charlib.tcl pieces that need no simulator.
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

proc check {name ok reason} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $reason" }
}

# Liberty function parser: truth tables against hand-written Tcl
set cases {
    "!A"                 {!$A}
    "(!A) | (!B)"        {!$A || !$B}
    "A B + C'"           {($A && $B) || !$C}
    "A^B"                {$A != $B}
    "(A&!B) | (!A&B)"    {$A != $B}
    "!(A*(B+C))"         {!($A && ($B || $C))}
}
set k 0
foreach {f ref} $cases {
    incr k
    set ok 1
    set te [::char::func_to_expr $f]
    foreach A {0 1} { foreach B {0 1} { foreach C {0 1} {
        set got [::char::eval_func $te [list A $A B $B C $C]]
        if {$got != [expr $ref ? 1 : 0]} { set ok 0 }
    }}}
    check char_func_$k $ok "'$f' -> $te disagrees with $ref"
}
check char_func_rejects_garbage [catch {::char::func_to_expr "A & % B"}] "accepted 'A & % B'"

# sensitisation of a NAND2 arc: side input must be 1, negative unate
set d [dict create inputs {A B} texpr [dict create Y [::char::func_to_expr "!(A&B)"]]]
set s [::char::sensitize $d {from A to Y sense negative_unate}]
check char_sensitize_nand2 [expr {$s eq {{{B 1} fall}}}] "got $s"
# XOR non_unate: two sensitisations of opposite polarity
set d [dict create inputs {A B} texpr [dict create X [::char::func_to_expr "A^B"]]]
set s [::char::sensitize $d {from A to X sense non_unate}]
check char_sensitize_xor [expr {[llength $s] == 2 && [lindex $s 0 1] ne [lindex $s 1 1]}] "got $s"

# library naming
check char_corner_tag [expr {[::char::corner_tag tt 25 1.8] eq "tt_025C_1v80" &&
                             [::char::corner_tag ss -40 1.6] eq "ss_n40C_1v60" &&
                             [::char::corner_tag ff 100 1.95] eq "ff_100C_1v95"}] \
    "[::char::corner_tag tt 25 1.8] [::char::corner_tag ss -40 1.6] [::char::corner_tag ff 100 1.95]"

# bilinear interpolation is exact on a bilinear function, incl. off-grid
set i1 {0.01 0.1 1.0}; set i2 {0.001 0.01 0.1}
set rows [lmap x $i1 {lmap y $i2 {expr {1 + 2*$x + 30*$y + 5*$x*$y}}}]
set ok 1
foreach {x y} {0.05 0.005 0.5 0.05 0.1 0.01 0.7 0.002} {
    set v [::char::interp2 [list $i1 $i2 $rows] $x $y]
    if {abs($v - (1 + 2*$x + 30*$y + 5*$x*$y)) > 1e-9} { set ok 0 }
}
check char_interp2 $ok "bilinear interpolation mismatch"

# ---- issue 15 defects (no simulator: synthetic results through the real
# assemble / cell_text / make_tb / retry code)
set tmp [file join [pwd] build char units]
file mkdir $tmp
proc mkdesc {file text} { ::char::writefile $file $text; return $file }
set g5 "slews {0.01 0.05 0.2 0.6 1.5} loads {0.0005 0.0015 0.005 0.015 0.05}"
set xd [::char::load_desc [mkdesc $tmp/xor.desc.tcl "pins {A {direction input} B {direction input}
    X {direction output function \"A^B\"} VPWR {direction power role VPWR} VGND {direction ground role VGND}}
    arcs {{A X non_unate}} area 1 footprint x $g5"] {}]
set pts {}
foreach i {0 1 2 3 4} { foreach j {0 1 2 3 4} { lappend pts [list $i $j [lindex [dict get $xd slews] $i] [lindex [dict get $xd loads] $j]] } }
set jobs [::char::make_jobs $xd $pts]
# case 0 (B=0, X rises with A): rise 10 fJ, fall 1 fJ; case 1 (B=1): fall 8 fJ,
# rise 2 fJ.  Max-of-rise + max-of-fall (18 fJ) is no real cycle.
set res [dict create leak {} pts {}]
foreach job $jobs {
    set id [dict get $job id]
    set pos [expr {[dict get $job odir] eq "rise"}]
    foreach pt $pts {
        lassign $pt i j
        # fields: d1 t1 e1 q1 d2 t2 e2 q2 u1 u2 s1 s2 g1 g2 l1 l2
        set v [expr {$pos ? [list 100e-12 30e-12 10e-15 0 50e-12 20e-12 1e-15 0] : [list 80e-12 25e-12 8e-15 0 60e-12 22e-12 2e-15 0]}]
        dict set res pts "$id,$i,$j" [concat $v {0 0 0 0 0 0 0 0}]
    }
}
set r [::char::assemble $xd $jobs $res 1.8]
set L [lindex [::char::lib_parse [::char::cell_text $xd xor $r]] 0]
set tgs {}; set pgs {}
foreach pin [lindex $L 3] {
    foreach g [lindex $pin 3] {
        set a [lindex $g 2]; set T {}
        foreach tab [lindex $g 3] { dict set T [lindex $tab 0] [lindex [split [string map {" " ""} [lindex [dict get [lindex $tab 2] values] 0 0]] ,] 0] }
        set w [expr {[dict exists $a when] ? [dict get $a when] : ""}]
        set sc [expr {[dict exists $a sdf_cond] ? [dict get $a sdf_cond] : ""}]
        if {[lindex $g 0] eq "timing"} { lappend tgs [list [dict get $a timing_sense] $w $sc [dict get $T cell_rise] [dict get $T cell_fall]] }
        if {[lindex $g 0] eq "internal_power"} { lappend pgs [list $w [format %.4f [dict get $T rise_power]] [format %.4f [dict get $T fall_power]]] }
    }
}
check char_nonunate_timing_per_sense [expr {[lsort $tgs] eq [lsort {
        {positive_unate !B {B == 1'b0} 0.100000 0.050000} {negative_unate B {B == 1'b1} 0.060000 0.080000}}]}] \
    "xor A->X timing groups: $tgs (want one per sense with when/sdf_cond, not one max table)"
check char_nonunate_power_per_case [expr {[lsort $pgs] eq [lsort {{!B 0.0100 0.0010} {B 0.0020 0.0080}}]}] \
    "xor A->X internal_power groups: $pgs (want one per side-input case, each a real cycle)"
# merged view (resim/datasheet): timing = worst, power = the case with the larger rise+fall
set M [dict get [lindex [dict get $r arcs] 0] tables]
check char_merged_view [expr {[lindex [dict get $M cell_rise] 2 2] == 100.0*1e-3 && [format %.4f [lindex [dict get $M rise_power] 2 2]] eq "0.0100"
        && [format %.4f [lindex [dict get $M fall_power] 2 2]] eq "0.0010"}] "merged tables [dict get $M cell_rise] [dict get $M rise_power]"

# energy account of a pass gate (synthetic): the input source delivers the
# load charge C*V (g1 = C*V), the supply nothing: rise+fall must be the
# small internal part, not -C*V^2
set bd [::char::load_desc [mkdesc $tmp/pg.desc.tcl "pins {A {direction input} Y {direction output function \"A\"}
    VPWR {direction power role VPWR} VGND {direction ground role VGND}} arcs {{A Y positive_unate}} area 1 footprint y $g5"] {}]
set jobs [::char::make_jobs $bd $pts]
set res [dict create leak {} pts {}]
foreach pt $pts {
    lassign $pt i j slew c
    set q [expr {$c * 1e-12 * 1.8}]
    # edge 1: Y rises, charged from A (g1 = q, l1 = q); supplies 0.1 fJ each edge; pin charge 0
    dict set res pts "0,$i,$j" [list 1e-11 1e-11 1e-16 0 1e-11 1e-11 1e-16 0 0 0 1.8 0 $q 0 $q [expr {-$q}]]
}
set r [::char::assemble $bd $jobs $res 1.8]
set T [dict get [lindex [dict get $r arcs] 0] tables]
set ok 1
foreach rr [dict get $T rise_power] ff [dict get $T fall_power] { foreach x $rr y $ff { if {abs($x + $y - 0.0002) > 1e-9} { set ok 0 } } }
check char_energy_passgate_synthetic $ok "rise+fall [lindex [dict get $T rise_power] 4 4] + [lindex [dict get $T fall_power] 4 4] (want 0.0002 pJ at every point)"

# retry: only the failed points are re-run (not the whole 25-point arc)
set jobs [::char::make_jobs $xd $pts]
set rj [::char::retry_jobs $xd $pts 4.0 {1,2,3 1,4,4}]
check char_retry_points_only [expr {[llength $rj] == 1 && [dict get [lindex $rj 0] id] == 1 &&
        [lmap p [dict get [lindex $rj 0] points] {lrange $p 0 1}] eq {{2 3} {4 4}} && [dict get [lindex $rj 0] settle_mult] == 4.0}] \
    "retry jobs: [lmap j $rj {list [dict get $j id] [llength [dict get $j points]]}]"
# failed_points: a missing point, a -999 and an unsettled one are found, a good one not
set res [dict create leak {} pts {}]
foreach job $jobs { foreach pt $pts { dict set res pts "[dict get $job id],[lindex $pt 0],[lindex $pt 1]" {1 1 1 1 1 1 1 1 0 0 1 1 0 0 0 0} } }
dict unset res pts 0,0,0
dict set res pts 0,1,1 {1 1 -999 1 1 1 1 1 0 0 1 1 0 0 0 0}
dict set res pts 1,4,0 {1 1 1 1 1 1 1 1 0 0.02 1 1 0 0 0 0}
check char_failed_points [expr {[lsort [::char::failed_points $jobs $res]] eq [lsort {0,0,0 0,1,1 1,4,0}]}] \
    "failed_points: [::char::failed_points $jobs $res]"

# testbench: during every transient, at most one output (the arc's) is off
# the smallest load (an `alter` of the previous arc's output load used to
# stay at its last, largest value)
set md [::char::load_desc [mkdesc $tmp/two.desc.tcl "pins {A {direction input} P {direction output function \"A\"}
    Q {direction output function \"!A\"} VPWR {direction power role VPWR} VGND {direction ground role VGND}}
    arcs {{A P positive_unate} {A Q negative_unate}} area 1 footprint y $g5"] {}]
set tb [::char::make_tb $md two tt 25 1.8 [::char::make_jobs $md $pts] 0 ".subckt two A P Q VPWR VGND\n.ends\n"]
set cur [dict create cl_p 0.0005p cl_q 0.0005p]; set worst 0; set ntran 0
foreach l [split $tb \n] {
    if {[regexp {^alter (cl_\w+) (\S+)} $l -> c v]} { dict set cur $c $v }
    if {[string match "tran *" $l]} {
        incr ntran
        set off [llength [lmap v [dict values $cur] {expr {$v ne "0.0005p" ? $v : [continue]}}]]
        set worst [expr {max($worst, $off)}]
    }
}
check char_tb_other_outputs_min_load [expr {$ntran == 50 && $worst <= 1}] "$ntran transients, up to $worst outputs off the smallest load"

# every tran the characteriser writes has a numeric stop (the runner checks
# each tran's end against it and fails a deck whose stop is not a number)
set nonnum {}
foreach t [list [::char::make_tb $md two tt 25 1.8 [::char::make_jobs $md $pts] 0 ".subckt two A P Q VPWR VGND\n.ends\n"]] {
    foreach l [split $t \n] {
        if {[lindex $l 0] eq "tran" && ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$} [lindex $l 2]]} { lappend nonnum $l }
    }
}
check char_tb_tran_stop_numeric [expr {![llength $nonnum]}] "tran stop not a number: [lindex $nonnum 0]"
