// Self-check of dcc_trim against a behavioural detector balance and comparator.
`timescale 1ns / 1ps

module dcc_trim_tb;

  import revel_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp_out = 1'b0;
  logic       cmp_clk;
  logic       dcc_cal;
  logic       dcc_swap;
  logic [4:0] trim;
  logic       busy;
  logic       done;
  logic       fail;

  dcc_trim dut (.*);

  always #2 clk = ~clk;

  // PLANT
  // Balance point in DAC codes: the detector imbalance plus or minus the trim clock's own
  // duty error, whose sign flips with dcc_swap.
  real imbalance;
  real clock_error;
  bit  tie_up;
  int  errors = 0;
  real clock_errors[3] = '{-1.7, 0.0, 1.3};
  int  cases = 0;

  function automatic bit asks_up(real balance, int dac_code);
    if (balance > dac_code) return 1'b1;
    if (balance < dac_code) return 1'b0;
    return tie_up;
  endfunction

  function automatic real balance_of(bit swapped);
    return swapped ? imbalance - clock_error : imbalance + clock_error;
  endfunction

  always @(posedge cmp_clk)
    cmp_out <= #0.1 asks_up(balance_of(dcc_swap), trim);

  // REFERENCE
  // For a monotonic comparator the SAR result is the number of even codes 2..30 that ask up, and
  // the loaded code is the sum of the two results plus one.
  function automatic int pass_code(bit swapped);
    int count = 0;
    for (int k = 1; k <= 15; k++)
      count += asks_up(balance_of(swapped), 2 * k);
    return count;
  endfunction

  function automatic bit pass_fails(bit swapped);
    int c = pass_code(swapped);
    if (c == 15) return asks_up(balance_of(swapped), 31);
    if (c == 0) return !asks_up(balance_of(swapped), 0);
    return 1'b0;
  endfunction

  // STROBE TIMING
  int  since_change = 0;
  logic [4:0] last_trim = 5'd16;
  logic last_swap = 1'b0;
  always @(posedge clk) begin
    if (start) since_change = -1;
    else if (trim != last_trim || dcc_swap != last_swap) since_change = 0;
    else since_change++;
    last_trim = trim;
    last_swap = dcc_swap;
    if (cmp_clk && busy && since_change != TRIM_SETTLE_CYCLES) begin
      $display("strobe after %0d cycles of code %0d", since_change, trim);
      errors++;
    end
  end

  task automatic run_case(real imbalance_codes, real error_codes, bit tie);
    int expected_trim;
    bit expected_fail;
    int cycles = 0;
    imbalance = imbalance_codes;
    clock_error = error_codes;
    tie_up = tie;
    expected_trim = pass_code(1'b0) + pass_code(1'b1) + 1;
    expected_fail = pass_fails(1'b0) || pass_fails(1'b1);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (!dcc_cal || !busy) begin
      $display("dcc_cal or busy low after start");
      errors++;
    end
    while (!done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    cases++;
    if (!done || busy || dcc_cal || dcc_swap || trim != expected_trim || fail != expected_fail) begin
      $display("imbalance %0.2f, clock error %0.2f, tie %0d: trim %0d fail %0b done %0b, expected %0d fail %0b",
               imbalance_codes, error_codes, tie, trim, fail, done, expected_trim, expected_fail);
      errors++;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    if (trim !== 5'd16 || cmp_clk !== 1'b0 || dcc_cal !== 1'b0 || fail !== 1'b0) begin
      $display("wrong reset state");
      errors++;
    end
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    for (int step = -16; step <= 144; step++)
      for (int error = 0; error < 3; error++)
        for (int tie = 0; tie < 2; tie++)
          run_case(step / 4.0, clock_errors[error], tie[0]);

    $display("cases = %0d", cases);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
