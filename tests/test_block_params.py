import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import block_params
from block_params import MeasurementError

UI = 500e-12
RAMP = 75e-12


# PULSE FROM A ONE-POLE RESPONSE
def one_pole_pulse(t, gain, tau, delay):
    """Analytic response of gain/(1 + s tau), delayed, to the one-UI pulse with linear ramps."""
    def integral(x):
        x = np.maximum(x, 0.0)
        return gain * (x - tau * (1 - np.exp(-x / tau)))

    def ramp(x):
        return (integral(x) - integral(x - RAMP)) / RAMP

    return ramp(t - delay) - ramp(t - delay - UI)


def test_pulse_matches_one_pole_analytic():
    gain, tau, delay = 2e4, 100e-12, 200e-12
    frequency = 10e6 * np.arange(1, 2501)
    response = gain / (1 + 2j * np.pi * frequency * tau) * np.exp(-2j * np.pi * frequency * delay)
    pulse, _ = block_params.pulse_from_response(frequency, response, step=5e-12, length=6e-9)
    t = 5e-12 * np.arange(pulse.size)
    expected = one_pole_pulse(t, gain, tau, delay)
    assert pulse.size == 1200
    assert np.max(np.abs(pulse - expected)) < 0.01 * expected.max()
    assert abs(t[np.argmax(pulse)] - t[np.argmax(expected)]) <= 5e-12


def test_pulse_area_is_gain_times_ui():
    frequency = 10e6 * np.arange(1, 2501)
    response = 1e4 / (1 + 2j * np.pi * frequency * 80e-12)
    pulse, _ = block_params.pulse_from_response(frequency, response)
    ratio = block_params.check_pulse_area(pulse, 5e-12, response[9])
    assert ratio == pytest.approx(1.0, abs=0.01)
    with pytest.raises(ValueError):
        block_params.check_pulse_area(2 * pulse, 5e-12, response[9])


def test_pulse_rejects_uneven_grid():
    frequency = np.array([1e7, 2e7, 4e7])
    with pytest.raises(ValueError):
        block_params.pulse_from_response(frequency, np.ones(3))


# TANH FIT
def test_tanh_fit_recovers_swing_and_gain():
    x = np.linspace(-0.06, 0.06, 481)
    y = 0.21 * np.tanh(30.0 * (x - 0.002) / 0.21) + np.random.default_rng(1).normal(0, 1e-4, x.size)
    swing, gain, shift, rms = block_params.tanh_fit(x, y)
    assert swing == pytest.approx(0.21, rel=0.01)
    assert gain == pytest.approx(30.0, rel=0.02)
    assert shift == pytest.approx(0.002, abs=2e-4)
    assert rms < 2e-4


# CLOCK PHASE
def test_settled_edge_of_a_known_clock():
    t = np.arange(0, 10e-9, 2e-12)
    phase = 337e-12
    clock = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * (t - phase) / 1e-9) * 8)
    edge, change = block_params.settled_edge(t, clock, 0.9, 5e-9, 9e-9)
    assert edge == pytest.approx(phase, abs=0.5e-12)
    assert abs(change) < 0.5e-12


def test_loop_corner_of_a_one_pole_high_pass():
    frequency = np.logspace(3, 8, 201)
    magnitude = 1e4 * frequency / np.sqrt(frequency ** 2 + 3e5 ** 2)
    assert block_params.low_corner(frequency, magnitude, magnitude[-1]) == pytest.approx(3e5, rel=0.01)


# NGSPICE OUTPUT
def test_garbled_output_fails(tmp_path):
    (tmp_path / "grid.txt").write_text("1e7 0.5 1e7\n2e7 nonsense 2e7 0.1\n")
    with pytest.raises(MeasurementError, match="frontend"):
        block_params.read_table(tmp_path, "grid.txt", 2, "frontend")


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="clock"):
        block_params.read_table(tmp_path, "clock_steps.txt", 2, "clock")


