import numpy as np
import pytest

import measure
from stimulus import photocurrent_levels, prbs7, write_pwl

UI = 500e-12


def square_wave(high, low, cycles=6, step=1e-12):
    """Alternating high and low times, swinging from -1 to +1, starting low."""
    edges = [0.0]
    for _ in range(cycles):
        edges.append(edges[-1] + low)
        edges.append(edges[-1] + high)
    t = np.arange(0.0, edges[-1], step)
    phase = np.searchsorted(edges, t, side="right") - 1
    return t, np.where(phase % 2 == 0, -1.0, 1.0), edges


def nrz(bits, ui=UI, step=5e-12, offset=0.0, jitter=None):
    """Linear-edged NRZ, +-1, with optional per-edge time shifts."""
    knots_t, knots_v = [0.0], [2.0 * bits[0] - 1]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            shift = 0.0 if jitter is None else jitter[n]
            centre = offset + n * ui + shift
            knots_t += [centre - 20e-12, centre + 20e-12]
            knots_v += [2.0 * bits[n - 1] - 1, 2.0 * bits[n] - 1]
    knots_t.append(offset + len(bits) * ui)
    knots_v.append(2.0 * bits[-1] - 1)
    t = np.arange(0.0, knots_t[-1], step)
    return t, np.interp(t, knots_t, knots_v)


# COMPARE_BITS
def test_compare_bits_finds_offset_and_counts_errors():
    pattern = prbs7(127)
    received = (pattern[40:] + pattern)[:200]
    received[10] ^= 1
    received[150] ^= 1
    assert measure.compare_bits(received, pattern) == (2, 200, 40)


def test_compare_bits_counts_an_inverted_stream_as_errors():
    pattern = prbs7(127)
    errors, bits, _ = measure.compare_bits([1 - b for b in pattern * 2], pattern)
    assert bits == 254
    assert errors == 126


def test_compare_bits_picks_the_fewest_errors_in_either_order():
    sent = [0, 0, 0, 1, 1, 0, 1, 0]
    assert measure.compare_bits([1, 1, 0, 1, 0, 0, 0, 0], sent) == (0, 8, 3)
    assert measure.compare_bits([0, 0, 0, 1, 1, 0, 1, 0], sent) == (0, 8, 0)


@pytest.mark.parametrize("received, sent", [
    ([], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 1], []),
    (None, [0, 1]),
    ("0101", [0, 1]),
    ([0, float("nan")], [0, 1]),
])
def test_compare_bits_rejects_bad_input(received, sent):
    with pytest.raises(ValueError):
        measure.compare_bits(received, sent)


# CROSSINGS
def test_crossings_interpolates_and_separates_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 3.0, 3.0, -3.0, -1.0])
    assert measure.crossings(t, v) == pytest.approx([0.25, 2.5])
    assert measure.crossings(t, v, direction=1) == pytest.approx([0.25])
    assert measure.crossings(t, v, direction=-1) == pytest.approx([2.5])
    assert measure.crossings(t, v, level=2.0, direction=1) == pytest.approx([0.75])


def test_crossings_accept_repeated_times():
    t = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    v = np.array([-1.0, -1.0, -1.0, 1.0, 3.0])
    assert measure.crossings(t, v, level=2.0) == pytest.approx([1.5])


@pytest.mark.parametrize("t, v, kwargs", [
    ([0.0, 1.0], [0.0], {}),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], {}),
    ([1.0, 1.0], [0.0, 1.0], {}),
    ([0.0, 1.0], [0.0, "x"], {}),
    ([0.0, 1.0], [0.0, 1.0], {"direction": 2}),
    ([0.0, 1.0], [0.0, 1.0], {"level": float("nan")}),
    (None, [0.0, 1.0], {}),
])
def test_crossings_rejects_bad_input(t, v, kwargs):
    with pytest.raises(ValueError):
        measure.crossings(t, v, **kwargs)


