# Acmira cells in OpenROAD-flow-scripts (platform sky130hs).
#
# In a design's config.mk, after PLATFORM:
#     include <acmira checkout>/flow/orfs/acmira.mk
# and build the views first in the checkout (`make`: lef/acmira.lef and lib/ are
# committed, build/acmira.gds is the merged GDS of every cell).
#
# The platform's config.mk is read after the design's and hard-sets the tie,
# minimum-buffer and ABC-driver cells, so those four are `override export`.
# ACMIRA_DONT_USE: every cell synthesis or resizing must never pick (PUF and TRNG
# bits, arbiter cells, header switches, physical cells); they are also marked
# `dont_use : true` in the Liberty.  scripts/dontuse/map_check.py checks this
# list against the cell descriptions.
ACMIRA_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

ACMIRA_DONT_USE := acmira__arblatch_1 acmira__arbsw_1 acmira__arbsw_2 acmira__cspuf_1 \
    acmira__decap_4 acmira__decap_8 acmira__fill_1 acmira__fill_2 acmira__fill_4 acmira__fill_8 \
    acmira__hdrtg_1 acmira__hdrtg_2 acmira__ropuf_1 acmira__srampuf_1 acmira__srampuf_2 acmira__tap_1 acmira__trng_1

export ADDITIONAL_LEFS += $(ACMIRA_HOME)/lef/acmira.lef
export ADDITIONAL_LIBS += $(ACMIRA_HOME)/lib/acmira__tt_025C_1v80.lib
export ADDITIONAL_GDS  += $(ACMIRA_HOME)/build/acmira.gds
export DONT_USE_CELLS  += $(ACMIRA_DONT_USE)

override export TIEHI_CELL_AND_PORT = acmira__tiehi_1 HI
override export TIELO_CELL_AND_PORT = acmira__tielo_1 LO
# the smallest buffer: synthesis's minimum buffer and ABC's input driver
override export MIN_BUF_CELL_AND_PORTS = acmira__buf_1 A X
override export ABC_DRIVER_CELL = acmira__buf_1

# the kit's layer map: without it ORFS's GDS puts the routing on wrong layers
export GDS_LAYER_MAP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
