import ast
import re
from pathlib import Path

import numpy as np
import pytest

import lane
import plot_scan
import spice_run
import stimulus

FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


# OPERATING POINT
def test_every_stepping_failed():
    assert not spice_run.operating_point_converged(FAILED_LOG)


def test_transient_op_after_every_failure_fails():
    assert not spice_run.operating_point_converged(FAILED_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_a_later_method_completed():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert spice_run.operating_point_converged(log)


def test_no_stepping_needed():
    assert spice_run.operating_point_converged("Circuit: lane\nNo. of Data Rows : 100\n")


def test_a_second_failure_after_success_fails():
    log = "Note: Dynamic gmin stepping completed\nWarning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert not spice_run.operating_point_converged(log)


def test_operating_point_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(ctlp)\tvoltage\n"
                    "\t1\tv(xtia.gatep)\tvoltage\n\t2\ti(vip)\tcurrent\nValues:\n 0\t0.61\n\t0.83\n\t-1e-3\n")
    voltages = lane.read_operating_point(path)
    assert voltages == {"v(ctlp)": 0.61, "v(xtia.gatep)": 0.83, "i(vip)": -1e-3}
    lines = lane.nodesets(voltages).splitlines()
    assert ".nodeset v(xrx.ctlp)=0.610000" in lines
    assert ".nodeset v(xrx.xtia.gatep)=0.830000" in lines
    assert len(lines) == 2


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t0.61\n")
    with pytest.raises(SystemExit):
        lane.read_operating_point(path)


def test_nodesets_need_the_loop_control():
    with pytest.raises(SystemExit):
        lane.nodesets({"v(tiap)": 1.2})


# TRIMS
def test_trim_bits_are_twos_complement():
    levels = lane.trim_levels({"d0": -1, "d1": 5, "e0": -32, "e1": 31})
    assert [levels[f"trim_d0_{bit}"] for bit in range(6)] == [1] * 6
    assert [levels[f"trim_d1_{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [levels[f"trim_e0_{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [levels[f"trim_e1_{bit}"] for bit in range(6)] == [1, 1, 1, 1, 1, 0]


def test_trim_out_of_range_fails():
    with pytest.raises(SystemExit):
        lane.trim_levels({"d0": 32, "d1": 0, "e0": 0, "e1": 0})


# LEAD OFFSET
def test_lead_offset_is_the_mean_over_the_lead():
    time = np.linspace(0, 8e-9, 801)
    eye = np.where(time <= lane.LEAD, 3e-3, 0.2)
    assert lane.lead_offset(time, eye) == pytest.approx(3e-3, rel=1e-3)
    assert lane.lead_offset(time, -eye) == pytest.approx(-3e-3, rel=1e-3)


def test_lead_offset_weights_by_time():
    time = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.001e-9, 4e-9, 400), np.linspace(4.1e-9, 5e-9, 10)])
    eye = np.where((time > 1e-9) & (time <= lane.LEAD), 1.0, 0.0)
    assert lane.lead_offset(time, eye) == pytest.approx(0.75, abs=1e-3)


# SUPPLY STEPS
@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_supply_steps_stay_in_range(vdd):
    for step in lane.supply_steps(vdd):
        assert abs(abs(step) - 0.09) < 1e-9
        assert 1.71 - 1e-9 <= vdd + step <= 1.89 + 1e-9


def test_all_nodesets_skip_device_nodes():
    voltages = {f"v(n{index})": 0.5 for index in range(120)}
    voltages["v(m.xrx.xm1.msky130_fd_pr__nfet_01v8#body)"] = 0.0
    voltages["i(vip)"] = -1e-3
    lines = lane.all_nodesets(voltages).splitlines()
    assert len(lines) == 120
    assert all("#" not in line and line.startswith(".nodeset v(n") for line in lines)


