`timescale 1ps/1fs
module eye_tb;

  `include "assumptions.svh"

  localparam real FIRST_PS = 16000.0;          // the lane compares from 16 ns
  localparam real LAST_PS  = 154000.0;         // to the end of its 300 bits

  logic [15:0] th;
  logic        si, sq;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        clk_div, clk_word;
  logic [7:0]  rxd, rxe;
  int          code;

  rx_model model (.th(th), .si(si), .sq(sq), .trim_d0(trim_d0), .trim_d1(trim_d1),
                  .trim_e0(trim_e0), .trim_e1(trim_e1), .cal(1'b0), .hold(1'b1), .fast(1'b0),
                  .clk_div(clk_div), .clk_word(clk_word), .rxd(rxd), .rxe(rxe));

  // FIXED CODE AND TRIMS
  function automatic logic [5:0] trim_arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      value = 0;
    if (value < -32 || value > 31)
      $fatal(1, "eye_tb: +%s=%0d is outside -32..31", name, value);
    return value[5:0];
  endfunction

  initial begin
    int quadrant, weight;
    if (!$value$plusargs("code=%d", code))
      $fatal(1, "eye_tb: give the interpolator code, +code=N");
    if (code < 0 || code > 63)
      $fatal(1, "eye_tb: +code=%0d is outside 0..63", code);
    quadrant = code / 16;
    weight   = (quadrant % 2 == 1) ? code % 16 : 16 - code % 16;
    th       = (weight == 0) ? 16'h0000 : 16'hffff >> (16 - weight);
    si       = (quadrant == 0) || (quadrant == 3);
    sq       = (quadrant == 0) || (quadrant == 1);
    trim_d0  = trim_arg("trim_d0");
    trim_d1  = trim_arg("trim_d1");
    trim_e0  = trim_arg("trim_e0");
    trim_e1  = trim_arg("trim_e1");
  end

  // EYE AT ONE CODE
  // Samples at every ck_i and ck_ib edge, by sign (as the lane measures it) and by the bit sent.
  // A code moved by some steps from the chosen one keeps the bits that the chosen code samples,
  // so the eye closes when the samples cross into the neighbouring bits.
  real lowest_positive, highest_negative, lowest_one, highest_zero;
  int  decision_errors;

  function automatic real moved_ps(input bit odd, input int steps);
    real moved, from_ps, to_ps;
    int  at;
    moved = 0.0;
    at    = code;
    for (int i = 0; i < ((steps < 0) ? -steps : steps); i++) begin
      from_ps = odd ? model.clocks.ck_ib_ps[at] : model.clocks.ck_i_ps[at];
      at      = (at + ((steps < 0) ? 63 : 1)) % 64;
      to_ps   = odd ? model.clocks.ck_ib_ps[at] : model.clocks.ck_i_ps[at];
      moved  += model.clocks.wrap_half(to_ps - from_ps);
    end
    return moved;
  endfunction

  function automatic void measure(input int steps);
    real    chosen, t, v;
    bit     sent;
    lowest_positive  = 1.0e9;
    highest_negative = -1.0e9;
    lowest_one       = 1.0e9;
    highest_zero     = -1.0e9;
    decision_errors  = 0;
    for (int clock = 0; clock < 2; clock++)
      for (longint n = 0; n * 1000.0 < LAST_PS + 1000.0; n++) begin
        chosen = n * 1000.0 + ((clock == 0) ? model.clocks.ck_i_ps[code] : model.clocks.ck_ib_ps[code]);
        t      = chosen + moved_ps(clock == 1, steps);
        if (t < FIRST_PS || t > LAST_PS)
          continue;
        v    = model.front.quiet_v(model.channel.linear_v(t));
        sent = model.channel.sent_bit(model.channel.bit_at(chosen));
        if (v > 0.0 && v < lowest_positive)
          lowest_positive = v;
        if (v < 0.0 && v > highest_negative)
          highest_negative = v;
        if (sent && v < lowest_one)
          lowest_one = v;
        if (!sent && v > highest_zero)
          highest_zero = v;
        if ((v * 1.0e3 + ((clock == 0) ? model.d0.threshold_mv() : model.d1.threshold_mv()) > 0.0) != sent)
          decision_errors++;
      end
  endfunction

  // EYE SCAN BURSTS AT A FREQUENCY OFFSET
  // During a burst the code moves at the integrator's rate while the data moves at the frequency offset,
  // so the data samplers wander against the data by the phase table's INL. The eye is taken in time
  // against the crossing (wrong decisions by delay, bit k belonging to crossing k), and each burst is
  // replayed from every lock code and two accumulator fractions, with the code moving at the exact rate.
  localparam int    DELAY_FROM_PS = -100;
  localparam int    DELAY_STEP_PS = 2;
  localparam int    DELAYS        = 351;
  localparam int    BURST_WORDS   = 128;
  localparam int    BURST_WAIT    = 8;            // the code's settling and the pipeline, as the scan waits
  localparam real   CODE_PS       = 1000.0 / 64.0;

  int  wrong_by_delay [DELAYS];
  int  lowest_upper, highest_upper, lowest_lower, highest_lower;

  function automatic void measure_by_delay();
    real t, v, first_ps;
    bit  sent;
    first_ps = model.channel.start_ps + model.channel.cross_ps;
    for (int d = 0; d < DELAYS; d++) begin
      wrong_by_delay[d] = 0;
      for (longint k = 0; first_ps + k * 500.0 < LAST_PS; k++) begin
        t = first_ps + k * 500.0 + DELAY_FROM_PS + d * DELAY_STEP_PS;
        if (t < FIRST_PS || t > LAST_PS)
          continue;
        v    = model.front.quiet_v(model.channel.linear_v(t));
        sent = model.channel.sent_bit(k);
        if ((v * 1.0e3 + model.d0.threshold_mv() > 0.0) != sent ||
            (v * 1.0e3 + model.d1.threshold_mv() > 0.0) != sent)
          wrong_by_delay[d]++;
      end
    end
  endfunction

  real phase_ps [64];                            // ck_i by code, unwrapped from code 0

  function automatic void unwrap_phases();
    phase_ps[0] = model.clocks.ck_i_ps[0];
    for (int i = 1; i < 64; i++)
      phase_ps[i] = phase_ps[i - 1] + model.clocks.wrap_period(model.clocks.ck_i_ps[i] - model.clocks.ck_i_ps[i - 1]);
  endfunction

  function automatic real unwrapped_ps(input int at);
    int wraps;
    wraps = (at >= 0) ? at / 64 : -((63 - at) / 64);
    return phase_ps[at - 64 * wraps] + 1000.0 * wraps;
  endfunction

  function automatic bit burst_clean(input int offset, input int lock_code, input real fraction, input real ppm);
    real rate, x, crossing, delay;
    int  first, last, index;
    rate  = ppm * 1.0e-6 * 1000.0 / CODE_PS;      // codes per 1 ns cycle, down for a positive offset
    first = 8 * ((offset < 0 ? -offset : offset) + BURST_WAIT);
    last  = first + 8 * BURST_WORDS;
    for (int n = first; n <= last; n += 2) begin
      x        = lock_code + fraction - n * rate;
      crossing = unwrapped_ps(lock_code + 16) + fraction * CODE_PS - n * rate * CODE_PS;
      delay    = unwrapped_ps(int'($floor(x)) + offset) - crossing + 500.0;
      index    = int'((delay - DELAY_FROM_PS) / DELAY_STEP_PS);
      if (index < 0 || index >= DELAYS || wrong_by_delay[index] != 0)
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic void replay_bursts(input real ppm);
    int upper, lower;
    lowest_upper  = 99;
    highest_upper = -99;
    lowest_lower  = 99;
    highest_lower = -99;
    for (int lock_code = 0; lock_code < 64; lock_code++)
      for (int half = 0; half < 2; half++) begin
        upper = -1;
        while (upper < 16 && burst_clean(upper + 1, lock_code, 0.5 * half, ppm))
          upper++;
        lower = 1;
        if (upper >= 0)
          while (lower > -16 && burst_clean(lower - 1, lock_code, 0.5 * half, ppm))
            lower--;
        if (upper < lowest_upper) lowest_upper = upper;
        if (upper > highest_upper) highest_upper = upper;
        if (lower < lowest_lower) lowest_lower = lower;
        if (lower > highest_lower) highest_lower = lower;
      end
  endfunction

  // ZERO CROSSINGS
  // The LA output's zero crossings over the compared window, on a 1 ps grid with linear interpolation, each
  // taken against the last ck_i edge modulo 500 ps. A 10 ps search finds each crossing first, which gives
  // the same result, as two crossings never lie within 10 ps. The phase is averaged on the circle.
  localparam real GRID_PS   = 1.0;
  localparam real SEARCH_PS = 10.0;

  real crossing_ps [2];                          // rising, falling

  function automatic real output_at(input real t);
    return model.front.quiet_v(model.channel.linear_v(t));
  endfunction

  function automatic void measure_crossings();
    real x [2], y [2], t, v, last_v, fine, fine_before, at, phase, angle;
    int  count [2], rising;
    x = '{0.0, 0.0};
    y = '{0.0, 0.0};
    count = '{0, 0};
    last_v = output_at(FIRST_PS);
    for (t = FIRST_PS + SEARCH_PS; t <= LAST_PS; t += SEARCH_PS) begin
      v = output_at(t);
      if ((last_v < 0.0) != (v < 0.0)) begin
        fine_before = output_at(t - SEARCH_PS);
        for (real u = t - SEARCH_PS + GRID_PS; u <= t + 0.5 * GRID_PS; u += GRID_PS) begin
          fine = output_at(u);
          if ((fine_before < 0.0) != (fine < 0.0)) begin
            at     = u - GRID_PS + GRID_PS * fine_before / (fine_before - fine);
            rising = fine > fine_before ? 0 : 1;
            phase  = at - model.clocks.phase_ps[0];
            phase  = phase - 500.0 * $floor(phase / 500.0);
            angle  = 6.283185307179586 * phase / 500.0;
            x[rising] += $cos(angle);
            y[rising] += $sin(angle);
            count[rising]++;
            break;
          end
          fine_before = fine;
        end
      end
      last_v = v;
    end
    for (int side = 0; side < 2; side++) begin
      if (count[side] == 0)
        $fatal(1, "eye_tb: no %s crossing in the window", side == 0 ? "rising" : "falling");
      phase = $atan2(y[side], x[side]) * 500.0 / 6.283185307179586;
      crossing_ps[side] = phase - 500.0 * $floor(phase / 500.0);
    end
  endfunction

  // DATA SAMPLES FOR THE ERROR ESTIMATE
  // Two PRBS7 periods of data samples at every code from the chosen one, noise-free and before compression:
  // the sent bit, the linear output, its slope by a 1 ps central difference, the sampler's threshold, and the
  // level below which it resolves too late (d1 is retimed on the next ck_i, d0 a whole period on).
  localparam int PERIODS = 2;

  function automatic void write_samples(input string path);
    int     file, clock;
    real    chosen, t, linear, slope, threshold, gap, late_mv [2];
    longint first;
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "eye_tb: cannot write %s", path);
    gap = model.clocks.wrap_period(model.clocks.ck_i_ps[code] - model.clocks.ck_ib_ps[code]);
    late_mv[0] = model.d0.late_level_mv(CLOCK_HIGH_PS - RETIME_SETUP_PS);
    late_mv[1] = model.d1.late_level_mv((gap < CLOCK_HIGH_PS ? gap : CLOCK_HIGH_PS) - RETIME_SETUP_PS);
    $fdisplay(file, "# steps clock time_ps sent linear_v slope_v_per_ps threshold_mv late_mv");
    first = longint'($ceil((FIRST_PS - model.clocks.ck_i_ps[code]) / 500.0));
    for (int steps = -32; steps < 32; steps++)
      for (longint k = first; k < first + 127 * PERIODS; k++) begin
        clock  = int'(k % 2);
        chosen = (k / 2) * 1000.0 + ((clock == 0) ? model.clocks.ck_i_ps[code] : model.clocks.ck_ib_ps[code]);
        t      = chosen + moved_ps(clock == 1, steps);
        linear = model.channel.linear_v(t);
        slope  = (model.channel.linear_v(t + 1.0) - model.channel.linear_v(t - 1.0)) / 2.0;
        threshold = (clock == 0) ? model.d0.threshold_mv() : model.d1.threshold_mv();
        $fdisplay(file, "%0d %0d %.3f %0d %.9e %.9e %.6f %.6g", steps, clock, t,
                  model.channel.sent_bit(model.channel.bit_at(chosen)), linear, slope, threshold, late_mv[clock]);
      end
    $fclose(file);
  endfunction

  // RUN
  initial begin
    int  noise, jitter, settled, below, above, clean_below, clean_above;
    real height, offset, bit_height;
    real by_bit [64];
    int  wrong [64];

    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    if (!$value$plusargs("jitter=%d", jitter)) jitter = 1;
    if (!$value$plusargs("settled=%d", settled)) settled = 1;
    if (noise != 0 || jitter != 0 || settled != 1)
      $fatal(1, "eye_tb: the eye is taken with +noise=0 +jitter=0 and the offset loop settled");
    #2;

    // codes either side that keep an open eye
    for (int steps = -32; steps < 32; steps++) begin
      measure(steps);
      by_bit[steps + 32] = lowest_one - highest_zero;
      wrong[steps + 32]  = decision_errors;
      $display("code %2d: %8.2f mV by bit, %0d decision errors", (code + steps + 64) % 64,
               by_bit[steps + 32] * 1.0e3, decision_errors);
    end
    below = 0;
    while (below < 32 && by_bit[32 - below - 1] > 0.0)
      below++;
    above = 0;
    while (above < 31 && by_bit[32 + above + 1] > 0.0)
      above++;

    // codes either side with no wrong decision at the trimmed thresholds, as the eye scan counts them
    clean_below = 0;
    while (clean_below < 32 && wrong[32 - clean_below - 1] == 0)
      clean_below++;
    clean_above = 0;
    while (clean_above < 31 && wrong[32 + clean_above + 1] == 0)
      clean_above++;

    // the chosen code, by sign as the lane measures it
    measure(0);
    if (lowest_positive > 1.0e8 || highest_negative < -1.0e8)
      $fatal(1, "eye_tb: the samples at code %0d all have one sign", code);
    height     = lowest_positive - highest_negative;
    offset     = (lowest_positive + highest_negative) / 2.0;
    bit_height = lowest_one - highest_zero;


    $display("eye_height_mv = %.2f", height * 1.0e3);
    $display("eye_offset_mv = %.3f", offset * 1.0e3);
    $display("bit_height_mv = %.2f", bit_height * 1.0e3);
    $display("margin_codes = %0d", (below < above) ? below : above);
    $display("margin_below_codes = %0d", below);
    $display("margin_above_codes = %0d", above);
    $display("decision_errors = %0d", decision_errors);
    $display("clean_below_codes = %0d", wrong[32] == 0 ? clean_below : -1);
    $display("clean_above_codes = %0d", wrong[32] == 0 ? clean_above : -1);
    $display("fe_delay_ps = %.1f", model.channel.peak_ps - 37.5);

    measure_crossings();
    $display("crossing_rise_ps = %.2f", crossing_ps[0]);
    $display("crossing_fall_ps = %.2f", crossing_ps[1]);

    if ($test$plusargs("samples")) begin
      string path;
      void'($value$plusargs("samples=%s", path));
      write_samples(path);
      $display("swing_v = %.6g", model.front.swing_v);
      $display("sampler_noise_mv = %.3f", SAMPLER_NOISE_MV);
      $display("data_jitter_ps = %.3f", DATA_JITTER_PS);
    end

    if ($test$plusargs("burst_ppm")) begin
      real burst_ppm;
      void'($value$plusargs("burst_ppm=%f", burst_ppm));
      measure_by_delay();
      unwrap_phases();
      replay_bursts(burst_ppm);
      $display("burst_upper_low_codes = %0d", lowest_upper);
      $display("burst_upper_high_codes = %0d", highest_upper);
      $display("burst_lower_low_codes = %0d", lowest_lower);
      $display("burst_lower_high_codes = %0d", highest_lower);
    end
    $display("model_asserts = %0d", model.model_assert_count);
    $finish;
  end

endmodule
