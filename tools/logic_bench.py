import argparse
import concurrent.futures
import os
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
    # The code is held under freeze for longer than the freeze limit, after which lock drops.
    ("vote_delay", "vote_delay", ["+ipp=20e-6", "+noise=0", "+jitter=0", "+lock_may_drop=1"]),
    ("retry_slew", "retry_slew", ["+ipp=20e-6"]),
    ("no_light", "no_light", ["+ipp=1e-12"]),
    ("light_loss", "light_loss", ["+ipp=20e-6", "+dark_from_us=10", "+dark_to_us=13", "+lock_may_drop=1"]),
    ("window_writes", "window_writes", ["+ipp=20e-6", "+settled=0"]),
    ("quiet_zero", "quiet_zero", ["+ipp=20e-6", "+noise=0", "+jitter=0", "+dark_from_us=12", "+dark_to_us=40",
                                  "+lock_may_drop=1"]),
    ("freeze_dark", "freeze_dark", ["+ipp=20e-6", "+noise=0", "+jitter=0", "+dark_from_us=12", "+dark_to_us=24",
                                    "+lock_may_drop=1"]),
    ("freeze_limit", "freeze_limit", ["+ipp=20e-6", "+lock_may_drop=1"]),
]

# Eye scan cases run the training code itself, so they run the Verilator model (tools/model_build.sh) and
# compare the scan with eye_tb's replay of the bursts under Icarus. Noise and jitter are off, because the
# scanned edges are compared with a deterministic eye.
SCAN_CASES = [
    ("eye_scan_p300", ["+ppm=300", "+noise=0", "+jitter=0", "+settled=1", "+offsets=nominal", "+lane_phase=1",
                       "+bits=100000"]),
    ("eye_scan_m300", ["+ppm=-300", "+noise=0", "+jitter=0", "+settled=1", "+offsets=nominal", "+lane_phase=1",
                       "+bits=100000"]),
]
SCAN_EDGE_CODES = 1
SCAN_MEAN_LSB = 2.0
SCAN_CLEAN_BITS = 100000

# Cases that fail and stay in the bench, each with its reason. They are printed and counted apart, so they
# don't fail CI. An entry holds only where the parameter file's trim step makes it true.
def listed_misses(step_mv):
    reach_mv = 32 * step_mv
    misses = {}
    if reach_mv >= 80.0:
        misses["cal_fail_80mv"] = (f"80 mV lies inside the trim reach of {reach_mv:.1f} mV (trim step "
                                   f"{step_mv:.2f} mV in the parameter file), so calibration succeeds and the "
                                   "case's premise does not hold")
    return misses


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
    done = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-I", str(ROOT / "model"), "-I", str(ROOT / "tests" / "logic"), "-o", str(image),
                           *map(str, sources())], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("build failed\n" + done.stdout + done.stderr)
    return image


