#!/usr/bin/env tclsh
# Post-extraction proof of the Verilog models (and DC checks of tie and decap
# cells) against ngspice on the parasitic netlists.
#
#   tclsh scripts/views/run_vectors.tcl [-cells "c1 c2"] [-verilog cells]
#        [-work build/vectors] [-corners "tt:25:1.8 ss:100:1.8"]
#
# Prints `PASS vectors/<cell>_<tag> ...` / `FAIL vectors/<cell>_<tag>: why`.
# Per cell (from cells/<cell>/<cell>.desc.tcl):
#   logic    tests/cases/vectors/<cell>.vec (missing = FAIL): first line the
#            input names, then one vector (0/1 per input) a line.  Vector k is
#            applied at k*PERIOD with a linear ramp of 20-80 time SLEW; every
#            output is sampled at (k+1)*PERIOD - 10 ps in
#              * iverilog on the cell's Verilog model (cells/<cell>/<cell>.v),
#              * ngspice on build/cells/<cell>/<cell>.pex.spice, load LOAD on
#                every output, at every corner; digital = above 90 % / below
#                10 % of VDD, anything between is a failure.
#            Every sample must agree.
#   blackbox as logic, but the model runs with FORCE=0 and FORCE=1: where the
#            two agree (idle/precharge) ngspice must give that value, where
#            they differ (the cell's own decision) any clean level; the
#            vectors must reach both kinds of state.
#   switch   as logic on the switched pins: where the model drives (1),
#            ngspice must agree; z (switched off, floating) is not compared;
#            the vectors must switch on and off.
#   tie      output level (ngspice, every corner) with desc tie_load_ua uA
#            drawn from HI / pushed into LO must be within tie_margin_v of the
#            rail, and equal the Verilog model's constant.
#   physical with a netlist (decap): small-signal VPWR-VGND capacitance
#            (AC, 1 MHz, VPB=VPWR and VNB=VGND held by their own sources) and
#            leakage VDD*(I(VPWR)+I(VPB)) within desc decap_cap_ff {min max}
#            and decap_leak_nw {min max}.  Physical cells without devices: no
#            check (nothing to simulate; a note is printed).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char charlib.tcl]
set root [file normalize [file join $here .. ..]]
cd $root

set PERIOD 5.0    ;# ns per vector (long enough for max_capacitance at ss)
set SLEW   0.1    ;# ns 20-80 input transition
set LOAD   0.01   ;# pF on every output

set o [::char::parse_opts $argv [list cells "" verilog cells work build/vectors \
        corners "tt:25:1.8 ss:100:1.8"]]
dict with o {}
if {$cells eq ""} {
    set cells [lsort [lmap d [glob -directory cells -type d acmira__*] {file tail $d}]]
}