def test_missing_figure_fails(tmp_path):
    text = "tia_cm_v = 1.31\nnoise_30ghz_v = nan\nones                =  8.9e-01 from=  1.5e-09 to=  3.5e-09\n"
    with pytest.raises(MeasurementError, match="noise_30ghz_v"):
        block_params.figures(tmp_path, text, ["tia_cm_v", "noise_30ghz_v"], "frontend")
    with pytest.raises(MeasurementError, match="sink_max_a.*frontend.log"):
        block_params.figures(tmp_path, text, ["sink_max_a"], "frontend")
    assert block_params.figures(tmp_path, text, ["tia_cm_v"], "frontend") == {"tia_cm_v": 1.31}


def test_a_figure_printed_twice_fails(tmp_path):
    with pytest.raises(MeasurementError, match="twice"):
        block_params.figures(tmp_path, "decide_1mv_ps = 260\ndecide_1mv_ps = 270\n", ["decide_1mv_ps"], "sampler_time")


def test_log_failures_are_found():
    assert block_params.log_failure("Note: Dynamic gmin stepping completed\n") is None
    assert block_params.log_failure("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    assert block_params.log_failure("Error: measure  ones  : out of interval\n")
    assert block_params.log_failure("doAnalyses: TRAN:  Timestep too small\n")


# PARAMETER FILE
def sample_values():
    values = {name: 1.0 for name in block_params.SCALARS}
    values |= {"pulse_v": np.linspace(0, 1, 10), "ck_i_ps": np.arange(64.0), "ck_ib_ps": np.arange(64.0) + 500,
               "clock_delay_temp_ps": np.array([20.0, 0.0, -9.0]), "decide_mv": np.array([20, 5, 2, 1, 0.5, 0.2]),
               "decide_ps": np.array([180.0, 220, 240, 260, 300, 1341])}
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    block_params.write_params(path, sample_values())
    assert path.read_text().startswith("# Generated by tools/block_params.py")
    back = block_params.read_params(path)
    assert back["ck_ib_ps"][63] == 563.0
    assert back["clock_delay_temp_ps"].tolist() == [20.0, 0.0, -9.0]
    assert back["decide_mv"].tolist() == [20, 5, 2, 1, 0.5, 0.2]
    assert back["decide_ps"][5] == 1341.0
    assert "decide_ps 0 180" in path.read_text() and "noise_band_hz 0 1" in path.read_text()


def test_parameter_file_rejects_gaps_and_unknown_names(tmp_path):
    path = tmp_path / "model.params"
    block_params.write_params(path, sample_values())
    text = path.read_text()
    (tmp_path / "gap.params").write_text(text.replace("ck_i_ps 5 5\n", ""))
    with pytest.raises((ValueError, MeasurementError)):
        block_params.read_params(tmp_path / "gap.params")
    (tmp_path / "unknown.params").write_text(text + "gain_db 0 3\n")
    with pytest.raises(ValueError):
        block_params.read_params(tmp_path / "unknown.params")


def test_missing_parameter_is_refused(tmp_path):
    values = sample_values()
    del values["noise_v"]
    with pytest.raises(MeasurementError, match="noise_v"):
        block_params.write_params(tmp_path / "model.params", values)
    values = sample_values() | {"ck_i_ps": np.arange(63.0)}
    with pytest.raises(MeasurementError, match="ck_i_ps"):
        block_params.write_params(tmp_path / "model.params", values)


# CLOCK LOAD
def flops_by_clock(text):
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 7 and words[0].lower().startswith("x") and words[6] in ("dff", "dff_sync"):
            counts[(words[2], words[6])] = counts.get((words[2], words[6]), 0) + 1
    return counts


def test_clock_load_holds_the_deserialiser_flops():
    flops = flops_by_clock((block_params.ROOT / "spice/deser.sp").read_text())
    load = (block_params.ROOT / "benches/lib/quad_clock.sp").read_text()
    ports = {"ck": "ck_i", "ckb": "ck_ib"}
    sensed = {node: port for port, node in re.findall(r"(?m)^vsense_\w+ (\w+) (\w+) 0", load)}
    copied = {port: int(gain) for port, gain in re.findall(r"(?m)^fflops_\w+ (\w+) \w+ \w+ (\d+)", load)}
    held = {}
    for (node, kind), count in flops_by_clock(load).items():
        port = sensed.get(node, node)
        extra = copied[port] if node in sensed else 0
        held[(ports[port], kind)] = held.get((ports[port], kind), 0) + count + extra
    assert held == {key: count for key, count in flops.items() if key[0] in ports.values()}


def test_phase_table_has_no_ideal_load():
    deck = block_params.fill_deck(block_params.DECKS / "clock.sp", "header.spice", "")
    assert "clock_load" in deck
    assert not re.search(r"(?m)^c\w* ck_i", deck)


# DECK RUNS
DIVIDER = """* divider
.include {models}
.subckt half top bottom
r1 top middle 1k
r2 middle bottom 1k
.ends half
vsupply top 0 {volts}
xdivider top 0 half
.control
op
wrdata divider.txt v(xdivider.middle)
echo "result middle_v = $&v(xdivider.middle)"
.endc
.end
"""


def divider(tmp_path, volts=1.8):
    models = tmp_path / "models.spice"
    if not models.exists():
        models.write_text(".param unit=1\n")
    return DIVIDER.format(models=models, volts=volts)


def test_every_run_simulates_in_its_own_folder(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        folder.mkdir()
    for folder, volts in ((first, 1.8), (second, 1.8), (second, 1.2)):
        block_params.CPU_SECONDS.pop("divider", None)
        text = block_params.run_deck(folder, "divider", divider(tmp_path, volts))
        assert float(re.search(r"result middle_v = (\S+)", text)[1]) == pytest.approx(volts / 2, rel=1e-6)
        assert "divider" in block_params.CPU_SECONDS
        assert sorted(path.name for path in folder.iterdir()) == ["divider.log", "divider.sp", "divider.txt"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first", "models.spice", "second"]


def test_a_failed_deck_raises(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    broken = divider(tmp_path).replace("xdivider top 0 half", "xdivider top 0 missing")
    with pytest.raises(MeasurementError, match="divider.sp failed"):
        block_params.run_deck(folder, "divider", broken)


def test_a_missing_data_file_raises(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    deck = divider(tmp_path).replace("op\n", "op\nif 0\n  wrdata other.txt v(top)\nend\n")
    with pytest.raises(MeasurementError, match="wrote no other.txt"):
        block_params.run_deck(folder, "divider", deck)


# BLOCK DECKS
BLOCK_DECKS = ["frontend", "la", "sampler", "clock", "deser"]


@pytest.mark.parametrize("name", BLOCK_DECKS)
def test_every_block_has_a_plain_deck(name):
    path = block_params.DECKS / f"{name}.sp"
    lines = path.read_text().splitlines()
    assert lines[0] and lines[0][0] not in "*.+"
    assert "set num_threads=1" in lines and lines[-1] == ".end"
    for line in lines:
        found = re.match(r"(?i)\.(include|lib)\s+(\S+)", line)
        if found:
            assert Path(os.path.expandvars(found[2])).is_absolute() or (block_params.ROOT / found[2]).is_file()
            assert Path(os.path.expandvars(found[2])).is_file() or (block_params.ROOT / found[2]).is_file()


def kit_header(path):
    """The kit's typical section with absolute paths, which each deck's .lib line reads."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = re.search(r"(?ms)^\.lib tt\n(.*?)^\.endl", library.read_text())[1]
    path.write_text(re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", section))


def test_block_decks_parse_as_written(tmp_path):
    """Each deck as a designer runs it from the project's root, its analyses left out."""
    kit_header(tmp_path / "kit.spice")
    for name in BLOCK_DECKS:
        text = (block_params.DECKS / f"{name}.sp").read_text()
        text = re.sub(r"(?m)^\.lib .*$", f".include {tmp_path / 'kit.spice'}", text)
        text = re.sub(r"(?s)\.control.*?\.endc\n", ".control\nquit\n.endc\n", text)
        deck = tmp_path / f"{name}.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=block_params.ROOT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        problem = block_params.log_failure(done.stdout + done.stderr)
        assert done.returncode == 0 and problem is None, f"{name}: {problem}"


def test_fill_deck_takes_the_corner_and_the_values(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("block title\n.lib $PDK_ROOT/x.lib tt\n.include spice/la.sp\n.include benches/lib/quad_clock.sp\n"
                    ".param vdd=1.8\n.temp 27\n.param gain=1\n.include benches/blocks/clock_codes.sp\nr1 a 0 {gain}\n.end\n")
    text = block_params.fill_deck(deck, "/corner/header.spice", "* cells", {"gain": "2.5"})
    lines = text.splitlines()
    assert lines[:3] == ["block title", ".include /corner/header.spice", "* cells"]
    assert ".param gain=2.5" in lines and f".include {block_params.DECKS / 'clock_codes.sp'}" in lines
    assert not any(line.startswith((".lib", ".temp", ".param vdd", ".include spice", ".include benches/lib")) for line in lines)
    with pytest.raises(MeasurementError, match="offset"):
        block_params.fill_deck(deck, "header.spice", "", {"offset": "1"})


def test_clock_code_drivers_are_current():
    path = block_params.DECKS / "clock_codes.sp"
    assert path.read_text().splitlines()[1:] == block_params.code_drivers().splitlines()


def test_block_decks_need_every_figure(tmp_path, monkeypatch):
    models = tmp_path / "models.spice"
    models.write_text(".param vdd=1.8\n")
    levels = {"20mv": 180, "5mv": 220, "2mv": 240, "1mv": 260, "0p5mv": 300, "0p2mv": 1341}
    echoes = "\n".join(f'echo "decide_{name}_ps = {value}"' for name, value in levels.items())
    deck = tmp_path / "sampler_time.sp"
    deck.write_text(f"timing\n.include spice/sampler.sp\nvsupply vdd 0 {{vdd}}\nr1 vdd 0 1k\n.control\nop\n{echoes}\n"
                    'echo "regen_tau_ps = 41.5"\n.endc\n.end\n')
    monkeypatch.setattr(block_params, "SAMPLER_TIME", deck)
    folder = tmp_path / "run"
    folder.mkdir()
    values, _ = block_params.measure_sampler_time(folder, models, "")
    assert values["decide_mv"].tolist() == [20, 5, 2, 1, 0.5, 0.2]
    assert values["decide_ps"].tolist() == list(levels.values()) and values["regen_tau_ps"] == 41.5
    deck.write_text(deck.read_text().replace('echo "regen_tau_ps = 41.5"\n', ""))
    with pytest.raises(MeasurementError, match="regen_tau_ps"):
        block_params.measure_sampler_time(tmp_path / "run", models, "")


# NOISE BAND
def two_pole(frequency, corner, level):
    return level / (1 + (frequency / corner) ** 2)


def test_noise_band_of_a_known_spectrum():
    # The density falls 20 dB at three times the corner, and its power integrates to arctan there.
    frequency = np.logspace(5, np.log10(30e9), 111)
    corner, level = 2e9, 400e-9
    noise, band = block_params.noise_band(frequency, two_pole(frequency, corner, level))
    expected = level * np.sqrt(corner * (3 / 20 + np.arctan(3) / 2))
    assert band == pytest.approx(3 * corner, rel=0.01)
    assert noise == pytest.approx(expected, rel=0.005)


def test_noise_band_looks_past_the_loop_peaking():
    frequency = np.logspace(5, np.log10(30e9), 111)
    density = two_pole(frequency, 2e9, 400e-9) + 1.2e-6 * np.exp(-np.log(frequency / 4e5) ** 2)
    _, band = block_params.noise_band(frequency, density)
    assert band == pytest.approx(6e9, rel=0.02)


def test_noise_band_must_end_inside_the_sweep():
    frequency = np.logspace(5, np.log10(3e9), 60)
    with pytest.raises(ValueError, match="20 dB"):
        block_params.noise_band(frequency, two_pole(frequency, 2e9, 400e-9))


def test_noise_integral_of_a_flat_density():
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    assert block_params.noise_integral(frequency, np.full(4, 1e-8)) == pytest.approx(1e-8 * np.sqrt(1e8 - 1e5))


# SUPPLY REJECTION
def supply_sweep():
    """The front-end deck's supply sweep, which ngspice spreads evenly over 1 to 500 MHz at 20 a decade."""
    return np.geomspace(1e6, 500e6, 54)


def resonant(frequency, low, peak, at):
    """Response that sits at low far from at and rises to peak there (Q of 2)."""
    x = frequency / at
    return low + (peak - low) * 1j * x / 2 / (1 - x ** 2 + 1j * x / 2)


def test_supply_current_of_a_known_response():
    frequency = supply_sweep()
    signal = np.full(frequency.size, 12500.0 + 0j)
    # 0.25 V/V at 200 MHz over 12.5 kohm is 20 uA/V, in phase with the photocurrent
    per_volt, worst_hz, phase = block_params.supply_current(frequency, resonant(frequency, 0.03, 0.25, 200e6),
                                                            signal, 12500.0)
    assert per_volt == pytest.approx(20e-6, rel=0.01)
    assert worst_hz == pytest.approx(200e6, rel=0.06)
    assert abs(phase) < 5
    # against the photocurrent the same response is a negative current
    per_volt, _, phase = block_params.supply_current(frequency, -resonant(frequency, 0.03, 0.25, 200e6), signal,
                                                     12500.0)
    assert per_volt == pytest.approx(-20e-6, rel=0.01) and abs(phase) > 175
    # an inverting signal path turns the sign back
    per_volt, _, _ = block_params.supply_current(frequency, -resonant(frequency, 0.03, 0.25, 200e6), -signal,
                                                 12500.0)
    assert per_volt == pytest.approx(20e-6, rel=0.01)


def test_supply_current_takes_the_worst_end():
    frequency = supply_sweep()
    signal = np.full(frequency.size, 12500.0 + 0j)
    rising = 0.05 + 0.2 * (np.log10(frequency) - 6) / (np.log10(500e6) - 6)
    for response, worst in ((rising, 500e6), (rising[::-1], 1e6)):
        per_volt, worst_hz, _ = block_params.supply_current(frequency, response + 0j, signal, 12500.0)
        assert per_volt == pytest.approx(0.25 / 12500.0, rel=1e-6)
        assert worst_hz == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda f, s, g: (f[5:], s[5:], g[5:]), "does not reach"),
    (lambda f, s, g: (f[:-3], s[:-3], g[:-3]), "does not reach"),
    (lambda f, s, g: (f, np.where(f > 1e8, np.nan, s), g), "not finite"),
    (lambda f, s, g: (f, s, g[:-1]), "do not match"),
    (lambda f, s, g: (f, 1j * s, g), "degrees from the signal"),
    (lambda f, s, g: (f, s, 0 * g), "no transimpedance")])
def test_supply_current_refuses_a_bad_sweep(change, words):
    frequency = supply_sweep()
    sweep = change(frequency, np.full(frequency.size, 0.1 + 0j), np.full(frequency.size, 12500.0 + 0j))
    with pytest.raises(ValueError, match=words):
        block_params.supply_current(*sweep, 12500.0)


def write_sweep(path, frequency, response):
    rows = [f"{f:.6e} {value.real:.9e} {f:.6e} {value.imag:.9e}" for f, value in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def test_supply_current_from_the_deck_files(tmp_path):
    frequency = supply_sweep()
    write_sweep(tmp_path / "fe_supply.txt", frequency, -resonant(frequency, 0.03, 0.25, 200e6))
    write_sweep(tmp_path / "fe_supply_signal.txt", frequency, np.full(frequency.size, 12000.0 + 300j))
    values, checks = block_params.measure_supply(tmp_path, 12500.0)
    assert values["fe_supply_a_per_v"] == pytest.approx(-20e-6, rel=0.01)
    assert checks["fe_supply_worst_hz"] == pytest.approx(200e6, rel=0.06)

    (tmp_path / "fe_supply.txt").write_text((tmp_path / "fe_supply.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError, match="frontend"):
        block_params.measure_supply(tmp_path, 12500.0)
    (tmp_path / "fe_supply.txt").unlink()
    with pytest.raises(MeasurementError, match="frontend"):
        block_params.measure_supply(tmp_path, 12500.0)
