# ORFS's own platform design gcd (designs/sky130hs/gcd) with the Acmira fragment:
# ORFS's source and constraints, read from $(FLOW_HOME), its flow settings
# (designs/sky130hs/gcd/config.mk), and the hs inverters, buffers, clock
# buffers, ties and delay cells (all drives) dont_use: the flow has to use ours.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/tests/cases/orfs/gcd/config.mk WORK_HOME=<work dir>
ACMIRA_CASE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = acmira_gcd
export PLATFORM        = sky130hs
export VERILOG_FILES   = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE        = $(FLOW_HOME)/designs/sky130hs/gcd/constraint.sdc
include $(ACMIRA_CASE)/../../../../flow/orfs/acmira.mk
export DONT_USE_CELLS += sky130_fd_sc_hs__inv_* sky130_fd_sc_hs__clkinv_* \
    sky130_fd_sc_hs__buf_* sky130_fd_sc_hs__bufbuf_* sky130_fd_sc_hs__bufinv_* sky130_fd_sc_hs__clkbuf_* \
    sky130_fd_sc_hs__dlygate* sky130_fd_sc_hs__dlymetal* sky130_fd_sc_hs__clkdlyinv* sky130_fd_sc_hs__conb_*
# ORFS's settings of the design
export ABC_AREA               = 1
export ADDER_MAP_FILE        :=
export CORE_UTILIZATION       = 50
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT        = 100
