`timescale 1ns/1ps

// Digital part of the synthesizer. The reference domain holds the registers, the sequencer and
// the lock detector, and the divider domain holds the modulator, an edge counter and a watchdog
// on the reference. Channels cross to the divider domain by a toggle handshake, and the edge
// count comes back as a Gray code through a two-flop synchronizer.
module pll_logic
  import modulator_pkg::*;
(
  input  logic        \ref ,
  input  logic        div,
  input  logic        rst_n,

  input  logic [17:0] channel,
  input  logic        channel_load,
  input  logic  [1:0] reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [15:0] reg_rdata,

  output logic  [3:0] p,
  output logic  [3:0] band,
  output logic  [4:0] icp,
  output logic  [3:0] ctrim,
  output logic  [2:0] vsel,
  output logic        preset,
  output logic        \force ,
  output logic        pfd_hold,
  output logic        lock,
  output logic        lol
);

  localparam int COUNT_WIDTH = 16;

  logic rst_n_ref;

  reset_sync ref_reset (.clk(\ref ), .rst_n(rst_n), .rst_n_sync(rst_n_ref));

  // Registers
  logic                      channel_new, channel_integer;
  logic                [4:0] channel_n;
  logic signed [K_WIDTH-1:0] channel_k;
  logic        [M_WIDTH-1:0] channel_m;
  logic                      autorelock, icp_override, band_override, ctrim_override;
  logic                [4:0] icp_value;
  logic                [3:0] band_value, ctrim_value;
  logic                      lock_held, lol_held, lol_set, cal_fail, trim_at_end;

  pll_registers registers (
    .clk(\ref ),
    .rst_n(rst_n_ref),
    .channel(channel),
    .channel_load(channel_load),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_write(reg_write),
    .reg_read(reg_read),
    .reg_rdata(reg_rdata),
    .channel_new(channel_new),
    .channel_integer(channel_integer),
    .channel_n(channel_n),
    .channel_k(channel_k),
    .channel_m(channel_m),
    .autorelock(autorelock),
    .icp_override(icp_override),
    .icp_value(icp_value),
    .band_override(band_override),
    .band_value(band_value),
    .ctrim_override(ctrim_override),
    .ctrim_value(ctrim_value),
    .lock(lock),
    .lol_set(lol_set),
    .cal_fail(cal_fail),
    .trim_at_end(trim_at_end),
    .band(band),
    .icp(icp),
    .ctrim(ctrim),
    .lol(lol_held)
  );

  // Divider domain and its crossings
  logic                      channel_request, channel_acknowledge, acknowledge_sync;
  logic                      divider_frac;
  logic                [4:0] divider_n;
  logic signed [K_WIDTH-1:0] divider_k;
  logic        [M_WIDTH-1:0] divider_m;
  logic                      reference_toggle, reference_stopped, stopped_sync, stopped_seen;
  logic    [COUNT_WIDTH-1:0] edge_gray, divider_count;

  // The watchdog's toggle flips on every second reference edge. At one flip an edge, a divider
  // locked to the reference samples it right at its edges and can miss every flip.
  logic reference_half;

  always_ff @(posedge \ref  or negedge rst_n_ref) begin
    if (!rst_n_ref) begin
      reference_half   <= 1'b0;
      reference_toggle <= 1'b0;
    end else begin
      reference_half <= !reference_half;
      if (reference_half)
        reference_toggle <= !reference_toggle;
    end
  end

  divider_domain #(.COUNT_WIDTH(COUNT_WIDTH)) divider_logic (
    .div(div),
    .rst_n(rst_n),
    .channel_request(channel_request),
    .channel_frac(divider_frac),
    .channel_n(divider_n),
    .channel_k(divider_k),
    .channel_m(divider_m),
    .channel_acknowledge(channel_acknowledge),
    .reference_toggle(reference_toggle),
    .edge_gray(edge_gray),
    .reference_stopped(reference_stopped),
    .p(p)
  );

  bit_sync acknowledge_synchronizer (
    .clk(\ref ), .rst_n(rst_n_ref), .level(channel_acknowledge), .level_sync(acknowledge_sync)
  );

  bit_sync stopped_synchronizer (
    .clk(\ref ), .rst_n(rst_n_ref), .level(reference_stopped), .level_sync(stopped_sync)
  );

  gray_count_sync #(.WIDTH(COUNT_WIDTH)) count_synchronizer (
    .clk(\ref ), .rst_n(rst_n_ref), .gray(edge_gray), .count(divider_count)
  );

  // Sequencer and lock
  logic lock_enable, lock_lost, lol_event;

  sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) control (
    .clk(\ref ),
    .rst_n(rst_n_ref),
    .channel_new(channel_new),
    .channel_integer(channel_integer),
    .channel_n(channel_n),
    .channel_k(channel_k),
    .channel_m(channel_m),
    .autorelock(autorelock),
    .icp_override(icp_override),
    .icp_value(icp_value),
    .band_override(band_override),
    .band_value(band_value),
    .ctrim_override(ctrim_override),
    .ctrim_value(ctrim_value),
    .divider_count(divider_count),
    .channel_request(channel_request),
    .channel_acknowledge(acknowledge_sync),
    .divider_frac(divider_frac),
    .divider_n(divider_n),
    .divider_k(divider_k),
    .divider_m(divider_m),
    .locked(lock_held),
    .lock_lost(lock_lost),
    .reference_stopped(stopped_sync),
    .lock_enable(lock_enable),
    .band(band),
    .icp(icp),
    .ctrim(ctrim),
    .vsel(vsel),
    .preset(preset),
    .pump_force(\force ),
    .detector_hold(pfd_hold),
    .cal_fail(cal_fail),
    .trim_at_end(trim_at_end),
    .lol_event(lol_event)
  );

  lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock_check (
    .clk(\ref ),
    .rst_n(rst_n_ref),
    .enable(lock_enable),
    .divider_count(divider_count),
    .lock(lock_held),
    .lost(lock_lost)
  );

  always_ff @(posedge \ref  or negedge rst_n_ref) begin
    if (!rst_n_ref)
      stopped_seen <= 1'b0;
    else
      stopped_seen <= stopped_sync;
  end

  assign lol_set = lock_lost || lol_event || (stopped_sync && !stopped_seen);

  // The watchdog acts from the divider domain because a stopped reference clocks nothing here
  assign lock = lock_held && lock_enable && !reference_stopped;
  assign lol  = lol_held || reference_stopped;

endmodule
