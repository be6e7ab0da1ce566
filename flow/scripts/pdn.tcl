# SPDX-License-Identifier: Apache-2.0
# The platform's power grid, with every KAPWR pin on VDD: the design has one
# supply, so the always-on supply of the KAPWR cells is the primary one. The
# platform's global connections leave KAPWR open (its VPWR pattern does not
# match it).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^KAPWR$} -power
source $::env(PLATFORM_DIR)/pdn.tcl
