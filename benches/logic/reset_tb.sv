// Reset test of revel_ctrl: every output known during and after reset, and the table's reset values.
`timescale 1ps / 1fs

module reset_tb;

  import revel_pkg::*;

  logic       refclk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic       fbclk = 1'b0;
  logic       count_clk = 1'b0;
  logic       cmp_out = 1'b0;

  `include "revel_outputs.svh"

  revel_ctrl dut (.*);

  // CLOCKS
  // The ring runs near 2.6 GHz (count_clk 1.3 GHz) and the divider by 13 near 200 MHz.
  bit clocks_on = 1'b0;
  always #2000 if (clocks_on) refclk = ~refclk;
  always #385 if (clocks_on) count_clk = ~count_clk;
  always #2500 if (clocks_on) fbclk = ~fbclk;

  // UNKNOWN OUTPUTS
  localparam int OUTPUTS = 16;
  bit unknown [OUTPUTS];
  int unknown_count = 0;

  task automatic check(int index, string name, logic [7:0] value);
    if ($isunknown(value) && !unknown[index]) begin
      unknown[index] = 1'b1;
      unknown_count++;
      $display("unknown %s = %b at %0t ps", name, value, $time);
    end
  endtask

  task automatic check_all();
    check(0, "reg_rdata", reg_rdata);
    check(1, "ready", ready);
    check(2, "lock", lock);
    check(3, "fail", fail);
    check(4, "band", band);
    check(5, "cp_code", cp_code);
    check(6, "div_sel", div_sel);
    check(7, "trim", trim);
    check(8, "dcc_swap", dcc_swap);
    check(9, "cp_en", cp_en);
    check(10, "pre", pre);
    check(11, "verr_preset", verr_preset);
    check(12, "dcc_en", dcc_en);
    check(13, "dcc_cal", dcc_cal);
    check(14, "cmp_clk", cmp_clk);
    check(15, "trim_half", trim_half);
  endtask

  initial begin
    // RESET WITH NO CLOCKS
    #1000 rst_n = 1'b0;
    #1000 check_all();

    // RESET WITH CLOCKS, THEN RUN
    clocks_on = 1'b1;
    #50000 check_all();
    rst_n = 1'b1;
    repeat (1000) begin
      @(negedge refclk);
      reg_addr = reg_addr + 1'b1;
      #100 check_all();
    end

    // TABLE RESET VALUES
    rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    repeat (4) @(negedge refclk);
    for (int index = 0; index < CP_ENTRIES; index++) begin
      @(negedge refclk);
      reg_addr  = ADDR_CP_INDEX;
      reg_wdata = 8'(index);
      reg_we    = 1'b1;
      @(negedge refclk);
      reg_we   = 1'b0;
      reg_addr = ADDR_CP_DATA;
      #100 check_all();
      $display("cp_entry %0d = %0d", index, reg_rdata);
    end

    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
