// SPDX-License-Identifier: Apache-2.0
// A three-cell timed path: in -> inputiso1n_1 (SLEEP_B high, passes A) ->
// clkbufkapwr_2 -> isobufsrc_4 (SLEEP low, passes A) -> out.
module top(input in, input sleep_b, input sleep, output out);
  wire n1, n2;
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u1 (.A(in), .SLEEP_B(sleep_b), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u3 (.A(n2), .SLEEP(sleep), .X(out));
endmodule
