#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/blocks"
SAMPLER_TIME = ROOT / "benches/sampler_time.sp"
sys.path.insert(0, str(ROOT / "tools"))
import corner  # noqa: E402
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
SINK_LIMIT = 30e-3

# NOISE BAND
# The output noise is integrated up to where its density has fallen this far below its peak above FLAT_BELOW.
NOISE_DROP_DB = 20.0

# DECISION TIME
DECIDE_LEVELS = {"20mv": 20.0, "5mv": 5.0, "2mv": 2.0, "1mv": 1.0, "0p5mv": 0.5, "0p2mv": 0.2}

# CLOCK STEPS
# The edge at code 0 moves by less than 0.2 ps between 10 and 20 ns after the start, with the lane's clock load.
# Against a 10 ps step ceiling, 20 ps moves every code by 1.4 ps together and no step by more than 0.6 ps.
CLOCK_SETTLE = 10.37e-9
CLOCK_DWELL = 3e-9
CLOCK_SETTLED = 1e-9
CLOCK_EDGE = 50e-12

# PARAMETER FILE
SCALARS = ["corner", "vdd_v", "temp_c", "pulse_step_ps", "zt_ohm", "swing_v", "noise_v", "noise_band_hz", "loop_corner_hz",
           "loop_fast_ratio", "sink_max_a", "fe_supply_a_per_v", "sampler_offset_mv", "trim_step_mv", "regen_tau_ps",
           "clock_delay_vdd_ps_per_v", "clk_div_delay_ps", "ipp_a"]
ARRAYS = {"pulse_v": None, "ck_i_ps": 64, "ck_ib_ps": 64, "clock_delay_temp_ps": 3, "decide_mv": 6, "decide_ps": 6}

CPU_SECONDS = {}
CHECKS = {}


class MeasurementError(RuntimeError):
    pass


# SETUP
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
    """Run one deck in the folder, one thread, and return its log. Fails on an error line or a missing data file."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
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
    missing = [file_name for file_name in re.findall(r"(?m)^\s*wrdata\s+(\S+)", deck) if not (folder / file_name).is_file()]
    if missing:
        raise MeasurementError(f"block_params: deck {path} wrote no {', '.join(missing)}; see {log}")
    return text


def failure(folder, deck, reason):
    folder = Path(folder)
    return MeasurementError(f"block_params: deck {folder / deck}.sp: {reason}; see {folder / deck}.log")


def figures(folder, text, names, deck):
    """Figures that a deck printed as `name = number`, each of the names once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        if name not in names:
            continue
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


# DECKS
# A deck's own models, cells, supply and temperature give way to the corner's header and netlist.
OWN_LINES = re.compile(r"(?i)^\s*(\.lib\s|\.temp\s|\.include\s+[\"']?(spice|benches/lib)/|\.param\s+vdd\s*=)")


def fill_deck(path, header, netlist, params=None):
    """A deck file as a block run at the corner, with the script's values for the parameters that it names.

    Other files that the deck includes by a path from the project's root are included by absolute path, because
    the deck runs in its run folder.
    """
    lines = Path(path).read_text().splitlines()
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        if OWN_LINES.match(line):
            continue
        value = re.match(r"(?i)\s*\.param\s+(\w+)\s*=\s*\S+\s*$", line)
        include = re.match(r"(?i)(\s*\.include\s+)[\"']?([^\s\"']+)[\"']?\s*$", line)
        if value and value[1] in params:
            line = f".param {value[1]}={params.pop(value[1])}"
        elif include and not Path(include[2]).is_absolute():
            line = f"{include[1]}{ROOT / include[2]}"
        body.append(line)
    if params:
        raise MeasurementError(f"block_params: {path} has no .param line for {', '.join(sorted(params))}")
    return "\n".join([lines[0], f".include {header}", netlist, *body]) + "\n"


# FRONT END
def noise_integral(frequency, density):
    """rms of a density (per root hertz) over its sweep, each interval integrated as a power law, as ngspice does."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = f1 / f0
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = math.log(p1 / p0) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * math.log(ratio)
        else:
            total += p0 * f0 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


def noise_band(frequency, density, drop_db=NOISE_DROP_DB, above=FLAT_BELOW):
    """Output noise up to where the density has fallen drop_db below its peak, and that frequency.

    The peak is the highest density at or above the frequency given as above. Below it the density holds the
    offset loop's peaking and the devices' flicker noise, whose peak would end the band near the plateau.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(density)) or not np.all(density >= 0):
        raise ValueError("the noise density is empty or not finite")
    if not frequency[-1] > above:
        raise ValueError(f"the noise sweep ends below {above:.3g} Hz")
    peak = int(np.argmax(np.where(frequency >= above, density, -1.0)))
    limit = density[peak] * 10 ** (-drop_db / 20)
    below = np.nonzero(density[peak:] <= limit)[0]
    if below.size == 0:
        raise ValueError(f"the noise density stays within {drop_db:g} dB of its peak up to {frequency[-1]:.3g} Hz")
    index = peak + int(below[0])
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    d0, d1 = np.log(density[index - 1]), np.log(max(density[index], 1e-30))
    band = float(np.exp(f0 + (np.log(limit) - d0) * (f1 - f0) / (d1 - d0)))
    inside = np.append(frequency[:index], band)
    return noise_integral(inside, np.append(density[:index], limit)), band


