`timescale 1ns/1ps

// Self-checking testbench of the fractional modulator
module modulator_tb;
  import modulator_pkg::*;

  localparam int CYCLES = 32768;

  // Running sum of b - (1/2 + K/2M) stays within this many divider cycles
  localparam int SUM_BOUND = 3;

  logic                        clk = 1'b0;
  logic                        rst_n = 1'b0;
  logic                        frac_en = 1'b0;
  logic                  [4:0] n = 5'd16;
  logic signed [K_WIDTH-1:0]   k = '0;
  logic        [M_WIDTH-1:0]   m = M_WIDTH'(3);
  logic signed [KM_WIDTH-1:0]  k_plus_m, k_minus_m;
  logic signed [M5_WIDTH-1:0]  plus_5m, minus_5m;
  logic signed [M13_WIDTH-1:0] plus_13m, minus_13m;
  logic                  [3:0] p;
  logic                        b;

  channel_words words (.*);
  modulator dut (.*);

  always #2 clk = !clk;

  // Wide reference, built from K and M alone
  longint r1, r2, r3;
  bit     rb;

  function automatic void reference_clear();
    r1 = 0;
    r2 = 0;
    r3 = 0;
    rb = 1'b0;
  endfunction

  function automatic void reference_step(longint kk, longint mm);
    r1 += rb ? kk - mm : kk + mm;
    r2 += r1 + (rb ? -5 * mm : 5 * mm);
    r3 += r2 + (rb ? -13 * mm : 13 * mm);
    rb = r3 >= 0;
  endfunction

  int errors = 0;
  int passed = 0;
  int failed = 0;

  function automatic void expect_true(bit condition, string what);
    if (!condition) begin
      errors++;
      if (errors <= 20) $display("  error at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  function automatic void close_case(string name, int errors_before);
    if (errors == errors_before) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s", name);
    end
  endfunction

  // Compare outputs and accumulators with the reference after an edge
  function automatic void compare(string where);
    // Icarus reports a known concatenation as unknown, so test it by reduction instead
    expect_true(^{p, b} !== 1'bx, {where, ": unknown output"});
    expect_true(b == rb, $sformatf("%s: b %0d, reference %0d", where, b, rb));
    expect_true(p == n[3:0] + 4'(rb), $sformatf("%s: p %0d, n %0d", where, p, n));
    expect_true(longint'(dut.a1) == r1, $sformatf("%s: a1 %0d, reference %0d", where, dut.a1, r1));
    expect_true(longint'(dut.a2) == r2, $sformatf("%s: a2 %0d, reference %0d", where, dut.a2, r2));
    expect_true(longint'(dut.a3) == r3, $sformatf("%s: a3 %0d, reference %0d", where, dut.a3, r3));
  endfunction

  task automatic pulse_reset();
    #1 rst_n = 1'b0;
    #0.1;
    expect_true(p == 4'd0 && b == 1'b0, "outputs not cleared by reset");
    expect_true(dut.a1 == 0 && dut.a2 == 0 && dut.a3 == 0, "accumulators not cleared by reset");
    reference_clear();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  longint largest[3];

  // One fractional channel for a number of cycles, optionally from reset
  task automatic run_channel(int nn, int kk, int mm, int cycles, bit from_reset);
    longint sum_b = 0, error, worst = 0;
    real mean, target;
    string name = $sformatf("n %0d, K %0d, M %0d", nn, kk, mm);
    int errors_before = errors;

    @(negedge clk);
    n = 5'(nn);
    k = K_WIDTH'(kk);
    m = M_WIDTH'(mm);
    frac_en = 1'b1;
    if (from_reset) pulse_reset();

    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      reference_step(kk, mm);
      #1;
      compare(name);
      largest[0] = r1 < 0 ? (-r1 > largest[0] ? -r1 : largest[0]) : (r1 > largest[0] ? r1 : largest[0]);
      largest[1] = r2 < 0 ? (-r2 > largest[1] ? -r2 : largest[1]) : (r2 > largest[1] ? r2 : largest[1]);
      largest[2] = r3 < 0 ? (-r3 > largest[2] ? -r3 : largest[2]) : (r3 > largest[2] ? r3 : largest[2]);

      // 2M times the running sum of b - (1/2 + K/2M), in integers
      sum_b += longint'(b);
      error = 2 * mm * sum_b - longint'(cycle + 1) * (mm + kk);
      if (error < 0) error = -error;
      if (error > worst) worst = error;
    end

    mean = nn + real'(sum_b) / cycles;
    target = nn + 0.5 + real'(kk) / (2.0 * mm);
    if (from_reset) begin
      expect_true(worst <= longint'(2 * SUM_BOUND) * mm,
                  $sformatf("%s: running sum reached %.3f cycles", name, real'(worst) / (2 * mm)));
      expect_true(mean - target < real'(SUM_BOUND) / cycles && target - mean < real'(SUM_BOUND) / cycles,
                  $sformatf("%s: mean ratio %.7f, expected %.7f", name, mean, target));
    end
    $display("%-26s mean %.7f expected %.7f running sum %.3f", name, mean, target,
             real'(worst) / (2 * mm));
    close_case(name, errors_before);
  endtask

  // Integer channels: the modulator stays cleared and p follows n
  task automatic run_integer(int nn, int cycles);
    string name = $sformatf("integer n %0d", nn);
    int errors_before = errors;

    @(negedge clk);
    n = 5'(nn);
    frac_en = 1'b0;
    reference_clear();
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1;
      expect_true(p == 4'(nn - 16) && b == 1'b0, $sformatf("%s: p %0d, b %0d", name, p, b));
      expect_true(dut.a1 == 0 && dut.a2 == 0 && dut.a3 == 0, {name, ": accumulators not cleared"});
    end
    $display("%-26s p %0d", name, p);
    close_case(name, errors_before);
  endtask

  // Compare with the bit-exact model's trace of one channel
  task automatic run_trace(string path, int kk, int mm);
    int file, count = 0, errors_before = errors;
    int tb, t1, t2, t3;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open trace %s", path);
    @(negedge clk);
    n = 5'd18;
    k = K_WIDTH'(kk);
    m = M_WIDTH'(mm);
    frac_en = 1'b1;
    pulse_reset();
    while ($fscanf(file, "%d %d %d %d\n", tb, t1, t2, t3) == 4) begin
      @(posedge clk);
      #1;
      count++;
      expect_true(b == tb[0] && dut.a1 == t1 && dut.a2 == t2 && dut.a3 == t3,
                  $sformatf("trace line %0d: b %0d a %0d %0d %0d, model %0d %0d %0d %0d",
                            count, b, dut.a1, dut.a2, dut.a3, tb, t1, t2, t3));
    end
    expect_true($feof(file) != 0, $sformatf("trace line %0d not read", count + 1));
    $fclose(file);
    expect_true(count > 0, "empty trace");
    $display("trace K %0d, M %0d: %0d cycles compared", kk, mm, count);
    close_case("trace", errors_before);
  endtask

  task automatic run_cases();
    // Both signs, largest accepted |K| = floor(2M/5), M not a power of two
    run_channel(18, 1, 3, CYCLES, 1);
    run_channel(17, -1, 3, CYCLES, 1);
    run_channel(16, 1, 4, CYCLES, 1);
    run_channel(19, 2, 7, CYCLES, 1);
    run_channel(18, -2, 7, CYCLES, 1);
    run_channel(18, 40, 100, CYCLES, 1);
    run_channel(17, -40, 100, CYCLES, 1);
    run_channel(18, 133, 333, CYCLES, 1);
    run_channel(18, 0, 1000, CYCLES, 1);
    run_channel(18, 77, 1000, CYCLES, 1);
    run_channel(16, 400, 1000, CYCLES, 1);
    run_channel(19, -400, 1000, CYCLES, 1);
    run_channel(18, 409, 1023, CYCLES, 1);
    run_channel(18, -409, 1023, CYCLES, 1);
    run_channel(19, 640, 1600, CYCLES, 1);
    run_channel(17, -640, 1600, CYCLES, 1);

    // Channel change with the state kept, then an integer channel and back
    run_channel(18, 640, 1600, CYCLES / 4, 1);
    run_channel(18, -640, 1600, CYCLES, 0);
    for (int nn = 16; nn <= 20; nn++) run_integer(nn, 64);
    reference_clear();
    run_channel(18, 77, 1000, CYCLES / 4, 0);
  endtask

  initial begin
    string trace;
    int kk, mm;

    #3 rst_n = 1'b1;

    if ($value$plusargs("trace=%s", trace)) begin
      if (!$value$plusargs("k=%d", kk) || !$value$plusargs("m=%d", mm))
        $fatal(1, "+trace needs +k= and +m=");
      run_trace(trace, kk, mm);
    end else begin
      run_cases();
      $display("largest states: %0d %0d %0d (widths %0d %0d %0d)", largest[0], largest[1],
               largest[2], A1_WIDTH, A2_WIDTH, A3_WIDTH);
    end

    $display("modulator_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0) $fatal(1, "modulator_tb failed");
    $finish;
  end

endmodule
