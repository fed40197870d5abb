# Acmira Liberty characteriser.
#   make -C char test      characterise kit inv_1 (+ nand2_1, merged), compare
#                          with the kit Liberty, lint with OpenSTA + Yosys and
#                          the cycle-energy check, resim negative test; the
#                          same inv_1 run with every transient aborted
#                          (ACMIRA_NGSPICE_DAMAGE=abort) must fail, no Liberty; the
#                          pass-gate mux tests/cases/char/passgate/tgmux2
#                          (groups per sense/case, a negative-energy copy caught);
#                          model subset = whole section.  Prints PASS/FAIL lines; exits
#                          non-zero if any FAIL.
#   make -C char lib       characterise every tests/cases/char/*.desc.tcl cell
#                          (kit netlist) at CORNER/TEMP/VDD and merge into
#                          $(LIBDIR)/acmira__<tag>.lib
# Everything generated goes to $(BUILD) (never committed), except the small
# comparison report char/reports/kit_inv1_compare.md.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   ?= $(ROOT)/build/char
include $(ROOT)/env.mk
KITSPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KITLIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CASES   := $(ROOT)/tests/cases/char
PG      := $(CASES)/passgate
CHAR    := tclsh $(ROOT)/char/characterize.tcl
CORNER  ?= tt
TEMP    ?= 25
VDD     ?= 1.8
LIBDIR  ?= $(BUILD)/lib
INV     := sky130_fd_sc_hd__inv_1
NAND    := sky130_fd_sc_hd__nand2_1
LOG     := $(BUILD)/test.log

export PDK_ROOT

.PHONY: test lib clean

test:
	@mkdir -p $(BUILD)
	@cd $(ROOT) && { \
	  tclsh char/test_units.tcl; \
	  tclsh char/test_models.tcl -spice $(KITSPICE) -cell $(NAND) -desc $(CASES)/$(NAND).desc.tcl \
	     -work $(BUILD)/models; \
	  $(CHAR) -spice $(KITSPICE) -cell $(INV) -desc $(CASES)/$(INV).desc.tcl \
	     -corner tt -temp 25 -vdd 1.8 -out $(BUILD)/kit_inv1.lib -work $(BUILD)/$(INV)_tt \
	     && echo "PASS char_characterize_inv_1" || echo "FAIL char_characterize_inv_1: characterize.tcl failed"; \
	  tclsh char/test_abort.tcl -spice $(KITSPICE) -cell $(INV) -desc $(CASES)/$(INV).desc.tcl \
	     -out $(BUILD)/abort/kit_inv1.lib -work $(BUILD)/abort/$(INV)_tt; \
	  tclsh char/compare_kit.tcl -ours $(BUILD)/kit_inv1.lib -kit $(KITLIB) -cell $(INV) \
	     -report char/reports/kit_inv1_compare.md | grep -E '^(PASS|FAIL)'; \
	  tclsh char/lint_lib.tcl $(BUILD)/kit_inv1.lib $(BUILD)/lint; \
	  tclsh char/test_negative.tcl -lib $(BUILD)/kit_inv1.lib -cell $(INV) -from A -to Y \
	     -spice $(KITSPICE) -desc $(CASES)/$(INV).desc.tcl -work $(BUILD)/negative; \
	  $(CHAR) -spice $(KITSPICE) -cell $(INV) -desc $(CASES)/$(INV).desc.tcl \
	     -out $(BUILD)/frag/$(INV).frag -work $(BUILD)/$(INV)_tt > /dev/null && \
	  $(CHAR) -spice $(KITSPICE) -cell $(NAND) -desc $(CASES)/$(NAND).desc.tcl \
	     -out $(BUILD)/frag/$(NAND).frag -work $(BUILD)/$(NAND)_tt && \
	  $(CHAR) -merge -corner tt -temp 25 -vdd 1.8 -out $(BUILD)/merged/acmira__tt_025C_1v80.lib \
	     $(BUILD)/frag/$(INV).frag $(BUILD)/frag/$(NAND).frag \
	     && echo "PASS char_merge" || echo "FAIL char_merge: characterise/merge failed"; \
	  tclsh char/lint_lib.tcl $(BUILD)/merged/acmira__tt_025C_1v80.lib $(BUILD)/lint; \
	  $(CHAR) -spice $(PG)/tgmux2.sp -cell tgmux2 -desc $(PG)/tgmux2.desc.tcl \
	     -out $(BUILD)/tgmux2.lib -work $(BUILD)/tgmux2_tt \
	     && echo "PASS char_characterize_tgmux2" || echo "FAIL char_characterize_tgmux2: characterize.tcl failed"; \
	  tclsh char/lint_lib.tcl $(BUILD)/tgmux2.lib $(BUILD)/lint; \
	  tclsh char/test_passgate.tcl -lib $(BUILD)/tgmux2.lib -cell tgmux2 -work $(BUILD)/passgate; \
	} 2>&1 | tee $(LOG)
	@echo "char: $$(grep -c '^PASS' $(LOG)) PASS, $$(grep -c '^FAIL' $(LOG)) FAIL"
	@! grep -q '^FAIL' $(LOG)

lib:
	@mkdir -p $(BUILD)/frag_$(CORNER)
	cd $(ROOT) && for d in $(CASES)/*.desc.tcl; do \
	  c=$$(basename $$d .desc.tcl); \
	  $(CHAR) -spice $(KITSPICE) -cell $$c -desc $$d -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) \
	     -out $(BUILD)/frag_$(CORNER)/$$c.frag || exit 1; \
	done; \
	$(CHAR) -merge -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) -libname acmira \
	   -out $(LIBDIR)/acmira__$(CORNER).lib $(BUILD)/frag_$(CORNER)/*.frag

clean:
	rm -rf $(BUILD)
