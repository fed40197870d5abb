#!/bin/bash
# ORFS trial of the library (issue 16): the project's design tests/cases/orfs
# (acc8) through ORFS's own Makefile (platform sky130hs, flow/orfs/acmira.mk,
# the hs inverters, buffers, ties and delay cells dont_use), synth to finish,
# then the project's sign-off of the result:
#   cells        acmira cells instanced, no DONT_USE_CELLS master in 6_final.v
#   drt          0 detailed-route violations (5_2_route.log, 5_route_drc.rpt)
#   magic_drc    Magic drc(full) of 6_final.gds (block/magic_signoff.tcl)
#   klayout_drc  the kit's KLayout deck, feol+beol+offgrid (scripts/klayout_drc.sh)
#   lvs          netgen: Magic extraction of 6_final.gds against a powered
#                netlist written from 6_final.odb + our CDLs + hs cells
#                extracted from the kit GDS (block/lvs.sh)
#   sta_<corner> OpenSTA on 6_final.v + 6_final.spef + 6_final.sdc for every
#                lib/acmira__<corner>.lib, paired with the closest hs Liberty
# and damaged copies that each check must catch (fault_*).
# env: NUM_CORES (default 2), FLOW_HOME, PDK_ROOT, LIBDIR (corners; default lib)
# Prints "PASS orfs/<check> ..." / "FAIL orfs/<check>: reason"; figures in
# build/orfs/test/acc8.figures, step times in build/orfs/test/times.txt.
set -u
cd "$(dirname "$0")/../.."
ROOT=$PWD
W=$ROOT/build/orfs/test; rm -rf "$W"; mkdir -p "$W"
B=$W/signoff; mkdir -p $B
TOP=acc8
CFG=$ROOT/tests/cases/orfs/config.mk
HSP=$FLOW_HOME/platforms/sky130hs
HSGDS=$HSP/gds/sky130_fd_sc_hs.gds
NUM_CORES=${NUM_CORES:-2}
FIG=$W/$TOP.figures; : > $FIG
T=$W/times.txt; : > $T
pass() { echo "PASS orfs/$1${2:+ $2}"; }
fail() { echo "FAIL orfs/$1: $2"; }
now() { date +%s.%N; }
tick() { printf '%s %.1f\n' "$1" "$(echo "$(now) - $2" | bc)" >> "$T"; }
orfs() { # orfs CONFIG WORK TARGET...
  local cfg=$1 work=$2; shift 2
  # (ORFS own Makefile is not safe under -j: run it serially, outside the
  # calling make's jobserver)
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 --no-print-directory -f $FLOW_HOME/Makefile DESIGN_CONFIG=$cfg WORK_HOME=$work \
    FLOW_HOME=$FLOW_HOME NUM_CORES=$NUM_CORES "$@"
}

for f in lef/acmira.lef build/acmira.gds build/acmira.cdl lib/acmira__tt_025C_1v80.lib; do
  [ -s $f ] || { fail inputs "missing $f (run make)"; exit 0; }
done

# ---- the flow, synth to finish
echo "[orfs] acc8 synth..finish (NUM_CORES=$NUM_CORES, log build/orfs/test/flow.log)" >&2
t0=$(now)
orfs $CFG $W/flow finish > $W/flow.log 2>&1; rc=$?
tick orfs_flow $t0
R=$W/flow/results/sky130hs/acmira_acc8/base
L=$W/flow/logs/sky130hs/acmira_acc8/base
REP=$W/flow/reports/sky130hs/acmira_acc8/base
if [ $rc = 0 ] && [ -s $R/6_final.gds ] && [ -s $R/6_final.odb ] && [ -s $R/6_final.v ]; then
  pass flow "ORFS finish in $(tail -1 $T | awk '{print $2}') s"
else
  fail flow "ORFS rc=$rc (build/orfs/test/flow.log: $(grep -m1 -E 'ERROR|Error' $W/flow.log))"; exit 0
fi
echo "orfs_flow_s $(tail -1 $T | awk '{print $2}')" >> $FIG

