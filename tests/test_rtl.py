import re
import subprocess

import pytest

import logic_bench
from reset_test import ROOT

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl_units")
    built = {}
    helpers = {"offset_cal": [str(RTL / "sampler_ones.sv")]}
    counter = str(RTL / "ones4.sv")
    for module in ("prbs7_check", "cdr", "offset_cal"):
        image = folder / f"{module}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL / f"{module}.sv"), counter, *helpers.get(module, []),
                        str(BENCHES / f"{module}_tb.sv")], check=True)
        built[module] = image
    return built


def run(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    assert "ERROR:" not in done.stdout, done.stdout
    return {key: value for key, value in re.findall(r"(\w+) = (-?\w+)", done.stdout)}


# PRBS7 CHECKER
def test_clean_stream_counts_no_error(images):
    figures = run(images["prbs7_check"])
    assert figures["sync"] == "1" and figures["errors"] == "0"
    assert int(figures["bits"]) == 16 * (700 - 1 - int(figures["sync_word"]))


@pytest.mark.parametrize("flip", [5000, 5001, 9000])
def test_one_wrong_bit_counts_once(images, flip):
    figures = run(images["prbs7_check"], f"+flip={flip}")
    assert figures["sync"] == "1" and figures["errors"] == "1"


@pytest.mark.parametrize("shift", [1, 37, 126])
def test_sync_on_a_shifted_stream(images, shift):
    figures = run(images["prbs7_check"], f"+shift={shift}")
    assert figures["sync"] == "1" and figures["errors"] == "0"
    assert int(figures["sync_word"]) <= 5


def test_slipped_bit_drops_sync_and_resyncs(images):
    figures = run(images["prbs7_check"], "+slip=5000")
    assert figures["sync"] == "1"
    # four words of about half wrong bits are counted before sync is dropped
    assert 16 <= int(figures["errors"]) <= 64
    assert 1 <= int(figures["unsynced_words"]) <= 8


# Word 312 holds stream bit 5000.
@pytest.mark.parametrize("window, errors, scan_errors", [((300, 320), 0, 1), ((312, 313), 0, 1), ((313, 320), 1, 0),
                                                         ((311, 312), 1, 0)])
def test_scan_window_takes_its_words_from_the_main_count(images, window, errors, scan_errors):
    figures = run(images["prbs7_check"], "+flip=5000", f"+window_from={window[0]}", f"+window_to={window[1]}")
    assert figures["sync"] == "1"
    assert int(figures["errors"]) == errors and int(figures["scan_errors"]) == scan_errors
    assert int(figures["bits"]) == 16 * (700 - 1 - int(figures["sync_word"]) - (window[1] - window[0]))


def test_garbled_words_in_a_window_are_all_counted_and_keep_sync(images):
    figures = run(images["prbs7_check"], "+garble_from=300", "+garble_to=310", "+window_from=298", "+window_to=312")
    assert figures["errors"] == "0" and figures["unsynced_words"] == "0"
    assert int(figures["scan_errors"]) == 10 * 8


def test_garbled_words_outside_a_window_drop_sync(images):
    figures = run(images["prbs7_check"], "+garble_from=300", "+garble_to=310")
    assert int(figures["unsynced_words"]) >= 1
    assert figures["scan_errors"] == "0"
    assert 4 * 8 <= int(figures["errors"]) <= 10 * 8


def test_error_before_sync_delays_it(images):
    figures = run(images["prbs7_check"], "+flip=40")
    assert figures["errors"] == "0" and int(figures["sync_word"]) > 4


# CDR VOTES
def test_early_and_late_move_the_code_opposite_ways(images):
    late = run(images["cdr"], "+mode=late", "+words=20")
    early = run(images["cdr"], "+mode=early", "+words=20")
    assert int(late["integrator"]) < 0 < int(early["integrator"])
    assert int(late["integrator"]) == -int(early["integrator"])
    # Late votes pull the code below 0, so it wraps to the top of the range.
    assert 48 <= int(late["target"]) <= 63
    assert 1 <= int(early["target"]) <= 16


def test_balanced_votes_lock(images):
    figures = run(images["cdr"], "+mode=dither", "+words=200")
    assert figures["lock"] == "1"
    assert 120 <= int(figures["lock_word"]) <= 135
    assert abs(int(figures["integrator"])) <= 4


def test_open_eye_locks_on_random_data(images):
    figures = run(images["cdr"], "+mode=eye", "+words=2000")
    assert figures["lock"] == "1" and figures["drop_word"] == "-1"
    assert 120 <= int(figures["lock_word"]) <= 200


# Votes balance on noise, so only the eye qualifier keeps it from locking.
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noise_never_locks(images, seed):
    figures = run(images["cdr"], "+mode=noise", "+words=20000", f"+seed={seed}")
    assert figures["lock_word"] == "-1"


# Noise keeps transitions, so here the eye qualifier drops lock, within two 64-word windows and the pipeline.
def test_eye_closing_drops_lock(images):
    figures = run(images["cdr"], "+mode=eye", "+words=3000", "+noise_from=2000")
    assert figures["lock"] == "0" and 0 <= int(figures["lock_word"]) < 2000
    assert 2000 < int(figures["drop_word"]) <= 2000 + 2 * 64 + 4


# The loss is set by quiet_limit (32 words in the bench) plus the pipeline of the transition flag.
def test_zeros_drop_lock(images):
    figures = run(images["cdr"], "+mode=zeros", "+words=22000", "+zeros_from=2000")
    assert figures["lock"] == "0" and 0 <= int(figures["lock_word"]) < 2000
    assert 2000 + 32 <= int(figures["drop_word"]) <= 2000 + 40


# OFFSET CALIBRATION
def expected_trim(offset_mv, step_mv=1.6):
    """Highest trim whose decision is still 0, and the out-of-range flag of the check trial."""
    zeros = [trim for trim in range(-32, 32) if offset_mv + trim * step_mv <= 0]
    trim = max(zeros) if zeros else -32
    flagged = (trim == 31 and offset_mv + 31 * step_mv <= 0) or (trim == -32 and offset_mv - 32 * step_mv > 0)
    return trim, flagged


def calibrate(images, offsets):
    names = ("d0", "d1", "e0", "e1")
    done = subprocess.run(["vvp", "-n", str(images["offset_cal"]),
                           *[f"+offset_{name}_mv={value}" for name, value in zip(names, offsets)]],
                          check=True, capture_output=True, text=True)
    match = re.search(r"cal done = 1 words = (\d+) trims = (-?\d+) (-?\d+) (-?\d+) (-?\d+) out_of_range = ([01]{4})",
                      done.stdout)
    assert match, done.stdout
    trims = [int(value) for value in match.groups()[1:5]]
    flags = [bit == "1" for bit in reversed(match.group(6))]
    return trims, flags


def test_known_offsets_give_their_trims(images):
    offsets = (7.3, -3.0, 0.5, -20.0)
    trims, flags = calibrate(images, offsets)
    assert trims == [expected_trim(value)[0] for value in offsets] == [-5, 1, -1, 12]
    assert flags == [False] * 4


def test_offset_beyond_the_trim_range_is_flagged(images):
    offsets = (80.0, -80.0, 49.0, 10.0)
    trims, flags = calibrate(images, offsets)
    assert trims[:3] == [-32, 31, -31]
    assert flags == [True, True, False, False]
    assert [expected_trim(value)[1] for value in offsets] == flags


# LOGIC BENCH
@pytest.mark.parametrize("relocks, passed", [(0, True), (1, False), (4, False)])
def test_scan_case_fails_on_a_relock(relocks, passed):
    result = logic_bench.relock_check({"errors": 0, "relocks": relocks})
    assert result[0] is passed
    assert f"lost {relocks} times" in result[1]


def test_scan_case_fails_without_a_relock_figure():
    assert logic_bench.relock_check({"errors": 0}) == (False, "no relocks printed")
