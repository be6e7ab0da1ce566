# SPDX-License-Identifier: Apache-2.0
# The boundary of chain_kapwr.v, the same as its ngspice deck's: a 0.05 ns
# (20-80%) input ramp and 10 fF on the output.
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [get_ports out]
