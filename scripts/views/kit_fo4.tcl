#!/usr/bin/env tclsh
# Our inverters, buffers, clock buffers, delay and low-leakage cells beside
# their sky130_fd_sc_hs and sky130_fd_sc_hd counterparts AT EQUAL LOAD: same
# extraction, same driver, same load, at three corners.
#
#   tclsh scripts/views/kit_fo4.tcl [-out reports/kit_fo4.md] [-work build/views/fo4]
#        [-cells "acmira__inv_1 ..."] [-damage "<cell>:<from>=<to>"] [-check 1] [-jobs 2]
#
# Every netlist is Magic's parasitic extraction with the project's one recipe
# (scripts/signoff/recipe.tcl): ours from `make build/cells/<cell>/<cell>.gds`,
# the kit cells from the kit GDS by scripts/views/kit_pex.tcl (run here when
# its output is missing).
#
# A row is one of our cells, its hs counterpart K (sky130_fd_sc_hs__K) and hd
# counterpart (sky130_fd_sc_hd__K).  Each of the three DUTs sits in a chain of
# its own, and the chains differ only in the DUT:
#   ideal ramp (60 ps 0-100 %) -> driver = hs K (3 more hs K on its output
#   besides the DUT) -> DUT -> 4 x hs K (outputs open).
# So ours, hs and hd see the same input edge and the same load: the ratios
# ours / hs are at equal load (a cell loaded by copies of itself would gain
# from a small input capacitance and lose from a large one).
# Corners (models of the kit's combined library, 1.80 V, the library's
# voltage at every corner): tt 25 C, ss 100 C, ff -40 C.
#   Delay: DUT input 50 % to output 50 %, output rising and falling.
#   Transient step 5 ps.
#   Energy: DUT supply (VPWR+VPB) energy over one full cycle / 2, i.e. per
#   output transition, the load's charge included.
#   Input capacitance: charge into A of a copy driven by an ideal ramp / VDD,
#   mean of both edges.
#   Leakage: DC, VDD x (I(VPWR)+I(VPB)) of a copy with A held low, and with A
#   held high, at tt 25 C, tt 100 C, ss 100 C and ff -40 C, with GMIN 1e-15 S
#   (the devices' own leakage: ngspice's default 1e-12 S would add 3.24 pW for
#   each device whose drain sits 1.8 V from its body, the size of an hvt
#   cell's whole leakage).
#   Area: LEF SIZE (ours: build/cells/<cell>/<cell>.lef; kit: the kit's LEF).
# Every run goes through the project's ngspice runner (py/acmira/sim.py).
# -check 1 prints PASS/FAIL lines for the library's targets (issue 23):
#   rows "fast" (every inverter, buffer and clock buffer): at each of the three
#     corners, rise <= hs, fall <= hs and energy <= hs;
#   rows "lowleak": in each input state, at tt 25 C, tt 100 C and ss 100 C,
#     leakage <= that of the row's reference (hd inv_1 for the inverters, hd
#     buf_2 for the buffer) in the same state.
# -damage cell:a=b replaces text a by b in that cell's netlist first (negative
#   controls: an lvt nfet made standard-Vt must fail "fast").

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char charlib.tcl]
set root [file normalize [file join $here .. ..]]
cd $root
global env
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

# row: our cell, kit counterpart K, target, leakage reference (lowleak rows)
set ROWS {
    acmira__inv_1     inv_1         fast    -
    acmira__inv_2     inv_2         fast    -
    acmira__inv_4     inv_4         fast    -
    acmira__buf_1     buf_1         fast    -
    acmira__buf_2     buf_2         fast    -
    acmira__buf_4     buf_4         fast    -
    acmira__buf_8     buf_8         fast    -
    acmira__clkbuf_2  clkbuf_2      fast    -
    acmira__clkbuf_8  clkbuf_8      fast    -
    acmira__dlygate_1 dlygate4sd1_1 delay   -
    acmira__invlp_1   inv_1         lowleak sky130_fd_sc_hd__inv_1
    acmira__invlp_2   inv_2         lowleak sky130_fd_sc_hd__inv_1
    acmira__buflp_2   buf_2         lowleak sky130_fd_sc_hd__buf_2
}
# corner: tag, model section, temperature, transient (FO4) or leakage only
set CORNERS {
    tt25   tt 25  1 "tt 25 C"
    ss100  ss 100 1 "ss 100 C"
    ffm40  ff -40 1 "ff -40 C"
    tt100  tt 100 0 "tt 100 C"
}
set FAST_CORNERS {tt25 ss100 ffm40}
set LEAK_CORNERS {tt25 tt100 ss100}
set VDD 1.8
set o [::char::parse_opts $argv [list out reports/kit_fo4.md work build/views/fo4 cells "" damage "" check 0 jobs 2]]
dict with o {}
set rows {}
foreach {c k t ref} $ROWS {
    if {$cells ne "" && $c ni $cells} continue
    if {![file isdirectory cells/$c]} { ::char::die "row $c: no cells/$c" }
    lappend rows $c $k $t $ref
}
set ours [lmap {c k t ref} $rows {set c}]
foreach c $cells { if {$c ni $ours} { ::char::die "-cells: $c is not a row of the table" } }