proc say {ok name msg} {
    if {$ok} { puts "PASS vectors/$name $msg" } else { puts "FAIL vectors/$name: $msg" }
}
proc models {} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "run_vectors.tcl: PDK_ROOT is not set (export it; `make` exports it from env.mk)" }
    set pdk $env(PDK_ROOT)
    return "$pdk/sky130A/libs.tech/combined/sky130.lib.spice"
}
# run an ngspice deck in dir through the project's runner (::char::sim,
# py/acmira/sim.py); returns the lines of results.txt.  A run the runner
# rejects (ngspice exit, abort, a tran short of its stop) is an error naming
# the deck.
proc spice {dir deck} {
    set r [::char::sim $dir $deck]
    if {![dict get $r ok]} { error [dict get $r msg] }
    if {![file exists $dir/results.txt]} { error "ngspice gave no results (deck $dir/tb.sp, log $dir/tb.log)" }
    return [lmap l [dict get $r lines] {expr {$l eq "" ? [continue] : $l}}]
}
# supplies + DUT instance lines for a desc
proc dut_lines {d cell vdd} {
    set t ""
    dict for {p role} [dict get $d supplies] {
        set v [expr {$role in {VPWR VPB} ? $vdd : 0}]
        append t "vsup_[string tolower $p] [::char::node $p] 0 $v\n"
    }
    append t "xdut [join [lmap p [dict get $d pin_order] {::char::node $p}] { }] $cell\n"
    return $t
}
# iverilog: apply vectors, print one line of output bits per vector
proc verilog_run {dir cell vfile d vecs outs {params ""}} {
    global PERIOD
    set ins [dict get $d inputs]
    set t "`timescale 1ns / 1ps\nmodule tb;\n"
    foreach p $ins { append t "    reg $p;\n" }
    foreach p $outs { append t "    wire $p;\n" }
    append t "    $cell $params dut ([join [lmap p [concat $ins $outs] {string cat .$p ($p)}] {, }]);\n"
    append t "    initial begin\n"
    foreach v $vecs {
        foreach p $ins b $v { append t "        $p = 1'b$b;\n" }
        append t "        #[expr {$PERIOD - 0.01}] \$display(\"%b\", {[join $outs {, }]});\n        #0.01;\n"
    }
    if {![llength $vecs]} { append t "        #1 \$display(\"%b\", {[join $outs {, }]});\n" }
    append t "        \$finish;\n    end\nendmodule\n"
    file mkdir $dir
    ::char::writefile $dir/tb.v $t
    exec iverilog -g2012 -o $dir/tb.vvp $vfile $dir/tb.v 2>@1
    set out [exec vvp -n $dir/tb.vvp]
    # (not `expr`: it would read "01" as the number 1)
    return [lmap l [split $out \n] {if {[regexp {^[01xz]+$} $l]} {string cat $l} else continue}]
}

