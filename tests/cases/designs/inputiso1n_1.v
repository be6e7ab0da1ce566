// SPDX-License-Identifier: Apache-2.0
// The function of lpflow_inputiso1n_1: X = A | !SLEEP_B.
module top(input a, input sleep_b, output y);
  assign y = a | ~sleep_b;
endmodule
