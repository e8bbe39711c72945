#!/usr/bin/env python3
"""Fails a deck bench's run whose operating point fell back to ngspice's transient op after every stepping failed."""
import os
import re
import sys
from pathlib import Path

# ngspice tries source stepping last, and after it fails it takes the end of a short transient as the point.
GAVE_UP = re.compile(r"(?im)^.*(source stepping failed|transient op started).*$")


def converged(text):
    """False when any operating point of a run, a DC sweep's points among them, fell back to the transient op."""
    return GAVE_UP.search(text) is None


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"op_check: cannot read {log}: {error}") from None
    if not text.strip():
        raise SystemExit(f"op_check: {log} is empty")
    if not converged(text):
        raise SystemExit(f"op_check: an operating point in {log} did not converge")


if __name__ == "__main__":
    main()