# EYE WIDTH
def test_eye_width_from_known_edge_spread():
    bits = prbs7(127)
    rng = np.random.default_rng(7)
    jitter = rng.uniform(-50e-12, 50e-12, len(bits))
    jitter[5], jitter[6] = -50e-12, 50e-12
    t, v = nrz(bits, jitter=jitter)
    spread = (jitter[np.nonzero(np.diff(bits))[0] + 1].max()
              - jitter[np.nonzero(np.diff(bits))[0] + 1].min())
    assert measure.eye_width_ui(t, v, UI, 0.0) == pytest.approx(1 - spread / UI, abs=0.005)


def test_eye_width_wraps_around_the_ui_boundary():
    bits = prbs7(127)
    t, v = nrz(bits, offset=495e-12)
    assert measure.eye_width_ui(t, v, UI, 0.0) == pytest.approx(1.0, abs=0.005)


def test_eye_width_needs_four_crossings():
    t = np.linspace(0.0, 2e-9, 201)
    with pytest.raises(ValueError):
        measure.eye_width_ui(t, np.sin(2 * np.pi * t / 1e-9), UI, 0.0)
    with pytest.raises(ValueError):
        measure.eye_width_ui(t, np.sin(2 * np.pi * t / 1e-9), 0.0, 0.0)


# EYE HEIGHT
def test_eye_height_by_bits_and_by_sign():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    levels = {0: [-0.30, -0.20, -0.25, -0.40], 1: [0.50, 0.35, 0.60, 0.45]}
    index = {0: 0, 1: 0}
    values = []
    for b in bits:
        values.append(levels[b][index[b]])
        index[b] += 1
    t = np.arange(len(bits)) * UI + 0.5 * UI
    t = np.concatenate(([0.0], t, [len(bits) * UI]))
    v = np.concatenate(([values[0]], values, [values[-1]]))
    assert measure.eye_height(t, v, UI, 0.0, 0.5 * UI, bits) == pytest.approx(0.35 - (-0.20))
    assert measure.eye_height(t, v, UI, 0.0, 0.5 * UI) == pytest.approx(0.35 - (-0.20))


def test_eye_height_is_negative_for_a_closed_eye():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.15, 0.05, -0.2])
    assert measure.eye_height(t, v, 1e-9, 0.0, 0.0, [0, 1, 0]) == pytest.approx(-0.10)


def test_eye_height_rejects_bad_input():
    t = np.linspace(0.0, 4e-9, 41)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, 0.0, 0.25 * UI)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, 0.0, 0.25 * UI, bits=[0, 1] * 10)
    with pytest.raises(ValueError):
        measure.eye_height(t, v, UI, 0.0, 0.25 * UI, bits=[0, 3])


# CLOCK PHASE
def test_phase_of_a_clock_after_a_reference():
    period = 1e-9
    t = np.arange(0.0, 10e-9, 1e-12)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * (t - 300e-12) / period)
    assert measure.phase_ps(t, clock, 2e-9, period) == pytest.approx(300.0, abs=0.5)
    assert measure.phase_ps(t, clock, 2.1e-9, period) == pytest.approx(200.0, abs=0.5)
    assert measure.phase_ps(t, 1.8 - clock, 2e-9, period) == pytest.approx(800.0, abs=0.5)


def test_phase_needs_a_rising_edge():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.phase_ps(t, np.full_like(t, 1.0), 0.0, 1e-9)


# INTERPOLATOR TABLE
PERIOD = 1000.0


def ideal_phases(offset=123.0):
    return np.mod(offset + np.arange(64) * PERIOD / 64, PERIOD)


def test_inl_of_a_single_bump():
    phases = ideal_phases()
    phases[20] += 32.0
    assert measure.inl_ps(phases, PERIOD) == pytest.approx(32.0 * 63 / 64)
    phases = ideal_phases()
    phases[20] -= 12.0
    phases[40] += 20.0
    assert measure.inl_ps(phases, PERIOD) == pytest.approx(20.0 - 8.0 / 64)
    phases = ideal_phases()
    phases[20] += 20.0
    phases[40] -= 12.0
    assert measure.inl_ps(phases, PERIOD) == pytest.approx(20.0 - 8.0 / 64)


