# SPDX-License-Identifier: Apache-2.0
# Keeps the KAPWR clock buffers from the resizer, which removes them as
# redundant buffers otherwise. Run after the PDN's global connections:
# global_connect skips a dont_touch instance (ODB-0383), leaving its supplies
# open. Only the buffers: CTS moves the sinks of the clock net they drive,
# and a dont_touch sink (the KAPWR clock inverter) stops it (ODB-0370).
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "sky130_fd_sc_hd__lpflow_clkbufkapwr_*" [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
  }
}
