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
