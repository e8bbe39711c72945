#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_commit  # noqa: E402

RUNS = {"plus": ("+300 ppm", "tab:blue"), "minus": ("-300 ppm", "tab:red")}
FLOOR = 1e-16  # lowest rate drawn


def read_table(path, columns):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_bathtub: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise SystemExit(f"plot_bathtub: {path} holds {data.shape}, not rows of {columns} columns")
    return data


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model bench: scanned bursts and the error estimate")
    parser.add_argument("folder", nargs="?", default="build/signoff/klarit/spec/model/tt")
    parser.add_argument("--estimate", help="ber_by_code.txt of the lane at the same corner (default: in the folder)")
    parser.add_argument("--run", help="which run made the folder, named in the title beside its commit")
    parser.add_argument("--out", default=str(ROOT / "doc/img/bathtub.png"))
    plot_commit.add_argument(parser)
    args = parser.parse_args()
    folder = ROOT / args.folder

    figure, axis = plt.subplots(figsize=(7, 4.2))

    # MEASURED BURSTS
    # A clean burst is drawn as an open marker at one error in its bits, which bounds its rate from above.
    for run, (label, colour) in RUNS.items():
        data = read_table(folder / f"scan_{run}.txt", 6)
        offset, errors, bits = data[:, 2], data[:, 3], data[:, 4]
        if (bits <= 0).any() or (errors > bits).any():
            raise SystemExit(f"plot_bathtub: scan_{run}.txt has a point with no bits or more errors than bits")
        nudge = 0.1 if run == "plus" else -0.1
        failed = errors > 0
        axis.plot(offset[failed] + nudge, errors[failed] / bits[failed], "o", color=colour, markersize=5,
                  label=f"model scan {label}, errors over bits")
        axis.plot(offset[~failed] + nudge, 1.0 / bits[~failed], "v", color=colour, markersize=5, fillstyle="none",
                  label=f"model scan {label}, no error (below 1/bits)")

    # ESTIMATE
    estimate_path = ROOT / args.estimate if args.estimate else folder / "ber_by_code.txt"
    estimate = read_table(estimate_path, 2)
    words = estimate_path.read_text().split("\n", 1)[0].split()
    uapp = words[words.index("uApp") - 1] if "uApp" in words else "?"
    steps, ber = estimate[:, 0], np.maximum(estimate[:, 1], FLOOR)
    inside = np.abs(steps) <= 20
    axis.plot(steps[inside], ber[inside], "-", color="black", linewidth=1.2,
              label="estimate at the lane's code, 0 ppm, with offset and interference")
    axis.axhline(1e-12, color="grey", linestyle=":", linewidth=1)

    axis.set_yscale("log")
    axis.set_ylim(FLOOR, 1.0)
    axis.set_xlim(-20, 20)
    axis.set_xlabel("interpolator codes from the lock point (15.6 ps a code)")
    axis.set_ylabel("bit error rate")
    commit = plot_commit.commit(args)
    source = f"{args.run}, commit {commit}" if args.run else f"run of {commit}"
    axis.set_title(f"Bathtub of the model at tt, {uapp} uApp\n{source}", fontsize=9)
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=7, loc="center")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=120)
    print(f"plot_bathtub: wrote {args.out}")


if __name__ == "__main__":
    main()
