// Bench wrapper that gives the trim module one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module dcc_trim_cosim (
  input  logic [4:0]  in,
  output logic [16:0] out
);

  localparam int PRESET_CYCLES = 6;

  logic       cmp_clk, dcc_cal, dcc_swap, busy, done, fail;
  logic [4:0] trim;
  logic       trim_half;
  logic       verr_preset;
  logic       done_seen;
  logic [2:0] preset_count;

  // d_cosim lists vector bits from the most significant end
  dcc_trim trim_module (
    .clk(in[4]), .rst_n(in[3]), .start(in[2]), .cmp_out(in[1]),
    .cmp_clk(cmp_clk), .dcc_cal(dcc_cal), .dcc_swap(dcc_swap), .trim(trim),
`ifdef TRIM_HALF
    .trim_half(trim_half),
`endif
    .busy(busy), .done(done), .fail(fail)
  );

`ifndef TRIM_HALF
  assign trim_half = 1'b0;
`endif

  // PRESET AT CORRECTOR ENABLE
  // verr is preset for a few cycles once the trim is loaded, and whenever the bench asks (in[0]).
  always_ff @(posedge in[4] or negedge in[3]) begin
    if (!in[3]) begin
      done_seen    <= 1'b0;
      preset_count <= '0;
    end else begin
      done_seen <= done;
      if (done && !done_seen)
        preset_count <= 3'(PRESET_CYCLES);
      else if (preset_count != 0)
        preset_count <= preset_count - 1'b1;
    end
  end

  assign verr_preset = (preset_count != 0) | in[0];

  // The corrector's control bits leave inverted, and the bench's kit inverters restore them.
  assign out = {~cmp_clk, ~dcc_cal, ~dcc_swap, ~trim[0], ~trim[1], ~trim[2], ~trim[3], ~trim[4], ~trim_half,
                ~verr_preset, busy, done, fail, trim_module.first_code};

endmodule
