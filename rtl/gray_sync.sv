// Two-stage synchroniser for a Gray-coded count, converted back to binary.
`timescale 1ns / 1ps

module gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] stage1;
  logic [WIDTH-1:0] stage2;
  logic [WIDTH-1:0] binary;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
      count  <= '0;
    end else begin
      stage1 <= gray;
      stage2 <= stage1;
      count  <= binary;
    end
  end

  // GRAY TO BINARY
  for (genvar i = 0; i < WIDTH; i++) begin : convert
    assign binary[i] = ^(stage2 >> i);
  end

endmodule
