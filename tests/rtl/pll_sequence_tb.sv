`timescale 1ns/1ps

// Sequence testbench of pll_logic around a behavioural loop: ring with 16 bands, tri-state
// detector and pump as charge impulses, and the R1-C1 plus C2 filter integrated exactly
module pll_sequence_tb;

  // Loop parameters, changed by the cases
  real kvco = 2.8e9;
  real slope_tilt = 0.0;
  real band_top = 6.3e9;
  real band_ratio = 0.9616;
  real res_scale = 1.0;
  real cap_scale = 1.0;
  real pinned_hz = 0.0;
  bit  pinned_closed = 1'b0;
  bit  reference_on = 1'b1;
  bit  divider_on = 1'b1;

  localparam real REFERENCE_HZ = 250.0e6;
  localparam real ICP_STEP = 2.5e-6;
  localparam real R1 = 10.0e3;
  localparam real C1 = 16.0e-12;
  localparam real C2 = 0.32e-12;
  localparam real GAIN_TARGET = 2.0 * 3.14159265 * 7.0e6 / R1;

  logic        ref_clock = 1'b0;
  logic        div_clock = 1'b0;
  logic        rst_n = 1'b0;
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

  // Filter state
  real v_node = 0.31, v_c1 = 0.31, t_last = 0.0;
  int  pfd_state = 0;
  real pfd_start = 0.0;

  function automatic real vpre(int level);
    return 0.21 + level * 0.24 / 7.0;
  endfunction

  function automatic real trim_factor(int code);
    return 0.38 + 0.06 * code;
  endfunction

  function automatic real oscillator_at(real v);
    if (pinned_hz > 0.0 && (!pinned_closed || !preset && !force_up))
      return pinned_hz;
    return band_top * $pow(band_ratio, band) +
           kvco * (v - 0.33 + slope_tilt * (v - 0.33) ** 2 / 0.24);
  endfunction

  function automatic real oscillator_hz();
    return oscillator_at(v_node);
  endfunction

  // Slope moves by slope_tilt over 0.12 V from the middle
  function automatic real local_kvco(real v);
    return kvco * (1.0 + slope_tilt * (v - 0.33) / 0.12);
  endfunction

  function automatic real pump_current(int code);
    return code * ICP_STEP / res_scale;
  endfunction

  // Exact step of the two-capacitor filter under a constant current
  task automatic advance(real t_ns);
    real dt, c1, c2, r1, tau, q, d, d_end, current;
    dt = (t_ns - t_last) * 1.0e-9;
    t_last = t_ns;
    if (preset) begin
      v_node = vpre(vsel);
      v_c1 = v_node;
      return;
    end
    c1 = C1 * cap_scale * trim_factor(ctrim);
    c2 = C2 * cap_scale * trim_factor(ctrim);
    r1 = R1 * res_scale;
    tau = r1 * c1 * c2 / (c1 + c2);
    current = force_up ? pump_current(icp) : 0.0;
    q = c1 * v_c1 + c2 * v_node + current * dt;
    d = v_node - v_c1;
    d_end = current * tau / c2;
    d = d_end + (d - d_end) * $exp(-dt / tau);
    v_node = (q + c1 * d) / (c1 + c2);
    v_c1 = (q - c2 * d) / (c1 + c2);
  endtask

  task automatic inject(real seconds);
    if (!preset && !force_up)
      v_node += pump_current(icp) * seconds / (C2 * cap_scale * trim_factor(ctrim));
    if (v_node < 0.0)
      v_node = 0.0;
    if (v_node > 0.7)
      v_node = 0.7;
  endtask

  // Reference and detector
  always begin
    #2.0;
    if (reference_on)
      ref_clock = !ref_clock;
  end

  always @(posedge ref_clock) begin
    advance($realtime);
    if (pfd_state < 0) begin
      inject(-($realtime - pfd_start) * 1.0e-9);
      pfd_state = 0;
    end else if (pfd_state == 0) begin
      pfd_state = 1;
      pfd_start = $realtime;
    end else begin
      inject(($realtime - pfd_start) * 1.0e-9);
      pfd_start = $realtime;
    end
  end

  // Oscillator and divider: each cycle lasts 16 + p oscillator periods
  real t_next = 10.0, divider_hz_sum = 0.0;
  int  divider_edges = 0;

  initial begin
    forever begin
      #(t_next - $realtime);
      if (!divider_on) begin
        wait (divider_on);
        t_next = $realtime + 1.0;
        #1.0;
      end
      div_clock = 1'b1;
      advance($realtime);
      if (pfd_state > 0) begin
        inject(($realtime - pfd_start) * 1.0e-9);
        pfd_state = 0;
      end else if (pfd_state == 0) begin
        pfd_state = -1;
        pfd_start = $realtime;
      end else begin
        inject(-($realtime - pfd_start) * 1.0e-9);
        pfd_start = $realtime;
      end
      #0.05;
      t_next = $realtime - 0.05 + (16 + p) / oscillator_hz() * 1.0e9;
      divider_edges++;
      #((t_next - $realtime) / 2.0);
      div_clock = 1'b0;
    end
  end

  // Held step of the last RC burst, which the slope of levels 2 and 3 must cover
  real burst_step = 0.0;
  always @(negedge force_up) begin
    #200;
    advance($realtime);
    burst_step = v_node - vpre(2);
  end

  // Trace every microsecond with +trace
  initial
    if ($test$plusargs("trace"))
      forever begin
        #1000;
        $display("trace %0.0f us: state %0d, preset %0d, vctrl %0.4f V, f %0.5f GHz, p %0d, running %0d, span %0d, enable %0d",
                 $realtime / 1000.0, dut.control.state, preset, v_node, oscillator_hz() / 1.0e9, p,
                 $signed(dut.lock_check.offset), dut.lock_check.span, dut.lock_enable);
      end

  // Checks
  int failures = 0, checks = 0;

  task automatic check(string what, bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.1f us", what, $realtime / 1000.0);
    end
  endtask

  task automatic write(logic [1:0] address, logic [15:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clock);
    reg_write = 1'b0;
  endtask

  task automatic read_status(output logic [15:0] data);
    @(negedge ref_clock);
    reg_addr = 2'd3;
    reg_read = 1'b1;
    #0.1 data = reg_rdata;
    @(negedge ref_clock);
    reg_read = 1'b0;
  endtask

  real load_time = 0.0;

  task automatic load(logic integer_flag, int n, int k);
    @(negedge ref_clock);
    load_time = $realtime;
    channel = {integer_flag, 5'(n), 12'(k)};
    channel_load = 1'b1;
    @(negedge ref_clock);
    channel_load = 1'b0;
  endtask

  // Preset seen high while waiting marks a search
  bit preset_seen;

  task automatic wait_lock(int limit_us, output bit locked);
    real limit;
    limit = $realtime + limit_us * 1000.0;
    preset_seen = 1'b0;
    locked = 1'b0;
    while ($realtime < limit && !locked) begin
      @(posedge ref_clock);
      if (preset)
        preset_seen = 1'b1;
      locked = lock;
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    #20;
    v_node = 0.31;
    v_c1 = 0.31;
    pfd_state = 0;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clock);
    write(2'd0, 16'd1000);
  endtask

  // Detector hold, sampled between reference edges. A pulse that a load or a reset cuts short
  // is not held to the full length.
  localparam int HOLD_COUNT_CYCLES = 1024 + 12288;
  localparam real LOAD_MARGIN_NS = 40.0;

  int  hold_cycles = 0, hold_pulses = 0;
  real hold_start = 0.0;
  bit  hold_last = 1'b0, force_last = 1'b0, closed_last = 1'b0;
  bit  hold_rise_ok = 1'b0, hold_clear = 1'b1;

  function automatic bit loaded_since(real t_ns);
    return load_time > 0.0 && load_time >= t_ns - LOAD_MARGIN_NS;
  endfunction

  task automatic end_hold(bit cut);
    hold_pulses++;
    check("pfd_hold rises as force falls", hold_rise_ok);
    check("pfd_hold low with preset, force or the loop closed", hold_clear);
    if (!cut)
      check($sformatf("pfd_hold over the hold and count (%0d cycles)", hold_cycles),
            hold_cycles == HOLD_COUNT_CYCLES);
  endtask

  always @(negedge ref_clock) begin
    bit closed;
    closed = !preset && !force_up && icp != 0;
    if (!rst_n) begin
      if (hold_last)
        end_hold(1'b1);
      hold_last = 1'b0;
      force_last = 1'b0;
      closed_last = 1'b0;
    end else begin
      if (pfd_hold && !hold_last) begin
        hold_cycles = 0;
        hold_start = $realtime;
        hold_rise_ok = force_last && !force_up;
        hold_clear = 1'b1;
      end

      // A burst cut short by a load ends in START with the hold low
      if (force_last && !force_up && !(pfd_hold && !hold_last) && !loaded_since($realtime))
        check("pfd_hold rises as force falls", 1'b0);

      if (pfd_hold) begin
        hold_cycles++;
        if (preset || force_up || closed)
          hold_clear = 1'b0;
      end

      if (!pfd_hold && hold_last)
        end_hold(loaded_since(hold_start));

      if (closed && !closed_last)
        check("pfd_hold falls before the loop closes", !pfd_hold && !hold_last);

      hold_last = pfd_hold;
      force_last = force_up;
      closed_last = closed;
    end
  end

  // A load a given number of cycles into the hold must drop pfd_hold on the second edge
  task automatic interrupt_hold(string what, int cycles, logic integer_flag, int n, int k);
    real limit;
    int  edges;
    limit = $realtime + 300000.0;
    while ($realtime < limit && !pfd_hold)
      @(posedge ref_clock);
    check({what, ": hold reached"}, pfd_hold);
    repeat (cycles) @(posedge ref_clock);
    check({what, ": held until the load"}, pfd_hold);
    load(integer_flag, n, k);
    edges = 1;
    while (pfd_hold && edges < 8) begin
      @(posedge ref_clock);
      #0.1 edges++;
    end
    check($sformatf("%s: pfd_hold falls on the load (edge %0d)", what, edges),
          !pfd_hold && edges == 2);
  endtask

  function automatic real ratio(logic integer_flag, int n, int k);
    return integer_flag ? n : n + 0.5 + k / 2000.0;
  endfunction

  // Loop gain Icp*Kvco/N at the held C1 voltage against its target
  function automatic real gain_error(real n_ratio);
    return icp * ICP_STEP / res_scale * res_scale * local_kvco(v_c1) / n_ratio / GAIN_TARGET - 1.0;
  endfunction

  task automatic report(string what, real n_ratio);
    $display("%s: band %0d, icp %0d, ctrim %0d, C1 at %0.3f V, gain error %0.1f%%, %0.1f us after the load",
             what, band, icp, ctrim, v_c1, 100.0 * gain_error(n_ratio), ($realtime - load_time) / 1000.0);
  endtask

  // Frequency held over 20 us, in divider cycles against reference cycles
  task automatic check_frequency(string what, real n_ratio);
    int  edges;
    real expected;
    edges = divider_edges;
    #20000;
    expected = 20000.0 / 4.0;
    check({what, " divider rate"}, (divider_edges - edges) >= expected - 2 &&
                                   (divider_edges - edges) <= expected + 2);
    // C1 rather than the pump node, which steps with every detector pulse
    check({what, " oscillator frequency"},
          oscillator_at(v_c1) > (n_ratio * REFERENCE_HZ) * 0.995 &&
          oscillator_at(v_c1) < (n_ratio * REFERENCE_HZ) * 1.005);
  endtask

  logic [15:0] status;
  bit          locked;
  int          lock_band;
  int          rate_start;
  logic  [3:0] tilt_bands[2] = '{4'd7, 4'd9};

  initial begin
    #7 rst_n = 1'b1;
    restart();

    // Start-up on n = 18, K = 77, M = 1000
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    report("start-up n 18 K 77", ratio(0, 18, 77));
    check("start-up locks", locked);
    check("start-up gain within 10%", gain_error(ratio(0, 18, 77)) < 0.1 &&
                                      gain_error(ratio(0, 18, 77)) > -0.1);
    check("start-up trim nominal", ctrim >= 5 && ctrim <= 7);
    $display("start-up: burst step %0.1f mV against %0.1f mV a level", burst_step * 1e3, (vpre(3) - vpre(2)) * 1e3);
    check("start-up burst inside levels 2 and 3", burst_step > 0.0 && burst_step < vpre(3) - vpre(2));
    check("start-up no lol", !lol);
    read_status(status);
    check("start-up status", status[4:0] == 5'b00001 && status[8:5] == band &&
                             status[13:9] == icp);
    check_frequency("start-up", ratio(0, 18, 77));
    lock_band = band;

    // Inside the band: lock falls at once, no search, no lol
    load(1'b0, 18, -77);
    repeat (3) @(posedge ref_clock);
    check("in-band change drops lock", !lock);
    wait_lock(60, locked);
    report("in-band change to K -77", ratio(0, 18, -77));
    check("in-band change relocks", locked);
    check("in-band change keeps the band", band == lock_band && !preset_seen);
    check("in-band change raises no lol", !lol);
    check_frequency("in-band change", ratio(0, 18, -77));

    // Illegal set while locked: nothing changes
    load(1'b0, 18, 401);
    repeat (8) @(posedge ref_clock);
    read_status(status);
    check("illegal set flagged", status[3]);
    check("illegal set keeps lock", lock);

    // Out of the band: search again
    load(1'b1, 16, 0);
    wait_lock(400, locked);
    report("change to integer n 16", 16.0);
    check("out-of-band change relocks", locked && preset_seen);
    check("out-of-band change moves the band", band != lock_band);
    check_frequency("integer n 16", 16.0);

    load(1'b1, 20, 0);
    wait_lock(400, locked);
    report("change to integer n 20", 20.0);
    check("integer n 20 locks", locked);
    check("integer n 20 gain within 10%", gain_error(20.0) < 0.1 && gain_error(20.0) > -0.1);
    check_frequency("integer n 20", 20.0);

    // Reference stopped: watchdog clears lock and raises lol, then autorelock searches again
    write(2'd1, 16'h0001);
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    check("lock before the reference stops", locked);
    reference_on = 1'b0;
    #100;
    check("stopped reference clears lock", !lock);
    check("stopped reference raises lol", lol);
    #400;
    reference_on = 1'b1;
    wait_lock(400, locked);
    report("relock after the reference returned", ratio(0, 18, 77));
    check("autorelock after a stopped reference", locked && preset_seen);
    check("lol held until read", lol);
    read_status(status);
    check("lol in STATUS", status[1]);
    check("lol cleared by the read", !lol);

    // Oscillator pinned 10 MHz short: lock must fall, lol rise, and lock never return
    write(2'd1, 16'h0000);
    pinned_hz = ratio(0, 18, 77) * REFERENCE_HZ - 10.0e6;
    wait_lock(1, locked);
    begin
      bit seen_lock;
      seen_lock = 1'b0;
      repeat (25000) begin
        @(posedge ref_clock);
        if (lock && lol)
          seen_lock = 1'b1;
      end
      check("pinned oscillator raises lol", lol);
      check("pinned oscillator never locks", !seen_lock && !lock);
    end
    pinned_hz = 0.0;

    // The same from loop closure on: lol rises although lock never did
    restart();
    pinned_closed = 1'b1;
    pinned_hz = ratio(0, 18, 77) * REFERENCE_HZ - 10.0e6;
    load(1'b0, 18, 77);
    wait_lock(300, locked);
    check("pinned from closure never locks", !locked);
    check("pinned from closure raises lol", lol);
    pinned_hz = 0.0;
    pinned_closed = 1'b0;

    // Passive spread: R1*C1 x1.44 and x0.64
    res_scale = 1.2;
    cap_scale = 1.2;
    restart();
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    report("passives x1.2", ratio(0, 18, 77));
    read_status(status);
    check("slow passives lock", locked);
    check("slow passives trim", ctrim >= 1 && ctrim <= 3 && !status[4]);
    $display("slow passives: burst step %0.1f mV against %0.1f mV a level", burst_step * 1e3, (vpre(3) - vpre(2)) * 1e3);
    check("slow passives burst inside levels 2 and 3", burst_step > 0.0 && burst_step < vpre(3) - vpre(2));

    res_scale = 0.8;
    cap_scale = 0.8;
    restart();
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    report("passives x0.8", ratio(0, 18, 77));
    read_status(status);
    check("fast passives lock", locked);
    check("fast passives trim", ctrim >= 12 && ctrim <= 14 && !status[4]);
    $display("fast passives: burst step %0.1f mV against %0.1f mV a level", burst_step * 1e3, (vpre(3) - vpre(2)) * 1e3);
    check("fast passives burst inside levels 2 and 3", burst_step > 0.0 && burst_step < vpre(3) - vpre(2));
    res_scale = 1.0;
    cap_scale = 1.0;

    // Target reached only by band 0, then only by band 15
    band_top = 5.0e9;
    restart();
    load(1'b1, 20, 0);
    wait_lock(400, locked);
    report("band 0 only", 20.0);
    check("band 0 found", locked && band == 0);

    band_top = 4.0e9 / $pow(band_ratio, 15);
    restart();
    load(1'b1, 16, 0);
    wait_lock(400, locked);
    report("band 15 only", 16.0);
    check("band 15 found", locked && band == 15);

    // Low slope at n = 20
    band_top = 6.3e9;
    kvco = 2.8e9 * 0.7;
    restart();
    load(1'b1, 20, 0);
    wait_lock(400, locked);
    report("Kvco -30%, n 20", 20.0);
    check("low slope locks", locked);
    check("low slope gain within 10%", gain_error(20.0) < 0.1 && gain_error(20.0) > -0.1);
    kvco = 2.8e9;

    // Slope within +-25% over the window, lock near either end of it
    slope_tilt = 0.25;
    foreach (tilt_bands[i]) begin
      restart();
      write(2'd1, {3'b000, 5'd0, tilt_bands[i], 4'b0100});
      load(1'b0, 18, 77);
      wait_lock(400, locked);
      report($sformatf("slope +-25%%, band %0d", tilt_bands[i]), ratio(0, 18, 77));
      check($sformatf("slope +-25%%, band %0d locks", tilt_bands[i]), locked);
      check($sformatf("slope +-25%%, band %0d gain within 10%% (%0.3f)", tilt_bands[i],
                      gain_error(ratio(0, 18, 77))),
            gain_error(ratio(0, 18, 77)) < 0.1 && gain_error(ratio(0, 18, 77)) > -0.1);
    end

    // Change from 0.39 V to 0.22 V, near the bottom of the window, with the slope falling by 25%
    // across it. A straight line through the calibrated pair puts this target at 0.18 V.
    slope_tilt = -0.25;
    restart();
    write(2'd1, {3'b000, 5'd0, 4'd9, 4'b0100});
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    lock_band = band;
    load(1'b0, 16, -300);
    wait_lock(60, locked);
    report("window bottom after a change, slope falling 25%", ratio(0, 16, -300));
    check("change to the window bottom relocks", locked);
    check("change to the window bottom keeps the band", band == lock_band && !preset_seen);
    // Rate alone, because at this fraction the pump node of the behavioural filter, which has no
    // R3 and C3, jumps by a few percent of frequency within a cycle
    rate_start = divider_edges;
    #20000;
    check("window bottom divider rate", divider_edges - rate_start >= 4998 && divider_edges - rate_start <= 5002);
    slope_tilt = 0.0;
    write(2'd1, 16'h0000);

    // Oscillator not running: the handshake never completes
    divider_on = 1'b0;
    restart();
    load(1'b0, 18, 77);
    wait_lock(20, locked);
    read_status(status);
    check("stopped oscillator fails the calibration", !locked && status[2] && status[1] && preset);
    divider_on = 1'b1;

    // No band near the target: calibration fails with the loop open
    band_top = 3.0e9;
    restart();
    load(1'b0, 18, 77);
    wait_lock(100, locked);
    read_status(status);
    check("calibration failure", !locked && status[2] && status[1] && preset && icp == 0);

    // A new channel in the hold and then in the count restarts the calibration
    band_top = 6.3e9;
    restart();
    load(1'b0, 18, 77);
    interrupt_hold("channel in the hold", 500, 1'b0, 18, -77);
    interrupt_hold("channel in the count", 1024 + 6000, 1'b0, 18, 77);
    wait_lock(400, locked);
    report("relock after the interrupted counts", ratio(0, 18, 77));
    check("relock after the interrupted counts", locked);

    // Overrides replace the calibrated codes
    band_top = 6.3e9;
    restart();
    write(2'd2, 16'd5);
    write(2'd1, {3'b000, 5'd12, 4'd6, 4'b1110});
    load(1'b0, 18, 77);
    wait_lock(400, locked);
    report("overrides band 6, icp 12, ctrim 5", ratio(0, 18, 77));
    check("overrides applied", band == 6 && icp == 12 && ctrim == 5);

    check($sformatf("pfd_hold pulses seen (%0d)", hold_pulses), hold_pulses > 0 && !pfd_hold);
    $display("sequence checks = %0d, failures = %0d", checks, failures);
    $finish_and_return(failures == 0 ? 0 : 1);
  end

endmodule
