#!/bin/bash
# make test: one layout, one set of files (scripts/signoff/recipe.tcl,
# scripts/signoff/pex_canon.py).
#   determinism/<cell>.<ext>      each cell built twice (scripts/build_cell.tcl)
#                                 in two folders whose paths differ in length
#                                 (and with environments of different size):
#                                 .pex.spice, .c.spice, .spice, .gds, .mag and
#                                 .lef byte for byte identical
#   faults/determinism_swap_<cell>  a copy of the first build's .pex.spice with
#                                 two capacitor lines swapped must be reported
#                                 as differing, and its canonical form must be
#                                 the built file again
#   determinism/canon_*, faults/canon_*  scripts/signoff/canon_check.py on the
#                                 committed netlist tests/cases/determinism and
#                                 on the built .pex.spice
# usage: test_determinism.sh CELL...   (prints PASS/FAIL lines)
set -u
cd "$(dirname "$0")/../.."
A=build/det/a
B=build/det/bb_longer_name
rm -rf build/det; mkdir -p $A $B
for c in "$@"; do
    CELL=$c OUT=$A/$c scripts/magic.sh scripts/build_cell.tcl > $A/$c.log 2>&1
    CELL=$c OUT=$B/$c DET_PAD=$(printf '%0300d' 0) scripts/magic.sh scripts/build_cell.tcl > $B/$c.log 2>&1
    for e in pex.spice c.spice spice gds mag lef; do
        a=$A/$c/$c.$e b=$B/$c/$c.$e
        if [ ! -s $a ] || [ ! -s $b ]; then
            echo "FAIL determinism/$c.$e: not built ($A/$c.log, $B/$c.log)"
        elif cmp -s $a $b; then
            echo "PASS determinism/$c.$e: byte-identical in $A and $B ($(wc -c < $a) bytes)"
        else
            echo "FAIL determinism/$c.$e: $a and $b differ ($(cmp $a $b | head -1))"
        fi
    done
    # the comparison can fail, and the canonical form undoes a reordering
    a=$A/$c/$c.pex.spice s=$A/$c.swapped.pex.spice
    [ -s $a ] || continue
    awk '/^C/ {n++; if (n == 1) {first = $0; next} if (n == 2) {print; print first; next}} {print}' $a > $s
    if cmp -s $a $s; then
        echo "FAIL faults/determinism_swap_$c: the copy with two capacitor lines swapped compares equal"
    elif python3 scripts/signoff/pex_canon.py $s -o $s.canon && cmp -s $a $s.canon; then
        echo "PASS faults/determinism_swap_$c caught: two capacitor lines swapped differ byte for byte; their canonical form is the built file"
    else
        echo "FAIL faults/determinism_swap_$c: the canonical form of the swapped copy is not the built file"
    fi
done
python3 scripts/signoff/canon_check.py tests/cases/determinism/*.spice $(for c in "$@"; do echo $A/$c/$c.pex.spice; done)
