// SPDX-License-Identifier: Apache-2.0
// The function of lpflow_clkinvkapwr_8: Y = !A.
module top(input a, output y);
  assign y = ~a;
endmodule
