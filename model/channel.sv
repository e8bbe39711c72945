// Photocurrent pattern and the linear path from the photodiode to the LA output.
`timescale 1ps/1fs
module channel;

  `include "assumptions.svh"
  `include "params.svh"

  localparam int  TABLE_MAX     = 4096;
  localparam int  RING          = 1024;        // bits kept for random access in time, a power of 2
  localparam real RAMP_PS       = 75.0;
  localparam real LEAD_PS       = 4000.0;      // mean photocurrent before the first bit
  localparam real EXTINCTION_DB = 9.0;
  localparam real DARK_A        = 1.0e-12;     // photocurrent swing while the light is off

  // PARAMETERS
  real pulse_step_ps;
  real pulse_v [TABLE_MAX];
  int  pulse_length;
  real ipp_a;
  real ppm;
  int  seed;
  bit  jitter_on;
  bit  lane_phase;
  bit  dark_on;
  real dark_from_ps;
  real dark_to_ps;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "pulse_step_ps")
      pulse_step_ps = value;
    else if (name == "ipp_a")
      ipp_a = value;
    else if (name == "pulse_v") begin
      if (index >= TABLE_MAX)
        $fatal(1, "model: pulse_v index %0d is past %0d", index, TABLE_MAX - 1);
      pulse_v[index] = value;
      if (index + 1 > pulse_length)
        pulse_length = index + 1;
    end else
      return 1'b0;
    return 1'b1;
  endfunction

  // DERIVED
  real step_v [TABLE_MAX];   // response to a 1 A ramp step starting at 0
  real final_v;              // its settled value
  real span_ps;
  real peak_ps;              // pulse peak after the ramp start
  real cross_ps;             // step response at half its settled value
  real ui_ps;
  real start_ps;             // ramp start of bit 0
  real mean_a;

  // PATTERN
  byte    level_ring [RING];
  real    edge_ring  [RING];
  longint bits_made;
  logic [6:0] prbs_state;

  task automatic setup();
    real ratio, sum, at;
    int  peak_index, tail;

    pulse_length = 0;
    read_params(1'b0);
    ipp_a      = real_arg("ipp", ipp_a);
    ppm        = real_arg("ppm", 0.0);
    seed       = int_arg("seed", 1);
    jitter_on  = int_arg("jitter", 1) != 0;
    lane_phase = int_arg("lane_phase", 1) != 0;
    dark_from_ps = real_arg("dark_from_us", -1.0) * 1.0e6;
    dark_to_ps   = real_arg("dark_to_us", -1.0) * 1.0e6;
    dark_on      = dark_from_ps >= 0.0 || dark_to_ps >= 0.0;
    if (dark_on && (dark_from_ps < 0.0 || dark_to_ps <= dark_from_ps))
      $fatal(1, "model: the dark interval needs 0 <= +dark_from_us < +dark_to_us");
    if (pulse_step_ps <= 0.0 || pulse_length < 2)
      $fatal(1, "model: the pulse table is empty");
    if (ipp_a <= 0.0)
      $fatal(1, "model: photocurrent %g A is not positive", ipp_a);

    // i_mean = ipp (r + 1) / (2 (r - 1)) at extinction ratio r
    ratio  = 10.0 ** (EXTINCTION_DB / 10.0);
    mean_a = ipp_a * (ratio + 1.0) / (2.0 * (ratio - 1.0));

    // step(t) = sum over j of pulse(t - j x 500 ps), which telescopes to a ramp step
    span_ps = (pulse_length - 1) * pulse_step_ps;
    for (int i = 0; i < pulse_length; i++) begin
      sum = 0.0;
      at  = i * pulse_step_ps;
      while (at >= 0.0) begin
        sum += pulse_at(at);
        at  -= 500.0;
      end
      step_v[i] = sum;
    end
    // The settled value is the mean over the last 500 ps, which removes the ripple of a short table.
    tail = int'(500.0 / pulse_step_ps);
    if (tail < 1 || tail >= pulse_length)
      $fatal(1, "model: the pulse table is shorter than one bit");
    final_v = 0.0;
    for (int i = pulse_length - tail; i < pulse_length; i++)
      final_v += step_v[i] / tail;

    peak_index = 0;
    for (int i = 1; i < pulse_length; i++)
      if (pulse_v[i] > pulse_v[peak_index])
        peak_index = i;
    peak_ps = peak_index * pulse_step_ps;

    cross_ps = 0.0;
    for (int i = pulse_length - 2; i >= 0; i--)
      if (step_v[i] < final_v / 2.0 && step_v[i + 1] >= final_v / 2.0)
        cross_ps = (i + (final_v / 2.0 - step_v[i]) / (step_v[i + 1] - step_v[i])) * pulse_step_ps;

    // data rate 2 Gb/s x (1 + ppm)
    ui_ps = 500.0 / (1.0 + ppm * 1.0e-6);
    random_start(seed, 11);
    start_ps = LEAD_PS - RAMP_PS / 2.0;
    if (!lane_phase)
      start_ps += 500.0 * random_uniform();
    prbs_state = 7'h7f;
    bits_made  = 0;
  endtask

  function automatic real pulse_at(input real t);
    real position;
    int  i;
    if (t <= 0.0 || t >= span_ps)
      return 0.0;
    position = t / pulse_step_ps;
    i = int'($floor(position));
    return pulse_v[i] + (position - i) * (pulse_v[i + 1] - pulse_v[i]);
  endfunction

  function automatic real step_at(input real t);
    real position;
    int  i;
    if (t <= 0.0)
      return 0.0;
    if (t >= span_ps)
      return final_v;
    position = t / pulse_step_ps;
    i = int'($floor(position));
    return step_v[i] + (position - i) * (step_v[i + 1] - step_v[i]);
  endfunction

  // b[n] = b[n-6] ^ b[n-7], from state 0x7F
  function automatic void make_bits(input longint upto);
    logic next;
    while (bits_made <= upto) begin
      next = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], next};
      level_ring[slot(bits_made)] = byte'(next);
      edge_ring[slot(bits_made)]  = start_ps + bits_made * ui_ps
                                    + (jitter_on ? DATA_JITTER_PS * random_gauss() : 0.0);
      bits_made++;
    end
  endfunction

  function automatic logic [9:0] slot(input longint k);
    return k[9:0];
  endfunction

  function automatic real level(input longint k);
    if (k < 0)
      return 0.5;
    return real'(level_ring[slot(k)]);
  endfunction

  function automatic real edge_ps(input longint k);
    return edge_ring[slot(k)];
  endfunction

  function automatic bit sent_bit(input longint k);
    make_bits(k);
    return level_ring[slot(k)][0];
  endfunction

  // bit that the LA output carries at t, from one mid-level crossing of the step to the next
  function automatic longint bit_at(input real t);
    return longint'($floor((t - start_ps - cross_ps) / ui_ps));
  endfunction

  // photocurrent swing of bit k
  function automatic real swing_a(input longint k);
    if (dark_on && edge_ps(k) >= dark_from_ps && edge_ps(k) < dark_to_ps)
      return DARK_A;
    return ipp_a;
  endfunction

  // y(t) = ipp x sum over k of (b[k] - b[k-1]) x step(t - t[k]), bits before 0 at the mean
  function automatic real linear_v(input real t);
    longint k;
    real    sum;
    k = longint'($floor((t - start_ps) / ui_ps)) + 2;
    if (k < 0)
      return 0.0;
    make_bits(k);
    if (bits_made - k > longint'(RING) - 64)
      $fatal(1, "model: channel asked for %0.1f ps, too far behind", t);
    if (dark_on)
      return dark_linear_v(t, k);
    while (k >= 0 && edge_ps(k) > t)
      k--;
    sum = 0.0;
    while (k >= 0 && t - edge_ps(k) < span_ps) begin
      sum += (level(k) - level(k - 1)) * step_at(t - edge_ps(k));
      k--;
    end
    sum += (level(k) - 0.5) * final_v;
    return ipp_a * sum;
  endfunction

  // The same sum with each bit at its own swing, and the fall and rise of the mean photocurrent at the
  // ends of the dark interval. The front end's mean stays at its lit value, so the offset loop sees the
  // loss of light as this step.
  function automatic real dark_linear_v(input real t, input longint newest);
    longint k;
    real    sum;
    real    dark_mean_a;
    k = newest;
    while (k >= 0 && edge_ps(k) > t)
      k--;
    sum = 0.0;
    while (k >= 0 && t - edge_ps(k) < span_ps) begin
      sum += (swing_a(k) * (level(k) - 0.5) - (k > 0 ? swing_a(k - 1) * (level(k - 1) - 0.5) : 0.0))
             * step_at(t - edge_ps(k));
      k--;
    end
    if (k >= 0)
      sum += swing_a(k) * (level(k) - 0.5) * final_v;
    dark_mean_a = mean_a * DARK_A / ipp_a;
    sum -= (mean_a - dark_mean_a) * (step_at(t - dark_from_ps) - step_at(t - dark_to_ps));
    return sum;
  endfunction

endmodule
