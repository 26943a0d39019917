`timescale 1ns/1ps

// Self-checking testbench of the register block
module pll_registers_tb;
  import modulator_pkg::*;

  logic                      clk = 1'b0;
  logic                      rst_n = 1'b0;
  logic               [17:0] channel = '0;
  logic                      channel_load = 1'b0;
  logic                [1:0] reg_addr = '0;
  logic               [15:0] reg_wdata = '0;
  logic                      reg_write = 1'b0;
  logic                      reg_read = 1'b0;
  logic               [15:0] reg_rdata;
  logic                      channel_new, channel_integer;
  logic                [4:0] channel_n;
  logic signed [K_WIDTH-1:0] channel_k;
  logic        [M_WIDTH-1:0] channel_m;
  logic                      autorelock, icp_override, band_override, ctrim_override;
  logic                [4:0] icp_value;
  logic                [3:0] band_value, ctrim_value;
  logic                      lock = 1'b0, lol_set = 1'b0, cal_fail = 1'b0, trim_at_end = 1'b0;
  logic                [3:0] band = 4'd5, ctrim = 4'd9;
  logic                [4:0] icp = 5'd11;
  logic                      lol;

  pll_registers dut (.*);

  always #2 clk = !clk;

  localparam logic [1:0] MODULUS = 2'd0, CONTROL = 2'd1, TRIM = 2'd2, STATUS = 2'd3;

  int failures = 0;
  int checks = 0;
  int new_pulses = 0;

  task automatic check(string what, logic [31:0] seen, logic [31:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", what, $signed(seen), $signed(expected));
    end
  endtask

  task automatic write(logic [1:0] address, logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read(logic [1:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_read = 1'b1;
    #0.1 data = reg_rdata;
    @(negedge clk);
    reg_read = 1'b0;
  endtask

  // Load a channel word, holding channel_load for a few cycles
  task automatic load(logic integer_flag, int n, int k);
    @(negedge clk);
    channel = {integer_flag, 5'(n), 12'(k)};
    channel_load = 1'b1;
    repeat (3) @(negedge clk);
    channel_load = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  task automatic expect_channel(string what, logic integer_flag, int n, int k, int m);
    check({what, " integer"}, 32'(channel_integer), 32'(integer_flag));
    check({what, " n"}, 32'(channel_n), 32'(n));
    check({what, " K"}, 32'(channel_k), 32'(k));
    check({what, " M"}, 32'(channel_m), 32'(m));
  endtask

  task automatic expect_error(string what, logic expected);
    logic [15:0] status;
    read(STATUS, status);
    check({what, " reg_error"}, 32'(status[3]), 32'(expected));
  endtask

  // Legal set and pulse count
  task automatic legal(string what, logic integer_flag, int n, int k, int m);
    int pulses_before = new_pulses;
    load(integer_flag, n, k);
    expect_channel(what, integer_flag, n, k, m);
    check({what, " one channel_new"}, 32'(new_pulses - pulses_before), 1);
    expect_error(what, 1'b0);
  endtask

  task automatic illegal(string what, logic integer_flag, int n, int k);
    logic       keep_integer = channel_integer;
    logic [4:0] keep_n = channel_n;
    int         keep_k = channel_k;
    int         keep_m = channel_m;
    int         pulses_before = new_pulses;
    load(integer_flag, n, k);
    expect_channel({what, " kept"}, keep_integer, keep_n, keep_k, keep_m);
    check({what, " no channel_new"}, 32'(new_pulses - pulses_before), 0);
    expect_error(what, 1'b1);
  endtask

  always @(posedge clk)
    if (channel_new)
      new_pulses++;

  // The channel in use is always a legal set
  int magnitude;

  always @(posedge clk)
    if (rst_n && !channel_integer) begin
      magnitude = channel_k < 0 ? -channel_k : channel_k;
      if (5 * magnitude > 2 * channel_m || channel_m < 3 || channel_n > 19 || channel_n < 16) begin
        failures++;
        $display("FAIL illegal set in use: n %0d, K %0d, M %0d", channel_n, channel_k, channel_m);
      end
    end

  logic [15:0] data;
  int          pulses;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Reset values
    read(STATUS, data);
    check("status after reset", data, {2'b00, 5'd11, 4'd5, 5'b00000});
    read(MODULUS, data);
    check("modulus after reset", data, 0);
    check("integer after reset", channel_integer, 1);

    // Legal channels, Kmax at the edge
    write(MODULUS, 16'd1000);
    legal("K = 400, M = 1000", 1'b0, 18, 400, 1000);
    legal("K = -400, M = 1000", 1'b0, 16, -400, 1000);
    legal("integer n = 20", 1'b1, 20, 0, 1000);
    legal("integer n = 16", 1'b1, 16, 1234, 1000);

    // Illegal sets leave the channel in use
    illegal("K = 401", 1'b0, 18, 401);
    illegal("K = -401", 1'b0, 18, -401);
    illegal("fractional n = 20", 1'b0, 20, 0);
    illegal("fractional n = 15", 1'b0, 15, 0);
    illegal("integer n = 21", 1'b1, 21, 0);
    illegal("integer n = 15", 1'b1, 15, 0);
    write(MODULUS, 16'd2);
    illegal("M = 2", 1'b0, 18, 0);
    write(MODULUS, 16'd3);
    legal("M = 3, K = 1", 1'b0, 19, 1, 3);
    illegal("M = 3, K = 2", 1'b0, 19, 2);
    write(MODULUS, 16'd4095);
    illegal("K = -2048, M = 4095", 1'b0, 17, -2048);
    legal("K = -1638, M = 4095", 1'b0, 17, -1638, 4095);

    // M pulses_before K: M = 1000, K = 400 to M = 100, K = 38
    write(MODULUS, 16'd1000);
    legal("start M pulses_before K", 1'b0, 18, 400, 1000);
    pulses = new_pulses;
    write(MODULUS, 16'd100);
    expect_channel("M shadowed", 1'b0, 18, 400, 1000);
    check("no channel_new on M", 32'(new_pulses), 32'(pulses));
    legal("M pulses_before K", 1'b0, 18, 38, 100);

    // K pulses_before M: the word waits on the port until M is written and channel_load rises
    write(MODULUS, 16'd1000);
    legal("start K pulses_before M", 1'b0, 18, 400, 1000);
    @(negedge clk);
    channel = {1'b0, 5'd18, 12'd38};
    write(MODULUS, 16'd100);
    expect_channel("K waiting", 1'b0, 18, 400, 1000);
    legal("K pulses_before M", 1'b0, 18, 38, 100);

    // Going back needs M first too: K = 400 against M = 100 is refused
    illegal("K = 400 on M = 100", 1'b0, 18, 400);
    write(MODULUS, 16'd1000);
    legal("back to K = 400", 1'b0, 18, 400, 1000);

    // CONTROL and TRIM fields
    write(CONTROL, {3'b000, 5'd21, 4'd13, 1'b1, 1'b1, 1'b1, 1'b1});
    write(TRIM, 16'd6);
    check("autorelock", autorelock, 1);
    check("icp override", {icp_override, icp_value}, {1'b1, 5'd21});
    check("band override", {band_override, band_value}, {1'b1, 4'd13});
    check("ctrim override", {ctrim_override, ctrim_value}, {1'b1, 4'd6});
    read(CONTROL, data);
    check("CONTROL read", data, {3'b000, 5'd21, 4'd13, 4'b1111});
    read(TRIM, data);
    check("TRIM read", data, {4'd0, 4'd9, 4'd0, 4'd6});

    // STATUS read clears lol, and a new loss on the read cycle wins
    @(negedge clk);
    lol_set = 1'b1;
    lock = 1'b1;
    cal_fail = 1'b1;
    trim_at_end = 1'b1;
    @(negedge clk);
    lol_set = 1'b0;
    check("lol set", lol, 1);
    read(CONTROL, data);
    check("lol kept on other reads", lol, 1);
    read(STATUS, data);
    check("STATUS fields", data, {2'b00, 5'd11, 4'd5, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1});
    check("lol cleared by read", lol, 0);
    read(STATUS, data);
    check("lol bit after read", data[1], 0);
    @(negedge clk);
    lol_set = 1'b1;
    reg_addr = STATUS;
    reg_read = 1'b1;
    @(negedge clk);
    lol_set = 1'b0;
    reg_read = 1'b0;
    check("loss wins over read", lol, 1);

    $display("register checks = %0d, failures = %0d", checks, failures);
    $finish_and_return(failures == 0 && checks > 50 ? 0 : 1);
  end

endmodule
