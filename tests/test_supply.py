import itertools
import re

import pytest

import supply

RAW = """Title: x
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(xrx.ck_i)\tvoltage
\t1\tv(land)\tvoltage
\t2\tv(board_vdd_fe)\tvoltage
\t3\tv(tones_vdd_ck)\tvoltage
\t4\tv(envelope)\tvoltage
\t5\ti(vvdd_fe)\tcurrent
Values:
 0\t0.762
\t1.702
\t1.71
\t0
\t0
\t-6.8e-3
"""


# OPERATING POINT
def test_operating_point_file(tmp_path):
    path = tmp_path / "supply_op.raw"
    path.write_text(RAW)
    voltages = supply.read_operating_point(path)
    assert voltages["v(xrx.ck_i)"] == 0.762
    assert voltages["i(vvdd_fe)"] == -6.8e-3
    assert supply.nodesets(voltages).splitlines() == [".nodeset v(land)=1.702000", ".nodeset v(xrx.ck_i)=0.762000"]


def test_garbled_operating_point_fails(tmp_path):
    path = tmp_path / "supply_op.raw"
    path.write_text(RAW.replace("\t1.702\n", "\tnan\n"))
    with pytest.raises(SystemExit):
        supply.read_operating_point(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(SystemExit):
        supply.read_operating_point(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        supply.read_operating_point(tmp_path / "supply_op.raw")


def test_an_operating_point_without_the_slice_fails():
    with pytest.raises(SystemExit, match="no node of the slice"):
        supply.nodesets({"v(land)": 1.7, "v(board_vdd_fe)": 1.8})


# DECKS
def test_bench_circuit_keeps_the_circuit_only():
    circuit = supply.bench_circuit("supply bench\n.include spice/tia.sp\nxrx a b rx_slice\nr1 a 0 1k\n.end\n")
    assert circuit.splitlines() == ["xrx a b rx_slice", "r1 a 0 1k"]


def test_bench_without_title_or_slice_fails():
    with pytest.raises(SystemExit, match="title"):
        supply.bench_circuit("* no title\nxrx a b rx_slice\n")
    with pytest.raises(SystemExit, match="no slice"):
        supply.bench_circuit("supply bench\nr1 a 0 1k\n")


def test_every_case_is_swept():
    text = supply.analyses()
    for case in supply.CASES:
        assert f"alter @v{case}[acmag] = 1" in text
        assert f"wrdata supply_ac_{case}.txt" in text
    assert text.count("ac dec") == len(supply.CASES) + 1


# TONES
def bench_tones():
    text = supply.BENCH.read_text()
    window = float(re.search(r"window=(\d+)n", text)[1]) * 1e-9
    start, stop = (float(value) * 1e-9 for value in re.search(r"start=(\d+)n stop=(\d+)n", text).groups())
    bins = {}
    for case in ("vdd_ck", "vss_ck"):
        source = re.search(rf"(?m)^btones_{case} .*\n(?:\+.*\n)*", text)[0]
        bins[case] = [int(value) for value in re.findall(r"\{(\d+)/window\}", source)]
    return window, start, stop, bins


def test_bench_tones_fill_the_window():
    window, start, stop, bins = bench_tones()
    assert stop - start == pytest.approx(window)
    assert window / 8e-9 == pytest.approx(round(window / 8e-9))
    assert [len(values) for values in bins.values()] == [4, 4]


def test_bench_tones_miss_each_other_and_the_clocks():
    window, _, _, bins = bench_tones()
    every = bins["vdd_ck"] + bins["vss_ck"]
    half_rate = round(500e6 * window)
    word = round(125e6 * window)
    assert len(set(every)) == 8
    assert all(value % word for value in every)
    for first, second in itertools.combinations(every, 2):
        assert (first - second) % half_rate and (first + second) % half_rate
    assert 200e6 <= min(every) / window and max(every) / window < 2e9
