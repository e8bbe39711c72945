#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = {"plus": ("+300 ppm", "tab:blue"), "minus": ("-300 ppm", "tab:red")}
EDGES = ["burst_lower_low_codes", "burst_lower_high_codes", "burst_upper_low_codes", "burst_upper_high_codes"]
ZERO_SHOWN = 0.3  # where a clean point sits on the log axis


def read_points(path):
    """Rows of scan, word, offset, errors, bits and code, as the model bench writes them."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_scan: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise SystemExit(f"plot_scan: {path} holds {data.shape}, not six columns of a scan")
    if (data[:, 4] <= 0).any() or (data[:, 3] < 0).any() or (data[:, 3] > data[:, 4]).any():
        raise SystemExit(f"plot_scan: {path} has a point with more errors than bits or no bits")
    return data


def read_edges(path):
    """The model's noise-free burst edges by run: {run: (lower low, lower high, upper low, upper high)}."""
    edges = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"plot_scan: cannot read {path}: {error}")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 5 or words[0] not in RUNS:
            raise SystemExit(f"plot_scan: {path} has a line that is not a run and four edges: {line!r}")
        try:
            edges[words[0]] = tuple(int(word) for word in words[1:])
        except ValueError:
            raise SystemExit(f"plot_scan: {path} has an edge that is not a whole code: {line!r}")
    if set(edges) != set(RUNS):
        raise SystemExit(f"plot_scan: {path} holds edges of {sorted(edges)}, not of both runs")
    return edges


def main():
    parser = argparse.ArgumentParser(description="scanned bathtub of the model bench's +-300 ppm runs")
    parser.add_argument("folder", nargs="?", default="build/signoff/klarit/spec/model/tt")
    parser.add_argument("--out", default=str(ROOT / "doc/img/eye_scan.png"))
    args = parser.parse_args()
    folder = ROOT / args.folder
    edges = read_edges(folder / "scan_eye.txt")

    figure, axis = plt.subplots(figsize=(7, 4))
    for run, (label, colour) in RUNS.items():
        data = read_points(folder / f"scan_{run}.txt")
        rate = data[:, 3] * 2048 / data[:, 4]
        shown = np.where(rate > 0, rate, ZERO_SHOWN)
        first = data[:, 0] == 1
        order = np.argsort(data[first, 2], kind="stable")
        axis.plot(data[first, 2][order], shown[first][order], "o-", color=colour, markersize=4,
                  label=f"{label}, first scan")
        if (~first).any():
            axis.plot(data[~first, 2], shown[~first], "x", color=colour, alpha=0.6,
                      label=f"{label}, rescans during the count")
        lower_low, lower_high, upper_low, upper_high = edges[run]
        offset = 0.1 if run == "plus" else -0.1
        for low, high in ((lower_low, lower_high), (upper_low, upper_high)):
            axis.axvspan(low + offset - 0.05, high + offset + 0.05, color=colour, alpha=0.08)
            axis.vlines([low + offset, high + offset], ZERO_SHOWN / 2, 4096, colors=colour, linestyles=":",
                        linewidth=1)

    axis.set_yscale("log")
    axis.set_ylim(ZERO_SHOWN / 2, 4096)
    axis.set_yticks([ZERO_SHOWN, 1, 10, 100, 1000], ["0", "1", "10", "100", "1000"])
    axis.set_xlim(-17, 17)
    axis.set_xlabel("scan offset from the lock point (codes of 15.6 ps)")
    axis.set_ylabel("errors per 2048 bits")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper center")
    axis.set_title("Eye scan on the model, shaded: outermost clean codes of the noise-free model's bursts",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_scan: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
