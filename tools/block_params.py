#!/usr/bin/env python3
import argparse
import fcntl
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/block_runs"
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
RAMP = 75e-12
CORNERS = {"tt": 0, "ss": 1, "ff": 2}

# PULSE GRID
# 10 MHz bins give a 100 ns period, far longer than the pulse. Above 25 GHz the front end and the pulse's own
# spectrum are both negligible, so the spectrum is zero-padded from there up to the table's step.
AC_STEP = 10e6
AC_STOP = 25e9
PULSE_STEP = 5e-12
PULSE_LENGTH = 6e-9
FLAT_BELOW = 100e6
AREA_TOLERANCE = 0.03
LA_SPAN = 0.04
LA_RAMP = 80e-9
SINK_LIMIT = 30e-3
SINK_STEPS = 12

# CLOCK STEPS
# The edge at code 0 moves by less than 0.2 ps between 10 and 20 ns after the start, with the lane's clock load.
# Against a 10 ps step ceiling, 20 ps moves every code by 1.4 ps together and no step by more than 0.6 ps.
CLOCK_SETTLE = 10.37e-9
CLOCK_DWELL = 3e-9
CLOCK_SETTLED = 1e-9
CLOCK_EDGE = 50e-12
CLOCK_STEP = 20e-12

# PARAMETER FILE
SCALARS = ["corner", "vdd_v", "temp_c", "pulse_step_ps", "zt_ohm", "swing_v", "noise_v", "loop_corner_hz",
           "loop_fast_ratio", "sink_max_a", "sampler_offset_mv", "trim_step_mv", "decide_ps",
           "clock_delay_vdd_ps_per_v", "clk_div_delay_ps", "ipp_a"]
ARRAYS = {"pulse_v": None, "ck_i_ps": 64, "ck_ib_ps": 64, "clock_delay_temp_ps": 3}

CPU_SECONDS = {}
CHECKS = {}


class MeasurementError(RuntimeError):
    pass


# SETUP
def corner_setup():
    """Header, netlist text, supply, temperature and photocurrent at the signoff corner, or at tt by default."""
    import lane
    if "SIGNOFF_DIR" not in os.environ:
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build/params")
    standalone = "SIGNOFF_HEADER" not in os.environ
    folder, header, netlist, vdd, ipp = lane.corner_setup([])
    if standalone:
        # ngspice reads this from its working folder, as signoff's own start-up file does for its runs.
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return folder, header, netlist, vdd, float(os.environ.get("SIGNOFF_TEMP", 27)), ipp


def corner_index(header):
    text = Path(header).read_text()
    found = re.search(r"parameters_fet_(\w\w)\.spice", text) or re.search(r"sky130\.lib\.spice\s+(\w\w)\b", text)
    process = found[1] if found else os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in CORNERS:
        raise MeasurementError(f"block_params: process {process} is none of tt, ss and ff")
    return CORNERS[process]


# NGSPICE
FATAL = re.compile(r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|unable to open|doAnalyses|"
                   r"iteration limit|singular matrix|no such vector|measure.*failed|failed!|"
                   r"operating point failed|not converge|is not a valid|undefined parameter|too (few|many) parameters).*$")


def log_failure(text):
    """The first line of a log that voids its results, or None."""
    for match in FATAL.finditer(text):
        if not re.search(r"(?i)no error", match[0]):
            return match[0].strip()
    if re.search(r"(?i)gmin stepping failed", text) and re.search(r"(?i)source stepping failed", text):
        return "gmin and source stepping failed"
    return None


