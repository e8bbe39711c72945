// TIA and LA with the fitted last-stage compression and the integrating offset loop.
`timescale 1ps/1fs
module front_end (
  input logic fast,
  input logic hold
);

  `include "assumptions.svh"
  `include "params.svh"

  localparam real DARK_SINK_A = 9.0e-6;

  // PARAMETERS
  real zt_ohm;
  real swing_v;
  real noise_v;
  real noise_band_hz;
  real loop_corner_hz;
  real loop_fast_ratio;
  real sink_max_a;
  real supply_a_per_v;             // input-referred, positive where a supply rise adds to the photocurrent
  bit  noise_on;
  bit  settled;
  int  seed;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "zt_ohm")
      zt_ohm = value;
    else if (name == "swing_v")
      swing_v = value;
    else if (name == "noise_v")
      noise_v = value;
    else if (name == "noise_band_hz")
      noise_band_hz = value;
    else if (name == "loop_corner_hz")
      loop_corner_hz = value;
    else if (name == "loop_fast_ratio")
      loop_fast_ratio = value;
    else if (name == "sink_max_a")
      sink_max_a = value;
    else if (name == "fe_supply_a_per_v")
      supply_a_per_v = value;
    else
      return 1'b0;
    return 1'b1;
  endfunction

  // STATE
  real mean_a;
  real sink_a;
  real loop_offset_v;
  real last_out_v;
  real last_quiet_v;               // the last output's linear value before noise and compression
  real last_time_ps;
  real supply_a;                   // input current that the supply step adds

  task automatic setup(input real photocurrent_mean_a);
    string offsets;
    real   offset_mv;

    read_params(1'b0);
    noise_on = int_arg("noise", 1) != 0;
    settled  = int_arg("settled", 1) != 0;
    seed     = int_arg("seed", 1);
    offsets  = text_arg("offsets", "nominal");
    if (zt_ohm <= 0.0 || swing_v <= 0.0 || noise_v < 0.0 || noise_band_hz <= 0.0 || loop_corner_hz <= 0.0
        || loop_fast_ratio <= 0.0 || sink_max_a <= 0.0)
      $fatal(1, "model: front-end parameters out of range");
    $display("noise_band_hz = %.4g", noise_band_hz);
    $display("noise_v = %.6g", noise_v);

    // loop amplifier offset, drawn only with the sampler offsets unless forced
    random_start(seed, 23);
    offset_mv     = (offsets == "drawn") ? LOOP_OFFSET_SIGMA_MV * random_gauss() : 0.0;
    loop_offset_v = real_arg("loop_offset_mv", offset_mv) * 1.0e-3;

    random_start(seed, 29);
    mean_a       = photocurrent_mean_a;
    sink_a       = settled ? mean_a : DARK_SINK_A;
    last_out_v   = 0.0;
    last_quiet_v = 0.0;
    last_time_ps = 0.0;
    supply_a     = 0.0;
  endtask

  // out = swing x tanh(y / swing), y = linear + zt (i_mean + i_supply - i_sink) + N(0, noise_v)
  // The supply step's current enters as a slow photocurrent change would, and the loop removes it the same way.
  function automatic real output_v(input real t, input real linear_v, input real supply_step_v);
    real y, out;
    integrate(t);
    supply_a = supply_a_per_v * supply_step_v;
    y = linear_v + zt_ohm * (mean_a + supply_a - sink_a);
    last_quiet_v = y;
    if (noise_on)
      y += noise_v * random_gauss();
    out = swing_v * $tanh(y / swing_v);
    last_out_v = out;
    return out;
  endfunction

  // di_sink/dt = 2 pi f_loop / zt x (out + loop offset), x fast ratio, 0 on hold
  function automatic void integrate(input real t);
    real rate;
    if (t > last_time_ps && !hold) begin
      rate = 6.283185307179586 * loop_corner_hz / zt_ohm * (fast ? loop_fast_ratio : 1.0);
      sink_a += rate * (last_out_v + loop_offset_v) * (t - last_time_ps) * 1.0e-12;
      if (sink_a < 0.0)
        sink_a = 0.0;
      if (sink_a > sink_max_a)
        sink_a = sink_max_a;
    end
    if (t > last_time_ps)
      last_time_ps = t;
  endfunction

  // noise-free output with the loop left alone, for the eye
  function automatic real quiet_v(input real linear_v);
    return swing_v * $tanh((linear_v + zt_ohm * (mean_a + supply_a - sink_a)) / swing_v);
  endfunction

endmodule
