`timescale 1ns/1ps

// Third-order single-bit delta-sigma modulator that picks n or n+1 for every divider cycle.
// Three accumulators form a chain in which each stage adds the new value of the one before,
// and the last output is fed back to every stage as a precomputed word (K-M or K+M, then
// -5M or +5M, then -13M or +13M). The output bit is the sign of the last accumulator, and its
// mean is 1/2 + K/2M. An integer channel (frac_en low) holds the chain cleared.
module modulator
  import modulator_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        frac_en,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic                  [4:0] n,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic signed [KM_WIDTH-1:0]  k_plus_m,
  input  logic signed [KM_WIDTH-1:0]  k_minus_m,
  input  logic signed [M5_WIDTH-1:0]  plus_5m,
  input  logic signed [M5_WIDTH-1:0]  minus_5m,
  input  logic signed [M13_WIDTH-1:0] plus_13m,
  input  logic signed [M13_WIDTH-1:0] minus_13m,
  output logic                  [3:0] p,
  output logic                        b
);

  logic signed [A1_WIDTH-1:0] a1, a1_next;
  logic signed [A2_WIDTH-1:0] a2, a2_next;
  logic signed [A3_WIDTH-1:0] a3_next;
  logic                       b_next;

  // Quantizer input, read from the Verilated model's state by the spectrum tool
  logic signed [A3_WIDTH-1:0] a3;

  // Chain, fed back from the last output
  always_comb begin
    a1_next = a1 + A1_WIDTH'(b ? k_minus_m : k_plus_m);
    a2_next = a2 + A2_WIDTH'(a1_next) + A2_WIDTH'(b ? minus_5m : plus_5m);
    a3_next = a3 + A3_WIDTH'(a2_next) + A3_WIDTH'(b ? minus_13m : plus_13m);
  end

  assign b_next = !a3_next[A3_WIDTH-1];

  // n is 16 to 20, so n - 16 is its low four bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a1 <= '0;
      a2 <= '0;
      a3 <= '0;
      b  <= 1'b0;
      p  <= '0;
    end else if (!frac_en) begin
      a1 <= '0;
      a2 <= '0;
      a3 <= '0;
      b  <= 1'b0;
      p  <= n[3:0];
    end else begin
      a1 <= a1_next;
      a2 <= a2_next;
      a3 <= a3_next;
      b  <= b_next;
      p  <= n[3:0] + 4'(b_next);
    end
  end

endmodule
