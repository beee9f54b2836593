# ORFS design of the test-mode sequencer, read with HINREAD_ROOT set by flow/run.sh
export DESIGN_NAME = hinread_screen
export DESIGN_NICKNAME = hinread_screen
export PLATFORM = sky130hd

export VERILOG_FILES = $(HINREAD_ROOT)/rtl/hinread_screen.sv
export SDC_FILE = $(HINREAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS takes the first number after -period as picoseconds, and our SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Timing repair after the tree reads the SDC again, so that port delays follow the registers' mean
# clock arrival. SDC_FILE is no longer set at that stage, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HINREAD_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(HINREAD_ROOT)/flow/constraint.sdc
