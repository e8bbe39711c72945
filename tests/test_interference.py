import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import interference  # noqa: E402

FREQUENCY = np.logspace(6, 10, 81)
WINDOW = (16e-9, 16e-9 + 17 * 8e-9)


def quiet_waveforms(time):
    return {pin: np.zeros_like(time) for pin in interference.PINS}


def test_transfers_are_solved_from_coupled_cases():
    """Each case moves its own pin by 1 and the next by 0.3, and the true transfers come back."""
    count = len(interference.PINS)
    truth = np.array([(k + 1) * (1.0 + 0.2j) * np.ones(FREQUENCY.size) for k in range(count)])
    nodes = np.zeros((count, count, FREQUENCY.size), complex)
    for case in range(count):
        nodes[case, case] = 1.0
        nodes[case, (case + 1) % count] = 0.3
    output = np.einsum("cnf,nf->cf", nodes, truth)
    found = interference.pin_transfers(output, nodes)
    assert np.allclose(found, truth)
    # taking each case's output over its own pin alone would be 30 % off on every pin
    assert not np.allclose(output / np.array([nodes[c, c] for c in range(count)]), truth, rtol=0.1)


def test_cases_that_do_not_separate_fail():
    count = len(interference.PINS)
    nodes = np.ones((count, count, 3), complex)
    with pytest.raises(ValueError, match="separate"):
        interference.pin_transfers(np.ones((count, 3)), nodes)


def test_a_flat_transfer_scales_a_tone():
    """2 mV peak at 125 MHz on vss_fe through a flat transfer of 3 reads 6 mV, whatever the other pins do not do."""
    time = np.linspace(0, 160e-9, 16001)
    waveforms = quiet_waveforms(time)
    waveforms["vss_fe"] = 0.5 + 2e-3 * np.sin(2 * np.pi * 125e6 * time)
    transfers = [np.full(FREQUENCY.size, 3.0 if pin == "vss_fe" else 0.0, complex) for pin in interference.PINS]
    grid, total, peaks = interference.interference(time, waveforms, FREQUENCY, transfers, *WINDOW)
    assert np.abs(total).max() == pytest.approx(6e-3, rel=2e-3)
    assert peaks["vss_fe"] == pytest.approx(6e-3, rel=2e-3)
    assert peaks["vdd_fe"] == 0.0


def test_opposite_pins_cancel_and_equal_pins_add():
    time = np.linspace(0, 160e-9, 16001)
    tone = 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    waveforms = quiet_waveforms(time)
    waveforms["vdd_fe"] = tone
    waveforms["vss_fe"] = tone
    transfers = [np.zeros(FREQUENCY.size, complex) for _ in interference.PINS]
    transfers[0] = np.full(FREQUENCY.size, 1.0, complex)
    transfers[1] = np.full(FREQUENCY.size, -1.0, complex)
    assert np.abs(interference.interference(time, waveforms, FREQUENCY, transfers, *WINDOW)[1]).max() < 1e-9
    transfers[1] = np.full(FREQUENCY.size, 1.0, complex)
    assert np.abs(interference.interference(time, waveforms, FREQUENCY, transfers, *WINDOW)[1]).max() == pytest.approx(2e-3, rel=2e-3)


def test_a_tone_outside_the_sweep_is_not_passed():
    time = np.linspace(0, 160e-9, 160001)
    waveforms = quiet_waveforms(time)
    waveforms["vdd_ck"] = 1e-3 * np.sin(2 * np.pi * 25e9 * time)
    transfers = [np.full(FREQUENCY.size, 1.0, complex) for _ in interference.PINS]
    assert np.abs(interference.interference(time, waveforms, FREQUENCY, transfers, *WINDOW, step=1e-12)[1]).max() < 1e-5


def test_a_missing_pin_or_window_fails():
    time = np.linspace(0, 160e-9, 1601)
    waveforms = quiet_waveforms(time)
    del waveforms["vss_dig"]
    transfers = [np.ones(FREQUENCY.size, complex) for _ in interference.PINS]
    with pytest.raises(ValueError, match="vss_dig"):
        interference.interference(time, waveforms, FREQUENCY, transfers, *WINDOW)
    with pytest.raises(ValueError, match="outside"):
        interference.interference(time, quiet_waveforms(time), FREQUENCY, transfers, 16e-9, 200e-9)


def test_complex_file_is_read_by_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2 1e6 3 4\n2e6 5 6 2e6 7 8\n")
    frequency, (first, second) = interference.read_complex(path, 2)
    assert list(frequency) == [1e6, 2e6]
    assert list(first) == [1 + 2j, 5 + 6j] and list(second) == [3 + 4j, 7 + 8j]


@pytest.mark.parametrize("text", ["", "1e6 1 2\n", "1e6 1 2 1e6 x 4\n2e6 5 6 2e6 7 8\n", "2e6 1 2 2e6 3 4\n1e6 5 6 1e6 7 8\n"])
def test_garbled_complex_file_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        interference.read_complex(path, 2)


def test_missing_complex_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        interference.read_complex(tmp_path / "none.txt", 2)


def test_the_peak_is_read_at_the_sampling_instants():
    """A 1 GHz tone of 2 mV sampled at its zero crossings reads nothing, and at its crests 2 mV."""
    grid = np.arange(0, 20e-9, 10e-12)
    total = 2e-3 * np.sin(2 * np.pi * 1e9 * grid)
    assert interference.peak_at(grid, total, np.arange(1, 19) * 1e-9) < 1e-9
    assert interference.peak_at(grid, total, np.arange(1, 19) * 1e-9 + 0.25e-9) == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(ValueError, match="instant"):
        interference.peak_at(grid, total, [30e-9])
