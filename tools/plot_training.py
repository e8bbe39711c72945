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

STATES = {0: "IDLE", 1: "SETTLE", 2: "CALIBRATE", 3: "ACQUIRE", 4: "TRACK", 9: "FAIL_SETTLE", 10: "FAIL_CAL",
          11: "FAIL_ACQUIRE"}


def read_trace(path):
    """Columns time_us, state, code, integrator and lock of the model bench's trace."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_training: cannot read {path}: {error}")
    if data.shape[1] != 5 or data.shape[0] < 10:
        raise SystemExit(f"plot_training: {path} holds {data.shape}, not five columns of a run")
    return data.T


def main():
    parser = argparse.ArgumentParser(description="training trace of a model run: state, code, integrator and lock")
    parser.add_argument("trace", nargs="?", default="build/signoff/klarit/spec/model/tt/trace_plus.txt")
    parser.add_argument("--until-us", type=float, default=40.0, help="end of the plotted span")
    parser.add_argument("--out", default=str(ROOT / "doc/img/training.png"))
    plot_commit.add_argument(parser)
    args = parser.parse_args()
    time, state, code, integrator, lock = read_trace(ROOT / args.trace)
    shown = time <= args.until_us

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].step(time[shown], state[shown], where="post")
    used = sorted(set(state[shown].astype(int)))
    axes[0].set_yticks(used, [STATES.get(value, str(value)) for value in used])
    axes[0].set_ylabel("state")
    axes[1].plot(time[shown], code[shown], ".", markersize=2)
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-2, 65)
    axes[2].plot(time[shown], integrator[shown] / 1024 * 15.625e-12 / 8e-9 * 1e6)
    axes[2].set_ylabel("integrator\n(ppm)")
    axes[3].step(time[shown], lock[shown], where="post")
    axes[3].set_ylabel("lock")
    axes[3].set_xlabel("time from reset (us)")
    figure.suptitle(f"Training on the model, typical corner, +300 ppm, run of {plot_commit.commit(args)}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_training: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
