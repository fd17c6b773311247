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
# phase 2: current-mode cells (own rows; func = stated swing + function at the differential crossing)
CML_CELLS = $(shell $(PY) -c "from nesttile import library; print(' '.join(library.cml_names()))")

.PHONY: release adder adder-exhaustive adder-trials adder-compare adder-liberty density viastack mc block orfs-block all setup cells views liberty reports check-reports update-reports check-views update-views summary test clean corners corner-choice mc-skew adder-corners cml-compare cml-corners synth gcd gcd-test gcd-compare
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
$(R)/recheck/%.json: $(R)/pex/%.json $(wildcard lib/*.lib)
	$(PY) -m nesttile.flow recheck $*
$(R)/models/check.json: cells/*/*.cdl nesttile/char/modelcheck.py nesttile/char/models.py
	$(PY) -m nesttile.char.modelcheck --out $@
$(R)/array/abutment_array.json: $(SRC)
	$(PY) -m nesttile.flow array
$(R)/cmlarray/cml_array.json: $(SRC)
	$(PY) -m nesttile.flow cmlarray
# a CML cell's check runs the bias cell and CML buffers (drivers, fan-out) beside it
$(foreach c,$(CML_CELLS),$(R)/func/$(c).json): $(R)/pex/nt_dcv__cmlbias_1.json $(R)/pex/nt_dcv__cmlbuf_1.json
build/views/%.lef: $(SRC)
	$(PY) -m nesttile.views.write $* build/views >/dev/null
build/pnr_smoke/result.txt: $(SRC)
	mkdir -p build/pnr_smoke
	$(PY) -m nesttile.pnr.smoke build/pnr_smoke > $@.tmp && mv $@.tmp $@

STEPS   = gds drc pins lvs pex func char recheck
CML_STEPS = gds drc pins lvs pex func char
RESULTS = $(R)/models/check.json $(foreach s,$(STEPS),$(foreach c,$(CELLS),$(R)/$(s)/$(c).json)) $(R)/array/abutment_array.json \
	$(foreach s,$(CML_STEPS),$(foreach c,$(CML_CELLS),$(R)/$(s)/$(c).json)) $(R)/cmlarray/cml_array.json

cells: setup
	@$(MAKE) --no-print-directory $(RESULTS)

views: setup
	@$(MAKE) --no-print-directory $(foreach c,$(CELLS) $(CML_CELLS),build/views/$(c).lef)

build/lib/.stamp: $(foreach c,$(CELLS),$(R)/char/$(c).json)
	$(PY) -m nesttile.views.libgen build/lib >/dev/null && touch $@
build/cmllib/.stamp: $(foreach c,$(CML_CELLS),$(R)/char/$(c).json)
	$(PY) -m nesttile.views.cmllib build/cmllib >/dev/null && touch $@

# the Liberty files need only the characterisation (not the re-check of the committed files,
# which a deliberate change must be able to update: make update-views, then make)
liberty: setup
	@$(MAKE) --no-print-directory build/lib/.stamp build/cmllib/.stamp

check-views: views liberty
	$(PY) -m nesttile.views.write --check build/views
	$(PY) -m nesttile.views.libgen --check build/lib
	$(PY) -m nesttile.views.cmllib --check build/cmllib

update-views: views liberty
	$(PY) -m nesttile.views.libgen --update build/lib
	$(PY) -m nesttile.views.cmllib --update build/cmllib
	@$(MAKE) --no-print-directory views
	$(PY) -m nesttile.views.write --update build/views
	@$(MAKE) --no-print-directory update-reports

# library table + datasheets (generated from committed lib/ + our layouts + the kit, at run time)
build/reports/.stamp: lib/*.lib $(SRC)
	mkdir -p build/reports
	$(PY) -m nesttile.reports.libtable build/reports/library.md build/reports/datasheets
	$(PY) -m nesttile.reports.cmlsheet build/reports/datasheets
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
	$(PY) -m nesttile.views.cmllib --check build/cmllib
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
	@$(STAGE) "cells: gds drc pins lvs pex func char recheck + abutment array" $(MAKE) --no-print-directory cells
	@$(STAGE) "liberty: every corner from all cells" $(MAKE) --no-print-directory liberty
	@$(STAGE) "views + reports + P&R smoke + checks + summary" $(MAKE) --no-print-directory summary
	@$(STAGE) "pytest" bash -c "set -o pipefail; $(PY) -m pytest -q tests 2>&1 | tee build/pytest.log"
	@cat build/stage_times.md

# issue 15: every corner of nesttile.char.models.CORNERS.  `corners` = function on the R+C netlist
# and characterisation at every corner (the char step), lib/nt_dcv_<corner>.lib rewritten, the
# independent re-check (nesttile.recheck) of every arc of every cell at every corner, Monte Carlo of
# the DCVSL leaves at every corner (CORNER_MC_N runs, the 1.5 x criterion), reports/corners.md compared.
CORNER_LIST  = $(shell $(PY) -c "from nesttile.char.models import CORNERS; print(' '.join(CORNERS))")
CORNER_MC_N ?= 100
MC_JOBS     ?= 3
build/recheck/%.json: lib/*.lib $(SRC)
	@mkdir -p build/recheck
	$(PY) -m nesttile.recheck all --corner $* --quiet --out $@.tmp; s=$$?; mv $@.tmp $@; exit $$s
corners: setup
	@$(MAKE) --no-print-directory liberty
	$(PY) -m nesttile.views.libgen --update build/lib
	@$(MAKE) --no-print-directory $(foreach c,$(CORNER_LIST),build/recheck/$(c).json)
	mkdir -p build/reports
	$(PY) -m nesttile.mc.run all --n $(CORNER_MC_N) --corner all --jobs $(MC_JOBS) --report build/reports/mc_corners_$(CORNER_MC_N).md
	$(PY) -m nesttile.reports.corners build/reports/corners.md
	diff -u reports/corners.md build/reports/corners.md

# the measurement behind the temperatures of the sf / fs / cold-ss corners (build/reports/corner_choice.md)
corner-choice: setup
	mkdir -p build/reports
	$(PY) -m nesttile.reports.cornerchoice build/reports/corner_choice.md --jobs $(MC_JOBS)

# the sf / fs mismatch proof behind reports/mc_1000_sf_fs.md (1000 runs per leaf)
mc-skew: setup
	mkdir -p build/reports
	$(PY) -m nesttile.mc.run all --n 1000 --corner sf,fs --jobs $(MC_JOBS) --report build/reports/mc_1000_sf_fs.md

# the adder macro's CI subset (632 vectors on the R+C extraction vs the Verilog model and a + b) at every corner
adder-corners: adder
	for c in $(CORNER_LIST); do $(PY) -m nesttile.macro.exhaustive subset --corner $$c || exit 1; done

# issue 4: the adder macro.  `adder` = layout, DRC, LVS, R+C extraction, views (CI runs it in pytest);
# the long proofs below are make targets of their own (see reports/adder_exhaustive.md for times).
ADDER_THREADS ?= 2
adder: setup
	$(PY) -m nesttile.macro.flow all

# all 65,536 operand pairs at tt and ss, one ngspice session per corner, both corners side by side
adder-exhaustive: adder
	$(PY) -m nesttile.macro.exhaustive subset --corner tt & \
	  $(PY) -m nesttile.macro.exhaustive subset --corner ss; s=$$?; wait $$! && [ $$s = 0 ]
	$(PY) -m nesttile.macro.exhaustive subset-lumped --corner tt & \
	  $(PY) -m nesttile.macro.exhaustive subset-lumped --corner ss; s=$$?; wait $$! && [ $$s = 0 ]
	$(PY) -m nesttile.macro.exhaustive run --corner tt --threads $(ADDER_THREADS) & \
	  $(PY) -m nesttile.macro.exhaustive run --corner ss --threads $(ADDER_THREADS); s=$$?; wait $$! && [ $$s = 0 ]
	mkdir -p build/reports
	$(PY) -m nesttile.macro.exhaustive report --out build/reports/adder_exhaustive.md
	@echo "compare with (and commit as) reports/adder_exhaustive.md"

# timing trials behind the exhaustive run's settings (report table): the same 1000 vectors per variant,
# one after the other (each sees the machine alone as far as we can make it: uptime is recorded per trial).
# --pwl --history: PWL inputs that also carry vectors 0..29999 before t = 0, as the full run's do at vector 30000.
TRIAL   = $(PY) -m nesttile.macro.exhaustive run --corner tt --start 30000 --limit 1000
TRIALS  = "" "--threads 2" "--threads 4" "--threads 8" "--copies 2" "--copies 2 --threads 2" \
	  "--copies 4 --threads 4" "--copies 8" "--copies 8 --threads 8" "--pwl" "--pwl --history" "--tmax 11"
adder-trials: adder
	for t in $(TRIALS); do $(TRIAL) $$t || exit 1; done

# our macro beside an 8-bit ripple of the kit's sky130_fd_sc_hd__fa_1, one ngspice run per corner
adder-compare: adder
	$(PY) -m nesttile.macro.compare --corner tt
	$(PY) -m nesttile.macro.compare --corner ss
	mkdir -p build/reports
	$(PY) -m nesttile.macro.compare report --out build/reports/adder_vs_fa1.md
	diff -u reports/adder_vs_fa1.md build/reports/adder_vs_fa1.md

# macro Liberty (NLDM from ngspice on the extracted netlist), both corners, compared with the committed files
adder-liberty: adder
	$(PY) -m nesttile.macro.char --corner tt
	$(PY) -m nesttile.macro.char --corner ss
	$(PY) -m nesttile.macro.char liberty build/adder8/lib
	$(PY) -m nesttile.macro.char check build/adder8/lib

# phase 2: the CML xor2 beside the DCVSL xor2 and the kit's xor2_1, one ngspice run (reports/cml.md)
cml-compare: setup
	@$(MAKE) --no-print-directory $(foreach c,nt_dcv__xor2_1 $(CML_CELLS),$(R)/pex/$(c).json)
	mkdir -p build/reports
	$(PY) -m nesttile.reports.cmlcompare build/reports/cml.md
	diff -u reports/cml.md build/reports/cml.md

# the CML checks (swing, function at the crossing, bias window) at every corner of
# nesttile.char.models.CORNERS: ff, sf and fs plug in when the corner machinery lists them
cml-corners: setup
	@$(MAKE) --no-print-directory $(foreach c,$(CML_CELLS),$(R)/pex/$(c).json)
	@for k in $$($(PY) -c "from nesttile.char.models import CORNERS; print(' '.join(CORNERS))"); do \
	  for c in $(CML_CELLS); do $(PY) -m nesttile.sim.cml $$c $$k > build/cml_$${c}_$$k.json || exit 1; \
	  echo "$$c $$k: pass"; done; done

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
	$(PY) -m nesttile.mc.run all --n $(N) --corner tt,ss --report build/reports/mc_$(N).md

# the integration block: every cell routed, merged GDS signed off (tests/test_block.py runs it in CI)
block: setup
	mkdir -p build/block
	$(PY) -m nesttile.pnr.block build/block --report build/block/block.md
	diff -u reports/block.md build/block/block.md

# the same block through OpenROAD-flow-scripts with platform/nt_dcv (nothing written into $$FLOW_HOME)
orfs-block: setup
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/platform/nt_dcv/block/config.mk WORK_HOME=$(CURDIR)/build/orfs route

# a versioned tarball (build/release/nt_dcv-<VERSION>.tar.gz); refused while FIGURES.md holds a row
LEDGER ?= FIGURES.md
release: setup
	$(PY) -m nesttile.ledger release-check $(LEDGER)
	@$(MAKE) --no-print-directory summary
	$(PY) -m nesttile.release build/release --ledger $(LEDGER)

# issue 16: RTL -> dual-rail netlist (yosys + our converter + the formal check vs the RTL)
RTL ?= $(FLOW_HOME)/designs/src/gcd/gcd.v
TOP ?= gcd
synth: setup
	$(PY) -m nesttile.synth $(RTL) $(TOP)

# gcd from RTL to a signed-off routed block (plain OpenROAD, CTS), gate-level simulation vs the RTL
GCD_PERIOD ?= 33
gcd: setup
	mkdir -p build/gcd
	$(PY) -m nesttile.pnr.gcd build/gcd --period $(GCD_PERIOD) --report build/gcd/gcd.md

# the same as pytest (fixtures, the damaged routed netlist caught by the gate-level simulation);
# not in `make test`: it does not fit the CI budget (FIGURES.md gcd-routed-ci)
gcd-test: setup
	$(PY) -m pytest -q longtests/test_gcd.py

# gcd through OpenROAD-flow-scripts on sky130hd and on nt_dcv, one run, reports/gcd.md
gcd-compare: setup
	mkdir -p build/reports
	$(PY) -m nesttile.reports.gcd_compare build/reports/gcd.md
	@echo "compare with (and commit as) reports/gcd.md"

clean:
	rm -rf build
