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

UI = 500e-12


def main():
    parser = argparse.ArgumentParser(description="lane eye at the sampler input, folded on the data clock")
    parser.add_argument("run", nargs="?", default="build/signoff/klarit/spec/lane/tt", help="folder of a lane run")
    parser.add_argument("--out", default=str(ROOT / "doc/img/lane_eye.png"))
    plot_commit.add_argument(parser)
    args = parser.parse_args()
    folder = ROOT / args.run
    path = folder / "analog.txt"
    if not path.exists():
        sys.exit(f"plot_lane: {path} is missing; run make lane first")
    data = np.loadtxt(path, skiprows=1)
    time, eye, clock = data[:, 0], data[:, 1], data[:, 3]
    level = 0.5 * (clock.max() + clock.min())
    rising = np.where((clock[:-1] < level) & (clock[1:] >= level))[0]
    edges = time[rising][time[rising] > 28e-9]
    if len(edges) < 4:
        sys.exit("plot_lane: too few clock edges in the run")
    phase = ((time - edges[0] + UI / 2) % (2 * UI)) - UI / 2
    keep = time > edges[0]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    order = np.argsort(time[keep])
    t, v, p = time[keep][order], eye[keep][order], phase[keep][order]
    breaks = np.where(np.diff(p) < 0)[0] + 1
    for part_t, part_v in zip(np.split(p, breaks), np.split(v, breaks)):
        axes.plot(part_t * 1e12, part_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="k", linewidth=0.8, linestyle="--")
    axes.axvline(UI * 1e12, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from ck_i rising (ps)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_title(f"Lane eye at 20 uApp, extracted TIA, run of {plot_commit.commit(args)}", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
