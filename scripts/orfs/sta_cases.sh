#!/bin/bash
# Unit cases of scripts/orfs/sta.tcl's endpoint list (tests/cases/orfs/sta):
# the endpoints are the registers' data and asynchronous pins (OpenSTA's
# all_registers) and the outputs, not every pin named D.
#   sta_endpoints        endpoints.v + endpoints.sdc: exactly f1/D f2/D f2/DE
#                        f3/D f4/D f4/RESET_B q r, none unconstrained, no
#                        warning (the nand4's input g1/D is no endpoint; the
#                        enable flop's DE and the reset pin are)
#   fault_sta_unconstrained  unconstrained.sdc (input x without a delay):
#                        f3/D and only f3/D reported unconstrained
#   fault_sta_fallback_output  our Liberty given only as FALLBACK_LIBS (the
#                        corner's missing cells): acmira__buf_2, a cell with an
#                        output, must not be timed from there (an error)
# env: FLOW_HOME.  Prints "PASS orfs/<case> ..." / "FAIL orfs/<case>: reason".
set -u
cd "$(dirname "$0")/../.."
C=tests/cases/orfs/sta
W=build/orfs/sta_cases; mkdir -p $W
LIBS="$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib lib/acmira__tt_025C_1v80.lib"
run() { # run SDC OUT
  LIBS="$LIBS" NETLIST=$C/endpoints.v SPEF= SDC=$C/$1 TOP=sta_ends sta -no_init -exit scripts/orfs/sta.tcl > $2 2>&1
}
field() { sed -n "s/^$1 //p" $2 | head -1; }
want="f1/D f2/D f2/DE f3/D f4/D f4/RESET_B q r"
run endpoints.sdc $W/endpoints.txt
got=$(field ENDPOINT_LIST $W/endpoints.txt); unc=$(field UNCONSTRAINED_ENDPOINTS $W/endpoints.txt)
w=$(grep -ciE 'warning|error' $W/endpoints.txt)
if [ "$got" = "$want" ] && [ "$(echo $unc)" = 0 ] && [ "$w" = 0 ]; then
  echo "PASS orfs/sta_endpoints $got (g1/D of the nand4 not among them), 0 unconstrained"
else
  echo "FAIL orfs/sta_endpoints: endpoints '$got' (want '$want'), unconstrained '$unc', warnings $w ($W/endpoints.txt)"
fi
run unconstrained.sdc $W/unconstrained.txt
got=$(field ENDPOINT_LIST $W/unconstrained.txt); unc=$(field UNCONSTRAINED_ENDPOINTS $W/unconstrained.txt)
[ "$got" = "$want" ] && [ "$(echo $unc)" = "1 f3/D" ] && echo "PASS orfs/fault_sta_unconstrained caught: f3/D unconstrained" \
  || echo "FAIL orfs/fault_sta_unconstrained: want '1 f3/D' unconstrained, got '$unc' (endpoints '$got')"
LIBS="$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib" FALLBACK_LIBS=lib/acmira__tt_025C_1v80.lib NETLIST=$C/endpoints.v SPEF= \
  SDC=$C/endpoints.sdc TOP=sta_ends sta -no_init -exit scripts/orfs/sta.tcl > $W/fallback.txt 2>&1
e=$(grep -m1 '^Error: .*fallback Liberty cell acmira__tt_025C_1v80/acmira__buf_2, which has output pins X' $W/fallback.txt)
[ -n "$e" ] && echo "PASS orfs/fault_sta_fallback_output caught: ${e#Error: }" \
  || echo "FAIL orfs/fault_sta_fallback_output: a fallback cell with an output not reported ($W/fallback.txt)"