def test_inl_of_an_ideal_line_across_the_wrap():
    assert measure.inl_ps(ideal_phases(990.0), PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_backward_steps_and_codes_per_period():
    phases = ideal_phases()
    assert measure.backward_steps(phases, PERIOD) == 0
    assert measure.codes_per_period(phases, PERIOD) == pytest.approx(64.0)
    phases[10] = phases[9] - 5.0
    assert measure.backward_steps(phases, PERIOD) == 1
    assert measure.codes_per_period(phases, PERIOD) == pytest.approx(64.0)
    reverse = phases[::-1].copy()
    assert measure.backward_steps(reverse, PERIOD) == 63
    assert measure.codes_per_period(ideal_phases()[::-1], PERIOD) == pytest.approx(-64.0)


def test_a_flat_step_is_not_backward():
    phases = ideal_phases()
    phases[10] = phases[9]
    assert measure.backward_steps(phases, PERIOD) == 0


def test_a_double_turn_reads_32_codes():
    phases = np.mod(np.arange(64) * 2 * PERIOD / 64, PERIOD)
    assert measure.codes_per_period(phases, PERIOD) == pytest.approx(32.0)


def test_the_wrap_step_counts():
    phases = ideal_phases(0.0)
    phases[0] = phases[63] - 5.0
    assert measure.backward_steps(phases, PERIOD) == 1


@pytest.mark.parametrize("function", [measure.inl_ps, measure.backward_steps, measure.codes_per_period])
def test_interpolator_table_rejects_bad_input(function):
    with pytest.raises(ValueError):
        function(ideal_phases()[:63], PERIOD)
    with pytest.raises(ValueError):
        function(ideal_phases(), 0.0)
    bad = ideal_phases()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        function(bad, PERIOD)
    with pytest.raises(ValueError):
        function(None, PERIOD)


def test_no_turn_is_an_error():
    with pytest.raises(ValueError):
        measure.codes_per_period(np.full(64, 100.0), PERIOD)


# PULSES AND ENERGY
def test_min_pulse_picks_high_or_low_in_either_order():
    t, v, _ = square_wave(high=300e-12, low=700e-12)
    assert measure.min_pulse(t, v, 0.0) == pytest.approx(300e-12, abs=2e-12)
    t, v, _ = square_wave(high=700e-12, low=300e-12)
    assert measure.min_pulse(t, v, 0.0) == pytest.approx(300e-12, abs=2e-12)


def test_min_pulse_skips_the_open_ends():
    t = np.linspace(0.0, 3e-9, 3001)
    v = np.where((t > 0.05e-9) & (t < 2.95e-9), 1.0, -1.0)
    assert measure.min_pulse(t, v, 0.0) == pytest.approx(2.9e-9, abs=2e-12)


def test_min_pulse_needs_two_crossings():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.min_pulse(t, t - 0.5e-9, 0.0)


def test_energy_of_a_known_current():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, 10e-3, 30e-3)
    assert measure.energy_pj(t, current, 1.8, 2e9, 6e-9, 10e-9) == pytest.approx(30e-3 * 1.8 / 2e9 * 1e12)
    assert measure.energy_pj(t, current, 1.8, 2e9, 0.0, 10e-9) == pytest.approx(20e-3 * 1.8 / 2e9 * 1e12, rel=1e-3)
    assert measure.energy_pj(t, current, 1.8, 2e9, 0.0, 4e-9) == pytest.approx(9.0)


@pytest.mark.parametrize("args", [
    (1.8, 2e9, 4e-9, 2e-9),
    (1.8, 2e9, 0.0, 11e-9),
    (0.0, 2e9, 0.0, 4e-9),
    (1.8, -2e9, 0.0, 4e-9),
    ("1.8", 2e9, 0.0, 4e-9),
])
def test_energy_rejects_bad_input(args):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj(t, np.full_like(t, 1e-3), *args)


def test_energy_rejects_a_negative_supply_current():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj(t, np.full_like(t, -1e-3), 1.8, 2e9, 0.0, 4e-9)


