# acmira_sqrt schematic-level tests.
#   make test                      tt 25 C DC test + gain control (asserts, < 2 min)
#   make test NETLIST=extracted.spice   same test on another netlist (subckt acmira_sqrt, same pins)
#   make report                    corners + mismatch MC -> results.md, build/sqrt/sqrt_dc.png
#   make bound                     single-device derivation of the error bound (DESIGN.md)
HERE    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO    := $(abspath $(HERE)/../..)
NETLIST ?= $(HERE)/sqrt_loop.cdl
BUILD   ?= $(REPO)/build/sqrt
SEEDS   ?= 64
TB      := $(REPO)/tests/cases/sqrt/sqrt_dc.py
PY      ?= python3

.PHONY: test report bound clean

test:
	$(PY) $(TB) test --netlist $(abspath $(NETLIST)) --build $(BUILD)

report:
	$(PY) $(TB) report --netlist $(abspath $(NETLIST)) --build $(BUILD) --seeds $(SEEDS) --results $(HERE)/results.md

bound:
	$(PY) $(REPO)/tests/cases/sqrt/bound_estimate.py

clean:
	rm -rf $(BUILD)
