import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import plot_commit  # noqa: E402
from la_eye_post import START, UI, eye_figures  # noqa: E402


def read_run(folder):
    t, (v,) = measure.read_wrdata(folder / "la_eye.txt")
    width, height = eye_figures(t, v)
    keep = t >= START
    return t[keep], v[keep] * 1e3, width, height


def label(folder):
    return folder.name.replace("_temp_", " ").replace(".0", "") + " C"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fold the LA output of la_eye runs into eye diagrams.")
    parser.add_argument("runs", nargs="+", help="run folders of the la_eye bench (spec/la_eye/CORNER_temp_T)")
    parser.add_argument("--output", default="doc/img/la_eye.png")
    plot_commit.add_argument(parser)
    args = parser.parse_args(argv)

    folders = [Path(run).resolve() for run in args.runs]
    try:
        data = [read_run(folder) for folder in folders]
    except ValueError as error:
        print(f"plot_la_eye: {error}", file=sys.stderr)
        return 1

    # FOLD TWO UI PER TRACE
    # Each trace is cut where the folded time wraps, so no line runs back across the plot.
    figure, axes = plt.subplots(1, len(data), figsize=(4.2 * len(data), 3.6), dpi=80, sharey=True, squeeze=False)
    for panel, folder, (t, v, width, height) in zip(axes[0], folders, data):
        times = measure.crossings(t, v, 0.0)
        angle = 2 * np.pi * np.mod(times, UI) / UI
        crossing = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) / (2 * np.pi) * UI
        folded = np.mod(t - crossing + UI / 2, 2 * UI)
        breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
        for piece_t, piece_v in zip(np.split(folded, breaks), np.split(v, breaks)):
            panel.plot((piece_t - UI / 2) * 1e12, piece_v, color="tab:blue", linewidth=0.4, alpha=0.5)
        panel.set_title(f"{label(folder)}: {width:.2f} UI, {height:.0f} mV", fontsize=9)
        panel.set_xlabel("time from crossing (ps)")
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("LA outp - outn (mV)")
    figure.suptitle(f"LA output at 500 uApp, extracted TIA, run of {plot_commit.commit(args)}", fontsize=9)
    figure.tight_layout()
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
