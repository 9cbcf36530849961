export PLATFORM = asap7
export DESIGN_NAME = galena_logic
export DESIGN_NICKNAME = galena_logic

export FLOW_SOURCES ?= $(sort $(wildcard rtl/*.sv))
export VERILOG_FILES = $(FLOW_SOURCES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/galena_logic.sdc

# SDC_FILE is unset by the time the post-CTS hook runs
export GALENA_SDC = flow/galena_logic.sdc
export POST_CTS_TCL = flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# synthesis at the slow corner, repair at both
export CORNER = WC
export DFF_LIB_FILE = $(WC_NLDM_DFF_LIB_FILE)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# floorplan: a free site on each side of every cell, so that the router's pin access sees no
# neighbours (it took 22 to 29 CPU minutes in global routing with abutted cells, 1 with these);
# 45% leaves the padding room and keeps the die, and with it the router's work, small
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# global routing ends with no overflow on any layer, so placement spreads for wire length and timing
export GPL_ROUTABILITY_DRIVEN = 0

# M2 and M3 held back in global routing, so that its guides leave the detailed router room there
export FASTROUTE_TCL = flow/fastroute.tcl

export SKIP_LAST_GASP = 1

# the flow bench reads the routed database and the router's own report, not the stage metrics
export SKIP_REPORT_METRICS = 1

# no IR-drop analysis in the final report: nothing reads it, and it took a minute of the flow's
# last stage, on the longest path through CI
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