# kit parasitic netlists, extracted once into build/views/kit_fo4_<lib>
proc kitnet {n} {
    regexp {^sky130_fd_sc_(hs|hd)__} $n -> lib
    return build/views/kit_fo4_$lib/$n.pex.spice
}
foreach lib {hs hd} {
    set need {}
    foreach {c k t ref} $rows {
        foreach n [list sky130_fd_sc_${lib}__$k $ref] {
            if {[string match sky130_fd_sc_${lib}__* $n] && ![file exists [kitnet $n]] && $n ni $need} { lappend need $n }
        }
    }
    if {![llength $need]} continue
    set gds [expr {$lib eq "hs" ? "$flow/platforms/sky130hs/gds/sky130_fd_sc_hs.gds" : "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"}]
    puts "kit_fo4: extracting [llength $need] $lib cells"
    set env(KITGDS) $gds; set env(CELLS) $need; set env(OUT) build/views/kit_fo4_$lib
    file mkdir build/views
    exec scripts/magic.sh scripts/views/kit_pex.tcl > build/views/kit_fo4_$lib.log 2>@1
}

proc lef_size {lef cell} {
    set t [::char::readfile $lef]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $t -> w h]} { error "no SIZE for $cell in $lef" }
    return [expr {$w * $h}]
}
set leffile(hs) $flow/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
set leffile(hd) $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

# instance line of cell `name` (subckt pins `pins`) on named nets
# m = {A in Y|X out VPWR v VGND 0 VPB v VNB 0}
proc inst {iname name pins m} {
    set n {}
    foreach p $pins {
        set p [string toupper $p]
        if {![dict exists $m $p]} { ::char::die "$name: pin $p is not one of A, Y/X, VPWR, VGND, VPB, VNB" }
        lappend n [dict get $m $p]
    }
    return "$iname [join $n] $name\n"
}
proc outpin {pins} { expr {"Y" in [lmap p $pins {string toupper $p}] ? "Y" : "X"} }
proc nets {a o v} { dict create A $a Y $o X $o VPWR $v VGND 0 VPB $v VNB 0 }

# the chain of DUT `name` (node prefix b): driver and loads are the hs cell
# `drv` (pins dpins); P = period (ns)
proc chain {b name pins drv dpins P} {
    global VDD
    set t "* chain $b: $drv -> $name -> 4 x $drv\n"
    append t "vdd_$b vdd_$b 0 $VDD\nvdut_$b vdut_$b 0 $VDD\n"
    append t "vin_$b in_$b 0 pulse(0 $VDD 0.2n 60p 60p [expr {$P/2.0-0.06}]n ${P}n)\n"
    append t [inst xs1_$b $drv $dpins [nets in_$b a_$b vdd_$b]]
    foreach i {1 2 3} { append t [inst xsl${i}_$b $drv $dpins [nets a_$b sl${i}_$b vdd_$b]] }
    append t [inst xdut_$b $name $pins [nets a_$b y_$b vdut_$b]]
    foreach i {1 2 3 4} { append t [inst xl${i}_$b $drv $dpins [nets y_$b l${i}_$b vdd_$b]] }
    # input capacitance: ideal ramp through an ammeter
    append t "vc_$b c_$b 0 pulse(0 $VDD 0.2n 60p 60p [expr {$P/2.0-0.06}]n ${P}n)\n"
    append t [inst xc_$b $name $pins [nets c_$b co_$b vdd_$b]]
    return $t
}
# leakage copies of `name`: input low and high, own supplies
proc leakcopies {b name pins} {
    global VDD
    set t ""
    foreach v {0 1} {
        append t "vk${v}_$b k${v}_$b 0 $VDD\nvki${v}_$b ki${v}_$b 0 [expr {$v*$VDD}]\n"
        append t [inst xk${v}_$b $name $pins [nets ki${v}_$b ko${v}_$b k${v}_$b]]
    }
    return $t
}
# measurements of chain b (DUT inverting or not) into results.txt
proc meas {b inv P} {
    global VDD
    set h [expr {$VDD/2.0}]
    set er [expr {$inv ? "fall" : "rise"}]   ;# input edge for an output rise
    set ef [expr {$inv ? "rise" : "fall"}]
    set t ""
    set t1 [expr {$P/2.0 + 0.1}]n; set t2 [expr {$P + 0.1}]n
    # the second cycle (the first one starts from the DC point)
    set w0 [expr {$P + 0.1}]n; set w1 [expr {2*$P + 0.1}]n; set w2 [expr {1.5*$P + 0.1}]n
    append t "meas tran tr_$b trig v(a_$b) val=$h $er=2 targ v(y_$b) val=$h rise=2\n"
    append t "meas tran tf_$b trig v(a_$b) val=$h $ef=2 targ v(y_$b) val=$h fall=2\n"
    append t "meas tran q_$b integ i(vdut_$b) from=$w0 to=$w1\n"
    append t "meas tran qcr_$b integ i(vc_$b) from=$w0 to=$w2\n"
    append t "meas tran qcf_$b integ i(vc_$b) from=$w2 to=$w1\n"
    append t "echo \"$b tr \$&tr_$b tf \$&tf_$b e \$&q_$b cr \$&qcr_$b cf \$&qcf_$b\" >> results.txt\n"
    return $t
}

