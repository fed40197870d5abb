# charlib_testbench.tcl -- models and ngspice testbench.
# Part of the Acmira characteriser: sourced by char/charlib.tcl (namespace ::char).

# ---------------------------------------------------------------- models
# Model text for a testbench: the FET part of the section `corner` of
# $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.  The section's
# .param lines and its continuous/parameters_* + models_global + models_fet
# includes are kept (read in place); the BJT, diode, resistor, capacitor and
# legacy discrete (RF, SONOS, SRAM) model files are left out when the cell
# uses none of them: they take ~7 s of CPU to parse per ngspice process and
# change no FET result (byte-identical measurements; checked by
# char/test_models.tcl).  If any device model of the cell netlist is not
# defined in the kept files (or ACMIRA_CHAR_MODELS=full), the whole section
# is loaded with `.lib` as before.
proc ::char::model_text {corner cellsp} {
    global env
    variable fetdefs
    if {![info exists env(PDK_ROOT)]} { error "charlib.tcl: PDK_ROOT is not set (export it; `make` exports it from env.mk)" }
    set pdk $env(PDK_ROOT)
    set root "$pdk/sky130A/libs.tech/combined"
    set lib "$root/sky130.lib.spice"
    if {![file exists $lib]} { die "models not found: $lib" }
    set full ".lib $lib $corner\n"
    if {[info exists env(ACMIRA_CHAR_MODELS)] && $env(ACMIRA_CHAR_MODELS) eq "full"} { return $full }
    # the section's lines
    set sec {}; set in 0
    foreach l [split [readfile $lib] \n] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$corner\\s*$" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.endl} $l]} { set in 2; break }
        if {$in} { lappend sec $l }
    }
    if {$in != 2} { die "section $corner not found in $lib" }
    set keep {}; set files {}
    foreach l $sec {
        if {[regexp -nocase {^\s*\.param\s} $l]} { lappend keep $l; continue }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $l -> f]} {
            if {[regexp {^continuous/(parameters_[a-z_]+|models_global|models_fet)\.spice$} $f]} {
                lappend keep ".include $root/$f"; lappend files $root/$f
            }
        }
    }
    if {![regexp {models_fet\.spice} $keep]} { return $full }
    # names the kept files define (cached per process)
    if {![info exists fetdefs($root)]} {
        set names {}
        foreach f $files {
            foreach {- n} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} [readfile $f]] {
                dict set names [string tolower $n] 1
            }
        }
        set fetdefs($root) $names
    }
    set defs $fetdefs($root)
    # device models the cell uses: X lines (subckt name = last token without
    # '='), M lines (6th token); subckts defined in the cell file count too
    set txt [regsub -all {\n\s*\+} $cellsp " "]
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $txt] { dict set defs [string tolower $n] 1 }
    foreach l [split $txt \n] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [string index [lindex $toks 0] 0]]
        if {$k eq "x"} {
            set m ""
            foreach tk [lreverse $toks] { if {[string first = $tk] < 0} { set m $tk; break } }
        } elseif {$k eq "m"} {
            set m [lindex $toks 5]
        } else continue
        if {![dict exists $defs [string tolower $m]]} { return $full }
    }
    return "* FET models of section $corner of $lib\n[join $keep \n]\n"
}

# node / source names (ngspice is case-insensitive: lower-case everything)
proc ::char::node {p} { return "n_[string tolower $p]" }

