// Register block with the indexed cp_code table.
`timescale 1ns / 1ps

module reg_block
  import revel_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // STATUS IN
  input  logic       ready,
  input  logic       lock,
  input  logic       fail,
  input  logic       band_fail,
  input  logic       lock_timeout,
  input  logic       trim_fail,
  input  logic       relock_fail,
  input  logic [1:0] lock_losses,
  input  logic       refclk_lost,
  input  logic [3:0] state,
  input  logic [2:0] band,
  input  logic [4:0] trim,

  // CONTROL OUT
  output logic [3:0] n,
  output logic       override_enable,
  output logic [2:0] override_band,
  output logic       n_written,        // one-cycle pulses
  output logic       override_written,
  output logic       retrim_request,
  output logic [3:0] cp_code
);

  logic [3:0] cp_table [CP_ENTRIES];
  logic [5:0] cp_index;
  logic       n_refused;

  logic       n_valid;
  logic       index_valid;
  logic [5:0] running_index;

  assign n_valid       = reg_wdata[7:4] == 4'd0 && reg_wdata[3:0] >= N_MIN && reg_wdata[3:0] <= N_MAX;
  assign index_valid   = cp_index < 6'(CP_ENTRIES);
  assign running_index = {n[2:0], band};  // (N - 8) * 8 + band, as N is 8 to 13

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n                <= N_RESET;
      override_enable  <= 1'b0;
      override_band    <= '0;
      n_written        <= 1'b0;
      override_written <= 1'b0;
      retrim_request   <= 1'b0;
      cp_index         <= '0;
      n_refused        <= 1'b0;
      // Icarus has no array parameters, so its build reads a flattened copy of the table.
      for (int i = 0; i < CP_ENTRIES; i++)
`ifdef CP_TABLE_FLAT
        cp_table[i] <= cp_table_pkg::CP_CODE_RESET_FLAT[4*i +: 4];
`else
        cp_table[i] <= cp_table_pkg::CP_CODE_RESET[i];
`endif
    end else begin
      n_written        <= 1'b0;
      override_written <= 1'b0;
      retrim_request   <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_DIV_N: begin
            if (n_valid) begin
              n         <= reg_wdata[3:0];
              n_written <= 1'b1;
              n_refused <= 1'b0;
            end else begin
              n_refused <= 1'b1;
            end
          end
          ADDR_BAND_OVERRIDE: begin
            override_enable  <= reg_wdata[3];
            override_band    <= reg_wdata[2:0];
            override_written <= 1'b1;
          end
          ADDR_COMMAND:  retrim_request <= reg_wdata[0];
          ADDR_CP_INDEX: cp_index <= reg_wdata[5:0];
          ADDR_CP_DATA:  if (index_valid) cp_table[cp_index] <= reg_wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_DIV_N:         reg_rdata = {4'd0, n};
      ADDR_BAND_OVERRIDE: reg_rdata = {4'd0, override_enable, override_band};
      ADDR_STATUS:        reg_rdata = {refclk_lost, trim_fail, lock_timeout, band_fail,
                                       n_refused, fail, lock, ready};
      ADDR_STATE:         reg_rdata = {1'b0, state, band};
      ADDR_TRIM:          reg_rdata = {3'd0, trim};
      ADDR_CP_INDEX:      reg_rdata = {2'd0, cp_index};
      ADDR_CP_DATA:       reg_rdata = index_valid ? {4'd0, cp_table[cp_index]} : 8'd0;
      ADDR_LOCK_LOSS:     reg_rdata = {5'd0, relock_fail, lock_losses};
      default:            reg_rdata = 8'd0;
    endcase
  end

  // TABLE ENTRY FOR THE RUNNING N AND BAND
  assign cp_code = cp_table[running_index];

endmodule
