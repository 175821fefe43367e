# Stock flow settings of pixel_logic and tof_decode on sky130hd
export PLATFORM         = sky130hd
export DESIGN_NICKNAME  = $(DESIGN_NAME)
export VERILOG_FILES    = $(PROJECT_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE         = $(PROJECT_ROOT)/flow/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# The ports join neighbouring blocks inside the pixel, so they get no buffers
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair at both corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Repair after the tree with the clocks propagated, from the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export FLOW_CONSTRAINTS = $(SDC_FILE)
export POST_CTS_TCL     = $(PROJECT_ROOT)/flow/post_cts.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/dont_touch.tcl
export PRE_CTS_TCL      = $(PROJECT_ROOT)/flow/pre_cts.tcl
export PROJECT_ROOT

# Small clock buffers, because the trees are short and run at 500 MHz. The
# tree builder takes the clock gates for macros and would otherwise insert a
# chain of delay buffers to match their latency to the registers'.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -delay_buffer_derate 0.0 \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}
