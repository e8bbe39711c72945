// StrongARM sampler with its offset, trim and input noise, isolated from the LA during cal.
`timescale 1ps/1fs
module sampler #(
  parameter int INDEX = 0                       // 0 d0, 1 d1, 2 e0, 3 e1
) (
  input logic [5:0] trim,
  input logic       cal
);

  `include "assumptions.svh"
  `include "params.svh"

  // PARAMETERS
  real sampler_offset_mv;
  real trim_step_mv;
  bit  noise_on;
  int  seed;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "sampler_offset_mv")
      sampler_offset_mv = value;
    else if (name == "trim_step_mv")
      trim_step_mv = value;
    else
      return 1'b0;
    return 1'b1;
  endfunction

  // STATE
  string name;
  real   offset_mv;

  task automatic setup();
    string offsets;
    real   sigma_mv;

    read_params(1'b0);
    name = (INDEX == 0) ? "d0" : (INDEX == 1) ? "d1" : (INDEX == 2) ? "e0" : "e1";
    noise_on = int_arg("noise", 1) != 0;
    seed     = int_arg("seed", 1);
    offsets  = text_arg("offsets", "nominal");
    sigma_mv = real_arg("offset_sigma_mv", SAMPLER_OFFSET_SIGMA_MV);
    if (trim_step_mv <= 0.0)
      $fatal(1, "model: trim step %g mV is not positive", trim_step_mv);

    // nominal, + N(0, sigma) when drawn, or forced
    random_start(seed, 41 + INDEX);
    offset_mv = sampler_offset_mv;
    if (offsets == "drawn")
      offset_mv += sigma_mv * random_gauss();
    else if (offsets != "nominal")
      $fatal(1, "model: +offsets=%s is neither nominal nor drawn", offsets);
    offset_mv = real_arg({"offset_", name, "_mv"}, offset_mv);
    random_start(seed, 47 + INDEX);
  endtask

  function automatic real threshold_mv();
    return offset_mv + $signed(trim) * trim_step_mv;
  endfunction

  // q = in + offset + trim x step + noise > 0, with in = 0 while cal
  function automatic bit decide(input real in_v);
    real total_mv;
    total_mv = (cal ? 0.0 : in_v * 1.0e3) + threshold_mv();
    if (noise_on)
      total_mv += SAMPLER_NOISE_MV * random_gauss();
    return total_mv > 0.0;
  endfunction

endmodule
