`timescale 1ns/1ps

// Lock from the running count of divider edges minus reference edges. Lock is declared when the
// count stays within one of an anchor value for four windows of 256 reference cycles in a row,
// and lost when it later moves more than two from the value held at lock. Every cycle slip
// moves the count by one, so a small frequency error still shows within a few slips.
module lock_detector #(
  parameter int COUNT_WIDTH = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [COUNT_WIDTH-1:0] divider_count,
  output logic                   lock,
  output logic                   lost
);

  localparam int WINDOW_CYCLES = 256;
  localparam int WINDOWS = 4;
  localparam int SPAN_CYCLES = WINDOW_CYCLES * WINDOWS;
  localparam logic signed [COUNT_WIDTH-1:0] HOLD_RANGE = 1;
  localparam logic signed [COUNT_WIDTH-1:0] LOSS_RANGE = 2;

  logic        [COUNT_WIDTH-1:0] reference_count, running, anchor;
  logic signed [COUNT_WIDTH-1:0] offset;
  logic                   [10:0] span;

  assign running = divider_count - reference_count;
  assign offset  = $signed(running - anchor);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_count <= '0;
      anchor          <= '0;
      span            <= '0;
      lock            <= 1'b0;
      lost            <= 1'b0;
    end else begin
      reference_count <= reference_count + 1'b1;
      lost            <= 1'b0;

      if (!enable) begin
        anchor <= running;
        span   <= '0;
        lock   <= 1'b0;

      // Locked: hold the anchor and watch for a move
      end else if (lock) begin
        if (offset > LOSS_RANGE || offset < -LOSS_RANGE) begin
          lock   <= 1'b0;
          lost   <= 1'b1;
          anchor <= running;
          span   <= '0;
        end

      // Acquiring: restart the windows whenever the count leaves the anchor
      end else if (offset > HOLD_RANGE || offset < -HOLD_RANGE) begin
        anchor <= running;
        span   <= '0;
      end else if (span == 11'(SPAN_CYCLES - 1)) begin
        lock <= 1'b1;
      end else begin
        span <= span + 1'b1;
      end
    end
  end

endmodule
