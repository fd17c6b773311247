# nt_block (tests/cases/block_cells.v: the integration block without the adder hard
# macro; the macro is placed by the plain-OpenROAD flow, nesttile/pnr/block.py) through
# OpenROAD-flow-scripts on the nt_dcv platform.
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/platform/nt_dcv/block/config.mk \
#        WORK_HOME=$PWD/build/orfs GPL_TIMING_DRIVEN=0 GPL_ROUTABILITY_DRIVEN=0 route
# (run from the repository root). Dual-rail logic has no yosys/abc mapping, so the
# hand-written gate-level netlist is handed in directly (SYNTH_NETLIST_FILES).
_NT_BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
# NT_ROOT: the nest-tile checkout.  Default: where this file lies in the repository; a
# copy of this file elsewhere needs NT_ROOT=<checkout> on the make line (or in the copy).
NT_ROOT ?= $(abspath $(_NT_BLOCK_DIR)/../../..)
ifeq ($(wildcard $(NT_ROOT)/platform/nt_dcv/config.mk),)
$(error NT_ROOT=$(NT_ROOT) is not a nest-tile checkout (this config was copied out of it?): set NT_ROOT=<path to nest-tile>)
endif
export PLATFORM      = nt_dcv
export PLATFORM_DIR  = $(NT_ROOT)/platform/nt_dcv
export DESIGN_NAME   = nt_block
export DESIGN_NICKNAME = nt_block
export SYNTH_NETLIST_FILES ?= $(NT_ROOT)/tests/cases/block_cells.v
export SDC_FILE      ?= $(NT_ROOT)/platform/nt_dcv/block/constraint.sdc
# same floorplan as nesttile/pnr/block.py (die/core in um, core on the 0.46 x 2.38 grid)
export DIE_AREA      = 0 0 28.06 28.56
export CORE_AREA     = 2.76 2.38 25.3 26.18
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN ?= 0
export GPL_ROUTABILITY_DRIVEN ?= 0
# keep the hand netlist as written (no port buffers), so LVS compares against block.v
export DONT_BUFFER_PORTS = 1
