// Plant around revel_ctrl: reference, behavioural ring and dividers, register port and comparator.
`timescale 1ps / 1fs

module revel_tb;

  // DRIVEN FROM PYTHON
  logic       ref_enable = 1'b1;
  logic       fb_enable = 1'b1;
  int         ring_half_fs = 200000;  // set once a reference cycle from the loop model
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic       cmp_out = 1'b0;

  // DUT
  logic       refclk = 1'b0;
  logic       count_clk = 1'b0;
  logic       fbclk;
  `include "revel_outputs.svh"

  revel_ctrl dut (.*);

  // The ring runs free, so a bench that loses its Python side would never end.
  initial #2ms $finish;

  // REFERENCE (250 MHz)
  always #2000 if (ref_enable) refclk = ~refclk;

  // RING AND DIVIDERS
  logic ring = 1'b0;
  logic fb_divided = 1'b0;
  int   fb_phase = 0;

  always begin
    if (ring_half_fs > 0) #(ring_half_fs / 1000.0) ring = ~ring;
    else @(ring_half_fs);
  end

  always @(posedge ring) count_clk <= ~count_clk;

  always @(posedge ring) begin
    fb_phase   <= (fb_phase >= 7 + div_sel) ? 0 : fb_phase + 1;
    fb_divided <= fb_phase < (8 + div_sel) / 2;
  end

  assign fbclk = fb_divided && fb_enable;

endmodule
