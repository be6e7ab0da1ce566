# SPDX-License-Identifier: Apache-2.0
# One clock on the port; the KAPWR buffer and inverter are part of its tree.
# Inputs and outputs get a fifth of the period outside the block.
current_design lpflow_block

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {sleep din[*]}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {dout[*]}]
