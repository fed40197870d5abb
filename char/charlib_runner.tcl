# charlib_runner.tcl -- ngspice runner, jobs, characterisation drivers.
# Part of the Acmira characteriser: sourced by char/charlib.tcl (namespace ::char).

# ngspice runs go through the project's one runner, py/acmira/sim.py: it
# writes .spiceinit (hsa, no model check, num_threads=1: ngspice otherwise
# starts one OpenMP thread per core and oversubscribes parallel
# characterisations; one thread also keeps the summation order, hence the
# results, reproducible), runs `ngspice -b`, writes tb.log and accepts the run
# only if ngspice exited 0, printed no "Timestep too small" / "simulation(s)
# aborted" and every `tran` reached its stop time (an aborted run still
# writes its data up to the abort and may exit 0 in batch mode).  It reports
# each tran's end in the log as "ACMIRA_TRAN_END k <end s> <stop>".
# ACMIRA_NGSPICE_DAMAGE=abort in the environment makes every transient abort
# half-way (the damaged copies in make test).
#
# Run deck text tbtext in rundir (as tb.sp).  Returns a dict:
#   ok       1 if the runner accepted the run
#   msg      the runner's one-line reason ("ngspice: deck ...: why") if not
#   aborted  indexes of the deck's trans (0 = first `tran` line of the
#            .control block) that aborted or ended before their stop, or -1
#            if the log shows an abort that no tran accounts for: the runner
#            writes them to tb.aborted on a failed run (sim.aborted_trans)
#   lines    the lines of results.txt ({} if none)
proc ::char::sim {rundir tbtext} {
    variable dir
    file mkdir $rundir
    writefile $rundir/tb.sp $tbtext
    foreach f {results.txt tb.log tb.sp.orig tb.aborted} { file delete -force $rundir/$f }
    set rc [catch {exec python3 [file join $dir .. py acmira sim.py] $rundir tb.sp 2>@1} out]
    set r [dict create ok [expr {$rc == 0}] msg "" aborted {} lines {}]
    if {$rc} {
        set why [lindex [lmap l [split $out \n] {expr {[string match "ngspice: *" $l] ? $l : [continue]}}] end]
        dict set r msg [expr {$why ne "" ? $why : "ngspice runner failed on deck $rundir/tb.sp: $out"}]
        # no tb.aborted: the runner itself failed (usage, an unreadable deck)
        dict set r aborted [expr {[file exists $rundir/tb.aborted] ? [string trim [readfile $rundir/tb.aborted]] : -1}]
    }
    if {[file exists $rundir/results.txt]} { dict set r lines [split [readfile $rundir/results.txt] \n] }
    return $r
}