def run_deck(folder, name, deck):
    """Run one deck in the folder, one thread, and return its log. Fails on any error line of the log.

    A deck that another bench already ran with the same text, models and start-up file is not run again. Its
    log and data files are copied from build/block_runs, and NAME.reused names the run they came from. The
    lane and the model bench measure the same blocks at each corner, and a lock on each run makes the second
    wait for the first.
    """
    folder = Path(folder)
    deck = used_subcircuits(deck)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    outputs = re.findall(r"(?m)^\s*wrdata\s+(\S+)", deck)
    key = run_key(deck, folder)
    stored = RUNS / key
    RUNS.mkdir(parents=True, exist_ok=True)
    with open(RUNS / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (stored / "complete").is_file():
            for file_name in [log.name, *outputs]:
                (folder / file_name).write_bytes((stored / file_name).read_bytes())
            (folder / f"{name}.reused").write_text(f"{stored}\n")
            CPU_SECONDS[name] = 0.0
            return log.read_text(errors="replace")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU_SECONDS[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        text = log.read_text(errors="replace")
        problem = log_failure(text)
        if done.returncode != 0 or problem:
            raise MeasurementError(f"block_params: deck {path} failed ({problem or 'exit ' + str(done.returncode)}); see {log}")
        missing = [file_name for file_name in outputs if not (folder / file_name).is_file()]
        if missing:
            raise MeasurementError(f"block_params: deck {path} wrote no {', '.join(missing)}; see {log}")
        partial = RUNS / f"{key}.partial"
        partial.mkdir(exist_ok=True)
        for file_name in [log.name, *outputs]:
            (partial / file_name).write_bytes((folder / file_name).read_bytes())
        (partial / "deck.sp").write_text(deck)
        (partial / "complete").write_text(f"{folder}\n")
        if stored.exists():
            raise MeasurementError(f"block_params: {stored} holds an unfinished run; remove it")
        partial.rename(stored)
        return text


# RUN KEYS
DIGESTS = {}


def file_digest(path):
    """Digest of a model file and of every file that it includes, each by its lines other than comments."""
    path = Path(path).resolve()
    if path not in DIGESTS:
        text = path.read_text(errors="replace")
        digest = hashlib.sha256("".join(line for line in text.splitlines(True) if not line.lstrip().startswith("*")).encode())
        for included in re.findall(r"(?im)^\s*\.(?:include|lib)\s+[\"']?([^\s\"']+)", text):
            digest.update(file_digest(path.parent / included).encode())
        DIGESTS[path] = digest.hexdigest()
    return DIGESTS[path]


def run_key(deck, folder):
    """Digest of what decides a deck's results: its lines with each included file's digest, ngspice and its start-up file.

    Comment lines are left out, because the netlist that signoff writes names the bench that it was written for,
    and so is the start-up file's source path, which differs in each copy of the project. The decks include
    files by absolute path only, and each included file counts by its content.
    """
    digest = hashlib.sha256()
    if "ngspice" not in DIGESTS:
        DIGESTS["ngspice"] = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    digest.update(DIGESTS["ngspice"].encode())
    for start in [os.environ.get("SPICE_USERINIT_DIR"), folder]:
        if start and (Path(start) / ".spiceinit").is_file():
            lines = (Path(start) / ".spiceinit").read_text().splitlines()
            digest.update("\n".join(line for line in lines if not line.startswith("setcs sourcepath")).encode())
    for line in deck.splitlines():
        if line.lstrip().startswith("*"):
            continue
        found = re.match(r"(?i)\s*\.include\s+[\"']?([^\s\"']+)", line)
        digest.update((file_digest(folder / found[1]) if found else line).encode() + b"\n")
    return digest.hexdigest()[:32]


def used_subcircuits(deck):
    """The deck without the subcircuits that nothing in it instantiates."""
    blocks = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", deck)}
    outside = deck
    for body in blocks.values():
        outside = outside.replace(body, "")

    def instantiated(text):
        names = set()
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = re.split(r"\s\$", line, maxsplit=1)[0].split()
            if words and words[0][0] in "xX":
                words = [word for word in words[1:] if "=" not in word]
                if words:
                    names.add(words[-1].lower())
        return names

    wanted, queue = set(), list(instantiated(outside))
    while queue:
        name = queue.pop()
        if name in blocks and name not in wanted:
            wanted.add(name)
            queue += instantiated(blocks[name])
    for name, body in blocks.items():
        if name not in wanted:
            deck = deck.replace(body, "")
    return deck


def failure(folder, deck, reason):
    folder = Path(folder)
    return MeasurementError(f"block_params: deck {folder / deck}.sp: {reason}; see {folder / deck}.log")


def results(folder, text, names, deck):
    """Values that a deck echoed as `result NAME VALUE`, each present once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^result (\w+) (\S+)\s*$", text):
        if name in found:
            raise failure(folder, deck, f"{name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise failure(folder, deck, f"{name} = {value!r} is not a number") from None
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise failure(folder, deck, f"no finite {name}")
    return found


def read_table(folder, file_name, count, deck):
    """Columns of a wrdata file, x first, each checked for count vectors of finite numbers."""
    try:
        x, columns = measure.read_wrdata(Path(folder) / file_name)
    except ValueError as error:
        raise failure(folder, deck, str(error)) from None
    if len(columns) != count or x.size < 2:
        raise failure(folder, deck, f"{file_name} holds {len(columns)} vectors, not {count}")
    return x, columns


# PULSE RESPONSE
def pulse_spectrum(frequency, width=UI, ramp=RAMP):
    """Spectrum (A s) of a 1 A pulse with linear ramps starting at t = 0, ramp centres width apart."""
    delay = np.exp(-1j * np.pi * frequency * (width + ramp))
    return width * np.sinc(frequency * width) * np.sinc(frequency * ramp) * delay


def pulse_from_response(frequency, response, step=PULSE_STEP, length=PULSE_LENGTH, flat_below=FLAT_BELOW):
    """The one-UI pulse response, sampled at step from t = 0, from H on a uniform grid df, 2 df, ...

    Below flat_below H carries the offset loop's high-pass and its peaking, which the model runs on its own, so
    those bins and DC take the magnitude at flat_below with the phase of a pure delay.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    spacing = frequency[0]
    if spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ValueError("the response must be given at df, 2 df, 3 df, ...")
    points = int(round(1 / (spacing * step)))
    if points // 2 < frequency.size:
        raise ValueError("the time step is too coarse for the response's highest frequency")
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:frequency.size + 1] = response
    bins = np.arange(spectrum.size) * spacing
    corner = int(round(flat_below / spacing))
    if corner >= 1:
        low = bins[:corner] / bins[corner]
        spectrum[:corner] = abs(spectrum[corner]) * np.exp(1j * np.angle(spectrum[corner]) * low)
    pulse = np.fft.irfft(spectrum * pulse_spectrum(bins), points) / step
    count = int(round(length / step))
    return pulse[:count], pulse


def check_pulse_area(pulse, step, midband, width=UI, tolerance=AREA_TOLERANCE):
    area = float(np.sum(pulse) * step)
    expected = float(abs(midband)) * width
    if not abs(area - expected) <= tolerance * abs(expected):
        raise ValueError(f"the pulse's area {area:.4g} V s is not the midband H times the UI ({expected:.4g} V s)")
    return area / expected


# FITS
def tanh_fit(x, y, iterations=60):
    """Least-squares fit of y = swing tanh(gain (x - shift) / swing). Returns swing, gain, shift and the rms error."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    swing = 0.5 * (y.max() - y.min())
    if not swing > 0:
        raise ValueError("the transfer is flat")
    slope = np.gradient(y, x)
    centre = int(np.argmax(np.abs(slope)))
    parameters = np.array([swing, slope[centre], x[centre]])

    def residual(values):
        s, g, d = values
        return s * np.tanh(g * (x - d) / s) - y

    damping = 1e-3
    for _ in range(iterations):
        s, g, d = parameters
        argument = g * (x - d) / s
        tanh = np.tanh(argument)
        sech2 = 1 - tanh ** 2
        jacobian = np.column_stack([tanh - argument * sech2, (x - d) * sech2, -g * sech2])
        error = residual(parameters)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            trial = parameters - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            if trial[0] > 0 and np.sum(residual(trial) ** 2) <= np.sum(error ** 2):
                parameters, damping = trial, damping / 3
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12:
            break
    rms = float(np.sqrt(np.mean(residual(parameters) ** 2)))
    return float(parameters[0]), float(parameters[1]), float(parameters[2]), rms


def low_corner(frequency, magnitude, reference):
    """Lowest frequency where the magnitude rises through reference - 3 dB, interpolated in log frequency."""
    relative = 20 * np.log10(np.asarray(magnitude) / reference)
    above = relative >= -3.0
    if above[0] or not above.any():
        raise ValueError("the response does not rise through -3 dB inside the sweep")
    index = int(np.argmax(above))
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    r0, r1 = relative[index - 1], relative[index]
    return float(10 ** (f0 + (-3.0 - r0) * (f1 - f0) / (r1 - r0)))


def settled_edge(times, clock, level, start, end, period=PERIOD):
    """Last rising edge between start and end, modulo the period, and its change from the edge one period earlier."""
    edges = measure.crossings(times, clock, level, +1)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size == 0 or np.count_nonzero(edges < inside[-1]) == 0:
        raise ValueError(f"no rising edge with one before it between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    previous = edges[edges < inside[-1]][-1]
    return float(inside[-1] % period), float(inside[-1] - previous - period)


# BENCH PIECES
def driven(levels):
    lines = []
    for node, value in levels.items():
        lines.append(f"v_{node} {node}_drive 0 {value}")
        lines.append(f"r_{node} {node}_drive {node} 1k")
    return "\n".join(lines)


SUPPLY = """vsupply vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias
cw_vbn_tia vbn_tia 0 10f  $ 100 um met2
cw_vbn_la vbn_la 0 10f  $ 100 um met2
cw_vbn_loop vbn_loop 0 10f  $ 100 um met2
cw_vcm vcm 0 10f  $ 100 um met2 to four samplers"""

SAMPLER_LOADS = driven({"clock": 0, "cal": 0, "trim": 0}) + "\n" + "\n".join(
    f"xload{n} laoutp laoutn clock cal vcm trim trim trim trim trim trim q{n} qb{n} vdd 0 sampler" for n in range(4)) + """
cw_laoutp laoutp 0 20f  $ 200 um met2 to four samplers and the loop
cw_laoutn laoutn 0 20f  $ 200 um met2 to four samplers and the loop"""


# FRONT END
def frontend_deck(header, netlist, mean):
    points = int(round(AC_STOP / AC_STEP))
    return f"""* block_params front end
.include {header}
{netlist}

* SUPPLY AND BIAS
{SUPPLY}

* PHOTOCURRENT
ipd 0 iph dc {mean:.6e} ac 1

* FRONT END
xchannel iph pad channel
xpad pad core vdd 0 pad_esd
xpadd dummy_pad dummy vdd 0 pad_esd
xfilter vdd 0 vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop
{driven({"fast": 0, "hold": 0})}
cw_core core 0 2f  $ 20 um met3, pad to the TIA edge
cw_dummy dummy 0 2f  $ 20 um met3, dummy protection to the TIA edge
cw_tiap tiap 0 2f  $ 20 um met2, TIA edge to the LA
cw_tian tian 0 2f  $ 20 um met2, TIA edge to the LA
cw_ctlp ctlp 0 4f  $ 40 um met2, loop to the TIA edge
cw_ctln ctln 0 4f  $ 40 um met2, loop to the TIA edge
v_force ctlp_force 0 0
r_force ctlp_force ctlp 1T  $ open until the sink range is measured

* SAMPLER LOAD
* Clocks are held low, so each sampler shows its tracking input load.
{SAMPLER_LOADS}

.control
set num_threads=1
* Sparse, because KLU breaks .noise.
option sparse

* OPERATING POINT
op
let tia_cm = (v(tiap) + v(tian))/2
let supply_level = v(vdd)
echo "result tia_cm_v $&tia_cm"
set supply = "$&supply_level"

* PULSE GRID
ac lin {points} {AC_STEP:g} {AC_STOP:g}
let response_re = real(v(laoutp) - v(laoutn))
let response_im = imag(v(laoutp) - v(laoutn))
wrdata fe_grid.txt response_re response_im

* LOOP CORNER
ac dec 40 1k 100meg
let response_mag = mag(v(laoutp) - v(laoutn))
wrdata fe_loop.txt response_mag

* NOISE
noise v(laoutp,laoutn) ipd dec 20 1e5 2e9
let noise_total = onoise_total
echo "result noise_v $&noise_total"

* FAST ACQUIRE
alter v_fast dc = $supply
op
ac dec 40 1k 100meg
let response_mag = mag(v(laoutp) - v(laoutn))
wrdata fe_loop_fast.txt response_mag

* SINK RANGE
* Every operating point of this circuit takes gmin stepping, so a DC sweep is slow. The control is held
* where the loop saturates, and a bisection finds the photocurrent at which the LA output crosses zero.
alter ipd dc = {SINK_LIMIT:g}
op
let control_level = v(ctlp)
echo "result ctlp_max_v $&control_level"
set control = "$&control_level"
alter v_force dc = $control
alter r_force = 1m
op
let output = v(laoutp) - v(laoutn)
echo "result sink_high_v $&output"
alter ipd dc = 0
op
let output = v(laoutp) - v(laoutn)
echo "result sink_low_v $&output"
set low_output = "$&output"
set low = 0
set high = {SINK_LIMIT:g}
set step = 0
while $step lt {SINK_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter ipd dc = $middle
  op
  let output = (v(laoutp) - v(laoutn))*$low_output
  if output > 0
    set low = $middle
  else
    set high = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
let sink = ($low + $high)/2
echo "result sink_max_a $&sink"
.endc
.end
"""


def measure_frontend(folder, header, netlist, ipp):
    _, _, mean = stimulus.photocurrent_levels(ipp)
    text = run_deck(folder, "frontend", frontend_deck(header, netlist, mean))
    found = results(folder, text, ["tia_cm_v", "noise_v", "ctlp_max_v", "sink_low_v", "sink_high_v", "sink_max_a"], "frontend")

    frequency, (real, imaginary) = read_table(folder, "fe_grid.txt", 2, "frontend")
    response = real + 1j * imaginary
    if not np.allclose(frequency, AC_STEP * np.arange(1, frequency.size + 1), rtol=1e-6):
        raise failure(folder, "frontend", "the pulse grid is not uniform")
    midband = int(round(100e6 / AC_STEP)) - 1
    try:
        pulse, _ = pulse_from_response(frequency, response)
        area_ratio = check_pulse_area(pulse, PULSE_STEP, response[midband])
    except ValueError as error:
        raise failure(folder, "frontend", str(error)) from None

    values = {"pulse_v": pulse, "zt_ohm": float(abs(response[midband])), "noise_v": found["noise_v"]}
    corners = []
    for file_name in ("fe_loop.txt", "fe_loop_fast.txt"):
        sweep, (magnitude,) = read_table(folder, file_name, 1, "frontend")
        try:
            corners.append(low_corner(sweep, magnitude, magnitude[-1]))
        except ValueError as error:
            raise failure(folder, "frontend", f"{file_name}: {error}") from None
    values["loop_corner_hz"] = corners[0]
    values["loop_fast_ratio"] = corners[1] / corners[0]

    # The LA output must be driven to either side across the bisection's range, or the loop's limit lies
    # outside it.
    low, high = found["sink_low_v"], found["sink_high_v"]
    if low * high >= 0 or min(abs(low), abs(high)) < 0.05:
        raise failure(folder, "frontend", f"the sink's limit lies outside 0 to {SINK_LIMIT * 1e3:g} mA")
    values["sink_max_a"] = found["sink_max_a"]
    return values, {"tia_cm_v": found["tia_cm_v"], "ctlp_max_v": found["ctlp_max_v"], "pulse_area_ratio": area_ratio}


# LIMITING AMPLIFIER
def la_deck(header, netlist, common):
    return f"""* block_params LA transfer
.include {header}
{netlist}

* SUPPLY AND BIAS
{SUPPLY}

* INPUT
* Every operating point here takes gmin stepping, so a DC sweep is slow. A triangle of {LA_SPAN * 2e3:g} mV over
* {2 * LA_RAMP * 1e9:g} ns is quasi-static for the LA, and its lag is the same up and down.
vcommon common 0 {common:.6f}
vdiff diff 0 pwl(0 {-LA_SPAN} {LA_RAMP:g} {LA_SPAN} {2 * LA_RAMP:g} {-LA_SPAN})
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xla inp inn laoutp laoutn vbn_la vdd 0 la

* SAMPLER LOAD
{SAMPLER_LOADS}

.options klu

.control
set num_threads=1
save v(diff) v(laoutp) v(laoutn)
tran 0.1n {2 * LA_RAMP:g} 0 0.2n
let output = v(laoutp) - v(laoutn)
wrdata la_transfer.txt v(diff) output
.endc
.end
"""


def measure_la(folder, header, netlist, common):
    run_deck(folder, "la", la_deck(header, netlist, common))
    _, (x, y) = read_table(folder, "la_transfer.txt", 2, "la")
    try:
        swing, gain, shift, rms = tanh_fit(x, y)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise failure(folder, "la", str(error)) from None
    if not rms < 0.1 * swing:
        raise failure(folder, "la", f"the tanh fit misses by {rms * 1e3:.1f} mV rms")
    return {"swing_v": swing}, {"la_gain": gain, "la_shift_v": shift, "la_fit_rms_v": rms}


# SAMPLER
def trim_bits(code):
    """Six-bit two's complement, bit 5 first."""
    return [((code & 63) >> bit) & 1 for bit in range(5, -1, -1)]


# The search reaches well past the trim's +-50 mV, so a sampler that calibration cannot trim is still measured.
# Each search run steps at up to 40 ps, as in the sampler bench.
BISECTION = """set low = -0.16
set high = 0.16
set step = 0
while $step lt 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vid = $middle
  reset
  tran 10p 3.6n 0 40p
  meas tran ones avg v(q) from=1.55n to=3.55n
  meas tran zeros avg v(qb) from=1.55n to=3.55n
  if ones > zeros
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
let threshold = ($low + $high)/2"""


def sampler_deck(header, netlist):
    searches = []
    for name, code in (("threshold_0", 0), ("threshold_down", -8), ("threshold_up", 8)):
        bits = "\n".join(f"alterparam t{5 - n} = {bit}" for n, bit in enumerate(trim_bits(code)))
        searches.append(f"* TRIM {code}\n{bits}\n{BISECTION}\necho \"result {name} $&threshold\"\nset {name} = \"$&threshold\"")
    zero = "\n".join(f"alterparam t{bit} = 0" for bit in range(6))
    searches = "\n\n".join(searches)
    return f"""* block_params sampler
.include {header}
{netlist}
.param vid=0 swing=0
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0

* SUPPLY
vsupply vdd 0 {{vdd}}

* LIMITING AMPLIFIER OUTPUT
vbasep basep 0 {{vdd - 0.1 + vid/2}}
vstepp srcp basep pulse({{swing/2}} {{-swing/2}} 0.82n 40p 40p 0.96n 2n)
rsourcep srcp inp 200
vbasen basen 0 {{vdd - 0.1 - vid/2}}
vstepn srcn basen pulse({{-swing/2}} {{swing/2}} 0.82n 40p 40p 0.96n 2n)
rsourcen srcn inn 200
cw_inp inp 0 20f  $ 200 um met2, LA to four samplers and the loop
cw_inn inn 0 20f  $ 200 um met2, LA to four samplers and the loop

* COMMON-MODE REPLICA
vreplica vcmsrc 0 {{vdd - 0.1}}
rreplica vcmsrc vcm 2k
cw_vcm vcm 0 10f  $ 100 um met2 from the bias block

* CLOCK
vclock clksrc 0 pulse(0 {{vdd}} 0.3n 40p 40p 460p 1n)
rclock clksrc clk 100
cw_clk clk 0 5f  $ 50 um met2 from the clock buffer

* CONTROLS
vcal cal 0 0
{chr(10).join(f"vtrim{bit} trimsrc{bit} 0 {{t{bit}*vdd}}{chr(10)}rtrim{bit} trimsrc{bit} trim{bit} 1k" for bit in range(5, -1, -1))}

* SAMPLER
xdut inp inn clk cal vcm trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 sampler
xflop flopout q vdd 0 flop_input
cw_q q 0 3f  $ 30 um met1 to the deserialiser
cw_qb qb 0 1f  $ 10 um met1 stub

.subckt flop_input out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends

.control
set num_threads=1
* Control variables carry the search from run to run, because every run opens a new plot.

{searches}

* DECISION TIME AT 20 MV
* The input toggles 20 mV either side of the threshold, so q rises after the 2.3 ns edge and falls after 3.3 ns.
{zero}
alterparam vid = $threshold_0
alterparam swing = 0.04
reset
tran 1p 4.3n
let half = v(vdd)/2
let clocklow = v(clk) lt half
let qlow = v(q) lt half
let qhigh = v(q) gt half
let qblow = v(qb) lt half
let qbhigh = v(qb) gt half
meas tran clockrise integ clocklow from=2.3n to=2.6n
meas tran qrise integ qlow from=2.3n to=2.9n
meas tran qbfall integ qbhigh from=2.3n to=2.9n
meas tran clockrise3 integ clocklow from=3.3n to=3.6n
meas tran qfall integ qhigh from=3.3n to=3.9n
meas tran qbrise integ qblow from=3.3n to=3.9n
let first = (qrise + qbfall + abs(qrise - qbfall))/2 - clockrise
let second = (qfall + qbrise + abs(qfall - qbrise))/2 - clockrise3
let slowest = (first + second + abs(first - second))/2
let swing_end = v(q)[length(v(q)) - 1]
echo "result decide_s $&slowest"
echo "result q_end_v $&swing_end"
.endc
.end
"""


def measure_sampler(folder, header, netlist, vdd):
    text = run_deck(folder, "sampler", sampler_deck(header, netlist))
    found = results(folder, text, ["threshold_0", "threshold_down", "threshold_up", "decide_s", "q_end_v"], "sampler")
    for name in ("threshold_0", "threshold_down", "threshold_up"):
        if abs(found[name]) > 0.159:
            raise failure(folder, "sampler", f"{name} ran to the end of the +-160 mV search")
    # q must have toggled twice and ended low, or the integrals above measured no decision.
    if found["q_end_v"] > 0.2 * vdd or not 0 < found["decide_s"] < 0.6e-9:
        raise failure(folder, "sampler", "no decision at 20 mV")
    step = (found["threshold_down"] - found["threshold_up"]) / 16
    if not step > 0:
        raise failure(folder, "sampler", "a larger trim code did not lower the threshold")
    return {"sampler_offset_mv": -found["threshold_0"] * 1e3, "trim_step_mv": step * 1e3,
            "decide_ps": found["decide_s"] * 1e12}, {}


# INTERPOLATOR AND CLOCK BUFFER
def code_lines(code):
    """th[15:0], si and sq for a code, as rtl/pi_decode.sv decodes it."""
    quadrant, step = divmod(code, 16)
    weight = step if quadrant % 2 else 16 - step
    lines = {f"th{j}": int(j < weight) for j in range(16)}
    lines["si"] = int(quadrant in (0, 3))
    lines["sq"] = int(quadrant in (0, 1))
    return lines


def code_schedule():
    """Codes 1 to 63 and the wrap to 0, each with its start time, after code 0 from t = 0."""
    return [(code % 64, CLOCK_SETTLE + (code - 1) * CLOCK_DWELL) for code in range(1, 65)]


def code_drivers():
    schedule = code_schedule()
    lines = []
    for name in [f"th{j}" for j in range(16)] + ["si", "sq"]:
        level = code_lines(0)[name]
        points = [(0.0, level)]
        for code, start in schedule:
            new = code_lines(code)[name]
            if new != level:
                points += [(start, level), (start + CLOCK_EDGE, new)]
                level = new
        text = " ".join(f"{time:.5e} {value}" for time, value in points)
        lines.append(f"v_{name}_unit {name}_unit 0 pwl({text})")
        lines.append(f"e_{name} {name}_drive 0 {name}_unit 0 {{vdd}}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def clock_deck(header, netlist, vdd, temp):
    stop = CLOCK_SETTLE + 64 * CLOCK_DWELL
    thermometer = " ".join(f"th{j}" for j in range(15, -1, -1))
    short = f"tran 5p {CLOCK_SETTLE:.5e} 0 {CLOCK_STEP:g}"
    variants = [f"alterparam vdd = {vdd * 1.05:.6f}\nreset\n{short}\nwrdata clock_vdd_high.txt v(ck_i)",
                f"alterparam vdd = {vdd * 0.95:.6f}\nreset\n{short}\nwrdata clock_vdd_low.txt v(ck_i)",
                f"alterparam vdd = {vdd:.6f}"]
    for name, level in (("cold", -40), ("hot", 85)):
        if level != temp:
            variants.append(f"reset\noption temp = {level}\n{short}\nwrdata clock_{name}.txt v(ck_i)")
    variants = "\n".join(variants)
    return f"""* block_params interpolator and clock buffer
.include {header}
{netlist}

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
iref vdd iref 50u
xbias iref vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias

* QUADRATURE CLOCK
xclock ip in qp qn quad_clock
cw_ip ip 0 20f  $ 200 um met2
cw_in in 0 20f  $ 200 um met2
cw_qp qp 0 20f  $ 200 um met2
cw_qn qn 0 20f  $ 200 um met2

* CODE LINES
{code_drivers()}

* INTERPOLATOR AND BUFFER
xpi ip in qp qn {thermometer} si sq pio pin vbn_pi vdd 0 pi
cw_pio pio 0 5f  $ 50 um met2
cw_pin pin 0 5f  $ 50 um met2
xbuffer pio pin ck_i ck_ib vbn_ck vdd 0 clkbuf
xload ck_i ck_ib vdd 0 clock_load

.options klu

.control
set num_threads=1
save v(ck_i) v(ck_ib)
tran 5p {stop:.5e} 0 {CLOCK_STEP:g}
wrdata clock_steps.txt v(ck_i) v(ck_ib)

* SUPPLY AND TEMPERATURE
* The header holds the corner's supply as the parameter vdd and its temperature as .temp. alterparam and
* reset move the supply. A reset also restores the header's temperature, so option temp comes after it.
{variants}
.endc
.end
"""


def measure_clock(folder, header, netlist, vdd, temp):
    run_deck(folder, "clock", clock_deck(header, netlist, vdd, temp))
    times, (ck_i, ck_ib) = read_table(folder, "clock_steps.txt", 2, "clock")
    table_i, table_ib, drift = [None] * 64, [None] * 64, []
    try:
        for code, start in code_schedule():
            end = start + CLOCK_DWELL - CLOCK_EDGE
            table_i[code], change = settled_edge(times, ck_i, vdd / 2, start + CLOCK_SETTLED, end)
            table_ib[code], _ = settled_edge(times, ck_ib, vdd / 2, start + CLOCK_SETTLED, end)
            drift.append(change)
        reference, _ = settled_edge(times, ck_i, vdd / 2, CLOCK_SETTLE - 3 * PERIOD, CLOCK_SETTLE)
    except ValueError as error:
        raise failure(folder, "clock", str(error)) from None

    def shift(file_name, level):
        times, (clock,) = read_table(folder, file_name, 1, "clock")
        try:
            edge, _ = settled_edge(times, clock, level / 2, CLOCK_SETTLE - 3 * PERIOD, CLOCK_SETTLE)
        except ValueError as error:
            raise failure(folder, "clock", f"{file_name}: {error}") from None
        return ((edge - reference + PERIOD / 2) % PERIOD - PERIOD / 2) * 1e12

    per_volt = (shift("clock_vdd_high.txt", vdd * 1.05) - shift("clock_vdd_low.txt", vdd * 0.95)) / (0.1 * vdd)
    delays = [0.0 if temp == -40 else shift("clock_cold.txt", vdd), 0.0, 0.0 if temp == 85 else shift("clock_hot.txt", vdd)]
    values = {"ck_i_ps": np.array(table_i) * 1e12, "ck_ib_ps": np.array(table_ib) * 1e12,
              "clock_delay_vdd_ps_per_v": per_volt, "clock_delay_temp_ps": np.array(delays)}
    return values, {"clock_settling_ps": float(np.max(np.abs(drift)) * 1e12)}


# DESERIALISER
def deser_deck(header, netlist):
    clocks = []
    for name, start in (("ck_i", 1.00), ("ck_q", 1.25), ("ck_ib", 1.50), ("ck_qb", 1.75)):
        clocks.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {{{start:.2f}n-20p}} 40p 40p 460p 1n)")
        clocks.append(f"r{name} {name}_source {name} 200")
        clocks.append(f"cw_{name} {name} 0 15f  $ 150 um met2 from the clock buffer")
    words = " ".join(f"rxd{n}" for n in range(7, -1, -1)) + " " + " ".join(f"rxe{n}" for n in range(7, -1, -1))
    loads = "\n".join(f"cw_{name} {name} 0 22f  $ 200 um met2 and a flop input" for name in words.split())
    return f"""* block_params deserialiser clock
.include {header}
{netlist}

* SUPPLY AND CLOCKS
vsupply vdd 0 {{vdd}}
{chr(10).join(clocks)}

* SAMPLER OUTPUTS
{driven({"d0": 0, "d1": 0, "e0": 0, "e1": 0})}

* RESET
vrstb rstb_source 0 pwl(0 0 2n 0 2.04n {{vdd}})
rrstb rstb_source rstb 1k

* DESERIALISER
xdut d0 d1 e0 e1 ck_i ck_ib ck_q ck_qb rstb {words} clk_div clk_word vdd 0 deser
{loads}
cw_clk_div clk_div 0 35f  $ 300 um met2 and the logic clock input
cw_clk_word clk_word 0 35f  $ 300 um met2 and the logic clock input

.options klu

.control
set num_threads=1
save v(ck_q) v(xdut.half) v(xdut.quarter) v(xdut.word_load) v(clk_div)
tran 10p 22n 0 10p
wrdata deser_clocks.txt v(ck_q) v(xdut.half) v(xdut.quarter) v(xdut.word_load) v(clk_div)
.endc
.end
"""


def loading_edges(times, chain, level, start):
    """For each clk_div rising edge after start, the ck_q edge that loaded its word, followed back along the chain."""
    rises = [measure.crossings(times, wave, level, +1) for wave in chain]
    delays = []
    for edge in rises[-1][rises[-1] > start]:
        moment = edge
        for earlier in reversed(rises[:-1]):
            before = earlier[earlier < moment]
            if before.size == 0:
                raise ValueError(f"no earlier edge behind clk_div at {edge * 1e9:.2f} ns")
            moment = before[-1]
        delays.append(edge - moment)
    return np.array(delays)


def measure_deser(folder, header, netlist, vdd):
    run_deck(folder, "deser", deser_deck(header, netlist))
    times, chain = read_table(folder, "deser_clocks.txt", 5, "deser")
    try:
        delays = loading_edges(times, chain, vdd / 2, 7e-9)
    except ValueError as error:
        raise failure(folder, "deser", str(error)) from None
    if delays.size < 3 or np.ptp(delays) > 5e-12:
        raise failure(folder, "deser", f"{delays.size} words with delays {np.round(delays * 1e12, 1)} ps")
    return {"clk_div_delay_ps": float(np.mean(delays) * 1e12)}, {}


# ALL BLOCKS
def block_header(folder, header):
    """The corner's header without a photocurrent parameter of the bench's.

    The decks take the photocurrent from the script, so the runs at another photocurrent share every deck that
    does not depend on it.
    """
    lines = Path(header).read_text().splitlines()
    path = Path(folder) / "header.spice"
    path.write_text("".join(f"{line}\n" for line in lines if not re.match(r"(?i)\s*\.param\s+ipp\s*=", line)))
    return str(path)


def measure_all(folder, header, netlist, vdd, temp, ipp):
    """Every parameter of the model's file at one corner. Raises MeasurementError when any deck fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {"corner": corner_index(header), "vdd_v": vdd, "temp_c": temp, "pulse_step_ps": PULSE_STEP * 1e12, "ipp_a": ipp}
    header = block_header(folder, header)
    found, checks = measure_frontend(folder, header, netlist, ipp)
    values |= found
    for part in (measure_la(folder, header, netlist, checks["tia_cm_v"]), measure_sampler(folder, header, netlist, vdd),
                 measure_clock(folder, header, netlist, vdd, temp), measure_deser(folder, header, netlist, vdd)):
        values |= part[0]
        checks |= part[1]
    check_values(values)
    CHECKS.update(checks)
    return values


def check_values(values):
    for name in SCALARS:
        if name not in values or not np.isscalar(values[name]) or not math.isfinite(float(values[name])):
            raise MeasurementError(f"block_params: {name} is missing or not finite")
    for name, length in ARRAYS.items():
        array = np.asarray(values.get(name, []), dtype=float)
        if array.ndim != 1 or array.size == 0 or (length and array.size != length) or not np.all(np.isfinite(array)):
            raise MeasurementError(f"block_params: {name} is missing, of the wrong length or not finite")
    if unknown := set(values) - set(SCALARS) - set(ARRAYS):
        raise MeasurementError(f"block_params: unknown parameters {sorted(unknown)}")


# PARAMETER FILE
def write_params(path, values):
    check_values(values)
    lines = ["# Generated by tools/block_params.py from the block benches; do not edit."]
    lines += [f"{name} 0 {float(values[name]):.9g}" for name in SCALARS]
    for name in ARRAYS:
        lines += [f"{name} {index} {value:.9g}" for index, value in enumerate(np.asarray(values[name], dtype=float))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file back as a dict of scalars and arrays, strict about its lines."""
    scalars, arrays = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or not words[1].isdigit():
            raise ValueError(f"{path}:{number}: not 'name index value'")
        name, index, value = words[0], int(words[1]), float(words[2])
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in ARRAYS and index not in arrays.setdefault(name, {}):
            arrays[name][index] = value
        elif name in SCALARS and index == 0 and name not in scalars:
            scalars[name] = value
        else:
            raise ValueError(f"{path}:{number}: unknown or repeated parameter {name} {index}")
    for name, entries in arrays.items():
        if sorted(entries) != list(range(len(entries))):
            raise ValueError(f"{path}: {name} has gaps in its indices")
        scalars[name] = np.array([entries[index] for index in range(len(entries))])
    check_values(scalars)
    return scalars


def main(argv=None):
    parser = argparse.ArgumentParser(description="block measurements at one corner, written as the model's parameter file")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    folder, header, netlist, vdd, temp, ipp = corner_setup()
    try:
        values = measure_all(folder, header, netlist, vdd, temp, ipp)
    except MeasurementError as error:
        raise SystemExit(str(error)) from None
    write_params(args.out, values)
    for name in SCALARS:
        print(f"{name} = {float(values[name]):.6g}")
    for name, value in CHECKS.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
