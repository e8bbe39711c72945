import math

import numpy as np


# INPUT CHECKS
def _number(name, value, positive=False):
    if isinstance(value, bool) or isinstance(value, str):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _vector(name, values, minimum=1):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{name} is missing or not a sequence")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v, minimum=2):
    t = _vector("t", t, minimum)
    v = _vector("v", v, minimum)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError("t must not decrease")

    # ngspice prints the tiny steps at a breakpoint with equal times, so keep the last of each.
    keep = np.concatenate((step > 0, [True]))
    if np.count_nonzero(keep) < minimum:
        raise ValueError(f"t needs at least {minimum} distinct times")
    return t[keep], v[keep]


def _bits(name, values):
    array = _vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _wrap(step, period):
    """Wrap into (-period/2, period/2]."""
    return period / 2 - np.mod(period / 2 - step, period)


def _phases(phases_ps, period_ps):
    phases = _vector("phases_ps", phases_ps)
    if phases.size != 64:
        raise ValueError(f"expected 64 phases, one per code, got {phases.size}")
    return phases, _number("period_ps", period_ps, positive=True)


# BIT COMPARISON
def compare_bits(received, sent):
    """Best cyclic alignment of one pattern period against the received bits.

    Returns (errors, bits, offset), where sent[offset] lines up with received[0].
    """
    received = _bits("received", received)
    sent = _bits("sent", sent)
    period = sent.size
    index = np.arange(received.size)
    best = None
    for offset in range(period):
        errors = int(np.count_nonzero(received != sent[(index + offset) % period]))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best[0], int(received.size), best[1]


# CROSSINGS AND EYE
def crossings(t, v, level=0.0, direction=0):
    """Times where v passes level, by linear interpolation (+1 rising, -1 falling, 0 both)."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    if direction not in (-1, 0, 1) or isinstance(direction, bool):
        raise ValueError(f"direction must be -1, 0 or 1, got {direction!r}")
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == 1:
        change = change[above[change + 1]]
    elif direction == -1:
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def eye_width_ui(t, v, ui, start):
    """Horizontal opening at v = 0: one UI less the spread of crossing phases."""
    ui = _number("ui", ui, positive=True)
    start = _number("start", start)
    times = crossings(t, v, 0.0)
    times = times[times >= start]
    if times.size < 4:
        raise ValueError(f"only {times.size} crossings after {start}, need 4")
    angle = 2 * np.pi * np.mod(times, ui) / ui
    centre = np.angle(np.mean(np.exp(1j * angle)))
    deviation = _wrap(angle - centre, 2 * np.pi)
    spread = (deviation.max() - deviation.min()) / (2 * np.pi)
    return float(1.0 - spread)


def eye_height(t, v, ui, start, phase, bits=None):
    """Inner eye height at start + phase + n*ui: lowest one less highest zero."""
    t, v = _waveform(t, v)
    ui = _number("ui", ui, positive=True)
    first = _number("start", start) + _number("phase", phase)
    if bits is None:
        count = int(np.floor((t[-1] - first) / ui + 1e-9)) + 1
    else:
        bits = _bits("bits", bits)
        count = bits.size
    instants = first + ui * np.arange(max(count, 0))
    if count < 2 or instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("sampling instants fall outside the waveform")
    samples = np.interp(instants, t, v)
    ones = samples[bits == 1] if bits is not None else samples[samples > 0]
    zeros = samples[bits == 0] if bits is not None else samples[samples <= 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the samples hold no ones or no zeros")
    return float(ones.min() - zeros.max())


# CLOCK PHASE
def phase_ps(t, clock, reference_t, period, level=None):
    """Circular mean of the rising-edge phases after reference_t, in ps within one period."""
    t, clock = _waveform(t, clock)
    reference_t = _number("reference_t", reference_t)
    period = _number("period", period, positive=True)
    if level is None:
        level = 0.5 * (clock.min() + clock.max())
    edges = crossings(t, clock, level, 1)
    edges = edges[edges >= reference_t]
    if edges.size == 0:
        raise ValueError(f"no rising edge after {reference_t}")
    angle = 2 * np.pi * (edges - reference_t) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * period * 1e12)


def inl_ps(phases_ps, period_ps):
    """Largest deviation of the 64 code phases from the ideal line with its best offset."""
    phases, period = _phases(phases_ps, period_ps)
    unwrapped = phases[0] + np.concatenate(([0.0], np.cumsum(_wrap(np.diff(phases), period))))
    deviation = unwrapped - np.arange(64) * period / 64
    deviation -= deviation.mean()
    return float(np.abs(deviation).max())


def backward_steps(phases_ps, period_ps):
    """Code steps, 63 to 0 included, whose wrapped phase step is negative."""
    phases, period = _phases(phases_ps, period_ps)
    steps = _wrap(np.roll(phases, -1) - phases, period)
    return int(np.count_nonzero(steps < 0))


def codes_per_period(phases_ps, period_ps):
    """64 periods over the sum of the 64 wrapped steps."""
    phases, period = _phases(phases_ps, period_ps)
    total = float(np.sum(_wrap(np.roll(phases, -1) - phases, period)))
    if abs(total) < 1e-6 * period:
        raise ValueError("the phases make no net turn")
    return 64 * period / total


# PULSES AND ENERGY
def min_pulse(t, v, threshold):
    """Shortest time between successive crossings of threshold."""
    times = crossings(t, v, threshold)
    if times.size < 2:
        raise ValueError(f"only {times.size} crossings of {threshold}, need 2")
    return float(np.diff(times).min())


def energy_pj(t, current, vdd, bit_rate, start, stop):
    """Mean supply current over the window, times vdd, over the bit rate, in pJ."""
    t, current = _waveform(t, current)
    vdd = _number("vdd", vdd, positive=True)
    bit_rate = _number("bit_rate", bit_rate, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} is not inside {t[0]} to {t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)
    if mean < 0:
        raise ValueError("mean current is negative; pass the current drawn from the supply")
    return float(mean * vdd / bit_rate * 1e12)


# NGSPICE DATA
def numeric_table(rows, path):
    """Rows of text fields as a float array, failing on a field that is not a finite number."""
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")
    return table


def read_wrdata(path):
    """Read an ngspice wrdata file as (x, [y1, y2, ...])."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path} does not hold whole x, y column pairs")
    table = numeric_table(rows, path)
    return table[:, 0], [table[:, k] for k in range(1, width, 2)]
