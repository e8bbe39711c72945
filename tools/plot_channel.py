import argparse
import subprocess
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

DECK = """trace S21 for the loss plot
.include {root}/spice/channel.sp
vport1 port1 0 dc 0 ac 1
rport1 port1 near 50
xtrace near far 0 trace
rport2 far 0 50
.control
set num_threads=1
ac dec 40 10e6 40e9
let s21 = 2*v(far)
wrdata {folder}/s21.txt real(s21) imag(s21)
.endc
.end
"""


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "s21.sp"
    deck.write_text(DECK.format(root=ROOT, folder=folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "s21.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise SystemExit(f"ngspice failed, see {folder / 's21.log'}")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    names = [word for word in version.split() if word.startswith("ngspice-")]
    (folder / "version.txt").write_text(names[0] if names else "ngspice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the package trace's S21 in 50 ohm.")
    parser.add_argument("--run", default="build/plot_channel", help="run folder, relative to the project root")
    parser.add_argument("--reuse", action="store_true", help="read s21.txt already in the run folder")
    parser.add_argument("--output", default="doc/img/channel_loss.png")
    plot_commit.add_argument(parser)
    args = parser.parse_args(argv)

    folder = (ROOT / args.run).resolve()
    if not args.reuse:
        simulate(folder)
    frequency, (real, imag) = measure.read_wrdata(folder / "s21.txt")
    loss = -20 * np.log10(np.abs(real + 1j * imag))
    at_1ghz = float(np.interp(9.0, np.log10(frequency), loss))

    # PLOT
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(frequency / 1e9, loss, color="tab:blue")
    axes.plot([1.0], [at_1ghz], "o", color="tab:red")
    axes.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1.0, at_1ghz), textcoords="offset points", xytext=(8, -14))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss, -S21 (dB)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.grid(True, which="both", linewidth=0.3)
    version_file = folder / "version.txt"
    version = version_file.read_text().strip() if version_file.exists() else "ngspice"
    axes.set_title(f"Package trace in 50 ohm, run of {plot_commit.commit(args)} ({version})", fontsize=9)
    figure.tight_layout()
    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"loss_db = {at_1ghz:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
