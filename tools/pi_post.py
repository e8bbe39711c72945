import os
import pathlib
import sys

import numpy as np

from measure import backward_steps, codes_per_period, crossings, inl_ps, min_pulse

PERIOD_PS = 1000.0
SETTLE_PS = 1000.0  # left after each step before the period that is measured
MARGIN_PS = 50.0


def read_steps(path):
    """Rows of (code, start_ps, end_ps) that tools/pi_table.py wrote."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        _, code, start, end = line.split()
        rows.append((int(code), float(start) * 1e12, float(end) * 1e12))
    if len(rows) < 65:
        raise ValueError(f"{path}: {len(rows)} steps, the bench needs 64 codes and the wrap")
    return rows


def read_waves(path):
    """Time in ps and the columns v(ck), v(ckb), vref, vpiout that the deck wrote."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 1000:
        raise ValueError(f"{path}: expected five columns of a transient")
    return data[:, 0] * 1e12, data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def last_before(times, limit):
    earlier = times[times <= limit]
    if earlier.size == 0:
        raise ValueError(f"no crossing before {limit:.1f} ps")
    return earlier[-1]


def measure_step(waves, vdd, start, end):
    """Phase of the clkbuf output against the I clock, its delay from the pi output, and the duty cycle."""
    t, ck, ckb, vref, vpiout = waves
    inside = (t >= start + SETTLE_PS - PERIOD_PS) & (t <= end)
    t, ck, ckb, vref, vpiout = t[inside], ck[inside], ckb[inside], vref[inside], vpiout[inside]
    rises = crossings(t, ck, vdd / 2, 1)
    rises = rises[(rises >= start + SETTLE_PS) & (rises <= end - MARGIN_PS)]
    if rises.size == 0:
        raise ValueError(f"no rising edge of ck between {start:.0f} and {end:.0f} ps")
    edge = rises[-1]
    reference = last_before(crossings(t, vref, 0.0, 1), edge)
    driver = last_before(crossings(t, vpiout, 0.0, 1), edge)
    previous = last_before(crossings(t, ck, vdd / 2, 1), edge - PERIOD_PS / 2)
    fall = last_before(crossings(t, ck, vdd / 2, -1), edge)
    complement = crossings(t, ckb, vdd / 2, -1)
    skew = edge - complement[np.argmin(np.abs(complement - edge))]
    phase = (edge - reference) % PERIOD_PS
    duty = 100.0 * (fall - previous) / (edge - previous)
    return phase, edge - driver, duty, skew


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    steps = read_steps(folder / "pi_steps.txt")
    waves = read_waves(folder / "pi_wave.txt")

    # PHASE TABLE
    # Code 0 is taken after the wrap, where the buffer has run through every code and is settled.
    phases, delays, duties, skews = {}, [], [], []
    for code, start, end in steps[1:]:
        phase, delay, duty, skew = measure_step(waves, vdd, start, end)
        phases[code] = phase
        delays.append(delay)
        duties.append(duty)
        skews.append(skew)
    if sorted(phases) != list(range(64)):
        raise ValueError("the steps did not reach every code")
    table = np.array([phases[code] for code in range(64)])

    # PULSES WHILE STEPPING
    t, ck = waves[0], waves[1]
    stepping = t >= steps[1][1] - PERIOD_PS
    shortest = min_pulse(t[stepping], ck[stepping], vdd / 2)

    # FIGURES
    worst_duty = max(duties, key=lambda duty: abs(duty - 50.0))
    print(f"codes_per_period = {codes_per_period(table, PERIOD_PS):.4f}")
    print(f"backward_steps = {backward_steps(table, PERIOD_PS)}")
    print(f"inl_ps = {inl_ps(table, PERIOD_PS):.2f}")
    print(f"min_pulse_ps = {shortest:.1f}")
    print(f"duty_pct = {np.mean(duties):.2f}")
    print(f"duty_worst_pct = {worst_duty:.2f}")
    print(f"delay_ps = {np.mean(delays):.1f}")
    print(f"delay_max_ps = {max(delays):.1f}")
    print(f"skew_max_ps = {max(skews, key=abs):.1f}")
    steps_ps = np.diff(np.append(table, table[0] + PERIOD_PS))
    steps_ps -= PERIOD_PS * np.round(steps_ps / PERIOD_PS)
    print(f"step_min_ps = {steps_ps.min():.2f}")
    print(f"step_max_ps = {steps_ps.max():.2f}")
    for code in range(64):
        print(f"phase_ps_{code:02d} = {table[code]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