foreach cell $cells {
    set df cells/$cell/$cell.desc.tcl
    if {![file exists $df]} { puts "NOTE vectors/$cell: no desc, not checked"; continue }
    set spf build/cells/$cell/$cell.pex.spice
    set d [::char::load_desc $df {}]
    set kind [dict get $d kind]
    set vfile $verilog/$cell.v
    if {[file isdirectory $verilog] && [file exists $verilog/$cell/$cell.v]} { set vfile $verilog/$cell/$cell.v }
    if {$kind eq "physical" && ![file exists $spf]} {
        set ndev [regexp -all -line -nocase {^\s*[xm]} [::char::readfile cells/$cell/$cell.cdl]]
        if {$ndev} { say 0 $cell "$spf missing" } else { puts "NOTE vectors/$cell: no devices, nothing to simulate" }
        continue
    }
    if {![file exists $spf]} { say 0 $cell "$spf missing"; continue }
    lassign [::char::extract_subckt $spf $cell] sub spins
    set d [::char::load_desc $df $spins]
    set outs [concat [dict get $d outputs] [dict keys [dict get $d switched]]]
    # ---- Verilog side (logic, blackbox, switch: vectors; tie: the constant)
    set vecs {}
    if {$kind in {logic blackbox switch}} {
        set vf tests/cases/vectors/$cell.vec
        if {![file exists $vf]} { say 0 $cell "no vector file $vf"; continue }
        set lines [lmap l [split [::char::readfile $vf] \n] {
            if {[regexp {^\s*(#|$)} $l]} continue else {string trim $l}}]
        set hdr [lindex $lines 0]
        if {[lsort $hdr] ne [lsort [dict get $d inputs]]} { say 0 $cell "$vf header {$hdr} != inputs {[dict get $d inputs]}"; continue }
        # reorder columns to desc input order
        foreach l [lrange $lines 1 end] {
            set bits [split [string map {" " ""} $l] {}]
            if {[llength $bits] != [llength $hdr] || [regexp {[^01]} [join $bits ""]]} { say 0 $cell "bad vector line '$l'"; continue }
            set m [dict create]; foreach p $hdr b $bits { dict set m $p $b }
            lappend vecs [lmap p [dict get $d inputs] {dict get $m $p}]
        }
        if {[llength $vecs] < 2} { say 0 $cell "fewer than 2 vectors"; continue }
    }
    if {$kind eq "blackbox"} {
        # the response is the cell's own: run the model with both FORCE
        # values; where they agree (idle/precharge states) ngspice must give
        # that value, where they differ ("r") any clean logic level
        if {[catch {verilog_run $work/$cell/verilog0 $cell $vfile $d $vecs $outs "#(.FORCE(1'b0))"} v0] ||
            [catch {verilog_run $work/$cell/verilog1 $cell $vfile $d $vecs $outs "#(.FORCE(1'b1))"} v1]} {
            say 0 ${cell}_verilog "iverilog failed"; continue
        }
        set vres [lmap a $v0 b $v1 {join [lmap x [split $a {}] y [split $b {}] {expr {$x eq $y ? $x : "r"}}] ""}]
        if {![regexp {r} [join $vres ""]] || ![regexp {[01]} [join $vres ""]]} {
            say 0 ${cell}_verilog "vectors must reach both idle and resolved states (got $vres)"; continue
        }
    } elseif {$kind ne "physical"} {
        if {[catch {verilog_run $work/$cell/verilog $cell $vfile $d $vecs $outs} vres]} {
            say 0 ${cell}_verilog "iverilog: [lindex [split $vres \n] 0]"; continue
        }
        if {$kind eq "switch" && (![regexp {[z0]} [join $vres ""]] || ![regexp {1} [join $vres ""]])} {
            say 0 ${cell}_verilog "vectors must switch on and off (got $vres)"; continue
        }
    }
    foreach cn $corners {
        lassign [split $cn :] corner temp vdd
        set tag [::char::corner_tag $corner $temp $vdd]
        set name ${cell}_$tag
        set dir $work/$cell/$tag
        file mkdir $dir; ::char::writefile $dir/cell.sp $sub
        set t "* $cell $tag\n.lib [models] $corner\n.include cell.sp\n.option temp=$temp\n"
        append t [dut_lines $d $cell $vdd]
        if {$kind in {logic blackbox switch}} {
            set full [expr {$SLEW / 0.6}]
            foreach p [dict get $d inputs] {
                set k [lsearch [dict get $d inputs] $p]
                set pwl {}; set prev ""
                set i 0
                foreach v $vecs {
                    set b [lindex $v $k]
                    set lv [expr {$b ? $vdd : 0}]
                    if {$i == 0} { lappend pwl 0 $lv } elseif {$b ne $prev} {
                        set t0 [expr {$i * $PERIOD}]
                        lappend pwl ${t0}n [expr {$prev ? $vdd : 0}] [format %.6gn [expr {$t0 + $full}]] $lv
                    }
                    set prev $b; incr i
                }
                append t "vin_[string tolower $p] [::char::node $p] 0 pwl([join $pwl { }])\n"
            }
            foreach p $outs { append t "cl_[string tolower $p] [::char::node $p] 0 ${LOAD}p\n" }
            set tstop [expr {[llength $vecs] * $PERIOD}]
            append t ".control\nset noaskquit\ntran 0.002n ${tstop}n\necho \"# samples\" > results.txt\n"
            for {set k 0} {$k < [llength $vecs]} {incr k} {
                set ts [expr {($k + 1) * $PERIOD - 0.01}]
                set ms {}
                foreach p $outs {
                    append t "meas tran s_[string tolower $p] find v([::char::node $p]) at=${ts}n\n"
                    lappend ms "\$&s_[string tolower $p]"
                }
                append t "echo \"$k [join $ms { }]\" >> results.txt\n"
            }
            append t "quit\n.endc\n.end\n"
        } elseif {$kind eq "tie"} {
            set iu [dict get $d tie_load_ua]
            foreach p $outs {
                # HI: source draws current out of the pin; LO: pushes it in
                if {[dict get $d pins $p function]} {
                    append t "iload_[string tolower $p] [::char::node $p] 0 ${iu}u\n"
                } else {
                    append t "iload_[string tolower $p] 0 [::char::node $p] ${iu}u\n"
                }
            }
            append t ".control\nset noaskquit\nop\necho \"0 [join [lmap p $outs {string cat {$&v(} [::char::node $p] )}] { }]\" > results.txt\nquit\n.endc\n.end\n"
        } else {
            # decap: AC source on VPWR only
            set pw [lindex [dict keys [dict filter [dict get $d supplies] value VPWR]] 0]
            set pb [dict keys [dict filter [dict get $d supplies] value VPB]]
            regsub "vsup_[string tolower $pw] (\\S+) 0 $vdd" $t "vsup_[string tolower $pw] \\1 0 dc $vdd ac 1" t
            set lk [join [lmap s [concat $pw $pb] {string cat "-$vdd*i(vsup_[string tolower $s])"}] +]
            append t ".control\nset noaskquit\nop\nlet lk = ($lk)*1e9\nlet ilk = lk\n"
            append t "echo \"leak_nw \$&lk\" > results.txt\n"
            append t "ac lin 1 1meg 1meg\nlet cf = abs(imag(i(vsup_[string tolower $pw])))/(2*pi*1e6)*1e15\n"
            append t "echo \"cap_ff \$&cf\" >> results.txt\nquit\n.endc\n.end\n"
        }
        if {[catch {spice $dir $t} res]} { say 0 $name $res; continue }
        if {$kind eq "physical"} {
            set r [dict create]
            foreach l $res { if {[llength $l] == 2} { dict set r {*}$l } }
            foreach {key unit what} {cap_ff fF decap_cap_ff leak_nw nW decap_leak_nw} {
                if {![dict exists $d $what]} { say 0 ${name}_$key "desc has no $what bounds"; continue }
                if {![dict exists $r $key] || ![string is double -strict [dict get $r $key]]} { say 0 ${name}_$key "not measured"; continue }
                lassign [dict get $d $what] lo hi
                set v [dict get $r $key]
                say [expr {$v >= $lo && $v <= $hi}] ${name}_$key [format "%.4g %s (bounds %s..%s)" $v $unit $lo $hi]
            }
            continue
        }
        # digitise ngspice samples and compare with Verilog
        set samples [lmap l $res {if {[regexp {^\d+ } $l]} {string cat $l} else continue}]
        set nexp [expr {$kind in {logic blackbox switch} ? [llength $vecs] : 1}]
        if {[llength $samples] != $nexp || [llength $vres] != $nexp} {
            say 0 $name "[llength $samples] spice / [llength $vres] verilog samples, expected $nexp"; continue
        }
        set bad {}; set minmargin 1e9
        foreach s $samples vl $vres {
            set k [lindex $s 0]
            set bits ""
            foreach v [lrange $s 1 end] {
                if {![string is double -strict $v]} { append bits x; continue }
                if {$v > 0.9 * $vdd} { append bits 1 } elseif {$v < 0.1 * $vdd} { append bits 0 } else { append bits x }
            }
            # r: resolved by the cell (any clean level); z: not driven (a
            # switched-off header output floats): not compared
            set exp [join [lmap b [split $bits {}] e [split $vl {}] {expr {$e eq "r" && $b ne "x" ? $b : ($e eq "z" ? $b : $e)}}] ""]
            if {$bits ne $exp} { lappend bad "vector $k: spice $bits verilog $vl ([lrange $s 1 end] V)" }
            if {$kind eq "tie"} {
                set m [dict get $d tie_margin_v]
                foreach p $outs v [lrange $s 1 end] {
                    set rail [expr {[dict get $d pins $p function] ? $vdd : 0}]
                    if {![string is double -strict $v] || abs($v - $rail) > $m} {
                        lappend bad [format "%s = %s V under %s uA, more than %s V from the rail" $p $v [dict get $d tie_load_ua] $m]
                    } else { set minmargin [format %.4f [expr {abs($v - $rail)}]] }
                }
            }
        }
        if {[llength $bad]} {
            say 0 $name "[llength $bad] mismatch(es): [lindex $bad 0]"
        } elseif {$kind eq "tie"} {
            say 1 $name "[join $outs ,] within $minmargin V of the rail at [dict get $d tie_load_ua] uA; Verilog $vl"
        } else {
            say 1 $name "[llength $vecs] vectors x [llength $outs] output(s) agree (load ${LOAD} pF)"
        }
    }
}
