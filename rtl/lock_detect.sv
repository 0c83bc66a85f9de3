// Lock detector on the running difference between the fbclk count and the refclk count.
`timescale 1ns / 1ps

module lock_detect
  import revel_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                enable,
  input  logic [FB_WIDTH-1:0] fb_count,     // synchronised fbclk count
  output logic                lock,
  output logic                lost          // held until enable falls
);

  localparam int RUN_CYCLES = LOCK_WINDOWS * WINDOW_CYCLES;
  localparam int RUN_WIDTH  = $clog2(RUN_CYCLES + 1);
  localparam int SUM_WIDTH  = $clog2(WINDOW_CYCLES) + 3;

  logic [FB_WIDTH-1:0]        ref_count;
  logic [FB_WIDTH-1:0]        difference;
  logic [FB_WIDTH-1:0]        run_base;
  logic signed [1:0]          run_low;
  logic signed [1:0]          run_high;
  logic [RUN_WIDTH-1:0]       run_cycles;
  logic signed [SUM_WIDTH-1:0] first_sum;   // difference summed over the first window of the run
  logic signed [SUM_WIDTH-1:0] last_sum;    // and over the last
  logic [FB_WIDTH-1:0]        lock_value;

  logic signed [FB_WIDTH-1:0] from_base;
  logic signed [FB_WIDTH-1:0] from_lock;
  logic                       in_run;
  logic                       in_first_window;
  logic                       in_last_window;
  logic signed [SUM_WIDTH-1:0] drift;
  logic                       steady;

  // RUNNING DIFFERENCE
  // Neither count is ever cleared, so a slow slip accumulates until it shows.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 1'b1;
  end

  assign difference = fb_count - ref_count;
  assign from_base  = difference - run_base;
  assign from_lock  = difference - lock_value;

  // The spread of the run may reach one count, from either side of its first value.
  assign in_run = (from_base >= -1) && (from_base <= 1)
               && !(from_base == 1 && run_low == -1)
               && !(from_base == -1 && run_high == 1);

  // NO NET DRIFT
  // A loop railed 1.3% slow moves the difference by under two counts in four windows, which a
  // spread of one count can hide. The means of the first and last window must therefore agree
  // within half a count as well.
  assign in_first_window = run_cycles < RUN_WIDTH'(WINDOW_CYCLES);
  assign in_last_window  = run_cycles >= RUN_WIDTH'(RUN_CYCLES - WINDOW_CYCLES);
  assign drift           = last_sum + SUM_WIDTH'(from_base) - first_sum;
  assign steady          = drift < SUM_WIDTH'(WINDOW_CYCLES / 2) && drift > -SUM_WIDTH'(WINDOW_CYCLES / 2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_base   <= '0;
      run_low    <= '0;
      run_high   <= '0;
      run_cycles <= '0;
      first_sum  <= '0;
      last_sum   <= '0;
      lock_value <= '0;
      lock       <= 1'b0;
      lost       <= 1'b0;
    end else if (!enable) begin
      run_base   <= difference;
      run_low    <= '0;
      run_high   <= '0;
      run_cycles <= '0;
      first_sum  <= '0;
      last_sum   <= '0;
      lock       <= 1'b0;
      lost       <= 1'b0;
    end else if (lock) begin

      // LOCKED
      if (from_lock >= 2 || from_lock <= -2) begin
        lock <= 1'b0;
        lost <= 1'b1;
      end

    end else if (!lost) begin

      // ACQUIRING
      if (!in_run || (run_cycles == RUN_WIDTH'(RUN_CYCLES - 1) && !steady)) begin
        run_base   <= difference;
        run_low    <= '0;
        run_high   <= '0;
        run_cycles <= '0;
        first_sum  <= '0;
        last_sum   <= '0;
      end else begin
        if (from_base == -1) run_low <= -2'sd1;
        if (from_base == 1)  run_high <= 2'sd1;
        if (in_first_window) first_sum <= first_sum + SUM_WIDTH'(from_base);
        if (in_last_window)  last_sum <= last_sum + SUM_WIDTH'(from_base);
        if (run_cycles == RUN_WIDTH'(RUN_CYCLES - 1)) begin
          lock       <= 1'b1;
          lock_value <= difference;
        end else begin
          run_cycles <= run_cycles + 1'b1;
        end
      end

    end
  end

endmodule