def test_all_nodesets_skip_bench_supplies_and_the_logic_model():
    voltages = {f"v(n{index})": 0.5 for index in range(120)}
    voltages["v(board_vdd_fe)"] = 1.8
    voltages["v(xlogic.clock_return)"] = 0.0
    voltages["v(xrx.xlogic_like)"] = 0.3
    lines = lane.all_nodesets(voltages).splitlines()
    assert len(lines) == 121
    assert not any("board_" in line or "(xlogic." in line for line in lines)


def test_all_nodesets_need_a_whole_lane():
    with pytest.raises(SystemExit):
        lane.all_nodesets({"v(a)": 1.0})


# EYE SCAN LOG
SCAN_LOG = """fw word 100: state 4, status 0x1014
fw word 2231: scan point 0 errors 0 bits 2048 code 11 mean -1
fw word 2971: scan point 1 errors 0 bits 2048 code 12 mean 0
fw word 3713: scan point 2 errors 7 bits 2048 code 12 mean 0
fw word 4457: scan point -1 errors 0 bits 2048 code 11 mean 0
fw word 5203: scan point -2 errors 0 bits 2048 code 12 mean 0
fw word 5951: scan point -3 errors 40 bits 2048 code 12 mean -1
fw word 5951: scan 1 edges -2 and 1, width 4 codes, centre -0.5 codes from the lock point
fw word 9000: scan point 1 errors 3 bits 2048 code 40 mean 2
fw word 9800: scan point 0 errors 0 bits 2048 code 44 mean 2
fw word 9800: scan 2 edges -2 and 0, width 3 codes, centre -1.0 codes from the lock point
"""


def test_scan_points_by_scan():
    rows = lane.scan_points(SCAN_LOG)
    assert rows[0] == [1, 2231, 0, 0, 2048, 11]
    assert [row[0] for row in rows] == [1] * 6 + [2] * 2
    assert [row[3] for row in rows] == [0, 0, 7, 0, 0, 40, 3, 0]


@pytest.mark.parametrize("log", [SCAN_LOG + "fw word 9900: scan point 1 errors 0 bits 2048 code 4 mean 2\n",
                                 "fw word 1: state 4\n",
                                 "fw word 5951: scan 1 edges -2 and 1, width 4 codes, centre -0.5 codes\n"])
def test_unfinished_or_missing_scan_fails(log):
    with pytest.raises(SystemExit):
        lane.scan_points(log)


def test_scanned_width_is_the_narrower_run():
    assert lane.scanned_width({"plus": 24, "minus": 23}) == 23
    assert lane.scanned_width({"plus": 21, "minus": 26}) == 21
    with pytest.raises(SystemExit):
        lane.scanned_width({})


def test_centre_shift_places_points_at_their_applied_codes():
    # applied codes 10, 11 and 13 clean, 9 and 14 failed: the eye is 10 to 13, centred at 11.5
    rows = lane.scan_points(SCAN_LOG)
    assert lane.centre_shift(rows, 11) == 0
    assert lane.centre_shift(rows, 10) == 1
    assert lane.centre_shift(rows, 13) == -1


def test_centre_shift_needs_a_clean_lock_code():
    with pytest.raises(SystemExit):
        lane.centre_shift(lane.scan_points(SCAN_LOG), 30)
    with pytest.raises(SystemExit):
        lane.centre_shift(lane.scan_points(SCAN_LOG), 9)


def test_centre_shift_takes_a_lock_code_that_no_burst_applied():
    # no burst applied the lock code 11
    log = "".join(f"fw word {100 * n}: scan point {offset} errors {errors} bits 2048 code {code} mean 0\n"
                  for n, (offset, errors, code) in enumerate([(0, 0, 10), (2, 0, 11), (3, 0, 11), (4, 1, 10),
                                                              (-1, 0, 11), (-4, 0, 10), (-5, 3, 10)]))
    rows = lane.scan_points(log + "fw word 900: scan 1 edges -4 and 3, width 8 codes, centre -0.5 codes\n")
    # positions from code 11: clean -1, 2, 3 and -5, failed 3 and -6, so the edges are 2 and -5 and the centre -1.5
    assert lane.centre_shift(rows, 11) == -1


