import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import numpy as np
import pytest

import supply_post
from supply_post import AC_CASES, main, tone_rejection, worst

WINDOW = 24e-9
GRID = 1 / WINDOW
FREQUENCY = np.logspace(6, np.log10(2e9), 67)
ZT = 10e3  # ohm, flat


def write_pairs(path, x, *columns):
    rows = [" ".join(f"{x[n]:.10e} {column[n]:.10e}" for column in columns) for n in range(len(x))]
    path.write_text("\n".join(rows) + "\n")


def clocked(time, start, stop, per_volt, bins=(5, 14, 28, 47)):
    """Disturbance of 10 mV tones in its window and the LA output that a given uA/V at each tone gives."""
    inside = (time >= start - 2e-9) & (time < stop + 2e-9)
    disturbance = np.zeros_like(time)
    response = np.zeros_like(time)
    for bin_, rejection in zip(bins, per_volt):
        tone = 10e-3 * np.sin(2 * np.pi * bin_ * GRID * time) * inside
        disturbance += tone
        response += rejection * 1e-6 * ZT * np.roll(tone, 3)
    return disturbance, response


def bench_folder(folder, ac_peak=None, first=(10, 20, 30, 40), second=(5, 5, 5, 5), log="Dynamic gmin stepping completed\n"):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    write_pairs(folder / "supply_zt.txt", FREQUENCY, np.full_like(FREQUENCY, ZT))
    for index, case in enumerate(AC_CASES):
        rejection = np.full_like(FREQUENCY, 1.0 + index)
        if ac_peak and case == ac_peak[0]:
            rejection[ac_peak[1]] = ac_peak[2]
        write_pairs(folder / f"supply_ac_{case}.txt", FREQUENCY, rejection * 1e-6 * ZT)
    time = np.arange(4e-9, 58e-9, 5e-12)
    first_disturbance, first_response = clocked(time, 6e-9, 30e-9, first)
    second_disturbance, second_response = clocked(time, 34e-9, 58e-9, second)
    write_pairs(folder / "supply_tran.txt", time, first_response + second_response + 2e-3 * np.sin(2 * np.pi * 1e9 * time),
                first_disturbance, second_disturbance)
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09 3E-08\nvss_ck 3.4E-08 5.8E-08\n")
    return folder


def printed(folder, capsys):
    assert main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_tones_read_back():
    time = np.arange(0, 30e-9, 5e-12)
    disturbance, response = clocked(time, 6e-9, 30e-9, (10, 20, 30, 40))
    frequencies, values = tone_rejection(time, response + 1e-3, disturbance, 6e-9, 30e-9, FREQUENCY, np.full_like(FREQUENCY, ZT))
    assert frequencies == pytest.approx(np.array([5, 14, 28, 47]) * GRID, rel=1e-6)
    assert values == pytest.approx([10, 20, 30, 40], rel=0.01)


def test_clock_lines_and_drift_are_not_read_as_tones():
    time = np.arange(0, 30e-9, 5e-12)
    disturbance, response = clocked(time, 6e-9, 30e-9, (10, 10, 10, 10))
    response += 5e-3 * np.sin(2 * np.pi * 125e6 * time) + 5e-3 * np.sin(2 * np.pi * 1e9 * time) + 1e5 * time
    _, values = tone_rejection(time, response, disturbance, 6e-9, 30e-9, FREQUENCY, np.full_like(FREQUENCY, ZT))
    assert values == pytest.approx([10] * 4, rel=0.02)


def test_worst_takes_the_largest_in_either_order():
    assert worst([1e6, 1e9], [3.0, 7.0]) == (7.0, 1e9)
    assert worst([1e6, 1e9], [7.0, 3.0]) == (7.0, 1e6)
    assert worst([1e5, 1e6, 3e9], [99.0, 1.0, 99.0]) == (1.0, 1e6)


def test_bench_figures(tmp_path, capsys):
    values = printed(bench_folder(tmp_path / "run"), capsys)
    assert values["ac_vdd_fe_ua_per_v"] == pytest.approx(1.0, rel=1e-3)
    assert values["ac_package_ua_per_v"] == pytest.approx(7.0, rel=1e-3)
    assert values["clocked_vdd_ck_ua_per_v"] == pytest.approx(40, rel=0.01)
    assert values["clocked_vdd_ck_mhz"] == pytest.approx(47 * GRID / 1e6, abs=0.1)
    assert values["clocked_vss_ck_ua_per_v"] == pytest.approx(5, rel=0.01)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(40, rel=0.01)


def test_worst_case_wins_in_either_order(tmp_path, capsys):
    values = printed(bench_folder(tmp_path / "ac", ac_peak=("vss_fe", 30, 250.0)), capsys)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(250, rel=1e-3)
    assert values["ac_vss_fe_mhz"] == pytest.approx(FREQUENCY[30] / 1e6, abs=0.1)
    values = printed(bench_folder(tmp_path / "first", first=(5, 5, 5, 5), second=(10, 300, 20, 30)), capsys)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(300, rel=0.01)
    assert values["clocked_vss_ck_mhz"] == pytest.approx(14 * GRID / 1e6, abs=0.1)


def test_missing_file_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run")
    (folder / "supply_ac_package.txt").unlink()
    assert main([str(folder)]) == 1
    assert "supply_ac_package.txt" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run")
    (folder / "supply_zt.txt").write_text("1e6 1e4\n2e6 nan\n")
    assert main([str(folder)]) == 1
    folder = bench_folder(tmp_path / "windows")
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09\n")
    assert main([str(folder)]) == 1


def test_failed_operating_point_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run", log="gmin stepping failed\nsource stepping failed\n")
    assert main([str(folder)]) == 1
    assert "did not converge" in capsys.readouterr().err


def test_short_transient_fails(tmp_path):
    folder = bench_folder(tmp_path / "run")
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09 3E-08\nvss_ck 3.4E-08 8E-08\n")
    assert main([str(folder)]) == 1
