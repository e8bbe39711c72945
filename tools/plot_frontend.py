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

MIDBAND_HZ = 100e6


def read_run(folder):
    frequency, (zt_db, tia_db) = measure.read_wrdata(folder / "frontend_ac.txt")
    noise_frequency, (onoise,) = measure.read_wrdata(folder / "frontend_noise.txt")
    if not frequency[0] < MIDBAND_HZ < frequency[-1]:
        raise ValueError(f"{folder} has no response at {MIDBAND_HZ:g} Hz")
    midband = float(np.interp(np.log10(MIDBAND_HZ), np.log10(frequency), zt_db))
    density = onoise / 10 ** (midband / 20) * 1e12
    return {
        "frequency": frequency,
        "zt_db": zt_db,
        "tia_db": tia_db,
        "midband": midband,
        "noise_frequency": noise_frequency,
        "density": density,
    }


def label(folder):
    return folder.name.replace("_temp_", " ").replace(".0", "") + " C"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the frontend's transimpedance and input-referred noise.")
    parser.add_argument("runs", nargs="+", help="run folders of the frontend bench (spec/frontend/CORNER_temp_T)")
    parser.add_argument("--output", default="doc/img/frontend.png")
    plot_commit.add_argument(parser)
    args = parser.parse_args(argv)

    folders = [Path(run).resolve() for run in args.runs]
    data = [read_run(folder) for folder in folders]

    # PLOT
    figure, (gain_axes, noise_axes) = plt.subplots(2, 1, figsize=(5.5, 5.6), dpi=80, sharex=True)
    for folder, run in zip(folders, data):
        line = gain_axes.semilogx(run["frequency"] / 1e9, run["zt_db"], label=label(folder))[0]
        gain_axes.semilogx(run["frequency"] / 1e9, run["tia_db"], color=line.get_color(), linestyle="--")
        noise_axes.semilogx(run["noise_frequency"] / 1e9, run["density"], color=line.get_color())
    gain_axes.set_ylabel("transimpedance (dB ohm)")
    gain_axes.set_ylim(bottom=40)
    gain_axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(fontsize=7, title="solid LA output, dashed TIA output", title_fontsize=7)
    noise_axes.set_xlabel("frequency (GHz)")
    noise_axes.set_ylabel("input noise (pA/rtHz)")
    noise_axes.set_xlim(1e-3, 10)
    noise_axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Frontend, photodiode to LA output, extracted TIA, run of {plot_commit.commit(args)}",
                    fontsize=9)
    figure.tight_layout()
    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    for folder, run in zip(folders, data):
        print(f"{label(folder)}: midband {run['midband']:.2f} dB ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
