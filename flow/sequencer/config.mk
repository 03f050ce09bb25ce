export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(DESIGN_DIR)/keep_flops.tcl

# the SDC is in ns, and abc reads the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timing corners
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is set by area, because it must hold both the VDD and the VSS
# strap of the platform's met4 and met5 grid, whose pitch is 27 um.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.35

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
