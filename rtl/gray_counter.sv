// Free-running edge counter with a registered Gray-coded output for another clock domain.
`timescale 1ns / 1ps

module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 1'b1;
      gray  <= count ^ (count >> 1);
    end
  end

endmodule
