#!/usr/bin/env tclsh
# FO4 comparison of our inverters, buffers and delay cells with their
# sky130_fd_sc_hs and sky130_fd_sc_hd counterparts: same extraction, same bench.
#
#   tclsh scripts/views/kit_fo4.tcl [-out reports/kit_fo4.md] [-work build/views/fo4]
#        [-cells "acmira__inv_1 ..."] [-damage "<cell>:<from>=<to>"] [-check 1] [-jobs 2]
#
# Every netlist is Magic's parasitic extraction with the project's one recipe
# (scripts/signoff/recipe.tcl): ours from `make build/cells/<cell>/<cell>.gds`,
# the kit cells from the kit GDS by scripts/views/kit_pex.tcl (run here when
# its output is missing).  Bench (tt, 25 C, 1.80 V, combined models), one
# ngspice run per row with the three cells side by side, each in its own chain:
#   ideal ramp (60 ps 0-100 %, period 2 ns, delay cells 8 ns) -> S1 (the same cell; 3 more copies on its
#   output) -> DUT -> 4 copies (outputs open).
#   FO4 delay: DUT input 50 % to output 50 %, output rising and falling.
#   Transient step 5 ps (1 ps changes no figure by more than 0.1 %).
#   Energy: DUT supply (VPWR+VPB) energy over one full cycle / 2, i.e. per
#   output transition, the FO4 load's charge included.
#   Leakage: DC, VDD x (I(VPWR)+I(VPB)), mean of input low and high, with
#   GMIN 1e-15 S; also with ngspice's default GMIN 1e-12 S, which puts
#   1e-12 S across every junction: 3.24 pW (1.8 V x 1.8 pA) for each device
#   whose drain sits 1.8 V from its body, the size of an hvt cell's whole leakage.
#   Input capacitance: charge into A from an ideal ramp / VDD, mean of both edges.
#   Area: LEF SIZE (ours: build/cells/<cell>/<cell>.lef; kit: the kit's LEF).
# -check 1 prints PASS/FAIL lines for the library's stated targets (issue 16):
#   rows with target "fast": FO4 rise and fall <= hs, energy <= hs;
#   rows with target "lowleak": leakage <= hd inv_1's.
# -damage cell:a=b replaces text a by b in that cell's netlist first (negative
#   controls: an lvt nfet made standard-Vt must fail "fast").

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char charlib.tcl]
set root [file normalize [file join $here .. ..]]
cd $root
global env
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

# row: our cell, hs counterpart, hd counterpart, target
set ROWS {
    acmira__inv_1    inv_1         fast
    acmira__inv_2    inv_2         fast
    acmira__inv_4    inv_4         fast
    acmira__buf_1    buf_1         -
    acmira__buf_2    buf_2         fast
    acmira__buf_4    buf_4         -
    acmira__buf_8    buf_8         -
    acmira__clkbuf_2 clkbuf_2      -
    acmira__clkbuf_8 clkbuf_8      -
    acmira__dlygate_1 dlygate4sd1_1 -
    acmira__invlp_1  inv_1         lowleak
    acmira__invlp_2  inv_2         lowleak
    acmira__buflp_2  buf_2         lowleak
}
set VDD 1.8
set o [::char::parse_opts $argv [list out reports/kit_fo4.md work build/views/fo4 cells "" damage "" check 0 jobs 2]]
dict with o {}
set rows {}
foreach {c k t} $ROWS {
    if {$cells ne "" && $c ni $cells} continue
    if {![file isdirectory cells/$c]} continue
    lappend rows $c $k $t
}

# kit parasitic netlists, extracted once into build/views/kit_fo4_<lib>
foreach lib {hs hd} {
    set need {}
    foreach {c k t} $rows {
        set n sky130_fd_sc_${lib}__$k
        if {![file exists build/views/kit_fo4_$lib/$n.pex.spice] && $n ni $need} { lappend need $n }
    }
    if {![llength $need]} continue
    set gds [expr {$lib eq "hs" ? "$flow/platforms/sky130hs/gds/sky130_fd_sc_hs.gds" : "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"}]
    puts "kit_fo4: extracting [llength $need] $lib cells"
    set env(KITGDS) $gds; set env(CELLS) $need; set env(OUT) build/views/kit_fo4_$lib
    exec scripts/magic.sh scripts/views/kit_pex.tcl > build/views/kit_fo4_$lib.log 2>@1
}

