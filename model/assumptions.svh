// ASSUMED JITTER AND NOISE
localparam real CLOCK_JITTER_PS      = 1.0;  // bench clock, rms per edge
localparam real DATA_JITTER_PS       = 2.0;  // photocurrent edges, rms
localparam real SAMPLER_NOISE_MV     = 0.5;  // sampler input, rms
localparam real SAMPLER_OFFSET_SIGMA_MV = 5.6;  // raw sampler offset, drawn offsets only (input pair sigma)
// The loop amplifier's offset is drawn at the sigma of its mismatch bench at the typical corner, not at its
// 0.5 mV design target, which is not met.
localparam real LOOP_OFFSET_SIGMA_MV = 3.24;  // offset-loop amplifier, drawn offsets only
// The front-end noise is noise_v from the parameter file, integrated up to noise_band_hz.

// Ripple on vdd_ck, peak-to-peak at every corner. We take the 10 mV that the supply_ripple row allows, because
// every lane that passes stays inside it and the model bench simulates no supply network of its own. It moves the
// clock path's delay by clock_delay_vdd_ps_per_v and is taken as a sinusoid of random phase, so its rms is the
// peak-to-peak over 2 sqrt 2.
localparam real VDD_CK_RIPPLE_MV = 10.0;

// StrongARM set-up before the flop that retimes it, and the clock's high time at 1 GHz
localparam real RETIME_SETUP_PS = 30.0;
localparam real CLOCK_HIGH_PS   = 500.0;

// GAUSSIAN TAIL
// Q(x) = erfc(x / sqrt 2) / 2 by the Chebyshev fit of Numerical Recipes (erfcc), whose fractional error stays
// under 1.2e-7 far into the tail, where the rates of interest lie.
function automatic real gauss_tail(input real x);
  real z, t, value;
  z = (x < 0.0 ? -x : x) / 1.4142135623730951;
  t = 1.0 / (1.0 + 0.5 * z);
  value = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806
          + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))));
  return x >= 0.0 ? 0.5 * value : 1.0 - 0.5 * value;
endfunction

// RANDOM NUMBERS
// xorshift64 seeded through splitmix64, Gaussian by Box-Muller. Every block keeps its own
// stream, so turning one source off leaves the numbers of the others unchanged.
longint unsigned random_state;
real             random_spare;
bit              random_has_spare;

function automatic longint unsigned random_mix(input longint unsigned x);
  longint unsigned z;
  z = x + 64'h9E3779B97F4A7C15;
  z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
  z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
  return z ^ (z >> 31);
endfunction

function automatic void random_start(input int seed, input int stream);
  random_state = random_mix(random_mix(longint'(seed)) ^ longint'(stream));
  if (random_state == 64'd0)
    random_state = 64'd1;
  random_has_spare = 1'b0;
endfunction

// uniform on (0, 1]
function automatic real random_uniform();
  random_state = random_state ^ (random_state << 13);
  random_state = random_state ^ (random_state >> 7);
  random_state = random_state ^ (random_state << 17);
  return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
endfunction

// N(0, 1)
function automatic real random_gauss();
  real radius, angle;
  if (random_has_spare) begin
    random_has_spare = 1'b0;
    return random_spare;
  end
  radius = $sqrt(-2.0 * $ln(random_uniform()));
  angle  = 6.283185307179586 * random_uniform();
  random_spare     = radius * $sin(angle);
  random_has_spare = 1'b1;
  return radius * $cos(angle);
endfunction
