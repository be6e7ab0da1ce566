# SPDX-License-Identifier: Apache-2.0
# OpenROAD-flow-scripts configuration of lpflow_block on sky130hd. flow/run.sh
# passes PLATFORM_DIR (a copy of the platform in the run folder) and LIB_FILES
# (the merged Liberty) on make's command line.
FLOW_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_SCRIPTS_DIR := $(abspath $(FLOW_BLOCK_DIR)/../../scripts)

export DESIGN_NAME = lpflow_block
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_BLOCK_DIR)/lpflow_block.v
export SDC_FILE      = $(FLOW_BLOCK_DIR)/constraint.sdc

# A fixed core of about 60 um square, on whole sites (0.46 um) and rows
# (2.72 um): a few rows, the PDN's met4 and met5 straps
# (27.14 and 27.2 um pitch) cross it twice, and the pins have room.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0

# CTS as the platform runs it, without the dummy loads it hangs on leaf
# nets: a load's output drives no net, and OpenSTA counts it as an
# unannotated driver when it reads the SPEF.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# KAPWR joins VDD (flow/scripts/pdn.tcl) before the platform's grid.
export PDN_TCL = $(FLOW_SCRIPTS_DIR)/pdn.tcl
# The KAPWR clock buffers are kept once their supplies are connected.
export POST_PDN_TCL = $(FLOW_SCRIPTS_DIR)/dont_touch.tcl
# A met1 bridge from each KAPWR strip to the row's VPWR rail.
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SCRIPTS_DIR)/kapwr_bridge.tcl
# The netlist with supplies that LVS compares.
export POST_FINAL_REPORT_TCL = $(FLOW_SCRIPTS_DIR)/write_lvs_netlist.tcl
