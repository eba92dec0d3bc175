# pavdrive_logic through the kit's stock flow, read by $(FLOW_HOME)/Makefile
export PLATFORM         = asap7
export DESIGN_NAME      = pavdrive_logic
export DESIGN_NICKNAME  = pavdrive_logic

export VERILOG_FILES    = $(sort $(wildcard $(PAVDRIVE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# The platform's adder map turns every adder into a ripple chain of full-adder cells, which held the
# code block's scaled product within a few ps of the word clock at slow. Left empty, Yosys maps
# adders to lookahead logic that ABC then sizes.
export ADDER_MAP_FILE   =
export SDC_FILE         = $(PAVDRIVE_ROOT)/flow/constraints.sdc
export PAVDRIVE_SDC     = $(SDC_FILE)

# corners
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.45
# A free site beside every cell leaves the router fewer end-of-line and spacing conflicts to
# mend, which saved about 110 CPU seconds a run with the slacks within 0.6 ps
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_CTS_TCL      = $(PAVDRIVE_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL     = $(PAVDRIVE_ROOT)/flow/post_cts.tcl

# no IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
