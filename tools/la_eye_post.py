import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

UI = 500e-12
START = 10e-9


def eye_figures(t, v, ui=UI, start=START):
    """Return (width in UI, inner height in mV at the eye centre) of a differential waveform."""
    width = measure.eye_width_ui(t, v, ui, start)
    times = measure.crossings(t, v, 0.0)
    times = times[times >= start]
    angle = 2 * np.pi * np.mod(times - start, ui) / ui
    crossing = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) / (2 * np.pi) * ui
    centre = np.mod(crossing + ui / 2, ui)
    height = measure.eye_height(t, v, ui, start, centre)
    return width, height * 1e3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "la_eye.txt"
    try:
        t, (v,) = measure.read_wrdata(path)
    except ValueError as error:
        print(f"la_eye_post: {error}", file=sys.stderr)
        return 1
    try:
        width, height = eye_figures(t, v)
    except ValueError as error:
        print(f"la_eye_post: {error}", file=sys.stderr)
        return 1
    print(f"width_ui = {width:.4f}")
    print(f"eye_height_mv = {height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