def build_scan(folder):
    """The Verilator model with the training code, and eye_tb under Icarus."""
    # The build script takes its output folder relative to the project.
    relative = os.path.relpath(folder / "model_sim", ROOT)
    done = subprocess.run([str(ROOT / "tools" / "model_build.sh"), relative, "model_tb"], cwd=ROOT,
                          capture_output=True, text=True)
    model = folder / "model_sim" / "Vmodel_tb"
    if done.returncode != 0 or not model.is_file():
        raise RuntimeError("model build failed\n" + done.stdout[-2000:] + done.stderr[-2000:])
    eye = folder / "eye_tb.vvp"
    blocks = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.name.endswith("_tb.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", "eye_tb", "-I", str(ROOT / "model"), "-o", str(eye),
                           *map(str, blocks), str(ROOT / "model" / "eye_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("eye_tb build failed\n" + done.stdout + done.stderr)
    return model, eye


def printed_figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^([a-z_]+) = (-?[0-9.]+)$", text)}


def scan_checks(run, eye, ppm):
    """Checks of one scan case as (passed, reason) pairs, from the figures of the model run and of eye_tb."""
    checks = []
    names = ["errors", "bits", "scan_lower_codes", "scan_upper_codes", "scan_mean_before", "scan_mean_after",
             "model_asserts"]
    missing = [name for name in names if name not in run]
    missing += [name for name in ["burst_upper_low_codes", "burst_upper_high_codes", "burst_lower_low_codes",
                                  "burst_lower_high_codes"] if name not in eye]
    if missing:
        return [(False, f"no {', '.join(missing)} printed")]
    for side in ("upper", "lower"):
        low, high = eye[f"burst_{side}_low_codes"], eye[f"burst_{side}_high_codes"]
        scanned = run[f"scan_{side}_codes"]
        checks.append((low - SCAN_EDGE_CODES <= scanned <= high + SCAN_EDGE_CODES,
                       f"{side} edge {scanned:+.0f} outside the model's {low:+.0f} to {high:+.0f} codes at {ppm} ppm, "
                       f"+-{SCAN_EDGE_CODES}"))
    moved = run["scan_mean_after"] - run["scan_mean_before"]
    checks.append((abs(moved) <= SCAN_MEAN_LSB, f"integrator mean moves {moved:+.2f} LSB over the scan"))
    checks.append((run["bits"] >= SCAN_CLEAN_BITS and run["errors"] == 0,
                   f"{run['errors']:.0f} errors in {run['bits']:.0f} bits after the scan"))
    checks.append((run["model_asserts"] == 0, f"{run['model_asserts']:.0f} model assertions"))
    return checks


def relock_check(run):
    """The scan case's check that lock held through the scan and the count, as (passed, reason)."""
    if "relocks" not in run:
        return False, "no relocks printed"
    return run["relocks"] == 0, f"lock lost {run['relocks']:.0f} times after the scan"


def run_scan_case(images, params, label, plusargs, limit_s):
    """The training code's eye scan at one frequency offset against eye_tb's bursts at the same offset."""
    model, eye = images
    started = time.monotonic()
    ppm = next(argument.split("=", 1)[1] for argument in plusargs if argument.startswith("+ppm="))
    try:
        done = subprocess.run([str(model), "+mode=run", f"+params={params}", *plusargs], capture_output=True,
                              text=True, timeout=limit_s)
        log = done.stdout + done.stderr
        # A run whose training code gave up has run to its end, so the case is a failed one, not a broken one.
        trained = re.search(r"(?m)^train_error = (\d+)$", done.stdout)
        if done.returncode != 0 and trained:
            return label, 1, 1, [f"miss: {label} training failed with code {trained[1]}"], True, log
        if done.returncode != 0:
            return label, 0, 1, [f"miss: {label} model run failed with exit {done.returncode}"], False, log
        code = re.search(r"scan point 0 errors \d+ bits \d+ code (\d+)", done.stdout)
        if not code:
            return label, 0, 1, [f"miss: {label} the model run logged no scan at the lock point"], False, log
        reference = subprocess.run(["vvp", "-n", str(eye), f"+params={params}", f"+code={code[1]}", "+noise=0",
                                    "+jitter=0", "+lane_phase=1", f"+burst_ppm={ppm}"],
                                   capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        return label, 0, 1, [f"miss: {label} no result, stopped after {limit_s} s"], False, ""
    log += reference.stdout + reference.stderr
    if reference.returncode != 0:
        return label, 0, 1, [f"miss: {label} eye_tb failed with exit {reference.returncode}"], False, log
    run = printed_figures(done.stdout)
    checks = scan_checks(run, printed_figures(reference.stdout), ppm) + [relock_check(run)]
    misses = [f"miss: {label} {reason}" for passed, reason in checks if not passed]
    print(f"case {label}: {len(checks)} checks, {len(misses)} failures, {time.monotonic() - started:.1f} s",
          file=sys.stderr)
    return label, len(checks), len(misses), misses, True, log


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
        step_mv = trim_step_mv(params)
    except (RuntimeError, ValueError) as failure:
        print(f"logic_bench: {failure}", file=sys.stderr)
        return 1
    beyond_mv = 32 * step_mv + 20.0
    listed_reasons = listed_misses(step_mv)
    chosen = [(label, case, [argument.format(beyond_mv=f"{beyond_mv:.3f}") for argument in plusargs])
              for label, case, plusargs in CASES if not options.cases or label in options.cases]
    scans = [(label, plusargs) for label, plusargs in SCAN_CASES if not options.cases or label in options.cases]
    if options.cases and len(chosen) + len(scans) != len(options.cases):
        print(f"logic_bench: unknown case among {options.cases}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder:
        try:
            image = build(pathlib.Path(folder))
            scan_images = build_scan(pathlib.Path(folder)) if scans else None
        except RuntimeError as failure:
            print(f"logic_bench: {failure}", file=sys.stderr)
            return 1
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(lambda case: run_case(image, params.resolve(), *case, options.limit), chosen))
            results += list(pool.map(lambda case: run_scan_case(scan_images, params.resolve(), *case, options.limit),
                                     scans))

    checks = sum(result[1] for result in results)
    failures = sum(result[2] for result in results if result[0] not in listed_reasons)
    listed = [result[0] for result in results if result[0] in listed_reasons and result[2]]
    complete = all(result[4] for result in results)
    if options.logs:
        options.logs.mkdir(parents=True, exist_ok=True)
        for label, *_, log in results:
            (options.logs / f"{label}.log").write_text(log)
    for result in results:
        for miss in result[3]:
            print(miss)
    for label in listed:
        print(f"listed miss: {label}: {listed_reasons[label]}")
    print(f"listed_misses = {len(listed)}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
