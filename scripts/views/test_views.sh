#!/usr/bin/env bash
# Consistency checks of the Liberty / Verilog / datasheet views (make test).
# Prints `PASS views/<name> ...` / `FAIL views/<name>: reason`.  Needs the
# built cells (build/cells/<cell>/).  Everything generated goes to build/views/
# and build/lib/.  env: JOBS (default 2), PARTS (default "lib verilog vectors
# datasheets").
#   lib        regenerate both libraries (scripts/views/build_libs.sh) and byte-
#              compare with lib/; OpenSTA + Yosys read both with no warning;
#              per logic cell one arc re-simulated at an off-grid interior
#              point at both corners, within 10 %; a copy with one cell_rise
#              value halved must be caught (char/test_negative.tcl).
#   verilog    regenerate from the committed libs and compare with cells/*/*.v
#              and verilog/acmira.v; iverilog and verilator --lint-only -Wall
#              clean, with and without USE_POWER_PINS.
#   vectors    scripts/views/run_vectors.tcl (Verilog vs ngspice on the
#              extracted netlists, tie levels, decap C/leakage) and a wrong
#              model (inverted output) must be caught; so must an aborted
#              ngspice run (ACMIRA_NGSPICE_DAMAGE=abort).
#   datasheets regenerate and compare with cells/*/datasheet.md.
set -u
cd "$(dirname "$0")/../.."
export JOBS=${JOBS:-2}
PARTS=${PARTS:-"lib verilog vectors datasheets"}
W=build/views
mkdir -p $W
pass() { echo "PASS views/$1${2:+ $2}"; }
fail() { echo "FAIL views/$1: $2"; }
descs() { for d in cells/acmira__*/acmira__*.desc.tcl; do basename "$d" .desc.tcl; done | LC_ALL=C sort; }
kind_of() { k=$(awk '/^ *kind / {print $2; exit}' "cells/$1/$1.desc.tcl"); echo "${k:-logic}"; }
TAGS="tt_025C_1v80:tt:25:1.8 ss_100C_1v80:ss:100:1.8"

case " $PARTS " in *" lib "*)
    if scripts/views/build_libs.sh build/lib > $W/build_libs.log 2>&1; then
        pass build_libs "$(tail -1 $W/build_libs.log)"
    else
        fail build_libs "$(grep -m1 ERROR $W/build_libs.log)"
    fi
    for t in $TAGS; do
        tag=${t%%:*}; f=acmira__$tag.lib
        if [ ! -f lib/$f ]; then fail lib_committed_$tag "lib/$f missing"
        elif cmp -s lib/$f build/lib/$f; then pass lib_committed_equals_regenerated_$tag
        else fail lib_committed_equals_regenerated_$tag "lib/$f differs from build/lib/$f: $(diff lib/$f build/lib/$f | grep -m1 '^[<>]')"; fi
        [ -f lib/$f ] && tclsh char/lint_lib.tcl lib/$f $W/lint | sed -E 's#^(PASS|FAIL) #\1 views/#'
    done
    # one arc per logic cell, off-grid interior point (geometric mean of
    # index 3/4 of both axes), cell_rise, both corners, 10 %
    for c in $(descs); do
        [ "$(kind_of $c)" = logic ] || continue
        grep -q "cell (\"$c\")" lib/acmira__tt_025C_1v80.lib || { fail resim_$c "not in lib/"; continue; }
        read -r from to slew load < <(tclsh <(cat <<'E'
source char/charlib.tcl
set c [lindex $argv 0]
set L [::char::lib_cell lib/acmira__tt_025C_1v80.lib $c]
dict for {p pd} [dict get $L pins] {
    if {![dict exists $pd tables]} continue
    set from [lindex [dict keys [dict get $pd tables]] 0]
    lassign [dict get $pd tables $from cell_rise] i1 i2
    puts "$from $p [format %.5g [expr {sqrt([lindex $i1 3]*[lindex $i1 4])}]] [format %.5g [expr {sqrt([lindex $i2 3]*[lindex $i2 4])}]]"
    break
}
E
) "$c")
        for t in $TAGS; do
            IFS=: read -r tag corner temp vdd <<< "$t"
            tclsh char/resim_check.tcl -lib lib/acmira__$tag.lib -cell $c -from $from -to $to -table cell_rise \
                -slew $slew -load $load -spice build/cells/$c/$c.pex.spice -desc cells/$c/$c.desc.tcl \
                -corner $corner -temp $temp -vdd $vdd -tol 10 -name views/resim_${c}_$tag -work $W/resim/${c}_$tag \
                2>&1 | grep -E '^(PASS|FAIL|resim_check:)' | sed -n '/^resim_check/{h;d};/^PASS/{G;s/\nresim_check:/ /};p'
        done
        # a damaged copy of the library (this arc's interior cell_rise halved)
        # must be caught by the same re-simulation, for every logic cell
        tclsh char/test_negative.tcl -lib lib/acmira__tt_025C_1v80.lib -cell $c -from $from -to $to \
            -spice build/cells/$c/$c.pex.spice -desc cells/$c/$c.desc.tcl \
            -work $W/negative/$c 2>&1 | grep -E '^(PASS|FAIL)' | sed -E "s#^(PASS|FAIL) #\\1 faults/liberty_halved_${c}_#"
    done
;; esac

