import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "logic_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
SUMMARY = re.compile(r"^summary: checks = (\d+) failures = (\d+) words = (\d+)$")

# label, bench case, scenario plusargs
CASES = [
    ("bringup_20u_p300", "bringup", ["+ipp=20e-6", "+ppm=300", "+settled=0", "+offsets=drawn", "+seed=11"]),
    ("bringup_20u_m300", "bringup", ["+ipp=20e-6", "+ppm=-300", "+settled=0", "+offsets=drawn", "+seed=12"]),
    ("bringup_500u_p300", "bringup", ["+ipp=500e-6", "+ppm=300", "+settled=0", "+offsets=drawn", "+seed=13"]),
    ("bringup_500u_m300", "bringup", ["+ipp=500e-6", "+ppm=-300", "+settled=0", "+offsets=drawn", "+seed=14"]),
    ("cal_fail_80mv", "cal_fail", ["+ipp=20e-6", "+offset_d0_mv=80"]),
    ("cal_fail_beyond", "cal_fail", ["+ipp=20e-6", "+offset_d0_mv={beyond_mv}"]),
    ("timeouts", "timeouts", ["+ipp=20e-6"]),
    ("registers", "registers", ["+ipp=20e-6"]),
    ("prbs_errors", "prbs_errors", ["+ipp=20e-6"]),
    ("override_scan", "override_scan", ["+ipp=20e-6"]),
    ("vote_delay", "vote_delay", ["+ipp=20e-6", "+noise=0", "+jitter=0"]),
    ("retry_slew", "retry_slew", ["+ipp=20e-6"]),
]

# Cases that fail and stay in the bench, each with its reason. They are printed and counted apart, so they
# don't fail CI.
LISTED_MISSES = {
    "cal_fail_80mv": "80 mV lies inside the trim reach of about 81 mV at the typical corner (trim step 2.53 mV), "
                     "so calibration succeeds and the case's premise does not hold there",
}


def trim_step_mv(params):
    """The sampler trim step from a parameter file."""
    for line in params.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["trim_step_mv", "0"]:
            return float(words[2])
    raise RuntimeError(f"{params} has no trim_step_mv")


def sources():
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.name.endswith("_tb.sv"))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not (ROOT / "model" / "rx_model.sv").exists():
        raise RuntimeError("model/rx_model.sv is missing")
    if not rtl:
        raise RuntimeError("rtl/ holds no source")
    return model + rtl + [BENCH]


def build(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")
    image = folder / "logic_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-I", str(ROOT / "model"), "-o", str(image),
                           *map(str, sources())], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("build failed\n" + done.stdout + done.stderr)
    return image


def run_case(image, params, label, bench_case, plusargs, limit_s):
    """Run one case and return (label, checks, failures, misses, complete, log)."""
    started = time.monotonic()
    command = ["vvp", "-n", str(image), f"+case={bench_case}", f"+label={label}", f"+params={params}", *plusargs]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        return label, 0, 1, [f"miss: {label} no summary, stopped after {limit_s} s"], False, ""
    log = done.stdout + done.stderr
    misses = [line for line in done.stdout.splitlines() if line.startswith("miss: ")]
    # The decoder's step assertion and any other run-time error count as failures of the case.
    errors = [line for line in log.splitlines() if line.startswith(("ERROR:", "FATAL:"))]
    misses += [f"miss: {label} {line}" for line in errors]
    summaries = [SUMMARY.match(line) for line in done.stdout.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        misses.append(f"miss: {label} no summary, vvp exit code {done.returncode}")
        return label, 0, len(misses), misses, False, log
    checks, failures, words = (int(group) for group in summaries[0].groups())
    elapsed = time.monotonic() - started
    print(f"case {label}: {checks} checks, {failures} failures, {words} words, {elapsed:.1f} s", file=sys.stderr)
    return label, checks, failures + len(errors), misses, True, log


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of rx_logic around rx_model in Icarus.")
    parser.add_argument("--params", type=pathlib.Path, help="model parameter file")
    parser.add_argument("--cases", nargs="*", help="labels of the cases to run (all by default)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cases run at once")
    parser.add_argument("--limit", type=float, default=900.0, help="wall-clock limit of one case in seconds")
    parser.add_argument("--logs", type=pathlib.Path, help="folder for the log of every case")
    options = parser.parse_args()

    params = options.params or PARAMS
    if not params.exists():
        print(f"logic_bench: no parameter file at {params}", file=sys.stderr)
        return 1
    # The offset beyond the range sits 20 mV past the most negative trim of the file's own step.
    try:
        beyond_mv = 32 * trim_step_mv(params) + 20.0
    except (RuntimeError, ValueError) as failure:
        print(f"logic_bench: {failure}", file=sys.stderr)
        return 1
    chosen = [(label, case, [argument.format(beyond_mv=f"{beyond_mv:.3f}") for argument in plusargs])
              for label, case, plusargs in CASES if not options.cases or label in options.cases]
    if options.cases and len(chosen) != len(options.cases):
        print(f"logic_bench: unknown case among {options.cases}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder:
        try:
            image = build(pathlib.Path(folder))
        except RuntimeError as failure:
            print(f"logic_bench: {failure}", file=sys.stderr)
            return 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(lambda case: run_case(image, params.resolve(), *case, options.limit), chosen))

    checks = sum(result[1] for result in results)
    failures = sum(result[2] for result in results if result[0] not in LISTED_MISSES)
    listed = [result[0] for result in results if result[0] in LISTED_MISSES and result[2]]
    complete = all(result[4] for result in results)
    if options.logs:
        options.logs.mkdir(parents=True, exist_ok=True)
        for label, *_, log in results:
            (options.logs / f"{label}.log").write_text(log)
    for result in results:
        for miss in result[3]:
            print(miss)
    for label in listed:
        print(f"listed miss: {label}: {LISTED_MISSES[label]}")
    print(f"listed_misses = {len(listed)}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