# ---- our cells used, no dont_use cell (the DONT_USE_CELLS ORFS resolved)
DU=$(orfs $CFG $W/flow print-DONT_USE_CELLS 2>/dev/null | sed -n 's/^DONT_USE_CELLS: //p')
python3 scripts/orfs/cells_check.py cells $R/6_final.v "$DU" > $W/cells.txt
grep -E '^(PASS|FAIL) ' $W/cells.txt
grep -oE 'acmira__[a-z0-9_]+=[0-9]+' $W/cells.txt | head -100 | sort -u | sed 's/^/cells /; s/=/ /' >> $FIG
# negative: a dont_use cell of ours put in place of one of our buffers
sed -E '0,/^ *acmira__(clk)?buf(lp)?_[0-9]+ /s//  acmira__hdrtg_1 /' $R/6_final.v > $W/dontuse_bad.v
o=$(python3 scripts/orfs/cells_check.py fault_dontuse $W/dontuse_bad.v "$DU" | grep -E '^(PASS|FAIL) ')
[[ "$o" == "FAIL orfs/fault_dontuse: "*acmira__hdrtg_1=1* ]] && pass fault_dontuse_cells "caught: $(echo ${o#*: } | cut -c1-80)" \
  || fail fault_dontuse_cells "acmira__hdrtg_1 in the netlist not caught ($o)"
# negative: the same design and fragment with the hs buffers etc. NOT banned
# (tests/cases/orfs/unbanned.mk), through ORFS synthesis: the check with the
# forced run's list must report the hs cells synthesis picked
t0=$(now)
orfs $ROOT/tests/cases/orfs/unbanned.mk $W/unbanned synth > $W/unbanned.log 2>&1
UV=$W/unbanned/results/sky130hs/acmira_acc8_unbanned/base/1_2_yosys.v
if [ -s $UV ]; then
  o=$(python3 scripts/orfs/cells_check.py fault_unbanned $UV "$DU" | grep -E '^(PASS|FAIL) ')
  [[ "$o" == "FAIL orfs/fault_unbanned: "*"dont_use cells instanced: sky130_fd_sc_hs__"* ]] \
    && pass fault_unbanned_cells "caught: ${o#*: }" || fail fault_unbanned_cells "hs cells not reported ($o)"
else
  fail fault_unbanned_cells "ORFS synth of unbanned.mk failed (build/orfs/test/unbanned.log)"
fi
tick unbanned_synth $t0

# ---- detailed routing: the router's last count and its DRC report
drt_check() { # drt_check NAME route.log route_drc.rpt
  local v rv
  v=$(grep -oE 'Number of violations = [0-9]+' $2 | tail -1 | grep -oE '[0-9]+$')
  rv=$(grep -ciE 'violation type' $3 2>/dev/null)
  DRT=${v:-none}
  [ "$v" = 0 ] && [ "${rv:-0}" = 0 ] && pass $1 "0 detailed-route violations (5_2_route.log, 5_route_drc.rpt)" \
    || fail $1 "detailed-route violations ${v:-not found in 5_2_route.log}, 5_route_drc.rpt entries ${rv:-?}"
}
drt_check drt $L/5_2_route.log $REP/5_route_drc.rpt
echo "drt_violations $DRT" >> $FIG
# negative: the router's log and report with a short added (as the router
# writes them: the last count, one report entry) must fail the check
mkdir -p $W/fault_drt
{ cat $L/5_2_route.log; echo "[INFO DRT-0199]   Number of violations = 1."; } > $W/fault_drt/5_2_route.log
{ cat $REP/5_route_drc.rpt; printf 'violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer met3\n'; } > $W/fault_drt/5_route_drc.rpt
o=$(drt_check fault_drt $W/fault_drt/5_2_route.log $W/fault_drt/5_route_drc.rpt)
[[ "$o" == "FAIL orfs/fault_drt: detailed-route violations 1, 5_route_drc.rpt entries 1" ]] && pass fault_drt "caught: ${o#*: }" || fail fault_drt "not caught ($o)"

# ---- powered netlist from the final database (6_final.v has no power pins)
ODB=$R/6_final.odb OUT=$B/$TOP.pwr.v openroad -no_init -exit scripts/orfs/pwr_netlist.tcl > $B/pwr.log 2>&1
if [ -s $B/$TOP.pwr.v ] && grep -q '\.VPWR(' $B/$TOP.pwr.v; then pass pwr_netlist
else fail pwr_netlist "no powered netlist from 6_final.odb (build/orfs/test/signoff/pwr.log)"; exit 0; fi

