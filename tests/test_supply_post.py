import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import numpy as np
import pytest

from supply_post import AC_CASES, main, tone_rejection, worst

WINDOW = 40e-9
START, STOP = 6e-9, 46e-9
GRID = 1 / WINDOW
FREQUENCY = np.logspace(6, np.log10(2e9), 67)
ZT = 10e3  # ohm, flat
BINS = {"vdd_ck": (8, 23, 47, 78), "vss_ck": (9, 24, 46, 79)}


def write_pairs(path, x, *columns):
    rows = [" ".join(f"{x[n]:.10e} {column[n]:.10e}" for column in columns) for n in range(len(x))]
    path.write_text("\n".join(rows) + "\n")


def clocked(time, per_volt, bins):
    """Disturbance of 10 mV tones ramped in before the window and the LA output that a given uA/V at each gives."""
    envelope = np.clip((time - (START - 4e-9)) / 2e-9, 0, 1)
    disturbance = np.zeros_like(time)
    response = np.zeros_like(time)
    for bin_, rejection in zip(bins, per_volt):
        tone = 10e-3 * np.sin(2 * np.pi * bin_ * GRID * time) * envelope
        disturbance += tone
        response += rejection * 1e-6 * ZT * np.roll(tone, 3)
    return disturbance, response


def both(time, first, second):
    """Disturbances of both cases and their summed response."""
    vdd, vdd_response = clocked(time, first, BINS["vdd_ck"])
    vss, vss_response = clocked(time, second, BINS["vss_ck"])
    return {"vdd_ck": vdd, "vss_ck": vss}, vdd_response + vss_response


def bench_folder(folder, ac_peak=None, first=(10, 20, 30, 40), second=(5, 5, 5, 5), log="Dynamic gmin stepping completed\n"):
    folder.mkdir(exist_ok=True)
    (folder / "supply.log").write_text(log)
    write_pairs(folder / "supply_zt.txt", FREQUENCY, np.full_like(FREQUENCY, ZT))
    for index, case in enumerate(AC_CASES):
        rejection = np.full_like(FREQUENCY, 1.0 + index)
        if ac_peak and case == ac_peak[0]:
            rejection[ac_peak[1]] = ac_peak[2]
        write_pairs(folder / f"supply_ac_{case}.txt", FREQUENCY, rejection * 1e-6 * ZT)
    time = np.arange(4e-9, 46e-9, 5e-12)
    disturbances, response = both(time, first, second)
    write_pairs(folder / "supply_tran.txt", time, response + 2e-3 * np.sin(2 * np.pi * 1e9 * time),
                disturbances["vdd_ck"], disturbances["vss_ck"])
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09 4.6E-08\nvss_ck 6E-09 4.6E-08\n")
    return folder


def printed(folder, capsys):
    assert main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def read_back(time, response, disturbances):
    return tone_rejection(time, response, disturbances, START, STOP, FREQUENCY, np.full_like(FREQUENCY, ZT))


def test_known_tones_read_back():
    time = np.arange(0, 46e-9, 5e-12)
    disturbances, response = both(time, (10, 20, 30, 40), (70, 60, 50, 80))
    results = read_back(time, response + 1e-3, disturbances)
    for case, expected in (("vdd_ck", [10, 20, 30, 40]), ("vss_ck", [70, 60, 50, 80])):
        frequencies, values = results[case]
        assert frequencies == pytest.approx(np.array(BINS[case]) * GRID, rel=1e-6)
        assert values == pytest.approx(expected, rel=0.01)


def test_each_case_keeps_its_own_tones():
    time = np.arange(0, 46e-9, 5e-12)
    disturbances, response = both(time, (0, 0, 0, 0), (100, 100, 100, 100))
    results = read_back(time, response, disturbances)
    assert np.all(results["vdd_ck"][1] < 0.1)
    assert results["vss_ck"][1] == pytest.approx([100] * 4, rel=0.01)


def test_clock_lines_and_drift_are_not_read_as_tones():
    time = np.arange(0, 46e-9, 5e-12)
    disturbances, response = both(time, (10, 10, 10, 10), (10, 10, 10, 10))
    response += 5e-3 * np.sin(2 * np.pi * 125e6 * time) + 5e-3 * np.sin(2 * np.pi * 1e9 * time) + 1e5 * time
    for _, values in read_back(time, response, disturbances).values():
        assert values == pytest.approx([10] * 4, rel=0.02)


def test_a_shared_tone_fails():
    time = np.arange(0, 46e-9, 5e-12)
    vdd, response = clocked(time, (10, 10, 10, 10), BINS["vdd_ck"])
    vss, _ = clocked(time, (10, 10, 10, 10), (9, 24, 46, 78))
    with pytest.raises(ValueError, match="share a tone"):
        read_back(time, response, {"vdd_ck": vdd, "vss_ck": vss})


def test_worst_takes_the_largest_in_either_order():
    assert worst([1e6, 1e9], [3.0, 7.0]) == (7.0, 1e9)
    assert worst([1e6, 1e9], [7.0, 3.0]) == (7.0, 1e6)
    assert worst([1e5, 1e6, 3e9], [99.0, 1.0, 99.0]) == (1.0, 1e6)


def test_bench_figures(tmp_path, capsys):
    values = printed(bench_folder(tmp_path / "run"), capsys)
    assert values["ac_vdd_fe_ua_per_v"] == pytest.approx(1.0, rel=1e-3)
    assert values["ac_package_ua_per_v"] == pytest.approx(7.0, rel=1e-3)
    assert values["clocked_vdd_ck_ua_per_v"] == pytest.approx(40, rel=0.01)
    assert values["clocked_vdd_ck_mhz"] == pytest.approx(78 * GRID / 1e6, abs=0.1)
    assert values["clocked_vss_ck_ua_per_v"] == pytest.approx(5, rel=0.01)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(40, rel=0.01)


def test_worst_case_wins_in_either_order(tmp_path, capsys):
    values = printed(bench_folder(tmp_path / "ac", ac_peak=("vss_fe", 30, 250.0)), capsys)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(250, rel=1e-3)
    assert values["ac_vss_fe_mhz"] == pytest.approx(FREQUENCY[30] / 1e6, abs=0.1)
    values = printed(bench_folder(tmp_path / "second", first=(5, 5, 5, 5), second=(10, 300, 20, 30)), capsys)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(300, rel=0.01)
    assert values["clocked_vss_ck_mhz"] == pytest.approx(24 * GRID / 1e6, abs=0.1)
    values = printed(bench_folder(tmp_path / "first", first=(10, 300, 20, 30), second=(5, 5, 5, 5)), capsys)
    assert values["supply_rejection_ua_per_v"] == pytest.approx(300, rel=0.01)
    assert values["clocked_vdd_ck_mhz"] == pytest.approx(23 * GRID / 1e6, abs=0.1)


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


def test_windows_that_differ_fail(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run")
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09 4.6E-08\nvss_ck 6E-09 3.0E-08\n")
    assert main([str(folder)]) == 1
    assert "share one window" in capsys.readouterr().err


def test_failed_operating_point_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run", log="gmin stepping failed\nsource stepping failed\n")
    assert main([str(folder)]) == 1
    assert "did not converge" in capsys.readouterr().err


def test_short_transient_fails(tmp_path):
    folder = bench_folder(tmp_path / "run")
    (folder / "supply_windows.txt").write_text("vdd_ck 6E-09 8E-08\nvss_ck 6E-09 8E-08\n")
    assert main([str(folder)]) == 1
