# betsi_ctrl on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME = betsi_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/betsi_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 70
export PLACE_DENSITY    = 0.8
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# timing at both corners
# Repair hold to 0.1 ns, because the flow times without the 5 % derate of the
# final check.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# final netlist
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/supply_netlist.tcl
