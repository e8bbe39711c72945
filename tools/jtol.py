#!/usr/bin/env python3
import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES_HZ = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7]
BITS = 200000           # 100 us of count, ten periods at the lowest frequency and no rescan
START_UI = 0.25
CEILING_UI = 16.0
STEPS = 5               # bisection steps after the first failure, to 1/32 of the bracket
PPM = 300


def runs(binary, params, folder, hz, ui, cache):
    """One model run with sinusoidal jitter on the bench clock from the start of the count.

    Returns whether it ended with zero errors, and whether lock held. Lock may drop without failing the run,
    because nothing in the logic acts on it during the count. A training failure or a checker that loses sync
    leaves no count and fails both.
    """
    key = round(ui, 6)
    if key in cache:
        return cache[key]
    name = f"sj_{hz:.0f}hz_{ui:.4f}ui"
    log = folder / f"{name}.log"
    command = [str(binary), "+mode=run", f"+params={params}", f"+ppm={PPM}", f"+bits={BITS}", "+settled=0",
               "+offsets=drawn", "+seed=1", "+lock_may_drop=1", f"+sj_ui={ui:.6f}", f"+sj_hz={hz:.6g}"]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    errors = re.search(r"(?m)^errors = (\d+)$", text)
    drops = re.search(r"(?m)^lock_drops = (\d+)$", text)
    clean = done.returncode == 0 and errors is not None and int(errors[1]) == 0
    held = clean and drops is not None and int(drops[1]) == 0
    cache[key] = (clean, held)
    return cache[key]


def bisect(test, good, bad):
    for _ in range(STEPS):
        middle = 0.5 * (good + bad)
        if test(middle):
            good = middle
        else:
            bad = middle
    return good


def tolerance(binary, params, folder, hz):
    """Largest error-free amplitude in UI peak-to-peak, found by doubling and then bisection, whether it reached
    the ceiling, and the largest amplitude below it at which lock held."""
    cache = {}
    clean = lambda ui: runs(binary, params, folder, hz, ui, cache)[0]
    held = lambda ui: runs(binary, params, folder, hz, ui, cache)[1]
    good, bad = 0.0, None
    ui = START_UI
    while ui <= CEILING_UI:
        if clean(ui):
            good, ui = ui, 2 * ui
        else:
            bad = ui
            break
    errors_ui = good if bad is None else bisect(clean, good, bad)
    if errors_ui > 0 and held(errors_ui):
        return errors_ui, bad is None, errors_ui
    lock_ui = bisect(held, 0.0, errors_ui) if errors_ui > 0 else 0.0
    return errors_ui, bad is None, lock_ui


def main():
    parser = argparse.ArgumentParser(description="jitter tolerance of the model at one parameter file")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_tt.params"))
    parser.add_argument("--binary", default=str(ROOT / "build/model_sim/Vmodel_tb"))
    parser.add_argument("--folder", default=str(ROOT / "build/jtol"))
    parser.add_argument("--run", help="the run named in the plot's title, by default make jtol at the commit")
    parser.add_argument("--out", default=str(ROOT / "doc/img/jtol.png"))
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--replot", action="store_true", help="plot the folder's jtol.txt again without running")
    args = parser.parse_args()
    if args.run is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        args.run = f"make jtol at {commit.stdout.strip() or 'an unknown commit'}"
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    binary = Path(args.binary).resolve()
    if not binary.is_file() and not args.replot:
        raise SystemExit(f"jtol: {binary} is missing; make model builds it")

    if args.replot:
        table = np.loadtxt(folder / "jtol.txt", comments="#", ndmin=2)
        found = [(row[1], bool(row[2]), row[3]) for row in table]
    else:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            found = list(pool.map(lambda hz: tolerance(binary, params, folder, hz), FREQUENCIES_HZ))
        lines = ["# frequency_hz tolerance_uipp at_ceiling lock_held_uipp"]
        for hz, (ui, ceiling, lock_ui) in zip(FREQUENCIES_HZ, found):
            lines.append(f"{hz:.6g} {ui:.4f} {int(ceiling)} {lock_ui:.4f}")
        (folder / "jtol.txt").write_text("\n".join(lines) + "\n")
    for hz, (ui, ceiling, lock_ui) in zip(FREQUENCIES_HZ, found):
        print(f"jtol at {hz:.3g} Hz: {ui:.3f} UIpp without errors{' (the ceiling)' if ceiling else ''}, "
              f"lock held to {lock_ui:.3f} UIpp")

    figure, axis = plt.subplots(figsize=(6.5, 4))
    values = np.array([ui for ui, _, _ in found])
    axis.loglog(FREQUENCIES_HZ, values, "o-", color="tab:blue", label=f"{BITS} bits counted with no error")
    axis.loglog(FREQUENCIES_HZ, [lock_ui for _, _, lock_ui in found], "s--", color="tab:orange", markersize=4,
                label="lock held")
    capped = [n for n, (_, ceiling, _) in enumerate(found) if ceiling]
    if capped:
        axis.plot([FREQUENCIES_HZ[n] for n in capped], values[capped], "^", color="tab:blue", markersize=8,
                  label="no failure up to the ceiling")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_yticks([0.25, 0.5, 1, 2, 4, 8, 16])
    axis.set_xlabel("sinusoidal jitter frequency (Hz)")
    axis.set_ylabel("tolerated amplitude (UI peak-to-peak)")
    axis.set_title(f"Jitter tolerance of the model at {PPM} ppm and 20 uApp\n{args.run}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    print(f"jtol: wrote {args.out}")


if __name__ == "__main__":
    main()
