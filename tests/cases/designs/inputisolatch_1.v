// SPDX-License-Identifier: Apache-2.0
// The function of lpflow_inputisolatch_1: a latch, transparent while SLEEP_B
// is high (Yosys reports the latch it infers).
module top(input d, input sleep_b, output reg q);
  always @* if (sleep_b) q = d;
endmodule
