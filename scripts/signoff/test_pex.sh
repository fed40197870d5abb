#!/bin/bash
# make test: the extraction recipe (scripts/signoff/recipe.tcl) keeps every
# net's capacitance.  For every built row cell with devices and for the kit
# cells the project compares against (extracted here with the same recipe):
#   pex/cap_<cell>              the simulation netlist's per-net total
#                               capacitance within 5 % of Magic's C-only
#                               extraction (scripts/signoff/capcheck.py)
#   faults/pex_raw_<cell>       Magic's own R+C netlist (the recipe before the
#                               fix, kept as <cell>.rc_raw.spice) must FAIL
#                               the same check: the check can fail
# usage: test_pex.sh CELL...   (prints PASS/FAIL lines)
set -u
cd "$(dirname "$0")/../.."
KIT="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__mux2_1"
K=build/pex/kit
mkdir -p $K
KITGDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds CELLS="$KIT" OUT=$K \
    scripts/magic.sh scripts/views/kit_pex.tcl > $K/magic.log 2>&1
one() {  # name netlist-folder
    local c=$1 d=$2
    if [ ! -s $d/$c.pex.spice ] || [ ! -s $d/$c.c.spice ]; then
        echo "FAIL pex/cap_$c: $d/$c.pex.spice or .c.spice missing"; return
    fi
    python3 scripts/signoff/capcheck.py --name $c $d/$c.pex.spice $d/$c.c.spice
    # the resistor network and the devices are Magic's, untouched (both
    # without capacitors in canonical form: the recipe renames subnodes and
    # reorders elements, scripts/signoff/pex_canon.py)
    if diff <(python3 scripts/signoff/pex_canon.py --no-caps $d/$c.rc_raw.spice -o /dev/stdout | grep -E '^[RX]') \
            <(python3 scripts/signoff/pex_canon.py --no-caps $d/$c.pex.spice -o /dev/stdout | grep -E '^[RX]') > /dev/null; then
        echo "PASS pex/network_$c $(grep -c '^R' $d/$c.pex.spice) R, $(grep -c '^X' $d/$c.pex.spice) devices as Magic's R+C netlist"
    else
        echo "FAIL pex/network_$c: resistors or devices differ from $d/$c.rc_raw.spice"
    fi
    r=$(python3 scripts/signoff/capcheck.py --name $c $d/$c.rc_raw.spice $d/$c.c.spice)
    case "$r" in
        FAIL*) echo "PASS faults/pex_raw_$c caught: ${r#*: }";;
        *)     echo "FAIL faults/pex_raw_$c: Magic's raw R+C netlist passes the capacitance check ($r)";;
    esac
}
for c in $KIT; do one $c $K; done
for c in "$@"; do
    d=build/cells/$c
    # device-less cells (tap, fill, ...) have no simulation netlist
    grep -q '^X' $d/$c.spice 2>/dev/null || continue
    one $c $d
done
