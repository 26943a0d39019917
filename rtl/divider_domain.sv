`timescale 1ns/1ps

// Logic clocked by the divider output: the modulator with its channel words, the divider edge
// counter and the reference watchdog. A new channel arrives as a toggled request with its
// fields held steady by the reference domain. On the divider edge that sees the request, every
// word is loaded at once and the modulator runs that one step with frac_en low, which clears
// its accumulators and sets p to the new n.
module divider_domain
  import modulator_pkg::*;
#(
  parameter int COUNT_WIDTH = 16
) (
  input  logic                     div,
  input  logic                     rst_n,

  // Channel from the reference domain
  input  logic                     channel_request,
  input  logic                     channel_frac,
  input  logic               [4:0] channel_n,
  input  logic signed [K_WIDTH-1:0] channel_k,
  input  logic        [M_WIDTH-1:0] channel_m,
  output logic                     channel_acknowledge,

  input  logic                     reference_toggle,
  output logic [COUNT_WIDTH-1:0]   edge_gray,
  output logic                     reference_stopped,
  output logic               [3:0] p
);

  localparam int WATCHDOG_EDGES = 8;

  logic rst_n_div;

  reset_sync div_reset (.clk(div), .rst_n(rst_n), .rst_n_sync(rst_n_div));

  // Channel handshake
  logic request_sync, load;

  bit_sync request_synchronizer (
    .clk(div), .rst_n(rst_n_div), .level(channel_request), .level_sync(request_sync)
  );

  assign load = request_sync != channel_acknowledge;

  logic signed [KM_WIDTH-1:0]  new_k_plus_m, new_k_minus_m;
  logic signed [M5_WIDTH-1:0]  new_plus_5m, new_minus_5m;
  logic signed [M13_WIDTH-1:0] new_plus_13m, new_minus_13m;

  channel_words words (
    .k(channel_k),
    .m(channel_m),
    .k_plus_m(new_k_plus_m),
    .k_minus_m(new_k_minus_m),
    .plus_5m(new_plus_5m),
    .minus_5m(new_minus_5m),
    .plus_13m(new_plus_13m),
    .minus_13m(new_minus_13m)
  );

  logic                        frac;
  logic                  [4:0] n;
  logic signed [KM_WIDTH-1:0]  k_plus_m, k_minus_m;
  logic signed [M5_WIDTH-1:0]  plus_5m, minus_5m;
  logic signed [M13_WIDTH-1:0] plus_13m, minus_13m;

  // Reset leaves the divider at 16 with the modulator off
  always_ff @(posedge div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      channel_acknowledge <= 1'b0;
      frac      <= 1'b0;
      n         <= 5'd16;
      k_plus_m  <= '0;
      k_minus_m <= '0;
      plus_5m   <= '0;
      minus_5m  <= '0;
      plus_13m  <= '0;
      minus_13m <= '0;
    end else if (load) begin
      channel_acknowledge <= request_sync;
      frac      <= channel_frac;
      n         <= channel_n;
      k_plus_m  <= new_k_plus_m;
      k_minus_m <= new_k_minus_m;
      plus_5m   <= new_plus_5m;
      minus_5m  <= new_minus_5m;
      plus_13m  <= new_plus_13m;
      minus_13m <= new_minus_13m;
    end
  end

  // Modulator, cleared on the loading edge
  /* verilator lint_off UNUSEDSIGNAL */
  logic b;
  /* verilator lint_on UNUSEDSIGNAL */

  modulator core (
    .clk(div),
    .rst_n(rst_n_div),
    .frac_en(frac && !load),
    .n(load ? channel_n : n),
    .k_plus_m(k_plus_m),
    .k_minus_m(k_minus_m),
    .plus_5m(plus_5m),
    .minus_5m(minus_5m),
    .plus_13m(plus_13m),
    .minus_13m(minus_13m),
    .p(p),
    .b(b)
  );

  // Edge counter, Gray-coded for the reference domain
  logic [COUNT_WIDTH-1:0] edge_count, edge_count_next;

  assign edge_count_next = edge_count + 1'b1;

  always_ff @(posedge div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      edge_count <= '0;
      edge_gray  <= '0;
    end else begin
      edge_count <= edge_count_next;
      edge_gray  <= edge_count_next ^ (edge_count_next >> 1);
    end
  end

  // Reference watchdog
  logic       toggle_sync, toggle_seen;
  logic [3:0] quiet_edges;
  logic [2:0] edges_since_stop;

  bit_sync toggle_synchronizer (
    .clk(div), .rst_n(rst_n_div), .level(reference_toggle), .level_sync(toggle_sync)
  );

  // The stopped flag is held until four flips have been seen again, which is longer than the
  // two reference cycles that its synchronizer in the reference domain needs.
  always_ff @(posedge div or negedge rst_n_div) begin
    if (!rst_n_div) begin
      toggle_seen       <= 1'b0;
      quiet_edges       <= '0;
      edges_since_stop  <= '0;
      reference_stopped <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        quiet_edges <= '0;
        if (reference_stopped) begin
          edges_since_stop <= edges_since_stop + 1'b1;
          if (edges_since_stop == 3'd3)
            reference_stopped <= 1'b0;
        end
      end else if (quiet_edges == 4'(WATCHDOG_EDGES - 1)) begin
        reference_stopped <= 1'b1;
        edges_since_stop  <= '0;
      end else begin
        quiet_edges <= quiet_edges + 1'b1;
      end
    end
  end

endmodule
