# gcd (the ORFS reference design, $FLOW_HOME/designs/src/gcd/gcd.v, read at run time) on the
# nt_dcv platform.  The RTL is synthesised by nesttile.synth (ORFS yosys/abc cannot map
# dual-rail cells): `make synth` writes build/synth/gcd/gcd.v, handed in here as
# SYNTH_NETLIST_FILES.  Used by `make gcd-compare`:
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/platform/nt_dcv/gcd/config.mk WORK_HOME=<repo>/build/orfs_gcd finish
# A copy elsewhere needs NT_ROOT=<nest-tile checkout>.
_NT_GCD_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
NT_ROOT ?= $(abspath $(_NT_GCD_DIR)/../../..)
ifeq ($(wildcard $(NT_ROOT)/platform/nt_dcv/config.mk),)
$(error NT_ROOT=$(NT_ROOT) is not a nest-tile checkout (this config was copied out of it?): set NT_ROOT=<path to nest-tile>)
endif
export PLATFORM      = nt_dcv
export PLATFORM_DIR  = $(NT_ROOT)/platform/nt_dcv
export DESIGN_NAME   = gcd
export DESIGN_NICKNAME = gcd_nt_dcv
export SYNTH_NETLIST_FILES ?= $(NT_ROOT)/build/synth/gcd/gcd.v
export SDC_FILE      ?= $(NT_ROOT)/platform/nt_dcv/gcd/constraint.sdc
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.60
export GPL_TIMING_DRIVEN ?= 0
export GPL_ROUTABILITY_DRIVEN ?= 0
export TNS_END_PERCENT = 100
