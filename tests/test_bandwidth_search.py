import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases"
MIDBAND = 100e6
TOLERANCE = 0.05

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def section(deck, start):
    """The bench's own control lines from its section marker up to its noise section."""
    lines = (ROOT / deck).read_text().splitlines()
    first = lines.index(start)
    last = lines.index("* NOISE", first)
    return lines[first:last]


def run_case(tmp_path, case, search, params):
    text = (CASES / case).read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:g}", text)
        assert count == 1, f"{case} has no parameter {name}"
    control = ["", ".control", "set num_threads=1", *search, ".endc", ".end"]
    deck = tmp_path / "case.sp"
    deck.write_text(text.replace("\n.end\n", "\n" + "\n".join(control) + "\n"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^.*\berror\b", output), output
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def one_pole(pole_hz):
    """Where a single real pole is 3 dB below its level at 100 MHz."""
    return pole_hz * math.sqrt((1 + (MIDBAND / pole_hz) ** 2) * 10 ** 0.3 - 1)


def two_poles(pole_hz):
    """Where two equal real poles are 3 dB below their level at 100 MHz."""
    return pole_hz * math.sqrt((1 + (MIDBAND / pole_hz) ** 2) * 10 ** 0.15 - 1)


# TIA BENCH
@pytest.mark.parametrize("pole_hz", [0.8e9, 2e9, 6e9])
def test_tia_search_finds_a_known_pole(tmp_path, pole_hz):
    search = section("benches/tia.sp", "* TRANSIMPEDANCE AT 100 MHZ")
    output = run_case(tmp_path, "bandwidth_tia.sp", search, {"pole_hz": pole_hz})
    assert printed(output, "bw_ghz") * 1e9 == pytest.approx(one_pole(pole_hz), rel=TOLERANCE)


# FRONTEND BENCH
@pytest.mark.parametrize("pole_hz, tia_pole_hz", [(2.5e9, 4e9), (1e9, 1.5e9)])
def test_frontend_search_finds_known_poles(tmp_path, pole_hz, tia_pole_hz):
    search = section("benches/frontend.sp", "* TRANSIMPEDANCE AND BANDWIDTH")
    output = run_case(tmp_path, "bandwidth_frontend.sp", search, {"pole_hz": pole_hz, "tia_pole_hz": tia_pole_hz})
    assert printed(output, "bw_ghz") * 1e9 == pytest.approx(two_poles(pole_hz), rel=TOLERANCE)
    assert printed(output, "tia_bw_ghz") * 1e9 == pytest.approx(one_pole(tia_pole_hz), rel=TOLERANCE)
