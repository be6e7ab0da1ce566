// SPDX-License-Identifier: Apache-2.0
// A small registered block that puts each of the seven lpflow cells on a
// timed path: the KAPWR clock buffer and inverter on the clock, the input
// isolation cells and the isolating buffers on data between flip-flops, and
// the isolation latch opened by the inverted clock. The lpflow cells are
// instantiated because the platform marks them dont_use; the flip-flops are
// the platform's (Yosys maps them), so every combinational stage between two
// registers is one of Yaps's models.
module lpflow_block (
  input  wire       clk,
  input  wire       sleep,   // isolation request, active high
  input  wire [3:0] din,
  output reg  [3:0] dout
);
  wire gclk;   // the clock after the always-on buffer
  wire gclk_n; // its inverse: the latch is open while the clock is low
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u_ckbuf (.A(clk), .X(gclk));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u_ckinv (.A(gclk), .Y(gclk_n));

  reg [3:0] r_in;
  reg       r_sleep;   // SLEEP of the active-high isolation cells
  reg       r_sleep_b; // SLEEP_B of the active-low one
  always @(posedge gclk) begin
    r_in      <= din;
    r_sleep   <= sleep;
    r_sleep_b <= ~sleep;
  end

  // Bit 0: two isolation stages in a row (A AND NOT SLEEP, twice).
  wire iso0, buf0;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso0p (.A(r_in[0]), .SLEEP(r_sleep), .X(iso0));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u_isobuf (.A(iso0), .SLEEP(r_sleep), .X(buf0));

  // Bit 1: clamp to 1, hold in the latch while the clock is high, then the
  // large always-on isolating buffer.
  wire iso1, lat1, buf1;
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso1n (.A(r_in[1]), .SLEEP_B(r_sleep_b), .X(iso1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(iso1), .SLEEP_B(gclk_n), .Q(lat1));
  sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 u_isobufk (.A(lat1), .SLEEP(r_sleep), .X(buf1));

  // Bits 2 and 3: one isolation cell each, launched by the same registers.
  wire iso2, iso3;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso0p_2 (.A(r_in[2]), .SLEEP(r_sleep), .X(iso2));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso1n_3 (.A(r_in[3]), .SLEEP_B(r_sleep_b), .X(iso3));

  always @(posedge gclk)
    dout <= {iso3, iso2, buf1, buf0};
endmodule