# SUPPLY REJECTION
# A low-end phase within QUADRATURE_DEG of 90 degrees from the photocurrent's leaves the current without a sign.
SUPPLY_LOW = 1e6
SUPPLY_HIGH = 500e6
QUADRATURE_DEG = 30.0


def supply_current(frequency, supply, signal, zt, low=SUPPLY_LOW, high=SUPPLY_HIGH):
    """Input-referred current per volt of supply from the LA output's responses to the supply and the photocurrent.

    The magnitude is the worst of |supply| / zt from low to high, and its sign is that of the supply response
    against the photocurrent's at the sweep's lowest frequency. Returns it with the worst frequency and that phase
    in degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    supply = np.asarray(supply, dtype=complex)
    signal = np.asarray(signal, dtype=complex)
    if frequency.size < 2 or supply.shape != frequency.shape or signal.shape != frequency.shape:
        raise ValueError("the supply and signal sweeps do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(supply)) and np.all(np.isfinite(signal))):
        raise ValueError("the supply sweep is not finite")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"the supply sweep does not reach from {low:.3g} to {high:.3g} Hz")
    if not zt > 0 or not abs(signal[0]) > 0:
        raise ValueError("no transimpedance to refer the supply response to")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    magnitude = np.where(inside, np.abs(supply) / zt, -1.0)
    worst = int(np.argmax(magnitude))
    phase = float(np.degrees(np.angle(supply[0] / signal[0])))
    if abs(abs(phase) - 90.0) < QUADRATURE_DEG:
        raise ValueError(f"the supply response at {frequency[0]:.3g} Hz lies {phase:.0f} degrees from the signal's")
    sign = 1.0 if abs(phase) < 90.0 else -1.0
    return sign * float(magnitude[worst]), float(frequency[worst]), phase


def measure_supply(folder, zt):
    """fe_supply_a_per_v and its checks from the front-end deck's supply and signal sweeps."""
    frequency, (real, imaginary) = read_table(folder, "fe_supply.txt", 2, "frontend")
    sweep, (signal_real, signal_imaginary) = read_table(folder, "fe_supply_signal.txt", 2, "frontend")
    if sweep.shape != frequency.shape or not np.allclose(sweep, frequency, rtol=1e-9):
        raise failure(folder, "frontend", "the supply and signal sweeps differ")
    try:
        per_volt, worst_hz, phase = supply_current(frequency, real + 1j * imaginary,
                                                   signal_real + 1j * signal_imaginary, zt)
    except ValueError as error:
        raise failure(folder, "frontend", f"fe_supply.txt: {error}") from None
    return {"fe_supply_a_per_v": per_volt}, {"fe_supply_worst_hz": worst_hz, "fe_supply_phase_deg": phase}


def measure_frontend(folder, header, netlist, ipp):
    _, _, mean = stimulus.photocurrent_levels(ipp)
    text = run_deck(folder, "frontend", fill_deck(DECKS / "frontend.sp", header, netlist, {"ipd_mean": f"{mean:.6e}"}))
    found = figures(folder, text, ["tia_cm_v", "noise_30ghz_v", "ctlp_max_v", "sink_low_v", "sink_high_v", "sink_max_a"], "frontend")

    frequency, (real, imaginary) = read_table(folder, "fe_grid.txt", 2, "frontend")
    response = real + 1j * imaginary
    if not np.allclose(frequency, AC_STEP * np.arange(1, frequency.size + 1), rtol=1e-6) or frequency[-1] < 0.999 * AC_STOP:
        raise failure(folder, "frontend", "the pulse grid is not uniform up to its end")
    midband = int(round(100e6 / AC_STEP)) - 1
    try:
        pulse, _ = pulse_from_response(frequency, response)
        area_ratio = check_pulse_area(pulse, PULSE_STEP, response[midband])
    except ValueError as error:
        raise failure(folder, "frontend", str(error)) from None

    spectrum, (density,) = read_table(folder, "fe_noise.txt", 1, "frontend")
    try:
        noise, band = noise_band(spectrum, density)
    except ValueError as error:
        raise failure(folder, "frontend", f"fe_noise.txt: {error}") from None
    values = {"pulse_v": pulse, "zt_ohm": float(abs(response[midband])), "noise_v": noise, "noise_band_hz": band}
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
    supply, supply_checks = measure_supply(folder, values["zt_ohm"])
    values |= supply
    below = spectrum <= 2e9 * (1 + 1e-9)
    return values, {"tia_cm_v": found["tia_cm_v"], "ctlp_max_v": found["ctlp_max_v"], "pulse_area_ratio": area_ratio,
                    "noise_2ghz_v": noise_integral(spectrum[below], density[below]), "noise_30ghz_v": found["noise_30ghz_v"],
                    **supply_checks}


