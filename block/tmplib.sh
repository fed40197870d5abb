#!/bin/bash
# Development-only stand-in Liberty (build/block/tmplib/), used only while
# lib/acmira__{tt_025C_1v80,ss_100C_1v60}.lib do not exist yet.  inv/buf are
# characterised by char/characterize.tcl from the extracted cells; tie cells
# and the physical cells (decap, fill, tap) have no timing and are written as
# plain fragments.  Nothing here is committed.
set -eu
cd "$(dirname "$0")/.."
T=build/block/tmplib; mkdir -p $T
pgpins='        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }'
for cv in "tt 25 1.8" "ss 100 1.6"; do
  set -- $cv; c=$1 t=$2 v=$3; frags=()
  for n in inv_1:A:Y:0.96:!A:negative_unate inv_2:A:Y:1.44:!A:negative_unate inv_4:A:Y:2.4:!A:negative_unate buf_2:A:X:2.4:A:positive_unate; do
    IFS=: read n i o w f s <<<"$n"
    cat > $T/acmira__$n.desc.tcl <<E2
pins {
    $i   {direction input}
    $o   {direction output function "$f"}
    VPWR {direction power  role VPWR}
    VGND {direction ground role VGND}
    VPB  {direction power  role VPB}
    VNB  {direction ground role VNB}
}
arcs { {$i $o $s} }
area [expr {$w*3.33}]
footprint acmira__${n%_*}
max_capacitance 0.2
E2
    [ -s $T/acmira__${n}_$c.frag ] || tclsh char/characterize.tcl -spice build/cells/acmira__$n/acmira__$n.pex.spice \
        -cell acmira__$n -desc $T/acmira__$n.desc.tcl -corner $c -temp $t -vdd $v \
        -out $T/acmira__${n}_$c.frag -work $T/w_${n}_$c > $T/log_${n}_$c.txt 2>&1
    frags+=($T/acmira__${n}_$c.frag)
  done
  # cells without arcs: one fragment file, spliced in after the merge
  : > $T/phys_$c.txt
  for n in tiehi_1:HI:1:1.44 tielo_1:LO:0:1.44 decap_4::-:1.92 decap_8::-:3.84 fill_1::-:0.48 fill_2::-:0.96 fill_4::-:1.92 fill_8::-:3.84 tap_1::-:0.48; do
    IFS=: read n p f w <<<"$n"
    { echo "    cell (\"acmira__$n\") {"; echo "        area : $(python3 -c "print(round($w*3.33,4))");"
      case $n in decap*|fill*|tap*) echo "        dont_use : true;";; esac
      echo "$pgpins"
      [ -n "$p" ] && echo "        pin (\"$p\") { direction : \"output\"; function : \"$f\"; related_power_pin : \"VPWR\"; related_ground_pin : \"VGND\"; }"
      echo "    }"; } >> $T/phys_$c.txt
  done
  tag=$(printf '%s_%03dC_%s' $c $t $(echo $v | sed 's/\./v/; s/v\([0-9]\)$/v\10/'))
  tclsh char/characterize.tcl -merge -corner $c -temp $t -vdd $v -libname acmira -out $T/m_$c.lib "${frags[@]}" > $T/merge_$c.txt
  # splice the arc-less cells in before the library's closing brace
  python3 - $T/m_$c.lib $T/phys_$c.txt $T/acmira__$tag.lib <<'PY'
import sys
lib = open(sys.argv[1]).read(); add = open(sys.argv[2]).read()
i = lib.rstrip().rfind('}')
open(sys.argv[3], 'w').write(lib[:i] + add + lib[i:])
PY
  echo "$T/acmira__$tag.lib"
done
