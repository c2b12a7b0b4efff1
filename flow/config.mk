# fairtap_ctrl on sky130hd, for the stock OpenROAD flow scripts
here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fairtap_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(here)/../rtl/fairtap_ctrl.sv
export SDC_FILE           = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at the slow and fast corners together. The kit has no Liberty view at 125 C, so we take
# ss at 100 C and 1.60 V, and ff at -40 C and 1.95 V, whose supplies lie past the 1.71 and 1.89 V
# of the specification's slow and fast corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Each corner's worst slack, in the final report's own session
export POST_FINAL_REPORT_TCL = $(here)/corner_slack.tcl
