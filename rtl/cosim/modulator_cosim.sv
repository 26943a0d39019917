`timescale 1ps/1ps

// One fixed channel of the modulator, for ngspice d_cosim
module modulator_cosim
  import modulator_pkg::*;
#(
  parameter int N = 18,
  parameter int K = 0,
  parameter int M = 1000,
  parameter bit FRAC_EN = 1'b1
) (
  input  logic [1:0] control,
  output logic [4:0] result
);

  logic signed [KM_WIDTH-1:0]  k_plus_m, k_minus_m;
  logic signed [M5_WIDTH-1:0]  plus_5m, minus_5m;
  logic signed [M13_WIDTH-1:0] plus_13m, minus_13m;
  logic                  [3:0] p;
  logic                        b;

  channel_words words (
    .k(K_WIDTH'(K)),
    .m(M_WIDTH'(M)),
    .*
  );

  // control is {clk, rst_n}
  modulator core (
    .clk(control[1]),
    .rst_n(control[0]),
    .frac_en(FRAC_EN),
    .n(5'(N)),
    .*
  );

  // Outputs change 50 ps after the clock edge, as a flop's clock-to-output delay would
  assign #50 result = {b, p};

endmodule
