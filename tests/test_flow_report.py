import pytest

from flow_report import ReportError, antenna_violations, drc_violations, main, total_power_mw, worst_slacks
from reset_test import ROOT

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def figures(capsys, *timing, drc="flow_drc_two.rpt", antenna="flow_antenna_one.txt", power="flow_power_typical.txt"):
    status = main(["--drc", str(CASES / drc), "--route-log", str(CASES / "flow_route.txt"),
                   "--antenna", str(CASES / antenna), "--timing", *(str(CASES / name) for name in timing),
                   "--power", str(CASES / power)])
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
    assert values == {"violations": "3", "setup_slack_ns": "-0.1250", "hold_slack_ns": "0.0450",
                      "power_mw": "2.4680", "energy_pj": "1.2340"}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_either_order(order):
    setup, hold = worst_slacks([text(f"flow_timing_{corner}.rpt") for corner in order])
    assert setup == -0.125
    assert hold == 0.045


def test_power_in_milliwatts():
    assert total_power_mw(text("flow_power_typical.txt")) == pytest.approx(2.468, rel=1e-4)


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


# POWER REPORT
@pytest.mark.parametrize("name", ["flow_power_garbled.txt", "flow_power_truncated.txt", "flow_power_missing.txt"])
def test_bad_power_report_fails(capsys, name):
    status, values = figures(capsys, "flow_timing_slow.rpt", "flow_timing_fast.rpt", power=name)
    assert status == 1 and values == {}


def test_power_report_without_table_fails():
    with pytest.raises(ReportError, match="one power table"):
        total_power_mw(text("flow_power_typical.txt").split("Group")[0])


@pytest.mark.parametrize("unit", ["mW", "uW", "Milliwatts"])
def test_power_in_other_units_fails(unit):
    with pytest.raises(ReportError, match="watts"):
        total_power_mw(text("flow_power_typical.txt").replace("(Watts)", f"({unit})"))


def test_power_total_must_add_up():
    doubled = text("flow_power_typical.txt").replace("1.4000e-08 2.4680e-03", "1.4000e-08 4.9360e-03")
    with pytest.raises(ReportError, match="sum"):
        total_power_mw(doubled)
    halved = text("flow_power_typical.txt").replace("5.0000e-09 1.3500e-03", "5.0000e-09 6.7500e-04")
    with pytest.raises(ReportError, match="Sequential"):
        total_power_mw(halved)


def test_power_that_is_not_a_number_fails():
    with pytest.raises(ReportError):
        total_power_mw(text("flow_power_typical.txt").replace("9.0000e-04  36.5%", "nan  36.5%"))


def test_power_at_another_corner_fails():
    with pytest.raises(ReportError, match="typical"):
        total_power_mw(text("flow_power_typical.txt").replace("corner typical", "corner slow"))
