"""Supply and ground interference at the LA output, from the lane's pin waveforms and its own .ac of each pin."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import numeric_table  # noqa: E402

PINS = ("vdd_fe", "vss_fe", "vdd_ck", "vss_ck", "vdd_dig", "vss_dig")


def read_complex(path, count):
    """An ngspice wrdata file of complex vectors as (frequency, [vector, ...]), each column set being x, re, im."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not rows or any(len(row) != 3 * count for row in rows):
        raise ValueError(f"{path} does not hold {count} complex vectors a row")
    table = numeric_table(rows, path)
    frequency = table[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} has no rising frequency column")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def pin_transfers(output, nodes):
    """LA output per volt on each pin's node, with every other pin's node held, at each frequency.

    output[case] is the LA output and nodes[case][pin] each pin's node voltage when the current source on
    the case's pin alone is driven. The pins move each other on the die, so the transfers come from solving
    the cases together: output = sum over pins of transfer[pin] * node[pin], for every case.
    """
    output = np.asarray(output, complex)
    nodes = np.asarray(nodes, complex)
    cases, points = output.shape
    if nodes.shape != (cases, cases, points):
        raise ValueError(f"{cases} cases need {cases} node voltages each, not {nodes.shape[1:]}")
    transfers = np.empty((cases, points), complex)
    for k in range(points):
        matrix = nodes[:, :, k]
        if np.linalg.cond(matrix) > 1e9:
            raise ValueError("the pins' node voltages do not separate the cases")
        transfers[:, k] = np.linalg.solve(matrix, output[:, k])
    return transfers


def on_grid(frequency, transfer, grid):
    """A transfer moved onto an FFT grid, log-interpolated in magnitude and phase, and zero outside the sweep."""
    log_f = np.log(frequency)
    inside = (grid >= frequency[0]) & (grid <= frequency[-1])
    at = np.log(np.where(inside, grid, frequency[0]))
    magnitude = np.interp(at, log_f, np.abs(transfer))
    phase = np.interp(at, log_f, np.unwrap(np.angle(transfer)))
    return np.where(inside, magnitude * np.exp(1j * phase), 0.0)


def response(time, waveform, frequency, transfer, start, stop, step):
    """The transfer's response to a waveform over a window on a grid, the window taken as one period of it."""
    time, waveform = np.asarray(time, float), np.asarray(waveform, float)
    if time.shape != waveform.shape or not np.all(np.isfinite(waveform)):
        raise ValueError("a pin waveform is garbled")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} is outside the waveform")
    grid_t = np.arange(start, stop, step)
    values = np.interp(grid_t, time, waveform)
    spectrum = np.fft.rfft(values - values.mean())
    grid_f = np.fft.rfftfreq(grid_t.size, step)
    return grid_t, np.fft.irfft(spectrum * on_grid(frequency, transfer, grid_f), grid_t.size)


def interference(time, waveforms, frequency, transfers, start, stop, step=10e-12):
    """LA output from every pin's movement together on a grid over the window, and each pin's own peak, in volts."""
    total = 0.0
    peaks = {}
    for pin, transfer in zip(PINS, transfers):
        if pin not in waveforms:
            raise ValueError(f"no waveform of pin {pin}")
        grid_t, part = response(time, waveforms[pin], frequency, transfer, start, stop, step)
        peaks[pin] = float(np.abs(part).max())
        total = total + part
    return grid_t, total, peaks


def peak_at(grid_t, total, instants):
    """Largest magnitude of the interference at the sampling instants inside the window."""
    instants = np.asarray(instants, float)
    inside = instants[(instants >= grid_t[0]) & (instants <= grid_t[-1])]
    if inside.size == 0:
        raise ValueError("no sampling instant inside the window")
    return float(np.abs(np.interp(inside, grid_t, total)).max())
