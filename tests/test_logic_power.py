import pytest

from logic_power import ReportError, bench_window, main, power_report
from reset_test import ROOT

CASES = ROOT / "tests" / "cases"
FILES = {"bench": "logic_power_bench.txt", "log": "logic_power_sta.txt", "vectorless": "logic_power_vectorless.rpt",
         "vcd": "logic_power_vcd.rpt", "propagated": "logic_power_propagated.rpt"}


def text(name):
    return (CASES / name).read_text()


def figures(capsys, tmp_path, **changed):
    """Figures of the case files, with any of them replaced by the given text."""
    paths = {}
    for key, name in FILES.items():
        if key in changed:
            paths[key] = tmp_path / name
            paths[key].write_text(changed[key])
        else:
            paths[key] = CASES / name
    status = main([argument for key, path in paths.items() for argument in (f"--{key}", str(path))])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


# KNOWN ANSWERS
def test_figures_of_the_case(capsys, tmp_path):
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values == {
        "window_words": "4000", "window_us": "31.990", "unannotated_pins": "3",
        "power_mw": "11.0000", "energy_pj": "5.5000", "clock_mw": "4.3000", "clock_share_pct": "39.1",
        "sequential_mw": "4.2000", "combinational_mw": "2.5000", "internal_mw": "7.5000",
        "switching_mw": "3.5000", "leakage_nw": "32.0", "flops": "909", "quiet_flops": "614",
        "propagated_power_mw": "16.0000", "propagated_combinational_mw": "7.4000",
        "vectorless_power_mw": "20.0000", "vectorless_clock_mw": "5.0000", "vectorless_sequential_mw": "5.0000",
        "vectorless_combinational_mw": "10.0000", "vectorless_quiet_flops": "699"}


def test_tables_and_census_of_the_reports():
    simulated = power_report(text("logic_power_vcd.rpt"), "vcd")
    vectorless = power_report(text("logic_power_vectorless.rpt"), "vectorless")
    assert simulated["table"]["Clock"]["switching"] == pytest.approx(1.8e-3)
    assert simulated["table"]["Total"]["internal"] == pytest.approx(7.5e-3)
    assert vectorless["table"]["Combinational"]["total"] == pytest.approx(1.0e-2)
    assert (simulated["quiet"], vectorless["quiet"]) == (614, 699)
    assert (simulated["blocks"]["recovery"], vectorless["blocks"]["recovery"]) == ((258, 150), (258, 209))
    assert simulated["origins"] == {"vcd": 24687, "unannotated": 3}


def test_block_lines_reach_stderr(capsys):
    assert main([argument for key, name in FILES.items() for argument in (f"--{key}", str(CASES / name))]) == 0
    assert "block recovery: 258 flops, 150 quiet in the window, 209 vectorless" in capsys.readouterr().err


def test_window_words_and_length():
    assert bench_window(text("logic_power_bench.txt")) == (4000, pytest.approx(31990.4))


# SWAPPED, MISSING AND GARBLED INPUT
def test_reports_swapped_fail(capsys, tmp_path):
    status, values = figures(capsys, tmp_path, vcd=text("logic_power_vectorless.rpt"),
                             vectorless=text("logic_power_vcd.rpt"))
    assert status == 1 and values == {}


@pytest.mark.parametrize("first, second", [("vcd", "propagated"), ("vectorless", "propagated")])
def test_other_reports_swapped_fail(capsys, tmp_path, first, second):
    status, values = figures(capsys, tmp_path, **{first: text(FILES[second]), second: text(FILES[first])})
    assert status == 1 and values == {}


def test_missing_report_fails(capsys, tmp_path):
    arguments = [argument for key, name in FILES.items() for argument in (f"--{key}", str(CASES / name))]
    arguments[arguments.index("--vcd") + 1] = str(tmp_path / "none.rpt")
    assert main(arguments) == 1 and capsys.readouterr().out == ""


def test_blocks_that_do_not_add_up_fail(capsys, tmp_path):
    report = text("logic_power_vcd.rpt").replace("block top flops 20 quiet 12", "block top flops 20 quiet 11")
    status, values = figures(capsys, tmp_path, vcd=report)
    assert status == 1 and values == {}


def test_propagated_flops_must_be_the_dumps(capsys, tmp_path):
    report = text("logic_power_propagated.rpt")
    report = report.replace("block top flops 20 quiet 12", "block top flops 20 quiet 11")
    report = report.replace("block prbs flops 107 quiet 40", "block prbs flops 107 quiet 41")
    status, values = figures(capsys, tmp_path, propagated=report)
    assert status == 1 and values == {}


def test_truncated_report_fails(capsys, tmp_path):
    report = text("logic_power_vcd.rpt")
    status, values = figures(capsys, tmp_path, vcd=report[:report.index("Macro")])
    assert status == 1 and values == {}


@pytest.mark.parametrize("old, new", [("2.5000e-03 1.8000e-03", "2.5000e-03 1.8O00e-03"),
                                      ("1.5000e-03 2.0000e-08", "1.5000e-03 nan"),
                                      ("4.2000e-03  38.2%", "8.4000e-03  38.2%"),
                                      ("39.1%", "22.7%"),
                                      ("(Watts)", "(mW)")])
def test_garbled_table_fails(capsys, tmp_path, old, new):
    status, values = figures(capsys, tmp_path, vcd=text("logic_power_vcd.rpt").replace(old, new))
    assert status == 1 and values == {}


def test_failed_bench_fails(capsys, tmp_path):
    log = text("logic_power_bench.txt").replace("failures = 0", "failures = 1")
    status, values = figures(capsys, tmp_path, bench="miss: TRACK or lock left in the window\n" + log)
    assert status == 1 and values == {}


def test_window_of_the_wrong_length_fails():
    with pytest.raises(ReportError, match="lasts"):
        bench_window(text("logic_power_bench.txt").replace("31990.400 ns", "15995.200 ns"))


def test_clock_period_warning_fails(capsys, tmp_path):
    log = text("logic_power_sta.txt") + ("[WARNING STA-1452] clock clk_word vcd period 16.000 differs from SDC "
                                         "clock period 8.000\n")
    status, values = figures(capsys, tmp_path, log=log)
    assert status == 1 and values == {}


def test_annotation_counts_must_agree(capsys, tmp_path):
    status, values = figures(capsys, tmp_path, log=text("logic_power_sta.txt").replace("24687", "24686"))
    assert status == 1 and values == {}


def test_many_unannotated_pins_fail(capsys, tmp_path):
    report = text("logic_power_vcd.rpt").replace("unannotated     3", "unannotated   300")
    status, values = figures(capsys, tmp_path, vcd=report)
    assert status == 1 and values == {}