# NGSPICE DATA
def test_read_wrdata(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0e-9  2.0  1.0e-9  -3.0\n 2.0e-9  4.0  2.0e-9  -5.0\n")
    x, (first, second) = measure.read_wrdata(path)
    assert list(x) == [1e-9, 2e-9]
    assert list(first) == [2.0, 4.0]
    assert list(second) == [-3.0, -5.0]


@pytest.mark.parametrize("text", ["", "1.0 2.0 3.0\n", "1.0 2.0\n3.0\n", "1.0 abc\n", "1.0 nan\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# STIMULUS
def test_prbs7_period_and_recurrence():
    bits = prbs7(300)
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert "1" * 7 in "".join(map(str, bits[:140])) and "1" * 8 not in "".join(map(str, bits[:140]))
    assert prbs7(20, state=0x01) != prbs7(20)


@pytest.mark.parametrize("count, state", [(-1, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F), (10, None)])
def test_prbs7_rejects_bad_arguments(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


def test_photocurrent_levels_for_9_db():
    i_zero, i_one, i_mean = photocurrent_levels(20e-6)
    assert i_mean == pytest.approx(12.88e-6, rel=1e-3)
    assert i_one - i_zero == pytest.approx(20e-6)
    assert i_one / i_zero == pytest.approx(10 ** 0.9)
    assert photocurrent_levels(500e-6)[2] == pytest.approx(322.0e-6, rel=1e-3)


@pytest.mark.parametrize("ipp, er_db", [(0.0, 9.0), (-20e-6, 9.0), (20e-6, 0.0), ("20u", 9.0), (float("nan"), 9.0)])
def test_photocurrent_levels_reject_bad_arguments(ipp, er_db):
    with pytest.raises(ValueError):
        photocurrent_levels(ipp, er_db)


def read_pwl(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* Generated by tools/stimulus.py")
    rows = [line.split() for line in lines[1:]]
    assert all(row[0] == "+" and len(row) == 3 for row in rows)
    return np.array([[float(row[1]), float(row[2])] for row in rows])


def test_write_pwl_levels_edges_and_lead(tmp_path):
    path = tmp_path / "stimulus.pwl"
    stop = write_pwl(path, [1, 1, 0, 1], UI, 1e-6, 9e-6, 60e-12, lead=1e-9, lead_level=4e-6)
    assert stop == pytest.approx(1e-9 + 4 * UI)
    points = read_pwl(path)
    assert np.all(np.diff(points[:, 0]) > 0)
    t = np.linspace(0.0, stop, 20001)
    current = np.interp(t, points[:, 0], points[:, 1])
    rising = measure.crossings(t, current, 1e-6 + 0.1 * 8e-6, 1)
    rising_top = measure.crossings(t, current, 1e-6 + 0.9 * 8e-6, 1)
    assert rising.size == 1
    assert rising_top[-1] - rising[0] == pytest.approx(60e-12, abs=0.5e-12)
    assert measure.crossings(t, current, 5e-6, -1) == pytest.approx([1e-9 + 2 * UI], abs=0.5e-12)
    assert np.interp([0.5e-9, 1.25e-9, 1.75e-9, 2.25e-9, 2.75e-9], points[:, 0], points[:, 1]) == \
        pytest.approx([4e-6, 9e-6, 9e-6, 1e-6, 9e-6])


def test_write_pwl_without_lead_starts_on_the_first_bit(tmp_path):
    path = tmp_path / "stimulus.pwl"
    write_pwl(path, [0, 1], UI, 1e-6, 9e-6, 60e-12)
    points = read_pwl(path)
    assert points[0] == pytest.approx([0.0, 1e-6])
    assert points[-1] == pytest.approx([2 * UI, 9e-6])


@pytest.mark.parametrize("bits, edge, lead", [([], 60e-12, 0.0), ([0, 2], 60e-12, 0.0), ([0, 1], 450e-12, 0.0),
                                              ([0, 1], 60e-12, 10e-12), ([0, 1], -60e-12, 0.0)])
def test_write_pwl_rejects_bad_arguments(tmp_path, bits, edge, lead):
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "stimulus.pwl", bits, UI, 1e-6, 9e-6, edge, lead=lead)