# Run a deck (::char::sim) that must succeed; returns the lines of
# results.txt.  A run the runner rejects stops the characterisation with
# its reason, which names the deck.
proc ::char::run_ngspice {rundir tbtext} {
    set r [sim $rundir $tbtext]
    if {![dict get $r ok]} { die [dict get $r msg] }
    if {![file exists $rundir/results.txt]} { die "ngspice produced no results (deck $rundir/tb.sp, log $rundir/tb.log)" }
    # fatal errors the runner does not judge (meas failures are handled by
    # the -999 sentinel)
    foreach l [split [readfile $rundir/tb.log] \n] {
        if {[regexp -nocase {error} $l] && ![regexp -nocase {measure|meas |no such vector|out of interval} $l]} {
            if {[regexp -nocase {fatal|unknown|could not|can't find|not found|singular|timestep too small} $l]} {
                die "ngspice: $l (deck $rundir/tb.sp, log $rundir/tb.log)"
            }
        }
    }
    return [dict get $r lines]
}

# Expand arcs into simulation jobs over a list of points.
proc ::char::make_jobs {d points {settle_mult 1.0}} {
    set jobs {}; set id 0
    foreach arc [dict get $d arcs] {
        set sid 0
        foreach s [dict get $arc sens] {
            lassign $s side odir
            lappend jobs [dict create id $id arc $arc side $side odir $odir sid $sid \
                              points $points settle_mult $settle_mult]
            incr id; incr sid
        }
    }
    return $jobs
}

# Characterise: returns result dict
#   leak {state value_nW ...}
#   arcs: list of dicts {from to sense tables {cell_rise {..} ...} } tables are
#   row-major lists (slew rows x load cols)
#   cap {pin {rise c fall c}}
proc ::char::characterize {d cell spicefile corner temp vdd work} {
    if {[dict get $d kind] in {blackbox switch}} {
        return [characterize_bb $d $cell $spicefile $corner $temp $vdd $work]
    }
    lassign [extract_subckt $spicefile $cell] sub pins
    file mkdir $work
    writefile $work/cell.sp $sub
    set slews [dict get $d slews]; set loads [dict get $d loads]
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend points [list $i $j [lindex $slews $i] [lindex $loads $j]]
        }
    }
    set jobs [make_jobs $d $points]
    set tb [make_tb $d $cell $corner $temp $vdd $jobs 1 $sub]
    set r [sim $work $tb]
    set res [parse_results [dict get $r lines]]
    if {![dict get $r ok]} {
        # Transients that aborted (or stopped short) in the grid deck: their
        # data never count; they go to the failed points below, re-run alone
        # with a longer window (an abort is deterministic: the same window
        # alone aborts again), once: a failure of that deck stops the
        # characterisation naming it.  Any other failure (an abort no
        # transient accounts for, a leakage operating point not solved,
        # ngspice's exit code alone) stops it at once with the runner's reason.
        set ab [dict get $r aborted]
        set keys {}
        foreach job $jobs {
            foreach pt [dict get $job points] { lappend keys "[dict get $job id],[lindex $pt 0],[lindex $pt 1]" }
        }
        set leakbad [lmap v [dict values [dict get $res leak]] {expr {[string is double -strict $v] ? [continue] : $v}}]
        if {![llength $ab] || [lindex $ab 0] < 0 || [lindex $ab end] >= [llength $keys] || [llength $leakbad]} {
            die [dict get $r msg]
        }
        set ab [lmap k $ab {lindex $keys $k}]
        puts "characterize: [llength $ab] point(s) aborted ([join [lrange $ab 0 5] { }][expr {[llength $ab] > 6 ? " ..." : ""}]; [dict get $r msg])"
        foreach k $ab { dict unset res pts $k }
    }
    # A failed measurement or unsettled output means the window was too
    # short for this cell at that point: re-run just those (job, point)
    # pairs with 4x, then 16x longer settling windows.
    foreach mult {4.0 16.0} {
        set bad [failed_points $jobs $res]
        if {![llength $bad]} break
        puts "characterize: [llength $bad] point(s) failed/unsettled ([join [lrange $bad 0 5] { }][expr {[llength $bad] > 6 ? " ..." : ""}]), retrying them with ${mult}x settling window"
        set jobs2 [retry_jobs $d $points $mult $bad]
        set rdir $work/retry[expr {int($mult)}]
        writefile $rdir/cell.sp $sub
        set res2 [parse_results [run_ngspice $rdir [make_tb $d $cell $corner $temp $vdd $jobs2 0 $sub]]]
        dict for {k v} [dict get $res2 pts] { dict set res pts $k $v }
    }
    set bad [failed_points $jobs $res]
    if {[llength $bad]} { die "$cell: [llength $bad] point(s) failing/unsettled after retries ([lrange $bad 0 5]; see $work/retry*/tb.log)" }
    return [assemble $d $jobs $res $vdd]
}

