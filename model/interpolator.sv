// Phase interpolators and clock buffers: edge times of ck_i, ck_q, ck_ib and ck_qb from the code.
`timescale 1ps/1fs
module interpolator (
  input logic [15:0] th,
  input logic        si,
  input logic        sq
);

  `include "assumptions.svh"
  `include "params.svh"

  localparam real PERIOD_PS = 1000.0;

  // PARAMETERS
  real ck_i_ps  [64];
  real ck_ib_ps [64];
  real clock_delay_vdd_ps_per_v;
  real clock_delay_temp_ps [3];
  real temp_c;
  real step_at_ps;
  real step_v;
  real temp_from;
  real temp_to;
  real progress;                   // share of the count done, set by the bench, 0 before the count
  bit  ramp_on;
  bit  jitter_on;
  real jitter_ps;
  real sj_ps;                      // sinusoidal jitter, peak
  real sj_hz;
  real sj_from_ps;
  int  seed;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "ck_i_ps")
      ck_i_ps[index] = value;
    else if (name == "ck_ib_ps")
      ck_ib_ps[index] = value;
    else if (name == "clock_delay_temp_ps")
      clock_delay_temp_ps[index] = value;
    else if (name == "clock_delay_vdd_ps_per_v")
      clock_delay_vdd_ps_per_v = value;
    else if (name == "temp_c")
      temp_c = value;
    else
      return 1'b0;
    return 1'b1;
  endfunction

  // STATE
  // Clocks in the order of their edges within a cycle: 0 ck_i, 1 ck_q, 2 ck_ib, 3 ck_qb.
  int  applied_index [4];
  real phase_ps      [4];          // unwrapped, so that 63 to 0 is one step and not a period

  task automatic setup();
    int  code;
    real supply_ps;

    read_params(1'b0);
    jitter_on  = int_arg("jitter", 1) != 0;
    seed       = int_arg("seed", 1);
    step_at_ps = real_arg("step_at_us", -1.0) * 1.0e6;
    step_v     = real_arg("step_v", 0.0);
    if ((step_at_ps >= 0.0 || $test$plusargs("step_at_count")) && !$test$plusargs("step_v"))
      $fatal(1, "model: a supply step needs +step_v");

    // The ramp follows the share of the count that the bench reports, from the first counted bit to the last.
    ramp_on  = $test$plusargs("temp_from");
    progress = 0.0;
    if (ramp_on) begin
      if (!$test$plusargs("temp_to"))
        $fatal(1, "model: +temp_from needs +temp_to");
      temp_from = real_arg("temp_from", 0.0);
      temp_to   = real_arg("temp_to", 0.0);
      $display("model: temperature %0.1f C to %0.1f C over the count", temp_from, temp_to);
    end

    // bench clock jitter with the supply ripple's share in quadrature
    supply_ps = clock_delay_vdd_ps_per_v * VDD_CK_RIPPLE_MV * 1.0e-3 / (2.0 * $sqrt(2.0));
    supply_ps = supply_ps < 0.0 ? -supply_ps : supply_ps;
    jitter_ps = $sqrt(CLOCK_JITTER_PS * CLOCK_JITTER_PS + supply_ps * supply_ps);
    $display("supply_jitter_ps = %.4f", supply_ps);
    $display("clock_jitter_ps = %.4f", jitter_ps);

    // Sinusoidal jitter, +sj_ui peak-to-peak in 500 ps UI at +sj_hz, starts when the bench calls start_sj().
    sj_ps      = 0.5 * real_arg("sj_ui", 0.0) * 500.0;
    sj_hz      = real_arg("sj_hz", 0.0);
    sj_from_ps = -1.0;
    if (sj_ps < 0.0 || (sj_ps > 0.0 && sj_hz <= 0.0))
      $fatal(1, "model: sinusoidal jitter needs +sj_ui >= 0 and +sj_hz > 0");
    random_start(seed, 53);

    // first edges of cycle 0, each clock a fraction of a period after ck_i
    code = code_now();
    applied_index = '{code, (code + 16) % 64, code, (code + 16) % 64};
    phase_ps[0] = wrap_period(ck_i_ps[code]);
    phase_ps[1] = phase_ps[0] + wrap_period(ck_i_ps[(code + 16) % 64] - ck_i_ps[code]);
    phase_ps[2] = phase_ps[0] + wrap_period(ck_ib_ps[code] - ck_i_ps[code]);
    phase_ps[3] = phase_ps[2] + wrap_period(ck_ib_ps[(code + 16) % 64] - ck_ib_ps[code]);
    if (!(phase_ps[1] < phase_ps[2] && phase_ps[2] < phase_ps[3] && phase_ps[3] < phase_ps[0] + PERIOD_PS))
      $fatal(1, "model: clock phases at code %0d are not in the order ck_i, ck_q, ck_ib, ck_qb", code);
  endtask

  function automatic real wrap_period(input real t);
    return t - PERIOD_PS * $floor(t / PERIOD_PS);
  endfunction

  function automatic real wrap_half(input real t);
    return t - PERIOD_PS * $floor(t / PERIOD_PS + 0.5);
  endfunction

  // APPLIED CODE
  // q from the signs, k from the thermometer: I weight 16 - k in quadrants 0 and 2, k in 1 and 3.
  // Lines that decode to no code (unknown, or all zero before reset in a two-state simulator)
  // leave the last valid code applied, which is 0 at the start.
  int valid_code = 0;

  function automatic bit code_valid();
    int weight;
    if ((^{th, si, sq}) === 1'bx)
      return 1'b0;
    weight = $countones(th);
    if (th != ((weight == 0) ? 16'h0000 : 16'hffff >> (16 - weight)))
      return 1'b0;
    return (si == sq) ? weight >= 1 : weight <= 15;
  endfunction

  function automatic int code_now();
    int weight, quadrant, k;
    if (!code_valid())
      return valid_code;
    weight     = $countones(th);
    quadrant   = si ? (sq ? 0 : 3) : (sq ? 1 : 2);
    k          = (quadrant % 2 == 1) ? weight : 16 - weight;
    valid_code = quadrant * 16 + k;
    return valid_code;
  endfunction

  // DRIFT
  // Lagrange quadratic through the delay changes at -40 C, the corner and 85 C
  function automatic real temp_delay_ps(input real temp);
    real x0, x1, x2;
    x0 = -40.0;
    x1 = temp_c;
    x2 = 85.0;
    if (x1 - x0 < 1.0 || x2 - x1 < 1.0)
      return clock_delay_temp_ps[0] + (clock_delay_temp_ps[2] - clock_delay_temp_ps[0]) * (temp - x0) / (x2 - x0);
    return clock_delay_temp_ps[0] * (temp - x1) * (temp - x2) / ((x0 - x1) * (x0 - x2))
         + clock_delay_temp_ps[1] * (temp - x0) * (temp - x2) / ((x1 - x0) * (x1 - x2))
         + clock_delay_temp_ps[2] * (temp - x0) * (temp - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  function automatic real temperature();
    if (!ramp_on)
      return temp_c;
    return temp_from + (temp_to - temp_from) * progress;
  endfunction

  // supply step, read by the front end too
  function automatic real supply_step_v(input real t);
    return (step_at_ps >= 0.0 && t >= step_at_ps) ? step_v : 0.0;
  endfunction

  function automatic real drift_ps(input real t);
    real drift;
    drift = clock_delay_vdd_ps_per_v * supply_step_v(t);
    if (ramp_on)
      drift += temp_delay_ps(temperature()) - temp_delay_ps(temp_c);
    if (sj_from_ps >= 0.0 && t >= sj_from_ps)
      drift += sj_ps * $sin(6.283185307179586 * sj_hz * (t - sj_from_ps) * 1.0e-12);
    return drift;
  endfunction

  // The bench places the step, or removes it with a negative time, and starts the sinusoidal jitter at the count.
  function automatic void place_step(input real t);
    step_at_ps = t;
  endfunction

  function automatic void start_sj(input real t);
    if (sj_ps > 0.0)
      sj_from_ps = t;
  endfunction

  // EDGES
  // edge n of a clock = n x 1 ns + table[code] (unwrapped) + drift + jitter
  function automatic real edge_time(input int clock, input longint n);
    int  index;
    real nominal;
    index = (code_now() + ((clock % 2 == 1) ? 16 : 0)) % 64;
    if (index != applied_index[clock]) begin
      phase_ps[clock] += (clock < 2) ? wrap_half(ck_i_ps[index] - ck_i_ps[applied_index[clock]])
                                     : wrap_half(ck_ib_ps[index] - ck_ib_ps[applied_index[clock]]);
      applied_index[clock] = index;
    end
    nominal = n * PERIOD_PS + phase_ps[clock];
    return nominal + drift_ps(nominal) + (jitter_on ? jitter_ps * random_gauss() : 0.0);
  endfunction

  // edge n of a clock at the code now applied, without jitter
  function automatic real quiet_edge(input int clock, input longint n);
    real nominal;
    nominal = n * PERIOD_PS + phase_ps[clock];
    return nominal + drift_ps(nominal);
  endfunction

endmodule
