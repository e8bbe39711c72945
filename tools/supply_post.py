import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
from spice_run import operating_point_converged  # noqa: E402

AC_CASES = ("vdd_fe", "vss_fe", "vdd_ck", "vss_ck", "vdd_dig", "vss_dig", "package")
LOWEST_HZ = 1e6
HIGHEST_HZ = 2e9
STEP = 10e-12
TONE_SHARE = 0.25  # a line of the disturbance counts as a tone above this share of the largest


def worst(frequency, values):
    """Largest value from LOWEST_HZ to HIGHEST_HZ and its frequency."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    band = (frequency >= LOWEST_HZ * (1 - 1e-9)) & (frequency <= HIGHEST_HZ * (1 + 1e-9))
    if not band.any():
        raise ValueError("no point between 1 MHz and 2 GHz")
    index = np.flatnonzero(band)[np.argmax(values[band])]
    return float(values[index]), float(frequency[index])


def ac_rejection(zt_frequency, zt, frequency, response):
    """Input-referred current per volt in uA/V at each .ac point."""
    if len(zt_frequency) != len(frequency) or not np.allclose(zt_frequency, frequency, rtol=1e-9):
        raise ValueError("the .ac sweeps do not share their frequencies")
    if np.any(np.asarray(zt) <= 0):
        raise ValueError("the transimpedance is not positive")
    return np.asarray(response) / np.asarray(zt) * 1e6


def uniform(time, values, start, stop, step=STEP):
    """Samples on a uniform grid over [start, stop), a whole number of steps."""
    if time[0] > start + step or time[-1] < stop - step:
        raise ValueError(f"the transient does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def tones(disturbance, step=STEP):
    """Frequencies of the disturbance's lines, each holding whole periods of the window."""
    spectrum = np.abs(np.fft.rfft(disturbance - disturbance.mean()))
    spectrum[0] = 0
    if spectrum.max() <= 0:
        raise ValueError("the disturbance holds no tone")
    lines = np.flatnonzero(spectrum > TONE_SHARE * spectrum.max())
    return lines / (len(disturbance) * step)


def amplitudes(grid, values, frequencies):
    """Amplitude at each frequency by a least-squares lock-in with an offset and a drift removed."""
    phase = 2 * np.pi * np.outer(grid - grid[0], frequencies)
    span = grid[-1] - grid[0]
    basis = np.column_stack([np.ones_like(grid), (grid - grid[0]) / span, np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    count = len(frequencies)
    return np.hypot(weights[2:2 + count], weights[2 + count:])


def transimpedance_at(zt_frequency, zt, frequency):
    if not zt_frequency[0] <= frequency <= zt_frequency[-1]:
        raise ValueError(f"{frequency / 1e6:.1f} MHz lies outside the transimpedance sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(zt_frequency), np.log(zt))))


def tone_rejection(time, response, disturbances, start, stop, zt_frequency, zt):
    """Input-referred current per volt in uA/V at each tone of each case, all read in one window.

    The response is fitted on every case's tones at once, so each case keeps only its own lines.
    Returns {case: (frequencies, values)}.
    """
    grid, response = uniform(time, response, start, stop)
    lines, applied = {}, {}
    for case, disturbance in disturbances.items():
        _, disturbance = uniform(time, disturbance, start, stop)
        lines[case] = tones(disturbance)
        applied[case] = amplitudes(grid, disturbance, lines[case])
    every = np.concatenate(list(lines.values()))
    bins = np.round(every * (grid[-1] - grid[0] + STEP)).astype(int)
    if len(set(bins)) < len(bins):
        raise ValueError("two cases share a tone, so the lock-in can't separate them")
    seen = amplitudes(grid, response, every)
    results, first = {}, 0
    for case, frequencies in lines.items():
        part = seen[first:first + len(frequencies)]
        first += len(frequencies)
        values = [part[k] / applied[case][k] / transimpedance_at(zt_frequency, zt, f) * 1e6 for k, f in enumerate(frequencies)]
        results[case] = (frequencies, np.array(values))
    return results


def read_windows(path):
    windows = {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    for line in filter(str.strip, lines):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: '{line}' is not a case, a start and a stop")
        try:
            start, stop = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}: '{line}' holds a time that is not a number") from None
        if not stop > start:
            raise ValueError(f"{path}: the window of {fields[0]} is empty")
        windows[fields[0]] = (start, stop)
    if not windows:
        raise ValueError(f"{path} names no window")
    return windows


def figures(folder, log_name="supply.log"):
    """Every printed figure of the bench, as (name, value, format) in print order."""
    folder = Path(folder)
    log = folder / log_name
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {log}: {error}") from None
    if not operating_point_converged(text):
        raise ValueError(f"an operating point in {log} did not converge")

    zt_frequency, (zt,) = measure.read_wrdata(folder / "supply_zt.txt")
    results, cases = [], {}
    for case in AC_CASES:
        frequency, (response,) = measure.read_wrdata(folder / f"supply_ac_{case}.txt")
        cases[f"ac_{case}"] = worst(frequency, ac_rejection(zt_frequency, zt, frequency, response))

    time, columns = measure.read_wrdata(folder / "supply_tran.txt")
    windows = read_windows(folder / "supply_windows.txt")
    if len(columns) != 1 + len(windows):
        raise ValueError(f"supply_tran.txt holds {len(columns)} vectors for {len(windows)} cases")
    if len(set(windows.values())) != 1:
        raise ValueError("the clocked cases do not share one window")
    (start, stop), = set(windows.values())
    clocked = tone_rejection(time, columns[0], dict(zip(windows, columns[1:])), start, stop, zt_frequency, zt)
    for case, (frequencies, values) in clocked.items():
        cases[f"clocked_{case}"] = worst(frequencies, values)

    for name, (value, frequency) in cases.items():
        results += [(f"{name}_ua_per_v", value, ".4g"), (f"{name}_mhz", frequency / 1e6, ".1f")]
    results.append(("supply_rejection_ua_per_v", max(value for value, _ in cases.values()), ".4g"))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures(folder)
    except ValueError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