# Blackbox / switch cells: no arcs.  Measured:
#   * input capacitance: each input ramps up and down at every slew index
#     (other inputs held at 0), C = charge drawn during the ramp / VDD, rise
#     and fall separately, median over the slews (as for logic cells);
#   * leakage per input state: from the all-0 DC state the inputs step to
#     the state at 1 ns; leakage = mean supply power over 9..10 us, supplies
#     VPWR/VPB AND the input sources (an input such as srampuf VSW powers a
#     latch).  A bistable cell resolves here from its own (extracted)
#     asymmetry; every signal output must then sit within 10 % of a rail and
#     move < 0.5 % of VDD over the window, else the run fails (no metastable
#     operating point is ever reported as leakage).
proc ::char::characterize_bb {d cell spicefile corner temp vdd work} {
    global env
    lassign [extract_subckt $spicefile $cell] sub pins
    file mkdir $work
    writefile $work/cell.sp $sub
    set inputs [dict get $d inputs]; set outputs [dict get $d outputs]
    set t "* acmira characterisation testbench (no arcs): $cell $corner ${temp}C ${vdd}V\n"
    append t [model_text $corner $sub]
    append t ".include cell.sp\n.option temp=$temp\n"
    set esrc {}
    dict for {p role} [dict get $d supplies] {
        set v [expr {$role in {VPWR VPB} ? $vdd : 0}]
        append t "vsup_[string tolower $p] [node $p] 0 $v\n"
        if {$role in {VPWR VPB}} { lappend esrc vsup_[string tolower $p] }
    }
    foreach p $inputs { append t "vin_[string tolower $p] [node $p] 0 pulse(0 0 0 1n 1n 1n 10n)\n" }
    set load0 [lindex [dict get $d loads] 0]
    foreach p $outputs { append t "cl_[string tolower $p] [node $p] 0 [format %.6gp $load0]\n" }
    append t "xdut [join [lmap p [dict get $d pin_order] {node $p}] { }] $cell\n"
    append t ".control\nset noaskquit\nset numdgt=8\necho \"# results\" > results.txt\n"
    set zero [lmap p $inputs {string cat "alter @vin_[string tolower $p]\[pulse\] \[ 0 0 0 1n 1n 1n 10n \]\n"}]
    # input capacitance
    foreach p $inputs {
        set vin vin_[string tolower $p]
        foreach slew [dict get $d slews] {
            set full [expr {$slew / 0.6}]
            set td 0.02; set pw [expr {$full + 3.0}]
            set t2 [expr {$td + $full + $pw}]; set tstop [expr {$t2 + $full + $pw}]
            append t [join $zero ""]
            append t "alter @$vin\[pulse\] \[ 0 $vdd ${td}n ${full}n ${full}n ${pw}n [expr {4*$tstop}]n \]\n"
            append t "tran [format %.4g [expr {max(0.001, min($full, 0.2) / 50.0)}]]n [format %.6g $tstop]n\n"
            append t "meas tran q1 integ i($vin) from=${td}n to=[expr {$td + $full}]n\n"
            append t "meas tran q2 integ i($vin) from=${t2}n to=[expr {$t2 + $full}]n\n"
            append t "echo \"cap $p $slew \$&q1 \$&q2\" >> results.txt\ndestroy all\n"
        }
    }
    # leakage per input state
    # leak_hold {PIN 0|1}: inputs held at one level for leakage (an analog
    # bias such as cspuf VBN, at its idle level) instead of being enumerated
    set hold [expr {[dict exists $d leak_hold] ? [dict get $d leak_hold] : {}}]
    dict for {p v} $hold { if {$p ni $inputs || $v ni {0 1}} { die "$cell: leak_hold $p $v: not an input / not 0|1" } }
    set n [llength $inputs]
    set nstates 0
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set skip 0
        for {set k 0} {$k < $n} {incr k} {
            set p [lindex $inputs $k]
            if {[dict exists $hold $p] && [dict get $hold $p] != (($m >> $k) & 1)} { set skip 1 }
        }
        if {$skip} continue
        incr nstates
        set st {}; set pv {}
        for {set k 0} {$k < $n} {incr k} {
            set p [lindex $inputs $k]
            set b [expr {($m >> $k) & 1}]
            lappend st $b
            set lv [expr {$b ? $vdd : 0}]
            append t "alter @vin_[string tolower $p]\[pulse\] \[ 0 $lv 1n 0.1n 0.1n 100000n 200000n \]\n"
            if {$b} { lappend pv [list vin_[string tolower $p] $lv] }
        }
        append t "tran 1n 10001n 0 0.2n\n"
        set terms {}
        foreach s $esrc { append t "meas tran e_$s integ i($s) from=9001n to=10001n\n"; lappend terms "$vdd*e_$s" }
        foreach sv $pv { lassign $sv s lv; append t "meas tran e_$s integ i($s) from=9001n to=10001n\n"; lappend terms "$lv*e_$s" }
        append t "let lk = -([join $terms +])/1000e-9\n"
        append t "echo \"leak [join $st {}] \$&lk\" >> results.txt\n"
        foreach p [concat $outputs [dict keys [dict get $d switched]]] {
            append t "meas tran a1 find v([node $p]) at=9001n\nmeas tran a2 find v([node $p]) at=10000n\n"
            append t "echo \"chk [join $st {}] $p \$&a1 \$&a2\" >> results.txt\n"
        }
        append t "destroy all\n"
    }
    append t "quit\n.endc\n.end\n"
    set lines [run_ngspice $work $t]
    set out [dict create leak {} arcs {} cap {}]
    set caps [dict create]
    foreach l $lines {
        switch -- [lindex $l 0] {
            cap {
                lassign $l - p slew q1 q2
                if {![string is double -strict $q1] || ![string is double -strict $q2]} { die "$cell: input charge of $p not measured (see $work/tb.log)" }
                dict lappend caps $p,rise [expr {-$q1 / $vdd * 1e12}]
                dict lappend caps $p,fall [expr {$q2 / $vdd * 1e12}]
            }
            leak {
                lassign $l - st val
                if {![string is double -strict $val]} { die "$cell: leakage of state $st not measured" }
                set when [join [lmap p $inputs b [split $st {}] {expr {$b ? $p : "!$p"}}] &]
                dict set out leak $when [expr {$val * 1e9}]
            }
            chk {
                lassign $l - st p a1 a2
                if {![string is double -strict $a1] || ![string is double -strict $a2]} { die "$cell: $p not sampled in state $st" }
                if {abs($a2 - $a1) > 0.005 * $vdd} { die "$cell: $p still moving in state $st ($a1 -> $a2 V): not settled" }
                if {$p in $outputs && $a2 > 0.1 * $vdd && $a2 < 0.9 * $vdd} { die "$cell: output $p = $a2 V in state $st: not a logic level" }
            }
        }
    }
    if {[dict size [dict get $out leak]] != $nstates} { die "$cell: [dict size [dict get $out leak]] leakage states of $nstates" }
    dict for {k vals} $caps {
        lassign [split $k ,] p e
        set s [lsort -real $vals]
        dict set out cap $p $e [lindex $s [expr {[llength $s] / 2}]]
    }
    return $out
}
