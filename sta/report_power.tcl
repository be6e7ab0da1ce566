# SPDX-License-Identifier: Apache-2.0
# report_power on a mapped netlist with our Liberty: the design total and one
# line per instance (internal, switching, leakage, total in W), so that a test
# can set them against a direct ngspice run of the same netlist.
# Usage: YAPS_LIBERTY_FILE=lib YAPS_NETLIST=mapped.v YAPS_SDC=activity.sdc \
#        sta -no_init -exit sta/report_power.tcl
foreach v {YAPS_LIBERTY_FILE YAPS_NETLIST YAPS_SDC} {
  if { ![info exists ::env($v)] } {
    puts "Error: set $v"
    exit 1
  }
}
read_liberty $::env(YAPS_LIBERTY_FILE)
read_verilog $::env(YAPS_NETLIST)
link_design top
# Clock, input transitions, loads and set_power_activity.
source $::env(YAPS_SDC)
report_power -digits 8
report_power -instances [get_cells *] -digits 8
