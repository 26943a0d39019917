`timescale 1ns/1ps

// Word and accumulator widths of the fractional modulator
package modulator_pkg;

  /* verilator lint_off UNUSEDPARAM */

  // Channel fields
  localparam int K_WIDTH = 12;
  localparam int M_WIDTH = 12;

  // Precomputed words, wide enough for any 12-bit K and M
  localparam int KM_WIDTH = 14;
  localparam int M5_WIDTH = 16;
  localparam int M13_WIDTH = 17;

  // Accumulators: the largest simulated peak over the accepted channels plus two guard bits
  localparam int A1_WIDTH = 16;
  localparam int A2_WIDTH = 18;
  localparam int A3_WIDTH = 19;

  /* verilator lint_on UNUSEDPARAM */

endpackage
