import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "reset" / "reset_tb.sv"
SUMMARY = re.compile(r"^reset_check samples = (\d+) unknown = (\d+)$")


def run(rtl=ROOT / "rtl", bench=BENCH):
    """Build the reset bench against the RTL in a folder and return (unknown bits, their names, the log)."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL in {rtl}")
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / "reset_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources),
                                str(bench)], capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError("build failed\n" + build.stdout + build.stderr)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}\n" + done.stdout + done.stderr)
    summaries = [SUMMARY.match(line) for line in done.stdout.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise RuntimeError("no summary line in the bench output\n" + done.stdout)
    samples, unknown = (int(group) for group in summaries[0].groups())
    if samples == 0:
        raise RuntimeError("the bench sampled no outputs")
    names = [line.split(None, 1)[1] for line in done.stdout.splitlines() if line.startswith("unknown: ")]
    if len(names) != unknown:
        raise RuntimeError(f"{len(names)} unknown bits listed against a count of {unknown}")
    # The resets in the middle of the run count only when lock was held before them. Unknown outputs keep
    # the loop from locking, so a missing lock fails the run only when every output was known.
    missed = [line for line in done.stdout.splitlines() if line.startswith("nolock: ")]
    if missed and unknown == 0:
        raise RuntimeError("\n".join(missed))
    return unknown, names, done.stdout


def main():
    parser = argparse.ArgumentParser(description="Reset test of rx_logic in Icarus.")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl", help="folder of the RTL under test")
    options = parser.parse_args()
    try:
        unknown, names, _ = run(options.rtl)
    except (RuntimeError, subprocess.TimeoutExpired) as failure:
        print(f"reset_test: {failure}", file=sys.stderr)
        return 1
    for name in names:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