case " $PARTS " in *" verilog "*)
    rm -rf $W/verilog
    if tclsh scripts/views/gen_verilog.tcl -out $W/verilog > $W/gen_verilog.log 2>&1; then
        n=0; bad=""
        for c in $(descs); do
            n=$((n+1)); cmp -s cells/$c/$c.v $W/verilog/$c.v || bad="$bad $c"
        done
        cmp -s verilog/acmira.v $W/verilog/acmira.v || bad="$bad verilog/acmira.v"
        [ -z "$bad" ] && pass verilog_committed_equals_generated "$n cells + verilog/acmira.v" \
                      || fail verilog_committed_equals_generated "differs:$bad"
    else
        fail verilog_generate "$(grep -m1 -v NOTE $W/gen_verilog.log)"
    fi
    for def in "" "-DUSE_POWER_PINS"; do
        lbl=${def:+_power_pins}
        o=$(iverilog -Ttyp -g2005 $def -o $W/acmira.vvp verilog/acmira.v 2>&1); rc=$?
        [ $rc = 0 ] && [ -z "$o" ] && pass iverilog$lbl || fail iverilog$lbl "rc $rc: $(echo "$o" | head -1)"
        # a library file has many top modules by design: MULTITOP/DECLFILENAME
        # off for the merged file only; each cell file gets plain -Wall
        o=$(cd $W && verilator --lint-only -Wall -Wno-MULTITOP -Wno-DECLFILENAME $def ../../verilog/acmira.v 2>&1 | grep -E '%(Warning|Error)')
        [ -z "$o" ] && pass verilator_lint$lbl || fail verilator_lint$lbl "$(echo "$o" | head -1)"
        bad=""
        for c in $(descs); do
            o=$(cd $W && verilator --lint-only -Wall $def ../../cells/$c/$c.v 2>&1 | grep -E '%(Warning|Error)')
            [ -n "$o" ] && bad="$bad $c"
        done
        [ -z "$bad" ] && pass verilator_lint_cells$lbl || fail verilator_lint_cells$lbl "warnings in$bad"
    done
;; esac

case " $PARTS " in *" vectors "*)
    tclsh scripts/views/run_vectors.tcl -work $W/vectors 2>&1 | grep -E '^(PASS|FAIL) ' | sed -E 's#^(PASS|FAIL) vectors/#\1 views/vectors_#'
    # a wrong model (inverter output inverted) must be caught at every corner
    rm -rf $W/bad_model; mkdir -p $W/bad_model
    sed 's/assign Y = (~A);/assign Y = A;/' cells/acmira__inv_1/acmira__inv_1.v > $W/bad_model/acmira__inv_1.v
    if cmp -s cells/acmira__inv_1/acmira__inv_1.v $W/bad_model/acmira__inv_1.v; then
        fail vectors_catch_wrong_model "could not damage the inv_1 model"
    else
        o=$(tclsh scripts/views/run_vectors.tcl -cells acmira__inv_1 -verilog $W/bad_model -work $W/bad_vectors 2>&1)
        nf=$(echo "$o" | grep -c '^FAIL'); np=$(echo "$o" | grep -c '^PASS')
        [ "$nf" = 2 ] && [ "$np" = 0 ] && pass vectors_catch_wrong_model "both corners FAIL on Y = A" \
            || fail vectors_catch_wrong_model "$nf FAIL / $np PASS with an inverted model"
    fi
    # a damaged ngspice run (ACMIRA_NGSPICE_DAMAGE=abort: the runner makes
    # every transient abort half-way) must FAIL at every corner naming the
    # aborted deck; control: vectors_acmira__inv_1_* above, the same run undamaged
    rm -rf $W/abort_vectors
    o=$(ACMIRA_NGSPICE_DAMAGE=abort tclsh scripts/views/run_vectors.tcl -cells acmira__inv_1 -work $W/abort_vectors 2>&1)
    nf=$(echo "$o" | grep -c '^FAIL'); np=$(echo "$o" | grep -c '^PASS')
    nd=0
    for tag in tt_025C_1v80 ss_100C_1v80; do
        echo "$o" | grep "^FAIL vectors/acmira__inv_1_$tag: " | grep -F "deck $(pwd -P)/$W/abort_vectors/acmira__inv_1/$tag/tb.sp " \
            | grep -q 'aborted' && nd=$((nd+1))
    done
    [ "$nf" = 2 ] && [ "$np" = 0 ] && [ "$nd" = 2 ] && pass vectors_catch_aborted_run "both corners FAIL naming the aborted deck" \
        || fail vectors_catch_aborted_run "$nf FAIL / $np PASS / $nd naming the aborted deck with every transient aborted: $(echo "$o" | head -1)"
;; esac

case " $PARTS " in *" datasheets "*)
    rm -rf $W/kit_pex $W/datasheets
    kits=$(awk '/^ *kit_ref / {print $2}' cells/acmira__*/acmira__*.desc.tcl | sort -u | tr '\n' ' ')
    KITGDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds CELLS="$kits" OUT=$W/kit_pex \
        scripts/magic.sh scripts/views/kit_pex.tcl > $W/kit_pex.log 2>&1
    if tclsh scripts/views/gen_datasheets.tcl -out $W/datasheets -kitpex $W/kit_pex -work $W/ds > $W/datasheets.log 2>&1; then
        bad=""; n=0
        for c in $(descs); do
            n=$((n+1)); cmp -s cells/$c/datasheet.md $W/datasheets/$c.md || bad="$bad $c"
            cmp -s cells/$c/layout.svg $W/datasheets/$c.svg || bad="$bad $c/layout.svg"
        done
        [ -z "$bad" ] && pass datasheets_committed_equal_regenerated "$n cells (datasheet.md, layout.svg)" \
                      || fail datasheets_committed_equal_regenerated "differ:$bad"
    else
        fail datasheets_generate "$(grep -m1 -iE 'error|missing' $W/datasheets.log)"
    fi
;; esac