# netlist text and pins of a cell (ours from build/cells, kit from kit_fo4_*),
# damaged if asked
set damages [dict create]
foreach d $damage { lassign [split $d :] dc ds; dict lappend damages $dc $ds }
proc netlist {n} {
    global damages
    set f [expr {[string match acmira__* $n] ? "build/cells/$n/$n.pex.spice" : [kitnet $n]}]
    if {![file exists $f]} { ::char::die "$f missing (make build/cells/$n/$n.gds)" }
    lassign [::char::extract_subckt $f $n] sub pins
    if {[dict exists $damages $n]} {
        foreach ds [dict get $damages $n] {
            lassign [split $ds =] from to
            set sub2 [string map [list $from $to] $sub]
            if {$sub2 eq $sub} { ::char::die "damage $n:$ds changes nothing" }
            set sub $sub2
        }
    }
    return [list $sub $pins]
}
foreach n [dict keys $damages] {
    if {$n ni $ours} { ::char::die "-damage: $n is not one of the rows' cells" }
}

set M [dict create]
set rundirs {}; set runof [dict create]
foreach {c k tg ref} $rows {
    set hs sky130_fd_sc_hs__$k; set hd sky130_fd_sc_hd__$k
    # period (ns): every edge settles within half of it (the delay cell is slow)
    set P [expr {[string match *dly* $c] ? 8.0 : 2.0}]
    set names [list $c $hs $hd]
    # the row's members and their node prefixes: ours a, hs s, hd d, and the
    # leakage reference r when it is not the row's hd cell
    set members [list $c a $hs s $hd d]
    if {$ref ne "-" && $ref ni $names} { lappend members $ref r }
    set cellsp ""; set tb ""; set lk ""
    lassign [netlist $hs] - dpins
    foreach {n b} $members {
        lassign [netlist $n] sub pins
        append cellsp $sub
        if {$b ne "r"} { append tb [chain $b $n $pins $hs $dpins $P] }
        append lk [leakcopies $b $n $pins]
        dict set M $n inv [expr {[outpin $pins] eq "Y"}]
        dict set M $n b $b
        set lef [expr {[string match acmira__* $n] ? "build/cells/$n/$n.lef" : $leffile([string range $n 13 14])}]
        dict set M $n area [lef_size $lef $n]
    }
    foreach {tag sec temp fo4 label} $CORNERS {
        set deck "* kit_fo4 row $c, $label, equal load\n[::char::model_text $sec $cellsp].include cells.sp\n.option temp=$temp\n"
        append deck [expr {$fo4 ? $tb : ""}]$lk
        append deck ".control\noption gmin=1e-15\nop\n"
        foreach {n b} $members {
            append deck "let lk0_$b = -$VDD*i(vk0_$b)\nlet lk1_$b = -$VDD*i(vk1_$b)\n"
            append deck "echo \"$b lk0 \$&lk0_$b lk1 \$&lk1_$b\" >> results.txt\n"
        }
        if {$fo4} {
            append deck "option gmin=1e-12\ntran 5p [expr {2*$P + 0.2}]n\n"
            foreach n $names { append deck [meas [dict get $M $n b] [dict get $M $n inv] $P] }
        }
        append deck "quit\n.endc\n.end\n"
        set dir $work/$c/$tag
        file delete -force $dir
        ::char::writefile $dir/cells.sp $cellsp
        ::char::writefile $dir/tb.sp $deck
        lappend rundirs $dir
        dict set runof $dir [list $c $tag $members]
    }
}
# every run through the project's runner, JOBS at a time
puts "kit_fo4: [llength $rundirs] runs ([expr {[llength $rows]/4}] rows x [expr {[llength $CORNERS]/5}] corners), $jobs at a time"
set rc [catch {exec sh -c {printf '%s\n' "$@" | xargs -P "$0" -I{} sh -c 'python3 py/acmira/sim.py "{}" tb.sp > "{}/runner.out" 2>&1; echo "kit_fo4: done {} (runner exit $?)"'} $jobs {*}$rundirs >@ stdout 2>@ stderr} err]
foreach dir $rundirs {
    lassign [dict get $runof $dir] c tag members
    set rout [::char::readfile $dir/runner.out]
    if {[string trim $rout] ne ""} { ::char::die "$c $tag: [string trim $rout]" }
    if {![file exists $dir/results.txt]} { ::char::die "$c $tag: ngspice gave no results (see $dir/tb.log)" }
    foreach line [split [::char::readfile $dir/results.txt] \n] {
        if {[llength $line] < 3} continue
        set b [lindex $line 0]
        set n [lindex $members [expr {[lsearch -exact $members $b] - 1}]]
        foreach {key v} [lrange $line 1 end] {
            if {![string is double -strict $v]} { ::char::die "$n $tag: measurement $key failed ($v), see $dir/tb.log" }
            dict set M $n $tag $key $v
        }
    }
}

