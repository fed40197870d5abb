# charlib_desc.tcl -- cell descriptions: loading, validation, sensitisation.
# Part of the Acmira characteriser: sourced by char/charlib.tcl (namespace ::char).

# ------------------------------------------------------- cell description
# Load and validate a description dict; fills in defaults and derived keys:
#   inputs, outputs (lists), supplies {pin role ...}, texpr(out), arcs (list
#   of dicts from/to/sense/sens (list of {side-values dict, in-rise->out-dir})
proc ::char::load_desc {file spice_pins} {
    variable DEFAULT_SLEWS
    variable DEFAULT_MAXCAP
    variable NPOINTS
    if {[catch {set d [readfile $file]} err]} { die "cannot read desc: $err" }
    # allow comments: strip lines whose first non-blank char is '#'
    set d [join [lmap l [split $d \n] {if {[regexp {^\s*#} $l]} {string cat ""} else {string cat $l}}] \n]
    if {[catch {dict size $d}]} { die "$file is not a Tcl dict" }
    # kind: logic (default; timing arcs), tie (constant outputs, no arcs),
    # physical (supply pins only: decap, tap, fill; no arcs, no signal pins)
    if {![dict exists $d kind]} { dict set d kind logic }
    set kind [dict get $d kind]
    #       blackbox (inputs and outputs, but the outputs are NOT functions of
    #       the inputs -- PUF/TRNG responses: no function, no arcs; pin caps,
    #       leakage, pg_pins only), switch (coarse-grain header: inputs and one
    #       or more `direction switched` pins written as internal_power pg_pins
    #       with switch_function / pg_function; no signal outputs)
    if {$kind ni {logic tie physical blackbox switch}} { die "desc $file: kind must be logic, tie, physical, blackbox or switch" }
    if {$kind ne "logic" && ![dict exists $d arcs]} { dict set d arcs {} }
    foreach k {pins arcs area footprint} {
        if {![dict exists $d $k]} { die "desc $file: missing key '$k'" }
    }
    if {$kind eq "logic" && ![llength [dict get $d arcs]]} { die "desc $file: a logic cell needs arcs" }
    if {$kind ne "logic" && [llength [dict get $d arcs]]} { die "desc $file: a $kind cell has no arcs" }
    set inputs {}; set outputs {}; set supplies {}; set switched {}
    dict for {p pd} [dict get $d pins] {
        set dirn [dict get $pd direction]
        if {$kind in {tie physical} && $dirn eq "input"} { die "desc $file: a $kind cell has no inputs" }
        if {$kind in {physical switch} && $dirn eq "output"} { die "desc $file: a $kind cell has no signal outputs" }
        if {$kind ne "switch" && $dirn eq "switched"} { die "desc $file: pin $p: only a switch cell has switched pins" }
        switch -- $dirn {
            input  { lappend inputs $p }
            output {
                lappend outputs $p
                if {$kind eq "blackbox"} {
                    # an honest Liberty never invents a function
                    if {[dict exists $pd function]} { die "blackbox output $p: must not have a function" }
                    continue
                }
                if {![dict exists $pd function]} { die "output $p has no function" }
                if {$kind eq "tie" && [dict get $pd function] ni {0 1}} { die "tie output $p: function must be \"0\" or \"1\"" }
            }
            switched {
                foreach k {switch_function pg_function} {
                    if {![dict exists $pd $k]} { die "switched pin $p: missing $k" }
                }
                foreach v [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $pd switch_function]] {
                    if {![dict exists $d pins $v] || [dict get $d pins $v direction] ne "input"} {
                        die "switched pin $p: switch_function uses '$v', not an input"
                    }
                }
                # off_function (optional): the supply pin the switched pin is
                # pulled to while switched off (a header with a discharge);
                # without it the pin floats while off
                if {[dict exists $pd off_function]} {
                    set of [dict get $pd off_function]
                    if {![dict exists $d pins $of] || [dict get $d pins $of direction] ne "ground"} {
                        die "switched pin $p: off_function '$of' is not a ground pin"
                    }
                }
                dict set switched $p [dict get $pd pg_function]
            }
            power - ground {
                set role [dict get $pd role]
                if {$role ni {VPWR VGND VPB VNB}} { die "pin $p: role must be VPWR/VGND/VPB/VNB" }
                dict set supplies $p $role
            }
            default { die "pin $p: bad direction '$dirn'" }
        }
    }
    foreach r {VPWR VGND} {
        if {$r ni [dict values $supplies]} { die "desc: no supply pin with role $r" }
    }
    if {$kind eq "switch" && ![dict size $switched]} { die "desc $file: a switch cell needs a switched pin" }
    if {$kind in {blackbox switch} && ![llength $inputs]} { die "desc $file: a $kind cell needs inputs" }
    dict for {p f} $switched {
        if {$f ni [dict keys $supplies]} { die "switched pin $p: pg_function '$f' is not a supply pin" }
    }
    # pin order: from desc, cross-checked against the .subckt line
    if {[dict exists $d pin_order]} {
        set order [dict get $d pin_order]
        if {[llength $spice_pins] && [string toupper $order] ne [string toupper $spice_pins]} {
            die "desc pin_order {$order} != subckt pins {$spice_pins}"
        }
    } elseif {[llength $spice_pins]} {
        set order $spice_pins
    } else {
        set order [dict keys [dict get $d pins]]
    }
    foreach p $order {
        if {![dict exists $d pins $p]} { die "subckt pin $p not described in desc" }
    }
    dict set d pin_order $order
    dict set d inputs $inputs
    dict set d outputs $outputs
    dict set d supplies $supplies
    dict set d switched $switched
    foreach o $outputs {
        if {$kind eq "blackbox"} continue
        dict set d texpr $o [func_to_expr [dict get $d pins $o function]]
    }
    # grid
    if {![dict exists $d slews]} { dict set d slews $DEFAULT_SLEWS }
    if {![dict exists $d max_capacitance]} { dict set d max_capacitance $DEFAULT_MAXCAP }
    if {![dict exists $d loads]} {
        dict set d loads [geomspace 0.0005 [dict get $d max_capacitance] $NPOINTS]
    }
    if {[llength [dict get $d slews]] < 5 || [llength [dict get $d loads]] < 5} {
        die "index grid must be at least 5x5"
    }
    if {![dict exists $d settle_ns_per_pf]} { dict set d settle_ns_per_pf 30.0 }
    # settling window at zero load (ns): the cell's own delay must fit in it
    # (a delay cell needs more than the default); the retries scale only the
    # per-pF part
    if {![dict exists $d settle_ns]} { dict set d settle_ns 0.3 }
    foreach k {settle_ns settle_ns_per_pf} {
        if {![string is double -strict [dict get $d $k]] || [dict get $d $k] <= 0} { die "desc $file: $k must be a positive number (ns), not '[dict get $d $k]'" }
    }
    if {![dict exists $d tstep_points]} { dict set d tstep_points 50 }
    # arcs
    set arcs {}
    foreach a [dict get $d arcs] {
        if {[llength $a] == 3} {
            lassign $a from to sense
            set a [dict create from $from to $to sense $sense]
        }
        set from [dict get $a from]; set to [dict get $a to]
        if {$from ni $inputs} { die "arc from '$from': not an input" }
        if {$to ni $outputs} { die "arc to '$to': not an output" }
        dict set a sens [sensitize $d $a]
        dict set a conds [sense_conds $::char::sens_all]
        lappend arcs $a
    }
    dict set d arcs $arcs
    return $d
}

# Find side-input values that make `to` depend on `from`.  Returns a list of
# {sidevals outdir_on_input_rise}; one entry for unate arcs, two (one per
# polarity) for non_unate.  The desc may force side values with key "side".
proc ::char::sensitize {d arc} {
    # every sensitising side state per polarity, for sense_conds
    set ::char::sens_all [dict create]
    set from [dict get $arc from]; set to [dict get $arc to]
    set sense [dict get $arc sense]
    set texpr [dict get $d texpr $to]
    set others [lsearch -all -inline -not -exact [dict get $d inputs] $from]
    set found [dict create]
    set n [llength $others]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set side {}
        for {set k 0} {$k < $n} {incr k} { dict set side [lindex $others $k] [expr {($m >> $k) & 1}] }
        if {[dict exists $arc side]} {
            set forced [dict get $arc side]
            set ok 1
            dict for {p val} $forced { if {[dict get $side $p] != $val} { set ok 0 } }
            if {!$ok} continue
        }
        set y0 [eval_func $texpr [dict merge $side [list $from 0]]]
        set y1 [eval_func $texpr [dict merge $side [list $from 1]]]
        if {$y0 == $y1} continue
        set pol [expr {$y1 ? "positive_unate" : "negative_unate"}]
        if {![dict exists $found $pol]} { dict set found $pol [list $side [expr {$y1 ? "rise" : "fall"}]] }
        dict lappend ::char::sens_all $pol $side
    }
    if {[dict size $found] == 0} { die "arc $from->$to: output never depends on $from" }
    switch -- $sense {
        positive_unate - negative_unate {
            if {![dict exists $found $sense]} { die "arc $from->$to declared $sense but function says [dict keys $found]" }
            if {[dict size $found] > 1} { die "arc $from->$to declared $sense but the function is non-unate in $from" }
            return [list [dict get $found $sense]]
        }
        non_unate { return [dict values $found] }
        default { die "arc $from->$to: bad sense '$sense'" }
    }
}

# Conditions of a non-unate arc's senses: dict polarity -> {when sdf_cond},
# the Liberty `when` (e.g. "!B", "(!B&!C) | (B&C)") and the SDF condition
# ("B == 1'b0") true in EVERY side-input state that gives this polarity (one
# state is simulated; the group must apply to all of them, or case analysis
# on another state would find no arc).
proc ::char::sense_conds {states} {
    set r [dict create]
    dict for {pol sides} $states {
        set w {}; set c {}
        foreach side $sides {
            lappend w [join [dict values [dict map {p v} $side {expr {$v ? $p : "!$p"}}]] &]
            lappend c [join [dict values [dict map {p v} $side {string cat "$p == 1'b$v"}]] " && "]
        }
        if {[llength $w] > 1} {
            set w [join [lmap x $w {string cat ( $x )}] " | "]
            set c [join [lmap x $c {string cat ( $x )}] " || "]
        }
        dict set r $pol [list [join $w] [join $c]]
    }
    return $r
}
