#!/bin/bash
# netgen LVS of an extracted netlist against a reference netlist.
# netgen always exits 0: read "Final result" and property errors ourselves.
# usage: lvs.sh layout.spice refnetlist cellname report.txt
set -u
lay=$1; ref=$2; cell=$3; rep=$4
netgen -batch lvs "$lay $cell" "$ref $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$rep" >"${rep%.txt}.netgen.txt" 2>&1
if ! grep -q "Final result" "$rep" 2>/dev/null; then
    echo "LVS error: netgen wrote no result for $cell (see ${rep%.txt}.netgen.txt)"; exit 2
fi
if grep -q "Circuits match uniquely" "$rep" && ! grep -q "Property errors were found" "$rep" \
   && ! grep -qi "netlists do not match" "$rep"; then
    echo "LVS match"; exit 0
fi
echo "LVS MISMATCH for $cell: $(grep -m3 -E 'Final result|Property errors|do not match|Cell pin lists' "$rep" | tr '\n' ' ')"
exit 1
