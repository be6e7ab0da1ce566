// SPDX-License-Identifier: Apache-2.0
// A buffer: Yosys removes buffers as no logic, so the KAPWR buffer is
// instantiated (its supply cannot be inferred either).
module top(input a, output y);
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u0 (.A(a), .X(y));
endmodule
