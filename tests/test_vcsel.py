import shutil
import subprocess

import numpy as np
import pytest

import vcsel_post
from conftest import ROOT


def run_bench(folder, temp):
    """The vcsel bench deck at one temperature, outside signoff, in its own folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    title, *body = (ROOT / "benches/vcsel.sp").read_text().splitlines()
    body = [line.replace("benches/lib/", f"{ROOT}/benches/lib/") for line in body]
    (folder / "vcsel.sp").write_text("\n".join([title, f".temp {temp}", *body]) + "\n")
    result = subprocess.run([ngspice, "-b", "vcsel.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {temp: run_bench(tmp_path_factory.mktemp(f"vcsel_{temp}"), temp) for temp in (25, 85)}


def run_post(monkeypatch, folder, temp=25):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    return vcsel_post.main()


# MODEL AGAINST THE PLAN
@pytest.mark.parametrize("temp, threshold, slope, relaxation, oma, extinction",
                         [(25, 0.70, 0.50, 4.55, 3.50, 6.07), (85, 0.94, 0.38, 4.30, 2.66, 6.44)])
def test_model_meets_the_plan(runs, temp, threshold, slope, relaxation, oma, extinction):
    figures = vcsel_post.measure(runs[temp])
    assert figures["threshold_ma"] == pytest.approx(threshold, rel=0.02)
    assert figures["slope_w_per_a"] == pytest.approx(slope, rel=0.02)
    assert figures["relaxation_ghz"] == pytest.approx(relaxation, rel=0.03)
    assert figures["k_factor_ns"] == pytest.approx(0.5, rel=0.03)
    assert figures["oma_mw"] == pytest.approx(oma, rel=0.02)
    assert figures["extinction_db"] == pytest.approx(extinction, abs=0.1)
    assert 0.15 < figures["damping_ratio"] < 0.21  # 0.17 from the K-factor, plus 1/tau_n
    assert figures["peak_ma"] < vcsel_post.CURRENT_LIMIT_MA


def test_bench_passes_at_both_temperatures(runs, monkeypatch):
    for temp, folder in runs.items():
        assert run_post(monkeypatch, folder, temp) == 0


def test_threshold_rises_and_slope_falls_when_hot(runs):
    cool, hot = vcsel_post.measure(runs[25]), vcsel_post.measure(runs[85])
    assert hot["threshold_ma"] - cool["threshold_ma"] == pytest.approx(0.243, abs=0.01)
    assert cool["slope_w_per_a"] / hot["slope_w_per_a"] == pytest.approx(0.50 / 0.38, rel=0.01)


# FITS ON KNOWN RESPONSES
def two_pole(frequency, relaxation, damping, gain=500.0):
    omega, omega_r = 2 * np.pi * frequency, 2 * np.pi * relaxation
    response = gain * omega_r ** 2 / (omega_r ** 2 - omega ** 2 + 1j * omega * damping)
    return response.real, response.imag


@pytest.mark.parametrize("relaxation, damping", [(4.5e9, 10.5e9), (9.0e9, 21.0e9), (4.5e9, 5.25e9)])
def test_relaxation_fit_recovers_a_two_pole_response(relaxation, damping):
    frequency = np.logspace(8, np.log10(2e10), 93)
    fitted_frequency, fitted_damping = vcsel_post.relaxation_fit(frequency, *two_pole(frequency, relaxation, damping))
    assert fitted_frequency == pytest.approx(relaxation, rel=1e-6)
    assert fitted_damping == pytest.approx(damping, rel=1e-6)


def test_relaxation_fit_rejects_a_single_pole():
    frequency = np.logspace(8, np.log10(2e10), 93)
    response = 500.0 / (1 + 1j * frequency / 21e9)
    with pytest.raises(ValueError):
        vcsel_post.relaxation_fit(frequency, response.real, response.imag)


def test_k_factor_in_both_orders():
    first, second = (4.5e9, 0.5e-9 * 4.5e9 ** 2 + 0.5e9), (7.0e9, 0.5e-9 * 7.0e9 ** 2 + 0.5e9)
    assert vcsel_post.k_factor(first, second) == pytest.approx(0.5e-9, rel=1e-9)
    assert vcsel_post.k_factor(second, first) == pytest.approx(0.5e-9, rel=1e-9)
    doubled = (second[0], 1e-9 * second[0] ** 2 + 0.5e9)
    assert vcsel_post.k_factor((first[0], 1e-9 * first[0] ** 2 + 0.5e9), doubled) == pytest.approx(1e-9, rel=1e-9)


def test_light_current_fit_and_levels():
    current = np.arange(0, 12.01, 0.05)
    light = 0.5 * np.clip(current - 0.7, 0, None)
    threshold, slope = vcsel_post.light_current_fit(current, light)
    assert threshold == pytest.approx(0.7, abs=1e-9)
    assert slope == pytest.approx(0.5, rel=1e-9)
    oma, extinction = vcsel_post.modulation(current, light)
    assert oma == pytest.approx(3.5, rel=1e-9)
    assert extinction == pytest.approx(10 * np.log10(4.65 / 1.15), rel=1e-9)
    with pytest.raises(ValueError):
        vcsel_post.light_current_fit(current, -light)


def test_plan_figures_at_the_plan_temperatures():
    cool, hot, cold = vcsel_post.plan_figures(25), vcsel_post.plan_figures(85), vcsel_post.plan_figures(-40)
    assert (cool["oma_mw"], cool["extinction_db"]) == pytest.approx((3.5, 6.07), abs=0.01)
    assert (hot["oma_mw"], hot["extinction_db"]) == pytest.approx((2.66, 6.44), abs=0.01)
    assert (hot["threshold_ma"], cold["threshold_ma"]) == pytest.approx((0.94, 0.91), abs=0.005)
    assert cold["slope_w_per_a"] == pytest.approx(0.56, abs=1e-9)


# FAILURES
def copy_run(source, target):
    shutil.copytree(source, target)
    return target


def scale_column(path, column, factor):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{float(row[column]) * factor:.8e}"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")


@pytest.mark.parametrize("name", ["vcsel_dc.txt", "vcsel_tran.txt"])
def test_current_above_16_ma_fails_in_either_run(runs, monkeypatch, tmp_path, name):
    folder = copy_run(runs[25], tmp_path / "run")
    scale_column(folder / name, 2, 1.7)  # the sweep's 12 mA and the step's 10 mA become 20.4 and 17 mA
    assert run_post(monkeypatch, folder) == 1


def test_doubled_slope_fails_against_the_plan(runs, monkeypatch, tmp_path):
    folder = copy_run(runs[25], tmp_path / "run")
    scale_column(folder / "vcsel_dc.txt", 1, 2.0)
    assert run_post(monkeypatch, folder) == 1


def test_doubled_relaxation_frequency_fails_against_the_plan(runs, monkeypatch, tmp_path):
    folder = copy_run(runs[25], tmp_path / "run")
    for name in ("vcsel_ac_3ma.txt", "vcsel_ac_8ma.txt"):
        frequency, real, imag = vcsel_post.read_columns(folder / name, 3)
        header = (folder / name).read_text().splitlines()[0]
        rows = [f"{f:.8e} {r:.8e} {i:.8e}" for f, r, i in zip(frequency * 2, real, imag)]
        (folder / name).write_text("\n".join([header, *rows]) + "\n")
    assert run_post(monkeypatch, folder) == 1


def test_missing_output_fails(runs, monkeypatch, tmp_path):
    folder = copy_run(runs[25], tmp_path / "run")
    (folder / "vcsel_ac_8ma.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        run_post(monkeypatch, folder)


@pytest.mark.parametrize("garble", ["nan", "cut", "text"])
def test_garbled_output_fails(runs, monkeypatch, tmp_path, garble):
    folder = copy_run(runs[25], tmp_path / "run")
    path = folder / "vcsel_dc.txt"
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[50] = lines[50].rsplit(maxsplit=1)[0] + " nan"
    elif garble == "cut":
        lines[50] = lines[50].rsplit(maxsplit=1)[0]
    else:
        lines[50] = "simulation interrupted"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        run_post(monkeypatch, folder)
