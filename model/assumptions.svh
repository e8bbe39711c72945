// ASSUMED JITTER AND NOISE
localparam real CLOCK_JITTER_PS      = 1.0;  // bench clock, rms per edge
localparam real DATA_JITTER_PS       = 2.0;  // photocurrent edges, rms
localparam real SAMPLER_NOISE_MV     = 0.5;  // sampler input, rms
localparam real SAMPLER_OFFSET_SIGMA_MV = 5.6;  // raw sampler offset, drawn offsets only (input pair sigma)
// The loop amplifier's offset is drawn at the sigma of its mismatch bench at the typical corner, not at its
// 0.5 mV design target, which is not met.
localparam real LOOP_OFFSET_SIGMA_MV = 3.24;  // offset-loop amplifier, drawn offsets only
// The front-end noise is noise_v from the parameter file.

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
