#!/usr/bin/env tclsh
# Negative test for resim_check: it must accept the generated library and
# catch a corrupted one.
#
#   tclsh char/test_negative.tcl -lib <generated lib> -cell C -from A -to Y
#        -spice S -desc D [-i 3 -j 3] [-work dir]
#
# 1. resim at an interior (non-corner) index point (i,j) of cell_rise on the
#    original library: |error| must be <= 10%.
# 2. resim at an off-grid point between (i,j) and (i+1,j+1) (geometric mean of
#    the indexes) on the original: |error| <= 10% (checks interpolation too).
# 3. copy the library with cell_rise[i][j] halved: the resim at (i,j) must
#    now report |error| > 10%, and so must the off-grid point.

source [file join [file dirname [file normalize [info script]]] resim_check.tcl]

set o [::char::parse_opts $argv {lib "" cell "" from A to Y spice "" desc "" i 3 j 3
    work build/char/negative corner tt temp 25 vdd 1.8}]
dict with o {}
set tol 10.0

proc check {name ok reason} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $reason" }
    return $ok
}

# index values and the off-grid point
set L [::char::lib_cell $lib $cell]
lassign [dict get $L pins $to tables $from cell_rise] i1 i2 rows
set n1 [llength $i1]; set n2 [llength $i2]
if {$i <= 0 || $j <= 0 || $i >= $n1 - 1 || $j >= $n2 - 1} {
    puts "FAIL resim_negative_setup: ($i,$j) is not an interior point of a ${n1}x$n2 table"
    exit 1
}
set sx [lindex $i1 $i]; set ly [lindex $i2 $j]
set ox [expr {sqrt($sx * [lindex $i1 [expr {$i+1}]])}]
set oy [expr {sqrt($ly * [lindex $i2 [expr {$j+1}]])}]

# corrupted copy: halve cell_rise[i][j] of this cell/arc only
set txt [::char::readfile $lib]
set ctext [::char::lib_cell_text $lib $cell]
set cstart [string first $ctext $txt]
# locate the timing group of the arc, then its cell_rise values(...)
set tpos [string first "related_pin : \"$from\";" $ctext [string first "pin (\"$to\")" $ctext]]
set crpos [string first "cell_rise (" $ctext $tpos]
set vpos [string first "values(" $ctext $crpos]
set vend [string first ");" $ctext $vpos]
set vals [string range $ctext [expr {$vpos + 7}] [expr {$vend - 1}]]
set vrows [lmap r [regexp -all -inline {"[^"]*"} $vals] {split [string map {\" "" " " ""} $r] ,}]
set old [lindex $vrows $i $j]
lset vrows $i $j [format %.6f [expr {$old / 2.0}]]
set newvals [join [lmap r $vrows {string cat "\"" [join $r ", "] "\""}] ", \\\n                           "]
set newc [string replace $ctext [expr {$vpos + 7}] [expr {$vend - 1}] $newvals]
set bad $work/corrupted.lib
::char::writefile $bad [string replace $txt $cstart [expr {$cstart + [string length $ctext] - 1}] $newc]
puts "test_negative: halved cell_rise\[$i\]\[$j\] $old -> [lindex $vrows $i $j] in $bad"

set ok 1
foreach {lbl lf x y expect} [list \
        orig_gridpoint  $lib $sx $ly ok \
        orig_offgrid    $lib $ox $oy ok \
        halved_gridpoint $bad $sx $ly bad \
        halved_offgrid  $bad $ox $oy bad] {
    if {[catch {::char::resim_check $lf $cell $from $to cell_rise $x $y $spice $desc \
                    $corner $temp $vdd $work/$lbl} r]} {
        check resim_$lbl 0 $r; set ok 0; continue
    }
    set e [lindex $r 0]
    set info [format "error %+.1f%% at slew %.4g load %.4g" $e $x $y]
    puts "test_negative: $lbl $info"
    if {$expect eq "ok"} {
        check resim_$lbl [expr {abs($e) <= $tol}] "$info exceeds $tol% on the unmodified library"
    } else {
        check resim_catches_$lbl [expr {abs($e) > $tol}] "$info: corruption not detected"
    }
}