# ---- LVS references: our CDLs, the hs cells used extracted from the kit GDS
t0=$(now); mkdir -p $B/hsref
HSC=$(grep -oE '^ *sky130_fd_sc_hs__\S+' $B/$TOP.pwr.v | sort -u | tr '\n' ' ')
python3 scripts/kit_cell.py $HSGDS $B/hsref/hs_used.gds $HSC > $B/hsref/kit_cell.log 2>&1 && \
  GDS=$B/hsref/hs_used.gds CELLS="$HSC" OUT=$B/hsref/hs_cells.spice scripts/magic.sh block/hs_extract.tcl > $B/hsref/magic.log 2>&1
REFS="$ROOT/build/acmira.cdl $B/hsref/hs_cells.spice"
tick hs_extract $t0

# ---- sign-off of a GDS in folder $1 (Magic drc + extraction, KLayout, LVS against $2)
signoff() {
  local d=$1 ref=$2
  ( cd $d && GDS=$TOP.gds TOP=$TOP OUT=. $ROOT/scripts/magic.sh $ROOT/block/magic_signoff.tcl > magic.log 2>&1 )
  MAG=$(head -1 $d/$TOP.magic_drc.txt 2>/dev/null)
  KLA=$(scripts/klayout_drc.sh $d/$TOP.gds $TOP $d/$TOP.lyrdb)
  if [ -s $d/$TOP.ext.spice ]; then LVS=$(block/lvs.sh $d/$TOP.ext.spice $ref $TOP $d/$TOP.lvs.txt $REFS); LR=$?
  else LVS="no extracted netlist"; LR=2; fi
}
cp $R/6_final.gds $B/$TOP.gds
t0=$(now); signoff $B $B/$TOP.pwr.v; tick signoff $t0
[ "$MAG" = "MAGIC_DRC 0" ] && pass magic_drc "6_final.gds drc(full) 0" || fail magic_drc "${MAG:-no result} $(sed -n 2,4p $B/$TOP.magic_drc.txt 2>/dev/null | tr '\n' ' ')"
[ "$(echo "$KLA" | head -1)" = "KLAYOUT_DRC 0" ] && pass klayout_drc "6_final.gds kit deck 0" || fail klayout_drc "$(echo $KLA)"
[ $LR = 0 ] && pass lvs "$LVS" || fail lvs "$LVS"
echo "magic_drc ${MAG#MAGIC_DRC }" >> $FIG
echo "klayout_drc $(echo "$KLA" | head -1 | awk '{print $2}')" >> $FIG
echo "lvs $(echo "$LVS" | head -1)" >> $FIG

# ---- damaged copies
t0=$(now)
# a met1 sliver (0.10 um) from a pin via to the rail: both DRC engines, LVS (short)
d=$B/fault_sliver; mkdir -p $d
if msg=$(python3 block/damage.py $B/$TOP.gds $TOP $d/$TOP.gds sliver); then
  signoff $d $B/$TOP.pwr.v
  [ -n "$MAG" ] && [ "$MAG" != "MAGIC_DRC 0" ] && pass fault_sliver_magic_drc "caught: $MAG" || fail fault_sliver_magic_drc "not caught (${MAG:-no result}); $msg"
  k=$(echo "$KLA" | head -1); [[ "$k" =~ ^KLAYOUT_DRC\ [1-9] ]] && pass fault_sliver_klayout_drc "caught: $k" || fail fault_sliver_klayout_drc "not caught ($k); $msg"
  [ $LR = 1 ] && pass fault_sliver_lvs "caught" || fail fault_sliver_lvs "not caught (LVS rc=$LR: $LVS); $msg"
else
  fail fault_sliver "not damaged: $msg"
fi
# the powered netlist damaged (two input buffers' nets swapped; one input
# buffer's input left open): LVS of the undamaged layout must fail
for k in swap open; do
  python3 scripts/orfs/damage_netlist.py $B/$TOP.pwr.v $B/ref_$k.v $k > $B/ref_$k.txt 2>&1 \
    || { fail fault_netlist_${k}_lvs "not damaged: $(cat $B/ref_$k.txt)"; continue; }
  mkdir -p $B/fault_$k
  o=$(block/lvs.sh $B/$TOP.ext.spice $B/ref_$k.v $TOP $B/fault_$k/$TOP.lvs.txt $REFS); r=$?
  [ $r = 1 ] && pass fault_netlist_${k}_lvs "caught ($(cat $B/ref_$k.txt))" || fail fault_netlist_${k}_lvs "not caught (LVS rc=$r: $o; $(cat $B/ref_$k.txt))"
done
tick faults $t0

