// Start-up and run sequencer of the PLL and its duty corrector.
`timescale 1ns / 1ps

module sequencer
  import revel_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // REQUESTS
  input  logic       n_written,
  input  logic       override_written,
  input  logic       retrim_request,
  input  logic [2:0] band,              // band at the core

  // BAND SEARCH
  output logic       search_start,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [1:0] search_pre,
  input  logic [1:0] release_level,

  // LOCK DETECTOR
  output logic       lock_enable,
  input  logic       lock,
  input  logic       lock_lost,

  // DUTY TRIM
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_fail,

  // CORE CONTROLS
  output logic       cp_en,
  output logic [1:0] pre,
  output logic       verr_preset,
  output logic       dcc_en,

  // STATUS
  output logic [3:0] state_code,
  output logic       ready,
  output logic       band_failed,
  output logic       lock_timed_out,
  output logic       trim_failed,
  output logic       relock_failed,
  output logic [1:0] lock_losses       // on the running N and band since the last write
);

  typedef enum logic [3:0] {
    SEQ_BIAS,
    SEQ_SEARCH_START,
    SEQ_SEARCH,
    SEQ_PRESET,
    SEQ_LOCK,
    SEQ_TRIM_START,
    SEQ_TRIM,
    SEQ_VERR_PRESET,
    SEQ_DCC_SETTLE,
    SEQ_RUN,
    SEQ_FAIL
  } seq_state_t;

  localparam int TIMER_WIDTH = 11;

  seq_state_t             state;
  seq_state_t             next_state;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   restart_pending;   // a write that waits for the trim
  logic                   retrim_pending;
  logic [2:0]             loss_band;

  logic restart;
  logic restart_request;
  logic lock_loss;
  logic relock_limit;
  logic timer_at_bias;
  logic timer_at_preset;
  logic timer_at_verr;
  logic timer_at_dcc;
  logic timer_at_search_limit;
  logic timer_at_lock_limit;
  logic timer_at_trim_limit;

  assign restart               = n_written || override_written;
  assign restart_request       = restart || restart_pending;
  assign timer_at_bias         = timer == TIMER_WIDTH'(BIAS_WAIT_CYCLES - 1);
  assign timer_at_preset       = timer == TIMER_WIDTH'(PRESET_SETTLE_CYCLES - 1);
  assign timer_at_verr         = timer == TIMER_WIDTH'(VERR_PRESET_CYCLES - 1);
  assign timer_at_dcc          = timer == TIMER_WIDTH'(DCC_SETTLE_CYCLES - 1);
  assign timer_at_search_limit = timer == TIMER_WIDTH'(BAND_TIMEOUT_CYCLES - 1);
  assign timer_at_lock_limit   = timer == TIMER_WIDTH'(LOCK_TIMEOUT_CYCLES - 1);
  assign timer_at_trim_limit   = timer == TIMER_WIDTH'(TRIM_TIMEOUT_CYCLES - 1);

  // LOSSES OF LOCK
  // A loss of lock is served where the loop is closed, at the end of the trim or after it. A
  // write served at the same time takes precedence, and is not counted.
  assign lock_loss    = lock_lost && !restart_request
                     && ((state == SEQ_TRIM && trim_done) || state == SEQ_VERR_PRESET
                         || state == SEQ_DCC_SETTLE || state == SEQ_RUN);
  assign relock_limit = lock_loss && band == loss_band && lock_losses == 2'(LOCK_LOSS_LIMIT - 1);

  // NEXT STATE
  always_comb begin
    next_state = state;
    case (state)
      SEQ_BIAS:         if (timer_at_bias) next_state = SEQ_SEARCH_START;
      SEQ_SEARCH_START: next_state = SEQ_SEARCH;
      SEQ_SEARCH: begin
        if (search_fail || timer_at_search_limit) next_state = SEQ_FAIL;
        else if (search_done)                     next_state = SEQ_PRESET;
      end
      SEQ_PRESET: if (timer_at_preset) next_state = SEQ_LOCK;
      SEQ_LOCK: begin
        if (lock)                     next_state = SEQ_TRIM_START;
        else if (timer_at_lock_limit) next_state = SEQ_FAIL;
      end
      SEQ_TRIM_START: next_state = SEQ_TRIM;
      SEQ_TRIM: begin
        if ((trim_done || timer_at_trim_limit) && restart_request) next_state = SEQ_SEARCH_START;
        else if (trim_done && relock_limit)                        next_state = SEQ_FAIL;
        else if (trim_done && lock_lost)                           next_state = SEQ_SEARCH_START;
        else if (trim_done && trim_fail)                           next_state = SEQ_FAIL;
        else if (trim_done)                                        next_state = SEQ_VERR_PRESET;
        else if (timer_at_trim_limit)                              next_state = SEQ_FAIL;
      end
      SEQ_VERR_PRESET: if (timer_at_verr) next_state = SEQ_DCC_SETTLE;
      SEQ_DCC_SETTLE:  if (timer_at_dcc) next_state = SEQ_RUN;
      SEQ_RUN:         if (retrim_pending) next_state = SEQ_TRIM_START;
      SEQ_FAIL:        ;
      default:         next_state = SEQ_FAIL;
    endcase

    // RESTARTS
    // A write of N or of the band override, or a loss of lock, goes back to the band search.
    // A running trim can't be stopped, so it finishes first and a write is served on its last
    // cycle. The bias wait needs no restart, because the search reads N when it starts.
    if (state != SEQ_BIAS && state != SEQ_TRIM_START && state != SEQ_TRIM && restart)
      next_state = SEQ_SEARCH_START;
    else if (relock_limit)
      next_state = SEQ_FAIL;
    else if ((state == SEQ_VERR_PRESET || state == SEQ_DCC_SETTLE || state == SEQ_RUN) && lock_lost)
      next_state = SEQ_SEARCH_START;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= SEQ_BIAS;
      timer           <= '0;
      restart_pending <= 1'b0;
      retrim_pending  <= 1'b0;
      loss_band       <= '0;
      lock_losses     <= '0;
      band_failed     <= 1'b0;
      lock_timed_out  <= 1'b0;
      trim_failed     <= 1'b0;
      relock_failed   <= 1'b0;
    end else begin
      state <= next_state;
      timer <= (next_state != state) ? '0 : timer + 1'b1;

      if (next_state == SEQ_SEARCH_START)
        restart_pending <= 1'b0;
      else if ((state == SEQ_TRIM_START || state == SEQ_TRIM) && restart)
        restart_pending <= 1'b1;

      // Only a write clears the count. Lock holds for about 2 us before each loss on a band that
      // ends just short of the target, so a count cleared by a hold of lock would never trip.
      if (restart) begin
        lock_losses <= '0;
      end else if (lock_loss) begin
        lock_losses <= (lock_losses != '0 && band == loss_band) ? lock_losses + 1'b1 : 2'd1;
        loss_band   <= band;
      end

      if (retrim_request)
        retrim_pending <= 1'b1;
      else if (next_state == SEQ_TRIM_START)
        retrim_pending <= 1'b0;

      // FAILURE FLAGS
      // Each flag stays until the next restart.
      if (next_state == SEQ_SEARCH_START) begin
        band_failed    <= 1'b0;
        lock_timed_out <= 1'b0;
        trim_failed    <= 1'b0;
        relock_failed  <= 1'b0;
      end else if (next_state == SEQ_FAIL && state != SEQ_FAIL) begin
        band_failed    <= state == SEQ_SEARCH;
        lock_timed_out <= state == SEQ_LOCK;
        trim_failed    <= state == SEQ_TRIM && !relock_limit;
        relock_failed  <= relock_limit;
      end
    end
  end

  logic loop_closed;
  logic trimming;

  assign trimming    = next_state == SEQ_TRIM_START || next_state == SEQ_TRIM;
  assign loop_closed = next_state == SEQ_LOCK || trimming || next_state == SEQ_VERR_PRESET
                    || next_state == SEQ_DCC_SETTLE || next_state == SEQ_RUN;

  // CORE CONTROLS
  // Registered from the next state so that no decode glitch reaches the core.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_start <= 1'b0;
      lock_enable  <= 1'b0;
      trim_start   <= 1'b0;
      cp_en        <= 1'b0;
      verr_preset  <= 1'b1;
      dcc_en       <= 1'b0;
      ready        <= 1'b0;
    end else begin
      search_start <= next_state == SEQ_SEARCH_START;
      lock_enable  <= loop_closed;
      trim_start   <= next_state == SEQ_TRIM_START;
      cp_en        <= loop_closed;
      verr_preset  <= !(trimming || next_state == SEQ_DCC_SETTLE || next_state == SEQ_RUN);
      dcc_en       <= trimming || next_state == SEQ_VERR_PRESET || next_state == SEQ_DCC_SETTLE
                   || next_state == SEQ_RUN;
      ready        <= next_state == SEQ_RUN;
    end
  end

  // PRESET LEVEL
  // It follows the band search while that runs, one cycle late, then the release level.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre <= PRE_MIDDLE;
    end else begin
      case (next_state)
        SEQ_SEARCH: pre <= search_pre;
        SEQ_PRESET: pre <= release_level;
        default: pre <= loop_closed ? PRE_OFF : PRE_MIDDLE;
      endcase
    end
  end

  assign state_code = state;

endmodule
