`timescale 1ns/1ps

// Feedback words of the modulator, computed once per channel
module channel_words
  import modulator_pkg::*;
(
  input  logic signed [K_WIDTH-1:0]   k,
  input  logic        [M_WIDTH-1:0]   m,
  output logic signed [KM_WIDTH-1:0]  k_plus_m,
  output logic signed [KM_WIDTH-1:0]  k_minus_m,
  output logic signed [M5_WIDTH-1:0]  plus_5m,
  output logic signed [M5_WIDTH-1:0]  minus_5m,
  output logic signed [M13_WIDTH-1:0] plus_13m,
  output logic signed [M13_WIDTH-1:0] minus_13m
);

  logic signed [KM_WIDTH-1:0] k_wide, m_wide;
  logic        [M13_WIDTH-1:0] m_long;

  assign k_wide = KM_WIDTH'(k);
  assign m_wide = KM_WIDTH'($signed({1'b0, m}));
  assign m_long = M13_WIDTH'(m);

  assign k_plus_m  = k_wide + m_wide;
  assign k_minus_m = k_wide - m_wide;

  // Shift and add
  assign plus_5m   = M5_WIDTH'((m_long << 2) + m_long);
  assign minus_5m  = -plus_5m;
  assign plus_13m  = $signed((m_long << 3) + (m_long << 2) + m_long);
  assign minus_13m = -plus_13m;

endmodule