proc lef_size {lef cell} {
    set t [::char::readfile $lef]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $t -> w h]} { error "no SIZE for $cell in $lef" }
    return [expr {$w * $h}]
}
set leffile(hs) $flow/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
set leffile(hd) $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

# one bench for cell `name` (subckt pins `pins`), node prefix b
proc bench {b name pins P} {
    global VDD
    set out [expr {"Y" in [lmap p $pins {string toupper $p}] ? "Y" : "X"}]
    # instance line with named nets: map {A in Y out VPWR v VGND 0 VPB v VNB 0}
    set inst [list apply {{name pins m} {
        set n {}
        foreach p $pins { lappend n [dict get $m [string toupper $p]] }
        return "[join $n] $name"
    }} $name $pins]
    set t "* bench $b: $name\n"
    append t "vdd_$b vdd_$b 0 $VDD\nvdut_$b vdut_$b 0 $VDD\n"
    append t "vin_$b in_$b 0 pulse(0 $VDD 0.2n 60p 60p [expr {$P/2.0-0.06}]n ${P}n)\n"
    append t "xs1_$b [{*}$inst [dict create A in_$b $out a_$b VPWR vdd_$b VGND 0 VPB vdd_$b VNB 0]]\n"
    foreach i {1 2 3} { append t "xsl${i}_$b [{*}$inst [dict create A a_$b $out sl${i}_$b VPWR vdd_$b VGND 0 VPB vdd_$b VNB 0]]\n" }
    append t "xdut_$b [{*}$inst [dict create A a_$b $out y_$b VPWR vdut_$b VGND 0 VPB vdut_$b VNB 0]]\n"
    foreach i {1 2 3 4} {
        append t "xl${i}_$b [{*}$inst [dict create A y_$b $out l${i}_$b VPWR vdd_$b VGND 0 VPB vdd_$b VNB 0]]\n"
    }
    # input capacitance: ideal ramp through an ammeter
    append t "vc_$b c_$b 0 pulse(0 $VDD 0.2n 60p 60p [expr {$P/2.0-0.06}]n ${P}n)\n"
    append t "xc_$b [{*}$inst [dict create A c_$b $out co_$b VPWR vdd_$b VGND 0 VPB vdd_$b VNB 0]]\n"
    # leakage: input low and high, own supplies
    foreach v {0 1} {
        append t "vk${v}_$b k${v}_$b 0 $VDD\nvki${v}_$b ki${v}_$b 0 [expr {$v*$VDD}]\n"
        append t "xk${v}_$b [{*}$inst [dict create A ki${v}_$b $out ko${v}_$b VPWR k${v}_$b VGND 0 VPB k${v}_$b VNB 0]]\n"
    }
    return $t
}
# measurements of bench b (inverting or not) into results.txt
proc meas {b inv P} {
    global VDD
    set h [expr {$VDD/2.0}]
    set er [expr {$inv ? "fall" : "rise"}]   ;# input edge for an output rise
    set ef [expr {$inv ? "rise" : "fall"}]
    set t ""
    set t1 [expr {$P/2.0 + 0.1}]n; set t2 [expr {$P + 0.1}]n
    append t "meas tran tr_$b trig v(a_$b) val=$h $er=1 targ v(y_$b) val=$h rise=1\n"
    append t "meas tran tf_$b trig v(a_$b) val=$h $ef=1 targ v(y_$b) val=$h fall=1\n"
    append t "meas tran q_$b integ i(vdut_$b) from=0.1n to=$t2\n"
    append t "meas tran qcr_$b integ i(vc_$b) from=0.1n to=$t1\n"
    append t "meas tran qcf_$b integ i(vc_$b) from=$t1 to=$t2\n"
    append t "echo \"$b tr \$&tr_$b tf \$&tf_$b e \$&q_$b cr \$&qcr_$b cf \$&qcf_$b\" >> results.txt\n"
    return $t
}