# BATHTUB PLOT INPUTS
def test_plot_reads_the_scan_file(tmp_path):
    path = tmp_path / "scan_plus.txt"
    lane.write_scan(path, lane.scan_points(SCAN_LOG))
    data = plot_scan.read_points(path)
    assert data.shape == (8, 6) and data[2, 2] == 2 and data[2, 3] == 7


@pytest.mark.parametrize("text", ["# scan word offset errors bits code\n1 2 3 4\n1 2 3 4\n",
                                  "1 2 0 3000 2048 11\n1 3 1 0 2048 11\n", ""])
def test_plot_rejects_a_garbled_scan_file(tmp_path, text):
    path = tmp_path / "scan_plus.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_scan.read_points(path)


def test_plot_edges_need_both_runs(tmp_path):
    path = tmp_path / "scan_eye.txt"
    path.write_text("# run a b c d\nplus -15 -12 13 16\nminus -15 -12 13 15\n")
    assert plot_scan.read_edges(path)["minus"] == (-15, -12, 13, 15)
    path.write_text("plus -15 -12 13 16\n")
    with pytest.raises(SystemExit):
        plot_scan.read_edges(path)
    path.write_text("plus -15 -12 13 16\nminus -15 -12 13.5 15\n")
    with pytest.raises(SystemExit):
        plot_scan.read_edges(path)


# MODEL RUNS WHOSE TRAINING FAILS
def fake_model(tmp_path, text, code):
    binary = tmp_path / "Vfake"
    binary.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {code}\n")
    binary.chmod(0o755)
    return binary


def test_a_failed_training_returns_its_error_where_allowed(tmp_path):
    binary = fake_model(tmp_path, "train_error = 5\nmodel_asserts = 0\n", 1)
    assert lane.run_model(tmp_path, "run", binary, {}, training_may_fail=True) == {"train_error": 5.0}
    with pytest.raises(SystemExit):
        lane.run_model(tmp_path, "run", binary, {})


def test_a_crash_without_train_error_fails_even_where_training_may_fail(tmp_path):
    binary = fake_model(tmp_path, "model_assert: 1.000 ns: code moves\n", 1)
    with pytest.raises(SystemExit):
        lane.run_model(tmp_path, "run", binary, {}, training_may_fail=True)


# RAIL RIPPLE
def test_peak_to_peak_of_a_known_ripple():
    time = np.linspace(0, 10e-9, 2001)
    rail = 1.8 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert lane.peak_to_peak(time, rail, 2e-9, 9e-9) == pytest.approx(4e-3, rel=1e-3)


def test_peak_to_peak_counts_only_the_window():
    time = np.linspace(0, 10e-9, 1001)
    rail = np.where(time < 3e-9, 1.9, 1.8) + np.where(time > 8e-9, -0.1, 0.0)
    assert lane.peak_to_peak(time, rail, 4e-9, 7e-9) == pytest.approx(0.0, abs=1e-12)
    assert lane.peak_to_peak(time, rail, 2e-9, 7e-9) == pytest.approx(0.1)


def test_peak_to_peak_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert lane.peak_to_peak(time, np.array([0.0, 1.0, 0.0]), 0.25, 0.75) == pytest.approx(0.5)


def test_peak_to_peak_of_a_garbled_rail_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(SystemExit):
        lane.peak_to_peak(time, np.full(11, np.nan), 0, 1e-9)
    with pytest.raises(SystemExit):
        lane.peak_to_peak(time, np.zeros(10), 0, 1e-9)
    with pytest.raises(SystemExit):
        lane.peak_to_peak(time, np.zeros(11), 0, 2e-9)


