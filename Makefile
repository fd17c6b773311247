# nest-tile: build every cell from source, all views, all checks.
#   make          set up .venv, build and sign off the whole library, print the summary
#   make test     the above, then the pytest suite (what CI runs)
# Parallel-safe: make -j2 runs cells side by side.

PY      ?= .venv/bin/python
SHELL   := /bin/bash
export OMP_WAIT_POLICY := PASSIVE
R       := build/res
SRC     := $(wildcard nesttile/*.py nesttile/*/*.py nesttile/*/tcl/*.tcl cells/*/*.py)

CELLS   = $(shell $(PY) -c "from nesttile import library; print(' '.join(library.names()))")

.PHONY: adder adder-exhaustive adder-trials adder-compare adder-liberty density viastack mc block orfs-block all setup cells views liberty reports check-reports update-reports check-views update-views summary test clean
.DELETE_ON_ERROR:

all: setup
	@$(MAKE) --no-print-directory summary

setup: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# ---------------------------------------------------------------- per cell steps
$(R)/gds/%.json: $(SRC)
	$(PY) -m nesttile.flow gds $*
$(R)/drc/%.json: $(R)/gds/%.json
	$(PY) -m nesttile.flow drc $*
$(R)/pins/%.json: $(R)/gds/%.json
	$(PY) -m nesttile.flow pins $*
$(R)/lvs/%.json: $(R)/gds/%.json cells/*/*.cdl
	$(PY) -m nesttile.flow lvs $*
$(R)/pex/%.json: $(R)/gds/%.json
	$(PY) -m nesttile.flow pex $*
$(R)/func/%.json: $(R)/pex/%.json
	$(PY) -m nesttile.flow func $*
$(R)/char/%.json: $(R)/pex/%.json $(R)/func/%.json
	$(PY) -m nesttile.flow char $*
$(R)/arc/%.json: $(R)/pex/%.json lib/nt_dcv_tt_025C_1v80.lib
	$(PY) -m nesttile.flow arc $*
$(R)/models/check.json: cells/*/*.cdl nesttile/char/modelcheck.py nesttile/char/models.py
	$(PY) -m nesttile.char.modelcheck --out $@
$(R)/array/abutment_array.json: $(SRC)
	$(PY) -m nesttile.flow array
build/views/%.lef: $(SRC)
	$(PY) -m nesttile.views.write $* build/views >/dev/null
build/pnr_smoke/result.txt: $(SRC)
	mkdir -p build/pnr_smoke
	$(PY) -m nesttile.pnr.smoke build/pnr_smoke > $@.tmp && mv $@.tmp $@

STEPS   = gds drc pins lvs pex func char arc
RESULTS = $(R)/models/check.json $(foreach s,$(STEPS),$(foreach c,$(CELLS),$(R)/$(s)/$(c).json)) $(R)/array/abutment_array.json

cells: setup
	@$(MAKE) --no-print-directory $(RESULTS)

views: setup
	@$(MAKE) --no-print-directory $(foreach c,$(CELLS),build/views/$(c).lef)

build/lib/.stamp: $(foreach c,$(CELLS),$(R)/char/$(c).json)
	$(PY) -m nesttile.views.libgen build/lib >/dev/null && touch $@

liberty: cells
	@$(MAKE) --no-print-directory build/lib/.stamp

check-views: views liberty
	$(PY) -m nesttile.views.write --check build/views
	$(PY) -m nesttile.views.libgen --check build/lib

update-views: views liberty
	$(PY) -m nesttile.views.libgen --update build/lib
	@$(MAKE) --no-print-directory views
	$(PY) -m nesttile.views.write --update build/views
	@$(MAKE) --no-print-directory update-reports