set M [dict create]
set rundirs {}; set rowof [dict create]
set damages [dict create]
foreach d $damage { lassign [split $d :] dc ds; dict lappend damages $dc $ds }
foreach {c k t} $rows {
    set hs sky130_fd_sc_hs__$k; set hd sky130_fd_sc_hd__$k
    set cellsp ""; set tb ""
    # period (ns): every edge settles within half of it (the delay cell is slow)
    set P [expr {[string match *dly* $c] ? 8.0 : 2.0}]
    set names [list $c $hs $hd]
    set files [list build/cells/$c/$c.pex.spice build/views/kit_fo4_hs/$hs.pex.spice build/views/kit_fo4_hd/$hd.pex.spice]
    foreach n $names f $files b {a s d} {
        if {![file exists $f]} { ::char::die "$f missing (make build/cells/$c/$c.gds)" }
        lassign [::char::extract_subckt $f $n] sub pins
        if {[dict exists $damages $n]} {
            foreach ds [dict get $damages $n] {
                lassign [split $ds =] from to
                set sub2 [string map [list $from $to] $sub]
                if {$sub2 eq $sub} { ::char::die "damage $n:$ds changes nothing" }
                set sub $sub2
            }
        }
        append cellsp $sub
        append tb [bench $b $n $pins $P]
        dict set M $n inv [expr {"Y" in [lmap p $pins {string toupper $p}]}]
        dict set M $n b $b
        dict set M $n area [lef_size [expr {$b eq "a" ? "build/cells/$c/$c.lef" : $leffile([expr {$b eq "s" ? "hs" : "hd"}])}] $n]
    }
    set deck "* kit_fo4 row $c\n.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include cells.sp\n.option temp=25\n$tb"
    # leakage twice: with the default GMIN (1e-12 S across every junction, as
    # the characteriser) and with GMIN 1e-15 S (the devices' own leakage)
    append deck ".control\n"
    foreach {g key} {1e-12 leakg 1e-15 leak} {
        append deck "option gmin=$g\nop\n"
        foreach n $names {
            set b [dict get $M $n b]
            append deck "let lk_$b = -$VDD*(i(vk0_$b)+i(vk1_$b))/2\necho \"$b $key \$&lk_$b\" >> results.txt\n"
        }
    }
    append deck "option gmin=1e-12\ntran 5p [expr {$P + 0.2}]n\n"
    foreach n $names { append deck [meas [dict get $M $n b] [dict get $M $n inv] $P] }
    append deck "quit\n.endc\n.end\n"
    set dir $work/$c
    file delete -force $dir
    ::char::writefile $dir/cells.sp $cellsp
    # as char::run_ngspice: one thread, reproducible summation order
    ::char::writefile $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    ::char::writefile $dir/tb.sp $deck
    lappend rundirs $dir
    dict set rowof $dir [list $c $names]
}
# the rows' ngspice runs, JOBS at a time
puts "kit_fo4: [llength $rundirs] rows, $jobs at a time"
exec sh -c {printf '%s\n' "$@" | xargs -P "$0" -I{} sh -c 'cd "{}" && ngspice -b tb.sp -o ngspice.log > /dev/null 2>&1; echo "kit_fo4: done {}"'} $jobs {*}$rundirs >@ stdout 2>@ stderr
foreach dir $rundirs {
    lassign [dict get $rowof $dir] c names
    if {![file exists $dir/results.txt]} { ::char::die "$c: ngspice gave no results (see $dir/ngspice.log)" }
    foreach line [split [::char::readfile $dir/results.txt] \n] {
        if {[llength $line] < 3} continue
        set b [lindex $line 0]
        set n [lindex $names [lsearch {a s d} $b]]
        foreach {key v} [lrange $line 1 end] {
            if {![string is double -strict $v]} { ::char::die "$n: measurement $key failed ($v), see $dir/ngspice.log" }
            dict set M $n $key $v
        }
    }
}

