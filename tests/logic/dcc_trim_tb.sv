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
  logic       trim_half;
  logic       busy;
  logic       done;
  logic       fail;

  dcc_trim dut (.*);

  always #2 clk = ~clk;

  // PLANT
  // Balance point in DAC codes: the detector imbalance plus or minus the trim clock's duty error,
  // whose sign flips with dcc_swap. The comparator's inputs are exchanged while dcc_swap is high,
  // so its offset (in codes) takes the other sign there.
  real imbalance;
  real clock_error;
  real offset;
  bit  tie_up;
  bit  first_strobe;
  int  errors = 0;
  int  cases = 0;
  real clock_errors[3] = '{-1.7, 0.0, 1.3};

  function automatic real balance_of(bit swapped);
    return swapped ? imbalance - clock_error : imbalance + clock_error;
  endfunction

  function automatic real dac_value();
    return trim + (trim_half ? 0.5 : 0.0);
  endfunction

  function automatic bit raw_decision(bit swapped);
    real input_difference = swapped ? dac_value() - balance_of(swapped) : balance_of(swapped) - dac_value();
    input_difference += offset;
    if (input_difference > 0) return 1'b1;
    if (input_difference < 0) return 1'b0;
    return tie_up;
  endfunction

  // The first strobe after start reads the unreset stage1, so the bench answers it wrongly.
  always @(posedge cmp_clk) begin
    cmp_out <= #0.1 first_strobe ? !raw_decision(dcc_swap) : raw_decision(dcc_swap);
    first_strobe = 1'b0;
  end

  // STROBE TIMING AND HALF STEP
  int         since_change = 0;
  logic [5:0] last_dac = '0;
  logic       last_swap = 1'b0;
  logic       last_strobe = 1'b0;
  always @(posedge clk) begin
    if (start) since_change = -1;
    else if ({trim, trim_half} != last_dac || dcc_swap != last_swap || (last_strobe && !cmp_clk))
      since_change = 0;
    else since_change++;
    last_dac = {trim, trim_half};
    last_swap = dcc_swap;
    last_strobe = cmp_clk;
    if (cmp_clk && busy && since_change != TRIM_SETTLE_CYCLES) begin
      $display("strobe after %0d cycles of code %0d", since_change, trim);
      errors++;
    end
    if (trim_half && !dcc_cal) begin
      $display("trim_half high outside the trim");
      errors++;
    end
  end

  // REFERENCE
  // The load is the code nearest the mean balance: exact for a balance on a code or half code, or
  // with the passes' balances equal, and within one code otherwise. A pass fails when its balance
  // lies outside the DAC's reach during trim, 0 to 31.5. Ties on a threshold may go either way.
  function automatic bit on_threshold(real value);
    real scaled = 2.0 * value;
    return scaled == $floor(scaled) && $rtoi($floor(scaled)) % 2 != 0;
  endfunction

  task automatic run_case(real imbalance_codes, real error_codes, real offset_codes, bit tie);
    real first_balance;
    real second_balance;
    real miss;
    bit  beyond;
    bit  on_end;
    bit  tied;
    bit  exact;
    int  cycles = 0;
    imbalance = imbalance_codes;
    clock_error = error_codes;
    offset = offset_codes;
    tie_up = tie;
    first_balance = imbalance + clock_error + offset;
    second_balance = imbalance - clock_error - offset;
    beyond = first_balance < 0 || first_balance > 31.5 || second_balance < 0 || second_balance > 31.5;
    on_end = first_balance == 0 || first_balance == 31.5 || second_balance == 0 || second_balance == 31.5;
    tied = on_threshold(first_balance) || on_threshold(second_balance);
    exact = 2.0 * imbalance == $floor(2.0 * imbalance) || first_balance == second_balance;

    first_strobe = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (!dcc_cal || !busy) begin
      $display("dcc_cal or busy low after start");
      errors++;
    end
    while (!done && cycles < TRIM_TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    cases++;
    miss = trim - imbalance;
    if (miss < 0) miss = -miss;
    if (!done || busy || dcc_cal || dcc_swap || trim_half || (!on_end && fail != beyond)
        || (!beyond && !on_end && miss > (tied ? 1.0 : exact ? 0.5 : 0.999))) begin
      $display("imbalance %0.2f, clock error %0.2f, offset %0.2f, tie %0d: trim %0d fail %0b done %0b",
               imbalance_codes, error_codes, offset_codes, tie, trim, fail, done);
      errors++;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    if (trim !== 5'd16 || trim_half !== 1'b0 || cmp_clk !== 1'b0 || dcc_cal !== 1'b0 || fail !== 1'b0) begin
      $display("wrong reset state");
      errors++;
    end
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    for (int step = -16; step <= 144; step++)
      for (int error = 0; error < 3; error++)
        for (int tie = 0; tie < 2; tie++) begin
          run_case(step / 4.0, clock_errors[error], 0.0, tie[0]);
          run_case(step / 4.0, clock_errors[error], (step % 2 == 0) ? 0.45 : -0.35, tie[0]);
        end

    $display("cases = %0d", cases);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
