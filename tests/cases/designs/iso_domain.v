// SPDX-License-Identifier: Apache-2.0
// A small power-domain crossing on the merged library: signals of a
// switched-off domain are clamped by isolation cells, a clock is buffered on
// the always-on KAPWR rail, an input is held by the isolation latch, and the
// plain logic between them (y) is left for ABC to map onto the library.
// Isolation and the KAPWR supply are semantics that Yosys and ABC cannot
// infer, so those cells are instantiated.
module top(input clk, input sleep, input a, input b, input c, input d,
           output ck_kapwr, output ck_kapwr_n, output q, output y);
  wire a_iso, b_iso, c_iso, ck_buf;
  wire sleep_b = ~sleep;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 iso_a (.A(a), .SLEEP(sleep), .X(a_iso));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 iso_b (.A(b), .SLEEP_B(sleep_b), .X(b_iso));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 iso_c (.A(c), .SLEEP(sleep), .X(c_iso));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 ckb (.A(clk), .X(ck_buf));
  sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 ckg (.A(ck_buf), .SLEEP(sleep), .X(ck_kapwr));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 cki (.A(ck_buf), .Y(ck_kapwr_n));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 hold (.D(d), .SLEEP_B(sleep_b), .Q(q));
  assign y = (a_iso & ~b_iso) | ~c_iso;
endmodule
