`timescale 1ns/1ps

// Reset test of pll_logic: no output may be unknown or floating once reset has been asserted,
// and pfd_hold must be low in reset and after it
module pll_logic_reset_tb;

  localparam int REFERENCE_CYCLES = 40000;

  logic        ref_clock = 1'b0;
  logic        div_clock = 1'b0;
  logic        rst_n = 1'b1;
  logic [17:0] channel = '0;
  logic        channel_load = 1'b0;
  logic  [1:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic        reg_read = 1'b0;
  logic [15:0] reg_rdata;
  logic  [3:0] p, band, ctrim;
  logic  [4:0] icp;
  logic  [2:0] vsel;
  logic        preset, force_up, pfd_hold, lock, lol;

  pll_logic dut (
    .\ref (ref_clock),
    .div(div_clock),
    .rst_n(rst_n),
    .channel(channel),
    .channel_load(channel_load),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_write(reg_write),
    .reg_read(reg_read),
    .reg_rdata(reg_rdata),
    .p(p),
    .band(band),
    .icp(icp),
    .ctrim(ctrim),
    .vsel(vsel),
    .preset(preset),
    .\force (force_up),
    .pfd_hold(pfd_hold),
    .lock(lock),
    .lol(lol)
  );

  // Reference at 250 MHz, divider free-running a little slower
  always #2.0 ref_clock = !ref_clock;
  always #2.13 div_clock = !div_clock;

  logic [48:0] outputs;
  assign outputs = {reg_rdata, p, band, icp, ctrim, vsel, preset, force_up, pfd_hold, lock, lol};

  int  unknowns = 0, holds = 0;
  bit  checking = 1'b0, idle = 1'b0;

  always @(ref_clock or div_clock) begin
    #0.5;
    if (checking && $isunknown(outputs))
      unknowns++;
    if (checking && (idle || !rst_n) && pfd_hold !== 1'b0)
      holds++;
  end

  // Reset, then a fractional channel and a few register accesses
  initial begin
    #1.3 rst_n = 1'b0;
    #0.2 checking = 1'b1;
    #40 rst_n = 1'b1;

    idle = 1'b1;
    repeat (20) @(posedge ref_clock);
    idle = 1'b0;
    reg_addr  <= 2'd0;
    reg_wdata <= 16'd1000;
    reg_write <= 1'b1;
    @(posedge ref_clock);
    reg_addr  <= 2'd1;
    reg_wdata <= 16'h0001;
    @(posedge ref_clock);
    reg_write <= 1'b0;
    channel   <= {1'b0, 5'd18, 12'd77};
    channel_load <= 1'b1;
    @(posedge ref_clock);
    channel_load <= 1'b0;

    for (int cycle = 0; cycle < REFERENCE_CYCLES; cycle++) begin
      @(posedge ref_clock);
      reg_addr <= 2'(cycle);
      reg_read <= cycle % 64 == 3;
    end

    // Reset again while running
    rst_n = 1'b0;
    repeat (10) @(posedge ref_clock);
    rst_n = 1'b1;
    idle = 1'b1;
    repeat (100) @(posedge ref_clock);

    // make logic-test takes the line below as the whole output, so the hold check prints
    // only when it fails
    $display("reset_unknowns = %0d", unknowns);
    if (holds != 0)
      $display("FAIL pfd_hold high in or after reset at %0d samples", holds);
    $finish_and_return(unknowns == 0 && holds == 0 ? 0 : 1);
  end

endmodule
