export DESIGN_NAME = rapmix_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rapmix_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# keep the binary step code, because fsm recoding to one-hot drops the return of an undefined code to idle
export SYNTH_ARGS = -nofsm

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# timing corners
# ss_100C_1v60 and ff_n40C_1v95 are the kit's Liberty corners nearest the 1.62 to 1.98 V supply that sign-off
# times a sky130hd block at. ss_n40C_1v60 is slower still, by about 0.5 ns on the worst path, well inside the setup slack.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port delays count from the built tree, so the sdc is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQ_SDC_FILE = $(SDC_FILE)

# router bounded by iterations
export DETAILED_ROUTE_END_ITERATION = 20
