`timescale 1ns/1ps

// Register port, channel check and the sticky status flags. A channel word is taken on the
// rising edge of channel_load and checked together with the shadowed modulus. A legal set
// replaces the channel in use and is announced by channel_new, an illegal one only raises
// reg_error. Reading STATUS clears lol.
module pll_registers
  import modulator_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,

  // Channel word and register port
  input  logic               [17:0] channel,
  input  logic                      channel_load,
  input  logic                [1:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic               [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                      reg_write,
  input  logic                      reg_read,
  output logic               [15:0] reg_rdata,

  // Channel in use
  output logic                      channel_new,
  output logic                      channel_integer,
  output logic                [4:0] channel_n,
  output logic signed [K_WIDTH-1:0] channel_k,
  output logic        [M_WIDTH-1:0] channel_m,

  // CONTROL and TRIM fields
  output logic                      autorelock,
  output logic                      icp_override,
  output logic                [4:0] icp_value,
  output logic                      band_override,
  output logic                [3:0] band_value,
  output logic                      ctrim_override,
  output logic                [3:0] ctrim_value,

  // Status
  input  logic                      lock,
  input  logic                      lol_set,
  input  logic                      cal_fail,
  input  logic                      trim_at_end,
  input  logic                [3:0] band,
  input  logic                [4:0] icp,
  input  logic                [3:0] ctrim,
  output logic                      lol
);

  localparam logic [1:0] ADDR_MODULUS = 2'd0;
  localparam logic [1:0] ADDR_CONTROL = 2'd1;
  localparam logic [1:0] ADDR_TRIM    = 2'd2;
  localparam logic [1:0] ADDR_STATUS  = 2'd3;

  logic [M_WIDTH-1:0] modulus_shadow;
  logic               reg_error;

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      modulus_shadow <= '0;
      autorelock     <= 1'b0;
      icp_override   <= 1'b0;
      icp_value      <= '0;
      band_override  <= 1'b0;
      band_value     <= 4'd8;
      ctrim_override <= 1'b0;
      ctrim_value    <= 4'd6;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_MODULUS: modulus_shadow <= reg_wdata[M_WIDTH-1:0];
        ADDR_CONTROL: begin
          autorelock    <= reg_wdata[0];
          icp_override  <= reg_wdata[1];
          band_override <= reg_wdata[2];
          ctrim_override <= reg_wdata[3];
          band_value    <= reg_wdata[7:4];
          icp_value     <= reg_wdata[12:8];
        end
        ADDR_TRIM:    ctrim_value <= reg_wdata[3:0];
        ADDR_STATUS:  ;
      endcase
    end
  end

  // Reads
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_MODULUS: reg_rdata[M_WIDTH-1:0] = modulus_shadow;
      ADDR_CONTROL: reg_rdata = {3'b000, icp_value, band_value, ctrim_override, band_override,
                                 icp_override, autorelock};
      ADDR_TRIM:    reg_rdata = {4'b0000, ctrim, 4'b0000, ctrim_value};
      ADDR_STATUS:  reg_rdata = {2'b00, icp, band, trim_at_end, reg_error, cal_fail, lol, lock};
    endcase
  end

  // Loss of lock stays until STATUS is read, and a new loss wins over the read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (lol_set)
      lol <= 1'b1;
    else if (reg_read && reg_addr == ADDR_STATUS)
      lol <= 1'b0;
  end

  // Channel check
  logic                      word_integer;
  logic                [4:0] word_n;
  logic signed [K_WIDTH-1:0] word_k;
  logic        [K_WIDTH-1:0] k_magnitude;
  logic               [15:0] five_k, two_m;
  logic                      legal, load_seen, load_edge;

  assign word_integer = channel[17];
  assign word_n       = channel[16:12];
  assign word_k       = channel[11:0];
  assign k_magnitude  = word_k[K_WIDTH-1] ? K_WIDTH'(-word_k) : K_WIDTH'(word_k);
  assign five_k       = (16'(k_magnitude) << 2) + 16'(k_magnitude);
  assign two_m        = 16'(modulus_shadow) << 1;

  // An integer channel ignores K and M
  always_comb begin
    if (word_integer)
      legal = word_n >= 5'd16 && word_n <= 5'd20;
    else
      legal = word_n >= 5'd16 && word_n <= 5'd19 && modulus_shadow >= M_WIDTH'(3) &&
              five_k <= two_m;
  end

  assign load_edge = channel_load && !load_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_seen       <= 1'b0;
      channel_new     <= 1'b0;
      reg_error       <= 1'b0;
      channel_integer <= 1'b1;
      channel_n       <= 5'd16;
      channel_k       <= '0;
      channel_m       <= '0;
    end else begin
      load_seen   <= channel_load;
      channel_new <= load_edge && legal;
      if (load_edge) begin
        reg_error <= !legal;
        if (legal) begin
          channel_integer <= word_integer;
          channel_n       <= word_n;
          channel_k       <= word_k;
          channel_m       <= modulus_shadow;
        end
      end
    end
  end

endmodule
