// SPDX-License-Identifier: Apache-2.0
// The function of lpflow_isobufsrckapwr_16: X = A & !SLEEP.
module top(input a, input sleep, output y);
  assign y = a & ~sleep;
endmodule