# derived figures
foreach n [dict keys $M] {
    foreach tag $FAST_CORNERS {
        if {![dict exists $M $n $tag e]} continue
        set m [dict get $M $n $tag]
        dict set M $n $tag E [expr {-[dict get $m e] * $VDD / 2.0}]
        dict set M $n $tag C [expr {(abs([dict get $m cr]) + abs([dict get $m cf])) / 2.0 / $VDD}]
    }
}
proc g {n tag key} { dict get $::M $n $tag $key }

# table
proc f1 {x} { format %.1f $x }
proc f2 {x} { format %.2f $x }
proc f3 {x} { format %.3f $x }
set t "# Our inverters and buffers beside the kit at equal load\n\n"
append t "_Generated by `tclsh scripts/views/kit_fo4.tcl` (needs the built cells: `make build/cells/<cell>/<cell>.gds`); do not edit.\n"
append t "`make test` regenerates it (build/kit_fo4.result), compares it with this file and checks the targets._\n\n"
append t "Bench: the kit's combined models, 1.80 V; every netlist is Magic's parasitic extraction with the project's recipe "
append t "(scripts/signoff/recipe.tcl; kit cells extracted from the kit GDS by scripts/views/kit_pex.tcl). "
append t "**Equal load:** each DUT (ours, hs, hd) sits in a chain of its own, ideal ramp (60 ps) -> the hs cell of the row as driver "
append t "(3 more hs copies on its output) -> DUT -> 4 hs copies (outputs open), so all three see the same input edge and the same load. "
append t "Delay 50 % to 50 %, second cycle; energy = DUT supply energy (VPWR+VPB) per output transition, the load's charge included; "
append t "input capacitance = charge into A from an ideal ramp / VDD, mean of both edges; area = LEF SIZE. "
append t "Leakage = VDD x (I(VPWR)+I(VPB)) at DC per input state, GMIN 1e-15 S (the devices' own leakage).\n\n"
append t "Targets (issue 23): rows marked **fast** (every inverter, buffer and clock buffer): rise, fall and energy no more than hs "
append t "at each of tt 25 C, ss 100 C and ff -40 C; rows marked **lowleak**: leakage no more than the reference's "
append t "(hd inv_1 for the inverters, hd buf_2 for the buffer) in each input state at tt 25 C, tt 100 C and ss 100 C. "
append t "The delay cell (**delay**) is compared, not targeted.\n"
set checks {}
set worst [dict create]
foreach {tag sec temp fo4 label} $CORNERS {
    if {!$fo4} continue
    append t "\n## Equal load, $label\n\n"
    append t "| cell | target | area (um^2) | rise (ps) | fall (ps) | energy (fJ) | input cap (fF) | rise / hs | fall / hs | energy / hs |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {c k tg ref} $rows {
        set hs sky130_fd_sc_hs__$k; set hd sky130_fd_sc_hd__$k
        set rr [expr {[g $c $tag tr]/[g $hs $tag tr]}]
        set rf [expr {[g $c $tag tf]/[g $hs $tag tf]}]
        set re [expr {[g $c $tag E]/[g $hs $tag E]}]
        foreach n [list $c $hs $hd] {
            set r [expr {$n eq $c ? [format "%.3f | %.3f | %.3f" $rr $rf $re] : "| |"}]
            set nm [expr {$n eq $c ? "**$n**" : $n}]
            append t "| $nm | [expr {$n eq $c ? $tg : ""}] | [f3 [dict get $M $n area]] | [f1 [expr {[g $n $tag tr]*1e12}]] | [f1 [expr {[g $n $tag tf]*1e12}]] | [f2 [expr {[g $n $tag E]*1e15}]] | [f2 [expr {[g $n $tag C]*1e15}]] | $r |\n"
        }
        if {$tg eq "fast"} {
            set ok [expr {$rr <= 1.0 && $rf <= 1.0 && $re <= 1.0}]
            lappend checks [list $ok "kit_fo4/$c fast $tag" [format "%s, equal load: rise %.1f / %.1f ps, fall %.1f / %.1f ps, energy %.2f / %.2f fJ (ours / hs)" $label \
                [expr {[g $c $tag tr]*1e12}] [expr {[g $hs $tag tr]*1e12}] [expr {[g $c $tag tf]*1e12}] [expr {[g $hs $tag tf]*1e12}] \
                [expr {[g $c $tag E]*1e15}] [expr {[g $hs $tag E]*1e15}]]]
            foreach {key v what} [list delay $rr "$c rise" delay $rf "$c fall" energy $re $c] {
                if {![dict exists $worst $tag $key] || $v > [lindex [dict get $worst $tag $key] 0]} { dict set worst $tag $key [list $v $what] }
            }
        }
    }
}
# leakage per input state
append t "\n## Leakage per input state (pW, GMIN 1e-15 S)\n\n"
set hdr "| cell | target |"; set sep "|---|---|"
foreach {tag sec temp fo4 label} $CORNERS { append hdr " $label A=0 | $label A=1 |"; append sep "---|---|" }
append t "$hdr\n$sep\n"
set shown {}
foreach {c k tg ref} $rows {
    foreach n [list $c sky130_fd_sc_hs__$k sky130_fd_sc_hd__$k [expr {$ref ne "-" ? $ref : ""}]] {
        if {$n eq "" || ($n ne $c && $n in $shown)} continue
        lappend shown $n
        set nm [expr {$n eq $c ? "**$n**" : $n}]
        append t "| $nm | [expr {$n eq $c ? $tg : ""}] |"
        foreach {tag sec temp fo4 label} $CORNERS {
            foreach s {0 1} { append t " [f3 [expr {[g $n $tag lk$s]*1e12}]] |" }
        }
        append t "\n"
    }
    if {$tg eq "lowleak"} {
        foreach tag $LEAK_CORNERS {
            set label [lindex $CORNERS [expr {[lsearch $CORNERS $tag] + 4}]]
            foreach s {0 1} {
                set r [expr {[g $c $tag lk$s] / [g $ref $tag lk$s]}]
                lappend checks [list [expr {$r <= 1.0}] "kit_fo4/$c lowleak $tag A=$s" [format "%s, A=%d: leakage %.3f pW, %s %.3f pW (ratio %.3f)" \
                    $label $s [expr {[g $c $tag lk$s]*1e12}] $ref [expr {[g $ref $tag lk$s]*1e12}] $r]]
                if {![dict exists $worst $tag leak] || $r > [lindex [dict get $worst $tag leak] 0]} { dict set worst $tag leak [list $r "$c A=$s"] }
            }
        }
    }
}
append t "\n## Worst ratios\n\n"
foreach {tag sec temp fo4 label} $CORNERS {
    foreach {key what} {delay "delay ours / hs (fast rows, rise and fall)" energy "energy ours / hs (fast rows)" leak "leakage ours / reference (lowleak rows, each input state)"} {
        if {![dict exists $worst $tag $key]} continue
        lassign [dict get $worst $tag $key] v who
        append t "- $label, $what: [f3 $v] ($who)\n"
    }
}
append t "\nThe hs and hd rows are the kit cells extracted from the kit GDS.\n"
::char::writefile $out $t
puts "kit_fo4: wrote $out"
if {$check} {
    foreach ck $checks {
        lassign $ck ok name msg
        puts [expr {$ok ? "PASS $name: $msg" : "FAIL $name: $msg"}]
    }
}
