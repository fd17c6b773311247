# nt_dcv: OpenROAD-flow-scripts platform for the nest-tile DCVSL library (SKY130).
# Use it from outside $FLOW_HOME (nothing is written there):
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/platform/nt_dcv/block/config.mk \
#        WORK_HOME=<repo>/build/orfs route
# A design config sets PLATFORM = nt_dcv and PLATFORM_DIR = this folder.
# The kit tech LEF is read in place from $PDK_ROOT/$PDK at run time.
NT_ROOT      := $(abspath $(PLATFORM_DIR)/../..)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set (the folder holding the process kits))
endif
PDK          ?= sky130A

export PROCESS = 130
export TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# our SITE (nt_dcv_site, 0.46 x 2.38) + every cell MACRO (python -m nesttile.pnr.block --update-lef)
export SC_LEF = $(PLATFORM_DIR)/nt_dcv.lef
export CORNER ?= tt
ifeq ($(CORNER),ss)
export LIB_FILES = $(NT_ROOT)/lib/nt_dcv_ss_100C_1v60.lib $(ADDITIONAL_LIBS)
else
export LIB_FILES = $(NT_ROOT)/lib/nt_dcv_tt_025C_1v80.lib $(ADDITIONAL_LIBS)
endif
# cell GDS are built from source (make cells -> build/gds); ORFS `finish` streams the
# routed design with them, through a KLayout tech file generated at run time from the
# kit's sky130A.lyt (klayout_tech.py, written under build/, never committed)
export GDS_FILES = $(wildcard $(NT_ROOT)/build/gds/nt_dcv__*.gds) $(ADDITIONAL_GDS)
export KLAYOUT_TECH_FILE = $(NT_ROOT)/build/platform/nt_dcv.lyt
_NT_LYT := $(shell python3 $(PLATFORM_DIR)/klayout_tech.py $(KLAYOUT_TECH_FILE) 2>&1)
ifneq ($(_NT_LYT),)
$(error nt_dcv: cannot write the KLayout tech file: $(_NT_LYT))
endif
# clock-tree synthesis with our static buffers (two drives)
export CTS_BUF_CELL ?= nt_dcv__buf_4
export CTS_BUF_LIST ?= nt_dcv__buf_2 nt_dcv__buf_4

# global_place.tcl reads this variable even when empty
export DONT_USE_CELLS ?=

export PLACE_SITE = nt_dcv_site
export TAP_CELL_NAME = nt_dcv__tapvpwrvgnd_1
export NT_TAP_DISTANCE ?= 7
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES ?= $(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

export FILL_CELLS ?= nt_dcv__fill_4 nt_dcv__fill_2 nt_dcv__fill_1
export TIEHI_CELL_AND_PORT = nt_dcv__tiehi_1 HI
export TIELO_CELL_AND_PORT = nt_dcv__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = nt_dcv__buf_1 A X
export ABC_DRIVER_CELL = nt_dcv__buf_1
export ABC_LOAD_IN_FF = 5

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export PLACE_DENSITY ?= 0.60
export MACRO_PLACE_HALO ?= 4 4

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
