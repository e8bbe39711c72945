import pytest

from flow_report import ReportError, antenna_violations, drc_violations, main, worst_slacks
from reset_test import ROOT

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def figures(capsys, *timing, drc="flow_drc_two.rpt", antenna="flow_antenna_one.txt"):
    status = main(["--drc", str(CASES / drc), "--route-log", str(CASES / "flow_route.txt"),
                   "--antenna", str(CASES / antenna), "--timing", *(str(CASES / name) for name in timing)])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


# KNOWN ANSWERS
def test_violations_add_drc_and_last_antenna_check():
    log = text("flow_route.txt")
    assert drc_violations(text("flow_drc_two.rpt"), log) == 2
    assert antenna_violations(log, text("flow_antenna_one.txt")) == 1


def test_figures_of_the_two_corners(capsys):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_fast.rpt")
    assert status == 0
    assert values == {"violations": "3", "setup_slack_ns": "-0.1250", "hold_slack_ns": "0.0450"}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_either_order(order):
    setup, hold = worst_slacks([text(f"flow_timing_{corner}.rpt") for corner in order])
    assert setup == -0.125
    assert hold == 0.045


# MISSING AND GARBLED INPUT
def test_missing_report_fails(capsys):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_missing.rpt")
    assert status == 1 and values == {}


def test_missing_antenna_report_fails(capsys):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_fast.rpt", antenna="flow_none.txt")
    assert status == 1 and values == {}


def test_garbled_slack_fails(capsys):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_garbled.rpt")
    assert status == 1 and values == {}


def test_garbled_drc_report_fails(capsys):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_fast.rpt", drc="flow_drc_garbled.rpt")
    assert status == 1 and values == {}


def test_unconstrained_endpoint_fails():
    with pytest.raises(ReportError, match="check_setup"):
        worst_slacks([text("flow_timing_unconstrained.rpt")])


def test_corner_twice_fails():
    with pytest.raises(ReportError, match="twice"):
        worst_slacks([text("flow_timing_slow.rpt"), text("flow_timing_slow.rpt")])


def test_drc_report_and_log_must_agree():
    with pytest.raises(ReportError, match="last count"):
        drc_violations(text("flow_drc_two.rpt").split("violation type: Cut")[0], text("flow_route.txt"))


def test_routing_log_without_counts_fails():
    with pytest.raises(ReportError):
        drc_violations("", "[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(ReportError):
        antenna_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_antenna_report_must_agree_with_log():
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert antenna_violations(clean, "") == 0
    with pytest.raises(ReportError):
        antenna_violations(clean, text("flow_antenna_one.txt"))


def test_clean_route_has_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 19.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert drc_violations("", log) == 0
    with pytest.raises(ReportError):
        drc_violations(text("flow_drc_two.rpt"), log)
