`timescale 1ns/1ps

// Start-up and relock sequence in the reference domain. With the loop open and the filter held
// at a vpre level, it finds the band by counting divider edges, counts every vpre level to get
// the band's tuning curve, sets the pump code from the slope between the two levels around the
// lock voltage, and trims the filter from the held step that a short forced pump burst leaves,
// with the detector held idle while that step is counted. It then closes the loop and leaves
// lock to the lock detector. A channel change whose target lies inside the span of the counted
// levels only reloads the divider and takes the pump code from the same curve at the new lock
// voltage.
module sequencer
  import modulator_pkg::*;
#(
  parameter int COUNT_WIDTH = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // Channel in use and CONTROL fields
  input  logic                      channel_new,
  input  logic                      channel_integer,
  input  logic                [4:0] channel_n,
  input  logic signed [K_WIDTH-1:0] channel_k,
  input  logic        [M_WIDTH-1:0] channel_m,
  input  logic                      autorelock,
  input  logic                      icp_override,
  input  logic                [4:0] icp_value,
  input  logic                      band_override,
  input  logic                [3:0] band_value,
  input  logic                      ctrim_override,
  input  logic                [3:0] ctrim_value,

  // Divider domain
  input  logic    [COUNT_WIDTH-1:0] divider_count,
  output logic                      channel_request,
  input  logic                      channel_acknowledge,
  output logic                      divider_frac,
  output logic                [4:0] divider_n,
  output logic signed [K_WIDTH-1:0] divider_k,
  output logic        [M_WIDTH-1:0] divider_m,

  // Lock
  input  logic                      locked,
  input  logic                      lock_lost,
  input  logic                      reference_stopped,
  output logic                      lock_enable,

  // Analog controls and status
  output logic                [3:0] band,
  output logic                [4:0] icp,
  output logic                [3:0] ctrim,
  output logic                [2:0] vsel,
  output logic                      preset,
  output logic                      pump_force,
  output logic                      detector_hold,
  output logic                      cal_fail,
  output logic                      trim_at_end,
  output logic                      lol_event
);

  // Sequence timing in reference cycles
  localparam int SETTLE_CYCLES      = 512;
  localparam int BAND_WAIT_CYCLES   = 16;
  localparam int BAND_COUNT_CYCLES  = 512;
  localparam int GAIN_COUNT_CYCLES  = 8192;
  localparam int CURVE_COUNT_CYCLES = 3072;
  localparam int STEP_SETTLE_CYCLES = 128;
  localparam int BURST_CYCLES       = 6;
  localparam int HOLD_CYCLES        = 1024;
  localparam int RC_COUNT_CYCLES    = 12288;
  localparam int ACQUIRE_CYCLES     = 8192;

  // Levels and codes
  localparam logic [2:0] MIDDLE_LEVEL = 3'd3;
  localparam logic [2:0] BURST_LEVEL = 3'd2;
  localparam logic [2:0] TOP_LEVEL = 3'd7;
  localparam logic [3:0] START_BAND = 4'd8;
  localparam logic [3:0] NOMINAL_TRIM = 4'd6;
  localparam logic [4:0] BURST_CODE = 5'd4;

  // Target crossover Icp*R1*Kvco/(2*pi*N) in kHz, which sets the pump code
  localparam int CROSSOVER_KHZ = 7000;

  // Target filter zero R1*C1 in ns, against 160 ns for 10 kOhm and 16 pF
  localparam int ZERO_TARGET_NS = 120;

  // Pump code = GAIN_SCALE * N / S, with S the count over 8192 cycles times n per vpre level:
  // GAIN_SCALE = 2*pi*f_c * (0.24 V / 7) * 8192 / (10 kOhm * 2.5 uA * 250 MHz), pi as 355/113.
  localparam longint GAIN_SCALE_WIDE =
      (longint'(CROSSOVER_KHZ) * 710 * 1966080 + 64'd2471875000) / 64'd4943750000;
  localparam int GAIN_SCALE = int'(GAIN_SCALE_WIDE);

  // Trim law 57 + 9 c (in 1/150 of the nominal capacitance) against
  // (57 + 9 c_used) * RC_SCALE/1024 * (2 C_held - 3 C_low) / S_raw, where 804/1024 would
  // bring R1*C1 to 160 ns after a 24 ns burst at 10 uA
  localparam int TRIM_BASE = 57;
  localparam int TRIM_STEP = 9;
  localparam int RC_SCALE = (804 * ZERO_TARGET_NS + 80) / 160;

  typedef enum logic [5:0] {
    IDLE,
    SETUP,
    START,
    START_SETTLE,
    BAND_WAIT,
    BAND_COUNT,
    BAND_EVAL,
    BAND_DONE,
    GAIN_SETTLE,
    GAIN_COUNT,
    GAIN_PRODUCTS,
    CHORD_SEARCH,
    CLOSE_LOW,
    CLOSE_HIGH,
    CHORD_SLOPE,
    GAIN_START,
    GAIN_CODE,
    GAIN_CHECK,
    RC_SETTLE,
    RC_BURST,
    RC_HOLD,
    RC_COUNT,
    RC_PRODUCTS,
    RC_TRIM,
    RC_CHECK,
    CLOSE_PRESET,
    CLOSE,
    CLOSE_WAIT,
    CLOSED,
    CHANGE_PRODUCTS,
    CHANGE_HIGH,
    CHANGE_DECIDE,
    CHANGE_WAIT,
    FAIL
  } state_t;

  state_t state;

  // Channel being acquired, and the last one that closed
  logic                      pending, fail_sent;
  logic                      target_integer;
  logic                [4:0] target_n;
  logic signed [K_WIDTH-1:0] target_k;
  logic        [M_WIDTH-1:0] target_m;
  logic                      good_valid, good_integer;
  logic                [4:0] good_n;
  logic signed [K_WIDTH-1:0] good_k;
  logic        [M_WIDTH-1:0] good_m;
  logic                [3:0] good_band, good_trim;
  logic                      retune, acquiring;

  // Ratio n + frac written as ratio_num / scale_d
  logic [12:0] scale_d;
  logic [17:0] ratio_num;
  logic [16:0] scale_dn;

  // Windows
  logic            [14:0] timer;
  logic [COUNT_WIDTH-1:0] window_start, window_count;

  // Band search
  logic               [3:0] band_work;
  logic              [15:0] visited;
  logic               [2:0] step;
  logic signed       [31:0] error, best_error;
  logic              [31:0] best_magnitude;
  logic               [3:0] best_band;
  logic signed       [31:0] band_fail_limit;

  // Tuning curve: the count at every vpre level, scaled to 8192 cycles, and the n it was taken at
  logic              [15:0] level_count [8];
  logic               [4:0] curve_n;
  logic               [2:0] gain_level, vsel_work;

  // Gain and RC calibration
  logic              [15:0] count_low_value;
  logic signed       [22:0] keep_low, keep_high;
  logic signed       [22:0] gain_slope;
  logic               [3:0] chord, search_bit;
  logic               [2:0] close_level;
  logic signed       [39:0] previous_product;
  logic signed       [17:0] slope_raw;
  logic signed       [39:0] work_remainder, work_step;
  logic               [5:0] code_count;
  logic               [2:0] code_bit;
  logic signed        [5:0] trim_count;
  logic               [4:0] icp_code;
  logic               [3:0] trim_work;
  logic               [4:0] icp_work;
  logic                     preset_work, force_work, hold_work;
  logic                     closed_loop;

  // Outputs with the CONTROL overrides
  assign band  = band_override ? band_value : band_work;
  assign ctrim = ctrim_override ? ctrim_value : trim_work;
  assign icp   = closed_loop ? (icp_override ? icp_value : icp_code) : icp_work;
  assign vsel  = vsel_work;
  assign preset = preset_work;
  assign pump_force = force_work;
  assign detector_hold = hold_work;

  assign lock_enable = state == CLOSED && !pending && !channel_new && !reference_stopped;

  // Channel handshake is idle when the acknowledge has caught up
  logic transfer_idle;
  assign transfer_idle = channel_request == channel_acknowledge;

  // Window count, at most 2047 over a band window
  logic [COUNT_WIDTH-1:0] count_now;
  logic            [10:0] band_count;
  assign count_now  = divider_count - window_start;
  assign band_count = count_now > COUNT_WIDTH'(2047) ? 11'd2047 : count_now[10:0];

  logic        [31:0] error_magnitude;
  assign error_magnitude = error[31] ? 32'(-error) : 32'(error);

  logic [3:0] next_neighbour;
  logic       neighbour_valid;
  always_comb begin
    if (error > 0) begin
      next_neighbour  = band_work + 4'd1;
      neighbour_valid = band_work != 4'd15;
    end else begin
      next_neighbour  = band_work - 4'd1;
      neighbour_valid = band_work != 4'd0;
    end
    neighbour_valid = neighbour_valid && !visited[next_neighbour];
  end

  // Arithmetic shared by the steps below, all signed and 40 bits wide
  logic signed [39:0] scale_d_wide, ratio_wide, trim_used_wide;
  logic signed [39:0] count_wide, count_low_wide, slope_raw_wide;
  logic signed [39:0] target_g_d, trim_unit, trim_base_term;
  logic signed [39:0] rc_delta, rc_right, gain_target;
  logic signed [39:0] operand_d;
  logic signed [22:0] operand;

  assign scale_d_wide   = 40'(scale_d);
  assign ratio_wide     = 40'(ratio_num);
  assign trim_used_wide = 40'(TRIM_BASE) + 40'(TRIM_STEP) * 40'(ctrim);
  assign count_wide     = 40'(window_count);
  assign count_low_wide = 40'(count_low_value);
  assign slope_raw_wide = 40'(slope_raw);

  assign target_g_d     = ratio_wide <<< 13;
  assign gain_target    = 40'(GAIN_SCALE) * ratio_wide;
  assign trim_unit      = 40'(TRIM_STEP * 1024) * slope_raw_wide;
  assign trim_base_term = 40'(TRIM_BASE * 1024) * slope_raw_wide;
  assign rc_delta       = 2 * count_wide - 3 * count_low_wide;
  assign rc_right       = 40'(RC_SCALE) * trim_used_wide * rc_delta;

  // A 3072-cycle count scaled to 8192 cycles, 8/3 as 43691/16384
  logic [15:0] curve_count;
  assign curve_count = 16'((32'(count_now) * 32'd43691 + 32'd8192) >> 14);

  // Count of the level under test times the n of the curve
  logic         [2:0] curve_index;
  logic signed [22:0] curve_scaled;
  always_comb begin
    case (state)
      CHORD_SEARCH: curve_index = search_bit == '0 ? TOP_LEVEL : 3'(chord + search_bit - 4'd1);
      CLOSE_LOW:    curve_index = chord[2:0] - 3'd1;
      default:      curve_index = chord[2:0];
    endcase
  end
  assign curve_scaled = $signed({7'd0, level_count[curve_index]}) * 23'(curve_n);

  // One multiplier by D, shared by the steps that compare counts with the target
  always_comb begin
    case (state)
      GAIN_START:      operand = gain_slope;
      CHANGE_PRODUCTS: operand = keep_low;
      CHANGE_HIGH:     operand = keep_high;
      default:         operand = curve_scaled;
    endcase
  end
  assign operand_d = 40'(operand) * scale_d_wide;

  // Window ends, widened by an eighth of the span either side
  logic signed [22:0] top_scaled, bottom_scaled, span_eighth;
  assign top_scaled    = $signed({7'd0, level_count[7]}) * 23'(target_n);
  assign bottom_scaled = $signed({7'd0, level_count[0]}) * 23'(target_n);
  assign span_eighth   = (top_scaled - bottom_scaled) >>> 3;

  // Slope at the lock voltage in counts per level: the chord of the two levels around it, or past
  // either end the trend of the last two chords carried on by one level. The trend is never taken
  // below seven eighths of the end chord, which keeps count noise from pushing the code past 31.
  logic signed [17:0] end_chord, end_next, end_trend, chord_count;
  always_comb begin
    if (chord == 4'd0) begin
      end_chord = $signed({2'b00, level_count[1]}) - $signed({2'b00, level_count[0]});
      end_next  = $signed({2'b00, level_count[2]}) - $signed({2'b00, level_count[1]});
    end else begin
      end_chord = $signed({2'b00, level_count[7]}) - $signed({2'b00, level_count[6]});
      end_next  = $signed({2'b00, level_count[6]}) - $signed({2'b00, level_count[5]});
    end
    end_trend = 18'(2 * end_chord - end_next);
    if (chord == 4'd0 || chord == 4'd8)
      chord_count = 8 * end_trend < 7 * end_chord ? 18'((7 * end_chord) >>> 3) : end_trend;
    else
      chord_count = $signed({2'b00, level_count[chord[2:0]]}) -
                    $signed({2'b00, level_count[chord[2:0] - 3'd1]});
  end

  // Search error D*n*C - 512*(n*D + F), positive when the band is too fast
  logic signed [31:0] error_now, scale_dn_wide, band_count_wide;
  assign scale_dn_wide   = 32'(scale_dn);
  assign band_count_wide = 32'(band_count);
  assign error_now       = scale_dn_wide * band_count_wide - 32'(ratio_wide <<< 9);

  // Timer load for a window of count cycles
  function automatic logic [14:0] cycles(int count);
    return 15'(count - 1);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      pending          <= 1'b0;
      fail_sent        <= 1'b0;
      target_integer   <= 1'b1;
      target_n         <= 5'd16;
      target_k         <= '0;
      target_m         <= '0;
      good_valid       <= 1'b0;
      good_integer     <= 1'b1;
      good_n           <= 5'd16;
      good_k           <= '0;
      good_m           <= '0;
      good_band        <= START_BAND;
      good_trim        <= NOMINAL_TRIM;
      retune           <= 1'b0;
      acquiring        <= 1'b0;
      scale_d          <= 13'd1;
      ratio_num        <= '0;
      scale_dn         <= '0;
      timer            <= '0;
      window_start     <= '0;
      window_count     <= '0;
      band_work        <= START_BAND;
      visited          <= '0;
      step             <= '0;
      error            <= '0;
      best_error       <= '0;
      best_magnitude   <= '0;
      best_band        <= START_BAND;
      band_fail_limit  <= '0;
      for (int i = 0; i < 8; i++)
        level_count[i] <= '0;
      curve_n          <= 5'd16;
      gain_level       <= '0;
      vsel_work        <= MIDDLE_LEVEL;
      count_low_value  <= '0;
      keep_low         <= '0;
      keep_high        <= '0;
      gain_slope       <= '0;
      chord            <= '0;
      search_bit       <= '0;
      close_level      <= MIDDLE_LEVEL;
      previous_product <= '0;
      slope_raw        <= '0;
      work_remainder   <= '0;
      work_step        <= '0;
      code_count       <= '0;
      code_bit         <= '0;
      trim_count       <= '0;
      icp_code         <= '0;
      trim_work        <= NOMINAL_TRIM;
      icp_work         <= '0;
      preset_work      <= 1'b1;
      force_work       <= 1'b0;
      hold_work        <= 1'b0;
      closed_loop      <= 1'b0;
      cal_fail         <= 1'b0;
      trim_at_end      <= 1'b0;
      lol_event        <= 1'b0;
      channel_request  <= 1'b0;
      divider_frac     <= 1'b0;
      divider_n        <= 5'd16;
      divider_k        <= '0;
      divider_m        <= '0;
    end else begin
      lol_event <= 1'b0;

      if (timer != '0)
        timer <= timer - 1'b1;

      if (channel_new)
        pending <= 1'b1;

      // A new channel interrupts any step but the ones that wait on the handshake
      if ((pending || channel_new) && state != SETUP && state != CLOSE_WAIT &&
          state != CHANGE_WAIT && state != CHANGE_PRODUCTS && state != CHANGE_HIGH &&
          state != CHANGE_DECIDE &&
          !(retune && (state == CHORD_SEARCH || state == CHORD_SLOPE || state == GAIN_START ||
                       state == GAIN_CODE || state == GAIN_CHECK))) begin
        pending        <= 1'b0;
        target_integer <= channel_integer;
        target_n       <= channel_n;
        target_k       <= channel_k;
        target_m       <= channel_m;
        retune         <= state == CLOSED;
        hold_work      <= 1'b0;
        state          <= SETUP;
      end else begin
        case (state)

          IDLE: ;

          // Ratio terms of the new target
          SETUP: begin
            scale_d   <= target_integer ? 13'd1 : {target_m, 1'b0};
            ratio_num <= target_integer
                         ? 18'(target_n)
                         : 18'(target_n) * 18'({target_m, 1'b0}) + 18'(target_m) +
                           18'($signed(target_k));
            scale_dn  <= target_integer
                         ? 17'(target_n)
                         : 17'(target_n) * 17'({target_m, 1'b0});
            timer     <= cycles(SETTLE_CYCLES);
            if (retune)
              state <= CHANGE_PRODUCTS;
            else
              state <= START;
          end

          // Open loop, divider at n
          START: begin
            closed_loop <= 1'b0;
            preset_work <= 1'b1;
            force_work  <= 1'b0;
            hold_work   <= 1'b0;
            icp_work    <= '0;
            vsel_work   <= MIDDLE_LEVEL;
            band_work   <= START_BAND;
            trim_work   <= NOMINAL_TRIM;
            cal_fail    <= 1'b0;
            fail_sent   <= 1'b0;
            trim_at_end <= 1'b0;
            visited     <= '0;
            step        <= '0;
            best_magnitude <= '1;
            band_fail_limit <= $signed(32'(ratio_num) << 6);
            if (transfer_idle) begin
              divider_frac    <= 1'b0;
              divider_n       <= target_n;
              channel_request <= !channel_request;
              timer           <= cycles(SETTLE_CYCLES);
              state           <= START_SETTLE;
            end else if (timer == '0) begin
              state <= FAIL;
            end
          end

          // A handshake still open after the settling means that the divider does not run
          START_SETTLE:
            if (timer == '0) begin
              if (transfer_idle) begin
                timer <= cycles(BAND_WAIT_CYCLES);
                state <= BAND_WAIT;
              end else begin
                state <= FAIL;
              end
            end

          // Band search
          BAND_WAIT:
            if (timer == '0) begin
              timer        <= cycles(BAND_COUNT_CYCLES);
              window_start <= divider_count;
              state        <= BAND_COUNT;
            end

          BAND_COUNT:
            if (timer == '0) begin
              error   <= error_now;
              visited <= visited | (16'd1 << band_work);
              state   <= BAND_EVAL;
            end

          BAND_EVAL: begin
            if (error_magnitude < best_magnitude) begin
              best_magnitude <= error_magnitude;
              best_error     <= error;
              best_band      <= band_work;
            end
            step <= step + 1'b1;
            if (band_override || step == 3'd4) begin
              state <= BAND_DONE;
            end else if (step == 3'd3) begin
              if (neighbour_valid) begin
                band_work <= next_neighbour;
                timer     <= cycles(BAND_WAIT_CYCLES);
                state     <= BAND_WAIT;
              end else begin
                state <= BAND_DONE;
              end
            end else begin
              band_work <= error > 0 ? band_work + (4'd4 >> step) : band_work - (4'd4 >> step);
              timer     <= cycles(BAND_WAIT_CYCLES);
              state     <= BAND_WAIT;
            end
          end

          BAND_DONE: begin
            band_work <= best_band;
            if (best_error > band_fail_limit || best_error < -band_fail_limit) begin
              state <= FAIL;
            end else begin
              gain_level <= '0;
              vsel_work  <= '0;
              timer      <= cycles(SETTLE_CYCLES);
              state      <= GAIN_SETTLE;
            end
          end

          // Gain calibration: every level from the bottom up, the burst level and the one above
          // it over the longer window because the RC calibration takes its slope from them. One
          // level up settles in 128 cycles (about nine time constants of the preset at ss).
          GAIN_SETTLE:
            if (timer == '0) begin
              if (gain_level == BURST_LEVEL || gain_level == BURST_LEVEL + 3'd1)
                timer <= cycles(GAIN_COUNT_CYCLES);
              else
                timer <= cycles(CURVE_COUNT_CYCLES);
              window_start <= divider_count;
              state        <= GAIN_COUNT;
            end

          GAIN_COUNT:
            if (timer == '0) begin
              if (gain_level == BURST_LEVEL || gain_level == BURST_LEVEL + 3'd1)
                level_count[gain_level] <= count_now;
              else
                level_count[gain_level] <= curve_count;
              if (gain_level == TOP_LEVEL) begin
                vsel_work <= BURST_LEVEL;
                timer     <= cycles(SETTLE_CYCLES);
                state     <= GAIN_PRODUCTS;
              end else begin
                timer      <= cycles(STEP_SETTLE_CYCLES);
                gain_level <= gain_level + 1'b1;
                vsel_work  <= gain_level + 1'b1;
                state      <= GAIN_SETTLE;
              end
            end

          GAIN_PRODUCTS: begin
            curve_n         <= target_n;
            count_low_value <= level_count[BURST_LEVEL];
            slope_raw       <= $signed({2'b00, level_count[BURST_LEVEL + 3'd1]}) -
                               $signed({2'b00, level_count[BURST_LEVEL]});
            keep_low        <= bottom_scaled - span_eighth;
            keep_high       <= top_scaled + span_eighth;
            chord           <= '0;
            search_bit      <= 4'd4;
            state           <= CHORD_SEARCH;
          end

          // Number of levels at or below the target by binary search, then level 7 on its own
          CHORD_SEARCH: begin
            if (operand_d <= target_g_d && (search_bit != '0 || chord == 4'd7))
              chord <= search_bit == '0 ? 4'd8 : chord + search_bit;
            if (search_bit == '0) begin
              if (retune)
                state <= CHORD_SLOPE;
              else
                state <= CLOSE_LOW;
            end
            search_bit <= search_bit >> 1;
          end

          // Level nearest the target, for the preset at closing
          CLOSE_LOW: begin
            previous_product <= operand_d;
            if (chord == 4'd0 || chord == 4'd8) begin
              close_level <= chord == 4'd0 ? 3'd0 : TOP_LEVEL;
              state       <= CHORD_SLOPE;
            end else begin
              state <= CLOSE_HIGH;
            end
          end

          CLOSE_HIGH: begin
            if (2 * target_g_d >= previous_product + operand_d)
              close_level <= chord[2:0];
            else
              close_level <= chord[2:0] - 3'd1;
            state <= CHORD_SLOPE;
          end

          CHORD_SLOPE: begin
            gain_slope <= 23'(chord_count) * 23'(curve_n);
            state      <= GAIN_START;
          end

          // Nearest pump code, one bit a cycle from bit 5, which marks a code past 31. The relock
          // after a change runs on the old code until this ends, and each cycle of that costs it
          // several nanoseconds, hence the binary steps here and in the search.
          GAIN_START: begin
            work_remainder <= 2 * gain_target + operand_d;
            work_step      <= (2 * operand_d) <<< 5;
            code_count     <= '0;
            code_bit       <= 3'd5;
            if (gain_slope > 0)
              state <= GAIN_CODE;
            else begin
              code_count <= 6'd32;
              state      <= GAIN_CHECK;
            end
          end

          GAIN_CODE: begin
            if (work_remainder >= work_step) begin
              work_remainder <= work_remainder - work_step;
              code_count     <= {code_count[4:0], 1'b1};
            end else begin
              code_count <= {code_count[4:0], 1'b0};
            end
            work_step <= work_step >>> 1;
            code_bit  <= code_bit - 1'b1;
            if (code_bit == '0)
              state <= GAIN_CHECK;
          end

          GAIN_CHECK: begin
            if (code_count == '0 || code_count >= 6'd32) begin
              if (retune)
                state <= SETUP;
              else
                state <= FAIL;
              retune <= 1'b0;
            end else begin
              icp_code <= code_count[4:0];
              if (retune)
                state <= CHANGE_WAIT;
              else
                state <= RC_SETTLE;
            end
          end

          // RC calibration: burst up from the burst level, then count the held voltage. The
          // detector is held from the end of the burst to the end of the count, because each of
          // its pulses joins the pump output to leaking nodes and moves the held voltage.
          RC_SETTLE:
            if (timer == '0) begin
              preset_work <= 1'b0;
              force_work  <= 1'b1;
              icp_work    <= BURST_CODE;
              timer       <= cycles(BURST_CYCLES);
              state       <= RC_BURST;
            end

          RC_BURST:
            if (timer == '0) begin
              force_work <= 1'b0;
              hold_work  <= 1'b1;
              icp_work   <= '0;
              timer      <= cycles(HOLD_CYCLES);
              state      <= RC_HOLD;
            end

          RC_HOLD:
            if (timer == '0) begin
              timer        <= cycles(RC_COUNT_CYCLES);
              window_start <= divider_count;
              state        <= RC_COUNT;
            end

          RC_COUNT:
            if (timer == '0) begin
              window_count <= count_now;
              hold_work    <= 1'b0;
              state        <= RC_PRODUCTS;
            end

          RC_PRODUCTS: begin
            work_remainder <= 2 * (rc_right - trim_base_term) + trim_unit;
            work_step      <= 2 * trim_unit;
            trim_count     <= '0;
            state          <= RC_TRIM;
          end

          // Nearest trim code, signed, stopped three codes past either end
          RC_TRIM:
            if (work_step <= 0) begin
              trim_count <= -6'sd3;
              state      <= RC_CHECK;
            end else if (work_remainder < 0 && trim_count > -6'sd3) begin
              work_remainder <= work_remainder + work_step;
              trim_count     <= trim_count - 1'b1;
            end else if (work_remainder >= work_step && trim_count < 6'sd18) begin
              work_remainder <= work_remainder - work_step;
              trim_count     <= trim_count + 1'b1;
            end else begin
              state <= RC_CHECK;
            end

          RC_CHECK: begin
            if (trim_count < -6'sd2 || trim_count > 6'sd17) begin
              state <= FAIL;
            end else begin
              trim_at_end <= trim_count < 0 || trim_count > 6'sd15;
              if (trim_count < 0)
                trim_work <= 4'd0;
              else if (trim_count > 6'sd15)
                trim_work <= 4'd15;
              else
                trim_work <= 4'(trim_count);
              preset_work <= 1'b1;
              vsel_work   <= close_level;
              timer       <= cycles(SETTLE_CYCLES);
              state <= CLOSE_PRESET;
            end
          end

          // Close the loop once the divider runs the channel
          CLOSE_PRESET:
            if (timer == '0)
              state <= CLOSE;

          CLOSE:
            if (transfer_idle) begin
              divider_frac    <= !target_integer;
              divider_n       <= target_n;
              divider_k       <= target_k;
              divider_m       <= target_m;
              channel_request <= !channel_request;
              state           <= CLOSE_WAIT;
            end

          CLOSE_WAIT:
            if (transfer_idle) begin
              preset_work  <= 1'b0;
              closed_loop  <= 1'b1;
              good_valid   <= 1'b1;
              good_integer <= target_integer;
              good_n       <= target_n;
              good_k       <= target_k;
              good_m       <= target_m;
              good_band    <= band_work;
              good_trim    <= trim_work;
              acquiring    <= 1'b1;
              timer        <= cycles(ACQUIRE_CYCLES);
              state        <= CLOSED;
            end

          // A loop that never reaches lock counts as lost too
          CLOSED: begin
            if (locked) begin
              acquiring <= 1'b0;
            end else if (acquiring && timer == '0) begin
              acquiring <= 1'b0;
              lol_event <= 1'b1;
              if (autorelock)
                state <= START;
            end
            if ((lock_lost || reference_stopped) && autorelock)
              state <= START;
          end

          // Channel change: the new target against the span of the band in use
          CHANGE_PRODUCTS: begin
            work_remainder <= target_g_d - operand_d;
            state          <= CHANGE_HIGH;
          end

          CHANGE_HIGH: begin
            work_step <= operand_d - target_g_d;
            state     <= CHANGE_DECIDE;
          end

          CHANGE_DECIDE: begin
            if (work_remainder >= 0 && work_step >= 0 && transfer_idle) begin
              divider_frac    <= !target_integer;
              divider_n       <= target_n;
              divider_k       <= target_k;
              divider_m       <= target_m;
              channel_request <= !channel_request;
              chord           <= '0;
              search_bit      <= 4'd4;
              state           <= CHORD_SEARCH;
            end else if (!transfer_idle) begin
              state <= CHANGE_DECIDE;
            end else begin
              retune <= 1'b0;
              state  <= START;
            end
          end

          CHANGE_WAIT:
            if (transfer_idle) begin
              retune       <= 1'b0;
              good_integer <= target_integer;
              good_n       <= target_n;
              good_k       <= target_k;
              good_m       <= target_m;
              acquiring    <= 1'b1;
              timer        <= cycles(ACQUIRE_CYCLES);
              state        <= CLOSED;
            end

          // Loop open on the last good channel until a new channel arrives
          FAIL: begin
            if (!cal_fail) begin
              lol_event <= 1'b1;
              cal_fail   <= 1'b1;
            end
            closed_loop <= 1'b0;
            preset_work <= 1'b1;
            force_work  <= 1'b0;
            hold_work   <= 1'b0;
            icp_work    <= '0;
            vsel_work   <= MIDDLE_LEVEL;
            band_work   <= good_band;
            trim_work   <= good_trim;
            if (good_valid && transfer_idle && !fail_sent) begin
              divider_frac    <= !good_integer;
              divider_n       <= good_n;
              divider_k       <= good_k;
              divider_m       <= good_m;
              channel_request <= !channel_request;
              fail_sent       <= 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
