#!/bin/bash
# (c) Planted faults, each in a damaged copy built under build/arb/faults/:
#   arbsw_1 with challenge C and path input A swapped must fail LVS;
#   hdrtg_1 with its single VSW output contact removed must fail LVS.
# The same script builds each cell undamaged first: that copy must match,
# so a failure to build or to run LVS cannot pass as a caught fault.
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
for spec in acmira__arbsw_1:swap_inputs acmira__hdrtg_1:contact_removed; do
    cell=${spec%%:*}; dmg=${spec#*:}; n=${cell#acmira__}
    for d in none $dmg; do
        out=$root/build/arb/faults/${cell}_$d
        rm -rf "$out"; mkdir -p "$out"
        CELL=$cell OUT=$out DAMAGE=$d "$root/scripts/magic.sh" "$here/build_damaged.tcl" >"$out/build.txt" 2>&1
        if [ ! -s "$out/$cell.spice" ]; then echo "FAIL arb/fault_${n}_$dmg: $d copy not built (see $out/build.txt)"; continue 2; fi
        r=$("$root/scripts/lvs.sh" "$out/$cell.spice" "$root/cells/$cell/$cell.cdl" "$cell" "$out/$cell.lvs.txt"); rc=$?
        if [ $d = none ]; then
            [ $rc = 0 ] || { echo "FAIL arb/fault_${n}_$dmg: undamaged copy does not match: $r"; continue 2; }
        else
            if [ $rc = 1 ]; then echo "PASS arb/fault_${n}_$dmg: LVS caught it ($(echo $r | cut -c1-120))"
            else echo "FAIL arb/fault_${n}_$dmg: LVS did not catch the damage: $r"; fi
        fi
    done
done