# ---- STA at every corner of ours in lib/, each paired with the closest hs
# Liberty of the platform (same process letter if there is one, then nearest
# temperature, then nearest voltage); setup and hold checked at every corner
t0=$(now)
corner_key() { # tt_025C_1v80 -> "tt 25 1.80"
  echo "$1" | sed -E 's/^([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]+)$/\1 \2\3 \4.\5/; s/ n/ -/'
}
HSLIBS=$(ls $HSP/lib/sky130_fd_sc_hs__*.lib)
pair() {
  local k; k=$(corner_key $1)
  for h in $HSLIBS; do c=$(basename $h .lib); c=${c#sky130_fd_sc_hs__}; echo "$c $(corner_key $c)"; done | \
    awk -v p="${k%% *}" -v t="$(echo $k | awk '{print $2}')" -v v="$(echo $k | awk '{print $3}')" \
      '{d=($2==p?0:1000)+($3>t?$3-t:t-$3)+10*($4>v?$4-v:v-$4); print d, $1}' | sort -n | head -1 | awk '{print $2}'
}
ncorner=0
for lib in ${LIBDIR:-lib}/acmira__*.lib; do
  c=$(basename $lib .lib); c=${c#acmira__}
  [[ "$c" =~ ^[a-z]+_n?[0-9]+C_[0-9]v[0-9]+$ ]] || continue
  ncorner=$((ncorner+1))
  h=$(pair $c)
  LIBS="$HSP/lib/sky130_fd_sc_hs__$h.lib $lib" NETLIST=$R/6_final.v SPEF=$R/6_final.spef SDC=$R/6_final.sdc TOP=$TOP \
    sta -no_init -exit scripts/orfs/sta.tcl > $W/sta_$c.txt 2>&1
  smax=$(grep -oE 'worst slack max -?[0-9.]+' $W/sta_$c.txt | awk '{print $4}')
  smin=$(grep -oE 'worst slack min -?[0-9.]+' $W/sta_$c.txt | awk '{print $4}')
  unc=$(grep -oE 'UNCONSTRAINED_ENDPOINTS [0-9]+' $W/sta_$c.txt | awk '{print $2}')
  ep=$(grep -oE 'ENDPOINTS_CHECKED [0-9]+' $W/sta_$c.txt | awk '{print $2}')
  w=$(grep -ciE 'warning|error' $W/sta_$c.txt); viol=$(grep -c VIOLATED $W/sta_$c.txt)
  echo "sta_${c}_hs_${h}_setup_ns ${smax:-?}" >> $FIG; echo "sta_${c}_hs_${h}_hold_ns ${smin:-?}" >> $FIG
  if [ "$w" = 0 ] && [ "$viol" = 0 ] && [ "$unc" = 0 ] && [ "${ep:-0}" -gt 0 ] && [ -n "$smax" ] && [ -n "$smin" ] \
     && awk -v a="$smax" -v b="$smin" 'BEGIN{exit !(a>=0 && b>=0)}'; then
    pass sta_$c "setup WNS $smax ns, hold $smin ns (hs $h; SPEF; $ep endpoints)"
  else
    fail sta_$c "setup $smax hold $smin ns (hs $h), warnings=$w violated=$viol unconstrained=${unc:-?}/${ep:-?} (build/orfs/test/sta_$c.txt)"
  fi
done
[ $ncorner -gt 0 ] && pass sta_corners "$ncorner corners of ours in lib/" || fail sta_corners "no lib/acmira__<corner>.lib"
# negative: a 3 ns clock uncertainty (more than either slack) at tt must fail setup and hold
LIBS="$HSP/lib/sky130_fd_sc_hs__$(pair tt_025C_1v80).lib lib/acmira__tt_025C_1v80.lib" NETLIST=$R/6_final.v SPEF=$R/6_final.spef \
  SDC=$R/6_final.sdc TOP=$TOP UNCERTAINTY=3.0 sta -no_init -exit scripts/orfs/sta.tcl > $W/sta_fault.txt 2>&1
smax=$(grep -oE 'worst slack max -?[0-9.]+' $W/sta_fault.txt | awk '{print $4}')
smin=$(grep -oE 'worst slack min -?[0-9.]+' $W/sta_fault.txt | awk '{print $4}')
[ -n "$smax" ] && [ -n "$smin" ] && awk -v a="$smax" -v b="$smin" 'BEGIN{exit !(a<0 && b<0)}' \
  && pass fault_sta_uncertainty "caught: setup $smax, hold $smin ns" || fail fault_sta_uncertainty "not caught: setup ${smax:-?} hold ${smin:-?}"
tick sta $t0
