# OpenROAD-flow-scripts' stock flow for kadra_ctrl on asap7.
# scripts/flow.tcl copies this folder into the run folder DIR and runs
#   make -C $FLOW_HOME WORK_HOME=DIR DESIGN_CONFIG=DIR/config.mk KADRA_RTL=<rtl folder>
# so every path here is this file's own folder or KADRA_RTL.
KADRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = kadra_ctrl

# The IP is built of the kit's LVT devices, and so is its logic.
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(KADRA_RTL)/*.sv))
export SDC_FILE           = $(KADRA_FLOW)/kadra_ctrl.sdc

# Synthesis maps at the slow library; placement, the tree and routing
# repair and time both libraries, 5 % derate from the SDC.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Floorplan: about 9,000 cells, kept loose so that routing is clean.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Two threads: in CI the flow runs beside eight ngspice benches.
export NUM_CORES = 2

# Timing of each library on its own and the power at 400 MHz, written by
# the final report step into REPORTS_DIR/6_kadra_corners.rpt.
export POST_FINAL_REPORT_TCL = $(KADRA_FLOW)/final_corners.tcl
