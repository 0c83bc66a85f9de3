// Bench wrapper that gives the trim module one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module dcc_trim_cosim (
  input  logic [5:0]  in,
  output logic [17:0] out
);

  // Set from rtl/revel_pkg.sv by benches/dcc/corrector.py, so a compile without it fails.
  localparam int PRESET_CYCLES = `VERR_PRESET_CYCLES;
  localparam int PRESET_WIDTH  = $clog2(PRESET_CYCLES + 1);

  logic                    clk, rst_n, trim_request, cmp_out, preset_request, enable_request;
  logic                    cmp_clk, dcc_cal, dcc_swap, busy, done, fail;
  logic [4:0]              trim;
  logic                    trim_half;
  logic                    trim_start;
  logic                    trim_enabled;   // from the trim's start to the end of the run
  logic                    dcc_en;
  logic                    verr_preset;
  logic                    done_seen;
  logic [PRESET_WIDTH-1:0] preset_count;

  // d_cosim lists vector bits from the most significant end
  assign {clk, rst_n, trim_request, cmp_out, preset_request, enable_request} = in;

  dcc_trim trim_module (
    .clk, .rst_n, .start(trim_start), .cmp_out,
    .cmp_clk, .dcc_cal, .dcc_swap, .trim,
`ifdef TRIM_HALF
    .trim_half,
`endif
    .busy, .done, .fail
  );

`ifndef TRIM_HALF
  assign trim_half = 1'b0;
`endif

  // TRIM START AND CORRECTOR ENABLE
  // The request is registered into trim_start as the sequencer registers it, so dcc_en rises on the
  // trim's first cycle, one refclk edge before the trim module samples start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_start   <= 1'b0;
      trim_enabled <= 1'b0;
    end else begin
      trim_start <= trim_request;
      if (trim_start)
        trim_enabled <= 1'b1;
    end
  end

  assign dcc_en = trim_start | trim_enabled | enable_request;

  // VERR PRESET
  // As in the sequencer, verr is preset while the corrector is off and for PRESET_CYCLES once the
  // trim is loaded. The bench adds its own requests.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_seen    <= 1'b0;
      preset_count <= '0;
    end else begin
      done_seen <= done;
      if (done && !done_seen)
        preset_count <= PRESET_WIDTH'(PRESET_CYCLES);
      else if (preset_count != 0)
        preset_count <= preset_count - 1'b1;
    end
  end

  assign verr_preset = !dcc_en | (preset_count != 0) | preset_request;

  // The corrector's control bits leave inverted, and the bench's kit inverters restore them.
  assign out = {~cmp_clk, ~dcc_cal, ~dcc_swap, ~trim[0], ~trim[1], ~trim[2], ~trim[3], ~trim[4], ~trim_half,
                ~verr_preset, ~dcc_en, busy, done, fail, trim_module.first_code};

endmodule
