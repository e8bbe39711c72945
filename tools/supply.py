#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import corner  # noqa: E402
import spice_run  # noqa: E402
import supply_post  # noqa: E402

BENCH = ROOT / "benches/supply.sp"
CASES = ("vdd_fe", "vss_fe", "vdd_ck", "vss_ck", "vdd_dig", "vss_dig", "package")
POINTS_PER_DECADE = 40
STEP = "20p"
# Nodes that only ideal bench sources and inductors touch have no diagonal entry, so KLU takes no node set there.
SOURCE_NODES = re.compile(r"v\((board_|tone_|tones_|envelope)[^()]*\)")

OPERATING_POINT = """.save all
.control
set num_threads=1
op
set filetype=ascii
write supply_op.raw all
quit
.endc"""


def analyses():
    sweeps = "\n".join(f"""alter @v{case}[acmag] = 1
ac dec {POINTS_PER_DECADE} 1e6 2e9
let response = abs(v(xrx.laoutp)-v(xrx.laoutn))
wrdata supply_ac_{case}.txt response
alter @v{case}[acmag] = 0""" for case in CASES)
    return f""".save v(xrx.laoutp) v(xrx.laoutn) v(tone_vdd_ck) v(tone_vss_ck) v(xrx.ck_i) v(pd_bias) v(land)
.control
set num_threads=1
op
print v(xrx.ck_i) v(xrx.laoutp)-v(xrx.laoutn) v(pd_bias) v(land)

* TRANSIMPEDANCE
alter @ipd[acmag] = 1
ac dec {POINTS_PER_DECADE} 1e6 2e9
let zt = abs(v(xrx.laoutp)-v(xrx.laoutn))
wrdata supply_zt.txt zt
alter @ipd[acmag] = 0

* PINS IN TURN
{sweeps}

* CLOCKED
tran {STEP} $&stop 4n
let response = v(xrx.laoutp)-v(xrx.laoutn)
wrdata supply_tran.txt response v(tone_vdd_ck) v(tone_vss_ck)
echo "vdd_ck $&start $&stop" > supply_windows.txt
echo "vss_ck $&start $&stop" >> supply_windows.txt
quit
.endc"""


# DECKS
def bench_circuit(text):
    """The bench's own circuit: its file without the title line, the includes and the end."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise SystemExit(f"supply: {BENCH} does not begin with a title line")
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(include|end\s*$)", line)]
    if not any(line.startswith("xrx ") for line in body):
        raise SystemExit(f"supply: {BENCH} holds no slice")
    return "\n".join(body)


def deck(header, netlist, circuit, starts, control):
    return f"""* klarit supply bench
.include {header}
{netlist}
{circuit}

* START
{starts}

.options klu
{control}
.end
"""


# OPERATING POINT
def read_operating_point(path):
    return spice_run.read_operating_point(path, "supply")


def nodesets(voltages):
    """Node sets for every node of a converged operating point, except the bench sources' own nodes."""
    lines = [f".nodeset {name}={value:.6f}" for name, value in sorted(voltages.items())
             if re.fullmatch(r"v\([^()#]+\)", name) and not SOURCE_NODES.fullmatch(name)]
    if not any(line.startswith(".nodeset v(xrx.") for line in lines):
        raise SystemExit("supply: the operating point holds no node of the slice")
    return "\n".join(lines)


# RUNS
def run_ngspice(folder, name, text):
    spice_run.run_ngspice(folder, name, text, "supply")


def main():
    os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build/supply"))
    folder, header, netlist, _, _ = corner.corner_setup([])
    circuit = bench_circuit(BENCH.read_text())

    # The whole slice reaches its operating point only by gmin stepping, which every later analysis would
    # repeat. It is solved once here, and the .ac sweeps and the transient start from node sets of it.
    run_ngspice(folder, "supply_op", deck(header, netlist, circuit, "", OPERATING_POINT))
    starts = nodesets(read_operating_point(folder / "supply_op.raw"))
    run_ngspice(folder, "supply", deck(header, netlist, circuit, starts, analyses()))

    try:
        figures = supply_post.figures(folder, "supply.log")
    except ValueError as error:
        raise SystemExit(f"supply: {error}") from None
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    main()
