// Two-pass successive-approximation trim of the duty detectors' current balance.
`timescale 1ns / 1ps

module dcc_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       dcc_cal,
  output logic       dcc_swap,
  output logic [4:0] trim,
  output logic       trim_half,   // adds half a DAC step, only during trim
  output logic       busy,
  output logic       done,
  output logic       fail
);

  import revel_pkg::*;

  localparam int SETTLE_WIDTH = $clog2(TRIM_SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {
    TRIM_IDLE,
    TRIM_SETTLE,
    TRIM_STROBE
  } trim_state_t;

  // The discarded strobe only fires the OTA's stage1 reset. The bottom trial tries DAC 0.5, which
  // pass 1's SAR cannot reach. The end compare sits at the DAC's reach during trim, 0 or 31.5.
  typedef enum logic [1:0] {
    COMPARE_DISCARD,
    COMPARE_TRIAL,
    COMPARE_BOTTOM,
    COMPARE_END
  } compare_t;

  trim_state_t             state;
  compare_t                compare;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [3:0]              code;        // bits kept so far in this pass
  logic [3:0]              trial_bit;   // one-hot bit under trial
  logic [3:0]              first_code;  // result of the unswapped pass
  logic                    first_half;  // unswapped balance above DAC 0.5

  logic       up;
  logic [3:0] decided_code;
  logic [3:0] next_trial;
  logic [4:0] next_dac;
  logic [4:0] decided_sum;
  logic [4:0] pass_sum;

  // DECISION
  // The comparator's inputs are exchanged while dcc_swap is high, so its decision is inverted
  // there and the comparator's offset enters the two passes with opposite signs.
  assign up           = dcc_swap ? !cmp_out : cmp_out;
  assign decided_code = up ? (code | trial_bit) : code;
  assign next_trial   = decided_code | (trial_bit >> 1);

  // TRIAL DAC CODES
  // With the half step added, pass 1 tries 2c + 0.5 and pass 2 tries 2c - 0.5.
  assign next_dac = dcc_swap ? {next_trial - 4'd1, 1'b1} : {next_trial, 1'b0};

  // LOAD
  // Pass 1 counts its thresholds 0.5, 2.5 .. 30.5 under its balance and pass 2 its thresholds
  // 1.5 .. 29.5, so with equal balances the sum rounds the balance to the nearest code.
  assign decided_sum = 5'(first_code) + 5'(first_half) + 5'(decided_code);
  assign pass_sum    = 5'(first_code) + 5'(first_half) + 5'(code);

  // PASS 2 AND LOAD
  task automatic start_pass2(input logic [3:0] pass1_code, input logic pass1_half);
    first_code        <= pass1_code;
    first_half        <= pass1_half;
    code              <= '0;
    trial_bit         <= 4'b1000;
    compare           <= COMPARE_TRIAL;
    dcc_swap          <= 1'b1;
    {trim_half, trim} <= {1'b1, 5'd15};
  endtask

  task automatic load(input logic [4:0] sum);
    state             <= TRIM_IDLE;
    {trim_half, trim} <= {1'b0, sum};
    dcc_cal           <= 1'b0;
    dcc_swap          <= 1'b0;
    busy              <= 1'b0;
    done              <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= TRIM_IDLE;
      compare      <= COMPARE_DISCARD;
      settle_count <= '0;
      code         <= '0;
      trial_bit    <= '0;
      first_code   <= '0;
      first_half   <= 1'b0;
      cmp_clk      <= 1'b0;
      dcc_cal      <= 1'b0;
      dcc_swap     <= 1'b0;
      trim         <= 5'd16;
      trim_half    <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      case (state)

        // START OF FIRST PASS
        TRIM_IDLE: begin
          if (start) begin
            state        <= TRIM_SETTLE;
            compare      <= COMPARE_DISCARD;
            settle_count <= '0;
            code         <= '0;
            trial_bit    <= 4'b1000;
            dcc_cal      <= 1'b1;
            dcc_swap     <= 1'b0;
            trim         <= 5'd16;
            trim_half    <= 1'b1;
            busy         <= 1'b1;
            done         <= 1'b0;
            fail         <= 1'b0;
          end
        end

        // WAIT, THEN STROBE
        TRIM_SETTLE: begin
          if (settle_count == SETTLE_WIDTH'(TRIM_SETTLE_CYCLES - 1)) begin
            state   <= TRIM_STROBE;
            cmp_clk <= 1'b1;
          end else begin
            settle_count <= settle_count + 1'b1;
          end
        end

        // SAMPLE AT THE FALLING STROBE
        TRIM_STROBE: begin
          cmp_clk      <= 1'b0;
          settle_count <= '0;
          state        <= TRIM_SETTLE;

          case (compare)
            COMPARE_DISCARD: compare <= COMPARE_TRIAL;

            COMPARE_TRIAL: begin
              code <= decided_code;
              if (trial_bit != 4'b0001) begin
                trial_bit         <= trial_bit >> 1;
                {trim_half, trim} <= {1'b1, next_dac};
              end else if (decided_code == 4'd15) begin
                compare           <= COMPARE_END;
                {trim_half, trim} <= {1'b1, 5'd31};
              end else if (decided_code == 4'd0 && !dcc_swap) begin
                compare           <= COMPARE_BOTTOM;
                {trim_half, trim} <= {1'b1, 5'd0};
              end else if (decided_code == 4'd0) begin
                compare           <= COMPARE_END;
                {trim_half, trim} <= {1'b0, 5'd0};
              end else if (!dcc_swap) begin
                start_pass2(decided_code, 1'b1);
              end else begin
                load(decided_sum);
              end
            end

            // Pass 1 on code 0 still has its threshold at DAC 0.5 to try.
            COMPARE_BOTTOM: begin
              if (up) begin
                start_pass2(4'd0, 1'b1);
              end else begin
                compare           <= COMPARE_END;
                {trim_half, trim} <= {1'b0, 5'd0};
              end
            end

            // A pass fails only when its balance lies beyond DAC 0 or 31.5.
            COMPARE_END: begin
              if (code == 4'd15 ? up : !up)
                fail <= 1'b1;

              if (!dcc_swap)
                start_pass2(code, code != 4'd0);
              else
                load(pass_sum);
            end
          endcase
        end

        default: state <= TRIM_IDLE;

      endcase
    end
  end

endmodule
