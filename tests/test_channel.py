import os
import re
import shutil
import subprocess

import numpy as np
import pytest

import measure
from conftest import ROOT

STEP = 2.5e-12
WINDOW = 8e-9
DELAY = 0.5e-9
EDGE = 40e-12
FLAT = 460e-12  # 500 ps between the 50% points
TOLERANCE = 0.005  # of the peak response

DECK = """trace pulse response
.include {root}/spice/channel.sp
vsource source 0 dc 0 ac 1 pulse(0 1 {delay} {edge} {edge} {flat} 1)
rsource source near 50
xtrace near far 0 trace
rload far 0 50
.control
set num_threads=1
ac lin 1 1 1
wrdata {dir}/dc.txt real(v(far)) imag(v(far))
ac lin {points} {df} {fmax}
wrdata {dir}/ac.txt real(v(far)) imag(v(far))
tran {step} {window} 0 0.5p
wrdata {dir}/tran.txt v(far)
.endc
.end
"""


def trapezoid(t):
    rise = np.clip((t - DELAY) / EDGE, 0.0, 1.0)
    fall = np.clip((t - DELAY - EDGE - FLAT) / EDGE, 0.0, 1.0)
    return rise - fall


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("trace")
    count = int(round(WINDOW / STEP))
    df = 1.0 / WINDOW
    deck = DECK.format(root=ROOT, dir=folder, delay=DELAY, edge=EDGE, flat=FLAT, step=STEP,
                       window=WINDOW, points=count // 2, df=df, fmax=count // 2 * df)
    (folder / "trace.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "trace.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder, count


def test_pulse_matches_inverse_fft_of_s21(run):
    folder, count = run
    _, (dc_real, _) = measure.read_wrdata(folder / "dc.txt")
    frequency, (real, imag) = measure.read_wrdata(folder / "ac.txt")
    assert frequency.size == count // 2
    assert frequency[-1] == pytest.approx(0.5 / STEP, rel=1e-6)
    response = np.concatenate(([dc_real[0]], real + 1j * imag))

    grid = np.arange(count) * STEP
    expected = np.fft.irfft(np.fft.rfft(trapezoid(grid)) * response, n=count)
    time, (far,) = measure.read_wrdata(folder / "tran.txt")
    simulated = np.interp(grid, time, far)

    peak = np.abs(expected).max()
    error = np.abs(simulated - expected).max()
    assert 0.3 < peak < 0.5
    assert error < TOLERANCE * peak, f"worst difference {error / peak:.2%} of the peak"


def test_pulse_settles_inside_the_window(run):
    folder, _ = run
    time, (far,) = measure.read_wrdata(folder / "tran.txt")
    assert np.abs(far[time > WINDOW - 2e-9]).max() < 1e-4


# DUMMY INPUT'S SOURCE

MATCH_DECK = """dummy source against the channel at 1 MHz
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/spice/channel.sp
.include {root}/spice/pd_match.sp
vpad pad 0 dc 0
vdummy dummy 0 dc 0
vland land 0 dc 0 ac {land}
vpackage package 0 dc 0 ac {package}
xchannel iph pad land package channel
xmatch dummy land package pd_match
.control
set num_threads=1
ac lin 1 1e6 1e6
let signal_ff = abs(imag(i(vpad)))/(2*pi*1e6)*1e15
let dummy_ff = abs(imag(i(vdummy)))/(2*pi*1e6)*1e15
print signal_ff dummy_ff
.endc
.end
"""


def source_capacitance(folder, land, package):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = MATCH_DECK.format(pdk=os.environ["PDK_ROOT"], root=ROOT, land=land, package=package)
    (folder / "match.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "match.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = dict(re.findall(r"(?m)^(signal_ff|dummy_ff)\s*=\s*(\S+)", result.stdout))
    if result.returncode != 0 or len(values) != 2:
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return float(values["signal_ff"]), float(values["dummy_ff"])


@pytest.mark.parametrize("land, package, signal_expected, dummy_expected",
                         [(1, 1, 750.0, 818.0), (1, 0, 250.0, 265.0), (0, 1, 500.0, 554.0)])
def test_dummy_source_splits_between_land_and_quiet_ground(tmp_path, land, package, signal_expected,
                                                            dummy_expected):
    # Each share is above the signal's own (5 % on the land, 10 % on the quiet ground), because the fit at 2 GHz
    # wants it.
    signal, dummy = source_capacitance(tmp_path, land, package)
    assert signal == pytest.approx(signal_expected, rel=0.01)
    assert dummy == pytest.approx(dummy_expected, rel=0.01)