# table
proc f1 {x} { format %.1f $x }
proc f2 {x} { format %.2f $x }
proc f3 {x} { format %.3f $x }
set t "# Our inverters and buffers beside the kit (FO4, same extraction and bench)\n\n"
append t "_Generated by `tclsh scripts/views/kit_fo4.tcl` (needs the built cells: `make build/cells/<cell>/<cell>.gds`); do not edit.\n"
append t "`make test` regenerates it (build/kit_fo4.result) and checks the targets._\n\n"
append t "Bench: tt, 25 C, 1.80 V, combined models; every netlist is Magic's parasitic extraction with the project's recipe "
append t "(scripts/signoff/recipe.tcl; kit cells extracted from the kit GDS by scripts/views/kit_pex.tcl). Each cell in its own chain: "
append t "ideal ramp -> the same cell with FO4 -> DUT -> 4 copies (outputs open). "
append t "FO4 delay 50 % to 50 %; energy = DUT supply energy (VPWR+VPB) per output transition, FO4 load included (one cycle / 2); "
append t "leakage = VDD x (I(VPWR)+I(VPB)) at DC, mean of input low and high, with GMIN 1e-15 S (the devices' own leakage; the column 'leakage, GMIN 1e-12' is ngspice's default, which puts 1e-12 S across every junction, i.e. 3.24 pW for each device whose drain sits 1.8 V from its body: most of an hvt cell's figure there is that floor); input capacitance = charge into A from an ideal ramp / VDD, mean of both edges; area = LEF SIZE.\n\n"
append t "Targets (issue 16): rows marked **fast**: FO4 rise and fall no slower than hs, energy no more than hs; rows marked **lowleak**: leakage no more than sky130_fd_sc_hd__inv_1's.\n\n"
append t "| cell | target | area (um^2) | FO4 rise (ps) | FO4 fall (ps) | energy (fJ) | leakage (pW) | leakage, GMIN 1e-12 (pW) | input cap (fF) | rise / hs | fall / hs | energy / hs |\n"
append t "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
set checks {}
foreach {c k tg} $rows {
    set hs sky130_fd_sc_hs__$k; set hd sky130_fd_sc_hd__$k
    foreach n [list $c $hs $hd] {
        set m [dict get $M $n]
        dict set M $n E [expr {-[dict get $m e] * $::VDD / 2.0}]
        dict set M $n C [expr {(abs([dict get $m cr]) + abs([dict get $m cf])) / 2.0 / $::VDD}]
    }
    set S [dict get $M $hs]
    foreach n [list $c $hs $hd] {
        set m [dict get $M $n]
        set r [expr {$n eq $c ? [format "%.3f | %.3f | %.3f" [expr {[dict get $m tr]/[dict get $S tr]}] [expr {[dict get $m tf]/[dict get $S tf]}] [expr {[dict get $m E]/[dict get $S E]}]] : "| |"}]
        set nm [expr {$n eq $c ? "**$n**" : $n}]
        append t "| $nm | [expr {$n eq $c ? $tg : ""}] | [format %.3f [dict get $m area]] | [f1 [expr {[dict get $m tr]*1e12}]] | [f1 [expr {[dict get $m tf]*1e12}]] | [f2 [expr {[dict get $m E]*1e15}]] | [f3 [expr {[dict get $m leak]*1e12}]] | [f2 [expr {[dict get $m leakg]*1e12}]] | [f2 [expr {[dict get $m C]*1e15}]] | $r |\n"
    }
    set m [dict get $M $c]
    switch $tg {
        fast {
            set ok [expr {[dict get $m tr] <= [dict get $S tr] && [dict get $m tf] <= [dict get $S tf] && [dict get $m E] <= [dict get $S E]}]
            lappend checks [list $ok "kit_fo4/$c fast" [format "FO4 rise %.1f / %.1f ps, fall %.1f / %.1f ps, energy %.2f / %.2f fJ (ours / hs)" \
                [expr {[dict get $m tr]*1e12}] [expr {[dict get $S tr]*1e12}] [expr {[dict get $m tf]*1e12}] [expr {[dict get $S tf]*1e12}] \
                [expr {[dict get $m E]*1e15}] [expr {[dict get $S E]*1e15}]]]
        }
        lowleak {
            set ref sky130_fd_sc_hd__inv_1
            if {![dict exists $M $ref]} { ::char::die "lowleak rows need the sky130_fd_sc_hd__inv_1 row (acmira__inv_1)" }
            set ok [expr {[dict get $m leak] <= [dict get $M $ref leak]}]
            lappend checks [list $ok "kit_fo4/$c lowleak" [format "leakage %.3f pW, hd inv_1 %.3f pW (GMIN 1e-15; default GMIN: %.2f and %.2f pW)" [expr {[dict get $m leak]*1e12}] [expr {[dict get $M $ref leak]*1e12}] [expr {[dict get $m leakg]*1e12}] [expr {[dict get $M $ref leakg]*1e12}]]]
        }
    }
}
append t "\nRatios are ours / hs on the same bench.  The hs and hd rows are the kit cells extracted from the kit GDS.\n"
::char::writefile $out $t
puts "kit_fo4: wrote $out"
if {$check} {
    foreach ck $checks {
        lassign $ck ok name msg
        puts [expr {$ok ? "PASS $name: $msg" : "FAIL $name: $msg"}]
    }
}
