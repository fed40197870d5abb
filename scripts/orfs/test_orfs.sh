#!/bin/bash
# ORFS trial of the library on one design (issues 16, 23): the design's
# config.mk (including flow/orfs/acmira.mk, the hs inverters, buffers, ties
# and delay cells dont_use) through ORFS's own Makefile, synth to finish, then
# the project's sign-off of the result:
#   flow         ORFS finished, 6_final.{gds,odb,v} written (wall time)
#   cells        acmira cells instanced, no DONT_USE_CELLS master in 6_final.v
#   drt          0 detailed-route violations (5_2_route.log, 5_route_drc.rpt)
#   magic_drc    Magic drc(full) of 6_final.gds (block/magic_signoff.tcl)
#   klayout_drc  the kit's KLayout deck, feol+beol+offgrid (scripts/klayout_drc.sh)
#   lvs          netgen: Magic extraction of 6_final.gds against a powered
#                netlist written from 6_final.odb + our CDLs + hs cells
#                extracted from the kit GDS (block/lvs.sh)
#   sta_<corner> OpenSTA (scripts/orfs/sta.tcl) on a netlist written from
#                6_final.odb (scripts/orfs/sta_netlist.tcl: 6_final.v lacks
#                the antenna diodes the SPEF names) + 6_final.spef +
#                6_final.sdc for every lib/acmira__<corner>.lib, paired with
#                the closest hs Liberty; at every corner hold >= 0 and
#                setup >= 0 (or >= the kit flow's with --setup-ref), every
#                register pin and output constrained, no warning, no
#                slew/capacitance violator; each limit with a damaged copy
#                just past it (a clock uncertainty 0.001 ns over the margin)
# and damaged copies that each check must catch (fault_*): a dont_use cell
# of ours in the netlist; a route log/report with a short; a 0.10 um met1
# sliver to a rail (Magic, KLayout, LVS); a fill_8 replaced by the kit's
# dlygate4sd3_1 (Magic licon.11); the LVS reference with two inputs swapped
# and with one left open; setup and hold uncertainties just past the margins.
# Last: fragment_min_buf (ORFS resolved acmira__buf_1 as minimum buffer and
# ABC driver) and all_checks (every check of the design passed).
#
# usage: test_orfs.sh [--unbanned CONFIG] [--diode-case] [--setup-ref CONFIG] GROUP CONFIG WORK
#   GROUP     prefix of the result lines (orfs for acc8, orfs_gcd for gcd)
#   CONFIG    the design's ORFS config.mk (DESIGN_NAME, DESIGN_NICKNAME read
#             from it through ORFS's Makefile)
#   WORK      work folder (emptied)
#   --unbanned CONFIG  the same design with the hs buffers etc. NOT banned:
#             its ORFS synthesis netlist must fail the cells check
#   --diode-case  the routed result with antenna diodes forced in
#             (repair_antennas with a ratio margin, detailed routing again,
#             OpenRCX): STA on the netlist from sta_netlist.tcl must read the
#             SPEF without a warning, and on the netlist as ORFS writes
#             6_final.v (physical-only masters removed) must warn
#   --setup-ref CONFIG  the setup requirement at each corner is the worst
#             setup slack of this reference flow (the design's own ORFS
#             config, the kit's cells) instead of 0: for a design whose SDC
#             the kit itself does not meet (ORFS's gcd at 1.4 ns)
# env: NUM_CORES (default 2), FLOW_HOME, PDK_ROOT, LIBDIR (corners; default lib)
# Prints "PASS <group>/<check> ..." / "FAIL <group>/<check>: reason"; figures
# in WORK/<design>.figures, step times in WORK/times.txt.
set -u
cd "$(dirname "$0")/../.."
ROOT=$PWD
UNBANNED=""; DIODE=0; SETUPREF=""
while [ $# -gt 0 ]; do
  case $1 in
    --unbanned) UNBANNED=$2; shift 2;;
    --diode-case) DIODE=1; shift;;
    --setup-ref) SETUPREF=$(realpath $2); shift 2;;
    *) break;;
  esac
