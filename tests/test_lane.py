import numpy as np
import pytest

import lane

FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


# OPERATING POINT
def test_every_stepping_failed():
    assert not lane.operating_point_converged(FAILED_LOG)


def test_transient_op_after_every_failure_fails():
    assert not lane.operating_point_converged(FAILED_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_a_later_method_completed():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert lane.operating_point_converged(log)


def test_no_stepping_needed():
    assert lane.operating_point_converged("Circuit: lane\nNo. of Data Rows : 100\n")


def test_a_second_failure_after_success_fails():
    log = "Note: Dynamic gmin stepping completed\nWarning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert not lane.operating_point_converged(log)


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


def test_all_nodesets_need_a_whole_lane():
    with pytest.raises(SystemExit):
        lane.all_nodesets({"v(a)": 1.0})
