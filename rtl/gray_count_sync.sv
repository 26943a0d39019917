`timescale 1ns/1ps

// Divider edge count carried into the reference domain as a Gray code
module gray_count_sync #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] stage, gray_sync, binary;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage     <= '0;
      gray_sync <= '0;
    end else begin
      stage     <= gray;
      gray_sync <= stage;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary[i] = ^gray_sync[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= binary;
  end

endmodule