# Build testbench text.  jobs: list of dicts, each
#   {id sid arc <arcdict> side <dict> odir rise|fall points {{i j slew load} ...}}
# plus leak 0/1.  Writes results to results.txt in the run dir.
proc ::char::make_tb {d cell corner temp vdd jobs doleak cellsp} {
    set supplies [dict get $d supplies]
    set inputs [dict get $d inputs]
    set outputs [dict get $d outputs]
    set t "* acmira characterisation testbench: $cell $corner ${temp}C ${vdd}V\n"
    append t [model_text $corner $cellsp]
    append t ".include cell.sp\n"
    append t ".option temp=$temp\n"
    # supplies: a 0 V source even on ground pins so we can read their current
    dict for {p role} $supplies {
        set v [expr {$role in {VPWR VPB} ? $vdd : 0}]
        append t "vsup_[string tolower $p] [node $p] 0 $v\n"
    }
    # every input is a PULSE source so `alter @src[pulse]` can retarget it;
    # v1 (the t=0 value) doubles as the DC value for the leakage op points
    foreach p $inputs {
        append t "vin_[string tolower $p] [node $p] 0 pulse(0 0 0 1n 1n 1n 10n)\n"
    }
    set loads0 [lindex [dict get $d loads] 0]
    foreach p $outputs {
        # load behind a 0 V source: its charge is integrated on the same time
        # points as the supply currents, so the load energy cancels exactly
        # in E_supply - E_load (C*swing from two `find`s left an integration
        # residue of ~0.1 fJ at 0.2 pF once the time step is not forced tiny)
        append t "vl_[string tolower $p] [node $p] [node $p]_l 0\n"
        append t "cl_[string tolower $p] [node $p]_l 0 [format %.6gp $loads0]\n"
    }
    append t "xdut [join [lmap p [dict get $d pin_order] {node $p}] { }] $cell\n"
    append t ".control\nset noaskquit\nset numdgt=8\n"
    append t "echo \"# results\" > results.txt\n"

    # supplies that cost energy (nonzero voltage)
    set esrc {}
    dict for {p role} $supplies { if {$role in {VPWR VPB}} { lappend esrc "vsup_[string tolower $p]" } }

    # ---- leakage: one op per input state
    if {$doleak} {
        set n [llength $inputs]
        for {set m 0} {$m < (1 << $n)} {incr m} {
            set st {}
            for {set k 0} {$k < $n} {incr k} {
                set p [lindex $inputs $k]
                set b [expr {($m >> $k) & 1}]
                lappend st $b
                set lv [expr {$b ? $vdd : 0}]
                append t "alter @vin_[string tolower $p]\[pulse\] \[ $lv $lv 0 1n 1n 1n 10n \]\n"
            }
            if {$n == 0} { set st - }
            append t "op\n"
            append t "let lk = [join [lmap s $esrc {string cat "-$vdd*i($s)"}] { + }]\n"
            append t "echo \"leak [join $st {}] \$&lk\" >> results.txt\n"
            append t "destroy all\n"
        }
    }

    # ---- transients
    set mid [expr {$::char::MID * $vdd}]
    set lo [expr {$::char::SLEW_LO * $vdd}]
    set hi [expr {$::char::SLEW_HI * $vdd}]
    set kset [dict get $d settle_ns_per_pf]
    set s0 [dict get $d settle_ns]
    set npts [dict get $d tstep_points]
    foreach job $jobs {
        set arc [dict get $job arc]
        set from [dict get $arc from]; set to [dict get $arc to]
        set vin "vin_[string tolower $from]"
        set nin [node $from]; set nout [node $to]
        # every other output back to the smallest load: `alter` of the
        # previous job's output would otherwise stay at its last (largest)
        # load and load this job's measurement (internal nodes, energy)
        foreach p $outputs {
            if {$p ne $to} { append t "alter cl_[string tolower $p] [format %.6gp $loads0]\n" }
        }
        # side inputs: constant
        dict for {p val} [dict get $job side] {
            set lv [expr {$val ? $vdd : 0}]
            append t "alter @vin_[string tolower $p]\[pulse\] \[ $lv $lv 0 1n 1n 1n 10n \]\n"
        }
        set o1 [dict get $job odir]
        set o2 [expr {$o1 eq "rise" ? "fall" : "rise"}]
        foreach pt [dict get $job points] {
            lassign $pt i j slew load
            set full [expr {$slew / 0.6}]          ;# 0-100% ramp time, ns
            set settle [expr {$s0 + $kset * $load * [dict get $job settle_mult]}]
            set td 0.02
            set pw [expr {$full + $settle}]        ;# time held high after ramp
            set t2 [expr {$td + $full + $pw}]      ;# start of falling input edge
            set tstop [expr {$t2 + $full + $pw}]
            # print step: fine enough for meas interpolation on fast edges;
            # the solver still controls its own internal step
            set tstep [expr {max(0.001, min($full, 0.2) / double($npts))}]
            append t "alter @$vin\[pulse\] \[ 0 $vdd ${td}n ${full}n ${full}n ${pw}n [expr {4*$tstop}]n \]\n"
            append t "alter cl_[string tolower $to] [format %.6gp $load]\n"
            # maximum internal step: ngspice would take min(tstep, span/50),
            # i.e. the print step over the whole (long, mostly flat) settling
            # window; settle/1600 (never below the print step) keeps every
            # delay/transition of kit inv_1 identical to that within 0.01 %
            # and the energies within 0.02 fJ of a 5x finer reference (the
            # print step alone: 0.012 fJ) at ~15 % less CPU for large loads
            set tmax [expr {max($tstep, $settle / 1600.0)}]
            append t "tran [format %.4g $tstep]n [format %.6g $tstop]n 0 [format %.4g $tmax]n\n"
            set ms {}
            foreach m {d1 t1 e1 q1 d2 t2 e2 q2 s1 s2 g1 g2 l1 l2} { append t "let $m = -999\n" }
            # edge 1: input rises
            append t "meas tran d1 trig v($nin) val=$mid rise=1 targ v($nout) val=$mid $o1=1\n"
            append t [trans_meas t1 $nout $o1 $lo $hi]
            # input charge only while the input ramps (full-edge charge would be
            # identical for both edges by charge conservation)
            append t "meas tran q1 integ i($vin) from=${td}n to=[expr {$td + $full}]n\n"
            # edge 2: input falls
            append t "meas tran d2 trig v($nin) val=$mid fall=1 targ v($nout) val=$mid $o2=1\n"
            append t [trans_meas t2 $nout $o2 $lo $hi]
            append t "meas tran q2 integ i($vin) from=${t2}n to=[expr {$t2 + $full}]n\n"
            # energy: sum over energy-costing supplies
            set e1 {}; set e2 {}
            foreach s $esrc {
                append t "meas tran e1_$s integ i($s) from=0 to=${t2}n\n"
                append t "meas tran e2_$s integ i($s) from=${t2}n to=${tstop}n\n"
                lappend e1 "e1_$s"; lappend e2 "e2_$s"
            }
            append t "let e1 = -$vdd*([join $e1 +])\n"
            append t "let e2 = -$vdd*([join $e2 +])\n"
            # input drivers: each input is taken as driven by a CMOS driver
            # whose pull-up draws from VDD the net charge it delivers while
            # its output is rising or high (falling/low: the pull-down, from
            # VGND, costs nothing).  g1/g2 = that charge (C) in the window of
            # edge 1 (switching input rising, then high) and edge 2 (falling,
            # then low): the switching input counts in window 1, an input held
            # high in both, an input held low never.
            set g1 [list "c1_$vin"]; set g2 {}
            append t "meas tran c1_$vin integ i($vin) from=0 to=${t2}n\n"
            dict for {p val} [dict get $job side] {
                if {!$val} continue
                set sv "vin_[string tolower $p]"
                append t "meas tran c1_$sv integ i($sv) from=0 to=${t2}n\n"
                append t "meas tran c2_$sv integ i($sv) from=${t2}n to=${tstop}n\n"
                lappend g1 "c1_$sv"; lappend g2 "c2_$sv"
            }
            # load charge (C) per window, for E_load
            append t "meas tran l1 integ i(vl_[string tolower $to]) from=0 to=${t2}n\n"
            append t "meas tran l2 integ i(vl_[string tolower $to]) from=${t2}n to=${tstop}n\n"
            append t "let g1 = -([join $g1 +])\n"
            append t "let g2 = [expr {[llength $g2] ? "-([join $g2 +])" : 0}]\n"
            # settling check: output must be within 0.5% of the rail just before
            # the next input edge and at the end (u1/u2 = residual / VDD)
            set r1 [expr {$o1 eq "rise" ? $vdd : 0}]; set r2 [expr {$o1 eq "rise" ? 0 : $vdd}]
            append t "meas tran s1 find v($nout) at=${t2}n\n"
            # (just before tstop: `at=tstop` can fall outside the last point)
            append t "meas tran s2 find v($nout) at=[expr {$tstop - 0.001}]n\n"
            append t "let u1 = abs(s1 - $r1) / $vdd\n"
            append t "let u2 = abs(s2 - $r2) / $vdd\n"
            append t "echo \"pt [dict get $job id] $i $j \$&d1 \$&t1 \$&e1 \$&q1 \$&d2 \$&t2 \$&e2 \$&q2 \$&u1 \$&u2 \$&s1 \$&s2 \$&g1 \$&g2 \$&l1 \$&l2\" >> results.txt\n"
            append t "destroy all\n"
        }
    }
    append t "quit\n.endc\n.end\n"
    return $t
}

# 20-80 (or 80-20) transition measurement on the first output edge of dir
proc ::char::trans_meas {name n dir lo hi} {
    if {$dir eq "rise"} {
        return "meas tran $name trig v($n) val=$lo rise=1 targ v($n) val=$hi rise=1\n"
    }
    return "meas tran $name trig v($n) val=$hi fall=1 targ v($n) val=$lo fall=1\n"
}
