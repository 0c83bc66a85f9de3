// Flags a reference clock that has stopped, timed by count_clk.
`timescale 1ns / 1ps

module refclk_watchdog (
  input  logic refclk,
  input  logic ref_rst_n,
  input  logic count_clk,
  input  logic count_rst_n,
  output logic refclk_lost
);

  import revel_pkg::*;

  localparam int TIMER_WIDTH = $clog2(REFCLK_LOST_CYCLES + 1);

  logic                   ref_toggle;
  logic [2:0]             toggle_sync;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   ref_started;   // refclk has run since reset

  // REFERENCE SIDE
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;
  end

  // COUNT_CLK SIDE
  // A flag raised after refclk has run is sticky until reset, because the reference domain is
  // frozen in whatever state it had and can't clear it. A flag raised before refclk ever ran
  // clears with its first toggle, because the reference domain then leaves reset only now.
  always_ff @(posedge count_clk or negedge count_rst_n) begin
    if (!count_rst_n) begin
      toggle_sync <= '0;
      timer       <= '0;
      ref_started <= 1'b0;
      refclk_lost <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], ref_toggle};
      if (toggle_sync[2] != toggle_sync[1]) begin
        timer       <= '0;
        ref_started <= 1'b1;
        if (!ref_started) refclk_lost <= 1'b0;
      end else if (timer == TIMER_WIDTH'(REFCLK_LOST_CYCLES)) begin
        refclk_lost <= 1'b1;
      end else begin
        timer <= timer + 1'b1;
      end
    end
  end

endmodule
