# SPDX-License-Identifier: Apache-2.0
# The chain's boundary, the same as the ngspice deck's: a 0.05 ns (20-80%)
# input ramp, 10 fF on the output, the enables held (sleep_b high, sleep low).
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [get_ports out]
set_case_analysis 1 [get_ports sleep_b]
set_case_analysis 0 [get_ports sleep]
