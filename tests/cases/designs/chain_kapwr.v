// SPDX-License-Identifier: Apache-2.0
// A three-cell timed path of the KAPWR clock buffer, the surrogate's CI
// sample: in -> clkbufkapwr_2 -> clkbufkapwr_2 -> clkbufkapwr_2 -> out.
module top(input in, output out);
  wire n1, n2;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u3 (.A(n2), .X(out));
endmodule
