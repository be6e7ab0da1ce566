# SPDX-License-Identifier: Apache-2.0
# The delay of a path through a mapped or hand-written netlist with our
# Liberty: report_checks for a rising and a falling launch at the input port,
# the data arrival time being the sum of the cell delays (no wire delays).
# Usage: YAPS_LIBERTY_FILE=lib YAPS_NETLIST=chain.v YAPS_SDC=chain.sdc \
#        YAPS_FROM=in YAPS_TO=out sta -no_init -exit sta/path_delay.tcl
foreach v {YAPS_LIBERTY_FILE YAPS_NETLIST YAPS_SDC YAPS_FROM YAPS_TO} {
  if { ![info exists ::env($v)] } {
    puts "Error: set $v"
    exit 1
  }
}
read_liberty $::env(YAPS_LIBERTY_FILE)
read_verilog $::env(YAPS_NETLIST)
link_design top
source $::env(YAPS_SDC)
set from [get_ports $::env(YAPS_FROM)]
set to [get_ports $::env(YAPS_TO)]
puts "yaps: rise launch"
report_checks -rise_from $from -to $to -fields {slew cap input_pins} -digits 6
puts "yaps: fall launch"
report_checks -fall_from $from -to $to -fields {slew cap input_pins} -digits 6
