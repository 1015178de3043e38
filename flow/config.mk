export DESIGN_NAME = vfc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vfc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/vfc_counter.sdc

# adders left to ABC, which maps for the fin period
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 2100

# the stock flow unsets SDC_FILE before clock tree synthesis
export COUNTER_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# slow and fast corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
