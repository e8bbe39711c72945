`timescale 1ps/1fs
module eye_tb;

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

  // RUN
  initial begin
    int  noise, jitter, settled, below, above;
    real height, offset, bit_height;
    real by_bit [64];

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
      $display("code %2d: %8.2f mV by bit", (code + steps + 64) % 64, by_bit[steps + 32] * 1.0e3);
    end
    below = 0;
    while (below < 32 && by_bit[32 - below - 1] > 0.0)
      below++;
    above = 0;
    while (above < 31 && by_bit[32 + above + 1] > 0.0)
      above++;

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
    $display("fe_delay_ps = %.1f", model.channel.peak_ps - 37.5);
    $display("model_asserts = %0d", model.model_assert_count);
    $finish;
  end

endmodule