done
[ $# = 3 ] || { echo "usage: $0 [--unbanned CONFIG] [--diode-case] [--setup-ref CONFIG] GROUP CONFIG WORK" >&2; exit 2; }
G=$1; CFG=$(realpath $2); W=$(realpath -m $3)
# (ORFS_REUSE=1, for work on the checks only: keep WORK/flow and WORK/ref
# from an earlier run and do not run those flows again)
if [ "${ORFS_REUSE:-0}" = 1 ]; then find "$W" -mindepth 1 -maxdepth 1 ! -name flow ! -name ref -exec rm -rf {} + 2>/dev/null
else rm -rf "$W"; fi
mkdir -p "$W"
B=$W/signoff; mkdir -p $B
HSP=$FLOW_HOME/platforms/sky130hs
HSGDS=$HSP/gds/sky130_fd_sc_hs.gds
NUM_CORES=${NUM_CORES:-2}
T=$W/times.txt; : > $T
rel() { case $1 in $FLOW_HOME/*) echo "\$FLOW_HOME/${1#$FLOW_HOME/}";; *) realpath --relative-to=$ROOT "$1";; esac; }
NFAIL=0; NPASS=0
pass() { NPASS=$((NPASS+1)); echo "PASS $G/$1${2:+ $2}"; }
fail() { NFAIL=$((NFAIL+1)); echo "FAIL $G/$1: $2"; }
now() { date +%s.%N; }
tick() { printf '%s %.1f\n' "$1" "$(echo "$(now) - $2" | bc)" >> "$T"; }
orfs() { # orfs CONFIG WORK TARGET...
  local cfg=$1 work=$2; shift 2
  # (ORFS own Makefile is not safe under -j: run it serially, outside the
  # calling make's jobserver)
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 --no-print-directory -f $FLOW_HOME/Makefile DESIGN_CONFIG=$cfg WORK_HOME=$work \
    FLOW_HOME=$FLOW_HOME NUM_CORES=$NUM_CORES "$@"
}
orfs_var() { orfs $1 $W/vars print-$2 2>/dev/null | sed -n "s/^$2: //p"; }

for f in lef/acmira.lef build/acmira.gds build/acmira.cdl lib/acmira__tt_025C_1v80.lib; do
  [ -s $f ] || { fail inputs "missing $f (run make)"; exit 0; }
done
TOP=$(orfs_var $CFG DESIGN_NAME); NICK=$(orfs_var $CFG DESIGN_NICKNAME)
[ -n "$TOP" ] && [ -n "$NICK" ] || { fail inputs "no DESIGN_NAME/DESIGN_NICKNAME from $(rel $CFG)"; exit 0; }
FIG=$W/$TOP.figures; : > $FIG

# ---- the flow, synth to finish
echo "[$G] $TOP synth..finish (NUM_CORES=$NUM_CORES, log $(rel $W)/flow.log)" >&2
t0=$(now)
if [ "${ORFS_REUSE:-0}" = 1 ] && [ -d $W/flow ]; then echo "[$G] ORFS_REUSE=1: the flow of an earlier run" >&2; : > $W/flow.log; rc=0
else orfs $CFG $W/flow finish > $W/flow.log 2>&1; rc=$?; fi
tick orfs_flow $t0
R=$W/flow/results/sky130hs/$NICK/base
L=$W/flow/logs/sky130hs/$NICK/base
REP=$W/flow/reports/sky130hs/$NICK/base
if [ $rc = 0 ] && [ -s $R/6_final.gds ] && [ -s $R/6_final.odb ] && [ -s $R/6_final.v ]; then
  pass flow "ORFS finish in $(tail -1 $T | awk '{print $2}') s (NUM_CORES=$NUM_CORES)"
else
  fail flow "ORFS rc=$rc ($(rel $W)/flow.log: $(grep -m1 -E 'ERROR|Error' $W/flow.log))"; exit 0
fi
echo "orfs_flow_s $(tail -1 $T | awk '{print $2}')" >> $FIG
# area and utilisation as ORFS reports them at finish
a=$(grep -E '^Design area' $L/6_report.log | tail -1)
[ -n "$a" ] && echo "design_area $(echo "$a" | sed -E 's/^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization.*/\1 um2 \2 %/')" >> $FIG

# ---- our cells used, no dont_use cell (the DONT_USE_CELLS ORFS resolved)
DU=$(orfs_var $CFG DONT_USE_CELLS)
python3 scripts/orfs/cells_check.py cells $R/6_final.v "$DU" | sed "s#orfs/#$G/#" > $W/cells.txt
grep -E '^(PASS|FAIL) ' $W/cells.txt
grep -oE '(acmira|sky130_fd_sc_hs)__[a-z0-9_]+=[0-9]+' $W/cells.txt | sort -u | sed 's/^/cells /; s/=/ /' >> $FIG
# negative: a dont_use cell of ours put in place of one of our buffers
sed -E '0,/^ *acmira__(clk)?buf(lp)?_[0-9]+ /s//  acmira__hdrtg_1 /' $R/6_final.v > $W/dontuse_bad.v
o=$(python3 scripts/orfs/cells_check.py fault_dontuse $W/dontuse_bad.v "$DU" | grep -E '^(PASS|FAIL) ')
[[ "$o" == "FAIL orfs/fault_dontuse: "*acmira__hdrtg_1=1* ]] && pass fault_dontuse_cells "caught: $(echo ${o#*: } | cut -c1-80)" \
  || fail fault_dontuse_cells "acmira__hdrtg_1 in the netlist not caught ($o)"
# negative: the same design and fragment with the hs buffers etc. NOT banned,
# through ORFS synthesis: the check with this run's list must report the hs
# cells synthesis picked
if [ -n "$UNBANNED" ]; then
  t0=$(now)
  orfs $(realpath $UNBANNED) $W/unbanned synth > $W/unbanned.log 2>&1
  UV=$W/unbanned/results/sky130hs/$(orfs_var $(realpath $UNBANNED) DESIGN_NICKNAME)/base/1_2_yosys.v
  if [ -s $UV ]; then
    o=$(python3 scripts/orfs/cells_check.py fault_unbanned $UV "$DU" | grep -E '^(PASS|FAIL) ')
    [[ "$o" == "FAIL orfs/fault_unbanned: "*"dont_use cells instanced: sky130_fd_sc_hs__"* ]] \
      && pass fault_unbanned_cells "caught: ${o#*: }" || fail fault_unbanned_cells "hs cells not reported ($o)"
  else
    fail fault_unbanned_cells "ORFS synth of $UNBANNED failed ($(rel $W)/unbanned.log)"
  fi
  tick unbanned_synth $t0
fi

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
[[ "$o" == "FAIL $G/fault_drt: detailed-route violations 1, 5_route_drc.rpt entries 1" ]] && pass fault_drt "caught: ${o#*: }" || fail fault_drt "not caught ($o)"

# ---- powered netlist from the final database (6_final.v has no power pins)
ODB=$R/6_final.odb OUT=$B/$TOP.pwr.v openroad -no_init -exit scripts/orfs/pwr_netlist.tcl > $B/pwr.log 2>&1
if [ -s $B/$TOP.pwr.v ] && grep -q '\.VPWR(' $B/$TOP.pwr.v; then pass pwr_netlist
else fail pwr_netlist "no powered netlist from 6_final.odb ($(rel $B)/pwr.log)"; exit 0; fi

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
# a fill_8 replaced by the kit's sky130_fd_sc_hs__dlygate4sd3_1 (same width;
# the cell ORFS's hold repair picks when the hs delay cells are not banned):
# Magic drc(full) must report its licon.11 errors
d=$B/fault_dlygate; mkdir -p $d
if msg=$(python3 scripts/orfs/kit_cell_swap.py $B/$TOP.gds $TOP $HSGDS sky130_fd_sc_hs__fill_8 sky130_fd_sc_hs__dlygate4sd3_1 $d/$TOP.gds); then
  ( cd $d && GDS=$TOP.gds TOP=$TOP OUT=. $ROOT/scripts/magic.sh $ROOT/block/magic_signoff.tcl > magic.log 2>&1 )
  m=$(head -1 $d/$TOP.magic_drc.txt 2>/dev/null); r=$(grep -m1 'licon.11' $d/$TOP.magic_drc.txt | sed 's/^ *//')
  [[ "$m" =~ ^MAGIC_DRC\ [1-9] ]] && [ -n "$r" ] && pass fault_dlygate_magic_drc "caught: $m, $r ($msg)" \
    || fail fault_dlygate_magic_drc "not caught (${m:-no result}; $msg)"
else
  fail fault_dlygate_magic_drc "not damaged: $msg"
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
# the cells a corner's hs Liberty lacks, from the hs Liberty ORFS ran with
# (the platform's LIB_FILES), as a Liberty of those cells only
# (scripts/orfs/lib_missing.py; only cells without an output are allowed, and
# sta.tcl checks what links to it): the hs tt_100C Liberty has no
# sky130_fd_sc_hs__diode_2, the antenna diode
ORFS_HS=$(basename "$(orfs_var $CFG LIB_FILES | tr ' ' '\n' | grep -m1 '/sky130_fd_sc_hs__')" .lib); ORFS_HS=${ORFS_HS#sky130_fd_sc_hs__}
[ -n "$ORFS_HS" ] && [ -s $HSP/lib/sky130_fd_sc_hs__$ORFS_HS.lib ] || { fail sta_netlist "no hs Liberty in ORFS's LIB_FILES"; exit 0; }
fallback() { # fallback HS_CORNER: prints the file to read last, or nothing
  [ "$1" = "$ORFS_HS" ] && return
  local f=$W/libs/sky130_fd_sc_hs__${ORFS_HS}__missing_in_$1.lib
  mkdir -p $W/libs
  if [ ! -s $f ]; then
    o=$(python3 scripts/orfs/lib_missing.py $HSP/lib/sky130_fd_sc_hs__$1.lib $HSP/lib/sky130_fd_sc_hs__$ORFS_HS.lib $f) \
      || { echo "$o" > $f.error; rm -f $f; }
    echo "$o" > $f.txt
  fi
  [ -s $f ] && [ "$(awk '{print $2}' $f.txt)" != 0 ] && echo $f
}
# the netlist STA reads: written from 6_final.odb with every instance that has
# a Liberty cell (the antenna diodes the SPEF names included)
sta_netlist() { # sta_netlist ODB OUT LOG
  ODB=$1 OUT=$2 LIBS="$HSP/lib/sky130_fd_sc_hs__$ORFS_HS.lib $ROOT/lib/acmira__tt_025C_1v80.lib" \
    openroad -no_init -exit scripts/orfs/sta_netlist.tcl > $3 2>&1 && [ -s $2 ]
}
if sta_netlist $R/6_final.odb $W/$TOP.sta.v $W/sta_netlist.log; then
  pass sta_netlist "$(grep -m1 '^STA_NETLIST' $W/sta_netlist.log | cut -d' ' -f2-)"
else
  fail sta_netlist "no STA netlist from 6_final.odb: $(grep -m1 -E 'STA_NETLIST|Error' $W/sta_netlist.log)"; exit 0
fi
field() { sed -n "s/^$1 //p" $2 | head -1; }
# sta_run NAME LIBS NETLIST SPEF SDC [VAR=value...]: sets SMAX SMIN UNC EP NW NL PAR
sta_run() {
  local n=$1 libs=$2 net=$3 spef=$4 sdc=$5; shift 5
  env "$@" LIBS="$libs" NETLIST=$net SPEF=$spef SDC=$sdc TOP=$TOP \
    sta -no_init -exit scripts/orfs/sta.tcl > $W/$n.txt 2>&1
  SMAX=$(grep -oE 'worst slack max -?[0-9.]+' $W/$n.txt | awk '{print $4}')
  SMIN=$(grep -oE 'worst slack min -?[0-9.]+' $W/$n.txt | awk '{print $4}')
  UNC=$(field UNCONSTRAINED_ENDPOINTS $W/$n.txt | awk '{print $1}')
  EP=$(field ENDPOINTS_CHECKED $W/$n.txt)
  NW=$(grep -ciE 'warning|error' $W/$n.txt)
  NL=$(sed -n '/^LIMIT_VIOLATORS_BEGIN/,/^LIMIT_VIOLATORS_END/p' $W/$n.txt | grep -c VIOLATED)
  PAR=$(field PARASITICS $W/$n.txt | awk '{print $1}')
  FBC=$(field FALLBACK_CELLS $W/$n.txt)
}
ge() { awk -v a="$1" -v b="$2" 'BEGIN{exit !(a != "" && b != "" && a+0 >= b+0)}'; }
# the setup requirement at a corner: worst setup slack >= 0 (the SDC met), or
# with --setup-ref: >= the worst setup slack of the reference flow (the
# design's own ORFS config with the kit's cells) at the same corner
if [ -n "$SETUPREF" ]; then
  t0=$(now)
  echo "[$G] reference: $(rel $SETUPREF) synth..finish (log $(rel $W)/ref.log)" >&2
  if [ "${ORFS_REUSE:-0}" = 1 ] && [ -d $W/ref ]; then rc=0; else orfs $SETUPREF $W/ref finish > $W/ref.log 2>&1; rc=$?; fi
  RNICK=$(orfs_var $SETUPREF DESIGN_NICKNAME); RR=$W/ref/results/sky130hs/$RNICK/base
  if [ $rc = 0 ] && [ -s $RR/6_final.odb ] && [ -s $RR/6_final.spef ] && \
     ODB=$RR/6_final.odb OUT=$W/ref.sta.v LIBS="$HSP/lib/sky130_fd_sc_hs__$ORFS_HS.lib" \
       openroad -no_init -exit scripts/orfs/sta_netlist.tcl > $W/ref_sta_netlist.log 2>&1 && [ -s $W/ref.sta.v ]; then
    o=$(python3 scripts/orfs/cells_check.py ref $RR/6_final.v "" | grep -oE 'acmira__[a-z0-9_]+=[0-9]+' | tr '\n' ' ')
    [ -z "$o" ] && pass setup_ref_flow "$(rel $SETUPREF) finished in $(echo "$(now) - $t0" | bc | cut -d. -f1) s, kit cells only" \
      || fail setup_ref_flow "the reference flow instanced acmira cells: $o"
  else
    fail setup_ref_flow "ORFS rc=$rc on $(rel $SETUPREF) ($(rel $W)/ref.log)"; SETUPREF=none
  fi
  tick setup_ref_flow $t0
  t0=$(now)
fi
setup_req() { # setup_req CORNER HS: sets SREQ and SWHAT
  if [ -z "$SETUPREF" ]; then SREQ=0; SWHAT="0"; return; fi
  if [ "$SETUPREF" = none ]; then SREQ=""; SWHAT="reference flow failed"; return; fi
  local smax=$SMAX smin=$SMIN unc=$UNC ep=$EP nw=$NW nl=$NL par=$PAR
  sta_run ref_sta_$1 "$HSP/lib/sky130_fd_sc_hs__$2.lib" $W/ref.sta.v $RR/6_final.spef $RR/6_final.sdc FALLBACK_LIBS=$(fallback $2)
  SREQ=$SMAX; SWHAT="kit flow $SMAX (hs $2, $NW warnings)"
  [ "$NW" = 0 ] || SREQ=""
  echo "ref_sta_$1_hs_$2_setup_ns ${SMAX:-?}" >> $FIG; echo "ref_sta_$1_hs_$2_hold_ns ${SMIN:-?}" >> $FIG
  SMAX=$smax SMIN=$smin UNC=$unc EP=$ep NW=$nw NL=$nl PAR=$par
}
# sta_verdict: "" when the run in SMAX.. meets setup (>= SREQ), hold (>= 0),
# every endpoint constrained, no warning, no slew/cap violator, SPEF read;
# else the reasons
sta_verdict() {
  local r=""
  ge "$SMAX" "$SREQ" || r="$r setup ${SMAX:-?} < ${SREQ:-?};"
  ge "$SMIN" 0 || r="$r hold ${SMIN:-?} < 0;"
  [ "$UNC" = 0 ] && [ "${EP:-0}" -gt 0 ] || r="$r unconstrained ${UNC:-?}/${EP:-?};"
  [ "$NW" = 0 ] || r="$r warnings $NW;"
  [ "$NL" = 0 ] || r="$r slew/cap violators $NL;"
  [ "$PAR" = spef ] || r="$r parasitics ${PAR:-?};"
  echo "$r"
}
ncorner=0
for lib in ${LIBDIR:-lib}/acmira__*.lib; do
  c=$(basename $lib .lib); c=${c#acmira__}
  [[ "$c" =~ ^[a-z]+_n?[0-9]+C_[0-9]v[0-9]+$ ]] || continue
  ncorner=$((ncorner+1))
  h=$(pair $c); LIBS_C="$HSP/lib/sky130_fd_sc_hs__$h.lib $lib"; FB=$(fallback $h)
  sta_run sta_$c "$LIBS_C" $W/$TOP.sta.v $R/6_final.spef $R/6_final.sdc FALLBACK_LIBS=$FB
  setup_req $c $h
  echo "sta_${c}_hs_${h}_setup_ns ${SMAX:-?}" >> $FIG; echo "sta_${c}_hs_${h}_hold_ns ${SMIN:-?}" >> $FIG
  v=$(sta_verdict)
  if [ -z "$v" ]; then
    pass sta_$c "setup WNS $SMAX ns (required >= $SWHAT), hold $SMIN ns (hs $h; SPEF; $EP endpoints)"
  else
    fail sta_$c "$v hs $h ($(rel $W)/sta_$c.txt)"; continue
  fi
  # damaged copies just past each limit: a setup (hold) clock uncertainty
  # 0.001 ns larger than the setup margin (the hold slack) must fail setup (hold)
  s0=$SMAX h0=$SMIN
  us=$(awk -v a=$s0 -v b=$SREQ 'BEGIN{printf "%.4f", a-b+0.001}')
  sta_run sta_fault_setup_$c "$LIBS_C" $W/$TOP.sta.v $R/6_final.spef $R/6_final.sdc FALLBACK_LIBS=$FB UNCERTAINTY_SETUP=$us
  v=$(sta_verdict)
  [[ "$v" == *"setup $SMAX < $SREQ;"* ]] && pass fault_sta_setup_$c "caught: setup uncertainty $us ns, setup $SMAX < $SREQ" \
    || fail fault_sta_setup_$c "setup uncertainty $us ns not caught (setup $SMAX, verdict '$v')"
  uh=$(awk -v a=$h0 'BEGIN{printf "%.4f", a+0.001}')
  sta_run sta_fault_hold_$c "$LIBS_C" $W/$TOP.sta.v $R/6_final.spef $R/6_final.sdc FALLBACK_LIBS=$FB UNCERTAINTY_HOLD=$uh
  v=$(sta_verdict)
  [[ "$v" == *"hold $SMIN < 0;"* ]] && pass fault_sta_hold_$c "caught: hold uncertainty $uh ns, hold $SMIN < 0" \
    || fail fault_sta_hold_$c "hold uncertainty $uh ns not caught (hold $SMIN, verdict '$v')"
done
[ $ncorner -gt 0 ] && pass sta_corners "$ncorner corners of ours in lib/" || fail sta_corners "no lib/acmira__<corner>.lib"
tick sta $t0

# ---- antenna diodes in the SPEF: the routed result with diodes forced in,
# STA at every corner on the netlist from sta_netlist.tcl (0 warnings), and
# at the first corner on a netlist written as ORFS writes 6_final.v (warns)
if [ $DIODE = 1 ]; then
  t0=$(now); d=$W/diode; mkdir -p $d
  ODB=$R/5_2_route.odb OUT=$d/diode.odb SPEFOUT=$d/diode.spef V=$d/orfs_style.v RCX=$HSP/rcx_patterns.rules NUM_CORES=$NUM_CORES \
    LIBS="$HSP/lib/sky130_fd_sc_hs__$ORFS_HS.lib $ROOT/lib/acmira__tt_025C_1v80.lib" \
    openroad -no_init -exit scripts/orfs/diode_case.tcl > $d/diode_case.log 2>&1
  nd=$(sed -n 's/^DIODE_CASE diodes //p' $d/diode_case.log | awk '{print $1}')
  nspef=$(grep -cE '^\*I \S+:DIODE ' $d/diode.spef 2>/dev/null)
  if [ "${nd:-0}" -gt 0 ] && [ "${nspef:-0}" -gt 0 ] && sta_netlist $d/diode.odb $d/sta.v $d/sta_netlist.log; then
    nv=$(grep -cE '^ *sky130_fd_sc_hs__diode_2 ' $d/sta.v); bad=""; ok=""; first=""; nofb=""
    for lib in ${LIBDIR:-lib}/acmira__*.lib; do
      c=$(basename $lib .lib); c=${c#acmira__}
      [[ "$c" =~ ^[a-z]+_n?[0-9]+C_[0-9]v[0-9]+$ ]] || continue
      h=$(pair $c); [ -n "$first" ] || first="$HSP/lib/sky130_fd_sc_hs__$h.lib $lib|$(fallback $h)"
      [ -n "$nofb" ] || [ -z "$(fallback $h)" ] || nofb="$c|$HSP/lib/sky130_fd_sc_hs__$h.lib $lib"
      sta_run diode/sta_$c "$HSP/lib/sky130_fd_sc_hs__$h.lib $lib" $d/sta.v $d/diode.spef $R/6_final.sdc FALLBACK_LIBS=$(fallback $h)
      fbn=$(echo "$FBC" | awk '{print $1}'); fbc=$(echo "$FBC" | cut -d' ' -f2- | sed 's#[^ ]*/##g')
      if [ "$NW" = 0 ] && [ "$UNC" = 0 ] && [ "$PAR" = spef ]; then ok="$ok $c$([ "${fbn:-0}" -gt 0 ] && echo " ($fbc from hs $ORFS_HS)")"
      else bad="$bad $c: warnings=$NW unconstrained=$UNC;"; fi
    done
    [ -z "$bad" ] && [ -n "$ok" ] && [ "$nv" = "$nd" ] \
      && pass sta_antenna_diodes "$nd diodes ($nspef SPEF pin entries, $nv in the STA netlist): the SPEF read with 0 warnings at$ok" \
      || fail sta_antenna_diodes "$nd diodes, $nv in the STA netlist:$bad ($(rel $d))"
    # a corner whose hs Liberty lacks the diode, read without its missing cells
    if [ -n "$nofb" ]; then
      sta_run diode/sta_no_fallback "${nofb#*|}" $d/sta.v $d/diode.spef $R/6_final.sdc
      w3=$(grep -m1 'module sky130_fd_sc_hs__diode_2 not found' $W/diode/sta_no_fallback.txt)
      w3=${w3//$ROOT\//}
      [ -n "$w3" ] && pass fault_sta_no_fallback "caught at ${nofb%%|*}: ${w3#*: }" \
        || fail fault_sta_no_fallback "the diode read at ${nofb%%|*} without its Liberty gave no warning ($(rel $d)/sta_no_fallback.txt)"
    fi
    sta_run diode/sta_orfs_v "${first%|*}" $d/orfs_style.v $d/diode.spef $R/6_final.sdc FALLBACK_LIBS=${first#*|}
    w2=$(grep -c 'Warning.*not found' $W/diode/sta_orfs_v.txt)
    [ "$w2" -gt 0 ] && pass fault_sta_orfs_netlist "caught: 6_final.v-style netlist (diodes removed) gives $w2 SPEF warnings" \
      || fail fault_sta_orfs_netlist "the netlist without the diodes read the SPEF without a warning ($(rel $d)/sta_orfs_v.txt)"
  else
    fail sta_antenna_diodes "no diode case: diodes=${nd:-?}, SPEF diode pins=${nspef:-?} ($(rel $d)/diode_case.log)"
  fi
  tick diode_case $t0
fi

# ---- summary lines (reports/targets.tsv reads them)
MB=$(orfs_var $CFG MIN_BUF_CELL_AND_PORTS); AD=$(orfs_var $CFG ABC_DRIVER_CELL)
[ "$(echo $MB)" = "acmira__buf_1 A X" ] && [ "$AD" = acmira__buf_1 ] \
  && pass fragment_min_buf "1 design finished with MIN_BUF_CELL_AND_PORTS '$MB' and ABC_DRIVER_CELL $AD (as ORFS resolved them)" \
  || fail fragment_min_buf "MIN_BUF_CELL_AND_PORTS '$MB', ABC_DRIVER_CELL '$AD' (want acmira__buf_1)"
if [ $NFAIL = 0 ]; then
  pass all_checks "1 design ($TOP): every one of the $NPASS checks above passed"
else
  fail all_checks "$NFAIL of $((NPASS+NFAIL)) checks of $TOP failed"
fi
