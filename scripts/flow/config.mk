# slab_trim_reg on sky130hd through the stock flow; SLAB_ROOT is the repository's root
export DESIGN_NAME = slab_trim_reg
export DESIGN_NICKNAME = slab_trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(SLAB_ROOT)/rtl/slab_trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SLAB_ROOT)/scripts/flow/slab_trim_reg.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script gets its own copy of the path
export SLAB_SDC = $(SLAB_ROOT)/scripts/flow/slab_trim_reg.sdc

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 7.36 8.16 52.44 51.68
export PLACE_DENSITY = 0.45

# timing corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree with port delays taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SLAB_ROOT)/scripts/flow/post_cts.tcl