# LIMITING AMPLIFIER
def measure_la(folder, header, netlist, common):
    run_deck(folder, "la", fill_deck(DECKS / "la.sp", header, netlist, {"tia_cm": f"{common:.6f}"}))
    _, (x, y) = read_table(folder, "la_transfer.txt", 2, "la")
    try:
        swing, gain, shift, rms = tanh_fit(x, y)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise failure(folder, "la", str(error)) from None
    if not rms < 0.1 * swing:
        raise failure(folder, "la", f"the tanh fit misses by {rms * 1e3:.1f} mV rms")
    return {"swing_v": swing}, {"la_gain": gain, "la_shift_v": shift, "la_fit_rms_v": rms}


# SAMPLER
def measure_sampler(folder, header, netlist):
    text = run_deck(folder, "sampler", fill_deck(DECKS / "sampler.sp", header, netlist))
    found = figures(folder, text, ["threshold_0_v", "threshold_down_v", "threshold_up_v"], "sampler")
    for name, value in found.items():
        if abs(value) > 0.159:
            raise failure(folder, "sampler", f"{name} ran to the end of the +-160 mV search")
    step = (found["threshold_down_v"] - found["threshold_up_v"]) / 16
    if not step > 0:
        raise failure(folder, "sampler", "a larger trim code did not lower the threshold")
    return {"sampler_offset_mv": -found["threshold_0_v"] * 1e3, "trim_step_mv": step * 1e3}, {}


def measure_sampler_time(folder, header, netlist):
    """Decision time against input level and the regeneration time constant, from the sampler's timing deck."""
    if not SAMPLER_TIME.is_file():
        raise MeasurementError(f"block_params: {SAMPLER_TIME} is missing")
    names = [f"decide_{level}_ps" for level in DECIDE_LEVELS] + ["regen_tau_ps"]
    text = run_deck(folder, "sampler_time", fill_deck(SAMPLER_TIME, header, netlist))
    found = figures(folder, text, names, "sampler_time")
    if not all(value > 0 for value in found.values()):
        raise failure(folder, "sampler_time", "a decision time or the time constant is not positive")
    return {"decide_mv": np.array(list(DECIDE_LEVELS.values())),
            "decide_ps": np.array([found[f"decide_{level}_ps"] for level in DECIDE_LEVELS]),
            "regen_tau_ps": found["regen_tau_ps"]}, {}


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


def measure_clock(folder, header, netlist, vdd, temp):
    run_deck(folder, "clock", fill_deck(DECKS / "clock.sp", header, netlist))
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
    run_deck(folder, "deser", fill_deck(DECKS / "deser.sp", header, netlist))
    times, chain = read_table(folder, "deser_clocks.txt", 5, "deser")
    try:
        delays = loading_edges(times, chain, vdd / 2, 7e-9)
    except ValueError as error:
        raise failure(folder, "deser", str(error)) from None
    if delays.size < 3 or np.ptp(delays) > 5e-12:
        raise failure(folder, "deser", f"{delays.size} words with delays {np.round(delays * 1e12, 1)} ps")
    return {"clk_div_delay_ps": float(np.mean(delays) * 1e12)}, {}


# ALL BLOCKS
def measure_all(folder, header, netlist, vdd, temp, ipp):
    """Every parameter of the model's file at one corner. Raises MeasurementError when any deck fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {"corner": corner_index(header), "vdd_v": vdd, "temp_c": temp, "pulse_step_ps": PULSE_STEP * 1e12, "ipp_a": ipp}
    found, checks = measure_frontend(folder, header, netlist, ipp)
    values |= found
    for part in (measure_la(folder, header, netlist, checks["tia_cm_v"]), measure_sampler(folder, header, netlist),
                 measure_sampler_time(folder, header, netlist), measure_clock(folder, header, netlist, vdd, temp),
                 measure_deser(folder, header, netlist, vdd)):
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
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--folder", help="folder for the block runs, instead of the corner's own")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--codes", help="write the clock deck's code drivers to this file, and measure nothing")
    args = parser.parse_args(argv)
    if args.codes:
        Path(args.codes).write_text(f"* Generated by tools/block_params.py --codes; do not edit.\n{code_drivers()}\n")
        return 0
    if not args.out:
        parser.error("--out is needed")

    os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build/params"))
    folder, header, netlist, vdd, ipp = corner.corner_setup([name for name in args.standin.split(",") if name])
    if args.folder:
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner.write_start_up(folder)
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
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
