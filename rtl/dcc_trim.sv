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

  trim_state_t             state;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [3:0]              code;        // bits kept so far in this pass
  logic [3:0]              trial_bit;   // one-hot bit under trial
  logic                    end_check;   // extra compare at the DAC's end code
  logic [3:0]              first_code;  // result of the unswapped pass

  logic [3:0] decided_code;
  logic [3:0] next_trial;
  logic       beyond_end;

  // DECISION
  // cmp_out = 1 asks for a higher code, so the trial bit is kept.
  assign decided_code = cmp_out ? (code | trial_bit) : code;
  assign next_trial   = decided_code | (trial_bit >> 1);
  assign beyond_end   = (code == 4'd15) ? cmp_out : !cmp_out;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= TRIM_IDLE;
      settle_count <= '0;
      code         <= '0;
      trial_bit    <= '0;
      end_check    <= 1'b0;
      first_code   <= '0;
      cmp_clk      <= 1'b0;
      dcc_cal      <= 1'b0;
      dcc_swap     <= 1'b0;
      trim         <= 5'd16;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      case (state)

        // START OF FIRST PASS
        TRIM_IDLE: begin
          if (start) begin
            state        <= TRIM_SETTLE;
            settle_count <= '0;
            code         <= '0;
            trial_bit    <= 4'b1000;
            end_check    <= 1'b0;
            dcc_cal      <= 1'b1;
            dcc_swap     <= 1'b0;
            trim         <= 5'd16;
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

          if (!end_check && trial_bit != 4'b0001) begin
            code      <= decided_code;
            trial_bit <= trial_bit >> 1;
            trim      <= {next_trial, 1'b0};
          end else if (!end_check && (decided_code == 4'd15 || decided_code == 4'd0)) begin
            code      <= decided_code;
            end_check <= 1'b1;
            trim      <= (decided_code == 4'd15) ? 5'd31 : 5'd0;
          end else begin
            if (end_check && beyond_end)
              fail <= 1'b1;

            if (!dcc_swap) begin
              first_code <= end_check ? code : decided_code;
              code       <= '0;
              trial_bit  <= 4'b1000;
              end_check  <= 1'b0;
              dcc_swap   <= 1'b1;
              trim       <= 5'd16;
            end else begin
              state    <= TRIM_IDLE;
              // A pass leaves its residual between DAC codes 2c and 2c + 2, so the sum of the
              // two pass codes is raised by one to load the middle of that interval.
              trim     <= 5'(first_code) + 5'(end_check ? code : decided_code) + 5'd1;
              dcc_cal  <= 1'b0;
              dcc_swap <= 1'b0;
              busy     <= 1'b0;
              done     <= 1'b1;
            end
          end
        end

        default: state <= TRIM_IDLE;

      endcase
    end
  end

endmodule
