# SPDX-License-Identifier: Apache-2.0
# Activities for report_power on the mapped iso_domain design, the same as
# the ngspice stimulus: clk a 10 ns square wave; a toggles every 10 ns
# (1 transition per clock period), d every 20 ns (0.5); sleep, b and c held at
# 0, 0 and 1 (duty = probability of 1), so that y follows a. 0.05 ns (20-80%)
# input ramps, 5 fF on every output.
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
set_power_activity -input_ports [get_ports a] -activity 1 -duty 0.5
set_power_activity -input_ports [get_ports d] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports {sleep b}] -activity 0 -duty 0
set_power_activity -input_ports [get_ports c] -activity 0 -duty 1
