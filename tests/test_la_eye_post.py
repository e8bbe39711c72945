import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import numpy as np
import pytest

from la_eye_post import START, eye_figures, main
from stimulus import prbs7

UI = 500e-12
BENCH = ROOT / "benches" / "la_eye.sp"
CASE = ROOT / "tests" / "cases" / "la_eye_500u.pwl"
PERIOD = 127


def nrz(bits, amplitude, shift=None, offset=0.0, step=2e-12):
    """Linear-edged NRZ of +-amplitude, each edge moved by shift[n] seconds."""
    knots_t, knots_v = [0.0], [amplitude * (2 * bits[0] - 1)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            centre = n * UI + (0.0 if shift is None else shift[n])
            knots_t += [centre - 30e-12, centre + 30e-12]
            knots_v += [amplitude * (2 * bits[n - 1] - 1), amplitude * (2 * bits[n] - 1)]
    knots_t.append(len(bits) * UI)
    knots_v.append(knots_v[-1])
    t = np.arange(0.0, knots_t[-1], step)
    return t, np.interp(t, knots_t, knots_v) + offset


def test_clean_eye_is_one_ui_and_full_height():
    t, v = nrz(prbs7(160), 0.2)
    width, height = eye_figures(t, v)
    assert width == pytest.approx(1.0, abs=0.005)
    assert height == pytest.approx(400.0, abs=1.0)


def test_edge_spread_narrows_the_eye():
    bits = prbs7(160)
    shift = np.where(np.arange(len(bits)) % 2 == 0, 25e-12, -25e-12)
    t, v = nrz(bits, 0.2, shift)
    width, _ = eye_figures(t, v)
    assert width == pytest.approx(0.9, abs=0.01)


def test_height_follows_amplitude_not_sign():
    t, v = nrz(prbs7(160), 0.1)
    _, small = eye_figures(t, v)
    _, inverted = eye_figures(t, -v)
    assert small == pytest.approx(200.0, abs=1.0)
    assert inverted == pytest.approx(200.0, abs=1.0)


def test_offset_past_the_swing_fails():
    t, v = nrz(prbs7(160), 0.2, offset=0.25)
    with pytest.raises(ValueError):
        eye_figures(t, v)


def test_missing_run_fails(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "la_eye.txt").write_text("0 0.1\n1e-12 nan\n")
    assert main([str(tmp_path)]) == 1


def test_written_waveform_prints_figures(tmp_path, capsys):
    t, v = nrz(prbs7(160), 0.2)
    np.savetxt(tmp_path / "la_eye.txt", np.column_stack([t, v]))
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "width_ui = 1.0000" in out or "width_ui = 0.99" in out
    assert "eye_height_mv = 400.00" in out


def test_stimulus_covers_the_run_and_a_pattern_period():
    scale = {"p": 1e-12, "n": 1e-9}
    runs = [line.split() for line in BENCH.read_text().splitlines() if line.startswith("tran ")]
    assert len(runs) == 1
    stop = float(runs[0][2][:-1]) * scale[runs[0][2][-1]]
    knots = [float(line.split()[1]) for line in CASE.read_text().splitlines() if line.startswith("+")]
    assert knots[-1] >= stop
    assert (stop - START) / UI >= PERIOD
