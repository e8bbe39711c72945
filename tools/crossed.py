#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/klarit.toml"
OUT = ROOT / "build/crossed"

# Corners that the specification's ranges allow beyond the three locked ones: slow transistors cold,
# fast transistors hot at low supply, and passives against transistors.
CROSSED = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot_low": dict(process="ff", vdd=1.71, temp=85, res="low", cap="low"),
    "ss_low_rc": dict(process="ss", vdd=1.71, temp=85, res="low", cap="low"),
    "ff_high_rc": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}

# The shortest bench of each block; the sampler runs without mismatch.
BENCHES = ["channel", "frontend", "la_eye", "sampler", "pi", "deser"]


def write_config():
    """The project's configuration with the crossed corners added, under another name."""
    text = CONFIG.read_text()
    text = text.replace('include = "signoff/klarit.limits.toml"',
                        'include = "signoff/klarit.limits.toml"\nname = "crossed"', 1)
    for name, corner in CROSSED.items():
        text += f'\n[[corner]]\nname = "{name}"\n'
        text += "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in corner.items())
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossed.toml"
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners")
    parser.add_argument("--corner", action="append", choices=sorted(CROSSED), help="default: every crossed corner")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: every block bench")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    config = write_config()
    failed = []
    for name in args.corner or list(CROSSED):
        for bench in args.bench or BENCHES:
            folder = OUT / name / bench
            command = ["signoff", "sim", str(config), bench, "--corner", name, "--samples", "0",
                       "--at", f"temp={CROSSED[name]['temp']}", "-j", str(args.j), "--out", str(folder)]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            lines = [line for line in done.stdout.splitlines() if re.match(rf"({bench} |row )", line)]
            print(f"# {name} {bench} (exit {done.returncode})")
            print("\n".join(lines) if lines else done.stdout + done.stderr)
            if done.returncode != 0 or any("missed" in line or "failed" in line for line in lines):
                failed.append(f"{name} {bench}")
    print("crossed corners with a miss or a failed run: " + (", ".join(failed) if failed else "none"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