# TIMING AGAINST THE MODEL
def synthetic_lane(rise_phase, fall_phase, skew=0.0):
    """A ck_i and ck_ib pair and an LA output that crosses zero at known phases from ck_i's rising edges."""
    time = np.arange(0, 40e-9, 1e-12)
    ck_i = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * (time - 0.2e-9 - skew) / 1e-9) * 10)
    ck_ib = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * (time - 0.7e-9 - skew) / 1e-9) * 10)
    # Bits toggle every UI, with rising crossings at rise_phase after a ck_i edge and falling ones at fall_phase
    # after a ck_ib edge.
    eye = np.zeros_like(time)
    for start in np.arange(0.2e-9 + skew, 40e-9, 1e-9):
        eye += np.tanh((time - start - rise_phase) / 10e-12) - np.tanh((time - start - 0.5e-9 - fall_phase) / 10e-12)
    return time, eye - 1.0, ck_i, ck_ib


def test_crossing_phases_on_a_synthetic_lane():
    time, eye, ck_i, ck_ib = synthetic_lane(240e-12, 265e-12, skew=0.13e-9)
    phases = lane.crossing_phases(time, eye, ck_i, 0.9, 16e-9)
    assert np.mean(phases["rise"]) == pytest.approx(240e-12, abs=1e-12)
    assert np.mean(phases["fall"]) == pytest.approx(265e-12, abs=1e-12)
    assert phases["rise"].size >= 20 and phases["fall"].size >= 20
    assert lane.crossing_margin(time, eye, (ck_i, ck_ib), 0.9, 16e-9) == pytest.approx(235e-12, abs=1e-12)


def test_crossing_phase_wraps_at_the_ui():
    # A crossing 480 ps after ck_i is 20 ps before ck_ib, and one 520 ps after it is 20 ps past ck_ib.
    time, eye, ck_i, _ = synthetic_lane(480e-12, 20e-12)
    phases = lane.crossing_phases(time, eye, ck_i, 0.9, 16e-9)
    assert np.mean(phases["rise"]) == pytest.approx(480e-12, abs=1e-12)
    assert np.mean(phases["fall"]) == pytest.approx(20e-12, abs=1e-12)


def test_phase_mean_is_taken_on_the_circle():
    assert lane.phase_mean(np.array([250e-12, 260e-12])) == pytest.approx(255e-12, abs=1e-15)
    assert lane.phase_mean(np.array([490e-12, 10e-12])) in (pytest.approx(0.0, abs=1e-15), pytest.approx(500e-12, abs=1e-15))
    assert lane.phase_mean(np.array([480e-12, 500e-12 - 1e-15, 5e-12])) == pytest.approx(495e-12, abs=0.1e-12)


def test_a_flat_output_has_no_crossing():
    time, _, ck_i, _ = synthetic_lane(240e-12, 265e-12)
    with pytest.raises(SystemExit):
        lane.crossing_phases(time, np.full(time.size, 0.2), ck_i, 0.9, 16e-9)


# MODULES
def imported(path):
    tree = ast.parse(path.read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
    return names


def test_lane_and_block_params_do_not_import_each_other():
    tools = Path(lane.__file__).parent
    assert "block_params" not in imported(tools / "lane.py")
    assert "lane" not in imported(tools / "block_params.py")


def test_bench_sources_live_once():
    tools = Path(lane.__file__).parent
    defined = [path.name for path in sorted(tools.glob("*.py")) if re.search(r"(?m)^def driven\(", path.read_text())]
    assert defined == ["stimulus.py"]
    assert stimulus.driven({"hold": 0}) == "v_hold hold_drive 0 0.0000\nr_hold hold_drive hold 1k"
    subcircuit_helpers = [path.name for path in sorted(tools.glob("*.py")) if re.search(r"(?m)^def (drop_|used_)?subcircuits\(", path.read_text())]
    assert subcircuit_helpers == ["corner.py"]
