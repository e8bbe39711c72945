// StrongARM sampler with its offset, trim, input noise and decision time, isolated from the LA during cal.
`timescale 1ps/1fs
module sampler #(
  parameter int INDEX = 0                       // 0 d0, 1 d1, 2 e0, 3 e1
) (
  input logic [5:0] trim,
  input logic       cal
);

  `include "assumptions.svh"
  `include "params.svh"

  localparam int LEVELS = 6;

  // PARAMETERS
  real sampler_offset_mv;
  real trim_step_mv;
  real decide_mv [LEVELS];
  real decide_ps [LEVELS];
  real regen_tau_ps;
  real noise_v;
  bit  noise_on;
  int  seed;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "sampler_offset_mv")
      sampler_offset_mv = value;
    else if (name == "trim_step_mv")
      trim_step_mv = value;
    else if (name == "decide_mv" && index < LEVELS)
      decide_mv[index] = value;
    else if (name == "decide_ps" && index < LEVELS)
      decide_ps[index] = value;
    else if (name == "regen_tau_ps")
      regen_tau_ps = value;
    else if (name == "noise_v")
      noise_v = value;
    else
      return 1'b0;
    return 1'b1;
  endfunction

  // STATE
  string  name;
  real    offset_mv;
  bit     held;                  // the SR latch's last resolved decision
  bit     counting;              // late decisions and their rate are gathered only while set
  longint decisions;
  longint late;
  real    late_sum;              // sum over decisions of the chance of a late one
  real    sigma_mv;              // front-end and sampler noise at the input

  task automatic setup();
    string offsets;
    real   draw_sigma_mv;

    read_params(1'b0);
    name = (INDEX == 0) ? "d0" : (INDEX == 1) ? "d1" : (INDEX == 2) ? "e0" : "e1";
    noise_on = int_arg("noise", 1) != 0;
    seed     = int_arg("seed", 1);
    offsets  = text_arg("offsets", "nominal");
    draw_sigma_mv = real_arg("offset_sigma_mv", SAMPLER_OFFSET_SIGMA_MV);
    if (trim_step_mv <= 0.0)
      $fatal(1, "model: trim step %g mV is not positive", trim_step_mv);
    check_table();

    // nominal, + N(0, sigma) when drawn, or forced
    random_start(seed, 41 + INDEX);
    offset_mv = sampler_offset_mv;
    if (offsets == "drawn")
      offset_mv += draw_sigma_mv * random_gauss();
    else if (offsets != "nominal")
      $fatal(1, "model: +offsets=%s is neither nominal nor drawn", offsets);
    offset_mv = real_arg({"offset_", name, "_mv"}, offset_mv);
    random_start(seed, 47 + INDEX);

    sigma_mv  = $sqrt((noise_on ? noise_v * noise_v * 1.0e6 : 0.0) + SAMPLER_NOISE_MV * SAMPLER_NOISE_MV);
    held      = 1'b0;
    counting  = 1'b0;
    decisions = 0;
    late      = 0;
    late_sum  = 0.0;
  endtask

  // DECISION TIME
  // Levels fall and times rise along the table. Between levels the time is linear in ln|v|, below the smallest
  // it grows by regen_tau_ps per e-fold, and above the largest it stays at the largest level's time.
  task automatic check_table();
    if (regen_tau_ps <= 0.0)
      $fatal(1, "model: regen_tau_ps %g is not positive", regen_tau_ps);
    for (int i = 0; i < LEVELS; i++) begin
      if (decide_mv[i] <= 0.0 || decide_ps[i] <= 0.0)
        $fatal(1, "model: decision table entry %0d (%g mV, %g ps) is not positive", i, decide_mv[i], decide_ps[i]);
      if (i > 0 && (decide_mv[i] >= decide_mv[i - 1] || decide_ps[i] < decide_ps[i - 1]))
        $fatal(1, "model: decision table entry %0d does not follow a falling level and a rising time", i);
    end
  endtask

  function automatic real decide_time_ps(input real level_mv);
    real v, fraction;
    v = level_mv < 0.0 ? -level_mv : level_mv;
    if (v >= decide_mv[0])
      return decide_ps[0];
    if (v <= 0.0)
      return 1.0e12;
    if (v < decide_mv[LEVELS - 1])
      return decide_ps[LEVELS - 1] + regen_tau_ps * $ln(decide_mv[LEVELS - 1] / v);
    for (int i = 1; i < LEVELS; i++)
      if (v >= decide_mv[i]) begin
        fraction = $ln(decide_mv[i - 1] / v) / $ln(decide_mv[i - 1] / decide_mv[i]);
        return decide_ps[i - 1] + fraction * (decide_ps[i] - decide_ps[i - 1]);
      end
    return decide_ps[LEVELS - 1];
  endfunction

  // The input level below which a decision misses a deadline, or a negative value where every level does.
  function automatic real late_level_mv(input real deadline_ps);
    real fraction;
    if (deadline_ps <= decide_ps[0])
      return -1.0;
    if (deadline_ps >= decide_ps[LEVELS - 1])
      return decide_mv[LEVELS - 1] * $exp(-(deadline_ps - decide_ps[LEVELS - 1]) / regen_tau_ps);
    for (int i = 1; i < LEVELS; i++)
      if (deadline_ps < decide_ps[i]) begin
        fraction = (deadline_ps - decide_ps[i - 1]) / (decide_ps[i] - decide_ps[i - 1]);
        return decide_mv[i - 1] * $exp(-fraction * $ln(decide_mv[i - 1] / decide_mv[i]));
      end
    return decide_mv[LEVELS - 1];
  endfunction

  function automatic real threshold_mv();
    return offset_mv + $signed(trim) * trim_step_mv;
  endfunction

  // q = in + offset + trim x step + noise > 0, with in = 0 while cal. A decision later than the deadline leaves
  // the SR latch at the last one, which the deserialiser then retimes.
  function automatic bit decide(input real in_v, input real deadline_ps);
    real total_mv;
    total_mv = (cal ? 0.0 : in_v * 1.0e3) + threshold_mv();
    if (noise_on)
      total_mv += SAMPLER_NOISE_MV * random_gauss();
    if (decide_time_ps(total_mv) > deadline_ps) begin
      if (counting)
        late++;
      return held;
    end
    held = total_mv > 0.0;
    return held;
  endfunction

  // Chance of a late decision for a noise-free input, P(|x + n| < a) with n Gaussian of sigma_mv. Terms past
  // ten sigma are left out, as they add less than 1e-23.
  function automatic void add_late_rate(input real quiet_v, input real deadline_ps);
    real x, level;
    if (!counting)
      return;
    decisions++;
    level = late_level_mv(deadline_ps);
    if (level < 0.0) begin
      late_sum += 1.0;
      return;
    end
    x = (cal ? 0.0 : quiet_v * 1.0e3) + threshold_mv();
    x = x < 0.0 ? -x : x;
    if ((x - level) / sigma_mv < 10.0)
      late_sum += gauss_tail((x - level) / sigma_mv) - gauss_tail((x + level) / sigma_mv);
  endfunction

  function automatic real late_rate();
    return decisions > 0 ? late_sum / decisions : 0.0;
  endfunction

endmodule
