// Band search: a binary search at the middle preset, then end counts and neighbour checks.
`timescale 1ns / 1ps

module band_search
  import revel_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,         // restarts the search from any state
  input  logic                   override_enable,
  input  logic [2:0]             override_band,
  input  logic [3:0]             n,
  input  logic [COUNT_WIDTH-1:0] count,         // synchronised count_clk count
  output logic [2:0]             band,
  output logic [1:0]             pre,
  output logic [1:0]             release_level,
  output logic                   busy,
  output logic                   done,
  output logic                   fail
);

  localparam int MARGIN_WIDTH = COUNT_WIDTH + 4;
  localparam int TIMER_WIDTH  = $clog2(WINDOW_CYCLES + COUNT_SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {
    SEARCH_IDLE,
    SEARCH_SETTLE,
    SEARCH_WINDOW
  } search_state_t;

  typedef enum logic [1:0] {
    STEP_BINARY,
    STEP_LOW_END,
    STEP_HIGH_END
  } search_step_t;

  search_state_t                  state;
  search_step_t                   step;
  logic [TIMER_WIDTH-1:0]         timer;
  logic [COUNT_WIDTH-1:0]         count_start;
  logic [2:0]                     kept;          // bits kept by the binary search
  logic [2:0]                     trial_bit;
  logic [COUNT_WIDTH-1:0]         low_count;
  logic [7:0]                     checked;       // bands whose ends were counted
  logic                           forced;        // band under override, only its ends counted
  logic                           have_best;
  logic [2:0]                     best_band;
  logic signed [MARGIN_WIDTH-1:0] best_margin;
  logic [COUNT_WIDTH-1:0]         best_low;
  logic [COUNT_WIDTH-1:0]         best_high;

  // TARGET AND MARGINS
  logic [COUNT_WIDTH-1:0]         target;
  logic [COUNT_WIDTH-1:0]         window_count;
  logic                           too_slow;
  logic [2:0]                     binary_band;
  logic signed [MARGIN_WIDTH-1:0] span;
  logic signed [MARGIN_WIDTH-1:0] window_low;
  logic signed [MARGIN_WIDTH-1:0] window_high;
  logic signed [MARGIN_WIDTH-1:0] margin_low;
  logic signed [MARGIN_WIDTH-1:0] margin_high;
  logic signed [MARGIN_WIDTH-1:0] margin;
  logic                           well_inside;
  logic                           toward_high;
  logic [2:0]                     neighbour;
  logic                           neighbour_open;
  logic                           new_best;

  assign target       = COUNT_WIDTH'({n, 4'b0000});
  assign window_count = count - count_start;
  assign too_slow     = window_count < target;
  assign binary_band  = too_slow ? band : kept;

  // WINDOW OF THE BAND UNDER TEST
  // The preset levels sit inside the control-voltage window, so the counts at the low level and
  // at the high level (the count just taken) are extended to estimate the window's ends.
  assign span        = (window_count > low_count) ? MARGIN_WIDTH'(window_count - low_count) : '0;
  assign window_low  = MARGIN_WIDTH'(low_count) - ((span * WINDOW_EXTEND_LOW_16THS) >>> 4);
  assign window_high = MARGIN_WIDTH'(window_count) + ((span * WINDOW_EXTEND_HIGH_16THS) >>> 4);
  assign margin_low  = MARGIN_WIDTH'(target) - window_low;
  assign margin_high = window_high - MARGIN_WIDTH'(target);
  assign margin      = (margin_low < margin_high) ? margin_low : margin_high;
  assign well_inside = int'(margin) * 100 >= int'(target) * INSIDE_MARGIN_PCT;
  assign new_best    = !have_best || margin > best_margin;

  assign toward_high    = margin_high < margin_low;
  assign neighbour      = toward_high ? band + 3'd1 : band - 3'd1;
  assign neighbour_open = (toward_high ? band != 3'd7 : band != 3'd0) && !checked[neighbour];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SEARCH_IDLE;
      step          <= STEP_BINARY;
      timer         <= '0;
      count_start   <= '0;
      kept          <= '0;
      trial_bit     <= '0;
      low_count     <= '0;
      checked       <= '0;
      forced        <= 1'b0;
      have_best     <= 1'b0;
      best_band     <= '0;
      best_margin   <= '0;
      best_low      <= '0;
      best_high     <= '0;
      band          <= BAND_RESET;
      pre           <= PRE_MIDDLE;
      release_level <= PRE_MIDDLE;
      busy          <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else if (start) begin
      state     <= SEARCH_SETTLE;
      timer     <= '0;
      kept      <= '0;
      trial_bit <= 3'b100;
      checked   <= '0;
      forced    <= override_enable;
      have_best <= 1'b0;
      busy      <= 1'b1;
      done      <= 1'b0;
      fail      <= 1'b0;
      // An override band is not searched, but its window must hold the target as well.
      if (override_enable) begin
        step <= STEP_LOW_END;
        band <= override_band;
        pre  <= PRE_LOW;
      end else begin
        step <= STEP_BINARY;
        band <= 3'b100;
        pre  <= PRE_MIDDLE;
      end
    end else begin
      case (state)

        // PRESET AND BAND SETTLING
        SEARCH_SETTLE: begin
          if (timer == TIMER_WIDTH'(COUNT_SETTLE_CYCLES - 1)) begin
            state       <= SEARCH_WINDOW;
            timer       <= '0;
            count_start <= count;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // COUNT WINDOW
        // On its last cycle window_count holds the count_clk edges of exactly WINDOW_CYCLES
        // reference cycles, and the next measurement is chosen.
        SEARCH_WINDOW: begin
          if (timer != TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
            timer <= timer + 1'b1;
          end else begin
            state <= SEARCH_SETTLE;
            timer <= '0;

            case (step)

              STEP_BINARY: begin
                kept      <= binary_band;
                trial_bit <= trial_bit >> 1;
                if (trial_bit != 3'b001) begin
                  band <= binary_band | (trial_bit >> 1);
                end else begin
                  band <= binary_band;
                  step <= STEP_LOW_END;
                  pre  <= PRE_LOW;
                end
              end

              STEP_LOW_END: begin
                low_count <= window_count;
                step      <= STEP_HIGH_END;
                pre       <= PRE_HIGH;
              end

              STEP_HIGH_END: begin
                checked[band] <= 1'b1;
                if (new_best) begin
                  have_best   <= 1'b1;
                  best_band   <= band;
                  best_margin <= margin;
                  best_low    <= low_count;
                  best_high   <= window_count;
                end

                if (forced) begin
                  finish(band, low_count, window_count, margin < 0);
                end else if (well_inside) begin
                  finish(band, low_count, window_count, 1'b0);
                end else if (neighbour_open) begin
                  band <= neighbour;
                  step <= STEP_LOW_END;
                  pre  <= PRE_LOW;
                end else if (new_best) begin
                  finish(band, low_count, window_count, margin < 0);
                end else begin
                  finish(best_band, best_low, best_high, best_margin < 0);
                end
              end

              default: step <= STEP_BINARY;

            endcase
          end
        end

        default: state <= SEARCH_IDLE;

      endcase
    end
  end

  // RESULT
  // The loop is released from the preset level nearest the target within the chosen band.
  task automatic finish(input logic [2:0] chosen, input logic [COUNT_WIDTH-1:0] low,
                        input logic [COUNT_WIDTH-1:0] high, input logic no_band);
    logic [COUNT_WIDTH-1:0] quarter;
    quarter = (high > low) ? (high - low) >> 2 : '0;
    state   <= SEARCH_IDLE;
    band    <= chosen;
    pre     <= PRE_MIDDLE;
    busy    <= 1'b0;
    done    <= !no_band;
    fail    <= no_band;
    if (target < low + quarter)
      release_level <= PRE_LOW;
    else if (target + quarter > high)
      release_level <= PRE_HIGH;
    else
      release_level <= PRE_MIDDLE;
  endtask

endmodule