# library table + datasheets (generated from committed lib/ + our layouts + the kit, at run time)
build/reports/.stamp: lib/*.lib $(SRC)
	mkdir -p build/reports
	$(PY) -m nesttile.reports.libtable build/reports/library.md build/reports/datasheets
	$(PY) -m nesttile.signoff.kitxor build/reports/kit_xor.md > /dev/null
	touch $@

reports: setup
	@$(MAKE) --no-print-directory build/reports/.stamp

check-reports: reports
	diff -u reports/library.md build/reports/library.md
	diff -ru docs/datasheets build/reports/datasheets
	diff -u reports/kit_xor.md build/reports/kit_xor.md

update-reports: reports
	cp build/reports/library.md build/reports/kit_xor.md reports/
	mkdir -p docs/datasheets && cp build/reports/datasheets/*.md docs/datasheets/

summary: cells views liberty
	@$(MAKE) --no-print-directory build/pnr_smoke/result.txt
	$(PY) -m nesttile.views.write --check build/views
	$(PY) -m nesttile.views.libgen --check build/lib
	@$(MAKE) --no-print-directory check-reports
	LIBDIR=lib sta -no_init -exit scripts/sta_read.tcl > build/sta_read.log 2>&1; \
	  if grep -qiE "warning|error" build/sta_read.log || ! grep -q STA_READ_OK build/sta_read.log; then \
	    cat build/sta_read.log; echo "OpenSTA did not read the Liberty files cleanly"; exit 1; fi; \
	  grep STA_READ_OK build/sta_read.log
	$(PY) -m nesttile.template_doc build/template.md && diff -u docs/template.md build/template.md
	@grep -E "^(drvs|instances|seconds):" build/pnr_smoke/result.txt
	$(PY) -m nesttile.flow summary

# test = the whole build, stage by stage with wall times (build/stage_times.md), then pytest
STAGE = scripts/stage.sh
test: setup
	@rm -f build/stage_times.md
	@$(STAGE) "cells: gds drc pins lvs pex func char arc + abutment array" $(MAKE) --no-print-directory cells
	@$(STAGE) "liberty: both corners from all cells" $(MAKE) --no-print-directory liberty
	@$(STAGE) "views + reports + P&R smoke + checks + summary" $(MAKE) --no-print-directory summary
	@$(STAGE) "pytest" $(PY) -m pytest -q tests
	@cat build/stage_times.md

# issue 4 / 14: the adder macro, in two variants a user picks like a drive strength:
# d = nt_dcv__adder8d (dense), f = nt_dcv__adder8f (fast); same ports (nesttile/macro/variant.py).
# `adder` = layout, DRC, LVS, R+C extraction, views of every variant (CI runs it in pytest);
# the long proofs below are make targets of their own (see reports/adder_exhaustive.md for times).
ADDER_VARIANTS ?= d f
ADDER_VARIANT  ?= f
ADDER_THREADS ?= 1
ADDER_JOBS    ?= 2
EXH     = $(PY) -m nesttile.macro.exhaustive
adder: setup
	for v in $(ADDER_VARIANTS); do $(PY) -m nesttile.macro.flow all --variant $$v || exit 1; done

# all 65,536 operand pairs at tt and ss of one variant (ADDER_VARIANT), one ngspice session per corner,
# both corners side by side
adder-exhaustive: adder
	$(EXH) subset --variant $(ADDER_VARIANT) --corner tt & \
	  $(EXH) subset --variant $(ADDER_VARIANT) --corner ss; s=$$?; wait $$! && [ $$s = 0 ]
	$(EXH) subset-lumped --variant $(ADDER_VARIANT) --corner tt & \
	  $(EXH) subset-lumped --variant $(ADDER_VARIANT) --corner ss; s=$$?; wait $$! && [ $$s = 0 ]
	$(EXH) run --variant $(ADDER_VARIANT) --corner tt --threads $(ADDER_THREADS) & \
	  $(EXH) run --variant $(ADDER_VARIANT) --corner ss --threads $(ADDER_THREADS); s=$$?; wait $$! && [ $$s = 0 ]
	mkdir -p build/reports
	$(EXH) report --variant $(ADDER_VARIANT) --out build/reports/adder_exhaustive.md
	@echo "compare with (and commit as) reports/adder_exhaustive.md"

# timing trials behind the exhaustive run's settings (report table): the same 1000 vectors per variant
TRIAL   = $(EXH) run --variant $(ADDER_VARIANT) --corner tt --start 30000 --limit 1000
adder-trials: adder
	$(TRIAL) & $(TRIAL) --order gray-low & $(TRIAL) --order random & wait
	$(TRIAL) --rails extracted & $(TRIAL) --accurate & $(TRIAL) --no-bypass & wait
	$(TRIAL) --threads 4

# every variant beside an 8-bit ripple of the kit's sky130_fd_sc_hd__fa_1, one ngspice run per corner
adder-compare: adder
	$(PY) -m nesttile.macro.compare --corner tt
	$(PY) -m nesttile.macro.compare --corner ss
	mkdir -p build/reports
	$(PY) -m nesttile.macro.compare report --out build/reports/adder_vs_fa1.md
	diff -u reports/adder_vs_fa1.md build/reports/adder_vs_fa1.md

# macro Liberty of every variant (NLDM from ngspice on the extracted netlist), both corners,
# compared with the committed files
adder-liberty: adder
	for v in $(ADDER_VARIANTS); do \
	  $(PY) -m nesttile.macro.char --variant $$v --corner tt --jobs $(ADDER_JOBS) && \
	  $(PY) -m nesttile.macro.char --variant $$v --corner ss --jobs $(ADDER_JOBS) && \
	  $(PY) -m nesttile.macro.char liberty build/adder8/lib --variant $$v && \
	  $(PY) -m nesttile.macro.char check build/adder8/lib --variant $$v || exit 1; done

# issue 6: density beside the kit, and the via-stack R/C study (plot drawn into build/viastack/)
density: setup
	mkdir -p build/reports
	$(PY) -m nesttile.reports.density build/reports/density.md
	diff -u reports/density.md build/reports/density.md

viastack: setup
	mkdir -p build/viastack build/reports
	$(PY) -m nesttile.reports.viastack build/reports/viastack.md --png build/viastack/viastack_trend.png
	diff -u reports/viastack.md build/reports/viastack.md

# issue 5 (work in progress): N mismatch runs per DCVSL leaf and corner
N ?= 1000
mc: setup
	$(PY) -m nesttile.mc.run all --n $(N) --corner all --report build/reports/mc_$(N).md

# the integration block: every cell routed, merged GDS signed off (tests/test_block.py runs it in CI,
# and the same block with the fast adder swapped in: `python -m nesttile.pnr.block --adder f`)
block: setup
	mkdir -p build/block
	$(PY) -m nesttile.pnr.block build/block --report build/block/block.md
	diff -u reports/block.md build/block/block.md

# the same block through OpenROAD-flow-scripts with platform/nt_dcv (nothing written into $$FLOW_HOME)
orfs-block: setup
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/platform/nt_dcv/block/config.mk WORK_HOME=$(CURDIR)/build/orfs route

clean:
	rm -rf build
