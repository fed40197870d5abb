# Acmira SKY130 standard-cell library.
#   make        build every view that the library has (GDS into build/)
#   make test   run the whole test suite, level by level; ends "N passed, N failed"
SHELL := scripts/stage_shell.sh
# stage of each rule for the timing table (scripts/stage_shell.sh)
export STAGE
build/cells/%.gds: STAGE = build
build/cells/%.result build/pex.result build/determinism.result: STAGE = drc_lvs
build/gen/%.result build/gen/%.gds: STAGE = generators
build/faults/%.result build/figures.result build/badcell.result build/bad/bad.result build/invariants.result: STAGE = faults
build/char.result build/views.result: STAGE = characterisation
build/sqrt.result build/sqrt_layout.result: STAGE = sqrt_loop
build/array.result: STAGE = array
build/lefcheck.result build/area.result build/dontuse.result: STAGE = lef_views
build/block.result build/macro.result build/macro/pnr.result build/macro/offset.txt build/orfs.result: STAGE = pnr_blocks
build/arb.result build/store/%.result build/stability.result build/permute.result: STAGE = puf_benches
build/entropy.result build/keys.result build/attack.result: STAGE = security
build/targets.result: STAGE = faults
build/noise.result build/noise/coverage.result build/noise/benches.result: STAGE = puf_benches
include env.mk
JOBS ?= $(shell nproc)
# the device-noise model (issue 24): every result that runs a bench which can run
# noisy (scripts/noise/benchnoise.py) depends on it
NOISE_SRCS := $(filter-out %/__pycache__,$(wildcard scripts/noise/*))
MAKEFLAGS += --no-print-directory

KIT := tech/acmira.tcl gen/acmira_gen.tcl
HARNESS := scripts/check_case.sh scripts/magic_case.tcl scripts/magic.sh scripts/klayout_drc.sh scripts/lvs.sh

# ---- level 1: generators (vias, FETs, taps/rings, matched structures)
GEN_CASES := $(wildcard tests/cases/gen/*.case)
GEN_RES   := $(GEN_CASES:tests/cases/gen/%.case=build/gen/%.result)
# damaged copies: every check must be able to fail
FAULT_GEN := nfet_01v8_min_nf1 pfet_01v8_min_nf2 matched_nfet_01v8_nf4_dummies cc_nfet_01v8_nf4
FAULT_CON := via_single_met2 via_redundant_2x2 tap_ptap_h ring_ntap_met1
FAULT_RES := $(foreach c,$(FAULT_GEN),build/faults/$(c)_poly_space.result build/faults/$(c)_contact_removed.result) \
             $(foreach c,$(FAULT_CON),build/faults/$(c)_contact_removed.result)

# ---- level 2: row cells
CELLS    := $(notdir $(wildcard cells/acmira__*))
CELL_GDS := $(foreach c,$(CELLS),build/cells/$(c)/$(c).gds)
CELL_RES := $(CELLS:%=build/cells/%.result)
CELLKIT  := $(KIT) $(wildcard gen/acmira_cell*.tcl) scripts/build_cell.tcl scripts/signoff/recipe.tcl scripts/signoff/pex_assemble.py scripts/signoff/spicecaps.py scripts/signoff/pex_canon.py

# ---- `make` (the default): every view of the library, built into build/ only
# (cell GDS and LEF, merged GDS, merged LEF, Liberty, Verilog, datasheets,
# merged CDL); no check runs and no tracked file is written.  The committed
# copies (lef/acmira.lef, lib/, cells/*/{*.v,datasheet.md,layout.svg},
# verilog/acmira.v, reports/area.md, reports/faults.md) are compared with the
# regenerated ones in `make test` and written only by `make views`,
# `make lef/acmira.lef`, `make reports/area.md`, `make reports/faults.md`.
.PHONY: all test clean
all: $(CELL_GDS) build/acmira.gds build/acmira.cdl build/lef/acmira.lef build/lib/built.stamp \
     build/verilog/built.stamp build/datasheets/built.stamp
	@echo "make: every view built into build/ (cells/, acmira.gds, acmira.cdl, lef/, lib/, verilog/, datasheets/)"

# merged LEF: Magic's per-cell LEFs with VPB/VNB as met1 squares (what
# lef/acmira.lef is; build/lefcheck.result checks the two are equal)
build/lef/acmira.lef: $(CELL_GDS) scripts/lefcheck/lef_fix.py scripts/lefcheck/lef_merge.py scripts/lefcheck/lefcommon.py tech/acmira.tcl
	@mkdir -p build/lef; echo "[views] LEF"
	@for c in $(CELLS); do python3 scripts/lefcheck/lef_fix.py build/cells/$$c/$$c.lef build/lef/$$c.lef | grep '^FAIL' >&2; done; \
	 python3 scripts/lefcheck/lef_merge.py $@ $(CELLS:%=build/lef/%.lef) | grep '^FAIL' >&2; test -s $@
# Liberty at the library's corners (ngspice on the extracted cells; minutes)
build/lib/built.stamp: $(CELL_GDS) $(wildcard cells/*/*.desc.tcl) $(wildcard char/*.tcl) scripts/views/build_libs.sh py/acmira/sim.py
	@mkdir -p build/lib; echo "[views] Liberty (build/lib, log build/lib/build_libs.log)"
	@JOBS=$(JOBS) scripts/views/build_libs.sh build/lib > build/lib/build_libs.log 2>&1 \
	   || { grep -m3 ERROR build/lib/build_libs.log; exit 1; }; tail -1 build/lib/build_libs.log; touch $@
# Verilog models from the Liberty just built
build/verilog/built.stamp: build/lib/built.stamp scripts/views/gen_verilog.tcl
	@rm -rf build/verilog; mkdir -p build/verilog; echo "[views] Verilog"
	@tclsh scripts/views/gen_verilog.tcl -typ build/lib/acmira__tt_025C_1v80.lib -max build/lib/acmira__ss_100C_1v80.lib \
	    -out build/verilog > build/verilog.log 2>&1 || { grep -v NOTE build/verilog.log | head -3; exit 1; }; touch $@
# datasheets (with layout.svg) from that Liberty and the kit reference cells
build/datasheets/built.stamp: build/lib/built.stamp $(wildcard cells/*/figures.tsv) $(wildcard cells/*/stability.tsv) \
                              scripts/views/gen_datasheets.tcl scripts/views/layout_svg.py scripts/views/kit_pex.tcl scripts/figures.py
	@rm -rf build/datasheets build/views/kit_pex; mkdir -p build/views; echo "[views] datasheets"
	@kits=$$(awk '/^ *kit_ref / {print $$2}' cells/acmira__*/acmira__*.desc.tcl | sort -u | tr '\n' ' '); \
	 KITGDS=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds CELLS="$$kits" OUT=build/views/kit_pex \
	    scripts/magic.sh scripts/views/kit_pex.tcl > build/views/kit_pex.log 2>&1; \
	 tclsh scripts/views/gen_datasheets.tcl -out build/datasheets -lib build/lib/acmira__tt_025C_1v80.lib \
	    -ss build/lib/acmira__ss_100C_1v80.lib -kitpex build/views/kit_pex -work build/views/ds > build/views/datasheets.log 2>&1 \
	   || { grep -m3 -iE 'error|missing' build/views/datasheets.log; exit 1; }; touch $@

build/kit/hs_cells.gds: scripts/kit_cell.py
	@mkdir -p build/kit
	@python3 scripts/kit_cell.py $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds $@ \
	    sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__nand2_1

build/cells/%.gds: $(CELLKIT)
	@c=$$(basename $(@D)); echo "[cell] build $$c"; mkdir -p $(@D); \
	 CELL=$$c OUT=$(@D) scripts/magic.sh scripts/build_cell.tcl > $(@D)/build.txt 2>&1 \
	   || { echo "FAIL cells/$$c build: $$(grep -m1 ERROR $(@D)/build.txt)"; rm -f $@; }
.SECONDEXPANSION:
$(CELL_GDS): cells/$$(notdir $$(@D))/$$(notdir $$(@D)).tcl

build/cells/%.result: build/cells/$$*/$$*.gds build/cells/acmira__tap_1/acmira__tap_1.gds cells/$$*/$$*.cdl build/kit/hs_cells.gds scripts/check_cell.sh scripts/cell_ctx.tcl scripts/signoff/blind_drc.py
	@echo "[cell] check $*"
	@scripts/check_cell.sh $* > $@.tmp; mv $@.tmp $@; cat $@

build/gen/%.gds build/gen/%.result: tests/cases/gen/%.case $(KIT) $(HARNESS)
	@mkdir -p build/gen; echo "[gen] $*"
	@scripts/check_case.sh $< build/gen > build/gen/$*.result.tmp; mv build/gen/$*.result.tmp build/gen/$*.result; cat build/gen/$*.result

build/faults/%_poly_space.result: tests/cases/gen/%.case $(KIT) $(HARNESS)
	@mkdir -p build/faults; echo "[fault] $* poly_space"
	@scripts/check_case.sh $< build/faults poly_space | sed 's#^\(PASS\|FAIL\) gen/#\1 faults/#' > $@; cat $@

build/faults/%_contact_removed.result: tests/cases/gen/%.case $(KIT) $(HARNESS)
	@mkdir -p build/faults; echo "[fault] $* contact_removed"
	@scripts/check_case.sh $< build/faults contact_removed | sed 's#^\(PASS\|FAIL\) gen/#\1 faults/#' > $@; cat $@

build/bad/bad.result: $(wildcard tests/cases/bad/*.case) $(KIT) scripts/bad_cases.tcl
	@mkdir -p build/bad; echo "[bad] refused parameter lists"
	@tclsh scripts/bad_cases.tcl $(wildcard tests/cases/bad/*.case) > $@; cat $@

INV_SRCS := $(shell find block scripts char macro analog \( -name '*.tcl' -o -name '*.py' -o -name '*.sh' \) 2>/dev/null)
build/invariants.result: $(KIT) scripts/check_invariants.sh $(wildcard cells/*/*.tcl) $(wildcard gen/*.tcl) $(INV_SRCS)
	@mkdir -p build; scripts/check_invariants.sh > $@
	@printf 'set h 3.33 ;# a row height typed in a source\n' > build/invariant_probe.tcl; \
	 SRCS=build/invariant_probe.tcl SRCS_ROW= scripts/check_invariants.sh | grep -q "^FAIL invariants/row.height" \
	   && echo "PASS faults/invariant_probe caught: a repeated row height is reported" >> $@ \
	   || echo "FAIL faults/invariant_probe: a repeated row height was not reported" >> $@
	@printf 'set ctxfet [list type nfet_01v8 w 0.42 l [acmira::tech::get device lmin]]\n' > build/invariant_probe_dev.tcl; \
	 SRCS=build/invariant_probe_dev.tcl SRCS_ROW= scripts/check_invariants.sh | grep -q "^FAIL invariants/device.wmin" \
	   && echo "PASS faults/invariant_probe_device caught: a device minimum typed in a Tcl script is reported" >> $@ \
	   || echo "FAIL faults/invariant_probe_device: a device minimum typed in a Tcl script was not reported" >> $@
	@printf 'SITE = 0.48  # a site width typed in a Python script\n' > build/invariant_probe.py; \
	 SRCS= SRCS_ROW=build/invariant_probe.py scripts/check_invariants.sh | grep -q "^FAIL invariants/row.site_w" \
	   && echo "PASS faults/invariant_probe_python caught: a site width typed in a Python script is reported" >> $@ \
	   || echo "FAIL faults/invariant_probe_python: a site width typed in a Python script was not reported" >> $@; cat $@

# ---- extraction: every net's capacitance as Magic's C-only extraction (issue 15)
build/pex.result: $(CELL_GDS) $(wildcard scripts/signoff/*) scripts/views/kit_pex.tcl
	@mkdir -p build/pex; echo "[pex] per-net capacitance against C-only extraction"
	@scripts/signoff/test_pex.sh $(CELLS) > $@.tmp 2>&1; grep -E '^(PASS|FAIL) ' $@.tmp > $@; cat $@

# ---- determinism (issue 22): three cells built twice in folders of different
# path length, every output byte for byte; the canonical form of the extraction
# (scripts/signoff/pex_canon.py) on seeded rewrites and damaged copies
DET_CELLS := acmira__srampuf_1 acmira__arblatch_1 acmira__trng_1
build/determinism.result: $(CELLKIT) scripts/signoff/pex_canon.py scripts/signoff/canon_check.py scripts/signoff/test_determinism.sh \
                          $(wildcard tests/cases/determinism/*) $(foreach c,$(DET_CELLS),cells/$(c)/$(c).tcl)
	@mkdir -p build; echo "[determinism] $(DET_CELLS) built twice, compared byte for byte; canonical form"
	@scripts/signoff/test_determinism.sh $(DET_CELLS) > $@.tmp 2>&1; grep -E '^(PASS|FAIL) ' $@.tmp > $@ || echo "FAIL determinism/run: no results ($@.tmp)" > $@; cat $@

# cross-check of the extraction against KLayout-PEX 2.5D (not in make test:
# needs Python 3.12 and a venv from PyPI, scripts/signoff/requirements-kpex.txt)
PYTHON312 ?= $(firstword $(wildcard $(HOME)/.pyenv/versions/3.12*/bin/python) python3.12)
build/kpex/bin/kpex: scripts/signoff/requirements-kpex.txt
	@$(PYTHON312) -m venv build/kpex && build/kpex/bin/pip install -q -r $<
.PHONY: pex-crosscheck
pex-crosscheck: build/kpex/bin/kpex $(CELL_GDS)
	@KPEX=build/kpex/bin/kpex python3 scripts/signoff/pex_crosscheck.py

# ---- matched structures: the square-root translinear loop (schematic DC test)
build/sqrt.result: $(wildcard analog/sqrt/*) $(wildcard tests/cases/sqrt/*)
	@mkdir -p build; echo "[sqrt] DC test"
	@$(MAKE) -C analog/sqrt test 2>&1 | grep -E '^(PASS|FAIL) ' | sed -E 's#^(PASS|FAIL) #\1 sqrt/#' > $@; cat $@

build/sqrt_layout.result: $(wildcard analog/sqrt/layout/*) $(wildcard scripts/signoff/*) gen/acmira_dnw.tcl $(KIT) $(wildcard tests/cases/sqrt/*)
	@mkdir -p build; echo "[sqrt] layout: DRC, LVS, DC test on the extracted netlist"
	@$(MAKE) -C analog/sqrt/layout test 2>&1 | grep -E '^(PASS|FAIL) ' > $@; cat $@

# ---- characteriser (kit inv_1 against the kit Liberty, lint, halved-delay catch)
build/char.result: $(wildcard char/*.tcl) char/Makefile py/acmira/sim.py $(wildcard tests/cases/char/*) $(wildcard tests/cases/char/passgate/*)
	@mkdir -p build; echo "[char] characteriser"
	@$(MAKE) -C char test 2>&1 | grep -E '^(PASS|FAIL) ' | sed -E 's#^(PASS|FAIL) #\1 char/#' > $@; cat $@

# ---- level 3: arrays and views
# abutment array: every cell beside every other, N and FS rows, hs cells mixed in
build/array.result: $(CELL_GDS) build/kit/hs_cells.gds scripts/array.tcl scripts/signoff/blind_drc.py
	@mkdir -p build/array; echo "[array] abutment array"
	@CELLS="$(filter-out acmira__tap_1,$(CELLS))" OUT=build/array KITGDS=build/kit/hs_cells.gds \
	   scripts/magic.sh scripts/array.tcl > build/array/build.txt 2>&1; \
	 { m=$$(head -1 build/array/acmira_array.magic_drc.txt 2>/dev/null); \
	   [ "$$m" = "MAGIC_DRC 0" ] && echo "PASS array/magic_drc" || echo "FAIL array/magic_drc: $${m:-not built} $$(grep -m1 ERROR build/array/build.txt)"; \
	   python3 scripts/strip_top.py build/array/acmira_array.gds acmira_array build/array/acmira_array_merged.gds > /dev/null; \
	   k=$$(scripts/klayout_drc.sh build/array/acmira_array_merged.gds acmira_array build/array/acmira_array.lyrdb); \
	   [ "$$(echo "$$k" | head -1)" = "KLAYOUT_DRC 0" ] && echo "PASS array/klayout_drc" || echo "FAIL array/klayout_drc: $$(echo $$k)"; \
	   b=$$(python3 scripts/signoff/blind_drc.py build/array/acmira_array_merged.gds acmira_array 2>&1); \
	   [ "$$(echo "$$b" | head -1)" = "BLIND_DRC 0" ] && echo "PASS array/blind_drc ($$(echo "$$b" | grep checked | sed 's/^ *//'))" \
	     || echo "FAIL array/blind_drc: $$(echo $$b)"; } > $@; cat $@

# LEF: Magic's per-cell LEFs, VPB/VNB as met1 squares, merged; checked against
# the layout, in OpenROAD, and every cell XOR'd against the kit cells
build/lefcheck.result: $(CELL_GDS) $(wildcard scripts/lefcheck/*) $(wildcard tests/cases/lefcheck/*)
	@echo "[lef] LEF vs layout, OpenROAD load, XOR against kit cells"
	@python3 scripts/lefcheck/run_lefcheck.py > $@.out 2>&1; grep -E '^(PASS|FAIL) ' $@.out > $@; \
	 if cmp -s build/lefcheck/acmira.lef lef/acmira.lef; then echo "PASS views/lef_committed_equals_regenerated" >> $@; \
	 else echo "FAIL views/lef_committed_equals_regenerated: lef/acmira.lef differs from build/lefcheck/acmira.lef (run make lef/acmira.lef)" >> $@; fi; \
	 grep -c PASS $@ | sed 's/^/  lefcheck passes: /'; grep FAIL $@ || true

# the committed LEF, written only when the regenerated one differs
lef/acmira.lef: build/lef/acmira.lef
	@mkdir -p lef; cmp -s $< $@ || { cp $< $@; echo "  $@ updated"; }

# the library as a flow reads it (flow/orfs/acmira.mk): one GDS with every cell,
# one CDL with every cell's hand schematic (for LVS of a block)
build/acmira.gds: $(CELL_GDS) scripts/lib_gds.py
	@python3 scripts/lib_gds.py $@ $(CELL_GDS)
build/acmira.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p build; { echo "* Acmira library: every cell's hand CDL (cells/<cell>/<cell>.cdl)"; \
	   for f in $^; do echo; cat $$f; done; } > $@.tmp; mv $@.tmp $@; echo "  $@: $$(grep -ci '^\.subckt' $@) subckts"

# ORFS trial of flow/orfs/acmira.mk on tests/cases/orfs (acc8, hs inverters,
# buffers, ties and delay cells dont_use); not in make test (minutes)
.PHONY: orfs
orfs: build/acmira.gds lef/acmira.lef
	@mkdir -p build/orfs; echo "[orfs] acc8 through ORFS (log build/orfs/flow.log)"
	@$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath tests/cases/orfs/config.mk) \
	    WORK_HOME=$(abspath build/orfs) FLOW_HOME=$(FLOW_HOME) NUM_CORES=2 finish > build/orfs/flow.log 2>&1 \
	   && echo "  orfs: finished, results in build/orfs/results/sky130hs/acmira_acc8/base" \
	   || { echo "  orfs: failed, see build/orfs/flow.log"; tail -20 build/orfs/flow.log; exit 1; }

# ORFS trial in make test (issue 16): acc8 synth..finish on 2 cores, then
# route violations, our cells used, Magic/KLayout DRC and LVS of 6_final.gds,
# STA at every lib/ corner, damaged copies (scripts/orfs/test_orfs.sh; ~95 s);
# the STA netlist's antenna-diode case; the unit cases of sta.tcl's endpoints
ORFS_DEPS := build/acmira.gds build/acmira.cdl build/lef/acmira.lef $(wildcard lib/acmira__*.lib) $(wildcard scripts/orfs/*) \
             flow/orfs/acmira.mk block/lvs.sh block/magic_signoff.tcl block/hs_extract.tcl \
             block/damage.py scripts/klayout_drc.sh scripts/kit_cell.py scripts/signoff/recipe.tcl
build/orfs.result: $(ORFS_DEPS) $(wildcard tests/cases/orfs/*.*) $(wildcard tests/cases/orfs/sta/*)
	@mkdir -p build/orfs; echo "[orfs] acc8 through ORFS, sign-off of 6_final (build/orfs/test)"
	@{ NUM_CORES=2 scripts/orfs/test_orfs.sh --unbanned tests/cases/orfs/unbanned.mk --diode-case orfs tests/cases/orfs/config.mk build/orfs/test \
	     || echo "FAIL orfs/run: test_orfs.sh exited with an error (build/orfs/test.log)"; \
	   scripts/orfs/sta_cases.sh || echo "FAIL orfs/sta_cases: sta_cases.sh exited with an error (build/orfs/test.log)"; } > build/orfs/test.log 2>&1; \
	 grep -E '^(PASS|FAIL) ' build/orfs/test.log > $@ || echo "FAIL orfs/run: no results (build/orfs/test.log)" > $@; cat $@

# ORFS's own platform design gcd (issue 23 item 4; tests/cases/orfs/gcd/config.mk:
# ORFS's source and SDC, the hs inverters, buffers, clock buffers, ties and
# delay cells dont_use), the same sign-off; its setup requirement is the kit
# flow's worst slack (ORFS's unmodified designs/sky130hs/gcd, run alongside):
# the kit itself does not meet gcd's 1.4 ns clock here (~5 min on 2 cores)
build/orfs_gcd.result: STAGE = pnr_blocks
build/orfs_gcd.result: $(ORFS_DEPS) $(wildcard tests/cases/orfs/gcd/*)
	@mkdir -p build/orfs; echo "[orfs] ORFS gcd with our cells, sign-off of 6_final (build/orfs/gcd)"
	@NUM_CORES=2 scripts/orfs/test_orfs.sh --unbanned tests/cases/orfs/gcd/unbanned.mk --setup-ref $(FLOW_HOME)/designs/sky130hs/gcd/config.mk \
	   orfs_gcd tests/cases/orfs/gcd/config.mk build/orfs/gcd > build/orfs/gcd.log 2>&1 \
	   || echo "FAIL orfs_gcd/run: test_orfs.sh exited with an error (build/orfs/gcd.log)" >> build/orfs/gcd.log; \
	 grep -E '^(PASS|FAIL) ' build/orfs/gcd.log > $@ || echo "FAIL orfs_gcd/run: no results (build/orfs/gcd.log)" > $@; cat $@

# which kit hs cells carry DRC errors of their own (README "Use in ORFS"):
# reports/hs_magic_drc.md (scripts/orfs/hs_drc_scan.sh, ~30 s; not in make test)
.PHONY: hs-drc-scan
hs-drc-scan:
	@scripts/orfs/hs_drc_scan.sh reports/hs_magic_drc.md > /dev/null && echo "  reports/hs_magic_drc.md written"

# dont_use: Liberty and ORFS fragment list = the descriptions'; Yosys/ABC maps a
# small design without any of them (negative controls: attribute stripped, a hand netlist)
build/dontuse.result: $(wildcard lib/acmira__*.lib) $(wildcard cells/*/*.desc.tcl) $(wildcard scripts/dontuse/*) \
                      $(wildcard tests/cases/dontuse/*) flow/orfs/acmira.mk
	@mkdir -p build/dontuse; echo "[dontuse] Liberty dont_use, Yosys/ABC mapping"
	@python3 scripts/dontuse/map_check.py > build/dontuse/test.log 2>&1; \
	 grep -E '^(PASS|FAIL) ' build/dontuse/test.log > $@ || echo "FAIL dontuse/run: no results (build/dontuse/test.log)" > $@; cat $@

# per-cell area lines (cells/<cell>/report.md) and reports/area.md
reports/area.md: lef/acmira.lef scripts/area_report.py
	@python3 scripts/area_report.py lef/acmira.lef > /dev/null
build/area.result: build/lefcheck.result scripts/area_report.py
	@mkdir -p build/area/cells; for c in $(CELLS); do mkdir -p build/area/cells/$$c; done
	@python3 scripts/area_report.py build/lefcheck/acmira.lef build/area > /dev/null; \
	 { cmp -s build/area/reports/area.md reports/area.md && echo "PASS views/area_report_current" \
	   || echo "FAIL views/area_report_current: reports/area.md is stale (run make reports/area.md)"; \
	   w=$$(awk '/MACRO acmira__inv_1$$/{f=1} f&&/SIZE/{print $$2; exit}' build/lefcheck/acmira.lef); \
	   awk -v w=$$w 'BEGIN{exit !(w+0 > 0 && w+0 <= 1.44)}' && echo "PASS views/inv_1_width $$w um <= hs inv_1 1.44 um" \
	   || echo "FAIL views/inv_1_width: $$w um"; } > $@; cat $@

build/badcell.result: $(wildcard tests/cases/badcell/*.tcl) $(CELLKIT) scripts/bad_cells.sh
	@mkdir -p build; echo "[badcell] bad cell sources must fail the build"
	@scripts/bad_cells.sh $(wildcard tests/cases/badcell/*.tcl) > $@; cat $@

# ---- fault suite on every cell (issue 9): damaged copies must be caught
DAMAGES   := none space_poly space_diff space_li space_met1 contact cut swap
# where both DRC engines are blind (scripts/signoff/blind_drc.py): checked in the
# cell's own context between our taps, which build/cells/<cell>.result builds
BLIND_DAMAGES := nwell_pull implant_p implant_n
DAMAGES   += $(BLIND_DAMAGES)
FCELL_RES := $(foreach c,$(CELLS),$(foreach d,$(DAMAGES),build/faults/cells/$(c)/$(d).result))
$(foreach c,$(CELLS),$(foreach d,$(BLIND_DAMAGES),$(eval build/faults/cells/$(c)/$(d).result: build/cells/$(c).result)))
build/faults/cells/%.result: $(CELL_GDS) build/kit/hs_cells.gds scripts/faults/damage_gds.py scripts/faults/check_fault.sh scripts/signoff/blind_drc.py
	@mkdir -p $(@D); scripts/faults/check_fault.sh $(notdir $(@D)) $(basename $(@F)) > $@; cat $@

reports/faults.md: $(FCELL_RES) scripts/faults/table.py
	@mkdir -p reports; python3 scripts/faults/table.py $@ $(FCELL_RES) > /dev/null

# ---- level 4: blocks: P&R, STA, merged-GDS DRC/LVS, damaged copies
# (pufbank instances the macro acmira__arbpuf64: its signed-off GDS and
# routed Verilog come from build/macro/pnr.result)
build/block.result: $(CELL_GDS) build/lef/acmira.lef $(wildcard block/*) $(wildcard tests/cases/block/*) $(wildcard lib/acmira__*.lib) \
                    build/macro/pnr.result $(wildcard macro/acmira__arbpuf64*.lib) macro/acmira__arbpuf64.lef
	@mkdir -p build/block; echo "[block] pufbank, mixbank"
	@$(MAKE) -C block test 2>&1 | grep -E '^(PASS|FAIL) ' > $@; cat $@

# ---- macro acmira__arbpuf64 (issue 10): P&R with the block flow, merged-GDS
# DRC/LVS, STA, abstract LEF (committed = regenerated), Liberty tt/ss
# (committed = regenerated; leakage taken from the committed files, simulated
# by `make macro-lib`), model vs ngspice offset proof (tt)
MACRO_DEPS := $(CELL_GDS) build/lef/acmira.lef $(wildcard macro/*) $(wildcard block/*) $(wildcard tests/cases/macro/*) \
              tests/cases/block/faults.txt tests/cases/arb/challenges64.txt tests/cases/arb/arbpuf64_tb.v \
              scripts/arb/arbsim.py scripts/arb/mc_macro.py scripts/arb/offset_macro.py $(wildcard lib/acmira__*.lib) \
              cells/acmira__arbsw_2/acmira__arbsw_2.v
# P&R and sign-off; the macro's GDS and routed Verilog with power pins are
# copied to build/macro/ (what pufbank instances) only when every check passed
build/macro/pnr.result: $(MACRO_DEPS)
	@mkdir -p build/macro; rm -f build/macro/acmira__arbpuf64.gds build/macro/acmira__arbpuf64.pwr.v
	@echo "[macro] acmira__arbpuf64: P&R, sign-off, LEF"
	@CFG=tests/cases/macro/arbpuf64.cfg block/run_block.sh arbpuf64 2>&1 | grep -E '^(PASS|FAIL) ' > $@.tmp; \
	 if grep -q '^PASS block/arbpuf64/lvs' $@.tmp && ! grep -q '^FAIL' $@.tmp; then \
	   cp build/block/arbpuf64/acmira__arbpuf64.gds build/block/arbpuf64/acmira__arbpuf64.pwr.v build/macro/; fi; \
	 mv $@.tmp $@
build/macro/offset.txt: $(MACRO_DEPS)
	@mkdir -p build/macro; echo "[macro] acmira__arbpuf64: model offset proof"
	@python3 scripts/arb/offset_macro.py > $@.tmp 2>&1; mv $@.tmp $@
build/macro.result: build/macro/pnr.result build/macro/offset.txt
	@mkdir -p build/macro; echo "[macro] acmira__arbpuf64: Liberty"
	@{ cat build/macro/pnr.result build/macro/offset.txt; \
	   rm -rf build/macro/lib; python3 macro/liberty.py build/macro/lib --leak-from macro > build/macro/liberty.log 2>&1; \
	   for f in acmira__arbpuf64__tt_025C_1v80.lib acmira__arbpuf64__ss_100C_1v80.lib; do \
	     cmp -s macro/$$f build/macro/lib/$$f && echo "PASS macro/lib_committed_equals_regenerated $$f" \
	       || echo "FAIL macro/lib_committed_equals_regenerated: macro/$$f differs from build/macro/lib/$$f ($$(tail -1 build/macro/liberty.log))"; \
	     tclsh char/lint_lib.tcl macro/$$f build/macro/lint | sed -E 's#^(PASS|FAIL) #\1 macro/#'; \
	   done; } 2>&1 | grep -E '^(PASS|FAIL) ' > $@; cat $@

# the macro's Liberty with leakage simulated (ngspice, about a minute a corner)
.PHONY: macro-lib
macro-lib: $(foreach c,arbsw_2 arblatch_1 hdrtg_2,build/cells/acmira__$(c)/acmira__$(c).gds)
	@python3 macro/liberty.py macro

# ---- PUF cells: arbiter/header benches and planted faults (issue 6)
ARB_CELLS := arbsw_1 arbsw_2 arblatch_1 ropuf_1 hdrtg_1 hdrtg_2 inv_1
build/arb.result: $(foreach c,$(ARB_CELLS),build/cells/acmira__$(c)/acmira__$(c).gds) $(wildcard scripts/arb/*) $(wildcard tests/cases/arb/*) cells/acmira__arbsw_2/acmira__arbsw_2.v scripts/figures.py $(wildcard cells/*/figures.tsv) $(NOISE_SRCS)
	@mkdir -p build/arb; echo "[arb] arbiter/header benches and planted faults"
	@{ python3 scripts/arb/bench_arbsw.py; python3 scripts/arb/bench_hdr.py; python3 scripts/arb/energy.py; python3 scripts/arb/offset_proof.py; scripts/arb/faults.sh; } 2>&1 | grep -E '^(PASS|FAIL) ' > $@; cat $@

# ---- PUF cells: storage bits and TRNG (issue 7)
STORE_CELLS := acmira__srampuf_1 acmira__srampuf_2 acmira__trng_1 acmira__cspuf_1
STORE_GDS := $(foreach c,$(STORE_CELLS),build/cells/$(c)/$(c).gds)
build/store/offset.result: $(STORE_GDS) $(wildcard scripts/store/*) tests/cases/store/store_models.v
	@mkdir -p build/store; echo "[store] offset tests (tt, ss)"
	@python3 scripts/store/offset.py | grep -E '^(PASS|FAIL) ' > $@; cat $@
build/store/trng.result: build/cells/acmira__trng_1/acmira__trng_1.gds $(wildcard scripts/store/*) scripts/figures.py cells/acmira__trng_1/figures.tsv $(NOISE_SRCS)
	@mkdir -p build/store; echo "[store] trng resolution/current"
	@python3 scripts/store/trng.py | grep -E '^(PASS|FAIL) ' > $@; cat $@
build/store/fault.result: build/cells/acmira__srampuf_1/acmira__srampuf_1.gds $(wildcard scripts/store/*)
	@mkdir -p build/store; echo "[store] planted fault: cut cross-coupling"
	@python3 scripts/store/fault.py | grep -E '^(PASS|FAIL) ' > $@; cat $@

# fresh power-up of every SRAM PUF readout (header discharge + CLR) and the
# whole-cycle energies (issue 19): 100 consecutive readouts of one instance,
# the two damaged copies (no discharge, no clear) must fail the node check,
# the energy figures re-measured against cells/*/figures.tsv (3 %; cspuf_1: its
# 32-cell bank takes minutes, only in make figures)
FRESH_GDS := $(foreach c,srampuf_1 hdrtg_1 hdrtg_2 inv_1 inv_2 cspuf_1 trng_1 arbsw_2 arblatch_1 ropuf_1,build/cells/acmira__$(c)/acmira__$(c).gds)
build/store/fresh.result: $(FRESH_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice $(wildcard scripts/store/*) scripts/arb/mc.py scripts/figures.py $(wildcard cells/*/figures.tsv) $(NOISE_SRCS)
	@mkdir -p build/store; echo "[store] fresh power-up (100 readouts, damaged copies), whole-cycle energies"
	@{ python3 scripts/store/fresh.py --chips 1 --bits 4 --cycles 100; \
	   python3 scripts/store/fresh.py --chips 1,2 --bits 32 --cycles 3 --energy --tag fresh_energy; \
	   for d in nodis noclr; do python3 scripts/store/fresh.py --chips 1 --bits 8 --cycles 3 --damage $$d > build/store/fresh_$$d.txt 2>&1; \
	     grep -q "^FAIL store/fresh_$$d/chip1_nodes_cleared" build/store/fresh_$$d.txt \
	       && echo "PASS faults/fresh_$$d: damaged copy caught ($$(grep -m1 nodes_cleared build/store/fresh_$$d.txt | cut -d: -f2-))" \
	       || echo "FAIL faults/fresh_$$d: damaged copy not caught ($$(grep -m1 nodes_cleared build/store/fresh_$$d.txt))"; done; \
	   python3 scripts/store/cycle_energy.py --cells trng,arbiter,ropuf,hdrtg_1,hdrtg_2; } 2>&1 | grep -E '^(PASS|FAIL) ' > $@; cat $@
build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice: scripts/views/kit_pex.tcl
	@mkdir -p build/views; KITGDS=$(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds \
	    CELLS=sky130_fd_sc_hs__inv_1 OUT=build/views/kit_pex_hs scripts/magic.sh scripts/views/kit_pex.tcl > build/views/kit_pex_hs_inv1.log 2>&1

# the committed-figure check must be able to fail
build/figures.result: scripts/figures.py scripts/test_figures.py
	@mkdir -p build; python3 scripts/test_figures.py > $@; cat $@

# mismatch statistics (long): make mc
.PHONY: mc
mc: $(STORE_GDS) $(foreach c,$(ARB_CELLS) arbsw_2 hdrtg_2,build/cells/acmira__$(c)/acmira__$(c).gds)
	@python3 scripts/store/mc.py --report cells/acmira__srampuf_1/mc_report.md
	@python3 scripts/store/mc.py --cell cspuf --report cells/acmira__cspuf_1/mc_report.md
	@mkdir -p build/arb; NPROC=2 python3 scripts/arb/mc.py 32 cells/acmira__arbsw_1/mc_report.md 2>&1 | tee build/arb/mc.txt | grep -E '^(PASS|FAIL|INFO) '
	@NPROC=$${NPROC:-2} python3 scripts/arb/mc_macro.py 32 macro/mc_report.md 2>&1 | tee build/arb/mc_macro.txt | grep -E '^(PASS|FAIL|INFO) '
	@CORNERS="tt ss" NCH=8 python3 scripts/arb/offset_macro.py 2>&1 | tee build/arb/offset_macro_long.txt | grep -E '^(PASS|FAIL|INFO) '

# the bench figures the datasheets quote (cells/<cell>/figures.tsv): Monte
# Carlo, kit-inv_1 equivalents, energies (long; then `make views`)
.PHONY: figures
figures: mc build/views/kit_pex/sky130_fd_sc_hd__inv_1.pex.spice build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice
	@python3 scripts/store/kit_equiv.py --update | grep -E '^(PASS|FAIL|INFO) '
	@python3 scripts/arb/energy.py --update | grep -E '^(PASS|FAIL|INFO) '
	@python3 scripts/store/trng.py --update | grep -E '^(PASS|FAIL) '
	@python3 scripts/store/fresh.py --chips 1,2,3,4 --bits 8 --cycles 100 --tag fresh_full | grep -E '^(PASS|FAIL|INFO) '
	@python3 scripts/store/fresh.py --chips 1,2 --bits 32 --cycles 3 --update --tag fresh_energy | grep -E '^(PASS|FAIL|INFO) '
	@python3 scripts/store/cycle_energy.py --update | grep -E '^(PASS|FAIL|INFO) '
build/views/kit_pex/sky130_fd_sc_hd__inv_1.pex.spice: scripts/views/kit_pex.tcl
	@mkdir -p build/views; KITGDS=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
	    CELLS=sky130_fd_sc_hd__inv_1 OUT=build/views/kit_pex scripts/magic.sh scripts/views/kit_pex.tcl > build/views/kit_pex_inv1.log 2>&1

# ---- PUF response stability over temperature, supply, corner, noise (issue 10)
# make stability: full run (long) -> reports/stability.md, reports/stability.json
# build/stability.result: the reduced run of make test (sizes in stability.py plan('test'); one noisy
# point against the noise-free reference, noise seed TEST_SEED; bounds tests/cases/stability/bounds.txt,
# whose listed flips of bound seeds REPEAT_SEEDS are re-run and must repeat exactly)
STAB_GDS := $(STORE_GDS) $(foreach c,arbsw_2 arblatch_1 ropuf_1,build/cells/acmira__$(c)/acmira__$(c).gds)
.PHONY: stability
stability: $(STAB_GDS)
	@python3 scripts/stability/stability.py full --jobs $(JOBS)
build/stability.result: $(STAB_GDS) $(wildcard scripts/stability/*) $(wildcard scripts/store/*) scripts/arb/mc.py scripts/arb/arbsim.py $(NOISE_SRCS) \
                        $(wildcard tests/cases/stability/*) reports/stability.json $(wildcard cells/*/mc_report.md) $(wildcard cells/*/stability.tsv)
	@mkdir -p build/stability; echo "[stability] PUF responses with device noise at 25 C/1.62 V against 25 C/1.80 V"
	@python3 scripts/stability/stability.py test --jobs 2 > build/stability/test.log 2>&1 || grep -q '^FAIL ' build/stability/test.log \
	   || echo "FAIL stability/run: stability.py exited with an error (build/stability/test.log)" >> build/stability/test.log; \
	 grep -E '^(PASS|FAIL) ' build/stability/test.log > $@ \
	   || echo "FAIL stability/run: no results (build/stability/test.log)" > $@; cat $@

# ---- the one list of target figures (reports/targets.tsv): well formed, every
# quoted figure equal to its report, status as the bound says; damaged copies
# (the committed views that have a rule of their own are left out: make would
# regenerate them first and their "committed equals regenerated" checks would
# compare a file with itself)
TRACKED_VIEWS := lef/acmira.lef reports/area.md reports/faults.md reports/kit_fo4.md
TARGET_SRCS := $(filter-out $(TRACKED_VIEWS),$(shell awk -F'\t' 'NR > 1 && $$8 != "-" && $$7 !~ /[*]/ {print $$7}' reports/targets.tsv 2>/dev/null | sort -u))
build/targets.result: reports/targets.tsv scripts/targets.py $(TARGET_SRCS)
	@mkdir -p build; echo "[targets] reports/targets.tsv against its reports"
	@{ python3 scripts/targets.py check; python3 scripts/targets.py selftest; } > $@ 2>&1; cat $@

# ---- security statistics (issues 18, 19): SP 800-90B estimators and health
# tests (Python reference), cost of a 128-bit key, arbiter-macro modelling attack
SEC_PY := scripts/entropy/sp80090b.py scripts/entropy/test_sp80090b.py scripts/entropy/test_health_rtl.py rtl/health/acmira_health.v tests/cases/health/health_tb.v
build/entropy.result: $(SEC_PY)
	@mkdir -p build; rm -rf build/health; echo "[security] SP 800-90B estimators on synthetic sources, health tests (Python and RTL)"
	@python3 scripts/entropy/test_sp80090b.py > build/entropy.log 2>&1 || echo "FAIL entropy/run: exited with an error (build/entropy.log)" >> build/entropy.log; \
	 python3 scripts/entropy/test_health_rtl.py >> build/entropy.log 2>&1 || echo "FAIL health_rtl/run: exited with an error (build/entropy.log)" >> build/entropy.log; \
	 grep -E '^(PASS|FAIL) ' build/entropy.log > $@ || echo "FAIL entropy/run: no results (build/entropy.log)" > $@; cat $@
build/keys.result: scripts/keys/puf_keys.py reports/stability.json reports/puf_keys.md reports/puf_keys.json macro/mc_report.md macro/acmira__arbpuf64.lef $(wildcard cells/*/figures.tsv)
	@mkdir -p build; echo "[security] key cost arithmetic, report current"
	@python3 scripts/keys/puf_keys.py --selftest > build/keys.log 2>&1 || echo "FAIL keys/run: exited with an error (build/keys.log)" >> build/keys.log; \
	 grep -E '^(PASS|FAIL) ' build/keys.log > $@ || echo "FAIL keys/run: no results (build/keys.log)" > $@; cat $@
build/attack.result: scripts/arb/attack.py scripts/keys/puf_keys.py macro/arbpuf64_models.json macro/mc_report.md tests/cases/arb/challenges64.txt
	@mkdir -p build; echo "[security] arbiter macro: logistic-regression attack (reduced)"
	@python3 scripts/arb/attack.py --check > build/attack.log 2>&1 || echo "FAIL attack/run: exited with an error (build/attack.log)" >> build/attack.log; \
	 grep -E '^(PASS|FAIL) ' build/attack.log > $@ || echo "FAIL attack/run: no results (build/attack.log)" > $@; cat $@

# reports/puf_keys.md/.json from reports/stability.json (seconds)
.PHONY: puf-keys attack arb-models
puf-keys:
	@python3 scripts/keys/puf_keys.py
# macro/attack.md: the full attack (about 5 min)
attack:
	@python3 scripts/arb/attack.py --report macro/attack.md
# macro/arbpuf64_models.json: the per-instance delay models (8 instances, ngspice, about 15 min on 2 cores)
arb-models: $(foreach c,arbsw_2 arblatch_1 hdrtg_2,build/cells/acmira__$(c)/acmira__$(c).gds)
	@NPROC=2 python3 scripts/arb/calib_models.py 0 8 macro/arbpuf64_models.json

# ---- views: Liberty tt/ss, Verilog, post-extraction vectors, datasheets (issue 4)
VIEWS_DEPS := $(wildcard cells/*/*.desc.tcl) $(wildcard tests/cases/vectors/*) $(wildcard scripts/views/*) py/acmira/sim.py \
              $(wildcard char/*.tcl) $(wildcard lib/*.lib) $(wildcard cells/*/*.v) $(wildcard cells/*/datasheet.md) $(wildcard cells/*/layout.svg) $(wildcard cells/*/figures.tsv) $(wildcard cells/*/stability.tsv) scripts/figures.py verilog/acmira.v
build/views.result: $(CELL_GDS) $(VIEWS_DEPS)
	@mkdir -p build/views; echo "[views] Liberty, Verilog, vectors, datasheets"
	@JOBS=$(JOBS) scripts/views/test_views.sh > build/views/test.log 2>&1; \
	 grep -E '^(PASS|FAIL) ' build/views/test.log > $@; cat $@

# regenerate the committed views (lib/, cells/*/*.v, verilog/acmira.v, cells/*/datasheet.md)
.PHONY: views
views: $(CELL_GDS)
	@JOBS=$(JOBS) scripts/views/update_views.sh

# ---- device noise for transients (issue 18 part 1, issue 24): every transistor one compiled
# element (scripts/noise/devnoise.va) whose seeded noise follows its own bias, validated
# (scripts/noise/validate.py): unit sources and element against the numpy twin, repeatability,
# the twin against the kit's .noise at five circuit points, a node periodogram, kT/C; make test
# runs the reduced set (tt 25 C), make noise-report the full one (corners and temperatures).
# The bench nodes of make test (issue 39; --names, the CI budget): srampuf_1's Q held by its clear
# nfet at NT_HELD, cspuf_1's Q held by its precharge pfet at NT_HELD, trng_1's decision node at NT;
# the arbiter's decision node (a 0.8 ns node: a 171 ns transient, about 40 CPU minutes) and the
# others run in make noise-report
BENCH_NODES_TEST := srampuf_q_g1.8,cspuf_q_g0,trng_q_decision
NOISE_GDS := $(foreach c,ropuf_1 trng_1 srampuf_1 arbsw_2 cspuf_1,build/cells/acmira__$(c)/acmira__$(c).gds)
build/noise.result: $(NOISE_GDS) $(wildcard scripts/noise/*) scripts/store/benchlib.py reports/noise_model.md
	@mkdir -p build/noise; echo "[noise] device-noise model against .noise and kT/C"
	@python3 scripts/noise/validate.py --rundir build/noise/test --names $(BENCH_NODES_TEST) > build/noise/test.log 2>&1; \
	 grep -q '^  note: noise validation' build/noise/test.log || echo "FAIL noise/run: validate.py did not finish (build/noise/test.log)" >> build/noise/test.log; \
	 grep -E '^(PASS|FAIL) ' build/noise/test.log > $@ || echo "FAIL noise/run: no results (build/noise/test.log)" > $@; cat $@
# reports/noise_model.md: the full validation (--full) and the bench cost (scripts/noise/cost.py:
# every bench family's deck without/with devnoise, 3 runs each, one ngspice process at a time, and the
# decision-node bandwidth behind each bench's noise sample time; validate.py FAILs on a cost log that
# misses a family or a run); scripts/noise/devnoise_params.json: the fit of every (model, w, l) the extracted
# cells draw (38 devices, about 25 CPU-minutes: 6 min with JOBS=4)
.PHONY: noise-report noise-fit
noise-report: $(NOISE_GDS) $(FRESH_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice
	@mkdir -p build/noise; python3 scripts/noise/cost.py --n 8 > build/noise/cost.log
	@python3 scripts/noise/validate.py --full --jobs $(JOBS) --report reports/noise_model.md --cost build/noise/cost.log
# at 25 C, then the cold and hot sets (each --temp fit may start from its device's 25 C fit and
# from the fits of the same model and length at that temperature); the bench transistors by --only
NOISE_BENCH_DEV := nfet_01v8:0.42:4,pfet_01v8:1.12:0.15,nfet_01v8_lvt:0.74:0.15
noise-fit: $(CELL_GDS)
	@python3 scripts/noise/devnoise_fit.py --jobs $(JOBS)
	@python3 scripts/noise/devnoise_fit.py --only $(NOISE_BENCH_DEV) --jobs $(JOBS)
	@for t in -40 125; do python3 scripts/noise/devnoise_fit.py --temp $$t --jobs $(JOBS) || exit 1; \
	   python3 scripts/noise/devnoise_fit.py --temp $$t --only $(NOISE_BENCH_DEV) --jobs $(JOBS) || exit 1; done
	@for c in ss ff; do python3 scripts/noise/devnoise_fit.py --corner $$c --jobs $(JOBS); \
	   python3 scripts/noise/devnoise_fit.py --corner $$c --only $(NOISE_BENCH_DEV) --jobs $(JOBS); done
	@python3 scripts/noise/devnoise_fit.py --gmax
# the fits against the extracted cells and the limits (issue 24 part 2; no ngspice): every drawn
# (model, w, l) has its own entry, every entry within its limits; damaged copies must FAIL
build/noisefit.result: STAGE = puf_benches
build/noisefit.result: $(CELL_GDS) scripts/noise/devnoise_fit.py scripts/noise/devnoise_params.json scripts/noise/devnoise.py \
                       scripts/noise/devnoise.va scripts/noise/validate.py \
                       $(wildcard tests/cases/noise/*)
	@mkdir -p build/noise; echo "[noise] device-noise fits: every drawn device, within the limits"
	@python3 tests/cases/noise/test_devnoise_fit.py > build/noise/fitcheck.log 2>&1 || grep -q '^FAIL ' build/noise/fitcheck.log \
	   || echo "FAIL noisefit/run: test_devnoise_fit.py exited with an error (build/noise/fitcheck.log)" >> build/noise/fitcheck.log; \
	 grep -E '^(PASS|FAIL) ' build/noise/fitcheck.log > $@ || echo "FAIL noisefit/run: no results (build/noise/fitcheck.log)" > $@; cat $@

RESULTS := build/macro.result build/figures.result build/views.result build/stability.result build/store/offset.result build/store/trng.result build/store/fault.result build/arb.result build/block.result build/area.result $(FCELL_RES) build/badcell.result build/array.result build/lefcheck.result build/invariants.result build/bad/bad.result $(GEN_RES) $(FAULT_RES) build/sqrt.result build/sqrt_layout.result build/char.result $(CELL_RES)
# one line a concern added since (keeps merges apart)
RESULTS += build/pex.result
RESULTS += build/determinism.result
RESULTS += build/dontuse.result
RESULTS += build/store/fresh.result
RESULTS += build/entropy.result build/keys.result build/attack.result
RESULTS += build/orfs.result
RESULTS += build/orfs_gcd.result
RESULTS += build/targets.result
# noise-free stability of the SRAM PUF bit (issue 19 part 4): acmira__srampuf_2 against its committed
# full run (scripts/store/stability_nf.py test), its layout offset; acmira__srampuf_1 as the negative control
build/store/stability_nf.result: build/cells/acmira__srampuf_1/acmira__srampuf_1.gds build/cells/acmira__srampuf_2/acmira__srampuf_2.gds \
                                 scripts/store/stability_nf.py scripts/store/srampuf_study.py scripts/store/mc.py scripts/store/benchlib.py $(NOISE_SRCS) \
                                 cells/acmira__srampuf_2/stability_nf.json
	@mkdir -p build/store; echo "[store] noise-free stability of acmira__srampuf_2"
	@python3 scripts/store/stability_nf.py test --jobs $(JOBS) | grep -E '^(PASS|FAIL) ' > $@; cat $@
RESULTS += build/store/stability_nf.result
# ---- the PUF benches on permuted parasitic netlists (issue 22): the fresh,
# mc and stability decks on the canonical and three seeded node orders must
# complete and agree; damaged cases: the options before, device lines
# shuffled, figures past the bound (about 3 CPU-minutes)
PERMUTE_GDS := $(foreach c,srampuf_1 cspuf_1 hdrtg_1 inv_1 inv_2,build/cells/acmira__$(c)/acmira__$(c).gds)
build/permute.result: $(PERMUTE_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice $(wildcard scripts/store/*) \
                      scripts/stability/stability.py py/acmira/pexorder.py py/acmira/benchopts.py $(NOISE_SRCS)
	@mkdir -p build/permute; echo "[permute] fresh, mc and stability decks on permuted netlists"
	@python3 scripts/store/permute_test.py --jobs 2 > build/permute/test.log 2>&1 \
	   || echo "FAIL permute/run: permute_test.py exited with an error (build/permute/test.log)" >> build/permute/test.log; \
	 grep -E '^(PASS|FAIL) ' build/permute/test.log > $@ \
	   || echo "FAIL permute/run: no results (build/permute/test.log)" > $@; cat $@
RESULTS += build/permute.result
RESULTS += build/noise.result
# which cells and bench transistors the noise model has fits for (issue 24 part 2): every cell's
# extracted netlist through devnoise.instrument; widths/lengths just past the rule refused
build/noise/coverage.result: $(CELL_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice $(wildcard scripts/noise/*)
	@mkdir -p build/noise; echo "[noise] fits for every cell and bench transistor"
	@python3 scripts/noise/coverage.py > build/noise/coverage.log 2>&1 \
	   || echo "FAIL noise/coverage/run: coverage.py exited with an error (build/noise/coverage.log)" >> build/noise/coverage.log; \
	 grep -E '^(PASS|FAIL|COVERAGE|COVERAGE_FF) ' build/noise/coverage.log > $@ \
	   || echo "FAIL noise/coverage/run: no results (build/noise/coverage.log)" > $@; grep -E '^(FAIL|COVERAGE|COVERAGE_FF) ' $@ || true
RESULTS += build/noise/coverage.result
# the device-noise model in every noisy bench (issue 24 parts 1, 4): one noisy bench run twice
# with seed 5 in separate processes (bits and waveform files byte-identical), seed 6 must differ,
# a changed seed filed under the same name must be caught; every family's deck audited (devnoise
# on every transistor, no other noise source, a seed a transient, every card its .lib corner's fit);
# damaged decks must fail.  Corners (issue 39): the ring bench at ff refused naming device and rule
# (or run with the ff fits once fitted), the tt/ss TRNG decks carry their own cards, sf refused; a
# damaged copy of benchnoise.py that does not pass the corner (tests/cases/noise/corner_not_passed.patch) caught
build/noise/benches.result: $(FRESH_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice $(NOISE_SRCS) \
                            $(wildcard scripts/store/*) scripts/arb/mc.py scripts/arb/arbsim.py scripts/stability/stability.py \
                            $(wildcard py/acmira/*.py) $(wildcard tests/cases/noise/*)
	@mkdir -p build/noise; echo "[noise] seeded repeat; devnoise in every noisy bench"
	@python3 scripts/noise/bench_test.py --jobs 2 > build/noise/benches.log 2>&1 \
	   || echo "FAIL noise/benches/run: bench_test.py exited with an error (build/noise/benches.log)" >> build/noise/benches.log; \
	 grep -E '^(PASS|FAIL|REPEAT|FAMILIES) ' build/noise/benches.log > $@ \
	   || echo "FAIL noise/benches/run: no results (build/noise/benches.log)" > $@; cat $@
RESULTS += build/noise/benches.result
RESULTS += build/noisefit.result
# the cost log that make noise-report quotes (scripts/noise/cost.py read_log, no ngspice): the
# complete case (3 runs a deck, the least accepted) reads; a run, a family, a decision-node row
# missing, 2 runs, a garbled or foreign line must make validate.py's report step FAIL
build/noise/costlog.result: STAGE = puf_benches
build/noise/costlog.result: scripts/noise/cost.py scripts/noise/validate.py tests/cases/noise/test_cost_log.py \
                            tests/cases/noise/cost_complete.txt
	@mkdir -p build/noise; echo "[noise] the bench cost log: complete case read, damaged copies FAIL the report step"
	@python3 tests/cases/noise/test_cost_log.py > build/noise/costlog.log 2>&1 || grep -q '^FAIL ' build/noise/costlog.log \
	   || echo "FAIL noise/costlog/run: test_cost_log.py exited with an error (build/noise/costlog.log)" >> build/noise/costlog.log; \
	 grep -E '^(PASS|FAIL) ' build/noise/costlog.log > $@ || echo "FAIL noise/costlog/run: no results (build/noise/costlog.log)" > $@; cat $@
RESULTS += build/noise/costlog.result
# the one ngspice runner (py/acmira/sim.py) and its data (py/acmira/wave.py): look-ups that
# refuse to extrapolate (unit test); every consumer run on aborted transients
# (ACMIRA_NGSPICE_DAMAGE=abort) must FAIL naming the deck, with no PASS and a non-zero exit
build/abort.result: STAGE = puf_benches
build/abort.result: $(STAB_GDS) $(FRESH_GDS) build/views/kit_pex_hs/sky130_fd_sc_hs__inv_1.pex.spice $(wildcard py/acmira/*.py) \
                    $(wildcard tests/cases/runner/*) $(wildcard scripts/store/*) $(wildcard scripts/arb/*) $(wildcard scripts/stability/*) $(NOISE_SRCS)
	@mkdir -p build/abort; echo "[runner] waveform look-ups; every bench on aborted ngspice runs"
	@{ python3 tests/cases/runner/test_wave.py; python3 tests/cases/runner/test_sim.py; python3 tests/cases/runner/abort.py; } > build/abort/test.log 2>&1; \
	 grep -E '^(PASS|FAIL) ' build/abort/test.log > $@ || echo "FAIL runner/run: no results (build/abort/test.log)" > $@; cat $@
RESULTS += build/abort.result

# ---- beside the kit at equal load (issues 16, 23): our inverters, buffers,
# clock buffers, delay and low-leakage cells beside their hs and hd
# counterparts, each driven by the same hs cell and loaded by the same 4 hs
# cells, at tt 25 C, ss 100 C and ff -40 C (scripts/views/kit_fo4.tcl);
# reports/kit_fo4.md committed and compared, the targets checked (fast: rise,
# fall and energy <= hs at each corner; lowleak: leakage <= hd inv_1 / hd
# buf_2 in each input state at tt 25 C, tt 100 C, ss 100 C); damaged netlists
# (lvt pull-down made standard-Vt, hvt pull-up made standard-Vt) must fail them
KIT_FO4_CELLS := $(shell awk '/^set ROWS/{f=1;next} f&&/^}/{f=0} f{print $$1}' scripts/views/kit_fo4.tcl)
KIT_FO4_GDS := $(foreach c,$(filter $(CELLS),$(KIT_FO4_CELLS)),build/cells/$(c)/$(c).gds)
build/kit_fo4.result: STAGE = characterisation
reports/kit_fo4.md: $(KIT_FO4_GDS) scripts/views/kit_fo4.tcl scripts/views/kit_pex.tcl
	@mkdir -p reports; tclsh scripts/views/kit_fo4.tcl -out $@ -work build/views/fo4 -jobs $(JOBS)
build/kit_fo4.result: $(KIT_FO4_GDS) scripts/views/kit_fo4.tcl scripts/views/kit_pex.tcl $(wildcard tests/cases/kit_fo4/*)
	@mkdir -p build/kit_fo4; echo "[kit_fo4] equal load beside the hs and hd cells, three corners"
	@{ tclsh scripts/views/kit_fo4.tcl -out build/kit_fo4/kit_fo4.md -work build/kit_fo4/run -check 1 -jobs 2 > build/kit_fo4/run.log 2>&1 \
	     || echo "FAIL kit_fo4/run: kit_fo4.tcl exited with an error ($$(grep -m1 -v '^kit_fo4:' build/kit_fo4/run.log))"; \
	   grep -E '^(PASS|FAIL) ' build/kit_fo4/run.log; \
	   cmp -s build/kit_fo4/kit_fo4.md reports/kit_fo4.md && echo "PASS views/kit_fo4_committed_equals_regenerated" \
	     || echo "FAIL views/kit_fo4_committed_equals_regenerated: reports/kit_fo4.md differs from build/kit_fo4/kit_fo4.md (make reports/kit_fo4.md)"; \
	   python3 tests/cases/kit_fo4/indep.py --rundir build/kit_fo4/indep > build/kit_fo4/indep.log 2>&1; \
	   grep -E '^(PASS|FAIL) ' build/kit_fo4/indep.log || echo "FAIL kit_fo4/indep: no results (build/kit_fo4/indep.log)"; \
	   tclsh scripts/views/kit_fo4.tcl -cells "acmira__inv_1 acmira__invlp_1" -check 1 -jobs 2 -out build/kit_fo4/damaged.md -work build/kit_fo4/damaged \
	     -damage "acmira__inv_1:nfet_01v8_lvt=nfet_01v8 acmira__invlp_1:pfet_01v8_hvt=pfet_01v8" > build/kit_fo4/damaged.log 2>&1; \
	   grep -q '^FAIL kit_fo4/acmira__inv_1 fast' build/kit_fo4/damaged.log \
	     && echo "PASS faults/kit_fo4_std_vt_pulldown caught: $$(grep -m1 '^FAIL kit_fo4/acmira__inv_1 fast' build/kit_fo4/damaged.log | cut -d: -f2-)" \
	     || echo "FAIL faults/kit_fo4_std_vt_pulldown: inv_1 with a standard-Vt pull-down not caught ($$(grep -m1 'kit_fo4/acmira__inv_1' build/kit_fo4/damaged.log))"; \
	   grep -q '^FAIL kit_fo4/acmira__invlp_1 lowleak' build/kit_fo4/damaged.log \
	     && echo "PASS faults/kit_fo4_std_vt_pullup caught: $$(grep -m1 '^FAIL kit_fo4/acmira__invlp_1 lowleak' build/kit_fo4/damaged.log | cut -d: -f2-)" \
	     || echo "FAIL faults/kit_fo4_std_vt_pullup: invlp_1 with a standard-Vt pull-up not caught ($$(grep -m1 'kit_fo4/acmira__invlp_1' build/kit_fo4/damaged.log))"; \
	 } > $@; cat $@
RESULTS += build/kit_fo4.result

test:
	@mkdir -p build/gen
	@rm -f $(RESULTS) build/macro/pnr.result build/macro/offset.txt build/timing.log build/tree.result; date +%s > build/test.start
	@scripts/tree_check.sh start build/tree.start
	@$(MAKE) -k -j$(JOBS) $(RESULTS) || true
	@python3 scripts/faults/table.py build/faults_table.md $(FCELL_RES) | sed -n '/^| cell/,$$p'
	@cmp -s build/faults_table.md reports/faults.md && echo "PASS views/faults_report_current" >> build/badcell.result \
	   || echo "FAIL views/faults_report_current: reports/faults.md differs from this run (run make reports/faults.md)" >> build/badcell.result
	@{ scripts/tree_check.sh end build/tree.start; scripts/tree_check.sh selftest; } > build/tree.result; cat build/tree.result
	@scripts/timing_table.sh
	@scripts/summary.sh $(RESULTS) build/tree.result

clean:
	rm -rf build

# ---- peer characterisers side by side (issue 15): char/ against CharLib (and
# lctime where installed) on the same netlists, models and 7x7 grids.
# make peers-venv: build/peers/venv from char/peers/requirements.txt (PyPI, ~35 s)
# make peers: every run and char/reports/peers.md (about 2 h on a loaded machine)
# build/peers.result (make test): the report is the current harness's; kit
# inv_1 by ours now against CharLib's stored results (tests/fixtures/peers/,
# seconds); with CharLib installed also one CharLib point run now (~3 CPU min)
PEERS_PYTHON ?= python3
build/peers/venv/bin/charlib: char/peers/requirements.txt
	@mkdir -p build/peers; $(PEERS_PYTHON) -m venv build/peers/venv && build/peers/venv/bin/pip install -q -r $< && touch $@
.PHONY: peers peers-venv
peers-venv: build/peers/venv/bin/charlib
peers: build/peers/venv/bin/charlib build/cells/acmira__inv_1/acmira__inv_1.gds build/cells/acmira__arbsw_2/acmira__arbsw_2.gds
	@python3 char/peers/run_peers.py
build/peers.result: STAGE = characterisation
build/peers.result: $(wildcard char/peers/*) $(wildcard char/*.tcl) char/reports/peers.md $(wildcard tests/cases/peers/*) \
                    $(wildcard tests/cases/char/*) $(wildcard tests/fixtures/peers/*/*)
	@mkdir -p build/peers; echo "[peers] peer report current; kit inv_1 against CharLib (stored, and run now if installed)"
	@python3 char/peers/run_peers.py --check > build/peers/check.log 2>&1 || echo "FAIL peers/run: run_peers.py --check exited with an error (build/peers/check.log)" >> build/peers/check.log; \
	 grep -E '^(PASS|FAIL|NOTE) ' build/peers/check.log > $@ || echo "FAIL peers/run: no results (build/peers/check.log)" > $@; cat $@
RESULTS += build/peers.result
