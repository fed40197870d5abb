# Negative control of the gcd trial: ORFS's gcd with only the Acmira fragment
# (flow/orfs/acmira.mk), the hs inverters, buffers, clock buffers, ties and
# delay cells NOT dont_use.  Its synthesis netlist must fail the cells check
# of tests/cases/orfs/gcd/config.mk's list; run to finish, ORFS's hold repair
# picks sky130_fd_sc_hs__dlygate4sd3_1, whose own layout fails Magic drc(full)
# (README, "Use in ORFS").
ACMIRA_CASE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = acmira_gcd_unbanned
export PLATFORM        = sky130hs
export VERILOG_FILES   = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE        = $(FLOW_HOME)/designs/sky130hs/gcd/constraint.sdc
include $(ACMIRA_CASE)/../../../../flow/orfs/acmira.mk
export ABC_AREA               = 1
export ADDER_MAP_FILE        :=
export CORE_UTILIZATION       = 50
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT        = 100
